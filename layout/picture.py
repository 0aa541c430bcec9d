import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def layer_properties():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description="Draw one cell of a GDS file as a PNG picture.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("output")
    parser.add_argument("--width", type=int, default=900)
    options = parser.parse_args()

    layout = db.Layout()
    layout.read(options.gds)
    cell = layout.cell(options.cell)
    if cell is None:
        print(f"picture.py: {options.gds} has no cell {options.cell}", file=sys.stderr)
        return 1
    if not layer_properties().is_file():
        print(f"picture.py: the kit's layer properties {layer_properties()} are missing", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(options.gds, True)
    view.active_cellview().cell = view.cellview(index).layout().cell(options.cell)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.zoom_fit()

    box = cell.dbbox()
    height = max(1, round(options.width * box.height() / box.width()))
    Path(options.output).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(options.output, options.width, height, 1, 1, 0, db.DBox(), False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
