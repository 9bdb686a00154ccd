# Draws doc/bangbang_layout.png from build/layout/bangbang.gds (make picture).
#
#   klayout -zz -r layout/picture.py
#
# Metal5, the top metal and the MIM plates are left out, because over the array they hide everything.

import os
import sys

import pya

GDS = "build/layout/bangbang.gds"
PNG = "doc/bangbang_layout.png"
WIDTH = 1100

# The first layers listed are drawn on top.
SHOWN = {
    (50, 0): ("Metal4", 0x1a8f1a, 0),
    (30, 0): ("Metal3", 0xd80000, 0),
    (10, 0): ("Metal2", 0x9a9ab0, 9),
    (8, 0): ("Metal1", 0x39bfff, 9),
    (128, 0): ("PolyRes", 0x9900e6, 2),
    (5, 0): ("GatPoly", 0xbf4026, 9),
    (1, 0): ("Activ", 0x80d080, 9),
    (31, 0): ("NWell", 0xb0d8c8, 9),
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
