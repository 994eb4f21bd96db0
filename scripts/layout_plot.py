"""Layout plot of a GDS for the documents, rendered by KLayout's layout view with the kit's
layer properties: python scripts/layout_plot.py GDS PNG [WIDTH HEIGHT]."""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(argv):
    if len(argv) not in (3, 5):
        sys.exit("usage: layout_plot.py GDS PNG [WIDTH HEIGHT]")
    gds, png = argv[1], argv[2]
    width, height = (int(argv[3]), int(argv[4])) if len(argv) == 5 else (900, 600)
    if not os.path.isfile(gds):
        sys.exit(f"layout_plot: no layout {gds}")
    if not os.path.isfile(LYP):
        sys.exit(f"layout_plot: no layer properties {LYP}")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
