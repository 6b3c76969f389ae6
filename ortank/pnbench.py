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
          "vddc": 2.4e-12, "xcore.vgp": 10e-15, "xcore.vgn": 10e-15}

# VDDC sits on the header switch, a few ohms, and a charge there is gone
# within a cycle or two, too soon for its pushing to be told from its fast
# step (at tt, code 8 two 300 fC charges gave -222 MHz/V with a standard
# error of 158). It takes a 2 mA current for 1.2 ns instead, about 11 cycles,
# and the fit reads its pushing from VDDC's excursion as it is.
VDDC_PULSE = 1.2e-9
LINEAR_PHASES = (0, 5, 8, 13)

# ---- slow nodes ---------------------------------------------------------------------
# VGP and VGN recover over nanoseconds through their feeds, and a gate charge
# also swings VTUNE through the varactors and the bench's 5 kohm, which takes
# longer still: at tt, code 8 the phase was still moving 8 ns after 10 fC at
# VGP. Waiting for that would double the transient, so the slow nodes are
# injected after the ISF train, 8 cycles apart, and read by a fit of the
# phase against the running integral of each node's excursion (isf.slow_fit)
# over the segment. VGN at phase 0 stands for VGP at phase pi, so the gates'
# fast parts average over half a cycle. The gates go first, because their
# pushing and VTUNE's are told apart only once VTUNE swings back (failure
# log, entry 59). 10 fC moves a gate by 33 mV, small against the 0.2 V of
# the tuning range, and VDDC's pulse comes last.
SLOW = (("xcore.vgp", 0.0, 1), ("xcore.vgn", 0.0, 1), ("vddc", 0.0, 1))
SLOW_CYCLES = 8
SLOW_TAIL_CYCLES = 12
SLOW_SKIP_CYCLES = 2          # the injection's own cycles, left out of the fit
SLOW_BEFORE_CYCLES = 4        # fit starts this early, after the last ISF read
EXCURSIONS = ("xdut.xcore.vgp", "xdut.xcore.vgn", "xdut.vddc", "vtunem")
GATES = ("xdut.xcore.vgp", "xdut.xcore.vgn")
# The fit must give each gate's and VDDC's pushing within this share.
SLOW_ERROR = 0.1

# ---- supply and tuning --------------------------------------------------------------
VTUNE = 0.6
MODEL_VTUNES = (0.2, 0.4, 0.6, 0.8, 1.0)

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
        "(through their MIMs), bank and varactor feed resistors at the tank (bounded at the "
        "tank node), VDDC noise through pushing (.noise of the macro with the header on and "
        "an ideal supply, times the pushing read after a charge at VDDC), and the varactor feed "
        "resistors through the gates at VTUNE 0.6 V (their thermal current times the "
        "gates' total phase shift per charge). Printed beside the estimate, not in it: the "
        "feed term at the steepest slope of the tuning curve, and the bench's 5 kohm on "
        "VTUNE through the tuning gain. Sources not in: varactor channels, the buffer and "
        "detector loads, the cap_cmim series resistors, the code drivers and bank lines, "
        "and the slow phase drift while VDDC recovers from a charge at the source nodes.")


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
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, name + ".log"), "w", encoding="utf-8") as log:
        done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {name}: {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f} s of CPU")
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
            if node == "vddc":
                level = scale * inj.charge / VDDC_PULSE
                points += [(inj.time, 0.0), (inj.time + STEP, level), (inj.time + VDDC_PULSE, level),
                           (inj.time + VDDC_PULSE + STEP, 0.0)]
                continue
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


def schedule(anchor, period, nodes, mirror, slow=()):
    """Injection times: each SETTLE_CYCLES cycles plus the step to its target
    phase, nodes interleaved so that each node's phases step by 1/PHASES;
    then the slow nodes, SLOW_CYCLES apart."""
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
    for k, (node, target, sign) in enumerate(slow):
        cycles = SETTLE_CYCLES if k == 0 else SLOW_CYCLES
        when += (cycles + (target - phase) % 1.0) * period
        phase = target
        out.append(Injection(node, grid(when), sign * CHARGE[node], "slow"))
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
    node's voltage step and its swing, and the groups' samples. The slow
    nodes' segment is cut off, so the last ISF injection reads up to it."""
    slow = [i.time for i in injections if i.group == "slow"]
    injections = [i for i in injections if i.group != "slow"]
    if slow:
        end = np.searchsorted(t, slow[0] - GUARD, side="right")
        t, ref, pert = t[:end], {n: v[:end] for n, v in ref.items()}, {n: v[:end] for n, v in pert.items()}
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


class SlowNodes(NamedTuple):
    fit: isf.SlowFit
    fast: dict          # node: mean step per charge of its injections, rad/C


def measure_slow(t, ref, pert, injections, period):
    """Pushing of every slow node, rad/(V s), and the fast step per charge of
    each injected one, from the segment after the ISF train."""
    slow = [i for i in injections if i.group == "slow"]
    if not slow:
        raise ValueError("the schedule holds no slow-node injection")
    missing = [n for n in EXCURSIONS if n not in ref or n not in pert]
    if missing:
        raise ValueError(f"no excursion read at {', '.join(missing)}")
    start = slow[0].time - SLOW_BEFORE_CYCLES * period
    excursions = {n: pert[n] - ref[n] for n in EXCURSIONS}
    fit = isf.slow_fit(t, ref["xdut.tp"] - ref["xdut.tn"], pert["xdut.tp"] - pert["xdut.tn"],
                       excursions, [i.time for i in slow], start, SLOW_SKIP_CYCLES * period)
    for node in GATES + ("xdut.vddc",):
        if not abs(fit.error[node]) < SLOW_ERROR * abs(fit.pushing[node]):
            raise ValueError(f"slow-node fit: pushing of {node} {fit.pushing[node] / (2 * math.pi) * 1e-6:.4g} "
                             f"MHz/V with a standard error of {fit.error[node] / (2 * math.pi) * 1e-6:.3g}")
    fast = {}
    for node in sorted({i.node for i in slow}):
        fast["xdut." + node] = float(np.mean([k / i.charge for k, i in zip(fit.kicks, slow) if i.node == node]))
    # VGN at phase 0 is VGP at phase pi: the gates share their fast part
    both = 0.5 * (fast["xdut.xcore.vgp"] + fast["xdut.xcore.vgn"])
    fast["xdut.xcore.vgp"] = fast["xdut.xcore.vgn"] = both
    return SlowNodes(fit, fast)


def gate_shift(slow, gate, resistance):
    """Total phase shift per charge at a varactor gate once it has recovered,
    rad/C. At dc the gate's only path is its feed resistor, and VTUNE, which
    the varactor couples it to, returns every charge it takes, so the
    recovered shift is the gate's pushing times R plus the fast step."""
    return slow.fit.pushing[gate] * resistance + slow.fast[gate]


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
# VDDC noise and the tuning curve


def supply_deck(setup):
    """.noise at VDDC of the whole macro at its balanced operating point:
    warm, no start charge, TP equal to TN, the header on. The
    bias block's ramp latch is tied set, as the running macro holds it,
    because a DC solution may settle it either way. The noise input is a
    separate 1 ohm source, since only the output spectrum is used."""
    return "\n".join([
        "* ortank pn: VDDC noise at the balanced operating point",
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {ROOT}/cells/ortank.sp",
        ports_text(),
        f".param code={setup.code} vtune={VTUNE} warm=1 warm_q=0",
        f".param vdd={setup.vdd}",
        "rlatch    xdut.xbias.done latch_s 1",
        "vlatch    latch_s  0        {vdd}",
        "vnin      nin      0        dc 0 ac 1",
        "rnin      nin      0        1",
        ".option rshunt=1e12",
        "* KLU breaks .noise",
        ".option sparse",
        ".control",
        "set num_threads=1",
        "op",
        "let supply_vddc = v(xdut.vddc) - v(vssm)",
        "echo \"supply_vddc $&supply_vddc\" > supply_op.txt",
        f"noise v(xdut.vddc) vnin dec {NOISE_SWEEP[0]} {NOISE_SWEEP[1]:g} {NOISE_SWEEP[2]:g}",
        "wrdata supply.txt noise1.onoise_spectrum",
        "echo supply-done",
        ".endc",
        ".end", ""])


def read_supply(folder, vdd):
    """(frequencies, S_v of VDDC in V^2/Hz); raises unless the header held
    VDDC up in the operating point."""
    with open(os.path.join(folder, "supply_op.txt"), encoding="utf-8") as fh:
        words = fh.read().split()
    if len(words) != 2 or words[0] != "supply_vddc":
        raise ValueError("supply_op.txt does not hold the VDDC operating point")
    vddc = measure._number(float(words[1]), "VDDC")
    if not 0.7 * vdd < vddc < vdd:
        raise ValueError(f"VDDC at {vddc:g} V in the noise operating point: the header is not on")
    data = measure.read_wrdata(os.path.join(folder, "supply.txt"), ncols=2, pairs=False)
    if data.shape[0] < 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError("supply.txt holds no increasing frequency sweep")
    return data[:, 0], data[:, 1] ** 2


def split_supply(fm, sv):
    """White and flicker parts of VDDC's noise at the offsets: the white
    level W and the 1/f part F/f that S_v gives at 1 and 10 MHz, with the
    white part no higher than S_v, where the loop's roll-off has begun."""
    at = [int(np.flatnonzero(np.isclose(fm, fo))[0]) for fo in OFFSETS]
    s1, s10 = sv[at[0]], sv[at[1]]
    slope = (s1 - s10) / (1.0 / OFFSETS[0] - 1.0 / OFFSETS[1])
    level = max(s10 - slope / OFFSETS[1], 0.0)
    white = np.minimum(sv, level)
    return white, sv - white


def tuning_curve(setup):
    """(VTUNE, F0) of the model at this code and corner, run without
    transistors in the run folder."""
    log = os.path.join(setup.folder, "model.log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w", encoding="utf-8") as fh:
        done = subprocess.run([sys.executable, "-m", "ortank.modelbench", "--model-only"], cwd=ROOT,
                              stdout=subprocess.PIPE, stderr=fh, text=True)
        fh.write(done.stdout)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# model: {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f} s of CPU")
    if done.returncode != 0:
        raise SimError(f"model: ortank.modelbench --model-only exited with {done.returncode}, see {log}")
    return read_curve(done.stdout)


def read_curve(text):
    """(VTUNE, F0 in Hz) from the f_curve_vtNN_ghz lines of the model's output."""
    points = {}
    for line in text.splitlines():
        match = re.fullmatch(r"f_curve_vt(\d\d)_ghz = (\S+)", line.strip())
        if match:
            vtune = int(match.group(1)) / 10.0
            if vtune in points:
                raise ValueError(f"the model gives VTUNE {vtune:g} V twice")
            points[vtune] = measure._number(float(match.group(2)), line) * 1e9
    if len(points) < 2:
        raise ValueError(f"the model's tuning curve has {len(points)} points")
    vtune = np.array(sorted(points))
    return vtune, np.array([points[v] for v in vtune])


def bench_resistor(name):
    """Value of a resistor of benches/ports.inc, ohm."""
    with open(os.path.join(ROOT, "benches", "ports.inc"), encoding="utf-8") as fh:
        for line in fh:
            words = line.split()
            if words and words[0].lower() == name:
                return _si(words[3])
    raise ValueError(f"benches/ports.inc has no {name}")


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
    slow: SlowNodes
    supply: tuple        # (frequencies, S_v of VDDC)
    curve: tuple         # (VTUNE, F0) of the model


def estimate(setup, mirror=False) -> Estimate:
    """ISFs, slow nodes, operating points and device noise of one run."""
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
    injections = schedule(rising[-1], period, NODES, mirror, SLOW)
    stop = grid(injections[-1].time + VDDC_PULSE + SLOW_TAIL_CYCLES * period)

    # reference and perturbed runs
    probes = {"xdut.tp", "xdut.tn"} | {"xdut." + i.node for i in injections} | set(EXCURSIONS)
    saves = sorted({n for d in devices for n in d.nodes} | probes)
    t, ref = run_macro(setup, "ref", stop, injections, 0.0, saves)
    t_pert, pert = run_macro(setup, "pert", stop, injections, 1.0, sorted(probes))
    if t.size != t_pert.size or np.any(t != t_pert):
        raise ValueError("the reference and perturbed runs differ in their time grid")
    found, spread = measure_isfs(t, ref, pert, injections, period)
    slow = measure_slow(t, ref, pert, injections, period)

    # operating points of one reference cycle in the middle of the ISF train
    train_end = next(i.time for i in injections if i.group == "slow")
    vd = ref["xdut.tp"] - ref["xdut.tn"]
    rising = measure.rising_crossings(t, vd)
    middle = int(np.searchsorted(rising, 0.5 * (injections[0].time + train_end)))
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

    # VDDC noise and the model's tuning curve
    ngspice(setup.folder, supply_deck(setup), "supply")
    supply = read_supply(setup.folder, setup.vdd)
    curve = tuning_curve(setup)
    return Estimate(setup, found, spread, devices, caps, coils, f, spectra, 1.0 / cycle, t, ref, stop,
                    slow, supply, curve)


class SlowTerms(NamedTuple):
    supply: tuple        # (white, flicker) L at the offsets
    feed: np.ndarray     # both varactor feeds at VTUNE 0.6 V
    feed_worst: np.ndarray
    vtune_source: np.ndarray
    kvco: float          # Hz/V at VTUNE 0.6 V, model
    kvco_steep: float    # Hz/V, model
    resistances: dict    # feed resistor of each gate, ohm
    shifts: dict         # total phase shift per charge of each gate, rad/C


def slow_terms(est, sweep):
    """Supply, varactor-feed and VTUNE-source terms of L at the offsets."""
    kelvin = est.setup.temp + 273.15
    kt4 = 4.0 * isf.BOLTZMANN * kelvin

    # VDDC: its noise as a voltage times the pushing
    f, sv = est.supply
    sv = at_offsets(f, sv[None, :], sweep)[0]
    white, flicker = split_supply(sweep, sv)
    pushing = est.slow.fit.pushing["xdut.vddc"]
    supply = (isf.voltage_l(pushing, white, sweep), isf.voltage_l(pushing, flicker, sweep))

    # varactor feeds: each resistor's current noise into its gate
    resistances, shifts = {}, {}
    feed = 0.0 * sweep
    for gate in GATES:
        feeds = [k for k, d in enumerate(est.devices) if d.kind == "poly" and gate in d.nodes]
        if len(feeds) != 1:
            raise ValueError(f"{len(feeds)} feed resistors at {gate}, expected one")
        current, _ = split_noise(est.f, est.spectra[feeds[0]])
        resistances[gate] = kt4 / current[0]
        shifts[gate] = gate_shift(est.slow, gate, resistances[gate])
        feed = feed + isf.charge_l(shifts[gate], current[0], sweep)

    # tuning slope from the model; the worst case scales with its square
    kvco, steep = isf.tuning_slopes(*est.curve, VTUNE)
    source = isf.voltage_l(2.0 * math.pi * kvco, kt4 * bench_resistor("rtune"), sweep)
    return SlowTerms(supply, feed, feed * (steep / kvco) ** 2, source, kvco, steep, resistances, shifts)


def run(mirror=False):
    setup = environment()
    est = estimate(setup, mirror)
    found, spread, f, f0 = est.found, est.spread, est.f, est.f0
    fm = f[f <= 1e8]
    sweep = np.unique(np.concatenate((fm, OFFSETS)))
    parts = contributions(setup, found, est.devices, est.caps, est.coils, f, est.spectra, f0, sweep)
    terms = slow_terms(est, sweep)
    core_white = sum(w for w, _ in parts.values())
    core_flicker = sum(fl for _, fl in parts.values())
    parts["supply"] = terms.supply
    parts["varactor_feed"] = (terms.feed, 0.0 * sweep)
    white = sum(w for w, _ in parts.values())
    flicker = sum(fl for _, fl in parts.values())
    total = white + flicker
    core = core_white + core_flicker
    supply = terms.supply[0] + terms.supply[1]
    at = {fo: int(np.flatnonzero(np.isclose(sweep, fo))[0]) for fo in OFFSETS}
    one = at[1e6]

    figures = [("pn1m_dbc", isf.db(total[one])), ("pn10m_dbc", isf.db(total[at[10e6]])),
               ("corner_khz", isf.corner(sweep, white, flicker) * 1e-3)]
    for group in sorted(parts):
        w, fl = parts[group]
        figures.append((f"share_{group}_pct", 100.0 * (w[one] + fl[one]) / total[one]))
    for label, values in (("supply", supply), ("varactor_feed", terms.feed),
                          ("varactor_feed_worst", terms.feed_worst), ("vtune_source", terms.vtune_source),
                          ("tank_device", core)):
        for fo, tag in ((1e6, "1m"), (10e6, "10m")):
            figures.append((f"{label}_{tag}_dbc", isf.db(values[at[fo]])))
    figures += [("share_varactor_feed_worst_pct", 100.0 * terms.feed_worst[one] / (total[one] - terms.feed[one]
                                                                                  + terms.feed_worst[one])),
                ("supply_margin_db", isf.margin_db(total[one] - supply[one], supply[one])),
                ("varactor_margin_db", isf.margin_db(core[one], terms.feed_worst[one])),
                ("kvco_mhz_per_v", terms.kvco * 1e-6),
                ("kvco_steep_mhz_per_v", terms.kvco_steep * 1e-6),
                ("pushing_mhz_per_v", est.slow.fit.pushing["xdut.vddc"] / (2.0 * math.pi) * 1e-6),
                ("pushing_error_mhz_per_v", est.slow.fit.error["xdut.vddc"] / (2.0 * math.pi) * 1e-6),
                ("vtune_gain_injected_mhz_per_v", est.slow.fit.pushing["vtunem"] / (2.0 * math.pi) * 1e-6)]
    for gate in GATES:
        name = gate.split(".")[-1]
        figures += [(f"{name}_gain_mhz_per_v", est.slow.fit.pushing[gate] / (2.0 * math.pi) * 1e-6),
                    (f"{name}_gain_error_mhz_per_v", est.slow.fit.error[gate] / (2.0 * math.pi) * 1e-6),
                    (f"{name}_feed_kohm", terms.resistances[gate] * 1e-3),
                    (f"{name}_shift_rad_per_pc", terms.shifts[gate] * 1e-12)]
    figures += [("slow_fit_residual_mrad", est.slow.fit.residual * 1e3), ("f0_ghz", f0 * 1e-9)]
    for node, item in sorted(found.items()):
        figures.append((f"qmax_{node.replace('xcore.', '')}_fc", item.qmax * 1e15))
        gamma = isf.Isf(item.h.a * item.qmax, item.h.b * item.qmax)
        figures.append((f"isf_rms_{node.replace('xcore.', '')}", gamma.rms))
        figures.append((f"isf_dc_{node.replace('xcore.', '')}", gamma.dc))
    if spread is not None:
        figures.append(("isf_nonlinearity_pct", spread))
    if mirror:
        ref_h = found["tp"].h.shifted(math.pi)
        grid_x = np.linspace(0.0, 2.0 * math.pi, 361)
        peak = np.max(np.abs(ref_h(grid_x)))
        figures.append(("mirror_err_pct", 100.0 * np.max(np.abs(found["tn"].h(grid_x) - ref_h(grid_x))) / peak))
    for name, value in figures:
        measure._number(value, name)

    for line in textwrap.wrap(NOTE, 86):
        print("# " + line)
    write_curve(os.path.join(setup.folder, "pn_curve.txt"), sweep, white, flicker, parts)
    for name, value in figures:
        emit(name, value)
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# CPU {sum(u.ru_utime + u.ru_stime for u in used):.1f} s, of which children "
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
