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
# Show devices and metal only
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (126, 0), (134, 0)}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(it, props)
    it.next()
view.set_config("text-visible", "false")
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox()
height = max(1, round(width * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, width, height)
print(f"picture.py: wrote {png} ({width} x {height})")
