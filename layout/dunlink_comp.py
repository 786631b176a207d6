#!/usr/bin/env python3
import math

import gdstk

import rows
from devices import (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, VIA3, box, draw, label,
                     top_via, via_stack, write)
from rows import FIRST_BELOW, PITCH, ROW_GAP, WELL_GAP, hline, tie_rail, via1, via2, vline

BLOCK = "dunlink_comp"

# FINGER KINDS
# (width, length, PMOS). Every load and input device is split into fingers of one kind so that
# the matched rows can be interleaved.
KINDS = {
    "pin": (4.0, 2.0, True),
    "punit": (2.0, 2.0, True),
    "physt": (0.5, 8.0, True),
    "p05": (0.5, 0.5, True),
    "p1": (1.0, 0.5, True),
    "pout": (2.0, 0.5, True),
    "nload": (2.0, 4.0, False),
    "nstage": (1.0, 2.0, False),
    "n05": (0.5, 0.6, False),
    "n1": (1.0, 0.6, False),
}

# The side spines sit between quiet ones, and an empty pitch on each side of the decision nodes
SPINES = ["side_p", "enhb", "side_n", "en", "tail", "ibias", None, "dn", None, "enh", None,
          "decide", None, "outb", "out"]
SPINE_X = {net: -1.0 - PITCH * k for k, net in enumerate(SPINES)}
VSS_X = SPINE_X[SPINES[-1]] - 2.0       # left edge of the vss strip


class Row(rows.Row):
    KINDS = KINDS
    SPINE_X = SPINE_X


def main():
    devices = rows.finger_cells(KINDS)
    devices["cbias"] = ("cmim", "w=18u,l=18u")
    devices["rgain"] = ("rhigh", "w=0.5u,l=13.6u,b=15")
    cells = draw("comp", devices)
    top = gdstk.Cell(BLOCK)
    spine_points = {}
    y = 0.0

    # LOAD ROW
    # Diode and mirror fingers in ABBA order
    diode = ("nload", "vss", "side_p", "side_p")
    mirror = ("nload", "vss", "side_p", "side_n")
    load_items = [("dummy", "nload"), diode, mirror, mirror, diode, ("dummy", "nload")]
    load_below = ["side_p", None, None, "side_n"]
    load_above = ["side_n", None, None, "side_p"]
    y0 = y + FIRST_BELOW + PITCH * (len(load_below) - 1) + ROW_GAP
    load = Row(top, cells, y0, load_items)

    # GAIN RESISTOR
    # Turned over below the load row, its heads between the gate stubs
    resistor_x = 15.7
    resistor_y = -1.0
    top.add(gdstk.Reference(cells["rgain"], (resistor_x, resistor_y), rotation=math.pi))
    heads = sorted((pol.bounding_box() for pol in cells["rgain"].polygons
                    if (pol.layer, pol.datatype) == METAL1), key=lambda b: b[0][0])
    for ((hx0, hy0), (hx1, hy1)), net in zip(heads, ("side_n", "side_p")):
        load.terminals.append((resistor_x - (hx0 + hx1) / 2, resistor_y - (hy0 + hy1) / 2, net,
                               "gate"))

    load.route(load_below, load_above, {"vss"}, spine_points)
    load.oxide()
    width = load.x1
    vss_rails = [load.rail_y]
    y = load.rail_y + 1.0

    # SECOND STAGE, PULLS AND OUTPUT, NMOS
    # The dn devices sit together at the spine end, to keep dn short.
    stage = ("nstage", "vss", "side_n", "dn")
    n_items = [("dummy", "nstage"), stage, stage, ("dummy", "nstage"),
               ("n05", "vss", "enhb", "dn"), ("n1", "vss", "dn", "decide"),
               ("n05", "vss", "enhb", "tail"), ("n05", "vss", "enhb", "enh"),
               ("n1", "vss", "en", "mid"), ("n1", "mid", "decide", "outb"),
               ("n1", "vss", "outb", "out"), ("dummy", "n1")]
    n_below = ["side_n", None, "dn", None, "enhb", "en", "decide", None, "outb"]
    n_above = ["dn", None, "decide", None, "tail", "enh", "mid", "outb", None, "out"]
    y0 = y + ROW_GAP + FIRST_BELOW + PITCH * (len(n_below) - 1)
    nrow = Row(top, cells, y0, n_items)
    nrow.route(n_below, n_above, {"vss"}, spine_points)
    nrow.oxide()
    width = max(width, nrow.x1)
    vss_rails.append(nrow.rail_y)
    y = nrow.rail_y + 1.0

    # INPUT PAIR
    # Four fingers a side in ABBA order, in their own well on tail
    pin_p = ("pin", "tail", "inp", "side_p")
    pin_n = ("pin", "tail", "inn", "side_n")
    pair_items = [("dummy", "pin"), pin_p, pin_n, pin_n, pin_p, pin_p, pin_n, pin_n, pin_p,
                  ("dummy", "pin")]
    pair_below = ["inp", "inn"]
    pair_above = ["side_n", None, None, "side_p"]
    y0 = y + ROW_GAP + FIRST_BELOW + PITCH * (len(pair_below) - 1)
    pair = Row(top, cells, y0, pair_items)
    pair.route(pair_below, pair_above, {"tail"}, spine_points)
    pair.oxide()
    low, high = pair.span()
    pair.well(low, high)
    pair.rail(low, high)
    # Tail rail out to its spine
    box(top, METAL1, SPINE_X["tail"] - 0.2, pair.rail_y + 0.03, low, pair.rail_y + 0.97)
    via1(top, SPINE_X["tail"], pair.rail_y + 0.5)
    hline(top, METAL2, SPINE_X["tail"] - 0.2, SPINE_X["tail"] + 0.2, pair.rail_y + 0.5)
    via2(top, SPINE_X["tail"], pair.rail_y + 0.5)
    spine_points["tail"].append(pair.rail_y + 0.5)
    for net in ("inp", "inn"):
        x = min(t[0] for t in pair.terminals if t[2] == net)
        label(top, METAL2, net, x, pair.below[net])
    y = pair.rail_y + 1.3

    # PMOS ROW
    # The decision inverter and the steering pair at the spine end, then the tail and load
    # copies about the bias diode and the hysteresis source, the pulls in the vddh well, and the
    # output gates in their own vddl well.
    tail = ("punit", "vddh", "ibias", "tail")
    h_items = [("p1", "vddh", "dn", "decide"), ("dummy", "p05"),
               ("p05", "hyst", "decide", "side_p"), ("p05", "hyst", "dn", "side_n"),
               ("dummy", "p05"), ("dummy", "punit"), ("punit", "vddh", "ibias", "dn"), tail,
               ("punit", "vddh", "ibias", "ibias"), tail, ("dummy", "punit"),
               ("physt", "vddh", "ibias", "hyst"), ("p05", "vddh", "enh", "ibias"),
               ("p05", "vddh", "enhb", "enh")]
    l_items = [("p1", "vddl", "decide", "outb"), ("p1", "vddl", "en", "outb"),
               ("pout", "vddl", "outb", "out")]
    p_below = ["dn", None, "decide", None, "ibias", "enh", "enhb", "en", "outb"]
    p_above = ["side_p", "hyst", "side_n", None, "dn", None, "decide", None, "tail", "ibias",
               "enh", "outb", "out"]
    y0 = y + ROW_GAP + FIRST_BELOW + PITCH * (len(p_below) - 1)
    prow = Row(top, cells, y0, h_items + [("gap", WELL_GAP)] + l_items)
    prow.route(p_below, p_above, {"vddh", "vddl"}, spine_points)
    high_x1 = prow.fingers[len(h_items) - 1][1]
    low_x0 = prow.fingers[len(h_items)][0]
    prow.oxide()
    prow.well(0.0, high_x1)
    prow.well(low_x0, prow.x1)
    prow.rail(0.0, high_x1)
    prow.rail(low_x0, prow.x1)
    label(top, METAL1, "vddh", 1.0, prow.rail_y + 0.5)
    label(top, METAL1, "vddl", prow.x1 - 1.0, prow.rail_y + 0.5)
    width = max(width, prow.x1)

    # TOP TIE
    # Keeps the well ties of the PMOS rows within LU.b reach of the substrate
    y = prow.rail_y + 1.3 + 0.5
    vss_rails.append(y)
    tie_rail(top, cells["ptap"], 0.0, width, y)

    # BIAS CAP
    # Over the PMOS row, bottom plate on vddh, top plate out to the ibias spine
    cap_x, cap_y = 2.0, y + 3.0
    top.add(gdstk.Reference(cells["cbias"], (cap_x, cap_y)))
    tab_x = cap_x + 6.0
    box(top, METAL5, tab_x - 0.5, prow.rail_y + 0.1, tab_x + 0.5, cap_y)
    via_stack(top, tab_x, prow.rail_y + 0.5, 1, 5)
    pad_x, pad_y = cap_x - 2.5, cap_y + 9.0
    box(top, TOPMETAL1, pad_x, pad_y - 0.82, cap_x + 1.0, pad_y + 0.82)
    landing = top_via(top, pad_x, pad_y)
    hline(top, METAL4, pad_x, SPINE_X["ibias"], landing)
    box(top, VIA3, SPINE_X["ibias"] - 0.095, landing - 0.095, SPINE_X["ibias"] + 0.095,
        landing + 0.095)
    box(top, METAL3, SPINE_X["ibias"] - 0.15, landing - 0.15, SPINE_X["ibias"] + 0.15,
        landing + 0.15)
    spine_points["ibias"].append(landing)

    # VSS STRIP
    for rail_y in vss_rails:
        box(top, METAL1, VSS_X, rail_y + 0.03, 0.5, rail_y + 0.97)
    box(top, METAL1, VSS_X, vss_rails[0] + 0.03, VSS_X + 1.0, vss_rails[-1] + 0.97)
    for rail_y in vss_rails[:2]:
        tie_rail(top, cells["ptap"], 0.0, width, rail_y)
    label(top, METAL1, "vss", VSS_X + 0.5, vss_rails[0] + 0.5)

    # SPINES
    for net, points in spine_points.items():
        vline(top, METAL3, SPINE_X[net], min(points), max(points))
    for net in ("ibias", "en", "enhb", "out"):
        label(top, METAL3, net, SPINE_X[net], min(spine_points[net]))

    write(top, BLOCK)


if __name__ == "__main__":
    main()
