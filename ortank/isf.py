# ==========================================================================
# isf.py   impulse sensitivity and phase-noise estimate
# ==========================================================================
"""Phase-noise estimate of an oscillator from its impulse sensitivity
function (ISF) and the noise of its devices, after Hajimiri and Lee, "A
general theory of phase noise in electrical oscillators".

Every figure here is an estimate: ngspice has no periodic noise analysis, so
the ISF comes from charge injection in transient runs and the noise from
.noise at the operating points that the waveform passes through.

Conventions: the phase x runs from 0 to 2 pi over one cycle and is 0 at a
rising zero crossing of the reference waveform. A charge q injected into a
node at phase x shifts the phase by Gamma(x) q / q_max, with a positive shift
for earlier crossings. h(x) = Gamma(x) / q_max is the same in rad/C, and a
noise current between two nodes sees h_a - h_b. Noise spectra are one-sided
in A^2/Hz. L(fm) is single-sideband, in 1/Hz (dBc/Hz after db()).

Every function raises ValueError on missing, NaN or garbled input and when
its answer is undefined.
"""

from __future__ import annotations

import math
from typing import NamedTuple, Sequence

import numpy as np

from . import measure

__all__ = [
    "BOLTZMANN",
    "zero_crossings",
    "timing_shift",
    "phase_at",
    "Isf",
    "fit_isf",
    "injected_isf",
    "sample_grid",
    "white_l",
    "flicker_l",
    "stationary_white_l",
    "corner",
    "nonlinearity_pct",
    "db",
    "crossing_phase",
    "SlowFit",
    "slow_fit",
    "charge_l",
    "voltage_l",
    "margin_db",
    "tuning_slopes",
]

BOLTZMANN = 1.380649e-23  # J/K

# A crossing pair farther apart than this share of a period is not the same
# crossing of the two runs: the injection was too large or the runs diverged.
MAX_SHIFT_SHARE = 0.125


# --------------------------------------------------------------------------
# crossings and phase


def zero_crossings(t, v):
    """Times of every zero crossing of v, interpolated linearly, and +1 for a
    rising or -1 for a falling one."""
    t, v = measure._pair(t, v, "t", "v")
    rise = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    fall = np.flatnonzero((v[:-1] >= 0) & (v[1:] < 0))
    idx = np.concatenate((rise, fall))
    sign = np.concatenate((np.ones(rise.size), -np.ones(fall.size)))
    order = np.argsort(idx)
    idx, sign = idx[order], sign[order]
    v0, v1 = v[idx], v[idx + 1]
    times = t[idx] + (0.0 - v0) / (v1 - v0) * (t[idx + 1] - t[idx])
    return times, sign


def timing_shift(t, ref, pert, start, end) -> float:
    """Mean delay (s) of pert's zero crossings against ref's in [start, end],
    positive when pert crosses later. Both crossing directions count."""
    start = measure._number(start, "start")
    end = measure._number(end, "end")
    if not end > start:
        raise ValueError(f"window [{start:g}, {end:g}] is empty")
    tr, sr = zero_crossings(t, ref)
    tp, sp = zero_crossings(t, pert)
    keep = (tr >= start) & (tr <= end)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than two reference crossings in [{start:g}, {end:g}]")
    rising = tr[sr > 0]
    if rising.size < 2:
        raise ValueError("fewer than two rising crossings in the reference")
    period = float(np.median(np.diff(rising)))
    shifts = []
    for when, sign in zip(tr[keep], sr[keep]):
        same = tp[sp == sign]
        if same.size == 0:
            raise ValueError("the perturbed run has no crossing of that direction")
        k = int(np.argmin(np.abs(same - when)))
        delay = same[k] - when
        if abs(delay) > MAX_SHIFT_SHARE * period:
            raise ValueError(f"crossing at {when:g} moved {delay:g} s, over {MAX_SHIFT_SHARE} of a period")
        shifts.append(delay)
    return float(np.mean(shifts))


def phase_at(t, v, when):
    """(phase in rad, period in s) of v at time ``when``, from the rising
    crossings around it."""
    when = measure._number(when, "when")
    rising = measure.rising_crossings(t, v)
    before = np.flatnonzero(rising <= when)
    if before.size == 0 or before[-1] + 1 >= rising.size:
        raise ValueError(f"no rising crossing on both sides of {when:g}")
    k = int(before[-1])
    period = float(rising[k + 1] - rising[k])
    return 2.0 * math.pi * (when - rising[k]) / period, period


# --------------------------------------------------------------------------
# ISF as a Fourier series


class Isf(NamedTuple):
    """Gamma(x) = a[0] + sum over n of a[n] cos(n x) + b[n] sin(n x)."""

    a: np.ndarray
    b: np.ndarray

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        n = np.arange(self.a.size)
        return np.cos(np.multiply.outer(x, n)) @ self.a + np.sin(np.multiply.outer(x, n)) @ self.b

    @property
    def dc(self) -> float:
        return float(self.a[0])

    @property
    def rms(self) -> float:
        return float(math.sqrt(self.a[0] ** 2 + 0.5 * np.sum(self.a[1:] ** 2 + self.b[1:] ** 2)))

    def shifted(self, dx: float) -> "Isf":
        """Gamma(x + dx): the ISF of the mirrored node of a symmetric pair for
        dx = pi."""
        n = np.arange(self.a.size)
        c, s = np.cos(n * dx), np.sin(n * dx)
        return Isf(self.a * c + self.b * s, self.b * c - self.a * s)


def fit_isf(x, gamma, harmonics: int) -> Isf:
    """Least-squares Fourier series of ISF samples at phases x.

    The phases need not be equally spaced, but they must hold more than
    2 harmonics + 1 samples and cover the cycle (no gap over a quarter).
    """
    x = measure._vector(x, "phases", 1)
    gamma = measure._vector(gamma, "ISF samples", 1)
    harmonics = measure._count(harmonics, "harmonics", 1)
    if x.size != gamma.size:
        raise ValueError(f"phases and ISF samples differ in length ({x.size} and {gamma.size})")
    if x.size <= 2 * harmonics + 1:
        raise ValueError(f"{x.size} samples cannot fit {harmonics} harmonics")
    wrapped = np.sort(np.mod(x, 2.0 * math.pi))
    gaps = np.diff(np.concatenate((wrapped, [wrapped[0] + 2.0 * math.pi])))
    if gaps.max() > 0.5 * math.pi:
        raise ValueError(f"the phases leave a gap of {math.degrees(gaps.max()):.0f} degrees")
    n = np.arange(harmonics + 1)
    basis = np.hstack((np.cos(np.multiply.outer(x, n)), np.sin(np.multiply.outer(x, n[1:]))))
    coef, *_ = np.linalg.lstsq(basis, gamma, rcond=None)
    a = coef[: harmonics + 1]
    b = np.concatenate(([0.0], coef[harmonics + 1:]))
    return Isf(a, b)


def injected_isf(t, ref, pert, times, charges, qmax, window, guard):
    """(phases, Gamma) of a train of charge injections.

    Injection k is centred at times[k] with charge charges[k] (C). Its phase
    shift is the change of the mean crossing delay of pert against ref
    between the window before it and the window before the next injection
    (or the end of the record), each window ``window`` long and ending
    ``guard`` before the pulse. The phase of each injection is read from the
    perturbed run itself, so the shifts already accumulated count.
    """
    t, ref = measure._pair(t, ref, "t", "ref")
    pert = measure._vector(pert, "pert", t.size)
    if pert.size != t.size:
        raise ValueError("ref and pert differ in length")
    times = measure._vector(times, "injection times", 1)
    charges = measure._vector(charges, "charges", 1)
    if times.size != charges.size:
        raise ValueError("injection times and charges differ in length")
    if np.any(np.diff(times) <= 0):
        raise ValueError("injection times do not increase")
    if np.any(charges == 0):
        raise ValueError("an injection has no charge")
    qmax = measure._number(qmax, "q_max")
    if qmax <= 0:
        raise ValueError(f"q_max must be positive, got {qmax}")
    marks = np.concatenate((times, [t[-1] + guard]))
    delay = np.array([timing_shift(t, ref, pert, m - guard - window, m - guard) for m in marks])
    phases = np.empty(times.size)
    gamma = np.empty(times.size)
    for k, when in enumerate(times):
        x, period = phase_at(t, pert, when)
        phases[k] = x
        gamma[k] = -2.0 * math.pi * (delay[k + 1] - delay[k]) / period * qmax / charges[k]
    return phases, gamma


def nonlinearity_pct(isf: Isf, x, gamma) -> float:
    """Largest departure of ISF samples from a fitted ISF, in percent of the
    fit's largest magnitude: the second charge size or sign against the
    first."""
    x = measure._vector(x, "phases", 1)
    gamma = measure._vector(gamma, "ISF samples", 1)
    if x.size != gamma.size:
        raise ValueError("phases and ISF samples differ in length")
    peak = float(np.max(np.abs(isf(np.linspace(0.0, 2.0 * math.pi, 721)))))
    if not peak > 0:
        raise ValueError("the fitted ISF is zero")
    return float(100.0 * np.max(np.abs(gamma - isf(x))) / peak)


# --------------------------------------------------------------------------
# phase noise


def sample_grid(count: int) -> np.ndarray:
    """count equally spaced phases over one cycle, starting at 0."""
    count = measure._count(count, "count", 4)
    return 2.0 * math.pi * np.arange(count) / count


def _offsets(fm):
    fm = np.atleast_1d(np.asarray(fm, dtype=float))
    if fm.ndim != 1 or fm.size == 0 or not np.all(np.isfinite(fm)) or np.any(fm <= 0):
        raise ValueError("offset frequencies must be positive and finite")
    return fm


def white_l(h, s_white, fm):
    """L(fm) of a white, cyclostationary noise current with PSD s_white(x)
    (A^2/Hz, sampled with h on an equal phase grid): the mean of h^2 s over
    the cycle, which is the rms of the effective ISF, over 2 (2 pi fm)^2."""
    h = measure._vector(h, "h", 4)
    s = measure._vector(s_white, "white PSD", 4)
    if h.size != s.size:
        raise ValueError("h and the white PSD differ in length")
    if np.any(s < 0):
        raise ValueError("a noise PSD is negative")
    fm = _offsets(fm)
    return float(np.mean(h ** 2 * s)) / (2.0 * (2.0 * math.pi * fm) ** 2)


def flicker_l(h, s_flicker, fm):
    """L(fm) of the flicker part of a cyclostationary noise current.

    s_flicker holds the flicker PSD at each phase sample (rows) and each
    offset fm (columns). Only the dc term of the effective ISF,
    mean(h sqrt(s)), converts it to phase noise.
    """
    h = measure._vector(h, "h", 4)
    fm = _offsets(fm)
    s = np.asarray(s_flicker, dtype=float)
    if s.ndim == 1:
        s = s[:, None]
    if s.shape != (h.size, fm.size):
        raise ValueError(f"flicker PSD has shape {s.shape}, needs {(h.size, fm.size)}")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise ValueError("the flicker PSD is negative or not finite")
    dc = np.mean(h[:, None] * np.sqrt(s), axis=0)
    return dc ** 2 / (2.0 * (2.0 * math.pi * fm) ** 2)


def stationary_white_l(h, spectrum, f0, fm):
    """L(fm) of a stationary noise current whose PSD spectrum(f) depends on
    frequency (a coil's series resistance seen across the coil): each
    harmonic n of h takes the PSD at n f0, and the dc term the PSD at fm."""
    h = measure._vector(h, "h", 4)
    f0 = measure._number(f0, "f0")
    if f0 <= 0:
        raise ValueError("f0 must be positive")
    fm = _offsets(fm)
    coef = np.fft.rfft(h) / h.size
    top = (h.size - 1) // 2
    harmonics = np.arange(1, top + 1)
    s_harm = np.array([measure._number(spectrum(n * f0), "PSD") for n in harmonics])
    s_dc = np.array([measure._number(spectrum(f), "PSD") for f in fm])
    if np.any(s_harm < 0) or np.any(s_dc < 0):
        raise ValueError("a noise PSD is negative")
    total = abs(coef[0]) ** 2 * s_dc + 2.0 * np.sum(np.abs(coef[1:top + 1]) ** 2 * s_harm)
    return total / (2.0 * (2.0 * math.pi * fm) ** 2)


def corner(fm, white, flicker) -> float:
    """1/f^3 corner: the offset where the flicker part of L falls to the white
    part, interpolated in log-log between the two offsets around it."""
    fm = _offsets(fm)
    white = measure._vector(white, "white L", fm.size)
    flicker = measure._vector(flicker, "flicker L", fm.size)
    if white.size != fm.size or flicker.size != fm.size:
        raise ValueError("offsets and L values differ in length")
    if np.any(np.diff(fm) <= 0):
        raise ValueError("offsets do not increase")
    if np.any(white <= 0) or np.any(flicker < 0):
        raise ValueError("white L must be positive and flicker L not negative")
    ratio = flicker / white
    above = ratio >= 1.0
    if not above[0]:
        raise ValueError(f"flicker is below white already at {fm[0]:g} Hz: the corner is below the sweep")
    if above[-1]:
        raise ValueError(f"flicker is above white still at {fm[-1]:g} Hz: the corner is above the sweep")
    k = int(np.flatnonzero(~above)[0])
    if np.any(~above[:k]) or np.any(above[k:]):
        raise ValueError("flicker crosses white more than once")
    r0, r1 = math.log(ratio[k - 1]), math.log(max(ratio[k], 1e-300))
    w = r0 / (r0 - r1)
    return float(math.exp(math.log(fm[k - 1]) + w * (math.log(fm[k]) - math.log(fm[k - 1]))))


def db(x):
    x = np.asarray(x, dtype=float)
    if not np.all(np.isfinite(x)) or np.any(x <= 0):
        raise ValueError("L must be positive to be given in dB")
    return 10.0 * np.log10(x)


# --------------------------------------------------------------------------
# slow nodes


def crossing_phase(t, ref, pert, start, end):
    """(times, phase) at every zero crossing of ref in [start, end]: the phase
    of pert against ref in rad, positive when pert crosses earlier."""
    t, ref = measure._pair(t, ref, "t", "ref")
    pert = measure._vector(pert, "pert", t.size)
    if pert.size != t.size:
        raise ValueError("ref and pert differ in length")
    tr, sr = zero_crossings(t, ref)
    tp, sp = zero_crossings(t, pert)
    rising = tr[sr > 0]
    if rising.size < 2:
        raise ValueError("fewer than two rising crossings in the reference")
    period = float(np.median(np.diff(rising)))
    keep = (tr >= start) & (tr <= end)
    if np.count_nonzero(keep) < 4:
        raise ValueError(f"fewer than four reference crossings in [{start:g}, {end:g}]")
    phase = []
    for when, sign in zip(tr[keep], sr[keep]):
        same = tp[sp == sign]
        if same.size == 0:
            raise ValueError("the perturbed run has no crossing of that direction")
        delay = same[int(np.argmin(np.abs(same - when)))] - when
        if abs(delay) > MAX_SHIFT_SHARE * period:
            raise ValueError(f"crossing at {when:g} moved {delay:g} s, over {MAX_SHIFT_SHARE} of a period")
        phase.append(-2.0 * math.pi * delay / period)
    return tr[keep], np.array(phase)


class SlowFit(NamedTuple):
    pushing: dict        # rad/(V s) of each node's excursion
    error: dict          # standard error of each, rad/(V s)
    kicks: np.ndarray    # rad, the step of each injection not carried by the excursions
    residual: float      # rms, rad


def slow_fit(t, ref, pert, excursions, times, start, skip) -> SlowFit:
    """Phase of pert against ref after charges at slow nodes, as a step at
    each injection plus the running integral of each node's excursion
    (pert - ref at the node, V) times its pushing:

        phi(t) = c + sum_j k_j [t > t_j] + sum_n r_n integral(dV_n, start, t)

    fitted at every crossing from start on, except those from a quarter of
    ``skip`` before an injection to ``skip`` after it. A node that recovers slowly is read this way
    without waiting for it, and a node excited by another's injection (VTUNE
    through the varactors, the gates through the tank) takes its own part.
    """
    t, ref = measure._pair(t, ref, "t", "ref")
    times = measure._vector(times, "injection times", 1)
    if not excursions:
        raise ValueError("no slow-node excursions to fit")
    if np.any(np.diff(times) <= 0):
        raise ValueError("injection times do not increase")
    if not start < times[0]:
        raise ValueError("the fit starts after the first injection")
    when, phase = crossing_phase(t, ref, pert, start, t[-1])
    keep = np.ones(when.size, dtype=bool)
    for tj in times:
        keep &= ~((when > tj - 0.25 * skip) & (when < tj + skip))
    columns = [np.ones(when.size)] + [(when > tj).astype(float) for tj in times]
    names = sorted(excursions)
    for name in names:
        dv = measure._vector(excursions[name], f"excursion {name}", t.size)
        if dv.size != t.size:
            raise ValueError(f"excursion {name} differs in length from t")
        area = np.concatenate(([0.0], np.cumsum(0.5 * (dv[1:] + dv[:-1]) * np.diff(t))))
        columns.append(np.interp(when, t, area) - np.interp(start, t, area))
    x = np.array(columns).T[keep]
    y = phase[keep]
    if y.size < 2 * x.shape[1]:
        raise ValueError(f"{y.size} crossings cannot fit {x.shape[1]} terms")
    coef, _, rank, _ = np.linalg.lstsq(x, y, rcond=None)
    if rank < x.shape[1]:
        raise ValueError("the slow-node excursions cannot be told apart")
    rest = y - x @ coef
    variance = float(np.sum(rest ** 2)) / (y.size - x.shape[1])
    cov = np.linalg.inv(x.T @ x) * variance
    first = 1 + times.size
    return SlowFit({n: float(coef[first + k]) for k, n in enumerate(names)},
                   {n: float(math.sqrt(cov[first + k, first + k])) for k, n in enumerate(names)},
                   coef[1:first].copy(), float(math.sqrt(np.mean(rest ** 2))))


def charge_l(shift, s_current, fm):
    """L(fm) of a stationary current noise S_i (A^2/Hz) into a node whose
    charge shifts the phase by ``shift`` (rad/C) in total once the node has
    recovered. For fm far below the node's corner the noise acts as a train
    of such charges, so S_phi(fm) = G^2 S_i / (2 pi fm)^2 and L = S_phi / 2."""
    shift = measure._number(shift, "phase shift per charge")
    s_current = np.asarray(s_current, dtype=float)
    fm = _offsets(fm)
    if not np.all(np.isfinite(s_current)) or np.any(s_current < 0):
        raise ValueError("the current noise is negative or not finite")
    return shift ** 2 * s_current / (2.0 * (2.0 * math.pi * fm) ** 2)


def voltage_l(pushing, s_voltage, fm):
    """L(fm) of a voltage noise S_v (V^2/Hz) on a node whose excursion moves
    the phase at ``pushing`` rad/(V s), 2 pi times its Hz/V: S_phi(fm) =
    r^2 S_v / (2 pi fm)^2 and L = S_phi / 2."""
    pushing = measure._number(pushing, "pushing")
    s_voltage = np.asarray(s_voltage, dtype=float)
    fm = _offsets(fm)
    if s_voltage.shape not in ((), fm.shape) or not np.all(np.isfinite(s_voltage)) or np.any(s_voltage < 0):
        raise ValueError("the voltage noise is negative, not finite or not one value an offset")
    return pushing ** 2 * s_voltage / (2.0 * (2.0 * math.pi * fm) ** 2)


def margin_db(others, term) -> float:
    """How far a term of L lies below the rest, in dB."""
    return float(db(others) - db(term))


def tuning_slopes(vtune, freq, at):
    """(slope at ``at``, steepest slope) of a tuning curve in Hz/V. The
    slope at ``at`` is the chord between its neighbours (one-sided at an
    end); the steepest is the largest in magnitude between adjacent points."""
    vtune = measure._vector(vtune, "vtune", 2)
    freq = measure._vector(freq, "freq", 2)
    if vtune.size != freq.size:
        raise ValueError("vtune and freq differ in length")
    if np.any(np.diff(vtune) <= 0):
        raise ValueError("vtune does not increase")
    at = measure._number(at, "at")
    k = np.flatnonzero(np.isclose(vtune, at, atol=1e-9))
    if k.size != 1:
        raise ValueError(f"the curve has no point at {at:g} V")
    k = int(k[0])
    lo, hi = max(k - 1, 0), min(k + 1, vtune.size - 1)
    here = (freq[hi] - freq[lo]) / (vtune[hi] - vtune[lo])
    slopes = np.diff(freq) / np.diff(vtune)
    steep = slopes[int(np.argmax(np.abs(slopes)))]
    if here == 0:
        raise ValueError(f"the curve is flat at {at:g} V")
    return float(here), float(steep)
