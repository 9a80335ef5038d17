# Picture of the jl_lanes GDS
import sys

import pya

for name in ("gds", "lyp", "png", "width"):
    if name not in globals():
        sys.stderr.write(f"picture.py: -rd {name}=... is missing\n")
        sys.exit(2)

width = int(globals()["width"])
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
# Show devices and metal only, and in a close view the Metal5 pairs with
# their vias but without the top metals above them
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}
CLOSE = {(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)}
close = "box" in globals()
if close:
    shown = CLOSE
    x1, y1, x2, y2 = (float(v) for v in globals()["box"].split(","))
else:
    shown = SHOWN
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(it, props)
    it.next()
view.set_config("text-visible", "false")
view.max_hier()
if close:
    box = pya.DBox(x1, y1, x2, y2)
else:
    box = view.cellview(0).layout().top_cell().dbbox()
height = max(1, round(width * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, width, height)
print(f"picture.py: wrote {png} ({width} x {height})")
