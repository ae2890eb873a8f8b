# ==============================================================================
# plot.py  picture of the osc_core layout
# ==============================================================================
import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
# the PCells' device names would cover the fingers
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
extent = view.active_cellview().cell.dbbox()
view.save_image(png, 640, int(640 * extent.height() / extent.width()))
print("plot.py made %s from %s" % (png, gds))
