# ==========================================================================
# benchpost.py   figures of the ortank benches from their waveforms
# ==========================================================================
"""Reads what a bench deck wrote in its run folder and prints its figures as
``name = number`` lines for the sign-off run.

    python3 -m ortank.benchpost BENCH [RUN_FOLDER]

The run folder defaults to $SIGNOFF_DIR.  Any missing file, garbled value or
undefined figure raises, so the command exits non-zero and prints nothing for
that figure.
"""

from __future__ import annotations

import math
import os
import sys

import numpy as np

from ortank import measure, stress

CYCLES = 20


# --------------------------------------------------------------------------
# run folder access


def read_params(folder, name="bench.txt") -> dict:
    """key=value pairs of a file the deck echoed; lists are comma separated."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    with open(path, encoding="utf-8") as fh:
        words = fh.read().split()
    if not words:
        raise ValueError(f"{path} is empty")
    params = {}
    for word in words:
        key, sep, value = word.partition("=")
        if not sep or not key or not value:
            raise ValueError(f"{path}: cannot read {word!r}")
        items = [measure._number(v, f"{key}") for v in value.split(",")]
        params[key] = items if len(items) > 1 else items[0]
    return params


def waves(folder, name, count):
    """Time and ``count`` vectors of a transient wrdata file."""
    data = measure.read_wrdata(os.path.join(folder, name), ncols=2 * count)
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{name}: time does not increase")
    return t, [data[:, 2 * k + 1] for k in range(count)]


def mean_over(t, y, start, end):
    """Time-weighted mean of y over [start, end], for unequal time steps."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (t[0] <= start < end <= t[-1]):
        raise ValueError(f"window [{start:g}, {end:g}] is outside the record [{t[0]:g}, {t[-1]:g}]")
    grid = np.concatenate(([start], t[(t > start) & (t < end)], [end]))
    values = np.interp(grid, t, y)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (end - start))


def crossing_time(t, v, level, after, falling=False):
    """First crossing of level after ``after``, or None."""
    sign = -1.0 if falling else 1.0
    return measure.first_rise(t, sign * np.asarray(v), sign * level, after)


def emit(name, value, unit_scale=1.0, digits=5):
    value = measure._number(value, name) * unit_scale
    print(f"{name} = {value:.{digits}g}")


# --------------------------------------------------------------------------
# benches


def tuning(folder):
    params = read_params(folder)
    t, (vd,) = waves(folder, "tuning.txt", 1)
    ends = params["ends"]
    if len(ends) != 4:
        raise ValueError(f"tuning needs four states, bench.txt gives {len(ends)}")
    f = [measure.average_frequency(t, vd, end=e, cycles=CYCLES) for e in ends]
    high = (min(f[0], f[1]), max(f[0], f[1]))
    low = (min(f[2], f[3]), max(f[2], f[3]))
    emit("f_high_ghz", measure.worst_max(f)[0], 1e-9)
    emit("f_low_ghz", measure.worst_min(f)[0], 1e-9)
    emit("overlap_pct", measure.overlap_pct(high, low))
    step = 0.5 * (high[0] + high[1]) - 0.5 * (low[0] + low[1])
    emit("fine_range_mhz", high[1] - high[0], 1e-6)
    emit("fine_range_steps", (high[1] - high[0]) / step)
    emit("step_mhz", step, 1e-6)
    for label, value in zip(("f_k_lo_vt", "f_k_hi_vt", "f_k1_hi_vt", "f_k1_lo_vt"), f):
        emit(label + "_ghz", value, 1e-9)
    device_stress(folder, [(e - STRESS_WINDOW, e) for e in ends])


# Settled part of each state read for device stress, about 30 cycles.
STRESS_WINDOW = 3.3e-9


def device_stress(folder, windows):
    """Worst terminal voltage over every exposed device, then each group's."""
    t, vectors = stress.read_named(os.path.join(folder, "stress.txt"))
    found = stress.peaks(t, vectors, windows)
    top = stress.worst(found)
    print(f"# stress worst {top.device} v{top.terminals} {top.volts:.3f} V")
    emit("stress_v", top.volts)
    groups = {"pair": ("xpp", "xpn"), "varactor": ("xvar",), "bank": ("xsw",),
              "srcbank": ("xsrcp", "xsrcn"), "buffer": ("xbuffer",)}
    for group, prefixes in groups.items():
        members = [p for p in found if p.device.startswith(prefixes)]
        peak = stress.worst(members)
        print(f"# stress {group} {peak.device} v{peak.terminals} {peak.volts:.3f} V")
        emit(f"stress_{group}_v", peak.volts)


def top(folder):
    params = read_params(folder)
    t, (vd, vout, ready, isupply, ipin, vddc) = waves(folder, "top.txt", 6)
    vdd, ten = params["vdd"], params["ten"]
    start, end = params["window"]
    emit("f_ghz", measure.average_frequency(t, vd, end=end, cycles=CYCLES), 1e-9)
    supply = -mean_over(t, isupply, start, end)
    reference = mean_over(t, ipin, start, end)
    emit("p_mw", vdd * (supply + reference), 1e3)
    emit("idd_ma", supply, 1e3)
    keep = t >= start
    emit("swing_mvppd", measure.swing_pp(t[keep], vout[keep], cycles=CYCLES), 1e3)
    emit("vddc_v", mean_over(t, vddc, start, end))
    rise = crossing_time(t, ready, vdd / 2, ten)
    if rise is not None:
        emit("ready_ns", rise - ten, 1e9)


def startup(folder):
    params = read_params(folder)
    t, (vd, hg, vddc, rail_ok) = waves(folder, "startup.txt", 4)
    vdd, ten = params["vdd"], params["ten"]
    t_rail = crossing_time(t, rail_ok, vdd / 2, ten)
    if t_rail is None:
        raise ValueError("RAIL_OK never rises")
    keep = t >= t_rail
    emit("t90_ns", measure.t90(t[keep], vd[keep], ten), 1e9)
    emit("rail_ok_ns", t_rail - ten, 1e9)
    t_hg = crossing_time(t, hg, vdd / 2, ten, falling=True)
    if t_hg is not None:
        emit("hg_half_ns", t_hg - ten, 1e9)
    t_vddc = crossing_time(t, vddc, 0.9 * vdd, ten)
    if t_vddc is not None:
        emit("vddc_90_ns", t_vddc - ten, 1e9)
    kick = (t >= t_rail) & (t <= t_rail + 250e-12)
    if not np.any(kick):
        raise ValueError("no samples in the 250 ps after RAIL_OK")
    emit("seed_mv", np.max(np.abs(vd[kick])), 1e3)


def wakeup(folder):
    params = read_params(folder)
    t, (vd, ready, hg, rail_ok, detref) = waves(folder, "wakeup.txt", 5)
    vdd, ten = params["vdd"], params["ten"]
    stop = t[-1]
    rise = crossing_time(t, ready, vdd / 2, ten)
    # READY must be low at EN's edge, or it has not been low at all
    if np.interp(ten, t, ready) >= vdd / 2:
        emit("low_ns", 0.0)
    else:
        emit("low_ns", (stop if rise is None else rise) - ten, 1e9)
    t_rail = crossing_time(t, rail_ok, vdd / 2, ten)
    if t_rail is not None:
        emit("rail_ok_ns", t_rail - ten, 1e9)
        emit("det_ref_mv", np.interp(t_rail, t, detref), 1e3)
    t_hg = crossing_time(t, hg, 0.95 * vdd, ten, falling=True)
    if t_hg is not None:
        emit("hg_start_ns", t_hg - ten, 1e9)
    if rise is None:
        return
    emit("ready_ns", rise - ten, 1e9)
    f_ready = measure.average_frequency(t, vd, start=rise, cycles=CYCLES)
    f_final = measure.average_frequency(t, vd, end=stop, cycles=CYCLES)
    emit("settle_ppm", measure.settle_ppm(f_ready, f_final))
    emit("f_final_ghz", f_final, 1e-9)


def buffer(folder):
    params = read_params(folder)
    t, (vout, vd) = waves(folder, "buffer.txt", 2)
    swings = []
    for end in params["ends"]:
        keep = (t <= end) & (t >= end - 5e-9)
        swings.append(measure.swing_pp(t[keep], vout[keep], cycles=CYCLES))
    emit("swing_mvppd", measure.worst_min(swings)[0], 1e3)
    for k, (end, swing) in enumerate(zip(params["ends"], swings)):
        keep = (t <= end) & (t >= end - 5e-9)
        emit(f"swing_{k}_mvppd", swing, 1e3)
        emit(f"f_{k}_ghz", measure.average_frequency(t[keep], vd[keep], end=end, cycles=CYCLES), 1e-9)


# the supply straps of the top level, in the order that the deck writes them
BRANCHES = ("header", "buffer", "logic", "detector", "comparator", "bias", "driver")


def powerdown(folder):
    params = read_params(folder)
    t, (isupply, ipin, vpin, vddc) = waves(folder, "powerdown.txt", 4)
    first, middle, last = params["windows"]
    early = -mean_over(t, isupply, first, middle)
    late = -mean_over(t, isupply, middle, last)
    if not late > 0:
        raise ValueError(f"supply current {late:g} A is not positive")
    if abs(early - late) > 0.05 * late:
        raise ValueError(f"supply current not settled: {early:g} A then {late:g} A")
    pin = abs(mean_over(t, ipin, middle, last))
    # each block's share, through its supply strap from the VDD pin
    tb, strap = waves(folder, "branches.txt", len(BRANCHES))
    shares = [mean_over(tb, i, middle, last) for i in strap]
    if abs(sum(shares) - late) > 0.02 * late:
        raise ValueError(f"branch currents add to {sum(shares):g} A, the pin draws {late:g} A")
    emit("idd_ua", late + pin, 1e6)
    emit("ivdd_ua", late, 1e6)
    emit("iref_pin_na", pin, 1e9)
    emit("iref_pin_mv", mean_over(t, vpin, middle, last), 1e3)
    emit("vddc_mv", mean_over(t, vddc, middle, last), 1e3)
    for name, share in zip(BRANCHES, shares):
        emit(f"{name}_na", share, 1e9)


def source_impedances(folder, side, state):
    """Differential and common-mode impedance magnitudes at one source pair.

    The deck drives node 1 of the pair alone, so with the pair symmetric
    Zdm = 2 (Z11 - Z21) and Zcm = (Z11 + Z21) / 2.
    """
    name = f"ac_{side}_{state}.txt"
    data = measure.read_wrdata(os.path.join(folder, name), ncols=6, pairs=False)
    f = data[:, 0]
    if np.any(data[:, 3] != f) or np.any(np.diff(f) <= 0):
        raise ValueError(f"{name}: frequency columns disagree or do not increase")
    z11 = data[:, 1] + 1j * data[:, 2]
    z21 = data[:, 4] + 1j * data[:, 5]
    return f, np.abs(2.0 * (z11 - z21)), np.abs(0.5 * (z11 + z21))


def harmonics(folder):
    params = read_params(folder)
    t, (vd,) = waves(folder, "harmonics.txt", 1)
    ends = params["ends"]
    if len(ends) != int(params["states"]):
        raise ValueError(f"bench.txt gives {len(ends)} state ends for {params['states']:g} states")
    errors = {"dm3": [], "cm2": [], "cm4": [], "dm3_peak": []}
    undefined = {"dm3": [], "cm2": [], "cm4": []}
    vdd = params["vdd"]
    for state, end in enumerate(ends):
        op = read_params(folder, f"op_{state}.txt")
        if op["vddc"] < 0.9 * vdd or abs(op["code"] - state % 16) > 0.1:
            raise ValueError(f"state {state}: operating point VDDC {op['vddc']:g} V, code {op['code']:g}")
        f0 = measure.average_frequency(t, vd, end=end, cycles=CYCLES)
        notes = [f"state {state}", f"code {state % 16}", f"F0 {f0 * 1e-9:.4f} GHz"]
        for side in ("p", "n"):
            f, zdm, zcm = source_impedances(folder, side, state)
            window = (f >= 2.4 * f0) & (f <= 3.6 * f0)
            peak = f[window][np.argmax(zdm[window])]
            errors["dm3_peak"].append(measure.error_pct(peak, 3 * f0))
            try:
                band = measure.band_centre(f, zdm, f0)
            except ValueError as err:
                undefined["dm3"].append(f"state {state} side {side}: {err}")
                notes.append(f"{side} dm peak {peak / f0:.3f} F0, band undefined")
            else:
                errors["dm3"].append(measure.error_pct(band.centre, 3 * f0))
                humps = " ".join(f"{h[0] / f0:.3f}" for h in band.humps)
                notes.append(f"{side} dm centre {band.centre / f0:.3f} F0 humps {humps}")
            key, harmonic = ("cm2", 2) if side == "p" else ("cm4", 4)
            try:
                cm = measure.peak_near(f, zcm, harmonic * f0)
            except ValueError as err:
                undefined[key].append(f"state {state} side {side}: {err}")
                notes.append(f"{side} cm peak near {harmonic}F0 not found")
            else:
                errors[key].append(measure.error_pct(cm, harmonic * f0))
                notes.append(f"{side} cm {cm / f0:.3f} F0")
        print("# " + ", ".join(notes))
    emit("dm3_peak_err_pct", measure.worst_max(errors["dm3_peak"])[0])
    for key in ("dm3", "cm2", "cm4"):
        for line in undefined[key]:
            print(f"# {key} undefined, {line}")
        if not undefined[key]:
            emit(f"{key}_err_pct", measure.worst_max(errors[key])[0])


BENCHES = {
    "harmonics": harmonics,
    "tuning": tuning,
    "top": top,
    "startup": startup,
    "wakeup": wakeup,
    "buffer": buffer,
    "powerdown": powerdown,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m ortank.benchpost {{{'|'.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](folder)
    except (ValueError, KeyError, TypeError) as err:
        # a missing key or a scalar where a list belongs is a garbled bench.txt
        print(f"{argv[0]}: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
