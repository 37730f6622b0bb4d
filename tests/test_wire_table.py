import json
import subprocess
import sys
from pathlib import Path

import pytest

from boa_phase.qaf import block
from boa_phase.sg13g2 import drawn, floorplan

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import wire_table  # noqa: E402

# the floorplan tests' geometry, as a schematic
SCHEMATIC = """* qaf for the table's test
.subckt qaf inp inn ip in qp qn vss
xLP inp q1_p vss inductor2 w=8u s=2.1u d=66u nr_r=1
xLN inn q1_n vss inductor2 w=8u s=2.1u d=66u nr_r=1
XRP q1_p ip vss rppd w=16e-6 l=2e-6 b=0
XRN q1_n in vss rppd w=16e-6 l=2e-6 b=0
XRAUXP q1_p qp vss rppd w=10e-6 l=2e-6 b=0
XRAUXN q1_n qn vss rppd w=10e-6 l=2e-6 b=0
XCP ip inn cap_cmim w=15e-6 l=15e-6
XCN in inp cap_cmim w=15e-6 l=15e-6
.ends
"""


@pytest.fixture(scope="module")
def sizing(tmp_path_factory):
    folder = tmp_path_factory.mktemp("table")
    schematic = folder / "qaf.spice"
    schematic.write_text(SCHEMATIC)
    geometry = drawn.schematic_geometry(schematic)
    plan = floorplan.place(geometry)
    wires = block.merged_wires(plan)
    return schematic, wires, block.inductance_matrix(plan, geometry, wires)


def drawn_copy(path, wires, matrix, reverse=(), leave_out=()):
    """A drawn result that holds the floorplan's own numbers, some wires the other way round."""
    inductors = [{"name": "LP", "net": "LP", "start": "LA", "end": "LB", "kind": "spiral", "r_ac": 1.0, "length": 1.0},
                 {"name": "LN", "net": "LN", "start": "LA", "end": "LB", "kind": "spiral", "r_ac": 1.0, "length": 1.0}]
    signs = [1.0, 1.0]
    for name, a, b, _ in wires:
        if name in reverse:
            a, b = b, a
        signs.append(-1.0 if name in reverse else 1.0)
        inductors.append({"name": name, "net": name.partition(".")[0], "start": a, "end": b, "kind": "wire",
                          "r_ac": 0.1, "length": 10.0})
    keep = [i for i, entry in enumerate(inductors) if entry["name"] not in leave_out]
    values = [[matrix[i][j] * signs[i] * signs[j] for j in keep] for i in keep]
    for i, index in enumerate(keep):
        if index < 2:
            values[i][i] = None
    path.write_text(json.dumps({"inductors": [inductors[i] for i in keep], "matrix": values}))
    return path


def rows_of(text):
    return [line.split("|")[1:-1] for line in text.splitlines() if line.startswith("| ") and "---" not in line]


def test_the_floorplan_against_itself_gives_ratios_of_one(tmp_path, sizing):
    schematic, wires, matrix = sizing
    text = wire_table.table(drawn_copy(tmp_path / "d.json", wires, matrix), schematic)
    rows = rows_of(text)
    wire_rows = [row for row in rows if len(row) == 10 and row[0].strip() != "wire"]
    assert len(wire_rows) == len(wires)
    assert {row[-1].strip() for row in wire_rows} == {"1.000"}
    pair_rows = [row for row in rows if len(row) == 7 and row[0].strip() != "first"]
    assert len(pair_rows) == (len(wires) + 2) * (len(wires) + 1) // 2
    assert {row[-1].strip() for row in pair_rows} <= {"+0.0000", "-0.0000"}


def test_a_wire_drawn_the_other_way_keeps_the_sign_of_its_mutuals(tmp_path, sizing):
    schematic, wires, matrix = sizing
    name = wires[0][0]
    text = wire_table.table(drawn_copy(tmp_path / "d.json", wires, matrix, reverse=(name,)), schematic)
    for row in rows_of(text):
        if len(row) == 7 and name in (row[0].strip(), row[1].strip()):
            assert row[2] == row[3]


def test_a_wire_missing_from_the_drawn_result_fails(tmp_path, sizing):
    schematic, wires, matrix = sizing
    name = wires[-1][0]
    with pytest.raises(drawn.DrawnError, match="%s from .* matches 0 drawn inductors" % name):
        wire_table.table(drawn_copy(tmp_path / "d.json", wires, matrix, leave_out=(name,)), schematic)


def test_the_script_fails_on_a_garbled_result(tmp_path, sizing):
    schematic = sizing[0]
    (tmp_path / "d.json").write_text('{"inductors": [], "matrix": [[1]]}')
    out = tmp_path / "out.md"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "wire_table.py"), str(tmp_path / "d.json"),
                             str(schematic), str(out)], capture_output=True, text=True)
    assert result.returncode == 1 and "not 0 by 0" in result.stderr and not out.exists()


def with_extra(path, kind):
    """The drawn result with one more inductor of the given kind, coupled to nothing."""
    result = json.loads(path.read_text())
    result["inductors"].append({"name": "short.q1_p.qp", "net": "short.q1_p.qp", "start": "RAUXP.1",
                                "end": "RAUXP.2", "kind": kind, "r_ac": 1.09, "length": 13.4})
    for row in result["matrix"]:
        row.append(0.0)
    result["matrix"].append([0.0] * len(result["matrix"]) + [1.44e-12])
    path.write_text(json.dumps(result))
    return path


def test_a_drawn_short_is_listed_on_its_own(tmp_path, sizing):
    schematic, wires, matrix = sizing
    text = wire_table.table(with_extra(drawn_copy(tmp_path / "d.json", wires, matrix), "short"), schematic)
    assert "| short.q1_p.qp | RAUXP.1 | RAUXP.2 | 13.40 | 1.0900 | 1.44 |" in text


def test_a_drawn_wire_that_the_floorplan_does_not_name_fails(tmp_path, sizing):
    schematic, wires, matrix = sizing
    with pytest.raises(drawn.DrawnError, match="does not name"):
        wire_table.table(with_extra(drawn_copy(tmp_path / "d.json", wires, matrix), "wire"), schematic)
