import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour, dither pattern (0 solid, 1 hollow, 5 and 9 hatched), drawn bottom to top
LAYERS = [
    (1, 0, 0x2E9E3E, 9),  # Activ
    (14, 0, 0xC8A000, 1),  # pSD
    (111, 0, 0x9A6A00, 1),  # EXTBlock
    (5, 0, 0xD03030, 5),  # GatPoly
    (8, 0, 0x3060E0, 5),  # Metal1
    (10, 0, 0xB040C0, 9),  # Metal2
    (30, 0, 0x20A0A0, 5),  # Metal3
    (50, 0, 0x808020, 9),  # Metal4
    (67, 0, 0x6040A0, 9),  # Metal5
    (36, 0, 0xE07000, 1),  # MIM
    (126, 0, 0xE0A040, 9),  # TopMetal1
    (134, 0, 0x40A040, 5),  # TopMetal2
]
# labels of the top cell only, so the device generators' own terminal names stay out
LABEL_LAYERS = [(8, 25), (10, 25), (30, 25), (67, 25), (126, 25), (134, 25)]


def add_layer(view, layer, datatype, colour, dither, levels=""):
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1{levels}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    node.width = 1
    node.visible = True
    view.insert_layer(view.end_layers(), node)


def main():
    parser = argparse.ArgumentParser(description="Draw a cell of build/layout as a PNG.")
    parser.add_argument("cell")
    parser.add_argument("output")
    parser.add_argument("--gds", help="default: build/layout/CELL.gds")
    parser.add_argument("--width", type=int, default=800)
    options = parser.parse_args()

    gds = Path(options.gds or f"build/layout/{options.cell}.gds")
    if not gds.is_file():
        print(f"picture.py: {gds} is missing", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "1.0")
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()
    cell = layout.cell(options.cell)
    if cell is None:
        print(f"picture.py: {gds} holds no cell {options.cell}", file=sys.stderr)
        return 1
    view.active_cellview().cell = cell
    view.clear_layers()
    for layer, datatype, colour, dither in LAYERS:
        add_layer(view, layer, datatype, colour, dither)
    for layer, datatype in LABEL_LAYERS:
        add_layer(view, layer, datatype, 0x000000, 1, " #0..1")
    view.max_hier()

    box = cell.dbbox()
    margin = 0.03 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = round(options.width * box.height() / box.width())
    view.zoom_box(box)
    Path(options.output).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(options.output, options.width, height, 0, 0, 0, box, False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
