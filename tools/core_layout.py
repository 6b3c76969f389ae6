# ==========================================================================
# core_layout.py   layout of ortank_core, drawn with gdstk
# ==========================================================================
import math
import sys

import gdstk

GRID = 0.005

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "salblock": (28, 0), "polyres": (128, 0), "extblock": (111, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "mim": (36, 0), "vmim": (129, 0),
}
PINS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "tm1": (126, 2)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]

# cut size, space and the metal enclosure below and above
CUT_RULES = {
    "via1": (0.19, 0.29, 0.05, 0.05), "via2": (0.19, 0.29, 0.05, 0.05),
    "via3": (0.19, 0.29, 0.05, 0.05), "via4": (0.19, 0.29, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.10, 0.42),
}

# ---- device sizes ------------------------------------------------------------
# Fingers per device as drawn; cells/ortank_core.sp carries the same split.
PMOS_PAIR = dict(ws=5.0, l=0.13, islands=10)      # 100u each, 20 fingers
NMOS_PAIR = dict(ws=4.0, l=0.20, islands=5)       # 40u each, 10 fingers
# The two odd MIM sides are rounded to the 5 nm grid, which keeps the areas within
# 0.1% of the schematic's.
BITS = [  # MIM side, switch finger width and count, feed length
    dict(mim=4.290, ws=3.45, ng=4, feed=40.0),
    dict(mim=6.065, ws=4.6, ng=6, feed=40.0),
    dict(mim=8.580, ws=6.9, ng=8, feed=10.0),
    dict(mim=12.135, ws=9.2, ng=12, feed=10.0),
]
VARACTOR = dict(ws=2.3, l=0.5, ng=10, mim=10.05, feed=2.65)
FIXED_MIM = 6.34
FEED_W = 0.5

# ---- floorplan -------------------------------------------------------------------
TRUNK_IN = 27.0            # inner edge of the TP and TN trunks on TopMetal1
TRUNK_W = 2.0
MIM_OUT = 26.2             # outer edge of every bank and coupling MIM
COLUMN_X = [7.5 + 1.5 * k for k in range(5)]  # outer edge of each feed resistor
SOURCE_COLUMNS = {"P": 19.2, "N": 20.7}        # centre of the SP and SN risers


def snap(value):
    return math.floor(value / GRID + 0.5) * GRID


class Frame:
    """Places local rectangles: rotated by quarter turns, mirrored in x, then moved."""

    def __init__(self, cell, x=0.0, y=0.0, quarter=0, mirror=False):
        self.cell, self.x, self.y, self.quarter, self.mirror = cell, x, y, quarter, mirror

    def point(self, px, py):
        for _ in range(self.quarter % 4):
            px, py = -py, px
        if self.mirror:
            px = -px
        return px + self.x, py + self.y

    def rect(self, layer, x0, y0, x1, y1):
        ax, ay = self.point(x0, y0)
        bx, by = self.point(x1, y1)
        box = [snap(min(ax, bx)), snap(min(ay, by)), snap(max(ax, bx)), snap(max(ay, by))]
        assert box[2] > box[0] and box[3] > box[1], (layer, box)
        self.cell.add(gdstk.rectangle((box[0], box[1]), (box[2], box[3]),
                                      layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))

    def label(self, metal, text, x0, y0, x1, y1):
        self.rect(metal, x0, y0, x1, y1)
        ax, ay = self.point((x0 + x1) / 2, (y0 + y1) / 2)
        layer, datatype = PINS[metal]
        bx, by = self.point(x0, y0)
        cx, cy = self.point(x1, y1)
        self.cell.add(gdstk.rectangle((snap(min(bx, cx)), snap(min(by, cy))),
                                      (snap(max(bx, cx)), snap(max(by, cy))), layer=layer, datatype=datatype))
        self.cell.add(gdstk.Label(text, (snap(ax), snap(ay)), layer=layer, texttype=datatype))


def cut_array(frame, layer, x0, y0, x1, y1, size, space, enclosure_x, enclosure_y):
    """Fills a box with a centred array of square cuts."""
    counts = []
    for low, high, enclosure in ((x0, x1, enclosure_x), (y0, y1, enclosure_y)):
        room = high - low - 2 * enclosure
        count = int(math.floor((room + space) / (size + space) + 1e-6))
        assert count >= 1, (layer, x0, y0, x1, y1)
        counts.append(count)
    spans = [n * size + (n - 1) * space for n in counts]
    start_x = (x0 + x1 - spans[0]) / 2
    start_y = (y0 + y1 - spans[1]) / 2
    for i in range(counts[0]):
        for j in range(counts[1]):
            cx = start_x + i * (size + space)
            cy = start_y + j * (size + space)
            frame.rect(layer, cx, cy, cx + size, cy + size)


def stack(frame, x0, y0, x1, y1, low, high):
    """Metal pads from layer low to layer high with the cuts between them."""
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last + 1):
        frame.rect(METALS[index], x0, y0, x1, y1)
    for index in range(first, last):
        size, space, below, above = CUT_RULES[CUTS[index]]
        enclosure = max(below, above)
        cut_array(frame, CUTS[index], x0, y0, x1, y1, size, space, enclosure, enclosure)


def via1_column(frame, x, y0, y1):
    """One column of Via1 on a 0.21 um Metal1 strip."""
    cut_array(frame, "via1", x - 0.105, y0, x + 0.105, y1, 0.19, 0.22, 0.01, 0.05)


# ---- transistor island ---------------------------------------------------------------
def island(frame, x0, y0, ws, l, nf):
    """Activ, fingers, contacts and Metal1 strips of one island; returns strip and gate x."""
    pitch = l + 0.38
    width = 0.68 + nf * l + (nf - 1) * 0.38
    frame.rect("activ", x0, y0, x0 + width, y0 + ws)
    gates = [x0 + 0.34 + k * pitch for k in range(nf)]
    strips = [x0 + 0.15] + [g + l + 0.19 for g in gates]
    count = int(math.floor((ws - 0.14 + 0.18) / 0.34 + 1e-6))
    start = y0 + (ws - (count * 0.34 - 0.18)) / 2
    for s in strips:
        for k in range(count):
            frame.rect("cont", s - 0.08, start + k * 0.34, s + 0.08, start + k * 0.34 + 0.16)
        frame.rect("m1", s - 0.105, y0 + 0.02, s + 0.105, y0 + ws - 0.02)
    return width, strips, gates


def gate_bar(frame, gates, l, y_low, contacts_x):
    """Poly bar across the finger ends, with contacted Metal1 pads."""
    frame.rect("gatpoly", gates[0], y_low, gates[-1] + l, y_low + 0.30)
    for x in contacts_x:
        frame.rect("cont", x - 0.08, y_low + 0.07, x + 0.08, y_low + 0.23)
        frame.rect("m1", x - 0.155, y_low, x + 0.155, y_low + 0.30)


def fingers(frame, gates, l, y_low, y_high):
    for g in gates:
        frame.rect("gatpoly", g, y_low, g + l, y_high)


def tap_strip(frame, x0, x1, y0, y1, p_type):
    """Substrate or well tie: Activ, contacts and Metal1."""
    frame.rect("activ", x0, y0, x1, y1)
    if p_type:
        frame.rect("psd", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    count = int(math.floor((x1 - x0 - 0.14 + 0.20) / 0.36 + 1e-6))
    start = (x0 + x1 - (count * 0.36 - 0.20)) / 2
    cy = (y0 + y1) / 2
    for k in range(count):
        frame.rect("cont", start + k * 0.36, cy - 0.08, start + k * 0.36 + 0.16, cy + 0.08)
    frame.rect("m1", x0, y0, x1, y1)


# ---- cross-coupled pair ----------------------------------------------------------------
def pair_row(frame, ws, l, islands, pmos):
    """Two devices interdigitated island by island, with a tied dummy at each end.

    Local frame: device A (drain to the upper bus, gate to the lower) takes the odd
    islands counted from the left dummy, device B the even ones. Each island is
    source, gate, drain, gate, source. The tie rail lies above the upper bus.
    """
    width = 0.68 + 2 * l + 0.38
    pitch = width + 0.30
    count = 2 * islands + 2
    half = (count * pitch - 0.30) / 2
    upper = (ws + 0.25, ws + 1.25)
    lower = (-1.25, -0.25)
    band_a = (0.15, ws / 2 - 0.20)
    band_b = (ws / 2 + 0.20, ws - 0.15)
    rail = (ws + 1.60, ws + 2.10)

    for index in range(count):
        x0 = -half + index * pitch
        _, strips, gates = island(frame, x0, 0.0, ws, l, 2)
        role = "dummy" if index in (0, count - 1) else ("A" if index % 2 == 1 else "B")
        if role == "dummy":
            fingers(frame, gates, l, -0.18, ws + 0.25)
            gate_bar(frame, gates, l, ws + 0.25, [strips[1]])
            for s in strips:
                frame.rect("m1", s - 0.105, 0.02, s + 0.105, rail[0] + 0.1)
        elif role == "A":
            fingers(frame, gates, l, -0.55, ws + 0.18)
            gate_bar(frame, gates, l, -0.55, [strips[1]])
            via1_column(frame, strips[1], -0.55, -0.25)
            frame.rect("m1", strips[1] - 0.105, 0.02, strips[1] + 0.105, upper[1] - 0.05)
            via1_column(frame, strips[1], upper[0], upper[1])
            for s in (strips[0], strips[2]):
                via1_column(frame, s, band_a[0], band_a[1])
        else:
            fingers(frame, gates, l, -0.18, ws + 0.55)
            gate_bar(frame, gates, l, ws + 0.25, [strips[1]])
            via1_column(frame, strips[1], ws + 0.25, ws + 0.55)
            frame.rect("m1", strips[1] - 0.105, lower[0] + 0.05, strips[1] + 0.105, ws - 0.02)
            via1_column(frame, strips[1], lower[0], lower[1])
            for s in (strips[0], strips[2]):
                via1_column(frame, s, band_b[0], band_b[1])

    inner = half - pitch
    frame.rect("m2", -inner, band_a[0], inner, band_a[1])
    frame.rect("m2", -inner, band_b[0], inner, band_b[1])
    frame.rect("m2", -inner, upper[0], inner, upper[1])
    frame.rect("m2", -inner, lower[0], inner, lower[1])

    # ties and implants
    tap_strip(frame, -half, half, rail[0], rail[1], p_type=not pmos)
    if pmos:
        frame.rect("psd", -half - 0.30, -0.60, half + 0.30, ws + 0.60)
        frame.rect("nwell", -half - 0.31, -0.61, half + 0.31, rail[1] + 0.31)
    return dict(half=half, inner=inner, upper=upper, lower=lower, band_a=band_a, band_b=band_b, rail=rail)


# ---- MIM capacitor -----------------------------------------------------------------------
def mim(cell, x0, y0, side):
    """cap_cmim as the kit draws it; returns the TopMetal1 plate box."""
    frame = Frame(cell)
    over, space, size = 0.36, 0.84, 0.42
    count = int(math.floor((side - 2 * over + space) / (size + space) + 1e-6))
    used = count * (size + space) - space + 2 * over
    offset = snap((side - used) / 2)
    for i in range(count):
        for j in range(count):
            cx = x0 + offset + over + i * (size + space)
            cy = y0 + offset + over + j * (size + space)
            frame.rect("vmim", cx, cy, cx + size, cy + size)
    frame.rect("mim", x0, y0, x0 + side, y0 + side)
    frame.rect("m5", x0 - 0.6, y0 - 0.6, x0 + side + 0.6, y0 + side + 0.6)
    low = offset + over - 0.42
    high = offset + over + count * (size + space) - space + 0.42
    plate = (x0 + low, y0 + low, x0 + high, y0 + high)
    frame.rect("tm1", *plate)
    return plate


# ---- rppd ------------------------------------------------------------------------------------
def rppd(frame, x0, y_top, length):
    """Vertical rppd as the kit's PCell draws it, body from y_top down; returns head centres."""
    y0 = y_top - length
    frame.rect("gatpoly", x0, y0 - 0.43, x0 + FEED_W, y0)
    frame.rect("gatpoly", x0, y_top, x0 + FEED_W, y_top + 0.43)
    frame.rect("polyres", x0, y0, x0 + FEED_W, y_top)
    frame.rect("salblock", x0 - 0.20, y0, x0 + FEED_W + 0.20, y_top)
    frame.rect("psd", x0 - 0.18, y0 - 0.61, x0 + FEED_W + 0.18, y_top + 0.61)
    frame.rect("extblock", x0 - 0.20, y0 - 0.61, x0 + FEED_W + 0.20, y_top + 0.61)
    for cy in (y0 - 0.28, y_top + 0.28):
        frame.rect("cont", x0 + 0.07, cy - 0.08, x0 + FEED_W - 0.07, cy + 0.08)
        frame.rect("m1", x0 + 0.02, cy - 0.15, x0 + FEED_W - 0.02, cy + 0.15)
    return (x0 + FEED_W / 2, y_top + 0.28), (x0 + FEED_W / 2, y0 - 0.28)


def head_to_m2(frame, x, y):
    frame.rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    frame.rect("m2", x - 0.23, y - 0.20, x + 0.23, y + 0.20)


def head_to_m3(frame, x, y):
    head_to_m2(frame, x, y)
    frame.rect("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    frame.rect("m3", x - 0.23, y - 0.20, x + 0.23, y + 0.20)


# ---- bank switch --------------------------------------------------------------------------------
def switch(cell, yc, ws, ng):
    """NMOS switch turned a quarter, BA strips to the left spine and BB to the right.

    Returns the spine centres, the island height and the gate line x.
    """
    frame = Frame(cell, 0.0, yc, quarter=1)
    l = 0.13
    width = 0.68 + ng * l + (ng - 1) * 0.38
    _, strips, gates = island(frame, -width / 2, -ws / 2, ws, l, ng)
    spine_a = (ws / 2 + 0.80, ws / 2 + 1.80)
    spine_b = (-ws / 2 - 1.80, -ws / 2 - 0.80)
    fingers(frame, gates, l, -ws / 2 - 0.18, ws / 2 + 0.25)
    bar = ws / 2 + 0.25
    gate_bar(frame, gates, l, bar, strips[1::2])
    for s in strips[1::2]:
        via1_column(frame, s, bar, bar + 0.30)
    frame.rect("m2", -width / 2 - 1.50, bar, width / 2, bar + 0.30)
    for index, s in enumerate(strips):
        if index % 2 == 0:
            frame.rect("m1", s - 0.105, ws / 2 - 0.10, s + 0.105, spine_a[1] - 0.05)
            via1_column(frame, s, spine_a[0], spine_a[1])
        else:
            frame.rect("m1", s - 0.105, spine_b[0] + 0.05, s + 0.105, -ws / 2 + 0.10)
            via1_column(frame, s, spine_b[0], spine_b[1])
    frame.rect("m2", -width / 2, spine_a[0], width / 2, spine_a[1])
    frame.rect("m2", -width / 2, spine_b[0], width / 2, spine_b[1])

    # gate line drops to its riser below the island
    gate_x = -(bar + 0.15)
    drop = yc - width / 2 - 1.50
    Frame(cell).rect("via2", gate_x - 0.095, drop + 0.05, gate_x + 0.095, drop + 0.24)
    Frame(cell).rect("m3", gate_x - 0.145, drop, gate_x + 0.145, drop + 0.29)

    # substrate tie under the island
    tap_strip(Frame(cell), -ws / 2, ws / 2, yc - width / 2 - 1.20, yc - width / 2 - 0.70, p_type=True)
    return dict(spine_x=(ws / 2 + 1.30), height=width, gate_x=gate_x, drop=drop)


# ---- varactor -------------------------------------------------------------------------------------
def varactor(cell, xc, yc, mirror):
    """PMOS varactor turned a quarter: gate bar outboard, every strip to the VTUNE spine."""
    frame = Frame(cell, xc, yc, quarter=1, mirror=mirror)
    ws, l, ng = VARACTOR["ws"], VARACTOR["l"], VARACTOR["ng"]
    width = 0.68 + ng * l + (ng - 1) * 0.38
    _, strips, gates = island(frame, -width / 2, -ws / 2, ws, l, ng)
    fingers(frame, gates, l, -ws / 2 - 0.18, ws / 2 + 0.25)
    bar = ws / 2 + 0.25
    frame.rect("gatpoly", gates[0], bar, gates[-1] + l, bar + 0.30)
    contacts = [gates[0] + 0.2 + k * 0.40 for k in range(int((gates[-1] + l - gates[0] - 0.4) / 0.40) + 1)]
    for x in contacts:
        frame.rect("cont", x - 0.08, bar + 0.07, x + 0.08, bar + 0.23)
    frame.rect("m1", gates[0], bar, gates[-1] + l, bar + 0.30)
    cut_array(frame, "via1", gates[0], bar, gates[-1] + l, bar + 0.30, 0.19, 0.22, 0.05, 0.055)
    frame.rect("m2", gates[0], bar, gates[-1] + l, bar + 0.30)
    spine = (-ws / 2 - 1.30, -ws / 2 - 0.30)
    for s in strips:
        frame.rect("m1", s - 0.105, spine[0] + 0.05, s + 0.105, -ws / 2 + 0.10)
        via1_column(frame, s, spine[0], spine[1])
    frame.rect("m2", -width / 2, spine[0], width / 2, spine[1])
    frame.rect("psd", -width / 2 - 0.35, -ws / 2 - 0.35, width / 2 + 0.35, ws / 2 + 0.60)
    return dict(height=width, gate_x=-(bar + 0.15), spine_x=ws / 2 + 0.80, ws=ws)


# ---- whole core ------------------------------------------------------------------------------------
def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("ortank_core")
    top = Frame(cell)
    left, right = -1, 1

    # cross-coupled pairs: PMOS on top, NMOS flipped below, TN bus shared
    y_pmos = 0.0
    pmos = pair_row(Frame(cell, 0.0, y_pmos), PMOS_PAIR["ws"], PMOS_PAIR["l"], PMOS_PAIR["islands"], True)
    y_nmos = y_pmos - 1.25 - 0.40 - 1.25 - NMOS_PAIR["ws"]
    flip = Frame(cell, 0.0, y_nmos + NMOS_PAIR["ws"], quarter=2, mirror=True)
    nmos = pair_row(flip, NMOS_PAIR["ws"], NMOS_PAIR["l"], NMOS_PAIR["islands"], False)
    n_ws = NMOS_PAIR["ws"]
    top.rect("m2", -nmos["inner"], y_pmos - 1.70, nmos["inner"], y_pmos - 1.20)

    y_top = y_pmos + pmos["rail"][1] + 1.5

    def nmos_y(local):
        return y_nmos + n_ws - local

    # TP on the upper PMOS bus and the lower NMOS bus, TN on the shared bus
    # TopVia1 needs 1.26 um of TopMetal1, so the trunk landings are taller than the buses
    tp_rows = [(y_pmos + pmos["upper"][0], y_pmos + pmos["upper"][1], pmos["inner"]),
               (nmos_y(nmos["upper"][1]), nmos_y(nmos["upper"][0]), nmos["inner"])]
    for y0, y1, inner in tp_rows:
        top.rect("m2", -TRUNK_IN - TRUNK_W, y0, -inner, y1)
        stack(top, -TRUNK_IN - TRUNK_W, y0 - 0.2, -TRUNK_IN, y1 + 0.2, "m2", "tm1")
    tn_y = (y_pmos + pmos["lower"][0], y_pmos + pmos["lower"][1])
    top.rect("m2", pmos["inner"], tn_y[0], TRUNK_IN + TRUNK_W, tn_y[1])
    stack(top, TRUNK_IN, tn_y[0] - 0.2, TRUNK_IN + TRUNK_W, tn_y[1] + 0.2, "m2", "tm1")

    # source risers to the coil edge
    sources = [("SP1", left, y_pmos + pmos["band_a"][0], y_pmos + pmos["band_a"][1], pmos["inner"], "P"),
               ("SP2", right, y_pmos + pmos["band_b"][0], y_pmos + pmos["band_b"][1], pmos["inner"], "P"),
               ("SN1", left, nmos_y(nmos["band_a"][1]), nmos_y(nmos["band_a"][0]), nmos["inner"], "N"),
               ("SN2", right, nmos_y(nmos["band_b"][1]), nmos_y(nmos["band_b"][0]), nmos["inner"], "N")]
    for name, side, y0, y1, inner, kind in sources:
        centre = SOURCE_COLUMNS[kind]
        outer = centre + 0.5
        xs = sorted((side * inner, side * outer))
        top.rect("m2", xs[0], y0, xs[1], y1)
        column = sorted((side * (centre - 0.5), side * (centre + 0.5)))
        stack(top, column[0], y0, column[1], y1, "m2", "m3")
        top.rect("m3", column[0], y0, column[1], y_top - 1.0)
        top.label("m3", name, column[0], y_top - 1.0, column[1], y_top)

    top.label("m1", "VDD", -pmos["half"], y_pmos + pmos["rail"][0], -pmos["half"] + 1.0, y_pmos + pmos["rail"][1])
    top.label("m1", "VSS", -nmos["half"], nmos_y(nmos["rail"][1]), -nmos["half"] + 1.0, nmos_y(nmos["rail"][0]))

    # fixed MIM: top plate to TP, bottom plate to TN
    y = nmos_y(nmos["rail"][1]) - 2.0 - FIXED_MIM
    plate = mim(cell, -FIXED_MIM / 2, y, FIXED_MIM)
    top.rect("tm1", -TRUNK_IN, plate[1], plate[2], plate[1] + 2.0)
    top.rect("m5", FIXED_MIM / 2, y, TRUNK_IN + TRUNK_W, y + 2.0)
    cut_array(top, "topvia1", TRUNK_IN, y, TRUNK_IN + TRUNK_W, y + 2.0, 0.42, 0.42, 0.42, 0.42)
    cursor = y - 0.6 - 1.5

    # bank: one row a bit, MIM halves mirrored about x = 0
    feeds, risers = [], []
    for bit, spec in enumerate(BITS):
        side = spec["mim"]
        height = max(side + 1.2, 0.68 + spec["ng"] * 0.13 + (spec["ng"] - 1) * 0.38 + 3.0)
        yc = snap(cursor - height / 2)
        sw = switch(cell, yc, spec["ws"], spec["ng"])
        mim_y = snap(yc - side / 2)
        for sign in (left, right):
            x0 = -MIM_OUT if sign < 0 else MIM_OUT - side
            plate = mim(cell, x0, mim_y, side)
            xs = sorted((sign * TRUNK_IN, plate[0] if sign < 0 else plate[2]))
            top.rect("tm1", xs[0], plate[1], xs[1], plate[3])
            inner = MIM_OUT - side
            stack_x = sorted((sign * (inner - 0.05), sign * (inner - 0.55)))
            stack(top, stack_x[0], yc - 0.30, stack_x[1], yc + 0.30, "m2", "m5")
            bar_x = sorted((sign * (sw["spine_x"] - 0.5), sign * (inner - 0.05)))
            top.rect("m2", bar_x[0], yc - 0.30, bar_x[1], yc + 0.30)
            column = COLUMN_X[4 - bit]
            x_res = sign * column if sign < 0 else column - FEED_W
            feeds.append((f"DB{bit}", x_res, yc - 0.28, spec["feed"]))
        risers.append((f"D{bit}", sw["gate_x"], sw["drop"]))
        cursor = yc - height / 2 - 1.5

    # varactors and their coupling MIMs
    spec = VARACTOR
    height = spec["mim"] + 1.2
    yc = snap(cursor - height / 2)
    for sign in (left, right):
        var = varactor(cell, sign * 3.5, yc, mirror=sign > 0)
        x0 = -MIM_OUT if sign < 0 else MIM_OUT - spec["mim"]
        plate = mim(cell, x0, snap(yc - spec["mim"] / 2), spec["mim"])
        xs = sorted((sign * TRUNK_IN, plate[0] if sign < 0 else plate[2]))
        top.rect("tm1", xs[0], plate[1], xs[1], plate[3])
        inner = MIM_OUT - spec["mim"]
        y_bar = yc
        stack_x = sorted((sign * (inner - 0.05), sign * (inner - 0.55)))
        stack(top, stack_x[0], y_bar - 0.30, stack_x[1], y_bar + 0.30, "m2", "m5")
        gate_x = sign * (3.5 + (var["ws"] / 2 + 0.40))
        bar_x = sorted((gate_x, sign * (inner - 0.05)))
        top.rect("m2", bar_x[0], y_bar - 0.30, bar_x[1], y_bar + 0.30)
        x_res = -COLUMN_X[0] if sign < 0 else COLUMN_X[0] - FEED_W
        feeds.append(("VGB", x_res, y_bar - 0.28, spec["feed"]))
    vt_x = 3.5 - (var["ws"] / 2 + 0.80)
    var_bottom = yc - var["height"] / 2
    top.rect("m2", -vt_x - 0.5, var_bottom - 1.2, vt_x + 0.5, var_bottom - 0.4)
    for sign in (left, right):
        xs = sorted((sign * (vt_x - 0.5), sign * (vt_x + 0.5)))
        top.rect("m2", xs[0], var_bottom - 1.2, xs[1], var_bottom)
    top.label("m2", "VTUNE", -0.5, var_bottom - 1.2, 0.5, var_bottom - 0.4)
    tie_y = (var_bottom - 2.3, var_bottom - 1.8)
    tap_strip(top, -6.0, 6.0, tie_y[0], tie_y[1], p_type=False)
    top.rect("nwell", -6.55, tie_y[0] - 0.31, 6.55, yc + var["height"] / 2 + 0.95)
    stack(top, -0.5, tie_y[0], 0.5, tie_y[1], "m1", "m4")
    rail_pmos = (y_pmos + pmos["rail"][0], y_pmos + pmos["rail"][1])
    stack(top, -0.5, rail_pmos[0], 0.5, rail_pmos[1], "m1", "m4")
    top.rect("m4", -0.5, tie_y[0], 0.5, rail_pmos[1])

    # trunks from the coil edge down to the coupling MIMs
    trunk_bottom = yc - spec["mim"] / 2
    top.rect("tm1", -TRUNK_IN - TRUNK_W, trunk_bottom, -TRUNK_IN, y_top - 2.0)
    top.rect("tm1", TRUNK_IN, trunk_bottom, TRUNK_IN + TRUNK_W, y_top - 2.0)
    top.label("tm1", "TP", -TRUNK_IN - TRUNK_W, y_top - 2.0, -TRUNK_IN, y_top)
    top.label("tm1", "TN", TRUNK_IN, y_top - 2.0, TRUNK_IN + TRUNK_W, y_top)

    # feed resistors hang from their bars; the far ends meet below the core
    bottoms = {}
    for net, x_res, y_body, length in feeds:
        head_top, head_bottom = rppd(top, x_res, y_body, length)
        head_to_m2(top, *head_top)
        head_to_m3(top, *head_bottom)
        bottoms.setdefault(net, []).append(head_bottom)
    bars = [y for _, _, y, _ in feeds]
    for ends in bottoms.values():
        for _, y_head in ends:
            assert all(abs(y_head - y) > 1.0 for y in bars), f"feed end at y = {y_head} meets a bar"
    route_top = min(min(y for _, y in ends) for ends in bottoms.values()) - 1.0
    route_top = min(route_top, tie_y[0] - 1.5)
    for index, net in enumerate(["DB0", "DB1", "DB2", "DB3", "VGB"]):
        y_net = route_top - 1.0 * index
        ends = bottoms[net]
        for x, y_head in ends:
            top.rect("m3", x - 0.23, y_net - 0.25, x + 0.23, y_head)
            top.rect("via2", x - 0.095, y_net - 0.095, x + 0.095, y_net + 0.095)
        xs = sorted(x for x, _ in ends)
        top.rect("m2", xs[0] - 0.23, y_net - 0.25, xs[1] + 0.23, y_net + 0.25)
        top.label("m2", net, -0.5, y_net - 0.25, 0.5, y_net + 0.25)
    y_bottom = route_top - 5.0
    for name, x, drop in risers:
        top.rect("m3", x - 0.145, y_bottom + 1.0, x + 0.145, drop + 0.29)
        top.label("m3", name, x - 0.145, y_bottom, x + 0.145, y_bottom + 1.0)
    return library


# ---- layout plot ----------------------------------------------------------------------------------
PLOT_COLOURS = [  # drawn bottom to top
    ("nwell", "#d8d8f0"), ("activ", "#2e9e4a"), ("gatpoly", "#c8322d"), ("polyres", "#8c1c1c"),
    ("m1", "#3b6fc4"), ("m2", "#b05cc0"), ("m3", "#8cb43a"), ("m4", "#2bb5b5"),
    ("m5", "#f0a030"), ("mim", "#e8d060"), ("tm1", "#808080"),
]


def plot(gds, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    cell = gdstk.read_gds(gds).top_level()[0]
    figure, axes = plt.subplots(figsize=(5.0, 7.0), dpi=110)
    for name, colour in PLOT_COLOURS:
        layer, datatype = LAYERS[name]
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45))
    for label in cell.labels:
        axes.text(*label.origin, label.text, fontsize=4.5, ha="center", va="center")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("ortank_core", fontsize=9)
    axes.tick_params(labelsize=7)
    figure.savefig(png, bbox_inches="tight")


def main():
    if sys.argv[1] == "--png":
        plot(sys.argv[2], sys.argv[3])
    else:
        build().write_gds(sys.argv[1])


if __name__ == "__main__":
    main()
