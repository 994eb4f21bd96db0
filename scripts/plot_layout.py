import os
import sys

import klayout.lay as lay

# usage: plot_layout.py LAYOUT.gds OUT.png
view = lay.LayoutView()
view.load_layout(sys.argv[1])
view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 1200, 800)
