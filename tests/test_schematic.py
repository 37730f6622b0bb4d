import os
import pathlib
import re
import shutil
import subprocess
from dataclasses import replace

import pytest

from boa_phase import cli
from boa_phase.network import schematic, topology
from boa_phase.network.topology import Element

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "test_schematic"

# netlist.sh reads the log the same way, because xschem exits 0 on a missing symbol
LOG_PROBLEM = re.compile(r"error|not found|unable to|can ?not|missing", re.I)


def values_of(design):
    return topology.example_values(design)


def netlist(schematic_file, folder):
    """xschem's netlist of the file as in netlist.sh, with a HOME of its own under build/."""
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home))
    name = schematic_file.stem
    result = subprocess.run(
        ["xschem", "-q", "-x", "-r", "-n", "-s", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
         "--tcl", "set undo_type memory; set top_is_subckt 1; set lvs_netlist 0",
         "-o", str(folder), "-N", name + ".spice", str(schematic_file)],
        cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    (folder / "xschem.log").write_text(log)
    assert result.returncode == 0, log
    assert not LOG_PROBLEM.search(log), log
    output = folder / (name + ".spice")
    assert output.is_file() and output.stat().st_size, "xschem wrote no netlist"
    return output.read_text()


def parse(text, name):
    """The port list and the elements {name: (kind, {a, b}, value)} of the one subcircuit."""
    ports, elements, ends = None, {}, 0
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            assert ports is None, "a second .subckt"
            assert words[1] == name
            ports = words[2:]
        elif words[0].lower() == ".ends":
            ends += 1
        else:
            assert ports is not None and not ends, "a line outside the subcircuit: %s" % line
            assert len(words) == 4, "not a two-terminal element with a value: %s" % line
            assert words[0] not in elements
            elements[words[0]] = (words[0][0].upper(), frozenset(words[1:3]), float(words[3]))
    assert ends == 1
    return ports, elements


@pytest.mark.parametrize("name", list(topology.TOPOLOGIES))
def test_the_schematic_netlists_to_the_topology(name):
    design = topology.get(name)
    values = values_of(design)
    folder = BUILD / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    written = schematic.write(design, values, name, folder / (name + ".sch"))
    text = netlist(written, folder)
    assert not re.search(r"(^|\s)m\s*=", text, re.I | re.M)
    ports, elements = parse(text, name)

    assert ports == ["inp", "inn", "ip", "in", "qp", "qn"]
    assert set(elements) == {element.name for element in design.elements}
    for element in design.elements:
        kind, nodes, value = elements[element.name]
        assert (kind, nodes) == (element.kind, frozenset((element.a, element.b))), element.name
        assert value == pytest.approx(values[element.value], rel=1e-9, abs=0), element.name


# reading the drawing back

INSTANCE = re.compile(r"^C \{([^}]*)\} (-?\d+) (-?\d+) (\d) (\d) \{(.*?)\}$", re.M | re.S)
TEXT = re.compile(r"^T \{(.*?)\} (-?\d+) (-?\d+) \d \d [\d.]+ [\d.]+ \{[^}]*\}$", re.M | re.S)
WIRE = re.compile(r"^N (-?\d+) (-?\d+) (-?\d+) (-?\d+) \{\}$", re.M)
ELEMENT_SYMBOLS = ("devices/res.sym", "devices/ind.sym", "devices/capa.sym")
# the terminals of res, ind and capa, 30 above and below the centre, and how xschem turns them
TERMINALS = ((0, -30), (0, 30))
TURNS = {0: lambda x, y: (x, y), 1: lambda x, y: (-y, x), 2: lambda x, y: (-x, -y), 3: lambda x, y: (y, -x)}


class Drawing:
    def __init__(self, text):
        self.instances = []
        for symbol, x, y, rotation, flip, body in INSTANCE.findall(text):
            attributes = dict(re.findall(r'(\w+)=("[^"]*"|\S+)', body))
            self.instances.append((symbol, int(x), int(y), int(rotation), int(flip), attributes))
        self.wires = [tuple(map(int, wire)) for wire in WIRE.findall(text)]
        self.texts = [(body, int(x), int(y)) for body, x, y in TEXT.findall(text)]

    def elements(self):
        """{name: (x, y, rotation)} of the R, L and C."""
        return {a["name"]: (x, y, r) for symbol, x, y, r, _, a in self.instances if symbol in ELEMENT_SYMBOLS}

    def pins(self):
        return {a["lab"]: (x, y) for symbol, x, y, _, _, a in self.instances if symbol == "devices/iopin.sym"}

    def ends(self):
        return {point for x1, y1, x2, y2 in self.wires for point in ((x1, y1), (x2, y2))}

    def bounds(self):
        xs = [x for x, _ in self.ends()]
        ys = [y for _, y in self.ends()]
        return min(xs), min(ys), max(xs), max(ys)


def drawing(design, values, tmp_path):
    return Drawing(schematic.write(design, values, design.name, tmp_path).read_text())


def terminals(x, y, rotation):
    return [tuple(a + b for a, b in zip((x, y), TURNS[rotation](*offset))) for offset in TERMINALS]


def box(x, y, rotation):
    """The body of a res, ind or capa, 20 wide and 60 long."""
    half_x, half_y = (10, 30) if rotation in (0, 2) else (30, 10)
    return x - half_x, y - half_y, x + half_x, y + half_y


@pytest.mark.parametrize("name", list(topology.TOPOLOGIES))
def test_every_terminal_ends_on_a_wire(name, tmp_path):
    design = topology.get(name)
    sheet = drawing(design, values_of(design), tmp_path)
    assert sheet.wires
    ends = sheet.ends()
    for element, (x, y, rotation) in sheet.elements().items():
        for point in terminals(x, y, rotation):
            assert point in ends, (element, point)
    for symbol, x, y, _, _, attributes in sheet.instances:
        if symbol not in ELEMENT_SYMBOLS:
            assert (x, y) in ends, attributes
    # no wire is a point, and every wire runs straight across or down
    for x1, y1, x2, y2 in sheet.wires:
        assert (x1, y1) != (x2, y2) and (x1 == x2 or y1 == y2)


@pytest.mark.parametrize("name", list(topology.TOPOLOGIES))
def test_no_two_elements_overlap(name, tmp_path):
    design = topology.get(name)
    placed = drawing(design, values_of(design), tmp_path).elements()
    assert set(placed) == {element.name for element in design.elements}
    boxes = {element: box(*where) for element, where in placed.items()}
    for first in boxes:
        for second in boxes:
            if first < second:
                a, b = boxes[first], boxes[second]
                apart = a[2] < b[0] or b[2] < a[0] or a[3] < b[1] or b[3] < a[1]
                assert apart, (first, second)


@pytest.mark.parametrize("name", list(topology.TOPOLOGIES))
def test_every_pin_sits_on_the_outer_edge(name, tmp_path):
    design = topology.get(name)
    sheet = drawing(design, values_of(design), tmp_path)
    pins = sheet.pins()
    assert sorted(pins) == sorted(topology.PINS)
    left, top, right, bottom = sheet.bounds()
    # the ring has the plus outputs above it and the minus ones below; the bridges have I above and Q below
    if design.family == "ring":
        edges = dict(inp=("x", left), inn=("x", right), ip=("y", top), qp=("y", top), **{"in": ("y", bottom)},
                     qn=("y", bottom))
    else:
        edges = dict(inp=("x", left), inn=("y", top), ip=("y", top), qp=("y", bottom), **{"in": ("y", top)},
                     qn=("y", bottom))
    for pin, (axis, edge) in edges.items():
        assert pins[pin][0 if axis == "x" else 1] == edge, pin


def ring_walks(design):
    """The elements of the ring (no Raux) in order from inp, both ways round."""
    ring = [element for element in design.elements if element not in design.raux]
    walks = []
    for first in [element for element in ring if "inp" in (element.a, element.b)]:
        walk, node, current = [], "inp", first
        while True:
            walk.append(current.name)
            node = current.b if current.a == node else current.a
            if node == "inp":
                break
            current = [e for e in ring if node in (e.a, e.b) and e is not current][0]
        walks.append(walk)
    return walks


RINGS = [name for name, design in topology.TOPOLOGIES.items() if design.family == "ring"]
BRIDGES = [name for name, design in topology.TOPOLOGIES.items() if design.family == "bridge"]


@pytest.mark.parametrize("name", RINGS)
def test_a_ring_is_drawn_in_ring_order(name, tmp_path):
    """Left to right along the top and right to left along the bottom walks the ring from inp through ip."""
    design = topology.get(name)
    placed = drawing(design, values_of(design), tmp_path).elements()
    raux = {element.name for element in design.raux}
    rows = sorted({y for element, (_, y, _) in placed.items() if element not in raux})
    assert len(rows) == 2
    top = sorted((x, e) for e, (x, y, _) in placed.items() if y == rows[0] and e not in raux)
    bottom = sorted(((x, e) for e, (x, y, _) in placed.items() if y == rows[1] and e not in raux), reverse=True)
    drawn = [e for _, e in top] + [e for _, e in bottom]

    walks = ring_walks(design)
    assert len(walks) == 2 and drawn in walks
    # the walk that goes through ip before in
    through = {element.name: {element.a, element.b} for element in design.elements}
    first_ip = min(i for i, e in enumerate(drawn) if "ip" in through[e])
    first_in = min(i for i, e in enumerate(drawn) if "in" in through[e])
    assert first_ip < first_in
    # each Raux stands above or below its Q node, on the side of its Q pin
    for element in design.raux:
        x, y, rotation = placed[element.name]
        assert rotation in (0, 2)
        assert (y < rows[0]) == (element.b == "qp" or element.a == "qp")


def bridge_of(design, pin):
    """The elements of the bridge of an output: those it reaches without passing an input."""
    reached, nodes, todo = set(), {pin}, [pin]
    while todo:
        node = todo.pop()
        for element in design.elements:
            if node in (element.a, element.b) and element.name not in reached:
                reached.add(element.name)
                other = element.b if element.a == node else element.a
                if other not in ("inp", "inn") and other not in nodes:
                    nodes.add(other)
                    todo.append(other)
    return reached


@pytest.mark.parametrize("name", BRIDGES)
def test_the_four_bridges_stand_apart(name, tmp_path):
    """I above Q, plus left of minus: each bridge in its own quarter, each a row beside its output's wire."""
    design = topology.get(name)
    sheet = drawing(design, values_of(design), tmp_path)
    placed = sheet.elements()
    pins = sheet.pins()
    middle_x = pins["inn"][0]
    _, top, _, bottom = sheet.bounds()
    middle_y = (top + bottom) / 2
    quarters = {"ip": (False, False), "qp": (False, True), "in": (True, False), "qn": (True, True)}
    bridges = {pin: bridge_of(design, pin) for pin in quarters}
    assert set().union(*bridges.values()) == {element.name for element in design.elements}
    for pin, (right, low) in quarters.items():
        assert (pins[pin][0] > middle_x) == right, pin
        for element in bridges[pin]:
            x, y, _ = placed[element]
            assert (x > middle_x, y > middle_y) == (right, low), (pin, element)


UNEQUAL = dict(R=95.0, C1=500e-15, C2=190e-15, L1=550e-12, L2=225e-12)
SWAPPED = dict(R=95.0, C1=190e-15, C2=500e-15, L1=225e-12, L2=550e-12)


@pytest.mark.parametrize("values, printed", [
    (UNEQUAL, dict(LP="550 pH", CP="190 fF", LN="225 pH", CN="500 fF", RP="95 \u03a9")),
    (SWAPPED, dict(LP="225 pH", CP="500 fF", LN="550 pH", CN="190 fF", RP="95 \u03a9")),
])
def test_each_value_is_printed_beside_its_element(tmp_path, values, printed):
    design = topology.get("ring_asym")
    sheet = drawing(design, values, tmp_path)
    for element, (x, y, _) in sheet.elements().items():
        nearest = min(sheet.texts, key=lambda text: (text[1] - x) ** 2 + (text[2] - y) ** 2)
        assert nearest[0].split("\n")[0] == element
        if element in printed:
            assert nearest[0].split("\n")[1] == printed[element]


def test_an_unknown_kind_writes_nothing(tmp_path):
    design = topology.get("ring")
    elements = design.elements + (Element("XQp", "Q", "ip", "qp", "R"),)
    target = tmp_path / "garbled.sch"
    with pytest.raises(ValueError, match="unknown kind"):
        schematic.write(replace(design, elements=elements), topology.ring_values(), "garbled", target)
    assert not target.exists()


@pytest.mark.parametrize("name, extra", [
    ("ring", Element("RX", "R", "ip", "in", "R")),
    ("bridge", Element("RX", "R", "ip", "qp", "R")),
    ("bridge", Element("RX", "R", "i1_p", "q1_x", "R")),
])
def test_a_topology_that_is_no_ring_or_bridge_writes_nothing(tmp_path, name, extra):
    design = topology.get(name)
    target = tmp_path / "tangled.sch"
    with pytest.raises(ValueError, match="cannot draw|is two chains|is four chains"):
        schematic.write(replace(design, elements=design.elements + (extra,)), topology.example_values(design),
                        "tangled", target)
    assert not target.exists()


@pytest.mark.parametrize("values, word", [
    (dict(R=72.0, C=170e-15), "missing"),
    (dict(R=72.0, C=170e-15, L=150e-12, Rs=5.0), "unknown"),
    (dict(R=-72.0, C=170e-15, L=150e-12), "positive"),
    (dict(R=[72.0, 80.0], C=170e-15, L=150e-12), "single"),
])
def test_refused_values_write_nothing(tmp_path, values, word):
    target = tmp_path / "bridge.sch"
    with pytest.raises(ValueError, match=word):
        schematic.write(topology.get("bridge"), values, "bridge", target)
    assert not target.exists()


def test_a_file_named_unlike_the_subcircuit_is_refused(tmp_path):
    with pytest.raises(ValueError, match="names the subcircuit after the file"):
        schematic.write(topology.get("bridge"), topology.bridge_values(), "bridge", tmp_path / "other.sch")
    assert not list(tmp_path.iterdir())


# SG13G2 devices from a sizing file

SIZING = ROOT / "tests" / "cases" / "sizing"
EXAMPLE = SIZING / "qaf_example.sizing.toml"
SWAPPED = SIZING / "qaf_swapped.sizing.toml"
KIT_SYMBOLS = ("sg13g2_pr/rppd.sym", "sg13g2_pr/cap_cmim.sym", "spiral.sym")
MODELS = {"L": "inductor2", "R": "rppd", "C": "cap_cmim"}
UNITS = {"u": 1e-6}


def si(word):
    """A netlist number, 2.1u or 2.1e-6, in SI units."""
    if word[-1] in UNITS:
        return float(word[:-1]) * UNITS[word[-1]]
    return float(word)


def parse_devices(text, name):
    """The port list and {instance: (nodes, model, {parameter: word})} of the one subcircuit."""
    ports, devices, ends = None, {}, 0
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            assert ports is None and words[1] == name
            ports = words[2:]
        elif words[0].lower() == ".ends":
            ends += 1
        else:
            assert ports is not None and not ends, line
            assert words[0][0] in "xX", "not a subcircuit instance: %s" % line
            values = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            assert words[0] not in devices
            devices[words[0]] = (plain[:-1], plain[-1], values)
    assert ends == 1
    return ports, devices


def sized_netlist(sizing_file, folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    written = schematic.write_sized(sizing_file, "qaf", folder / "qaf.sch")
    return netlist(written, folder)


@pytest.mark.parametrize("sizing_file", [EXAMPLE, SWAPPED], ids=["example", "swapped"])
def test_the_sized_schematic_netlists_to_kit_devices(sizing_file):
    sizing = schematic.read_sizing(sizing_file)
    text = sized_netlist(sizing_file, BUILD / ("sized_" + sizing_file.stem.split(".")[0]))
    assert not re.search(r"(^|\s)m\s*=", text, re.I | re.M)
    ports, devices = parse_devices(text, "qaf")
    assert ports == ["inp", "inn", "ip", "in", "qp", "qn", "vss"]

    design = topology.get("ring_hybrid")
    assert {instance[1:] for instance in devices} == {element.name for element in design.elements}
    for element in design.elements:
        nodes, model, values = devices[("x" if element.kind == "L" else "X") + element.name]
        assert model == MODELS[element.kind], element.name
        # first pin on the first node, the substrate of rppd and the spiral on vss
        expected = [element.a, element.b] + ([] if element.kind == "C" else ["vss"])
        assert nodes == expected, element.name
        geometry = sizing.geometry[element.value]
        assert set(values) == set(geometry) | ({"b"} if element.kind == "R" else set()), element.name
        for key, number in geometry.items():
            if key == "nr_r":
                assert float(values[key]) == number
            else:
                assert si(values[key]) == pytest.approx(number * 1e-6, rel=1e-12), (element.name, key)
        if element.kind == "R":
            assert values["b"] == "0"


def test_each_cmim_has_its_bottom_plate_on_an_input():
    """cap_cmim's MINUS, its second pin, is the Metal5 plate."""
    _, devices = parse_devices(sized_netlist(EXAMPLE, BUILD / "sized_plates"), "qaf")
    plates = {name: nodes for name, (nodes, model, _) in devices.items() if model == "cap_cmim"}
    assert plates == {"XCP": ["ip", "inn"], "XCN": ["in", "inp"]}


def test_swapped_geometry_moves_to_the_other_elements():
    example = schematic.read_sizing(EXAMPLE).geometry
    swapped = schematic.read_sizing(SWAPPED).geometry
    for first, second in (("L1", "L2"), ("C1", "C2"), ("R", "Raux")):
        assert example[first] != example[second]
        assert (swapped[first], swapped[second]) == (example[second], example[first])


class DeviceDrawing(Drawing):
    def elements(self):
        return {a["name"]: (x, y, r) for symbol, x, y, r, _, a in self.instances if symbol in KIT_SYMBOLS}

    def substrates(self):
        """Where each spiral's sub pin lands: (30, 30) of the symbol, mirrored first when flipped."""
        points = {}
        for symbol, x, y, rotation, flip, attributes in self.instances:
            if symbol == "spiral.sym":
                offset = TURNS[rotation](-30 if flip else 30, 30)
                points[attributes["name"]] = (x + offset[0], y + offset[1])
        return points


def test_the_sized_drawing_is_the_ring(tmp_path):
    sheet = DeviceDrawing(schematic.write_sized(EXAMPLE, "qaf", tmp_path / "qaf.sch").read_text())
    design = topology.get("ring_hybrid")
    placed = sheet.elements()
    assert set(placed) == {element.name for element in design.elements}
    assert not any(symbol in ELEMENT_SYMBOLS for symbol, *_ in sheet.instances)

    ends = sheet.ends()
    for element, (x, y, rotation) in placed.items():
        for point in terminals(x, y, rotation):
            assert point in ends, (element, point)
    assert set(sheet.substrates()) == {"LP", "LN"}
    for element, point in sheet.substrates().items():
        assert point in ends, element

    boxes = {element: box(*where) for element, where in placed.items()}
    for first in boxes:
        for second in boxes:
            if first < second:
                a, b = boxes[first], boxes[second]
                assert a[2] < b[0] or b[2] < a[0] or a[3] < b[1] or b[3] < a[1], (first, second)

    # top row left to right, then bottom row right to left, walks the ring from inp through ip
    raux = {element.name for element in design.raux}
    rows = sorted({y for element, (_, y, _) in placed.items() if element not in raux})
    top = [e for _, e in sorted((x, e) for e, (x, y, _) in placed.items() if y == rows[0] and e not in raux)]
    bottom = [e for _, e in sorted(((x, e) for e, (x, y, _) in placed.items() if y == rows[1] and e not in raux),
                                   reverse=True)]
    assert top + bottom == ["LP", "RP", "CP", "LN", "RN", "CN"]

    pins = sheet.pins()
    assert sorted(pins) == sorted(topology.PINS + ("vss",))
    assert pins["vss"][0] == pins["inp"][0] and pins["vss"][1] > pins["inp"][1]


def test_the_committed_schematic_is_rebuilt_from_its_sizing(tmp_path):
    """xschem/qaf.sch names its own command, which must write it again unchanged."""
    committed = ROOT / "xschem" / "qaf.sch"
    command = re.search(r"^\* generated by boa-phase schematic --sizing (\S+) --out (\S+);", committed.read_text(),
                        re.M)
    assert command and command.group(2) == "xschem/qaf.sch"
    rebuilt = tmp_path / "xschem" / "qaf.sch"
    rebuilt.parent.mkdir()
    origin = "generated by boa-phase schematic --sizing %s --out xschem/qaf.sch; edit the sizing, not this file"
    schematic.write_sized(ROOT / command.group(1), "qaf", rebuilt, origin % command.group(1))
    assert rebuilt.read_text() == committed.read_text()


def test_the_command_writes_a_sized_schematic(tmp_path):
    out = tmp_path / "qaf.sch"
    assert cli.main(["schematic", "--sizing", str(EXAMPLE), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "v {xschem version=3.4.7 file_version=1.2"
    assert lines[1] == "* generated by boa-phase schematic --sizing %s --out %s; edit the sizing, not this file" \
        % (EXAMPLE, out)


@pytest.mark.parametrize("arguments", [
    ["schematic", "ring_hybrid", "--sizing", str(EXAMPLE)],
    ["schematic"],
])
def test_the_command_takes_a_topology_or_a_sizing(tmp_path, arguments, capsys):
    out = tmp_path / "qaf.sch"
    assert cli.main(arguments + ["--out", str(out)]) == 1
    assert "either a topology or --sizing" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("case, message", [
    ("garbled", "is not TOML"),
    ("elements_ideal", "elements = 'ideal'"),
    ("elements_missing", "elements = None"),
    ("topology_unknown", "'ring_hex' is no topology"),
    ("table_missing", "missing C2"),
    ("table_unknown", "unknown L3"),
    ("table_not_table", "geometry.Raux is not a table"),
    ("key_missing", "geometry.L2 takes w, s, d, nr_r; missing nr_r"),
    ("key_unknown", "geometry.R takes w, l; missing none, unknown b"),
    ("width_zero", "geometry.R.w = 0 is not a positive"),
    ("width_negative", "geometry.C1.w = -20 is not a positive"),
    ("width_text", "geometry.C2.w = '12u' is not a positive"),
    ("width_nan", "geometry.Raux.w = nan is not a positive"),
    ("width_bool", "geometry.L1.w = True is not a positive"),
    ("turns_fraction", "geometry.L1.nr_r = 1.5 is not a whole number"),
    ("no_such_file", "cannot be read"),
])
def test_a_refused_sizing_writes_nothing(tmp_path, case, message):
    target = tmp_path / "qaf.sch"
    with pytest.raises(ValueError, match=re.escape(message)):
        schematic.write_sized(SIZING / (case + ".sizing.toml"), "qaf", target)
    assert not target.exists()


def test_a_topology_with_elements_that_have_no_geometry_is_refused(monkeypatch):
    design = topology.get("ring_hybrid")
    coupled = replace(design, elements=design.elements + (Element("KLPLN", "K", "LP", "LN", "k"),))
    monkeypatch.setitem(topology.TOPOLOGIES, "ring_hybrid", coupled)
    with pytest.raises(ValueError, match="kind K, which have no drawn geometry"):
        schematic.read_sizing(EXAMPLE)


def test_the_command_says_what_wrote_an_ideal_schematic(tmp_path):
    out = tmp_path / "ring.sch"
    assert cli.main(["schematic", "ring", "--out", str(out)]) == 0
    assert out.read_text().splitlines()[1] == "* generated by boa-phase schematic ring --out %s" % out


def test_whole_turns_written_as_a_float_are_taken():
    assert schematic.read_sizing(SIZING / "turns_float_whole.sizing.toml").geometry["L1"]["nr_r"] == 2


def test_devices_are_drawn_on_the_ring_only(tmp_path):
    sizing = schematic.read_sizing(EXAMPLE)
    sizing.topology = topology.get("bridge_hybrid")
    target = tmp_path / "qaf.sch"
    with pytest.raises(ValueError, match="ring family only"):
        schematic.write_sized(sizing, "qaf", target)
    assert not target.exists()
