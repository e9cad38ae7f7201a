"""Picture of a GDS with the kit's layer colours."""

import argparse
import os

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(arguments.gds, False)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = round(arguments.width * box.height() / box.width()) + 40
    view.save_image(arguments.png, arguments.width, height)


if __name__ == "__main__":
    main()
