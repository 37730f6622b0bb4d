# Prepares a layout for our extraction: flattens the top cell, cuts the TopMetal2
# of every spiral at its electrical midpoint so that Magic sees its two halves as
# two nets, and labels both pins of every spiral for the netlist builder.
# Run as: klayout -zz -rd gds=IN.gds -rd cell=TOP -rd out=FOLDER -r layout/pex_cut.py
# It writes FOLDER/cut.gds and FOLDER/spirals.txt (one line a spiral: name, cell, geometry).
import re
import sys

import pya


def fail(message):
    # klayout -r ends with exit code 0 on SystemExit(text), so print and exit 1
    print(message, file=sys.stderr)
    sys.exit(1)

TOPMETAL2 = (134, 0)
TOPMETAL1 = (126, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
PIN_TEXT_LAYERS = {(134, 2): (134, 25), (126, 2): (126, 25)}
TEXT = (63, 0)

layout = pya.Layout()
layout.read(gds)
top = layout.cell(cell)
if top is None:
    fail("pex_cut: no cell %s in %s" % (cell, gds))

def layer(pair):
    return layout.layer(pair[0], pair[1])

# find the spirals before flattening
records = []
for instance in top.each_inst():
    child = instance.cell
    texts = [shape.text.string for shape in child.shapes(layer(TEXT)).each() if shape.is_text()]
    geometry = [t for t in texts if "turns=" in t]
    if not geometry:
        continue
    values = dict(re.findall(r"(width|space|diameter|turns)=([0-9.]+)", geometry[0]))
    pins = {}
    for shape in child.shapes(layer(IND_TEXT)).each():
        if shape.is_text() and shape.text.string in ("LA", "LB"):
            position = shape.dtext.position()
            for pin_layer, text_layer in PIN_TEXT_LAYERS.items():
                for rectangle in child.shapes(layer(pin_layer)).each():
                    if rectangle.dbbox().contains(position):
                        pins[shape.text.string] = (text_layer, instance.dcplx_trans * position)
    if set(pins) != {"LA", "LB"}:
        fail("pex_cut: spiral %s has no LA and LB pin texts" % child.name)
    records.append((instance.dcplx_trans, child.name, child.dbbox(), pya.Region(child.begin_shapes_rec(layer(TOPMETAL2))).merged(), values, pins))

if not records:
    fail("pex_cut: %s holds no spiral" % cell)

top.flatten(True)
metal2 = pya.Region(top.begin_shapes_rec(layer(TOPMETAL2)))
report = open(out + "/spirals.txt", "w")
for index, (trans, child_name, box, child_metal, values, pins) in enumerate(records, start=1):
    name = "L%d" % index
    width = float(values["width"])
    turns = int(values["turns"])
    # the path crosses the symmetry axis at its midpoint on the top side for
    # an odd count of turns and on the outer bottom side for an even count
    axis = pya.DEdge(pya.DPoint(0, box.bottom), pya.DPoint(0, box.top))
    crossings = []
    for edge in child_metal.edges().each():
        edge = edge.to_dtype(layout.dbu)
        if edge.intersects(axis) and not edge.is_parallel(axis):
            crossings.append(edge.intersection_point(axis).y)
    crossings.sort()
    if len(crossings) < 2:
        fail("pex_cut: spiral %s does not cross its axis" % child_name)
    if turns % 2:
        low, high = crossings[-2], crossings[-1]
    else:
        low, high = crossings[0], crossings[1]
    if abs((high - low) - width) > 0.02:
        fail("pex_cut: spiral %s cut is %.3f um across, not the width %.3f um" % (child_name, high - low, width))
    cut = trans * pya.DBox(-0.5, low - 0.5, 0.5, high + 0.5)
    metal2 -= pya.Region(cut.to_itype(layout.dbu))
    for pin, (text_layer, position) in pins.items():
        top.shapes(layer(text_layer)).insert(pya.DText("%s_%s" % (name, pin), pya.DTrans(position)))
    report.write("%s %s w=%gu s=%gu d=%gu nr_r=%d\n" % (
        name, child_name, width, float(values["space"]), float(values["diameter"]), turns))
report.close()

top.shapes(layer(TOPMETAL2)).clear()
top.shapes(layer(TOPMETAL2)).insert(metal2)
top.name = "flat"
layout.write(out + "/cut.gds")
