import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import manchester as m  # noqa: E402

VDD = 1.2
T_FRAME = 12e-6
STEP = 2e-9


def downlink_file(path, word=m.WORD, latency=0.3e-6, invert=False, idle_rx=None, first_edge=None,
                  steps=None, link_delay=0.25e-6):
    """Write rx, env, ref and tank as the bench would: the tank follows the reader after the link's
    delay, and rx follows the tank after a latency."""
    levels = m.halves(m.downlink_bits(word))
    half = m.BIT_TIME / 2
    end = T_FRAME + len(levels) * half + 2e-6
    steps = steps or {}
    lines = ["time rx env ref tank"]
    t = 0.0
    while t <= end:
        index = math.floor((t - T_FRAME) / half)
        level = levels[index] if 0 <= index < len(levels) else 1
        at_tank = math.floor((t - link_delay - T_FRAME) / half)
        carrier = (1 if (levels[at_tank] if 0 <= at_tank < len(levels) else 1) else m.ASK_LOW)
        tank = carrier * math.sin(2 * math.pi * m.CARRIER_HZ * t)
        delayed = math.floor((t - latency - link_delay - T_FRAME) / half)
        rx_level = levels[delayed] if 0 <= delayed < len(levels) else 1
        if invert:
            rx_level = 1 - rx_level
        if idle_rx is not None and (delayed < 0 or t - T_FRAME < first_edge):
            rx_level = idle_rx
        step = steps.get(index // 2 - m.PREAMBLE_BITS - 1, 0.05)
        env = 0.5 + (step if level else 0)
        ref = 0.5 + step / 2
        lines.append(f"{t:.9e} {VDD * rx_level:.4f} {env:.6f} {ref:.6f} {tank:.5f}")
        t += STEP
    path.write_text("\n".join(lines) + "\n")


def uplink_file(path, ratios=None, word=m.WORD):
    """Primary current whose amplitude is higher by a ratio while data is high."""
    ratios = ratios or {}
    levels = m.halves(m.word_bits(word))
    half = m.BIT_TIME / 2
    t_up = 4e-6
    end = t_up + len(levels) * half + 1e-6
    lines = ["time iprim"]
    dt = 1 / m.CARRIER_HZ / 40
    t = 0.0
    while t <= end:
        index = math.floor((t - t_up) / half)
        level = levels[index] if 0 <= index < len(levels) else 0
        amplitude = 0.02 * (ratios.get(index // 2, 1.07) if level else 1)
        lines.append(f"{t:.9e} {amplitude * math.sin(2 * math.pi * m.CARRIER_HZ * t):.8e}")
        t += dt
    path.write_text("\n".join(lines) + "\n")
    return t_up


def decode(path):
    return m.decode_downlink(m.read_waveform(path, ["rx", "env", "ref", "tank"]), T_FRAME, VDD)


# DOWNLINK

def test_known_frame(tmp_path):
    path = tmp_path / "downlink.txt"
    downlink_file(path)
    result = decode(path)
    assert result["downlink_errors"] == 0
    assert result["latency_us"] == pytest.approx(0.3, abs=0.03)
    assert result["reader_latency_us"] == pytest.approx(0.55, abs=0.03)
    assert result["env_step_mv"] == pytest.approx(50, abs=0.5)
    assert result["margin_mv"] == pytest.approx(25, abs=0.5)


def test_inverted_data_is_all_wrong(tmp_path):
    path = tmp_path / "downlink.txt"
    downlink_file(path, invert=True)
    assert decode(path)["downlink_errors"] == m.WORD_BITS


def test_latency_past_limit_fails(tmp_path):
    path = tmp_path / "downlink.txt"
    downlink_file(path, latency=0.7e-6)
    result = decode(path)
    assert result["downlink_errors"] == m.WORD_BITS
    assert result["latency_us"] == pytest.approx(0.7, abs=0.03)


def test_link_delay_is_not_charged(tmp_path):
    path = tmp_path / "downlink.txt"
    downlink_file(path, latency=0.3e-6, link_delay=0.6e-6)
    result = decode(path)
    assert result["downlink_errors"] == 0
    assert result["latency_us"] == pytest.approx(0.3, abs=0.03)


def test_word_starting_with_zero(tmp_path):
    path = tmp_path / "downlink.txt"
    word = 0x32E1
    downlink_file(path, word=word)
    data = m.read_waveform(path, ["rx", "env", "ref", "tank"])
    assert m.decode_downlink(data, T_FRAME, VDD, word)["downlink_errors"] == 0
    assert m.decode_downlink(data, T_FRAME, VDD, m.WORD)["downlink_errors"] == 1


@pytest.mark.parametrize("idle, first_edge", [(0, 16e-6), (1, 2e-6)])
def test_undefined_idle_level(tmp_path, idle, first_edge):
    path = tmp_path / "downlink.txt"
    downlink_file(path, idle_rx=idle, first_edge=first_edge)
    assert decode(path)["downlink_errors"] == 0


@pytest.mark.parametrize("steps", [{2: 0.03, 9: 0.06}, {2: 0.06, 9: 0.03}])
def test_smallest_step_either_order(tmp_path, steps):
    path = tmp_path / "downlink.txt"
    downlink_file(path, steps=steps)
    result = decode(path)
    assert result["env_step_mv"] == pytest.approx(30, abs=0.5)
    assert result["margin_mv"] == pytest.approx(15, abs=0.5)


# UPLINK

def test_uplink_known_step(tmp_path):
    path = tmp_path / "uplink.txt"
    t_up = uplink_file(path)
    result = m.decode_uplink(m.read_waveform(path, ["iprim"]), t_up)
    assert result["uplink_errors"] == 0
    assert result["step_pct"] == pytest.approx(7, abs=0.1)


@pytest.mark.parametrize("ratios", [{1: 1.03, 5: 1.09}, {1: 1.09, 5: 1.03}])
def test_uplink_smallest_step_either_order(tmp_path, ratios):
    path = tmp_path / "uplink.txt"
    t_up = uplink_file(path, ratios)
    assert m.decode_uplink(m.read_waveform(path, ["iprim"]), t_up)["step_pct"] == pytest.approx(3, abs=0.1)


def test_uplink_wrong_word(tmp_path):
    path = tmp_path / "uplink.txt"
    t_up = uplink_file(path, word=m.WORD ^ 0xFFFF)
    assert m.decode_uplink(m.read_waveform(path, ["iprim"]), t_up)["uplink_errors"] == m.WORD_BITS


# BAD INPUT

def run_post(folder, *extra):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "manchester.py"), "--dir", str(folder),
                           "--vdd", str(VDD), *extra], capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    downlink_file(tmp_path / "downlink.txt")
    result = run_post(tmp_path, "--downlink", str(T_FRAME))
    assert result.returncode == 0
    assert "bit_errors = 0" in result.stdout.split("\n")


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path, "--downlink", str(T_FRAME))
    assert result.returncode != 0
    assert "bit_errors" not in result.stdout


@pytest.mark.parametrize("text", ["", "time rx env ref tank\n0 1.2 0.5 0.5\n", "time rx env ref tank\n0 1.2 0.5 x 0\n",
                                  "time rx env tank\n0 1.2 0.5 0\n", "time rx env ref tank\n1e-6 0 0 0 0\n0 0 0 0 0\n",
                                  "time rx env ref tank\n0 nan 0.5 0.5 0\n1e-6 0 0.5 0.5 0\n"])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "downlink.txt").write_text(text)
    result = run_post(tmp_path, "--downlink", str(T_FRAME))
    assert result.returncode != 0


def test_short_waveform_fails(tmp_path):
    (tmp_path / "downlink.txt").write_text("time rx env ref tank\n0 1.2 0.5 0.5 0\n1e-5 1.2 0.5 0.5 0\n")
    result = run_post(tmp_path, "--downlink", str(T_FRAME))
    assert result.returncode != 0


def test_stimulus_matches_frame(tmp_path):
    path = tmp_path / "frames.inc"
    m.write_stimulus(path)
    text = path.read_text()
    assert text.startswith("* Generated by benches/manchester.py")
    assert (ROOT / "benches" / "frames.inc").read_text() == text
