# =============================================================================
# model.py                 loop model from block measurements of dll_core
# =============================================================================

import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dllx4 import jitter, measure, model  # noqa: E402

# ----------------------------------------------------------------------------- run plan
FREF = 150e6
FREF_SLOW = 75e6
PERIOD = 1 / FREF
STEP = 100e-12                 # growth of the reference period at the step
AFTER_CYCLES = 50
CLOAD_OUT = "0.5p"
REF_START = 1e-9
REF_EDGE = 100e-12
WORKERS = 2
PROGRESS_SECONDS = 120

# line measurement
LINE_FRACTIONS = (1.0, 0.8, 0.7, 0.55, 0.4, 0.2)
LINE_STEPS_PER_DELAY = 300
LINE_CYCLES = (24, 48)         # a run, then a longer one when D is still moving
LINE_SETTLED = 3e-12           # successive D closer than this count as settled; band 3 wanders by 1.4 ps
LINE_PRESET_GUESS = 2.2e-9     # band 0 delay at vctrl = vdd, only to size the first period
LINE_BAND_RATIO = 1.4          # rough delay ratio of neighbouring bands
LINE_FIXED_POINT = 0.03        # D within this share of the period counts as one period in flight
LINE_FIXED_POINT_RUNS = 1
LOCK_RANGE = (0.8 / FREF, 1.2 / FREF_SLOW)

# pump and window
PUMP_OFFSETS = (-200e-12, -100e-12, -40e-12, 0.0, 40e-12, 100e-12, 200e-12)
PUMP_WARMUP = 3
PUMP_KICK = 100e-15            # bench charge that calibrates the capacitance on vctrl
SAMPLER_THRESHOLD = 80e-12     # phsamp design threshold; the phsamp bench holds it to 40 to 150 ps

# jitter
KICKS = {                      # kicked node, its name inside the cell, charge, window before and after, count
    "stage":    ("xline.xst4.ramp", "ramp", 4e-15,  2.5, 1.0, 10),
    "tapbuf":   ("xline.xtb8.mid", "mid", 0.5e-15, 0.3, 0.15, 6),
    "combiner": ("xcomb.tn0",      "tn0", 0.5e-15, 0.3, 0.15, 6),
    "outbuf":   ("xout.ob1",       "ob1", 1e-15,   0.3, 0.15, 6),
}
VICTIM = {"stage": "t8", "tapbuf": "p8", "combiner": "clk_out", "outbuf": "clk_out"}
KICK_WARMUP = 10
NOISE_DECADES = (1e3, 1e10)

# The one rbias instance of every deck.
RBIAS = "xbias vctrl vbp vbn vbpi vbni vbpd vbnd pb nb vdd_ip 0 rbias"


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {', '.join(missing)} (run through signoff)")
    return {name: os.environ[name] for name in names}


def say(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------- ngspice
def run_ngspice(folder, name, text, raw=None, length=None):
    """Run a deck in batch mode. With raw, the run writes that file as it goes, and its progress is told."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    started = last_report = time.monotonic()
    command = ["ngspice", "-b", *(["-r", str(raw)] if raw else []), str(deck)]
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        while process.poll() is None:
            time.sleep(1)
            if raw and length and time.monotonic() - last_report > PROGRESS_SECONDS:
                last_report = time.monotonic()
                say(f"{name}: {simulated(raw) * 1e9:.0f} of {length * 1e9:.0f} ns after {last_report - started:.0f} s")
    text = log.read_text()
    failed = [line for line in text.splitlines()
              if line.lstrip().lower().startswith("error") or "Timestep too small" in line or "aborted" in line]
    if process.returncode != 0 or failed:
        raise BenchError(f"ngspice failed in {name} (exit {process.returncode}): {failed[:2]}; see {log}")
    return time.monotonic() - started


def simulated(raw):
    try:
        return measure.read_raw(raw)[0][-1]
    except measure.MeasurementError:
        return 0.0


def includes(env, core=False):
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'spice' / 'vcdl.sp'}"]
    if core:
        lines.append(f".include {ROOT / 'spice' / 'dll_core.sp'}")
    return lines + [".option method=trap"]


def band_bits(band, vdd):
    return [f"vb0 b0 0 {(band & 1) * vdd}", f"vb1 b1 0 {(band >> 1) * vdd}"]


def wrdata(folder, name):
    time_, columns = measure.read_wrdata(folder / f"{name}.txt")
    return time_, columns


# ----------------------------------------------------------------------------- line
def line_deck(env, vdd, band, volts, period, cycles, name, kicks=(), output=False, marker=None):
    """inbuf, the line with every tap load, and rbias at a fixed vctrl, in open loop.

    The blocks behind the tap buffers do not load the taps and are left out,
    except the output chain when its edges are wanted. With marker, that
    reference pulse is left out, so that the gap names the t8 edge of each launch.
    """
    step = period / (LINE_STEPS_PER_DELAY if not output else 4 * 200)
    stop = REF_START + (cycles + (2 if marker is not None else 0)) * period
    skipped = () if marker is None else (marker,)
    edges = [REF_START + cycle * period for cycle in range(cycles) if cycle not in skipped]
    lines = ["* dll_x4 line at a fixed vctrl", *includes(env),
             f"vip vdd_ip 0 {vdd}",
             f"vtb vdd_tb 0 {vdd}",
             pwl_pulses("vref", "refsrc", edges, period / 2, vdd),
             "xrefbuf refsrc 0 0 vdd_tb vdd_tb ref_in sky130_fd_sc_hd__clkbuf_4",
             "cw_ref ref_in 0 5f",
             *band_bits(band, vdd),
             f"vvc vctrl 0 {volts:.5f}",
             "xinbuf ref_in p2 t0 vbpi vbni b0 b1 vdd_ip 0 inbuf",
             "xline t0 t1 t2 t3 t4 t5 t6 t7 t8 p0 p2 p3 p5 p8 vbp vbn vbpd vbnd b0 b1 vdd_ip 0 vcdl",
             RBIAS,
             "xcomb t0 t1 t2 t3 t4 t5 t6 t7 comb vdd_ip 0 combiner",
             "cw_vbp vbp 0 20f", "cw_vbn vbn 0 20f", "cw_pb pb 0 5f", "cw_nb nb 0 5f"]
    vectors = "v(t0) v(t8)"
    if output:
        lines += ["xout comb clk_out vdd_ip 0 outbuf", f"cload clk_out 0 {CLOAD_OUT}", "cw_comb comb 0 5f",
                  "xpin0 p0 0 0 vdd_ip vdd_ip pin0 sky130_fd_sc_hd__clkbuf_2",
                  "xpin8 p8 0 0 vdd_ip vdd_ip pin8 sky130_fd_sc_hd__clkbuf_2"]
        vectors = " ".join(f"v({node})" for node in WATCHED)
    else:
        lines.append("ccomb comb 0 20f")
    lines += list(kicks)
    lines += [f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
              ".control", "run", f"wrdata {name}.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pwl_pulses(name, node, rises, high, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (rise + high, vdd), (rise + high + REF_EDGE, 0.0)]
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def last_gap(edges, period):
    """Index of the first edge after the last interval longer than 1.5 periods."""
    gaps = np.flatnonzero(np.diff(edges) > 1.5 * period)
    if not len(gaps):
        raise BenchError("the marker gap is missing from an edge train")
    return int(gaps[-1]) + 1


def line_delays(time_, t0_wave, t8_wave, vdd, period):
    """D of every launch before the marker gap.

    The line may drop its first launches while the bias starts, so edges are
    paired by the gap that the missing reference pulse leaves in t0 and t8.
    """
    t0 = measure.rising_edges(time_, t0_wave, vdd / 2)
    t8 = measure.rising_edges(time_, t8_wave, vdd / 2)
    if len(t0) < 4 or len(t8) < 2:
        return np.array([]), t0
    after0, after8 = last_gap(t0, period), last_gap(t8, period)
    shift = after8 - after0
    # The launch just before the gap has no edge behind it in the line, which moves its t8 edge.
    launches = [index for index in range(after0 - 1) if 0 <= index + shift < len(t8)]
    return np.array([t8[index + shift] - t0[index] for index in launches]), t0


def settled_delay(env, folder, vdd, band, volts, period):
    """D once successive launches agree within LINE_SETTLED, and the run's period.

    A line that drops its pulses (period well below D) is run again at twice
    the period. A line that never settles fails.
    """
    name = f"line_b{band}_{volts:.3f}".replace(".", "p")
    delays = np.array([])
    for cycles in LINE_CYCLES:
        for _ in range(3):
            deck = line_deck(env, vdd, band, volts, period, cycles, name, marker=cycles - 2)
            run_ngspice(folder, name, deck)
            time_, columns = wrdata(folder, name)
            try:
                delays, t0 = line_delays(time_, columns[0], columns[1], vdd, period)
            except BenchError:
                delays = np.array([])
            if len(delays) >= 3:
                break
            period *= 2
        if len(delays) >= 3 and np.all(np.abs(np.diff(delays[-3:])) < LINE_SETTLED):
            first = float(t0[0] - (REF_START + period / 2))
            return float(delays[-1]), first, period
    moves = ", ".join(f"{value * 1e12:.1f}" for value in np.diff(delays[-4:])) if len(delays) > 1 else "none"
    raise BenchError(f"{name}: D never settled within {LINE_CYCLES[-1]} cycles (last moves {moves} ps)")


def measure_band(env, folder, vdd, band):
    """Delay against vctrl from vdd down to 0.2 vdd, each run at a period equal to the expected D."""
    rows = []
    guess = LINE_PRESET_GUESS * LINE_BAND_RATIO ** band * (1.8 / vdd) ** 2
    for index, fraction in enumerate(LINE_FRACTIONS):
        volts = fraction * vdd
        if index == 0:
            period = 2.5 * guess
        elif index == 1:
            period = 1.5 * rows[0][1]
        else:
            # A period shorter than D loses the line's pulses, so the guess errs long.
            (v1, d1), (v2, d2) = rows[-2], rows[-1]
            rate = 1 / d2 + (1 / d2 - 1 / d1) * (volts - v2) / (v2 - v1)
            period = max(1 / rate if rate > 0 else 1.5 * d2, 1.2 * d2)
        delay, _, period = settled_delay(env, folder, vdd, band, volts, period)
        # D moves with the period (edges in flight couple through the bias), so the
        # point is taken where D equals the period, as in lock.
        # Half steps converge even where D falls as fast as the period grows.
        for _ in range(LINE_FIXED_POINT_RUNS if index and LOCK_RANGE[0] < delay < LOCK_RANGE[1] else 0):
            if abs(delay / period - 1) < LINE_FIXED_POINT:
                break
            delay, _, period = settled_delay(env, folder, vdd, band, volts, (delay + period) / 2)
        rows.append((volts, delay))
        say(f"band {band}, vctrl {volts:.3f} V: D = {delay * 1e9:.3f} ns")
    return band, rows


def measure_tuning(env, folder, vdd):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(measure_band, env, folder, vdd, band) for band in range(model.BANDS)]
        try:
            results = sorted(future.result() for future in as_completed(futures))
        except Exception:
            pool.shutdown(cancel_futures=True)
            raise
    volts = sorted(value for value, _ in results[0][1])
    table = []
    for band, rows in results:
        lookup = dict(rows)
        table.append([lookup[value] for value in volts])
    return {"vctrl_v": [round(value, 5) for value in volts], "delay_s": table}


# ----------------------------------------------------------------------------- pump
def pump_deck(env, vdd, volts, name):
    """Two stage copies drive t0 and t8 as the line does, with set offsets, into the tap buffers and pdcp."""
    cycles = PUMP_WARMUP + 2 * len(PUMP_OFFSETS) + 2
    offsets = [0.0] * PUMP_WARMUP + [value for value in PUMP_OFFSETS for _ in range(2)] + [0.0, 0.0]
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets):
        rise = REF_START + cycle * PERIOD + offset
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + REF_EDGE, 0.0)]
    feedback = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    kick_at = REF_START + (cycles - 1 + 0.2) * PERIOD
    kick = 2 * PUMP_KICK / 200e-12
    lines = ["* dll_x4 pump charge against phase error", *includes(env),
             f"vip vdd_ip 0 {vdd}", "ven en 0 {0}".format(vdd), "vpre preset 0 0", *band_bits(0, vdd),
             f"vref ckr 0 pulse(0 {vdd} {REF_START} {REF_EDGE} {REF_EDGE} {PERIOD / 2 - REF_EDGE:.6e} {PERIOD:.6e})",
             f"vfb ckf 0 pwl({feedback})",
             "xdrr ckr 0 0 vdd_ip vdd_ip dr_r sky130_fd_sc_hd__clkbuf_4",
             "xdrf ckf 0 0 vdd_ip vdd_ip dr_f sky130_fd_sc_hd__clkbuf_4",
             "cw_dr_r dr_r 0 5f", "cw_dr_f dr_f 0 5f",
             "xstr dr_r t0 vbp vbn b0 b1 vdd_ip 0 vcdl_stage",
             "xstf dr_f t8 vbp vbn b0 b1 vdd_ip 0 vcdl_stage",
             # tap loads: a stage input loaded like a tap, a combiner input and a wire
             "xdsr t0 t0n vbp vbn b0 b1 vdd_ip 0 vcdl_stage", "xdsf t8 t8n vbp vbn b0 b1 vdd_ip 0 vcdl_stage",
             "xdtr t0n q0n vdd_ip 0 tapbuf", "xdtf t8n q8n vdd_ip 0 tapbuf",
             "cw_t0n t0n 0 5f", "cw_t8n t8n 0 5f",
             "xdcr t0 0 0 0 0 0 0 0 dcr vdd_ip 0 combiner", "xdcf t8 0 0 0 0 0 0 0 dcf vdd_ip 0 combiner",
             "cw_dcr dcr 0 2f", "cw_dcf dcf 0 2f", "cw_t0 t0 0 5f", "cw_t8 t8 0 5f",
             "xtb0 t0 p0 vdd_ip 0 tapbuf", "xtb8 t8 p8 vdd_ip 0 tapbuf",
             "xfan0 p0 0 0 vdd_ip vdd_ip lclk sky130_fd_sc_hd__clkbuf_2",
             "xfan8 p8 0 0 vdd_ip vdd_ip fan8 sky130_fd_sc_hd__clkbuf_2",
             "cw_p0 p0 0 10f", "cw_p8 p8 0 10f", "cw_lclk lclk 0 10f", "cw_fan8 fan8 0 10f",
             "xpd p0 p8 en pb nb vctrl vdd_ip 0 pdcp",
             "xcap vctrl preset vdd_ip 0 loopcap",
             "xwin vctrl vc_lo vc_hi vdd_ip 0 vwin",
             RBIAS,
             "cw_vctrl vctrl 0 10f", "cw_vbp vbp 0 20f", "cw_vbn vbn 0 20f", "cw_pb pb 0 5f", "cw_nb nb 0 5f",
             f"ikick 0 vctrl pwl(0 0 {kick_at:.6e} 0 {kick_at + 100e-12:.6e} {kick:.6e} {kick_at + 200e-12:.6e} 0)",
             f".ic v(vctrl)={volts:.5f}",
             f".tran 20p {REF_START + cycles * PERIOD:.6e} 0 20p",
             ".control", "run", f"wrdata {name}.txt v(t0) v(t8) v(vctrl)", ".endc", ".end"]
    return "\n".join(lines) + "\n", offsets


def measure_pump(env, folder, vdd):
    """Charge into vctrl against u1 = T - D, and the capacitance on vctrl, at 0.5 vdd.

    vctrl is read at 0.9 T in every cycle, after that cycle's comparator event
    (about T/2 plus a stage delay) and before the next one.
    """
    name = "pump"
    text, offsets = pump_deck(env, vdd, 0.5 * vdd, name)
    run_ngspice(folder, name, text)
    time_, columns = wrdata(folder, name)
    half = vdd / 2
    t0 = measure.rising_edges(time_, columns[0], half)
    t8 = measure.rising_edges(time_, columns[1], half)
    cycles = len(offsets)
    start = REF_START + np.arange(cycles) * PERIOD
    level = np.interp(start + 0.9 * PERIOD, time_, columns[2])

    # capacitance from the bench charge of the last cycle
    steady = level[-2] - level[-3]
    kicked = level[-1] - level[-2]
    if not kicked - steady > 0:
        raise BenchError("pump: the calibration charge did not raise vctrl")
    cap = PUMP_KICK / (kicked - steady)

    # one point for the second cycle of every offset
    errors, charges = [], []
    for cycle in range(PUMP_WARMUP + 1, PUMP_WARMUP + 2 * len(PUMP_OFFSETS), 2):
        inside = lambda edges: edges[(edges > start[cycle]) & (edges < start[cycle] + PERIOD)]
        edge0, edge8 = inside(t0), inside(t8)
        if len(edge0) != 1 or len(edge8) != 1:
            raise BenchError(f"pump: cycle {cycle} has {len(edge0)} t0 and {len(edge8)} t8 edges")
        errors.append(float(edge0[0] - edge8[0]))
        charges.append(float(cap * (level[cycle] - level[cycle - 1])))
    order = np.argsort(errors)
    return {"error_s": [errors[i] for i in order], "charge_c": [charges[i] for i in order]}, cap


# ----------------------------------------------------------------------------- window
def window_deck(env, vdd, name):
    slow, fast = 0.5e3, 50e3
    below, above = 0.05, 0.08
    lo_a, lo_b, hi_a, hi_b = 0.3 * vdd - below, 0.3 * vdd + above, 0.7 * vdd - above, 0.7 * vdd + below
    marks = [(0.0, 0.2 * vdd), (10e-6, 0.2 * vdd)]
    for target, rate in ((lo_a, fast), (lo_b, slow), (hi_a, fast), (hi_b, slow), (0.8 * vdd, fast)):
        marks.append((marks[-1][0] + abs(target - marks[-1][1]) / rate, target))
    marks.append((marks[-1][0] + 10e-6, 0.8 * vdd))
    for target, rate in ((hi_b, fast), (hi_a, slow), (lo_b, fast), (lo_a, slow), (0.2 * vdd, fast)):
        marks.append((marks[-1][0] + abs(target - marks[-1][1]) / rate, target))
    ramp = " ".join(f"{t:.6e} {v:.5f}" for t, v in marks)
    lines = ["* dll_x4 window thresholds", *includes(env),
             f"vip vdd_ip 0 {vdd}", f"vramp ramp 0 pwl({ramp})", "rramp ramp vctrl 10k", "cloop vctrl 0 2.5p",
             "cw_vctrl vctrl 0 10f", "xwin vctrl vc_lo vc_hi vdd_ip 0 vwin",
             "xsy1 vc_lo 0 0 vdd_ip vdd_ip sy1 sky130_fd_sc_hd__inv_1",
             "xsy2 vc_hi 0 0 vdd_ip vdd_ip sy2 sky130_fd_sc_hd__inv_1",
             "cw_vc_lo vc_lo 0 2f", "cw_vc_hi vc_hi 0 2f",
             f".tran 100n {marks[-1][0]:.6e}",
             ".control", "run", f"wrdata {name}.txt v(vctrl) v(vc_lo) v(vc_hi)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_window(env, folder, vdd):
    name = "window"
    run_ngspice(folder, name, window_deck(env, vdd, name))
    time_, columns = wrdata(folder, name)
    vctrl, low, high = columns[0], columns[1], columns[2]
    half = vdd / 2

    def at(wave, direction):
        edges = measure.crossings(time_, wave, half, direction)
        if len(edges) != 1:
            raise BenchError(f"window: {len(edges)} {direction} crossings of a flag, one expected")
        return float(np.interp(edges[0], time_, vctrl))

    return {"vc_lo_v": at(low, "rise"), "vc_lo_clear_v": at(low, "fall"),
            "vc_hi_v": at(high, "rise"), "vc_hi_clear_v": at(high, "fall")}


# ----------------------------------------------------------------------------- parameters
def measure_blocks(env, folder, vdd):
    say(f"corner {env['SIGNOFF_CORNER']}: block measurements")
    started = time.monotonic()
    window = measure_window(env, folder, vdd)
    tuning = measure_tuning(env, folder, vdd)
    pump, cap = measure_pump(env, folder, vdd)
    params = {
        "source": f"benches/loop.py at {env['SIGNOFF_CORNER']}: line, pump and window measured on the schematic; "
                  "sampler thresholds are the phsamp design value",
        "corner": env["SIGNOFF_CORNER"],
        "vdd": vdd,
        "preset_v": vdd,
        "loop_cap_f": cap,
        "tuning": tuning,
        "pump": pump,
        "window": window,
        "sampler": {"early_s": SAMPLER_THRESHOLD, "late_s": SAMPLER_THRESHOLD},
        "doublet": None,
    }
    model.save_params(params, folder / "model_params.json")
    say(f"blocks measured in {time.monotonic() - started:.0f} s")
    return params


def measure_period_sensitivity(env, folder, vdd, params):
    """dD/dT at the 150 MHz lock point, from runs at the period and 4 % above it."""
    band, volts = lock_point(params, PERIOD)
    longer = 1.04 * PERIOD
    for index in range(2):
        (folder / f"period_{index}").mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(settled_delay, env, folder / f"period_{index}", vdd, band, volts, period)
                for index, period in enumerate((PERIOD, longer))]
        (near, _, first), (far, _, second) = (run.result() for run in runs)
    if first != PERIOD or second != longer:
        raise BenchError("the line dropped pulses at the lock point")
    sensitivity = (far - near) / (longer - PERIOD)
    say(f"band {band}, vctrl {volts:.3f} V: D = {near * 1e9:.3f} ns at T, {far * 1e9:.3f} ns at 1.04 T, "
        f"dD/dT = {sensitivity:.2f}")
    return sensitivity


def gain_range(params):
    """Least and greatest K over every band and every vctrl in 0.2 to 0.8 vdd where that band can hold lock."""
    vdd = params["vdd"]
    gains = []
    for band in range(model.BANDS):
        for volts in np.linspace(0.2 * vdd, 0.8 * vdd, 61):
            delay = model.line_delay(params, band, volts)
            if 1 / FREF <= delay <= 1 / FREF_SLOW:
                gains.append((model.loop_gain(params, band, volts), band, volts, delay))
    if not gains:
        raise BenchError("no band holds lock anywhere in 0.2 to 0.8 vdd")
    return min(gains), max(gains)


def lock_point(params, period):
    """Fastest band whose lock vctrl lies inside the acquisition window, and that vctrl."""
    window = params["window"]
    for band in range(model.BANDS):
        volts = model.lock_voltage(params, band, period)
        if volts is not None and window["vc_lo_clear_v"] <= volts <= window["vc_hi_clear_v"]:
            return band, volts
    raise BenchError(f"no band locks to {period * 1e9:.3f} ns inside the window")


# ----------------------------------------------------------------------------- jitter: device noise
def noise_deck(env, vdd, cell, band, volts, name):
    """.noise of a cell's first switching node, with the cell held where that node crosses vdd/2.

    An AC current source into the node makes inoise its equivalent noise
    current (A/rtHz). Later stages of a cell switch on a sharp edge and are
    left to the node's sensitivity.
    """
    inner = KICKS[cell][1]
    node = f"xdut.{inner}"
    body = {
        "stage":    ["xdut in out vbp vbn b0 b1 vdd_ip 0 vcdl_stage",
                     "xnext out nn vbp vbn b0 b1 vdd_ip 0 vcdl_stage", "xntb out np vdd_ip 0 tapbuf",
                     "xncb out 0 0 0 0 0 0 0 ncb vdd_ip 0 combiner", "cw_out out 0 5f", "cw_nn nn 0 5f",
                     *band_bits(band, vdd), f"vvc vctrl 0 {volts:.5f}", RBIAS,
                     "cw_vbp vbp 0 20f", "cw_vbn vbn 0 20f"],
        "tapbuf":   ["xdut in out vdd_ip 0 tapbuf", "cw_out out 0 10f",
                     "xpin out 0 0 vdd_ip vdd_ip pin sky130_fd_sc_hd__clkbuf_2"],
        # t1 low and t2, t4, t6 high leave the output to t0 alone
        "combiner": ["xdut in 0 vdd_ip 0 vdd_ip 0 vdd_ip 0 out vdd_ip 0 combiner", "cw_out out 0 5f",
                     "xnext out clk_out vdd_ip 0 outbuf", f"cload clk_out 0 {CLOAD_OUT}"],
        "outbuf":   ["xdut in out vdd_ip 0 outbuf", f"cload out 0 {CLOAD_OUT}"],
    }[cell]
    low, high = NOISE_DECADES
    lines = [f"* dll_x4 {cell} noise at its switching point", *includes(env),
             f"vip vdd_ip 0 {vdd}", f"vin in 0 {vdd / 2}", f"iinj 0 {node} dc 0 ac 1", *body,
             ".control",
             f"dc vin 0 {vdd} 5m",
             f"meas dc vswitch find v(in) when v({node})={vdd / 2}",
             "let vset = vswitch",
             "alter vin dc = $&vset",
             f"noise v({node}) iinj dec 10 {low:g} {high:g}",
             "setplot noise1",
             f"wrdata {name}.txt inoise_spectrum",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_noise(env, folder, vdd, cell, band, volts):
    name = f"noise_{cell}"
    run_ngspice(folder, name, noise_deck(env, vdd, cell, band, volts, name))
    freq, columns = wrdata(folder, name)
    density = columns[0]
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise BenchError(f"{name}: noise density not positive and finite")
    return jitter.split_noise(freq, density)


# ----------------------------------------------------------------------------- jitter: sensitivities
WATCHED = ("t0", "t4", "t8", "p8", "comb", "clk_out", "xline.xst4.ramp", "xline.xtb8.mid", "xcomb.tn0", "xout.ob1")


def watched(time_, columns, vdd):
    half = vdd / 2
    edges = {}
    for index, node in enumerate(WATCHED):
        if node in ("t0", "t4", "t8", "p8"):
            edges[node] = measure.rising_edges(time_, columns[index], half)
        else:
            edges[node] = np.sort(np.concatenate([measure.rising_edges(time_, columns[index], half),
                                                  measure.falling_edges(time_, columns[index], half)]))
    return edges


def after(edges, start):
    found = edges[edges > start]
    if not len(found):
        raise BenchError(f"no edge after {start * 1e9:.3f} ns")
    return float(found[0])


def edge_offsets(edges, launch):
    """Each watched edge that the t0 edge at launch sets off, as a time after it."""
    t8 = after(edges["t8"], launch + PERIOD / 2)
    comb = after(edges["comb"], launch)
    t4 = after(edges["t4"], launch)
    # stage 4's starved node falls just before t4 rises
    found = {"t4": t4, "xline.xst4.ramp": after(edges["xline.xst4.ramp"], t4 - PERIOD / 16), "t8": t8,
             "xline.xtb8.mid": after(edges["xline.xtb8.mid"], t8 - 0.2e-9), "p8": after(edges["p8"], t8),
             "xcomb.tn0": after(edges["xcomb.tn0"], launch - 0.2e-9), "comb": comb,
             "xout.ob1": after(edges["xout.ob1"], comb - 0.1e-9), "clk_out": after(edges["clk_out"], comb)}
    return {node: value - launch for node, value in found.items()}


def kick_plan(reference, t0_phase):
    plan, cycle = [], KICK_WARMUP
    for cell, (node, _, charge, before, after_, count) in KICKS.items():
        scale = PERIOD / model.STAGES if cell == "stage" else 1e-9
        for offset in np.linspace(-before * scale, after_ * scale, count):
            at = REF_START + cycle * PERIOD + t0_phase + reference[node] + offset
            plan.append({"cell": cell, "node": node, "charge": charge, "cycle": cycle, "offset": float(offset),
                         "at": at})
            cycle += 2
    return plan, cycle + 2


def kick_sources(plan):
    lines = []
    for index, kick in enumerate(plan):
        peak, at = 2 * kick["charge"] / 40e-12, kick["at"]
        lines.append(f"ik{index} 0 {kick['node']} pwl(0 0 {at - 20e-12:.6e} 0 {at:.6e} {peak:.6e} "
                     f"{at + 20e-12:.6e} 0)")
    return lines


def measure_sensitivities(env, folder, vdd, band, volts):
    """Edge moves from small charge kicks in one open-loop transient at the lock point.

    A short run first gives each node's edge time after t0 in steady running.
    In the kicked run every second period carries one kick, and the watched
    edge is compared with the mean of the unkicked periods on either side.
    """
    name = "kick_ref"
    run_ngspice(folder, name, line_deck(env, vdd, band, volts, PERIOD, KICK_WARMUP, name, output=True))
    edges = watched(*wrdata(folder, name), vdd)
    t0 = edges["t0"]
    reference = edge_offsets(edges, t0[-3])
    t0_phase = t0[-3] - (REF_START + (len(t0) - 3) * PERIOD)

    plan, cycles = kick_plan(reference, t0_phase)
    name = "kicks"
    run_ngspice(folder, name, line_deck(env, vdd, band, volts, PERIOD, cycles, name, kicks=kick_sources(plan),
                                        output=True))
    edges = watched(*wrdata(folder, name), vdd)
    t0 = edges["t0"]
    results = {}
    for cell, victim in VICTIM.items():
        taus, shifts = [], []
        for kick in (kick for kick in plan if kick["cell"] == cell):
            moves = []
            for neighbour in (kick["cycle"] - 1, kick["cycle"], kick["cycle"] + 1):
                launch = t0[np.argmin(np.abs(t0 - (REF_START + neighbour * PERIOD + t0_phase)))]
                moves.append(edge_offsets(edges, launch)[victim])
            taus.append(kick["offset"])
            shifts.append(moves[1] - (moves[0] + moves[2]) / 2)
        results[cell] = jitter.sensitivity(taus, shifts, KICKS[cell][2])
        say(f"{cell}: kicks at {KICKS[cell][0]} move {victim} by {min(shifts) * 1e12:.2f} to "
            f"{max(shifts) * 1e12:.2f} ps")
    return results


def estimate_jitter(env, folder, vdd, params, band, volts):
    sensitivities = measure_sensitivities(env, folder, vdd, band, volts)
    sources = {}
    for cell in ("stage", "tapbuf", "combiner", "outbuf"):
        noise = measure_noise(env, folder, vdd, cell, band, volts)
        sources[cell] = (noise, *sensitivities[cell])
    sources["inbuf"] = sources["stage"]
    gain = model.loop_gain(params, band, volts)
    freq, spectra, rms = jitter.estimate(sources, FREF, gain)
    table = np.column_stack([freq, *(spectra[name] for name in spectra)])
    np.savetxt(folder / "phase_noise.csv", table, delimiter=",", header="freq_hz," + ",".join(
        f"{name}_s2_per_hz" for name in spectra), comments="", fmt="%.6g")
    parts = {name: jitter.integrate(freq, spectrum) for name, spectrum in spectra.items()}
    return rms, parts, gain


# ----------------------------------------------------------------------------- model figures
def model_step(params, band, volts):
    """Comparator errors u = D - T (less the in-lock error) from the cycle that the 100 ps step moves."""
    loop = model.LoopModel(params, FREF)
    model.start_lock(loop, band, volts)
    for _ in range(400):
        loop.step(band, 0, 1)
    base = -loop.last_error
    loop.set_period(PERIOD + STEP)
    errors = []
    for _ in range(4 * AFTER_CYCLES):
        loop.step(band, 0, 1)
        errors.append(-loop.last_error - base)
    return np.array(errors)


def lock_time(folder, params):
    """lock_time_us from the logic bench with the RTL in Icarus, or None while that bench does not exist."""
    script = ROOT / "benches" / "logic.py"
    if not script.is_file():
        say("lock_time_us is not printed: benches/logic.py, which runs the RTL band search, does not exist yet")
        return None
    path = folder / "model_params.json"
    done = subprocess.run([sys.executable, str(script), "lock-time", "--params", str(path), "--fref-mhz",
                           f"{FREF_SLOW / 1e6:g}"], capture_output=True, text=True, cwd=ROOT)
    (folder / "lock_time.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "lock_time_us" and words[1] == "=" and done.returncode == 0:
            return float(words[2])
    say(f"lock_time_us is not printed: the logic bench failed (exit {done.returncode}), see lock_time.log")
    return None


def model_figures(env, folder, vdd, params):
    (k_min, band_min, volts_min, _), (k_max, band_max, volts_max, _) = gain_range(params)
    band, volts = lock_point(params, PERIOD)
    static = model.static_error(params)
    # Printed, not applied: off the fixed point D = T the slope was seen to change sign.
    sensitivity = measure_period_sensitivity(env, folder, vdd, params)
    result = {
        "line_period_sensitivity": sensitivity,
        "k_min": k_min, "k_min_band": band_min, "k_min_vctrl_v": volts_min,
        "k_max": k_max, "k_max_band": band_max, "k_max_vctrl_v": volts_max,
        "lock_band": band, "lock_vctrl_v": volts, "k_lock": model.loop_gain(params, band, volts),
        "icp_ua": model.pump_current(params) * 1e6, "loop_cap_pf": params["loop_cap_f"] * 1e12,
        "static_error_ps": abs(static) * 1e12, "static_error_signed_ps": static * 1e12,
        "spur_dbc": model.spur_dbc(static, FREF),
    }
    rms, parts, _ = estimate_jitter(env, folder, vdd, params, band, volts)
    result["jitter_ps"] = rms * 1e12
    for name, value in parts.items():
        result[f"jitter_{name}_ps"] = value * 1e12
    microseconds = lock_time(folder, params)
    if microseconds is not None:
        result["lock_time_us"] = microseconds
    write_transfer(folder, result["k_min"], result["k_lock"], result["k_max"])
    return result


def write_transfer(folder, *gains):
    freq = np.logspace(4, math.log10(FREF / 2), 300)
    columns = [freq]
    for gain in gains:
        columns += [abs(model.reference_transfer(freq, FREF, gain)), abs(model.line_transfer(freq, FREF, gain))]
    labels = [f"{gain:.3f}".replace(".", "p") for gain in gains]
    header = "freq_hz," + ",".join(f"ref_k{label},line_k{label}" for label in labels)
    np.savetxt(folder / "noise_transfer.csv", np.column_stack(columns), delimiter=",", header=header, comments="",
               fmt="%.6g")


# ----------------------------------------------------------------------------- main
def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    started = time.monotonic()
    params = measure_blocks(env, folder, vdd)
    result = model_figures(env, folder, vdd, params)
    result["settle_cycles"] = measure.settling_cycles(model_step(params, result["lock_band"], result["lock_vctrl_v"]), 0)
    result["run_minutes"] = (time.monotonic() - started) / 60
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, model.ModelError, jitter.JitterError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
