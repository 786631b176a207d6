import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("depth_bench", ROOT / "benches" / "model.py")
depth_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(depth_bench)


def line_caps(path):
    """Side of each bit's line cap in a deck, by bit."""
    caps = {}
    pattern = r"^xline(\d) \S+ \S+ cap_cmim w=(\S+) l=(\S+)$"
    for match in re.finditer(pattern, path.read_text(), re.M):
        assert match.group(2) == match.group(3)
        caps[int(match.group(1))] = match.group(2)
    return caps


def test_bank_bench_has_the_top_line_caps():
    top = line_caps(ROOT / "cells" / "dunlink.spice")
    assert sorted(top) == [0, 1, 2, 3]
    assert line_caps(ROOT / "benches" / "bank.sp") == top


def test_model_bench_has_the_top_line_caps():
    top = line_caps(ROOT / "cells" / "dunlink.spice")
    weights = depth_bench.model.UNIT_WEIGHTS
    assert {bit: depth_bench.LINE_CAP[weight] for bit, weight in enumerate(weights)} == top


def test_driver_bench_loads_bit_3():
    top = line_caps(ROOT / "cells" / "dunlink.spice")
    deck = (ROOT / "benches" / "lsdrv.sp").read_text()
    assert f"xline out 0 cap_cmim w={top[3]} l={top[3]}" in deck

    # The switch size and count of bit 3 in the bank
    bank = (ROOT / "cells" / "dunlink_bank.spice").read_text()
    switches = re.findall(r"^xs3_\d_[pn] \S+ g3 vss vss (sg13_hv_nmos .*)$", bank, re.M)
    load = re.findall(r"^xs\d+ 0 out 0 0 (sg13_hv_nmos .*)$", deck, re.M)
    assert len(switches) == 16
    assert load == switches
