# Draws doc/bangbang_layout.png from build/layout/bangbang.gds (make picture).
#
#   klayout -zz -r layout/picture.py
#
# The top metal and the MIM plates are left out, because over the array they hide everything.

import os
import sys

import pya

GDS = "build/layout/bangbang.gds"
PNG = "doc/bangbang_layout.png"
WIDTH = 1100

SHOWN = {
    (31, 0): ("NWell", 0x268c6b, 7),
    (1, 0): ("Activ", 0x00cc00, 2),
    (5, 0): ("GatPoly", 0xbf4026, 2),
    (128, 0): ("PolyRes", 0x9900e6, 2),
    (8, 0): ("Metal1", 0x39bfff, 5),
    (10, 0): ("Metal2", 0xccccd9, 9),
    (30, 0): ("Metal3", 0xd80000, 9),
    (50, 0): ("Metal4", 0x93e837, 9),
    (67, 0): ("Metal5", 0xdcd146, 0),
}

if not os.path.exists(GDS):
    print(f"layout/picture.py: {GDS} is missing; run make layout first", file=sys.stderr)
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(GDS, False)
view.max_hier()
layout = view.cellview(0).layout()
view.clear_layers()
for (layer, datatype), (name, color, pattern) in SHOWN.items():
    if layout.find_layer(layer, datatype) is None:
        continue
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = color
    properties.frame_color = color
    properties.dither_pattern = pattern
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
height = int(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(PNG, WIDTH, height)
print(f"wrote {PNG}: {WIDTH} by {height} pixels")
