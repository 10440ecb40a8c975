# Plots a layout (GDS) to a PNG in the kit's KLayout colours: $PYTHON_EXE layout/plot.py GDS PNG [WIDTH]
import os
import sys

import klayout.lay as lay

# implants, cuts and markers only clutter a picture of the whole cell
HIDDEN = {(93, 44), (94, 20), (95, 20), (125, 44), (235, 4), (66, 44), (67, 44), (81, 4), (86, 20), (66, 13)}

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
view.save_image(png, width, int(width * box.height() / box.width()))
