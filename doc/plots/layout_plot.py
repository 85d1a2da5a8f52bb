#!/usr/bin/env python3
"""Draws doc/plots/phase_mux_layout.png from the phase multiplexer's GDS"""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour and KLayout fill pattern of each drawn layer, bottom first
LAYERS = [
    ("nwell", 64, 20, 0xe8e0c0, 0),
    ("diff", 65, 20, 0x30b050, 0),
    ("tap", 65, 44, 0x108030, 0),
    ("poly", 66, 20, 0xd02020, 0),
    ("li", 67, 20, 0x9a9ad0, 0),
    ("met1", 68, 20, 0x2060e0, 0),
    ("met2", 69, 20, 0xb040d0, 0),
    ("met3", 70, 20, 0xe0a020, 2),
    ("met4", 71, 20, 0x208f8f, 5),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/phase_mux.gds")
    parser.add_argument("png", nargs="?", default="doc/plots/phase_mux_layout.png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    # Load the layout
    print(f"layout_plot: reading {args.gds}")
    layout = db.Layout()
    layout.read(args.gds)
    box = layout.top_cell().dbbox()
    height = round(args.width * box.height() / box.width())

    # Style the layers
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.clear_layers()
    for name, number, purpose, colour, pattern in LAYERS:
        style = lay.LayerPropertiesNode()
        style.source = f"{number}/{purpose}@1"
        style.name = name
        style.fill_color = colour
        style.frame_color = colour
        style.dither_pattern = pattern
        view.insert_layer(view.end_layers(), style)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 1.0))

    # Write the picture
    os.makedirs(os.path.dirname(args.png) or ".", exist_ok=True)
    view.save_image_with_options(args.png, args.width, height, 0, 1, 0, db.DBox(), False)
    print(f"layout_plot: wrote {args.png} ({args.width} x {height} px, "
          f"{os.path.getsize(args.png) / 1024:.0f} kB)")


if __name__ == "__main__":
    main()
