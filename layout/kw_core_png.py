"""Draws kw_core's GDS into a PNG for the README (klayout -zz)."""
import os

import pya

view = pya.LayoutView()
view.load_layout(os.environ["GDS"], True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()

# implants, wells and markers hide the wiring at this scale
hidden = {(14, 0), (7, 0), (31, 0), (28, 0), (111, 0), (128, 0), (189, 4), (129, 0), (36, 0), (19, 0)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(os.environ["PNG"], 1600, 420)
