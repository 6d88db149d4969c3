"""Draws the core's layout (build/layout/core.gds) into a small PNG with the kit's KLayout layer colours.

Usage: python3 layout/plot.py GDS PNG. The PNG is committed (docs/core_layout.png); the GDS is not.
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH_PX = 720


def main(gds, png):
    for path in (Path(gds), LYP):
        if not path.is_file():
            sys.exit(f"plot: missing {path}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    cell = view.active_cellview().layout().top_cell()
    box = cell.dbbox()
    height_px = max(200, int(WIDTH_PX * box.height() / box.width()))
    view.resize(WIDTH_PX, height_px)
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(str(png), WIDTH_PX, height_px)
    if not Path(png).is_file() or Path(png).stat().st_size == 0:
        sys.exit(f"plot: wrote no {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
