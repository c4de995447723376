# ==============================================================================
# plot.py  PNG of the chain layout
# ==============================================================================
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# layers shown, by GDS layer and datatype
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (94, 20)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)

# Only drawing layers are kept; the kit's file lists every purpose, which buries the cells.
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(iterator, props)
    iterator.next()

view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 900)
