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


def tuning_curves(run, output, label):
    table = read_table(run / "line.csv")
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for band in np.unique(table["band"]):
        rows = table[table["band"] == band]
        axes.plot(rows["vctrl_v"], 4e-6 / rows["delay_s"], "o-", label=f"band {int(band)}")
    axes.axhline(300, color="grey", linestyle=":")
    axes.axhline(600, color="grey", linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("output frequency 4/D (MHz)")
    axes.set_title(f"Delay-line tuning, schematic, {label}")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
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
    parser = argparse.ArgumentParser(description="plots from a loop bench run folder")
    parser.add_argument("run", type=Path)
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--label", default="tt")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    tuning_curves(args.run, args.out / f"tuning_{args.label}.png", args.label)
    lock_transient(args.run, args.out / f"lock_transient_{args.label}.png", args.label)


if __name__ == "__main__":
    main()
