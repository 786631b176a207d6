#!/usr/bin/env python3
import argparse
import os
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import manchester  # noqa: E402
from model import dunlink_model as model  # noqa: E402

SEED = 7
RANDOM_WORDS = 31
COUPLINGS = (0.04, 0.08, 0.12, 0.17)
PPM = 1e6

# The unit that the model bench reads at tt (the datasheet's "Switch size": 0.606 pF, 384 ohm
# closed, 8.5 fF open). The cap's 2 ohm and the open switch's 2 Gohm are those of the typical
# unit in the model's unit-recovery test, where neither moves the dip by more than 0.01 points.
NOMINAL_UNIT = model.Unit(cap=0.606e-12, cap_resistance=2.0, on_resistance=384.0,
                          off_capacitance=8.5e-15, off_resistance=2e9)

CASES = (["idle_clock", "encoder_words", "word_ending_in_one", "direct_mode", "send_falls_mid_bit",
          "data_before_send"]
         + [f"search_k{round(k * 100):03d}" for k in COUPLINGS]
         + ["search_missing_first_edge", "search_late_edge", "search_early_edge", "search_edge_in_time", "search_no_preamble",
            "search_off", "power_up_sequences"])


class BenchError(Exception):
    pass


# INPUTS
def words(seed=SEED, count=RANDOM_WORDS):
    """The frame's own word first, then fixed-seed random words."""
    generator = random.Random(seed)
    return [manchester.WORD] + [generator.getrandbits(16) for _ in range(count)]


def word_line(word):
    levels = manchester.halves(manchester.word_bits(word))
    return f"{word:04x} {''.join(str(level) for level in levels)}"


def search_line(k, bank=model.Bank(NOMINAL_UNIT)):
    """Coupling in hundredths, the model's best code, and the dip of every code in ppm."""
    dips = [-model.tank_dip(bank, code, k) for code in range(16)]
    if any(dip < -1e-9 for dip in dips):
        raise BenchError(f"k = {k}: a code raises the tank, so its dip is not a dip")
    ppm = [round(max(dip, 0.0) * PPM) for dip in dips]
    return f"{round(k * 100)} {model.best_code(bank, k)} " + " ".join(str(value) for value in ppm)


def write_inputs(folder):
    folder.mkdir(parents=True, exist_ok=True)
    words_path = folder / "logic_words.txt"
    dips_path = folder / "logic_dips.txt"
    words_path.write_text("".join(word_line(word) + "\n" for word in words()))
    dips_path.write_text("".join(search_line(k) + "\n" for k in COUPLINGS))
    return words_path, dips_path


# OUTPUT
def parse_output(text, cases=CASES):
    """Figures from the testbench's log; every case and both counts must be there."""
    figures = {}
    for name in ("failures", "reset_unknowns"):
        found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{len(found)} lines '{name} = N' in the testbench output")
        figures[name] = int(found[0])
    if not re.search(r"^done\s*$", text, re.MULTILINE):
        raise BenchError("the testbench did not reach its end")
    misses = {}
    for match in re.finditer(r"^case (\S+) misses = (\d+)\s*$", text, re.MULTILINE):
        if match.group(1) in misses:
            raise BenchError(f"case {match.group(1)} reported twice")
        misses[match.group(1)] = int(match.group(2))
    absent = [name for name in cases if name not in misses]
    if absent:
        raise BenchError(f"no result for case {', '.join(absent)}")
    unknown = sorted(set(misses) - set(cases))
    if unknown:
        raise BenchError(f"unexpected case {', '.join(unknown)}")
    if sum(misses.values()) != figures["failures"]:
        raise BenchError(f"the cases' misses add to {sum(misses.values())}, not {figures['failures']}")
    return figures


# RUN
def kit_models():
    """The kit's Verilog models of its standard cells, for a gate netlist."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    missing = [str(path) for path in models if not path.is_file()]
    if missing:
        raise BenchError(f"no kit model {', '.join(missing)}")
    return models


def run(folder, netlist=None):
    words_path, dips_path = write_inputs(folder)
    if netlist:
        if not Path(netlist).is_file():
            raise BenchError(f"no netlist {netlist}")
        sources = [Path(netlist).resolve()] + kit_models()
    else:
        sources = sorted((ROOT / "logic").glob("*.sv"))
    if not sources:
        raise BenchError("no RTL in logic/")
    image = folder / "logic_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(image), "-s", "logic_tb",
                       *map(str, sources), str(ROOT / "benches" / "logic_tb.sv")]
    simulate_command = ["vvp", "-n", str(image), f"+words={words_path}", f"+dips={dips_path}"]
    for command in (compile_command, simulate_command):
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except FileNotFoundError:
            raise BenchError(f"{command[0]} is not installed") from None
        (folder / f"{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} ended with status {result.returncode}:\n"
                             + (result.stdout + result.stderr)[-3000:])
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus testbench of the frame logic")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic"),
                        help="run folder")
    parser.add_argument("--netlist", help="a gate netlist on the kit's cells in place of the RTL")
    args = parser.parse_args(argv)
    folder = Path(args.dir).resolve()
    try:
        output = run(folder, args.netlist)
        figures = parse_output(output)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith(("case ", "trial ", "inputs:")):
            print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
