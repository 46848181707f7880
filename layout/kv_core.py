# kv_core layout: the npn array, the resistor rows, the MOS row and XCD2, from the kit's cells
import os
import sys

import klayout.db as db

PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path[:0] = [f"{PDK}/libs.tech/klayout/python", f"{PDK}/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

OUT = "build/gds/kv_core.gds"

# Device counts and sizes, as in cells/kv_core.spice
TILES_X, TILES_Y = 16, 8        # 3 by 3 tiles, one Q2 unit amid eight Q1 units
RC1_UNITS, RC2_UNITS = 88, 11
R1_UNITS, R2_UNITS = 19, 7
R2_FINE_LENGTH = "8.95u"
TRIM_SEGMENTS = [16, 8, 4, 2, 1]  # T5-T4 down to T1-VSS
XCD2_SIDE = 43.1
UNIT_RES = {"w": "1u", "l": "20u", "b": "0"}
TRIM_RES = {"w": "2u", "l": "0.72u", "b": "0"}
CASCODES = {"XMCL": ("0.5u", "10u", 1), "XMC1": ("4u", "1u", 1), "XMC2": ("32u", "1u", 4)}
PAIR_FINGER = ("10u", "10u", 1)  # XM1 and XM2 are two fingers each, XMD1 and XMD2 one

# Array pitch: the kit's npn13G2 cells abut at their pSD rings
PITCH_X, PITCH_Y = 6.7, 7.11
UNIT_LEFT, UNIT_BOTTOM = 3.35, 3.33
COLUMNS, ROWS = 3 * TILES_X + 2, 3 * TILES_Y + 2

# Floor plan, in um from the lower left corner of the array
CHANNEL_Y = -3.1
XCD2_X, XCD2_TOP = 8.6, -5.6
RC_X, RC_Y = XCD2_X + XCD2_SIDE + 6.3, -29
PAIR_X, MOS_Y = 8, -64
RP_X, RP_Y = 115, -58
TRIM_Y = -63.5
BAND_B_TIE_Y = -68.2

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "PolyRes": (128, 0), "Cont": (6, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("kv_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(name, x1, x2, y, width=0.3):
    rect(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vline(name, x, y1, y2, width=0.3):
    rect(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def square(name, x, y, side):
    rect(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via(x, y, lower, upper, pad=0.38):
    """Cuts from metal index lower up to upper, with pads big enough for the area rules."""
    for index in range(lower, upper):
        square(CUTS[index], x, y, 0.19)
        square(METALS[index], x, y, pad)
        square(METALS[index + 1], x, y, pad)


def label(metal, text, x, y):
    top.shapes(layout.layer(LAYERS[metal][0], 25)).insert(db.DText(text, x, y))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y, rotation=db.DTrans.R0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, db.DVector(x, y))))


def shapes_of(cell, name):
    return sorted((db.Region(cell.begin_shapes_rec(layer[name])).merged().each()), key=lambda polygon: polygon.bbox().left)


def boxes_of(cell, name):
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in shapes_of(cell, name)]


def substrate_tie(x1, x2, y):
    """One ptap1 lying along y from x1 to x2; its Metal1 spans y - 0.25 to y + 0.25."""
    length = round(x2 - x1, 2)
    place(pcell("ptap1", w="0.78u", l=f"{length}u"), x2, y - 0.39, db.DTrans.R90)


# npn array

kit = db.Layout()
kit.read(f"{PDK}/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))

# The kit's cell has its emitter at the origin in Metal2 and, in Metal1, its collector
# strip at y = 1.13 and its base strip at y = -1.14. Each row's Metal3 tracks lie at
# these heights from the emitters.
TRACK_WIDTH = 0.2
TRACK = {"C2": 2.8, "C1": 2.0, "CD": 2.0, "EQ1": 0.0, "VSS": 0.0, "E": -2.2, "VB": -2.9}


def centre(column, row):
    return UNIT_LEFT + column * PITCH_X, UNIT_BOTTOM + row * PITCH_Y


def kind(column, row):
    if column in (0, COLUMNS - 1) or row in (0, ROWS - 1):
        return "dummy"
    return "Q2" if (column - 1) % 3 == 1 and (row - 1) % 3 == 1 else "Q1"


def collector_to_track(x, y, track):
    """Via1 on the collector strip, Metal2 up to the track, Via2."""
    square("Via1", x - 0.6, y + 1.13, 0.19)
    rect("Metal2", x - 0.745, y + 1.03, x - 0.455, y + track + 0.145)
    square("Via2", x - 0.6, y + track, 0.19)


def base_via(x, y):
    square("Via1", x + 0.6, y - 1.14, 0.19)


for column in range(COLUMNS):
    for row in range(ROWS):
        x, y = centre(column, row)
        place(npn, x, y)
        unit = kind(column, row)
        base_via(x, y)
        if unit == "dummy":
            # base shorted to the emitter in Metal2
            rect("Metal2", x + 0.455, y - 1.29, x + 0.745, y - 0.6)
            if row in (0, ROWS - 1):
                collector_to_track(x, y, TRACK["CD"])
                square("Via2", x, y, 0.19)
            else:
                # ring columns: collector out to the CD line, emitter out to the VSS line
                square("Via1", x - 0.6, y + 1.13, 0.19)
                rect("Metal2", x - 2.5, y + 1.03, x - 0.455, y + 1.32)
                rect("Metal2", x + 0.9, y - 0.3, x + 2.5, y + 0.3)
            continue
        # base down to VB, collector up to C1 or C2, emitter on EQ1 or down to E
        rect("Metal2", x + 0.455, y - 1.04, x + 0.745, y + TRACK["VB"] - 0.145)
        square("Via2", x + 0.6, y + TRACK["VB"], 0.19)
        if unit == "Q1":
            collector_to_track(x, y, TRACK["C1"])
            square("Via2", x, y, 0.19)
        else:
            collector_to_track(x, y, TRACK["C2"])
            rect("Metal2", x - 0.1, y - 0.5, x + 0.1, y + TRACK["E"] - 0.145)
            square("Via2", x, y + TRACK["E"], 0.19)

ARRAY_RIGHT = COLUMNS * PITCH_X
for row in range(ROWS):
    y = centre(0, row)[1]
    if row in (0, ROWS - 1):
        nets = ["CD", "VSS"]
    else:
        nets = ["C1", "EQ1", "VB"] + (["C2", "E"] if (row - 1) % 3 == 1 else [])
    for net in nets:
        hline("Metal3", 0.2, ARRAY_RIGHT - 0.2, y + TRACK[net], TRACK_WIDTH)

# dummy columns: CD and VSS in Metal2 along the ring, joined to the ring rows' tracks
for column in (0, COLUMNS - 1):
    x = centre(column, 0)[0]
    bottom, top_row = centre(column, 0)[1], centre(column, ROWS - 1)[1]
    vline("Metal2", x - 2.3, bottom, top_row + 2.0, 0.4)
    vline("Metal2", x + 2.3, CHANNEL_Y, top_row, 0.4)
    via(x + 2.3, CHANNEL_Y, 0, 1, pad=0.4)
    for row in (0, ROWS - 1):
        y = centre(column, row)[1]
        square("Via2", x - 2.3, y + TRACK["CD"], 0.19)
        square("Via2", x + 2.3, y + TRACK["VSS"], 0.19)


def trunk(net, x, y_end):
    """A Metal4 line over the array joining every track of the net, down to y_end."""
    rows = [row for row in range(1, ROWS - 1) if net in ("C1", "EQ1", "VB") or (row - 1) % 3 == 1]
    ys = [centre(0, row)[1] + TRACK[net] for row in rows]
    for y in ys:
        via(x, y, 2, 3)
    vline("Metal4", x, y_end, max(ys), 0.5)



# Resistor rows
#
# Each string runs from unit to unit in the order of the row, joined alternately at the
# top and the bottom. A pin reaches its Metal2 lane by a Metal1 stub: lane 1 holds the
# first string's links, lane 2 the second's, and lanes 3 and up the string ends, one
# lane for each net on each side.


def other(side):
    return "bottom" if side == "top" else "top"


def resistor_row(x0, y0, tags, strings, tie_y, leftward=False, pitch=2.0):
    """tags: a string's name or None (a dummy) at each position; strings: name -> (cell, first net, last net).

    A string starts at the left end of the row, or at the right end if leftward, on the
    side where its first net already is, else at the top. Returns {net: (lane y, [x])}.
    """
    main = boxes_of(strings[next(iter(strings))][0], "PolyRes")[0]
    lanes, sides, ends = {}, {}, {}

    def lane_y(side, lane):
        return y0 + main.height() + 0.28 + 0.8 * lane if side == "top" else y0 - 0.28 - 0.8 * lane

    def end_lane(net, side):
        if net not in sides:
            sides[net] = side
            lanes[net] = 3 + sum(1 for each in sides.values() if each == side) - 1
        if sides[net] != side:
            raise ValueError(f"{net} would need lanes on both sides of the row")
        return lane_y(side, lanes[net])

    for position, tag in enumerate(tags):
        place(strings[tag][0] if tag else strings[next(iter(strings))][0], x0 + position * pitch, y0)
    for number, (tag, (cell, first_net, last_net)) in enumerate(strings.items()):
        body = boxes_of(cell, "PolyRes")[0]
        positions = [position for position, each in enumerate(tags) if each == tag][::-1 if leftward else 1]
        first_side = sides.get(first_net, "top")
        for index, position in enumerate(positions):
            x = x0 + position * pitch + body.center().x
            inward = first_side if index % 2 == 0 else other(first_side)
            last = index == len(positions) - 1
            for side, net in ((inward, first_net if index == 0 else None), (other(inward), last_net if last else None)):
                target = end_lane(net, side) if net else lane_y(side, number + 1)
                vline("Metal1", x, y0 + body.height() + 0.28 if side == "top" else y0 - 0.28, target)
                square("Via1", x, target, 0.19)
                if net:
                    ends.setdefault(net, (target, []))[1].append(x)
                elif side != inward:
                    hline("Metal2", x, x0 + positions[index + 1] * pitch + body.center().x, target)
    # dummies: both pins on VSS through the substrate tie
    for position, tag in enumerate(tags):
        if tag is None:
            x = x0 + position * pitch + main.center().x
            top_pin, bottom_pin = y0 + main.height() + 0.28, y0 - 0.28
            vline("Metal1", x, bottom_pin, top_pin)
            vline("Metal1", x, tie_y, bottom_pin if tie_y < y0 else top_pin)
    for net, (y, xs) in ends.items():
        hline("Metal2", min(xs), max(xs), y)
    return ends


def interleave(major, minor):
    """Positions of the minor string spread evenly among the major's units."""
    total = major + minor
    spots = {int((index + 0.5) * total / minor) for index in range(minor)}
    return ["B" if position in spots else "A" for position in range(total)]


unit_res = pcell("rppd", **UNIT_RES)

# R_C1 and R_C2 run from VDD at the right to D1 and D2 at the left, next to XCD2 and the MOS row
rc_tags = [None] + interleave(RC1_UNITS, RC2_UNITS) + [None]
rc_ends = resistor_row(RC_X, RC_Y, rc_tags, {"A": (unit_res, "VDD", "D1"), "B": (unit_res, "VDD", "D2")},
                       CHANNEL_Y, leftward=True)

# R1, R2 and the fine part of R2
rp_tags = [None] + interleave(R1_UNITS, R2_UNITS) + ["F", None]
rp_ends = resistor_row(RP_X, RP_Y, rp_tags,
                       {"A": (unit_res, "EQ1", "E"), "B": (unit_res, "E", "R2T"),
                        "F": (pcell("rppd", w="1u", l=R2_FINE_LENGTH, b="0"), "R2T", "T5")},
                       BAND_B_TIE_Y)

# Trim segments: one row, neighbours joined in Metal1, the taps on the top links
TRIM_X = RP_X + 2 * len(rp_tags) + 9
trim_res = pcell("rppd", **TRIM_RES)
trim_body = boxes_of(trim_res, "PolyRes")[0]
trim_units = sum(TRIM_SEGMENTS)
trim_pins = {"bottom": TRIM_Y - 0.28, "top": TRIM_Y + trim_body.height() + 0.28}
taps = dict(zip([sum(TRIM_SEGMENTS[:index + 1]) for index in range(len(TRIM_SEGMENTS))], ["T4", "T3", "T2", "T1", "VSS"]))
for position in range(trim_units + 2):
    place(trim_res, TRIM_X + 3 * position, TRIM_Y)
for unit in range(1, trim_units + 1):
    x = TRIM_X + 3 * unit + trim_body.center().x
    side = "bottom" if unit % 2 else "top"
    hline("Metal1", x, x + 3, trim_pins[side])
    if unit in taps and taps[unit] != "VSS":
        label("Metal1", taps[unit], x + 1.5, trim_pins[side])
for position in (0, trim_units + 1):
    x = TRIM_X + 3 * position + trim_body.center().x
    vline("Metal1", x, trim_pins["bottom"], trim_pins["top"])
    vline("Metal1", x, BAND_B_TIE_Y, trim_pins["bottom"])

# T5 joins the fine part of R2 to the first trim unit
t5_y, t5_xs = rp_ends["T5"]
t5_x = TRIM_X + 3 + trim_body.center().x
vline("Metal1", t5_x, trim_pins["top"], t5_y)
square("Via1", t5_x, t5_y, 0.19)
hline("Metal2", min(t5_xs), t5_x, t5_y)
label("Metal2", "T5", t5_x, t5_y)


# MOS row: the input pair between its dummies, then the cascodes


def mos(w, l, ng, x):
    """An sg13_hv_nmos PCell with a contacted gate bar above it: (its strips' x, gate pad centre, right edge)."""
    cell = pcell("nmosHV", w=w, l=l, ng=str(ng))
    place(cell, x, MOS_Y)
    activ = boxes_of(cell, "Activ")[0]
    height = activ.height()
    strips = [x + strip.center().x for strip in boxes_of(cell, "Metal1")]
    gates = boxes_of(cell, "GatPoly")
    left, right = x + gates[0].left, x + gates[-1].right
    rect("GatPoly", left, MOS_Y + height + 0.1, right, MOS_Y + height + 0.8)
    count = max(1, int((right - left - 0.4) / 0.6) + 1)
    middle = (left + right) / 2
    for index in range(count):
        square("Cont", middle + (index - (count - 1) / 2) * 0.6, MOS_Y + height + 0.45, 0.16)
    rect("Metal1", left + 0.1, MOS_Y + height + 0.3, right - 0.1, MOS_Y + height + 0.6)
    return strips, (middle, MOS_Y + height + 0.45), x + activ.width()


LANES_BELOW = {"TAIL": 1, "CD": 1, "C1": 1, "C2": 1, "O1N": 2, "LK": 2, "D1": 2, "D2": 2, "O1P": 3}
LANES_ABOVE = {"D1": 1, "D2": 2, "CAS": 3}
below = {net: MOS_Y - 0.2 - 0.8 * lane for net, lane in LANES_BELOW.items()}
above = {net: MOS_Y + 10.6 + 0.8 * lane for net, lane in LANES_ABOVE.items()}
lane_xs = {}

pair = [("XMD1", None), ("XM1", ["TAIL", "O1N"]), ("XM2", ["TAIL", "O1P"]),
        ("XM2", ["O1P", "TAIL"]), ("XM1", ["O1N", "TAIL"]), ("XMD2", None)]
x = PAIR_X
for name, nets in pair:
    strips, (gate_x, gate_y), right = mos(*PAIR_FINGER, x)
    if nets is None:
        rect("Metal1", strips[0] - 0.08, MOS_Y + 9.8, strips[-1] + 0.08, gate_y + 0.15)
        for strip in strips:
            vline("Metal1", strip, BAND_B_TIE_Y, MOS_Y + 0.3)
    else:
        for strip, net in zip(strips, nets):
            vline("Metal1", strip, below[net], MOS_Y + 0.3)
            square("Via1", strip, below[net], 0.19)
            lane_xs.setdefault(("below", net), []).append(strip)
        net = "D1" if name == "XM1" else "D2"
        vline("Metal1", gate_x, gate_y, above[net])
        square("Via1", gate_x, above[net], 0.19)
        lane_xs.setdefault(("above", net), []).append(gate_x)
    x = right + 1.0
pair_right = x - 1.0

cascode_nets = {"XMCL": ["CD", "LK"], "XMC1": ["C1", "D1"], "XMC2": ["C2", "D2", "C2", "D2", "C2"]}
cascode_x = {}
x = pair_right + 4.0
for name, (w, l, ng) in CASCODES.items():
    strips, (gate_x, gate_y), right = mos(w, l, ng, x)
    cascode_x[name] = (x, right, strips)
    for strip, net in zip(strips, cascode_nets[name]):
        vline("Metal1", strip, below[net], MOS_Y + 0.3)
        square("Via1", strip, below[net], 0.19)
        lane_xs.setdefault(("below", net), []).append(strip)
    vline("Metal1", gate_x, gate_y, above["CAS"])
    square("Via1", gate_x, above["CAS"], 0.19)
    lane_xs.setdefault(("above", "CAS"), []).append(gate_x)
    x = right + 4.0
mos_right = x - 4.0
rect("ThickGateOx", PAIR_X - 0.27, MOS_Y - 0.52, mos_right + 0.27, MOS_Y + 11.0)

# Vertical Metal4 lines: the sense nodes from the load resistors, the array's nets down to the MOS row
d1_x = (cascode_x["XMCL"][1] + cascode_x["XMC1"][0]) / 2
d2_x = (cascode_x["XMC1"][1] + cascode_x["XMC2"][0]) / 2
cd_x = cascode_x["XMCL"][2][0]
c1_x = cascode_x["XMC1"][2][0]
c2_x = cascode_x["XMC2"][2][2]
lane_xs[("below", "D1")].append(d1_x)
lane_xs[("above", "D1")].append(d1_x)
lane_xs[("below", "D2")].append(d2_x)
lane_xs[("above", "D2")].append(d2_x)
for (where, net), xs in lane_xs.items():
    y = below[net] if where == "below" else above[net]
    hline("Metal2", min(xs) - 0.2, max(xs) + 0.2, y)

d1_y, d1_xs = rc_ends["D1"]
hline("Metal2", min(d1_xs), d1_x, d1_y)
vline("Metal4", d1_x, d1_y, below["D1"], 0.5)
for y in (d1_y, above["D1"], below["D1"]):
    via(d1_x, y, 1, 3)

d2_y, d2_xs = rc_ends["D2"]
cap_feed_x = XCD2_X + XCD2_SIDE + 4.15
hline("Metal2", cap_feed_x, d2_x, d2_y)
vline("Metal4", d2_x, d2_y, below["D2"], 0.5)
for y in (d2_y, above["D2"], below["D2"]):
    via(d2_x, y, 1, 3)

# XCD2: D2 on the top plate through a TopMetal1 tab, VSS on the Metal5 plate
place(pcell("cmim", w=f"{XCD2_SIDE}u", l=f"{XCD2_SIDE}u"), XCD2_X, XCD2_TOP - XCD2_SIDE)
rect("TopMetal1", XCD2_X + XCD2_SIDE - 0.6, d2_y - 1.0, cap_feed_x + 0.75, d2_y + 1.0)
rect("Metal5", cap_feed_x - 1.55, d2_y - 1.0, cap_feed_x + 0.45, d2_y + 1.0)
square("TopVia1", cap_feed_x - 1.0, d2_y, 0.42)
via(cap_feed_x, d2_y, 1, 4)

VSS_DROPS = [4.0, TRIM_X - 4.5]
cap_tab_y = XCD2_TOP - XCD2_SIDE / 2
rect("Metal5", VSS_DROPS[0] - 0.5, cap_tab_y - 0.5, XCD2_X, cap_tab_y + 0.5)
via(VSS_DROPS[0], cap_tab_y, 3, 4)

# Array nets down to their lanes, landing beside the strips' own vias
cd_land = cd_x - 1.2
c1_land = c1_x - 0.9
c2_land = (cascode_x["XMC2"][2][2] + cascode_x["XMC2"][2][3]) / 2
for net, land in (("CD", cd_land), ("C1", c1_land), ("C2", c2_land)):
    hline("Metal2", land, min(lane_xs[("below", net)]), below[net])
    via(land, below[net], 1, 3)
trunk("C1", c1_land, below["C1"])
trunk("C2", c2_land, below["C2"])
cd_track = centre(0, 0)[1] + TRACK["CD"]
via(cd_land, cd_track, 2, 3)
vline("Metal4", cd_land, below["CD"], cd_track, 0.5)

eq1_x, e_x = RP_X - 1.5, RP_X - 3.0
for net, x in (("EQ1", eq1_x), ("E", e_x)):
    y, xs = rp_ends[net]
    hline("Metal2", x, min(xs), y)
    via(x, y, 1, 3)
    trunk(net, x, y)
vb_x = 150.0
trunk("VB", vb_x, centre(0, 1)[1] + TRACK["VB"])

# Substrate ties, joined to each other and to the array's ring by Metal4
substrate_tie(1.5, ARRAY_RIGHT - 1.5, CHANNEL_Y)
substrate_tie(2.0, TRIM_X + 3 * (trim_units + 2) + 1.0, BAND_B_TIE_Y)
for x in VSS_DROPS:
    vline("Metal4", x, BAND_B_TIE_Y, CHANNEL_Y, 0.5)
    via(x, CHANNEL_Y, 0, 3)
    via(x, BAND_B_TIE_Y, 0, 3)

# Port labels, and the inner nets that benches read
label("Metal1", "VSS", 20.0, CHANNEL_Y)
for net in ("VDD", "D1", "D2"):
    y, xs = rc_ends[net]
    label("Metal2", net, min(xs), y)
for net in ("EQ1", "E"):
    y, xs = rp_ends[net]
    label("Metal2", net, min(xs), y)
for net in ("TAIL", "O1N", "O1P", "LK"):
    label("Metal2", net, min(lane_xs[("below", net)]), below[net])
label("Metal2", "CAS", min(lane_xs[("above", "CAS")]), above["CAS"])
label("Metal4", "C1", c1_land, below["C1"])
label("Metal4", "C2", c2_land, below["C2"])
label("Metal4", "CD", cd_land, below["CD"])
label("Metal4", "VB", vb_x, centre(0, 1)[1] + TRACK["VB"])

os.makedirs(os.path.dirname(OUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUT, options)
