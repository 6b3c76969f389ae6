# ==========================================================================
# vddcnoise.py   VDDC noise spectrum and its largest device sources
# ==========================================================================
"""Reads the ASCII raw file of a .noise run on VDDC and prints the output
noise at the offsets of interest and the devices that make most of it.

    python3 -m ortank.benchpost vddc_noise [RUN_FOLDER]
"""

from __future__ import annotations

import math
import os

import numpy as np

from ortank import measure

OFFSETS = (1e6, 10e6)
TOP = 5

# the analysis' sum, every device's total and its generators share this prefix
PREFIX = "onoise_"
SPECTRUM = "onoise_spectrum"


# --------------------------------------------------------------------------
# ngspice ASCII raw file


def read_raw(path):
    """(plot name, vector names, values) of the one real plot of an ASCII raw
    file, values with one row per point and one column per vector."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise ValueError(f"raw file {path} does not exist")
    with open(path, encoding="utf-8", errors="replace") as fh:
        lines = fh.read().splitlines()
    fields = {}
    row = 0
    while row < len(lines) and lines[row] != "Variables:":
        key, sep, value = lines[row].partition(":")
        if sep:
            fields[key.strip()] = value.strip()
        row += 1
    if row == len(lines):
        raise ValueError(f"{path}: no Variables section")
    if fields.get("Flags") != "real":
        raise ValueError(f"{path}: flags {fields.get('Flags')!r}, expected a real plot")
    count = int(measure._number(fields.get("No. Variables"), "No. Variables"))
    points = int(measure._number(fields.get("No. Points"), "No. Points"))
    if count < 2 or points < 2:
        raise ValueError(f"{path}: {count} vectors of {points} points")

    names = []
    for k in range(count):
        words = lines[row + 1 + k].split() if row + 1 + k < len(lines) else []
        if len(words) < 2 or words[0] != str(k):
            raise ValueError(f"{path}: vector {k} is not listed")
        names.append(words[1])
    row += 1 + count
    if row >= len(lines) or lines[row] != "Values:":
        raise ValueError(f"{path}: no Values section after the {count} vectors")

    # each point: its index and the first value, then one value a line
    tokens = " ".join(lines[row + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if [int(measure._number(x, "point index")) for x in table[:, 0]] != list(range(points)):
        raise ValueError(f"{path}: point indices out of order")
    values = np.array([[measure._number(x, names[j]) for j, x in enumerate(line)]
                       for line in table[:, 1:]])
    return fields.get("Plotname", ""), names, values


# --------------------------------------------------------------------------
# spectrum and device totals


def device_totals(names):
    """Vectors that hold one device's whole output noise: every other onoise_
    vector but the sum is that name with a generator suffix (_thermal,
    _flicker, _idid and so on)."""
    present = set(names)
    totals = []
    for name in names:
        if not name.startswith(PREFIX) or name == SPECTRUM:
            continue
        parts = name.split("_")
        if not any("_".join(parts[:k]) in present for k in range(2, len(parts))):
            totals.append(name)
    return totals


def label(name):
    """Readable device path: no onoise_, no element letter, no xdut, and no
    model instance inside a kit subcircuit (x...xfb.nsg13_lv_pmos)."""
    path = name[len(PREFIX):].split(".")
    if len(path) > 1 and len(path[0]) == 1:
        path = path[1:]
    if path and path[0] == "xdut":
        path = path[1:]
    if len(path) >= 3 and path[-2].startswith("x"):
        path = path[:-1]
    return ".".join(path)


def at_offset(f, y, offset):
    """y at the frequency offset, interpolated in log-log."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=float)
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("the noise sweep's frequencies do not increase")
    if not f[0] <= offset <= f[-1]:
        raise ValueError(f"{offset:g} Hz lies outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    if np.any(y < 0):
        raise ValueError("a noise density is negative")
    return float(np.exp(np.interp(math.log(offset), np.log(f), np.log(np.maximum(y, 1e-300)))))


class Noise:
    """VDDC noise density (V/rtHz) over the sweep and each device's part."""

    def __init__(self, path):
        plot, names, values = read_raw(path)
        if plot != "Noise Spectral Density Curves" or names[0] != "frequency" or SPECTRUM not in names:
            raise ValueError(f"{path}: not a noise spectrum plot")
        self.f = values[:, 0]
        column = {}
        for k, name in enumerate(names):
            column.setdefault(name, k)
        totals = device_totals(names)
        # PSP names two flicker generators alike, but never a device twice
        if len(set(totals)) != len(totals):
            raise ValueError(f"{path}: a device's total repeats")
        self.total = values[:, column[SPECTRUM]]
        self.devices = {label(n): values[:, column[n]] for n in totals}
        if len(self.devices) != len(totals):
            raise ValueError(f"{path}: two devices share a label")
        if len(self.devices) < 2:
            raise ValueError(f"{path}: fewer than two noisy devices")
        # the device totals must add up to the analysis' own sum
        added = np.sqrt(sum(v ** 2 for v in self.devices.values()))
        if not np.allclose(added, self.total, rtol=0.01, atol=0):
            raise ValueError(f"{path}: the device totals do not add up to {SPECTRUM}")

    def density(self, offset):
        return at_offset(self.f, self.total, offset)

    def largest(self, offset, count=TOP):
        """(label, V/rtHz) of the count largest devices at the offset."""
        parts = [(name, at_offset(self.f, v, offset)) for name, v in self.devices.items()]
        parts.sort(key=lambda item: (-item[1], item[0]))
        return parts[:count]


# --------------------------------------------------------------------------
# bench figures


def post(folder, emit):
    noise = Noise(os.path.join(folder, "vddc_noise.raw"))
    for offset in OFFSETS:
        emit(f"vddc_{offset / 1e6:g}m_nv", noise.density(offset), 1e9)
    total = noise.density(OFFSETS[0])
    print(f"# largest sources at {OFFSETS[0] / 1e6:g} MHz, nV/rtHz and share of the power")
    for name, value in noise.largest(OFFSETS[0]):
        print(f"#   {name:32s} {value * 1e9:8.3f}  {100 * (value / total) ** 2:5.1f}%")
    return noise
