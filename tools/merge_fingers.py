#!/usr/bin/env python3
# ==========================================================================
# merge_fingers.py   parallel MOS fingers of an extraction as one device
# ==========================================================================
"""Rewrites Magic's extraction of a cell with every group of MOS fingers that
share terminals, model and sizes as one device with m set to the group's size.
Junction areas and perimeters are summed over the group and given per finger,
so the totals are kept. The wiring capacitors are copied unchanged.

    python3 tools/merge_fingers.py MAGIC_NETLIST OUT_NETLIST
"""

import sys

# the kit's defaults for a single finger whose as is left at zero
Z1   = 0.34e-6
WMIN = 0.15e-6

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
JUNCTIONS = ("ad", "as", "pd", "ps")


def number(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def junctions(params):
    """A finger's ad, as, pd and ps, as the kit computes them when as is zero."""
    found = {key: number(params.pop(key)) for key in JUNCTIONS}
    if found["as"] <= 1e-50:
        width = max(number(params["w"]), WMIN)
        area, perimeter = width * Z1, 2 * (width + Z1)
        found = {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}
    return found


def merge(lines):
    out, groups, inside = [], {}, False

    def flush():
        for index, ((model, drain, gate, source, bulk, rest), fingers) in enumerate(groups.items()):
            count = len(fingers)
            sizes = " ".join(f"{key}={sum(f[key] for f in fingers) / count:.6g}" for key in JUNCTIONS)
            out.append(f"XM{index} {drain} {gate} {source} {bulk} {model} {rest} {sizes} m={count}")
        groups.clear()

    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = True
        elif words[:1] and words[0].lower() == ".ends":
            flush()
            inside = False
        elif inside and line[:1] in "Xx" and len(words) > 5 and words[5].startswith("sg13_lv_"):
            drain, gate, source, bulk, model = words[1:6]
            params = dict(word.split("=", 1) for word in words[6:])
            if "m" in params or "ng" in params:
                raise ValueError(f"{words[0]} already has m or ng: {line}")
            found = junctions(params)

            # drain and source in a fixed order, so mirrored fingers group
            if drain > source:
                drain, source = source, drain
                found = {"ad": found["as"], "as": found["ad"], "pd": found["ps"], "ps": found["pd"]}
            rest = " ".join(f"{key}={value}" for key, value in sorted(params.items()))
            groups.setdefault((model, drain, gate, source, bulk, rest), []).append(found)
            continue
        out.append(line)
    if inside:
        raise ValueError("a .subckt has no .ends")
    return out


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py MAGIC_NETLIST OUT_NETLIST")
    with open(argv[1], encoding="utf-8") as fh:
        lines = fh.read().splitlines()
    if not lines or "extracted by Magic" not in lines[0]:
        sys.exit(f"{argv[1]} is no extraction by Magic")
    lines[0] = lines[0].replace("extracted by Magic", "extracted by Magic, fingers merged")
    with open(argv[2], "w", encoding="utf-8") as fh:
        fh.write("\n".join(merge(lines)) + "\n")


if __name__ == "__main__":
    main(sys.argv)
