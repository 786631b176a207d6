import math
import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"

ACTIV = 1
PSD = 14
NWELL = 31
GATPOLY = 5
METAL = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal2": 134}

NUMBER = r"(-?\d+\.\d+)"
LATCHUP_WORST = re.compile(rf"^LU\.b worst: (?:{NUMBER} um|no substrate tie) at \({NUMBER}, {NUMBER}\): (violated|holds)$", re.M)
LATCHUP_AREA = re.compile(rf"^LU\.b area .*: farthest {NUMBER} um at \({NUMBER}, {NUMBER}\)$", re.M)
SPACING = r"^{rule} {metal}: .*; worst {n} um over {n} um at \({n}, {n}\), (\d+) under the limit: (violated|holds)$"


@pytest.fixture(scope="session")
def klayout_python():
    executable = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not Path(executable).is_file():
        pytest.fail(f"no Python with the klayout module at {executable}")
    probe = subprocess.run([executable, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        pytest.fail(f"{executable} cannot import klayout.db: {probe.stderr.strip()}")
    return executable


def write_gds(path, shapes, top="TOP"):
    """shapes: (layer, (x0, y0, x1, y1)) rectangles or (layer, [points]) polygons, in um."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(top)
    for layer, geometry in shapes:
        if len(geometry) == 4 and not isinstance(geometry[0], tuple):
            x0, y0, x1, y1 = geometry
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer))
        else:
            cell.add(gdstk.Polygon(geometry, layer=layer))
    library.write_gds(path)
    return path


def run_rules(python, path, *extra, environment=None):
    result = subprocess.run([python, str(RULES), str(path), *extra], env=environment,
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def latchup_worst(output):
    match = LATCHUP_WORST.search(output)
    assert match, output
    figure = math.inf if match.group(1) is None else float(match.group(1))
    return figure, float(match.group(2)), float(match.group(3)), match.group(4)


def spacing(output, rule, metal):
    pattern = SPACING.format(rule=re.escape(rule), metal=metal, n=NUMBER)
    match = re.search(pattern, output, re.M)
    assert match, output
    distance, run, x, y = (float(match.group(k)) for k in range(1, 5))
    return distance, run, x, y, int(match.group(5)), match.group(6)


def rule_line(output, rule, metal):
    match = re.search(rf"^{re.escape(rule)} {metal}: (.*)$", output, re.M)
    assert match, output
    return match.group(1)


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0, y0, x1, y1))]


# LU.b

def test_latchup_far_corner(tmp_path, klayout_python):
    # The near corner is 5 um from the tie, so only the far part breaks the rule
    shapes = tie(-1, -1, 0, 0) + [(ACTIV, (5, 0, 20, 15))]
    code, output = run_rules(klayout_python, write_gds(tmp_path / "far.gds", shapes))
    assert code == 1, output
    assert "LU.b: 1 N+ area outside NWell, 1 substrate tie" in output
    distance, x, y, verdict = latchup_worst(output)
    assert distance == pytest.approx(25.0, abs=0.01)
    assert (x, y) == pytest.approx((20.0, 15.0), abs=0.002)
    assert verdict == "violated"
    assert output.rstrip().splitlines()[-1].startswith("RULES FAIL: LU.b violated")


def test_latchup_just_inside(tmp_path, klayout_python):
    shapes = tie(-1, -1, 0, 0) + [(ACTIV, (5, 0, 15.2, 11.4))]
    code, output = run_rules(klayout_python, write_gds(tmp_path / "near.gds", shapes))
    assert code == 0, output
    distance, x, y, verdict = latchup_worst(output)
    assert distance == pytest.approx(19.0, abs=0.01)
    assert (x, y) == pytest.approx((15.2, 11.4), abs=0.002)
    assert verdict == "holds"
    assert output.rstrip().splitlines()[-1].startswith("RULES PASS: LU.b holds")


def test_latchup_between_octagon_and_circle(tmp_path, klayout_python):
    # 21 um from the tie corner at 22.5 degrees, inside a 20 um octagonal sizing
    x, y = 21 * math.cos(math.pi / 8), 21 * math.sin(math.pi / 8)
    shapes = tie(-1, -1, 0, 0) + [(ACTIV, (5, 0, round(x, 3), round(y, 3)))]
    code, output = run_rules(klayout_python, write_gds(tmp_path / "octagon.gds", shapes))
    assert code == 1, output
    distance, far_x, far_y, verdict = latchup_worst(output)
    assert distance == pytest.approx(21.0, abs=0.01)
    assert (far_x, far_y) == pytest.approx((round(x, 3), round(y, 3)), abs=0.002)
    assert verdict == "violated"


def test_latchup_farthest_point_inside_the_area(tmp_path, klayout_python):
    # A tie ring 5 um wide around a small N+ area, farthest at its centre
    ring = [(-30, -30, 30, -25), (-30, 25, 30, 30), (-30, -25, -25, 25), (25, -25, 30, 25)]
    shapes = [shape for box in ring for shape in tie(*box)] + [(ACTIV, (-2, -2, 2, 2))]
    code, output = run_rules(klayout_python, write_gds(tmp_path / "ring.gds", shapes))
    assert code == 1, output
    assert "1 substrate tie" in output
    distance, x, y, verdict = latchup_worst(output)
    assert distance == pytest.approx(25.0, abs=0.01)
    assert (x, y) == pytest.approx((0.0, 0.0), abs=0.01)
    assert verdict == "violated"


@pytest.mark.parametrize("order", [1, -1])
def test_latchup_worst_in_both_orders(tmp_path, klayout_python, order):
    areas = [(ACTIV, (5, 0, 20, 15)), (ACTIV, (-25, -19, -10, -5))]
    shapes = tie(-1, -1, 0, 0) + areas[::order]
    code, output = run_rules(klayout_python, write_gds(tmp_path / "two.gds", shapes))
    assert code == 1, output
    assert "LU.b: 2 N+ areas outside NWell" in output
    distance, x, y, _ = latchup_worst(output)
    assert distance == pytest.approx(30.0, abs=0.01)
    assert (x, y) == pytest.approx((-25.0, -19.0), abs=0.002)
    figures = sorted(float(m[0]) for m in LATCHUP_AREA.findall(output))
    assert figures == pytest.approx([25.0, 30.0], abs=0.01)


def test_latchup_layer_meanings(tmp_path, klayout_python):
    # P+ inside NWell is no substrate tie, and N+ inside NWell is not measured
    shapes = (tie(-31, 0, -30, 1) + [(ACTIV, (0, 0, 1, 1))]
              + [(NWELL, (2, -1, 60, 2)), (ACTIV, (3, 0, 4, 1)), (PSD, (3, 0, 4, 1)),
                 (ACTIV, (50, 0, 51, 1))])
    code, output = run_rules(klayout_python, write_gds(tmp_path / "wells.gds", shapes))
    assert code == 1, output
    assert "LU.b: 1 N+ area outside NWell, 1 substrate tie" in output
    distance, x, y, _ = latchup_worst(output)
    assert distance == pytest.approx(31.0, abs=0.01)
    assert x == pytest.approx(1.0, abs=0.002) and 0 <= y <= 1


def test_latchup_without_a_tie(tmp_path, klayout_python):
    shapes = [(ACTIV, (0, 0, 1, 1))]
    code, output = run_rules(klayout_python, write_gds(tmp_path / "untied.gds", shapes))
    assert code == 1, output
    assert "0 substrate ties" in output
    distance, _, _, verdict = latchup_worst(output)
    assert math.isinf(distance) and verdict == "violated"


# WIDE-METAL SPACING

def test_metal1_violation(tmp_path, klayout_python):
    shapes = [(8, (0, 0, 10, 1)), (8, (0, 1.2, 10, 1.4))]
    code, output = run_rules(klayout_python, write_gds(tmp_path / "m1.gds", shapes))
    assert code == 1, output
    distance, run, x, y, under, verdict = spacing(output, "M1.e", "Metal1")
    assert (distance, run, x, y, under, verdict) == (0.2, 10.0, 5.0, 1.1, 1, "violated")
    assert "2 shapes, 8 edges, 1 wide part" in rule_line(output, "M1.e", "Metal1")
    assert rule_line(output, "M1.f", "Metal1").endswith("no wide part: holds")
    assert output.rstrip().splitlines()[-1] == (
        "RULES FAIL: LU.b has no N+ area to measure, wide-metal spacing violated (M1.e)")


@pytest.mark.parametrize("gap", [0.22, 0.23])
def test_metal1_at_and_above_the_limit(tmp_path, klayout_python, gap):
    shapes = [(8, (0, 0, 10, 1)), (8, (0, 1 + gap, 10, 1.2 + gap))]
    code, output = run_rules(klayout_python, write_gds(tmp_path / "m1.gds", shapes))
    assert code == 0, output
    distance, run, x, y, under, verdict = spacing(output, "M1.e", "Metal1")
    assert (distance, run, x, y, under, verdict) == (gap, 10.0, 5.0, round(1 + gap / 2, 3), 0, "holds")
    assert output.rstrip().splitlines()[-1].startswith("RULES PASS")


@pytest.mark.parametrize("width, run, expected", [
    (0.30, 10.0, None), (0.31, 10.0, 10.0), (1.0, 1.0, None), (1.0, 1.01, 1.01)])
def test_metal1_width_and_run_thresholds(tmp_path, klayout_python, width, run, expected):
    shapes = [(8, (0, 0, run, width)), (8, (0, width + 0.2, 20, width + 0.4))]
    code, output = run_rules(klayout_python, write_gds(tmp_path / "m1.gds", shapes))
    if expected is None:
        assert code == 0, output
        assert rule_line(output, "M1.e", "Metal1").endswith(": holds")
    else:
        assert code == 1, output
        distance, measured_run, x, y, _, verdict = spacing(output, "M1.e", "Metal1")
        assert (distance, measured_run, verdict) == (0.2, expected, "violated")
        assert (x, y) == pytest.approx((expected / 2, width + 0.1), abs=0.001)


@pytest.mark.parametrize("metal, rule", [("Metal2", "M2.e"), ("Metal3", "M3.e"),
                                         ("Metal4", "M4.e"), ("Metal5", "M5.e")])
@pytest.mark.parametrize("gap, verdict", [(0.23, "violated"), (0.25, "holds")])
def test_upper_metal(tmp_path, klayout_python, metal, rule, gap, verdict):
    layer = METAL[metal]
    shapes = [(layer, (0, 0, 5, 0.4)), (layer, (0, 0.4 + gap, 5, 0.65 + gap))]
    code, output = run_rules(klayout_python, write_gds(tmp_path / "mn.gds", shapes))
    assert code == (1 if verdict == "violated" else 0), output
    distance, run, x, y, _, found = spacing(output, rule, metal)
    assert (distance, run, found) == (gap, 5.0, verdict)
    assert (x, y) == pytest.approx((2.5, 0.4 + gap / 2), abs=0.001)


def test_upper_metal_width_threshold(tmp_path, klayout_python):
    shapes = [(30, (0, 0, 5, 0.39)), (30, (0, 0.62, 5, 0.87))]
    code, output = run_rules(klayout_python, write_gds(tmp_path / "m3.gds", shapes))
    assert code == 0, output
    assert rule_line(output, "M3.e", "Metal3").endswith("0 wide parts (wider than 0.39 um, "
                                                        "runs above 1 um, space at least 0.24 um); "
                                                        "no wide part: holds")


@pytest.mark.parametrize("metal, rule, narrow_rule", [("Metal1", "M1.f", "M1.e"),
                                                      ("Metal2", "M2.f", "M2.e")])
@pytest.mark.parametrize("gap, verdict", [(0.5, "violated"), (0.61, "holds")])
def test_ten_micron_rule(tmp_path, klayout_python, metal, rule, narrow_rule, gap, verdict):
    layer = METAL[metal]
    shapes = [(layer, (0, 0, 20, 12)), (layer, (0, 12 + gap, 20, 12.5 + gap))]
    code, output = run_rules(klayout_python, write_gds(tmp_path / "wide.gds", shapes))
    assert code == (1 if verdict == "violated" else 0), output
    distance, run, x, y, _, found = spacing(output, rule, metal)
    assert (distance, run, found) == (gap, 20.0, verdict)
    assert (x, y) == pytest.approx((10.0, 12 + gap / 2), abs=0.001)
    assert "no space under" in rule_line(output, narrow_rule, metal)


@pytest.mark.parametrize("width, run", [(10.0, 20.0), (12.0, 10.0)])
def test_ten_micron_thresholds(tmp_path, klayout_python, width, run):
    shapes = [(10, (0, 0, run, width)), (10, (0, width + 0.5, 30, width + 1))]
    code, output = run_rules(klayout_python, write_gds(tmp_path / "wide.gds", shapes))
    assert code == 0, output
    assert rule_line(output, "M2.f", "Metal2").endswith(": holds")


@pytest.mark.parametrize("gap, verdict", [(4.0, "violated"), (5.1, "holds")])
def test_topmetal2(tmp_path, klayout_python, gap, verdict):
    shapes = [(134, (0, 0, 60, 6)), (134, (0, 6 + gap, 60, 8 + gap))]
    code, output = run_rules(klayout_python, write_gds(tmp_path / "tm2.gds", shapes))
    assert code == (1 if verdict == "violated" else 0), output
    distance, run, x, y, _, found = spacing(output, "TM2.bR", "TopMetal2")
    assert (distance, run, found) == (gap, 60.0, verdict)
    assert (x, y) == pytest.approx((30.0, 6 + gap / 2), abs=0.001)


@pytest.mark.parametrize("width, run", [(5.0, 60.0), (6.0, 50.0)])
def test_topmetal2_thresholds(tmp_path, klayout_python, width, run):
    shapes = [(134, (0, 0, run, width)), (134, (0, width + 3, 70, width + 5))]
    code, output = run_rules(klayout_python, write_gds(tmp_path / "tm2.gds", shapes))
    assert code == 0, output
    assert rule_line(output, "TM2.bR", "TopMetal2").endswith(": holds")


@pytest.mark.parametrize("order", [1, -1])
def test_metal_worst_in_both_orders(tmp_path, klayout_python, order):
    neighbours = [(8, (0, 1.2, 10, 1.4)), (8, (2, -0.35, 8, -0.15))]
    shapes = [(8, (0, 0, 10, 1))] + neighbours[::order]
    code, output = run_rules(klayout_python, write_gds(tmp_path / "both.gds", shapes))
    assert code == 1, output
    distance, run, x, y, under, verdict = spacing(output, "M1.e", "Metal1")
    assert (distance, run, x, y, under, verdict) == (0.15, 6.0, 5.0, -0.075, 2, "violated")


def test_notch_and_hairpin_in_one_polygon(tmp_path, klayout_python):
    # The kit's shielded M1.e misses both, since the wide part lies inside the same polygon
    notch = [(0, 0), (2.2, 0), (2.2, 10), (1.2, 10), (1.2, 1), (1, 1), (1, 10), (0, 10)]
    hairpin = [(0, 20), (10, 20), (10, 21.4), (0, 21.4), (0, 21.2), (9.8, 21.2), (9.8, 21),
               (0, 21)]
    for name, polygon, expected in [("notch", notch, (0.2, 9.0, 1.1, 5.5)),
                                    ("hairpin", hairpin, (0.2, 9.8, 4.9, 21.1))]:
        code, output = run_rules(klayout_python, write_gds(tmp_path / f"{name}.gds", [(8, polygon)]))
        assert code == 1, output
        distance, run, x, y, _, verdict = spacing(output, "M1.e", "Metal1")
        assert (distance, run, x, y, verdict) == (*expected, "violated"), name


def test_metal_layers_are_kept_apart(tmp_path, klayout_python):
    shapes = [(8, (0, 0, 10, 1)), (10, (0, 1.1, 10, 1.3)), (30, (0, -0.3, 10, -0.1))]
    code, output = run_rules(klayout_python, write_gds(tmp_path / "layers.gds", shapes))
    assert code == 0, output
    assert "no space under 0.44 um" in rule_line(output, "M1.e", "Metal1")


def test_hierarchy_is_flattened(tmp_path, klayout_python):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    child = library.new_cell("LINE")
    child.add(gdstk.rectangle((0, 0), (10, 0.2), layer=8))
    top = library.new_cell("BANK")
    top.add(gdstk.rectangle((0, 0), (10, 1), layer=8))
    top.add(gdstk.Reference(child, (0, 1.2)), gdstk.Reference(child, (0, -0.4)))
    path = tmp_path / "hierarchy.gds"
    library.write_gds(path)
    code, output = run_rules(klayout_python, path, "BANK")
    assert code == 1, output
    assert "top cell BANK" in output
    distance, run, x, y, under, _ = spacing(output, "M1.e", "Metal1")
    assert (distance, run, x, y, under) == (0.2, 10.0, 5.0, -0.1, 2)


# INPUTS THAT MUST FAIL

def test_missing_file(tmp_path, klayout_python):
    code, output = run_rules(klayout_python, tmp_path / "absent.gds")
    assert code == 2
    assert "does not exist" in output and "RULES NOT CHECKED" in output


def test_garbled_file(tmp_path, klayout_python):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a layout\n" * 20)
    code, output = run_rules(klayout_python, path)
    assert code == 2
    assert "is not a GDS file" in output and "RULES NOT CHECKED" in output


def test_truncated_file(tmp_path, klayout_python):
    path = write_gds(tmp_path / "whole.gds", [(8, (0, 0, 10, 1)), (8, (0, 1.2, 10, 1.4))])
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:100])
    code, output = run_rules(klayout_python, cut)
    assert code == 2
    assert "cannot be read as GDS" in output and "RULES NOT CHECKED" in output


def test_missing_top_cell(tmp_path, klayout_python):
    path = write_gds(tmp_path / "named.gds", [(8, (0, 0, 10, 1))])
    code, output = run_rules(klayout_python, path, "nocell")
    assert code == 2
    assert "has no cell nocell" in output


def test_two_top_cells_need_a_name(tmp_path, klayout_python):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in ("FIRST", "SECOND"):
        library.new_cell(name).add(gdstk.rectangle((0, 0), (10, 1), layer=8))
    path = tmp_path / "two.gds"
    library.write_gds(path)
    code, output = run_rules(klayout_python, path)
    assert code == 2
    assert "2 top cells" in output


def test_empty_layout(tmp_path, klayout_python):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell("TOP")
    path = tmp_path / "empty.gds"
    library.write_gds(path)
    code, output = run_rules(klayout_python, path)
    assert code == 2
    assert "is empty" in output


def test_missing_kit(tmp_path, klayout_python):
    path = write_gds(tmp_path / "m1.gds", [(8, (0, 0, 10, 1))])
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    code, output = run_rules(klayout_python, path, environment=environment)
    assert code == 2
    assert "layer table" in output and "is missing" in output


def test_nothing_to_measure(tmp_path, klayout_python):
    shapes = tie(0, 0, 1, 1) + [(GATPOLY, (0, 0, 10, 1))]
    code, output = run_rules(klayout_python, write_gds(tmp_path / "poly.gds", shapes))
    assert code == 2
    assert "nothing was measured" in output and "RULES NOT CHECKED" in output
