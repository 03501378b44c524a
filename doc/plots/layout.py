"""Layout pictures"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Generated picture: this script draws doc/plots/CELL_layout.png from build/layout/CELL.gds.
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def draw(gds_path, png_path, width=900):
    print(f"drawing {gds_path} into {png_path}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds_path, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png_path, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout.py CELL.gds CELL.png [WIDTH]")
    draw(sys.argv[1], sys.argv[2], *[int(width) for width in sys.argv[3:]])
