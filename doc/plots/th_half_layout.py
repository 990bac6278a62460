import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/th_pair.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/th_half_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

# kit layers, bottom to top: GDS layer, datatype, colour, stipple
layers = [
    (64, 20, 0x7fb3d5, 2),
    (65, 20, 0x27ae60, 1),
    (65, 44, 0x27ae60, 1),
    (66, 20, 0xc0392b, 0),
    (67, 20, 0x8e44ad, 2),
    (68, 20, 0x2e86c1, 1),
    (69, 20, 0xd35400, 1),
    (70, 20, 0x16a085, 2),
    (89, 44, 0xb7950b, 3),
    (71, 20, 0x6c3483, 3),
]

layout = db.Layout()
layout.read(source)
top = layout.top_cell()
bbox = top.dbbox()
height = int(width * bbox.height() / bbox.width())

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, stipple in layers:
    props = lay.LayerProperties()
    props.source = f"{layer}/{datatype}"
    props.fill_color = 0xff000000 | colour
    props.frame_color = 0xff000000 | colour
    props.dither_pattern = stipple
    view.insert_layer(view.end_layers(), props)
view.save_image_with_options(target, width, height, 0, 0, 0, bbox.enlarged(1.0, 1.0), False)
