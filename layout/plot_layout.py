#!/usr/bin/env python3
"""PNG of a built GDS, drawn by KLayout's own layout view."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour, stipple index; drawn bottom up
LAYERS = [
    (31, 0, 0x8fbc8f, 1), (1, 0, 0x00cc00, 0), (5, 0, 0xff0000, 0), (128, 0, 0x8b4513, 0),
    (8, 0, 0x3070ff, 0), (10, 0, 0xc0c0c0, 0), (30, 0, 0xffa500, 0), (50, 0, 0x9932cc, 0),
    (67, 0, 0xffd700, 1), (36, 0, 0xff69b4, 1), (126, 0, 0x8b0000, 1), (134, 0, 0x20b2aa, 1),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900, help="width and height in pixels")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"),
                        help="part to show, in um (default: all)")
    arguments = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(arguments.gds, False)
    view.clear_layers()
    for layer, datatype, colour, stipple in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = properties.frame_color = 0xff000000 | colour
        properties.dither_pattern = stipple
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    window = db.DBox(*arguments.window) if arguments.window else view.box()
    view.save_image_with_options(arguments.png, arguments.size, arguments.size, 0, 0, 0, window, False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
