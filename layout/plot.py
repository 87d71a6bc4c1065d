import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.zoom_fit()

# fills off and a plain background keep the image small
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2")
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    properties.dither_pattern = 1
    view.set_layer_properties(iterator, properties)
    iterator.next()

view.save_image(png, 1400, 900)
