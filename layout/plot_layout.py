# ==============================================================================
# plot_layout.py   picture of a drawn cell from its GDS
# ==============================================================================

import argparse
import os

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of the top cell of a GDS file.")
    parser.add_argument("gds", nargs="?", default="build/gds/comparator.gds")
    parser.add_argument("png", nargs="?", default="doc/comparator_layout.png")
    parser.add_argument("--width", type=int, default=720)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(arguments.gds, False)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # height follows the cell's aspect ratio
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(arguments.width * box.height() / box.width())
    view.save_image(arguments.png, arguments.width, height)


if __name__ == "__main__":
    main()
