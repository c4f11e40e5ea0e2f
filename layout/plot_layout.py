# Generates the layout pictures doc/emel_lna.png and doc/emel_bias.png from the
# GDS files that `make layout` builds; run it as `make plots`.
import os
import sys

import klayout.lay as lay

layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

for gds, png in zip(sys.argv[1::2], sys.argv[2::2]):
    # draw the whole cell with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # hide fill-like marker layers that cover the devices
    for layer in view.each_layer():
        if layer.source_layer in (63, 51, 111, 26) or layer.source_layer == 1 and layer.source_datatype == 20:
            layer.visible = False
    view.save_image(png, 800, 600)
    print(f"plot_layout: wrote {png} from {gds}")
