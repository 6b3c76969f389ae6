# ==========================================================================
# test_cells.py   netlist rules of the project cells
# ==========================================================================
"""The netlist checker lives in this test, so that every unittest run applies
it to cells/*.sp.
"""

from __future__ import annotations

import glob
import math
import os
import re
import unittest
from typing import NamedTuple

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "cells")
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "cells")

MOS            = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS      = {"rsil", "rppd", "rhigh"}
CAPACITORS     = {"cap_cmim"}
KIT_RESISTORS  = {"rparasitic"}  # kit resistors the project does not use
KIT_CAPACITORS = {"cap_rfcmim", "cparasitic"}
COILS          = "ortank_coils"
AREA_RTOL      = 0.01
ALLOWED_DOT    = {".subckt", ".ends", ".param", ".include", ".inc"}

# the kit's defaults in sg13g2_moslv_mod.lib
MOS_DEFAULTS = {"w": 0.35e-6, "ng": 1.0, "z1": 0.34e-6, "z2": 0.38e-6, "wmin": 0.15e-6}


class Problem(NamedTuple):
    rule: str
    line: int
    text: str


def kit_areas(w, ng, z1=0.34e-6, z2=0.38e-6, wmin=0.15e-6):
    """as, ad, ps, pd that the kit's sg13_lv subcircuits compute from w and ng."""
    wf = max(w / ng, wmin)
    if math.floor(math.floor(ng / 2 + 0.501) * 2 + 0.001) != ng:  # the kit's own test for an odd ng
        a = wf * (z1 + ((ng - 1) / 2) * z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
        return {"as": a, "ad": a, "ps": p, "pd": p}
    return {
        "as": wf * (2 * z1 + max(0, (ng - 2) / 2) * z2),
        "ad": wf * z2 / 2 * ng,
        "ps": 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2),
        "pd": (wf + z2) * ng,
    }


# --------------------------------------------------------------------------
# parsing

_COMMENT = re.compile(r";|\s\$|//")


def _split_comment(s):
    m = _COMMENT.search(s)
    if m is None:
        return s, ""
    return s[:m.start()], s[m.end():]


def logical_lines(text):
    """(first line number, code, inline comment) per logical line: comment
    lines dropped, '+' continuations joined."""
    out = []
    for no, raw in enumerate(text.splitlines(), start=1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        code, comment = _split_comment(s)
        if code.startswith("+"):
            if not out:
                out.append((no, None, comment))  # continuation of nothing
                continue
            pno, pcode, pcom = out[-1]
            out[-1] = (pno, (pcode or "") + " " + code[1:], (pcom + " " + comment).strip())
        else:
            out.append((no, code, comment))
    return out


def tokens(code):
    """Whitespace tokens, 'a = b' joined to 'a=b', braces and quotes kept whole."""
    code = re.sub(r"\s*=\s*", "=", code.strip())
    out, cur, depth, quote = [], "", 0, False
    for ch in code:
        if ch == "'" and depth == 0:
            quote = not quote
        elif ch == "{" and not quote:
            depth += 1
        elif ch == "}" and not quote:
            depth -= 1
        if ch.isspace() and depth == 0 and not quote:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        out.append(cur)
    if depth or quote:
        raise ValueError("unbalanced braces or quotes")
    return out


def split_params(toks):
    words, params = [], {}
    for t in toks:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k.lower()] = v
        elif t.lower() != "params:":
            words.append(t)
    return words, params


_SCALE = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_FUNCS = {"max": max, "min": min, "abs": abs, "sqrt": math.sqrt, "floor": math.floor,
          "ceil": math.ceil, "exp": math.exp, "log": math.log, "pow": math.pow}
_EXPR_TOKEN = re.compile(
    r"\s+|(?P<num>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<suf>[a-z]*)|(?P<id>[a-z_][a-z0-9_]*)|(?P<op>\*\*|[-+*/(),])",
    re.IGNORECASE,
)


def evaluate(value, params):
    """A SPICE number or expression ({...} or '...') as a float, or raise ValueError."""
    v = value.strip()
    if (v.startswith("{") and v.endswith("}")) or (v.startswith("'") and v.endswith("'")):
        v = v[1:-1]
    expr, pos = [], 0
    while pos < len(v):
        m = _EXPR_TOKEN.match(v, pos)
        if m is None or m.end() == pos:
            raise ValueError(f"cannot read {value!r}")
        pos = m.end()
        if m.group("num") is not None:
            suf = m.group("suf").lower()
            if suf.startswith("meg"):
                scale = 1e6
            elif suf.startswith("mil"):
                scale = 25.4e-6
            elif suf and suf[0] in _SCALE:
                scale = _SCALE[suf[0]]
            else:
                scale = 1.0  # no suffix, or a unit such as v or ohm
            expr.append(repr(float(m.group("num")) * scale))
        elif m.group("id") is not None:
            name = m.group("id").lower()
            if name in _FUNCS:
                expr.append(name)
            elif name in params and params[name] is not None:
                expr.append(repr(params[name]))
            else:
                raise ValueError(f"unknown name {name!r} in {value!r}")
        elif m.group("op") is not None:
            expr.append(m.group("op"))
    if not expr:
        raise ValueError(f"empty value {value!r}")
    try:
        res = eval(" ".join(expr), {"__builtins__": {}}, dict(_FUNCS))  # noqa: S307 - names checked above
    except Exception:
        raise ValueError(f"cannot evaluate {value!r}") from None
    res = float(res)
    if not math.isfinite(res):
        raise ValueError(f"{value!r} is not finite")
    return res


# --------------------------------------------------------------------------
# checker

# Every problem is reported under the name of the rule it breaks:
#
#   subckt     exactly one .subckt ... .ends in the file
#   name       the .subckt is named as the file
#   outside    no element line outside the .subckt
#   area       every sg13_lv_nmos and sg13_lv_pmos instance gives as, ad, ps
#              and pd explicitly, within 1% of the kit's formula for its w
#              and ng
#   mult       no instance of an ortank_* subcircuit carries m=
#   resistor   resistors are X instances of rsil, rppd or rhigh; a plain R
#              element appears in ortank_coils (the lumped coil model) or
#              carries an inline comment holding the word wire
#   capacitor  designed capacitors are X instances of cap_cmim, and a plain C
#              element needs an inline comment holding the word wire
#   inductor   L and K elements appear only in ortank_coils
#   device     no other subcircuit, element or model
#   syntax     a line the checker cannot read, or a value it cannot evaluate


def check_text(text, cell):
    """Problems of one cell file's text; cell is the file's name without .sp."""
    probs = []
    cell_l = cell.lower()
    subckts, ends = [], 0
    inside = False
    subckt_name = None
    params = {}
    for no, code, comment in logical_lines(text):
        if code is None:
            probs.append(Problem("syntax", no, "continuation line with nothing to continue"))
            continue
        try:
            toks = tokens(code)
        except ValueError as exc:
            probs.append(Problem("syntax", no, str(exc)))
            continue
        if not toks:
            continue

        # dot lines
        head = toks[0].lower()
        if head.startswith("."):
            if head == ".subckt":
                words, defaults = split_params(toks[1:])
                if not words:
                    probs.append(Problem("subckt", no, ".subckt without a name"))
                    continue
                subckts.append((no, words[0]))
                if inside:
                    probs.append(Problem("subckt", no, f"nested .subckt {words[0]}"))
                inside = True
                subckt_name = words[0].lower()
                for k, v in defaults.items():
                    try:
                        params[k] = evaluate(v, params)
                    except ValueError:
                        params[k] = None
            elif head == ".ends":
                ends += 1
                inside = False
            elif head == ".param":
                _, ps = split_params(toks[1:])
                for k, v in ps.items():
                    try:
                        params[k] = evaluate(v, params)
                    except ValueError:
                        params[k] = None
            elif head not in ALLOWED_DOT:
                probs.append(Problem("device" if head == ".model" else "syntax", no,
                                     f"{toks[0]} does not belong in a cell file"))
            continue

        # element lines
        if not inside:
            probs.append(Problem("outside", no, f"{toks[0]} lies outside the .subckt"))
        in_coils = (subckt_name or cell_l) == COILS
        kind = head[0]
        words, ps = split_params(toks)
        if kind == "x":
            if len(words) < 3:
                probs.append(Problem("syntax", no, f"{toks[0]}: an instance needs nodes and a subcircuit"))
                continue
            sub = words[-1].lower()
            if sub.startswith("ortank_"):
                if "m" in ps:
                    probs.append(Problem("mult", no, f"{toks[0]}: m= on {words[-1]}; repeat the instance instead"))
            elif sub in MOS:
                probs.extend(_check_mos(no, toks[0], ps, params))
            elif sub in RESISTORS or sub in CAPACITORS:
                pass
            elif sub in KIT_RESISTORS:
                probs.append(Problem("resistor", no, f"{toks[0]}: resistor {words[-1]}; use rsil, rppd or rhigh"))
            elif sub in KIT_CAPACITORS:
                probs.append(Problem("capacitor", no, f"{toks[0]}: capacitor {words[-1]}; use cap_cmim"))
            else:
                probs.append(Problem("device", no, f"{toks[0]}: {words[-1]} is not a device of the project"))
        elif kind == "r":
            if not in_coils and not re.search(r"\bwires?\b", comment, re.IGNORECASE):
                probs.append(Problem("resistor", no, f"{toks[0]}: plain resistor; use rsil, rppd or rhigh"))
        elif kind == "c":
            if not re.search(r"\bwires?\b", comment, re.IGNORECASE):
                probs.append(Problem("capacitor", no,
                                     f"{toks[0]}: plain capacitor without a 'wire' comment; use cap_cmim"))
        elif kind in "lk":
            if not in_coils:
                probs.append(Problem("inductor", no, f"{toks[0]}: inductors and couplings only in {COILS}"))
        else:
            probs.append(Problem("device", no, f"{toks[0]}: element kind {toks[0][0]} does not belong in a cell"))

    # file structure
    if len(subckts) != 1:
        probs.append(Problem("subckt", subckts[1][0] if len(subckts) > 1 else 0,
                             f"{len(subckts)} .subckt definitions, expected exactly one"))
    elif subckts[0][1].lower() != cell_l:
        probs.append(Problem("name", subckts[0][0], f".subckt {subckts[0][1]} in the file of {cell}"))
    if ends != len(subckts) or inside:
        probs.append(Problem("subckt", 0, f"{len(subckts)} .subckt and {ends} .ends"))
    return probs


def _check_mos(no, name, ps, params):
    probs = []
    missing = [k for k in ("as", "ad", "ps", "pd") if k not in ps]
    if missing:
        return [Problem("area", no, f"{name}: {', '.join(missing)} not given explicitly")]
    vals = dict(MOS_DEFAULTS)
    try:
        for k in ("w", "ng", "z1", "z2", "wmin"):
            if k in ps:
                vals[k] = evaluate(ps[k], params)
        given = {k: evaluate(ps[k], params) for k in ("as", "ad", "ps", "pd")}
    except ValueError as exc:
        return [Problem("syntax", no, f"{name}: {exc}")]
    ng = vals["ng"]
    if ng < 1 or ng != int(ng):
        return [Problem("area", no, f"{name}: ng={ng:g} is not a positive integer")]
    want = kit_areas(vals["w"], ng, vals["z1"], vals["z2"], vals["wmin"])
    for k in ("as", "ad", "ps", "pd"):
        if abs(given[k] - want[k]) > AREA_RTOL * abs(want[k]):
            probs.append(Problem("area", no, f"{name}: {k}={given[k]:.4g}, the kit's formula gives {want[k]:.4g}"))
    return probs


def check_file(path):
    with open(path, encoding="utf-8", errors="replace") as fh:
        text = fh.read()
    return check_text(text, os.path.splitext(os.path.basename(path))[0])


# --------------------------------------------------------------------------
# tests

# bad case file -> the one rule it breaks
BAD = {
    "ortank_two_subckt": "subckt",
    "ortank_no_ends": "subckt",
    "ortank_misnamed": "name",
    "ortank_outside": "outside",
    "ortank_no_area": "area",
    "ortank_wrong_area": "area",
    "ortank_even_ng": "area",
    "ortank_default_area": "area",
    "ortank_mult": "mult",
    "ortank_plain_res": "resistor",
    "ortank_plain_res_comment": "resistor",
    "ortank_kit_res": "resistor",
    "ortank_rfcap": "capacitor",
    "ortank_plain_cap": "capacitor",
    "ortank_inductor": "inductor",
    "ortank_hv_device": "device",
    "ortank_model": "device",
    "ortank_unknown_param": "syntax",
}


class Checker(unittest.TestCase):
    def test_formula_known_values(self):
        # ng=5, w=10u: fingers of 2u; as = 2u*(0.34u + 2*0.38u), ps = 2*(2u*3 + 0.34u + 2*0.38u)
        a = kit_areas(10e-6, 5)
        self.assertAlmostEqual(a["as"], 2.2e-12, delta=1e-20)
        self.assertAlmostEqual(a["ad"], 2.2e-12, delta=1e-20)
        self.assertAlmostEqual(a["ps"], 14.2e-6, delta=1e-14)
        self.assertAlmostEqual(a["pd"], 14.2e-6, delta=1e-14)
        # ng=4, w=8u: as = 2u*(0.68u + 0.38u), ad = 2u*0.38u*2, ps = 2*(2u*3 + 0.68u + 0.38u), pd = 2.38u*4
        a = kit_areas(8e-6, 4)
        self.assertAlmostEqual(a["as"], 2.12e-12, delta=1e-20)
        self.assertAlmostEqual(a["ad"], 1.52e-12, delta=1e-20)
        self.assertAlmostEqual(a["ps"], 14.12e-6, delta=1e-14)
        self.assertAlmostEqual(a["pd"], 9.52e-6, delta=1e-14)
        # narrow fingers are widened to wmin
        a = kit_areas(0.1e-6, 1)
        self.assertAlmostEqual(a["as"], 0.15e-6 * 0.34e-6, delta=1e-22)

    def test_evaluate(self):
        self.assertAlmostEqual(evaluate("2.2p", {}), 2.2e-12)
        self.assertAlmostEqual(evaluate("1meg", {}), 1e6)
        self.assertAlmostEqual(evaluate("10fF", {}), 10e-15)
        self.assertAlmostEqual(evaluate("{wf*(0.34u+2*0.38u)}", {"wf": 2e-6}), 2.2e-12)
        self.assertAlmostEqual(evaluate("'max(1u, 2u)'", {}), 2e-6)
        with self.assertRaises(ValueError):
            evaluate("{nope*2}", {})

    def test_good_cells_pass(self):
        files = sorted(glob.glob(os.path.join(CASES, "good", "*.sp")))
        self.assertGreaterEqual(len(files), 2)
        for path in files:
            with self.subTest(cell=os.path.basename(path)):
                self.assertEqual(check_file(path), [])

    def test_bad_cells_fail_on_their_rule(self):
        files = {os.path.splitext(os.path.basename(p))[0]: p for p in glob.glob(os.path.join(CASES, "bad", "*.sp"))}
        self.assertEqual(sorted(files), sorted(BAD))
        for cell, rule in BAD.items():
            with self.subTest(cell=cell):
                probs = check_file(files[cell])
                self.assertTrue(probs, f"{cell} passed the checker")
                self.assertEqual({p.rule for p in probs}, {rule}, probs)


class ProjectCells(unittest.TestCase):
    def test_cells(self):
        files = sorted(glob.glob(os.path.join(CELLS, "*.sp")))
        self.assertTrue(files, f"no cells/*.sp files in {CELLS}")
        failures = []
        for path in files:
            for p in check_file(path):
                failures.append(f"cells/{os.path.basename(path)}:{p.line}: [{p.rule}] {p.text}")
        self.assertEqual(failures, [], "\n" + "\n".join(failures))


if __name__ == "__main__":
    unittest.main()
