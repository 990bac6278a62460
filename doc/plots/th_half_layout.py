import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/th_pair.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/th_half_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1400

# drawn layers of the kit, bottom to top: GDS layer, datatype, colour
layers = [
    (64, 20, 0x9fc5e8),
    (65, 20, 0x6aa84f),
    (65, 44, 0x38761d),
    (66, 20, 0xcc0000),
    (67, 20, 0xb4a7d6),
    (68, 20, 0x3d85c6),
    (69, 20, 0xe69138),
    (70, 20, 0x8e7cc3),
    (89, 44, 0xf1c232),
    (71, 20, 0x76a5af),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour in layers:
    props = lay.LayerProperties()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
box = view.box()
height = max(200, int(width * box.height() / box.width()))
view.save_image_with_options(target, width, height, 0, 0, 0, db.DBox(), True)
