# =============================================================================
# plots.py                 tuning-curve and lock-transient plots
# =============================================================================

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_table(path):
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing; run the loop bench first")
    return np.genfromtxt(path, delimiter=",", names=True)


def read_tuning(log):
    """(band, vctrl, delay) rows from the lines 'run N band B vctrl V delay D period P' of a vcdl bench log."""
    if not log.is_file():
        raise SystemExit(f"plots: {log} is missing; run the vcdl bench first")
    rows = []
    for line in log.read_text().splitlines():
        words = line.split()
        if len(words) == 10 and words[0] == "run" and words[2] == "band":
            rows.append((int(words[3]), float(words[5]), float(words[7])))
    if not rows:
        raise SystemExit(f"plots: {log} has no tuning lines")
    return np.array(rows)


def tuning_curves(logs, output):
    """Output frequency 4/D against vctrl in every band, one panel a corner."""
    figure, panels = plt.subplots(1, len(logs), figsize=(3.2 * len(logs), 3.2), dpi=100, sharey=True, squeeze=False)
    for axes, (label, log) in zip(panels[0], logs.items()):
        table = read_tuning(log)
        for band in range(4):
            rows = table[(table[:, 0] == band) & (table[:, 1] < 1.6)]
            rows = rows[np.argsort(rows[:, 1])]
            axes.plot(rows[:, 1], 4e-6 / rows[:, 2], "o-", markersize=3, label=f"band {band}")
        for limit in (300, 600):
            axes.axhline(limit, color="grey", linestyle=":")
        axes.set_title(f"{label}, schematic", fontsize=10)
        axes.set_xlabel("vctrl (V)")
        axes.grid(alpha=0.3)
    panels[0][0].set_ylabel("output frequency 4/D (MHz)")
    panels[0][0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def lock_transient(run, output, label):
    table = read_table(run / "cycles.csv")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    top.plot(table["cycle"], table["error_ps"], ".-", markersize=2)
    top.set_ylabel("t8(n-1) - t0(n) (ps)")
    top.set_title(f"Closed loop on transistors, schematic, {label}")
    top.grid(alpha=0.3)
    bottom.plot(table["cycle"], table["vctrl_v"], "-")
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("reference cycle")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="plots from bench run folders")
    parser.add_argument("--loop", type=Path, help="loop bench run folder")
    parser.add_argument("--vcdl", type=Path, nargs="*", default=[], help="vcdl bench run folders, one a corner")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--label", default="tt")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    if args.vcdl:
        tuning_curves({folder.name: folder / "run.log" for folder in args.vcdl}, args.out / "tuning.png")
    if args.loop:
        lock_transient(args.loop, args.out / f"lock_transient_{args.label}.png", args.label)


if __name__ == "__main__":
    main()
