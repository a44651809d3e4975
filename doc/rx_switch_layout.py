"""Picture of the drawn rx_switch for the docs: $PYTHON_EXE doc/rx_switch_layout.py (after make layout)."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layout = os.path.join(ROOT, "build", "layout", "rx_switch.gds")
picture = os.path.join(ROOT, "doc", "rx_switch_layout.png")
colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.isfile(layout):
    sys.exit(f"{layout} is missing; run make layout first")

view = lay.LayoutView()
view.load_layout(layout, True)
view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(picture, 900, 620)
print(f"wrote {picture}")
