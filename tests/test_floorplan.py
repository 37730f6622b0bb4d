import dataclasses
import math
import os
import random
import re
import subprocess
import time
from pathlib import Path

import pytest

from boa_phase.qaf import plan_file
from boa_phase.sg13g2 import floorplan, partial
from boa_phase.sg13g2.floorplan import TM1, TM2
from boa_phase.sg13g2.inductor import minimum_diameter

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "test_floorplan"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"

SPIRAL_150P = (8.0, 2.1, 66.0, 1)
SPIRAL_500P = (6.0, 2.1, 60.0, 2)
GEOMETRY = {"LP": SPIRAL_150P, "LN": SPIRAL_150P, "RP": (16.0, 2.0), "RN": (16.0, 2.0),
            "RAUXP": (10.0, 2.0), "RAUXN": (10.0, 2.0), "CP": (15.0, 15.0), "CN": (15.0, 15.0)}


def geometry(**changes):
    return dict(GEOMETRY, **changes)


def replace_wire(plan, name, **changes):
    wires = [dataclasses.replace(wire, **changes) if wire.name == name else wire for wire in plan.wires]
    return dataclasses.replace(plan, wires=wires)


def wire(plan, name):
    return next(found for found in plan.wires if found.name == name)


# keep-out against the kit's PCell

PCELL_LAYERS = """
import klayout.db as db
layout = db.Layout()
layout.read(GDS)
cell = layout.top_cells()[0]
for index in layout.layer_indexes():
    info = layout.get_info(index)
    box = cell.dbbox_per_layer(index)
    if not box.empty():
        print("layer %d/%d %.4f %.4f %.4f %.4f" % (info.layer, info.datatype, box.left, box.bottom, box.right, box.top))
"""


def pcell_layers(folder, w, s, d, nr):
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "s.gds"
    result = subprocess.run(["klayout", "-zz", "-rd", "cell=s", "-rd", "w=%gu" % w, "-rd", "s=%gu" % s,
                             "-rd", "d=%gu" % d, "-rd", "nr=%d" % nr, "-rd", "out=%s" % gds,
                             "-r", str(ROOT / "layout" / "spiral_pcell.py")],
                            capture_output=True, text=True, cwd=ROOT,
                            env=dict(os.environ, KLAYOUT_PATH=str(KIT / "klayout")))
    assert result.returncode == 0, result.stderr
    script = folder / "layers.py"
    script.write_text("GDS = %r\n" % str(gds) + PCELL_LAYERS)
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True,
                            env=dict(os.environ, KLAYOUT_PATH=""))
    assert result.returncode == 0, result.stderr
    layers = {}
    for line in result.stdout.splitlines():
        if line.startswith("layer "):
            _, name, *box = line.split()
            layers[name] = tuple(float(value) for value in box)
    pins = {}
    for line in (folder / "s_pins.tcl").read_text().splitlines():
        found = re.match(r"set pin\((\w+)\) \{(\S+) (\S+) (\S+) (\S+) (\S+)\}", line)
        if found:
            pins[found.group(1)] = tuple(float(value) for value in found.groups()[2:])
    return layers, pins


# IND, PWell block and the nofill layers of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2
KEEPOUT_LAYERS = ("27/0", "46/21", "1/23", "5/23", "8/23", "10/23", "30/23", "50/23", "67/23", "126/23", "134/23")


@pytest.mark.parametrize("w, s, d, nr", [SPIRAL_150P, SPIRAL_500P, (2.0, 2.1, 20.0, 1), (5.0, 3.0, 95.0, 3)])
def test_keepout_and_pins_match_the_drawn_pcell(w, s, d, nr):
    layers, pins = pcell_layers(BUILD / ("pcell_%g_%g_%g_%d" % (w, s, d, nr)), w, s, d, nr)
    expected = floorplan.keepout(w, s, d, nr)
    for layer in KEEPOUT_LAYERS:
        assert layers[layer] == pytest.approx(expected, abs=1e-3), layer
    # a wire lands flush with the inner edge of each pin and runs down from its bottom
    box, terminals = floorplan.device_shape("inductor2", (w, s, d, nr), 5.0)
    for name, inner in (("LA", 2), ("LB", 0)):
        x, y, layer = terminals[name]
        assert layer == (TM2 if nr == 1 else TM1)
        assert y == pins[name][1]
        assert abs(x) - 2.5 == pytest.approx(abs(pins[name][inner]), abs=GRID)
        assert x * pins[name][inner] > 0
    assert box[1] == -1.0


GRID = floorplan.GRID


def test_keepout_refuses_a_geometry_the_pcell_would_change():
    with pytest.raises(ValueError, match="minimum inner diameter"):
        floorplan.keepout(8.0, 2.1, 40.0, 1)


# rppd and cap_cmim against Magic's generators

MAGIC_SCRIPT = """
units microns
proc generate {device name args} {
    set parameters [magic::gencell_defaults $device sg13g2 $args]
    set checked [sg13g2::${device}_check $parameters]
    foreach key [dict keys $args] {
        if {[dict get $checked $key] != [dict get $args $key]} {
            puts stderr "$device $key [dict get $args $key] was changed to [dict get $checked $key]"
            exit 1
        }
    }
    cellname create $name
    pushstack $name
    sg13g2::${device}_draw $checked
    popstack
    load $name -silent
    select top cell
    puts "BOX $name [box values]"
    save $name
}
%s
quit -noprompt
"""

RPPD_CASES = [(6.0, 2.0), (0.5, 0.5), (16.5, 2.0), (3.0, 7.5), (120.0, 2.0)]
CMIM_CASES = [(2.0, 2.0), (10.0, 10.0), (30.0, 17.0), (15.7, 15.7)]


@pytest.fixture(scope="module")
def magic_cells():
    folder = BUILD / "magic"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.mag"):
        old.unlink()
    lines = ["generate rppd r%d w %g l %g bar 0 guard 1" % (index, w, l) for index, (w, l) in enumerate(RPPD_CASES)]
    lines += ["generate cap_cmim c%d w %g l %g guard 0" % (index, w, l) for index, (w, l) in enumerate(CMIM_CASES)]
    script = folder / "cells.tcl"
    script.write_text(MAGIC_SCRIPT % "\n".join(lines))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(KIT / "magic" / "ihp-sg13g2.magicrc"),
                             str(script)], stdin=subprocess.DEVNULL, capture_output=True, text=True, cwd=folder)
    assert result.returncode == 0, result.stderr
    boxes = {}
    for line in result.stdout.splitlines():
        if line.startswith("BOX "):
            _, name, *box = line.split()
            boxes[name] = tuple(float(value) for value in box)
    return folder, boxes


def mag_rects(path):
    """Rectangles of a .mag file in um, by layer."""
    scale, layer, rects = 0.01, None, {}
    for line in path.read_text().splitlines():
        if line.startswith("magscale"):
            _, numerator, denominator = line.split()
            scale = 0.01 * int(numerator) / int(denominator)
        found = re.match(r"<< (\S+) >>", line)
        if found:
            layer = found.group(1)
        elif line.startswith("rect ") and layer != "checkpaint":
            rects.setdefault(layer, []).append(tuple(int(value) * scale for value in line.split()[1:5]))
    return rects


def bound(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


@pytest.mark.parametrize("index", range(len(RPPD_CASES)))
def test_rppd_footprint_matches_magic(magic_cells, index):
    folder, boxes = magic_cells
    w, l = RPPD_CASES[index]
    footprint = floorplan.rppd_footprint(w, l)
    rects = mag_rects(folder / ("r%d.mag" % index))
    assert boxes["r%d" % index] == pytest.approx(footprint.box, abs=1e-6)
    assert bound([r for found in rects.values() for r in found]) == pytest.approx(footprint.box, abs=1e-6)
    metal2 = rects["metal2"] + rects["via1"]
    for name, above in (("1", True), ("2", False)):
        head = bound([r for r in metal2 if (r[1] > 0) == above])
        x, y, layer, box = footprint.terminals[name]
        assert layer == "metal2"
        assert box == pytest.approx(head, abs=1e-6)
        assert (x, y) == pytest.approx(((head[0] + head[2]) / 2, (head[1] + head[3]) / 2), abs=1e-6)
    # Magic labels R1 on the top head, which the floorplan calls 1, the q1 side
    text = (folder / ("r%d.mag" % index)).read_text()
    assert re.search(r"rlabel polycont 0 (\d+) 0 \1 0 R1", text)


@pytest.mark.parametrize("index", range(len(CMIM_CASES)))
def test_cmim_footprint_matches_magic(magic_cells, index):
    folder, boxes = magic_cells
    w, l = CMIM_CASES[index]
    footprint = floorplan.cmim_footprint(w, l)
    rects = mag_rects(folder / ("c%d.mag" % index))
    assert boxes["c%d" % index] == pytest.approx(footprint.box, abs=1e-6)
    assert bound(rects["metal5"]) == pytest.approx(footprint.terminals["bottom"][3], abs=1e-6)
    top = rects["mimcapcontact"] + rects.get("metal6", [])
    assert bound(top) == pytest.approx(footprint.terminals["top"][3], abs=1e-6)
    assert footprint.terminals["top"][2] == TM1
    # the bottom contact keeps TM1.b from the top plate
    assert floorplan.bottom_contact(w, 5.0) - 2.5 - footprint.terminals["top"][3][2] >= 1.64 - 1e-9


# symmetry

def mirror_differences(plan):
    """Wires whose mirror image differs, with the difference in length."""
    found = {}
    for item in plan.wires:
        if item.net in ("inp", "q1_n", "in", "qn"):
            continue
        image = wire(plan, floorplan.mirrored(item.name))
        reflected = [value for x, y in item.path for value in (-x, y)]
        if reflected != pytest.approx([value for point in image.path for value in point], abs=1e-9):
            found[item.name] = image.length - item.length
    return found


@pytest.mark.parametrize("first, second", [(SPIRAL_150P, SPIRAL_500P), (SPIRAL_500P, SPIRAL_150P)])
def test_unequal_spirals_of_one_spacing_are_wired_as_mirror_images(first, second):
    plan = floorplan.place(geometry(LP=first, LN=second))
    floorplan.check(plan)
    assert mirror_differences(plan) == {}
    assert plan.devices["LN"].x == -plan.devices["LP"].x
    assert wire(plan, "q1_p.2").layer == TM1 and wire(plan, "q1_n.2").layer == TM2


@pytest.mark.parametrize("first, second", [((6.0, 2.1, 60.0, 1), (6.0, 2.6, 60.0, 1)),
                                           ((6.0, 2.6, 60.0, 1), (6.0, 2.1, 60.0, 1))])
def test_spirals_of_unequal_spacing_differ_by_their_pins_offset(first, second):
    plan = floorplan.place(geometry(LP=first, LN=second))
    floorplan.check(plan)
    # the pins' inner edges sit s/2 from the origin, so the leads move by the half difference
    assert mirror_differences(plan) == {"q1_p.1": pytest.approx(first[1] / 2 - second[1] / 2, abs=GRID),
                                        "inn.1": pytest.approx(second[1] / 2 - first[1] / 2, abs=GRID)}


@pytest.mark.parametrize("plus, minus", [((12.0, 12.0), (20.0, 18.0)), ((20.0, 18.0), (12.0, 12.0))])
def test_unequal_caps_are_placed_as_mirror_images(plus, minus):
    plan = floorplan.place(geometry(CP=plus, CN=minus))
    floorplan.check(plan)
    assert plan.devices["CN"].x == -plan.devices["CP"].x
    assert plan.devices["CN"].y == plan.devices["CP"].y
    # only the contact wire of the smaller plate is longer, by half the difference in width
    assert mirror_differences(plan) == {"inn.2": pytest.approx((plus[0] - minus[0]) / 2, abs=GRID)}
    larger = max(plus[0], minus[0])
    assert plan.box[2] - plan.box[0] == pytest.approx(
        floorplan.place(geometry(CP=(larger, 18.0), CN=(larger, 18.0))).width)


def test_check_refuses_a_half_that_is_not_the_mirror_image():
    plan = floorplan.place(GEOMETRY)
    item = wire(plan, "qn.1")
    (x, y), end = item.path[0], item.path[-1]
    path = ((x, y), (x, y - 5), (x - 3, y - 5), (x - 3, y - 8), (x, y - 8), end)
    with pytest.raises(ValueError, match="mirror image"):
        floorplan.check(replace_wire(plan, "qn.1", path=path, length=floorplan.path_length(path)))


def test_check_refuses_a_moved_device_of_one_half():
    plan = floorplan.place(GEOMETRY)
    device = plan.devices["RAUXN"]
    moved = dataclasses.replace(device, y=device.y - 1.0, box=(device.box[0], device.box[1] - 1.0, device.box[2],
                                                               device.box[3] - 1.0))
    terminals = dict(plan.terminals)
    for name in ("RAUXN.1", "RAUXN.2"):
        terminals[name] = dataclasses.replace(terminals[name], y=terminals[name].y - 1.0)
    plan = dataclasses.replace(plan, devices=dict(plan.devices, RAUXN=moved), terminals=terminals)
    for name in ("q1_n.4", "qn.1"):
        item = wire(plan, name)
        path = list(item.path)
        index = -1 if name == "q1_n.4" else 0
        path[index] = (path[index][0], path[index][1] - 1.0)
        plan = replace_wire(plan, name, path=tuple(path), length=floorplan.path_length(path))
    with pytest.raises(ValueError, match="RAUXN at .* is not the mirror image of RAUXP"):
        floorplan.check(plan)


# connectivity

def test_every_net_is_a_tree_reaching_each_terminal_once():
    plan = floorplan.place(geometry(LN=SPIRAL_500P, CN=(20.0, 18.0)))
    floorplan.check(plan)
    for net, members in floorplan.NETS.items():
        ends = [node for item in plan.wires if item.net == net for node in (item.start, item.end)]
        nodes = set(ends)
        assert len([item for item in plan.wires if item.net == net]) == len(nodes) - 1
        for terminal in members:
            assert ends.count(terminal) == 1
        assert all(ends.count(node) >= 2 for node in nodes - set(members))


@pytest.mark.parametrize("name", ["ip.3", "q1_p.4", "inp.1"])
def test_check_refuses_a_missing_wire(name):
    plan = floorplan.place(GEOMETRY)
    plan = dataclasses.replace(plan, wires=[item for item in plan.wires if item.name != name])
    with pytest.raises(ValueError, match="reaches|not connected|ends in the junction"):
        floorplan.check(plan)


def test_check_refuses_a_wire_that_misses_its_terminal():
    plan = floorplan.place(GEOMETRY)
    item = wire(plan, "ip.1")
    path = ((item.path[0][0], item.path[0][1] + 1.0),) + item.path[1:]
    with pytest.raises(ValueError, match="ends at"):
        floorplan.check(replace_wire(plan, "ip.1", path=path, length=floorplan.path_length(path)))


def test_check_refuses_a_length_that_does_not_add_up():
    plan = floorplan.place(GEOMETRY)
    with pytest.raises(ValueError, match="adds up to"):
        floorplan.check(replace_wire(plan, "inn.3", length=wire(plan, "inn.3").length + 0.01))


# spirals

def test_no_wire_runs_inside_a_keepout():
    plan = floorplan.place(geometry(LN=SPIRAL_500P))
    for item in plan.wires:
        for shape in floorplan.wire_shapes(item):
            for box in plan.keepouts.values():
                assert not floorplan.overlap(shape, ((box[0], box[1]), (box[2], box[1]), (box[2], box[3]),
                                                     (box[0], box[3])))
    assert max(max(y for _, y in item.path) for item in plan.wires) == -1.0


def test_check_refuses_a_wire_inside_a_keepout():
    plan = floorplan.place(GEOMETRY)
    item = wire(plan, "q1_p.1")
    (a, b, c) = item.path
    path = (a, b, (-40.0, b[1]), (-40.0, 20.0), (-30.0, 20.0), (-30.0, b[1]), c)
    with pytest.raises(ValueError, match="inside the keep-out of LP"):
        floorplan.check(replace_wire(plan, "q1_p.1", path=path, length=floorplan.path_length(path)))


@pytest.mark.parametrize("first, second", [(SPIRAL_150P, SPIRAL_500P), (SPIRAL_500P, SPIRAL_150P)])
def test_spirals_sit_a_keepout_apart(first, second):
    plan = floorplan.place(geometry(LP=first, LN=second))
    widths = [box[2] - box[0] for box in plan.keepouts.values()]
    assert plan.devices["LN"].x - plan.devices["LP"].x >= max(widths)
    assert plan.keepouts["LP"][2] <= plan.keepouts["LN"][0]


@pytest.mark.parametrize("first, second", [(SPIRAL_150P, SPIRAL_150P), (SPIRAL_150P, SPIRAL_500P),
                                           ((10.0, 2.1, 120.0, 1), (6.0, 2.1, 60.0, 2)),
                                           ((6.0, 2.1, 60.0, 2), (10.0, 2.1, 120.0, 1)),
                                           ((8.0, 2.1, 200.0, 3), (8.0, 2.1, 200.0, 3))])
def test_coupling_of_the_placed_spirals_is_below_one_percent(first, second):
    plan = floorplan.place(geometry(LP=first, LN=second))
    metres = [tuple(value * 1e-6 for value in spiral[:3]) + (spiral[3],) for spiral in (first, second)]
    k = partial.coupling(metres[0], plan.spirals["LP"], metres[1], plan.spirals["LN"])
    print("k of LP %s and LN %s at %.2f um apart: %.5f" % (first, second, plan.devices["LN"].x * 2, k))
    assert abs(k) < 0.01


def move_spiral(plan, name, dx):
    device = plan.devices[name]
    box = device.box
    devices = dict(plan.devices)
    devices[name] = dataclasses.replace(device, x=device.x + dx, box=(box[0] + dx, box[1], box[2] + dx, box[3]))
    terminals = dict(plan.terminals)
    for terminal in (name + ".LA", name + ".LB"):
        terminals[terminal] = dataclasses.replace(terminals[terminal], x=terminals[terminal].x + dx)
    keep = plan.keepouts[name]
    keepouts = dict(plan.keepouts, **{name: (keep[0] + dx, keep[1], keep[2] + dx, keep[3])})
    placement = plan.spirals[name]
    spirals = dict(plan.spirals, **{name: dataclasses.replace(placement, x=placement.x + dx * 1e-6)})
    return dataclasses.replace(plan, devices=devices, terminals=terminals, keepouts=keepouts, spirals=spirals)


def test_large_spirals_sit_further_apart_than_their_keepouts():
    large = (10.0, 2.1, 120.0, 1)
    plan = floorplan.place(geometry(LP=large, LN=large))
    width = plan.keepouts["LP"][2] - plan.keepouts["LP"][0]
    assert plan.devices["LN"].x - plan.devices["LP"].x == pytest.approx(
        floorplan.up(floorplan.COUPLING_RATIO * (width - 60.0) / 2) * 2)
    assert plan.devices["LN"].x - plan.devices["LP"].x > width


@pytest.mark.parametrize("large", [(10.0, 2.1, 120.0, 1), SPIRAL_150P])
def test_check_refuses_spirals_too_close(large):
    plan = floorplan.place(geometry(LP=large, LN=large))
    gap = plan.devices["LN"].x - plan.devices["LP"].x - floorplan.spiral_distance(
        *(box[2] - box[0] for box in plan.keepouts.values()))
    plan = move_spiral(move_spiral(plan, "LP", gap / 2 + 0.01), "LN", -gap / 2 - 0.01)
    with pytest.raises(ValueError, match="spirals LP and LN sit"):
        floorplan.check(plan)


# area

def test_area_of_a_hand_worked_geometry():
    plan = floorplan.place(GEOMETRY)
    # keep-out 66 + 2 (2.1 + 8 + 0.01) - 2 * 2.1 + 60 = 142.02 wide and high, spirals at x = +-71.01
    # the X: c = 2.5 + (2.5 + 5) / sqrt 2 = 7.8033, 7.805 on the grid
    # tracks y1 = -7.5, y2 = -7.5 - 2 * 7.805 = -23.11, device row from -23.11 - 2.5 - 5 = -30.61
    # R 16 by 2 in a footprint 4.9 high, from -30.61 down to -35.51
    # the caps' centres on the ip wire, 5 + 2.5 below R at -43.01, and the caps 15 + 1.2 high down to -51.11
    # pins 5 below that, at -56.11
    width = 2 * 142.02
    height = 142.02 + 56.11
    assert plan.box == pytest.approx((-142.02, -56.11, 142.02, 142.02), abs=1e-9)
    assert plan.width == pytest.approx(width, abs=1e-9)
    assert plan.height == pytest.approx(height, abs=1e-9)
    assert plan.area == pytest.approx(56276.8452, abs=1e-6)
    assert plan.area < 250000


def test_pins_sit_on_the_bottom_edge_in_ring_order():
    plan = floorplan.place(GEOMETRY)
    order = sorted(plan.pins, key=lambda name: plan.pins[name].x)
    assert order == ["inp", "in", "qn", "vss", "qp", "ip", "inn"]
    assert all(pin.y == plan.box[1] and pin.layer == TM2 for pin in plan.pins.values())


def test_check_refuses_a_pin_off_the_outline():
    plan = floorplan.place(GEOMETRY)
    item = wire(plan, "qp.1")
    path = item.path[:-1] + ((item.path[-1][0], item.path[-1][1] + 2.0),)
    pins = dict(plan.pins, qp=dataclasses.replace(plan.pins["qp"], y=plan.pins["qp"].y + 2.0))
    plan = replace_wire(dataclasses.replace(plan, pins=pins), "qp.1", path=path, length=floorplan.path_length(path))
    with pytest.raises(ValueError, match="pin qp .* is not on the bottom edge"):
        floorplan.check(plan)


# overlaps and crossings

def test_the_only_crossing_is_the_x_on_the_centre_line():
    plan = floorplan.place(GEOMETRY)
    assert plan.crossings == [floorplan.Crossing("q1_p.2", "q1_n.2", 0.0, -7.5 - 7.805)]


def test_check_refuses_a_wire_over_another_nets_contact():
    plan = floorplan.place(GEOMETRY)
    item = wire(plan, "ip.2")
    start, end = item.path
    path = (start, (plan.terminals["CP.bottom"].x, end[1]), end)
    with pytest.raises(ValueError, match="ip.2 of ip runs over the contact CP.bottom of inn"):
        floorplan.check(replace_wire(plan, "ip.2", path=path, length=floorplan.path_length(path)))


def test_wires_on_a_short_resistor_keep_their_spacing():
    plan = floorplan.place(geometry(RP=(1.0, 0.5), RN=(1.0, 0.5)))
    floorplan.check(plan)
    assert plan.terminals["RP.1"].y - plan.terminals["RP.2"].y == pytest.approx(2.0)


def test_random_geometries_in_range_keep_every_rule():
    generator = random.Random(7)
    for _ in range(150):
        turns = generator.choice([1, 2, 3])
        spirals = []
        while len(spirals) < 2:
            w, s = round(generator.uniform(2, 12), 1), round(generator.uniform(2.1, 5), 1)
            spiral = (w, s, round(minimum_diameter(w, s, turns) + generator.uniform(0, 80), 2), turns)
            try:
                floorplan.keepout(*spiral)
                partial.pcell_rings(w * 1e-6, s * 1e-6, spiral[2] * 1e-6, turns)
            except ValueError:
                continue
            spirals.append(spiral)
        r = (round(generator.uniform(0.5, 60), 3), round(generator.uniform(0.5, 12), 3))
        raux = (round(generator.uniform(0.5, 250), 3), round(generator.uniform(0.5, 12), 3))
        caps = [(round(generator.uniform(2, 30), 2), round(generator.uniform(2, 30), 2)) for _ in range(2)]
        plan = floorplan.place(dict(LP=spirals[0], LN=spirals[1], RP=r, RN=r, RAUXP=raux, RAUXN=raux, CP=caps[0],
                                    CN=caps[1]), wire_width=generator.choice([2.0, 5.0, 12.5, 20.0]))
        floorplan.check(plan)


def jogged(plan, name, points):
    return replace_wire(plan, name, path=tuple(points), length=floorplan.path_length(points))


@pytest.mark.parametrize("jog, message", [(13.04, None), (13.05, "ip.3 of ip and qp.1 of qp on metal7 come 1.990")])
def test_check_holds_wires_of_two_nets_two_um_apart(jog, message):
    plan = floorplan.place(GEOMETRY)
    for name, sign in (("qp.1", 1), ("qn.1", -1)):
        (x, top), (_, bottom) = wire(plan, name).path
        plan = jogged(plan, name, [(x, top), (x, -48.0), (x + sign * jog, -48.0), (x + sign * jog, -52.0),
                                   (x, -52.0), (x, bottom)])
    if message is None:
        floorplan.check(plan)
    else:
        with pytest.raises(ValueError, match=message):
            floorplan.check(plan)


def test_check_refuses_a_wire_over_a_device_it_does_not_join():
    plan = floorplan.place(GEOMETRY)
    (x, top), (_, bottom) = wire(plan, "qp.1").path
    plan = jogged(plan, "qp.1", [(x, top), (x, -36.0), (25.0, -36.0), (25.0, -45.0), (x, -45.0), (x, bottom)])
    with pytest.raises(ValueError, match="qp.1 of qp runs over RP"):
        floorplan.check(plan)


def test_check_refuses_an_unrecorded_crossing():
    plan = floorplan.place(GEOMETRY)
    with pytest.raises(ValueError, match="wires cross at"):
        floorplan.check(dataclasses.replace(plan, crossings=[]))


def test_check_refuses_a_crossing_on_one_metal():
    plan = floorplan.place(GEOMETRY)
    with pytest.raises(ValueError, match="q1_p.2 of q1_p and q1_n.2 of q1_n on metal7 come 0.000 um close"):
        floorplan.check(replace_wire(plan, "q1_p.2", layer=TM2))


def test_check_refuses_overlapping_footprints():
    plan = floorplan.place(GEOMETRY)
    shift = plan.devices["RP"].x - plan.devices["CP"].x + 5.0
    devices, terminals = dict(plan.devices), dict(plan.terminals)
    for name, sign in (("CP", 1), ("CN", -1)):
        device = devices[name]
        box = device.box
        devices[name] = dataclasses.replace(device, x=device.x + sign * shift,
                                            box=(box[0] + sign * shift, box[1], box[2] + sign * shift, box[3]))
        for terminal in (name + ".top", name + ".bottom"):
            terminals[terminal] = dataclasses.replace(terminals[terminal], x=terminals[terminal].x + sign * shift)
    with pytest.raises(ValueError, match="footprints of"):
        floorplan.check(dataclasses.replace(plan, devices=devices, terminals=terminals))


@pytest.mark.parametrize("broken", [None, 42, "plan"])
def test_check_refuses_a_garbled_floorplan(broken):
    with pytest.raises(ValueError):
        floorplan.check(broken)


def test_check_refuses_a_floorplan_without_a_device():
    plan = floorplan.place(GEOMETRY)
    devices = dict(plan.devices)
    del devices["RAUXP"]
    with pytest.raises(ValueError, match="devices"):
        floorplan.check(dataclasses.replace(plan, devices=devices))


# ranges

@pytest.mark.parametrize("name, value, message", [
    ("LP", (1.99, 2.1, 66.0, 1), "minimum width"),
    ("LN", (8.0, 2.09, 66.0, 1), "minimum spacing"),
    ("LP", (8.0, 2.1, 39.99, 1), "minimum inner diameter"),
    ("LN", (8.0, 2.1, 66.0, 0), "minimum of 1 turn"),
    ("RP", (0.49, 2.0), "outside 0.5"),
    ("RP", (6.0, 0.49), "outside 0.5"),
    ("RAUXP", (0.49, 2.0), "outside 0.5"),
    ("CP", (1.99, 15.0), "outside 2 to 30"),
    ("CN", (15.0, 30.01), "outside 2 to 30"),
])
def test_a_geometry_just_past_a_device_range_fails(name, value, message):
    changes = {name: value}
    if name in ("RP", "RAUXP"):
        changes[floorplan.mirrored(name)] = value
    with pytest.raises(ValueError, match=message):
        floorplan.place(geometry(**changes))


def test_a_geometry_at_the_device_limits_is_placed():
    plan = floorplan.place(geometry(LP=(2.0, 2.1, 28.62, 1), RP=(0.5, 0.5), RN=(0.5, 0.5), RAUXP=(0.5, 0.5),
                                    RAUXN=(0.5, 0.5), CP=(2.0, 2.0), CN=(30.0, 30.0)))
    floorplan.check(plan)


@pytest.mark.parametrize("garbled, message", [
    ({key: value for key, value in GEOMETRY.items() if key != "CN"}, "misses \\['CN'\\]"),
    (geometry(LX=(1.0, 1.0)), "unknown \\['LX'\\]"),
    (geometry(CP=(-15.0, 15.0)), "outside"),
    (geometry(RP=(16.0, -2.0), RN=(16.0, -2.0)), "outside"),
    (geometry(LP=(8.0, 2.1, -66.0, 1)), "outside"),
    (geometry(CP=(float("nan"), 15.0)), "not a size"),
    (geometry(CP=("15", 15.0)), "not a size"),
    (geometry(CP=(True, 15.0)), "not a size"),
    (geometry(CP=(15.0,)), "not 2 sizes"),
    (geometry(LP=(8.0, 2.1, 66.0)), "not 4 sizes"),
    (geometry(LP=(8.0, 2.1, 66.0, 1.0)), "whole number"),
    (geometry(RP=(16.0, 2.0), RN=(12.0, 2.0)), "share R"),
    (geometry(RAUXP=(10.0, 2.0), RAUXN=(10.0, 3.0)), "share R"),
    ([("LP", SPIRAL_150P)], "not a dict"),
])
def test_a_garbled_geometry_fails(garbled, message):
    with pytest.raises(ValueError, match=message):
        floorplan.place(garbled)


@pytest.mark.parametrize("width", [1.99, 20.01, float("inf")])
def test_a_wire_width_out_of_range_fails(width):
    with pytest.raises(ValueError, match="wire_width"):
        floorplan.place(GEOMETRY, wire_width=width)


def test_wider_wires_keep_the_rules():
    for width in (2.0, 10.0, 20.0):
        plan = floorplan.place(geometry(LN=SPIRAL_500P, CP=(8.0, 8.0)), wire_width=width)
        floorplan.check(plan)
        assert all(item.width == width for item in plan.wires)


def test_a_wide_raux_widens_the_block():
    narrow = floorplan.place(GEOMETRY)
    wide = floorplan.place(geometry(RAUXP=(240.0, 2.0), RAUXN=(240.0, 2.0)))
    floorplan.check(wide)
    assert wide.width > 2 * 240
    assert wide.area > narrow.area


# speed and picture

def test_a_thousand_placements():
    start = time.perf_counter()
    plans = [floorplan.place(geometry(CP=(15.0, 10.0 + index % 20), CN=(15.0, 10.0 + index % 20)))
             for index in range(1000)]
    elapsed = time.perf_counter() - start
    print("1000 placements in %.3f s" % elapsed)
    areas = [plans[index].area for index in range(20)]
    assert all(plans[index].area == areas[index % 20] for index in range(1000))
    assert areas == sorted(areas) and areas[-1] > areas[0]


def test_figure_writes_a_png():
    BUILD.mkdir(parents=True, exist_ok=True)
    out = BUILD / "floorplan.png"
    if out.exists():
        out.unlink()
    floorplan.figure(floorplan.place(geometry(LN=SPIRAL_500P)), out)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_mirrored_names():
    assert floorplan.mirrored("LP.LA") == "LN.LA"
    assert floorplan.mirrored("q1_n.v1") == "q1_p.v1"
    assert floorplan.mirrored("inp.2") == "inn.2"
    assert floorplan.mirrored("in") == "ip"
    assert math.isclose(floorplan.up(7.8033), 7.805)


# the ring of the rppd generator, which the guard strap meets

@pytest.mark.parametrize("index", range(len(RPPD_CASES)))
def test_guard_ring_contacts_sit_where_the_strap_expects(magic_cells, index):
    folder, _ = magic_cells
    w, l = RPPD_CASES[index]
    strips = mag_rects(folder / ("r%d.mag" % index))["psubdiffcont"]
    bottom = [r for r in strips if r[3] < -l / 2]
    side = [r for r in strips if r[0] > w / 2]
    assert bound(bottom)[1:4:2] == pytest.approx((-(l / 2 + floorplan.RING_END[1]), -(l / 2 + floorplan.RING_END[0])))
    assert bound(side)[0:3:2] == pytest.approx((w / 2 + floorplan.RING_SIDE[0], w / 2 + floorplan.RING_SIDE[1]))


# layout: landings, stacks, tie, strap and the Tcl file

def test_a_diagonal_on_one_metal_ends_on_a_landing_square():
    plan = floorplan.place(GEOMETRY)
    squares = floorplan.landings(plan)
    assert squares["q1_n.2"] == [plan.junctions["q1_n.v1"], plan.junctions["q1_n.v2"]]
    assert squares["q1_n.1"] == [plan.junctions["q1_n.v1"]]
    assert squares["q1_n.3"] == [plan.junctions["q1_n.v2"]]
    assert squares["q1_n.4"] == [] and squares["q1_p.4"] == []


def test_grid_shapes_hold_the_wire_and_lie_on_the_grid():
    plan = floorplan.place(geometry(LN=SPIRAL_500P))
    squares = floorplan.landings(plan)
    for item in plan.wires:
        exact = floorplan.wire_shapes(item, squares[item.name])
        drawn = floorplan.grid_shapes(item, squares[item.name])
        assert len(exact) == len(drawn)
        for index, (first, second) in enumerate(zip(exact, drawn)):
            # every drawn corner is the exact one or lies at most a grid step outward
            for (x, y), (gx, gy) in zip(first, second):
                assert abs(gx - x) <= GRID and abs(gy - y) <= GRID
                assert round(gx / GRID, 6) == round(gx / GRID) and round(gy / GRID, 6) == round(gy / GRID)
            if item.name in ("q1_p.2", "q1_n.2") and index == 0:
                a, b, c = second[0], second[1], second[2]
                assert math.hypot(c[0] - b[0], c[1] - b[1]) >= item.width
                assert math.hypot(c[0] - b[0], c[1] - b[1]) < item.width + 2 * GRID
                assert math.hypot(b[0] - a[0], b[1] - a[1]) == pytest.approx(item.length, abs=1e-9)
            else:
                assert [v for point in second for v in point] == pytest.approx(
                    [v for point in first for v in point], abs=1e-9)


def test_grid_shapes_refuse_a_corner_off_the_grid():
    plan = floorplan.place(GEOMETRY)
    item = wire(plan, "qp.1")
    (x, top), (_, bottom) = item.path
    moved = dataclasses.replace(item, path=((x + 0.0025, top), (x + 0.0025, bottom)))
    with pytest.raises(ValueError, match="off the 0.005 um grid"):
        floorplan.grid_shapes(moved)


def stack(plan, node):
    return next(found for found in floorplan.via_stacks(plan) if found.node == node)


def inside(box, outer, margin=0.0):
    return (box[0] >= outer[0] + margin - 1e-9 and box[1] >= outer[1] + margin - 1e-9
            and box[2] <= outer[2] - margin + 1e-9 and box[3] <= outer[3] - margin + 1e-9)


# Magic's border around the cuts of each via area, and the least enclosure the kit asks of each metal
MAGIC_BORDER = {"via1": 0.005, "via2": 0.005, "via3": 0.005, "via4": 0.005, "via5": 0.1, "via6": 0.5}
ENCLOSURE = {"via1": (0.05, 0.05), "via2": (0.05, 0.05), "via3": (0.05, 0.05), "via4": (0.05, 0.05),
             "via5": (0.1, 0.42), "via6": (0.5, 0.5)}


@pytest.mark.parametrize("turns", [(SPIRAL_500P, SPIRAL_150P), (SPIRAL_150P, SPIRAL_500P)])
def test_every_via_area_keeps_the_kits_enclosures(turns):
    plan = floorplan.place(geometry(LP=turns[0], LN=turns[1], CN=(20.0, 18.0)))
    stacks = floorplan.via_stacks(plan)
    for found in stacks:
        metals = dict(shape for shape in found.shapes if shape[0].startswith("metal"))
        for layer, box in found.shapes:
            if not layer.startswith("via"):
                continue
            level = int(layer[3:])
            for metal, margin in zip(("metal%d" % level, "metal%d" % (level + 1)), ENCLOSURE[layer]):
                assert inside(box, metals[metal], margin - MAGIC_BORDER[layer]), (found.node, layer, metal)
    nodes = {found.node for found in stacks}
    # a stack wherever a wire meets another metal: the TM1 leads of the two-turn spiral, every
    # rppd head, both plates of each cap, the two vias of the X, and the tie
    spiral = "LP" if turns[0][3] == 2 else "LN"
    expected = {spiral + ".LA", spiral + ".LB", "q1_p.v1", "q1_p.v2", "vss"}
    expected |= {"%s.%s" % (name, part) for name in ("RP", "RN", "RAUXP", "RAUXN") for part in "12"}
    expected |= {"%s.%s" % (name, part) for name in ("CP", "CN") for part in ("top", "bottom")}
    assert nodes == expected


def test_stacks_lie_under_their_wires():
    plan = floorplan.place(geometry(LP=SPIRAL_500P))
    squares = floorplan.landings(plan)
    for found in floorplan.via_stacks(plan):
        if found.node == floorplan.SUPPLY:
            continue
        top = [box for layer, box in found.shapes if layer == TM2]
        assert top, found.node
        wires = [item for item in plan.wires if found.node in (item.start, item.end)]
        shapes = [shape for item in wires for shape in floorplan.wire_shapes(item, squares[item.name])]
        assert any(inside(top[0], floorplan._polygon_box(shape)) for shape in shapes), found.node


def test_a_stack_reaches_the_head_of_its_rppd():
    plan = floorplan.place(geometry(RP=(1.0, 0.5), RN=(1.0, 0.5)))
    device = plan.devices["RP"]
    for part, sign in (("1", 1), ("2", -1)):
        metal2 = dict(stack(plan, "RP." + part).shapes)["metal2"]
        head = floorplan.rppd_footprint(*device.geometry).terminals[part][3]
        head = (head[0] + device.x, head[1] + device.y, head[2] + device.x, head[3] + device.y)
        assert metal2[1] < head[3] and metal2[3] > head[1]
        # the wire ends TM2.b from the other head's wire, so the Metal2 runs out to it
        assert abs(plan.terminals["RP." + part].y - device.y) > abs((head[1] + head[3]) / 2 - device.y)


@pytest.mark.parametrize("depth, message", [(floorplan.STACK_DEPTH, None), (floorplan.STACK_DEPTH - GRID, "via6")])
def test_a_stack_too_shallow_for_one_topvia2_fails(depth, message):
    box = (0.0, 0.0, 5.0, depth)
    pads = {TM1: box, TM2: box}
    if message is None:
        assert floorplan._stack(pads, TM1, TM2)[-1] == ("via6", box)
    else:
        with pytest.raises(ValueError, match=message):
            floorplan._stack(pads, TM1, TM2)


def test_the_tie_stands_on_the_bottom_edge_between_the_q_wires():
    plan = floorplan.place(GEOMETRY)
    tie = floorplan.tie_box(plan.pins["vss"])
    assert plan.pins["vss"].x == 0.0 and tie[1] == plan.box[1]
    assert tie[2] - tie[0] == floorplan.TIE
    shapes = dict((layer, box) for layer, box in stack(plan, "vss").shapes)
    assert inside(shapes["psd"], tie, floorplan.TIE_DIFFUSION_INSET)
    assert all(shapes["metal%d" % level] == tie for level in range(1, 8))


@pytest.mark.parametrize("gap, message", [(2.0, None), (1.99, "substrate tie of vss comes 1.990 um close")])
def test_check_holds_the_tie_apart_from_the_wires(gap, message):
    plan = floorplan.place(GEOMETRY)
    tie = floorplan.tie_box(plan.pins["vss"])
    item = wire(plan, "qp.1")
    x = tie[2] + gap + item.width / 2
    (_, top), (_, bottom) = item.path
    points = ((item.path[0][0], top), (item.path[0][0], -48.0), (x, -48.0), (x, bottom))
    plan = jogged(plan, "qp.1", points)
    plan = dataclasses.replace(plan, pins=dict(plan.pins, qp=dataclasses.replace(plan.pins["qp"], x=x)))
    item = wire(plan, "qn.1")
    plan = jogged(plan, "qn.1", tuple((-px, py) for px, py in points))
    plan = dataclasses.replace(plan, pins=dict(plan.pins, qn=dataclasses.replace(plan.pins["qn"], x=-x)))
    if message is None:
        floorplan.check(plan)
    else:
        with pytest.raises(ValueError, match=message):
            floorplan.check(plan)


def test_check_refuses_a_plan_without_the_tie():
    plan = floorplan.place(GEOMETRY)
    pins = {name: pin for name, pin in plan.pins.items() if name != "vss"}
    with pytest.raises(ValueError, match="pins"):
        floorplan.check(dataclasses.replace(plan, pins=pins))


def test_the_strap_joins_every_guard_ring_to_the_tie():
    plan = floorplan.place(geometry(RP=(16.0, 4.0), RN=(16.0, 4.0)))
    boxes = floorplan.guard_strap(plan)
    bus, riser = boxes[0], boxes[-1]
    tie = floorplan.tie_box(plan.pins["vss"])
    assert riser[1] == tie[3] and riser[3] == bus[1]
    for name in ("RP", "RN", "RAUXP", "RAUXN"):
        device = plan.devices[name]
        w, l = device.geometry
        strip_top = device.y - l / 2 - floorplan.RING_END[0]
        # each ring's bottom strip meets the bus, or a drop from it reaches the bus
        assert any(box[1] - 1e-9 <= strip_top <= box[3] + 1e-9 and box[0] <= device.x <= box[2]
                   and box[1] <= bus[3] + 1e-9 for box in boxes)
    # the longer R sits lower: the shorter Raux rings drop to its bus
    assert len(boxes) == 4


def tcl_arrays(path):
    import tkinter
    interpreter = tkinter.Tcl()
    interpreter.eval("source {%s}" % path)
    return interpreter


def test_write_tcl_gives_the_floorplan_back():
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / "plan.tcl"
    plan = floorplan.place(geometry(LN=SPIRAL_500P, CN=(20.0, 18.0)))
    floorplan.write_tcl(plan, path)
    assert path.read_text().splitlines()[0].startswith("# generated by boa_phase.sg13g2.floorplan.write_tcl")
    tcl = tcl_arrays(path)

    def value(array, key, field):
        return tcl.eval("dict get $%s(%s) %s" % (array, key, field))

    assert tcl.eval("set wires").split() == [item.name for item in plan.wires]
    for item in plan.wires:
        assert value("wire", item.name, "layer") == item.layer
        assert float(value("wire", item.name, "width")) == item.width
        points = [float(v) for point in tcl.splitlist(value("wire", item.name, "path")) for v in point.split()]
        assert points == pytest.approx([v for point in item.path for v in point], abs=1e-9)
    for name, device in plan.devices.items():
        assert float(value("device", name, "x")) == pytest.approx(device.x, abs=1e-9)
        assert value("device", name, "kind") == device.kind
        assert int(value("device", name, "mirror")) == device.mirror
    assert tcl.eval("set pins").split() == list(floorplan.PINS) + ["vss"]
    assert float(value("pin", "qp", "x")) == pytest.approx(plan.pins["qp"].x)
    crossing = tcl.splitlist(tcl.eval("set crossings"))[0].split()
    assert crossing[:4] == ["under", "q1_p.2", "over", "q1_n.2"]
    stacks = {found.node: found for found in floorplan.via_stacks(plan)}
    assert tcl.eval("set stacks").split() == list(stacks)
    for node, found in stacks.items():
        shapes = [item.split() for item in tcl.splitlist(value("stack", node, "shapes"))]
        assert [(layer, tuple(float(v) for v in box)) for layer, *box in shapes] == list(found.shapes)
    assert len(tcl.splitlist(tcl.eval("set strap"))) == len(floorplan.guard_strap(plan))


def test_write_tcl_refuses_a_broken_plan_and_writes_nothing():
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / "broken.tcl"
    if path.exists():
        path.unlink()
    plan = floorplan.place(GEOMETRY)
    with pytest.raises(ValueError, match="adds up to"):
        floorplan.write_tcl(replace_wire(plan, "inn.3", length=wire(plan, "inn.3").length + 0.01), path)
    assert not path.exists()


# the sizing file

SIZING = ROOT / "designs" / "qaf.sizing.toml"


def test_main_writes_the_plan_of_the_sizing_and_prints_a_spirals_pcell():
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / "qaf_plan.tcl"
    result = subprocess.run([os.sys.executable, "-m", "boa_phase.qaf.plan_file", str(SIZING), "--tcl", str(path),
                             "--spiral", "LN"], capture_output=True, text=True, cwd=ROOT,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    assert result.returncode == 0, result.stderr
    geometry_ln = plan_file.sizing_geometry(SIZING)["LN"]
    assert result.stdout.split() == ["-rd", "w=%gu" % geometry_ln[0], "-rd", "s=%gu" % geometry_ln[1],
                                     "-rd", "d=%gu" % geometry_ln[2], "-rd", "nr=%d" % geometry_ln[3]]
    area = float(tcl_arrays(path).eval("set area"))
    assert area == pytest.approx(floorplan.place(plan_file.sizing_geometry(SIZING)).area)


@pytest.mark.parametrize("text, message", [("topology = \"ring_hybrid\"\n[geometry\n", "is not TOML"),
                                           (None, "cannot be read")])
def test_main_fails_on_a_garbled_or_missing_sizing(text, message):
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / "garbled.sizing.toml"
    if path.exists():
        path.unlink()
    if text is not None:
        path.write_text(text)
    assert plan_file.main([str(path), "--tcl", str(BUILD / "garbled.tcl")]) == 1
    with pytest.raises(ValueError, match=message):
        plan_file.sizing_geometry(path)


# the via stacks' and rppd heads' resistance and capacitance, by hand

def test_stack_resistance_by_hand():
    stack = floorplan.Stack("X.1", "x", (("metal6", (0, 0, 5, 1.9)), ("metal7", (0, 0, 5, 1.9)),
                                         ("via6", (0, 0, 5, 1.9))))
    # TopVia2: (5 - 1 + 1.06)/1.96 = 2.58, so 2 along; (1.9 - 1 + 1.06)/1.96 = 1.0 -> 1: two cuts of 1.1 ohm
    assert floorplan.cut_count("via6", (0, 0, 5, 1.9)) == 2
    assert floorplan.stack_resistance(stack) == pytest.approx(0.55, rel=1e-12)
    # a via area that holds no cut fails
    with pytest.raises(ValueError, match="holds no cut"):
        floorplan.stack_resistance(floorplan.Stack("X.1", "x", (("via6", (0, 0, 1.8, 1.9)),)))


def test_head_resistance_by_hand():
    # 72 Via1 of 9 ohm; strips (29.49 - 0.14 - 5)/2 = 12.175 um a side at 1/(0.28/0.11 + 0.55/0.088) ohm/um,
    # a third of it, two sides in parallel
    per_um = 1 / (0.28 / 0.11 + 0.55 / 0.088)
    assert floorplan.head_via1_count(29.49) == 72 and floorplan.head_via1_count(3.49) == 8
    assert floorplan.head_resistance(29.49, 5.0) == pytest.approx(9 / 72 + per_um * 12.175 / 6, rel=1e-9)
    # a head narrower than the stack has the Via1 row only
    assert floorplan.head_resistance(3.49, 5.0) == pytest.approx(9 / 8, rel=1e-12)


def test_stack_capacitance_by_hand():
    box = (0.0, 0.0, 5.0, 2.0)
    stack = floorplan.Stack("X.1", "x", (("metal2", box), ("metal3", box), ("metal7", box), ("via2", box)))
    # Metal2's area and the perimeters of Metal2 and Metal3; the top metal is the wire's
    expected = 18.180 * 10 + 34.798 * 14 + 31.352 * 14
    assert floorplan.stack_capacitance(stack) == pytest.approx(expected * 1e-18, rel=1e-12)
    assert floorplan.stack_capacitance(floorplan.Stack("X.1", "x", (("metal7", box),))) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_facing_capacitance_by_hand_in_either_order(order):
    one = floorplan.Stack("A", "a", (("metal2", (0.0, 0.0, 5.0, 2.0)),))
    two = floorplan.Stack("B", "b", (("metal2", (1.0, 4.0, 6.0, 6.0)), ("metal3", (1.0, 4.0, 6.0, 6.0))))
    first, second = (one, two)[::order]
    # Metal2 only, 2 um apart over 4 um
    assert floorplan.facing_capacitance(first, second) == pytest.approx(40.981 * 4 / (2 - 0.033) * 1e-18, rel=1e-12)


def test_rppd_head_capacitance_and_facing_by_hand():
    # heads 10 - 0.14 = 9.86 um wide, 0.37 um tall, 2.11 um apart across a 2 um body
    assert floorplan.head_capacitance(10.0, 2.0) == pytest.approx(
        (35.015 * 9.86 * 0.37 + 39.585 * 2 * (9.86 + 0.37)) * 1e-18, rel=1e-9)
    assert floorplan.rppd_head_facing(10.0, 2.0) == pytest.approx(28.735 * 9.86 / (2.11 - 0.057) * 1e-18, rel=1e-9)
