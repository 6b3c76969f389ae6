# ==========================================================================
# gmid.py   gm/ID mathematics and sizing table lookup
# ==========================================================================

from __future__ import annotations

import csv
import io
import math
import os
from typing import NamedTuple

import numpy as np

__all__ = [
    "SWEEP_COLUMNS",
    "OFF_COLUMNS",
    "gm_over_id",
    "crosscheck_gm",
    "read_table",
    "read_off_table",
    "lookup",
    "Point",
]

# Sweep tables <nmos|pmos>_<tt|slow|fast>.csv hold |Vgs|, |Id| and |Vth| as
# magnitudes for both device types, and Id, gm and cgg per um of width. Id is
# the drain terminal current, and cgg_ff_um is cgg + cgsol + cgdol.
SWEEP_COLUMNS = ("l_um", "vgs_v", "id_ua_um", "gm_id", "gm_us_um", "cgg_ff_um", "vth_v")

# Off-current tables off_<nmos|pmos>_<tt|fast>.csv hold the current that
# reaches the drain-side rail per um of one device's width, at Vgs = 0 and
# |Vds| = VDD.
# The stack2 column is for two such devices in series with the middle node
# left free.
OFF_COLUMNS = ("l_um", "ioff_na_um", "stack2_ioff_na_um")


# --------------------------------------------------------------------------
# gm/ID of a sweep


def _curve(vgs, id_):
    try:
        v = np.asarray(vgs, dtype=float)
        i = np.asarray(id_, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("vgs and id must be numeric") from None

    if v.ndim != 1 or i.ndim != 1:
        raise ValueError("vgs and id must be one-dimensional")
    if v.size != i.size:
        raise ValueError(f"vgs and id differ in length ({v.size} and {i.size})")
    if v.size < 3:
        raise ValueError(f"{v.size} points; central differences need at least 3")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("vgs or id holds NaN or inf")
    if not np.all(np.diff(v) > 0):
        raise ValueError("vgs is not strictly increasing")
    if not np.all(i > 0):
        raise ValueError("id must be positive everywhere (use magnitudes)")
    return v, i


def gm_over_id(vgs, id_) -> np.ndarray:
    """gm/ID = d ln(Id) / d Vgs in 1/V at each point of the sweep.

    Second-order differences are used, central inside the sweep (also for
    unequal steps) and one-sided at the two ends (numpy.gradient with
    edge_order=2).
    """
    v, i = _curve(vgs, id_)
    return np.gradient(np.log(i), v, edge_order=2)


def crosscheck_gm(vgs, id_, gm, rtol=0.02, mask=None) -> float:
    """Largest relative deviation of the sweep's gm/ID from the device's own
    gm / Id, over the points that ``mask`` selects (default all).

    Raises ValueError if the deviation exceeds rtol or no point is selected.
    """
    g = gm_over_id(vgs, id_)
    v, i = _curve(vgs, id_)
    gm = np.asarray(gm, dtype=float)
    if gm.shape != v.shape or not np.all(np.isfinite(gm)):
        raise ValueError("gm must be finite and as long as vgs")

    sel = np.ones(v.size, bool) if mask is None else np.asarray(mask, bool)
    if sel.shape != v.shape:
        raise ValueError("mask must be as long as vgs")
    if not sel.any():
        raise ValueError("no point selected for the gm cross-check")

    ref = gm[sel] / i[sel]
    dev = np.abs(g[sel] - ref) / np.abs(ref)
    worst = float(dev.max())
    if worst > rtol:
        k = int(np.flatnonzero(sel)[np.argmax(dev)])
        raise ValueError(
            f"gm/ID from the sweep ({g[k]:.5g}/V) and the device's gm/Id ({gm[k] / i[k]:.5g}/V) "
            f"differ by {100 * worst:.2f}% at Vgs={v[k]:.3f} V"
        )
    return worst


# --------------------------------------------------------------------------
# tables


class Curve(NamedTuple):
    vgs_v: np.ndarray
    id_ua_um: np.ndarray
    gm_id: np.ndarray
    gm_us_um: np.ndarray
    cgg_ff_um: np.ndarray
    vth_v: np.ndarray


def _read_csv(path, columns):
    """Data rows of a table whose header is exactly columns. Lines that
    start with '#' are comments."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise ValueError(f"table {path} does not exist")
    with open(path, "r", encoding="utf-8") as fh:
        text = [line for line in fh if line.strip() and not line.lstrip().startswith("#")]
    if not text:
        raise ValueError(f"table {path} is empty")

    rows = list(csv.reader(io.StringIO("".join(text))))
    header = tuple(h.strip() for h in rows[0])
    if header != tuple(columns):
        raise ValueError(f"{path}: columns {header}, expected {tuple(columns)}")

    data = []
    for n, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise ValueError(f"{path}: data row {n} has {len(row)} fields, expected {len(columns)}")
        try:
            vals = [float(x) for x in row]
        except ValueError:
            raise ValueError(f"{path}: data row {n} holds a non-numeric field") from None
        if not all(math.isfinite(x) for x in vals):
            raise ValueError(f"{path}: data row {n} holds NaN or inf")
        data.append(vals)
    if not data:
        raise ValueError(f"table {path} has no data rows")
    return np.array(data)


def read_table(path) -> dict:
    """Read a sweep table as {l_um: Curve}, the lengths in file order."""
    data = _read_csv(path, SWEEP_COLUMNS)
    out = {}
    for l in dict.fromkeys(data[:, 0].tolist()):
        rows = data[data[:, 0] == l]
        curve = Curve(*(rows[:, k].copy() for k in range(1, len(SWEEP_COLUMNS))))
        if curve.vgs_v.size < 3 or not np.all(np.diff(curve.vgs_v) > 0):
            raise ValueError(f"{path}: L={l:g} um has fewer than 3 points or Vgs not increasing")
        out[l] = curve
    return out


def read_off_table(path) -> dict:
    """Read an off-current table as {l_um: (ioff_na_um, stack2_ioff_na_um)}."""
    data = _read_csv(path, OFF_COLUMNS)
    out = {}
    for row in data:
        if row[0] in out:
            raise ValueError(f"{path}: L={row[0]:g} um appears twice")
        out[float(row[0])] = (float(row[1]), float(row[2]))
    return out


# --------------------------------------------------------------------------
# lookup


class Point(NamedTuple):
    l_um: float
    vgs_v: float
    gm_id: float
    id_ua_um: float
    gm_us_um: float
    cgg_ff_um: float


def _curve_for(table, l_um):
    if not isinstance(table, dict) or not table:
        raise ValueError("table must be a non-empty mapping from read_table")
    l_um = float(l_um)
    for l, curve in table.items():
        if abs(l - l_um) <= 1e-9 * max(1.0, abs(l)):
            return l, curve
    raise ValueError(f"L={l_um:g} um is not in the table (lengths: {', '.join(f'{x:g}' for x in table)})")


def _at(curve, l, x):
    """Point at a |Vgs| of x inside the sweep, interpolated between the two
    samples around it."""
    v = curve.vgs_v
    k = int(np.clip(np.searchsorted(v, x, side="right") - 1, 0, v.size - 2))
    s = (x - v[k]) / (v[k + 1] - v[k])

    def lin(a):
        return float(a[k] + s * (a[k + 1] - a[k]))

    # Interpolate ln(Id), because the current density is exponential in Vgs
    # at low current.
    log_lo = math.log(curve.id_ua_um[k])
    log_hi = math.log(curve.id_ua_um[k + 1])
    ids = float(math.exp(log_lo + s * (log_hi - log_lo)))

    gmid = lin(curve.gm_id)
    return Point(
        l_um=l,
        vgs_v=float(x),
        gm_id=gmid,
        id_ua_um=ids,
        gm_us_um=gmid * ids,
        cgg_ff_um=lin(curve.cgg_ff_um),
    )


def lookup(table, l_um, gm_id=None, vgs=None) -> Point:
    """Current density, gm and cgg per um at a length of the table and
    either a gm/ID target (1/V) or a |Vgs| (V).

    A gm/ID target is looked up on the physical branch, from the gm/ID
    maximum to the top of the sweep, on which gm/ID falls with Vgs from weak
    to strong inversion.
    """
    if (gm_id is None) == (vgs is None):
        raise ValueError("give exactly one of gm_id or vgs")
    l, curve = _curve_for(table, l_um)
    v = curve.vgs_v

    # by |Vgs|
    if vgs is not None:
        x = float(vgs)
        if not math.isfinite(x) or x < v[0] or x > v[-1]:
            raise ValueError(f"Vgs={vgs!r} V is outside the swept range [{v[0]:g}, {v[-1]:g}] V")
        return _at(curve, l, x)

    # by gm/ID on the physical branch
    target = float(gm_id)
    if not math.isfinite(target) or target <= 0:
        raise ValueError(f"gm/ID target must be positive, got {gm_id!r}")
    g = curve.gm_id
    k0 = int(np.argmax(g))
    gb = g[k0:]
    if target > gb[0] or target < gb.min():
        raise ValueError(
            f"gm/ID={target:g}/V is outside the range [{gb.min():.4g}, {gb[0]:.4g}]/V at L={l:g} um"
        )

    # first sample on the branch at or below the target
    j = int(np.flatnonzero(gb <= target)[0])
    if j == 0:
        return _at(curve, l, float(v[k0]))
    a, b = k0 + j - 1, k0 + j
    s = (g[a] - target) / (g[a] - g[b])
    return _at(curve, l, float(v[a] + s * (v[b] - v[a])))
