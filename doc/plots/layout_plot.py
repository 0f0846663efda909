#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_plot.py  PNG of a drawn block from its built GDS
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.lay as klay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
PIXELS = 700


def main(gds, png):
    if not Path(gds).is_file():
        sys.exit(f"layout_plot: no layout at {gds}")
    if not LAYERS.is_file():
        sys.exit(f"layout_plot: no layer properties at {LAYERS}")
    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(PIXELS * box.height() / box.width()))
    view.save_image(str(png), PIXELS, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_plot.py BLOCK.gds BLOCK.png")
    main(*sys.argv[1:])
