import sys

import klayout.lay as lay

COLOURS = {  # layer: fill colour
    (1, 0): 0x30c030, (5, 0): 0xd03030, (8, 0): 0x3060ff, (10, 0): 0x909090,
    (30, 0): 0xc060c0, (50, 0): 0x40b0b0, (67, 0): 0xc0a000, (36, 0): 0x804000,
    (126, 0): 0xff8000, (134, 0): 0x202020, (31, 0): 0x80c080,
}

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in COLOURS.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 2
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 640, 640, 0, 0, 0, view.box(), False)
