"""Writes doc/azstage.png, a generated picture of build/layout/azstage.gds (run make layout first)."""

import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "azstage.gds")
png = os.path.join(root, "doc", "azstage.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.exists(gds):
    sys.exit(f"{gds} is missing: run make layout")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
print(f"wrote {png}")
