"""Picture of the sum_mirror layout: klayout -zz -r layout/sum_mirror_png.py -rd gds=... -rd png=..."""

import pya

# layers shown, as (layer, datatype, colour)
LAYERS = [
    (64, 20, 0x8fb8de),   # nwell
    (65, 20, 0x4caf50),   # diff
    (65, 44, 0x2e7d32),   # tap
    (66, 20, 0xe53935),   # poly
    (67, 20, 0x8e24aa),   # li1
    (68, 20, 0x1e88e5),   # met1
    (69, 20, 0xfb8c00),   # met2
    (70, 20, 0x6d4c41),   # met3
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
for layer, datatype, colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@1" % (layer, datatype)
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 1000, 700)
