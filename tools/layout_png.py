#!/usr/bin/env python3
"""usage: layout_png.py LAYOUT.gds OUT.png [WIDTH]

Draws a layout's main layers into a small PNG for the datasheet."""

import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer, datatype and colour, drawn bottom up
LAYERS = [
    ((64, 20), 0xb0c4de, "nwell"),
    ((65, 20), 0x3cb371, "diff"),
    ((66, 20), 0xdc143c, "poly"),
    ((67, 20), 0x8a2be2, "li1"),
    ((68, 20), 0x1e90ff, "met1"),
    ((69, 20), 0xff8c00, "met2"),
    ((70, 20), 0x20b2aa, "met3"),
    ((71, 20), 0x9acd32, "met4"),
    ((89, 44), 0xa0522d, "capm"),
    ((66, 13), 0x708090, "rpm"),
]


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    width = int(argv[3]) if len(argv) == 4 else 640
    layout = db.Layout()
    layout.read(argv[1])
    top = layout.top_cell()
    box = top.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(argv[1], True)
    view.max_hier()
    for (layer, datatype), colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(argv[2], width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
