# Draws a block's GDS to PNG with chosen nets in colour, traced through the metal stack.
# python3 layout/plot.py GDS PNG "label:net,net" ...
import sys

import klayout.db as db
import klayout.lay as lay

# METAL STACK
# (drawing, text, pin) of each conductor, lowest first, and the cuts between neighbours
CONDUCTORS = [
    ("gatpoly", (5, 0), None, None),
    ("metal1", (8, 0), (8, 25), (8, 2)),
    ("metal2", (10, 0), (10, 25), (10, 2)),
    ("metal3", (30, 0), (30, 25), (30, 2)),
    ("metal4", (50, 0), (50, 25), (50, 2)),
    ("metal5", (67, 0), (67, 25), (67, 2)),
    ("mim", (36, 0), None, None),
    ("topmetal1", (126, 0), (126, 25), (126, 2)),
    ("topmetal2", (134, 0), (134, 25), (134, 2)),
]
CUTS = [
    ("gatpoly", (6, 0), "metal1"),
    ("metal1", (19, 0), "metal2"),
    ("metal2", (29, 0), "metal3"),
    ("metal3", (49, 0), "metal4"),
    ("metal4", (66, 0), "metal5"),
    ("metal5", (125, 0), "topmetal1"),
    ("mim", (129, 0), "topmetal1"),
    ("topmetal1", (133, 0), "topmetal2"),
]
PALETTE = ["#d62728", "#1f77b4", "#ff7f0e", "#2ca02c", "#9467bd", "#8c564b", "#e377c2",
           "#17becf", "#bcbd22", "#393b79", "#637939"]

if len(sys.argv) < 4:
    sys.exit('plot: usage: plot.py GDS PNG "label:net,net" ...')
gds, png = sys.argv[1], sys.argv[2]
groups = []
for argument in sys.argv[3:]:
    label, _, nets = argument.partition(":")
    groups.append((label, [net for net in nets.split(",") if net]))

layout = db.Layout()
try:
    layout.read(gds)
except RuntimeError as error:
    sys.exit(f"plot: {error}")
top = layout.top_cell()

# NET TRACING
netlister = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
layers = {}
for name, drawing, text, pin in CONDUCTORS:
    layers[name] = netlister.make_layer(layout.layer(*drawing), name)
    netlister.connect(layers[name])
    for extra, kind in ((text, "text"), (pin, "pin")):
        if extra is None:
            continue
        index = layout.find_layer(*extra)
        if index is None:
            continue
        if kind == "text":
            labels = netlister.make_text_layer(index, name + "_text")
        else:
            labels = netlister.make_layer(index, name + "_pin")
        netlister.connect(layers[name], labels)
for lower, cut, upper in CUTS:
    via = netlister.make_layer(layout.layer(*cut), f"via_{lower}")
    netlister.connect(layers[lower], via)
    netlister.connect(via, layers[upper])
netlister.extract_netlist()
circuit = netlister.netlist().circuit_by_name(top.name)
named = {net.name: net for net in circuit.each_net() if net.name}

# PICTURE
# Everything drawn goes in light grey, then each group of nets in its colour on top.
picture = db.Layout()
picture.dbu = layout.dbu
sheet = picture.create_cell(top.name)
background = picture.layer(1000, 0)
for name, drawing, _, _ in CONDUCTORS + [("activ", (1, 0), None, None)]:
    index = layout.find_layer(*drawing)
    if index is not None:
        sheet.shapes(background).insert(db.Region(top.begin_shapes_rec(index)))

missing = []
colours = []
for number, (label, nets) in enumerate(groups):
    target = picture.layer(1001 + number, 0)
    colours.append((target, PALETTE[number % len(PALETTE)], label))
    for net in nets:
        if net not in named:
            missing.append(net)
            continue
        for name in layers:
            sheet.shapes(target).insert(netlister.shapes_of_net(named[net], layers[name], True))
if missing:
    sys.exit(f"plot: no net named {', '.join(missing)} in {gds}")

# LEGEND
# A swatch and a name for each group, right of the block, so that no label covers the drawing.
box = sheet.bbox()
size = max(box.height() // 40, 1)
x = box.right + 4 * size
legend = picture.layer(2000, 0)
for number, (target, colour, label) in enumerate(colours):
    y = box.top - (number + 1) * 2 * size
    sheet.shapes(target).insert(db.Box(x, y, x + size, y + size))
    text = db.TextGenerator.default_generator().text(label, picture.dbu, size * picture.dbu)
    sheet.shapes(legend).insert(text.moved(x + 2 * size, y))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.show_layout(picture, False)
view.clear_layers()

def add(index, fill, frame, pattern):
    node = lay.LayerPropertiesNode()
    node.source = f"{picture.get_info(index).layer}/0@1"
    node.fill_color = int(fill[1:], 16)
    node.frame_color = int(frame[1:], 16)
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)

add(background, "#e4e4e4", "#c8c8c8", 0)
for target, colour, _ in colours:
    add(target, colour, colour, 0)
add(legend, "#000000", "#000000", 1)
view.max_hier()
view.zoom_fit()
width = 1600
height = max(400, int(width * box.height() / max(box.width() * 1.25, 1)))
view.save_image(png, width, min(height, 1600))
print(f"plot: wrote {png}, {box.width() * layout.dbu:.1f} by {box.height() * layout.dbu:.1f} um")
