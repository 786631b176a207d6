#!/usr/bin/env python3
import gdstk

import rows
from devices import (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, box, draw, label, top_via,
                     via_stack, write)
from rows import PITCH, WELL_GAP, WELL_TIE_PITCH, hline, tie_rail, via1, via2, via3, vline

BLOCK = "dunlink_lsdrv"

# DEVICE KINDS
# (width, length, PMOS), one PCell each
KINDS = {
    "n1_045": (1.0, 0.45, False),
    "n2_045": (2.0, 0.45, False),
    "n4_045": (4.0, 0.45, False),
    "n05_06": (0.5, 0.6, False),
    "n1_06": (1.0, 0.6, False),
    "n2_06": (2.0, 0.6, False),
    "n4_06": (4.0, 0.6, False),
    "p1_04": (1.0, 0.4, True),
    "p2_04": (2.0, 0.4, True),
    "p05_05": (0.5, 0.5, True),
    "p2_05": (2.0, 0.5, True),
    "p05_1": (0.5, 1.0, True),
    "p05_6": (0.5, 6.0, True),
}

# Nets that fall on a rising data edge (sel_n, shift_a, drive1) are kept away from those that
# rise, because their coupling slows the shifter twice over. The same holds for the tracks.
SPINES = ["en", "sel_n", "code", "drive1", "vddh", "shift_a", "rail", "data", "sel", "shift_b",
          "drive2", "out"]
SPINE_X = {net: -1.0 - PITCH * k for k, net in enumerate(SPINES)}
VSS_X = SPINE_X[SPINES[-1]] - 2.0       # left edge of the vss strip


class Row(rows.Row):
    KINDS = KINDS
    SPINE_X = SPINE_X


def to_spine(top, x, y, net, spine_points):
    """Metal4 from a via stack at (x, y) over to the net's spine."""
    hline(top, METAL4, x, SPINE_X[net], y)
    via3(top, SPINE_X[net], y)
    spine_points[net].append(y)


def main():
    devices = rows.finger_cells(KINDS)
    devices["decap"] = ("cmim", "w=18u,l=18u")
    devices["hold"] = ("cmim", "w=8u,l=8u")
    # 40 legs of 22.34 um, the same effective length as one straight 920 um strip
    devices["slew"] = ("rhigh", "w=0.5u,l=22.34u,b=39")
    cells = draw("lsdrv", devices)
    top = gdstk.Cell(BLOCK)
    spine_points = {}
    vss_rails = [0.0]

    # NMOS ROW
    # Gating stack and shifter on the left, then the driver, the edge diodes and the rail follower
    n_items = [("n1_045", "sel_n", "en", "stack1"), ("n1_045", "stack1", "data", "stack2"),
               ("n1_045", "stack2", "code", "vss"), ("n1_045", "vss", "sel_n", "sel"),
               ("n4_045", "vss", "sel", "shift_a"), ("n2_045", "vss", "sel_n", "shift_b"),
               ("n05_06", "vss", "shift_a", "shift_b"), ("n1_06", "vss", "shift_b", "drive1"),
               ("n2_06", "vss", "drive1", "drive2"), ("n1_06", "drive2", "out", "out"),
               ("n1_06", "out", "drive2", "drive2"), ("n4_06", "rail", "vddh", "vddh")]
    n_below = ["shift_a", "en", "data", "sel", "shift_b", "code", "drive1", "vddh", "sel_n", "out",
               "drive2"]
    n_above = ["stack1", "sel_n", "stack2", "shift_a", "vddh", "shift_b", "sel", "drive2", "out",
               "rail", "drive1"]
    nrow = Row(top, cells, Row.start(1.0, n_below), n_items)
    nrow.route(n_below, n_above, {"vss"}, spine_points)
    nrow.oxide()
    width = nrow.x1
    vss_rails.append(nrow.rail_y)

    # PMOS ROW
    # Shifter loads and driver in a well on rail, gating in a vddl well of its own. The loads
    # keep their unequal 0.5/1 and 0.5/6 um, which set the shifter's power-up state.
    rail_items = [("p05_1", "rail", "shift_b", "shift_a"), ("p05_6", "rail", "shift_a", "shift_b"),
                  ("p05_05", "rail", "shift_b", "drive1"), ("p2_05", "rail", "drive1", "drive2")]
    vddl_items = [("p1_04", "vddl", "en", "sel_n"), ("p1_04", "vddl", "data", "sel_n"),
                  ("p1_04", "vddl", "code", "sel_n"), ("p2_04", "vddl", "sel_n", "sel")]
    p_below = ["shift_b", "data", "en", "shift_a", "code", "drive1", "sel_n"]
    p_above = ["sel_n", "shift_a", "drive1", "sel", "shift_b", "drive2"]
    prow = Row(top, cells, Row.start(nrow.rail_y + 1.0, p_below),
               rail_items + [("gap", WELL_GAP)] + vddl_items)
    prow.route(p_below, p_above, {"rail", "vddl"}, spine_points)
    rail_x1 = prow.fingers[len(rail_items) - 1][1]
    vddl_x0 = prow.fingers[len(rail_items)][0]
    prow.oxide()
    prow.well(0.0, rail_x1)
    prow.well(vddl_x0, prow.x1)
    tie_rail(top, cells["ntap"], 0.0, rail_x1, prow.rail_y, WELL_TIE_PITCH)
    tie_rail(top, cells["ntap"], vddl_x0, prow.x1, prow.rail_y, WELL_TIE_PITCH)
    label(top, METAL1, "vddl", prow.x1 - 1.0, prow.rail_y + 0.5)
    width = max(width, prow.x1)

    # Rail well out to its spine
    rail_spine = SPINE_X["rail"]
    box(top, METAL1, rail_spine - 0.2, prow.rail_y + 0.03, 0.0, prow.rail_y + 0.97)
    via1(top, rail_spine, prow.rail_y + 0.5)
    hline(top, METAL2, rail_spine - 0.2, rail_spine + 0.2, prow.rail_y + 0.5)
    via2(top, rail_spine, prow.rail_y + 0.5)
    spine_points["rail"].append(prow.rail_y + 0.5)

    # TOP TIE
    y = prow.rail_y + 1.8
    vss_rails.append(y)

    # CAPACITORS
    # hold_b sits low, so that shift_b reaches its plate over the shortest wire. The decap and
    # hold_a share their top plates on rail.
    cap_y = y + 3.0
    decap_x, hold_x = 1.0, 24.0
    top.add(gdstk.Reference(cells["decap"], (decap_x, cap_y)))
    top.add(gdstk.Reference(cells["hold"], (hold_x, cap_y)))
    top.add(gdstk.Reference(cells["hold"], (hold_x, cap_y + 11.0)))
    box(top, TOPMETAL1, decap_x + 17.0, cap_y + 11.22, hold_x + 1.0, cap_y + 17.78)

    # Bottom plates on vss down to the top tie
    for x in (decap_x + 9.0, hold_x + 4.0):
        box(top, METAL5, x - 0.5, y + 0.1, x + 0.5, cap_y)
        via_stack(top, x, y + 0.5, 1, 5)

    # hold_b top plate (shift_b) through a Metal5 island between the caps
    gap_x = (decap_x + 18.6 + hold_x - 0.6) / 2
    box(top, TOPMETAL1, gap_x, cap_y + 2.18, hold_x + 1.0, cap_y + 3.82)
    to_spine(top, gap_x, top_via(top, gap_x, cap_y + 3.0), "shift_b", spine_points)

    # hold_a bottom plate (shift_a) down between the hold caps and out along Metal4
    tab_y = cap_y + 9.5
    box(top, METAL5, hold_x + 0.5, cap_y + 9.1, hold_x + 1.5, cap_y + 10.6)
    via_stack(top, hold_x + 1.0, tab_y, 4, 5)
    to_spine(top, hold_x + 1.0, tab_y, "shift_a", spine_points)

    # Rail plates through a Metal5 island on the left
    pad_x = decap_x - 2.2
    box(top, TOPMETAL1, pad_x, cap_y + 5.18, decap_x + 1.0, cap_y + 6.82)
    to_spine(top, pad_x, top_via(top, pad_x, cap_y + 6.0), "rail", spine_points)

    # SLEW RESISTOR
    # Beside the rows, both heads at the bottom and out along Metal4 under the bottom tie
    slew_x, slew_y = width + 2.0, 2.0
    top.add(gdstk.Reference(cells["slew"], (slew_x, slew_y)))
    heads = sorted(polygon.bounding_box() for polygon in cells["slew"].polygons
                   if (polygon.layer, polygon.datatype) == METAL1)
    for ((hx0, hy0), (hx1, hy1)), net, track in zip(heads, ("drive2", "out"), (1.2, 0.6)):
        x = slew_x + (hx0 + hx1) / 2
        box(top, METAL1, x - 0.15, track, x + 0.15, slew_y + (hy0 + hy1) / 2)
        via_stack(top, x, track, 1, 4)
        to_spine(top, x, track, net, spine_points)

    # TIES
    for rail_y in vss_rails:
        box(top, METAL1, VSS_X, rail_y + 0.03, 0.5, rail_y + 0.97)
        tie_rail(top, cells["ptap"], 0.0, width if rail_y < y else hold_x + 8.0, rail_y)
    box(top, METAL1, VSS_X, vss_rails[0] + 0.03, VSS_X + 1.0, vss_rails[-1] + 0.97)
    label(top, METAL1, "vss", VSS_X + 0.5, vss_rails[0] + 0.5)

    # SPINES
    for net, points in spine_points.items():
        vline(top, METAL3, SPINE_X[net], min(points), max(points))
    for net in ("en", "data", "code", "out", "rail", "vddh"):
        label(top, METAL3, net, SPINE_X[net], min(spine_points[net]))

    write(top, BLOCK)


if __name__ == "__main__":
    main()
