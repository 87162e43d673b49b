# =============================================================================
# model.py                 sampled z-domain model of the dll_x4 loop
# =============================================================================

import json
import math
from pathlib import Path

import numpy as np

BANDS = 4
EDGES_PER_PERIOD = 4          # rising output edges a reference period
STAGES = 8


class ModelError(ValueError):
    """Parameters or inputs that the model cannot use."""


# ----------------------------------------------------------------------------- parameters
REQUIRED = ("vdd", "loop_cap_f", "tuning", "pump", "window", "sampler")


def load_params(path):
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    check_params(params)
    return params


def save_params(params, path):
    check_params(params)
    Path(path).write_text(json.dumps(params, indent=2) + "\n")


def check_params(params):
    if not isinstance(params, dict):
        raise ModelError("parameters must be a mapping")
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise ModelError(f"parameters lack {', '.join(missing)}")
    tuning = params["tuning"]
    volts = np.asarray(tuning["vctrl_v"], dtype=float)
    rows = tuning["delay_s"]
    if not isinstance(rows, list) or len(rows) != BANDS or all(row is None for row in rows):
        raise ModelError(f"tuning: delay_s must be {BANDS} rows, one a band (null for a band not measured)")
    delays = np.asarray([row for row in rows if row is not None], dtype=float)
    if delays.ndim != 2 or delays.shape[1] != volts.size or volts.size < 2:
        raise ModelError(f"tuning: every row of delay_s must hold {volts.size} delays")
    if np.any(np.diff(volts) <= 0):
        raise ModelError("tuning: vctrl_v must increase")
    if np.any(delays <= 0):
        raise ModelError("tuning: every delay must be positive")
    check_pump(params["pump"], "pump")
    if params.get("pumps") is not None:
        check_pump_list(params["pumps"], "pumps")
    bands = params.get("band_pumps")
    if bands is not None:
        if not isinstance(bands, list) or len(bands) != BANDS:
            raise ModelError(f"band_pumps: must hold {BANDS} lists of pump tables, one a band code")
        for band, tables in enumerate(bands):
            check_pump_list(tables, f"band_pumps[{band}]")
    if not -2 < params.get("period_sensitivity", 0.0) < 1:
        raise ModelError("period_sensitivity must lie between -2 and 1")
    if params["loop_cap_f"] <= 0:
        raise ModelError("loop_cap_f must be positive")
    window = params["window"]
    if not window["vc_lo_v"] < window["vc_hi_v"]:
        raise ModelError("window: vc_lo_v must lie below vc_hi_v")
    if window.get("vc_lo_clear_v", window["vc_lo_v"]) < window["vc_lo_v"]:
        raise ModelError("window: vc_lo must clear at or above the voltage that sets it")
    if window.get("vc_hi_clear_v", window["vc_hi_v"]) > window["vc_hi_v"]:
        raise ModelError("window: vc_hi must clear at or below the voltage that sets it")
    for key in ("early_s", "late_s"):
        if params["sampler"][key] <= 0:
            raise ModelError(f"sampler: {key} must be positive")
    for key in ("doublet", "pump_doublet"):
        doublet = params.get(key)
        if doublet and (not doublet.get("pole_hz", 0) > 0 or
                        not (doublet.get("zero_hz") is None or doublet["zero_hz"] > 0)):
            raise ModelError(f"{key}: pole_hz must be positive, and zero_hz positive or null")


def check_pump_list(tables, name):
    if not isinstance(tables, list) or not tables:
        raise ModelError(f"{name}: must be a list of pump tables, each with its vctrl_v")
    for index, table in enumerate(tables):
        check_pump(table, f"{name}[{index}]")
        if "vctrl_v" not in table:
            raise ModelError(f"{name}[{index}]: lacks vctrl_v")
    if np.any(np.diff([float(table["vctrl_v"]) for table in tables]) <= 0):
        raise ModelError(f"{name}: vctrl_v must increase from table to table")


def check_pump(table, name):
    try:
        error = np.asarray(table["error_s"], dtype=float)
        charge = np.asarray(table["charge_c"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{name}: needs numeric error_s and charge_c") from None
    if error.ndim != 1 or error.size < 2 or charge.shape != error.shape or np.any(np.diff(error) <= 0):
        raise ModelError(f"{name}: error_s must increase and charge_c must match it")
    # A broken pump can measure a local rise, where the loop gain turns negative; the model takes it as
    # measured, so that the gain rows show it. Only a table that rises from end to end has the wrong sign.
    if not charge[0] > charge[-1]:
        raise ModelError(f"{name}: the charge must fall from the most negative error to the most positive "
                         "(u1 > 0 pulls vctrl down)")


# ----------------------------------------------------------------------------- block curves
def line_delay(params, band, volts, period=None):
    """Line delay D (s) of a band at vctrl, from the measured tuning curve.

    The curve is taken where D equals the period, as in lock. Given a period,
    D moves by period_sensitivity times the period's distance from the curve,
    a correction held to 10 % of D because it is measured at the lock point only.
    The stage current is a floor plus vctrl/R, so 1/D is close to linear in
    vctrl, and it is interpolated and extrapolated that way.
    """
    if band not in range(BANDS):
        raise ModelError(f"band must be 0 to {BANDS - 1}, got {band!r}")
    tuning = params["tuning"]
    if tuning["delay_s"][band] is None:
        raise ModelError(f"band {band} was not measured")
    grid = np.asarray(tuning["vctrl_v"], dtype=float)
    rate = 1 / np.asarray(tuning["delay_s"][band], dtype=float)
    volts = min(max(float(volts), 0.0), float(params["vdd"]))
    if volts <= grid[0]:
        slope = (rate[1] - rate[0]) / (grid[1] - grid[0])
        value = rate[0] + slope * (volts - grid[0])
    elif volts >= grid[-1]:
        slope = (rate[-1] - rate[-2]) / (grid[-1] - grid[-2])
        value = rate[-1] + slope * (volts - grid[-1])
    else:
        value = np.interp(volts, grid, rate)
    # A starved stage keeps a floor current, so the rate never reaches zero.
    delay = 1 / max(value, 0.05 * rate.min())
    sensitivity = params.get("period_sensitivity", 0.0)
    if period is None or not sensitivity:
        return delay
    return delay + sensitivity * min(max(period - delay, -0.1 * delay), 0.1 * delay)


def delay_gain(params, band, volts, step=5e-3):
    """Kv = dD/dvctrl (s/V) at a fixed period, negative where the band can lock."""
    curve = (line_delay(params, band, volts + step) - line_delay(params, band, volts - step)) / (2 * step)
    return curve * (1 - params.get("period_sensitivity", 0.0))


def pump_charge(params, error, volts=None, band=None):
    """Charge (C) into vctrl for one comparator event of phase error u1 = T - D, at vctrl.

    With band and per-code tables ("band_pumps"), the tables of that band
    code serve. With pump tables at several vctrl, the charge is interpolated
    linearly in vctrl between the two tables about it and held at the outer
    tables beyond them. Without them, or without volts, the single table
    ("pump") serves at every vctrl.
    """
    tables = pump_tables(params, band)
    if volts is None or not tables:
        return table_charge(params["pump"], error)
    grid = [float(table["vctrl_v"]) for table in tables]
    if len(grid) == 1 or volts <= grid[0]:
        return table_charge(tables[0], error)
    if volts >= grid[-1]:
        return table_charge(tables[-1], error)
    upper = int(np.searchsorted(grid, volts))
    share = (volts - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
    return (1 - share) * table_charge(tables[upper - 1], error) + share * table_charge(tables[upper], error)


def pump_tables(params, band=None):
    """The pump tables over vctrl of a band code, or the shared ones when the code has none."""
    bands = params.get("band_pumps")
    if band is not None and bands:
        if band not in range(BANDS):
            raise ModelError(f"band must be 0 to {BANDS - 1}, got {band!r}")
        return bands[band]
    return params.get("pumps")


def pump_memory(params, band=None):
    """Pump doublet of a band code: that of its table nearest mid-supply, else the shared one."""
    tables = pump_tables(params, band) if band is not None and params.get("band_pumps") else None
    if tables:
        middle = min(tables, key=lambda table: abs(float(table["vctrl_v"]) - float(params["vdd"]) / 2))
        if middle.get("pump_doublet"):
            return middle["pump_doublet"]
    return params.get("pump_doublet")


def table_charge(table, error):
    """Charge of one pump table at an error, extended linearly past its ends."""
    grid = np.asarray(table["error_s"], dtype=float)
    charge = np.asarray(table["charge_c"], dtype=float)
    if error < grid[0] or error > grid[-1]:
        end = 0 if error < grid[0] else -1
        other = 1 if end == 0 else -2
        slope = (charge[end] - charge[other]) / (grid[end] - grid[other])
        return float(charge[end] + slope * (error - grid[end]))
    return float(np.interp(error, grid, charge))


def pump_current(params, volts=None, band=None):
    """Icp (A) at vctrl: charge per second of phase error, taken about zero error."""
    step = 20e-12
    return (pump_charge(params, -step, volts, band) - pump_charge(params, step, volts, band)) / (2 * step)


def pump_offset(params, volts=None, band=None):
    """Phase error (s) at which the pump delivers no net charge, at vctrl."""
    low, high = -1e-9, 1e-9
    if not pump_charge(params, low, volts, band) > 0 > pump_charge(params, high, volts, band):
        raise ModelError("pump: no zero of the net charge within 1 ns of phase error")
    for _ in range(60):
        middle = (low + high) / 2
        if pump_charge(params, middle, volts, band) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def loop_gain(params, band, volts, k_scale=1.0):
    """K = Icp |Kv| / C per reference cycle at an operating point, with the band code's own pump."""
    return k_scale * pump_current(params, volts, band) * abs(delay_gain(params, band, volts)) / params["loop_cap_f"]


def lock_voltage(params, band, period):
    """Highest vctrl at which the band's delay equals the period while falling with vctrl, or None.

    Above about 0.75 vdd the bias saturates and the delay can rise again, so the
    curve is searched from the top for the first stable crossing.
    """
    grid = np.linspace(float(params["vdd"]), 0.0, 361)
    delays = np.array([line_delay(params, band, volts) for volts in grid])
    for index in range(len(grid) - 1):
        if delays[index] < period <= delays[index + 1]:
            high, low = grid[index], grid[index + 1]
            for _ in range(50):
                middle = (low + high) / 2
                if line_delay(params, band, middle) > period:
                    low = middle
                else:
                    high = middle
            return (low + high) / 2
    return None


# ----------------------------------------------------------------------------- bias path
def bias_step_share(doublet, period, launches):
    """Share of a vctrl step that the line's delay shows in each launch after it.

    The path from vctrl to the stage currents is r + (1 - r) / (1 + s/wp), a
    pole-zero pair with r = pole/zero. Launch 0 starts just after the step and
    sees one period of the pole's settling: 1 - (1 - r) a^(n+1), a = exp(-wp T).
    """
    if not doublet:
        return np.ones(launches)
    ratio, decay = doublet_share(doublet, period)
    return 1 - (1 - ratio) * decay ** np.arange(1, launches + 1)


def doublet_share(doublet, period):
    """(r, a) of a pole-zero pair sampled once a period: direct share r = pole/zero, decay a = exp(-wp T)."""
    zero = doublet.get("zero_hz")
    ratio = doublet["pole_hz"] / zero if zero else 0.0
    return ratio, math.exp(-2 * math.pi * doublet["pole_hz"] * period)


def fit_doublet(share, period):
    """Pole-zero pair whose bias_step_share fits a measured one best (least squares).

    share holds, launch by launch from the step, the measured share of the
    final delay change. The fit searches the pole's decay a a period and takes
    the direct share r for each a in closed form, with r held to 0 to 2. A
    path with no lag gives a pole far above the reference.
    """
    share = np.asarray(share, dtype=float)
    if share.ndim != 1 or share.size < 3 or not np.all(np.isfinite(share)):
        raise ModelError("fit_doublet: needs at least three finite shares")
    count = np.arange(share.size)
    best = None
    for decay in np.linspace(1e-3, 0.995, 995):
        powers = decay ** (count + 1)
        lag = float(np.dot(1 - share, powers) / np.dot(powers, powers))
        lag = min(max(lag, -1.0), 1.0)
        misfit = float(np.sum((1 - share - lag * powers) ** 2))
        if best is None or misfit < best[0]:
            best = (misfit, decay, lag)
    _, decay, lag = best
    pole = -math.log(decay) / (2 * math.pi * period)
    ratio = 1 - lag
    return {"pole_hz": pole, "zero_hz": pole / ratio if ratio > 0 else None}


# ----------------------------------------------------------------------------- pump memory
def delivered_charges(charges, ratio, decay, start=None):
    """Charge that reaches vctrl event by event when part of every event's charge arrives late.

    y(n) = r x(n) + (1 - r) s(n), s(n) = a s(n-1) + (1 - a) x(n): a share r at
    once and the rest spread over the later events with decay a, so that a
    steady charge keeps its value. s starts at start (the first charge when None).
    """
    charges = np.asarray(charges, dtype=float)
    slow = np.array(charges[0] if start is None else start, dtype=float)
    out = np.empty_like(charges)
    for index, charge in enumerate(charges):
        slow, out[index] = memory_step(slow, charge, ratio, decay)
    return out


def memory_step(slow, charge, ratio, decay):
    """One event of delivered_charges: the new slow part and the charge that reaches vctrl."""
    slow = decay * slow + (1 - decay) * charge
    return slow, ratio * charge + (1 - ratio) * slow


def fit_pump_memory(levels, charges, period, skip=2, slowest=0.8):
    """Charge of every offset level and the pump's memory, from the charges of a run of held offsets.

    levels[n] names the offset level of event n and charges[n] is the charge
    measured on vctrl. For each decay a (up to slowest) and direct share r on
    a grid, the level charges and the memory left by earlier events follow by
    least squares, and the pair with the least misfit wins. The first skip
    events are left out of the misfit. Returns the level charges (by level
    index) and the pump doublet.

    A decay above 0.8 a period cannot be told from a slow drift in twelve
    held events, so the grid stops there by default rather than extrapolate
    the steady charge.
    """
    levels = np.asarray(levels, dtype=int)
    charges = np.asarray(charges, dtype=float)
    count = int(levels.max()) + 1
    if levels.size != charges.size or levels.size < count + skip + 3 or not np.all(np.isfinite(charges)):
        raise ModelError("fit_pump_memory: needs a finite charge for every event and more events than levels")
    indicator = np.eye(count)[levels]
    best = None
    for decay in np.arange(0.0, slowest + 1e-9, 0.01):
        for ratio in np.arange(0.3, 1.501, 0.01):
            design = np.column_stack([delivered_charges(indicator, ratio, decay, np.zeros(count)),
                                      (1 - ratio) * decay ** np.arange(1, levels.size + 1)])[skip:]
            solution, *_ = np.linalg.lstsq(design, charges[skip:], rcond=None)
            misfit = float(np.sum((design @ solution - charges[skip:]) ** 2))
            if best is None or misfit < best[0]:
                best = (misfit, decay, ratio, solution)
    _, decay, ratio, solution = best
    pole = -math.log(max(decay, 1e-3)) / (2 * math.pi * period)
    return solution[:count], {"pole_hz": float(pole), "zero_hz": float(pole / ratio)}


# ----------------------------------------------------------------------------- loop
class LoopModel:
    """One step is one reference period.

    u1(n) = t0(n) - t8(n-1) = T - D(n-1) is positive when the line is too fast.
    The pump moves vctrl by Q(u1)/C, about -Icp u1 / C, and the line answers with
    D(n) = D(band, vctrl(n)), so u2(n) = u2(n-1) + K u1(n) with K = Icp |Kv| / C.
    The comparator pairs t0(n) with the t8 edge launched `harmonic` periods
    earlier, so a line that starts above T can lock to 2T or 3T.

    Q is taken from the pump table at the present vctrl. Two pole-zero pairs
    hold what arrives late: part of each event's charge reaches vctrl over
    the next events (pump_doublet), and the stage currents follow vctrl
    through the bias path's lag (doublet). Both keep K at low frequency.
    """

    def __init__(self, params, fref_hz, k_scale=1.0):
        check_params(params)
        if fref_hz <= 0 or k_scale <= 0:
            raise ModelError("fref_hz and k_scale must be positive")
        self.params = params
        self.k_scale = float(k_scale)
        self.vdd = float(params["vdd"])
        self.period = 1 / float(fref_hz)
        self.band = next(band for band, row in enumerate(params["tuning"]["delay_s"]) if row is not None)
        self.vctrl = float(params.get("preset_v", self.vdd))
        self.effective = self.vctrl
        self.slow = self.vctrl
        self.delay = line_delay(params, self.band, self.vctrl, self.period)
        self.enabled = False
        self.harmonic = 0
        self.pending_shift = 0.0
        self.cycle = 0
        self.window_state = {"vc_lo": 0, "vc_hi": 0}
        self.last_error = 0.0
        doublet = params.get("doublet")
        self.doublet = None
        if doublet:
            zero = doublet.get("zero_hz")
            self.doublet = (doublet["pole_hz"] / zero if zero else 0.0, doublet["pole_hz"])
        self.pump_slow = 0.0
        self.memory_key = None
        self.memory_share = None

    # ------------------------------------------------------------------ state
    @property
    def error(self):
        """D - T (s) against the period the comparator locks to."""
        return self.delay - (self.harmonic + 1) * self.period

    @property
    def gain(self):
        return loop_gain(self.params, self.band, self.effective, self.k_scale)

    def set_period(self, seconds):
        if seconds <= 0:
            raise ModelError("period must be positive")
        self.period = float(seconds)

    def shift_phase(self, seconds):
        """Delay every later reference edge by seconds (one comparator event sees it)."""
        self.pending_shift += float(seconds)

    # ------------------------------------------------------------------ step
    def step(self, band, preset, en):
        band = int(band)
        if band not in range(BANDS):
            raise ModelError(f"band must be 0 to {BANDS - 1}, got {band!r}")
        self.band = band
        period = self.period
        shift, self.pending_shift = self.pending_shift, 0.0

        # comparator and pump
        if preset:
            self.vctrl = float(self.params.get("preset_v", self.vdd))
            self.enabled = False
            self.pump_slow = 0.0
        elif en:
            if not self.enabled:
                # en rises just after a t0 edge, so the first event is the next t8 edge
                self.harmonic = max(0, math.ceil(self.delay / period) - 1)
                self.enabled = True
            lead = (self.harmonic + 1) * period + shift - self.delay
            # A lead outside one period is a cycle slip: the comparator pairs other edges.
            if lead > period and self.harmonic > 0:
                self.harmonic -= 1
                lead -= period
            elif lead < -period:
                self.harmonic += 1
                lead += period
            lead = min(max(lead, -period), period)
            self.last_error = lead
            charge = self._pump(self.k_scale * pump_charge(self.params, lead, self.vctrl, band), period)
            self.vctrl = min(max(self.vctrl + charge / self.params["loop_cap_f"], 0.0), self.vdd)
        else:
            self.enabled = False
            self.pump_slow = 0.0

        # bias path and line
        self.effective = self._bias(self.vctrl, period)
        self.delay = line_delay(self.params, band, self.effective, period)
        self.cycle += 1
        return self.outputs()

    def _pump(self, charge, period):
        # looked up again only when the band or the period changes
        if self.memory_key != (self.band, period):
            memory = pump_memory(self.params, self.band)
            self.memory_key = (self.band, period)
            self.memory_share = doublet_share(memory, period) if memory else None
        if self.memory_share is None:
            return charge
        ratio, decay = self.memory_share
        self.pump_slow, delivered = memory_step(self.pump_slow, charge, ratio, decay)
        return delivered

    def _bias(self, volts, period):
        if self.doublet is None:
            return volts
        ratio, pole = self.doublet
        self.slow += (volts - self.slow) * (1 - math.exp(-2 * math.pi * pole * period))
        return ratio * volts + (1 - ratio) * self.slow

    # ------------------------------------------------------------------ samplers
    def outputs(self):
        early, late = sampler_flags(self.delay, self.period, self.params["sampler"])
        hm2, hm3 = harmonic_flags(self.delay, self.period)
        return {"early": early, "late": late, "hm2": hm2, "hm3": hm3, **self._window()}

    def _window(self):
        window = self.params["window"]
        low, high = window["vc_lo_v"], window["vc_hi_v"]
        low_clear = window.get("vc_lo_clear_v", low)
        high_clear = window.get("vc_hi_clear_v", high)
        state = self.window_state
        state["vc_lo"] = int(self.vctrl < (low_clear if state["vc_lo"] else low))
        state["vc_hi"] = int(self.vctrl > (high_clear if state["vc_hi"] else high))
        return dict(state)


def sampler_flags(delay, period, sampler):
    """early and late from level samplers, with the line carrying half-period pulses.

    early: t8 is sampled early_s before the t0 edge. late: t0 is sampled
    late_s before the t8 edge. Far from lock both read levels, not phase.
    """
    high = period / 2
    early = int((-sampler["early_s"] - delay) % period < high)
    late = int((delay - sampler["late_s"]) % period < high)
    return early, late


def harmonic_flags(delay, period):
    """(hm2, hm3): a latch set by t0 and cleared by t2, sampled by t3 and t5."""
    clear = 2 * delay / STAGES

    def latch(at):
        since_set = at % period
        since_clear = (at - clear) % period
        return int(since_set < since_clear)

    return latch(3 * delay / STAGES), latch(5 * delay / STAGES)


# ----------------------------------------------------------------------------- responses
def settling_cycles_first_order(gain, high=0.9, low=0.1):
    """Cycles from high to low of a step: ln(high/low) / -ln(1 - K)."""
    if not 0 < gain < 1:
        raise ModelError(f"a monotonic first-order loop needs 0 < K < 1, got {gain}")
    return math.log(high / low) / -math.log(1 - gain)


def step_response(params, fref_hz, band, step_s=100e-12, cycles=200, k_scale=1.0):
    """D - T after the reference period grows by step_s, from lock in the given band."""
    loop = LoopModel(params, fref_hz, k_scale)
    volts = lock_voltage(params, band, 1 / fref_hz)
    if volts is None:
        raise ModelError(f"band {band} cannot reach {1e9 / fref_hz:.3f} ns")
    start_lock(loop, band, volts)
    for _ in range(50):
        loop.step(band, 0, 1)
    loop.set_period(loop.period + step_s)
    errors = []
    for _ in range(cycles):
        loop.step(band, 0, 1)
        errors.append(loop.error)
    return np.array(errors)


def step_errors(params, fref_hz, band, volts=None, step_s=100e-12, cycles=200, settle=400):
    """Comparator errors, less their in-lock value, from the cycle that a period step of step_s moves.

    The loop starts at the band's lock vctrl (or at volts) and runs settle
    cycles first, so that the pump offset has set the in-lock error.
    """
    if volts is None:
        volts = lock_voltage(params, band, 1 / fref_hz)
        if volts is None:
            raise ModelError(f"band {band} cannot reach {1e9 / fref_hz:.3f} ns")
    loop = LoopModel(params, fref_hz)
    start_lock(loop, band, volts)
    for _ in range(settle):
        loop.step(band, 0, 1)
    base = loop.last_error
    loop.set_period(loop.period + step_s)
    errors = []
    for _ in range(cycles):
        loop.step(band, 0, 1)
        errors.append(base - loop.last_error)
    return np.array(errors)


def start_lock(loop, band, volts):
    """Place the loop at a vctrl with the comparator already running."""
    loop.band = band
    loop.vctrl = loop.effective = loop.slow = float(volts)
    loop.delay = line_delay(loop.params, band, volts, loop.period)
    loop.enabled = True
    loop.harmonic = max(0, round(loop.delay / loop.period) - 1)


def static_error(params, volts=None, band=None):
    """In-lock D - T (s) at vctrl: the error at which the pump's net charge is zero."""
    return -pump_offset(params, volts, band)


# ----------------------------------------------------------------------------- spur and noise transfer
def spur_dbc(static_error_s, fref_hz, periods=64):
    """Worst reference sideband (dBc) of the output when D = T + static error."""
    from dllx4 import measure

    period = 1 / fref_hz
    spacing = (period + static_error_s) / STAGES
    pattern = np.arange(EDGES_PER_PERIOD) * 2 * spacing
    edges = (np.arange(periods)[:, None] * period + pattern[None, :]).ravel()
    if static_error_s == 0:
        return measure.SPUR_FLOOR_DBC
    worst, _ = measure.spur_dbc(edges, fref_hz)
    return worst


def sideband_dbc(static_error_s, fout_hz):
    """20 log10(pi fout a1), a1 = fundamental of the m dT / 4 sawtooth."""
    a1 = math.sqrt(2) / 4 * abs(static_error_s)
    return 20 * math.log10(math.pi * fout_hz * a1)


def reference_transfer(freq_hz, fref_hz, gain):
    """H_x(z) = (1 + K - z^-1) / (1 - (1 - K) z^-1), reference phase to output."""
    z = np.exp(2j * np.pi * np.asarray(freq_hz, dtype=float) / fref_hz)
    return (1 + gain - 1 / z) / (1 - (1 - gain) / z)


def line_transfer(freq_hz, fref_hz, gain):
    """H_N(z) = (1 - z^-1) / (1 - (1 - K) z^-1), line noise at t8 to output."""
    z = np.exp(2j * np.pi * np.asarray(freq_hz, dtype=float) / fref_hz)
    return (1 - 1 / z) / (1 - (1 - gain) / z)
