"""xschem schematics of a topology's subcircuit, drawn in the network's own shape with xschem's ideal R, L and C.

The elements are read as rows, chains of arms from one input through output nodes to the other input, each arm a
series chain or parallel branches side by side and each Raux a stub from its node out to its Q pin. The ring family's
two rows are drawn as a ring closed at inp and inn, the bridge family's four rows as two pairs of bridges with I above
Q, the plus pair between an inp rail and an inn rail and the minus pair between a second inn rail and an inp rail.
Output pins sit at the top and bottom edges and inputs at the sides, each element's value is printed beside it, and
inner nodes carry labels so that xschem's netlist keeps the topology's node names.

A sizing file of SG13G2 geometry draws the same ring with the kit's rppd and cap_cmim and our spiral symbol. Every
device is turned so that its first pin sits on the element's first node, which puts each cap_cmim's top plate (PLUS)
on its output and its Metal5 bottom plate (MINUS) on its input. A spiral's substrate pin is tied to a vss label on the
side away from its text, rppd takes vss as its body, and the sheet gets a vss port.
"""
import math
import re
import tomllib
from pathlib import Path

from boa_phase.network import topology as topologies
from boa_phase.network.topology import PINS

VERSION = "xschem version=3.4.7 file_version=1.2"
BODY = "G {}\nK {}\nV {}\nS {}\nE {}"
HEADER = "v {%s}\n%s" % (VERSION, BODY)
SYMBOLS = {"R": "devices/res.sym", "L": "devices/ind.sym", "C": "devices/capa.sym"}
PORT = "devices/iopin.sym"
LABEL = "devices/lab_pin.sym"
NET_LABEL = "devices/lab_wire.sym"
UNITS = {"R": "\u03a9", "L": "H", "C": "F"}

# the devices symbols print m=@m, so every instance brings its own format; their own texts are hidden
# because the sheet prints the name and a rounded value beside each element
FORMAT = '"@name @pinlist @value"'

INPUTS = ("inp", "inn")
OUTPUTS = ("ip", "in", "qp", "qn")

# geometry, in xschem units: an element is 60 long, with its terminals 30 from its centre
SLOT = 140          # one element on a row
TERMINAL = 30
JOG = 40            # wire before and after parallel branches
BRANCH = 100        # between parallel branches
REACH = 120         # from a row to the output pins at the top or bottom edge
REACH_STUB = 220    # the same where an output has a stub
ROW_GAP = 200       # between the two rows of a ring or of a bridge pair, besides their parallel branches
PORT_GAP = 80       # from a rail to its input pin
RAIL_GAP = 120      # between the two inn rails of the bridge family
TEXT_SIZE = 0.25
LINE_HEIGHT = 15    # one line at TEXT_SIZE
TEXT_CLEAR = 14     # from a row to the nearer edge of an element's text
TITLE_SIZE = 0.4
TITLE_GAP = 90      # from the top edge to the title

# SG13G2 devices
KIT = "sg13g2"
KIT_SYMBOLS = {"R": "sg13g2_pr/rppd.sym", "C": "sg13g2_pr/cap_cmim.sym", "L": "spiral.sym"}
GEOMETRY = {"R": ("w", "l"), "C": ("w", "l"), "L": ("w", "s", "d", "nr_r")}
WHOLE = ("nr_r",)
FIRST_PIN = (0, -TERMINAL)          # the first pin of every symbol here, unturned
SUBSTRATE_PIN = {"L": (30, 30)}     # spiral.sym's sub; rppd takes its substrate as the body attribute
SUBSTRATE_REACH = 30
VSS = "vss"
VSS_DROP = 80       # from the inp pin down to the vss pin
VSS_WIRE = 40

# the kit's formats carry m=@m, which no subcircuit of ours may have
FORMATS = {"R": '"@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"',
           "C": '"@spiceprefix@name @pinlist @model w=@w l=@l"'}

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")
NODE = re.compile(r"[A-Za-z0-9_]+$")


def write(topology, values, name, path, origin=None):
    """Writes the .sch of the topology at the given values and returns its path.

    path is the .sch file, whose stem must be name, or a folder that gets name.sch. origin, when given, is the
    line that says what wrote the file. Nothing is written when the topology or the values are refused (ValueError).
    """
    target = _target(name, path)
    text = _text(topology, values, origin)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


def write_sized(sizing, name, path, origin=None):
    """Writes the .sch of a sizing file's SG13G2 geometry (a path or a Sizing) and returns its path, as write does."""
    target = _target(name, path)
    if not isinstance(sizing, Sizing):
        sizing = read_sizing(sizing)
    text = _device_text(sizing, origin)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


def _target(name, path):
    target = Path(path)
    if target.is_dir():
        target = target / (name + ".sch")
    if not NAME.match(name):
        raise ValueError("%r is not a subcircuit name" % name)
    if target.suffix != ".sch" or target.stem != name:
        raise ValueError("%s: xschem names the subcircuit after the file, so it must be %s.sch" % (target, name))
    return target


def _text(topology, values, origin=None):
    _check(topology, values)
    rows = _rows(topology)
    stubbed = any(stub for row in rows for _, stub in row.outputs.values())
    sheet = _Sheet(values, REACH_STUB if stubbed else REACH)
    if topology.family == "ring":
        _draw_ring(sheet, topology, rows)
    elif topology.family == "bridge":
        _draw_bridges(sheet, topology, rows)
    else:
        raise ValueError("%s: no drawing for the family %r" % (topology.name, topology.family))
    return sheet.source(topology.title, origin)


def _device_text(sizing, origin=None):
    design = sizing.topology
    _check_structure(design)
    if design.family != "ring":
        raise ValueError("%s: devices are drawn on the ring family only, not on %r" % (design.name, design.family))
    rows = _rows(design)
    stubbed = any(stub for row in rows for _, stub in row.outputs.values())
    sheet = _Sheet(None, REACH_STUB if stubbed else REACH, _devices(sizing))
    _draw_ring(sheet, design, rows)
    _draw_vss(sheet, ROW_GAP + sum(row.depth for row in rows))
    return sheet.source("%s on SG13G2 devices, from %s" % (design.title, sizing.path.name), origin)


# sizing files

class Sizing:
    """The drawn geometry of a sizing file: {value name: {key: number in um}} for every value of its topology."""

    def __init__(self, path, topology, geometry):
        self.path = Path(path)
        self.topology = topology
        self.geometry = geometry


def read_sizing(path):
    """The SG13G2 geometry of a sizing file, or a ValueError that names the file and what is wrong with it."""
    path = Path(path)

    def refuse(reason):
        raise ValueError("%s: %s" % (path, reason))

    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        refuse("cannot be read (%s)" % (error.strerror or error))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        refuse("is not TOML (%s)" % error)

    name = data.get("topology")
    if not isinstance(name, str) or name not in topologies.TOPOLOGIES:
        refuse("topology = %r is no topology of the package" % (name,))
    design = topologies.get(name)
    if data.get("elements") != KIT:
        refuse("elements = %r, but drawn geometry is only read for %r" % (data.get("elements"), KIT))
    tables = data.get("geometry")
    if not isinstance(tables, dict):
        refuse("has no [geometry] tables")

    kinds = {element.value: element.kind for element in design.elements}
    undrawn = sorted({kind for kind in kinds.values() if kind not in GEOMETRY})
    if undrawn:
        refuse("%s has elements of kind %s, which have no drawn geometry" % (design.name, ", ".join(undrawn)))
    missing = [value for value in design.values if value not in tables]
    unknown = [value for value in tables if value not in kinds]
    if missing or unknown:
        refuse("%s takes geometry for %s; missing %s, unknown %s"
               % (design.name, ", ".join(design.values), ", ".join(missing) or "none", ", ".join(unknown) or "none"))

    geometry = {}
    for value in design.values:
        table, keys = tables[value], GEOMETRY[kinds[value]]
        if not isinstance(table, dict):
            refuse("geometry.%s is not a table" % value)
        if set(table) != set(keys):
            refuse("geometry.%s takes %s; missing %s, unknown %s"
                   % (value, ", ".join(keys), ", ".join(k for k in keys if k not in table) or "none",
                      ", ".join(k for k in table if k not in keys) or "none"))
        for key in keys:
            number = table[key]
            if isinstance(number, bool) or not isinstance(number, (int, float)) \
                    or not math.isfinite(number) or number <= 0:
                refuse("geometry.%s.%s = %r is not a positive number of um" % (value, key, number))
            if key in WHOLE and number != int(number):
                refuse("geometry.%s.%s = %r is not a whole number" % (value, key, number))
        geometry[value] = {key: table[key] for key in keys}
    return Sizing(path, design, geometry)


def _um(number):
    return "%.6g" % number


def _devices(sizing):
    """{element name: (symbol, attributes, note lines, substrate pin or None)} of every element."""
    devices = {}
    for element in sizing.topology.elements:
        size = sizing.geometry[element.value]
        if element.kind == "L":
            attributes = [("spiceprefix", "x")] + [(key, _um(size[key]) + ("" if key in WHOLE else "u"))
                                                   for key in GEOMETRY["L"]]
            note = ["w=%su s=%su" % (_um(size["w"]), _um(size["s"])),
                    "d=%su nr_r=%s" % (_um(size["d"]), _um(size["nr_r"]))]
        elif element.kind == "R":
            attributes = [("w", _um(size["w"]) + "e-6"), ("l", _um(size["l"]) + "e-6"), ("model", "rppd"),
                          ("body", VSS), ("spiceprefix", "X"), ("b", "0"), ("format", FORMATS["R"])]
            note = ["rppd", "w=%su l=%su" % (_um(size["w"]), _um(size["l"]))]
        else:
            attributes = [("model", "cap_cmim"), ("w", _um(size["w"]) + "e-6"), ("l", _um(size["l"]) + "e-6"),
                          ("spiceprefix", "X"), ("format", FORMATS["C"])]
            note = ["cap_cmim", "w=%su" % _um(size["w"]), "l=%su" % _um(size["l"])]
        attributes = [("name", element.name)] + attributes + [("hide_texts", "true")]
        devices[element.name] = (KIT_SYMBOLS[element.kind], attributes, [element.name] + note,
                                 SUBSTRATE_PIN.get(element.kind))
    return devices


# reading the topology as rows

class _Row:
    """A chain from one input to the other: nodes[0], arms[0], nodes[1], ... nodes[-1].

    Each arm is a list of stages from its first node to its last, and each stage a list of parallel branches,
    each a list of elements in series; outputs maps an output node on the row to its pin and its stub (or None).
    """

    def __init__(self, nodes, arms, outputs):
        self.nodes = nodes
        self.arms = arms
        self.outputs = outputs

    @property
    def width(self):
        return sum(_stage_width(stage) for arm in self.arms for stage in arm)

    @property
    def depth(self):
        """How far its parallel branches reach into the drawing."""
        return max(len(stage) - 1 for arm in self.arms for stage in arm) * BRANCH


def _other(element, node):
    return element.b if element.a == node else element.a


def _rows(topology):
    """The topology as rows from inp to inn, or a ValueError where it is no chain of series-parallel arms."""
    def refuse(reason):
        raise ValueError("%s: cannot draw it as rows between the inputs: %s" % (topology.name, reason))

    elements = topology.elements
    reach = {}
    for element in elements:
        for node in (element.a, element.b):
            reach.setdefault(node, []).append(element)

    # an output pin that only a stub reaches (Raux) has its output node at the stub's other end
    outputs, stubs = {}, set()
    for pin in OUTPUTS:
        stub = reach[pin][0] if len(reach[pin]) == 1 else None
        if stub is not None and _other(stub, pin) not in PINS:
            if _other(stub, pin) in outputs:
                refuse("two outputs hang off %s" % _other(stub, pin))
            outputs[_other(stub, pin)] = (pin, stub)
            stubs.add(stub.name)
        else:
            outputs[pin] = (pin, None)
    main = set(INPUTS) | set(outputs)

    # arms: the other elements, joined through the nodes that are neither inputs nor output nodes
    arms, seen = [], set()
    for element in elements:
        if element.name in stubs or element.name in seen:
            continue
        group, ends, todo = [], set(), [element]
        seen.add(element.name)
        while todo:
            current = todo.pop()
            group.append(current)
            for node in (current.a, current.b):
                if node in main:
                    ends.add(node)
                    continue
                for neighbour in reach[node]:
                    if neighbour.name in stubs:
                        refuse("%s reaches the inner node %s" % (neighbour.name, node))
                    if neighbour.name not in seen:
                        seen.add(neighbour.name)
                        todo.append(neighbour)
        if len(ends) != 2:
            refuse("the elements %s do not join two of the inputs and output nodes"
                   % ", ".join(sorted(e.name for e in group)))
        ends = tuple(sorted(ends))
        same = [arm for arm in arms if arm[0] == ends]
        if same:
            same[0][1].extend(group)
        else:
            arms.append((ends, group))

    rows, used = [], set()
    for start in INPUTS:
        for number, (ends, group) in enumerate(arms):
            if number in used or start not in ends:
                continue
            nodes, chain, node = [start], [], start
            while True:
                used.add(number)
                after = ends[1] if ends[0] == node else ends[0]
                chain.append(_stages(group, node, after, refuse))
                nodes.append(after)
                node = after
                if node in INPUTS:
                    break
                onward = [n for n, (e, _) in enumerate(arms) if node in e and n not in used]
                if len(onward) != 1:
                    refuse("the output node %s is not between two arms" % node)
                number = onward[0]
                ends, group = arms[number]
            if nodes[-1] == start:
                refuse("a chain from %s comes back to %s" % (start, start))
            rows.append(_Row(nodes, chain, {n: outputs[n] for n in nodes if n in outputs}))
    if len(used) != len(arms):
        refuse("an arm joins two output nodes outside any chain between the inputs")
    return rows


def _stages(group, start, end, refuse):
    """The arm from start to end as a list of stages, each a list of series chains in parallel."""
    degree = {}
    for element in group:
        for node in (element.a, element.b):
            degree[node] = degree.get(node, 0) + 1
    left = list(group)
    stages, node = [], start
    while node != end:
        here = [e for e in left if node in (e.a, e.b)]
        if not here:
            refuse("the arm from %s to %s breaks off at %s" % (start, end, node))
        if len(here) == 1:
            branches, merge = [here], _other(here[0], node)
        else:
            # each branch runs on through nodes that only it reaches, to where the branches meet
            branches, merges = [], set()
            for first in here:
                chain, n = [first], _other(first, node)
                while n != end and degree[n] == 2:
                    chain += [e for e in left if n in (e.a, e.b) and e is not chain[-1]]
                    n = _other(chain[-1], n)
                branches.append(chain)
                merges.add(n)
            if len(merges) != 1:
                refuse("the branches from %s in the arm from %s to %s do not meet again" % (node, start, end))
            merge = merges.pop()
        for branch in branches:
            for element in branch:
                left.remove(element)
        stages.append(branches)
        node = merge
    if left:
        refuse("the elements %s hang off the arm from %s to %s" % (", ".join(e.name for e in left), start, end))
    return stages


def _stage_width(stage):
    if len(stage) == 1:
        return len(stage[0]) * SLOT
    return max(len(branch) for branch in stage) * SLOT + 2 * JOG


# drawing

class _Sheet:
    """The instances, texts and wires of a sheet as they are drawn."""

    def __init__(self, values, reach, devices=None):
        self.values = values
        self.reach = reach
        self.devices = devices or {}
        self.lines = []
        self.wires = []
        self.labels = 0

    def wire(self, x1, y1, x2, y2):
        if (x1, y1) != (x2, y2):
            self.wires.append((x1, y1, x2, y2))

    def element(self, element, x, y, vertical, side, near, toward):
        """The element centred at (x, y), its name and value on the side (-1 above or left, +1 below or right).

        near is the node of the terminal that lies toward (a unit step from the centre); a device is turned so that
        its first pin is on the element's first node.
        """
        if element.name in self.devices:
            text = self._device(element, x, y, vertical, side, near, toward)
        else:
            value = self.values[element.value]
            self.lines.append("C {%s} %d %d %d 0 {name=%s\nvalue=%s\nformat=%s\nhide_texts=true\n}"
                              % (SYMBOLS[element.kind], x, y, 0 if vertical else 3, element.name, _number(value),
                                 FORMAT))
            text = "%s\n%s" % (element.name, _pretty(float(value), UNITS[element.kind]))
        height = LINE_HEIGHT * (text.count("\n") + 1)
        if vertical:
            self.note(text, x + side * TEXT_CLEAR, y - height // 2, flip=side < 0)
        elif side < 0:
            self.note(text, x, y - TEXT_CLEAR - height, centre=True)
        else:
            self.note(text, x, y + TEXT_CLEAR, centre=True)

    def _device(self, element, x, y, vertical, side, near, toward):
        symbol, attributes, note, substrate = self.devices[element.name]
        if near not in (element.a, element.b):
            raise ValueError("%s does not reach %s" % (element.name, near))
        wanted = toward if near == element.a else (-toward[0], -toward[1])
        rotation = [r for r in range(4) if _turn(*FIRST_PIN, r, 0) == (wanted[0] * TERMINAL, wanted[1] * TERMINAL)][0]
        flip = 0
        if substrate is not None:
            # the substrate tie goes to the side away from the text
            flip = [f for f in (0, 1) if _turn(*substrate, rotation, f)[0 if vertical else 1] * side < 0][0]
        self.lines.append("C {%s} %d %d %d %d {%s\n}" % (symbol, x, y, rotation, flip,
                                                         "\n".join("%s=%s" % pair for pair in attributes)))
        if substrate is not None:
            dx, dy = _turn(*substrate, rotation, flip)
            start = (x + dx, y + dy)
            end = (start[0] + _sign(dx) * SUBSTRATE_REACH, start[1]) if vertical else \
                (start[0], start[1] + _sign(dy) * SUBSTRATE_REACH)
            self.wire(*start, *end)
            self.input_label(VSS, *end)
        return "\n".join(note)

    def note(self, text, x, y, size=TEXT_SIZE, centre=False, flip=False):
        self.lines.append("T {%s} %d %d 0 %d %s %s {%s}"
                          % (_escape(text), x, y, 1 if flip else 0, size, size, "hcenter=true" if centre else ""))

    def pin(self, pin, x, y, left=False):
        """An I/O pin at the end of a wire, its arrow and name to the right, or to the left."""
        number = PINS.index(pin) + 1
        self.lines.append("C {%s} %d %d 0 %d {name=p%d lab=%s sim_pinnumber=%d}"
                          % (PORT, x, y, 1 if left else 0, number, pin, number))

    def label(self, node, x, y, below=False):
        """A net label on a wire end, its name to the left of it, above or below the wire."""
        self.labels += 1
        self.lines.append("C {%s} %d %d %d %d {name=l%d lab=%s}"
                          % (NET_LABEL, x, y, 2 if below else 0, 1 if below else 0, self.labels, node))

    def input_label(self, node, x, y):
        """A label that ties a rail to an input whose pin is elsewhere, at the end of a wire to the right."""
        self.labels += 1
        self.lines.append("C {%s} %d %d 0 1 {name=l%d lab=%s}" % (LABEL, x, y, self.labels, node))

    def source(self, title, origin=None):
        """The .sch text, the title above the drawing, and origin in xschem's version block."""
        left = min(x for wire in self.wires for x in (wire[0], wire[2]))
        top = min(y for wire in self.wires for y in (wire[1], wire[3]))
        header = HEADER if origin is None else "v {%s\n* %s\n}\n%s" % (VERSION, _escape(origin), BODY)
        lines = [header, "T {%s} %d %d 0 0 %s %s {}" % (_escape(title), left, top - TITLE_GAP, TITLE_SIZE, TITLE_SIZE)]
        lines += self.lines
        lines += ["N %d %d %d %d {}" % wire for wire in self.wires]
        return "\n".join(lines) + "\n"


def _draw_row(sheet, row, x, end, y, outward):
    """Draws the row from (x, y) rightwards to (end, y), outputs and texts to the outward side (-1 up, +1 down)."""
    for index, arm in enumerate(row.arms):
        node = row.nodes[index]
        for number, stage in enumerate(arm):
            if number:
                # between two stages of an arm lies an inner node
                sheet.label(node, x, y, below=outward < 0)
            x, node = _draw_stage(sheet, stage, node, x, y, outward)
        if node in row.outputs:
            _draw_output(sheet, node, *row.outputs[node], x=x, y=y, outward=outward)
    sheet.wire(x, y, end, y)


def _draw_stage(sheet, stage, node, x, y, outward):
    """The stage from node at (x, y) rightwards: a chain on the row, or parallel chains stepping inwards from it.
    Returns where it ends and its far node."""
    if len(stage) == 1:
        return _draw_chain(sheet, stage[0], node, x, y, outward)
    split = x + JOG
    merge = split + max(len(branch) for branch in stage) * SLOT
    sheet.wire(x, y, split, y)
    level = y
    for number, branch in enumerate(stage):
        here = y - outward * number * BRANCH
        sheet.wire(split, level, split, here)
        sheet.wire(merge, level, merge, here)
        end, far = _draw_chain(sheet, branch, node, split, here, outward if number == 0 else -outward)
        sheet.wire(end, here, merge, here)
        level = here
    sheet.wire(merge, y, merge + JOG, y)
    return merge + JOG, far


def _draw_chain(sheet, chain, node, x, y, side):
    """Elements in series from node at (x, y) rightwards, texts on the side (-1 above, +1 below) and a label on
    each node between two of them. Returns where it ends and its far node."""
    for number, element in enumerate(chain):
        if number:
            sheet.label(node, x, y, below=side < 0)
        centre = x + SLOT // 2
        sheet.wire(x, y, centre - TERMINAL, y)
        sheet.element(element, centre, y, False, side, node, (-1, 0))
        sheet.wire(centre + TERMINAL, y, x + SLOT, y)
        x += SLOT
        node = _other(element, node)
    return x, node


def _draw_output(sheet, node, pin, stub, x, y, outward):
    """A wire from the output node out to its pin at the top or bottom edge, through the stub where there is one."""
    edge = y + outward * sheet.reach
    if stub is None:
        sheet.wire(x, y, x, edge)
    else:
        middle = y + outward * sheet.reach // 2
        sheet.wire(x, y, x, middle - outward * TERMINAL)
        sheet.element(stub, x, middle, True, 1, node, (0, -outward))
        sheet.wire(x, middle + outward * TERMINAL, x, edge)
        sheet.label(node, x, middle - outward * TERMINAL, below=outward < 0)
    sheet.pin(pin, x, edge)


def _oriented(row, start):
    """The row as it runs from start."""
    if row.nodes[0] == start:
        return row
    arms = [[[list(reversed(branch)) for branch in stage] for stage in reversed(arm)] for arm in reversed(row.arms)]
    return _Row(list(reversed(row.nodes)), arms, row.outputs)


def _pins_of(row):
    return {pin for pin, _ in row.outputs.values()}


def _rail(sheet, x, top, bottom):
    """A vertical rail from top to bottom, split at its middle, which it returns."""
    middle = (top + bottom) // 2
    sheet.wire(x, top, x, middle)
    sheet.wire(x, middle, x, bottom)
    return middle


def _draw_ring(sheet, topology, rows):
    """The plus resonator along the top from inp to inn, the minus one along the bottom, closed at both ends."""
    plus = [row for row in rows if "ip" in _pins_of(row)]
    minus = [row for row in rows if "in" in _pins_of(row)]
    if len(rows) != 2 or len(plus) != 1 or len(minus) != 1 or plus == minus:
        raise ValueError("%s: a ring is two chains, one through ip and one through in" % topology.name)
    top, bottom = _oriented(plus[0], "inp"), _oriented(minus[0], "inp")
    width = max(top.width, bottom.width)
    height = ROW_GAP + top.depth + bottom.depth
    _draw_row(sheet, top, 0, width, 0, -1)
    _draw_row(sheet, bottom, 0, width, height, 1)
    for x, pin, side in ((0, "inp", -1), (width, "inn", 1)):
        middle = _rail(sheet, x, 0, height)
        sheet.wire(x + side * PORT_GAP, middle, x, middle)
        sheet.pin(pin, x + side * PORT_GAP, middle, left=side < 0)


def _draw_vss(sheet, height):
    """The vss port below the inp pin of a ring, tied to the substrate labels by a label of its own."""
    x, y = -PORT_GAP, height // 2 + VSS_DROP
    sheet.wire(x, y, x + VSS_WIRE, y)
    sheet.lines.append("C {%s} %d %d 0 1 {name=p%d lab=%s sim_pinnumber=%d}"
                       % (PORT, x, y, len(PINS) + 1, VSS, len(PINS) + 1))
    sheet.input_label(VSS, x + VSS_WIRE, y)


def _draw_bridges(sheet, topology, rows):
    """The plus bridges between an inp rail on the left and an inn rail, the minus ones between a second inn rail
    and an inp rail on the right, the I bridges above the Q bridges; a bar joins the inn rails to the inn pin."""
    placed = {}
    for row in rows:
        pins = _pins_of(row)
        if len(pins) != 1 or pins & set(placed):
            raise ValueError("%s: a bridge pair is four chains, each through one output" % topology.name)
        placed[pins.pop()] = row
    if set(placed) != set(OUTPUTS):
        raise ValueError("%s: a bridge pair is four chains, each through one output" % topology.name)

    plus = [_oriented(placed["ip"], "inp"), _oriented(placed["qp"], "inp")]
    minus = [_oriented(placed["in"], "inn"), _oriented(placed["qn"], "inn")]
    height = ROW_GAP + max(plus[0].depth, minus[0].depth) + max(plus[1].depth, minus[1].depth)
    left_width = max(row.width for row in plus)
    right_width = max(row.width for row in minus)
    rails = (0, left_width, left_width + RAIL_GAP, left_width + RAIL_GAP + right_width)
    for (start, end), (i_row, q_row) in zip(((rails[0], rails[1]), (rails[2], rails[3])), (plus, minus)):
        _draw_row(sheet, i_row, start, end, 0, -1)
        _draw_row(sheet, q_row, start, end, height, 1)
    middles = [_rail(sheet, x, 0, height) for x in rails]

    sheet.wire(rails[0] - PORT_GAP, middles[0], rails[0], middles[0])
    sheet.pin("inp", rails[0] - PORT_GAP, middles[0], left=True)
    sheet.wire(rails[3], middles[3], rails[3] + PORT_GAP, middles[3])
    sheet.input_label("inp", rails[3] + PORT_GAP, middles[3])

    bar = rails[1] + RAIL_GAP // 2
    sheet.wire(rails[1], middles[1], bar, middles[1])
    sheet.wire(bar, middles[1], rails[2], middles[2])
    sheet.wire(bar, middles[1], bar, -sheet.reach)
    sheet.pin("inn", bar, -sheet.reach)


def _check(topology, values):
    _check_structure(topology)
    topology.check_values(values)
    for name in topology.values:
        try:
            number = float(values[name])
        except TypeError:
            raise ValueError("%s: %s=%r is not a single value" % (topology.name, name, values[name]))
        if not math.isfinite(number):
            raise ValueError("%s: %s=%r is not finite" % (topology.name, name, values[name]))


def _check_structure(topology):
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


def _turn(x, y, rotation, flip):
    """Where xschem puts a symbol's point (x, y): mirrored first when flipped, then turned a quarter each step."""
    if flip:
        x = -x
    for _ in range(rotation):
        x, y = -y, x
    return x, y


def _sign(number):
    return 1 if number > 0 else -1


def _number(value):
    return "%.12g" % float(value)


def _escape(text):
    return re.sub(r"([{}\\])", r"\\\1", text)


PREFIXES = ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "\u00b5"), (1e-9, "n"), (1e-12, "p"),
            (1e-15, "f"), (1e-18, "a"))


def _pretty(value, unit):
    """The value to four digits with an SI prefix: 444.1 fF, 150 pH, 36.76 ohm."""
    for scale, prefix in PREFIXES:
        if abs(value) >= scale * 0.99995:
            break
    return "%.4g %s%s" % (value / scale, prefix, unit)
