# Writes doc/int_slice_layout.png from build/gds/int_slice.gds (make layout-picture)
import os
import sys

import pya

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/int_slice.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/int_slice_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(PNG, 1200, 820)
print(f"wrote {PNG}")
