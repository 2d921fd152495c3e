import argparse
import os
from pathlib import Path

import klayout.lay as lay

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_STYLE = PDK_ROOT / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
HIDDEN = {(64, 20), (86, 20), (93, 44), (94, 20), (95, 20), (236, 0), (82, 44)}  # wells, implants and markers hide the wiring


def plot(gds, png, width):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_STYLE))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, round(width * box.height() / box.width()), 0, 0, 0, box, False)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200)
    arguments = parser.parse_args()
    plot(arguments.gds, arguments.png, arguments.width)
