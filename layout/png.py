import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.environ.get("GDS", os.path.join(ROOT, "build/gds/enndz_core.gds"))
TARGET = os.environ.get("PNG", os.path.join(ROOT, "doc/enndz_core.png"))
WIDTH = int(os.environ.get("PNG_WIDTH", "1400"))

# layer, colour, dither pattern
STYLE = [
    ((31, 0), 0x3a7a3a, 1),
    ((1, 0), 0x2f9e2f, 0),
    ((14, 0), 0xc8a000, 5),
    ((5, 0), 0xd03030, 0),
    ((8, 0), 0x3060d0, 0),
    ((10, 0), 0xa040c0, 0),
    ((30, 0), 0x20a0a0, 0),
    ((50, 0), 0xd08020, 0),
    ((67, 0), 0x808080, 2),
    ((36, 0), 0x604020, 3),
    ((126, 0), 0xb0b0b0, 2),
]

view = pya.LayoutView()
view.load_layout(SOURCE, False)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, pattern in STYLE:
    properties = pya.LayerPropertiesNode()
    properties.source = "%d/%d@1" % (layer, datatype)
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box.enlarged(box.width() * 0.01, box.width() * 0.01))
os.makedirs(os.path.dirname(TARGET), exist_ok=True)
view.save_image(TARGET, WIDTH, height)
print("%s: %d x %d px, %d bytes" % (TARGET, WIDTH, height, os.path.getsize(TARGET)))
