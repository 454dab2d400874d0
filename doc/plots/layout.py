# ----------------------------------------------------------------------
# layout.py  PNG view of one drawn cell
# ----------------------------------------------------------------------
# Usage: $PYTHON_EXE doc/plots/layout.py CELL.gds LAYERS.lyp CELL.png

import sys

import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: layout.py CELL.gds LAYERS.lyp CELL.png")
gds, layer_properties, png = sys.argv[1:]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()

# metal2 and metal3 hatched and port labels hollow, so that the fingers
# stay visible
hatched = {(69, 20), (70, 20)}
hollow = {(68, 5), (69, 5), (70, 5)}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    layer = (node.source_layer, node.source_datatype)
    if layer in hatched:
        node.dither_pattern = 8
    elif layer in hollow:
        node.dither_pattern = 1
    iterator.next()
view.zoom_fit()
view.save_image(png, 720, 720)
