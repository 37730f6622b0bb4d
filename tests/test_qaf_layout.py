import json
import os
import subprocess
from pathlib import Path

import pytest

from boa_phase.qaf import plan_file
from boa_phase.sg13g2 import floorplan

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "qaf.gds"
SIZING = ROOT / "designs" / "qaf.sizing.toml"
BUILD = ROOT / "build" / "test_qaf_layout"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# GDS layers by Magic's names
LAYERS = {"metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
          "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "via5": (125, 0), "metal6": (126, 0),
          "via6": (133, 0), "metal7": (134, 0)}

# Reads the GDS in KLayout and prints one PROBLEM line for every place where the drawing
# leaves the floorplan, then CHECKED; any other end is a check that could not run.
CHECK = r'''
import json
import sys

import klayout.db as db

spec = json.load(open(SPEC))
layout = db.Layout()
try:
    layout.read(GDS)
except RuntimeError as error:
    print("cannot read %s: %s" % (GDS, error), file=sys.stderr)
    sys.exit(1)
tops = layout.top_cells()
if len(tops) != 1 or tops[0].name != "qaf":
    print("%s holds the top cells %s, not qaf" % (GDS, [cell.name for cell in tops]), file=sys.stderr)
    sys.exit(1)
top = tops[0]
dbu = layout.dbu
LAYERS = {name: tuple(pair) for name, pair in spec["layers"].items()}
problems = []


def polygon(points):
    return db.DPolygon([db.DPoint(x, y) for x, y in points]).to_itype(dbu)


def region_of(shapes):
    found = db.Region()
    for points in shapes:
        found.insert(polygon(points))
    return found.merged()


def box_region(box):
    return db.Region(db.DBox(*box).to_itype(dbu))


def drawn(name, cells=None, skip=()):
    """Metal of a layer: everything, the top cell's own, or everything but some cells."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    if cells == "top":
        return db.Region(top.shapes(index)).merged()
    shapes = top.begin_shapes_rec(index)
    if skip:
        shapes.unselect_cells([layout.cell(found).cell_index() for found in skip])
    return db.Region(shapes).merged()


def where(found):
    box = found.bbox().to_dtype(dbu)
    return "(%.3f, %.3f)" % (box.center().x, box.center().y)


# devices where the floorplan places them: the spirals' PCells, the rppd bodies and the MIM plates
for spiral in spec["spirals"]:
    cell = layout.cell(spiral["cell"])
    places = [] if cell is None else [inst.dcplx_trans for inst in top.each_inst() if inst.cell_index == cell.cell_index()]
    if len(places) != 1:
        problems.append("spiral %s is placed %d times" % (spiral["name"], len(places)))
        continue
    trans = places[0]
    if (abs(trans.disp.x - spiral["x"]) > 1e-6 or abs(trans.disp.y - spiral["y"]) > 1e-6
            or abs(trans.angle - spiral["rotation"]) > 1e-6 or trans.is_mirror() != spiral["mirror"]):
        problems.append("spiral %s is placed at %s, not (%g, %g) r%d%s" % (spiral["name"], trans, spiral["x"],
                        spiral["y"], spiral["rotation"], " mirrored" if spiral["mirror"] else ""))
for pair, boxes in spec["bodies"]:
    index = layout.find_layer(*pair)
    found = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    expected = region_of([[(b[0], b[1]), (b[2], b[1]), (b[2], b[3]), (b[0], b[3])] for b in boxes])
    if not (found ^ expected).is_empty():
        problems.append("layer %d/%d is not the floorplan's devices at %s" % (pair[0], pair[1], where(found ^ expected)))

# every wire: metal of its layer over its path at its width
metal = {name: drawn(name) for name in LAYERS}
for wire in spec["wires"]:
    missing = region_of(wire["shapes"]) - metal[wire["layer"]]
    if not missing.is_empty():
        problems.append("wire %s: %s misses %.4f um2 of its path at %s"
                        % (wire["name"], wire["layer"], missing.area() * dbu * dbu, where(missing)))

# the top cell's own metal is the floorplan's wires, stacks, strap and pins, and nothing else
for name in LAYERS:
    allowed = region_of(spec["allowed"].get(name, []))
    stray = drawn(name, "top") - allowed
    if not stray.is_empty():
        problems.append("%s drawn outside the floorplan: %.4f um2 at %s"
                        % (name, stray.area() * dbu * dbu, where(stray)))

# keep-outs: no metal but the spiral's own
for spiral in spec["spirals"]:
    if layout.cell(spiral["cell"]) is None:
        problems.append("no cell %s for spiral %s" % (spiral["cell"], spiral["name"]))
        continue
    keep = box_region(spiral["keepout"])
    for name in LAYERS:
        foreign = drawn(name, skip=[spiral["cell"]]) & keep
        if not foreign.is_empty():
            problems.append("%s of another net inside the keep-out of %s at %s" % (name, spiral["name"], where(foreign)))

# the q1 nets: connectivity of the metals outside the spirals' IND, whose windings join LA to LB
index = layout.find_layer(27, 0)
ind = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
flat = db.Layout()
flat.dbu = dbu
flat_top = flat.create_cell("flat")
for name in LAYERS:
    flat_top.shapes(flat.layer(*LAYERS[name])).insert(metal[name] - ind)
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
layers = {name: l2n.make_layer(flat.layer(*LAYERS[name]), name) for name in LAYERS}
for level in range(1, 8):
    l2n.connect(layers["metal%d" % level])
    if level < 7:
        l2n.connect(layers["metal%d" % level], layers["via%d" % level])
        l2n.connect(layers["via%d" % level], layers["metal%d" % (level + 1)])
l2n.extract_netlist()


def net_at(layer, point):
    return l2n.probe_net(layers[layer], db.DPoint(*point))


crossing = spec["crossing"]
under = net_at(crossing["probe_layer"], crossing["probe_under"])
over = net_at(crossing["probe_layer"], crossing["probe_over"])
if under is None or over is None:
    problems.append("the q1 nets are not drawn where the floorplan puts them")
else:
    if under.cluster_id == over.cluster_id:
        problems.append("the q1 nets are shorted")
    at_under = net_at(crossing["under_layer"], crossing["point"])
    at_over = net_at(crossing["over_layer"], crossing["point"])
    if at_under is None or at_under.cluster_id != under.cluster_id:
        problems.append("the crossing has no %s of %s under it" % (crossing["under_layer"], crossing["under"]))
    if at_over is None or at_over.cluster_id != over.cluster_id:
        problems.append("the crossing has no %s of %s over it" % (crossing["over_layer"], crossing["over"]))
    # the drawn diagonals lie up to a grid step outside the exact ones
    window = region_of([crossing["window"]]).sized(int(round(0.01 / dbu)))
    for low, high, names in ((under, over, "%s under %s" % (crossing["under"], crossing["over"])),
                             (over, under, "%s under %s" % (crossing["over"], crossing["under"]))):
        meet = db.Region()
        for lower in range(1, 7):
            for upper in range(lower + 1, 8):
                meet += (l2n.shapes_of_net(low, layers["metal%d" % lower], True)
                         & l2n.shapes_of_net(high, layers["metal%d" % upper], True))
        outside = meet - window
        if not outside.is_empty():
            problems.append("%s cross away from the floorplan's crossing at %s" % (names, where(outside)))

# pins: one label each, on metal of its layer, in the floorplan's square
texts = {}
for name in LAYERS:
    if not name.startswith("metal"):
        continue
    index = layout.find_layer(LAYERS[name][0], 25)
    if index is None:
        continue
    for shape in top.shapes(index).each():
        if shape.is_text():
            texts.setdefault(shape.text.string, []).append((name, shape.dtext.position()))
for pin in spec["pins"]:
    found = texts.get(pin["name"], [])
    if len(found) != 1:
        problems.append("pin %s is labelled %d times" % (pin["name"], len(found)))
        continue
    layer, point = found[0]
    box = db.DBox(*pin["box"])
    if layer != pin["layer"]:
        problems.append("pin %s is labelled on %s, not %s" % (pin["name"], layer, pin["layer"]))
    if not box.contains(point):
        problems.append("pin %s is labelled at (%.3f, %.3f), outside %s" % (pin["name"], point.x, point.y, pin["box"]))
    probe = db.Region(db.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001).to_itype(dbu))
    if (probe - metal[layer]).area() > 0:
        problems.append("pin %s is labelled off its metal at (%.3f, %.3f)" % (pin["name"], point.x, point.y))

for problem in problems:
    print("PROBLEM " + problem)
print("CHECKED %d wires" % len(spec["wires"]))
'''

# Copies a GDS with edits: boxes erased from or added to a layer of the top cell, a label moved.
MUTATE = r'''
import json

import klayout.db as db

edits = json.load(open(EDITS))
layout = db.Layout()
layout.read(GDS)
top = layout.top_cells()[0]
for (layer, datatype), box in edits.get("erase", []):
    index = layout.layer(layer, datatype)
    kept = db.Region(top.shapes(index)) - db.Region(db.DBox(*box).to_itype(layout.dbu))
    top.shapes(index).clear()
    top.shapes(index).insert(kept)
for (layer, datatype), box in edits.get("add", []):
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
for name, dx, dy in edits.get("move", []):
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text.string == name:
                shape.text = shape.text.moved(db.Vector(int(round(dx / layout.dbu)), int(round(dy / layout.dbu))))
layout.write(OUT)
'''


def plan():
    found = floorplan.place(plan_file.sizing_geometry(SIZING))
    floorplan.check(found)
    return found


def specification(found):
    """What the drawing must hold, from the floorplan, as plain data for the KLayout script."""
    squares = floorplan.landings(found)
    wires = [{"name": wire.name, "layer": wire.layer, "shapes": floorplan.wire_shapes(wire, squares[wire.name])}
             for wire in found.wires]
    allowed = {}
    for wire in found.wires:
        allowed.setdefault(wire.layer, []).extend(floorplan.grid_shapes(wire, squares[wire.name]))
    for stack in floorplan.via_stacks(found):
        for layer, box in stack.shapes:
            allowed.setdefault(layer, []).append(floorplan._box_polygon(box))
    allowed.setdefault("metal1", []).extend(floorplan._box_polygon(box) for box in floorplan.guard_strap(found))
    pins = []
    for name in floorplan.PINS + (floorplan.SUPPLY,):
        box = floorplan.pin_box(found, name)
        allowed.setdefault(found.pins[name].layer, []).append(floorplan._box_polygon(box))
        pins.append({"name": name, "layer": found.pins[name].layer, "box": box})

    crossing = found.crossings[0]
    under = next(wire for wire in found.wires if wire.name == crossing.under)
    over = next(wire for wire in found.wires if wire.name == crossing.over)
    window = _overlap(floorplan.wire_shapes(under)[0], floorplan.wire_shapes(over)[0])

    # each q1 net away from the crossing: the middle of its first wire
    def middle(net):
        wire = next(wire for wire in found.wires if wire.net == net)
        (ax, ay), (bx, by) = wire.path[-2:]
        return wire.layer, ((ax + bx) / 2, (ay + by) / 2)

    under_layer, probe_under = middle(under.net)
    over_layer, probe_over = middle(over.net)
    if (under_layer, over_layer) != (floorplan.TM2, floorplan.TM2):
        raise ValueError("the q1 nets' first wires are not on TopMetal2")
    return {"layers": LAYERS, "wires": wires, "allowed": allowed, "pins": pins,
            "spirals": [{"name": name, "cell": "qaf_%s_pcell" % name, "keepout": found.keepouts[name],
                         "x": found.devices[name].x, "y": found.devices[name].y,
                         "rotation": found.devices[name].rotation, "mirror": found.devices[name].mirror}
                        for name in ("LP", "LN")],
            "bodies": [(BODY[kind], [_centred(device) for device in found.devices.values() if device.kind == kind])
                       for kind in BODY],
            "crossing": {"under": under.net, "over": over.net, "under_layer": under.layer,
                         "over_layer": over.layer, "point": (crossing.x, crossing.y), "window": window,
                         "probe_under": probe_under, "probe_over": probe_over,
                         "probe_layer": floorplan.TM2}}


# the rppd body (PolyRes) and the MIM of cap_cmim, each w by l around the device's centre
BODY = {"rppd": (128, 0), "cap_cmim": (36, 0)}


def _centred(device):
    w, l = device.geometry
    return (device.x - w / 2, device.y - l / 2, device.x + w / 2, device.y + l / 2)


def _overlap(first, second):
    """The overlap of two convex polygons, clipped edge by edge."""
    points = list(first)
    for a, b in zip(second, second[1:] + second[:1]):
        def side(p):
            return (b[0] - a[0]) * (p[1] - a[1]) - (b[1] - a[1]) * (p[0] - a[0])
        orientation = 1 if sum(side(p) for p in second) > 0 else -1
        kept = []
        for p, q in zip(points, points[1:] + points[:1]):
            sp, sq = side(p) * orientation, side(q) * orientation
            if sp >= 0:
                kept.append(p)
            if (sp >= 0) != (sq >= 0):
                t = sp / (sp - sq)
                kept.append((p[0] + t * (q[0] - p[0]), p[1] + t * (q[1] - p[1])))
        points = kept
    return points


def klayout(script, **values):
    command = ["klayout", "-zz"]
    for key, value in values.items():
        command += ["-rd", "%s=%s" % (key, value)]
    return subprocess.run(command + ["-r", str(script)], capture_output=True, text=True, cwd=ROOT,
                          env=dict(os.environ, KLAYOUT_PATH=""))


def layout_problems(gds, found, folder):
    """Where the GDS leaves the floorplan; a RuntimeError where the check cannot run."""
    folder.mkdir(parents=True, exist_ok=True)
    spec = folder / "spec.json"
    spec.write_text(json.dumps(specification(found)))
    script = folder / "check.py"
    script.write_text("SPEC = %r\nGDS = %r\n" % (str(spec), str(gds)) + CHECK)
    result = klayout(script)
    lines = result.stdout.splitlines()
    if result.returncode != 0 or not lines or not lines[-1].startswith("CHECKED"):
        raise RuntimeError("the layout check did not run: %s" % (result.stderr.strip() or result.stdout[-500:]))
    return [line[len("PROBLEM "):] for line in lines if line.startswith("PROBLEM ")]


def mutated(folder, name, **edits):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ("%s.json" % name)
    path.write_text(json.dumps(edits))
    out = folder / ("%s.gds" % name)
    script = folder / "mutate.py"
    script.write_text(MUTATE)
    result = klayout(script, GDS=built(), EDITS=path, OUT=out)
    assert result.returncode == 0, result.stderr
    return out


def built():
    if not GDS.exists():
        pytest.fail("%s is missing: make layout builds it from the sizing" % GDS.relative_to(ROOT))
    return GDS


def test_the_drawn_layout_is_the_floorplan():
    assert layout_problems(built(), plan(), BUILD / "built") == []


def wire_named(found, name):
    return next(wire for wire in found.wires if wire.name == name)


# a wire 5 nm narrow on one side; a wire whose edge stays put
@pytest.mark.parametrize("cut, message", [(0.005, "wire qp.1: metal7 misses"), (0.0, None)])
def test_the_check_finds_a_narrow_wire(cut, message):
    found = plan()
    (x, top), (_, bottom) = wire_named(found, "qp.1").path
    edge = x + found.wire_width / 2
    gds = mutated(BUILD / "narrow", "narrow%g" % cut,
                  erase=[[LAYERS["metal7"], [edge - cut, bottom + 8.0, edge + 1.0, bottom + 12.0]]])
    problems = layout_problems(gds, found, BUILD / "narrow")
    if message is None:
        assert problems == []
    else:
        assert any(problem.startswith(message) for problem in problems), problems


def test_the_check_finds_metal_inside_a_keepout():
    found = plan()
    box = found.keepouts["LN"]
    x, y = (box[0] + box[2]) / 2, box[1] + 20.0
    gds = mutated(BUILD / "keepout", "keepout", add=[[LAYERS["metal3"], [x, y, x + 1.0, y + 1.0]]])
    problems = layout_problems(gds, found, BUILD / "keepout")
    assert "metal3 of another net inside the keep-out of LN at (%.3f, %.3f)" % (x + 0.5, y + 0.5) in problems
    assert any(problem.startswith("metal3 drawn outside the floorplan") for problem in problems)


def test_the_check_finds_metal_the_floorplan_does_not_know():
    found = plan()
    pin = found.pins["vss"]
    gds = mutated(BUILD / "stray", "stray", add=[[LAYERS["metal5"], [pin.x + 3.0, pin.y + 3.0, pin.x + 4.0, pin.y + 4.0]]])
    assert layout_problems(gds, found, BUILD / "stray") == [
        "metal5 drawn outside the floorplan: 1.0000 um2 at (%.3f, %.3f)" % (pin.x + 3.5, pin.y + 3.5)]


def test_the_check_finds_the_q1_nets_shorted_at_the_crossing():
    found = plan()
    crossing = found.crossings[0]
    x, y = crossing.x, crossing.y
    gds = mutated(BUILD / "short", "short", add=[[LAYERS["via6"], [x - 0.45, y - 0.45, x + 0.45, y + 0.45]]])
    problems = layout_problems(gds, found, BUILD / "short")
    assert "the q1 nets are shorted" in problems


def test_the_check_finds_a_second_crossing():
    found = plan()
    # TopMetal1 from q1_p's landing at v2 under the q1_n wire to RAUXN
    v2 = found.junctions["q1_p.v2"]
    left = found.junctions["q1_n.a"][0]
    gds = mutated(BUILD / "second", "second", add=[[LAYERS["metal6"], [left, v2[1] - 1.0, v2[0], v2[1] + 1.0]]])
    problems = layout_problems(gds, found, BUILD / "second")
    assert any(problem.startswith("q1_p under q1_n cross away from the floorplan's crossing") for problem in problems)


@pytest.mark.parametrize("move, message", [(4.99, None), (5.01, "pin qp is labelled at")])
def test_the_check_finds_a_pin_off_its_square(move, message):
    found = plan()
    box = floorplan.pin_box(found, "qp")
    # Magic puts the label in the middle of the square, so a move by its height takes it to the far edge
    gds = mutated(BUILD / "pin", "pin%g" % move, move=[["qp", 0.0, move - (box[3] - box[1]) / 2]])
    problems = layout_problems(gds, found, BUILD / "pin")
    if message is None:
        assert problems == []
    else:
        assert any(problem.startswith(message) for problem in problems), problems


def test_the_check_finds_a_missing_label():
    found = plan()
    gds = mutated(BUILD / "label", "label", move=[["vss", 500.0, 0.0]])
    problems = layout_problems(gds, found, BUILD / "label")
    assert any(problem.startswith("pin vss is labelled at") for problem in problems)
    assert any(problem.startswith("pin vss is labelled off its metal") for problem in problems)


@pytest.mark.parametrize("content", [None, b"not a GDS file"])
def test_the_check_cannot_run_on_a_missing_or_garbled_gds(content):
    folder = BUILD / "garbled"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "qaf.gds"
    if path.exists():
        path.unlink()
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(RuntimeError, match="did not run"):
        layout_problems(path, plan(), folder)


RENDER = r'''
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
# the spirals' keep-out and fill-blocking layers hide everything under them
hidden = {(27, 0), (46, 21), (1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23),
          (148, 0)}
entry = view.begin_layers()
while not entry.at_end():
    node = entry.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    entry.next()
view.zoom_fit()
view.save_image(OUT, 2400, 1760)
'''


def test_render_png():
    folder = BUILD / "render"
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "qaf.png"
    if out.exists():
        out.unlink()
    script = folder / "render.py"
    script.write_text(RENDER)
    result = subprocess.run(["klayout", "-zz", "-rd", "GDS=%s" % built(), "-rd", "LYP=%s" % (KIT / "tech" / "sg13g2.lyp"),
                             "-rd", "OUT=%s" % out, "-r", str(script)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# the via resistance that the sizing puts in series with each terminal, against the cuts drawn

COUNT = r'''
import json

import klayout.db as db

spec = json.load(open(SPEC))
layout = db.Layout()
layout.read(GDS)
top = layout.top_cells()[0]
counts = {}
for node, cuts in spec.items():
    for via, box in cuts:
        layer = layout.find_layer(*LAYERS[via])
        found = db.Region(top.begin_shapes_rec(layer)) & db.Region(db.DBox(*box).to_itype(layout.dbu))
        counts.setdefault(node, []).append([via, found.merged().count()])
print("COUNTS " + json.dumps(counts))
'''


def test_the_stacks_hold_the_cuts_that_the_sizing_counts():
    found = plan()
    stacks = {stack.node: stack for stack in floorplan.via_stacks(found) if stack.node in found.terminals}
    spec = {node: [[layer, box] for layer, box in stack.shapes if layer in floorplan.CUTS]
            for node, stack in stacks.items()}
    folder = BUILD / "cuts"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "spec.json").write_text(json.dumps(spec))
    script = folder / "count.py"
    script.write_text("SPEC = %r\nGDS = %r\nLAYERS = %r\n" % (str(folder / "spec.json"), str(built()), LAYERS) + COUNT)
    result = klayout(script)
    lines = [line for line in result.stdout.splitlines() if line.startswith("COUNTS ")]
    assert result.returncode == 0 and len(lines) == 1, result.stderr
    drawn = json.loads(lines[0][len("COUNTS "):])
    assert set(drawn) == set(stacks)
    for node, stack in stacks.items():
        resistance = sum(floorplan.CUT_RESISTANCE[via] / count for via, count in drawn[node])
        assert all(count >= 1 for _, count in drawn[node]), node
        # Magic aligns its cuts to a global grid, which can drop a row or column of the small vias
        assert floorplan.stack_resistance(stack) == pytest.approx(resistance, rel=0.1), (node, drawn[node])
