import math

import pya

# Run as: klayout -zz -r layout/core_picture.py -rd output=FILE -rd gds="A.gds B.gds ..." [-rd pixels=N]
LAYERS = {
    (1, 0): ("#00cc66", "Activ"),
    (31, 0): ("#ffaa00", "NWell"),
    (5, 0): ("#ff0000", "GatPoly"),
    (8, 0): ("#0000ff", "Metal1"),
    (10, 0): ("#cc00cc", "Metal2"),
    (30, 0): ("#00aaaa", "Metal3"),
    (50, 0): ("#888800", "Metal4"),
}
ANNOTATION = (1000, 0)  # names and scale bar, in this picture only
MASK = (1001, 0)
FONT = 2  # KLayout's own sans-serif stroke font, scaled with the drawing
IMAGE_WIDTH = 1600


def scale_length(width):
    """A round length near a fifth of the picture's width."""
    target = width / 5
    decade = 10 ** math.floor(math.log10(target))
    return max(step * decade for step in (1, 2, 5) if step * decade <= target)


files = gds.split()
if not files:
    raise RuntimeError("core_picture: no GDS file given")

# BLOCKS
parts = []
for path in files:
    part = pya.Layout()
    part.read(path)
    parts.append(part)

layout = pya.Layout()
layout.dbu = min(part.dbu for part in parts)
top = layout.create_cell("core")
annotation = layout.layer(*ANNOTATION)
mask = layout.layer(*MASK)


def label(words, left, bottom, height):
    text = pya.DText(words, pya.DTrans(pya.DVector(left, bottom)))
    text.size = height
    text.font = FONT
    text.halign = pya.HAlign.HAlignLeft
    text.valign = pya.VAlign.VAlignBottom
    top.shapes(annotation).insert(text)
    # KLayout marks a text's origin with a dot, which reads as a decimal point, so a white
    # square drawn over the text hides it. The first glyph starts a fifth of a height to the right.
    top.shapes(mask).insert(pya.DBox(left, bottom, left, bottom).enlarged(0.05 * height, 0.05 * height))


cells = []
for part in parts:
    source = part.top_cell()
    cell = layout.create_cell(source.name)
    cell.copy_tree(source)
    cells.append(cell)
width = max(cell.dbbox().width() for cell in cells)
text_height = width / 50
gap = 2 * text_height

# STACK, EACH BLOCK UNDER ITS NAME
y = 0.0
for cell in cells:
    label(cell.name, 0.0, y, text_height)
    y -= 0.6 * text_height
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(-box.left, y - box.top)))
    y -= box.height() + gap

# SCALE BAR
length = scale_length(width)
bar_height = text_height / 3
bar = pya.Region(pya.Box(0, round((y - bar_height) / layout.dbu), round(length / layout.dbu), round(y / layout.dbu)))
top.shapes(annotation).insert(bar)
label(f"{length:g} um", length + text_height, y - bar_height, text_height)

# PICTURE
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("apply-text-trans", "true")
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.select_cell(view.cellview(index).layout().cell("core").cell_index(), index)


def show(source, color, pattern, name):
    node = pya.LayerPropertiesNode()
    node.source = f"{source[0]}/{source[1]}@1"
    node.fill_color = color
    node.frame_color = color
    node.dither_pattern = pattern
    node.name = name
    view.insert_layer(view.end_layers(), node)


for source, (color, name) in LAYERS.items():
    show(source, int(color[1:], 16), 2, name)
show(ANNOTATION, 0x000000, 0, "names and scale")
show(MASK, 0xffffff, 0, "text origins")
view.max_hier()

# A text's box is its origin, so the frame adds the height of the first name.
frame = top.dbbox() + pya.DPoint(0.0, 1.2 * text_height)
frame = frame.enlarged(text_height, text_height)
image_width = int(globals().get("pixels", IMAGE_WIDTH))
height = round(image_width * frame.height() / frame.width())
view.zoom_box(frame)
view.save_image(output, image_width, height)
names = ", ".join(cell.name for cell in cells)
print(f"core_picture: {names}; {image_width} x {height} pixels, scale bar {length:g} um")
