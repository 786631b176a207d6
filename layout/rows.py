import gdstk

from devices import (CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, THICKGATEOX, VIA1, VIA2, VIA3,
                     box)

# ROUTING GRID
GAP = 0.6               # active to active inside a row
WELL_GAP = 4.0          # between two wells on different nets
PITCH = 0.5             # Metal2 track pitch
WIRE = 0.2
STUB = 0.16
HEAD = 0.51             # gate contact below the active
FIRST_BELOW = 1.1
FIRST_ABOVE = 0.6
ROW_GAP = 0.6           # from a rail to the first track of the row above
TIE_PITCH = 1.5
WELL_TIE_PITCH = 3.0    # the ntap's nBuLay needs 1.5 um between tiles (NBL.b)


def vline(top, layer, x, y0, y1, width=WIRE):
    box(top, layer, x - width / 2, min(y0, y1) - 0.2, x + width / 2, max(y0, y1) + 0.2)


def hline(top, layer, x0, x1, y):
    box(top, layer, min(x0, x1) - 0.2, y - WIRE / 2, max(x0, x1) + 0.2, y + WIRE / 2)


def via1(top, x, y):
    box(top, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(top, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(top, x, y):
    box(top, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via3(top, x, y):
    box(top, VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(top, METAL3, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def finger_cells(kinds):
    """PCell parameters of each finger kind, and the substrate and well ties."""
    devices = {kind: ("pmosHV" if pmos else "nmosHV", f"w={width:g}u,l={length:g}u,ng=1")
               for kind, (width, length, pmos) in kinds.items()}
    devices["ptap"] = ("ptap1", "w=1u,l=1u")
    devices["ntap"] = ("ntap1", "w=1u,l=1u")
    return devices


class Row:
    """Fingers side by side with gates down, tracks below and above, and tie rails on top.

    Items are (kind, left net, gate net, right net), ("dummy", kind) for a gate without
    diffusion, or ("gap", width). A block names its finger kinds (width, length, PMOS) in KINDS
    and the x of each Metal3 spine in SPINE_X.
    """

    KINDS = {}
    SPINE_X = {}

    def __init__(self, top, cells, y0, items, x0=0.0):
        self.top, self.cells, self.y0 = top, cells, y0
        self.terminals = []
        self.fingers = []
        x = x0
        for item in items:
            if item[0] == "gap":
                x += item[1] - GAP
                continue
            kind = item[1] if item[0] == "dummy" else item[0]
            width, length, pmos = self.KINDS[kind]
            gate = (x + 0.34, x + 0.34 + length)
            if item[0] == "dummy":
                box(top, GATPOLY, gate[0], y0 - 0.18, gate[1], y0 + width + 0.18)
            else:
                top.add(gdstk.Reference(cells[kind], (x, y0)))
                centre = (gate[0] + gate[1]) / 2
                box(top, GATPOLY, gate[0], y0 - 0.66, gate[1], y0 - 0.18)
                box(top, CONT, centre - 0.08, y0 - HEAD - 0.08, centre + 0.08, y0 - HEAD + 0.08)
                box(top, METAL1, centre - 0.13, y0 - HEAD - 0.18, centre + 0.13, y0 - HEAD + 0.18)
                self.terminals.append((x + 0.15, y0 + width, item[1], "sd"))
                self.terminals.append((centre, y0 - HEAD, item[2], "gate"))
                self.terminals.append((x + length + 0.53, y0 + width, item[3], "sd"))
            self.fingers.append((x, x + length + 0.68, width, pmos))
            x += length + 0.68 + GAP
        self.x1 = x - GAP
        self.height = max(finger[2] for finger in self.fingers)

    def route(self, below, above, rails, spine_points):
        top, y0 = self.top, self.y0
        self.below = {net: y0 - FIRST_BELOW - PITCH * k for k, net in enumerate(below)}
        self.above = {net: y0 + self.height + FIRST_ABOVE + PITCH * k
                      for k, net in enumerate(above)}
        self.rail_y = y0 + self.height + FIRST_ABOVE + PITCH * max(len(above) - 1, 0) + 0.6
        extents = {}
        for x, y, net, side in self.terminals:
            if net in rails:
                vline(top, METAL1, x, y - 0.1, self.rail_y + 0.5, STUB)
                continue
            track = self.below[net] if side == "gate" else self.above[net]
            vline(top, METAL1, x, y, track, STUB)
            via1(top, x, track)
            low, high = extents.get((net, track), (x, x))
            extents[net, track] = (min(low, x), max(high, x))
        for (net, track), (low, high) in extents.items():
            if net in self.SPINE_X:
                low = min(low, self.SPINE_X[net])
                via2(top, self.SPINE_X[net], track)
                spine_points.setdefault(net, []).append(track)
            hline(top, METAL2, low, high, track)

    @staticmethod
    def start(y, below):
        """Bottom of the row's actives above a rail whose top edge is at y."""
        return y + ROW_GAP + FIRST_BELOW + PITCH * (len(below) - 1)

    def bottom(self, below):
        return self.y0 - FIRST_BELOW - PITCH * (len(below) - 1) - ROW_GAP

    def span(self, pmos=None):
        chosen = [f for f in self.fingers if pmos is None or f[3] == pmos]
        return min(f[0] for f in chosen), max(f[1] for f in chosen)

    def oxide(self, x0=None, x1=None):
        low, high = self.span()
        pmos = self.fingers[0][3]
        margin = 0.62 if pmos else 0.27
        low = low if x0 is None else x0
        high = high if x1 is None else x1
        box(self.top, THICKGATEOX, low - margin, self.y0 - 1.0, high + margin,
            self.y0 + self.height + 0.62)
        if pmos:
            box(self.top, PSD, low - 0.18, self.y0 - 0.9, high + 0.18, self.y0 + self.height + 0.4)

    def well(self, x0, x1):
        box(self.top, NWELL, x0 - 0.62, self.y0 - 1.0, x1 + 0.62, self.rail_y + 1.3)

    def rail(self, x0, x1):
        tie_rail(self.top, self.cells["ntap"], x0, x1, self.rail_y, WELL_TIE_PITCH)


def tie_rail(top, cell, x0, x1, y, pitch=TIE_PITCH):
    count = int((x1 - x0 - 1.0) // pitch) + 1
    offset = (x1 - x0 - 1.0 - pitch * (count - 1)) / 2
    for k in range(count):
        top.add(gdstk.Reference(cell, (x0 + offset + pitch * k, y)))
    box(top, METAL1, x0, y + 0.03, x1, y + 0.97)
