#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="picture of a GDS cell in the kit's layer colours")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", default="ring")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    layers = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not arguments.gds.is_file() or not layers.is_file():
        sys.exit(f"missing {arguments.gds if not arguments.gds.is_file() else layers}")
    layout = db.Layout()
    layout.read(str(arguments.gds))
    top = layout.cell(arguments.cell)
    if top is None:
        sys.exit(f"{arguments.gds}: no cell {arguments.cell}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(layers))
    view.cellview(index).cell = top
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(2.0, 2.0))
    box = top.dbbox()
    height = int(arguments.width * box.height() / box.width())
    view.save_image(str(arguments.png), arguments.width, height)
    print(f"{arguments.png}: {arguments.cell} {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
