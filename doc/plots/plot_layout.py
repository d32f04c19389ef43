"""Renders a drawn block to a PNG in the kit's layer colours.

usage: klayout -zz -r doc/plots/plot_layout.py -rd gds=build/layout/core.gds -rd png=doc/plots/core_layout.png
"""
import os
import sys

import pya

LAYER_PROPERTIES = os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawing layers only, since implants, labels and cut arrays turn the picture grey at this scale
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    sys.exit(__doc__)

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 860)
