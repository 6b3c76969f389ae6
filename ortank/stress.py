# ==========================================================================
# stress.py   peak terminal voltages of the exposed devices
# ==========================================================================
"""Peak |Vgs|, |Vgd| and |Vds| of the devices that see the tank swing, from
a wrdata file written with wr_singlescale and wr_vecnames.
"""

from __future__ import annotations

import os
from typing import NamedTuple

import numpy as np

from ortank import measure

# gate rating of sg13_lv devices in the kit's process specification
GATE_RATING_V = 1.65

VSS = "vssm"


def _bank_switches(bank, source):
    """Switches of one source bank: single-ended pairs, then series ones."""
    devices = []
    for k in range(4):
        for side in (1, 2):
            devices.append((f"{bank}.xss{side}{k}", f"xdut.{bank}.n{side}{k}", f"xdut.d{k}", source))
        devices.append((f"{bank}.xsd{k}", f"xdut.{bank}.na{k}", f"xdut.d{k}", f"xdut.{bank}.nb{k}"))
    return devices


# name, drain, gate, source
DEVICES = (
    [
        ("xpp1", "xdut.tp", "xdut.tn", "xdut.sp1"),
        ("xpp2", "xdut.tn", "xdut.tp", "xdut.sp2"),
        ("xpn1", "xdut.tp", "xdut.tn", "xdut.sn1"),
        ("xpn2", "xdut.tn", "xdut.tp", "xdut.sn2"),
        ("xvarp", "vtunem", "xdut.xcore.vgp", "vtunem"),
        ("xvarn", "vtunem", "xdut.xcore.vgn", "vtunem"),
    ]
    + [(f"xsw{k}", f"xdut.xcore.ba{k}", f"xdut.d{k}", f"xdut.xcore.bb{k}") for k in range(4)]
    + _bank_switches("xsrcp", VSS)
    + _bank_switches("xsrcn", VSS)
    + [
        ("xbuffer.xmp", "outn", "xdut.xbuffer.gatep", "xdut.xbuffer.tail"),
        ("xbuffer.xmn", "outp", "xdut.xbuffer.gaten", "xdut.xbuffer.tail"),
    ]
)


class Peak(NamedTuple):
    device: str
    terminals: str
    volts: float


def read_named(path):
    """Scale and vectors of a single-scale wrdata file with a header line."""
    path = os.fspath(path)
    data = measure.read_wrdata(path, pairs=False)
    with open(path, encoding="utf-8") as fh:
        names = fh.readline().split()
    if not names or names[0] != "time":
        raise ValueError(f"{path}: the first line does not name the columns, starting with time")
    vectors = {}
    for k, name in enumerate(names[1:], start=1):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        vectors[key] = data[:, k]
    return data[:, 0], vectors


def peaks(t, vectors, windows, devices=DEVICES):
    """Largest |Vgs|, |Vgd| and |Vds| of each device over the windows."""
    t = np.asarray(t, dtype=float)
    if not windows:
        raise ValueError("no window to read")
    keep = np.zeros(t.size, dtype=bool)
    for start, end in windows:
        if not (t[0] <= start < end <= t[-1]):
            raise ValueError(f"window [{start:g}, {end:g}] is outside the record [{t[0]:g}, {t[-1]:g}]")
        keep |= (t >= start) & (t <= end)
    if np.count_nonzero(keep) < 2:
        raise ValueError("fewer than two samples in the windows")
    out = []
    for name, drain, gate, source in devices:
        for node in (drain, gate, source):
            if node not in vectors:
                raise ValueError(f"{name}: node {node} is not in the record")
        d, g, s = (vectors[n][keep] for n in (drain, gate, source))
        for label, diff in (("gs", g - s), ("gd", g - d), ("ds", d - s)):
            out.append(Peak(name, label, float(np.max(np.abs(diff)))))
    return out


def worst(found):
    """Largest peak of a list, with its device."""
    if not found:
        raise ValueError("no peaks")
    values = [p.volts for p in found]
    return found[measure.worst_max(values)[1]]
