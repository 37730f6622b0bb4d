"""xschem schematics of a topology's subcircuit, drawn with xschem's own ideal R, L and C.

Every element terminal carries a net label instead of a drawn wire, so the drawing is a
plain grid. Column k holds element 2k above element 2k + 1, which for the package's
topologies puts each plus-half element above its mirror image, and after ten columns
the grid goes on below. The ports sit in a column on the left in the order inp inn ip
in qp qn, and xschem names the subcircuit after the file.
"""
import math
import re
from pathlib import Path

from .topology import PINS

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
SYMBOLS = {"R": "devices/res.sym", "L": "devices/ind.sym", "C": "devices/capa.sym"}
PORT = "devices/iopin.sym"
LABEL = "devices/lab_pin.sym"

# the devices symbols print m=@m, so every instance brings its own format
FORMAT = '"@name @pinlist @value"'

# grid
PITCH_X = 240
PITCH_Y = 160
ROWS = 2
COLUMNS = 10
PORT_X = -240
PORT_PITCH = 40
PIN_OFFSET = 30

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")
NODE = re.compile(r"[A-Za-z0-9_]+$")


def write(topology, values, name, path):
    """Writes the .sch of the topology at the given values and returns its path.

    path is the .sch file, whose stem must be name, or a folder that gets name.sch.
    Nothing is written when the topology or the values are refused (ValueError).
    """
    target = Path(path)
    if target.is_dir():
        target = target / (name + ".sch")
    if not NAME.match(name):
        raise ValueError("%r is not a subcircuit name" % name)
    if target.suffix != ".sch" or target.stem != name:
        raise ValueError("%s: xschem names the subcircuit after the file, so it must be %s.sch" % (target, name))

    text = _text(topology, values)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


def _text(topology, values):
    _check(topology, values)
    lines = [HEADER]
    lines.append("T {%s} %d %d 0 0 0.4 0.4 {}" % (_escape(topology.title), PORT_X, -PITCH_Y))

    # ports
    for number, pin in enumerate(PINS, start=1):
        lines.append("C {%s} %d %d 0 1 {name=p%d lab=%s sim_pinnumber=%d}"
                     % (PORT, PORT_X, number * PORT_PITCH - PITCH_Y // 2, number, pin, number))

    # elements, each with a label on both terminals
    label = 0
    for index, element in enumerate(topology.elements):
        band, slot = divmod(index, ROWS * COLUMNS)
        column, row = divmod(slot, ROWS)
        x = column * PITCH_X
        y = (band * ROWS + row) * PITCH_Y
        lines.append("C {%s} %d %d 0 0 {name=%s\nvalue=%s\nformat=%s\n}"
                     % (SYMBOLS[element.kind], x, y, element.name, _number(values[element.value]), FORMAT))
        for node, offset in ((element.a, -PIN_OFFSET), (element.b, PIN_OFFSET)):
            label += 1
            lines.append("C {%s} %d %d 0 0 {name=l%d lab=%s}" % (LABEL, x, y + offset, label, node))
    return "\n".join(lines) + "\n"


def _check(topology, values):
    names = set()
    for element in topology.elements:
        if element.kind not in SYMBOLS:
            raise ValueError("%s: element %s has the unknown kind %r" % (topology.name, element.name, element.kind))
        if not NAME.match(element.name) or element.name[0].upper() != element.kind:
            raise ValueError("%s: %r is not a SPICE name for a %s" % (topology.name, element.name, element.kind))
        if element.name.lower() in names:
            raise ValueError("%s: two elements are named %s" % (topology.name, element.name))
        names.add(element.name.lower())
        for node in (element.a, element.b):
            if not NODE.match(node):
                raise ValueError("%s: element %s has the node %r, which xschem cannot label"
                                 % (topology.name, element.name, node))
        if element.a == element.b:
            raise ValueError("%s: element %s has both ends on %s" % (topology.name, element.name, element.a))
    used = {node for element in topology.elements for node in (element.a, element.b)}
    unused = [pin for pin in PINS if pin not in used]
    if unused:
        raise ValueError("%s: no element reaches %s" % (topology.name, ", ".join(unused)))

    topology.check_values(values)
    for name in topology.values:
        try:
            number = float(values[name])
        except TypeError:
            raise ValueError("%s: %s=%r is not a single value" % (topology.name, name, values[name]))
        if not math.isfinite(number):
            raise ValueError("%s: %s=%r is not finite" % (topology.name, name, values[name]))


def _number(value):
    return "%.12g" % float(value)


def _escape(text):
    return re.sub(r"([{}\\])", r"\\\1", text)
