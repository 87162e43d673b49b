# =============================================================================
# jitter.py                random jitter estimate from noise and sensitivities
# =============================================================================

import math

import numpy as np

from dllx4 import model

BAND_LOW_HZ  = 10e3
BAND_HIGH_HZ = 75e6


class JitterError(ValueError):
    """Noise or sensitivity data that cannot give an estimate."""


def trapezoid(y, x):
    y, x = np.asarray(y, dtype=float), np.asarray(x, dtype=float)
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


# ----------------------------------------------------------------------------- sensitivity
def sensitivity(kick_times, shifts, charge):
    """Impulse sensitivity of one edge, from charge kicks at known times.

    kick_times are relative to the edge's own crossing (s), shifts are the
    edge's moves (s) for a kick of `charge` (C). Returns the area of the
    sensitivity (s/A) and the area of its square (s^3/C^2).
    """
    order = np.argsort(np.asarray(kick_times, dtype=float))
    tau = np.asarray(kick_times, dtype=float)[order]
    gamma = np.asarray(shifts, dtype=float)[order] / charge
    if tau.size < 3:
        raise JitterError(f"{tau.size} kicks, at least 3 needed for a sensitivity")
    if not np.all(np.isfinite(gamma)):
        raise JitterError("non-finite edge shift")
    area = float(trapezoid(gamma, tau))
    square = float(trapezoid(gamma * gamma, tau))
    return area, square


# ----------------------------------------------------------------------------- noise source
def split_noise(freq_hz, current_density):
    """White floor (A^2/Hz) and the flicker excess (A^2/Hz a point) of a noise current.

    The floor is the density at the top of the sweep, where flicker has gone.
    """
    freq = np.asarray(freq_hz, dtype=float)
    density = np.asarray(current_density, dtype=float) ** 2
    if freq.size < 4 or np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise JitterError("noise sweep must rise in frequency and hold at least 4 points")
    white = float(np.min(density[-3:]))
    return freq, white, np.clip(density - white, 0, None)


def edge_spectrum(freq_hz, source, area, square, rate_hz, count=1):
    """One-sided timing noise (s^2/Hz) of an edge sampled at rate_hz.

    Flicker moves the edge by i times the sensitivity's area. White noise adds
    (S/2) times the area of its square a sample, spread flat up to rate/2.
    `count` independent copies of the source add in power.
    """
    grid, white, flicker = source
    excess = np.interp(np.log(freq_hz), np.log(grid), flicker)
    variance = white / 2 * square
    return count * (excess * area ** 2 + variance * 2 / rate_hz)


# ----------------------------------------------------------------------------- integration
def band_grid(points=400):
    return np.logspace(math.log10(BAND_LOW_HZ), math.log10(BAND_HIGH_HZ), points)


def integrate(freq_hz, spectrum):
    """rms (s) of a one-sided timing spectrum over its grid."""
    return math.sqrt(float(trapezoid(spectrum, freq_hz)))


def phase_noise_dbc(spectrum, fout_hz):
    """L(f) in dBc/Hz of a one-sided timing spectrum at the output frequency."""
    return 10 * np.log10((2 * math.pi * fout_hz) ** 2 * np.asarray(spectrum) / 2)


def comparator_transfer(freq_hz, fref_hz, gain):
    """Comparator-input noise to output: K / (1 - (1 - K) z^-1)."""
    z = np.exp(2j * np.pi * np.asarray(freq_hz, dtype=float) / fref_hz)
    return gain / (1 - (1 - gain) / z)


def estimate(sources, fref_hz, gain, stages=model.STAGES):
    """Output timing spectra by source and the integrated rms jitter (s).

    sources maps a block name to (noise, area, square) with noise from
    split_noise. The line's stages reach t8 through H_N, inbuf's copy stage
    acts as reference noise through H_x, the two comparator tap buffers go
    through the comparator's low pass, and the combiner and output buffer
    move the output edges directly at four edges a period.
    """
    freq = band_grid()
    fout = model.EDGES_PER_PERIOD * fref_hz
    line = abs(model.line_transfer(freq, fref_hz, gain)) ** 2
    reference = abs(model.reference_transfer(freq, fref_hz, gain)) ** 2
    comparator = abs(comparator_transfer(freq, fref_hz, gain)) ** 2
    plan = {
        "stage":    (stages, fref_hz, line),
        "inbuf":    (1, fref_hz, reference),
        "tapbuf":   (2, fref_hz, comparator),
        "combiner": (1, fout, np.ones_like(freq)),
        "outbuf":   (1, fout, np.ones_like(freq)),
    }
    missing = [name for name in plan if name not in sources]
    if missing:
        raise JitterError(f"no noise data for {', '.join(missing)}")
    spectra = {}
    for name, (count, rate, transfer) in plan.items():
        noise, area, square = sources[name]
        spectra[name] = edge_spectrum(freq, noise, area, square, rate, count) * transfer
    total = sum(spectra.values())
    return freq, spectra, integrate(freq, total)
