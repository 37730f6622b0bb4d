# Prepares a layout for our extraction: flattens the top cell, cuts the TopMetal2
# of every spiral at its electrical midpoint so that Magic sees its two halves as
# two nets, labels both pins of every spiral for the netlist builder, and removes
# the nofill layers, which Magic would read as obstructions that hide the fringe.
# Every spiral is also written alone (its own shapes, cut and labelled the same way),
# so that Magic's capacitance of the spiral metal itself can be told from its wiring.
# Run as: klayout -zz -rd gds=IN.gds -rd cell=TOP -rd out=FOLDER -r layout/pex_cut.py
# It writes FOLDER/cut.gds, FOLDER/alone_L<n>.gds and FOLDER/spirals.txt (one line a
# spiral: name, cell, geometry).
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
NOFILL_DATATYPE = 23
# the PCell's label, with w and s to 0.1 um and d to 0.01 um
LABEL = re.compile(r"\s*width=(\S+)\n\s*space=(\S+)\n\s*diameter=(\S+)\n\s*turns=(\S+)\s*")
LABEL_FORMATS = ("%.1f", "%.1f", "%.2f", "%d")
DECIMAL = re.compile(r"[0-9]+(\.[0-9]+)?")
# half the PCell's 5 nm grid
WIDTH_TOLERANCE = 0.0025

layout = pya.Layout()
layout.read(gds)
top = layout.cell(cell)
if top is None:
    fail("pex_cut: no cell %s in %s" % (cell, gds))

def layer(pair):
    return layout.layer(pair[0], pair[1])


def label_geometry(child_name, texts):
    """w, s and d in um as the label prints them (trailing zeros dropped), and the turns."""
    labels = [text for text in texts if "turns=" in text]
    if len(labels) != 1:
        fail("pex_cut: spiral %s has %d geometry labels, not one" % (child_name, len(labels)))
    match = LABEL.fullmatch(labels[0])
    if match is None:
        fail("pex_cut: spiral %s has a garbled geometry label %r" % (child_name, labels[0]))
    # only a number that prints back to the same text is taken
    words = match.groups()
    for word, form in zip(words, LABEL_FORMATS):
        if not DECIMAL.fullmatch(word) or form % float(word) != word:
            fail("pex_cut: spiral %s has a garbled geometry label %r" % (child_name, labels[0]))
    width, space, diameter = (word.rstrip("0").rstrip(".") for word in words[:3])
    return {"width": width, "space": space, "diameter": diameter, "turns": words[3]}

# find the spirals before flattening
records = []
for instance in top.each_inst():
    child = instance.cell
    texts = [shape.text.string for shape in child.shapes(layer(TEXT)).each() if shape.is_text()]
    if not any("turns=" in text for text in texts):
        continue
    values = label_geometry(child.name, texts)
    pins = {}
    for shape in child.shapes(layer(IND_TEXT)).each():
        if shape.is_text() and shape.text.string in ("LA", "LB"):
            position = shape.dtext.position()
            for pin_layer, text_layer in PIN_TEXT_LAYERS.items():
                for rectangle in child.shapes(layer(pin_layer)).each():
                    if rectangle.dbbox().contains(position):
                        pins[shape.text.string] = (text_layer, position)
    if set(pins) != {"LA", "LB"}:
        fail("pex_cut: spiral %s has no LA and LB pin texts" % child.name)
    records.append((instance.dcplx_trans, child, child.dbbox(), pya.Region(child.begin_shapes_rec(layer(TOPMETAL2))).merged(), values, pins))

if not records:
    fail("pex_cut: %s holds no spiral" % cell)


def remove_nofill(target):
    """Clears the nofill layers of a layout and returns those that held shapes."""
    removed = []
    for index in target.layer_indexes():
        info = target.get_info(index)
        if info.datatype == NOFILL_DATATYPE:
            if any(not each.shapes(index).is_empty() for each in target.each_cell()):
                removed.append((info.layer, info.datatype))
            target.clear_layer(index)
    return removed


def write_alone(name, child, child_cut, pins):
    """The spiral's own shapes, flattened, cut and labelled as in the whole layout, in its own file."""
    alone = pya.Layout()
    alone.dbu = layout.dbu
    cell_alone = alone.create_cell("alone_" + name)
    cell_alone.copy_tree(child)
    cell_alone.flatten(True)
    remove_nofill(alone)
    # the PCell's own texts go, as in the whole layout
    for index in alone.layer_indexes():
        texts = [shape for shape in cell_alone.shapes(index).each() if shape.is_text()]
        for shape in texts:
            cell_alone.shapes(index).erase(shape)
    metal_layer = alone.layer(TOPMETAL2[0], TOPMETAL2[1])
    metal = pya.Region(cell_alone.shapes(metal_layer)) - pya.Region(child_cut.to_itype(alone.dbu))
    cell_alone.shapes(metal_layer).clear()
    cell_alone.shapes(metal_layer).insert(metal)
    for pin, (text_layer, position) in pins.items():
        cell_alone.shapes(alone.layer(text_layer[0], text_layer[1])).insert(
            pya.DText("%s_%s" % (name, pin), pya.DTrans(position)))
    alone.write("%s/alone_%s.gds" % (out, name))


# each spiral's cut, found on its own metal, and the spiral alone in its own file
cuts = []
lines = []
for index, (trans, child, box, child_metal, values, pins) in enumerate(records, start=1):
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
        fail("pex_cut: spiral %s does not cross its axis" % child.name)
    if turns % 2:
        low, high = crossings[-2], crossings[-1]
    else:
        low, high = crossings[0], crossings[1]
    if abs((high - low) - width) > WIDTH_TOLERANCE:
        fail("pex_cut: spiral %s cut is %.4f um across, not the width %s um of its label" % (child.name, high - low, values["width"]))
    child_cut = pya.DBox(-0.5, low - 0.5, 0.5, high + 0.5)
    write_alone(name, child, child_cut, pins)
    cuts.append((name, trans, child_cut, pins))
    lines.append("%s %s w=%su s=%su d=%su nr_r=%d\n" % (
        name, child.name, values["width"], values["space"], values["diameter"], turns))

# A subcell's labels would become labels of the flat cell, and Magic joins every net
# that carries one name (the heads R1 and R2 of each rppd), so only the top's stay.
for each in layout.each_cell():
    if each.cell_index() != top.cell_index():
        for index in layout.layer_indexes():
            texts = [shape for shape in each.shapes(index).each() if shape.is_text()]
            for shape in texts:
                each.shapes(index).erase(shape)

top.flatten(True)
metal2 = pya.Region(top.begin_shapes_rec(layer(TOPMETAL2)))
for name, trans, child_cut, pins in cuts:
    metal2 -= pya.Region((trans * child_cut).to_itype(layout.dbu))
    for pin, (text_layer, position) in pins.items():
        top.shapes(layer(text_layer)).insert(pya.DText("%s_%s" % (name, pin), pya.DTrans(trans * position)))
with open(out + "/spirals.txt", "w") as report:
    report.writelines(lines)

# nofill layers only steer the fill, and Magic reads them as obstructions
removed = remove_nofill(layout)
print("pex_cut: removed the nofill layers %s" % (" ".join("%d/%d" % pair for pair in sorted(removed)) or "(none drawn)"))

top.shapes(layer(TOPMETAL2)).clear()
top.shapes(layer(TOPMETAL2)).insert(metal2)
top.name = "flat"
layout.write(out + "/cut.gds")
