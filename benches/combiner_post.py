# =============================================================================
# combiner_post.py         spur and duty from the combiner bench's edges
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dllx4 import measure  # noqa: E402

EDGE_FILES = {150: "combiner_edges_150.txt", 75: "combiner_edges_75.txt"}
MEASURED_PERIODS = 4
TAPS = 9


class PostError(RuntimeError):
    pass


def column(columns, net, source):
    for name, values in columns.items():
        if str(name).lower() == f"v({net})":
            return values
    raise PostError(f"{source} has no column v({net})")


def wavefronts(time, taps, vdd):
    """Crossing times of each reference rising edge at t0..t8, one row a period.

    Every tap rises on that edge. Each tap's crossing is the first one after
    the previous tap's, which follows the wavefront whatever the line delay.
    """
    crossings = [measure.rising_edges(time, taps[k], vdd / 2) for k in range(TAPS)]
    rows = []
    for start in crossings[0]:
        row = [start]
        for k in range(1, TAPS):
            later = crossings[k][crossings[k] > row[-1]]
            if not later.size:
                return np.array(rows)
            row.append(later[0])
        rows.append(row)
    return np.array(rows)


def pattern(path, vdd):
    """Spur, sidebands, duty and line delay of one run, scaled to a locked line."""
    time, columns = measure.read_wrdata(path)
    taps = [column(columns, f"t{k}", path.name) for k in range(TAPS)]
    load = column(columns, "clk_out", path.name)

    # line wavefronts of the measured periods
    fronts = wavefronts(time, taps, vdd)
    if len(fronts) < MEASURED_PERIODS + 2:
        raise PostError(f"{path.name}: only {len(fronts)} complete wavefronts through the line")
    fronts = fronts[-(MEASURED_PERIODS + 1):]
    period = float(np.mean(np.diff(fronts[:, 0])))
    fronts = fronts[1:]

    # output edges set by taps 0, 2, 4 and 6, scaled to a locked line
    rising = measure.rising_edges(time, load, vdd / 2)
    falling = measure.falling_edges(time, load, vdd / 2)
    train, delays = [], []
    for number, front in enumerate(fronts):
        outputs = []
        for tap in (0, 2, 4, 6):
            later = rising[rising > front[tap]]
            if not later.size:
                raise PostError(f"{path.name}: no rising output edge after tap {tap} at {front[tap]:.4e} s")
            outputs.append(later[0])
        outputs = np.array(outputs)
        if np.any(np.diff(outputs) <= 0):
            raise PostError(f"{path.name}: output edges of the period from {front[0]:.4e} s are not distinct")
        delay = front[-1] - front[0]
        train.extend(number * period + (outputs - outputs[0]) * period / delay)
        delays.append(delay)
    worst, sidebands = measure.spur_dbc(np.array(train), 1 / period)

    # duty of a locked line
    # A pulse lasts one stage delay plus fixed skews, so it is widened by
    # (T - D)/8 to stand for D = T.
    inside = (rising >= fronts[0][0]) & (rising <= fronts[-1][0] + period)
    duty = measure.duty_pct(rising[inside], falling[falling >= fronts[0][0]])
    duty += 50 * (period - np.mean(delays)) / period
    errors = (np.array(train[:4]) - np.arange(4) * period / 4) * 1e12
    return worst, sidebands, duty, float(np.mean(delays)), errors


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not folder or not supply:
        raise PostError("SIGNOFF_DIR or SIGNOFF_VDD is not set (run through signoff)")
    vdd = float(supply)
    spurs = []
    for mhz, name in EDGE_FILES.items():
        worst, sidebands, duty, delay, errors = pattern(Path(folder) / name, vdd)
        print(f"edge errors at {mhz} MHz for a locked line, ps: {' '.join(f'{value:.2f}' for value in errors)}")
        print(f"line_delay_{mhz}_ns = {delay * 1e9:.4f}")
        for k, value in sorted(sidebands.items()):
            print(f"spur_{mhz}_k{k}_dbc = {value:.2f}")
        print(f"spur_{mhz}_dbc = {worst:.2f}")
        print(f"duty_{mhz}_pct = {duty:.2f}")
        spurs.append(worst)
    print(f"spur_dbc = {max(spurs):.2f}")


if __name__ == "__main__":
    # A line that loses edges gives no spur figure, and the row reports it as
    # not measured. The run itself stays valid, so that its cycles_per_ref,
    # which shows the fault, still counts.
    try:
        main()
    except (PostError, measure.MeasurementError) as error:
        print(f"combiner_post: no spur figure: {error}")
