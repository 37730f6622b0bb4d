# Writes one inductor2 PCell of the kit as a static cell into a GDS file, and a
# small Tcl file with the positions and metal of its two pins for the Magic script.
# Run as: klayout -zz -rd cell=NAME -rd w=8u -rd s=2.1u -rd d=66u -rd nr=1 -rd out=FILE.gds -r layout/spiral_pcell.py
import os
import re
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "src"))
from boa_phase.sg13g2.inductor import check_geometry


def fail(message):
    # klayout -r ends with exit code 0 on SystemExit(text), so print and exit 1
    print(message, file=sys.stderr)
    sys.exit(1)


PIN_LAYERS = {(134, 2): "metal7", (126, 2): "metal6"}
IND_TEXT = (27, 25)
TEXT = (63, 0)


# the PCell quietly grows a diameter below its minimum, so refuse it here
def metres(text):
    if not text.endswith("u"):
        fail("spiral_pcell: %s is not a length in um such as 8u" % text)
    return float(text[:-1]) * 1e-6


try:
    check_geometry(metres(w), metres(s), metres(d), int(nr))
except ValueError as error:
    fail("spiral_pcell: %s" % error)

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    fail("spiral_pcell: the kit's PCell library SG13_dev is not loaded (KLAYOUT_PATH)")

params = {"w": w, "s": s, "d": d, "nr_r": int(nr)}
variant = layout.create_cell("inductor2", "SG13_dev", params)
if variant is None:
    fail("spiral_pcell: inductor2 PCell not found")
estimate = variant.pcell_parameters_by_name()

# Our extraction reads the geometry from the PCell's label, which prints w and s to
# 0.1 um and d to 0.01 um, so refuse a geometry that the label does not carry exactly.
labels = [shape.text.string for shape in variant.shapes(layout.layer(*TEXT)).each()
          if shape.is_text() and "turns=" in shape.text.string]
if len(labels) != 1:
    fail("spiral_pcell: the PCell drew %d geometry labels, not one" % len(labels))
printed = dict(re.findall(r"(width|space|diameter|turns)=(\S+)", labels[0]))
for key, word, text in (("width", "w", w), ("space", "s", s), ("diameter", "d", d)):
    if key not in printed or abs(float(printed[key]) - metres(text) * 1e6) > 1e-6:
        fail("spiral_pcell: %s=%s cannot be carried by the PCell's label, which prints %s=%s"
             % (word, text, key, printed.get(key)))
if printed.get("turns") != str(int(nr)):
    fail("spiral_pcell: nr_r=%s cannot be carried by the PCell's label, which prints turns=%s" % (nr, printed.get("turns")))

# make the variant a plain cell with our own name
static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
static.name = cell + "_pcell"
layout.delete_cell(variant.cell_index())

# pins: the IND texts name them, the pin rectangles under them give the metal
texts = {}
for shape in static.shapes(layout.layer(*IND_TEXT)).each():
    if shape.is_text():
        texts[shape.text.string] = shape.dtext.position()
pins = []
for name in ("LA", "LB"):
    if name not in texts:
        fail("spiral_pcell: the PCell has no %s text" % name)
    found = None
    for pair, metal in PIN_LAYERS.items():
        for shape in static.shapes(layout.layer(*pair)).each():
            if shape.dbbox().contains(texts[name]):
                found = (metal, shape.dbbox())
    if found is None:
        fail("spiral_pcell: no pin rectangle under %s" % name)
    pins.append((name, found[0], found[1]))

with open(out.replace(".gds", "_pins.tcl"), "w") as tcl:
    tcl.write("# written by layout/spiral_pcell.py\n")
    for name, metal, box in pins:
        tcl.write("set pin(%s) {%s %.3f %.3f %.3f %.3f}\n" % (name, metal, box.left, box.bottom, box.right, box.top))

print("pcell %s w=%s s=%s d=%s nr_r=%s bbox=%s lEstim=%s rEstim=%s" % (
    static.name, w, s, d, nr, static.dbbox(), estimate["lEstim"], estimate["rEstim"]))
layout.write(out)
