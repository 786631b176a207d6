#!/usr/bin/env python3
"""Draw the dunlink_bias layout: beta-multiplier reference, enable shifter and ready delay."""

import math

import gdstk

from devices import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD,
                     THICKGATEOX, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, box, draw, label,
                     write)

# DEVICES
VARIANTS = {
    "n05_06": ("nmosHV", "w=0.5u,l=0.6u,ng=1"),
    "n1_06": ("nmosHV", "w=1u,l=0.6u,ng=1"),
    "n2_06": ("nmosHV", "w=2u,l=0.6u,ng=1"),
    "n4_06": ("nmosHV", "w=4u,l=0.6u,ng=1"),
    "n05_2": ("nmosHV", "w=0.5u,l=2u,ng=1"),
    "n1_2": ("nmosHV", "w=1u,l=2u,ng=1"),
    "n2_2": ("nmosHV", "w=2u,l=2u,ng=1"),
    "n05_10": ("nmosHV", "w=0.5u,l=10u,ng=1"),
    "p05_05": ("pmosHV", "w=0.5u,l=0.5u,ng=1"),
    "p1_05": ("pmosHV", "w=1u,l=0.5u,ng=1"),
    "p05_5": ("pmosHV", "w=0.5u,l=5u,ng=1"),
    "p1_5": ("pmosHV", "w=1u,l=5u,ng=1"),
    "p1_2": ("pmosHV", "w=1u,l=2u,ng=1"),
    "p4_2": ("pmosHV", "w=4u,l=2u,ng=1"),
    "p1_10": ("pmosHV", "w=1u,l=10u,ng=1"),
    "rs": ("rppd", "w=0.5u,l=74.64u,b=1"),
    "c5": ("cmim", "w=5u,l=5u"),
    "c18": ("cmim", "w=18u,l=18u"),
    "c8": ("cmim", "w=8.2u,l=8.2u"),
}

# Rows, left to right: instance, variant, drain, gate, source. None is a dummy with the
# variant's gate and no diffusion, so that it extracts as nothing.
NMOS_ROW = [
    ("xinv_en_n", "n05_06", "enb", "en", "vss"),
    ("xls_na", "n2_06", "lsx", "en", "vss"),
    ("xls_kx", "n05_2", "lsx", "lsy", "vss"),
    ("xls_ky", "n1_06", "lsy", "lsx", "vss"),
    ("xls_nb", "n4_06", "lsy", "enb", "vss"),
    ("xbuf1_n", "n05_06", "enhb", "lsy", "vss"),
    ("xbuf2_n", "n05_06", "enh", "enhb", "vss"),
    ("xnkick", "n05_06", "kick", "enhb", "vss"),
    ("xoff_n", "n05_06", "lpo", "enhb", "vss"),
    ("xnramp", "n05_06", "ramp", "enhb", "vss"),
    ("xrdy1_n", "n05_10", "rampb", "ramp", "vss"),
    ("xrdy2_n", "n05_06", "ready", "rampb", "vss"),
]
# The 1:4 pair is point-symmetric about xm1, and the two halves of xncomp sit on either side of it.
NMOS_ARRAY = [
    (None, "n2_2"),
    ("xm2a", "n2_2", "pbias", "lpi", "src"),
    ("xm2b", "n2_2", "pbias", "lpi", "src"),
    ("xncomp_a", "n1_2", "ibcomp", "lpo", "vss"),
    ("xm1", "n2_2", "lpo", "lpo", "vss"),
    ("xncomp_b", "n1_2", "ibcomp", "lpo", "vss"),
    ("xm2c", "n2_2", "pbias", "lpi", "src"),
    ("xm2d", "n2_2", "pbias", "lpi", "src"),
    (None, "n2_2"),
]
PMOS_ROW = [
    ("xls_pa", "p1_5", "lsx", "lsy", "vddh"),
    ("xls_pb", "p05_5", "lsy", "lsx", "vddh"),
    ("xbuf1_p", "p1_05", "enhb", "lsy", "vddh"),
    ("xbuf2_p", "p1_05", "enh", "enhb", "vddh"),
    ("xpsen", "p05_05", "inject", "enhb", "vddh"),
    ("xpsup", "p05_5", "lpo", "kick", "inject"),
    ("xoff_p", "p05_05", "pbias", "enh", "vddh"),
    ("xrdy1_p", "p1_10", "rampb", "ramp", "vddh"),
    ("xrdy2_p", "p1_05", "ready", "rampb", "vddh"),
]
# The branch copies of the detector lie on both sides of the xp1 and xp2 pair, the one that stays
# on beside xp1.
PMOS_ARRAY = [
    (None, "p4_2"),
    ("xpkick", "p1_2", "kick", "pbias", "vddh"),
    ("xpdet2", "p4_2", "ibboost", "pbias", "vddh"),
    ("xpdet1", "p4_2", "ibdet", "pbias", "vddh"),
    ("xp1", "p4_2", "pbias", "pbias", "vddh"),
    ("xp2", "p4_2", "lpo", "pbias", "vddh"),
    ("xpdet3", "p4_2", "ibboost", "pbias", "vddh"),
    ("xpdet4", "p4_2", "ibboost", "pbias", "vddh"),
    ("xpramp", "p1_2", "ramp", "pbias", "vddh"),
    (None, "p4_2"),
]

# FLOORPLAN (um)
GAP = 0.6                   # between the actives of neighbouring devices
PITCH = 3.2                 # matched arrays
TRACK = 0.6                 # Metal2 track pitch in the channels
WIRE = 0.3                  # Metal2 and Metal3 width
X0 = 2.0                    # left end of both rows
RAIL = 1.0
SHIFT = 1.9                 # from the PMOS row to its matched array


def size(variant):
    params = dict(item.split("=") for item in VARIANTS[variant][1].split(","))
    return float(params["w"][:-1]), float(params["l"][:-1])


class Pin:
    def __init__(self, net, x, y, direction, width):
        self.net, self.x, self.y, self.direction, self.width = net, x, y, direction, width


class Block:
    def __init__(self, cells):
        self.cells = cells
        self.top = gdstk.Cell("dunlink_bias")
        self.pins = {}              # channel: [Pin]
        self.stubs = []             # (x0, x1, y0, y1, net) on Metal1, for the overlap check

    def place(self, name, x, y, rotation=0.0, x_reflection=False):
        self.top.add(gdstk.Reference(self.cells[name], (x, y), rotation=rotation,
                                     x_reflection=x_reflection))

    def pin(self, channel, net, x, y, direction, width=0.16):
        self.pins.setdefault(channel, []).append(Pin(net, x, y, direction, width))

    def dummy(self, variant, x, y):
        """The variant's gate poly alone."""
        w, l = size(variant)
        box(self.top, GATPOLY, x + 0.34, y - 0.18, x + 0.34 + l, y + w + 0.18)


def gate_pad(block, x, y, l, side):
    """Poly head, contact and Metal1 pad beyond the active edge at y (side -1 below, +1 above)."""
    centre = x + 0.34 + l / 2
    box(block.top, GATPOLY, x + 0.34, y + side * 0.18, x + 0.34 + l, y + side * 0.85)
    box(block.top, CONT, centre - 0.08, y + side * 0.62, centre + 0.08, y + side * 0.78)
    box(block.top, METAL1, centre - 0.105, y + side * 0.55, centre + 0.105, y + side * 0.85)
    return centre, y + side * 0.85


def mos_row(block, row, x, y, pitch, gate_channel, drain_channel, rail, side):
    """Place a row with active edges aligned at y; gates and sources toward side, drains away."""
    placed = {}
    previous = None
    implant = None              # right edge and bottom of the last PMOS pSD
    for entry in row:
        name, variant = entry[0], entry[1]
        w, l = size(variant)
        width = l + 0.68
        if name is not None and entry[4] == "inject":
            # The injector shares its source diffusion with the switch's drain. Their common
            # contact strip has no wire, so it is lengthened away from the gates to meet M1.d.
            x = previous - 0.30
            box(block.top, METAL1, x + 0.07, y - w - 0.3, x + 0.23, y - w)
        bottom = y if side < 0 else y - w
        if name is None:
            block.dummy(variant, x, bottom)
        else:
            drain, gate, source = entry[2:]
            block.place(variant, x, bottom)
            edge = bottom if side < 0 else bottom + w
            far = bottom + w if side < 0 else bottom
            gx, gy = gate_pad(block, x, edge, l, side)
            block.pin(gate_channel, gate, gx, gy, side, width=0.21)
            if source == rail:
                block.pin("rail:" + rail, source, x + 0.15, edge, side)
            elif source != "inject":
                block.pin(gate_channel, source, x + 0.15, edge, side)
            if drain != "inject":
                block.pin(drain_channel, drain, x + width - 0.15, far, -side)
            placed[name] = (x, bottom, w, l)
            if side > 0:
                # The PCells enclose the active by 0.18 um of pSD, which leaves slots under
                # pSD.b between neighbours; fill them.
                if implant is not None and 0 < x - 0.18 - implant[0] < 0.31:
                    box(block.top, PSD, implant[0], max(bottom, implant[1]) - 0.4, x - 0.18, y + 0.4)
                implant = (x + width + 0.18, bottom)
        previous = x + width
        x += pitch if pitch else width + GAP
    return placed, x


def via(cell, layer, x, y):
    box(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def track_span(xs):
    """Ends of a track's via centres, widened so that a lone via still meets M2.d."""
    low, high = min(xs), max(xs)
    if high - low < 0.2:
        middle = (low + high) / 2
        low, high = middle - 0.1, middle + 0.1
    return low, high


def pack(block, name, spines, first=()):
    """Left-edge packing of the nets of a channel onto tracks; first nets take the first tracks."""
    extent = {}
    for pin in block.pins.get(name, []):
        extent.setdefault(pin.net, []).append(pin.x)
    for net, xs in spines.items():
        if net in extent:
            extent[net] += xs
    spans = sorted((*track_span(xs), net) for net, xs in extent.items())
    order = [[net] for net in first]
    ends = [track_span(extent[net])[1] for net in first]
    for x0, x1, net in spans:
        if net in first:
            continue
        for k, end in enumerate(ends):
            if k >= len(first) and x0 - end > 0.6:
                order[k].append(net)
                ends[k] = x1
                break
        else:
            order.append([net])
            ends.append(x1)
    return order


def channel(block, name, first, step, order, spines):
    """Metal1 stubs from the pins to the Metal2 tracks, and the tracks themselves.

    order lists the nets of each track from the first outward; spines gives the Metal3 x of each
    net that leaves the channel. Returns the track y of each net.
    """
    tracks = {net: first + step * k for k, nets in enumerate(order) for net in nets}
    extent = {}
    vias = {}
    for pin in block.pins.get(name, []):
        y = tracks[pin.net]
        low, high = sorted((pin.y, y + 0.145 * (1 if y > pin.y else -1)))
        half = pin.width / 2
        box(block.top, METAL1, pin.x - half, low, pin.x + half, high)
        box(block.top, METAL1, pin.x - 0.105, y - 0.145, pin.x + 0.105, y + 0.145)
        # Two pins of one net closer than a via pitch share the first via through their pads
        if all(abs(pin.x - x) >= 0.41 for x in vias.get(pin.net, [])):
            via(block.top, VIA1, pin.x, y)
            vias.setdefault(pin.net, []).append(pin.x)
        block.stubs.append((pin.x - 0.105, pin.x + 0.105, low, high, pin.net))
        extent.setdefault(pin.net, []).append(pin.x)
    for net, xs in spines.items():
        if net in tracks:
            for x in xs:
                extent.setdefault(net, []).append(x)
                via(block.top, VIA2, x, tracks[net])
    for net, xs in extent.items():
        y = tracks[net]
        low, high = track_span(xs)
        box(block.top, METAL2, low - 0.15, y - WIRE / 2, high + 0.15, y + WIRE / 2)
    return tracks


def check_stubs(stubs):
    """Metal1 stubs of different nets must keep 0.18 um apart."""
    for i, (ax0, ax1, ay0, ay1, anet) in enumerate(stubs):
        for bx0, bx1, by0, by1, bnet in stubs[i + 1:]:
            if anet == bnet:
                continue
            if ax0 < bx1 + 0.18 and bx0 < ax1 + 0.18 and ay0 < by1 + 0.18 and by0 < ay1 + 0.18:
                raise SystemExit(f"bias: Metal1 stubs of {anet} and {bnet} collide near "
                                 f"x = {ax0:.2f}, y = {ay0:.2f}")


def rail_stubs(block, name, rail_y):
    """Sources straight to their rail."""
    for pin in block.pins.get(name, []):
        low, high = sorted((pin.y, rail_y))
        box(block.top, METAL1, pin.x - 0.08, low, pin.x + 0.08, high)
        block.stubs.append((pin.x - 0.08, pin.x + 0.08, low, high, pin.net))


METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]


def stack(cell, x, y, low, high):
    """Vias from metal level low up to level high (1 is Metal1), with a pad on each level between."""
    for level in range(low, high):
        via(cell, VIAS[level - 1], x, y)
        if level > low:
            box(cell, METALS[level - 1], x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def top_plate(cell, x, y, plate):
    """TopVia1 down to a Metal5 island at (x, y), and TopMetal1 from there over the plate edge."""
    box(cell, METAL5, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    box(cell, TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    (px0, py0), (px1, py1) = plate
    box(cell, TOPMETAL1, min(x - 0.82, px0), min(y - 0.82, py0), max(x + 0.82, px1),
        max(y + 0.82, py1))


def spine(block, x, y0, y1):
    box(block.top, METAL3, x - WIRE / 2, y0 - WIRE / 2, x + WIRE / 2, y1 + WIRE / 2)


# METAL3 SPINES
# One vertical per net that leaves a channel, joining its tracks across the rows.
SPINES = {
    "en": [3.6], "enb": [8.0], "lsx": [10.3], "lsy": [12.5], "enhb": [18.5], "enh": [24.0],
    "kick": [26.0], "ramp": [30.0], "rampb": [38.0], "lpo": [50.5], "pbias": [56.0],
}
# Nets that take the first tracks of their channel, the rest are packed after them
FIRST = {"n": ["src"], "m": [], "p": []}


def rows(block, y_nmos, y_pmos):
    """Both rows; the PMOS row starts after the separate well of the enable inverter."""
    _, x = mos_row(block, NMOS_ROW, X0, y_nmos, None, "n", "m", "vss", -1)
    mos_row(block, NMOS_ARRAY, x + 1.0, y_nmos, PITCH, "n", "m", "vss", -1)
    mos_row(block, [("xinv_en_p", "p1_05", "enb", "en", "vddl")], X0, y_pmos, None, "p", "m",
            "vddl", 1)
    _, x = mos_row(block, PMOS_ROW, X0 + 4.6, y_pmos, None, "p", "m", "vddh", 1)
    _, x = mos_row(block, PMOS_ARRAY, x + SHIFT, y_pmos, PITCH, "p", "m", "vddh", 1)
    return x


def main():
    cells = draw("bias", VARIANTS)

    # TRACKS
    scratch = Block(cells)
    rows(scratch, 0.0, 0.0)
    orders = {name: pack(scratch, name, SPINES, FIRST[name]) for name in "nmp"}

    # HEIGHTS
    n_first = RAIL + 0.7
    y_nmos = n_first + TRACK * (len(orders["n"]) - 1) + 1.3
    m_first = y_nmos + 4.0 + 0.6
    y_pmos = m_first + TRACK * (len(orders["m"]) - 1) + 0.6 + 4.0
    p_first = y_pmos + 1.3
    y_vddh = p_first + TRACK * (len(orders["p"]) - 1) + 0.6

    block = Block(cells)
    x_end = rows(block, y_nmos, y_pmos)
    tracks = {}
    tracks["n"] = channel(block, "n", n_first, TRACK, orders["n"], SPINES)
    tracks["m"] = channel(block, "m", m_first, TRACK, orders["m"], SPINES)
    tracks["p"] = channel(block, "p", p_first, TRACK, orders["p"], SPINES)
    for net, xs in SPINES.items():
        ys = [t[net] for t in tracks.values() if net in t]
        for x in xs:
            spine(block, x, min(ys), max(ys))
    rail_stubs(block, "rail:vss", RAIL / 2)
    rail_stubs(block, "rail:vddh", y_vddh + RAIL / 2)
    rail_stubs(block, "rail:vddl", y_vddh + RAIL / 2)
    check_stubs(block.stubs)
    top = block.top
    left, right = X0 - 1.2, x_end + 0.7

    # RAILS AND WELLS
    block.cells.update(draw("bias", {
        "ptap_rail": ("ptap1", f"w={right - left - 0.2:.2f}u,l=1u"),
        "ntap_rail": ("ntap1", f"w={x_end - X0 - 4.6:.2f}u,l=1u"),
        "ntap_vddl": ("ntap1", "w=2u,l=1u"),
    }))
    box(top, METAL1, left, 0.0, right, RAIL)
    block.place("ptap_rail", left + 0.1, 0.0)
    box(top, METAL1, X0 + 4.0, y_vddh, x_end, y_vddh + RAIL)
    block.place("ntap_rail", X0 + 4.3, y_vddh)
    box(top, NWELL, X0 + 3.98, y_pmos - 4.62, x_end, y_vddh + 1.24)
    box(top, METAL1, X0 - 0.4, y_vddh, X0 + 1.6, y_vddh + RAIL)
    block.place("ntap_vddl", X0 - 0.4, y_vddh)
    box(top, NWELL, X0 - 0.64, y_pmos - 1.62, X0 + 1.84, y_vddh + 1.24)
    box(top, THICKGATEOX, X0 - 1.0, y_nmos - 1.2, x_end + 0.2, y_pmos + 1.2)

    # SOURCE RESISTOR
    # Two strips under the substrate rail with both heads at the right end
    heads = []
    for polygon in block.cells["rs"].polygons:
        if (polygon.layer, polygon.datatype) == CONT:
            (a, b), (c, d) = polygon.bounding_box()
            heads.append(((a + c) / 2, (b + d) / 2))
            block.cells["rs"].remove(polygon)
    for u, v in heads:
        box(block.cells["rs"], CONT, u - 0.08, v - 0.08, u + 0.08, v + 0.08)
    origin = (x_end + 0.2, -2.4)
    block.place("rs", *origin, rotation=math.pi / 2)
    heads = sorted((origin[0] - v, origin[1] + u) for u, v in heads)
    (xs, ys), (xv, yv) = sorted(heads, key=lambda head: head[1])
    box(top, METAL1, xv - 0.15, yv, xv + 0.15, 0.5)
    via(top, VIA1, xs, ys)
    src = tracks["n"]["src"]
    box(top, METAL2, xs - 0.15, ys - 0.15, xs + 0.15, src)
    box(top, METAL2, x_end - 20.0, src - WIRE / 2, xs + 0.15, src + WIRE / 2)

    # CAPACITORS
    # Bottom plates on vss come down to the substrate rail; each top plate reaches its net
    # through a Metal5 island beside the plate.
    ramp_x, lsy_x, lsx_x = SPINES["ramp"][0], SPINES["lsy"][0], SPINES["lsx"][0]
    cells_at = [("c18", ramp_x + 1.6, 0.6), ("c5", lsy_x + 1.4, 0.6), ("c5", lsx_x - 2.3, 12.4)]
    for name, x, y in cells_at:
        block.place(name, x, y)
    for x in (ramp_x + 5.0, ramp_x + 14.0, lsy_x + 3.9):
        stack(top, x, 0.5, 1, 5)
    top_plate(top, ramp_x, 10.0, ((ramp_x + 1.58, 9.18), (ramp_x + 3.0, 10.82)))
    stack(top, ramp_x, 10.0, 3, 5)
    top_plate(top, lsy_x, 4.0, ((lsy_x + 1.38, 3.18), (lsy_x + 2.5, 4.82)))
    stack(top, lsy_x, 4.0, 3, 5)
    stack(top, lsx_x, 15.0, 3, 5)
    top_plate(top, lsx_x - 0.3, y_vddh + 0.5, ((lsx_x - 1.12, 16.0), (lsx_x + 0.52, y_vddh)))
    stack(top, lsx_x - 0.3, y_vddh + 0.5, 1, 5)

    # Kick cap between the lsy and ramp caps, its top plate down onto the kick spine below it
    kick_x = SPINES["kick"][0]
    block.place("c8", kick_x - 6.6, 11.2)
    box(top, METAL5, kick_x - 5.0, 0.0, kick_x - 4.0, 11.0)
    stack(top, kick_x - 4.5, 0.5, 1, 5)
    top_plate(top, kick_x, 9.4, ((kick_x - 0.8, 10.0), (kick_x + 0.8, 12.0)))
    stack(top, kick_x, 9.4, 3, 5)
    spine(block, kick_x, 9.4, tracks["m"]["kick"])

    # PORTS
    for net in ("en", "enh", "enhb", "lpo"):
        x = SPINES[net][0]
        label(top, METAL3, net, x, tracks["m"][net] if net in tracks["m"] else tracks["p"][net])
    for net in ("ibdet", "ibboost", "ibcomp", "ready"):
        pin = next(p for p in block.pins["m"] if p.net == net)
        label(top, METAL2, net, pin.x, tracks["m"][net])
    pin = next(p for p in block.pins["n"] if p.net == "lpi")
    label(top, METAL2, "lpi", pin.x, tracks["n"]["lpi"])
    label(top, METAL1, "vss", left + 0.5, 0.5)
    label(top, METAL1, "vddh", x_end - 1.0, y_vddh + 0.5)
    label(top, METAL1, "vddl", X0 + 0.6, y_vddh + 0.5)

    write(block.top, "dunlink_bias")


if __name__ == "__main__":
    main()
