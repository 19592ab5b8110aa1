"""Draws a PNG of each GDS given, with the kit's layer colours, into a folder.

Run as make layout_plots. It generated doc/plots/npn_array.png, doc/plots/res_array.png and
doc/plots/ota_trim.png.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

folder, paths = Path(sys.argv[1]), [Path(path) for path in sys.argv[2:]]
colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
if not colours.exists():
    sys.exit(f"no layer properties at {colours}")

# Markers and implants hide the devices, so only these layers are shown
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (28, 0), (29, 0), (30, 0), (33, 0), (36, 0), (128, 0)}

for path in paths:
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(path), True)
    view.load_layer_props(str(colours))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.max_hier()
    view.zoom_fit()
    target = folder / f"{path.stem}.png"
    view.save_image(str(target), 1000, 700)
    print(f"{target}: {target.stat().st_size // 1024} kB")
