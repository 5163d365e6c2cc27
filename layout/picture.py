# ------------------------------------------------------------------------------
# picture.py   PNG picture of a drawn cell
# ------------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

WIDTH = 800
HEIGHT = 600
LAYER_COLOURS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                             "sky130A.lyp")


def main():
    source, target = sys.argv[1:3]
    view = lay.LayoutView()
    view.load_layout(source)
    view.load_layer_props(LAYER_COLOURS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
