# =============================================================================
# loop.py                  closed loop of dll_core against the loop model
# =============================================================================

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dllx4 import bench, measure, model  # noqa: E402
from dllx4.bench import (BenchError, environment, floating_plates, includes, line_lines, line_step,  # noqa: E402
                         measure_pump, parallel, print_figures, pwl_pulses, run_ngspice, say, wrdata)

# ----------------------------------------------------------------------------- run plan
FREF_RANGE = (75e6, 150e6)
FREF = float(os.environ.get("DLL_FREF_MHZ", "150")) * 1e6
PERIOD = 1 / FREF
STEP = 100e-12                 # growth of the reference period at the step
START_ERROR = 120e-12          # line made this much too fast at the start
SETTLE_CYCLES = 100
HOLD_CYCLES = 32
# On the extracted comparator the ss loop (K about 0.045) takes about 50 cycles to bring the step to 10 %.
AFTER_CYCLES = 64
POINTS_PER_OUTPUT_CYCLE = 80
CLOAD_OUT = "0.5p"
CLOAD_DIV = "0.1p"
PIN_LOAD = "2f"
CLOCK_ROOT_LOAD = "20f"
EN_AFTER_T0 = 1.0e-9           # en rises this long after a t0 edge
EN_WAIT_CYCLES = 3             # of steady running before en rises
LINE_STEP = PERIOD / 4 / POINTS_PER_OUTPUT_CYCLE
LINE_CYCLES = 12               # the line settles to 2 ps within about ten periods
SECANT_STEPS = 2
WINDOW_MARGIN = 0.05           # vwin hysteresis and offset allowance, V
SAMPLER_THRESHOLD = 80e-12     # phsamp design threshold

# At ngspice's default reltol of 1e-3 the pump balances up to 6 ps away from where it does at 1e-4, the
# comparator bench's tolerance. The loop settles at the default and runs its last FINE_CYCLES of settling,
# the hold window and the step at FINE_RELTOL.
FINE_RELTOL = 1e-4
FINE_CYCLES = 35

# The pump and line-step decks of dllx4.bench read the period from that module,
# so it is set to this bench's own before any of them is built.
bench.PERIOD = PERIOD

# vctrl step of the line: from just above the lock point down past the loop's whole move
STEP_ABOVE = 5e-3
STEP_SPAN = 1.1


def bench_lines(vdd, band, preset_source, en_source, ref_source, vctrl_source=None):
    """dll_core in its bench: kit drivers on every input, real loads on every output."""
    bits = [(band >> 0) & 1, (band >> 1) & 1]
    lines = [
        f"vip vdd_ip 0 {vdd}",
        f"vtb vdd_tb 0 {vdd}",
        ref_source,
        "xrefbuf refsrc 0 0 vdd_tb vdd_tb ref_in sky130_fd_sc_hd__clkbuf_4",
        f"vb0 b0src 0 {bits[0] * vdd}",
        f"vb1 b1src 0 {bits[1] * vdd}",
        "xb0buf b0src 0 0 vdd_tb vdd_tb b0 sky130_fd_sc_hd__buf_2",
        "xb1buf b1src 0 0 vdd_tb vdd_tb b1 sky130_fd_sc_hd__buf_2",
        preset_source,
        en_source,
        "xprebuf presetsrc 0 0 vdd_tb vdd_tb preset sky130_fd_sc_hd__buf_2",
        "xenbuf ensrc 0 0 vdd_tb vdd_tb en sky130_fd_sc_hd__buf_2",
        "xdut ref_in b0 b1 preset en clk_out clk_div2 lclk early late hm2 hm3 vc_lo vc_hi vctrl vdd_ip 0 dll_core",
        f"cload clk_out 0 {CLOAD_OUT}",
        f"cdiv clk_div2 0 {CLOAD_DIV}",
    ]
    # Each logic input is one synchroniser flip-flop's D pin, and lclk one clock-tree buffer.
    for pin in ("early", "late", "hm2", "hm3", "vc_lo", "vc_hi"):
        lines.append(f"cld_{pin} {pin} 0 {PIN_LOAD}")
    lines.append(f"cld_lclk lclk 0 {CLOCK_ROOT_LOAD}")
    if vctrl_source:
        lines.append(vctrl_source)
    return lines


# ----------------------------------------------------------------------------- line measurement
def window(vdd):
    return 0.3 * vdd + WINDOW_MARGIN, 0.7 * vdd - WINDOW_MARGIN


def line_deck(env, vdd, band, volts, name):
    stop = LINE_CYCLES * PERIOD
    reference = f"vref refsrc 0 pulse(0 {vdd} 1n 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})"
    lines = ["* dll_x4 line measurement", *includes(env),
             bench.SOLVER, *line_lines(vdd, band, reference, f"vvc vctrl 0 {volts}"),
             f".tran {LINE_STEP:.4e} {stop} 0 {LINE_STEP:.4e}",
             ".control", "run", f"wrdata {name}.txt v(t0) v(t8)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def steady_delay(env, folder, vdd, band, volts, least):
    """D in steady running at the reference period, taken as the one candidate in [least, least + T)."""
    name = f"line_b{band}_{volts:.3f}".replace(".", "p")
    run_ngspice(folder, name, line_deck(env, vdd, band, volts, name))
    time_, columns = wrdata(folder, name)
    t0 = measure.rising_edges(time_, columns[0], vdd / 2)
    t8 = measure.rising_edges(time_, columns[1], vdd / 2)
    if len(t0) < 3 or len(t8) < 1:
        raise BenchError(f"{name}: {len(t0)} t0 and {len(t8)} t8 edges")
    candidates = t8[-1] - t0[t0 < t8[-1]]
    found = candidates[(candidates >= least) & (candidates < least + PERIOD)]
    if len(found) != 1:
        raise BenchError(f"{name}: no single line delay in [{least * 1e9:.2f}, {(least + PERIOD) * 1e9:.2f}) ns")
    say(f"band {band}, vctrl {volts:.3f} V: D = {found[0] * 1e9:.3f} ns")
    return float(found[0]), float(t0[0])


def measure_line(env, folder, vdd):
    """Find the fastest band that reaches D = T inside the window, then the lock voltage in it.

    Bands are tried from the fastest. Band 0 at the top of the window is the shortest delay
    there is, which lies between half the shortest reference period and T; every later
    point is unwrapped from one with a shorter delay, because D grows by less than T from it.
    D is not linear in vctrl, so the lock voltage is found by false-position steps on measured points.
    """
    low, high = window(vdd)
    fastest, _ = steady_delay(env, folder, vdd, 0, high, 0.5 / FREF_RANGE[1])
    if fastest > PERIOD:
        raise BenchError(f"the line's shortest delay {fastest * 1e9:.3f} ns exceeds the period")
    table, top = [(0, high, fastest)], fastest
    for band in range(4):
        if band:
            top, _ = steady_delay(env, folder, vdd, band, high, top)
            table.append((band, high, top))
        bottom, first_t0 = steady_delay(env, folder, vdd, band, low, top)
        table.append((band, low, bottom))
        if top <= PERIOD <= bottom:
            break
    else:
        raise BenchError(f"no band reaches D = {PERIOD * 1e9:.3f} ns inside the window")

    # false-position steps on 1/D, keeping D = T bracketed
    slow, fast = (low, bottom), (high, top)
    for _ in range(SECANT_STEPS):
        (v1, d1), (v2, d2) = slow, fast
        volts = v1 + (1 / PERIOD - 1 / d1) * (v2 - v1) / (1 / d2 - 1 / d1)
        delay, first_t0 = steady_delay(env, folder, vdd, band, volts, top)
        table.append((band, volts, delay))
        if delay >= PERIOD:
            slow = (volts, delay)
        else:
            fast = (volts, delay)
    np.savetxt(folder / "line.csv", np.array(table), delimiter=",", header="band,vctrl_v,delay_s",
               comments="", fmt="%.6g")
    (v1, d1), (v2, d2) = slow, fast
    slope = (d2 - d1) / (v2 - v1)
    vlock = v1 + (PERIOD - d1) / slope
    return band, vlock, slope, first_t0, table


# ----------------------------------------------------------------------------- model at the lock point
def lock_params(env, folder, vdd, band, vlock, slope, first_t0, table):
    """Loop model parameters from this bench's own block runs at the lock point.

    The tuning row of the lock band holds the window ends of the line
    measurement and the two ends of a vctrl step that spans the loop's move
    after the 100 ps step. The same run gives the bias path's lag and the
    line's period sensitivity. The pump is measured at the lock vctrl with
    the lock band's code. Bands other than the lock band are not measured.
    """
    top = vlock + STEP_ABOVE
    bottom = top - STEP_ABOVE - STEP_SPAN * STEP / abs(slope)
    latency = first_t0 - 1e-9
    # These run one after the other on the worker beside the closed loop, so the bench keeps to two cores.
    say(f"line step from {top:.3f} to {bottom:.3f} V, then the pump at the lock point")
    step = line_step(env, folder, vdd, band, top, bottom, latency, STEP, time_step=LINE_STEP)
    pump, memory, cap = measure_pump(env, folder, vdd, vlock, "pump_lock", band)

    points = {top: step["delay_top_s"], bottom: step["delay_bottom_s"]}
    for row_band, volts, delay in table:
        if int(row_band) == band and not bottom - 0.02 < volts < top + 0.02:
            points[float(volts)] = float(delay)
    volts = sorted(points)
    row = [points[value] for value in volts]
    sensitivity = (step["delay_longer_s"] - step["delay_bottom_s"]) / STEP
    doublet = model.fit_doublet(step["share"], PERIOD)
    params = {
        "source": f"benches/loop.py at {env['SIGNOFF_CORNER']}: the lock band's line, the line's step response, "
                  "the pump at the lock vctrl and the capacitance on vctrl, measured on the schematic; the window "
                  "is the design value and the sampler thresholds are the phsamp design value",
        "corner": env["SIGNOFF_CORNER"],
        "vdd": vdd,
        "preset_v": vdd,
        "loop_cap_f": cap,
        "tuning": {"vctrl_v": [round(value, 5) for value in volts],
                   "delay_s": [row if index == band else None for index in range(model.BANDS)]},
        "pump": pump,
        "pumps": [{"vctrl_v": round(vlock, 5), "cap_f": cap, "pump_doublet": memory, **pump}],
        "pump_doublet": memory,
        "window": {"vc_lo_v": 0.3 * vdd, "vc_hi_v": 0.7 * vdd},
        "sampler": {"early_s": SAMPLER_THRESHOLD, "late_s": SAMPLER_THRESHOLD},
        "period_sensitivity": sensitivity,
        "doublet": doublet,
        "line_step_share": [round(float(value), 4) for value in step["share"]],
    }
    model.save_params(params, folder / "model_params.json")
    return params


def timed(started, function, *arguments):
    """A call's result, and the minutes from started to its end."""
    result = function(*arguments)
    return result, (time.monotonic() - started) / 60


def model_step(params, band):
    """Comparator errors of the model after the 100 ps step, less the in-lock error."""
    return model.step_errors(params, FREF, band, step_s=STEP, cycles=4 * AFTER_CYCLES)


# ----------------------------------------------------------------------------- closed loop
def reference_edges(count):
    edges = [0.0]
    for cycle in range(1, count + 1):
        edges.append(edges[-1] + PERIOD + (STEP if cycle > SETTLE_CYCLES + HOLD_CYCLES else 0))
    return np.array(edges)


def run_loop(env, folder, vdd, band, vstart, first_t0):
    cycles = SETTLE_CYCLES + HOLD_CYCLES + AFTER_CYCLES
    edges = reference_edges(cycles)
    stop = 1e-9 + edges[-1]
    fine = 1e-9 + edges[SETTLE_CYCLES - FINE_CYCLES]
    step = PERIOD / 4 / POINTS_PER_OUTPUT_CYCLE
    # en rises just after a t0 edge once the line runs steadily, so the comparator's first
    # event is a t8 edge. The reference source starts as in the line measurement.
    rise = first_t0 + EN_WAIT_CYCLES * PERIOD + EN_AFTER_T0
    en = f"ven ensrc 0 pwl(0 0 {rise:.4e} 0 {rise + 100e-12:.4e} {vdd})"
    reference = pwl_pulses("vref", "refsrc", 1e-9 + edges[:-1], np.diff(edges) / 2, vdd)
    lines = ["* dll_x4 closed loop", *includes(env, core=True), bench.SOLVER]
    lines += bench_lines(vdd, band, "vpre presetsrc 0 0", en, reference)
    lines += [f".ic v(vctrl)={vstart:.5f}", *floating_plates(band, vdd, "xdut."),
              ".save v(xdut.t0) v(xdut.t8) v(xdut.p0) v(xdut.p8) v(clk_out) v(clk_div2) v(vctrl)"
              " v(early) v(late) v(hm2) v(hm3) v(vc_lo) v(vc_hi) i(vip)",
              f".tran {step:.4e} {stop:.6e} 0 {step:.4e}"]

    # The tolerance changes in a paused run. A .tran started by a tran command keeps its own copy of the
    # options, and ngspice -r with a control section runs the whole transient again, so neither is used.
    lines += [".control",
              f"stop when time > {fine:.6e}",
              "run",
              f"option reltol={FINE_RELTOL:g}",
              "delete all",
              "resume",
              "write loop.raw",
              ".endc", ".end"]
    seconds = run_ngspice(folder, "loop", "\n".join(lines) + "\n")
    return seconds, edges


# ----------------------------------------------------------------------------- figures
def figures(folder, vdd):
    vectors = {"t0": "v(xdut.t0)", "t8": "v(xdut.t8)", "p0": "v(xdut.p0)", "p8": "v(xdut.p8)", "out": "v(clk_out)",
               "div": "v(clk_div2)", "vctrl": "v(vctrl)", "early": "v(early)", "late": "v(late)", "hm2": "v(hm2)",
               "hm3": "v(hm3)", "vc_lo": "v(vc_lo)", "vc_hi": "v(vc_hi)", "i_vdd": "i(vip)"}
    time_, found = measure.read_raw(folder / "loop.raw")
    found = {key.lower(): value for key, value in found.items()}
    missing = [vector for vector in vectors.values() if vector not in found]
    if missing:
        raise BenchError(f"loop.raw lacks {', '.join(missing)}; it has {', '.join(list(found)[:20])}")
    wave = {name: found[vector] for name, vector in vectors.items()}
    half = vdd / 2

    # comparator cycles, indexed by reference edge
    t0 = measure.rising_edges(time_, wave["t0"], half)
    t8 = measure.rising_edges(time_, wave["t8"], half)
    first, u = measure.paired_errors(t0, t8, PERIOD)
    # t0 rises on the reference's rising edge, and the first one that the longer period moves is the one after the hold
    step = SETTLE_CYCLES + HOLD_CYCLES + 1 - first
    if step - HOLD_CYCLES < 0 or len(u) < step + AFTER_CYCLES // 2:
        raise BenchError(f"only {len(u)} comparator cycles in the run, from reference edge {first}")
    hold = u[step - HOLD_CYCLES:step]
    tail = u[-16:]
    p0 = measure.rising_edges(time_, wave["p0"], half)
    p8 = measure.rising_edges(time_, wave["p8"], half)
    pins_first, pins = measure.paired_errors(p0, p8, PERIOD)
    pins_step = SETTLE_CYCLES + HOLD_CYCLES + 1 - pins_first

    # output edges in the hold window
    start, stop = t0[first + step - HOLD_CYCLES], t0[first + step]
    rise = measure.rising_edges(time_, wave["out"], half)
    fall = measure.falling_edges(time_, wave["out"], half)
    held_rise = rise[(rise >= start) & (rise < stop)]
    if len(held_rise) < 8:
        raise BenchError(f"{len(held_rise)} output edges in the hold window")
    held_fall = fall[(fall > held_rise[0]) & (fall < stop)]
    div = measure.rising_edges(time_, wave["div"], half)
    output_cycles = len(held_rise) / HOLD_CYCLES
    # A wrong edge count has no sideband pattern; 0 dBc is printed so that the spur row fails.
    worst, per_k = measure.spur_dbc(held_rise, FREF) if len(held_rise) == 4 * HOLD_CYCLES else (0.0, {})

    # samplers and window, read just before each t0 edge of the hold window
    flags = {}
    for name in ("early", "late", "hm2", "hm3", "vc_lo", "vc_hi"):
        at = np.interp(t0[first + step - HOLD_CYCLES:first + step] - 0.2e-9, time_, wave[name])
        flags[name] = int(np.sum(at > half))
    clean = all(count == 0 for count in flags.values())

    result = {
        "locked": int(measure.lock_check(hold) and output_cycles == 4 and clean),
        "static_error_ps": abs(np.mean(hold[-16:])) * 1e12,
        "static_error_hold_ps": float(np.mean(hold[-16:])) * 1e12,
        "static_error_end_ps": float(np.mean(tail)) * 1e12,
        "static_error_pins_ps": float(np.mean(pins[pins_step - 16:pins_step])) * 1e12,
        "spur_dbc": worst,
        "duty_pct": measure.duty_pct(held_rise, held_fall),
        "power_mw": measure.power_mw(time_, wave["i_vdd"], vdd, start, stop),
        "output_cycles_per_ref": output_cycles,
        "div2_cycles_per_ref": len(div[(div >= start) & (div < stop)]) / HOLD_CYCLES,
        "settle_cycles": measure.settling_cycles(u[step:] - np.mean(hold[-16:]), 0),
        "start_error_ps": float(u[EN_WAIT_CYCLES + 2 - first]) * 1e12,
        "vctrl_lock_v": float(np.interp(stop, time_, wave["vctrl"])),
    }
    for k, value in per_k.items():
        result[f"spur_k{k}_dbc"] = value
    for name, count in flags.items():
        result[f"{name}_set_cycles"] = count
    # from the comparator's first event on
    cycle = np.arange(first, first + len(u))
    active = cycle > EN_WAIT_CYCLES
    cycle, error = cycle[active], u[active]
    np.savetxt(folder / "cycles.csv", np.column_stack([cycle, error * 1e12, np.interp(t0[cycle], time_, wave["vctrl"])]),
               delimiter=",", header="cycle,error_ps,vctrl_v", comments="", fmt="%.6g")
    return result


# ----------------------------------------------------------------------------- main
def main():
    if not FREF_RANGE[0] <= FREF <= FREF_RANGE[1]:
        raise BenchError(f"DLL_FREF_MHZ = {FREF / 1e6:g} lies outside 75 to 150 MHz")
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    started = time.monotonic()

    say(f"corner {env['SIGNOFF_CORNER']}, {FREF / 1e6:g} MHz: measuring the delay line")
    band, vlock, slope, first_t0, table = measure_line(env, folder, vdd)
    vstart = vlock + START_ERROR / abs(slope)
    say(f"band {band}, lock near {vlock:.3f} V, Kv = {slope * 1e9:.3f} ns/V, start at {vstart:.3f} V")

    # The transistor deck needs only the band and the start point, so it runs beside the model's block runs.
    say("block runs at the lock point, and the closed loop beside them")
    (params, blocks_minutes), (seconds, _) = parallel(
        [(timed, started, lock_params, env, folder, vdd, band, vlock, slope, first_t0, table),
         (run_loop, env, folder, vdd, band, vstart, first_t0)], 2)
    say(f"closed loop took {seconds:.0f} s")
    errors = model_step(params, band)
    volts = model.lock_voltage(params, band, PERIOD)
    model_figures = {
        "model_settle_cycles": measure.settling_cycles(errors, 0),
        "model_k_lock": model.loop_gain(params, band, volts),
        "model_icp_ua": model.pump_current(params, volts) * 1e6,
        "model_loop_cap_pf": params["loop_cap_f"] * 1e12,
        "model_kv_ns_per_v": model.delay_gain(params, band, volts) * 1e9,
        "model_period_sensitivity": params["period_sensitivity"],
        "model_bias_pole_mhz": params["doublet"]["pole_hz"] / 1e6,
        "model_bias_direct": (params["doublet"]["pole_hz"] / params["doublet"]["zero_hz"]
                              if params["doublet"]["zero_hz"] else 0.0),
        "blocks_minutes": blocks_minutes,
    }
    say(f"model: K = {model_figures['model_k_lock']:.4f}, 100 ps step settles in "
        f"{model_figures['model_settle_cycles']:.1f} cycles")

    result = figures(folder, vdd)
    result.update(model_figures)
    transistor = result["settle_cycles"]
    result["step_mismatch_pct"] = 100 * abs(result["model_settle_cycles"] - transistor) / transistor
    result["band"] = band
    result["fref_mhz"] = FREF / 1e6
    result["kv_ns_per_v"] = slope * 1e9
    result["run_minutes"] = (time.monotonic() - started) / 60
    print_figures(result)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, model.ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
