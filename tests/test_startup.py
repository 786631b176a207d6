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
STOP = T_EN + 8e-6
RESOLVE = T_EN + 1.23e-6   # the grid of excursion starts puts the first followed one at 2.3 us


def keying(t, shift):
    """Idle, low, idle, high, each for 0.5 us, shifted as the bench shifts run `index`."""
    return (1.0, 0.8, 1.0, 1.2)[math.floor((t - shift) / 0.5e-6) % 4]


def excursion_starts(shift):
    starts = []
    t = s.FIRST_DIP + shift - 2 * s.KEY_PERIOD
    while t < STOP:
        starts += [(t, False), (t + s.KEY_PERIOD / 2, True)]
        t += s.KEY_PERIOD
    return starts


def startup_file(path, index, resolve=RESOLVE, delay=0.2e-6, before=0.0, settle=0.2e-6, invert=False):
    """One run: the reference current settles exponentially, and the output takes the level of each
    excursion that starts after `resolve`, `delay` after its start. Before that it sits at `before`."""
    shift = index * s.PHASE_STEP
    answered = [(t + delay, high) for t, high in excursion_starts(shift) if t >= resolve]
    lines = ["time iref rx mod"]
    t = 0.0
    while t <= STOP:
        tau = settle / math.log(1 / 0.02)
        current = 0.0 if t < T_EN else 1e-6 * (1 - math.exp(-(t - T_EN) / tau))
        level = before
        for when, high in answered:
            if when <= t:
                level = VDD if high else 0.0
        if invert:
            level = VDD - level
        lines.append(f"{t:.9e} {current:.6e} {level:.3f} {keying(t, shift):.3f}")
        t += STEP
    path.write_text("\n".join(lines) + "\n")


def write_runs(folder, special=None, **common):
    """All runs written with `common`, and those named in `special` (index: arguments) as well."""
    paths = []
    for index in range(s.PHASES):
        path = folder / f"startup_{index}.txt"
        startup_file(path, index, **{**common, **(special or {}).get(index, {})})
        paths.append(path)
    return paths


def test_known_enable_time(tmp_path):
    result = s.enable_time(write_runs(tmp_path), T_EN, VDD)
    assert result["start"] == pytest.approx(1.3e-6, abs=0.01e-6)
    assert result["response"] == pytest.approx(0.2e-6, abs=0.01e-6)
    assert result["total"] == pytest.approx(1.5e-6, abs=0.02e-6)
    assert result["settled"] == pytest.approx(0.2e-6, abs=0.02e-6)
    assert result["final"] == pytest.approx(1e-6, rel=0.01)


def test_output_high_before_release(tmp_path):
    """Dips are the missed excursions then, and the answer is the same."""
    result = s.enable_time(write_runs(tmp_path, before=VDD), T_EN, VDD)
    assert result["total"] == pytest.approx(1.5e-6, abs=0.02e-6)


def test_slower_response_goes_into_figure(tmp_path):
    result = s.enable_time(write_runs(tmp_path, delay=0.4e-6), T_EN, VDD)
    assert result["total"] == pytest.approx(1.7e-6, abs=0.02e-6)


@pytest.mark.parametrize("late, resolve, before, expected", [
    (2, T_EN + 1.75e-6, VDD, 2.0e-6),    # a low run misses its dip at 2.7 us
    (17, T_EN + 2.25e-6, 0.0, 2.5e-6),   # a high run misses its rise at 3.2 us
])
def test_latest_miss_of_any_run(tmp_path, late, resolve, before, expected):
    paths = write_runs(tmp_path, {late: {"resolve": resolve}}, before=before)
    assert s.enable_time(paths, T_EN, VDD)["total"] == pytest.approx(expected, abs=0.02e-6)


@pytest.mark.parametrize("slow", [3, 16])
def test_slowest_response_of_any_run(tmp_path, slow):
    paths = write_runs(tmp_path, {slow: {"delay": 0.35e-6}}, delay=0.15e-6)
    assert s.enable_time(paths, T_EN, VDD)["response"] == pytest.approx(0.35e-6, abs=0.01e-6)


@pytest.mark.parametrize("settle, expected", [(2.5e-6, 2.5e-6), (0.5e-6, 1.5e-6)])
def test_later_of_current_and_output(tmp_path, settle, expected):
    result = s.enable_time(write_runs(tmp_path, settle=settle), T_EN, VDD)
    assert result["total"] == pytest.approx(expected, abs=0.05e-6)


def test_inverted_output_never_resolves(tmp_path):
    with pytest.raises(s.FrameError):
        s.enable_time(write_runs(tmp_path, invert=True), T_EN, VDD)


def test_slow_output_is_not_following(tmp_path):
    with pytest.raises(s.FrameError):
        s.enable_time(write_runs(tmp_path, delay=0.48e-6), T_EN, VDD)


def test_unsettled_current_fails(tmp_path):
    with pytest.raises(s.FrameError):
        s.enable_time(write_runs(tmp_path, settle=30e-6), T_EN, VDD)


def test_run_with_wrong_shift_fails(tmp_path):
    paths = write_runs(tmp_path)
    paths[7].write_text(paths[6].read_text())
    with pytest.raises(s.FrameError, match="shift"):
        s.enable_time(paths, T_EN, VDD)


def test_too_few_runs_fail(tmp_path):
    with pytest.raises(s.FrameError):
        s.enable_time(write_runs(tmp_path)[:-1], T_EN, VDD)


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "startup.py"), "--dir", str(folder),
                           "--vdd", str(VDD), "--enable", str(T_EN)], capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    write_runs(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().split("\n"))
    assert float(figures["enable_us"]) == pytest.approx(1.5, abs=0.02)
    assert float(figures["follow_start_us"]) == pytest.approx(1.3, abs=0.01)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "startup_13.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "enable_us" not in result.stdout


def test_garbled_run_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "startup_4.txt").write_text("time iref rx mod\n0 1 2\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "enable_us" not in result.stdout
