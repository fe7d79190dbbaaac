#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py  doc/core_layout.png from the drawn core
# ---------------------------------------------------------------------------
"""Writes doc/core_layout.png, a picture of build/layout/core.gds.

Run from the project's root after `make layout`. KLayout draws the GDS in
standalone mode with the kit's layer colours.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS = Path("build/layout/core.gds")
PNG = Path("doc/core_layout.png")
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 700

# Wells, active, poly, the metals, MIM and the top metals, by GDS number.
# Implants, markers and contacts only add clutter at this scale.
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (36, 0), (126, 0), (134, 0)}


def main():
    if not GDS.is_file():
        sys.exit(f"{GDS} is missing: run make layout first")
    if not LAYERS.is_file():
        sys.exit(f"{LAYERS} is missing: PDK_ROOT has no ihp-sg13g2 kit")

    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.zoom_box(box.enlarged(2, 2))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image_with_options(str(PNG), WIDTH, height, 0, 0, 0, box.enlarged(2, 2), False)
    print(f"{PNG}: {WIDTH} x {height} px, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
