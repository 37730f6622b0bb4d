import json
import math
import os
import pathlib
import subprocess

import numpy as np
import pytest

from boa_phase.sg13g2 import inductor, partial
from boa_phase.sg13g2.partial import Placement

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "test_partial"

SPIRAL_150P = (8e-6, 2.1e-6, 66e-6, 1)
SPIRAL_500P = (6e-6, 2.1e-6, 60e-6, 2)


def bars(starts, ends, width, thickness):
    count = len(starts)
    return partial.Segments(np.array(starts, dtype=float), np.array(ends, dtype=float), np.full(count, width),
                            np.full(count, thickness), ("TM2",) * count, ("winding",) * count)


# straight pieces

@pytest.mark.parametrize("length", [50e-6, 200e-6])
@pytest.mark.parametrize("distance", [10e-6, 40e-6])
def test_parallel_filaments_match_grover(length, distance):
    pair = bars([(0, 0, 0), (0, distance, 0)], [(length, 0, 0), (length, distance, 0)], 1e-9, 0.0)
    mutual = partial.partial_matrix(pair, pair)[0, 1]
    assert mutual == pytest.approx(inductor.bar_mutual(length, distance), rel=1e-3)


# Grover's closed form for a bar leaves out terms of order ((w + t)/l)^2, which for a bar of
# 8 by 3 um come to about 0.1 % at 50 um and 0.01 % at 200 um
@pytest.mark.parametrize("length, tolerance", [(50e-6, 2e-3), (200e-6, 1e-3)])
def test_bar_self_matches_grover(length, tolerance):
    bar = bars([(0, 0, 0)], [(0, length, 0)], 8e-6, 3e-6)
    assert partial.partial_matrix(bar, bar)[0, 0] == pytest.approx(inductor.bar_self(length, 8e-6, 3e-6),
                                                                   rel=tolerance)


def test_opposite_currents_change_sign():
    forward = bars([(0, 0, 0), (0, 20e-6, 0)], [(100e-6, 0, 0), (100e-6, 20e-6, 0)], 6e-6, 3e-6)
    backward = bars([(0, 0, 0), (100e-6, 20e-6, 0)], [(100e-6, 0, 0), (0, 20e-6, 0)], 6e-6, 3e-6)
    same = partial.partial_matrix(forward, forward)[0, 1]
    assert same > 0
    assert partial.partial_matrix(backward, backward)[0, 1] == pytest.approx(-same, rel=1e-12)


def test_rectangle_gmd_closed_forms():
    assert partial.rectangle_gmd(1.0, 1.0) == pytest.approx(0.44705, rel=1e-4)
    assert partial.rectangle_gmd(1.0, 0.0) == pytest.approx(math.exp(-1.5), rel=1e-12)


@pytest.mark.parametrize("pitch, width", [(8.1, 6.0), (10.1, 8.0), (4.1, 2.0)])
def test_strip_gmd_closed_form(pitch, width):
    def primitive(z):
        return z * z * math.log(z) / 2 - 0.75 * z * z
    exact = math.exp((primitive(pitch + width) + primitive(pitch - width) - 2 * primitive(pitch)) / width ** 2)
    numeric = partial.section_gmd(np.array([[pitch, 0.0]]), np.array([width]), np.array([0.0]),
                                  np.array([width]), np.array([0.0]))[0]
    assert numeric == pytest.approx(exact, rel=1e-4)


@pytest.mark.parametrize("first, second, degrees", [(30e-6, 12e-6, 45), (12e-6, 30e-6, 45),
                                                    (30e-6, 12e-6, 135), (12e-6, 30e-6, 135)])
def test_inclined_filaments_meeting_match_grover(first, second, degrees):
    angle = math.radians(degrees)
    far = math.sqrt(first ** 2 + second ** 2 - 2 * first * second * math.cos(angle))
    grover = 2e-7 * math.cos(angle) * (first * math.atanh(second / (first + far))
                                       + second * math.atanh(first / (second + far)))
    pair = bars([(0, 0, 0), (0, 0, 0)], [(first, 0, 0), (second * math.cos(angle), second * math.sin(angle), 0)],
                1e-9, 0.0)
    matrix = partial.partial_matrix(pair, pair)
    assert matrix[0, 1] == pytest.approx(grover, rel=1e-5)
    assert matrix[1, 0] == pytest.approx(grover, rel=1e-5)


def test_perpendicular_pieces_do_not_couple():
    pair = bars([(0, 0, 0), (0, 5e-6, 0)], [(30e-6, 0, 0), (0, 40e-6, 0)], 6e-6, 3e-6)
    assert partial.partial_matrix(pair, pair)[0, 1] == 0.0


# one spiral

def test_single_turn_follows_the_ring():
    # spiral_150p: ring centre line 37 um from the centre across the flats, leads 35 um long
    pieces = partial.segments(*SPIRAL_150P)
    ring = 8 * 74 * math.tan(math.pi / 8) - 10.1
    assert pieces.length.sum() * 1e6 == pytest.approx(ring + 2 * 35, abs=0.05)
    assert set(pieces.layer) == {"TM2"}


# the drawn cells split no straight run, so the join is held on hand-built paths
RUN_IN_TWO = [(0.0, 0.0, "TM2", "winding"), (0.0, 10.0, "TM2", "winding"), (0.0, 25.0, "TM2", "winding")]


def test_a_straight_run_in_two_pieces_is_one_segment(monkeypatch):
    monkeypatch.setattr(partial, "centre_line", lambda *geometry: RUN_IN_TWO)
    pieces = partial.segments(*SPIRAL_150P)
    assert len(pieces.layer) == 1
    assert pieces.start[0] * 1e6 == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)
    assert pieces.end[0] * 1e6 == pytest.approx([0.0, 25.0, 0.0], abs=1e-9)


@pytest.mark.parametrize("path", [
    [(0.0, 0.0, "TM2", "winding"), (0.0, 10.0, "TM2", "winding"), (5.0, 15.0, "TM2", "winding")],
    [(0.0, 0.0, "TM2", "winding"), (0.0, 10.0, "TM2", "winding"), (0.0, 4.0, "TM2", "winding")],
    [(0.0, 0.0, "TM2", "lead"), (0.0, 10.0, "TM2", "lead"), (0.0, 25.0, "TM2", "winding")],
    [(0.0, 0.0, "TM2", "winding"), (0.0, 10.0, "TM2", "winding"), (0.0, 10.0, "TM1", "winding"),
     (0.0, 25.0, "TM1", "winding")],
], ids=["bend", "turned_back", "lead_then_winding", "through_a_via"])
def test_pieces_that_do_not_continue_a_run_stay_apart(monkeypatch, path):
    monkeypatch.setattr(partial, "centre_line", lambda *geometry: path)
    assert len(partial.segments(*SPIRAL_150P).layer) == len(path) - 1


@pytest.mark.parametrize("name, w, s, d, turns", inductor.CELLS)
def test_closed_winding_at_zero_thickness_matches_current_sheet(name, w, s, d, turns):
    # the spiral part: the winding between the lead joints, closed by a piece between them
    closed = partial.parts(w, s, d, turns, thickness=0.0).closed
    assert closed == pytest.approx(inductor.element_values(w, s, d, turns).ls_spiral, rel=0.03)


REVIEW = {"spiral_150p": (SPIRAL_150P, 146e-12), "spiral_500p": (SPIRAL_500P, 457e-12)}


@pytest.mark.parametrize("name", sorted(REVIEW))
def test_drawn_thickness_near_review(name):
    geometry, review = REVIEW[name]
    drawn = partial.partial_inductance(*geometry)
    assert drawn == pytest.approx(review, rel=0.05)
    assert drawn < partial.partial_inductance(*geometry, thickness=0.0)


def test_parts_add_up():
    split = partial.parts(*SPIRAL_500P)
    assert split.winding + split.leads + split.between == pytest.approx(split.total, rel=1e-12)
    assert split.total == pytest.approx(partial.partial_inductance(*SPIRAL_500P), rel=1e-12)


def test_placement_keeps_the_inductance():
    alone = partial.inductance(partial.segments(*SPIRAL_500P))
    for placement in (Placement(1e-3, -2e-4, 90, False), Placement(0, 0, 270, True)):
        moved = partial.inductance(partial.segments(*SPIRAL_500P, placement=placement))
        # the quadrature of inclined pieces rounds differently once the coordinates move
        assert moved == pytest.approx(alone, rel=1e-8)


# two spirals

def side_by_side(gap, geometry=SPIRAL_150P, **second):
    # the outer flats of the two windings are gap apart
    outer = inductor.element_values(*geometry).d_out
    return Placement(), Placement(outer + gap, 0.0, **second)


def test_mutual_is_symmetric():
    first, second = Placement(), Placement(210e-6, 40e-6, 90, False)
    forward = partial.mutual_inductance(SPIRAL_150P, first, SPIRAL_500P, second)
    backward = partial.mutual_inductance(SPIRAL_500P, second, SPIRAL_150P, first)
    assert forward != 0
    assert forward == pytest.approx(backward, rel=1e-9)


def test_mutual_falls_with_distance():
    values = []
    for gap in (20e-6, 60e-6, 145e-6, 300e-6):
        first, second = side_by_side(gap)
        values.append(abs(partial.mutual_inductance(SPIRAL_150P, first, SPIRAL_150P, second)))
    assert all(near > far for near, far in zip(values, values[1:]))


def test_mutual_keeps_when_both_move_alike():
    alone = partial.mutual_inductance(SPIRAL_150P, Placement(), SPIRAL_500P, Placement(240e-6, 0))
    turned = partial.mutual_inductance(SPIRAL_150P, Placement(0, 0, 90), SPIRAL_500P, Placement(0, 240e-6, 90))
    mirrored = partial.mutual_inductance(SPIRAL_150P, Placement(0, 0, 0, True), SPIRAL_500P,
                                         Placement(240e-6, 0, 0, True))
    assert turned == pytest.approx(alone, rel=1e-9)
    assert mirrored == pytest.approx(alone, rel=1e-9)


def test_orientation_sets_the_sign():
    # side by side, the field of one winding returns through the other
    same = partial.mutual_inductance(SPIRAL_150P, Placement(), SPIRAL_150P, side_by_side(145e-6)[1])
    mirrored = partial.mutual_inductance(SPIRAL_150P, Placement(), SPIRAL_150P,
                                         side_by_side(145e-6, rotation=180, mirror=True)[1])
    assert same < 0 < mirrored
    assert mirrored == pytest.approx(-same, rel=1e-9)


@pytest.mark.parametrize("second", [{}, {"rotation": 180, "mirror": True}])
def test_keep_out_distance_couples_below_one_percent(second):
    first, placed = side_by_side(145e-6, **second)
    assert abs(partial.coupling(SPIRAL_150P, first, SPIRAL_150P, placed)) < 0.01


# garbled input

@pytest.mark.parametrize("w, s, d, turns", [
    (-8e-6, 2.1e-6, 66e-6, 1),
    (float("nan"), 2.1e-6, 66e-6, 1),
    (8e-6, 2.1e-6, float("inf"), 1),
    (8e-6, 2.1e-6, 66e-6, 0),
    (8e-6, 2.1e-6, 66e-6, 1.5),
    (1.99e-6, 2.1e-6, 66e-6, 1),
    (8e-6, 2.09e-6, 66e-6, 1),
    (8e-6, 2.1e-6, 43.72e-6, 1),
    ("8u", 2.1e-6, 66e-6, 1),
])
def test_garbled_geometry_fails(w, s, d, turns):
    with pytest.raises(ValueError):
        partial.partial_inductance(w, s, d, turns)


@pytest.mark.parametrize("thickness", [-1e-6, float("nan"), "3u", True])
def test_garbled_thickness_fails(thickness):
    with pytest.raises(ValueError):
        partial.partial_inductance(*SPIRAL_150P, thickness=thickness)


@pytest.mark.parametrize("values", [
    {"rotation": 45}, {"rotation": True}, {"x": float("nan")}, {"y": float("inf")}, {"mirror": 1}, {"x": "1u"},
])
def test_garbled_placement_fails(values):
    with pytest.raises(ValueError):
        Placement(**values)


@pytest.mark.parametrize("order", [0, 1])
def test_overlapping_spirals_fail(order):
    spirals = [(SPIRAL_150P, Placement()), (SPIRAL_500P, Placement(60e-6, 10e-6))]
    if order:
        spirals.reverse()
    with pytest.raises(ValueError, match="overlap"):
        partial.mutual_inductance(spirals[0][0], spirals[0][1], spirals[1][0], spirals[1][1])


@pytest.mark.parametrize("start, end", [
    ([(0, 0, 0)], [(0, 0, 0)]),
    ([(0, float("nan"), 0)], [(10e-6, 0, 0)]),
])
def test_garbled_segments_fail(start, end):
    piece = bars(start, end, 1e-6, 0.0)
    with pytest.raises(ValueError):
        partial.partial_matrix(piece, piece)


def test_crossing_pieces_fail():
    pair = bars([(0, 0, 0), (10e-6, -10e-6, 0)], [(20e-6, 0, 0), (10e-6, 10e-6, 0)], 1e-9, 0.0)
    slanted = bars([(0, 0, 0), (0, -10e-6, 0)], [(20e-6, 0, 0), (20e-6, 10e-6, 0)], 1e-9, 0.0)
    assert partial.partial_matrix(pair, pair)[0, 1] == 0.0
    with pytest.raises(ValueError, match="cross"):
        partial.partial_matrix(slanted, slanted)
    # a piece that ends on the middle of another
    tee = bars([(0, 0, 0), (10e-6, 0, 0)], [(20e-6, 0, 0), (20e-6, 10e-6, 0)], 1e-9, 0.0)
    with pytest.raises(ValueError, match="cross"):
        partial.partial_matrix(tee, tee)


# against the drawn PCell

PCELL_CASES = (
    ("PCell default", 2e-6, 2.1e-6, 15.48e-6, 1),
    ("spiral_150p",) + SPIRAL_150P,
    ("spiral_500p",) + SPIRAL_500P,
    ("three turns", 6e-6, 2.1e-6, 100e-6, 3),
    ("four turns", 5e-6, 3e-6, 110e-6, 4),
)

COMPARE_SCRIPT = '''# written by tests/test_partial.py, run as klayout -zz -rd cases=FILE -r compare.py
import json
import sys
import pya

def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)

if pya.Library.library_by_name("SG13_dev") is None:
    fail("SG13_dev is not loaded")
layout = pya.Layout()
layout.technology_name = "sg13g2"
layers = {"TM2": layout.layer(134, 0), "TM1": layout.layer(126, 0)}
for case in json.load(open(cases)):
    cell = layout.create_cell("inductor2", "SG13_dev", {"w": case["w"], "s": case["s"], "d": case["d"], "nr_r": case["nr_r"]})
    if cell is None:
        fail("inductor2 was not created")
    width = case["width"]
    result = {"name": case["name"], "layers": {}}
    for name, index in layers.items():
        metal = pya.Region(cell.begin_shapes_rec(index)).merged()
        thin, wide, length = pya.Region(), pya.Region(), 0.0
        for (x0, y0), (x1, y1) in case["pieces"].get(name, []):
            points = [pya.DPoint(x0, y0), pya.DPoint(x1, y1)]
            thin.insert(pya.DPath(points, 0.02).to_itype(layout.dbu))
            wide.insert(pya.DPath(points, width, width / 2, width / 2).to_itype(layout.dbu))
            length += points[0].distance(points[1])
        result["layers"][name] = {
            "metal": metal.area() * layout.dbu ** 2,
            "outside": (thin - metal).area() * layout.dbu ** 2,
            "uncovered": (metal - wide).area() * layout.dbu ** 2,
            "length": length,
        }
    cuts = []
    iterator = cell.begin_shapes_rec(layout.layer(133, 0))
    while not iterator.at_end():
        cuts.append(iterator.shape().dbbox().transformed(iterator.dtrans()).center())
        iterator.next()
    result["cuts"] = len(cuts)
    result["vias"] = [sum(1 for c in cuts if abs(c.x - x) <= width / 2 and abs(c.y - y) <= width / 2)
                      for x, y in case["vias"]]
    texts = {}
    for index in layout.layer_indexes():
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            if iterator.shape().is_text():
                text = iterator.shape().dtext.transformed(iterator.dtrans())
                texts[text.string] = [text.x, text.y]
            iterator.next()
    result["pins"] = {name: texts.get(name) for name in ("LA", "LB")}
    print("partial|" + json.dumps(result))
'''


@pytest.fixture(scope="module")
def drawn():
    BUILD.mkdir(parents=True, exist_ok=True)
    cases, ours = [], {}
    for name, w, s, d, turns in PCELL_CASES:
        pieces = partial.segments(w, s, d, turns)
        by_layer, vias = {}, []
        for start, end, layer in zip(pieces.start * 1e6, pieces.end * 1e6, pieces.layer):
            if layer == "via":
                vias.append([start[0], start[1]])
            else:
                by_layer.setdefault(layer, []).append([[start[0], start[1]], [end[0], end[1]]])
        width = pieces.width[0] * 1e6
        cases.append({"name": name, "w": "%gu" % (w * 1e6), "s": "%gu" % (s * 1e6), "d": "%gu" % (d * 1e6),
                      "nr_r": turns, "width": width, "pieces": by_layer, "vias": vias})
        ours[name] = (pieces, width, turns)
    (BUILD / "cases.json").write_text(json.dumps(cases))
    script = BUILD / "compare.py"
    script.write_text(COMPARE_SCRIPT)
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    result = subprocess.run(["klayout", "-zz", "-rd", "cases=%s" % (BUILD / "cases.json"), "-r", str(script)],
                            capture_output=True, text=True, env=environment, timeout=300)
    (BUILD / "klayout.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr
    reports = {}
    for line in result.stdout.splitlines():
        if line.startswith("partial|"):
            report = json.loads(line[len("partial|"):])
            reports[report["name"]] = report
    assert set(reports) == set(ours), "KLayout did not report every case (see %s)" % (BUILD / "klayout.log")
    return ours, reports


@pytest.mark.parametrize("name", [case[0] for case in PCELL_CASES])
def test_segments_lie_on_the_drawn_metal(drawn, name):
    ours, reports = drawn
    pieces, width, turns = ours[name]
    report = reports[name]
    for layer, numbers in report["layers"].items():
        if numbers["metal"] == 0:
            assert numbers["length"] == 0, layer
            continue
        assert numbers["outside"] == 0, layer
        # every piece of metal lies within w/2 of a centre line
        assert numbers["uncovered"] < 1e-3 * numbers["metal"], layer


@pytest.mark.parametrize("name", [case[0] for case in PCELL_CASES])
def test_centre_line_length_matches_the_metal_area(drawn, name):
    # Area over width counts each via pad once more by w/2 beyond the via centre; the
    # rest (corners, the 10 nm wider diagonals) stays within 0.2 % of the length.
    ours, reports = drawn
    pieces, width, turns = ours[name]
    for layer, numbers in reports[name]["layers"].items():
        if numbers["metal"] == 0:
            continue
        pads = 0
        for start, end, kind in zip(pieces.start, pieces.end, pieces.layer):
            if kind == "via":
                pads += 1
        from_area = numbers["metal"] / width - pads * width / 2
        assert numbers["length"] == pytest.approx(from_area, rel=2e-3), layer


@pytest.mark.parametrize("name", [case[0] for case in PCELL_CASES])
def test_vias_and_pins_match_the_drawn_cell(drawn, name):
    ours, reports = drawn
    pieces, width, turns = ours[name]
    report = reports[name]
    per_array = math.floor((width + 0.06) / 1.96) ** 2
    assert report["vias"] == [per_array] * (2 * turns if turns > 1 else 0)
    assert report["cuts"] == sum(report["vias"])
    start, end = pieces.start[0] * 1e6, pieces.end[-1] * 1e6
    assert report["pins"]["LA"] is not None and report["pins"]["LB"] is not None
    assert start[:2] == pytest.approx([report["pins"]["LA"][0], -1.0], abs=1e-6)
    assert end[:2] == pytest.approx([report["pins"]["LB"][0], -1.0], abs=1e-6)


@pytest.mark.parametrize("gap", [145e-6, 300e-6])
def test_the_far_field_sum_agrees_with_the_exact_one(gap):
    first, second = (8e-6, 2.1e-6, 66e-6, 1), (6e-6, 2.1e-6, 60e-6, 2)
    for mirror in (False, True):
        placements = (Placement(0, 0, 0, False), Placement(gap + 100e-6, 0, 0, mirror))
        exact = partial.mutual_inductance(first, placements[0], second, placements[1])
        far = partial.far_mutual(partial.segments(*first, placement=placements[0]),
                                 partial.segments(*second, placement=placements[1]))
        assert far == pytest.approx(exact, rel=2e-3)


def test_the_far_field_sum_refuses_touching_parts():
    spiral = partial.segments(8e-6, 2.1e-6, 66e-6, 1)
    with pytest.raises(ValueError, match="meet"):
        partial.far_mutual(spiral, spiral)
    with pytest.raises(ValueError, match="pieces"):
        partial.far_mutual(spiral, spiral, pieces=0)
