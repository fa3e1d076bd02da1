# ============================================================================
# dac_core_png.py  doc/dac_core_layout.png, a picture of the drawn core
# ============================================================================
import os

import pya

LAYOUT = "build/layout/dac_core.gds"
PICTURE = "doc/dac_core_layout.png"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (14, 0), (128, 0)}

view = pya.LayoutView()
view.load_layout(LAYOUT, "sg13g2", True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Contacts, vias and marker layers only blur the picture at this scale
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_layer_properties(layers, node)
    layers.next()

view.max_hier()
view.zoom_fit()
view.save_image(PICTURE, 900, 900)
