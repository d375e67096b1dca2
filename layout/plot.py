"""Draws a small PNG of a layout with the kit's layer colours.

Run with $PYTHON_EXE: $PYTHON_EXE layout/plot.py build/gds/detcore.gds doc/img/detcore_layout.png
The PNG that this writes is a generated file: it is made by this script from the GDS that
layout/detcore.py writes, and is committed only as a picture for the datasheet.
"""
import os
import sys

import klayout.lay as lay

GDS, PNG = sys.argv[1], sys.argv[2]
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(LYP):
    raise SystemExit(f"plot.py: the kit's layer properties are missing: {LYP}")
if not os.path.isfile(GDS):
    raise SystemExit(f"plot.py: no layout at {GDS}; run layout/detcore.py first")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image(PNG, 900, 640)
print(f"plot.py: wrote {PNG}")
