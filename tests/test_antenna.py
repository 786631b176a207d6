import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "antenna"
sys.path.insert(0, str(ROOT / "layout"))
import antenna  # noqa: E402


# REPORTS
def test_clean_report_counts_every_rule_at_zero():
    counts = antenna.read_report(CASES / "clean.lyrdb")
    assert counts == {"Ant.a": 0, "Ant.c": 0, "Ant.b_Metal1": 0, "Ant.b_Metal2": 0}


@pytest.mark.parametrize("name", ["metal2_then_poly.lyrdb", "poly_then_metal2.lyrdb"])
def test_violations_counted_per_rule_in_either_order(name):
    counts = antenna.read_report(CASES / name)
    assert counts["Ant.a"] == 1
    assert counts["Ant.b_Metal2"] == 2
    assert counts["Ant.c"] == 0


@pytest.mark.parametrize("name", ["garbled.lyrdb", "no_contact_rule.lyrdb", "unlisted_rule.lyrdb",
                                  "absent.lyrdb"])
def test_unusable_report_fails(name):
    with pytest.raises(antenna.ReportError):
        antenna.read_report(CASES / name)


def test_exit_status_must_agree_with_report():
    with pytest.raises(antenna.ReportError):
        antenna.check(CASES / "clean.lyrdb", deck_failed=True)
    with pytest.raises(antenna.ReportError):
        antenna.check(CASES / "poly_then_metal2.lyrdb", deck_failed=False)
    assert antenna.check(CASES / "poly_then_metal2.lyrdb", deck_failed=True)["Ant.a"] == 1


# KIT DECK
def probe(path, poly_length):
    """A 0.5 um gate whose poly runs poly_length um over field oxide, 2 um wide."""
    cell = gdstk.Cell("antenna_probe")
    cell.add(gdstk.rectangle((0, 0), (2, 1), layer=1, datatype=0))
    cell.add(gdstk.rectangle((0.8, -1), (1.3, 1.5), layer=5, datatype=0))
    cell.add(gdstk.rectangle((0.8, 1.5), (0.8 + poly_length, 3.5), layer=5, datatype=0))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))


def run(gds):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "antenna.py"), str(gds), "probe"],
                          capture_output=True, text=True, timeout=300)


def test_long_poly_fails_and_short_poly_passes(tmp_path):
    # Ant.a allows 200 times the gate area of poly over field; the gate is 0.5 um2
    probe(tmp_path / "long.gds", 300.0)
    result = run(tmp_path / "long.gds")
    assert result.returncode == antenna.VIOLATED, result.stdout
    assert "Ant.a" in result.stdout
    probe(tmp_path / "short.gds", 5.0)
    result = run(tmp_path / "short.gds")
    assert result.returncode == antenna.HOLD, result.stdout


def test_missing_layout_cannot_be_checked(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == antenna.CANNOT_RUN
    assert "ANTENNA NOT CHECKED" in result.stdout
