# =============================================================================
# pump_memory.py           pump charge after held errors of both signs
# =============================================================================

import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dllx4 import bench, measure  # noqa: E402

HELD = 100e-12
HOLD = 12


def offsets(tail):
    table = [value for value in bench.PUMP_OFFSETS for _ in range(2)]
    return ([0.0] * bench.PUMP_WARMUP + table + [0.0] * bench.PUMP_REST + [-HELD] * HOLD + [0.0] * tail
            + [HELD] * HOLD + [0.0] * tail + [0.0])


def main():
    parser = argparse.ArgumentParser(description="pump deck of the model bench with long zero-offset tails")
    parser.add_argument("source", help="run folder that holds header.spice and cells.spice (a loop bench run)")
    parser.add_argument("out", help="folder for the deck, its data and events.csv")
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--fref-mhz", type=float, default=75.0)
    parser.add_argument("--tail", type=int, default=40, help="zero-offset events after each held step")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        shutil.copy(Path(args.source) / name, out / name)
    env = {"SIGNOFF_HEADER": str(out / "header.spice"), "SIGNOFF_NETLIST": str(out / "cells.spice")}

    # The pump deck reads its event plan and period from dllx4.bench.
    period = 1 / (args.fref_mhz * 1e6)
    bench.PERIOD = period
    bench.pump_offsets = lambda: offsets(args.tail)
    text, plan = bench.pump_deck(env, args.vdd, [args.vctrl], "memory", args.band)
    bench.run_ngspice(out, "memory", text)

    # charge of every event, calibrated by the last cycle's kick
    time_, columns = bench.wrdata(out, "memory")
    t0 = measure.rising_edges(time_, columns[0], args.vdd / 2)
    t8 = measure.rising_edges(time_, columns[1], args.vdd / 2)
    start = bench.REF_START + np.arange(len(plan)) * period
    level = np.interp(start + 0.9 * period, time_, columns[2])
    cap = bench.PUMP_KICK / ((level[-1] - level[-2]) - (level[-2] - level[-3]))
    rows = []
    for cycle in range(1, len(plan) - 1):
        edge0 = t0[(t0 > start[cycle]) & (t0 < start[cycle] + period)]
        edge8 = t8[(t8 > start[cycle]) & (t8 < start[cycle] + period)]
        error = edge0[0] - edge8[0] if len(edge0) == 1 and len(edge8) == 1 else np.nan
        rows.append((cycle, plan[cycle] * 1e12, error * 1e12, cap * (level[cycle] - level[cycle - 1]) * 1e15,
                     level[cycle]))
    np.savetxt(out / "events.csv", np.array(rows), delimiter=",", header="cycle,offset_ps,error_ps,charge_fc,vctrl_v",
               comments="", fmt="%.6g")

    # rest levels and the steady charge of each held step
    rows = np.array(rows)
    warm = rows[:bench.PUMP_WARMUP - 1, 3].mean()
    print(f"capacitance on vctrl {cap * 1e12:.3f} pF, warm-up charge {warm:.3f} fC")
    for sign in (-1, 1):
        held = np.flatnonzero(rows[:, 1] == sign * HELD * 1e12)[-HOLD:]
        after = np.arange(held[-1] + 1, held[-1] + 1 + args.tail)
        print(f"held {sign * HELD * 1e12:+.0f} ps: " + " ".join(f"{value:.3f}" for value in rows[held, 3]))
        print(f"  tail: " + " ".join(f"{value:.3f}" for value in rows[after, 3]))
        print(f"  rest over the last ten tail events {rows[after[-10:], 3].mean():.3f} fC")


if __name__ == "__main__":
    main()
