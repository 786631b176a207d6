#!/usr/bin/env python3
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    print("rules: the klayout module is missing, run this script with $PYTHON_EXE")
    print("RULES NOT CHECKED")
    sys.exit(2)

GDS_HEADER = b"\x00\x06\x00\x02"    # record length 6, HEADER, two-byte integer
LATCHUP_REACH = 20.0                # um, LU.b
CIRCLE_SIDES = 256
HOLD, VIOLATED, CANNOT_RUN = 0, 1, 2

# Rule, layer name in the kit's layer table, width the line must exceed,
# run the pair must exceed, and the smallest space allowed (um). Wide
# TopMetal2 inside IND is checked too, because the rule is stated without the
# inductor exception of the kit's recommended TM2.bR.
WIDE_METAL_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

FRONT_END_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing",
                    "PWell.block", "DigiSub.drawing"]


class RuleError(Exception):
    pass


# KIT LAYER TABLE

def kit_layer_table():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    path = root / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise RuleError(f"the kit's layer table {path} is missing")
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name") or ""
        source = (entry.findtext("source") or "").split("@")[0]
        layer, _, datatype = source.partition("/")
        if layer.isdigit() and datatype.isdigit():
            table[name] = (int(layer), int(datatype))
    wanted = FRONT_END_LAYERS + [f"{name}.drawing" for name in
                                 dict.fromkeys(rule[1] for rule in WIDE_METAL_RULES)]
    missing = [name for name in wanted if name not in table]
    if missing:
        raise RuleError(f"{path} does not define {', '.join(missing)}")
    return {name: table[name] for name in wanted}, path


# READING

def read_top(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} does not exist")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} cannot be read as GDS: {error}") from None
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path} has {len(tops)} top cells ({names}), name the one to check")
        top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"cell {top.name} of {path} is empty")
    return layout, top


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def um(value, dbu):
    return value * dbu


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def place(x, y, dbu):
    return f"({x * dbu:.3f}, {y * dbu:.3f})"


# LU.b

def derived_front_end(layout, top, layers):
    region = {name: flat_region(layout, top, layers[name]) for name in FRONT_END_LAYERS}

    # Derivations as in the kit's DRC deck
    chip = db.Region(top.bbox())
    digisub = region["DigiSub.drawing"]
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - region["PWell.block"] - region["NWell.drawing"] - digisub_gap
    nactiv = region["Activ.drawing"] - (region["pSD.drawing"] + region["nSD.block"])
    pactiv = region["Activ.drawing"] & region["pSD.drawing"]
    ties = (pactiv & pwell).merged()
    areas = (nactiv & pwell).merged()
    return areas, ties


def point_distance(x, y, polygons):
    """Exact distance from a point to the nearest of the polygons, 0 inside one."""
    best = math.inf
    point = db.Point(round(x), round(y))
    for polygon in polygons:
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
            dx, dy = bx - ax, by - ay
            length2 = dx * dx + dy * dy
            t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((x - ax) * dx + (y - ay) * dy) / length2))
            best = min(best, math.hypot(x - ax - t * dx, y - ay - t * dy))
    return best


def inscribed_circle(radius):
    # Vertices are truncated towards the centre so that the polygon never
    # reaches further than the circle of the given radius.
    points = []
    for k in range(CIRCLE_SIDES):
        angle = 2 * math.pi * k / CIRCLE_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(area, ties, radius):
    """Part of the area farther than radius from every tie, never overestimating a tie's reach."""
    if radius < 4:
        return db.Region(area)
    return db.Region(area) - ties.minkowski_sum(inscribed_circle(radius)).merged()


def farthest_from_ties(area, ties, limit):
    """Farthest distance from any point of the area to a tie, to within 1 dbu, with its place."""
    box = area.bbox()
    centre = box.center()
    diagonal = math.hypot(box.width(), box.height())

    # Only ties that can be nearest to some point of the area
    bound = point_distance(centre.x, centre.y, ties.each()) + diagonal / 2
    window = box.enlarged(math.ceil(bound) + 1, math.ceil(bound) + 1)
    local = ties.interacting(db.Region(window))
    polygons = list(local.each())

    # Bracket: a vertex lies at its exact distance, the far side within the bound
    vertex_best = max(point_distance(p.x, p.y, polygons) for p in area.each_point_hull())
    low = max(0.0, vertex_best - 1)
    high = bound / math.cos(math.pi / CIRCLE_SIDES) + 2
    for _ in range(40):
        if uncovered(area, local, high).is_empty():
            break
        low, high = high, 2 * high
    else:
        raise RuleError(f"no bound found for the N+ area at {box}")
    if uncovered(area, local, limit).is_empty():
        high = min(high, limit)
    else:
        low, high = max(low, limit), max(high, limit + 1)

    # Bisection on the reach
    residual = uncovered(area, local, low)
    for _ in range(64):
        if high - low <= 1:
            break
        middle = (low + high) / 2
        rest = uncovered(area, local, middle)
        if rest.is_empty():
            high = middle
        else:
            low, residual = middle, rest

    candidates = [(p.x, p.y) for polygon in residual.each() for p in polygon.each_point_hull()]
    if not candidates:
        candidates = [(p.x, p.y) for p in area.each_point_hull()]
    x, y = min(candidates, key=lambda c: (-point_distance(c[0], c[1], polygons), c[0], c[1]))
    return high, x, y


def check_latchup(layout, top, layers):
    dbu = layout.dbu
    areas, ties = derived_front_end(layout, top, layers)
    limit = LATCHUP_REACH / dbu
    measured = areas.count()
    print(f"LU.b: {count(measured, 'N+ area')} outside NWell, {count(ties.count(), 'substrate tie')}, "
          f"limit {LATCHUP_REACH:g} um")
    if measured == 0:
        print("LU.b worst: no N+ area outside NWell, nothing measured")
        return None, 0

    results = []
    for area in areas.each():
        box = area.bbox()
        if ties.is_empty():
            distance, x, y = math.inf, box.left, box.bottom
        else:
            distance, x, y = farthest_from_ties(area, ties, limit)
        results.append((distance, x, y, box))
    results.sort(key=lambda r: (r[3].left, r[3].bottom, r[3].right, r[3].top))
    for distance, x, y, box in results:
        figure = "no substrate tie" if math.isinf(distance) else f"farthest {um(distance, dbu):.3f} um"
        print(f"LU.b area {place(box.left, box.bottom, dbu)}-{place(box.right, box.top, dbu)}: "
              f"{figure} at {place(x, y, dbu)}")

    distance, x, y, box = min(results, key=lambda r: (-r[0], r[1], r[2]))
    violated = distance > limit
    figure = "no substrate tie" if math.isinf(distance) else f"{um(distance, dbu):.3f} um"
    verdict = "violated" if violated else "holds"
    print(f"LU.b worst: {figure} at {place(x, y, dbu)}: {verdict}")
    return violated, measured


# WIDE-METAL SPACING

def check_wide_metal(layout, top, layers):
    dbu = layout.dbu
    outcome = {}
    shapes_seen = 0
    for rule, metal, width, run, space in WIDE_METAL_RULES:
        lines = flat_region(layout, top, layers[f"{metal}.drawing"])
        label = f"{rule} {metal}: "
        if lines.is_empty():
            print(label + "no shapes")
            outcome[rule] = False
            continue
        shapes_seen += lines.count()

        half = round(width / 2 / dbu)
        wide = lines.sized(-half).sized(half)
        limit = round(space / dbu)
        reach = 2 * limit
        label += (f"{count(lines.count(), 'shape')}, {count(lines.edges().count(), 'edge')}, "
                  f"{count(wide.count(), 'wide part')} "
                  f"(wider than {width:g} um, runs above {run:g} um, space at least {space:g} um)")
        if wide.is_empty():
            print(label + "; no wide part: holds")
            outcome[rule] = False
            continue

        # Shielding is off because it hides a notch inside one polygon and a
        # narrow line joined to the wide one. A pair seen through another shape
        # is always farther apart than that shape, so the worst is unchanged.
        pairs = lines.separation_check(wide, reach, False, db.Metrics.Projection, None,
                                       round(run / dbu) + 1, None, False)
        found = []
        for pair in pairs.each():
            box = pair.bbox()
            length = min(pair.first.length(), pair.second.length())
            found.append((pair.distance(), box.center().x, box.center().y, length))
        if not found:
            print(label + f"; no space under {um(reach, dbu):g} um beside a wide part: holds")
            outcome[rule] = False
            continue

        distance, x, y, length = min(found)
        under = sum(1 for f in found if f[0] < limit)
        violated = distance < limit
        outcome[rule] = violated
        verdict = "violated" if violated else "holds"
        print(label + f"; worst {um(distance, dbu):.3f} um over {um(length, dbu):.3f} um at "
              f"{place(x, y, dbu)}, {under} under the limit: {verdict}")
    return outcome, shapes_seen


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-metal spacing on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?")
    arguments = parser.parse_args()

    try:
        layers, table = kit_layer_table()
        layout, top = read_top(arguments.gds, arguments.top)
        print(f"rules: {arguments.gds}, top cell {top.name}, database unit {layout.dbu:g} um, "
              f"layers from {table}")
        latchup, areas = check_latchup(layout, top, layers)
        metal, shapes = check_wide_metal(layout, top, layers)
        if areas == 0 and shapes == 0:
            raise RuleError("no N+ area and no metal in the layout, nothing was measured")
    except RuleError as error:
        print(f"rules: {error}")
        print("RULES NOT CHECKED")
        return CANNOT_RUN

    broken = [rule for rule, violated in metal.items() if violated]
    latchup_text = "LU.b violated" if latchup else (
        "LU.b holds" if latchup is not None else "LU.b has no N+ area to measure")
    metal_text = (f"wide-metal spacing violated ({', '.join(broken)})" if broken
                  else "wide-metal spacing holds" if shapes else "no metal to measure")
    if latchup or broken:
        print(f"RULES FAIL: {latchup_text}, {metal_text}")
        return VIOLATED
    print(f"RULES PASS: {latchup_text}, {metal_text}")
    return HOLD


if __name__ == "__main__":
    sys.exit(main())
