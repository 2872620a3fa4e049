"""Generates doc/core_layout.png, the drawn core leaves side by side, from build/layout/*.gds.

Run from the project's root after `make layout`:
    klayout -zz -r scripts/core_layout_png.py
"""
import os

import pya

CELLS = {
    # cell: lower-left corner in the picture, um
    "bg_rarray": (0.0, 0.0),
    "bg_qarray": (4.0, -46.0),
    "amp_pair": (60.0, -38.0),
}
SHOWN = {"nwell", "diff", "tap", "poly", "li1", "met1", "met2", "met3"}

kit = os.environ.get("PDK_ROOT", "/opt/pdk")
picture = pya.Layout()
top = picture.create_cell("core")

for name, (x, y) in CELLS.items():
    source = pya.Layout()
    source.read(f"build/layout/{name}.gds")
    cell = picture.create_cell(name)
    cell.copy_tree(source.top_cell())
    box = cell.dbbox()
    shift = pya.DTrans(x - box.left, y - box.bottom)
    top.insert(pya.DCellInstArray(cell.cell_index(), shift))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(picture, True)
view.load_layer_props(f"{kit}/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.max_hier()

# drawing layers only, so implants and markers do not hide the devices
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = props.name.split(".")[0].split(" ")[0].lower() in SHOWN and "drawing" in props.name
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image("doc/core_layout.png", 1000, 760)
print("wrote doc/core_layout.png")
