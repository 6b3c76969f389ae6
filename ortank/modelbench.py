# ==========================================================================
# modelbench.py   model against transistors at one code and corner
# ==========================================================================
"""Command bench of the model_frequency row.

    python3 -m ortank.modelbench [--model-only]

Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
$SIGNOFF_CODE. Every parameter of the model comes from block simulations of
this corner in this run; the transistor reference is the whole macro, left
out with --model-only.
Figures are printed as ``name = number``. Any failed simulation or
measurement exits non-zero before a figure is printed.
"""

from __future__ import annotations

import os
import re
import resource
import subprocess
import sys
from typing import NamedTuple

import numpy as np

from ortank import measure, model
from ortank.benchpost import read_params

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---- operating conditions ---------------------------------------------------
VTUNE_ENDS = (0.2, 1.0)
VTUNE_CURVE = (0.2, 0.4, 0.6, 0.8, 1.0)
VTUNE_OP = 0.6

# ---- block transients ---------------------------------------------------------
STEP = 2e-12              # fixed step, as the transistor reference
SETTLE_PERIODS = 4        # drive periods before the read, the ramp included
RAMP_PERIODS = 2          # raised-cosine start of the drive
READ_PERIODS = 2          # periods of the fundamental
VARACTOR_PERIODS = 30     # varactors alone, past their gate feed's 0.5 ns
MAX_ITERATIONS = 5
# The parts' capacitance hardly follows the drive frequency (0.007% for a
# 0.25% step at code 8, tt), so a drive within 0.3% of the solved F0 agrees.
F_TOLERANCE = 3e-3
A_TOLERANCE = 0.01
# Start amplitude against VDDC, from the tuning benches at code 0 (1.17 at
# tt, slow and fast); the balance moves it from there.
A_START = 1.17

# ---- linear parts ----------------------------------------------------------------
AC_START = 6e9
AC_STOP = 14e9
AC_POINTS = 81

# ---- transistor reference --------------------------------------------------------
REF_SETTLE = 1.5e-9       # from the kick to the first cycle read
REF_CYCLES = 20
REF_MARGIN = 0.97         # the record holds 21 cycles at 3% below the model's F0
REF_SPREAD = 0.05         # largest spread of the cycle amplitudes read
REF_DRIFT = 0.002         # largest frequency step between the read's two halves
KICK_START = 5e-12
KICK_WIDTH = 16e-12       # flat top; with 2 ps edges the pulse holds 18 ps of its current
KICK_EDGE = 2e-12

# VDDC below this share of VDD at the operating point is a failed bias
CORE_POWERED = 0.7

# bias nets of a driven block, read from the macro's operating point
BIAS_NETS = ("vddc", "vddl", "d0", "d1", "d2", "d3", "db0", "db1", "db2", "db3",
             "eni", "enb", "nbias", "vddb", "vddd", "rail_ok")


class BenchError(Exception):
    pass


# --------------------------------------------------------------------------
# netlist text


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BenchError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt(text, name):
    """(pins, body lines) of a subcircuit."""
    lines = logical_lines(text)
    for k, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            pins = [w for w in words[2:] if "=" not in w]
            for end in range(k + 1, len(lines)):
                if lines[end].split()[0].lower() == ".ends":
                    return pins, lines[k + 1:end]
            raise BenchError(f"subcircuit {name} has no .ends")
    raise BenchError(f"subcircuit {name} is missing")


def element(lines, name):
    for line in lines:
        if line.split()[0].lower() == name.lower():
            return line
    raise BenchError(f"element {name} is missing")


def nodes_of(line):
    """Nodes of an element line (X, C, R, L, V, I, M)."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        plain = [w for w in words[1:] if "=" not in w]
        return plain[:-1]
    return words[1:3]


def renamed(line, mapping, name=None):
    """An instance line with nodes renamed (and the instance, given a name),
    parameters and model kept."""
    words = line.split()
    count = len(nodes_of(line))
    out = [name or words[0]]
    for k, word in enumerate(words[1:]):
        out.append(mapping.get(word.lower(), word) if k < count else word)
    return " ".join(out)


# --------------------------------------------------------------------------
# parts of the drawn core


CORE_PARTS = ("bank", "varactor", "fixed", "wire")


def part_of(line):
    """Part of the extracted core that an element belongs to, or None for the
    pairs and what the core keeps (dummies, floating-net ties).

    The split follows the nets: every element on a bank node (ba*, bb*) is
    the bank's, every element on a varactor gate (vgp, vgn) the varactors',
    the MIM across TP and TN is the fixed capacitor, and the extracted
    capacitors on TP or TN that remain are wiring. The pairs are what is
    left, so their share is the core's total less these parts.
    """
    nodes = [n.lower() for n in nodes_of(line)]
    name = line.split()[0].lower()
    if name.startswith("rfloat"):
        return None
    if any(re.fullmatch(r"b[ab]\d", n) for n in nodes):
        return "bank"
    if any(n in ("vgp", "vgn") for n in nodes):
        return "varactor"
    if sorted(nodes) == ["tn", "tp"] and "cap_cmim" in line.lower().split():
        return "fixed"
    if name.startswith("c") and ("tp" in nodes or "tn" in nodes):
        return "wire"
    return None


def core_part_subckts(netlist_text):
    """Subcircuits ortank_core_PART, each with the core's pins and only the
    part's own elements.

    A capacitor from a part's node to a node of another part (ba3 to vgp,
    under 0.5 fF) goes to ground in the part that holds it, and each floating
    net keeps its tie to ground.
    """
    pins, body = subckt(netlist_text, "ortank_core")
    pin_set = {p.lower() for p in pins}
    ties = {nodes_of(l)[0].lower(): l for l in body if l.split()[0].lower().startswith("rfloat")}
    groups = {part: [] for part in CORE_PARTS}
    owners = {}
    for line in body:
        part = part_of(line)
        if part in ("bank", "varactor"):
            for n in nodes_of(line):
                n = n.lower()
                if n not in pin_set and not n.startswith("net_"):
                    owners.setdefault(n, part)
        if part:
            groups[part].append(line)
    texts = {}
    for part, lines in groups.items():
        if not lines:
            raise BenchError(f"the extracted core has no {part} elements")
        mapping = {n: "VSS" for n, owner in owners.items() if owner != part}
        used = set()
        out = []
        for line in lines:
            line = renamed(line, mapping)
            used.update(n.lower() for n in nodes_of(line))
            out.append(line)
        out += [ties[n] for n in sorted(used) if n in ties]
        texts[part] = f".subckt ortank_core_{part} {' '.join(pins)}\n" + "\n".join(out) + f"\n.ends ortank_core_{part}\n"
    return pins, texts


# --------------------------------------------------------------------------
# bench text from the project's own files


def read(path):
    with open(path, encoding="utf-8") as fh:
        return fh.read()


def ports_text(vdd):
    """benches/ports.inc for a warm macro at a static code and VTUNE.

    The sign-off run's netlist supplies the leaf cells, so the file's own
    copies are dropped, and its .if blocks are resolved here for warm=1,
    sequence=0, guard=0 and no EN glitch, because ngspice does not take them
    from an include.
    """
    values = {"warm": 1, "sequence": 0, "guard": 0, "tglitch": 0}
    out, keep = [], []
    for line in read(os.path.join(ROOT, "benches", "ports.inc")).splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".include" and "/cells/" in line:
            continue
        if head == ".if":
            match = re.fullmatch(r"\.if\s*\(\s*(\w+)\s*==\s*(\d+)\s*\)\s*", line.strip(), re.I)
            if not match or match.group(1) not in values:
                raise BenchError(f"ports.inc: cannot resolve {line.strip()!r}")
            keep.append(values[match.group(1)] == int(match.group(2)))
            continue
        if head == ".else":
            keep[-1] = not keep[-1]
            continue
        if head == ".endif":
            keep.pop()
            continue
        if all(keep):
            if head == ".ic":
                line = line.replace("{vdd}", f"{vdd:.6g}")
            out.append(line)
    if keep:
        raise BenchError("ports.inc: unclosed .if")
    # the reference sizes its own start pulse from the model's amplitude
    out.append(".param warm_q=0")
    return "\n".join(out) + "\n"


class Design(NamedTuple):
    core: str         # xcore line
    coils: str
    srcp: str
    srcn: str
    buffer: str
    detector: str
    wires: list       # capacitors of the top level on TP, TN, OUTP, OUTN
    loads: list       # the bench's loads on OUTP and OUTN


def design():
    _, top = subckt(read(os.path.join(ROOT, "cells", "ortank.sp")), "ortank")
    ports = logical_lines(read(os.path.join(ROOT, "benches", "ports.inc")))
    lines = {name: element(top, name) for name in ("xcore", "xcoils", "xsrcp", "xsrcn", "xbuffer", "xdetector")}
    for name in ("xcore", "xcoils", "xbuffer", "xdetector"):
        if [n.lower() for n in nodes_of(lines[name])[:2]] != ["tp", "tn"]:
            raise BenchError(f"{name} does not take TP and TN as its first pins")
    wires = [l for l in top if l[0].lower() == "c" and
             any(n.lower() in ("tp", "tn", "outp", "outn") for n in nodes_of(l))]
    loads = [element(ports, "coutp"), element(ports, "coutn")]
    return Design(lines["xcore"], lines["xcoils"], lines["xsrcp"], lines["xsrcn"],
                  lines["xbuffer"], lines["xdetector"], wires, loads)


# --------------------------------------------------------------------------
# decks


def rounded(stop):
    """A stop time as the deck prints it, so the record ends exactly there."""
    return float(f"{stop:.6g}")


def deck_head(title, env):
    return (f"* {title}\n"
            f".include {env['header']}\n"
            f".include {env['netlist']}\n")


def control(body):
    return ".control\nset num_threads=1\n" + body + "\n.endc\n.end\n"


def op_deck(env):
    """The macro's enabled operating point, for the blocks' bias.

    The bias block's ramp latch settles either way in a DC solution, and
    unset it leaves VDDC unregulated near 0.4 to 0.6 V (tt at -40 and 105 C),
    so it is tied through 1 ohm to the state that its logic holds while the
    macro runs, as in the harmonics bench. With the tie the operating point
    at ss, -40 C, code 15 did not converge until every node had 1 Tohm to
    ground, also as in the harmonics bench.
    """
    lets = "\n".join(f"let op_{n} = v(xdut.{n}) - v(vssm)" for n in BIAS_NETS + ("tp", "tn"))
    words = " ".join(f"{n}=$&op_{n}" for n in BIAS_NETS + ("tp", "tn"))
    return (deck_head("ortank model: operating point of the macro", env)
            + f".include {ROOT}/cells/ortank.sp\n"
            + f".include {env['dir']}/ports_model.inc\n"
            + f".param code={env['code']} vtune={VTUNE_OP}\n"
            + "rlatch    xdut.xbias.done latch_s 1\n"
            + "vlatch    latch_s  0        {vdd}\n"
            + ".option rshunt=1e12\n"
            + control(f"op\n{lets}\necho \"{words}\" > op.txt"))


POINT_PINS = "VDDC D0 D1 D2 D3 DB0 DB1 DB2 DB3 VDDL ENI ENB NBIAS VDDB VDDD RAIL_OK VSS"


def drive(plus, middle, minus):
    """Measurement drive: two ideal sines from a floating midpoint with a
    raised-cosine start, which leaves the source resonators' ringing out of
    the read (an abrupt start moved F0 by 0.3% at five periods)."""
    ramp = f"(time < {RAMP_PERIODS}/freq ? 0.5 - 0.5 * cos(pi * time * freq / {RAMP_PERIODS}) : 1)"
    return (f"bdrivep   {plus:<8} {middle:<8} v = amp / 2 * sin(2 * pi * freq * time) * {ramp}\n"
            f"bdriven   {middle:<8} {minus:<8} v = amp / 2 * sin(2 * pi * freq * time) * {ramp}")


def varactor_line(d: Design, tp, tn, vtune):
    return renamed(d.core, {"tp": tp, "tn": tn, "sp1": "VSS", "sp2": "VSS", "sn1": "VSS",
                            "sn2": "VSS", "vtune": vtune}, "xvaractor").replace("ortank_core", "ortank_core_varactor")


def point_subckt(d: Design):
    """One tank point: everything on TP and TN, each part through its own
    ammeter, and copies of the core's bank and varactors driven alone.

    The drive is two ideal sines from a floating midpoint, a measurement
    source only, so TP - TN is set and the common mode finds its own level as
    in the oscillator. The copies see TP and TN through unity VCVS, so they
    take nothing from the common mode. The detector's outputs are left open
    (the comparator is not a load on the tank).
    """
    core = renamed(d.core, {"tp": "TPC", "tn": "TNC", "vtune": "VTUNE"})
    coils = renamed(d.coils, {"tp": "TPL", "tn": "TNL"})
    buffer = renamed(d.buffer, {"tp": "TPB", "tn": "TNB"})
    detector = renamed(d.detector, {"tp": "TPD", "tn": "TND"})
    wires = [renamed(w, {"tp": "TPW", "tn": "TNW"}) for w in d.wires]
    loads = [renamed(l, {"0": "VSS"}) for l in d.loads]
    bank = renamed(d.core, {"tp": "TPK", "tn": "TNK", "sp1": "VSS", "sp2": "VSS", "sn1": "VSS",
                            "sn2": "VSS", "vtune": "VSS"}, "xbank").replace("ortank_core", "ortank_core_bank")
    varactor = varactor_line(d, "TPV", "TNV", "VTV")
    return f"""
.subckt tank_point {POINT_PINS} vtune=0.6 amp=1 freq=9g
* measurement drive
vacp      TP       TPS      dc 0 ac 0.5
vacn      TNS      TN       dc 0 ac 0.5
{drive("TPS", "MID", "TNS")}
* ammeters
vcorep    TP       TPC      0
vcoren    TN       TNC      0
vcoilp    TP       TPL      0
vcoiln    TN       TNL      0
vbufp     TP       TPB      0
vbufn     TN       TNB      0
vdetp     TP       TPD      0
vdetn     TN       TND      0
vwirep    TP       TPW      0
vwiren    TN       TNW      0
* VTUNE through the bench's 5 kohm
vtune     VTS      VSS      {{vtune}}
rtune     VTS      VTUNE    5k
{core}
{coils}
{d.srcp}
{d.srcn}
{buffer}
{detector}
{chr(10).join(wires)}
{chr(10).join(loads)}
* copies of the bank and the varactors
ecopyp    TPX      VSS      TP       VSS      1
ecopyn    TNX      VSS      TN       VSS      1
vbankp    TPX      TPK      0
vbankn    TNX      TNK      0
vvarp     TPX      TPV      0
vvarn     TNX      TNV      0
vtunev    VTSV     VSS      {{vtune}}
rtunev    VTSV     VTV      5k
{bank}
{varactor}
.ends tank_point
"""


PARTS = ("core", "coil", "buf", "det", "wire", "bank", "var")
AMMETERS = {"core": "vcore", "coil": "vcoil", "buf": "vbuf", "det": "vdet", "wire": "vwire",
            "bank": "vbank", "var": "vvar"}


def bias_sources(op):
    """Bias of a driven block, held at the macro's operating point: VDDC, the
    bank lines at the code's levels, and the supplies, enables and NBIAS of
    the taps. Like the drive, these are measurement sources."""
    lines = ["vb_vss     VSS      0 0"]
    for n in BIAS_NETS:
        lines.append(f"vb_{n:<8} {n.upper():<8} 0 {op[n]:.6g}")
    return "\n".join(lines) + "\n"


def point_lets(k):
    """Differential drive voltage and each part's differential current."""
    out = [f"let p{k}_vd = v(xp{k}.tp) - v(xp{k}.tn)"]
    for part, meter in AMMETERS.items():
        out.append(f"let p{k}_{part} = (i(v.xp{k}.{meter}p) - i(v.xp{k}.{meter}n)) / 2")
    return out


def point_vectors(k):
    return [f"p{k}_vd"] + [f"p{k}_{part}" for part in PARTS]


def block_deck(env, parts, design_, points, name):
    """Driven transient of every tank point at its (VTUNE, A, f)."""
    inst = []
    for k, (vtune, amp, freq) in enumerate(points):
        inst.append(f"xp{k} VDDC D0 D1 D2 D3 DB0 DB1 DB2 DB3 VDDL ENI ENB NBIAS VDDB VDDD RAIL_OK 0 "
                    f"tank_point vtune={vtune:.6g} amp={amp:.6g} freq={freq:.9g}")
    stop = rounded(max((SETTLE_PERIODS + READ_PERIODS) / f for _, _, f in points))
    lets = sum((point_lets(k) for k in range(len(points))), [])
    vectors = sum((point_vectors(k) for k in range(len(points))), [])
    saves = []
    for k in range(len(points)):
        saves += [f"v(xp{k}.tp)", f"v(xp{k}.tn)"]
        saves += [f"i(v.xp{k}.{m}{s})" for m in AMMETERS.values() for s in "pn"]
    return (deck_head("ortank model: driven tank points", env)
            + "".join(parts.values()) + point_subckt(design_)
            + bias_sources(env["op"]) + "\n".join(inst) + "\n"
            + ".option klu\n"
            + f".save {' '.join(saves)}\n"
            + f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}\n"
            + control("run\n" + "\n".join(lets) + "\nset wr_singlescale\nset wr_vecnames\n"
                      + f"wrdata {name}.txt {' '.join(vectors)}")), stop


def varactor_subckt(d: Design):
    """The core's varactors alone on the drive, common mode at the tank's
    operating point, for the gate feed's slow settling."""
    return f"""
.subckt varactor_point {POINT_PINS} vtune=0.6 amp=1 freq=9g cm=0.5
vcm       MID      VSS      {{cm}}
{drive("TP", "MID", "TN")}
vvarp     TP       TPV      0
vvarn     TN       TNV      0
vtunev    VTSV     VSS      {{vtune}}
rtunev    VTSV     VTV      5k
{varactor_line(d, "TPV", "TNV", "VTV")}
.ends varactor_point
"""


def varactor_deck(env, parts, design_, points, name):
    inst, lets, vectors, saves = [], [], [], []
    for k, (vtune, amp, freq) in enumerate(points):
        inst.append(f"xv{k} {POINT_PINS.replace('VSS', '0')} varactor_point vtune={vtune:.6g} amp={amp:.6g} "
                    f"freq={freq:.9g} cm={env['op']['tp']:.6g}")
        lets += [f"let v{k}_vd = v(xv{k}.tp) - v(xv{k}.tn)",
                 f"let v{k}_var = (i(v.xv{k}.vvarp) - i(v.xv{k}.vvarn)) / 2"]
        vectors += [f"v{k}_vd", f"v{k}_var"]
        saves += [f"v(xv{k}.tp)", f"v(xv{k}.tn)", f"i(v.xv{k}.vvarp)", f"i(v.xv{k}.vvarn)"]
    stop = rounded(max((VARACTOR_PERIODS + READ_PERIODS) / f for _, _, f in points))
    return (deck_head("ortank model: varactors alone, settled", env)
            + parts["varactor"] + varactor_subckt(design_)
            + bias_sources(env["op"]) + "\n".join(inst) + "\n"
            + f".save {' '.join(saves)}\n"
            + f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}\n"
            + control("run\n" + "\n".join(lets) + "\nset wr_singlescale\nset wr_vecnames\n"
                      + f"wrdata {name}.txt {' '.join(vectors)}"))


def ac_deck(env, parts, design_, vtunes):
    """Linear parts (L1 with the loaded secondaries, the fixed MIM, wiring)
    and the small-signal admittance of every point, which starts the
    iteration."""
    srcp = design_.srcp
    srcn = design_.srcn
    coils = renamed(design_.coils, {"tp": "LTP", "tn": "LTN"})
    fixed = renamed(design_.core, {"tp": "FTP", "tn": "FTN", "sp1": "0", "sp2": "0", "sn1": "0", "sn2": "0",
                                   "vtune": "0", "vss": "0"}, "xfixed").replace("ortank_core", "ortank_core_fixed")
    wire = renamed(design_.core, {"tp": "WTP", "tn": "WTN", "sp1": "0", "sp2": "0", "sn1": "0", "sn2": "0",
                                  "vtune": "0", "vss": "0"}, "xwire").replace("ortank_core", "ortank_core_wire")
    # the top-level wires alone on their own drive
    top = [renamed(w, {"tp": "TTP", "tn": "TTN", "vss": "0"}) for w in design_.wires
           if {n.lower() for n in nodes_of(w)} & {"tp", "tn"}]
    drives = []
    for tag in ("L", "F", "W", "T"):
        drives.append(f"va{tag.lower()}p A{tag}P 0 dc 0 ac 0.5\n"
                      f"va{tag.lower()}n A{tag}N 0 dc 0 ac 0.5 180\n"
                      f"vm{tag.lower()}p A{tag}P {tag}TP 0\n"
                      f"vm{tag.lower()}n A{tag}N {tag}TN 0")
    inst = [f"xp{k} VDDC D0 D1 D2 D3 DB0 DB1 DB2 DB3 VDDL ENI ENB NBIAS VDDB VDDD RAIL_OK 0 "
            f"tank_point vtune={v:.6g}" for k, v in enumerate(vtunes)]
    lets = sum((point_lets(k) for k in range(len(vtunes))), [])
    vectors = sum((point_vectors(k) for k in range(len(vtunes))), [])
    lets += [f"let lin_{tag.lower()} = (i(vm{tag.lower()}p) - i(vm{tag.lower()}n)) / 2" for tag in "LFWT"]
    vectors += [f"lin_{tag.lower()}" for tag in "lfwt"]
    return (deck_head("ortank model: linear parts and small-signal points", env)
            + "".join(parts.values()) + point_subckt(design_)
            + bias_sources(env["op"])
            + "* L1 with L2 and L3 on the source banks, alone\n"
            + f"{coils}\n{srcp}\n{srcn}\n"
            + "* fixed MIM and the core's wiring, alone\n"
            + f"{fixed}\n{wire}\n"
            + "* the top level's wires on TP and TN\n"
            + "\n".join(top) + "\n"
            + "\n".join(drives) + "\n"
            + "\n".join(inst) + "\n"
            + ".option klu\n"
            + control(f"ac lin {AC_POINTS} {AC_START:.6g} {AC_STOP:.6g}\n" + "\n".join(lets)
                      + "\nset wr_singlescale\nset wr_vecnames\n"
                      + "wrdata ac.txt " + " ".join(vectors)))


def reference_deck(env, vtune, kick_a, stop, name):
    """The whole macro at one VTUNE from its own operating point with TP
    equal to TN, started by a bench current pulse from TN to TP."""
    return (deck_head(f"ortank model: transistor reference at VTUNE {vtune}", env)
            + f".include {ROOT}/cells/ortank.sp\n"
            + f".include {env['dir']}/ports_model.inc\n"
            + f".param code={env['code']} vtune={vtune}\n"
            + "* bench current pulse, about the charge of the running swing\n"
            + f"ikick xdut.tn xdut.tp pulse(0 {kick_a:.6g} {KICK_START:.3g} {KICK_EDGE:.3g} "
              f"{KICK_EDGE:.3g} {KICK_WIDTH:.3g} 1)\n"
            + "* the operating point failed at slow, codes 2, 4 and 7, without a\n"
            + "* path to ground from every node, as the bias operating point did\n"
            + ".option rshunt=1e12\n"
            + ".save v(xdut.tp) v(xdut.tn) v(xdut.vddc)\n"
            + f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}\n"
            + control(f"run\nwrdata {name}.txt v(xdut.tp)-v(xdut.tn) v(xdut.vddc)"))


# --------------------------------------------------------------------------
# ngspice


FATAL = ("error", "timestep too small", "singular matrix", "aborted", "fatal")


def ngspice(env, deck_name, text, outputs):
    """Run one deck in the run folder; raise unless it ran clean and wrote
    every output."""
    folder = env["dir"]
    path = os.path.join(folder, deck_name + ".sp")
    with open(path, "w", encoding="utf-8") as fh:
        fh.write(text)
    for out in outputs:
        target = os.path.join(folder, out)
        if os.path.exists(target):
            os.remove(target)
    log = os.path.join(folder, deck_name + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w", encoding="utf-8") as fh:
        proc = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=fh, stderr=subprocess.STDOUT)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"# {deck_name}: {spent:.1f} s of CPU")
    if proc.returncode != 0:
        raise BenchError(f"{deck_name}: ngspice exited with {proc.returncode}, see {log}")
    for line in read(log).splitlines():
        low = line.lower()
        if low.startswith("osdi") or "warning" in low:
            continue
        if any(word in low for word in FATAL):
            raise BenchError(f"{deck_name}: {line.strip()}")
    for out in outputs:
        if not os.path.isfile(os.path.join(folder, out)):
            raise BenchError(f"{deck_name}: {out} was not written")


def read_named(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames,
    by name; the first column is the scale."""
    data = measure.read_wrdata(path, pairs=False)
    with open(path, encoding="utf-8") as fh:
        header = fh.readline().split()
    index = {}
    for k, name in enumerate(header):
        index.setdefault(name.lower(), k)
    missing = [n for n in names if n.lower() not in index]
    if missing:
        raise BenchError(f"{path}: no column {missing[0]}")
    if len(header) != data.shape[1]:
        raise BenchError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    return data[:, 0], {n: data[:, index[n.lower()]] for n in names}


def read_complex(path, names):
    """Complex columns of an .ac wrdata file written with wr_singlescale and
    wr_vecnames: the frequency, then each vector's real and imaginary part
    under its name twice."""
    data = measure.read_wrdata(path, pairs=False)
    with open(path, encoding="utf-8") as fh:
        header = [h.lower() for h in fh.readline().split()]
    if len(header) != data.shape[1] or (len(header) - 1) % 2:
        raise BenchError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    out = {}
    for name in names:
        if name.lower() not in header:
            raise BenchError(f"{path}: no column {name}")
        col = header.index(name.lower())
        if header[col + 1] != name.lower():
            raise BenchError(f"{path}: {name} has no imaginary column")
        out[name] = data[:, col] + 1j * data[:, col + 1]
    return data[:, 0], out


# --------------------------------------------------------------------------
# model


class Point(NamedTuple):
    vtune: float
    amplitude: float
    freq: float


class Solution(NamedTuple):
    vtune: float
    freq: float            # F0 solved from the parts measured at the drive
    amplitude: float
    drive: Point
    caps: dict             # fF
    conductances: dict     # S
    inductor: model.Inductor
    iterations: int


def linear_parts(env):
    f, cols = read_complex(os.path.join(env["dir"], "ac.txt"), ["lin_l", "lin_f", "lin_w", "lin_t"])
    return {"inductor": model.sweep(f, cols["lin_l"]), "fixed": model.sweep(f, cols["lin_f"]),
            "wire_core": model.sweep(f, cols["lin_w"]), "wire_top": model.sweep(f, cols["lin_t"])}


def small_signal_start(env, vtunes):
    """F0 of every point from its small-signal admittance, and the start
    amplitude."""
    names = sum((point_vectors(k)[1:] for k in range(len(vtunes))), [])
    f, cols = read_complex(os.path.join(env["dir"], "ac.txt"), names)
    start = []
    for k, vtune in enumerate(vtunes):
        total = sum(cols[f"p{k}_{p}"] for p in ("core", "coil", "buf", "det", "wire"))
        s = model.sweep(f, total)
        crossings = np.flatnonzero((s.y.imag[:-1] < 0) & (s.y.imag[1:] >= 0))
        if crossings.size != 1:
            raise BenchError(f"VTUNE {vtune}: {crossings.size} small-signal resonances in the sweep")
        j = int(crossings[0])
        f0 = f[j] - s.y.imag[j] * (f[j + 1] - f[j]) / (s.y.imag[j + 1] - s.y.imag[j])
        start.append(Point(vtune, A_START * env["op"]["vddc"], float(f0)))
    return start


def evaluate(env, parts, design_, points, linear, tag):
    """Drive every point once; the parts' large-signal admittances.

    The varactor gates' feed (1.5 kohm, about 0.5 ns) is slower than the
    read, so the varactors are also driven alone for VARACTOR_PERIODS, and
    the change of their admittance from the block's read window to the end
    of that run is added to the core's and to their own share.
    """
    drives = [(p.vtune, p.amplitude, p.freq) for p in points]
    text, stop = block_deck(env, parts, design_, drives, tag)
    ngspice(env, tag, text, [tag + ".txt"])
    names = sum((point_vectors(k) for k in range(len(points))), [])
    t, cols = read_named(os.path.join(env["dir"], tag + ".txt"), names)
    ngspice(env, tag + "_var", varactor_deck(env, parts, design_, drives, tag + "_var"), [tag + "_var.txt"])
    tv, vcols = read_named(os.path.join(env["dir"], tag + "_var.txt"),
                           sum(([f"v{k}_vd", f"v{k}_var"] for k in range(len(points))), []))
    found = []
    for k, p in enumerate(points):
        y = {part: model.admittance(t, cols[f"p{k}_{part}"], cols[f"p{k}_vd"], p.freq, READ_PERIODS)
             for part in PARTS}
        amp = abs(model.fundamental(t, cols[f"p{k}_vd"], p.freq, READ_PERIODS))
        if abs(amp / p.amplitude - 1) > 5e-3:
            raise BenchError(f"drive of point {k} reads {amp:.4g} V, set {p.amplitude:.4g} V")
        early = model.admittance(tv, vcols[f"v{k}_var"], vcols[f"v{k}_vd"], p.freq, READ_PERIODS, end=stop)
        settled = model.admittance(tv, vcols[f"v{k}_var"], vcols[f"v{k}_vd"], p.freq, READ_PERIODS)
        y["core"] += settled - early
        y["var"] += settled - early
        found.append(y)
    return found


def solve_point(p: Point, y, linear):
    """F0 and the next amplitude from the admittances measured at p.

    The core's share holds its own pins and what its source currents induce
    in L1 through the secondaries (the coil's current less the .ac one). The
    top level's wires are linear and come from the .ac run; in the block
    they only load the common mode.
    """
    yl = model.at(linear["inductor"], p.freq)
    y_wire = model.at(linear["wire_top"], p.freq)
    y_core = y["core"] + y["coil"] - yl
    y_tank = y_core + y["buf"] + y["det"] + y_wire
    c_tank = model.capacitance(y_tank, p.freq)
    freq = model.resonance(linear["inductor"], c_tank)
    g_core = model.conductance(y_core)
    g_loss = model.conductance(yl) + model.conductance(y["buf"]) + model.conductance(y["det"]) \
        + model.conductance(y_wire)
    return freq, model.Balance(p.amplitude, g_core, g_loss), y_core, c_tank


def parts_at(p: Point, y, y_core, c_tank, linear):
    """Capacitances (fF) and conductances (S) of the parts at the solution."""
    c = {name: model.capacitance(y[key], p.freq) * 1e15
         for name, key in (("bank", "bank"), ("varactors", "var"), ("buffer", "buf"), ("detector", "det"))}
    c["fixed"] = model.capacitance(model.at(linear["fixed"], p.freq), p.freq) * 1e15
    wire_core = model.capacitance(model.at(linear["wire_core"], p.freq), p.freq) * 1e15
    c["wiring"] = wire_core + model.capacitance(model.at(linear["wire_top"], p.freq), p.freq) * 1e15
    core = model.capacitance(y_core, p.freq) * 1e15
    c["pairs"] = core - c["bank"] - c["varactors"] - c["fixed"] - wire_core
    c["tank"] = c_tank * 1e15
    g = {"core": model.conductance(y_core), "bank": model.conductance(y["bank"]),
         "varactors": model.conductance(y["var"]), "buffer": model.conductance(y["buf"]),
         "detector": model.conductance(y["det"]),
         "inductor": model.conductance(model.at(linear["inductor"], p.freq))}
    g["pairs"] = g["core"] - g["bank"] - g["varactors"]
    return c, g


def middle_starts(env, parts, design_, ends, starts, linear):
    """Start points of the tuning curve between the ends.

    Only the varactors follow VTUNE, so each middle point starts from the
    rest of the tank interpolated between the ends plus its own varactors,
    driven alone and settled at the interpolated amplitude.
    """
    guesses = []
    for p in starts:
        w = (p.vtune - ends[0].vtune) / (ends[1].vtune - ends[0].vtune)
        amp = (1 - w) * ends[0].amplitude + w * ends[1].amplitude
        freq = (1 - w) * ends[0].freq + w * ends[1].freq
        rest = (1 - w) * (ends[0].caps["tank"] - ends[0].caps["varactors"]) \
            + w * (ends[1].caps["tank"] - ends[1].caps["varactors"])
        guesses.append((p.vtune, amp, freq, rest * 1e-15))
    name = "curve_start"
    ngspice(env, name, varactor_deck(env, parts, design_, [g[:3] for g in guesses], name), [name + ".txt"])
    t, cols = read_named(os.path.join(env["dir"], name + ".txt"),
                         sum(([f"v{k}_vd", f"v{k}_var"] for k in range(len(guesses))), []))
    out = []
    for k, (vtune, amp, freq, rest) in enumerate(guesses):
        y = model.admittance(t, cols[f"v{k}_var"], cols[f"v{k}_vd"], freq, READ_PERIODS)
        out.append(Point(vtune, amp, model.resonance(linear["inductor"], rest + model.capacitance(y, freq))))
    return out


def iterate(env, parts, design_, starts, linear, label):
    """Drive, solve and drive again until drive and solution agree."""
    pending = {k: p for k, p in enumerate(starts)}
    history = {k: [] for k in pending}
    done = {}
    for iteration in range(1, MAX_ITERATIONS + 1):
        keys = sorted(pending)
        measured = evaluate(env, parts, design_, [pending[k] for k in keys], linear, f"{label}_{iteration}")
        for k, y in zip(keys, measured):
            p = pending[k]
            freq, balance, y_core, c_tank = solve_point(p, y, linear)
            history[k].append(balance)
            print(f"# {label} {iteration} VTUNE {p.vtune}: drive {p.amplitude:.4f} V {p.freq * 1e-9:.5f} GHz, "
                  f"C {c_tank * 1e15:.2f} fF, F0 {freq * 1e-9:.5f} GHz, G core {balance.g_core * 1e3:.3f} mS, "
                  f"loss {balance.g_loss * 1e3:.3f} mS")
            amp = model.next_amplitude(history[k])
            if abs(freq / p.freq - 1) < F_TOLERANCE and abs(amp / p.amplitude - 1) < A_TOLERANCE:
                caps, gs = parts_at(p, y, y_core, c_tank, linear)
                done[k] = Solution(p.vtune, freq, amp, p, caps, gs,
                                   model.inductor(model.at(linear["inductor"], freq), freq), iteration)
                del pending[k]
            else:
                pending[k] = Point(p.vtune, amp, freq)
        if not pending:
            return [done[k] for k in sorted(done)]
    raise BenchError(f"{label}: no agreement of amplitude and frequency after {MAX_ITERATIONS} iterations "
                     f"at VTUNE {', '.join(str(pending[k].vtune) for k in sorted(pending))}")


# --------------------------------------------------------------------------
# transistor reference


class Measured(NamedTuple):
    freq: float            # Hz, mean over REF_CYCLES cycles
    amplitude: float       # V, fundamental of TP - TN over those cycles
    half_swing: float      # V, half the mean peak-to-peak of those cycles


def reference(env, solutions):
    """Frequency and amplitude of the macro at both VTUNE ends."""
    # The kick and the record length come from the model's tank, as a start
    # only: the macro settles to its own amplitude and frequency.
    charge = max(s.amplitude * s.caps["tank"] * 1e-15 for s in solutions)
    kick = charge / (KICK_WIDTH + KICK_EDGE)
    slowest = REF_MARGIN * min(s.freq for s in solutions)
    stop = rounded(KICK_START + REF_SETTLE + (REF_CYCLES + 1) / slowest)
    found = []
    for k, vtune in enumerate(VTUNE_ENDS):
        # one deck for each end: a second run in one ngspice session once
        # started from another operating point and lost its swing at the kick
        name = f"reference_{k}"
        ngspice(env, name, reference_deck(env, vtune, kick, stop, name), [name + ".txt"])
        data = measure.read_wrdata(os.path.join(env["dir"], name + ".txt"), ncols=4)
        t, vd, vddc = data[:, 0], data[:, 1], data[:, 3]
        if t[-1] < stop * (1 - 1e-6):
            raise BenchError(f"reference at VTUNE {vtune} stopped at {t[-1]:g} s")
        crossings = measure.rising_crossings(t, vd)
        if crossings.size < REF_CYCLES + 1:
            raise BenchError(f"reference at VTUNE {vtune}: {crossings.size} rising crossings")
        used = crossings[-(REF_CYCLES + 1):]
        if used[0] < KICK_START + REF_SETTLE:
            raise BenchError(f"reference at VTUNE {vtune}: {REF_CYCLES} cycles do not fit after the settling")
        freq = measure.average_frequency(t, vd, end=used[-1], cycles=REF_CYCLES)
        keep = t >= used[0] - 0.25 / freq
        half = 0.5 * measure.swing_pp(t[keep], vd[keep], cycles=REF_CYCLES)

        # a reference still starting up is a failed measurement, not a figure
        _, amps = measure.cycle_amplitudes(t[keep], vd[keep])
        amps = amps[-REF_CYCLES:]
        spread = (amps.max() - amps.min()) / amps.mean()
        half_cycles = REF_CYCLES // 2
        drift = abs(half_cycles / (used[half_cycles] - used[0]) / (half_cycles / (used[-1] - used[half_cycles])) - 1)
        print(f"# reference VTUNE {vtune}: amplitude spread {spread * 100:.2f}%, frequency drift "
              f"{drift * 100:.3f}% between the halves, VDDC {np.mean(vddc[keep]):.4f} V")
        if spread > REF_SPREAD or drift > REF_DRIFT:
            raise BenchError(f"reference at VTUNE {vtune} has not settled: amplitude spread {spread * 100:.2f}%, "
                             f"frequency drift {drift * 100:.3f}%")
        amp = abs(model.fundamental(t, vd, freq, REF_CYCLES, end=used[-1]))
        found.append(Measured(freq, amp, half))
    return found


# --------------------------------------------------------------------------
# bench


def environment():
    env = {}
    for key, name in (("dir", "SIGNOFF_DIR"), ("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST"),
                      ("code", "SIGNOFF_CODE"), ("vdd", "SIGNOFF_VDD")):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        env[key] = value
    code = float(env["code"])
    if code != int(code) or not 0 <= code <= 15:
        raise BenchError(f"SIGNOFF_CODE {env['code']} is not a code from 0 to 15")
    env["code"] = int(code)
    env["vdd"] = measure._number(env["vdd"], "SIGNOFF_VDD")
    for key in ("header", "netlist"):
        if not os.path.isfile(env[key]):
            raise BenchError(f"{env[key]} is missing")
    return env


def emit(name, value, digits=5):
    print(f"{name} = {measure._number(value, name):.{digits}g}")


def run(with_reference=True):
    env = environment()
    with open(os.path.join(env["dir"], "ports_model.inc"), "w", encoding="utf-8") as fh:
        fh.write(ports_text(env["vdd"]))
    design_ = design()
    _, parts = core_part_subckts(read(env["netlist"]))

    # operating point and linear parts
    ngspice(env, "op", op_deck(env), ["op.txt"])
    op = read_params(env["dir"], "op.txt")
    env["op"] = {n: measure._number(op[n], n) for n in BIAS_NETS + ("tp",)}
    if env["op"]["vddc"] < CORE_POWERED * env["vdd"]:
        raise BenchError(f"operating point with VDDC at {env['op']['vddc']:g} V: the core is not powered")
    ngspice(env, "ac", ac_deck(env, parts, design_, VTUNE_CURVE), ["ac.txt"])
    linear = linear_parts(env)
    starts = small_signal_start(env, VTUNE_CURVE)

    ends = iterate(env, parts, design_, [starts[0], starts[-1]], linear, "ends")
    middles = middle_starts(env, parts, design_, ends, starts[1:-1], linear)
    curve = [ends[0]] + iterate(env, parts, design_, middles, linear, "curve") + [ends[1]]

    measured = reference(env, ends) if with_reference else None

    # figures, all computed before any is printed
    figures = []
    for k, s in enumerate(ends):
        tag = f"vt{int(round(s.vtune * 10)):02d}"
        figures += [(f"f_model_{tag}_ghz", s.freq * 1e-9, 6), (f"amp_model_{tag}_v", s.amplitude, 4)]
        if measured:
            m = measured[k]
            figures += [(f"f_transistors_{tag}_ghz", m.freq * 1e-9, 6),
                        (f"err_{tag}_pct", measure.error_pct(s.freq, m.freq), 4),
                        (f"amp_transistors_{tag}_v", m.amplitude, 4),
                        (f"half_swing_transistors_{tag}_v", m.half_swing, 4)]
        figures += [(f"l_eff_{tag}_nh", s.inductor.series_h * 1e9, 5),
                    (f"l_parallel_{tag}_nh", s.inductor.parallel_h * 1e9, 5)]
        figures += [(f"c_{name}_{tag}_ff", value, 4) for name, value in s.caps.items()]
        figures += [(f"g_pairs_{tag}_ms", s.conductances["pairs"] * 1e3, 4),
                    (f"g_loss_{tag}_ms", (s.conductances["inductor"] + s.conductances["buffer"]
                                          + s.conductances["detector"]) * 1e3, 4),
                    (f"g_bank_{tag}_ms", s.conductances["bank"] * 1e3, 4),
                    (f"g_varactors_{tag}_ms", s.conductances["varactors"] * 1e3, 4),
                    (f"iterations_{tag}", s.iterations, 2)]
    figures += [(f"f_curve_vt{int(round(s.vtune * 10)):02d}_ghz", s.freq * 1e-9, 6) for s in curve]
    figures.append(("kvco_mhz_per_v", model.kvco([s.vtune for s in curve], [s.freq for s in curve]) * 1e-6, 4))
    figures.append(("iterations", max(s.iterations for s in ends), 2))
    figures.append(("iterations_curve", max(s.iterations for s in curve[1:-1]), 2))
    if measured:
        error, _ = model.worst_error_pct([s.freq for s in ends], [m.freq for m in measured])
        figures.append(("f_err_pct", error, 4))
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    own = resource.getrusage(resource.RUSAGE_SELF).ru_utime
    figures += [("cpu_ngspice_s", children, 4), ("cpu_s", children + own, 4)]
    for name, value, digits in figures:
        measure._number(value, name)
    for name, value, digits in figures:
        emit(name, value, digits)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--model-only"]):
        print("usage: python3 -m ortank.modelbench [--model-only]", file=sys.stderr)
        return 2
    try:
        run(with_reference=not argv)
    except (BenchError, ValueError, KeyError, OSError) as err:
        print(f"modelbench: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
