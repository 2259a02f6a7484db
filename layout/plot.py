# core layout picture for the documentation
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# hide the marker and text layers, which only clutter the picture
for layer in view.each_layer():
    if layer.source_layer in (51, 63) or layer.source_datatype in (2, 25):
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 1000, 520)
