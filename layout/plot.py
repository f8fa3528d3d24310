# Generates doc/cml_div2_layout.png from build/layout/cml_div2.gds (run make layout first).
import os

import klayout.lay as lay

GDS = "build/layout/cml_div2.gds"
PNG = "doc/cml_div2_layout.png"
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
