import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def body(lines):
    """Instance and capacitor lines, with supplies and ground named as in the top cell."""
    kept = set()
    for line in lines:
        line = line.split("$")[0].strip()
        if not line or line[0] not in "xc":
            continue
        words = [re.sub(r"^(vdd[hl])_\w+$", r"\1", word) for word in line.split()]
        kept.add(" ".join("vss" if word == "0" else word for word in words))
    return kept


def test_rx_bench_wires_the_blocks_as_the_top_cell():
    top = (ROOT / "cells" / "dunlink.spice").read_text().splitlines()
    start = next(k for k, line in enumerate(top) if line.startswith(".subckt dunlink "))
    end = next(k for k, line in enumerate(top) if line.startswith(".ends dunlink"))
    bench = (ROOT / "benches" / "rx.sp").read_text().splitlines()
    assert body(bench) - {"crx rx_data vss 50f"} == body(top[start + 1:end])
