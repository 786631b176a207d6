import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def good_output(failures=0, unknowns=0):
    lines = ["inputs: 32 words, 4 search cases"]
    for index, name in enumerate(logic_bench.CASES):
        lines.append(f"case {name} misses = {failures if index == 0 else 0}")
    lines += [f"failures = {failures}", f"reset_unknowns = {unknowns}", "done"]
    return "\n".join(lines) + "\n"


# INPUTS
def test_word_line_is_manchester_msb_first():
    # 0xB2E1: a 1 is low then high, a 0 high then low
    assert logic_bench.word_line(0xB2E1) == "b2e1 01100101101001100101011010101001"
    assert logic_bench.word_line(0x0001) == "0001 " + "10" * 15 + "01"


def test_words_start_with_the_frame_word_and_repeat():
    first = logic_bench.words()
    assert first[0] == 0xB2E1
    assert len(first) == logic_bench.RANDOM_WORDS + 1
    assert first == logic_bench.words()
    assert all(0 <= word < 1 << 16 for word in first)


def test_search_line_gives_the_best_code_and_dips_in_ppm():
    fields = logic_bench.search_line(0.17).split()
    assert fields[:3] == ["17", "13", "0"]
    dips = [int(value) for value in fields[2:]]
    assert len(dips) == 16
    assert dips[13] <= 100000 < dips[14]
    assert dips[15] == pytest.approx(119114, abs=50)


def test_inputs_are_written_one_line_a_word_and_a_coupling(tmp_path):
    words_path, dips_path = logic_bench.write_inputs(tmp_path)
    assert len(words_path.read_text().splitlines()) == logic_bench.RANDOM_WORDS + 1
    assert [line.split()[0] for line in dips_path.read_text().splitlines()] == ["4", "8", "12", "17"]


# OUTPUT
def test_output_gives_both_counts():
    assert logic_bench.parse_output(good_output()) == {"failures": 0, "reset_unknowns": 0}
    assert logic_bench.parse_output(good_output(3, 2)) == {"failures": 3, "reset_unknowns": 2}


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("case search_k017 misses = 0\n", ""),
    lambda text: text.replace("reset_unknowns = 0", "reset_unknowns = x"),
    lambda text: text.replace("failures = 0\n", ""),
    lambda text: text.replace("done\n", ""),
    lambda text: text + "failures = 0\n",
    lambda text: text.replace("case direct_mode misses = 0", "case direct_mode misses = 1"),
    lambda text: text.replace("case idle_clock misses = 0", "case idle_clock misses = 0\ncase idle_clock misses = 0"),
    lambda text: text.replace("case idle_clock", "case idle_clocks"),
    lambda text: "",
])
def test_missing_or_garbled_output_fails(broken):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_output(broken(good_output()))


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_bench.main(["--dir", str(tmp_path / "run")]) == 1


def test_garbled_search_input_stops_the_testbench(tmp_path, monkeypatch):
    def garbled(folder):
        folder.mkdir(parents=True, exist_ok=True)
        words_path, dips_path = folder / "logic_words.txt", folder / "logic_dips.txt"
        words_path.write_text(logic_bench.word_line(0xB2E1) + "\n")
        dips_path.write_text("17 13 0 5173 10878\n")
        return words_path, dips_path
    monkeypatch.setattr(logic_bench, "write_inputs", garbled)
    assert logic_bench.main(["--dir", str(tmp_path)]) == 1


def test_missing_netlist_fails(tmp_path):
    assert logic_bench.main(["--dir", str(tmp_path), "--netlist", str(tmp_path / "none.v")]) == 1
