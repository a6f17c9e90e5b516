# klayout -zz -r scripts/layout_png.py -rd gds=FILE -rd png=FILE [-rd width=PIXELS]
# KLayout runs Python or Ruby only, so this one script is not Tcl
import os
import sys

import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
pixels = int(globals().get("width", "900"))

if not os.path.isfile(gds):
    sys.stderr.write(f"no layout at {gds}\n")
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# pin, boundary and text layers of the kit's map only clutter a small picture
hidden = ("pin", "boundary", "text", "label", "nofill", "filler", "drawing-exclusion")
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if any(word in properties.name.lower() for word in hidden):
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
height = max(1, int(pixels * box.height() / box.width()))
view.save_image_with_options(png, pixels, height, 0, 1, 0, box, False)
