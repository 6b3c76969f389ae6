# ==========================================================================
# pnbench.py   phase-noise estimate of the running macro
# ==========================================================================
"""Command bench pn: an ISF phase-noise estimate of the whole macro at
$SIGNOFF_CODE and VTUNE 0.6 V.

    python3 -m ortank.pnbench [--mirror]

It writes and runs its decks in $SIGNOFF_DIR, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, and prints ``name = number`` lines. The figures are an
estimate (ortank.isf): the ISFs come from charge injection in two transient
runs of the macro, the device noise from .noise at the operating points of
one cycle. --mirror also injects at TN, to compare its ISF with TP's shifted
by half a cycle. Any failed simulation or measurement exits non-zero.
"""

from __future__ import annotations

import glob
import math
import os
import re
import resource
import subprocess
import sys
import textwrap
from typing import NamedTuple

import numpy as np

from ortank import isf, measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---- time grid ----------------------------------------------------------------
# Reference and perturbed runs take the same fixed 2 ps step (trtol=1000 keeps
# the truncation error from cutting it) and carry the same PWL breakpoints, so
# their grids match and the truncation errors cancel in the crossing delays.
STEP = 2e-12
START_AT = 100e-12            # start pulse, 20 ps between TN and TP
START_WIDTH = 20e-12
START_CHARGE = 0.6e-12        # about 1.28 V peak of TP - TN at once (tt, code 8)

# ---- injection schedule ----------------------------------------------------------
# After the start pulse the amplitude is within 2% of its final value at
# 0.5 ns, and VDDC drifts for some 3 ns more; the drift is common to both
# runs, so the injections start when the short run that gives the period ends.
PRE_RUN = 2.5e-9
# Settling, measured at tt, code 8 with one injection every 20 cycles: the
# shift of a charge at TP reached its final value within 0.5% after 3 cycles,
# one at SP1 within 1% after 3 cycles and then crept on by about 0.4% a cycle
# while VDDC recovered. Each injection gets 4 cycles and is read over the
# last 2, which averages out a two-cycle beat of the 2 ps grid against the
# period. 52 injections then take 23 ns.
#
# The period from the short run is some 0.3% short while VDDC settles, which
# took 0.35 cycle off the train's phase sweep at tt, code 8 and left a gap of
# 139 degrees. Each node's phases therefore step by SWEEP / PHASES, so that a
# drift of up to 0.4 cycle either way still covers the cycle with gaps under
# 50 degrees; the phases are read from the perturbed run in any case.
SWEEP = 1.4
SETTLE_CYCLES = 4
READ_CYCLES = 2
GUARD = 12e-12                # window end before the next pulse starts
PULSE_HALF = 4e-12            # triangular pulse, 8 ps at its base
# Sixteen phases a node, fitted to the fifth harmonic: at fast, code 8 the
# fit's own samples lay within 1.6% of its peak at each node, so more phases
# would buy little for the 0.45 ns of transient that each one costs.
PHASES = 16
HARMONICS = 5

# Charge of an injection at each node, 1 to 10% of its q_max. The signs
# alternate, because part of each charge reaches VDDC and its slow recovery
# would otherwise add up over the train. Injections at TP with the opposite
# sign at LINEAR_PHASES show the shift is linear in the charge; odd and even
# phases alternate, so that these too leave no net charge. The drift of the
# neighbouring injections adds about 1% of the peak to every reading, so the
# check is an upper bound (failure log, entry 49).
CHARGE = {"tp": 6e-15, "sp1": 15e-15, "sn1": 15e-15, "tn": 6e-15,
          "vddc": 30e-15, "xcore.vgp": 3e-15, "xcore.vgn": 3e-15}
LINEAR_PHASES = (0, 5, 8, 13)

# Nodes injected in every run. The mirrored nodes take their partner's ISF
# half a cycle on; further nodes are added here as more injections of the
# same transient.
NODES = ("tp", "sp1", "sn1")
MIRROR = {"tn": "tp", "sp2": "sp1", "sn2": "sn1"}

# ---- noise ---------------------------------------------------------------------------
NOISE_PHASES = 32
NOISE_SWEEP = (5, 1e3, 1e10)  # points a decade, from, to
OFFSETS = (1e6, 10e6)
CMIM_PER_AREA = 1.5e-3        # F/m^2, the kit's cap_cmim (24 fF at 4 um by 4 um)

NOTE = ("Phase-noise estimate: ISFs by charge injection in two transient runs, device noise "
        "from .noise at the operating points of one cycle; not a periodic noise analysis. "
        "Sources in: pair channels (white and flicker, cyclostationary), coil series "
        "resistances (each as a Norton current across its own inductance), bank switches "
        "(through their MIMs), bank and varactor feed resistors (bounded at the tank node). "
        "Sources not in: VDDC noise through pushing (header, driver and bias), the 5 kohm "
        "on VTUNE through the tuning gain, varactor channels, the buffer and detector "
        "loads, the cap_cmim series resistors, the code drivers and bank lines, and the "
        "slow phase drift while VDDC recovers from a charge at the source nodes.")


class SimError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# environment


class Setup(NamedTuple):
    folder: str
    header: str
    netlist: str
    code: int
    vdd: float
    temp: float
    corner: str


def environment() -> Setup:
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CODE", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise ValueError(f"{', '.join(missing)} not set")
    env = os.environ
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[name]):
            raise ValueError(f"{name} {env[name]} does not exist")
    code = measure._number(env["SIGNOFF_CODE"], "SIGNOFF_CODE")
    if code != int(code) or not 0 <= code <= 15:
        raise ValueError(f"SIGNOFF_CODE {code} is not a code of 0 to 15")
    return Setup(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], int(code),
                 measure._number(env["SIGNOFF_VDD"], "SIGNOFF_VDD"),
                 measure._number(env["SIGNOFF_TEMP"], "SIGNOFF_TEMP"), env["SIGNOFF_CORNER"])


def write_spiceinit(setup: Setup):
    """ngspice reads .spiceinit from the run folder: the kit's OSDI models,
    found beside the model files that the header names."""
    with open(setup.header, encoding="utf-8") as fh:
        models = re.search(r"^\.lib\s+(\S+)/cornerMOSlv\.lib", fh.read(), re.M)
    if models is None:
        raise ValueError(f"{setup.header} has no .lib line of cornerMOSlv.lib")
    osdi = sorted(glob.glob(os.path.join(os.path.dirname(models.group(1)), "osdi", "*.osdi")))
    if not osdi:
        raise ValueError("the kit has no OSDI models beside its model files")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    with open(os.path.join(setup.folder, ".spiceinit"), "w", encoding="utf-8") as fh:
        fh.write("\n".join(lines) + "\n")


def ngspice(folder, deck, name):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w", encoding="utf-8") as fh:
        fh.write(deck)
    with open(os.path.join(folder, name + ".log"), "w", encoding="utf-8") as log:
        done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    text = open(os.path.join(folder, name + ".log"), encoding="utf-8", errors="replace").read()
    if done.returncode != 0:
        raise SimError(f"{name}: ngspice exited with {done.returncode}")
    for pattern in (r"^\s*Error", r"timestep too small", r"simulation\(s\) aborted",
                    r"no simulations run", r"doAnalyses: "):
        found = re.search(pattern, text, re.M | re.I)
        if found:
            raise SimError(f"{name}: ngspice log holds {found.group(0).strip()!r}")
    if f"{name}-done" not in text:
        raise SimError(f"{name}: ngspice stopped before the end of its control block")


def read_table(path, names):
    """Columns of a wr_singlescale wrdata file with wr_vecnames, by name."""
    data = measure.read_wrdata(path, pairs=False)
    with open(path, encoding="utf-8") as fh:
        header = fh.readline().split()
    if len(header) != data.shape[1]:
        raise ValueError(f"{path}: header names {len(header)} columns of {data.shape[1]}")
    index = {name.lower(): k for k, name in enumerate(header)}
    out = {}
    for name in names:
        key = name.lower()
        if key not in index:
            raise ValueError(f"{path}: no column {name}")
        out[name] = data[:, index[key]]
    return out


# --------------------------------------------------------------------------
# the netlist's noisy devices


class Device(NamedTuple):
    name: str       # instance in the core or coils
    kind: str       # pmos, nmos, switch, poly
    line: str       # instance line with its own node names
    nodes: tuple    # (first, second, ...) terminals as saved vectors


# ports of ortank_core as the macro connects them (cells/ortank.sp)
CORE_PORTS = {"tp": "xdut.tp", "tn": "xdut.tn", "sp1": "xdut.sp1", "sp2": "xdut.sp2",
              "sn1": "xdut.sn1", "sn2": "xdut.sn2", "vtune": "vtunem",
              "d0": "xdut.d0", "d1": "xdut.d1", "d2": "xdut.d2", "d3": "xdut.d3",
              "db0": "xdut.db0", "db1": "xdut.db1", "db2": "xdut.db2", "db3": "xdut.db3",
              "vgb": "vssm", "vdd": "xdut.vddl", "vss": "vssm"}
TANK = {"xdut.tp", "xdut.tn"}
SOURCES = {"xdut.sp1", "xdut.sp2", "xdut.sn1", "xdut.sn2"}


def subckt_lines(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.M | re.S | re.I)
    if match is None:
        raise ValueError(f"the netlist has no subcircuit {name}")
    joined = re.sub(r"\n\+", " ", match.group(0))
    return [line.split(";")[0].strip() for line in joined.splitlines()[1:-1]
            if line.strip() and not line.lstrip().startswith("*")]


def core_devices(netlist_text):
    """Pairs, bank switches and poly resistors of ortank_core, by their
    connections (the extracted core renames its devices)."""
    def top(node):
        node = node.lower()
        return CORE_PORTS.get(node, f"xdut.xcore.{node}")

    devices = []
    caps = {}
    for line in subckt_lines(netlist_text, "ortank_core"):
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("x"):
            continue
        model = next((w for w in words[1:] if w.startswith(("sg13_", "rppd", "rsil", "cap_cmim"))), None)
        if model is None:
            continue
        nodes = words[1:words.index(model)]
        mapped = tuple(top(n) for n in nodes)
        params = dict(w.split("=", 1) for w in words if "=" in w)
        if model == "cap_cmim":
            area = _si(params["w"]) * _si(params["l"]) * float(params.get("m", 1))
            caps[frozenset(mapped)] = CMIM_PER_AREA * area
            continue
        if model in ("rppd", "rsil"):
            devices.append(Device(words[0], "poly", line, mapped))
            continue
        d, g, s, b = mapped
        if d == s:
            continue   # dummies and varactors: source and drain on one node
        if {d, s} <= TANK | SOURCES and g in TANK:
            kind = "pmos" if "pmos" in model else "nmos"
        elif "nmos" in model and g.startswith("xdut.d"):
            kind = "switch"
        else:
            raise ValueError(f"ortank_core device {words[0]} is not a pair device or bank switch")
        devices.append(Device(words[0], kind, line, mapped))
    counts = {k: sum(d.kind == k for d in devices) for k in ("pmos", "nmos", "switch", "poly")}
    if counts["pmos"] != 2 or counts["nmos"] != 2 or counts["switch"] != 4 or counts["poly"] < 8:
        raise ValueError(f"ortank_core gives {counts} noisy devices, expected 2, 2, 4 and 10")
    return devices, caps


def coil_values(netlist_text):
    """Inductance and series resistance of each coil element, by name."""
    values = {}
    for line in subckt_lines(netlist_text, "ortank_coils"):
        words = line.split()
        if words[0][0].lower() in "lr":
            values[words[0].upper()] = _si(words[3])
    return values


def _si(text):
    value = re.fullmatch(r"([0-9.eE+-]+)(meg|[fpnumk]?)", text.lower())
    if value is None:
        raise ValueError(f"cannot read {text!r}")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6}[value.group(2)]
    return float(value.group(1)) * scale


# --------------------------------------------------------------------------
# macro decks


class Injection(NamedTuple):
    node: str       # node inside the macro instance, without xdut.
    time: float     # pulse centre, s
    charge: float   # C, signed
    group: str      # isf, linear or mirror


def ports_text():
    """benches/ports.inc without its copies of the leaf cells, which the
    sign-off netlist supplies."""
    with open(os.path.join(ROOT, "benches", "ports.inc"), encoding="utf-8") as fh:
        lines = fh.read().splitlines()
    kept = [line for line in lines if not re.match(r"\.include\s+\$ROOT/cells/ortank_", line)]
    if len(lines) - len(kept) != 10:
        raise ValueError("benches/ports.inc no longer includes the ten leaf cells")
    return "\n".join(kept)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def macro_deck(setup, title, stop, injections, scale, saves, out, first=(), extra=()):
    """Whole macro from its own operating point with TP equal to TN, started
    by a charge pulse between TN and TP. scale 0 gives the reference: the
    injection sources stay with the same breakpoints and no charge. first
    goes ahead of the header (a seed, which ngspice takes from its first
    .option), extra after the injections."""
    amp = START_CHARGE / START_WIDTH
    start = [(0.0, 0.0), (START_AT, 0.0), (START_AT + STEP, amp), (START_AT + START_WIDTH, amp),
             (START_AT + START_WIDTH + STEP, 0.0)]
    lines = [f"* ortank pn: {title}", *first,
             f".include {setup.header}",
             f".include {setup.netlist}",
             f".include {ROOT}/cells/ortank.sp",
             ports_text(),
             f".param code={setup.code} vtune=0.6 warm=1 warm_q=0",
             f".param vdd={setup.vdd}",
             "",
             "* ---- start pulse, about the running charge of the tank ----------------------",
             f"istart    xdut.tn  xdut.tp  {pwl(start)}",
             "",
             "* ---- charge injections -------------------------------------------------------"]
    for node in sorted({inj.node for inj in injections}):
        points = [(0.0, 0.0)]
        for inj in sorted((i for i in injections if i.node == node), key=lambda i: i.time):
            peak = scale * inj.charge / PULSE_HALF
            points += [(inj.time - PULSE_HALF, 0.0), (inj.time, peak), (inj.time + PULSE_HALF, 0.0)]
        lines.append(f"iinj_{node.replace('.', '_')} 0 xdut.{node} {pwl(points)}")
    lines += list(extra)
    lines += ["",
              ".option trtol=1000",
              ".save " + " ".join(f"v({s})" for s in saves),
              f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
              ".control",
              "set num_threads=1",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {out}.txt " + " ".join(f"v({s})" for s in saves),
              f"echo {out}-done",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def run_macro(setup, name, stop, injections, scale, saves, first=(), extra=()):
    ngspice(setup.folder, macro_deck(setup, name, stop, injections, scale, saves, name, first, extra), name)
    cols = read_table(os.path.join(setup.folder, name + ".txt"), ["time"] + [f"v({s})" for s in saves])
    t = cols["time"]
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{name}: time does not increase")
    return t, {s: cols[f"v({s})"] for s in saves}


def grid(t):
    return round(t / STEP) * STEP


def schedule(anchor, period, nodes, mirror):
    """Injection times: each SETTLE_CYCLES cycles plus the step to its target
    phase, nodes interleaved so that each node's phases step by 1/PHASES."""
    targets = []
    for p in range(PHASES):
        for m, node in enumerate(nodes):
            targets.append((node, SWEEP * (p + m / len(nodes)) / PHASES, (-1) ** p * CHARGE[node], "isf"))
    for p in LINEAR_PHASES:
        targets.append(("tp", p / PHASES, -(-1) ** p * CHARGE["tp"], "linear"))
    if mirror:
        for p in range(PHASES):
            targets.append(("tn", SWEEP * p / PHASES, (-1) ** p * CHARGE["tn"], "mirror"))
    out = []
    when, phase = anchor, 0.0
    for node, target, charge, group in targets:
        when += (SETTLE_CYCLES + (target - phase) % 1.0) * period
        phase = target
        out.append(Injection(node, grid(when), charge, group))
    return out


# --------------------------------------------------------------------------
# ISFs from the two runs


class NodeIsf(NamedTuple):
    node: str
    h: isf.Isf          # rad/C
    qmax: float         # C
    phases: np.ndarray
    samples: np.ndarray  # rad/C


def measure_isfs(t, ref, pert, injections, period):
    """h of every injected node, its q_max from the injected charge over the
    node's voltage step and its swing, and the groups' samples."""
    vr = ref["xdut.tp"] - ref["xdut.tn"]
    vp = pert["xdut.tp"] - pert["xdut.tn"]
    times = np.array([i.time for i in injections])
    charges = np.array([i.charge for i in injections])
    phases, h = isf.injected_isf(t, vr, vp, times, charges, 1.0, READ_CYCLES * period, GUARD)
    found = {}
    for group in ("isf", "mirror"):
        for node in sorted({i.node for i in injections if i.group == group}):
            pick = np.array([i.group == group and i.node == node for i in injections])
            steps = []
            for inj in (i for i in injections if i.group == group and i.node == node):
                before = np.searchsorted(t, inj.time - PULSE_HALF)
                after = np.searchsorted(t, inj.time + PULSE_HALF + STEP)
                jump = (pert["xdut." + node][after] - ref["xdut." + node][after]) - \
                       (pert["xdut." + node][before] - ref["xdut." + node][before])
                steps.append(inj.charge / jump)
            capacitance = float(np.median(steps))
            if not capacitance > 0:
                raise ValueError(f"node {node}: the injected charge gives a negative voltage step")
            cycle = (t >= times[0] - period) & (t < times[0])
            swing = 0.5 * float(np.ptp(ref["xdut." + node][cycle]))
            found[node] = NodeIsf(node, isf.fit_isf(phases[pick], h[pick], HARMONICS),
                                  capacitance * swing, phases[pick], h[pick])
    linear = np.array([i.group == "linear" for i in injections])
    spread = isf.nonlinearity_pct(found["tp"].h, phases[linear], h[linear]) if linear.any() else None
    return found, spread


def node_h(found, node):
    """h(x) of a node as a function, mirrored from its partner when it was
    not injected itself."""
    key = node.replace("xdut.", "")
    if key in found:
        return found[key].h
    if key in MIRROR and MIRROR[key] in found:
        return found[MIRROR[key]].h.shifted(math.pi)
    raise ValueError(f"no ISF for node {node}")


# --------------------------------------------------------------------------
# device noise at the cycle's operating points


def noise_deck(setup, devices, voltages, phases):
    """.noise of each device alone, its terminals held by sources at the
    voltages of each phase sample, its short-circuit current read through a
    0 V source into a 1 ohm transresistance. Pairs at every phase, the
    stationary devices once at their mean voltages."""
    lines = [f"* ortank pn: device noise at the cycle's operating points",
             f".include {setup.header}",
             "vin in 0 dc 0 ac 1",
             "rin in 0 1"]
    for k, dev in enumerate(devices):
        words = dev.line.split()
        count = len(dev.nodes)
        local = [f"m{k}"] + [f"n{k}_{i}" for i in range(1, count)]
        lines.append(" ".join([f"x{k}"] + local + words[1 + count:]))
        for i in range(count):
            lines.append(f"v{k}_{i} n{k}_{i} 0 dc {np.mean(voltages[dev.nodes[i]]):.6f}")
        lines.append(f"vm{k} n{k}_0 m{k} 0")
        lines.append(f"h{k} o{k} 0 vm{k} 1")
    sweep = f"dec {NOISE_SWEEP[0]} {NOISE_SWEEP[1]:g} {NOISE_SWEEP[2]:g}"
    # KLU breaks .noise, so the sparse solver is named. Each noise analysis
    # leaves two plots, the spectra in the first of them.
    lines += [".option sparse", ".control", "set num_threads=1", "set appendwrite"]
    count = 0

    def analyse(k):
        nonlocal count
        count += 1
        return [f"noise v(o{k}) vin {sweep}", f"wrdata noise_{k}.txt noise{2 * count - 1}.onoise_spectrum"]

    for k, dev in enumerate(devices):
        if dev.kind in ("switch", "poly"):
            lines += analyse(k)
    for j in range(len(phases)):
        for k, dev in enumerate(devices):
            if dev.kind in ("pmos", "nmos"):
                lines += [f"alter v{k}_{i} dc = {voltages[dev.nodes[i]][j]:.6f}" for i in range(len(dev.nodes))]
        for k, dev in enumerate(devices):
            if dev.kind in ("pmos", "nmos"):
                lines += analyse(k)
    lines += ["echo noise-done", ".endc", ".end", ""]
    return "\n".join(lines)


def read_noise(folder, k, blocks):
    """(frequencies, PSD in A^2/Hz with one row per block) of device k."""
    data = measure.read_wrdata(os.path.join(folder, f"noise_{k}.txt"), ncols=2, pairs=False)
    if data.shape[0] % blocks:
        raise ValueError(f"noise_{k}.txt: {data.shape[0]} rows for {blocks} sweeps")
    data = data.reshape(blocks, -1, 2)
    f = data[0, :, 0]
    if np.any(data[:, :, 0] != f):
        raise ValueError(f"noise_{k}.txt: the sweeps differ in frequency")
    return f, data[:, :, 1] ** 2


def split_noise(f, psd):
    """White level and flicker part of PSD rows: the white level is the top
    point less the 1/f part that the decade below it shows."""
    top = int(np.argmin(np.abs(f - f[-1] / 10.0)))
    if not math.isclose(f[top], f[-1] / 10.0, rel_tol=1e-6):
        raise ValueError("the noise sweep lacks the decade below its top")
    white = psd[:, -1] - (psd[:, top] - psd[:, -1]) / 9.0
    if np.any(white <= 0):
        raise ValueError("a device's white noise is not positive")
    return white, np.clip(psd - white[:, None], 0.0, None)


def at_offsets(f, psd, fm):
    """PSD rows interpolated in log-log at the offsets fm."""
    return np.exp(np.array([np.interp(np.log(fm), np.log(f), np.log(np.maximum(row, 1e-300))) for row in psd]))


# --------------------------------------------------------------------------
# phase-noise sum


def coupling(caps, node):
    """(tank node, capacitance) of the MIM between node and TP or TN."""
    for pair, value in caps.items():
        if node in pair and pair & TANK and node not in TANK:
            return next(iter(pair & TANK)), value
    raise ValueError(f"no MIM couples {node} to the tank")


def contributions(setup, found, devices, caps, coils, f, psd, f0, fm):
    """L(fm) of every source, white and flicker, by group."""
    kelvin = setup.temp + 273.15
    x = isf.sample_grid(NOISE_PHASES)
    out = {}

    def add(group, white, flicker):
        w, fl = out.get(group, (0.0, 0.0))
        out[group] = (w + white, fl + flicker)

    for k, dev in enumerate(devices):
        white, flick = split_noise(f, psd[k])
        if dev.kind in ("pmos", "nmos"):
            d, _, s, _ = dev.nodes
            h = node_h(found, d)(x) - node_h(found, s)(x)
            add(dev.kind, isf.white_l(h, white, fm), isf.flicker_l(h, at_offsets(f, flick, fm), fm))
        elif dev.kind == "switch":
            # Channel noise between the bit's plates reaches the tank through
            # the two series MIMs. The on resistance is taken from the noise
            # itself, 4kT/S, as for any conductance at zero drain voltage.
            d, _, s, _ = dev.nodes
            tank_d, ca = coupling(caps, d)
            tank_s, cb = coupling(caps, s)
            ron = 4.0 * isf.BOLTZMANN * kelvin / white[0]
            h = node_h(found, tank_d)(x) - node_h(found, tank_s)(x)

            def share(freq, ron=ron, ca=ca, cb=cb, level=white[0]):
                w = 2.0 * math.pi * freq
                return level * abs(ron / (ron + 1.0 / (1j * w * ca) + 1.0 / (1j * w * cb))) ** 2
            add("switch", isf.stationary_white_l(h, share, f0, fm), 0.0 * fm)
        else:
            # Feed resistors, bounded by taking their whole current at the
            # tank node that their MIM couples to. The kit's rppd and rsil
            # give 4kTR in .noise (tests/cases/poly_noise.sp).
            linked = [n for n in dev.nodes if any(n in c and c & TANK for c in caps)]
            if not linked:
                raise ValueError(f"poly resistor {dev.name} couples to no tank node")
            tank, _ = coupling(caps, linked[0])
            h = node_h(found, tank)(x)
            add("poly", isf.white_l(h, np.full(x.size, white[0]), fm), 0.0 * fm)

    # coils' series resistances as Norton currents across their own inductance
    for res, ind, nodes in (("R1", "L1", ("xdut.tp", "xdut.tn")),
                            ("R2A", "L2A", ("xdut.sp1",)), ("R2B", "L2B", ("xdut.sp2",)),
                            ("R3A", "L3A", ("xdut.sn1",)), ("R3B", "L3B", ("xdut.sn2",)),
                            ("R2C", "L2C", ("xdut.sp1", "xdut.sp2", "common")),
                            ("R3C", "L3C", ("xdut.sn1", "xdut.sn2", "common"))):
        r, l = coils[res], coils[ind]
        if nodes[-1] == "common":
            h = 0.5 * (node_h(found, nodes[0])(x) + node_h(found, nodes[1])(x))
            l += 0.5 * coils[ind[:2] + "A"]
        elif len(nodes) == 2:
            h = node_h(found, nodes[0])(x) - node_h(found, nodes[1])(x)
        else:
            h = node_h(found, nodes[0])(x)

        def spectrum(freq, r=r, l=l):
            return 4.0 * isf.BOLTZMANN * kelvin * r / (r ** 2 + (2.0 * math.pi * freq * l) ** 2)
        add("coil_" + ind[:2].lower(), isf.stationary_white_l(h, spectrum, f0, fm), 0.0 * fm)
    return out


# --------------------------------------------------------------------------
# bench


class Estimate(NamedTuple):
    setup: Setup
    found: dict          # node ISFs
    spread: float | None  # nonlinearity, percent
    devices: list
    caps: dict
    coils: dict
    f: np.ndarray        # .noise frequencies
    spectra: list        # PSD rows of each device
    f0: float
    t: np.ndarray        # reference run
    ref: dict
    stop: float


def estimate(setup, mirror=False) -> Estimate:
    """ISFs, operating points and device noise of one run."""
    write_spiceinit(setup)
    with open(setup.netlist, encoding="utf-8") as fh:
        netlist = fh.read()
    devices, caps = core_devices(netlist)
    coils = coil_values(netlist)

    # period and phase anchor
    t, pre = run_macro(setup, "pre", PRE_RUN, [], 0.0, ["xdut.tp", "xdut.tn"])
    rising = measure.rising_crossings(t, pre["xdut.tp"] - pre["xdut.tn"])
    if rising.size < 8:
        raise ValueError("the pre-run oscillates for fewer than 8 cycles")
    period = float(np.mean(np.diff(rising[-5:])))
    injections = schedule(rising[-1], period, NODES, mirror)
    stop = grid(injections[-1].time + (SETTLE_CYCLES + 1) * period)

    # reference and perturbed runs
    saves = sorted({n for d in devices for n in d.nodes} | {"xdut." + i.node for i in injections})
    t, ref = run_macro(setup, "ref", stop, injections, 0.0, saves)
    t_pert, pert = run_macro(setup, "pert", stop, injections, 1.0,
                             sorted({"xdut.tp", "xdut.tn"} | {"xdut." + i.node for i in injections}))
    if t.size != t_pert.size or np.any(t != t_pert):
        raise ValueError("the reference and perturbed runs differ in their time grid")
    found, spread = measure_isfs(t, ref, pert, injections, period)

    # operating points of one reference cycle in the middle of the train
    vd = ref["xdut.tp"] - ref["xdut.tn"]
    rising = measure.rising_crossings(t, vd)
    middle = int(np.searchsorted(rising, 0.5 * (injections[0].time + stop)))
    t0, cycle = rising[middle], rising[middle + 1] - rising[middle]
    x = isf.sample_grid(NOISE_PHASES)
    sample = t0 + x / (2.0 * math.pi) * cycle
    voltages = {n: np.interp(sample, t, ref[n]) for n in saves}
    ngspice(setup.folder, noise_deck(setup, devices, voltages, x), "noise")
    spectra = []
    f = None
    for k, dev in enumerate(devices):
        blocks = NOISE_PHASES if dev.kind in ("pmos", "nmos") else 1
        f, rows = read_noise(setup.folder, k, blocks)
        spectra.append(rows)
    return Estimate(setup, found, spread, devices, caps, coils, f, spectra, 1.0 / cycle, t, ref, stop)


def run(mirror=False):
    setup = environment()
    est = estimate(setup, mirror)
    found, spread, f, f0 = est.found, est.spread, est.f, est.f0
    fm = f[f <= 1e8]
    sweep = np.unique(np.concatenate((fm, OFFSETS)))
    parts = contributions(setup, found, est.devices, est.caps, est.coils, f, est.spectra, f0, sweep)
    white = sum(w for w, _ in parts.values())
    flicker = sum(fl for _, fl in parts.values())
    total = white + flicker
    at = {fo: int(np.flatnonzero(np.isclose(sweep, fo))[0]) for fo in OFFSETS}

    for line in textwrap.wrap(NOTE, 86):
        print("# " + line)
    write_curve(os.path.join(setup.folder, "pn_curve.txt"), sweep, white, flicker, parts)
    emit("pn1m_dbc", isf.db(total[at[1e6]]))
    emit("pn10m_dbc", isf.db(total[at[10e6]]))
    emit("corner_khz", isf.corner(sweep, white, flicker) * 1e-3)
    for group in sorted(parts):
        w, fl = parts[group]
        emit(f"share_{group}_pct", 100.0 * (w[at[1e6]] + fl[at[1e6]]) / total[at[1e6]])
    emit("f0_ghz", f0 * 1e-9)
    for node, item in sorted(found.items()):
        emit(f"qmax_{node.replace('xcore.', '')}_fc", item.qmax * 1e15)
        gamma = isf.Isf(item.h.a * item.qmax, item.h.b * item.qmax)
        emit(f"isf_rms_{node.replace('xcore.', '')}", gamma.rms)
        emit(f"isf_dc_{node.replace('xcore.', '')}", gamma.dc)
    if spread is not None:
        emit("isf_nonlinearity_pct", spread)
    if mirror:
        ref_h = found["tp"].h.shifted(math.pi)
        grid_x = np.linspace(0.0, 2.0 * math.pi, 361)
        peak = np.max(np.abs(ref_h(grid_x)))
        emit("mirror_err_pct", 100.0 * np.max(np.abs(found["tn"].h(grid_x) - ref_h(grid_x))) / peak)
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# CPU {sum(u.ru_utime + u.ru_stime for u in used):.1f} s, of which ngspice "
          f"{used[1].ru_utime + used[1].ru_stime:.1f} s")


def write_curve(path, sweep, white, flicker, parts):
    """Estimate against offset, total, white, flicker and each group, in dBc/Hz."""
    groups = sorted(parts)
    columns = [sweep, isf.db(white + flicker), isf.db(white), isf.db(flicker)]
    columns += [isf.db(parts[g][0] + parts[g][1]) for g in groups]
    with open(path, "w", encoding="utf-8") as fh:
        fh.write("offset_hz total white flicker " + " ".join(groups) + "\n")
        for row in zip(*columns):
            fh.write(" ".join(f"{value:.6g}" for value in row) + "\n")


def emit(name, value):
    print(f"{name} = {measure._number(value, name):.5g}")


def main(argv):
    mirror = "--mirror" in argv[1:]
    unknown = [a for a in argv[1:] if a != "--mirror"]
    if unknown:
        print(f"pnbench: unknown arguments {unknown}", file=sys.stderr)
        return 2
    try:
        run(mirror)
    except (ValueError, SimError, OSError) as err:
        print(f"pnbench: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
