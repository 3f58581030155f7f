import pya

# Run as: klayout -zz -r layout/core_picture.py -rd output=FILE -rd gds="A.gds B.gds ..."
LAYERS = {
    (1, 0): ("#00cc66", "Activ"),
    (31, 0): ("#ffaa00", "NWell"),
    (5, 0): ("#ff0000", "GatPoly"),
    (8, 0): ("#0000ff", "Metal1"),
    (10, 0): ("#cc00cc", "Metal2"),
    (30, 0): ("#00aaaa", "Metal3"),
    (50, 0): ("#888800", "Metal4"),
}

files = gds.split()
layout = pya.Layout()
top = layout.create_cell("core")
y = 0.0
for path in files:
    part = pya.Layout()
    part.read(path)
    source = part.top_cell()
    cell = layout.create_cell(source.name)
    cell.copy_tree(source)
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(-box.left, y - box.top)))
    y -= box.height() + 10.0

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.select_cell(view.cellview(index).layout().cell("core").cell_index(), index)
target = view.cellview(index).layout()
for (layer, datatype), (color, name) in LAYERS.items():
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = int(color[1:], 16)
    node.frame_color = int(color[1:], 16)
    node.dither_pattern = 2
    node.name = name
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(output, 1600, 400)
