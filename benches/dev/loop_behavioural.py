# =============================================================================
# loop_behavioural.py      sign and gain of the behavioural loop
# =============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dllx4 import measure  # noqa: E402

PERIOD = 1 / 150e6


def main(path):
    time_, columns = measure.read_wrdata(path)
    t0_wave, t8_wave, vctrl = (columns[key] for key in columns)
    t0 = measure.rising_edges(time_, t0_wave, 0.9)
    t8 = measure.rising_edges(time_, t8_wave, 0.9)
    error = measure.static_error(t0, t8, PERIOD)

    # The error must fall monotonically from the start; its decay rate is the loop gain.
    fit = slice(2, 60)
    decay = np.polyfit(np.arange(fit.stop - fit.start), np.log(np.abs(error[fit])), 1)[0]
    print(f"first error {error[0] * 1e12:.1f} ps, last {error[-1] * 1e12:.1f} ps")
    print(f"vctrl from {vctrl[0]:.3f} V to {vctrl[-1]:.3f} V")
    print(f"loop gain per cycle from the decay: {1 - np.exp(decay):.3f}")


if __name__ == "__main__":
    main(sys.argv[1])
