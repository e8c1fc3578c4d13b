import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (560, 800)

# GDS layer, fill colour, dither pattern
LAYERS = [
    ((64, 20), 0xa0a0ff, 5),   # nwell
    ((65, 20), 0x00cc66, 0),   # diff
    ((65, 44), 0x006633, 0),   # tap
    ((66, 20), 0xff0000, 0),   # poly
    ((66, 13), 0xffa040, 0),   # poly resistor
    ((67, 20), 0xb080ff, 9),   # li1
    ((68, 20), 0x0060ff, 9),   # met1
    ((69, 20), 0xff00ff, 10),  # met2
    ((70, 20), 0x00c0c0, 11),  # met3
    ((89, 44), 0xd0b000, 12),  # MIM capacitor
    ((71, 20), 0x808000, 12),  # met4
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.clear_layers()
for (layer, datatype), colour, dither in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
