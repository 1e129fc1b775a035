# ----------------------------------------------------------------------------
# plot.py  picture of a drawn layout for the datasheet
# ----------------------------------------------------------------------------
"""Run with a Python that has the klayout module:
python3 layout/plot.py LAYOUT.gds OUT.png"""

import os
import sys

import klayout.lay as lay

WIDTH = 1000


def main(gds, png):
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width() * 1.1))
    print(f"{os.path.basename(gds)}: {box.width():.2f} x {box.height():.2f} um, {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
