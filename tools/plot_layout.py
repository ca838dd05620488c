# ----------------------------------------------------------------------------
# plot_layout.py   Generates the pf_core layout picture
# ----------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pf_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/pf_core_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, width, int(width * box.height() / box.width()))
