import csv
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import em_grid  # noqa: E402
import em_report  # noqa: E402
import em_solve  # noqa: E402

F = 19.5e9
W = 2 * math.pi * F


def pi_network(r, l, c_a, c_b, cs=0.0):
    """Admittance matrix of a series R + jwL (with Cs across it) and a shunt C at each side."""
    series = 1 / (r + 1j * W * l) + 1j * W * cs
    return np.array([[series + 1j * W * c_a, -series], [-series, series + 1j * W * c_b]])


def s_from_y(y, z0=50.0):
    identity = np.eye(2)
    return (identity - z0 * y) @ np.linalg.inv(identity + z0 * y)


def palace_csv(path, frequencies, matrices):
    lines = ["        f (GHz),             |S[1][1]| (dB),        arg(S[1][1]) (deg.),             |S[2][1]| (dB),"
             "        arg(S[2][1]) (deg.),             |S[1][2]| (dB),        arg(S[1][2]) (deg.),"
             "             |S[2][2]| (dB),        arg(S[2][2]) (deg.)"]
    for frequency, s in zip(frequencies, matrices):
        cells = [frequency / 1e9]
        for i, j in ((0, 0), (1, 0), (0, 1), (1, 1)):
            cells += [20 * math.log10(abs(s[i, j])), math.degrees(np.angle(s[i, j]))]
        lines.append(",".join(" %+.12e" % value for value in cells))
    path.write_text("\n".join(lines) + "\n")


def test_pi_values_by_hand():
    # 3.4 ohm and 645 pH in series, 12.9 and 13.5 fF at the sides
    values = em_solve.pi_values(pi_network(3.4, 645e-12, 12.9e-15, 13.5e-15), F)
    assert values["l_h"] == pytest.approx(645e-12, rel=1e-9)
    assert values["r_ohm"] == pytest.approx(3.4, rel=1e-9)
    assert values["q"] == pytest.approx(W * 645e-12 / 3.4, rel=1e-9)
    assert values["c_a_f"] == pytest.approx(12.9e-15, rel=1e-9)
    assert values["c_b_f"] == pytest.approx(13.5e-15, rel=1e-9)


def test_series_capacitance_stays_in_the_series_branch():
    # -1/Y21 of R + jwL in parallel with Cs, written out: Z/(1 + jwCs Z)
    z = 3.4 + 1j * W * 645e-12
    expected = z / (1 + 1j * W * 9e-15 * z)
    values = em_solve.pi_values(pi_network(3.4, 645e-12, 12.9e-15, 12.9e-15, cs=9e-15), F)
    assert values["l_h"] == pytest.approx(expected.imag / W, rel=1e-9)
    assert values["r_ohm"] == pytest.approx(expected.real, rel=1e-9)
    assert values["c_a_f"] == pytest.approx(12.9e-15, rel=1e-9)


def test_y_from_s_inverts_s_from_y():
    y = pi_network(0.7, 114e-12, 10.2e-15, 10.7e-15)
    assert np.allclose(em_solve.y_from_s(s_from_y(y), 50.0), y, rtol=1e-12, atol=0)


def test_palace_s_file_to_values(tmp_path):
    frequencies = [17e9, 19.5e9, 22e9]
    y = pi_network(3.4, 645e-12, 12.9e-15, 13.5e-15)
    palace_csv(tmp_path / "port-S.csv", frequencies, [s_from_y(y)] * 3)
    rows = em_solve.reduce(tmp_path / "port-S.csv", 50.0)
    assert [row["frequency_hz"] for row in rows] == pytest.approx(frequencies)
    # the file keeps 13 digits, so the values come back to 1e-9
    assert rows[1]["l_h"] == pytest.approx(645e-12, rel=1e-9)
    assert rows[1]["c_b_f"] == pytest.approx(13.5e-15, rel=1e-9)


@pytest.mark.parametrize("garble", ["nan", "text", "short", "header", "empty", "rows"])
def test_garbled_s_file_fails(tmp_path, garble):
    path = tmp_path / "port-S.csv"
    palace_csv(path, [F], [s_from_y(pi_network(3.4, 645e-12, 12.9e-15, 13.5e-15))])
    header, row = path.read_text().splitlines()
    cells = row.split(",")
    if garble == "nan":
        cells[3] = " nan"
    elif garble == "text":
        cells[3] = " -0.1x"
    elif garble == "short":
        cells = cells[:-1]
    text = {"header": header.replace("S[2][1]", "S[3][1]") + "\n" + row,
            "empty": "", "rows": header}.get(garble, header + "\n" + ",".join(cells))
    path.write_text(text)
    with pytest.raises(ValueError):
        em_solve.read_s(path)


def test_missing_s_file_fails(tmp_path):
    with pytest.raises(OSError):
        em_solve.read_s(tmp_path / "port-S.csv")


def test_unconnected_or_odd_matrices_fail():
    with pytest.raises(ValueError):
        em_solve.pi_values(np.array([[1j, 0], [0, 1j]]), F)
    with pytest.raises(ValueError):
        em_solve.pi_values(np.eye(3), F)
    with pytest.raises(ValueError):
        em_solve.pi_values(pi_network(1, 1e-10, 1e-15, 1e-15), 0.0)
    with pytest.raises(ValueError):
        em_solve.y_from_s(np.array([[np.nan, 0], [0, 0]]), 50.0)


def tetrahedra_at(gigabytes, order):
    unknowns = (gigabytes / em_solve.MEMORY_MARGIN - em_solve.MEMORY_BASE_GB) / em_solve.MEMORY_PER_UNKNOWN_GB
    return int(unknowns / em_solve.UNKNOWNS_PER_TETRAHEDRON[order])


@pytest.mark.parametrize("order", [1, 2, 3])
def test_memory_guard_refuses_just_past_the_limit(order):
    below = tetrahedra_at(16.0, order)
    assert em_solve.guard(below, order) <= 16.0
    with pytest.raises(em_solve.MemoryGuard, match="16 GB"):
        em_solve.guard(below + 2, order)


def test_memory_guard_takes_its_limit():
    count = tetrahedra_at(8.0, 2)
    em_solve.guard(count, 2)
    with pytest.raises(em_solve.MemoryGuard):
        em_solve.guard(count, 2, limit_gb=7.0)


def test_estimate_grows_with_order_and_mesh():
    assert em_solve.estimate_memory_gb(10000, 3) > em_solve.estimate_memory_gb(10000, 2) > em_solve.estimate_memory_gb(10000, 1)
    assert em_solve.estimate_memory_gb(20000, 2) > em_solve.estimate_memory_gb(10000, 2)


@pytest.mark.parametrize("tetrahedra, order", [(0, 2), (-5, 2), (True, 2), (1.5e4, 2), ("1000", 2), (1000, 4), (1000, 0)])
def test_estimate_refuses_garbled_input(tetrahedra, order):
    with pytest.raises(ValueError):
        em_solve.estimate_memory_gb(tetrahedra, order)


def table_row(**changes):
    row = dict(structure="spiral", name="LP", w_um=6.3, s_um=2.1, d_um=77.89, turns=2, length_um=None, pitch_um=None,
               frequency_hz=19.5e9, l_h=645e-12, r_ohm=3.4, q=23.2, c_a_f=12.9e-15, c_b_f=13.5e-15, mesh_um=2.5,
               substrate_ohm_cm=50.0, port_gap_um=2.0, order=2)
    row.update(changes)
    return row


def test_table_writer_round_trip(tmp_path):
    path = tmp_path / "solutions.csv"
    em_grid.write_table(path, "# Generated by a test", em_grid.COLUMNS, [table_row()])
    lines = path.read_text().splitlines()
    assert lines[0] == "# Generated by a test"
    rows = list(csv.DictReader(lines[1:]))
    assert tuple(rows[0]) == em_grid.COLUMNS
    assert rows[0]["d_um"] == "77.89" and rows[0]["length_um"] == "" and rows[0]["turns"] == "2"
    assert float(rows[0]["l_h"]) == pytest.approx(645e-12)


def test_table_writer_refuses_a_missing_column(tmp_path):
    row = table_row()
    del row["c_b_f"]
    with pytest.raises(ValueError, match="c_b_f"):
        em_grid.write_table(tmp_path / "t.csv", "# test", em_grid.COLUMNS, [row])
    assert not (tmp_path / "t.csv").exists()


def test_table_writer_refuses_an_unknown_column_and_bad_values(tmp_path):
    with pytest.raises(ValueError, match="check"):
        em_grid.write_table(tmp_path / "t.csv", "# test", em_grid.COLUMNS, [table_row(check="mesh")])
    with pytest.raises(ValueError):
        em_grid.write_table(tmp_path / "t.csv", "# test", em_grid.COLUMNS, [table_row(l_h=math.nan)])
    with pytest.raises(ValueError):
        em_grid.write_table(tmp_path / "t.csv", "# test", em_grid.COLUMNS, [table_row(l_h=[1])])
    with pytest.raises(ValueError):
        em_grid.write_table(tmp_path / "t.csv", "no comment", em_grid.COLUMNS, [table_row()])


def test_grid_covers_the_sizing_range():
    from boa_phase.sg13g2 import inductor
    spirals = [point for point in em_grid.GRID if point["structure"] == "spiral"]
    assert len(spirals) >= 12
    assert {point["turns"] for point in spirals} == {1, 2, 3}
    assert min(p["w_um"] for p in spirals) == 2.0 and max(p["w_um"] for p in spirals) == 16.0
    assert min(p["d_um"] for p in spirals) <= 30 and max(p["d_um"] for p in spirals) == 250.0
    for point in spirals + [p["fallback"] for p in spirals if p.get("fallback")]:
        assert point["d_um"] >= inductor.minimum_diameter(point["w_um"], point["s_um"], point["turns"])
        assert inductor.crossover_clean(point["w_um"], point["turns"])
    names = {(p["w_um"], p["d_um"], p["turns"]) for p in spirals}
    assert {(6.3, 77.89, 2), (11.2, 59.18, 1), (8.0, 66.0, 1), (6.0, 60.0, 2)} <= names


def test_itf_reader(tmp_path):
    conductors, dielectrics = em_report.read_itf(em_report.ITF)
    assert conductors["TopMetal2"]["thickness"] == 3.0
    assert conductors["TopMetal2"]["bottom"] - conductors["TopMetal1"]["bottom"] == pytest.approx(4.8)
    garbled = tmp_path / "garbled.itf"
    garbled.write_text("TECHNOLOGY = x\nCONDUCTOR TopMetal2 {THICKNESS=3.0}\n")
    with pytest.raises(KeyError):
        em_report.read_itf(garbled)
    garbled.write_text("nothing here\n")
    with pytest.raises(ValueError):
        em_report.read_itf(garbled)


def band(*values):
    return [{"frequency_hz": f, "l_h": l, "r_ohm": r} for f, (l, r) in zip((17e9, 19.5e9, 22e9), values)]


def test_lumped_marks_resonance():
    assert em_report.lumped(band((627e-12, 3.3), (642e-12, 3.7), (661e-12, 4.2))) == (True, "")
    # the rise is taken from 17 to 22 GHz whatever the order of the rows
    assert em_report.lumped(band((627e-12, 3.3), (642e-12, 3.7), (661e-12, 4.2))[::-1]) == (True, "")
    assert em_report.lumped(band((1e-9, 1), (1.2e-9, 1), (1.3e-9, 1))[::-1])[0] is False
    assert em_report.lumped(band((4.4e-9, 7.5), (7.0e-9, -72.0), (16.6e-9, -1185)))[0] is False
    assert em_report.lumped(band((-1.3e-9, 4.6), (-0.8e-9, 5.6), (-0.5e-9, 6.4)))[0] is False
    # just past and just within the limit of the rise
    assert em_report.lumped(band((1e-9, 1), (1.1e-9, 1), (1.2501e-9, 1)))[0] is False
    assert em_report.lumped(band((1e-9, 1), (1.1e-9, 1), (1.2499e-9, 1)))[0] is True
    with pytest.raises(ValueError):
        em_report.lumped(band((1e-9, 1)))
