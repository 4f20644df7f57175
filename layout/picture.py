# Core layout picture
# Run inside KLayout: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG

import os

import pya

WIDTH = 1000
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# load the layout with the kit's colours
print(f"picture: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYERS)
view.max_hier()

# hide labels, grid and implants so that devices and wiring stand out
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
hidden = {(93, 44), (94, 20), (95, 20), (86, 20), (235, 4), (125, 44)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
        view.set_layer_properties(layers, node)
    layers.next()

# write the picture at the layout's own aspect ratio
box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
view.zoom_fit()
view.save_image_with_options(png, WIDTH, height, 0, 1, 0, pya.DBox(), False)
print(f"picture: wrote {png}, {os.path.getsize(png) // 1024} kB")
