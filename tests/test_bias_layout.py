import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import dunlink_bias as bias  # noqa: E402


def names(row):
    return [entry[0] for entry in row]


def test_matched_rows_end_in_dummies():
    for row in (bias.NMOS_ARRAY, bias.PMOS_ARRAY):
        assert row[0][0] is None and row[-1][0] is None
        assert all(entry[0] is not None for entry in row[1:-1])


def test_pair_is_symmetric_about_xm1():
    row = names(bias.NMOS_ARRAY)
    centre = row.index("xm1")
    assert centre == len(row) // 2
    assert row[centre - 1] == "xncomp_a" and row[centre + 1] == "xncomp_b"
    unit = [k - centre for k, name in enumerate(row) if name and name.startswith("xm2")]
    assert sorted(unit) == sorted(-k for k in unit) and len(unit) == 4


def test_detector_copies_flank_the_pmos_pair():
    row = names(bias.PMOS_ARRAY)
    left, right = row.index("xp1"), row.index("xp2")
    assert right == left + 1
    assert row[left - 2:left] == ["xpdet2", "xpdet1"]
    assert row[right + 1:right + 3] == ["xpdet3", "xpdet4"]


def test_every_schematic_device_is_placed():
    schematic = Path(__file__).resolve().parent.parent / "cells" / "dunlink_bias.spice"
    mos = {line.split()[0] for line in schematic.read_text().splitlines()
           if line.startswith("x") and "mos" in line}
    placed = {entry[0] for row in (bias.NMOS_ROW, bias.NMOS_ARRAY, bias.PMOS_ROW, bias.PMOS_ARRAY)
              for entry in row if entry[0]} | {"xinv_en_p"}
    assert mos == placed
