"""Generates doc/CELL_layout.png from build/layout/CELL.gds (make layout-png)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# text, heat-transfer marks and labels only clutter a picture this small
HIDDEN = {(63, 0), (51, 0), (52, 0)} | {(layer, 25) for layer in (8, 10, 30, 50, 67, 126)}

cell, width, height = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
gds = ROOT / "build" / "layout" / f"{cell}.gds"
png = ROOT / "doc" / f"{cell}_layout.png"

view = lay.LayoutView()
view.load_layout(str(gds), True)
view.load_layer_props(str(LAYERS))
view.max_hier()
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(str(png), width, height)
print(f"written {png} ({png.stat().st_size // 1024} kB)")
