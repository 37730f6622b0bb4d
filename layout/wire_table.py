"""Sets the wires' inductance from the drawn layout beside the sizing's floorplan sum.

The floorplan sum is block.inductance_matrix on the floorplan of the schematic's sizes,
the drawn one is layout/wire_inductance.py's. Wires are matched by the two nodes they
join, and a wire drawn the other way round has the sign of its mutual inductances turned.

    .venv/bin/python layout/wire_table.py DRAWN.json SCHEMATIC OUT.md
"""
import json
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "src"))
from boa_phase.qaf import block  # noqa: E402
from boa_phase.sg13g2 import drawn, floorplan, inductor

SHEETS = {"metal7": (inductor.TM2_SHEET, inductor.TM2_THICKNESS), "metal6": (inductor.TM1_SHEET, inductor.TM1_THICKNESS)}


def read_drawn(path):
    try:
        with open(path) as handle:
            result = json.load(handle)
    except OSError as error:
        raise drawn.DrawnError("%s: %s" % (path, error.strerror))
    except json.JSONDecodeError as error:
        raise drawn.DrawnError("%s: %s" % (path, error))
    for key in ("inductors", "matrix"):
        if key not in result:
            raise drawn.DrawnError("%s: no %s" % (path, key))
    count = len(result["inductors"])
    if len(result["matrix"]) != count or any(len(row) != count for row in result["matrix"]):
        raise drawn.DrawnError("%s: the matrix is not %d by %d" % (path, count, count))
    return result


def floorplan_side(schematic):
    """Names, ends, R at 19.5 GHz and 27 C, lengths and the partial matrix (H) of the sizing's network."""
    geometry = drawn.schematic_geometry(schematic)
    plan = floorplan.place(geometry)
    wires = block.merged_wires(plan)
    matrix = block.inductance_matrix(plan, geometry, wires)
    rows = [("LP", "LA", "LB", None, None), ("LN", "LA", "LB", None, None)]
    for name, a, b, parts in wires:
        resistance, length = 0.0, 0.0
        for index, _ in parts:
            wire = plan.wires[index]
            sheet, thickness = SHEETS[wire.layer]
            # devices.wire_values at 27 C and no corner scale
            resistance += sheet * wire.length / wire.width * inductor.skin_factor(sheet, thickness)
            length += wire.length
        rows.append((name, a, b, resistance, length))
    return rows, matrix, geometry


def matched(drawn_result, rows):
    """For every floorplan row, the index of the drawn inductor and the sign of its direction."""
    found = []
    for name, a, b, _, _ in rows:
        hits = []
        for index, entry in enumerate(drawn_result["inductors"]):
            if entry["kind"] == "spiral":
                if entry["name"] == name:
                    hits.append((index, 1.0))
            elif (entry["start"], entry["end"]) == (a, b):
                hits.append((index, 1.0))
            elif (entry["start"], entry["end"]) == (b, a):
                hits.append((index, -1.0))
        if len(hits) != 1:
            raise drawn.DrawnError("the floorplan's %s from %s to %s matches %d drawn inductors" % (name, a, b, len(hits)))
        found.append(hits[0])
    # a drawn short is metal the floorplan does not have, so only it may stay unmatched
    unnamed = set(range(len(drawn_result["inductors"]))) - {index for index, _ in found}
    if any(drawn_result["inductors"][index]["kind"] != "short" for index in unnamed):
        raise drawn.DrawnError("the drawn extraction holds inductors the floorplan does not name")
    return found


def table(drawn_path, schematic):
    result = read_drawn(drawn_path)
    rows, matrix, geometry = floorplan_side(schematic)
    found = matched(result, rows)
    drawn_matrix = result["matrix"]
    lines = ["| wire | from | to | floorplan length (um) | drawn path (um) | floorplan R (ohm) | drawn R (ohm) "
             "| floorplan L (pH) | drawn L (pH) | drawn / floorplan L |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row, (index, _) in zip(rows, found):
        name, a, b, resistance, length = row
        entry = result["inductors"][index]
        if entry["kind"] == "spiral":
            continue
        i = rows.index(row)
        own = drawn_matrix[index][index]
        lines.append("| %s | %s | %s | %.2f | %.2f | %.4f | %.4f | %.2f | %.2f | %.3f |" % (
            name, a, b, length, entry["length"], resistance, entry["r_ac"], matrix[i][i] * 1e12, own * 1e12,
            own / matrix[i][i]))
    lines += ["", "| first | second | floorplan M (pH) | drawn M (pH) | floorplan k | drawn k | drawn - floorplan k |",
              "|---|---|---|---|---|---|---|"]
    selfs = []
    for i, (index, _) in enumerate(found):
        if i < 2:
            # the spirals keep the model's Ls in both networks
            w, s, d, turns = geometry[("LP", "LN")[i]]
            selfs.append((inductor.element_values(w * 1e-6, s * 1e-6, d * 1e-6, turns).ls,) * 2)
        else:
            selfs.append((matrix[i][i], drawn_matrix[index][index]))
    for i in range(len(rows)):
        for j in range(i + 1, len(rows)):
            (first, sign_first), (second, sign_second) = found[i], found[j]
            mutual = drawn_matrix[first][second] * sign_first * sign_second
            k_floor = matrix[i][j] / math.sqrt(selfs[i][0] * selfs[j][0])
            k_drawn = mutual / math.sqrt(selfs[i][1] * selfs[j][1])
            lines.append("| %s | %s | %.3f | %.3f | %.4f | %.4f | %+.4f |" % (
                rows[i][0], rows[j][0], matrix[i][j] * 1e12, mutual * 1e12, k_floor, k_drawn, k_drawn - k_floor))
    shorts = [entry for entry in result["inductors"] if entry["kind"] == "short"]
    if shorts:
        lines += ["", "Drawn shorts, which the floorplan does not have:", "",
                  "| short | from | to | drawn path (um) | drawn R (ohm) | drawn L (pH) |", "|---|---|---|---|---|---|"]
        for entry in shorts:
            index = result["inductors"].index(entry)
            lines.append("| %s | %s | %s | %.2f | %.4f | %.2f |" % (
                entry["name"], entry["start"], entry["end"], entry["length"], entry["r_ac"],
                drawn_matrix[index][index] * 1e12))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        sys.stderr.write(__doc__)
        return 2
    drawn_path, schematic, out = argv[1:]
    try:
        text = table(drawn_path, schematic)
    except (drawn.DrawnError, ValueError) as error:
        sys.stderr.write("wire_table: %s\n" % error)
        return 1
    with open(out, "w") as handle:
        handle.write("<!-- generated by %s -->\n" % " ".join(["layout/wire_table.py"] + argv[1:]))
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
