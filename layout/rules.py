"""Our own measurement of the SG13G2 latch-up tie distance (LU.b) and the wide-line spacings of Metal1 to
Metal5 and TopMetal2, on the merged shapes of a flattened top cell.

LU.b keeps every part of an N+ area outside NWell that lies beyond 20 um of a substrate tie. The ties are
grown by a regular polygon inscribed in the 20 um circle, so they never reach past 20 um, and each remaining
piece gets its farthest distance to a tie from sample points. A spacing rule takes the parts of a layer wider
than the rule's width (the layer opened by half that width) and measures the layer against them with a
Euclidean separation check that requires the rule's parallel run.

    $PYTHON_EXE layout/rules.py GDS TOPCELL [--layers MAP] [--out REPORT.md]
"""
import argparse
import collections
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import numpy as np

Rule = collections.namedtuple("Rule", "name layers limit width run")

# limits in um: LU.b is a largest distance, the others are smallest spaces beside lines wider than width
# over a parallel run above run
RULES = (
    Rule("LU.b", ("Activ", "pSD", "nSD.block", "NWell", "PWell.block"), 20.0, None, None),
    Rule("M1.e", ("Metal1",), 0.22, 0.30, 0.0),
    Rule("Mn.e", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.24, 0.39, 1.0),
    Rule("M1.f", ("Metal1",), 0.60, 10.0, 10.0),
    Rule("Mn.f", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.60, 10.0, 10.0),
    Rule("TM2.bR", ("TopMetal2",), 5.0, 5.0, 50.0),
)

# our names and the kit's layer map names
LAYERS = {
    "Activ": "Activ.drawing",
    "pSD": "pSD.drawing",
    "nSD.block": "nSD.block",
    "NWell": "NWell.drawing",
    "PWell.block": "PWell.block",
    "IND": "IND.drawing",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
}

# sides of the polygon that stands in for the tie circle
CIRCLE_SIDES = 256
# spacing of the points where a far piece's distance to the ties is sampled (um), and their largest number
SAMPLE_STEP = 0.1
SAMPLE_POINTS = 100000


class RuleInputError(Exception):
    pass


def fail(message):
    raise RuleInputError(message)


def default_layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set, so the kit's layer map cannot be found (give --layers)")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


# inputs

def read_layer_map(path):
    """GDS layer and datatype of every name in LAYERS, from a KLayout layer properties file."""
    if not os.path.isfile(path):
        fail("layer map %s does not exist" % path)
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        fail("layer map %s is not a KLayout layer properties file (%s)" % (path, error))
    if root.tag != "layer-properties":
        fail("layer map %s is not a KLayout layer properties file (its root is <%s>)" % (path, root.tag))

    sources = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        if name in LAYERS.values():
            match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (entry.findtext("source") or "").strip())
            if not match:
                fail("layer map %s gives %s no layer/datatype" % (path, name))
            sources[name] = (int(match.group(1)), int(match.group(2)))

    missing = [name for name in LAYERS.values() if name not in sources]
    if missing:
        fail("layer map %s lacks %s" % (path, ", ".join(missing)))
    return {key: sources[name] for key, name in LAYERS.items()}


def read_layout(gds, cell_name, layer_map):
    """Flat regions of every layer of the map in the cell, with the database unit."""
    if not os.path.isfile(gds):
        fail("GDS %s does not exist" % gds)
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail("cannot read GDS %s (%s)" % (gds, str(error).splitlines()[0]))
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        fail("GDS %s has no cell %s (top cells: %s)" % (gds, cell_name, tops))

    regions, counts = {}, {}
    for key, (layer, datatype) in layer_map.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        counts[key] = region.count()
        regions[key] = region.merged()
    return regions, counts, layout.dbu


def to_dbu(value, dbu, what):
    units = value / dbu
    if abs(units - round(units)) > 1e-6:
        fail("%s of %g um is not on the database grid of %g um" % (what, value, dbu))
    return int(round(units))


# LU.b

def circle(radius):
    """Regular polygon inscribed in a circle of the radius (dbu) with its corners rounded towards the centre."""
    points = []
    for k in range(CIRCLE_SIDES):
        angle = 2 * math.pi * k / CIRCLE_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def circle_shortfall(radius_um, dbu):
    """How far inside the true circle (um) the polygon of circle() can lie."""
    return radius_um * (1 - math.cos(math.pi / CIRCLE_SIDES)) + math.sqrt(2) * dbu


def tie_segments(ties, dbu):
    segments = []
    for polygon in ties.each():
        for edge in polygon.each_edge():
            segments.append((edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
    return np.array(segments, dtype=float).reshape(-1, 4) * dbu


def nearest_distance(points, segments):
    """Distance of every point (um) to the nearest segment."""
    start, direction = segments[:, :2], segments[:, 2:] - segments[:, :2]
    length2 = np.maximum((direction ** 2).sum(axis=1), 1e-30)
    nearest = np.empty(len(points))
    chunk = max(1, 2000000 // max(1, len(segments)))
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk, None, :] - start[None, :, :]
        along = np.clip((block * direction[None]).sum(axis=2) / length2, 0, 1)
        offset = block - along[:, :, None] * direction[None]
        nearest[first:first + chunk] = np.sqrt((offset ** 2).sum(axis=2)).min(axis=1)
    return nearest


def sample_points(polygon, dbu):
    """Corners of the polygon, points along its edges and a grid inside it, in um, with the spacing used."""
    box = polygon.bbox()
    step = max(SAMPLE_STEP, math.sqrt(box.width() * box.height() * dbu * dbu / SAMPLE_POINTS))
    points = []
    for edge in polygon.each_edge():
        count = max(1, int(math.ceil(edge.length() * dbu / step)))
        for i in range(count):
            points.append((edge.p1.x + (edge.p2.x - edge.p1.x) * i / count,
                           edge.p1.y + (edge.p2.y - edge.p1.y) * i / count))
    pitch = step / dbu
    x = box.left + pitch / 2
    while x < box.right:
        y = box.bottom + pitch / 2
        while y < box.top:
            if polygon.inside(db.Point(int(round(x)), int(round(y)))):
                points.append((x, y))
            y += pitch
        x += pitch
    return np.array(points, dtype=float) * dbu, step


def check_latchup(rule, regions, dbu):
    activ, psd, nsd_block = regions["Activ"], regions["pSD"], regions["nSD.block"]
    nwell, pwell_block = regions["NWell"], regions["PWell.block"]

    nplus = activ - (psd + nsd_block)
    judged = (nplus - nwell).merged()
    in_nwell = (nplus & nwell).merged()
    under_block = (judged & pwell_block).merged()
    pactive = activ & psd
    ties = (pactive - nwell - pwell_block).merged()
    blocked_ties = ((pactive - nwell) & pwell_block).merged()

    limit = to_dbu(rule.limit, dbu, rule.name + " limit")
    reach = ties.minkowski_sum(circle(limit)).merged() if not ties.is_empty() else db.Region()
    far = (judged - reach).merged()

    segments = tie_segments(ties, dbu)
    violations, step = [], 0.0
    for polygon in far.each():
        box = polygon.bbox()
        if len(segments):
            points, used = sample_points(polygon, dbu)
            step = max(step, used)
            distance = float(nearest_distance(points, segments).max())
        else:
            distance = None
        note = "under PWell.block" if not (db.Region(polygon) & pwell_block).is_empty() else ""
        violations.append(violation(rule, "Activ", box, dbu, distance, note))

    measured = "%s outside wells (%d under PWell.block), %s" % (
        counted(judged.count(), "N+ area"), under_block.count(), counted(ties.count(), "tie"))
    details = {"nplus_outside": judged.count(), "under_pwell_block": under_block.count(),
               "nplus_in_nwell": in_nwell.count(), "ties": ties.count(), "ties_under_pwell_block": blocked_ties.count(),
               "circle_shortfall": circle_shortfall(rule.limit, dbu), "sample_step": step}
    return row(rule, ", ".join(rule.layers), measured, violations, details), violations


# wide-line spacing

def check_spacing(rule, layer, regions, dbu):
    metal = regions[layer]
    half = to_dbu(rule.width / 2, dbu, rule.name + " half width")
    space = to_dbu(rule.limit, dbu, rule.name + " limit")
    run = to_dbu(rule.run, dbu, rule.name + " run")

    # a line exactly at the width shrinks to nothing, so only wider lines stay
    wide = (metal.sized(-half).sized(half) & metal).merged()

    pairs = metal.separation_check(wide, space, False, db.Region.Euclidian, None, run + 1, None, False)
    found = {}
    for pair in pairs.each():
        box = pair.bbox()
        found.setdefault((box.left, box.bottom, box.right, box.top, pair.distance()), box)

    ind = regions["IND"]
    violations = []
    for (left, bottom, right, top, distance), box in found.items():
        note = ""
        if layer == "TopMetal2" and not ind.interacting(db.Region(box)).is_empty():
            note = "on IND"
        violations.append(violation(rule, layer, box, dbu, distance * dbu, note))

    measured = "%s, %s wider than %g um" % (counted(metal.count(), "polygon"), counted(wide.count(), "part"),
                                           rule.width)
    details = {"polygons": metal.count(), "wide": wide.count(),
               "on_ind": sum(1 for item in violations if item["note"] == "on IND")}
    return row(rule, layer, measured, violations, details), violations


# results

def violation(rule, layer, box, dbu, value, note):
    return {"rule": rule.name, "layer": layer, "box": [round(box.left * dbu, 4), round(box.bottom * dbu, 4),
                                                        round(box.right * dbu, 4), round(box.top * dbu, 4)],
            "value": None if value is None else round(value, 4), "note": note}


def counted(count, noun):
    return "%d %s%s" % (count, noun, "" if count == 1 else "s")


def limit_text(rule):
    if rule.width is None:
        return "every N+ part within %g um of a tie" % rule.limit
    return "%g um beside width > %g um, run > %g um" % (rule.limit, rule.width, rule.run)


def row(rule, layers, measured, violations, details):
    return {"rule": rule.name, "layers": layers, "limit": limit_text(rule), "measured": measured,
            "violations": len(violations), "details": details}


def severity(item):
    """Sort key that puts the worst violation of a rule first."""
    order = [rule.name for rule in RULES].index(item["rule"])
    layer = list(LAYERS).index(item["layer"])
    if item["rule"] == "LU.b":
        value = -math.inf if item["value"] is None else -item["value"]
    else:
        value = item["value"]
    return (order, value, layer, item["box"])


def check(gds, cell_name, layer_map_path):
    """Every rule of RULES on the cell: layers read, one row per rule and layer, violations worst first."""
    layer_map = read_layer_map(layer_map_path)
    regions, counts, dbu = read_layout(gds, cell_name, layer_map)

    rows, violations = [], []
    for rule in RULES:
        if rule.width is None:
            found = [check_latchup(rule, regions, dbu)]
        else:
            found = [check_spacing(rule, layer, regions, dbu) for layer in rule.layers]
        for rule_row, rule_violations in found:
            rows.append(rule_row)
            violations.extend(rule_violations)
    violations.sort(key=severity)

    layers = [{"name": LAYERS[key], "source": "%d/%d" % layer_map[key], "shapes": counts[key]} for key in LAYERS]
    return {"gds": gds, "cell": cell_name, "layer_map": layer_map_path, "dbu": dbu, "layers": layers,
            "rows": rows, "violations": violations}


def number(value):
    return "no tie" if value is None else "%.3f" % value


def markdown(result):
    rows, violations = result["rows"], result["violations"]
    latchup = next(item for item in rows if item["rule"] == "LU.b")["details"]
    tm2_on_ind = sum(item["details"]["on_ind"] for item in rows if item["rule"] == "TM2.bR")
    verdict = "clean" if not violations else counted(len(violations), "violation")
    lines = ["<!-- generated by layout/rules.py from %s, top cell %s, layer map %s -->"
             % (result["gds"], result["cell"], result["layer_map"]),
             "# Rule check of %s" % result["cell"], "",
             "We measured LU.b and the wide-line spacing rules on the flattened top cell %s. The result is %s."
             % (result["cell"], verdict), "",
             "## Layers read", "",
             "| Layer | GDS layer/datatype | Shapes |", "|---|---|---|"]
    lines += ["| %s | %s | %d |" % (item["name"], item["source"], item["shapes"]) for item in result["layers"]]

    lines += ["", "## Rules", "", "| Rule | Layers | Limit | Shapes measured | Violations |", "|---|---|---|---|---|"]
    for item in rows:
        count = str(item["violations"])
        if item["rule"] == "TM2.bR" and item["violations"]:
            count += " (%d on IND)" % item["details"]["on_ind"]
        lines.append("| %s | %s | %s | %s | %s |" % (item["rule"], item["layers"], item["limit"], item["measured"],
                                                    count))

    lines += ["", "## Violations", ""]
    if violations:
        lines += ["Within each rule the worst comes first: the smallest space, or the farthest N+ part from a tie.",
                  "", "| Rule | Layer | x1 (um) | y1 (um) | x2 (um) | y2 (um) | Space or distance (um) | Note |",
                  "|---|---|---|---|---|---|---|---|"]
        for item in violations:
            lines.append("| %s | %s | %.3f | %.3f | %.3f | %.3f | %s | %s |"
                         % ((item["rule"], item["layer"]) + tuple(item["box"]) + (number(item["value"]), item["note"])))
    else:
        lines.append("None.")

    lines += ["", "## Method", "",
              "Every layer is read from the whole hierarchy below the top cell and merged. N+ active is Activ not "
              "pSD and not nSD.block, and p active is Activ and pSD. LU.b judges the N+ active outside NWell, "
              "including N+ under PWell.block (%d such areas here), because that N+ still sits on the substrate. "
              "A substrate tie is p active outside NWell and outside PWell.block, as in the kit's ptap, so p active "
              "under PWell.block (%d areas here) ties nothing. There were %d N+ areas inside NWell, which LU.b "
              "does not judge." % (latchup["under_pwell_block"], latchup["ties_under_pwell_block"],
                                   latchup["nplus_in_nwell"]), "",
              "The ties are grown by a %d-sided polygon inscribed in the %g um circle. The growth stays inside the "
              "true circle by at most %.4f um, so every N+ part beyond %g um is reported and no part within %.3f um "
              "is. Each remaining piece is reported with its bounding box and the largest distance to a tie found "
              "at its corners and at sample points at most %.2f um apart along its edges and inside it."
              % (CIRCLE_SIDES, RULES[0].limit, latchup["circle_shortfall"], RULES[0].limit,
                 RULES[0].limit - latchup["circle_shortfall"], max(latchup["sample_step"], SAMPLE_STEP)), "",
              "A spacing rule takes the parts of the layer wider than its width by shrinking and growing the layer "
              "by half the width, so a line exactly at the width is not wide. The layer is then checked against "
              "these parts with a Euclidean separation check without shielding, between different shapes and "
              "within one shape (notches), and a pair counts only where the facing edges project onto each other "
              "by more than the run. M1.e has no run condition, so any facing run counts there and corner to "
              "corner spaces do not. TopMetal2 is measured as drawn, spirals included, and %d TM2.bR violations "
              "lie on IND." % tm2_on_ind]
    return "\n".join(lines) + "\n"


def summary(result):
    lines = []
    for item in result["rows"]:
        text = "%s %s: %s, %s" % (item["rule"], item["layers"], item["measured"],
                                  counted(item["violations"], "violation"))
        if item["rule"] == "TM2.bR":
            text += " (%d on IND)" % item["details"]["on_ind"]
        lines.append(text)
    count = len(result["violations"])
    lines.append("%s: %s" % (result["cell"], "clean" if not count else counted(count, "violation")))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules of SG13G2.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--layers", help="KLayout layer properties file (default: the kit's sg13g2.lyp)")
    parser.add_argument("--out", help="Markdown report (default: standard output)")
    args = parser.parse_args(argv)

    try:
        result = check(args.gds, args.cell, args.layers or default_layer_map())
    except RuleInputError as error:
        print("rules.py: %s" % error, file=sys.stderr)
        return 2

    report = markdown(result)
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(report)
        print(summary(result))
    else:
        sys.stdout.write(report)
    return 1 if result["violations"] else 0


if __name__ == "__main__":
    sys.exit(main())
