#!/usr/bin/env python3
"""Draw the dunlink_bank layout: 2 x 15 switched cap_cmim units in a ring of dummies."""

import math

import gdstk

from devices import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, PSD, THICKGATEOX,
                     TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, TEXT, box, draw, label, write)

# DEVICES
DEVICES = {
    "cap": ("cmim", "w=20u,l=20u"),
    "switch": ("nmosHV", "w=6u,l=0.6u,ng=2"),
    "tie": ("ptap1", "w=1u,l=6u"),
}

# ARRAY
# Each half is 3 rows of 5 units. Every bit is point-symmetric about the centre unit, and the
# tank_n half is the mirror image of the tank_p half.
PATTERN = [
    [3, 3, 2, 3, 3],
    [2, 1, 0, 1, 2],
    [3, 3, 2, 3, 3],
]
ROWS = 5                                # a dummy row below and above the three unit rows
ROW_PITCH = 33.0
COLUMNS = [0.0, 25.0, 48.0, 71.0, 94.0, 117.0]   # dummy column, then the tank_p units
AXIS = 140.5                            # mirror line; the gate trunks run along it

# UNIT, IN SITE COORDINATES (cap MIM from 0 to 20, channel below it)
# The switch sits on the side of the site nearer the axis.
SWITCH_X = 15.0
SWITCH_Y = -7.0
TIE_Y = -3.0                            # tie and vss rail from -3 to -2
CHANNEL = 12.4                          # from the MIM down to the Metal5 of the row below
LINES = (-8.6, -11.3)                   # band of the gate line centres below a row
LINE_WIDTH = 0.3
TRUNK_PITCH = 1.5
BRIDGE = (7.0, 13.0)                    # TopMetal1 bridges between the top plates of a row

# RING
RING_GAP = 3.0                          # from the outer Metal5 edges to the ring
TIE_PITCH = 6.5


def draw_devices():
    cells = draw("bank", DEVICES)
    cells["dummy"] = dummy_switch(cells["switch"])
    return cells


def dummy_switch(switch):
    """The switch's gate fingers and Metal1 without its diffusion."""
    # A dummy switch keeps the poly and metal pattern beside the edge units but has no active, so
    # it extracts as no device. Each tied-off finger would otherwise cost every link bench a MOS.
    cell = gdstk.Cell("bank_dummy")
    for polygon in switch.polygons:
        if (polygon.layer, polygon.datatype) in (GATPOLY, METAL1):
            cell.add(polygon.copy())
    return cell


class Site:
    """One unit site, with the cap's MIM corner at (x, y); mirrored sites flip about their centre."""

    def __init__(self, top, x, y, mirrored):
        self.top, self.x, self.y, self.mirrored = top, x, y, mirrored

    def point(self, u, v):
        return (self.x + (20.0 - u if self.mirrored else u), self.y + v)

    def rect(self, layer, u0, v0, u1, v1):
        (x0, y0), (x1, y1) = self.point(u0, v0), self.point(u1, v1)
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def place(self, cell, u, v, rotation=0.0):
        if self.mirrored:
            reference = gdstk.Reference(cell, self.point(u, v), rotation=math.pi - rotation,
                                        x_reflection=True)
        else:
            reference = gdstk.Reference(cell, self.point(u, v), rotation=rotation)
        self.top.add(reference)

    def label(self, layer, text, u, v):
        self.top.add(gdstk.Label(text, self.point(u, v), layer=layer[0], texttype=TEXT))

    def switch_rect(self, layer, u0, v0, u1, v1):
        """Rectangle in the switch's own coordinates (active from 0, 0 to 2.26, 3)."""
        self.rect(layer, SWITCH_X + u0, SWITCH_Y + v0, SWITCH_X + u1, SWITCH_Y + v1)


def stack(site):
    """Drain up to the bottom plate: two vias at each level from Metal1 to Metal5."""
    for layer in (METAL1, METAL2, METAL3, METAL4):
        site.switch_rect(layer, 0.98, 1.045, 1.28, 1.745)
    for layer in (VIA1, VIA2, VIA3, VIA4):
        site.switch_rect(layer, 1.035, 1.095, 1.225, 1.285)
        site.switch_rect(layer, 1.035, 1.505, 1.225, 1.695)
    site.switch_rect(METAL5, 0.63, 1.0, 1.63, 6.9)


def unit(cells, site, dummy):
    site.place(cells["cap"], 0.0, 0.0)
    site.place(cells["dummy" if dummy else "switch"], SWITCH_X, SWITCH_Y)
    # The tie is the ptap1 turned to lie along the rail
    site.place(cells["tie"], SWITCH_X + 1.13 + 3.0, TIE_Y, rotation=math.pi / 2)
    stack(site)

    # Sources up to the vss rail
    site.switch_rect(METAL1, 0.07, 3.0, 0.23, 4.5)
    site.switch_rect(METAL1, 2.03, 3.0, 2.19, 4.5)

    # Gate bar joining both fingers below the active
    site.switch_rect(GATPOLY, 0.34, -0.78, 1.92, -0.18)
    for k in range(4):
        site.switch_rect(CONT, 0.54 + 0.34 * k, -0.56, 0.70 + 0.34 * k, -0.40)
    site.switch_rect(METAL1, 0.49, -0.61, 1.77, -0.35)

    if not dummy:
        site.switch_rect(THICKGATEOX, -0.27, -1.2, 2.53, -0.4)
    else:
        # Gate to source, drain to the rail, top plate to the bottom plate beside the MIM
        site.switch_rect(METAL1, 0.07, -0.61, 0.23, 0.1)
        site.switch_rect(METAL1, 0.07, -0.61, 0.60, -0.35)
        site.switch_rect(METAL1, 1.05, 3.0, 1.21, 4.5)
        site.rect(TOPVIA1, SWITCH_X + 0.92, -1.3, SWITCH_X + 1.34, -0.88)
        site.rect(TOPMETAL1, SWITCH_X + 0.31, -1.72, SWITCH_X + 1.95, 1.0)


def line_centres(row):
    """Gate lines of the bits in a unit row, spread over the band to keep their coupling low."""
    bits = sorted(set(PATTERN[row - 1]))
    step = (LINES[1] - LINES[0]) / (len(bits) - 1)
    return {bit: row * ROW_PITCH + LINES[0] + step * k for k, bit in enumerate(bits)}


def gate_stub(site, row, bit):
    """Gate pad down to its bit's line, Metal1 under the other lines."""
    centre = line_centres(row)[bit] - row * ROW_PITCH - SWITCH_Y
    site.switch_rect(METAL1, 0.985, centre - 0.145, 1.275, -0.35)
    site.switch_rect(VIA1, 1.035, centre - 0.095, 1.225, centre + 0.095)


def mirror_x(x):
    return 2 * AXIS - x


def main():
    cells = draw_devices()
    top = gdstk.Cell("dunlink_bank")
    columns = COLUMNS + [mirror_x(x) - 20.0 for x in reversed(COLUMNS)]
    last = len(columns) - 1

    # UNITS AND DUMMIES
    # Units of a bit are numbered row by row across the tank_p half, and a tank_n unit takes the
    # number of its mirror image. Each drain is labelled, because the units of a bit are
    # interchangeable to LVS and only a label ties a drawn drain to its schematic name.
    names = {}
    count = {bit: 0 for bit in range(4)}
    for i, pattern_row in enumerate(PATTERN):
        for j, bit in enumerate(pattern_row):
            names[i, j] = f"d{bit}_{count[bit]}"
            count[bit] += 1
    assert count == {0: 1, 1: 2, 2: 4, 3: 8}, count
    for row in range(ROWS):
        y = row * ROW_PITCH
        for column, x in enumerate(columns):
            site = Site(top, x, y, mirrored=column > last // 2)
            inner = 0 < row < ROWS - 1 and 0 < column < last
            unit(cells, site, dummy=not inner)
            if inner:
                local = column - 1 if column <= last // 2 else last - 1 - column
                bit = PATTERN[row - 1][local]
                gate_stub(site, row, bit)
                side = "n" if site.mirrored else "p"
                site.label(METAL5, f"{names[row - 1, local]}_{side}", SWITCH_X + 1.13, -3.5)

    # TANK LINES
    # Each row's top plates join by bridges, and the rows join by a spine on the outer side of
    # each half, so that no tank line crosses a gate line.
    first, final = 1 * ROW_PITCH, (ROWS - 2) * ROW_PITCH
    for side, sign in (("tank_p", 1), ("tank_n", -1)):
        def x_of(u):
            return u if sign > 0 else mirror_x(u)
        for row in range(1, ROWS - 1):
            y = row * ROW_PITCH
            for column in range(1, last // 2):
                x0, x1 = x_of(COLUMNS[column] + 19.0), x_of(COLUMNS[column + 1] + 1.0)
                box(top, TOPMETAL1, min(x0, x1), y + BRIDGE[0], max(x0, x1), y + BRIDGE[1])
        x0, x1 = x_of(COLUMNS[1] - 2.45), x_of(COLUMNS[1] + 1.0)
        box(top, TOPMETAL1, min(x0, x1), first + 0.55, max(x0, x1), final + 19.45)
        label(top, TOPMETAL1, side, (x0 + x1) / 2, (first + final + 20.0) / 2)

    # RING OUTLINE
    left = -0.6 - RING_GAP - 1.0
    right = mirror_x(left)
    low = -CHANNEL - RING_GAP - 1.0
    high = (ROWS - 1) * ROW_PITCH + 20.6 + RING_GAP + 1.0

    # GATE LINES
    # The trunks reach below the ring, where the ports are
    bottom = low - 2.6
    for bit in range(4):
        rows = [row for row in range(1, ROWS - 1) if bit in PATTERN[row - 1]]
        trunk = AXIS + (bit - 1.5) * TRUNK_PITCH
        for row in rows:
            centre = line_centres(row)[bit]
            outer = min(j for j, b in enumerate(PATTERN[row - 1]) if b == bit)
            start = COLUMNS[1 + outer] + SWITCH_X + 0.7
            box(top, METAL2, start, centre - LINE_WIDTH / 2, mirror_x(start), centre + LINE_WIDTH / 2)
            box(top, VIA2, trunk - 0.095, centre - 0.095, trunk + 0.095, centre + 0.095)
        end = line_centres(rows[-1])[bit] + 0.2
        box(top, METAL3, trunk - LINE_WIDTH / 2, bottom, trunk + LINE_WIDTH / 2, end)
        label(top, METAL3, f"g{bit}", trunk, bottom + 0.5)

    # VSS RAILS AND SUBSTRATE RING
    for row in range(ROWS):
        y = row * ROW_PITCH
        box(top, METAL1, left, y + TIE_Y, right, y + TIE_Y + 1.0)
    for y in (low, high - 1.0):
        box(top, METAL1, left, y, right, y + 1.0)
        box(top, PSD, left - 0.03, y - 0.03, right + 0.03, y + 1.03)
        tiles = int((right - left + 0.5) // TIE_PITCH)
        offset = left + (right - left - (tiles * TIE_PITCH - 0.5)) / 2
        for k in range(tiles):
            top.add(gdstk.Reference(cells["tie"], (offset + k * TIE_PITCH + 6.0, y),
                                    rotation=math.pi / 2))
    for x in (left, right - 1.0):
        box(top, METAL1, x, low, x + 1.0, high)
        box(top, PSD, x - 0.03, low - 0.03, x + 1.03, high + 0.03)
        span = (high - 1.5) - (low + 1.5)
        tiles = int((span + 0.5) // TIE_PITCH)
        offset = low + 1.5 + (span - (tiles * TIE_PITCH - 0.5)) / 2
        for k in range(tiles):
            top.add(gdstk.Reference(cells["tie"], (x, offset + k * TIE_PITCH)))
    label(top, METAL1, "vss", AXIS, low + 0.5)

    write(top, "dunlink_bank")


if __name__ == "__main__":
    main()
