# ============================================================================
# picture.py  doc/NAME_layout.png, a picture of one drawn block
# ============================================================================
# klayout -zz -rd block=NAME -r layout/picture.py
import os

import pya

# block is set on the command line with -rd
LAYOUT = f"build/layout/{block}.gds"
PICTURE = f"doc/{block}_layout.png"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (14, 0), (128, 0), (36, 0)}

if not os.path.isfile(LAYOUT):
    raise SystemExit(f"picture.py: no layout {LAYOUT}")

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
