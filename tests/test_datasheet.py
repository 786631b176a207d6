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


def test_garbled_value_fails():
    with pytest.raises(SystemExit):
        datasheet.read_values(CASES / "values_garbled.csv")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(CASES / "no_such_values.csv")


def test_table_marks_a_miss_and_an_unmeasured_row(tmp_path):
    rows = [{"name": "uplink_step", "figure": "uplink.step_pct", "min": 7, "unit": "%"},
            {"name": "model_depth", "figure": "model.depth_error_ratio", "max": 1}]
    values = datasheet.read_values(CASES / "values_good.csv")
    original = datasheet.read_rows
    datasheet.read_rows = lambda config: rows
    try:
        text = datasheet.table(["unused"], values)
    finally:
        datasheet.read_rows = original
    assert "| uplink_step | ≥ 7 | % | 7.7 | 9.1 | 6.5 | missed by 0.5 | transistors, extracted bank |" in text
    assert "| model_depth | ≤ 1 |  |  |  |  | not measured | model against the extracted bank |" in text
