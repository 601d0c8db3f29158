# Draws a PNG of one drawn cell from its GDS: layout_png.py CELL.gds OUT.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
shown = {"64/20", "65/20", "66/20", "68/20", "69/20", "70/20", "71/20", "72/20", "89/44"}

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

# Fills and cut arrays hide the wiring at this scale
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current().dup()
    props.visible = f"{props.source_layer}/{props.source_datatype}" in shown
    view.set_layer_properties(layer, props)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.resize(1, 1)
view.max_hier()
bbox = view.active_cellview().cell.dbbox()
height = 1000
width = int(height * bbox.width() / bbox.height())
view.save_image(png, width, height)
