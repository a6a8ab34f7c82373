import os
import sys

import klayout.lay as lay

# writes the picture of a layout for the docs: python3 layout/image.py GDS PNG
gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 480, 860)
