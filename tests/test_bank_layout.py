import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import dunlink_bank as bank  # noqa: E402


def units(bit):
    return [(i, j) for i, row in enumerate(bank.PATTERN) for j, b in enumerate(row) if b == bit]


def test_binary_weights():
    assert [len(units(bit)) for bit in range(4)] == [1, 2, 4, 8]


def test_common_centre():
    rows, columns = len(bank.PATTERN), len(bank.PATTERN[0])
    for bit in range(4):
        places = units(bit)
        assert sum(i for i, _ in places) * 2 == (rows - 1) * len(places)
        assert sum(j for _, j in places) * 2 == (columns - 1) * len(places)


def test_gate_lines_apart():
    for row in range(1, len(bank.PATTERN) + 1):
        centres = sorted(bank.line_centres(row).values())
        gaps = [b - a for a, b in zip(centres, centres[1:])]
        assert min(gaps) - bank.LINE_WIDTH >= 0.6
