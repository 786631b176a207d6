#!/usr/bin/env python3
"""Draw the dunlink_envdet layout: mirrored follower pairs, transistor rows and a cap_cmim array."""

import math

import gdstk

from devices import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD,
                     THICKGATEOX, TOPMETAL1, VIA1, VIA2, VIA3, box, draw, label, top_via,
                     via_stack, write)
from rows import hline, vline

BLOCK = "dunlink_envdet"

# DEVICES
CELLS = {
    "n4": ("nmosHV", "w=4u,l=0.6u,ng=1"),
    "n1": ("nmosHV", "w=1u,l=0.6u,ng=1"),
    "n05": ("nmosHV", "w=0.5u,l=0.6u,ng=1"),
    "n03": ("nmosHV", "w=0.3u,l=0.6u,ng=1"),
    "n15l": ("nmosHV", "w=1.5u,l=10u,ng=1"),
    "n05l": ("nmosHV", "w=0.5u,l=10u,ng=1"),
    "p4": ("pmosHV", "w=4u,l=0.5u,ng=1"),
    "p4l": ("pmosHV", "w=4u,l=1u,ng=1"),
    "p1": ("pmosHV", "w=1u,l=0.5u,ng=1"),
    "p05": ("pmosHV", "w=0.5u,l=0.5u,ng=1"),
    "p1l": ("pmosHV", "w=1u,l=10u,ng=1"),
    "rbias": ("rhigh", "w=0.5u,l=13.6u,b=5"),
    "rshort": ("rppd", "w=0.5u,l=23.83u,b=3"),
    "rslow": ("rppd", "w=0.5u,l=90.55u,b=15"),
    "cin": ("cmim", "w=15.3u,l=15.3u"),
    "cgnd": ("cmim", "w=5.8u,l=5.8u"),
    "cdrain": ("cmim", "w=18u,l=18u"),
    "ctime": ("cmim", "w=10.5u,l=10.5u"),
    "unit": ("cmim", "w=18.26u,l=18.26u"),
    "tie": ("ptap1", "w=1u,l=1u"),
    "ntie": ("ntap1", "w=1u,l=1u"),
}

# (cell, width, length) of each transistor kind
MOS = {
    "n4": (4.0, 0.6), "n1": (1.0, 0.6), "n05": (0.5, 0.6), "n03": (0.3, 0.6), "n15l": (1.5, 10.0),
    "n05l": (0.5, 10.0), "p4": (4.0, 0.5), "p4l": (4.0, 1.0), "p1": (1.0, 0.5),
    "p05": (0.5, 0.5), "p1l": (1.0, 10.0),
}

# ROUTING GRID
CHANNEL = 5.85          # half width of the spine channel on the axis
GAP = 0.6               # active to active inside a row
PITCH = 0.5             # track pitch, Metal2 0.2 wide
STUB = 0.16
HEAD = 0.51             # gate contact centre below the active
FIRST_BELOW = 1.1       # first gate track below the active
FIRST_ABOVE = 0.6       # first source-drain track above the widest active

SPINES = ["vss", "ibias", "ibboost", "biasdiode", "boostsink", "hold", "drain", "boostdrain", "early", "earlyb",
          "timer", "readyb", "average", "ref", "refhalf", "env", "envhalf", "enhb", "enh", "ready", "refhold",
          "switchgate", "dummygate"]
SPINE_X = {net: PITCH * (k - (len(SPINES) - 1) / 2) for k, net in enumerate(SPINES)}

# ARRAY
UNIT = 18.26
UNIT_GAP = 1.1
REF_GAP = 4.4           # between columns 1 and 2, where the ref strip leaves the array
MIM_MARGIN = 0.6
PLATE_INSET = 0.31      # top plate inside the MIM


class Row:
    """One row of transistors, gates down, with Metal2 tracks above and below and a tie rail on top.

    Items are (kind, name, left net, gate net, right net) for transistors, ("dummy", kind) for a
    gate without diffusion, ("res", cell, left net, right net) for a bent resistor with both heads
    at the bottom, and ("gap", width).
    """

    def __init__(self, top, cells, y0, left, right, rail, mirror=False, well=None):
        self.top, self.cells, self.y0, self.rail = top, cells, y0, rail
        self.terminals = []          # (x, y, net, side) with side "sd" or "gate"
        self.mos_boxes = []
        self.place_half(left, -CHANNEL, -1, False)
        self.place_half(right if not mirror else left, CHANNEL, 1, mirror)
        self.width = max(MOS[item[0]][0] for item in left + right if item[0] in MOS)

    def place_half(self, items, start, direction, mirror):
        x = start
        sequence = list(reversed(items)) if direction < 0 or mirror else items
        for item in sequence:
            width = self.item_width(item)
            x0 = x - width if direction < 0 else x
            if mirror:
                item = self.mirror_item(item)
            self.place(item, x0, mirror)
            x = x0 - GAP if direction < 0 else x0 + width + GAP

    @staticmethod
    def mirror_item(item):
        swap = {"gate_p": "gate_n", "boostgate_p": "boostgate_n"}
        kind = item[0]
        if kind in MOS or kind == "res":
            nets = [swap.get(net, net) for net in item[2:]]
            if kind in MOS:
                return (kind, item[1], nets[2], nets[1], nets[0])
            return (kind, item[1], nets[1], nets[0])
        return item

    def item_width(self, item):
        if item[0] in MOS or item[0] == "dummy":
            return MOS[item[0] if item[0] in MOS else item[1]][1] + 0.68
        if item[0] == "res":
            (x0, _), (x1, _) = self.cells[item[1]].bounding_box()
            return x1 - x0 - 0.4
        return item[1]

    def place(self, item, x0, mirror):
        top, y0 = self.top, self.y0
        kind = item[0]
        if kind == "gap":
            return
        if kind == "res":
            cell = self.cells[item[1]]
            (bx0, _), (bx1, _) = cell.bounding_box()
            span = bx1 - bx0 - 0.4
            if mirror:
                top.add(gdstk.Reference(cell, (x0 + span, y0), rotation=math.pi, x_reflection=True))
            else:
                top.add(gdstk.Reference(cell, (x0, y0)))
            heads = [pol.bounding_box() for pol in cell.polygons if (pol.layer, pol.datatype) == METAL1]
            heads.sort(key=lambda b: b[0][0])
            for (hx0, hy0), (hx1, hy1) in heads:
                centre = (hx0 + hx1) / 2
                xc = x0 + span - centre if mirror else x0 + centre
                self.terminals.append((xc, y0 + (hy0 + hy1) / 2, None, "res"))
            # Heads in drawing order left to right
            ordered = sorted(self.terminals[-2:], key=lambda t: t[0])
            self.terminals[-2:] = [(ordered[0][0], ordered[0][1], item[2], "res"),
                                   (ordered[1][0], ordered[1][1], item[3], "res")]
            return
        width, length = MOS[kind if kind in MOS else item[1]]
        gate = (x0 + 0.34, x0 + 0.34 + length)
        centre = (gate[0] + gate[1]) / 2
        if kind == "dummy":
            width = MOS[item[1]][0]
            self.mos_boxes.append((x0, x0 + length + 0.68, width, item[1].startswith("p")))
            box(top, GATPOLY, gate[0], y0 - 0.18, gate[1], y0 + width + 0.18)
            box(top, METAL1, x0 + 0.07, y0, x0 + 0.23, y0 + width)
            box(top, METAL1, x0 + length + 0.45, y0, x0 + length + 0.61, y0 + width)
            return
        top.add(gdstk.Reference(self.cells[kind], (x0, y0)))
        # Gate head with one contact below the active
        box(top, GATPOLY, gate[0], y0 - 0.66, gate[1], y0 - 0.18)
        box(top, CONT, centre - 0.08, y0 - HEAD - 0.08, centre + 0.08, y0 - HEAD + 0.08)
        box(top, METAL1, centre - 0.13, y0 - HEAD - 0.18, centre + 0.13, y0 - HEAD + 0.18)
        self.mos_boxes.append((x0, x0 + length + 0.68, width, kind.startswith("p")))
        self.terminals.append((x0 + 0.15, y0 + width, item[2], "sd"))
        self.terminals.append((centre, y0 - HEAD, item[3], "gate"))
        self.terminals.append((x0 + length + 0.53, y0 + width, item[4], "sd"))

    def route(self, below_order, above_order, spines=SPINES):
        """Stubs from every terminal to its net's track, tracks out to the spines."""
        top, y0 = self.top, self.y0
        self.below = {net: y0 - FIRST_BELOW - PITCH * k for k, net in enumerate(below_order)}
        self.above = {net: y0 + self.width + FIRST_ABOVE + PITCH * k
                      for k, net in enumerate(above_order)}
        self.rail_y = y0 + self.width + FIRST_ABOVE + PITCH * (len(above_order) - 1) + 0.6
        extents = {}
        for x, y, net, side in self.terminals:
            if net is None:
                continue
            if net == self.rail:
                target = self.rail_y + 0.5
                vline(top, METAL1, x, y - 0.1, target, STUB)
                continue
            if side == "gate" or (net in self.below and net not in self.above):
                track = self.below[net]
            else:
                track = self.above[net]
            vline(top, METAL1, x, y, track, STUB)
            box(top, METAL1, x - 0.105, track - 0.145, x + 0.105, track + 0.145)
            box(top, VIA1, x - 0.095, track - 0.095, x + 0.095, track + 0.095)
            low, high = extents.get((net, track), (x, x))
            extents[net, track] = (min(low, x), max(high, x))
        for (net, track), (low, high) in extents.items():
            if net in spines:
                low, high = min(low, SPINE_X[net]), max(high, SPINE_X[net])
                box(top, VIA2, SPINE_X[net] - 0.095, track - 0.095, SPINE_X[net] + 0.095,
                    track + 0.095)
                self.spine_points.setdefault(net, []).append(track)
            hline(top, METAL2, low, high, track)
        return self.rail_y

    spine_points = {}

    def bottom(self, below_order):
        return self.y0 - FIRST_BELOW - PITCH * (len(below_order) - 1) - 0.25

    def runs(self, margin, skip=()):
        result = []
        for x0, x1, width, pmos in sorted(self.mos_boxes):
            if x0 in skip:
                continue
            if result and x0 - margin <= result[-1][1] + 1.0:
                result[-1][1] = x1 + margin
                result[-1][2] = max(result[-1][2], width)
            else:
                result.append([x0 - margin, x1 + margin, width])
        return result

    def oxide(self, pmos=False, skip=()):
        """ThickGateOx over each run of transistors with their gate heads, and pSD for PMOS."""
        margin = 0.62 if pmos else 0.27
        for x0, x1, width in self.runs(margin, skip):
            box(self.top, THICKGATEOX, x0, self.y0 - 1.0, x1, self.y0 + width + 0.62)
        if pmos:
            for x0, x1, width in self.runs(0.18, skip):
                box(self.top, PSD, x0, self.y0 - 0.9, x1, self.y0 + width + 0.4)

    def rail_tie(self, x0, x1, kind="tie"):
        """Substrate or well tie rail from x0 to x1 at the top of the row."""
        cell = self.cells[kind]
        count = math.floor((x1 - x0 - 1.0) / 1.5) + 1
        for k in range(count):
            self.top.add(gdstk.Reference(cell, (x0 + 1.5 * k, self.rail_y)))
        box(self.top, METAL1, x0, self.rail_y + 0.03, x1, self.rail_y + 0.97)
        return x1


def main():
    cells = draw("envdet", CELLS)
    top = gdstk.Cell(BLOCK)
    Row.spine_points = {}

    # BIAS ROWS
    # Four diode units and five outputs at 1.5/10 um, dummies at each end. Units 2 to 4 have their
    # drains on biasdiode, which the detector opens after the pre-charge.
    b2_left = [("dummy", "n15l"), ("n15l", "bias3", "biasdiode", "ibias", "vss"),
               ("n15l", "boostsink2", "boostsink", "ibias", "vss")]
    b2_right = [("n15l", "boostsink3", "vss", "ibias", "boostsink"),
                ("n15l", "bias4", "vss", "ibias", "biasdiode"), ("dummy", "n15l")]
    b1_left = [("dummy", "n15l"), ("n15l", "bias1", "ibias", "ibias", "vss"),
               ("n15l", "sink", "hold", "ibias", "vss")]
    b1_right = [("n15l", "boostsink1", "vss", "ibias", "boostsink"),
                ("n15l", "bias2", "vss", "ibias", "biasdiode"), ("dummy", "n15l")]
    bias_below = ["ibias"]
    bias_above = ["ibias", "biasdiode", "hold", "boostsink"]

    y = 0.0
    rows = []
    for left, right in ((b2_left, b2_right), (b1_left, b1_right)):
        y0 = y + FIRST_BELOW + PITCH * (len(bias_below) - 1) + 0.5
        row = Row(top, cells, y0, left, right, "vss")
        rail = row.route(bias_below, bias_above)
        row.oxide()
        row.rail_tie(-CHANNEL - 35.0, CHANNEL + 35.0)
        rows.append(row)
        y = rail + 1.0

    # SWITCH ROW
    n1_left = [("n05l", "time_sink", "timer", "ibias", "vss"),
               ("n1", "off_bias", "ibias", "enhb", "vss"),
               ("n05", "off_drain", "drain", "enhb", "vss"),
               ("n05", "off_hold", "hold", "enhb", "vss"),
               ("n05", "off_boost", "boostdrain", "enhb", "vss"),
               ("n1", "sink_on", "hold", "early", "boostsink")]
    n1_right = [("n05", "refswitch", "envhalf", "switchgate", "refhalf"),
                ("n03", "refdummy", "refhalf", "dummygate", "refhalf"),
                ("n1", "short_n", "hold", "early", "ref"),
                ("n1", "average_n", "hold", "readyb", "average"),
                ("n05", "rdy_n", "readyb", "ready", "vss"),
                ("n05", "early2_n", "early", "earlyb", "vss"),
                ("n05l", "early1_n", "earlyb", "timer", "vss"),
                ("n1", "bias_on", "biasdiode", "early", "ibias"),
                ("n1", "boost_in", "ibias", "early", "ibboost"),
                ("n05", "switchgate_n", "switchgate", "refhold", "vss"),
                ("n05", "dummygate_n", "dummygate", "switchgate", "vss")]
    n1_below = ["enhb", "early", "readyb", "ready", "earlyb", "timer", "ibias", "dummygate", "switchgate",
                "refhold"]
    n1_above = ["timer", "ibias", "ibboost", "biasdiode", "drain", "hold", "boostdrain", "boostsink", "ref", "average",
                "readyb", "early", "earlyb", "refhalf", "envhalf", "switchgate", "dummygate"]
    y0 = y + FIRST_BELOW + PITCH * (len(n1_below) - 1) + 0.5
    n1 = Row(top, cells, y0, n1_left, n1_right, "vss")
    n1_rail = n1.route(n1_below, n1_above)
    n1.oxide()
    n1_tie_end = n1.rail_tie(-CHANNEL - 45.0, CHANNEL + 40.0)
    y = n1_rail + 1.6

    # PMOS ROW
    # The diode-connected follower supply sits in its own well on the supply node.
    p_left = [("p4l", "drain_diode", "supply", "drain", "drain"), ("gap", 2.0),
              ("p4", "supply_switch", "vddh", "enhb", "supply"),
              ("p4", "boost_on", "drain", "earlyb", "boostdrain"),
              ("p05", "time_pull", "vddh", "enh", "timer"),
              ("p05", "rdy_p", "vddh", "ready", "readyb")]
    p_right = [("p1", "average_p", "hold", "ready", "average"),
               ("p1", "short_p", "hold", "earlyb", "ref"),
               ("p1", "early2_p", "vddh", "earlyb", "early"),
               ("p1l", "early1_p", "vddh", "timer", "earlyb"),
               ("p05", "switchgate_p", "vddh", "refhold", "switchgate"),
               ("p05", "dummygate_p", "vddh", "switchgate", "dummygate")]
    p_below = ["drain", "enhb", "enh", "ready", "earlyb", "timer", "switchgate", "refhold"]
    p_above = ["supply", "drain", "boostdrain", "timer", "readyb", "hold", "average", "ref",
               "early", "earlyb", "switchgate", "dummygate"]
    y0 = y + FIRST_BELOW + PITCH * (len(p_below) - 1) + 0.5
    p = Row(top, cells, y0, p_left, p_right, "vddh")
    p_rail = p.route(p_below, p_above)
    boxes = sorted(p.mos_boxes)
    diode_x0, main_x0 = boxes[0][0], boxes[1][0]
    main_x1 = max(x1 for x0, x1, w, pm in boxes)
    p.oxide(pmos=True)
    well_top = p_rail + 1.3
    box(top, NWELL, diode_x0 - 0.62, y0 - 1.0, diode_x0 + 1.68 + 0.62, well_top)
    box(top, NWELL, main_x0 - 0.62, y0 - 1.0, main_x1 + 0.62, well_top)
    # Well ties: the diode's on supply, the rest on vddh
    top.add(gdstk.Reference(cells["ntie"], (diode_x0 + 0.1, p_rail)))
    vline(top, METAL1, diode_x0 + 0.15, y0 + 4.0, p_rail + 0.5, STUB)
    box(top, METAL1, diode_x0 + 0.07, p_rail + 0.08, diode_x0 + 1.02, p_rail + 0.92)
    rail = draw("envdet_rail", {"vddh": ("ntap1", f"w=1u,l={main_x1 - main_x0:.2f}u")})["vddh"]
    top.add(gdstk.Reference(rail, (main_x1, p_rail), rotation=math.pi / 2))
    label(top, METAL1, "vddh", main_x0 + 0.5, p_rail + 0.5)
    y = well_top + 0.8

    # FOLLOWER ROW
    # Only the tank_p half is listed. Row(mirror=True) places its reflection about x = 0 with the
    # _p nets renamed _n, and the divider caps below are drawn once through sx(), so both tank
    # nodes and both gates see the same load. Boost copies sit between the followers, a dummy at
    # each end, and the gate_p track is the first below the heads, short and beside nets that are
    # quiet after the pre-charge.
    f_left = [("res", "rbias", "gate_p", "ibias"), ("gap", 0.2),
              ("n05", "bgnd_p", "hold", "earlyb", "boostgate_p"),
              ("n05", "bgate_p", "gate_p", "early", "boostgate_p"),
              ("dummy", "n4"),
              ("n4", "fol_p", "drain", "gate_p", "hold"),
              ("n4", "boost_p1", "hold", "boostgate_p", "boostdrain"),
              ("n4", "boost_p2", "boostdrain", "boostgate_p", "hold"),
              ("n4", "boost_p3", "hold", "boostgate_p", "boostdrain")]
    f_below = ["gate_p", None, "boostgate_p", "early", "earlyb", "ibias"]
    f_above = ["drain", "hold", "boostdrain"]
    y0 = y + FIRST_BELOW + PITCH * (len(f_below) - 1) + 0.5
    f = Row(top, cells, y0, f_left, [], "vss", mirror=True)
    # gate_p and gate_n share the first track, boostgate_p and boostgate_n the second
    below = dict(gate_p=0, gate_n=0, boostgate_p=2, boostgate_n=2, early=3, earlyb=4, ibias=5)
    f_rail = route_follower(f, below, f_above)
    f.oxide()
    switch_x0 = min(x0 for x0, x1, w, pm in f.mos_boxes)
    f.rail_tie(switch_x0 - 0.2, -switch_x0 + 0.2)

    # DIVIDER CAPS
    # Coupling cap beside its resistor, ground cap above it against the array's Metal5, both top
    # plates bridged on TopMetal1 and taken down beside the resistor onto the gate track.
    resistor_x0 = min(t[0] for t in f.terminals if t[3] == "res") - 0.25
    stack_x = resistor_x0 - 1.3
    gate_track = f.below["gate_p"]
    cin_m5 = 15.3 + 2 * MIM_MARGIN
    cin_x1 = stack_x - 1.6
    cin_y0 = gate_track + 1.4
    array_y0 = cin_y0 + cin_m5 + 0.7
    cgnd_m5 = 5.8 + 2 * MIM_MARGIN
    for sign, side in ((1, "p"), (-1, "n")):
        def sx(x):
            return x if sign > 0 else -x
        cin_x0 = cin_x1 - cin_m5
        mim = (cin_x0 + MIM_MARGIN, cin_y0 + MIM_MARGIN)
        place_mim(top, cells["cin"], sx(mim[0]) if sign > 0 else sx(mim[0] + 15.3), mim[1])
        label(top, METAL5, f"tank_{side}", sx(cin_x0 + 3.0), cin_y0 + 3.0)
        cgnd_x0 = cin_x1 + 1.2
        cgnd_y0 = array_y0 - cgnd_m5 - 5.0
        gx = cgnd_x0 + MIM_MARGIN
        place_mim(top, cells["cgnd"], sx(gx) if sign > 0 else sx(gx + 5.8), cgnd_y0 + MIM_MARGIN)
        # Ground cap's Metal5 joins the array's
        box(top, METAL5, min(sx(cgnd_x0), sx(cgnd_x0 + cgnd_m5)), cgnd_y0,
            max(sx(cgnd_x0), sx(cgnd_x0 + cgnd_m5)), array_y0 + 0.1)
        # Top plate bridge and the way down to the gate track
        plate_y0 = cgnd_y0 + MIM_MARGIN + PLATE_INSET
        bridge = (cin_x1 - MIM_MARGIN - PLATE_INSET - 0.5, plate_y0, gx + PLATE_INSET + 0.5,
                  plate_y0 + 4.0)
        box(top, TOPMETAL1, min(sx(bridge[0]), sx(bridge[2])), bridge[1],
            max(sx(bridge[0]), sx(bridge[2])), bridge[3])
        drop_y0 = cin_y0 + MIM_MARGIN + PLATE_INSET
        drop = (cin_x1 - MIM_MARGIN - PLATE_INSET - 0.5, drop_y0, stack_x + 0.82, drop_y0 + 1.64)
        box(top, TOPMETAL1, min(sx(drop[0]), sx(drop[2])), drop[1],
            max(sx(drop[0]), sx(drop[2])), drop[3])
        landing = top_via(top, sx(stack_x - 0.0), drop_y0 + 0.82)
        via_stack(top, sx(stack_x), landing, 2, 4)
        vline(top, METAL2, sx(stack_x), landing, gate_track)
        hline(top, METAL2, sx(stack_x), sx(resistor_x0 + 0.25), gate_track)

    # CAP ARRAY
    # Twenty ref units in four rows, hold and env in the bottom row; the Metal5 plates are one vss
    # sheet. The ref plates come down through the wide gap between columns 1 and 2.
    columns = []
    width = 5 * UNIT + 3 * UNIT_GAP + REF_GAP
    x = -width / 2
    for k in range(5):
        columns.append(x)
        x += UNIT + (REF_GAP if k == 1 else UNIT_GAP)
    rows_y = [array_y0 + MIM_MARGIN + k * (UNIT + UNIT_GAP) for k in range(5)]
    array_x0, array_x1 = -width / 2 - MIM_MARGIN, width / 2 + MIM_MARGIN
    array_y1 = rows_y[-1] + UNIT + MIM_MARGIN
    nets = [["hold", "hold", "env", "env", "env"]] + [["ref"] * 5 for _ in range(4)]
    for r, y_row in enumerate(rows_y):
        for c, x_col in enumerate(columns):
            place_mim(top, cells["unit"], x_col, y_row)
    box(top, METAL5, array_x0, array_y0, array_x1, array_y1)
    inset = PLATE_INSET
    for r, y_row in enumerate(rows_y):
        for c in range(4):
            if nets[r][c] == nets[r][c + 1]:
                box(top, TOPMETAL1, columns[c] + UNIT - inset - 1, y_row + 4.0,
                    columns[c + 1] + inset + 1, y_row + 8.0)
    for r in range(1, 4):
        for c in range(5):
            box(top, TOPMETAL1, columns[c] + 7.0, rows_y[r] + UNIT - inset - 1,
                columns[c] + 11.0, rows_y[r + 1] + inset + 1)
    ref_x = columns[1] + UNIT + REF_GAP / 2
    ref_strip_top = rows_y[1] + 8.0
    box(top, TOPMETAL1, columns[1] + UNIT - inset - 1, rows_y[1] + 4.0, columns[2] + inset + 1,
        ref_strip_top)
    hold_x = columns[1] + UNIT - 3.0
    env_x = columns[2] + 3.0

    # Tabs down out of the sheet, then Metal4 onto the spines
    tab_levels = {"hold": array_y0 - 1.6, "ref": array_y0 - 3.8, "env": array_y0 - 6.0}
    for net, x_tab in (("hold", hold_x), ("ref", ref_x), ("env", env_x)):
        y_tab = tab_levels[net]
        start = rows_y[0] + inset + 1 if net != "ref" else ref_strip_top
        box(top, TOPMETAL1, x_tab - 0.82, y_tab - 0.82, x_tab + 0.82, start)
        landing = top_via(top, x_tab, y_tab)
        hline(top, METAL4, x_tab, SPINE_X[net], landing)
        box(top, VIA3, SPINE_X[net] - 0.095, landing - 0.095, SPINE_X[net] + 0.095, landing + 0.095)
        box(top, METAL3, SPINE_X[net] - 0.15, landing - 0.15, SPINE_X[net] + 0.15, landing + 0.15)
        Row.spine_points.setdefault(net, []).append(landing)
    label(top, METAL4, "env", env_x, tab_levels["env"] - 0.655)
    label(top, METAL4, "ref", ref_x, tab_levels["ref"] - 0.655)

    # Sheet to the vss spine
    sheet_y = array_y0 + 1.0
    via_stack(top, SPINE_X["vss"], sheet_y, 3, 5)
    Row.spine_points.setdefault("vss", []).append(sheet_y)

    # RESISTORS UNDER THE ARRAY
    # Both heads of each bent resistor face the rows; the Metal5 sheet above is vss.
    heads_y = array_y0 + 3.0
    tracks = {"env": heads_y - 0.9, "ref": heads_y - 1.4, "hold": heads_y - 1.9,
              "average": heads_y - 2.4, "envhalf": heads_y - 2.9, "refhalf": heads_y - 3.4}
    placements = [("rslow", 6.0, "env", "envhalf"), ("rslow", 18.0, "refhalf", "ref"),
                  ("rshort", -8.4, "env", "hold"),
                  ("rshort", -13.4, "average", "ref")]
    extents = {}
    for cell_name, x0, first, second in placements:
        cell = cells[cell_name]
        top.add(gdstk.Reference(cell, (x0, heads_y)))
        heads = sorted((pol.bounding_box() for pol in cell.polygons
                        if (pol.layer, pol.datatype) == METAL1), key=lambda b: b[0][0])
        for ((hx0, hy0), (hx1, hy1)), net in zip(heads, (first, second)):
            xc = x0 + (hx0 + hx1) / 2
            yc = heads_y + (hy0 + hy1) / 2
            track = tracks[net]
            vline(top, METAL1, xc, yc, track, STUB)
            box(top, METAL1, xc - 0.105, track - 0.145, xc + 0.105, track + 0.145)
            box(top, VIA1, xc - 0.095, track - 0.095, xc + 0.095, track + 0.095)
            low, high = extents.get(net, (SPINE_X[net], SPINE_X[net]))
            extents[net] = (min(low, xc), max(high, xc))
    for net, (low, high) in extents.items():
        hline(top, METAL2, low, high, tracks[net])
        box(top, VIA2, SPINE_X[net] - 0.095, tracks[net] - 0.095, SPINE_X[net] + 0.095,
            tracks[net] + 0.095)
        Row.spine_points.setdefault(net, []).append(tracks[net])

    # DRAIN AND TIMER CAPS
    # Beside the switch and PMOS rows, Metal5 tied down to the switch row's rail
    n1_left_x = min(x0 for x0, x1, w, pm in n1.mos_boxes)
    n1_right_x = max(x1 for x0, x1, w, pm in n1.mos_boxes)
    for net, cell_name, size, x1 in (("drain", "cdrain", 18.0, n1_left_x - 1.2),
                                     ("timer", "ctime", 10.5, None)):
        m5 = size + 2 * MIM_MARGIN
        x0 = x1 - m5 if x1 is not None else n1_right_x + 1.2
        y_cap = n1.bottom(n1_below) if x1 is not None else n1_rail + 3.0 - m5
        place_mim(top, cells[cell_name], x0 + MIM_MARGIN, y_cap + MIM_MARGIN)
        via_stack(top, x0 + m5 / 2, n1_rail + 0.5, 1, 5)
        # Top plate out of the sheet towards the rows, then Metal4 to the spine
        y_tab = y_cap + m5 - 2.0
        x_tab = x0 + m5 + 1.2 if x1 is not None else x0 - 1.2
        plate_edge = x0 + MIM_MARGIN + size - PLATE_INSET - 1 if x1 is not None else x0 + MIM_MARGIN + PLATE_INSET + 1
        box(top, TOPMETAL1, min(plate_edge, x_tab), y_tab - 0.82, max(plate_edge, x_tab), y_tab + 0.82)
        landing = top_via(top, x_tab, y_tab)
        hline(top, METAL4, x_tab, SPINE_X[net], landing)
        box(top, VIA3, SPINE_X[net] - 0.095, landing - 0.095, SPINE_X[net] + 0.095, landing + 0.095)
        box(top, METAL3, SPINE_X[net] - 0.15, landing - 0.15, SPINE_X[net] + 0.15, landing + 0.15)
        Row.spine_points.setdefault(net, []).append(landing)

    # RAILS TO THE VSS SPINE
    for row in rows + [n1, f]:
        via_stack(top, SPINE_X["vss"], row.rail_y + 0.5, 1, 3)
        Row.spine_points["vss"].append(row.rail_y + 0.5)

    # SPINES AND PORTS
    for net, points in Row.spine_points.items():
        vline(top, METAL3, SPINE_X[net], min(points), max(max(points), min(points) + 1.0))
    for net in ("vss", "ibias", "ibboost", "enh", "enhb", "ready", "refhold"):
        label(top, METAL3, net, SPINE_X[net], min(Row.spine_points[net]))

    write(top, BLOCK)


def place_mim(top, cell, x, y):
    """A cmim PCell with its MIM corner at (x, y)."""
    top.add(gdstk.Reference(cell, (x, y)))


def route_follower(row, below, above_order):
    """Route the follower row with the shared gate tracks."""
    y0 = row.y0
    row.below = {net: y0 - FIRST_BELOW - PITCH * k for net, k in below.items()}
    row.above = {net: y0 + row.width + FIRST_ABOVE + PITCH * k for k, net in enumerate(above_order)}
    row.rail_y = y0 + row.width + FIRST_ABOVE + PITCH * (len(above_order) - 1) + 0.6
    top = row.top
    extents = {}
    for x, y, net, side in row.terminals:
        if net == row.rail:
            vline(top, METAL1, x, y - 0.1, row.rail_y + 0.5, STUB)
            continue
        if side in ("gate", "res") or net not in row.above:
            track = row.below[net]
        else:
            track = row.above[net]
        vline(top, METAL1, x, y, track, STUB)
        box(top, METAL1, x - 0.105, track - 0.145, x + 0.105, track + 0.145)
        box(top, VIA1, x - 0.095, track - 0.095, x + 0.095, track + 0.095)
        key = (net, track, x < 0 if net in ("gate_p", "gate_n", "boostgate_p", "boostgate_n") else None)
        low, high = extents.get(key, (x, x))
        extents[key] = (min(low, x), max(high, x))
    for (net, track, _), (low, high) in extents.items():
        if net in SPINES:
            low, high = min(low, SPINE_X[net]), max(high, SPINE_X[net])
            box(top, VIA2, SPINE_X[net] - 0.095, track - 0.095, SPINE_X[net] + 0.095, track + 0.095)
            Row.spine_points.setdefault(net, []).append(track)
        hline(top, METAL2, low, high, track)
    return row.rail_y


if __name__ == "__main__":
    main()
