# ==========================================================================
# tank.py   LC tank resonance and Q from an impedance sweep
# ==========================================================================
"""A sweep is (f, Z), the frequencies in Hz, strictly increasing, and the
complex impedance at each. Errors are raised as in ortank.measure.
"""

from __future__ import annotations

import math
from typing import NamedTuple

import numpy as np

from . import measure

__all__ = [
    "lc_frequency",
    "capacitance_for",
    "inductance_for",
    "resonance",
    "q_phase",
    "q_bandwidth",
    "Tank",
    "analyse",
    "read_impedance",
]


def _positive(x, name):
    val = measure._number(x, name)
    if val <= 0:
        raise ValueError(f"{name} must be positive, got {val!r}")
    return val


# --------------------------------------------------------------------------
# LC formulas


def lc_frequency(L, C) -> float:
    """Resonance frequency 1 / (2 pi sqrt(L C)) in Hz, L in H and C in F."""
    L = _positive(L, "L")
    C = _positive(C, "C")
    return 1.0 / (2.0 * math.pi * math.sqrt(L * C))


def capacitance_for(L, f) -> float:
    """Capacitance that resonates with L at f: 1 / ((2 pi f)^2 L)."""
    L = _positive(L, "L")
    f = _positive(f, "f")
    return 1.0 / ((2.0 * math.pi * f) ** 2 * L)


def inductance_for(C, f) -> float:
    """Inductance that resonates with C at f: 1 / ((2 pi f)^2 C)."""
    C = _positive(C, "C")
    f = _positive(f, "f")
    return 1.0 / ((2.0 * math.pi * f) ** 2 * C)


# --------------------------------------------------------------------------
# impedance sweep


def _sweep(f, z):
    fa = measure._vector(f, "f", 3)
    if z is None:
        raise ValueError("Z is missing")
    za = np.asarray(z, dtype=complex)

    if za.ndim != 1 or za.size == 0:
        raise ValueError("Z must be a non-empty one-dimensional array")
    if za.size != fa.size:
        raise ValueError(f"f and Z differ in length ({fa.size} and {za.size})")
    if not np.all(np.isfinite(za)):
        raise ValueError("Z holds NaN or inf")
    if not np.all(np.diff(fa) > 0):
        raise ValueError("f is not strictly increasing")
    if fa[0] <= 0:
        raise ValueError("f must be positive")
    if np.any(za == 0):
        raise ValueError("Z is zero somewhere: its phase is undefined")
    return fa, za


def _phase_crossing(f, z):
    """Index k and interpolated frequency of the downward zero crossing of
    the phase of Z (inductive to capacitive) nearest the impedance maximum."""
    ph = np.angle(z)
    mag = np.abs(z)
    jm = int(np.argmax(mag))

    # Skip a phase step across +-pi between samples. It is a wrap at a
    # negative real part, not a resonance.
    crossings = np.flatnonzero((ph[:-1] > 0) & (ph[1:] <= 0) & (np.abs(np.diff(ph)) < math.pi / 2))
    if crossings.size == 0:
        raise ValueError("the phase of Z does not cross zero downward: no parallel resonance in the sweep")

    # crossing nearest the maximum
    dist = np.where(crossings >= jm, crossings - jm, jm - (crossings + 1))
    k = int(crossings[np.argmin(dist)])
    if max(mag[k], mag[k + 1]) < mag[jm] / math.sqrt(2.0):
        raise ValueError(
            f"the phase crossing near {f[k]:g} Hz lies outside the 3-dB peak of |Z| at {f[jm]:g} Hz"
        )

    p0, p1 = ph[k], ph[k + 1]
    f0 = f[k] + p0 / (p0 - p1) * (f[k + 1] - f[k])
    return k, float(f0), ph


def resonance(f, z) -> float:
    """Frequency where the phase of Z crosses zero at the impedance maximum,
    interpolated linearly in phase between the two samples around it."""
    f, z = _sweep(f, z)
    return _phase_crossing(f, z)[1]


def q_phase(f, z) -> float:
    """Q = (f0/2) |dphi/df| at f0, the phase slope interpolated at f0."""
    f, z = _sweep(f, z)
    k, f0, ph = _phase_crossing(f, z)
    ph = np.unwrap(ph)
    slope = np.gradient(ph, f)
    s = np.interp(f0, f[k:k + 2], slope[k:k + 2])
    return float(0.5 * f0 * abs(s))


def q_bandwidth(f, z) -> float:
    """Q = f0 / (3-dB bandwidth of |Z| around its maximum), the edges
    interpolated linearly. Both edges must lie inside the sweep."""
    f, z = _sweep(f, z)
    _, f0, _ = _phase_crossing(f, z)
    mag = np.abs(z)
    jm = int(np.argmax(mag))
    threshold = mag[jm] / math.sqrt(2.0)

    below_lo = np.flatnonzero(mag[:jm] < threshold)
    below_hi = np.flatnonzero(mag[jm:] < threshold)
    if below_lo.size == 0 or below_hi.size == 0:
        raise ValueError("the 3-dB band of |Z| is not closed inside the sweep")

    i = int(below_lo[-1])  # mag[i] < threshold <= mag[i+1]
    lower = f[i] + (threshold - mag[i]) / (mag[i + 1] - mag[i]) * (f[i + 1] - f[i])
    j = jm + int(below_hi[0])  # mag[j-1] >= threshold > mag[j]
    upper = f[j - 1] + (threshold - mag[j - 1]) / (mag[j] - mag[j - 1]) * (f[j] - f[j - 1])
    return float(f0 / (upper - lower))


class Tank(NamedTuple):
    f0: float      # Hz
    q: float       # from the phase slope
    q_bw: float    # from the 3-dB bandwidth
    r_peak: float  # |Z| at the maximum, ohm


def analyse(f, z, rtol: float | None = 0.1) -> Tank:
    """f0, both Q values and the peak |Z| of a sweep.

    With rtol, the Q from the bandwidth must agree with the Q from the phase
    slope within rtol of the latter.
    """
    f, z = _sweep(f, z)
    f0 = resonance(f, z)
    q = q_phase(f, z)
    qb = q_bandwidth(f, z)
    if rtol is not None and abs(qb - q) > rtol * q:
        raise ValueError(f"Q from the phase slope ({q:.4g}) and from the bandwidth ({qb:.4g}) disagree")
    return Tank(f0=f0, q=q, q_bw=qb, r_peak=float(np.abs(z).max()))


def read_impedance(path):
    """Read (f, Z) from an ngspice wrdata file of real(v) and imag(v), with
    the columns f re f im.

    The tank must be driven by a 1 A AC current source, which makes v equal
    to Z.
    """
    data = measure.read_wrdata(path, ncols=4)
    return data[:, 0].copy(), data[:, 1] + 1j * data[:, 3]
