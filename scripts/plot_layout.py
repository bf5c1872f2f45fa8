import argparse
import os

import klayout.db as db
import klayout.lay as lay

# layer, name, fill colour, dither pattern (0 solid, 1 hollow, 5 hatched)
STYLE = [
    ((64, 20), "nwell", 0xd5dbdb, 1),
    ((65, 20), "diff", 0x2e8b57, 0),
    ((66, 20), "poly", 0xc0392b, 0),
    ((67, 20), "li1", 0xf1948a, 5),
    ((68, 20), "met1", 0x5dade2, 5),
    ((69, 20), "met2", 0xe67e22, 0),
    ((70, 20), "met3", 0x8e44ad, 5),
    ((89, 44), "capm", 0xd4ac0d, 1),
    ((71, 20), "met4", 0x7f8c8d, 1),
    ((72, 20), "met5", 0x1abc9c, 5),
]

parser = argparse.ArgumentParser(description="draw a drawn block to a png; the top cell is named as the gds file")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--size", type=int, default=700, help="pixels along the longer side")
arguments = parser.parse_args()

layout = db.Layout()
layout.read(arguments.gds)
top_name = os.path.splitext(os.path.basename(arguments.gds))[0]
if layout.cell(top_name) is None:
    raise SystemExit(f"{arguments.gds}: no cell {top_name}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(layout, False)
view.max_hier()
for (number, datatype), name, colour, dither in STYLE:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@{index + 1}"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = dither
    properties.width = 1
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()

box = layout.cell(top_name).dbbox()
scale = arguments.size / max(box.width(), box.height())
view.save_image(arguments.png, int(box.width() * scale), int(box.height() * scale))
