"""ngspice runs for the command benches, on the corner and cells that signoff hands over."""

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SECTION = re.compile(r"^(\.lib\s+\S+\s+)(\w+)\s*$", re.IGNORECASE)
OPTION = re.compile(r"^\.options?\s", re.IGNORECASE)
SEED = re.compile(r"\bseed\s*=\s*\S+", re.IGNORECASE)
MISMATCH_FAMILIES = ("mos_", "res_", "cap_")


class SimulationError(RuntimeError):
    pass


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    path = Path(value)
    if not path.is_file():
        raise SimulationError(f"{name} names {path}, which does not exist")
    return path


def header(seed=None):
    """The corner header, or with seed its mismatch sections and that seed."""
    lines = environment_path("SIGNOFF_HEADER").read_text().splitlines()
    if seed is None:
        return "\n".join(lines)
    out = []
    seeded = False
    for line in lines:
        match = SECTION.match(line)
        if match and match.group(2).lower().startswith(MISMATCH_FAMILIES):
            line = f"{match.group(1)}{match.group(2)}_mismatch"
        elif OPTION.match(line) and SEED.search(line):
            # signoff puts its [spice] options on the seed's line, so only the value is replaced
            line = SEED.sub(f"seed={int(seed)}", line)
            seeded = True
        out.append(line)
    if not seeded:
        out.append(f".option seed={int(seed)}")
    return "\n".join(out)


def kit_spiceinit(folder):
    """The kit's .spiceinit beside the deck, for its OSDI models, with one thread a run."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    source = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SimulationError(f"{source} does not exist")
    (folder / ".spiceinit").write_text(source.read_text() + "\nset num_threads=1\n")


def workdir():
    path = Path(os.environ.get("SIGNOFF_DIR", "."))
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(name, body, figures, seed=None, include_netlist=True, folder=None):
    """Runs one deck and returns the figures it printed as name = value.

    Every name in figures must be printed once with a finite value; anything else raises.
    """
    folder = Path(folder) if folder else workdir()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    parts = [f"dunlink {name}", header(seed)]
    if include_netlist:
        parts.append(f".include {environment_path('SIGNOFF_NETLIST')}")
    parts.append(body.strip())
    parts.append(".end")
    deck.write_text("\n".join(parts) + "\n")

    kit_spiceinit(folder)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "error(s)" not in line.lower():
            raise SimulationError(f"{deck}: {line.strip()}")

    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in figures:
            if match.group(1) in found:
                raise SimulationError(f"{deck}: {match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{deck}: {match.group(1)} = {match.group(2)} is not a number")
            if value != value or value in (float("inf"), float("-inf")):
                raise SimulationError(f"{deck}: {match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [figure for figure in figures if figure not in found]
    if missing:
        raise SimulationError(f"{deck}: no value for {', '.join(missing)}, see {log}")
    return found
