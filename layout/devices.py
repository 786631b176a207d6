"""Kit layers and PCell devices shared by the block layout scripts."""

import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TEXT = 25  # label datatype on every metal


def draw(block, devices):
    """Draw every device from the kit's PCells in one KLayout run and read them back.

    devices maps a local name to (PCell name, "key=value,..." with sizes as strings). The cells
    come back as gdstk cells named BLOCK_NAME.
    """
    folder = BUILD / "pcells" / block
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"))
    jobs = []
    for name, (device, params) in devices.items():
        path = folder / f"{name}.gds"
        path.unlink(missing_ok=True)
        jobs.append({"device": device, "params": params, "out": str(path)})

    # The kit's PCell library writes and deletes one fixed file in the temporary folder, so
    # two builds at once (signoff's fault builds) race on it. Each build gets a folder of its own.
    with tempfile.TemporaryDirectory(prefix="pcell-") as scratch:
        listing = Path(scratch) / "devices.json"
        listing.write_text(json.dumps(jobs))
        result = subprocess.run(
            ["klayout", "-zz", "-rd", f"jobs={listing}", "-r", str(ROOT / "layout" / "pcell.py")],
            env=dict(env, TMPDIR=scratch), capture_output=True, text=True, timeout=600)
    missing = [job["device"] for job in jobs if not Path(job["out"]).exists()]
    if result.returncode != 0 or missing:
        failed = ", ".join(missing) or "the devices"
        sys.exit(f"{block}: klayout failed on {failed}\n{result.stdout}{result.stderr}")

    cells = {}
    for name, job in zip(devices, jobs):
        path = Path(job["out"])
        tops = gdstk.read_gds(str(path)).top_level()
        if len(tops) != 1:
            sys.exit(f"{block}: {path} holds {len(tops)} top cells")
        # KLayout calls the static copy cmim$1 and the like
        tops[0].name = f"{block}_{name}"
        cells[name] = tops[0]
    return cells


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=TEXT))


def via_stack(top, x, y, low, high):
    """Vias centred at (x, y) from metal level low to high (1 = Metal1 ... 5 = Metal5)."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [VIA1, VIA2, VIA3, VIA4]
    for level in range(low, high):
        box(top, vias[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low, high + 1):
        half = 0.15 if level == 1 else 0.19
        box(top, metals[level - 1], x - half, y - half, x + half, y + half)


def top_via(top, x, y):
    """TopMetal1 down to a Metal5 island at (x, y), and a Via4 below it to Metal4."""
    box(top, TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(top, TOPMETAL1, x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    box(top, METAL5, x - 0.35, y - 0.95, x + 0.35, y + 0.35)
    box(top, VIA4, x - 0.095, y - 0.75, x + 0.095, y - 0.56)
    box(top, METAL4, x - 0.15, y - 0.8, x + 0.15, y - 0.51)
    return y - 0.655


def write(top, block):
    """Write the top cell and what it uses to build/gds/BLOCK.gds and print its size."""
    library = gdstk.Library(block, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    out = BUILD / "gds" / f"{block}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{block}: {out.relative_to(ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    return out
