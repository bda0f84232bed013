"""Generates doc/ota1_layout.png from build/layout/ota1.gds (make layout-png)."""

import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "ota1.gds"
PNG = ROOT / "doc" / "ota1_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# text, heat-transfer marks and labels only clutter a picture this small
HIDDEN = {(63, 0), (51, 0)} | {(layer, 25) for layer in (8, 10, 30, 50, 67, 126)}

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(LAYERS))
view.max_hier()
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(str(PNG), 700, 1000)
print(f"written {PNG} ({PNG.stat().st_size // 1024} kB)")
