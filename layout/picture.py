# ==============================================================================
# picture.py          PNG of the drawn core for the datasheet
# ==============================================================================

import os
import sys

import klayout.db
import klayout.lay

gds, png = sys.argv[1], sys.argv[2]
technology = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech")

view = klayout.lay.LayoutView()
view.load_layout(gds, False)
properties = os.path.join(technology, "sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 1200)
