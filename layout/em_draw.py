# Draws the layout of one field solution: a spiral's PCell cell or a feed loop of two TopMetal2
# bars, with an in-plane port under each pin and the ground post that both ports end on.
# Run as: klayout -zz -rd kind=spiral -rd pcell=IN.gds -rd gap=2 -rd out=OUT.gds -r layout/em_draw.py
#     or: klayout -zz -rd kind=feed -rd length=113 -rd width=5 -rd pitch=20 -rd gap=2 -rd out=OUT.gds -r layout/em_draw.py
# It also writes OUT.json with the pins, ports and post in um.
import json
import math
import sys

import pya


def fail(message):
    # klayout -r ends with exit code 0 on SystemExit(text), so print and exit 1
    print(message, file=sys.stderr)
    sys.exit(1)


METALS = {(134, 0): "TopMetal2", (133, 0): "TopVia2", (126, 0): "TopMetal1"}
PIN_LAYERS = {(134, 2): "TopMetal2", (126, 2): "TopMetal1"}
IND_TEXT = (27, 25)
PORT_LAYERS = (201, 202)
POST_LAYER = (260, 0)
# the post's own size in y, and how far it passes the outer pin edges in x
POST_DEPTH = 5.0
POST_OVERHANG = 2.0


def number(name, text, low):
    try:
        value = float(text)
    except (TypeError, ValueError):
        fail("em_draw: %s=%r is not a number" % (name, text))
    if not math.isfinite(value) or value < low:
        fail("em_draw: %s=%s is below %g um" % (name, text, low))
    return value


def given(name):
    value = globals().get(name)
    if value is None:
        fail("em_draw: -rd %s=... is missing" % name)
    return value


layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("em")
gap_um = number("gap", given("gap"), 0.5)
kind_name = given("kind")

# metal and pins, in um
pins = []
if kind_name == "spiral":
    source = pya.Layout()
    source.read(given("pcell"))
    tops = source.top_cells()
    if len(tops) != 1:
        fail("em_draw: %s has %d top cells, not one" % (pcell, len(tops)))
    cell = tops[0]
    for pair in METALS:
        region = pya.Region(cell.begin_shapes_rec(source.layer(*pair)))
        top.shapes(layout.layer(*pair)).insert(region)
    texts = {}
    for shape in cell.shapes(source.layer(*IND_TEXT)).each():
        if shape.is_text():
            texts[shape.text.string] = shape.dtext.position()
    for name in ("LA", "LB"):
        if name not in texts:
            fail("em_draw: the PCell has no %s text" % name)
        found = [(metal, shape.dbbox()) for pair, metal in PIN_LAYERS.items()
                 for shape in cell.shapes(source.layer(*pair)).each() if shape.dbbox().contains(texts[name])]
        if len(found) != 1:
            fail("em_draw: %d pin rectangles under %s, not one" % (len(found), name))
        metal, box = found[0]
        pins.append({"name": name, "metal": metal, "box": [box.left, box.bottom, box.right, box.top]})
elif kind_name == "feed":
    length_um = number("length", given("length"), 10.0)
    width_um = number("width", given("width"), 2.0)
    pitch_um = number("pitch", given("pitch"), width_um + 1.0)
    metal = top.shapes(layout.layer(134, 0))
    for sign, name in ((-1, "LA"), (1, "LB")):
        centre = sign * pitch_um / 2
        box = pya.DBox(centre - width_um / 2, 0, centre + width_um / 2, length_um)
        metal.insert(box)
        pins.append({"name": name, "metal": "TopMetal2", "box": [box.left, 0.0, box.right, width_um]})
    # the joining bar lies across the far ends, inside the bars' length
    metal.insert(pya.DBox(-pitch_um / 2 - width_um / 2, length_um - width_um, pitch_um / 2 + width_um / 2, length_um))
    region = pya.Region(metal)
    region.merge()
    metal.clear()
    metal.insert(region)
else:
    fail("em_draw: kind=%r is neither spiral nor feed" % kind_name)

# The pins must face the post from one side, at the same y, so that one post serves both.
edge = min(pin["box"][1] for pin in pins)
if any(abs(pin["box"][1] - edge) > 1e-6 for pin in pins):
    fail("em_draw: the pins do not start at one y: %s" % pins)

# ports from each pin edge to the post, then the post across both
ports = []
for pin, port_layer in zip(pins, PORT_LAYERS):
    left, _, right, _ = pin["box"]
    box = pya.DBox(left, edge - gap_um, right, edge)
    top.shapes(layout.layer(port_layer, 0)).insert(box)
    ports.append({"name": pin["name"], "layer": port_layer, "metal": pin["metal"],
                  "box": [box.left, box.bottom, box.right, box.top]})
left = min(pin["box"][0] for pin in pins) - POST_OVERHANG
right = max(pin["box"][2] for pin in pins) + POST_OVERHANG
post = pya.DBox(left, edge - gap_um - POST_DEPTH, right, edge - gap_um)
top.shapes(layout.layer(*POST_LAYER)).insert(post)

layout.write(out)
outline = pya.Region(top.begin_shapes_rec(layout.layer(134, 0))) + pya.Region(top.begin_shapes_rec(layout.layer(126, 0)))
extent = outline.bbox().to_dtype(layout.dbu)
with open(out.replace(".gds", ".json"), "w") as handle:
    json.dump({"kind": kind_name, "pins": pins, "ports": ports, "gap_um": gap_um,
               "post": [post.left, post.bottom, post.right, post.top],
               "metal_extent": [extent.left, extent.bottom, extent.right, extent.top]}, handle, indent=1)
print("em_draw: %s %s ports %s post %s" % (kind_name, out, [p["box"] for p in ports], post))
