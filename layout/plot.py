"""Render a GDS with the kit's layer colours: plot.py GDS PNG [WIDTH]."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()

# device names that the PCells write on TEXT and HeatTrans
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    if props.source_layer in (63, 51):
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()

box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(box.width() * 0.01, box.width() * 0.01))
view.save_image(png, width, int(width * box.height() / box.width()) + 30)
