import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ROUTER
def test_route_drc_counts_the_last_report():
    assert flow.route_drc_count(case("route_drc_three.rpt"), case("route_three.log")) == 3
    assert flow.route_drc_count(case("route_drc_empty.rpt"), case("route_clean.log")) == 0


def test_route_drc_report_and_log_must_agree():
    with pytest.raises(flow.ReportError):
        flow.route_drc_count(case("route_drc_empty.rpt"), case("route_three.log"))
    with pytest.raises(flow.ReportError):
        flow.route_drc_count(case("route_drc_three.rpt"), case("route_clean.log"))


def test_stopped_router_fails():
    with pytest.raises(flow.ReportError):
        flow.route_drc_count(case("route_drc_empty.rpt"), case("route_stopped.log"))


def test_antenna_count_is_the_last_check():
    assert flow.antenna_count(case("route_three.log")) == 2
    assert flow.antenna_count(case("route_clean.log")) == 0
    with pytest.raises(flow.ReportError):
        flow.antenna_count(case("route_stopped.log"))


# KIT DECK
def test_deck_markers_counted():
    assert flow.deck_count(case("deck_clean.lyrdb"), "clean") == 0
    assert flow.deck_count(case("deck_two.lyrdb"), "two") == 2


@pytest.mark.parametrize("text", [case("deck_garbled.lyrdb"), "", "<report-database/>"])
def test_unreadable_deck_report_fails(text):
    with pytest.raises(flow.ReportError):
        flow.deck_count(text, "case")


# TIMER
def test_clean_timer_output():
    parasitics, _, _, checks = flow.timer_sections(case("sta_slow.log"))
    assert flow.unconstrained(checks) == ["code_search.rx_sync[0]$_DFF_PN1_/D"]
    assert flow.unannotated(parasitics) == []
    assert flow.cell_total(checks) == 313


def test_slack_of_each_group():
    _, setup, hold, _ = flow.timer_sections(case("sta_slow.log"))
    assert flow.group_slacks(setup) == {"asynchronous": 68.219, "gated clock": 20.932, "clk": 12.838,
                                        "clock_slow": 69.301}
    assert flow.group_slacks(hold)["gated clock"] == 0.980


@pytest.mark.parametrize("name", ["sta_violated_in_order.log", "sta_violated_reversed.log"])
def test_worst_slack_in_either_order(name):
    figures, _ = flow.timing("slow", case(name), 313)
    assert figures["setup_slow_ns"] == -1.250
    assert figures["hold_slow_ns"] == -0.075


@pytest.mark.parametrize("name", ["sta_cut.log", "sta_load_warning.log"])
def test_incomplete_timer_output_fails(name):
    with pytest.raises(flow.ReportError):
        flow.timer_sections(case(name))


def test_slack_row_without_verdict_fails():
    _, setup, _, _ = flow.timer_sections(case("sta_garbled.log"))
    with pytest.raises(flow.ReportError):
        flow.group_slacks(setup)


def test_slack_against_its_times_fails():
    _, _, hold, _ = flow.timer_sections(case("sta_sign_wrong.log"))
    with pytest.raises(flow.ReportError):
        flow.group_slacks(hold)


def test_empty_slack_report_fails():
    with pytest.raises(flow.ReportError):
        flow.group_slacks("No paths found.\n")


def test_corner_figures():
    figures, notes = flow.timing("slow", case("sta_slow.log"), 313)
    assert figures == {"setup_slow_ns": 12.838, "hold_slow_ns": 0.520, "enable_setup_slow_ns": 20.932,
                       "enable_hold_slow_ns": 0.980, "unconstrained_slow": 1}
    assert "unconstrained endpoint at the slow corner: code_search.rx_sync[0]$_DFF_PN1_/D" in notes


def test_unchecked_clock_enable_fails():
    text = case("sta_slow.log").replace("group gated clock", "group clk_gated")
    with pytest.raises(flow.ReportError):
        flow.timing("slow", text, 313)


def test_cell_count_must_match_the_netlist():
    with pytest.raises(flow.ReportError):
        flow.timing("slow", case("sta_slow.log"), 314)


def test_driver_without_parasitics_is_reported():
    text = case("sta_slow.log").replace("UNCONNECTED clkload2/Y\n", "")
    parasitics, _, _, _ = flow.timer_sections(text)
    assert flow.unannotated(parasitics) == ["clkload2/Y"]


def test_miscounted_endpoint_list_fails():
    text = case("sta_slow.log").replace("There is 1 unconstrained endpoint.", "There are 2 unconstrained endpoints.")
    _, _, _, checks = flow.timer_sections(text)
    with pytest.raises(flow.ReportError):
        flow.unconstrained(checks)


# CELL USAGE
def test_cells_counted_without_fill():
    count, area = flow.cell_usage(case("cells.log"))
    assert count == 313
    assert area == pytest.approx(4866.22)


def test_tap_cells_not_counted():
    count, area = flow.cell_usage(case("cells_tap.log"))
    assert count == 313
    assert area == pytest.approx(4866.22)


@pytest.mark.parametrize("text", [case("cells_garbled.log"), case("route_clean.log")])
def test_unusable_cell_report_fails(text):
    with pytest.raises(flow.ReportError):
        flow.cell_usage(text)


# BENCH
def fake_flow(folder, body):
    folder.mkdir()
    (folder / "run.sh").write_text(body)
    return folder


def test_failing_flow_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "FLOW", fake_flow(tmp_path / "flow", "exit 3\n"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    assert "exited with 3" in capsys.readouterr().err


def test_flow_without_reports_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "FLOW", fake_flow(tmp_path / "flow", "exit 0\n"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    assert "cannot be read" in capsys.readouterr().err
