# Generates doc/<block>_layout.png from build/layout/<block>.gds (run make layout first):
# python layout/plot.py cml_div2, or vco.
import os
import sys

import klayout.lay as lay

BLOCKS = ("cml_div2", "vco")
if len(sys.argv) != 2 or sys.argv[1] not in BLOCKS:
    sys.exit(f"usage: plot.py {'|'.join(BLOCKS)}")
GDS = f"build/layout/{sys.argv[1]}.gds"
PNG = f"doc/{sys.argv[1]}_layout.png"
if not os.path.isfile(GDS):
    sys.exit(f"{GDS} is missing: run make layout first")
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Layers that only mark devices for the kit's tools clutter the picture.
HIDDEN = {(51, 0), (52, 0), (63, 0), (40, 0), (128, 0), (111, 0), (28, 0)}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if (properties.source_layer, properties.source_datatype) in HIDDEN or properties.source_datatype not in (0, 2):
        properties.visible = False
    layer.next()

view.zoom_fit()
view.save_image_with_options(PNG, 900, 900, 0, 0, 0, view.box().enlarged(1.0, 1.0), False)
