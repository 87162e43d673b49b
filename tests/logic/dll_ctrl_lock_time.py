# =============================================================================
# dll_ctrl_lock_time.py    lock time from reset with the loop model
# =============================================================================

import json
import os

import cocotb

from dllx4 import model
from harness import Harness, check

# 20000 cycles is 267 us at 75 MHz, far past any search that can still lock
CYCLE_LIMIT = 20000


@cocotb.test()
async def lock_time(dut):
    fref_hz = float(os.environ["DLL_FREF_HZ"])
    params = model.load_params(os.environ["DLL_PARAMS"])
    bench = Harness(dut, fref_hz, params=params)
    await bench.start()
    await bench.until(lambda: bench.locked() or bench.failed(), CYCLE_LIMIT)

    last = bench.history[-1]
    result = {
        "locked": last["locked"],
        "fail": last["fail"],
        "band": last["band"],
        "cycles": last["cycle"] - bench.reset_cycle,
        "fref_hz": fref_hz,
    }
    with open(os.environ["DLL_RESULT"], "w") as handle:
        json.dump(result, handle)
    check(last["locked"], f"no lock from reset: fail = {last['fail']}, band {last['band']}")
