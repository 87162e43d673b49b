# =============================================================================
# measure.py               edge times and loop figures from waveforms
# =============================================================================

import math
from collections.abc import Mapping
from pathlib import Path

import numpy as np

EDGES_PER_PERIOD = 4          # rising output edges a reference period
SPUR_FLOOR_DBC   = -200.0     # reported for a sideband of zero amplitude


class MeasurementError(ValueError):
    """Input that cannot give a trustworthy figure."""


# ----------------------------------------------------------------------------- input checks
def _samples(values, name, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not a numeric array ({error})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected one dimension, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name}: {array.size} values, at least {minimum} needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasurementError(f"{name}: non-finite value {array[bad[0]]} at index {bad[0]}")
    return array


def _times(values, name, minimum=2, strict=True):
    array = _samples(values, name, minimum)
    step = np.diff(array)
    bad = np.flatnonzero(step <= 0 if strict else step < 0)
    if bad.size:
        index = bad[0]
        raise MeasurementError(f"{name}: not increasing at index {index + 1} "
                               f"({array[index]:.9g} then {array[index + 1]:.9g})")
    return array


def _number(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name}: non-finite value {number}")
    if positive and number <= 0:
        raise MeasurementError(f"{name}: must be positive, got {number}")
    return number


def _waveform(t, v, name):
    time = _times(t, "time", strict=False)
    value = _samples(v, name)
    if value.size != time.size:
        raise MeasurementError(f"{name}: {value.size} samples against {time.size} time points")
    return time, value


# ----------------------------------------------------------------------------- ngspice wrdata
def read_wrdata(path, singlescale=None):
    """Time and a dict of columns, keyed by vector name or by position."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None

    # header and rows
    names = None
    width = None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            if names is None and not rows:
                names = fields
                width = len(fields)
                continue
            raise MeasurementError(f"{path}:{number}: unparsable line {line.strip()[:60]!r}") from None
        if width is None:
            width = len(row)
        if len(row) != width:
            raise MeasurementError(f"{path}:{number}: {len(row)} columns, expected {width}")
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: non-finite value in {line.strip()[:60]!r}")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    data = np.array(rows)
    if width < 2:
        raise MeasurementError(f"{path}: needs a time column and a value column")

    # column layout
    if singlescale is None:
        if width % 2:
            singlescale = True
        elif names is not None:
            singlescale = any(name != names[0] for name in names[0::2])
        else:
            singlescale = not all(np.array_equal(data[:, column], data[:, 0])
                                  for column in range(2, width, 2))
    if singlescale:
        values = data[:, 1:]
        labels = names[1:] if names else range(width - 1)
    else:
        if width % 2:
            raise MeasurementError(f"{path}: {width} columns cannot be time and value pairs")
        for column in range(2, width, 2):
            if not np.array_equal(data[:, column], data[:, 0]):
                raise MeasurementError(f"{path}: time column {column + 1} differs from column 1")
        values = data[:, 1::2]
        labels = names[1::2] if names else range(width // 2)

    time = _times(data[:, 0], f"{path}: time", strict=False)
    return time, {label: values[:, index] for index, label in enumerate(labels)}


def read_raw(path):
    """Time and a dict of vectors from an ngspice binary raw file of real data.

    A record cut short at the end (a run still writing) is left out.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: no 'Binary:' section, so not an ngspice binary raw file")

    # header
    count, names, listing = None, [], False
    for line in data[:marker].decode("ascii", errors="replace").splitlines():
        if line.startswith("Flags:") and "complex" in line:
            raise MeasurementError(f"{path}: complex data, where a transient is expected")
        if line.startswith("No. Variables:"):
            count = int(line.split(":", 1)[1])
        elif line.startswith("Variables:"):
            listing = True
        elif listing and line.strip():
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise MeasurementError(f"{path}: garbled variable line {line.strip()[:60]!r}")
            names.append(fields[1])
    if not count or len(names) != count or names[0] != "time":
        raise MeasurementError(f"{path}: header lists {len(names)} variables, not {count} starting with time")

    # records
    raw = data[marker + len(b"Binary:\n"):]
    points = len(raw) // (8 * count)
    body = np.frombuffer(raw[:points * 8 * count], dtype="<f8")
    if points < 2:
        raise MeasurementError(f"{path}: {points} complete records")
    values = body[:points * count].reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: non-finite values")
    time = _times(values[:, 0], f"{path}: time", strict=False)
    return time, {name: values[:, index] for index, name in enumerate(names) if index}


# ----------------------------------------------------------------------------- edges
def crossings(t, v, level, direction):
    """Times where v crosses level, interpolated linearly between samples."""
    time, value = _waveform(t, v, "waveform")
    level = _number(level, "level")
    above = value >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasurementError(f"direction must be 'rise' or 'fall', got {direction!r}")

    before, after = index, index + 1
    slope = (time[after] - time[before]) / (value[after] - value[before])
    return time[before] + (level - value[before]) * slope


def rising_edges(t, v, level):
    return crossings(t, v, level, "rise")


def falling_edges(t, v, level):
    return crossings(t, v, level, "fall")


def detrended(times):
    """Edge times less their least-squares straight line over edge index."""
    times = _samples(times, "edge times", minimum=3)
    index = np.arange(times.size)
    relative = times - times[0]
    slope, offset = np.polyfit(index, relative, 1)
    return relative - (offset + slope * index)


# ----------------------------------------------------------------------------- phase error
def paired_errors(t0_edges, t8_edges, period):
    """Index of the first t0 edge with a t8 edge within half a period, and u(n) from there on.

    u(n) = t8(n-1) - t0(n) in s, positive when the line is too slow.
    """
    reference = _times(t0_edges, "t0 edges", minimum=1)
    delayed = _times(t8_edges, "t8 edges", minimum=1)
    period = _number(period, "period", positive=True)

    # nearest t8 edge to each t0 edge
    right = np.clip(np.searchsorted(delayed, reference), 0, delayed.size - 1)
    left = np.clip(right - 1, 0, delayed.size - 1)
    nearest = np.where(np.abs(delayed[left] - reference) <= np.abs(delayed[right] - reference),
                       delayed[left], delayed[right])
    error = nearest - reference

    # Unpaired edges are dropped only at the ends, where the line has not yet
    # delivered or has stopped. A gap inside the run means a lost edge.
    paired = np.flatnonzero(np.abs(error) < period / 2)
    if not paired.size:
        raise MeasurementError("no t8 edge lies within half a period of any t0 edge")
    inside = np.arange(paired[0], paired[-1] + 1)
    missing = np.setdiff1d(inside, paired)
    if missing.size:
        raise MeasurementError(f"t0 edge at {reference[missing[0]]:.9g} s has no t8 edge "
                               f"within half a period")
    return int(paired[0]), error[inside]


def static_error(t0_edges, t8_edges, period):
    """u(n) = t8(n-1) - t0(n) in s over the paired edges, positive when the line is too slow."""
    return paired_errors(t0_edges, t8_edges, period)[1]


def static_error_ps(t0_edges, t8_edges, period, last=16):
    """|mean u| over the last pairs, in ps."""
    error = static_error(t0_edges, t8_edges, period)
    if error.size < last:
        raise MeasurementError(f"static error: {error.size} edge pairs, at least {last} needed")
    return abs(np.mean(error[-last:])) * 1e12


def lock_check(u, drift_window=16, limit=50e-12, drift_limit=3e-12):
    """True when every |u| is within limit and the window does not drift."""
    error = _samples(u, "phase error", minimum=drift_window)
    if drift_window < 2 or drift_window % 2:
        raise MeasurementError(f"drift window must be even and at least 2, got {drift_window}")
    half = drift_window // 2
    recent = error[-drift_window:]
    drift = abs(np.mean(recent[:half]) - np.mean(recent[half:]))
    return bool(np.all(np.abs(error) <= limit) and drift < drift_limit)


def settling_cycles(errors, start, high=0.9, low=0.1):
    """Reference cycles for |error| to fall from high to low of its step."""
    error = _samples(errors, "errors")
    if not isinstance(start, (int, np.integer)) or not 0 <= start < error.size - 1:
        raise MeasurementError(f"start must be an index below {error.size - 1}, got {start!r}")
    if not 0 < low < high <= 1:
        raise MeasurementError(f"need 0 < low < high <= 1, got low {low}, high {high}")
    magnitude = np.abs(error[start:])
    step = magnitude[0]
    if step == 0:
        raise MeasurementError(f"error at the step (index {start}) is zero")
    return _fall_cycle(magnitude, low * step) - _fall_cycle(magnitude, high * step)


def _fall_cycle(magnitude, threshold):
    reached = np.flatnonzero(magnitude <= threshold)
    if not reached.size:
        raise MeasurementError(f"error never falls to {threshold:.3g} "
                               f"(last {magnitude[-1]:.3g} after {magnitude.size - 1} cycles)")
    cycle = reached[0]
    if cycle == 0:
        return 0.0
    before, after = magnitude[cycle - 1], magnitude[cycle]
    return cycle - 1 + (before - threshold) / (before - after)


# ----------------------------------------------------------------------------- spectrum
def spur_dbc(out_edges, fref, ks=(1, 2, 3)):
    """Worst sideband at fout +- k*fref in dBc, and each k's sideband."""
    edges = _times(out_edges, "output edges", minimum=2 * EDGES_PER_PERIOD)
    fref = _number(fref, "fref", positive=True)
    count = edges.size
    if count % EDGES_PER_PERIOD:
        raise MeasurementError(f"{count} output edges is not a whole number of reference periods")
    periods = count // EDGES_PER_PERIOD
    fout = EDGES_PER_PERIOD * fref

    # edge train sanity
    spacing = np.diff(edges)
    expected = 1 / fout
    if abs(spacing.mean() / expected - 1) > 0.1:
        raise MeasurementError(f"mean edge spacing {spacing.mean():.4g} s does not match "
                               f"fout = 4*fref ({expected:.4g} s)")
    if np.any(spacing < 0.5 * expected) or np.any(spacing > 1.5 * expected):
        raise MeasurementError("edge spacing off by half a period or more (lost or extra edge)")

    # edge errors against the mean period
    # The line is fitted to the centre of each reference period, not to every
    # edge, so that a repeating pattern leaks nothing into the other orders.
    relative = edges - edges[0]
    centre = relative.reshape(periods, EDGES_PER_PERIOD).mean(axis=1)
    slope, offset = np.polyfit(np.arange(periods), centre, 1)
    position = (np.arange(count) - (EDGES_PER_PERIOD - 1) / 2) / EDGES_PER_PERIOD
    error = relative - (offset + slope * position)

    # sidebands from the edge-error harmonics
    ks = tuple(ks)
    if not ks:
        raise MeasurementError("no sideband orders given")
    spectrum = np.fft.fft(error)
    sidebands = {}
    for k in ks:
        # Only four edges a period are seen, so k and 4 - k read the same bin.
        index = (k * periods) % count
        index = min(index, count - index)
        if index == 0:
            raise MeasurementError(f"k = {k} falls on the carrier, not a sideband")
        single_sided = 1 if 2 * index == count else 2
        amplitude = single_sided * abs(spectrum[index]) / count
        phase = math.pi * fout * amplitude
        sidebands[k] = max(20 * math.log10(phase), SPUR_FLOOR_DBC) if phase > 0 else SPUR_FLOOR_DBC
    return max(sidebands.values()), sidebands


# ----------------------------------------------------------------------------- waveform figures
def duty_pct(rise_edges, fall_edges):
    """Mean high time over mean period, in percent."""
    rises = _times(rise_edges, "rising edges", minimum=2)
    falls = _times(fall_edges, "falling edges", minimum=1)
    following = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(following >= falls.size):
        start = rises[np.flatnonzero(following >= falls.size)[0]]
        raise MeasurementError(f"no falling edge after the rising edge at {start:.9g} s")
    high = falls[following] - rises[:-1]
    period = np.diff(rises)
    if np.any(high >= period):
        start = rises[np.flatnonzero(high >= period)[0]]
        raise MeasurementError(f"no falling edge between the rising edge at {start:.9g} s and the next")
    return 100 * high.mean() / period.mean()


def power_mw(t, i, vdd, t_start, t_stop):
    """Mean of -vdd*i over [t_start, t_stop], in mW."""
    time, current = _waveform(t, i, "supply current")
    vdd = _number(vdd, "vdd")
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise MeasurementError(f"window {t_start:.6g} .. {t_stop:.6g} s is not inside "
                               f"{time[0]:.6g} .. {time[-1]:.6g} s")

    inside = (time > t_start) & (time < t_stop)
    window = np.concatenate(([t_start], time[inside], [t_stop]))
    power = -vdd * np.interp(window, time, current)
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(window))
    return 1e3 * energy / (t_stop - t_start)


def rms(x):
    x = _samples(x, "values", minimum=1)
    return math.sqrt(np.mean(x * x))


def rms_jitter_ps(edges):
    """Rms deviation of edge times from their best straight line, in ps."""
    return rms(detrended(_times(edges, "edge times", minimum=3))) * 1e12


# ----------------------------------------------------------------------------- worst case
def worst(values, key=abs):
    """The value whose key is largest (the first one on a tie)."""
    values = list(values.values() if isinstance(values, Mapping) else values)
    if not values:
        raise MeasurementError("no values to pick the worst from")
    keys = []
    for value in values:
        rank = key(value)
        if not isinstance(rank, (int, float, np.integer, np.floating)) or not math.isfinite(rank):
            raise MeasurementError(f"cannot rank {value!r}, its key is not a finite number")
        keys.append(rank)
    return values[max(range(len(values)), key=keys.__getitem__)]


def worst_of(figures, better):
    """Worst figure: the highest when low is better, the lowest when high is."""
    if better == "low":
        return worst(figures, key=lambda figure: figure)
    if better == "high":
        return worst(figures, key=lambda figure: -figure)
    raise MeasurementError(f"better must be 'low' or 'high', got {better!r}")
