# =============================================================================
# draw_layout.py  Picture of the drawn LNA core for the datasheet
# =============================================================================

import os
import sys

import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = os.path.join(ROOT, "build", "gds", "sasexg_lna.gds")
PNG = os.path.join(ROOT, "doc", "plots", "layout.png")
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.isfile(GDS):
    sys.exit("draw_layout: no layout, run make layout first")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PNG, 700, 1060)
print(f"draw_layout: wrote {PNG}")
