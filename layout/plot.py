import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layer_file = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layer_file)
view.max_hier()
view.zoom_fit()

# upper metals hide the devices, so they are drawn unfilled
for layer in view.each_layer():
    if layer.source_layer in (70, 71, 72) and layer.source_datatype == 20:
        layer.dither_pattern = 1
    if layer.source_layer in (86, 87, 88, 89, 97):
        layer.visible = False

view.save_image(png, 1000, 620)
