# Layout pictures of the drawn cells

import os
import sys

import klayout.db as db
import klayout.lay as lay

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(os.path.dirname(here))
cells = sys.argv[1:] or ["ota", "integrator", "mux"]
layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def picture(cell):
    gds = os.path.join(root, "build", "layout", f"{cell}.gds")
    png = os.path.join(here, f"{cell}_layout.png")

    # Refuse to draw without a layout
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}, run make layout first")

    # Show every level in the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()

    # Hide the implants and markers that cover the devices
    hidden = {(93, 44), (94, 20), (95, 20), (125, 44), (86, 20), (66, 13), (235, 4), (81, 4)}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
        iterator.next()

    # Write a small picture for the docs
    view.save_image(png, 1400, 1000)
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    print(f"wrote {png}, cell {box.width():.1f} x {box.height():.1f} um")


for name in cells:
    picture(name)
