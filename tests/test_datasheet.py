import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_margin_of_each_kind_of_limit():
    assert datasheet.margin({"max": 5}, 3.5) == pytest.approx(1.5)
    assert datasheet.margin({"min": 5}, 6.5) == pytest.approx(1.5)
    assert datasheet.margin({"min": 5}, 4.0) == pytest.approx(-1.0)
    assert datasheet.margin({"min": 0.98, "max": 1.02}, 1.015) == pytest.approx(0.005)
    assert datasheet.margin({"min": 0.98, "max": 1.02}, 0.99) == pytest.approx(0.01)


def test_worst_in_both_orders():
    assert datasheet.worst({"max": 3.6}, [2.9, 3.1]) == 3.1
    assert datasheet.worst({"max": 3.6}, [3.1, 2.9]) == 3.1
    assert datasheet.worst({"min": -0.3}, [-0.1, -0.22]) == -0.22
    assert datasheet.worst({"min": -0.3}, [-0.22, -0.1]) == -0.22


def test_values_keep_the_corner_and_every_sample():
    values = datasheet.read_values(CASES / "values_good.csv")
    assert values["uplink_step"]["ff_hot"] == [6.5]
    assert values["downlink_decode"]["tt"] == [0.0, 0.0]
    assert "model_depth" not in values
    assert values["comparator_hysteresis_low"]["tt"] == [8.2]


def test_garbled_value_fails():
    with pytest.raises(SystemExit):
        datasheet.read_values(CASES / "values_garbled.csv")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(CASES / "no_such_values.csv")


def test_table_marks_a_miss_and_an_unmeasured_row():
    values = datasheet.read_values(CASES / "values_good.csv")
    text = datasheet.table(["tests/cases/datasheet/config.toml"], values)
    assert ("| uplink_step | ≥ 7 | % | 7.7 | 9.1 | 6.5 | missed by 0.5 | "
            "transistors; extracted bank; schematic bias, comp |") in text
    assert "| model_depth | ≤ 1 |  |  |  |  | not measured | model; extracted bank; schematic comp |" in text


def test_source_follows_the_cells_a_bench_holds():
    data = datasheet.read_config("tests/cases/datasheet/config.toml")
    rows = {row["name"]: row for row in data["spec"]}
    assert datasheet.source(rows["comparator_hysteresis"], data) == "transistors; schematic bias, comp"
    data["cell"].append({"name": "dunlink_comp", "layout": "build/gds/dunlink_comp.gds"})
    assert (datasheet.source(rows["comparator_hysteresis"], data)
            == "transistors; extracted comp; schematic bias")
    assert datasheet.source(rows["model_depth"], data) == "model; extracted bank, comp"


def test_library_layout_draws_every_cell_but_one_taken_away():
    data = datasheet.read_config("tests/cases/datasheet/drawn.toml")
    assert datasheet.drawn_cells(data) == {"dunlink_bank"}


def test_row_of_an_unknown_bench_is_not_run():
    data = datasheet.read_config("tests/cases/datasheet/config.toml")
    assert datasheet.source({"figure": "powerdown.idd_na"}, data) == "not run"


def test_missing_deck_fails():
    data = datasheet.read_config("tests/cases/datasheet/config.toml")
    data["bench"][0]["deck"] = "tests/cases/datasheet/no_such_deck.sp"
    with pytest.raises(FileNotFoundError):
        datasheet.source(data["spec"][0], data)
