# =============================================================================
# bench.py                 shared parts of the model and loop benches
# =============================================================================

import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from dllx4 import measure, model

ROOT = Path(__file__).resolve().parents[1]

FREF = 150e6
PERIOD = 1 / FREF
REF_START = 1e-9
REF_EDGE = 100e-12
PROGRESS_SECONDS = 120

# KLU reads the same edges and charges as the default solver on the line, pump and closed-loop decks,
# in less time.
SOLVER = ".option klu"

# The one rbias instance of every deck
RBIAS = "xbias vctrl vbp vbn vbpi vbni vbpd vbnd pb nb vdd_ip 0 rbias"

# pump deck
PUMP_OFFSETS = (-200e-12, -100e-12, -40e-12, 0.0, 40e-12, 100e-12, 200e-12)
PUMP_WARMUP = 3
PUMP_REST = 6                  # events at zero offset before the held step
PUMP_STEP = -100e-12           # held offset: t8 early, as after the loop's 100 ps step
PUMP_HOLD = 12                 # events of the held step
PUMP_TAIL = 4                  # events at zero offset after it
PUMP_KICK = 100e-15            # bench charge that calibrates the capacitance on vctrl
PUMP_RELEASE = 0.5e-9          # the switch that sets vctrl opens here


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {', '.join(missing)} (run through signoff)")
    return {name: os.environ[name] for name in names}


def say(text):
    print(f"{Path(sys.argv[0]).stem}: {text}", file=sys.stderr, flush=True)


def print_figures(result):
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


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


def parallel(jobs, workers):
    """Results of the calls in jobs (function, arguments...), in their order, at most workers at a time.

    DLLX4_WORKERS lowers workers, so that a sign-off run whose -j counts one core a bench
    starts no more ngspice processes than it has cores.
    """
    workers = max(1, min(workers, int(os.environ.get("DLLX4_WORKERS", workers))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(job[0], *job[1:]): index for index, job in enumerate(jobs)}
        results = [None] * len(jobs)
        try:
            for future in as_completed(futures):
                results[futures[future]] = future.result()
        except Exception:
            pool.shutdown(cancel_futures=True)
            raise
    return results


# ----------------------------------------------------------------------------- deck lines
def includes(env, core=False):
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'spice' / 'vcdl.sp'}"]
    if core:
        lines.append(f".include {ROOT / 'spice' / 'dll_core.sp'}")
    return lines + [".option method=trap"]


def band_bits(band, vdd):
    return [f"vb0 b0 0 {(band & 1) * vdd}", f"vb1 b1 0 {(band >> 1) * vdd}"]


def pwl_pulses(name, node, rises, highs, vdd):
    """Pulses from each rise, high for the matching entry of highs (or one time for all)."""
    highs = np.broadcast_to(np.asarray(highs, dtype=float), (len(rises),))
    points = [(0.0, 0.0)]
    for rise, high in zip(rises, highs):
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (rise + high, vdd), (rise + high + REF_EDGE, 0.0)]
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def wrdata(folder, name):
    return measure.read_wrdata(folder / f"{name}.txt")


# ----------------------------------------------------------------------------- pump
def pump_offsets():
    """Offset of every cycle: the table (each offset for two events), the held step, and the calibration cycle."""
    table = [value for value in PUMP_OFFSETS for _ in range(2)]
    step = [0.0] * PUMP_REST + [PUMP_STEP] * PUMP_HOLD + [0.0] * PUMP_TAIL
    return [0.0] * PUMP_WARMUP + table + step + [0.0]


def pump_deck(env, vdd, volts, name, band=0):
    """Two stage copies drive t0 and t8 as the line does, with set offsets, into the tap buffers and pdcp.

    volts holds one vctrl or several. Every vctrl gets its own transient in
    the one ngspice session, written to name.txt for a single vctrl and to
    name_0.txt, name_1.txt and so on for several. band sets b0 and b1 of the
    stage copies and of the pump.
    """
    levels = [float(value) for value in np.atleast_1d(volts)]
    offsets = pump_offsets()
    cycles = len(offsets)
    rises = [REF_START + cycle * PERIOD + offset for cycle, offset in enumerate(offsets)]
    kick_at = REF_START + (cycles - 1 + 0.2) * PERIOD
    kick = 2 * PUMP_KICK / 200e-12
    lines = ["* dll_x4 pump charge against phase error", *includes(env), SOLVER,
             f"vip vdd_ip 0 {vdd}", f"ven en 0 {vdd}", "vpre preset 0 0", *band_bits(band, vdd),
             f"vref ckr 0 pulse(0 {vdd} {REF_START} {REF_EDGE} {REF_EDGE} {PERIOD / 2 - REF_EDGE:.6e} {PERIOD:.6e})",
             pwl_pulses("vfb", "ckf", rises, PERIOD / 2, vdd),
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
             "xpd p0 p8 en b0 b1 pb nb vctrl vdd_ip 0 pdcp",
             "xcap vctrl preset vdd_ip 0 loopcap",
             "xwin vctrl vc_lo vc_hi vdd_ip 0 vwin",
             RBIAS,
             "cw_vctrl vctrl 0 10f", "cw_vbp vbp 0 20f", "cw_vbn vbn 0 20f", "cw_pb pb 0 5f", "cw_nb nb 0 5f",
             f"ikick 0 vctrl pwl(0 0 {kick_at:.6e} 0 {kick_at + 100e-12:.6e} {kick:.6e} {kick_at + 200e-12:.6e} 0)",
             # vctrl starts at each level through a bench switch that opens before the first event,
             # because an .ic cannot be changed between the transients of one session.
             f"vset vset 0 {levels[0]:.5f}",
             f"vhold hold 0 pwl(0 1 {PUMP_RELEASE:.3e} 1 {PUMP_RELEASE + 10e-12:.3e} 0)",
             "shold vset vctrl hold 0 hold_switch",
             ".model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15",
             ".control"]
    for index, level in enumerate(levels):
        lines += [f"alter vset dc = {level:.5f}",
                  f"tran 20p {REF_START + cycles * PERIOD:.6e} 0 20p",
                  f"wrdata {pump_target(name, index, len(levels))}.txt v(t0) v(t8) v(vctrl)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", offsets


def pump_target(name, index, count):
    """Data file stem of the index-th of count pump transients in one session."""
    return name if count == 1 else f"{name}_{index}"


def measure_pump(env, folder, vdd, volts, name="pump", band=0):
    """Charge into vctrl against u1 = T - D at one vctrl, the pump's memory and the capacitance on vctrl.

    vctrl is read at 0.9 T in every cycle, after that cycle's comparator event
    (about T/2 plus a stage delay) and before the next one. Returns the table
    (error_s, charge_c, rising error), the pump doublet and the capacitance,
    for the pump at band code band.
    """
    return measure_pumps(env, folder, vdd, [volts], name, band)[0]


def measure_pumps(env, folder, vdd, volts, name, band=0):
    """measure_pump at every vctrl of volts, one transient each in a single ngspice session."""
    text, offsets = pump_deck(env, vdd, volts, name, band)
    run_ngspice(folder, name, text)
    results = []
    for index in range(len(volts)):
        target = pump_target(name, index, len(volts))
        time_, columns = wrdata(folder, target)
        half = vdd / 2
        t0 = measure.rising_edges(time_, columns[0], half)
        t8 = measure.rising_edges(time_, columns[1], half)
        results.append(pump_figures(t0, t8, time_, columns[2], offsets, target))
    return results


def pump_figures(t0, t8, time_, vctrl, offsets, name="pump"):
    """Table, pump doublet and capacitance from the edges and vctrl of a pump run.

    The table takes the second event of each offset. Part of an event's
    charge reaches vctrl over the next events, so the held step shows the
    pump's charge growing while the error stays. Its fit gives the pump
    doublet and the sustained charge, to which the table's slope about zero
    error is scaled, so that the table holds the charge of a steady error.
    """
    cycles = len(offsets)
    start = REF_START + np.arange(cycles) * PERIOD
    level = np.interp(start + 0.9 * PERIOD, time_, vctrl)
    charges = np.diff(level)

    # capacitance from the bench charge of the last cycle
    steady = level[-2] - level[-3]
    kicked = level[-1] - level[-2]
    if not kicked - steady > 0:
        raise BenchError(f"{name}: the calibration charge did not raise vctrl")
    cap = PUMP_KICK / (kicked - steady)
    charges = cap * np.concatenate(([0.0], charges))

    def error(cycle):
        inside = lambda edges: edges[(edges > start[cycle]) & (edges < start[cycle] + PERIOD)]
        edge0, edge8 = inside(t0), inside(t8)
        if len(edge0) != 1 or len(edge8) != 1:
            raise BenchError(f"{name}: cycle {cycle} has {len(edge0)} t0 and {len(edge8)} t8 edges")
        return float(edge0[0] - edge8[0])

    # table: the second event of every offset
    second = [PUMP_WARMUP + 2 * index + 1 for index in range(len(PUMP_OFFSETS))]
    errors = [error(cycle) for cycle in second]
    fast = [float(charges[cycle]) for cycle in second]

    # held step
    first = PUMP_WARMUP + 2 * len(PUMP_OFFSETS)
    segment = list(range(first, first + PUMP_REST + PUMP_HOLD + PUMP_TAIL))
    held = [cycle for cycle in segment if offsets[cycle] == PUMP_STEP]
    levels = [int(offsets[cycle] == PUMP_STEP) for cycle in segment]
    try:
        (rest, sustained), memory = model.fit_pump_memory(levels, charges[segment], PERIOD)
    except model.ModelError as error_:
        raise BenchError(f"{name}: {error_}") from None
    held_error = float(np.median([error(cycle) for cycle in held]))

    # the table's charge about zero error, scaled to the held step's steady charges
    order = np.argsort(errors)
    table = {"error_s": [errors[index] for index in order], "charge_c": [fast[index] for index in order]}
    zero = model.table_charge(table, 0.0)
    scale = (sustained - rest) / (model.table_charge(table, held_error) - zero)
    if not 0.2 < scale < 5:
        raise BenchError(f"{name}: the held step's charge is {scale:.2f} times the table's")
    table["charge_c"] = [float(rest + scale * (charge - zero)) for charge in table["charge_c"]]
    return table, memory, cap


# ----------------------------------------------------------------------------- line
LINE_TIME_STEP = 10e-12
STEP_SETTLE = 10               # launches before vctrl steps
STEP_WATCH = 12                # launches watched after each step
STEP_AVERAGE = 4               # launches averaged for a settled delay


def line_lines(vdd, band, ref_source, vctrl_source):
    """inbuf, the line with every tap load (stage, combiner input, tap buffer, wire) and rbias.

    The blocks behind the tap buffers do not load the taps and are left out,
    which halves the cost of the run.
    """
    return [f"vip vdd_ip 0 {vdd}",
            f"vtb vdd_tb 0 {vdd}",
            ref_source,
            "xrefbuf refsrc 0 0 vdd_tb vdd_tb ref_in sky130_fd_sc_hd__clkbuf_4",
            *band_bits(band, vdd),
            vctrl_source,
            "xinbuf ref_in p2 t0 vbpi vbni b0 b1 vdd_ip 0 inbuf",
            "xline t0 t1 t2 t3 t4 t5 t6 t7 t8 p0 p2 p3 p5 p8 vbp vbn vbpd vbnd b0 b1 vdd_ip 0 vcdl",
            RBIAS,
            "xcomb t0 t1 t2 t3 t4 t5 t6 t7 comb vdd_ip 0 combiner",
            "ccomb comb 0 20f"]


def floating_plates(band, vdd, prefix=""):
    """Start every open band capacitor's bottom plate at its periodic level.

    From a DC start the plate sits at 0 V under a high tap, and the first
    falls drive it below ground until the switch junction clamps. D then
    creeps for tens of launches before it settles. prefix is the instance
    path of the line's parent (for example "xdut.").
    """
    bit0, bit1 = band & 1, band >> 1
    high = vdd - 0.5
    levels = {"bp0": (1 - bit0) * high, "bp1": (1 - bit1) * high, "bp2": (1 - bit1) * high,
              "bp3": (1 - bit0 * bit1) * high, "bs3": bit1 * (1 - bit0) * high}
    cells = ["xinbuf", *(f"xline.xst{stage}" for stage in range(1, model.STAGES + 1)), "xline.xdst"]
    return [".ic " + " ".join(f"v({prefix}{cell}.{plate})={level:.4f}" for plate, level in levels.items())
            for cell in cells]


def launch_delays(t0, t8, period):
    """D of every t0 edge: the one t8 edge between half a period and one and a half periods after it."""
    delays = []
    for edge in t0:
        found = t8[(t8 > edge + period / 2) & (t8 < edge + 1.5 * period)]
        delays.append(float(found[0] - edge) if len(found) == 1 else math.nan)
    return np.array(delays)


def line_step(env, folder, vdd, band, top, bottom, latency, step_s, name="line_step", time_step=LINE_TIME_STEP):
    """Delay response of the open line to a vctrl step, then to a period step.

    vctrl falls from top to bottom just before the t0 edge of launch
    STEP_SETTLE, as the pump moves it in lock, and STEP_WATCH launches later
    the reference period grows by step_s. latency is the time from a
    reference edge at the source to its t0 edge, found by a short run first
    when not given. time_step is the largest step of the run. Returns the
    settled delays at top (period T), at bottom (T) and at bottom
    (T + step_s), and the share of the delay change that each launch after
    the vctrl step shows.
    """
    if latency is None:
        latency = t0_latency(env, folder, vdd, band, top, f"{name}_latency")
    launches = STEP_SETTLE + 2 * STEP_WATCH
    periods = [PERIOD if index < STEP_SETTLE + STEP_WATCH else PERIOD + step_s for index in range(launches + 1)]
    rises = REF_START + np.concatenate(([0.0], np.cumsum(periods)))
    stepped = rises[STEP_SETTLE] + latency
    vctrl = f"vvc vctrl 0 pwl(0 {top:.5f} {stepped - 100e-12:.6e} {top:.5f} {stepped:.6e} {bottom:.5f})"
    t0, t8 = run_line(env, folder, name, "line delay after a vctrl step and a period step", vdd, band,
                      pwl_pulses("vref", "refsrc", rises[:-1], np.diff(rises) / 2, vdd), vctrl,
                      rises[-1] + latency, ("t0", "t8"), time_step)
    return step_figures(t0, t8, rises[:launches] + latency, name)


def run_line(env, folder, name, title, vdd, band, reference, vctrl, stop, taps, time_step=LINE_TIME_STEP):
    """Run the open line of line_lines until stop, and return the rising edges of the named taps."""
    vectors = " ".join(f"v({tap})" for tap in taps)
    lines = [f"* dll_x4 {title}", *includes(env), SOLVER, *line_lines(vdd, band, reference, vctrl),
             f".tran {time_step:.4e} {stop:.6e} 0 {time_step:.4e}",
             ".control", "run", f"wrdata {name}.txt {vectors}", ".endc", ".end"]
    run_ngspice(folder, name, "\n".join(lines) + "\n")
    time_, columns = wrdata(folder, name)
    return [measure.rising_edges(time_, columns[index], vdd / 2) for index in range(len(taps))]


def step_figures(t0, t8, expected, name="line_step"):
    """Settled delays and the share of the vctrl step in each launch, from the edges of a line step run.

    expected holds the t0 time of every launch. Launches STEP_SETTLE and
    STEP_SETTLE + STEP_WATCH are the first after the vctrl and period steps.
    """
    launches = STEP_SETTLE + 2 * STEP_WATCH
    expected = np.asarray(expected, dtype=float)
    if len(expected) != launches:
        raise BenchError(f"{name}: {len(expected)} launches planned, {launches} needed")
    # The line may drop its first launches while the bias starts, so edges are matched by time.
    t0 = np.asarray(t0, dtype=float)
    if not len(t0):
        raise BenchError(f"{name}: no t0 edge")
    nearest = t0[np.argmin(np.abs(t0[None, :] - expected[:, None]), axis=1)]
    found = np.abs(nearest - expected) < PERIOD / 4
    if not np.all(found[STEP_SETTLE - STEP_AVERAGE:]):
        raise BenchError(f"{name}: a t0 edge is missing after the settling")
    delays = np.where(found, launch_delays(nearest, t8, PERIOD), math.nan)
    if np.any(~np.isfinite(delays[STEP_SETTLE - STEP_AVERAGE:])):
        raise BenchError(f"{name}: a launch after the settling has no single t8 edge one period on")

    def settled(end):
        return float(np.mean(delays[end - STEP_AVERAGE:end]))

    before, after, longer = settled(STEP_SETTLE), settled(STEP_SETTLE + STEP_WATCH), settled(launches)
    if abs(after - before) < 10e-12:
        raise BenchError(f"{name}: the vctrl step moved D by only {(after - before) * 1e12:.1f} ps")
    share = (delays[STEP_SETTLE:STEP_SETTLE + STEP_WATCH] - before) / (after - before)
    return {"delay_top_s": before, "delay_bottom_s": after, "delay_longer_s": longer, "share": share}


def t0_latency(env, folder, vdd, band, volts, name, cycles=6):
    """Time from a reference edge at the source to its t0 edge, in steady running."""
    rises = REF_START + np.arange(cycles) * PERIOD
    t0, = run_line(env, folder, name, "reference to t0 latency", vdd, band,
                   pwl_pulses("vref", "refsrc", rises, PERIOD / 2, vdd), f"vvc vctrl 0 {volts:.5f}",
                   rises[-1] + PERIOD, ("t0",))
    if not len(t0) or t0[-1] < rises[-1]:
        raise BenchError(f"{name}: no t0 edge after the last reference edge")
    latency = float(t0[-1] - rises[-1])
    if not 0 < latency < PERIOD / 2:
        raise BenchError(f"{name}: t0 follows its reference edge by {latency * 1e9:.3f} ns")
    return latency
