# ==============================================================================
# picture.py          PNG of a layout for the datasheet
# ==============================================================================

import os
import sys

import klayout.db
import klayout.lay

gds, png = sys.argv[1], sys.argv[2]
size = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
technology = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech")

view = klayout.lay.LayoutView()
view.load_layout(gds, False)
properties = os.path.join(technology, "sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, size, size)
