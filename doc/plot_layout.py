#!/usr/bin/env python3
# Generator of doc/layout.png, drawn from build/gds/upmix_core.gds
# Run from the project root with $PYTHON_EXE doc/plot_layout.py

import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/upmix_core.gds"
PNG = "doc/layout.png"

# GDS layer, datatype, name, fill colour
LAYERS = [
    (64, 18, "dnwell", 0xc8c8a0),
    (64, 20, "nwell", 0x9ccc9c),
    (65, 20, "diff", 0x3c9c3c),
    (65, 44, "tap", 0x2c6c2c),
    (66, 20, "poly", 0xd03030),
    (67, 20, "li1", 0x9060c0),
    (68, 20, "met1", 0x3070e0),
    (69, 20, "met2", 0xe0a020),
    (70, 20, "met3", 0x20b0b0),
]


def main():
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.max_hier()
    cell = view.active_cellview().layout().top_cell()
    print(f"plotting {cell.name} from {GDS}")

    # Show each drawn layer with a light stipple
    view.clear_layers()
    for layer, datatype, name, colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if name.startswith("met") else 1
        props.transparent = name.startswith("met")
        view.insert_layer(view.end_layers(), props)

    # Write a portrait image at about 7 pixels per micron
    box = cell.dbbox()
    height = 1400
    width = int(height * box.width() / box.height())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(PNG, width, height)
    print(f"wrote {PNG} ({width} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
