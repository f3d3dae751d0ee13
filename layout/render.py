# Layout snapshot
import os

import pya

# read the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# show drawing and port labels, with the plates hollow so the devices below stay visible
for layer in view.each_layer():
    layer.visible = layer.source_datatype in (0, 25) and layer.source_layer not in (36, 51, 52, 63, 129)
    if layer.source_layer in (67, 126):
        layer.dither_pattern = 1
view.save_image(png, int(width), int(height))
print(f"render: {png}")
