# =============================================================================
# model.py                 loop model from block measurements of dll_core
# =============================================================================

import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dllx4 import jitter, measure, model  # noqa: E402
from dllx4.bench import (PERIOD, RBIAS, REF_START, SOLVER, BenchError, band_bits, environment,  # noqa: E402
                         floating_plates, includes, line_step, measure_pumps, parallel, print_figures, pwl_pulses,
                         run_ngspice, say, wrdata)

# ----------------------------------------------------------------------------- run plan
FREF = 150e6
FREF_SLOW = 75e6
STEP = 100e-12                 # growth of the reference period at the step
AFTER_CYCLES = 50
CLOAD_OUT = "0.5p"
# Independent runs go WORKERS at a time: the four pump sessions, the four band sweeps and
# the window run, then the line step, the kicked run and the .noise runs. The pump sessions
# are the longest, so they start first.
WORKERS = 2

# line measurement
# The delay falls steeply above 0.8 vdd, so 0.85 vdd is measured to keep the slope at 0.8 vdd local.
LINE_FRACTIONS = (1.0, 0.85, 0.8, 0.7, 0.55, 0.4, 0.2)
LINE_STEPS_PER_DELAY = 300
# With the floating plates preset, D approaches its settled value geometrically from the third
# launch on, so launches 2 to 4 give it by extrapolation. The last launch of a run only keeps an
# edge in flight behind the one before it, as in lock. The longer run is kept for a point that
# does not converge that way.
LINE_CYCLES = (6, 11)
LINE_TAIL = 1.6                # periods simulated after the last launch; D plus the inbuf latency must fit
LINE_SETTLED = 3e-12           # successive D closer than this count as settled; band 3 wanders by up to 2.4 ps
LINE_RATIO_MAX = 0.7           # largest ratio of successive moves that is extrapolated
LINE_PRESET_GUESS = 3.3e-9     # band 0 delay at vctrl = vdd at tt, only to size the first period
LINE_BAND_RATIO = 1.35         # rough delay ratio of neighbouring bands
LINE_FIRST_SPAN = 1.3          # the first period errs long, because a period well short of D loses pulses
# Nominal growth of D from one point to the next (tt, every band within 2 %), to set each period.
LINE_GROWTH = (None, 1.22, 1.093, 1.11, 1.17, 1.215, 1.43)
LINE_GROWTH_LOCKED = 1.34      # the same where the point at vdd is taken at D = T (bands 2 and 3 at tt)
LINE_CORRECTABLE = 0.05        # D this close to its period is moved onto D = T by dD/dT, not run again
LINE_FIXED_POINT_RUNS = 2
LINE_SENSITIVITY_GUESS = -0.018
LOCK_RANGE = (0.8 / FREF, 1.2 / FREF_SLOW)

# pump and window
PUMP_FRACTIONS = (0.2, 0.5, 0.8)  # of vdd; the middle run of code 0 also gives the loop capacitance
SAMPLER_THRESHOLD = 80e-12     # phsamp design threshold; the phsamp bench holds it to 40 to 150 ps

# line step at the lock point: from just above it down past the loop's whole move
LOCK_STEP_ABOVE = 5e-3
LOCK_STEP_SPAN = 1.1

# jitter
KICKS = {                      # kicked node, its name inside the cell, charge, window before and after, count
    "stage":    ("xline.xst4.ramp", "ramp", 4e-15,  2.5, 1.0, 10),
    "tapbuf":   ("xline.xtb8.mid", "mid", 0.5e-15, 0.3, 0.15, 6),
    "combiner": ("xcomb.tn0",      "tn0", 0.5e-15, 0.3, 0.15, 6),
    "outbuf":   ("xout.ob1",       "ob1", 1e-15,   0.3, 0.15, 6),
}
VICTIM = {"stage": ("t8", "t0"), "tapbuf": ("p8", "t8"), "combiner": ("comb", "t0"), "outbuf": ("clk_out", "comb")}
# Each cell's victim edge is timed from the edge that drives the cell (victim, base), so that
# every cell is kicked in the same periods. A kick moves its own victim and the edges after it,
# never the base of another cell in that period.
KICK_LANES = (("stage",), ("tapbuf",), ("combiner",), ("outbuf",))
KICK_WARMUP = 6                # the plates start at their periodic level, so D is within 2 ps by then
NOISE_DECADES = (1e3, 1e10)
NOISE_COARSE = 0.05            # V, a whole number of NOISE_FINE steps
NOISE_FINE = 0.005

# ----------------------------------------------------------------------------- line
def line_deck(env, vdd, band, volts, period, cycles, name, kicks=(), output=False, stop=None):
    """inbuf, the line with every tap load, and rbias at a fixed vctrl, in open loop.

    The blocks behind the tap buffers do not load the taps and are left out,
    except the output chain when its edges are wanted. The run ends at stop,
    or after the last period.
    """
    step = period / (LINE_STEPS_PER_DELAY if not output else 4 * 200)
    stop = stop or REF_START + cycles * period
    edges = [REF_START + cycle * period for cycle in range(cycles)]
    lines = ["* dll_x4 line at a fixed vctrl", *includes(env), SOLVER,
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
    lines += floating_plates(band, vdd)
    lines += list(kicks)
    lines += [f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
              ".control", "run", f"wrdata {name}.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def line_delays(time_, t0_wave, t8_wave, vdd, period, launches):
    """D of every launch but the last, or an empty array when the line lost an edge.

    The plates start at their periodic level, so every launch reaches t8 and
    the edges pair in order. The last launch has no edge behind it in the
    line, which moves its t8 edge.
    """
    t0 = measure.rising_edges(time_, t0_wave, vdd / 2)
    t8 = measure.rising_edges(time_, t8_wave, vdd / 2)
    if len(t0) != launches or len(t8) != launches:
        return np.array([])
    delays = t8[:-1] - t0[:-1]
    if np.any(delays <= 0) or np.ptp(delays[1:]) > period / 4:
        return np.array([])
    return delays


def converged(delays):
    """Settled D from the last three launches, or None while D still moves.

    Moves that shrink by a steady ratio are summed to their limit. Other
    moves below LINE_SETTLED are taken as the step's noise.
    """
    if len(delays) < 3:
        return None
    first, second = np.diff(delays[-3:])
    if first and 0 < second / first < LINE_RATIO_MAX:
        ratio = second / first
        return float(delays[-1] + second * ratio / (1 - ratio))
    if max(abs(first), abs(second)) < LINE_SETTLED:
        return float(delays[-1])
    return None


def settled_delay(env, folder, vdd, band, volts, period):
    """D once the launches have converged, and the run's period.

    A line that drops its pulses (period well below D) is run again at twice
    the period. A line that never settles fails.
    """
    name = f"line_b{band}_{volts:.3f}".replace(".", "p")
    delays = np.array([])
    for cycles in LINE_CYCLES:
        for _ in range(3):
            stop = REF_START + (cycles - 1 + LINE_TAIL) * period
            run_ngspice(folder, name, line_deck(env, vdd, band, volts, period, cycles, name, stop=stop))
            time_, columns = wrdata(folder, name)
            delays = line_delays(time_, columns[0], columns[1], vdd, period, cycles)
            if len(delays) >= 3:
                break
            period *= 2
        delay = converged(delays)
        if delay is not None:
            return delay, period
    moves = ", ".join(f"{value * 1e12:.1f}" for value in np.diff(delays[-4:])) if len(delays) > 1 else "none"
    raise BenchError(f"{name}: D never settled within {LINE_CYCLES[-1]} cycles (last moves {moves} ps)")


def predicted_period(rows, index, vdd, band):
    """Period for the next point: D at the last point times the nominal growth of D to this vctrl."""
    if not index:
        return LINE_FIRST_SPAN * LINE_PRESET_GUESS * LINE_BAND_RATIO ** band * (1.8 / vdd) ** 2
    if index == 1 and rows[-1][1] >= LOCK_RANGE[0]:
        return rows[-1][1] * LINE_GROWTH_LOCKED
    return rows[-1][1] * LINE_GROWTH[index]


def measure_band(env, folder, vdd, band):
    """Delay against vctrl from vdd down to 0.2 vdd, each run at a period close to the expected D.

    D moves with the period (edges in flight couple through the bias), so a
    point that the loop can lock to is taken near D = T, and moved onto D = T
    later by the measured dD/dT. Such a point further than LINE_CORRECTABLE
    from its period is run again at the period that its D predicts. A point
    faster than any lock is taken at the shortest lock period, LOCK_RANGE[0],
    because dD/dT grows and changes sign far from D = T. Returns the band and
    (vctrl, D, period) of every point.
    """
    rows = []
    for index, fraction in enumerate(LINE_FRACTIONS):
        volts = fraction * vdd
        period = max(predicted_period(rows, index, vdd, band), LOCK_RANGE[0])
        delay, period = settled_delay(env, folder, vdd, band, volts, period)
        for _ in range(LINE_FIXED_POINT_RUNS):
            if delay < LOCK_RANGE[0] or abs(delay / period - 1) < LINE_CORRECTABLE:
                break
            period = max(at_fixed_point(delay, period), LOCK_RANGE[0])
            delay, period = settled_delay(env, folder, vdd, band, volts, period)
        else:
            if delay >= LOCK_RANGE[0] and abs(delay / period - 1) >= LINE_CORRECTABLE:
                raise BenchError(f"band {band}, vctrl {volts:.3f} V: D = {delay * 1e9:.3f} ns stays "
                                 f"{abs(delay / period - 1):.1%} from its period")
        rows.append((volts, delay, period))
        say(f"band {band}, vctrl {volts:.3f} V: D = {delay * 1e9:.3f} ns at T = {period * 1e9:.3f} ns")
    return band, rows


def at_fixed_point(delay, period, sensitivity=LINE_SENSITIVITY_GUESS):
    """D where it equals the period, from D at a nearby period and dD/dT (the nominal one unless given)."""
    return (delay - sensitivity * period) / (1 - sensitivity)


def tuning_table(results):
    """Tuning table by band, with the period at which every delay was taken."""
    volts = sorted(value for value, _, _ in results[0][1])
    delays, periods = [], []
    for band, rows in results:
        lookup = {value: (delay, period) for value, delay, period in rows}
        delays.append([lookup[value][0] for value in volts])
        periods.append([lookup[value][1] for value in volts])
    return {"vctrl_v": [round(value, 5) for value in volts], "delay_s": delays, "period_s": periods}


def fixed_point_table(tuning, sensitivity):
    """The tuning table moved to D = T by a measured dD/dT, where D lies within LINE_CORRECTABLE of its period."""
    def moved(delay, period):
        if abs(delay / period - 1) >= LINE_CORRECTABLE:
            return delay
        return at_fixed_point(delay, period, sensitivity)

    delays = [[moved(delay, period) for delay, period in zip(row, periods)]
              for row, periods in zip(tuning["delay_s"], tuning["period_s"])]
    return {**tuning, "delay_s": delays}


# ----------------------------------------------------------------------------- pump
def pump_tables(results, vdd, band):
    """One band code's pump tables at PUMP_FRACTIONS of vdd, from measure_pumps."""
    tables = []
    for fraction, (table, memory, cap) in zip(PUMP_FRACTIONS, results):
        tables.append({"vctrl_v": round(fraction * vdd, 5), "cap_f": cap, "pump_doublet": memory, **table})
        say(f"pump code {band} at {fraction * vdd:.3f} V: Icp = {model.pump_current({'pump': table}) * 1e6:.1f} uA, "
            f"C = {cap * 1e12:.3f} pF, memory pole {memory['pole_hz'] / 1e6:.1f} MHz, "
            f"zero {memory['zero_hz'] / 1e6:.1f} MHz")
    return tables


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
    # The pump sessions are the longest jobs, so they go first.
    jobs = [(measure_pumps, env, folder, vdd, [fraction * vdd for fraction in PUMP_FRACTIONS], f"pump_b{band}", band)
            for band in range(model.BANDS)]
    jobs += [(measure_band, env, folder, vdd, band) for band in range(model.BANDS)]
    jobs.append((measure_window, env, folder, vdd))
    results = parallel(jobs, WORKERS)
    band_pumps = [pump_tables(result, vdd, band) for band, result in enumerate(results[:model.BANDS])]
    tuning = tuning_table(results[model.BANDS:2 * model.BANDS])
    middle = band_pumps[0][PUMP_FRACTIONS.index(0.5)]
    window = results[-1]
    params = {
        "source": f"benches/model.py at {env['SIGNOFF_CORNER']}: line, pump of every band code at three vctrl and "
                  "window measured on the schematic; sampler thresholds are the phsamp design value",
        "corner": env["SIGNOFF_CORNER"],
        "vdd": vdd,
        "preset_v": vdd,
        "loop_cap_f": middle["cap_f"],
        "tuning": tuning,
        "pump": {"error_s": middle["error_s"], "charge_c": middle["charge_c"]},
        "pumps": band_pumps[0],
        "band_pumps": band_pumps,
        "pump_doublet": middle["pump_doublet"],
        "window": window,
        "sampler": {"early_s": SAMPLER_THRESHOLD, "late_s": SAMPLER_THRESHOLD},
        "doublet": None,
    }
    model.save_params(params, folder / "model_params.json")
    say(f"blocks measured in {time.monotonic() - started:.0f} s")
    return params


def measure_lock_response(env, folder, vdd, params):
    """The line's step response at the 150 MHz lock point: the bias path's pole-zero pair and dD/dT.

    vctrl steps from just above the lock point down by the move that a 100 ps
    step asks of the loop, and the period then grows by 100 ps.
    """
    band, volts = lock_point(params, PERIOD)
    top = volts + LOCK_STEP_ABOVE
    bottom = top - LOCK_STEP_ABOVE - LOCK_STEP_SPAN * STEP / abs(model.delay_gain(params, band, volts))
    step = line_step(env, folder, vdd, band, top, bottom, None, STEP)
    sensitivity = (step["delay_longer_s"] - step["delay_bottom_s"]) / STEP
    doublet = model.fit_doublet(step["share"], PERIOD)
    shares = ", ".join(f"{value:.2f}" for value in step["share"][:6])
    say(f"band {band}, vctrl {top:.3f} to {bottom:.3f} V: D = {step['delay_top_s'] * 1e9:.3f} to "
        f"{step['delay_bottom_s'] * 1e9:.3f} ns, shares {shares}; dD/dT = {sensitivity:.3f}")
    return sensitivity, doublet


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
             # A coarse sweep brackets the switching point and a fine one on the same grid finds it,
             # because every point of the stage's sweep needs gmin stepping.
             f"dc vin 0 {vdd} {NOISE_COARSE}",
             f"meas dc vcoarse find v(in) when v({node})={vdd / 2}",
             f"let vlow = {NOISE_COARSE} * floor(vcoarse / {NOISE_COARSE}) - {NOISE_FINE}",
             f"let vhigh = vlow + {NOISE_COARSE + 2 * NOISE_FINE}",
             f"dc vin $&vlow $&vhigh {NOISE_FINE}",
             f"meas dc vswitch find v(in) when v({node})={vdd / 2}",
             "let vset = vswitch",
             "alter vin dc = $&vset",
             # the noise plots are numbered after the plots in memory
             "destroy all",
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
    """Every kick, one kicked period in two after the warm-up, and the cycles that the run needs.

    Each lane kicks its cells in turn, and the lanes share kicked periods.
    """
    plan, last = [], KICK_WARMUP
    for lane in KICK_LANES:
        cycle = KICK_WARMUP
        for cell in lane:
            node, _, charge, before, after_, count = KICKS[cell]
            scale = PERIOD / model.STAGES if cell == "stage" else 1e-9
            for offset in np.linspace(-before * scale, after_ * scale, count):
                at = REF_START + cycle * PERIOD + t0_phase + reference[node] + offset
                plan.append({"cell": cell, "node": node, "charge": charge, "cycle": cycle, "offset": float(offset),
                             "at": at})
                last = max(last, cycle)
                cycle += 2
    return plan, last + 4


def kick_sources(plan):
    lines = []
    for index, kick in enumerate(plan):
        peak, at = 2 * kick["charge"] / 40e-12, kick["at"]
        lines.append(f"ik{index} 0 {kick['node']} pwl(0 0 {at - 20e-12:.6e} 0 {at:.6e} {peak:.6e} "
                     f"{at + 20e-12:.6e} 0)")
    return lines


def kick_reference(env, folder, vdd, band, volts):
    """Each watched node's edge time after t0 in steady running, and t0's phase to the reference.

    The kicks are placed from these times. Their own times are taken from
    the kicked run itself.
    """
    name = "kick_ref"
    run_ngspice(folder, name, line_deck(env, vdd, band, volts, PERIOD, KICK_WARMUP, name, output=True))
    edges = watched(*wrdata(folder, name), vdd)
    t0 = edges["t0"]
    return edge_offsets(edges, t0[-3]), t0[-3] - (REF_START + (len(t0) - 3) * PERIOD)


def kicked_cells(env, folder, vdd, band, volts):
    """Sensitivity of every cell's victim edge from one kicked run, as jitter.sensitivity gives it.

    The kicked period's victim edge is compared with the mean of the unkicked
    periods on either side.
    """
    reference, t0_phase = kick_reference(env, folder, vdd, band, volts)
    plan, cycles = kick_plan(reference, t0_phase)
    name = "kicks"
    run_ngspice(folder, name, line_deck(env, vdd, band, volts, PERIOD, cycles, name, kicks=kick_sources(plan),
                                        output=True))
    edges = watched(*wrdata(folder, name), vdd)
    t0 = edges["t0"]
    found = {cell: ([], []) for cell in KICKS}
    for kick in plan:
        victim, base = VICTIM[kick["cell"]]
        launches, offsets = [], []
        for neighbour in (kick["cycle"] - 1, kick["cycle"], kick["cycle"] + 1):
            launch = t0[np.argmin(np.abs(t0 - (REF_START + neighbour * PERIOD + t0_phase)))]
            launches.append(launch)
            offsets.append({"t0": 0.0, **edge_offsets(edges, launch)})
        moves = [offset[victim] - offset[base] for offset in offsets]
        # the kick's time from the kicked node's crossing, which the neighbours give from the base edge
        crossing = np.mean([offset[kick["node"]] - offset[base] for offset in (offsets[0], offsets[2])])
        taus, shifts = found[kick["cell"]]
        taus.append(kick["at"] - (launches[1] + offsets[1][base] + crossing))
        shifts.append(moves[1] - (moves[0] + moves[2]) / 2)
    for cell, (_, shifts) in found.items():
        victim, base = VICTIM[cell]
        say(f"{cell}: kicks at {KICKS[cell][0]} move {victim} after {base} by {min(shifts) * 1e12:.2f} to "
            f"{max(shifts) * 1e12:.2f} ps")
    return {cell: jitter.sensitivity(taus, shifts, KICKS[cell][2]) for cell, (taus, shifts) in found.items()}


def estimate_jitter(folder, params, band, volts, sensitivities, noises):
    sources = {cell: (noises[cell], *sensitivities[cell]) for cell in ("stage", "tapbuf", "combiner", "outbuf")}
    sources["inbuf"] = sources["stage"]
    gain = model.loop_gain(params, band, volts)
    freq, spectra, rms = jitter.estimate(sources, FREF, gain)
    table = np.column_stack([freq, *(spectra[name] for name in spectra)])
    np.savetxt(folder / "phase_noise.csv", table, delimiter=",", header="freq_hz," + ",".join(
        f"{name}_s2_per_hz" for name in spectra), comments="", fmt="%.6g")
    parts = {name: jitter.integrate(freq, spectrum) for name, spectrum in spectra.items()}
    return rms, parts, gain


# ----------------------------------------------------------------------------- model figures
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
    # The line step, the kicked runs and the .noise runs are independent.
    band, volts = lock_point(params, PERIOD)
    jobs = [(measure_lock_response, env, folder, vdd, params), (kicked_cells, env, folder, vdd, band, volts)]
    jobs += [(measure_noise, env, folder, vdd, cell, band, volts) for cell in KICKS]
    results = parallel(jobs, WORKERS)
    (sensitivity, doublet), sensitivities = results[:2]
    noises = dict(zip(KICKS, results[2:]))
    params["period_sensitivity"] = sensitivity
    params["doublet"] = doublet
    params["tuning"] = fixed_point_table(params["tuning"], sensitivity)
    model.save_params(params, folder / "model_params.json")

    (k_min, band_min, volts_min, _), (k_max, band_max, volts_max, _) = gain_range(params)
    static = model.static_error(params, volts, band)
    result = {
        "line_period_sensitivity": sensitivity,
        "bias_pole_mhz": doublet["pole_hz"] / 1e6,
        "bias_direct": doublet["pole_hz"] / doublet["zero_hz"] if doublet["zero_hz"] else 0.0,
        "k_min": k_min, "k_min_band": band_min, "k_min_vctrl_v": volts_min,
        "k_max": k_max, "k_max_band": band_max, "k_max_vctrl_v": volts_max,
        "lock_band": band, "lock_vctrl_v": volts, "k_lock": model.loop_gain(params, band, volts),
        "icp_ua": model.pump_current(params, volts, band) * 1e6, "loop_cap_pf": params["loop_cap_f"] * 1e12,
        "static_error_ps": abs(static) * 1e12, "static_error_signed_ps": static * 1e12,
        "spur_dbc": model.spur_dbc(static, FREF),
    }
    for code, tables in enumerate(params["band_pumps"]):
        for table in tables:
            fraction = round(100 * table["vctrl_v"] / vdd)
            label = f"icp_{fraction}pct_ua" if code == 0 else f"icp_code{code}_{fraction}pct_ua"
            result[label] = model.pump_current({"pump": table}) * 1e6
    result["settle_cycles"] = measure.settling_cycles(
        model.step_errors(params, FREF, band, volts, step_s=STEP, cycles=4 * AFTER_CYCLES), 0)
    rms, parts, _ = estimate_jitter(folder, params, band, volts, sensitivities, noises)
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
    result["run_minutes"] = (time.monotonic() - started) / 60
    print_figures(result)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, model.ModelError, jitter.JitterError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
