# ==========================================================================
# measure.py   bench measurements from ngspice waveforms
# ==========================================================================
"""Every function raises ValueError on missing, NaN or garbled input and when
its answer is undefined. The one exception is first_rise, which returns None
when there is no crossing and leaves the decision to its caller.
"""

from __future__ import annotations

import math
import os
from typing import NamedTuple, Sequence

import numpy as np
from scipy.interpolate import CubicSpline

__all__ = [
    "read_wrdata",
    "rising_crossings",
    "average_frequency",
    "cycle_amplitudes",
    "t90",
    "swing_pp",
    "first_rise",
    "settle_ppm",
    "Band",
    "band_centre",
    "peak_near",
    "error_pct",
    "overlap_pct",
    "worst_max",
    "worst_min",
]

# Fewer samples than this between two rising crossings make the peak-to-peak
# value of a cycle meaningless.
MIN_SAMPLES_PER_CYCLE = 4

# Halvings of a step that place a spline crossing, far below 1 fs for any
# step of the benches.
SPLINE_HALVINGS = 52


# --------------------------------------------------------------------------
# input checks


def _number(x, name: str) -> float:
    try:
        val = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {x!r}") from None
    if not math.isfinite(val):
        raise ValueError(f"{name} is not finite: {val!r}")
    return val


def _vector(x, name: str, min_len: int = 1) -> np.ndarray:
    if x is None:
        raise ValueError(f"{name} is missing")
    try:
        arr = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None

    if arr.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {arr.shape}")
    if arr.size == 0:
        raise ValueError(f"{name} is empty")
    if arr.size < min_len:
        raise ValueError(f"{name} has {arr.size} points, needs at least {min_len}")
    if not np.all(np.isfinite(arr)):
        bad = int(np.flatnonzero(~np.isfinite(arr))[0])
        raise ValueError(f"{name} holds NaN or inf (first at index {bad})")
    return arr


def _pair(x, y, xname: str, yname: str, min_len: int = 2):
    """Sampled waveform of equal lengths, with x strictly increasing."""
    xa = _vector(x, xname, min_len)
    ya = _vector(y, yname, min_len)
    if xa.size != ya.size:
        raise ValueError(f"{xname} and {yname} differ in length ({xa.size} and {ya.size})")

    steps = np.diff(xa)
    if not np.all(steps > 0):
        bad = int(np.flatnonzero(steps <= 0)[0])
        raise ValueError(
            f"{xname} is not strictly increasing (at index {bad}: {xa[bad]!r} then {xa[bad + 1]!r})"
        )
    return xa, ya


def _count(n, name: str, minimum: int = 1) -> int:
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {n!r}")
    if n < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {n}")
    return int(n)


# --------------------------------------------------------------------------
# ngspice wrdata


def read_wrdata(path, ncols: int | None = None, pairs: bool = True) -> np.ndarray:
    """Read an ngspice wrdata file as a 2-D array of rows and columns.

    ngspice writes the scale before each vector, so k real vectors give 2k
    columns (t v1 t v2 ...). With ``pairs``, the column count must be even and
    every scale column must equal the first. Pass ``pairs=False`` for other
    layouts (wr_singlescale, or a complex vector as scale, real, imaginary).
    ``ncols``, when given, is the exact column count. A first line without a
    number is taken as the vector names of wr_vecnames and must name every
    column.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise ValueError(f"wrdata file {path} does not exist")
    if ncols is not None:
        ncols = _count(ncols, "ncols", 1)
        if pairs and ncols % 2:
            raise ValueError(f"ncols={ncols} is odd, but pairs=True needs scale and vector pairs")

    with open(path, "r", encoding="utf-8", errors="replace") as fh:
        lines = [(i + 1, line.split()) for i, line in enumerate(fh)]
    lines = [(no, tokens) for no, tokens in lines if tokens]
    if not lines:
        raise ValueError(f"wrdata file {path} is empty")

    def _is_number(token: str) -> bool:
        try:
            float(token)
        except ValueError:
            return False
        return True

    # header of vector names
    header = None
    if not any(_is_number(token) for token in lines[0][1]):
        header = lines[0]
        lines = lines[1:]
        if not lines:
            raise ValueError(f"wrdata file {path} has a header line but no data")

    # data rows
    width = len(lines[0][1])
    rows = []
    for no, tokens in lines:
        if len(tokens) != width:
            raise ValueError(
                f"{path}:{no}: {len(tokens)} columns where the first data line has {width}"
            )
        row = []
        for token in tokens:
            try:
                val = float(token)
            except ValueError:
                raise ValueError(f"{path}:{no}: non-numeric token {token!r}") from None
            if not math.isfinite(val):
                raise ValueError(f"{path}:{no}: value {token!r} is not finite")
            row.append(val)
        rows.append(row)
    if header is not None and len(header[1]) != width:
        raise ValueError(
            f"{path}:{header[0]}: header has {len(header[1])} names for {width} columns"
        )
    data = np.array(rows, dtype=float)

    # column layout
    if ncols is not None and width != ncols:
        raise ValueError(f"{path}: {width} columns, expected {ncols}")
    if pairs:
        if width % 2:
            raise ValueError(
                f"{path}: {width} columns; wrdata writes a scale before each vector, so the count must be even"
            )
        for j in range(2, width, 2):
            if not np.array_equal(data[:, j], data[:, 0]):
                raise ValueError(f"{path}: scale column {j + 1} differs from scale column 1")
    return data


# --------------------------------------------------------------------------
# crossings and frequency


def rising_crossings(t, v, level: float = 0.0, spline: bool = False) -> np.ndarray:
    """Times where v crosses level upward.

    A crossing lies between samples i and i+1 with v[i] < level <= v[i+1].
    It is interpolated linearly, or with spline set, placed in that interval
    on the not-a-knot cubic spline through every sample.
    """
    t, v = _pair(t, v, "t", "v")
    level = _number(level, "level")
    idx = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    if not spline:
        return t0 + (level - v0) / (v1 - v0) * (t1 - t0)

    # bisection on each piece, which is below level at its start and not
    # below it at its end
    c = CubicSpline(t, v - level).c[:, idx]
    low, high = np.zeros(idx.size), t1 - t0
    for _ in range(SPLINE_HALVINGS):
        mid = 0.5 * (low + high)
        below = ((c[0] * mid + c[1]) * mid + c[2]) * mid + c[3] < 0
        low = np.where(below, mid, low)
        high = np.where(below, high, mid)
    return t0 + 0.5 * (low + high)


def average_frequency(t, v, start=None, end=None, cycles: int = 20, level: float = 0.0,
                      spline: bool = False) -> float:
    """Average frequency over exactly ``cycles`` periods of rising crossings.

    The periods follow the first crossing at or after start, or end at the
    last crossing at or before end. Exactly one of start and end is given.
    The crossings are placed as in rising_crossings.
    """
    cycles = _count(cycles, "cycles", 1)
    if (start is None) == (end is None):
        raise ValueError("give exactly one of start or end")

    crossings = rising_crossings(t, v, level, spline)
    if start is not None:
        start = _number(start, "start")
        crossings = crossings[crossings >= start]
        if crossings.size < cycles + 1:
            raise ValueError(
                f"{crossings.size} rising crossings after start={start:g}, need {cycles + 1} for {cycles} cycles"
            )
        span = crossings[cycles] - crossings[0]
    else:
        end = _number(end, "end")
        crossings = crossings[crossings <= end]
        if crossings.size < cycles + 1:
            raise ValueError(
                f"{crossings.size} rising crossings before end={end:g}, need {cycles + 1} for {cycles} cycles"
            )
        span = crossings[-1] - crossings[-1 - cycles]

    if not span > 0:
        raise ValueError("crossing times do not increase")
    return cycles / span


def cycle_amplitudes(t, v, level: float = 0.0):
    """(mid_times, amplitudes) with (max - min)/2 of every cycle between
    successive rising crossings.

    The mid time is the midpoint of the two crossings of the cycle. The max
    and min include the crossing level at both ends of the cycle.
    """
    t, v = _pair(t, v, "t", "v")
    crossings = rising_crossings(t, v, level)
    if crossings.size < 2:
        raise ValueError(f"{crossings.size} rising crossings: no full cycle")

    lo = np.searchsorted(t, crossings[:-1], side="left")
    hi = np.searchsorted(t, crossings[1:], side="right")
    mids = 0.5 * (crossings[:-1] + crossings[1:])
    amps = np.empty(crossings.size - 1)
    lvl = float(level)
    for k in range(crossings.size - 1):
        segment = v[lo[k]:hi[k]]
        if segment.size < MIN_SAMPLES_PER_CYCLE:
            raise ValueError(
                f"cycle {k} (t={mids[k]:g}) holds {segment.size} samples; at least {MIN_SAMPLES_PER_CYCLE} needed"
            )
        amps[k] = 0.5 * (max(segment.max(), lvl) - min(segment.min(), lvl))
    return mids, amps


def t90(t, v, t0, fraction: float = 0.9, final_cycles: int = 20, level: float = 0.0) -> float:
    """Time after t0 at which the cycle amplitude reaches ``fraction`` of its
    final value and stays there to the end of the record.

    The final value is the mean of the last ``final_cycles`` amplitudes, which
    must spread by no more than 5% of it. The time is interpolated linearly
    in amplitude between the mid times of the last cycle below the threshold
    and the cycle after it. The whole rise must lie inside the record.
    """
    t0 = _number(t0, "t0")
    fraction = _number(fraction, "fraction")
    if not 0 < fraction < 1:
        raise ValueError(f"fraction must lie in (0, 1), got {fraction}")
    final_cycles = _count(final_cycles, "final_cycles", 1)

    # final amplitude
    mids, amps = cycle_amplitudes(t, v, level)
    if amps.size < final_cycles + 1:
        raise ValueError(f"{amps.size} cycles; need more than final_cycles={final_cycles}")
    tail = amps[-final_cycles:]
    final = float(tail.mean())
    if not final > 0:
        raise ValueError("final amplitude is zero")
    spread = float(tail.max() - tail.min()) / final
    if spread > 0.05:
        raise ValueError(
            f"final amplitude not settled: last {final_cycles} cycle amplitudes spread by {100 * spread:.1f}%"
        )

    # last cycle below the threshold
    threshold = fraction * final
    below = np.flatnonzero(amps < threshold)
    if below.size == 0:
        raise ValueError(
            f"amplitude is at or above {fraction:g} of final from the first cycle: the rise is not in the record"
        )
    k = int(below[-1])
    if k == amps.size - 1:
        raise ValueError(f"amplitude never stays at or above {fraction:g} of final")

    a0, a1 = amps[k], amps[k + 1]
    m0, m1 = mids[k], mids[k + 1]
    t_reach = m0 + (threshold - a0) / (a1 - a0) * (m1 - m0)
    return float(t_reach - t0)


def swing_pp(t, v, cycles: int = 20, level: float = 0.0) -> float:
    """Mean peak-to-peak value of the last ``cycles`` cycles."""
    cycles = _count(cycles, "cycles", 1)
    _, amps = cycle_amplitudes(t, v, level)
    if amps.size < cycles:
        raise ValueError(f"{amps.size} cycles, need {cycles}")
    return float(2.0 * amps[-cycles:].mean())


def first_rise(t, v, level, after):
    """Time of the first upward crossing of level later than ``after``, or None."""
    after = _number(after, "after")
    crossings = rising_crossings(t, v, level)
    crossings = crossings[crossings > after]
    return float(crossings[0]) if crossings.size else None


def settle_ppm(f_at, f_final) -> float:
    """1e6 * |f_at - f_final| / f_final."""
    f_at = _number(f_at, "f_at")
    f_final = _number(f_final, "f_final")
    if f_at <= 0 or f_final <= 0:
        raise ValueError(f"frequencies must be positive, got f_at={f_at}, f_final={f_final}")
    return 1e6 * abs(f_at - f_final) / f_final


# --------------------------------------------------------------------------
# frequency-domain peaks and bands


def _parabola_peak(x, y, j):
    """Vertex of the parabola through (x[j-1..j+1], log y[j-1..j+1])."""
    xs = x[j - 1:j + 2]
    ys = y[j - 1:j + 2]
    if np.any(ys <= 0):
        raise ValueError(f"magnitude must be positive around the peak at {x[j]:g}")

    ly = np.log(ys)
    x0, x1, x2 = xs
    y0, y1, y2 = ly
    denom = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denom
    b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / denom
    if not a < 0:
        return float(x1), float(ys[1])

    c = y1 - a * x1 * x1 - b * x1
    xv = -b / (2 * a)
    xv = min(max(xv, x0), x2)
    return float(xv), float(math.exp(a * xv * xv + b * xv + c))


def _local_maxima(mag, lo, hi):
    """Indices j, lo < j < hi, with mag[j-1] < mag[j] >= mag[j+1]."""
    j = np.arange(lo + 1, hi)
    if j.size == 0:
        return j
    keep = (mag[j] > mag[j - 1]) & (mag[j] >= mag[j + 1])
    return j[keep]


class Band(NamedTuple):
    centre: float
    lower: float
    upper: float
    humps: tuple  # ((f, mag), ...) of the local maxima in the band, by frequency
    peak: tuple   # (f, mag) of the sampled maximum in the window


def band_centre(f, mag, f0, lo: float = 2.4, hi: float = 3.6) -> Band:
    """3-dB band of mag inside the window [lo*f0, hi*f0].

    The band runs from the lowest to the highest frequency in the window
    where mag >= max/sqrt(2), each edge interpolated linearly, and its centre
    is (lower + upper)/2. The maximum must lie inside the window, and mag at
    both window edges must be more than 3 dB below it.
    """
    f, mag = _pair(f, mag, "f", "mag", min_len=3)
    f0 = _number(f0, "f0")
    lo = _number(lo, "lo")
    hi = _number(hi, "hi")
    if f0 <= 0 or not 0 < lo < hi:
        raise ValueError(f"need f0 > 0 and 0 < lo < hi, got f0={f0}, lo={lo}, hi={hi}")
    if np.any(mag < 0):
        raise ValueError("mag must not be negative")

    # window and its maximum
    idx = np.flatnonzero((f >= lo * f0) & (f <= hi * f0))
    if idx.size < 3:
        raise ValueError(f"window [{lo * f0:g}, {hi * f0:g}] holds {idx.size} points, needs 3")
    a, b = int(idx[0]), int(idx[-1])
    window = mag[a:b + 1]
    jm = a + int(np.argmax(window))
    mmax = float(mag[jm])
    if not mmax > 0:
        raise ValueError("mag is zero throughout the window")
    if jm in (a, b):
        raise ValueError(f"maximum sits on the window edge at {f[jm]:g}")

    # band edges
    threshold = mmax / math.sqrt(2.0)
    inside = np.flatnonzero(window >= threshold) + a
    i_lo, i_hi = int(inside[0]), int(inside[-1])
    if i_lo == a or i_hi == b:
        raise ValueError(
            f"band is not closed inside the window [{f[a]:g}, {f[b]:g}]: mag at a window edge is within 3 dB of the maximum"
        )
    lower = f[i_lo - 1] + (threshold - mag[i_lo - 1]) / (mag[i_lo] - mag[i_lo - 1]) * (f[i_lo] - f[i_lo - 1])
    upper = f[i_hi] + (threshold - mag[i_hi]) / (mag[i_hi + 1] - mag[i_hi]) * (f[i_hi + 1] - f[i_hi])

    humps = tuple(_parabola_peak(f, mag, int(j)) for j in _local_maxima(mag, i_lo - 1, i_hi + 1))
    return Band(
        centre=float(0.5 * (lower + upper)),
        lower=float(lower),
        upper=float(upper),
        humps=humps,
        peak=(float(f[jm]), mmax),
    )


def peak_near(f, mag, target, window: float = 0.25) -> float:
    """Frequency of the highest local maximum of mag between target*(1-window)
    and target*(1+window), refined by a parabola on log(mag) through the three
    samples around it.

    A window that holds only a skirt rising to one of its edges has no local
    maximum and raises.
    """
    f, mag = _pair(f, mag, "f", "mag", min_len=3)
    target = _number(target, "target")
    window = _number(window, "window")
    if target <= 0 or not 0 < window < 1:
        raise ValueError(f"need target > 0 and 0 < window < 1, got {target}, {window}")

    idx = np.flatnonzero((f >= target * (1 - window)) & (f <= target * (1 + window)))
    if idx.size < 3:
        raise ValueError(f"window around {target:g} holds {idx.size} points, needs 3")
    a, b = int(idx[0]), int(idx[-1])
    peaks = _local_maxima(mag, a, b)
    if peaks.size == 0:
        raise ValueError(
            f"no local maximum in [{f[a]:g}, {f[b]:g}]: the largest value lies on the window edge"
        )

    j = int(peaks[np.argmax(mag[peaks])])
    return _parabola_peak(f, mag, j)[0]


def error_pct(f, target) -> float:
    """100 * |f - target| / target."""
    f = _number(f, "f")
    target = _number(target, "target")
    if target <= 0:
        raise ValueError(f"target must be positive, got {target}")
    return 100.0 * abs(f - target) / target


# --------------------------------------------------------------------------
# band overlap and worst cases


def _band(b, name):
    if b is None:
        raise ValueError(f"{name} is missing")
    try:
        fmin, fmax = b
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a pair (fmin, fmax), got {b!r}") from None
    fmin = _number(fmin, f"{name} fmin")
    fmax = _number(fmax, f"{name} fmax")
    if fmin > fmax:
        raise ValueError(f"{name}: fmin {fmin:g} > fmax {fmax:g}")
    return fmin, fmax


def overlap_pct(high_band, low_band) -> float:
    """Overlap of two adjacent bands (fmin, fmax) as a percentage of the step
    between their centres, negative for a gap.

    CODE 0 is the highest band, so high_band belongs to code k and low_band
    to code k+1. A step that is not positive means the codes are out of order.
    """
    hmin, hmax = _band(high_band, "high_band")
    lmin, lmax = _band(low_band, "low_band")
    step = 0.5 * (hmin + hmax) - 0.5 * (lmin + lmax)
    if not step > 0:
        raise ValueError(
            f"high band centre {0.5 * (hmin + hmax):g} is not above low band centre {0.5 * (lmin + lmax):g}: codes out of order"
        )
    return 100.0 * (lmax - hmin) / step


def _values(values):
    if values is None:
        raise ValueError("values are missing")
    vals = list(values)
    if not vals:
        raise ValueError("values are empty")
    out = []
    for i, x in enumerate(vals):
        out.append(_number(x, f"values[{i}]"))
    return out


def worst_max(values: Sequence[float]):
    """(largest value, its index), the first one on a tie."""
    vals = _values(values)
    i = max(range(len(vals)), key=lambda k: (vals[k], -k))
    return vals[i], i


def worst_min(values: Sequence[float]):
    """(smallest value, its index), the first one on a tie."""
    vals = _values(values)
    i = min(range(len(vals)), key=lambda k: (vals[k], k))
    return vals[i], i


# --------------------------------------------------------------------------
# alignment with a bounded error


class Alignment(NamedTuple):
    measured: float  # midpoint of the two peaks against the target, percent
    bound: float     # half the spread of the two peaks, percent of the target
    total: float     # measured + bound
    tank: float      # peak of the tank with the pairs off
    loaded: float    # peak with the running pairs' capacitance added


def bounded_alignment(tank, loaded, target) -> Alignment:
    """Alignment of a resonance whose frequency lies between two peaks.

    The estimate is the midpoint of the two, and half their spread bounds its
    error, so the total is the distance of the farther peak from the target.
    """
    tank = _number(tank, "tank")
    loaded = _number(loaded, "loaded")
    target = _number(target, "target")
    if tank <= 0 or loaded <= 0 or target <= 0:
        raise ValueError(f"frequencies must be positive, got {tank}, {loaded}, {target}")
    measured = error_pct(0.5 * (tank + loaded), target)
    bound = 50.0 * abs(tank - loaded) / target
    return Alignment(measured, bound, measured + bound, tank, loaded)


def worst_alignment(items: Sequence[Alignment]):
    """(alignment with the largest total, its index), the first one on a tie."""
    if items is None:
        raise ValueError("alignments are missing")
    items = list(items)
    for i, item in enumerate(items):
        if not isinstance(item, Alignment):
            raise ValueError(f"alignments[{i}] is not an Alignment: {item!r}")
    _, i = worst_max([item.total for item in items])
    return items[i], i


# ---- loop gain ----------------------------------------------------------------

class Margin(NamedTuple):
    dc_db: float
    crossover_hz: float
    phase_margin_deg: float


def loop_gain(tv, ti):
    """Loop gain from voltage and current injection at one break point.

    ``tv`` is -v(return)/v(forward) with a series voltage injected, ``ti`` the
    ratio of the injected current that goes into the return side to the part
    that goes into the forward side. Their combination holds for any ratio of
    the two impedances at the break (Middlebrook's double injection).
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape or tv.ndim != 1 or tv.size < 2:
        raise ValueError("voltage and current ratios must be equal-length vectors")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise ValueError("loop-gain ratios are not finite")
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(f, gain) -> Margin:
    """DC gain, first unity crossing and phase margin of a loop gain.

    The loop is negative feedback with closed-loop response 1/(1 + T), so the
    phase starts near 0 and the margin is 180 degrees plus the unwrapped phase
    at the first fall through unity. A loop below unity at every frequency
    (a regulator whose pass device is driven fully on) has no crossover and
    is given 180 degrees.
    """
    f = _vector(f, "frequency", 2)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != f.shape:
        raise ValueError("frequency and loop gain differ in length")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequency does not increase")
    mag = np.abs(gain)
    if not np.all(np.isfinite(mag)):
        raise ValueError("loop gain is not finite")
    if np.all(mag < 1.0):
        # below unity everywhere: no encirclement is possible
        return Margin(20.0 * np.log10(mag[0]), math.nan, 180.0)
    if mag[0] <= 1.0:
        raise ValueError(f"loop gain at {f[0]:g} Hz is {mag[0]:.3g}, below unity but above it later")
    if abs(np.angle(gain[0], deg=True)) > 45.0:
        raise ValueError("loop gain at the lowest frequency is not near 0 degrees: "
                         "positive feedback or a swapped injection")
    below = np.nonzero(mag <= 1.0)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls to unity in the sweep")
    k = below[0]
    phase = np.unwrap(np.angle(gain))
    lm0, lm1 = np.log10(mag[k - 1]), np.log10(mag[k])
    w = lm0 / (lm0 - lm1)
    lf = np.log10(f[k - 1]) + w * (np.log10(f[k]) - np.log10(f[k - 1]))
    ph = phase[k - 1] + w * (phase[k] - phase[k - 1])
    return Margin(20.0 * np.log10(mag[0]), float(10.0 ** lf), float(180.0 + np.degrees(ph)))
