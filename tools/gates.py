#!/usr/bin/env python3
"""Synthesise the frame logic with yosys and write its gate netlist as a SPICE subcircuit of the kit's cells."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_SPICE = KIT / "spice" / "sg13g2_stdcell.spice"
LATCH_MAP = PLATFORM / "cells_latch.v"

TOP = "dunlink_logic"
PORTS = ("clk reset_b send data search code0 code1 code2 code3 rx_data line code_eff0 code_eff1 code_eff2 "
         "code_eff3 bit_clock code_used0 code_used1 code_used2 code_used3 hold").split()
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
STORAGE_PINS = {"CLK", "GATE", "GATE_N"}


class GateError(Exception):
    pass


# KIT VIEWS

def kit_cells(text):
    """Pin order and transistor count of every subcircuit in the kit's SPICE."""
    found, name = {}, None
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            found[name] = (words[2:], 0)
        elif keyword == ".ends":
            name = None
        elif name and keyword[0] in "xm":
            pins, count = found[name]
            found[name] = (pins, count + 1)
    return found


def pin_directions(text):
    """Direction of every signal pin of every Liberty cell."""
    directions, cell, pin = {}, None, None
    pattern = r"\bcell\s*\(\s*\"?([\w$]+)\"?\s*\)|\bpin\s*\(\s*\"?(\w+)\"?\s*\)|\bdirection\s*:\s*\"?(\w+)"
    for match in re.finditer(pattern, text):
        if match[1]:
            cell, pin = match[1], None
            directions[cell] = {}
        elif match[2]:
            pin = match[2]
        elif cell and pin:
            directions[cell][pin] = match[3]
            pin = None
    return directions


# YOSYS NETLIST

TOKEN = re.compile(r"\\\S+|[A-Za-z_$][\w$]*|\d+'[bB][01xXzZ_]+|\d+|[()\[\]{};:,.=#]")


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    for match in TOKEN.finditer(text):
        if text[position:match.start()].strip():
            raise GateError(f"unexpected text in the netlist: {text[position:match.start()].strip()[:40]!r}")
        position = match.end()
        yield match[0]


def statements(text):
    statement = []
    for token in tokens(text):
        if token == "endmodule" and not statement:
            continue
        statement.append(token)
        if token == ";":
            yield statement
            statement = []
    if statement:
        raise GateError(f"the netlist ends inside a statement: {' '.join(statement[:8])}")


def net_at(words, start):
    """A net reference from words[start:], as (name, bit) with bit None for a scalar, and the next index."""
    word = words[start]
    if re.fullmatch(r"\d+'[bB].*|\d+", word):
        raise GateError(f"a constant ({word}) is left in the netlist; hilomap should have placed a tie cell")
    if word == "{":
        raise GateError("a concatenation is left in the netlist; splitnets should have removed it")
    name = word[1:] if word.startswith("\\") else word
    if bit := re.fullmatch(r"(.+)\[(\d+)\]", name):
        return (bit[1], int(bit[2])), start + 1
    if start + 3 < len(words) and words[start + 1] == "[" and words[start + 3] == "]":
        return (name, int(words[start + 2])), start + 4
    return (name, None), start + 1


def parse(text):
    """Ports (in order, with width and direction), instances and wire aliases of the one module."""
    module, widths, directions, instances, aliases = None, {}, {}, [], []
    for words in statements(text):
        head = words[0]
        if head == "module":
            if module:
                raise GateError("the netlist holds more than one module")
            module = words[1]
            port_order = [word.lstrip("\\") for word in words[3:] if word not in ",()"][:-1]
        elif head in ("input", "output", "inout", "wire"):
            width = 1
            rest = words[1:-1]
            if rest[0] == "[":
                high, low = int(rest[1]), int(rest[3])
                if low != 0:
                    raise GateError(f"bus {rest[5]} does not start at bit 0")
                width, rest = high + 1, rest[5:]
            for name in (word.lstrip("\\") for word in rest if word != ","):
                widths[name] = width
                if head != "wire":
                    directions[name] = head
        elif head == "assign":
            left, after = net_at(words, 1)
            if words[after] != "=":
                raise GateError(f"cannot read the assign {' '.join(words)}")
            right, after = net_at(words, after + 1)
            aliases.append((left, right))
        else:
            cell, name = words[0], words[1].lstrip("\\")
            if words[2] != "(":
                raise GateError(f"cell {cell} {name} has parameters or no connection list")
            pins, index = {}, 3
            while words[index] == ".":
                pin = words[index + 1]
                if words[index + 3] == ")":
                    index += 4
                else:
                    pins[pin], index = net_at(words, index + 3)
                    index += 1
                if words[index] == ",":
                    index += 1
            if words[index:] != [")", ";"]:
                raise GateError(f"cannot read the connections of {cell} {name}")
            instances.append((cell, name, pins))
    if module is None:
        raise GateError("the netlist holds no module")
    ports = [(name, widths[name], directions[name]) for name in port_order]
    return module, ports, instances, aliases


# SPICE NAMES

def node_name(net):
    name, bit = net
    if re.fullmatch(r"_\d+_", name):
        name = "net" + name.strip("_")
    name = re.sub(r"\W", "_", name)
    return name if bit is None else f"{name}{bit}"


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def convert(netlist, kit, directions, sources):
    """The gate netlist as a SPICE subcircuit of the kit's cells, and the cell counts."""
    module, ports, instances, aliases = parse(netlist)
    if module != TOP:
        raise GateError(f"the netlist's module is {module}, not {TOP}")
    port_bits = [port for port in ports for _ in range(port[1])]
    port_nets = [(name, bit) for name, width, _ in ports for bit in ([None] if width == 1 else range(width))]
    port_names = [node_name(net) for net in port_nets]
    if port_names != PORTS:
        raise GateError(f"the logic's ports are {' '.join(port_names)}, not {' '.join(PORTS)}")

    # Wire aliases: an internal wire takes the port's name, two ports may not meet
    alias = {}
    for left, right in aliases:
        left, right = alias.get(left, left), alias.get(right, right)
        if left in port_nets and right in port_nets:
            raise GateError(f"ports {node_name(left)} and {node_name(right)} are one net; insbuf should have buffered it")
        inner, outer = (right, left) if left in port_nets else (left, right)
        alias = {net: (outer if target == inner else target) for net, target in alias.items()}
        alias[inner] = outer

    # Instance lines
    names, lines, counts, driven = {}, [], Counter(), set()
    owners = {node_name(net).lower(): net for net in port_nets} | {name: name for name in SUPPLIES.values()}
    for cell, instance, pins in instances:
        if cell not in kit:
            raise GateError(f"{cell} ({instance}) is not a subcircuit of the kit's SPICE")
        if cell not in directions:
            raise GateError(f"{cell} ({instance}) is not in the Liberty file")
        pins = {pin: alias.get(net, net) for pin, net in pins.items()}
        order, _ = kit[cell]
        signal = [pin for pin in order if pin not in SUPPLIES]
        if sorted(signal) != sorted(directions[cell]):
            raise GateError(f"{cell} has pins {' '.join(signal)} in SPICE and {' '.join(directions[cell])} in Liberty")
        if unknown := sorted(set(pins) - set(signal)):
            raise GateError(f"{cell} {instance} connects {' '.join(unknown)}, which the kit's cell does not have")

        # A flip-flop or latch is named after its register, so that a bench can reach its nodes
        public = "Q" in pins and not re.fullmatch(r"_\d+_", pins["Q"][0])
        base = node_name(pins["Q"]) if STORAGE_PINS & set(signal) and public else node_name((instance, None))
        label = "x" + (base[3:] if re.fullmatch(r"net\d+", base) else base)
        if label.lower() in names:
            raise GateError(f"two instances would both be named {label}")
        names[label.lower()] = cell

        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            if pin in pins:
                net, node = pins[pin], node_name(pins[pin])
            elif directions[cell][pin] == "output":
                net, node = (label, pin), f"{label}_{pin}".lower()
            else:
                raise GateError(f"input {pin} of {cell} {instance} is not connected")
            if owners.setdefault(node.lower(), net) != net:
                raise GateError(f"two nets would both be named {node}")
            nodes.append(node)
        lines.append((label, f"{label} {' '.join(nodes)} {cell}"))
        counts[cell] += 1
        driven.update(node for node, pin in zip(nodes, order) if directions[cell].get(pin) == "output")

    outputs = [node_name(net) for net, (_, _, direction) in zip(port_nets, port_bits) if direction == "output"]
    if undriven := [name for name in outputs if name not in driven]:
        raise GateError(f"no cell drives the output {' '.join(undriven)}")

    transistors = sum(kit[cell][1] * count for cell, count in counts.items())
    summary = ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items()))
    text = [
        f"* generated by tools/gates.py from {' '.join(sources)} (yosys on the kit's typical Liberty); do not edit",
        f"* {sum(counts.values())} cells, {transistors} transistors: {summary}",
        f".subckt {TOP} {' '.join(PORTS)} {' '.join(SUPPLIES.values())}",
        *(line for _, line in sorted(lines, key=lambda item: natural(item[0]))),
        f".ends {TOP}",
    ]
    return "\n".join(text) + "\n", counts, transistors


# SYNTHESIS

def synthesise(sources, work):
    if shutil.which("yosys") is None:
        raise GateError("yosys is not on PATH")
    for path in (LIBERTY, KIT_SPICE, LATCH_MAP):
        if not path.is_file():
            raise GateError(f"{path} is missing")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    shutil.copy(LIBERTY, work / "stdcell.lib")
    shutil.copy(LATCH_MAP, work / "cells_latch.v")
    files = " ".join(str((ROOT / source).resolve()) for source in sources)
    (work / "read.ys").write_text(f"read_slang -D SYNTHESIS --top {TOP} {files}\nread_liberty -lib stdcell.lib\n")
    result = subprocess.run(["yosys", "-q", "-l", "yosys.log", "-s", str(ROOT / "tools" / "gates.ys")],
                            cwd=work, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not (work / "netlist.v").is_file():
        raise GateError(f"yosys failed, see {work / 'yosys.log'}\n{(result.stdout + result.stderr)[-3000:]}")
    return (work / "netlist.v").read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sources", nargs="*", help="SystemVerilog files, relative to the project (default: logic/*.sv)")
    parser.add_argument("--out", type=Path, default=ROOT / "cells" / "dunlink_logic_gates.spice")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "gates")
    args = parser.parse_args()
    sources = args.sources or sorted(str(path.relative_to(ROOT)) for path in (ROOT / "logic").glob("*.sv"))
    try:
        if not sources:
            raise GateError("no SystemVerilog source: logic/*.sv is empty")
        netlist = synthesise(sources, args.work.resolve())
        kit = kit_cells(KIT_SPICE.read_text())
        text, counts, transistors = convert(netlist, kit, pin_directions((args.work / "stdcell.lib").read_text()),
                                            sources)
    except GateError as error:
        sys.exit(f"gates: {error}")
    args.out.write_text(text)
    storage = sum(count for cell, count in counts.items() if STORAGE_PINS & set(kit[cell][0]))
    print(f"gates: {sum(counts.values())} cells ({storage} flip-flops and latches), {transistors} transistors, "
          f"written to {args.out}")


if __name__ == "__main__":
    main()
