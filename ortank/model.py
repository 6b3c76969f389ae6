# ==========================================================================
# model.py   frequency and amplitude model of the ortank VCO
# ==========================================================================
"""The tank is L1 with what L2 and L3 reflect into it, Y_L(f) from an .ac
run, in parallel with the capacitance and conductance of every other part at
the tank's amplitude A and frequency f. A part's large-signal admittance is
the fundamental of its current over the fundamental of the tank voltage,
Y = I1 / V1 = G + j w C, from a short transient that drives it at (A, f).

    F0:         w C_tank(A, f) = -Im Y_L(w)          (w^2 L_p C_tank = 1)
    amplitude:  G_core(A) + G_loss(A) = 0            (energy balance)

Errors are raised as ValueError, as in ortank.measure.
"""

from __future__ import annotations

import math
from typing import NamedTuple, Sequence

import numpy as np
from scipy.optimize import brentq

from . import measure

# samples of one period on the uniform grid of a fundamental
GRID = 256

# fewest simulated points in one period for a usable fundamental
MIN_POINTS_PER_PERIOD = 16


# --------------------------------------------------------------------------
# fundamentals and large-signal admittance


def fundamental(t, x, freq, periods: int = 2, end=None) -> complex:
    """Complex amplitude X1 of x(t) = Re(X1 exp(j w t)) + ..., over the
    ``periods`` whole periods that end at ``end`` (the end of the record when
    not given).

    The record may have unequal steps. It is resampled linearly onto a grid
    of GRID points a period, on which the DFT of a periodic signal is exact
    for every harmonic below GRID/2.
    """
    t, x = measure._pair(t, x, "t", "x", min_len=3)
    freq = measure._number(freq, "freq")
    periods = measure._count(periods, "periods", 1)
    if freq <= 0:
        raise ValueError(f"frequency must be positive, got {freq}")
    span = periods / freq
    end = t[-1] if end is None else measure._number(end, "end")
    start = end - span
    if start < t[0] or end > t[-1] * (1 + 1e-12):
        raise ValueError(f"{periods} periods ending at {end:g} s are not inside the record {t[0]:g} to {t[-1]:g} s")
    inside = np.count_nonzero((t >= start) & (t <= end))
    if inside < MIN_POINTS_PER_PERIOD * periods:
        raise ValueError(f"{inside} points in {periods} periods, need {MIN_POINTS_PER_PERIOD} a period")
    n = GRID * periods
    grid = start + np.arange(n) * (span / n)
    samples = np.interp(grid, t, x)
    return complex(2.0 / n * np.sum(samples * np.exp(-2j * math.pi * freq * grid)))


def admittance(t, current, voltage, freq, periods: int = 2, end=None) -> complex:
    """Large-signal admittance I1 / V1 of a driven part."""
    v1 = fundamental(t, voltage, freq, periods, end)
    if abs(v1) == 0:
        raise ValueError("the drive has no fundamental")
    return fundamental(t, current, freq, periods, end) / v1


def capacitance(y, freq) -> float:
    """C = Im(Y) / w."""
    return float(np.imag(y)) / (2.0 * math.pi * measure._number(freq, "freq"))


def conductance(y) -> float:
    """G = Re(Y)."""
    return float(np.real(y))


# --------------------------------------------------------------------------
# effective inductance of L1


class Inductor(NamedTuple):
    series_h: float     # L_eff of Z = R_eff + j w L_eff
    series_ohm: float   # R_eff
    parallel_h: float   # L_p = -1 / (w Im Y), what the tank capacitance resonates with
    parallel_s: float   # G_L = Re(Y)


def inductor(y, freq) -> Inductor:
    """Series and parallel forms of an inductive admittance at freq."""
    freq = measure._number(freq, "freq")
    y = complex(y)
    if not np.isfinite(y) or y == 0:
        raise ValueError(f"admittance {y!r} is not usable")
    w = 2.0 * math.pi * freq
    z = 1.0 / y
    if not (z.imag > 0 and y.imag < 0):
        raise ValueError(f"admittance {y!r} is not inductive at {freq:g} Hz")
    return Inductor(z.imag / w, z.real, -1.0 / (w * y.imag), y.real)


class Sweep(NamedTuple):
    freq: np.ndarray    # Hz, increasing
    y: np.ndarray       # complex admittance


def sweep(freq, y) -> Sweep:
    freq = measure._vector(freq, "f", 3)
    y = np.asarray(y, dtype=complex)
    if y.shape != freq.shape or not np.all(np.isfinite(y)):
        raise ValueError("admittance sweep is not finite or differs in length from f")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("f does not increase")
    return Sweep(freq, y)


def at(s: Sweep, freq) -> complex:
    """Y of a sweep at freq, interpolated linearly in f of w Y, which is
    nearly constant for an inductor."""
    freq = measure._number(freq, "freq")
    if not s.freq[0] <= freq <= s.freq[-1]:
        raise ValueError(f"{freq:g} Hz is outside the sweep {s.freq[0]:g} to {s.freq[-1]:g} Hz")
    wy = s.freq * s.y
    return complex(np.interp(freq, s.freq, wy.real) + 1j * np.interp(freq, s.freq, wy.imag)) / freq


def resonance(s: Sweep, c_tank) -> float:
    """F0 where w C_tank + Im Y_L(w) = 0, inside the sweep."""
    c_tank = measure._number(c_tank, "C_tank")
    if c_tank <= 0:
        raise ValueError(f"tank capacitance must be positive, got {c_tank}")

    def susceptance(f):
        return 2.0 * math.pi * f * c_tank + at(s, f).imag

    lo, hi = s.freq[0], s.freq[-1]
    if not susceptance(lo) < 0 < susceptance(hi):
        raise ValueError(f"no resonance with {c_tank * 1e15:.1f} fF in {lo:g} to {hi:g} Hz")
    return float(brentq(susceptance, lo, hi, xtol=1.0, rtol=1e-12))


# --------------------------------------------------------------------------
# amplitude balance


# Near the balance the pairs leave saturation on every peak, and their
# conductance falls about as A**-7 (code 8 at tt: -3.04 mS at 1.23 V, -0.30
# mS at 1.47 V). It sets only the first step of the search.
STEEPNESS = 6.0


class Balance(NamedTuple):
    amplitude: float    # V, peak of the differential tank voltage
    g_core: float       # S, net large-signal conductance of the core (negative)
    g_loss: float       # S, every loss outside the core


def next_amplitude(history: Sequence[Balance]) -> float:
    """Amplitude at which the core's conductance cancels the loss.

    From the last two points, a secant of G_core + G_loss against log A,
    as long as the net conductance rises with A (a stable amplitude). From
    one point, the core's conductance is taken to fall as A**-STEEPNESS, so
    A' = A (-G_core / G_loss)**(1 / STEEPNESS); a core with no gain at that
    amplitude steps down by 20%. The step is limited to a factor of 1.5
    either way.
    """
    if not history:
        raise ValueError("no amplitude has been tried")
    for k, b in enumerate(history):
        for name, value in zip(Balance._fields, b):
            measure._number(value, f"history[{k}].{name}")
        if not b.amplitude > 0:
            raise ValueError(f"history[{k}]: amplitude must be positive")
        if not b.g_loss > 0:
            raise ValueError(f"history[{k}]: loss conductance must be positive, got {b.g_loss}")
    last = history[-1]

    guess = None
    if len(history) >= 2:
        prev = history[-2]
        x0, x1 = math.log(prev.amplitude), math.log(last.amplitude)
        y0, y1 = prev.g_core + prev.g_loss, last.g_core + last.g_loss
        if x1 != x0 and (y1 - y0) / (x1 - x0) > 0:
            guess = math.exp(x1 - y1 * (x1 - x0) / (y1 - y0))
    if guess is None:
        if last.g_core < 0:
            guess = last.amplitude * (-last.g_core / last.g_loss) ** (1.0 / STEEPNESS)
        else:
            guess = 0.8 * last.amplitude
    return float(min(max(guess, last.amplitude / 1.5), 1.5 * last.amplitude))


# --------------------------------------------------------------------------
# tuning


def kvco(vtune, freq) -> float:
    """Mean slope of frequency against VTUNE over the range, in Hz/V."""
    vtune = measure._vector(vtune, "vtune", 2)
    freq = measure._vector(freq, "freq", 2)
    if vtune.size != freq.size:
        raise ValueError("vtune and freq differ in length")
    lo, hi = int(np.argmin(vtune)), int(np.argmax(vtune))
    if not vtune[hi] > vtune[lo]:
        raise ValueError("vtune does not span a range")
    return float((freq[hi] - freq[lo]) / (vtune[hi] - vtune[lo]))


def worst_error_pct(model, reference):
    """(largest |model - reference| / reference in percent, its index)."""
    model = list(model)
    reference = list(reference)
    if not model or len(model) != len(reference):
        raise ValueError("model and reference frequencies differ in count")
    return measure.worst_max([measure.error_pct(m, r) for m, r in zip(model, reference)])
