# Layout picture of a drawn block
import sys

import klayout.lay as lay

# layers shown, bottom first, with their colours
LAYERS = [
    ("dnwell", 64, 18, 0xeef4ff),
    ("nwell", 64, 20, 0xd8e8ff),
    ("diff", 65, 20, 0x30a030),
    ("tap", 65, 44, 0x80c080),
    ("poly", 66, 20, 0xd03030),
    ("li", 67, 20, 0x9060c0),
    ("met1", 68, 20, 0x3070e0),
    ("met2", 69, 20, 0xe09020),
    ("met3", 70, 20, 0x20b0b0),
    ("met4", 71, 20, 0xb03090),
    ("capm", 89, 44, 0x602060),
    ("rpm", 86, 20, 0x808080),
]

gds, png = sys.argv[1], sys.argv[2]
print(f"picture.py: rendering {gds}")

# load the layout with only the listed layers
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, False)
view.clear_layers()
for name, layer, datatype, colour in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    view.insert_layer(view.end_layers(), node)

# fit the whole cell and write the picture
view.max_hier()
view.zoom_fit()
bbox = view.active_cellview().cell.dbbox()
view.save_image(png, 480, int(480 * bbox.height() / bbox.width()))
print(f"picture.py: wrote {png}")
