# ==========================================================================
# pncross.py   white phase noise from noise in transient
# ==========================================================================
"""Cross-check of the pn bench's white phase noise, outside CI.

    python3 -m ortank.pncross

Run as a command bench (make pn_crosscheck, tt, code 8). It makes the pn
bench's estimate, then injects white noise currents sized from its .noise
results into the same places as seeded trrandom sources: each pair device's
cycle-averaged channel noise between its drain and source, and 4kT/R across
each coil's series resistance. The phase of each seeded run against a
noiseless reference on the same grid diffuses as D t, and L(fm) is
D / (2 pi fm)^2. The ISF estimate for the same stationary sources
is printed beside it.
"""

from __future__ import annotations

import concurrent.futures
import math
import sys

import numpy as np

from ortank import isf, measure, pnbench

SEEDS = (11, 12, 13, 14, 15, 16)
HOLD = 4e-12          # trrandom sample time, flat to 3F0 within 4%
LENGTH = 40e-9        # noisy run after the pre-run's length
LAGS = (2e-9, 4e-9, 8e-9)
SPACING = 0.5e-9      # phase read every so often
OFFSET = 10e6

COIL_PORTS = {"tp": "xdut.tp", "tn": "xdut.tn", "sp1": "xdut.sp1", "sp2": "xdut.sp2",
              "vddc": "xdut.vddc", "sn1": "xdut.sn1", "sn2": "xdut.sn2", "vss": "vssm"}


def coil_resistors(netlist):
    """(name, node, node, ohms) of each series resistance of ortank_coils."""
    found = []
    for line in pnbench.subckt_lines(netlist, "ortank_coils"):
        words = line.split()
        if words[0][0].lower() == "r":
            nodes = [COIL_PORTS.get(n.lower(), f"xdut.xcoils.{n.lower()}") for n in words[1:3]]
            found.append((words[0].upper(), nodes[0], nodes[1], pnbench._si(words[3])))
    if len(found) != 7:
        raise ValueError(f"ortank_coils holds {len(found)} resistors, expected 7")
    return found


def sources(est, kelvin, scale):
    """trrandom current sources; a one-sided PSD S held for HOLD takes a
    standard deviation of sqrt(S / (2 HOLD))."""
    lines = ["", "* ---- white noise currents, seeded --------------------------------------------"]
    for k, dev in enumerate(est.devices):
        if dev.kind not in ("pmos", "nmos"):
            continue
        white, _ = pnbench.split_noise(est.f, est.spectra[k])
        sigma = scale * math.sqrt(float(np.mean(white)) / (2.0 * HOLD))
        lines.append(f"inoise_{dev.name.lower()} {dev.nodes[0]} {dev.nodes[2]} "
                     f"trrandom(2 {HOLD:.3e} 0 {sigma:.6e} 0)")
    with open(est.setup.netlist, encoding="utf-8") as fh:
        netlist = fh.read()
    for name, a, b, ohms in coil_resistors(netlist):
        sigma = scale * math.sqrt(4.0 * isf.BOLTZMANN * kelvin / ohms / (2.0 * HOLD))
        lines.append(f"inoise_{name.lower()} {a} {b} trrandom(2 {HOLD:.3e} 0 {sigma:.6e} 0)")
    return lines


def isf_estimate(est, kelvin):
    """White L(OFFSET) of the injected set by the ISF: pairs with their
    cycle-averaged PSD, coils as the pn bench takes them."""
    x = isf.sample_grid(pnbench.NOISE_PHASES)
    total = 0.0
    for k, dev in enumerate(est.devices):
        if dev.kind in ("pmos", "nmos"):
            white, _ = pnbench.split_noise(est.f, est.spectra[k])
            h = pnbench.node_h(est.found, dev.nodes[0])(x) - pnbench.node_h(est.found, dev.nodes[2])(x)
            total += float(isf.white_l(h, np.full(x.size, np.mean(white)), OFFSET)[0])
    parts = pnbench.contributions(est.setup, est.found, est.devices, est.caps, est.coils, est.f,
                                  est.spectra, est.f0, np.array([OFFSET]))
    coils = sum(float(w[0]) for name, (w, _) in parts.items() if name.startswith("coil_"))
    cyclo = sum(float(parts[name][0][0]) for name in ("pmos", "nmos"))
    return total + coils, cyclo + coils


def phase_track(t, ref, run, period, marks):
    vr = ref["xdut.tp"] - ref["xdut.tn"]
    vn = run["xdut.tp"] - run["xdut.tn"]
    return np.array([-2.0 * math.pi / period * isf.timing_shift(t, vr, vn, m - period, m + period)
                     for m in marks])


def diffusion(tracks, lag):
    """D in rad^2/s from disjoint increments over ``lag``."""
    steps = int(round(lag / SPACING))
    increments = np.concatenate([tr[steps::steps] - tr[:-steps:steps] for tr in tracks])
    if increments.size < 10:
        raise ValueError(f"fewer than 10 increments over {lag:g} s")
    return float(np.mean(increments ** 2) / lag), increments.size


def main():
    setup = pnbench.environment()
    kelvin = setup.temp + 273.15
    est = pnbench.estimate(setup)
    estimate, cyclo = isf_estimate(est, kelvin)

    stop = pnbench.grid(pnbench.PRE_RUN + LENGTH)
    saves = ["xdut.tp", "xdut.tn"]

    def one(seed):
        scale = 0.0 if seed is None else 1.0
        name = "noiseless" if seed is None else f"seed{seed}"
        first = [f".option seed={1 if seed is None else seed}"]
        return pnbench.run_macro(setup, name, stop, [], 0.0, saves, first, sources(est, kelvin, scale))

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(one, [None, *SEEDS]))
    t, ref = runs[0]
    rising = measure.rising_crossings(t, ref["xdut.tp"] - ref["xdut.tn"])
    period = float(np.median(np.diff(rising[rising > pnbench.PRE_RUN])))
    marks = np.arange(pnbench.PRE_RUN + 1e-9, stop - 1e-9, SPACING)
    tracks = []
    for (tn, run), seed in zip(runs[1:], SEEDS):
        if tn.size != t.size or np.any(tn != t):
            raise ValueError(f"seed {seed}: the time grid differs from the noiseless run's")
        tracks.append(phase_track(t, ref, run, period, marks))

    print("# white phase noise at 10 MHz: seeded trrandom currents in transient against the")
    print("# ISF estimate of the same stationary sources (pairs at their cycle-averaged PSD,")
    print("# coils' series resistances)")
    print(f"# seeds {', '.join(str(s) for s in SEEDS)}, {LENGTH * 1e9:.0f} ns each after "
          f"{pnbench.PRE_RUN * 1e9:.1f} ns")
    emit("isf_white_10m_dbc", isf.db(estimate))
    emit("isf_white_cyclo_10m_dbc", isf.db(cyclo))
    for lag in LAGS:
        d, count = diffusion(tracks, lag)
        level = d / (2.0 * math.pi * OFFSET) ** 2
        print(f"# lag {lag * 1e9:.0f} ns: {count} increments, D {d:.4g} rad^2/s")
        emit(f"transient_white_10m_lag{lag * 1e9:.0f}ns_dbc", isf.db(level))
    d, _ = diffusion(tracks, LAGS[1])
    emit("difference_db", isf.db(d / (2.0 * math.pi * OFFSET) ** 2) - isf.db(estimate))
    emit("final_rms_mrad", 1e3 * math.sqrt(np.mean([tr[-1] ** 2 for tr in tracks])))


def emit(name, value):
    print(f"{name} = {measure._number(value, name):.5g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, pnbench.SimError, OSError) as err:
        print(f"pncross: {err}", file=sys.stderr)
        sys.exit(1)
