import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import startup as s  # noqa: E402

VDD = 1.2
T_EN = 1e-6
STEP = 5e-9


def keying(t):
    """Idle, low, idle, high, each for 0.5 us."""
    return (1.0, 0.8, 1.0, 1.2)[math.floor(t / 0.5e-6) % 4]


def startup_file(path, settle=1.5e-6, resolve=3.0e-6, delay=0.1e-6, phase=0.0, stop=9e-6,
                 final=1e-6):
    """Reference current settling exponentially and an output that follows the keying once resolved."""
    lines = ["time iref idet rx mod"]
    t = 0.0
    while t <= stop:
        if t < T_EN:
            current = 0.0
        else:
            tau = settle / math.log(1 / 0.02) if settle > 0 else 1e-12
            current = final * (1 - math.exp(-(t - T_EN) / tau))
        mod = keying(t - phase)
        delayed = keying(t - delay - phase)
        held = delayed == 1.0
        if held:
            previous = keying(t - delay - phase - 0.5e-6)
        rx = VDD if (t >= T_EN + resolve and (delayed > 1 or (held and previous > 1))) else 0.0
        lines.append(f"{t:.9e} {current:.6e} {current:.6e} {rx:.3f} {mod:.3f}")
        t += STEP
    path.write_text("\n".join(lines) + "\n")


def test_known_enable_time(tmp_path):
    path = tmp_path / "startup_rise.txt"
    startup_file(path)
    total, settled, resolved, final = s.enable_time(path, T_EN, VDD)
    assert settled == pytest.approx(1.5e-6, abs=0.02e-6)
    assert final == pytest.approx(1e-6, rel=0.01)
    assert total == resolved
    # rx follows from 4 us, so the first excursion that moves it starts at 4.5 us
    assert resolved == pytest.approx(3.6e-6, abs=0.02e-6)


@pytest.mark.parametrize("settle, resolve, expected", [(4e-6, 2e-6, 4e-6), (2e-6, 4e-6, 4.6e-6)])
def test_later_of_the_two(tmp_path, settle, resolve, expected):
    path = tmp_path / "startup_rise.txt"
    startup_file(path, settle=settle, resolve=resolve)
    total, settled, resolved, _ = s.enable_time(path, T_EN, VDD)
    assert total == max(settled, resolved)
    assert total == pytest.approx(expected, abs=0.05e-6)


def test_inverted_output_never_resolves(tmp_path):
    path = tmp_path / "startup_rise.txt"
    startup_file(path)
    text = path.read_text().split("\n")
    flipped = [text[0]]
    for line in text[1:]:
        if line:
            fields = line.split()
            fields[3] = f"{VDD - float(fields[3]):.3f}"
            flipped.append(" ".join(fields))
    path.write_text("\n".join(flipped) + "\n")
    with pytest.raises(s.FrameError):
        s.enable_time(path, T_EN, VDD)


def test_slow_output_is_not_following(tmp_path):
    path = tmp_path / "startup_rise.txt"
    startup_file(path, delay=0.48e-6)
    with pytest.raises(s.FrameError):
        s.enable_time(path, T_EN, VDD)


def test_unsettled_current_fails(tmp_path):
    path = tmp_path / "startup_rise.txt"
    startup_file(path, settle=30e-6)
    with pytest.raises(s.FrameError):
        s.enable_time(path, T_EN, VDD)


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "startup.py"), "--dir", str(folder),
                           "--vdd", str(VDD), "--enable", str(T_EN)], capture_output=True, text=True)


def test_post_takes_worst_case(tmp_path):
    startup_file(tmp_path / "startup_rise.txt", resolve=2e-6)
    startup_file(tmp_path / "startup_fall.txt", resolve=3.5e-6, phase=0.5e-6)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().split("\n"))
    assert float(figures["enable_us"]) == pytest.approx(4.1, abs=0.05)


def test_missing_case_fails(tmp_path):
    startup_file(tmp_path / "startup_rise.txt")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "enable_us" not in result.stdout


def test_garbled_file_fails(tmp_path):
    startup_file(tmp_path / "startup_rise.txt")
    (tmp_path / "startup_fall.txt").write_text("time iref idet rx mod\n0 1 2 3\n")
    assert run_post(tmp_path).returncode != 0
