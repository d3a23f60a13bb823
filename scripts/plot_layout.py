# run as: klayout -zz -r scripts/plot_layout.py -rd gds=build/layout/delay_block.gds -rd png=doc/delay_block_layout.png
import os

import pya

PROPERTIES = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawn layers only, since markers and implants would hide the devices
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(PROPERTIES)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 900, 1300)
