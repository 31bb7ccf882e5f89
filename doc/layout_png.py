#!/usr/bin/env python3
"""Draw a small PNG of each drawn block from its GDS in build/layout."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("opamp", "gmref", "compmirror", "ladder", "collectors", "trimdrive", "fbnet", "inswitch", "comparator", "digbuf")
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
PIXELS = 800


def draw(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = round(PIXELS * box.height() / box.width())
    view.zoom_box(box.enlarged(box.width() * 0.02, box.width() * 0.02))
    view.save_image(str(png), PIXELS, min(max(height, 160), 2 * PIXELS))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="*", default=BLOCKS)
    args = parser.parse_args()
    for block in args.blocks:
        gds = ROOT / "build" / "layout" / f"{block}.gds"
        if not gds.is_file():
            sys.exit(f"layout_png: {gds} is missing; run make layout first")
        draw(gds, ROOT / "doc" / f"layout_{block}.png")


if __name__ == "__main__":
    main()
