#!/usr/bin/env python3
import argparse

import klayout.db as kdb
import klayout.lay as klay

# gds layer, fill colour
LAYERS = [
    ((1, 0), 0x40A040),
    ((5, 0), 0xD02020),
    ((8, 0), 0x2040D0),
    ((10, 0), 0xC040C0),
    ((30, 0), 0x20A0A0),
    ((50, 0), 0x6060E0),
    ((67, 0), 0xA08020),
    ((36, 0), 0x806040),
    ((126, 0), 0xE08030),
    ((134, 0), 0x808080),
    ((31, 0), 0x60C060),
    ((128, 0), 0xE0E020),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a GDS cell to a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)

    view = klay.LayoutView()
    view.load_layout(args.gds)
    layout = view.cellview(0).layout()
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        node = klay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)

    box = cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.zoom_box(box.enlarged(2, 2))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
