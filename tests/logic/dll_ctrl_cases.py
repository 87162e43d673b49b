# =============================================================================
# dll_ctrl_cases.py        self-checking cases of dll_ctrl around the model
# =============================================================================

import copy

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from dllx4 import model
from harness import (
    ADDR_CTRL, ADDR_ID, ADDR_LOCKTIME, ADDR_STATUS, ADDR_UNMAPPED, FAIL_NONE, FAIL_TOO_FAST, FAIL_TOO_SLOW,
    LOSS_CYCLES, PARAMS_TT, PCLK_HZ, REF_QUIET_CYCLES, Harness, check, log_figure, microseconds,
)

# ----------------------------------------------------------------------------- stimulus
K_MIN = 0.03
K_MAX = 0.2
SEARCH_LIMIT = 3000             # cycles, 20 us at 150 MHz

# References outside every band at every corner, from the delay-line bench:
# fout_high at ff is 876 MHz and fout_low at ss is 176 MHz.
FREF_TOO_FAST = 260e6
FREF_TOO_SLOW = 36e6

# Below band 1's delay at vctrl = 0 (27.7 ns at tt), so a lock in band 1 at
# 100 MHz cannot follow it.
FREF_DROP = 30e6

HARMONIC_CYCLES = 8

PHASE_STEP = 100e-12
HOLD_CYCLES = 64
STEP_CYCLES = 300

ID_VALUE = 0x44
CTRL_RESET = 0x01

# A stopped t0 holds the sequencer in reset within 3 pclk cycles of the
# heartbeat limit.
REF_LOST_BOUND = REF_QUIET_CYCLES + 3
REF_STOP_PS = 1_000_000
ALIAS_PCLK_CYCLES = 100_000


# ============================================================================= lock cases
async def lock_case(dut, fref_hz, gain, params=None, band=None):
    bench = Harness(dut, fref_hz, gain=gain, params=params)
    await bench.start()
    await bench.until(lambda: bench.locked() or bench.failed(), SEARCH_LIMIT)
    await bench.cycles(HOLD_CYCLES)

    rise = bench.check_lock(bench.reset_cycle, fref_hz)
    log_figure(dut, "lock_time_us", microseconds(rise - bench.reset_cycle, fref_hz))
    log_figure(dut, "loop_gain", bench.loop.gain)
    held = bench.history[rise:]
    if band is not None:
        check(held[0]["band"] == band, f"locked in band {held[0]['band']}, band {band} expected")
    check(all(record["locked"] for record in held), "lock lost with a steady reference")
    check(abs(held[-1]["error"]) < 50e-12, f"error {held[-1]['error'] * 1e12:.1f} ps after the hold")
    bench.check_sequence()


@cocotb.test()
async def lock_75mhz_kmin(dut):
    await lock_case(dut, 75e6, K_MIN)


@cocotb.test()
async def lock_75mhz_kmax(dut):
    await lock_case(dut, 75e6, K_MAX)


@cocotb.test()
async def lock_100mhz_kmin(dut):
    await lock_case(dut, 100e6, K_MIN)


@cocotb.test()
async def lock_100mhz_kmax(dut):
    await lock_case(dut, 100e6, K_MAX)


@cocotb.test()
async def lock_150mhz_kmin(dut):
    await lock_case(dut, 150e6, K_MIN)


@cocotb.test()
async def lock_150mhz_kmax(dut):
    await lock_case(dut, 150e6, K_MAX)


# Lock points just inside the window settle slowest and test the time-outs.
# The tt line is scaled so that the lock point sits a set distance inside the
# edge that vctrl meets on its way down from the preset: the level at which
# vc_hi clears at the top, the level at which vc_lo sets at the bottom. Fixed
# factors would drift with every refresh of the parameters.
EDGE_TOP_MARGIN_V = 0.025
EDGE_BOTTOM_MARGIN_V = 0.012


def line_locking_at(band, fref_hz, volts):
    params = copy.deepcopy(model.load_params(PARAMS_TT))
    factor = 1 / (fref_hz * model.line_delay(params, band, volts))
    params["tuning"]["delay_s"] = [[delay * factor for delay in row] for row in params["tuning"]["delay_s"]]
    return params


@cocotb.test()
async def lock_near_window_top_kmin(dut):
    window = model.load_params(PARAMS_TT)["window"]
    volts = window.get("vc_hi_clear_v", window["vc_hi_v"]) - EDGE_TOP_MARGIN_V
    await lock_case(dut, 150e6, K_MIN, params=line_locking_at(0, 150e6, volts), band=0)


@cocotb.test()
async def lock_near_window_bottom_kmin(dut):
    window = model.load_params(PARAMS_TT)["window"]
    volts = window["vc_lo_v"] + EDGE_BOTTOM_MARGIN_V
    await lock_case(dut, 80e6, K_MIN, params=line_locking_at(2, 80e6, volts), band=2)


# ============================================================================= references out of range
async def out_of_range_case(dut, fref_hz, code, pclk_hz=PCLK_HZ):
    bench = Harness(dut, fref_hz, pclk_hz=pclk_hz)
    await bench.start()
    waited = await bench.until(bench.failed, SEARCH_LIMIT)
    check(waited is not None, "search did not report failure")
    await bench.cycles(16)

    last = bench.history[-1]
    check(last["fail"] == code, f"fail = {last['fail']}, expected {code}")
    check(not any(record["locked"] for record in bench.history), "locked to a reference out of range")
    check(last["preset"] and not last["en"], "failed search left the loop running")
    await bench.settle()
    status, _ = await bench.read(ADDR_STATUS)
    check((status >> 1) & 3 == code, f"STATUS fail field {(status >> 1) & 3}")
    check(not status & 0x08, "ref_lost set with the reference running")
    bench.check_sequence()


@cocotb.test()
async def reference_above_every_band(dut):
    await out_of_range_case(dut, FREF_TOO_FAST, FAIL_TOO_FAST)


@cocotb.test()
async def reference_below_every_band(dut):
    """Also the slowest t0 against the fastest pclk that the heartbeat must carry."""
    await out_of_range_case(dut, FREF_TOO_SLOW, FAIL_TOO_SLOW, pclk_hz=99.3e6)


# ============================================================================= steps in lock
async def phase_step_case(dut, fref_hz, gain):
    bench = Harness(dut, fref_hz, gain=gain)
    await bench.start()
    await bench.until(bench.locked, SEARCH_LIMIT)
    check(bench.locked(), "no lock before the step")
    await bench.cycles(HOLD_CYCLES)

    step_index = bench.cycle
    bench.set_period(bench.loop.period + PHASE_STEP)
    await bench.cycles(STEP_CYCLES)

    after = bench.history[step_index:]
    flagged = max_run(after, lambda record: record["early"] or record["late"])
    log_figure(dut, "phase_step_flagged_cycles", flagged)
    check(all(record["locked"] for record in after), "100 ps step tripped loss of lock")
    check(abs(after[-1]["error"]) < 50e-12, f"error {after[-1]['error'] * 1e12:.1f} ps after the step")
    bench.check_sequence()


def max_run(records, condition):
    longest = run = 0
    for record in records:
        run = run + 1 if condition(record) else 0
        longest = max(longest, run)
    return longest


@cocotb.test()
async def phase_step_holds_lock_kmin(dut):
    await phase_step_case(dut, 150e6, K_MIN)


@cocotb.test()
async def phase_step_holds_lock_kmax(dut):
    await phase_step_case(dut, 150e6, K_MAX)


async def reference_drop_case(dut, fast_relock):
    """100 to 30 MHz in lock: band 1 cannot follow, lock is lost, the search fails."""
    bench = Harness(dut, 100e6)
    await bench.start()
    if fast_relock:
        check(await bench.write(ADDR_CTRL, 0x03) == 0, "pslverr on a CTRL write")
    await bench.until(bench.locked, SEARCH_LIMIT)
    check(bench.locked(), "no lock before the step")
    await bench.cycles(HOLD_CYCLES)
    locked_band = bench.history[-1]["band"]

    bench.set_period(1 / FREF_DROP)
    lost = await bench.until(lambda: not bench.locked(), SEARCH_LIMIT)
    check(lost is not None, "lock held after the reference dropped")
    check(LOSS_CYCLES <= lost <= LOSS_CYCLES + 8, f"lock lost {lost} cycles after the step")
    restart = bench.cycle
    await bench.until(lambda: bench.history[-1]["en"] == 1, 64)
    first_try = bench.history[-1]["band"]
    expected = locked_band if fast_relock else 0
    check(first_try == expected, f"relock tried band {first_try} first, band {expected} expected")

    await bench.until(bench.failed, SEARCH_LIMIT)
    check(bench.history[-1]["fail"] == FAIL_TOO_SLOW, "search after the drop did not report too_slow")
    check(not any(record["locked"] for record in bench.history[restart:]), "locked to the dropped reference")
    log_figure(dut, "loss_cycles", lost)
    bench.check_sequence()


@cocotb.test()
async def reference_drop_loses_lock(dut):
    await reference_drop_case(dut, fast_relock=False)


@cocotb.test()
async def fast_relock_tries_last_band(dut):
    await reference_drop_case(dut, fast_relock=True)


@cocotb.test()
async def window_exit_holds_lock(dut):
    """150 to 75 MHz in band 0: the loop follows below the window, only a status bit rises."""
    bench = Harness(dut, 150e6)
    await bench.start()
    await bench.until(bench.locked, SEARCH_LIMIT)
    check(bench.locked(), "no lock before the step")
    await bench.cycles(HOLD_CYCLES)
    await bench.settle()
    status, _ = await bench.read(ADDR_STATUS)
    check(not status & 0x40, "out of window set before the step")

    step_index = bench.cycle
    bench.set_period(1 / 75e6)
    await bench.cycles(STEP_CYCLES)
    after = bench.history[step_index:]
    check(any(record["vc_lo"] for record in after), "vctrl never left the window")
    check(all(record["locked"] for record in after), "lock lost on leaving the window")
    await bench.settle()
    status, _ = await bench.read(ADDR_STATUS)
    check(status & 0x41 == 0x41, f"STATUS reads {status:#04x}, locked and out of window expected")
    bench.check_sequence()


@cocotb.test()
async def harmonic_lock_recovered(dut):
    """75 to 150 MHz in band 2 leaves D = 2T with no phase error; the search restarts."""
    bench = Harness(dut, 75e6)
    await bench.start()
    await bench.until(bench.locked, SEARCH_LIMIT)
    check(bench.locked(), "no lock before the step")
    await bench.cycles(HOLD_CYCLES)

    step_index = bench.cycle
    bench.set_period(1 / 150e6)
    lost = await bench.until(lambda: not bench.locked(), SEARCH_LIMIT)
    check(lost is not None, "harmonic lock held")
    check(lost <= HARMONIC_CYCLES + 4, f"harmonic lock left {lost} cycles after the step")
    flagged = [record["cycle"] - step_index for record in bench.history[step_index:]
               if record["early"] or record["late"]]
    log_figure(dut, "harmonic_flagged_cycles", len(flagged))

    restart = bench.cycle
    await bench.until(lambda: bench.locked() or bench.failed(), SEARCH_LIMIT)
    await bench.cycles(HOLD_CYCLES)
    bench.check_lock(restart, 150e6)
    await bench.settle()
    status, _ = await bench.read(ADDR_STATUS)
    check(status & 0x81 == 0x81, f"STATUS reads {status:#04x}, locked and harmonic event expected")
    bench.check_sequence()


# ============================================================================= registers
async def registers_case(dut, fref_hz, pclk_hz):
    """Reset values, CTRL write and read-back, errors on read-only words, LOCKTIME."""
    bench = Harness(dut, fref_hz, pclk_hz=pclk_hz)
    await bench.start()

    value, error = await bench.read(ADDR_ID)
    check(value == ID_VALUE and not error, f"ID reads {value:#04x}")
    value, error = await bench.read(ADDR_CTRL)
    check(value == CTRL_RESET and not error, f"CTRL resets to {value:#04x}")

    await bench.until(lambda: bench.locked() or bench.failed(), SEARCH_LIMIT)
    rise = bench.check_lock(bench.reset_cycle, fref_hz)
    await bench.settle()
    status, error = await bench.read(ADDR_STATUS)
    band = bench.history[-1]["band"]
    check(not error, "pslverr on a STATUS read")
    check(status == 0x01 | band << 4, f"STATUS reads {status:#04x} in lock, band {band}")
    locktime, _ = await bench.read(ADDR_LOCKTIME)
    expected = (rise - bench.reset_cycle) // 16
    check(abs(locktime - expected) <= 1, f"LOCKTIME {locktime}, {expected} expected")

    # read-only words: error and no change
    for address, before in ((ADDR_STATUS, status), (ADDR_LOCKTIME, locktime), (ADDR_ID, ID_VALUE)):
        error = await bench.write(address, 0xA5)
        check(error == 1, f"no pslverr on a write to address {address}")
        value, _ = await bench.read(address)
        check(value == before, f"write to read-only address {address} changed it to {value:#04x}")
    # unmapped words: error on read and write, data 0, no change
    for address in ADDR_UNMAPPED:
        error = await bench.write(address, 0x00)
        check(error == 1, f"no pslverr on a write to unmapped address {address}")
        value, error = await bench.read(address)
        check(error == 1 and value == 0, f"unmapped address {address} reads {value:#04x}, pslverr {error}")
    value, _ = await bench.read(ADDR_CTRL)
    check(value == CTRL_RESET, "CTRL moved on a write elsewhere")
    check(bench.locked(), "lock lost on a write to a read-only word")

    # disable: preset and en follow within a few cycles of both clocks
    error = await bench.write(ADDR_CTRL, 0x00)
    check(not error, "pslverr on a CTRL write")
    await bench.settle()
    last = bench.history[-1]
    check(last["preset"] and not last["en"] and not last["locked"], "enable = 0 left the loop running")
    value, _ = await bench.read(ADDR_CTRL)
    check(value == 0x00, f"CTRL reads {value:#04x} after a write of 0")

    # band override to the band found by the search: lock without a search
    error = await bench.write(ADDR_CTRL, 0x01 | 0x04 | band << 3)
    restart = bench.cycle
    await bench.until(lambda: bench.locked() or bench.failed(), SEARCH_LIMIT)
    rise = bench.check_lock(restart, fref_hz)
    bands = {record["band"] for record in bench.history[restart:] if record["en"]}
    check(bands == {band}, f"override to band {band} ran bands {sorted(bands)}")
    bench.check_sequence()


@cocotb.test()
async def registers_pclk_near_t0(dut):
    await registers_case(dut, 100e6, 99.3e6)


@cocotb.test()
async def registers_pclk_10mhz(dut):
    await registers_case(dut, 150e6, 10.03e6)


# ============================================================================= lost reference
async def cycles_to_ref_lost(dut, limit):
    """pclk cycles from now until locked falls with t0 stopped, or None."""
    for count in range(1, limit + 1):
        await RisingEdge(dut.pclk)
        await ReadOnly()
        if not dut.locked.value:
            return count
    return None


async def ref_lost_case(dut, fref_hz, pclk_hz):
    """t0 stops high, then low, for 1 us in lock; each return restarts the search in the locked band."""
    bench = Harness(dut, fref_hz, pclk_hz=pclk_hz)
    await bench.start()
    await bench.until(bench.locked, SEARCH_LIMIT)
    check(bench.locked(), "no lock before the stop")

    for level in (1, 0):
        await bench.cycles(HOLD_CYCLES)
        locked_band = bench.history[-1]["band"]
        await bench.stop_reference(level)
        stopped_at = get_sim_time("ps")

        lost = await cycles_to_ref_lost(dut, 4 * REF_QUIET_CYCLES)
        check(lost is not None and lost <= REF_LOST_BOUND,
              f"t0 stopped {'high' if level else 'low'}: lock held {lost} pclk cycles, {REF_LOST_BOUND} allowed")
        check(dut.en.value == 0 and dut.preset.value == 1, "en high or preset low with t0 stopped")
        log_figure(dut, f"ref_lost_pclk_cycles_{'high' if level else 'low'}", lost)
        status, _ = await bench.read(ADDR_STATUS)
        check(status & 0x0F == 0x08, f"STATUS reads {status:#04x} with t0 stopped, ref_lost alone expected")

        await Timer(stopped_at + REF_STOP_PS - get_sim_time("ps"), unit="ps")
        check(dut.en.value == 0 and dut.preset.value == 1 and dut.locked.value == 0,
              "the sequencer left reset with t0 stopped")
        check(dut.band.value == locked_band, f"band {int(dut.band.value)} with t0 stopped, {locked_band} kept")

        restart = bench.cycle
        bench.resume_reference()
        await bench.until(lambda: bench.cycle > restart and bench.history[-1]["en"] == 1, 128)
        check(bench.cycle > restart, "no t0 edge after the return")
        first_try = bench.history[-1]["band"]
        check(first_try == locked_band, f"first trial after the return in band {first_try}, {locked_band} expected")
        await bench.until(lambda: bench.locked() or bench.failed(), SEARCH_LIMIT)
        rise = bench.check_lock(restart, fref_hz)
        log_figure(dut, "relock_us", microseconds(rise - restart, fref_hz))
        await bench.settle()
        status, _ = await bench.read(ADDR_STATUS)
        check(status & 0x0F == 0x01, f"STATUS reads {status:#04x} after the return, locked alone expected")

    check(bench.history[-1]["fail"] == FAIL_NONE, "fail set after the returns")
    bench.check_sequence()


@cocotb.test()
async def ref_lost_75mhz_pclk_100mhz(dut):
    await ref_lost_case(dut, 75e6, 100e6)


@cocotb.test()
async def ref_lost_75mhz_pclk_25mhz(dut):
    await ref_lost_case(dut, 75e6, 25e6)


@cocotb.test()
async def ref_lost_150mhz_pclk_100mhz(dut):
    await ref_lost_case(dut, 150e6, 100e6)


@cocotb.test()
async def ref_lost_150mhz_pclk_25mhz(dut):
    await ref_lost_case(dut, 150e6, 25e6)


@cocotb.test()
async def ref_monitor_no_alias(dut):
    """pclk at fref/2 and fref/4, exact and 100 ppm off: no ref_lost in 1e5 pclk cycles, then a stop is seen.

    The loop is not modelled here. The flags are held clean, so the sequencer
    locks in band 0 and stays locked unless the monitor resets it.
    """
    t0_ps = 10_000
    for ratio in (2, 4):
        for offset_ppm in (0, 100, -100):
            pclk_ps = round(ratio * t0_ps * (1 + offset_ppm * 1e-6))
            setting = f"pclk {ratio} x t0 {offset_ppm:+d} ppm"
            for name in ("early", "late", "hm2", "hm3", "vc_lo", "vc_hi"):
                getattr(dut, name).value = 0
            dut.psel.value = 0
            dut.penable.value = 0
            dut.rst_n.value = 0
            dut.presetn.value = 0
            t0_clock = Clock(dut.t0, t0_ps, unit="ps")
            pclk_clock = Clock(dut.pclk, pclk_ps, unit="ps")
            t0_clock.start(start_high=False)
            pclk_clock.start(start_high=False)
            await Timer(8 * pclk_ps, unit="ps")
            dut.rst_n.value = 1
            await FallingEdge(dut.pclk)
            dut.presetn.value = 1

            await First(RisingEdge(dut.locked), Timer(200 * t0_ps, unit="ps"))
            check(dut.locked.value == 1, f"{setting}: no lock with clean flags")
            held = Timer(ALIAS_PCLK_CYCLES * pclk_ps, unit="ps")
            check(await First(FallingEdge(dut.locked), held) is held, f"{setting}: lock dropped with t0 running")

            await FallingEdge(dut.t0)
            t0_clock.stop()
            lost = await cycles_to_ref_lost(dut, 4 * REF_QUIET_CYCLES)
            check(lost is not None and lost <= REF_LOST_BOUND, f"{setting}: stop seen after {lost} pclk cycles")
            pclk_clock.stop()
            await Timer(pclk_ps, unit="ps")
