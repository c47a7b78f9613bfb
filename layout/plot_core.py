import sys

import klayout.db as db
import klayout.lay as lay

# layer, fill colour, dither pattern
STYLE = [
    ((64, 20), 0xc8c8a0, 1), ((65, 20), 0x2e9e2e, 5), ((65, 44), 0x2e7e7e, 5),
    ((66, 20), 0xd02020, 5), ((66, 13), 0x802080, 9), ((67, 20), 0x6060e0, 9),
    ((68, 20), 0x2060ff, 9), ((69, 20), 0xd0a000, 9), ((70, 20), 0x20a0a0, 9),
    ((89, 44), 0xe07000, 9), ((71, 20), 0x9040c0, 9),
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, False)
view.clear_layers()
for (layer, datatype), colour, pattern in STYLE:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    node.width = 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 1400, 480, 0, 0, 0, db.DBox(), False)
