# =============================================================================
# harness.py               dll_ctrl closed around the loop model
# =============================================================================

from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer

from dllx4 import model

ROOT = Path(__file__).resolve().parents[2]
PARAMS_TT = ROOT / "tests" / "cases" / "model_params_tt.json"

# ----------------------------------------------------------------------------- design rules
LOCK_CYCLES = 32
LOSS_CYCLES = 32
LOCK_TIME_LIMIT_S = 20e-6
REF_QUIET_CYCLES = 16
PCLK_HZ = 37.3e6

# Flags of period n reach the sequencer's decision at edge n + 3: two
# synchroniser flip-flops, then the state register.
DECISION_LATENCY = 3

# en and preset change on the t0 edge in RTL; the model sees them from the
# release delay on, as the pump does.
RELEASE_DELAY_PS = 1000

FAIL_NONE, FAIL_TOO_FAST, FAIL_TOO_SLOW = 0, 1, 2
ADDR_CTRL, ADDR_STATUS, ADDR_LOCKTIME, ADDR_ID = 0, 1, 2, 3
ADDR_UNMAPPED = (4, 5, 6, 7)
FLAGS = ("early", "late", "hm2", "hm3", "vc_lo", "vc_hi")


class BenchFailure(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise BenchFailure(message)


def gain_scale(params, fref_hz, gain):
    """k_scale that sets the loop gain at the lock point where the search should stop.

    That is the fastest band that holds the reference inside the window as
    vctrl comes down from the preset: over the level at which vc_lo sets and
    under the level at which vc_hi clears. If the search stops elsewhere, the
    case still runs and logs the gain it had.
    """
    window = params["window"]
    low = window["vc_lo_v"]
    high = window.get("vc_hi_clear_v", window["vc_hi_v"])
    for band in range(model.BANDS):
        volts = model.lock_voltage(params, band, 1 / fref_hz)
        if volts is not None and low < volts < high:
            return gain / model.loop_gain(params, band, volts)
    raise BenchFailure(f"no band locks {fref_hz / 1e6:g} MHz inside the window")


# ============================================================================= harness
class Harness:
    def __init__(self, dut, fref_hz, gain=None, params=None, pclk_hz=PCLK_HZ):
        self.dut = dut
        self.params = params if params is not None else model.load_params(PARAMS_TT)
        k_scale = 1.0 if gain is None else gain_scale(self.params, fref_hz, gain)
        self.loop = model.LoopModel(self.params, fref_hz, k_scale=k_scale)
        self.period_ps = round(1e12 / fref_hz)
        self.pclk_ps = 2 * round(0.5e12 / pclk_hz)
        self.cycle = 0
        self.history = []
        self.stop_level = None
        self.stopped = Event()
        self.resumed = Event()

    # ------------------------------------------------------------------------- clocks and reset
    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.presetn.value = 0
        for name in FLAGS:
            getattr(dut, name).value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.t0.value = 0

        Clock(dut.pclk, self.pclk_ps, unit="ps").start(start_high=False)
        cocotb.start_soon(self._reference())
        for _ in range(reset_cycles):
            await RisingEdge(dut.t0)
        await Timer(self.period_ps // 3, unit="ps")
        dut.rst_n.value = 1
        await FallingEdge(dut.pclk)
        dut.presetn.value = 1
        self.reset_cycle = self.cycle

    # t0 and the model, one step a reference period
    async def _reference(self):
        dut = self.dut
        while True:
            period = self.period_ps
            high = period // 2
            dut.t0.value = 1
            await Timer(RELEASE_DELAY_PS, unit="ps")
            self._step()
            await Timer(high - RELEASE_DELAY_PS, unit="ps")
            await self._hold(1)
            dut.t0.value = 0
            await Timer(period - high, unit="ps")
            await self._hold(0)

    async def _hold(self, level):
        if self.stop_level != level:
            return
        self.stop_level = None
        self.stopped.set()
        await self.resumed.wait()
        self.resumed.clear()

    async def stop_reference(self, level):
        """Stops t0 at the given level at the end of its present half period."""
        self.stopped.clear()
        self.stop_level = level
        await self.stopped.wait()

    def resume_reference(self):
        self.resumed.set()

    def _step(self):
        dut = self.dut
        band = int(dut.band.value)
        preset = int(dut.preset.value)
        enable = int(dut.en.value)
        flags = self.loop.step(band, preset, enable)
        for name in FLAGS:
            getattr(dut, name).value = int(bool(flags[name]))
        record = {name: int(bool(flags[name])) for name in FLAGS}
        record.update(
            cycle=self.cycle, band=band, preset=preset, en=enable,
            locked=int(dut.locked.value), fail=int(dut.fail.value),
            error=self.loop.error, delay=self.loop.delay, period=self.loop.period,
        )
        record["clean"] = int(not any(record[name] for name in FLAGS))
        self.history.append(record)
        self.cycle += 1

    def set_period(self, seconds):
        self.loop.set_period(seconds)
        self.period_ps = round(seconds * 1e12)

    # ------------------------------------------------------------------------- waiting
    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.t0)

    async def until(self, condition, limit):
        """Cycles waited until condition() holds, or None after limit cycles."""
        for waited in range(limit):
            if condition():
                return waited
            await RisingEdge(self.dut.t0)
        return None

    def locked(self):
        return self.history and self.history[-1]["locked"] == 1

    def failed(self):
        return self.history and self.history[-1]["fail"] != FAIL_NONE

    # ------------------------------------------------------------------------- APB
    async def settle(self):
        """Waits out the STATUS and LOCKTIME crossing: 6 pclk plus 4 t0 cycles at most."""
        for _ in range(8):
            await RisingEdge(self.dut.pclk)
        await self.cycles(8)

    async def _transfer(self, address, write, data):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await ReadOnly()
        check(dut.pready.value.is_resolvable and int(dut.pready.value) == 1, "pready low in an access")
        read = int(dut.prdata.value)
        error = int(dut.pslverr.value)
        await RisingEdge(dut.pclk)
        await FallingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return read, error

    async def write(self, address, data):
        return (await self._transfer(address, True, data))[1]

    async def read(self, address):
        return await self._transfer(address, False, 0)

    # ------------------------------------------------------------------------- checks
    def lock_rise(self, start=0):
        """Index in history of the first cycle from start that reads locked."""
        for record in self.history[start:]:
            if record["locked"]:
                return record["cycle"]
        return None

    def clean_run_before(self, index):
        """Clean model cycles in a row that the lock decision at index used."""
        last = index - DECISION_LATENCY
        count = 0
        while last - count >= 0 and self.history[last - count]["clean"]:
            count += 1
        return count

    def check_sequence(self):
        """en only rises with preset low, band holds while en is high."""
        previous = None
        for record in self.history:
            if previous is not None and record["en"] and not previous["en"]:
                check(not previous["preset"] and not record["preset"],
                      f"cycle {record['cycle']}: en rose with preset high")
            if previous is not None and record["en"] and previous["en"]:
                check(record["band"] == previous["band"],
                      f"cycle {record['cycle']}: band moved with en high")
            if record["preset"]:
                check(not record["en"], f"cycle {record['cycle']}: preset and en both high")
            previous = record

    def check_lock(self, start, fref_hz):
        """Lock at 1T within the lock-time limit, after exactly LOCK_CYCLES clean cycles."""
        rise = self.lock_rise(start)
        check(rise is not None, "no lock")
        seconds = (rise - start) / fref_hz
        check(seconds <= LOCK_TIME_LIMIT_S, f"lock after {seconds * 1e6:.2f} us")
        run = self.clean_run_before(rise)
        check(run == LOCK_CYCLES, f"lock declared after {run} clean cycles")
        record = self.history[rise]
        check(record["fail"] == FAIL_NONE, "fail set at lock")
        offset = record["delay"] - record["period"]
        check(abs(offset) < 0.25 * record["period"], f"lock {offset * 1e12:.0f} ps away from D = T")
        return rise


def microseconds(cycles, fref_hz):
    return cycles / fref_hz * 1e6


def log_figure(dut, name, value):
    dut._log.info("%s = %s", name, value if isinstance(value, int) else f"{value:.4g}")

