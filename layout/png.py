#!/usr/bin/env python3
"""Render the drawn bank to a small PNG with KLayout's LayoutView (run with $PYTHON_EXE)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# Layers shown, bottom to top; the rest stay hidden to keep the picture readable
SHOWN = {(1, 0), (5, 0), (14, 0), (8, 0), (10, 0), (30, 0), (67, 0), (36, 0), (126, 0)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()
    if not Path(args.gds).exists():
        sys.exit(f"png: {args.gds} is missing; run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(str(KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    box = view.active_cellview().cell.dbbox().enlarged(5.0, 5.0)
    height = int(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    size = Path(args.png).stat().st_size
    print(f"png: {args.png}, {args.width} x {height}, {size // 1024} kB")


if __name__ == "__main__":
    main()
