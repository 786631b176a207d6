import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import importlib.util  # noqa: E402

from model import dunlink_model as model  # noqa: E402

spec = importlib.util.spec_from_file_location("depth_bench", ROOT / "benches" / "model.py")
depth_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(depth_bench)

OMEGA = model.OMEGA
TINY = 1e-12


def ideal_unit(cap=0.6e-12):
    return model.Unit(cap=cap, cap_resistance=0.0, on_resistance=TINY,
                      off_capacitance=1e-21, off_resistance=1e30)


def lossless_link():
    return model.Link(coil_loss=TINY, load=1e15)


# LINK
def test_lossless_step_has_closed_form():
    link = lossless_link()
    bank = model.Bank(ideal_unit())
    k = 0.1
    mutual_reactance = OMEGA * k * link.coil
    primary_reactance = OMEGA * link.coil - 1 / (OMEGA * link.primary_tune)

    def current(closed_units):
        tank = link.tank + link.node_capacitance / 2 + closed_units * 0.6e-12 / 2
        secondary_reactance = OMEGA * link.coil - 1 / (OMEGA * tank)
        reactance = primary_reactance - mutual_reactance ** 2 / secondary_reactance
        return 1 / math.hypot(link.source_resistance, reactance)

    for code in (1, 6, 15):
        closed = sum(w for b, w in enumerate(model.UNIT_WEIGHTS) if code >> b & 1)
        expected = 100 * (current(closed) / current(0) - 1)
        assert model.depth(bank, code, k, link) == pytest.approx(expected, rel=1e-6)


def test_lossless_secondary_delivers_everything_to_the_load():
    link = model.Link(coil_loss=TINY)
    assert model.efficiency(model.Bank(ideal_unit()), 0, 0.17, link) == pytest.approx(100, abs=1e-6)


def test_coil_loss_lowers_efficiency():
    bank = model.Bank(ideal_unit())
    assert model.efficiency(bank, 0, 0.17) < model.efficiency(bank, 0, 0.17, model.Link(coil_loss=1.0))


def test_unit_cap_factor_of_two():
    single = model.Bank(ideal_unit(0.6e-12))
    double = model.Bank(ideal_unit(1.2e-12))
    assert model.depth(double, 1, 0.17) == pytest.approx(model.depth(single, 2, 0.17), rel=1e-6)
    assert model.depth(double, 1, 0.17) > 1.8 * model.depth(single, 1, 0.17)


def test_worst_coupling_in_both_orders():
    bank = model.Bank(ideal_unit())
    forward = model.worst_depth(bank, 8, [0.04, 0.17])
    backward = model.worst_depth(bank, 8, [0.17, 0.04])
    assert forward == backward
    assert forward[1] == 0.04
    assert forward[0] == pytest.approx(model.depth(bank, 8, 0.04))


def test_depth_error_ratio():
    assert model.depth_error_ratio(6.0, 5.0) == pytest.approx(1 / 0.75)
    assert model.depth_error_ratio(5.0, 6.0) == pytest.approx(1 / 0.9)
    assert model.depth_error_ratio(0.5, 0.3) == pytest.approx(0.2 / 0.3)


def test_codes_outside_the_bank_fail():
    bank = model.Bank(ideal_unit())
    for code in (-1, 16, 2.5):
        with pytest.raises(ValueError):
            bank.admittance(code)


# PARAMETERS
def test_missing_or_garbled_unit_parameters_fail():
    good = dict(cap=0.6e-12, cap_resistance=1.0, on_resistance=400.0,
                off_capacitance=9e-15, off_resistance=1e9)
    model.from_mapping(model.Unit, good)
    for broken in ({k: v for k, v in good.items() if k != "on_resistance"},
                   dict(good, cap="0.6p"), dict(good, off_capacitance=float("nan")),
                   dict(good, on_resistance=-400.0), dict(good, cap_resistance=-1.0),
                   dict(good, spare=1.0)):
        with pytest.raises(ValueError):
            model.from_mapping(model.Unit, broken)


def test_link_rejects_garbled_values():
    model.Link(node_capacitance=0.0)
    for broken in (dict(coil=0.0), dict(load=float("inf")), dict(tank="31.92p"),
                   dict(node_capacitance=-1e-15)):
        with pytest.raises(ValueError):
            model.Link(**broken)


def test_link_matches_the_bench_link():
    text = (ROOT / "benches" / "link.inc").read_text()
    link = model.Link()
    assert ".param c2 = 31.92p" in text and link.tank == 31.92e-12
    assert "r1 p3 0 4.165" in text and link.coil_loss == 4.165
    assert "c1 p1 p2 31.31p" in text and link.primary_tune == 31.31e-12
    assert "rsource drive prim 50" in text and link.source_resistance == 50
    assert "rload_p tank_p 0 1089" in text and link.load == 2178


# UNIT FROM AC
def ac_figures(unit, fixed):
    """What the unit deck would print for a known unit."""
    open_cap = 1 / (unit.cap_resistance + 1 / (1j * OMEGA * unit.cap))
    switch_open = 1j * OMEGA * unit.off_capacitance + 1 / unit.off_resistance
    switch_closed = 1 / unit.on_resistance
    values = {
        "open_half": fixed + model.UNITS * unit.admittance(False),
        "closed_half": fixed + model.UNITS * unit.admittance(True),
        "open_ratio": open_cap / (open_cap + switch_open),
        "open_drain_p": 1 / (open_cap + switch_open),
        "open_drain_n": 1 / (open_cap + switch_open),
        "closed_drain_p": 1 / (open_cap + switch_closed),
        "closed_drain_n": 1 / (open_cap + switch_closed),
        "closed_ratio": 0j,
    }
    figures = {}
    for name, value in values.items():
        figures[f"{name}_re"] = value.real
        figures[f"{name}_im"] = value.imag
    return figures


def test_unit_recovered_from_ac():
    unit = model.Unit(cap=0.606e-12, cap_resistance=2.0, on_resistance=384.0,
                      off_capacitance=8.5e-15, off_resistance=2e9)
    fixed = 3e-6j
    found, bank, closed_half = depth_bench.unit_from_ac(ac_figures(unit, fixed))
    assert found.cap == pytest.approx(unit.cap, rel=1e-9)
    assert found.cap_resistance == pytest.approx(unit.cap_resistance, rel=1e-6)
    assert found.on_resistance == pytest.approx(unit.on_resistance, rel=1e-9)
    assert found.off_capacitance == pytest.approx(unit.off_capacitance, rel=1e-9)
    assert found.off_resistance == pytest.approx(unit.off_resistance, rel=1e-6)
    assert bank.fixed == pytest.approx(fixed, rel=1e-9)
    assert 2 * bank.admittance(15) == pytest.approx(closed_half, rel=1e-9)


def test_unit_from_ac_with_a_missing_figure_fails():
    figures = ac_figures(ideal_unit(), 0j)
    del figures["open_ratio_im"]
    with pytest.raises(KeyError):
        depth_bench.unit_from_ac(figures)


def test_worst_code_in_both_orders():
    rows = [(1, 0.50, 0.40), (2, 1.00, 1.02), (8, 6.0, 5.0)]
    assert depth_bench.worst_row(rows)[0] == 8
    assert depth_bench.worst_row(list(reversed(rows)))[0] == 8
    assert depth_bench.worst_row([(1, 0.7, 0.40), (8, 6.0, 5.5)])[0] == 1


# DOWNLINK
def receiver(**changes):
    values = dict(tank_points=(1.0, 2.0, 3.0), steps=(0.022, 0.04, 0.05), noise_rms=1e-3,
                  noise_bandwidth=1 / (2 * model.BIT_TIME), offset_mean=0.0, offset_sigma=1e-3,
                  hysteresis=0.01)
    values.update(changes)
    return model.Receiver(**values)


def test_bit_error_rate_known_answer():
    # margin 11 - 3 - 5 = 3 mV against 1 mV of noise, one sample a bit
    assert model.bit_error_rate(receiver(), 1.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert model.bit_error_rate(receiver(noise_rms=2e-3), 1.0) == pytest.approx(0.066807, rel=1e-3)
    assert model.bit_error_rate(receiver(noise_bandwidth=2 / (2 * model.BIT_TIME)), 1.0) == \
        pytest.approx(2 * 1.3499e-3, rel=1e-3)


def test_offset_sign_does_not_matter():
    low = model.bit_error_rate(receiver(offset_mean=-1e-3), 1.0)
    high = model.bit_error_rate(receiver(offset_mean=1e-3), 1.0)
    assert low == high
    assert low > model.bit_error_rate(receiver(), 1.0)


def test_log_rate_agrees_and_survives_underflow():
    assert 10 ** model.log10_bit_error_rate(receiver(), 1.0) == pytest.approx(1.3499e-3, rel=1e-3)
    quiet = receiver(noise_rms=1e-5)
    assert model.bit_error_rate(quiet, 1.0) == 0.0
    assert model.log10_bit_error_rate(quiet, 1.0) < -300


def test_no_margin_gives_a_coin():
    assert model.bit_error_rate(receiver(hysteresis=0.03), 1.0) == 0.5


def test_envelope_step_interpolates_and_stays_in_range():
    assert model.envelope_step(receiver(), 1.5) == pytest.approx(0.031)
    with pytest.raises(ValueError):
        model.envelope_step(receiver(), 0.5)


def test_garbled_receiver_fails():
    for broken in (dict(steps=(0.02, 0.04)), dict(tank_points=(2.0, 1.0, 3.0)),
                   dict(noise_rms=0.0), dict(offset_sigma=float("nan")), dict(hysteresis="10m")):
        with pytest.raises(ValueError):
            receiver(**broken)


def test_tank_against_coupling_clips_at_the_top_of_the_range():
    bank = model.Bank(ideal_unit())
    tanks = model.tank_against_coupling(bank.admittance(0), [0.04, 0.08, 0.17], 1.0)
    assert tanks[0] == pytest.approx(1.0)
    assert all(value <= model.TANK_RANGE[1] for value in tanks)
    assert tanks[1] > 1.0


def test_bench_needs_the_corner_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(depth_bench.SimulationError):
        depth_bench.corner_value("vdd")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert depth_bench.corner_value("vdd") == 1.08
    monkeypatch.delenv("SIGNOFF_K", raising=False)
    assert depth_bench.corner_value("k", 0.17) == 0.17


def nominal_bank():
    return model.Bank(model.Unit(cap=0.606e-12, cap_resistance=2.0, on_resistance=384.0,
                                 off_capacitance=8.5e-15, off_resistance=2e9))


def test_tank_dip_is_zero_at_code_0_and_falls_with_code():
    bank = nominal_bank()
    dips = [model.tank_dip(bank, code, 0.17) for code in range(16)]
    assert dips[0] == 0
    assert all(b < a for a, b in zip(dips, dips[1:]))
    assert dips[15] == pytest.approx(-0.119, abs=0.002)


def test_best_code_keeps_the_dip_within_half_the_ask_depth():
    bank = nominal_bank()
    assert model.best_code(bank, 0.17) == 13
    assert model.best_code(bank, 0.04) == 7
    for k in (0.04, 0.08, 0.12, 0.17):
        code = model.best_code(bank, k)
        assert -model.tank_dip(bank, code, k) <= model.ASK_DEPTH / 2
        if code < 15:
            assert -model.tank_dip(bank, code + 1, k) > model.ASK_DEPTH / 2


def test_best_code_with_an_ideal_bank_of_tiny_caps_is_15():
    assert model.best_code(model.Bank(ideal_unit(cap=1e-15)), 0.17) == 15
