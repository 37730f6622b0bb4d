import json
import math
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
LAYER_MAP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# Draws the boxes and polygons by the rule module's layer names into a GDS with the cell top and,
# when asked, prints the module's result for it as JSON.
DRAW = r'''
import json
import sys

import klayout.db as db

sys.path.insert(0, LAYOUT_FOLDER)
import rules

spec = json.loads(SPEC)
layer_map = rules.read_layer_map(MAP)
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for name, box in spec["boxes"]:
    top.shapes(layout.layer(*layer_map[name])).insert(db.DBox(*box))
for name, points in spec["polygons"]:
    top.shapes(layout.layer(*layer_map[name])).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
layout.write(GDS)
if spec["check"]:
    print(json.dumps(rules.check(GDS, "top", MAP)))
'''


def draw(folder, boxes=(), polygons=(), check=False):
    gds = folder / "drawn.gds"
    script = folder / "draw.py"
    spec = dict(boxes=list(boxes), polygons=list(polygons), check=check)
    script.write_text("LAYOUT_FOLDER = %r\nMAP = %r\nGDS = %r\nSPEC = %r\n"
                      % (str(ROOT / "layout"), str(LAYER_MAP), str(gds), json.dumps(spec)) + DRAW)
    result = subprocess.run([os.environ["PYTHON_EXE"], str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout) if check else gds


def measure(folder, boxes=(), polygons=()):
    return draw(folder, boxes, polygons, check=True)


def command(*arguments):
    return subprocess.run([os.environ["PYTHON_EXE"], str(RULES)] + [str(item) for item in arguments],
                          capture_output=True, text=True, cwd=ROOT)


def found(result, rule, layer=None):
    return [item for item in result["violations"] if item["rule"] == rule and layer in (None, item["layer"])]


def values(result, rule, layer=None):
    return [item["value"] for item in found(result, rule, layer)]


def rule_row(result, rule, layer):
    return next(item for item in result["rows"] if item["rule"] == rule and item["layers"] == layer)


def pair(layer, wide, space, narrow=0.2, run=20.0, wide_length=20.0):
    """A wide line along x and a line above it at the space, overlapping it by the run."""
    return [(layer, (0, 0, wide_length, wide)), (layer, (0, wide + space, run, wide + space + narrow))]


def tie(x, y, size=1.0):
    box = (x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return [("Activ", box), ("pSD", box)]


def nplus(left, bottom, right, top):
    return [("Activ", (left, bottom, right, top))]


# limits as written

def test_limits_are_the_rules(tmp_path):
    result = measure(tmp_path)
    limits = {(item["rule"], item["layers"]): item["limit"] for item in result["rows"]}
    assert limits == {
        ("LU.b", "Activ, pSD, nSD.block, NWell, PWell.block"): "every N+ part within 20 um of a tie",
        ("M1.e", "Metal1"): "0.22 um beside width > 0.3 um, run > 0 um",
        ("Mn.e", "Metal2"): "0.24 um beside width > 0.39 um, run > 1 um",
        ("Mn.e", "Metal3"): "0.24 um beside width > 0.39 um, run > 1 um",
        ("Mn.e", "Metal4"): "0.24 um beside width > 0.39 um, run > 1 um",
        ("Mn.e", "Metal5"): "0.24 um beside width > 0.39 um, run > 1 um",
        ("M1.f", "Metal1"): "0.6 um beside width > 10 um, run > 10 um",
        ("Mn.f", "Metal2"): "0.6 um beside width > 10 um, run > 10 um",
        ("Mn.f", "Metal3"): "0.6 um beside width > 10 um, run > 10 um",
        ("Mn.f", "Metal4"): "0.6 um beside width > 10 um, run > 10 um",
        ("Mn.f", "Metal5"): "0.6 um beside width > 10 um, run > 10 um",
        ("TM2.bR", "TopMetal2"): "5 um beside width > 5 um, run > 50 um",
    }


# M1.e

@pytest.mark.parametrize("space, expected", [(0.215, [0.215]), (0.22, []), (0.225, [])])
def test_metal1_space(tmp_path, space, expected):
    result = measure(tmp_path, pair("Metal1", 0.5, space))
    assert values(result, "M1.e") == expected
    assert result["violations"] == found(result, "M1.e")


@pytest.mark.parametrize("width, expected", [(0.30, []), (0.305, [0.2])])
def test_metal1_width(tmp_path, width, expected):
    result = measure(tmp_path, pair("Metal1", width, 0.2))
    assert values(result, "M1.e") == expected
    assert rule_row(result, "M1.e", "Metal1")["details"]["wide"] == len(expected)


def test_metal1_short_run_counts(tmp_path):
    result = measure(tmp_path, pair("Metal1", 0.5, 0.2, run=0.1))
    assert values(result, "M1.e") == [0.2]


def test_metal1_two_wide_lines_reported_once(tmp_path):
    result = measure(tmp_path, pair("Metal1", 0.5, 0.2, narrow=0.5))
    assert rule_row(result, "M1.e", "Metal1")["details"]["wide"] == 2
    assert values(result, "M1.e") == [0.2]


def test_metal1_notch_beside_own_wide_arm(tmp_path):
    # one polygon: a 0.5 um arm and a 0.2 um arm joined at the bottom, 0.2 um apart
    u_shape = [(0, 0), (0.9, 0), (0.9, 10), (0.7, 10), (0.7, 0.3), (0.5, 0.3), (0.5, 10), (0, 10)]
    result = measure(tmp_path, polygons=[("Metal1", u_shape)])
    assert rule_row(result, "M1.e", "Metal1")["details"]["polygons"] == 1
    assert values(result, "M1.e") == [0.2]


def test_metal1_notch_between_narrow_arms_passes(tmp_path):
    u_shape = [(0, 0), (0.7, 0), (0.7, 10), (0.45, 10), (0.45, 0.3), (0.25, 0.3), (0.25, 10), (0, 10)]
    result = measure(tmp_path, polygons=[("Metal1", u_shape)])
    assert result["violations"] == []


# Mn.e

@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, expected", [(0.235, [0.235]), (0.245, [])])
def test_metaln_space(tmp_path, layer, space, expected):
    result = measure(tmp_path, pair(layer, 0.5, space))
    assert values(result, "Mn.e", layer) == expected
    assert result["violations"] == found(result, "Mn.e", layer)


@pytest.mark.parametrize("width, expected", [(0.39, []), (0.395, [0.2])])
def test_metal2_width(tmp_path, width, expected):
    assert values(measure(tmp_path, pair("Metal2", width, 0.2)), "Mn.e") == expected


@pytest.mark.parametrize("run, expected", [(0.99, []), (1.0, []), (1.01, [0.2])])
def test_metal2_run(tmp_path, run, expected):
    assert values(measure(tmp_path, pair("Metal2", 0.5, 0.2, run=run)), "Mn.e") == expected


# M1.f and Mn.f

@pytest.mark.parametrize("rule, layer", [("M1.f", "Metal1"), ("Mn.f", "Metal3")])
@pytest.mark.parametrize("space, expected", [(0.595, [0.595]), (0.6, [])])
def test_wide_space(tmp_path, rule, layer, space, expected):
    result = measure(tmp_path, pair(layer, 12.0, space))
    assert values(result, rule) == expected
    assert result["violations"] == found(result, rule)


@pytest.mark.parametrize("width, expected", [(10.0, []), (10.005, [0.5])])
def test_wide_width(tmp_path, width, expected):
    result = measure(tmp_path, pair("Metal5", width, 0.5))
    assert values(result, "Mn.f") == expected
    assert result["violations"] == found(result, "Mn.f")


@pytest.mark.parametrize("run, expected", [(9.9, []), (10.0, []), (10.1, [0.5])])
def test_wide_run(tmp_path, run, expected):
    assert values(measure(tmp_path, pair("Metal1", 12.0, 0.5, run=run)), "M1.f") == expected


# TM2.bR

@pytest.mark.parametrize("space, expected", [(4.995, [4.995]), (5.0, [])])
def test_topmetal2_space(tmp_path, space, expected):
    result = measure(tmp_path, pair("TopMetal2", 6.0, space, narrow=3.0, run=60.0, wide_length=60.0))
    assert values(result, "TM2.bR") == expected


@pytest.mark.parametrize("width, expected", [(5.0, []), (5.005, [4.0])])
def test_topmetal2_width(tmp_path, width, expected):
    result = measure(tmp_path, pair("TopMetal2", width, 4.0, narrow=3.0, run=60.0, wide_length=60.0))
    assert values(result, "TM2.bR") == expected


@pytest.mark.parametrize("run, expected", [(49.9, []), (50.0, []), (50.1, [4.0])])
def test_topmetal2_run(tmp_path, run, expected):
    result = measure(tmp_path, pair("TopMetal2", 6.0, 4.0, narrow=3.0, run=run, wide_length=60.0))
    assert values(result, "TM2.bR") == expected


def test_topmetal2_on_inductor_counted_apart(tmp_path):
    shapes = pair("TopMetal2", 6.0, 4.0, narrow=3.0, run=60.0, wide_length=60.0)
    shapes += [(layer, (x, y + 100, x2, y2 + 100)) for layer, (x, y, x2, y2) in shapes]
    shapes.append(("IND", (-10, 90, 70, 120)))
    result = measure(tmp_path, shapes)
    assert [item["note"] for item in found(result, "TM2.bR")] == ["", "on IND"]
    assert rule_row(result, "TM2.bR", "TopMetal2")["details"]["on_ind"] == 1


# LU.b

@pytest.mark.parametrize("far_end, expected", [(19.9, 0), (20.0, 0), (20.1, 1)])
def test_latchup_distance(tmp_path, far_end, expected):
    result = measure(tmp_path, tie(-0.5, 0) + nplus(far_end - 1, -0.5, far_end, 0.5))
    assert len(found(result, "LU.b")) == expected
    if expected:
        assert values(result, "LU.b") == [pytest.approx(20.1, abs=1e-3)]


@pytest.mark.parametrize("far_end, expected", [(19.9, 0), (20.1, 1)])
def test_latchup_strip_far_end(tmp_path, far_end, expected):
    result = measure(tmp_path, tie(-0.5, 0) + nplus(0.5, -0.5, far_end, 0.5))
    assert rule_row(result, "LU.b", "Activ, pSD, nSD.block, NWell, PWell.block")["details"]["nplus_outside"] == 1
    pieces = found(result, "LU.b")
    assert len(pieces) == expected
    if expected:
        left, bottom, right, top = pieces[0]["box"]
        assert 19.99 < left <= 20.0 and right == pytest.approx(20.1)
        assert (bottom, top) == (pytest.approx(-0.5), pytest.approx(0.5))
        assert pieces[0]["value"] == pytest.approx(20.1, abs=1e-3)


@pytest.mark.parametrize("angle", [22.5, 45.0])
@pytest.mark.parametrize("distance", [19.9, 20.1])
def test_latchup_round_reach(tmp_path, angle, distance):
    # the far corner of the N+ square away from the tie's corner, off the axes where polygons cut corners
    corner = 0.5
    x = round((corner + distance * math.cos(math.radians(angle))) / 0.005) * 0.005
    y = round((corner + distance * math.sin(math.radians(angle))) / 0.005) * 0.005
    drawn = math.hypot(x - corner, y - corner)
    result = measure(tmp_path, tie(0, 0) + nplus(x - 0.5, y - 0.5, x, y))
    if distance < 20:
        assert drawn < 19.95 and found(result, "LU.b") == []
    else:
        assert drawn > 20.05 and values(result, "LU.b") == [pytest.approx(drawn, abs=1e-3)]


def test_latchup_inside_nwell_not_judged(tmp_path):
    shapes = tie(0, 0) + nplus(40, 0, 41, 1) + nplus(40, 10, 41, 11) + [("NWell", (38, 8, 43, 13))]
    result = measure(tmp_path, shapes)
    details = rule_row(result, "LU.b", "Activ, pSD, nSD.block, NWell, PWell.block")["details"]
    assert (details["nplus_outside"], details["nplus_in_nwell"]) == (1, 1)
    assert [item["box"] for item in found(result, "LU.b")] == [[pytest.approx(value, abs=0.01) for value in
                                                                 (40, 0, 41, 1)]]


def test_latchup_tie_under_pwell_block_ties_nothing(tmp_path):
    result = measure(tmp_path, tie(0, 0) + nplus(5, 0, 6, 1) + [("PWell.block", (-2, -2, 2, 2))])
    details = rule_row(result, "LU.b", "Activ, pSD, nSD.block, NWell, PWell.block")["details"]
    assert (details["ties"], details["ties_under_pwell_block"]) == (0, 1)
    assert values(result, "LU.b") == [None]


def test_latchup_nplus_under_pwell_block_judged(tmp_path):
    result = measure(tmp_path, tie(0, 0) + nplus(30, 0, 31, 1) + [("PWell.block", (29, -1, 32, 2))])
    assert rule_row(result, "LU.b", "Activ, pSD, nSD.block, NWell, PWell.block")["details"]["under_pwell_block"] == 1
    assert [item["note"] for item in found(result, "LU.b")] == ["under PWell.block"]


def test_latchup_nsd_block_is_not_nplus(tmp_path):
    result = measure(tmp_path, tie(0, 0) + nplus(30, 0, 31, 1) + [("nSD.block", (29, -1, 32, 2))])
    assert rule_row(result, "LU.b", "Activ, pSD, nSD.block, NWell, PWell.block")["details"]["nplus_outside"] == 0
    assert result["violations"] == []


# worst first

@pytest.mark.parametrize("flip", [False, True])
def test_worst_space_first(tmp_path, flip):
    shapes = [pair("Metal2", 0.5, 0.22), [(layer, (x, y + 5, x2, y2 + 5)) for layer, (x, y, x2, y2) in
                                          pair("Metal2", 0.5, 0.2)]]
    if flip:
        shapes.reverse()
    result = measure(tmp_path, shapes[0] + shapes[1])
    assert values(result, "Mn.e") == [0.2, 0.22]
    assert found(result, "Mn.e")[0]["box"] == [0, 5.5, 20, 5.7]


@pytest.mark.parametrize("flip", [False, True])
def test_worst_distance_first(tmp_path, flip):
    shapes = [nplus(24, 0, 25, 1), nplus(-1, 30, 0, 31)]
    if flip:
        shapes.reverse()
    result = measure(tmp_path, tie(-0.5, 0.5) + shapes[0] + shapes[1])
    assert [round(value) for value in values(result, "LU.b")] == [30, 25]


# command line

def test_command_reports_violations(tmp_path):
    shapes = pair("Metal1", 0.5, 0.215) + [(layer, (x, y + 5, x2, y2 + 5)) for layer, (x, y, x2, y2) in
                                            pair("Metal1", 0.5, 0.2)] + tie(-30, 0) + nplus(0, 20, 1, 21)
    gds = draw(tmp_path, shapes)
    out = tmp_path / "report.md"
    result = command(gds, "top", "--layers", LAYER_MAP, "--out", out)
    assert result.returncode == 1, result.stderr
    assert "top: 3 violations" in result.stdout
    text = out.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("<!-- generated by layout/rules.py ") and lines[0].endswith("-->")
    assert "| Metal1.drawing | 8/0 | 4 |" in text
    assert "| M1.e | Metal1 | 0.22 um beside width > 0.3 um, run > 0 um | 4 polygons, 2 parts wider than 0.3 um | 2 |" \
        in text
    rows = [line for line in lines[lines.index("## Violations"):] if line.startswith("| ") and "---" not in line]
    assert len(rows) == 4 and rows[1].startswith("| LU.b | Activ |")
    assert rows[2] == "| M1.e | Metal1 | 0.000 | 5.500 | 20.000 | 5.700 | 0.200 |  |"
    assert rows[3] == "| M1.e | Metal1 | 0.000 | 0.500 | 20.000 | 0.715 | 0.215 |  |"


def test_command_clean_layout_counts_zero(tmp_path):
    gds = draw(tmp_path, [("Metal1", (0, 0, 10, 0.2))])
    result = command(gds, "top", "--layers", LAYER_MAP)
    assert result.returncode == 0, result.stderr
    assert "| LU.b | Activ, pSD, nSD.block, NWell, PWell.block | every N+ part within 20 um of a tie | " \
           "0 N+ areas outside wells (0 under PWell.block), 0 ties | 0 |" in result.stdout
    assert "| 1 polygon, 0 parts wider than 0.3 um | 0 |" in result.stdout
    assert "| Mn.e | Metal2 | 0.24 um beside width > 0.39 um, run > 1 um | 0 polygons, 0 parts wider than 0.39 um " \
           "| 0 |" in result.stdout
    assert "## Violations\n\nNone." in result.stdout


# bad input

def layer_map_without(tmp_path, name):
    text = LAYER_MAP.read_text().replace("<name>%s</name>" % name, "<name>nokit.%s</name>" % name)
    path = tmp_path / "partial.lyp"
    path.write_text(text)
    return path


@pytest.mark.parametrize("case, message", [
    ("missing gds", "GDS {folder}/none.gds does not exist"),
    ("garbled gds", "cannot read GDS {folder}/garbled.gds"),
    ("wrong cell", "has no cell nocell (top cells: top)"),
    ("missing map", "layer map {folder}/none.lyp does not exist"),
    ("garbled map", "is not a KLayout layer properties file"),
    ("partial map", "lacks PWell.block"),
])
def test_bad_input_fails(tmp_path, case, message):
    gds, cell, layer_map = draw(tmp_path, [("Metal1", (0, 0, 10, 0.2))]), "top", LAYER_MAP
    if case == "missing gds":
        gds = tmp_path / "none.gds"
    elif case == "garbled gds":
        gds = tmp_path / "garbled.gds"
        gds.write_text("this is not a GDS stream\n")
    elif case == "wrong cell":
        cell = "nocell"
    elif case == "missing map":
        layer_map = tmp_path / "none.lyp"
    elif case == "garbled map":
        layer_map = tmp_path / "garbled.lyp"
        layer_map.write_text("<layer-properties><properties><name>Activ.drawing")
    else:
        layer_map = layer_map_without(tmp_path, "PWell.block")
    out = tmp_path / "report.md"
    result = command(gds, cell, "--layers", layer_map, "--out", out)
    assert result.returncode == 2
    assert message.format(folder=tmp_path) in result.stderr
    assert result.stdout == "" and not out.exists()


def test_layer_without_source_fails(tmp_path):
    path = tmp_path / "nosource.lyp"
    path.write_text(LAYER_MAP.read_text().replace("<source>46/21</source>", "<source>*/*</source>"))
    result = command(draw(tmp_path), "top", "--layers", path)
    assert result.returncode == 2
    assert "gives PWell.block no layer/datatype" in result.stderr


def test_the_planted_layout_of_the_comparison(tmp_path):
    gds = tmp_path / "planted.gds"
    drawn = subprocess.run([os.environ["PYTHON_EXE"], str(ROOT / "layout" / "rules_planted.py"), str(gds)],
                           capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stderr
    result = command(gds, "planted", "--out", tmp_path / "planted.md")
    assert result.returncode == 1
    assert "planted: 8 violations" in result.stdout
    # just past: far end 20.1 and 25 um; run 0.5 and two wide lines on Metal1; run 1.01, 15 and 60 um
    counts = {"LU.b": 2, "M1.e": 3, "Mn.e": 1, "Mn.f": 1, "TM2.bR": 1}
    cells = [line.split("|")[1:-1] for line in (tmp_path / "planted.md").read_text().splitlines()
             if line.startswith("| ")]
    rows = [row[0].strip() for row in cells if len(row) == 8 and row[6].strip().replace(".", "").isdigit()]
    assert {rule: rows.count(rule) for rule in counts} == counts
