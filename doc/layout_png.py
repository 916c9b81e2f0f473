"""Draws a small PNG of each drawn cell from its GDS.

    make layout && python3 doc/layout_png.py
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

CELLS = [
    "gm_core", "gm_ota_err", "gm_outmirror", "gm_ota_vbe", "gm_divider", "gm_startup",
    "gm_load", "gm_control", "gm_ready", "gm_top",
]
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def draw(cell, target):
    gds = Path("build/layout") / f"{cell}.gds"
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no such file, run make layout")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(min(640, max(160, 640 * box.height() / box.width())))
    view.save_image(str(target), 640, height)


if __name__ == "__main__":
    try:
        for cell in CELLS:
            draw(cell, Path("doc") / f"layout_{cell}.png")
    except (FileNotFoundError, RuntimeError) as error:
        sys.exit(f"layout_png: {error}")
