# =============================================================================
# loop_replay.py           loop bench's model figures from a stored run
# =============================================================================

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dllx4 import bench, measure, model  # noqa: E402

STEP = 100e-12
SETTLE_CYCLES = 100
HOLD_CYCLES = 32
AFTER_CYCLES = 64


def transistor_settling(folder):
    data = np.loadtxt(folder / "cycles.csv", delimiter=",", skiprows=1)
    cycle, error = data[:, 0], data[:, 1] * 1e-12
    step = int(np.flatnonzero(cycle == SETTLE_CYCLES + HOLD_CYCLES + 1)[0])
    return measure.settling_cycles(error[step:] - np.mean(error[step - 16:step]), 0)


def main():
    parser = argparse.ArgumentParser(description="the loop bench's model step again, its pump table taken anew")
    parser.add_argument("folder", help="loop bench run folder (model_params.json, pump_lock.txt, cycles.csv)")
    parser.add_argument("--fref-mhz", type=float, required=True)
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()

    folder = Path(args.folder)
    fref = args.fref_mhz * 1e6
    params = model.load_params(folder / "model_params.json")
    band = next(index for index, row in enumerate(params["tuning"]["delay_s"]) if row is not None)

    # pump table from the stored pump run, by the present pump_figures
    bench.PERIOD = 1 / fref
    time_, columns = measure.read_wrdata(folder / "pump_lock.txt")
    t0 = measure.rising_edges(time_, columns[0], args.vdd / 2)
    t8 = measure.rising_edges(time_, columns[1], args.vdd / 2)
    pump, memory, cap = bench.pump_figures(t0, t8, time_, columns[2], bench.pump_offsets(), "pump_lock")
    replayed = json.loads(json.dumps(params))
    replayed.update({"pump": pump, "pump_doublet": memory, "loop_cap_f": cap})
    replayed["pumps"] = [{**params["pumps"][0], **pump, "pump_doublet": memory, "cap_f": cap}]

    transistor = transistor_settling(folder)
    print(f"transistors: {transistor:.2f} cycles")
    for name, values in (("stored", params), ("replayed", replayed)):
        volts = model.lock_voltage(values, band, 1 / fref)
        errors = model.step_errors(values, fref, band, step_s=STEP, cycles=4 * AFTER_CYCLES)
        cycles = measure.settling_cycles(errors, 0)
        print(f"{name:9s} model: {cycles:.2f} cycles ({100 * abs(cycles - transistor) / transistor:.1f} %), "
              f"K {model.loop_gain(values, band, volts):.4f}, "
              f"static error {model.static_error(values, volts, band) * 1e12:.2f} ps")


if __name__ == "__main__":
    main()
