# Renders the drawn slice and writes where its rows lie, for the datasheet's block picture.
# Runs under the Python with the klayout module: layout_blocks.py GDS PNG JSON
import json
import os
import sys

import pya

gds, png, boxes_file = sys.argv[1:4]
layer_properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
rows = {}
for instance in top.each_inst():
    name = instance.cell.name
    box = instance.dbbox()
    if name in rows:
        box = box + pya.DBox(*rows[name])
    rows[name] = [box.left, box.bottom, box.right, box.top]
whole = top.dbbox()

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(layer_properties):
    view.load_layer_props(layer_properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# one pixel a fixed share of a micron in both directions, so that the image maps linearly
width = int(sys.argv[4]) if len(sys.argv) > 4 else 360
height = round(width * whole.height() / whole.width())
view.resize(width, height)
view.zoom_box(whole)
view.save_image(png, width, height)
shown = view.box()

with open(boxes_file, "w") as handle:
    json.dump({"cell": top.name, "whole": [whole.left, whole.bottom, whole.right, whole.top],
               "shown": [shown.left, shown.bottom, shown.right, shown.top],
               "pixels": [width, height], "rows": rows}, handle, indent=1)
print(f"wrote {png} and {boxes_file}")
