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

from ortank import measure, stress, vddcnoise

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
    # ngspice can end a fixed-step run with steps far below the printed
    # precision, which writes the stop time more than once. The repeats are
    # dropped.
    last = t.size - 1
    while last > 0 and t[last - 1] == t[-1]:
        last -= 1
    data = data[:last + 1]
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


# Last part of each state read for device stress, about 30 cycles.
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
    vdd = params["vdd"]
    start, end = params["window"]
    emit("f_ghz", measure.average_frequency(t, vd, end=end, cycles=CYCLES), 1e-9)
    supply = -mean_over(t, isupply, start, end)
    reference = mean_over(t, ipin, start, end)
    emit("p_mw", vdd * (supply + reference), 1e3)
    emit("idd_ma", supply, 1e3)
    keep = t >= start
    emit("swing_mvppd", measure.swing_pp(t[keep], vout[keep], cycles=CYCLES), 1e3)
    emit("vddc_v", mean_over(t, vddc, start, end))
    # a warm run has EN high from the start and gives no EN edge
    if "ten" in params:
        rise = crossing_time(t, ready, vdd / 2, params["ten"])
        if rise is not None:
            emit("ready_ns", rise - params["ten"], 1e9)


def startup(folder):
    params = read_params(folder)
    t, (vd, hg, vddc, rail_ok) = waves(folder, "startup.txt", 4)
    vdd, ten = params["vdd"], params["ten"]
    t_rail = crossing_time(t, rail_ok, vdd / 2, ten)
    if t_rail is None:
        raise ValueError("RAIL_OK never rises")
    # at fast the core can start by itself while VDDC rises, before RAIL_OK's
    # kick, so the rise is sought from EN on
    keep = t >= ten
    emit("t90_ns", measure.t90(t[keep], vd[keep], ten), 1e9)
    emit("rail_ok_ns", t_rail - ten, 1e9)
    t_hg = crossing_time(t, hg, vdd / 2, ten, falling=True)
    if t_hg is not None:
        emit("hg_half_ns", t_hg - ten, 1e9)
    t_vddc = crossing_time(t, vddc, 0.9 * vdd, ten)
    if t_vddc is not None:
        emit("vddc_90_ns", t_vddc - ten, 1e9)
    # VDDC when RAIL_OK rises, against its mean over the last 2 ns
    final = t >= t[-1] - 2e-9
    if np.count_nonzero(final) < 10:
        raise ValueError("fewer than 10 samples in the last 2 ns")
    emit("rail_ok_vddc_mv", abs(np.interp(t_rail, t, vddc) - np.mean(vddc[final])), 1e3)
    kick = (t >= t_rail) & (t <= t_rail + 250e-12)
    if not np.any(kick):
        raise ValueError("no samples in the 250 ps after RAIL_OK")
    emit("seed_mv", np.max(np.abs(vd[kick])), 1e3)


def wakeup(folder):
    params = read_params(folder)
    t, (vd, ready, hg, rail_ok, detref, vddc) = waves(folder, "wakeup.txt", 6)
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
    settle_ppm, f_final, vddc_dev = settling_at_ready(t, vd, vddc, rise, stop)
    emit("settle_ppm", settle_ppm)
    emit("f_final_ghz", f_final, 1e-9)
    emit("vddc_dev_mv", vddc_dev, 1e3)
    emit("supply_dev_mv", abs(vddc_dev), 1e3)


def settling_at_ready(t, vd, vddc, rise, stop):
    """(frequency error at READY in ppm, final frequency, VDDC at READY less
    VDDC at the end), each over 20 cycles.

    Crossings are taken on the spline: at a fixed step of 5 ps or more,
    linear crossings of the distorted swing move with the samples' phase,
    which moved the error by up to 80 ppm between steps.
    """
    f_ready = measure.average_frequency(t, vd, start=rise, cycles=CYCLES, spline=True)
    f_final = measure.average_frequency(t, vd, end=stop, cycles=CYCLES, spline=True)
    at_ready = (rise, rise + CYCLES / f_ready)
    at_end = (stop - CYCLES / f_final, stop)
    vddc_dev = mean_over(t, vddc, *at_ready) - mean_over(t, vddc, *at_end)
    return measure.settle_ppm(f_ready, f_final), f_final, vddc_dev


def loop(folder):
    params = read_params(folder)
    volt = measure.read_wrdata(os.path.join(folder, "voltage.txt"), ncols=6, pairs=False)
    curr = measure.read_wrdata(os.path.join(folder, "current.txt"), ncols=6, pairs=False)
    if volt.shape != curr.shape or np.any(volt[:, 0] != curr[:, 0]):
        raise ValueError("the two injection sweeps differ in frequency")
    v_return = volt[:, 1] + 1j * volt[:, 2]
    v_forward = volt[:, 4] + 1j * volt[:, 5]
    i_return = curr[:, 1] + 1j * curr[:, 2]
    i_forward = curr[:, 4] + 1j * curr[:, 5]
    gain = measure.loop_gain(-v_return / v_forward, i_return / i_forward)
    margin = measure.phase_margin(volt[:, 0], gain)
    emit("vddc_v", params["vddc"])
    emit("dc_gain_db", margin.dc_db)
    if np.isnan(margin.crossover_hz):
        print("# loop gain below unity at every frequency: the header is fully on")
    else:
        emit("crossover_mhz", margin.crossover_hz, 1e-6)
    emit("phase_margin_deg", margin.phase_margin_deg)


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


def sleep_current(folder, t, isupply, ipin, windows, falling=False):
    """VDD current and IREF pin current over the last window, and each
    block's share of the VDD current, after checking that it has settled.

    With falling set, a current that still falls between the two windows is
    taken too, as its last window bounds the settled value from above.
    """
    first, middle, last = windows
    early = -mean_over(t, isupply, first, middle)
    late = -mean_over(t, isupply, middle, last)
    if not late > 0:
        raise ValueError(f"supply current {late:g} A is not positive")
    if late - early > 0.05 * late or early - late > 0.05 * late and not falling:
        raise ValueError(f"supply current not settled: {early:g} A then {late:g} A")
    pin = abs(mean_over(t, ipin, middle, last))
    # each block's share, through its supply strap from the VDD pin
    tb, strap = waves(folder, "branches.txt", len(BRANCHES))
    shares = [mean_over(tb, i, middle, last) for i in strap]
    if abs(sum(shares) - late) > 0.02 * late:
        raise ValueError(f"branch currents add to {sum(shares):g} A, the pin draws {late:g} A")
    return late, pin, shares


def powerdown(folder):
    params = read_params(folder)
    t, (isupply, ipin, vpin, vddc) = waves(folder, "powerdown.txt", 4)
    first, middle, last = params["windows"]
    late, pin, shares = sleep_current(folder, t, isupply, ipin, params["windows"])
    emit("idd_ua", late + pin, 1e6)
    emit("ivdd_ua", late, 1e6)
    emit("iref_pin_na", pin, 1e9)
    emit("iref_pin_mv", mean_over(t, vpin, middle, last), 1e3)
    emit("vddc_mv", mean_over(t, vddc, middle, last), 1e3)
    for name, share in zip(BRANCHES, shares):
        emit(f"{name}_na", share, 1e9)
    # the highest of the bank code lines D0 to D3, parked at VSS
    tl, lines = waves(folder, "codelines.txt", 4)
    emit("code_line_mv", max(mean_over(tl, v, middle, last) for v in lines), 1e3)


# the settled frequency is read this long after the wake-up edge
SETTLED_AFTER = 100e-9


def rewake(folder, params):
    """EN glitch, then a wake-up from the edge at ten."""
    t, (vd, ready, hg, rail_ok, detref, vddc) = waves(folder, "modes.txt", 6)
    vdd, ten = params["vdd"], params["ten"]
    if not params["tglitch"] > 0:
        raise ValueError("mode 1 without a glitch before the edge")
    if not t[0] < ten - 2 * params["tglitch"]:
        raise ValueError("the record starts after the glitch")
    stop = t[-1]
    if stop < ten + 0.999 * SETTLED_AFTER:
        raise ValueError(f"the run ends {(stop - ten) * 1e9:g} ns after the edge, short of 100 ns")

    # READY must stay low through the glitch and be low at the edge
    before = t <= ten
    emit("glitch_ready_v", np.max(ready[before]))
    if np.interp(ten, t, ready) >= vdd / 2:
        raise ValueError("READY is high at the second edge")
    t_rail = crossing_time(t, rail_ok, vdd / 2, ten)
    if t_rail is not None:
        emit("rewake_rail_ok_ns", t_rail - ten, 1e9)
        emit("rewake_det_ref_mv", np.interp(t_rail, t, detref), 1e3)
    t_hg = crossing_time(t, hg, 0.95 * vdd, ten, falling=True)
    if t_hg is not None:
        emit("rewake_hg_start_ns", t_hg - ten, 1e9)
    rise = crossing_time(t, ready, vdd / 2, ten)
    if rise is None:
        raise ValueError("READY never rises after the second edge")
    emit("rewake_ns", rise - ten, 1e9)

    settle_ppm, f_final, vddc_dev = settling_at_ready(t, vd, vddc, rise, stop)
    emit("rewake_settle_ppm", settle_ppm)
    emit("rewake_f_final_ghz", f_final, 1e-9)
    emit("rewake_supply_dev_mv", abs(vddc_dev), 1e3)


def abort(folder, params):
    """EN falling during a wake-up: sleep current and READY."""
    t, (isupply, ipin, ready, vddc) = waves(folder, "modes.txt", 4)
    ten, tend = params["ten"], params["tend"]
    first, middle, last = params["windows"]
    if not ten < tend < first:
        raise ValueError(f"EN at {ten:g} s to {tend:g} s does not precede the windows from {first:g} s")
    # At tt and slow the sleep current is still falling a few per cent in
    # 100 ns a quarter of a microsecond after EN falls, which the run does not
    # wait out.
    late, pin, shares = sleep_current(folder, t, isupply, ipin, params["windows"], falling=True)
    emit("abort_idd_ua", late + pin, 1e6)
    emit("abort_ivdd_ua", late, 1e6)
    emit("abort_vddc_mv", mean_over(t, vddc, middle, last), 1e3)
    emit("abort_ready_v", np.max(ready[t >= ten]))
    for name, share in zip(BRANCHES, shares):
        emit(f"abort_{name}_na", share, 1e9)


def modes(folder):
    params = read_params(folder)
    mode = params["mode"]
    if mode == 1:
        rewake(folder, params)
    elif mode == 2:
        abort(folder, params)
    else:
        raise ValueError(f"unknown mode {mode:g}")


def source_impedances(folder, load, side, state):
    """Differential and common-mode impedance magnitudes at one source pair.

    The deck drives node 1 of the pair alone, so with the pair symmetric
    Zdm = 2 (Z11 - Z21) and Zcm = (Z11 + Z21) / 2.
    """
    name = f"{load}_{side}_{state}.txt"
    data = measure.read_wrdata(os.path.join(folder, name), ncols=6, pairs=False)
    f = data[:, 0]
    if np.any(data[:, 3] != f) or np.any(np.diff(f) <= 0):
        raise ValueError(f"{name}: frequency columns disagree or do not increase")
    z11 = data[:, 1] + 1j * data[:, 2]
    z21 = data[:, 4] + 1j * data[:, 5]
    return f, np.abs(2.0 * (z11 - z21)), np.abs(0.5 * (z11 + z21))


# common-mode harmonic read at each side
CM_HARMONIC = {"p": ("cm2", 2), "n": ("cm4", 4)}

# VDDC above this share of VDD means the pairs were not off in the tank state
TANK_VDDC_SHARE = 0.05

# VDDC at the enabled operating point, above the macro's VSS, for a powered core
CORE_POWERED_V = 0.7

# largest error of the code read back from the bank lines
CODE_ERROR = 0.1

# summed error of the eight held bank lines in the tank state
HOLD_ERROR_V = 0.01


def read_back(op):
    """(VDDC, code) of an enabled operating point, both against the macro's
    own rails.

    The bench's supply and ground wires lift the macro's VSS and lower its VDD
    by the supply current, so each bank line D0 to D3 is read as a share of
    the code inverters' supply VDDL above the macro's VSS, and the shares are
    weighted by their bits.
    """
    span = op["vddl"] - op["vss"]
    if not span > 0:
        raise ValueError(f"code inverter supply {op['vddl']:g} V is not above VSS {op['vss']:g} V")
    code = sum((op[f"d{bit}"] - op["vss"]) / span * 2 ** bit for bit in range(4))
    return op["vddc"] - op["vss"], code


def source_alignments(folder, side, state, f0):
    """Alignments of the Zdm band centre against 3F0 and of the Zcm peak
    against 2F0 or 4F0, each between the tank and the loaded sweep.

    Each entry is an Alignment, or the message of the measurement that failed.
    """
    key, harmonic = CM_HARMONIC[side]
    peaks = {"dm3": [], key: []}
    for load in ("tank", "loaded"):
        f, zdm, zcm = source_impedances(folder, load, side, state)
        for name, find in (("dm3", lambda: measure.band_centre(f, zdm, f0).centre),
                           (key, lambda: measure.peak_near(f, zcm, harmonic * f0))):
            try:
                peaks[name].append(find())
            except ValueError as err:
                peaks[name].append(f"{load}: {err}")
    result = {}
    for name, target in (("dm3", 3 * f0), (key, harmonic * f0)):
        failed = [p for p in peaks[name] if isinstance(p, str)]
        result[name] = "; ".join(failed) if failed else measure.bounded_alignment(*peaks[name], target)
    return result


def operating_point_peaks(folder, side, state, f0):
    """Sampled Zdm maximum in 2.4 to 3.6 F0 and the Zcm peak, or None for it."""
    f, zdm, zcm = source_impedances(folder, "op", side, state)
    window = (f >= 2.4 * f0) & (f <= 3.6 * f0)
    if np.count_nonzero(window) < 3:
        raise ValueError(f"op_{side}_{state}.txt: fewer than 3 points in 2.4 to 3.6 F0")
    dm = f[window][np.argmax(zdm[window])]
    try:
        cm = measure.peak_near(f, zcm, CM_HARMONIC[side][1] * f0)
    except ValueError:
        cm = None
    return dm, cm


def harmonics(folder):
    params = read_params(folder)
    t, (vd,) = waves(folder, "harmonics.txt", 1)
    ends = params["ends"]
    if len(ends) != int(params["states"]):
        raise ValueError(f"bench.txt gives {len(ends)} state ends for {params['states']:g} states")
    vdd = params["vdd"]
    if not (params["cpair_p"] > 0 and params["cpair_n"] > 0):
        raise ValueError("the running pairs' capacitance must be positive")
    found = {"dm3": [], "cm2": [], "cm4": []}
    places = {"dm3": [], "cm2": [], "cm4": []}
    undefined = {"dm3": [], "cm2": [], "cm4": []}
    op_errors = {"dm3": [], "cm2": [], "cm4": []}
    for state, end in enumerate(ends):
        vddc, code = read_back(read_params(folder, f"op_{state}.txt"))
        if vddc < CORE_POWERED_V or abs(code - state % 16) > CODE_ERROR:
            raise ValueError(f"state {state}: operating point VDDC {vddc:g} V, code {code:g}")
        off = read_params(folder, f"off_{state}.txt")
        if off["vddc"] > TANK_VDDC_SHARE * vdd or off["bias_error"] > HOLD_ERROR_V:
            raise ValueError(f"state {state}: tank state VDDC {off['vddc']:g} V, bank lines off by {off['bias_error']:g} V")
        f0 = measure.average_frequency(t, vd, end=end, cycles=CYCLES)
        notes = [f"state {state}", f"code {state % 16}", f"F0 {f0 * 1e-9:.4f} GHz"]
        for side in ("p", "n"):
            for name, value in source_alignments(folder, side, state, f0).items():
                place = f"state {state} (code {state % 16}) side {side}"
                if isinstance(value, str):
                    undefined[name].append(f"{place}: {value}")
                    notes.append(f"{side} {name} undefined")
                    continue
                found[name].append(value)
                places[name].append(place)
                notes.append(f"{side} {name} {value.tank / f0:.3f} to {value.loaded / f0:.3f} F0")
            key, harmonic = CM_HARMONIC[side]
            op_dm, op_cm = operating_point_peaks(folder, side, state, f0)
            op_errors["dm3"].append(measure.error_pct(op_dm, 3 * f0))
            if op_cm is not None:
                op_errors[key].append(measure.error_pct(op_cm, harmonic * f0))
        print("# " + ", ".join(notes))
    for key in ("dm3", "cm2", "cm4"):
        for line in undefined[key]:
            print(f"# {key} undefined, {line}")
        if undefined[key]:
            continue
        worst, index = measure.worst_alignment(found[key])
        print(f"# {key} worst at {places[key][index]}")
        emit(f"{key}_err_pct", worst.total)
        emit(f"{key}_measured_pct", worst.measured)
        emit(f"{key}_bound_pct", worst.bound)
    # the enabled operating point's response, for information
    emit("dm3_op_peak_err_pct", measure.worst_max(op_errors["dm3"])[0])
    for key in ("cm2", "cm4"):
        missing = len(ends) - len(op_errors[key])
        if missing:
            print(f"# {key} operating point: no peak at {missing} states")
        else:
            emit(f"{key}_op_err_pct", measure.worst_max(op_errors[key])[0])


def check_noise_point(params):
    """The VDDC noise deck's operating point: ramp latch set (reset, it leaves
    the header off and VDDC unregulated), and the same VDDC when solved again
    after the noise analysis."""
    if params["done"] < params["vdd"] / 2:
        raise ValueError("the operating point has the ramp latch reset")
    if abs(params["vddc_again"] - params["vddc"]) > 1e-4:
        raise ValueError(f"VDDC {params['vddc']} V at the operating point but {params['vddc_again']} V "
                         "after the noise analysis")


def vddc_noise(folder):
    params = read_params(folder)
    check_noise_point(params)
    emit("vddc_v", params["vddc"])
    vddcnoise.post(folder, emit)


BENCHES = {
    "loop": loop,
    "vddc_noise": vddc_noise,
    "harmonics": harmonics,
    "tuning": tuning,
    "top": top,
    "startup": startup,
    "wakeup": wakeup,
    "buffer": buffer,
    "powerdown": powerdown,
    "modes": modes,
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
