import math
import os
from pathlib import Path

import numpy as np
import pytest

from boa_phase.sg13g2 import drawn, inductor, partial
from boa_phase.sg13g2.inductor import bar_mutual, bar_self

ROOT = Path(__file__).resolve().parents[1]
ITF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


@pytest.fixture(scope="module")
def stack():
    return drawn.read_stack(ITF)


def box(lo, hi):
    return np.array([lo], dtype=float), np.array([hi], dtype=float)


def quadrature(lo1, hi1, lo2, hi2, nodes=12):
    """Neumann's double volume integral by Gauss points, for bars apart (H)."""
    points, weights = np.polynomial.legendre.leggauss(nodes)

    def cloud(lo, hi):
        axes = [(lo[k] + hi[k]) / 2 + (hi[k] - lo[k]) / 2 * points for k in range(3)]
        scale = [(hi[k] - lo[k]) / 2 * weights for k in range(3)]
        grid = np.stack(np.meshgrid(*axes, indexing="ij"), axis=-1).reshape(-1, 3)
        weight = np.einsum("i,j,k->ijk", *scale).ravel()
        return grid, weight

    a, wa = cloud(lo1, hi1)
    b, wb = cloud(lo2, hi2)
    distance = np.linalg.norm(a[:, None, :] - b[None, :, :], axis=2)
    integral = (wa[:, None] * wb[None, :] / distance).sum()
    areas = (hi1[1] - lo1[1]) * (hi1[2] - lo1[2]) * (hi2[1] - lo2[1]) * (hi2[2] - lo2[2])
    return 1e-7 * integral / areas * 1e-6


# the layer stack

def test_the_kit_stack_puts_the_top_metals_where_the_spiral_model_has_them(stack):
    tm1, tm2 = stack.conductors["TopMetal1"], stack.conductors["TopMetal2"]
    assert (tm2.thickness, tm2.sheet, tm1.thickness, tm1.sheet) == (3.0, 0.011, 2.0, 0.018)
    # TopMetal1's centre lies 5.3 um under TopMetal2's, as partial.LAYER_DEPTH says
    assert tm2.middle - tm1.middle == pytest.approx(-partial.LAYER_DEPTH["TM1"], rel=1e-12)
    assert stack.conductors["Metal2"].bottom == pytest.approx(2.4, rel=1e-12)
    assert stack.vias["TopVia2"].resistance == 1.1 and stack.vias["Via1"].resistance == 9.0
    assert stack.via_between("TopMetal2", "TopMetal1").name == "TopVia2"


@pytest.mark.parametrize("text, words", [
    ("CONDUCTOR Metal1 {THICKNESS=0.42 RPSQ=0.11}\nDIELECTRIC ox {THICKNESS=1 ER=4}\nwhat\n", "unreadable line"),
    ("DIELECTRIC ox {THICKNESS=1 ER=4}\nCONDUCTOR Metal1 {THICKNESS=0.42}\n", "no number RPSQ"),
    ("DIELECTRIC ox {THICKNESS=1 ER=4}\nCONDUCTOR Metal1 {THICKNESS=-0.42 RPSQ=0.11}\n", "THICKNESS=-0.42"),
    ("DIELECTRIC ox {THICKNESS=1 ER=4}\nCONDUCTOR M1 {THICKNESS=0.4 RPSQ=0.1}\nVIA V1 {FROM=M1 TO=M9 RPV=1}\n",
     "M9, which is no conductor"),
    ("DIELECTRIC ox {THICKNESS=1 ER=4}\n", "no conductor"),
], ids=["line", "sheet", "negative", "via_end", "empty"])
def test_a_garbled_stack_fails(tmp_path, text, words):
    path = tmp_path / "stack.itf"
    path.write_text(text)
    with pytest.raises(drawn.DrawnError, match=words):
        drawn.read_stack(path)


def test_a_missing_stack_fails(tmp_path):
    with pytest.raises(drawn.DrawnError, match="none.itf"):
        drawn.read_stack(tmp_path / "none.itf")


# bars

@pytest.mark.parametrize("first, second", [
    (((0, 0, 0), (10, 2, 1)), ((3, 5, 0.5), (15, 6, 3))),
    (((0, 0, 0), (10, 2, 1)), ((12, 0, 0), (20, 2, 1))),
    (((0, 0, 0), (4, 5, 3)), ((-2, -9, 4), (7, -4, 6))),
], ids=["beside", "end_to_end", "above"])
def test_the_exact_form_is_the_double_volume_integral(first, second):
    lo1, hi1 = (np.array(v, dtype=float) for v in first)
    lo2, hi2 = (np.array(v, dtype=float) for v in second)
    expected = quadrature(lo1, hi1, lo2, hi2)
    assert drawn.exact_mutual(lo1[None], hi1[None], lo2[None], hi2[None])[0] == pytest.approx(expected, rel=1e-6)
    # the same in the other order
    assert drawn.exact_mutual(lo2[None], hi2[None], lo1[None], hi1[None])[0] == pytest.approx(expected, rel=1e-6)


def test_the_exact_self_inductance_of_a_long_bar_is_grovers():
    lo, hi = box((0, 0, 0), (200, 5, 3))
    assert drawn.exact_mutual(lo, hi, lo, hi)[0] == pytest.approx(bar_self(200e-6, 5e-6, 3e-6), rel=5e-4)


def test_filaments_are_grovers():
    value = drawn.filament_mutual(np.array([0.0]), np.array([100.0]), np.array([0.0]), np.array([100.0]),
                                  np.array([7.0]))[0]
    assert value == pytest.approx(bar_mutual(100e-6, 7e-6), rel=1e-12)


@pytest.mark.parametrize("offset", [(11.0, 1.0), (1.0, 11.0), (0.0, 10.5), (14.0, 3.0)])
def test_the_mean_distance_of_two_sections_is_partials(offset):
    first, second = np.array([[5.0, 3.0]]), np.array([[1.25, 2.0]])
    found = drawn.mean_distance(np.array([offset]), first, second)[0]
    assert found == pytest.approx(partial.section_gmd(np.array([offset]), first[:, 0], first[:, 1], second[:, 0],
                                                      second[:, 1])[0], rel=5e-4)


def test_sections_closer_than_twice_their_size_keep_the_centre_distance():
    first = np.array([[5.0, 3.0]])
    assert drawn.mean_distance(np.array([[0.0, 9.9]]), first, first)[0] == 9.9
    assert drawn.mean_distance(np.array([[0.0, 10.1]]), first, first)[0] != 10.1


def test_far_bars_as_filaments_keep_the_exact_sum():
    rng = np.random.default_rng(7)
    lo = np.column_stack([rng.uniform(0, 60, 40), rng.uniform(0, 60, 40), np.full(40, 11.63)])
    size = np.column_stack([rng.uniform(0.5, 8, 40), rng.uniform(0.5, 3, 40), np.full(40, 3.0)])
    bars = drawn.Bars(np.zeros(40, dtype=int), lo, lo + size)
    mixed = drawn.bar_matrix(bars, bars)
    exact = drawn.exact_mutual(np.repeat(lo, 40, axis=0), np.repeat(lo + size, 40, axis=0), np.tile(lo, (40, 1)),
                               np.tile(lo + size, (40, 1))).reshape(40, 40)
    assert np.abs(mixed - exact).max() <= 2e-3 * np.abs(exact).max()


def test_bars_across_each_other_do_not_couple():
    x = drawn.Bars(np.array([0]), np.array([[0.0, 0, 0]]), np.array([[10.0, 1, 1]]))
    y = drawn.Bars(np.array([1]), np.array([[0.0, 0, 0]]), np.array([[1.0, 10, 1]]))
    assert drawn.bar_matrix(x, y)[0, 0] == 0.0


# pieces of metal

def rectangle(left, bottom, right, top):
    return [[(left, bottom), (right, bottom), (right, top), (left, top)]]


def pin(name, left, bottom, right, top, layer="TopMetal2"):
    return drawn.Contact(name, "pin", layer, box=(left, bottom, right, top))


def bar_net(stack, name, bottom, length=100.0, width=5.0):
    a, b = pin(name + ".a", 0, bottom, 0.1, bottom + width), pin(name + ".b", length - 0.1, bottom, length, bottom + width)
    piece = drawn.Piece(name, {"TopMetal2": [rectangle(0, bottom, length, bottom + width)]}, {}, stack, contacts=[a, b])
    return drawn.Net(name, piece, [a, b], [(name, a.name, b.name)])


def test_a_straight_bar_has_its_squares_and_the_exact_inductance(stack):
    flows, matrix = drawn.extract([bar_net(stack, "one", 0.0)])
    flow = flows[0][2][0]
    tm2 = stack.conductors["TopMetal2"]
    assert flow.resistance_dc == pytest.approx(tm2.sheet * 99.9 / 5.0, rel=1e-9)
    assert flow.resistance_ac == pytest.approx(flow.resistance_dc * tm2.skin, rel=1e-9)
    assert flow.length == pytest.approx(99.9, rel=1e-9)
    # the current enters and leaves over the 0.1 um of each pin, so the bar counts 99.9 um
    lo, hi = box((0.05, 0, tm2.bottom), (99.95, 5, tm2.bottom + tm2.thickness))
    assert matrix[0, 0] == pytest.approx(drawn.exact_mutual(lo, hi, lo, hi)[0], rel=2e-3)


def test_two_parallel_bars_couple_as_the_closed_form(stack):
    flows, matrix = drawn.extract([bar_net(stack, "one", 0.0), bar_net(stack, "two", 20.0)])
    tm2 = stack.conductors["TopMetal2"]
    lo, hi = box((0, 0, tm2.bottom), (100, 5, tm2.bottom + tm2.thickness))
    expected = drawn.exact_mutual(lo, hi, lo + [0, 20, 0], hi + [0, 20, 0])[0]
    assert matrix[0, 1] == matrix[1, 0] == pytest.approx(expected, rel=3e-3)
    assert matrix[0, 1] == pytest.approx(bar_mutual(100e-6, 20e-6), rel=5e-3)


def l_shape(stack, max_cell):
    a, b = pin("a", 0, 0, 0.1, 5), pin("b", 95, 99.9, 100, 100)
    outline = [[(0, 0), (100, 0), (100, 100), (95, 100), (95, 5), (0, 5)]]
    piece = drawn.Piece("L", {"TopMetal2": [outline]}, {}, stack, contacts=[a, b], max_cell=max_cell)
    return drawn.extract([drawn.Net("L", piece, [a, b], [("L", "a", "b")])])


def test_the_corner_of_an_l_counts_as_056_squares(stack):
    flows, _ = l_shape(stack, 0.625)
    squares = flows[0][2][0].resistance_dc / stack.conductors["TopMetal2"].sheet
    # two arms of 94.9 um to the inner corner, and the corner square of 0.559 squares
    assert squares == pytest.approx(2 * 94.9 / 5 + 0.559, rel=2e-3)


def test_the_l_is_its_two_arms_to_the_centre_line(stack):
    _, matrix = l_shape(stack, 1.25)
    tm2 = stack.conductors["TopMetal2"]
    z = (tm2.bottom, tm2.bottom + tm2.thickness)
    # perpendicular arms couple by nothing, each arm reaching the corner's centre line
    lo, hi = box((0.05, 0, z[0]), (97.5, 5, z[1]))
    arm = drawn.exact_mutual(lo, hi, lo, hi)[0]
    assert matrix[0, 0] == pytest.approx(2 * arm, rel=1e-2)


def test_a_junction_splits_the_inductance_exactly(stack):
    outline = [[(0, 0), (100, 0), (100, 5), (52.5, 5), (52.5, 60), (47.5, 60), (47.5, 5), (0, 5)]]
    a, b, c = pin("a", 0, 0, 0.1, 5), pin("b", 99.9, 0, 100, 5), pin("c", 47.5, 59.9, 52.5, 60)

    def piece():
        return drawn.Piece("T", {"TopMetal2": [outline]}, {}, stack, contacts=[a, b, c], max_cell=1.25)

    star = drawn.Net("T", piece(), [a, b, c], [("A", "a", "j"), ("B", "j", "b"), ("C", "j", "c")], junction="j")
    flows, matrix = drawn.extract([star])
    junction = flows[0][3]["j"]
    x, y = drawn.centroid(star.piece, junction[1], junction[2])
    assert abs(x - 50.0) < 1e-6 and 0 < y < 5
    for first, second, i, j in (("a", "b", 0, 1), ("a", "c", 0, 2)):
        direct = drawn.Net("T", piece(), [p for p in (a, b, c) if p.name in (first, second)], [("D", first, second)])
        _, alone = drawn.extract([direct])
        assert matrix[i, i] + matrix[j, j] + 2 * matrix[i, j] == pytest.approx(alone[0, 0], rel=1e-4)


def via_stack(stack, cuts):
    # a Metal2 bar, then a stack of pads up to a TopMetal2 bar
    polygons = {"Metal2": [rectangle(0, 0, 50, 5)], "TopMetal2": [rectangle(45, 0, 95, 5)]}
    for layer in ("Metal3", "Metal4", "Metal5", "TopMetal1"):
        polygons[layer] = [rectangle(45, 0, 50, 5)]
    centres = [(45.5 + 4 * i / max(cuts - 1, 1), 2.5) for i in range(cuts)]
    vias = {name: centres for name in ("Via2", "Via3", "Via4", "TopVia1", "TopVia2")}
    a, b = pin("a", 0, 0, 0.1, 5, "Metal2"), pin("b", 94.9, 0, 95, 5)
    piece = drawn.Piece("stack", polygons, vias, stack, contacts=[a, b])
    return drawn.extract([drawn.Net("stack", piece, [a, b], [("S", "a", "b")])])


def test_a_via_stack_adds_its_cuts_in_series(stack):
    flows, _ = via_stack(stack, 4)
    flow = flows[0][2][0]
    cuts = sum(stack.vias[name].resistance for name in ("Via2", "Via3", "Via4", "TopVia1", "TopVia2")) / 4
    metal = stack.conductors["Metal2"].sheet * 45.4 / 5 + stack.conductors["TopMetal2"].sheet * 44.4 / 5
    assert flow.resistance_dc == pytest.approx(cuts + metal, rel=0.02)
    assert flow.resistance_dc > cuts + metal


def test_a_via_stack_carries_its_current_up_its_height(stack):
    flows, matrix = via_stack(stack, 4)
    flow = flows[0][2][0]
    rise = stack.conductors["TopMetal2"].middle - stack.conductors["Metal2"].middle
    assert flow.length == pytest.approx(95 - 0.1 + rise, rel=0.02)
    assert matrix[0, 0] > 0


def test_a_piece_in_two_parts_fails(stack):
    polygons = {"TopMetal2": [rectangle(0, 0, 10, 5), rectangle(20, 0, 30, 5)]}
    with pytest.raises(drawn.DrawnError, match="falls apart into 2 pieces"):
        drawn.Piece("two", polygons, {}, stack)


def test_a_contact_off_the_metal_fails(stack):
    contact = pin("far", 50, 50, 51, 51)
    piece = drawn.Piece("one", {"TopMetal2": [rectangle(0, 0, 10, 5)]}, {}, stack, contacts=[contact])
    with pytest.raises(drawn.DrawnError, match="contact far meets none of its metal"):
        piece.contact_cells(contact)


def test_a_net_of_four_contacts_fails(stack):
    contacts = [pin("p%d" % i, 10 * i, 0, 10 * i + 0.1, 5) for i in range(4)]
    piece = drawn.Piece("four", {"TopMetal2": [rectangle(0, 0, 40, 5)]}, {}, stack, contacts=contacts)
    with pytest.raises(drawn.DrawnError, match="has 4 contacts and no junction"):
        drawn.extract([drawn.Net("four", piece, contacts, [("x", "p0", "p1")])])


def test_a_branch_to_an_unknown_end_fails(stack):
    net = bar_net(stack, "one", 0.0)
    net.branches = [("one", "one.a", "nowhere")]
    with pytest.raises(drawn.DrawnError, match="nowhere"):
        drawn.extract([net])


def test_a_garbled_polygon_fails(stack):
    with pytest.raises(drawn.DrawnError, match="ring of three points"):
        drawn.Piece("bad", {"TopMetal2": [[[(0, 0), (1, float("nan")), (2, 2)]]]}, {}, stack)


def test_a_layer_outside_the_stack_fails(stack):
    with pytest.raises(drawn.DrawnError, match="Metal9 is no conductor"):
        drawn.Piece("bad", {"Metal9": [rectangle(0, 0, 1, 1)]}, {}, stack)


def test_a_spiral_gives_no_own_inductance(stack):
    net = bar_net(stack, "coil", 0.0)
    net.mutual_only = True
    flows, matrix = drawn.extract([net, bar_net(stack, "wire", 20.0)])
    assert math.isnan(matrix[0, 0]) and matrix[0, 1] > 0 and matrix[1, 1] > 0


# schematic sizes

def test_the_schematic_gives_the_sizes_in_um(tmp_path):
    path = tmp_path / "s.spice"
    path.write_text(".subckt s a b vss\nxLP a b vss inductor2 w=7.8u s=2.1u d=73.67u nr_r=2\n"
                    "XRP a b vss rppd w=3.25e-6 l=2e-6 b=0\nXCP a b cap_cmim w=9.17e-6 l=9.17e-6\n.ends\n")
    assert drawn.schematic_geometry(path) == {"LP": (7.8, 2.1, 73.67, 2), "RP": (3.25, 2.0), "CP": (9.17, 9.17)}


@pytest.mark.parametrize("text, words", [
    ("XRP a b vss rppd w=3.25q l=2e-6\n", "unreadable value"),
    ("XRP a b vss rppd l=2e-6\n", "has no 'w'"),
    ("* nothing\n", "no device"),
])
def test_a_garbled_schematic_fails(tmp_path, text, words):
    path = tmp_path / "s.spice"
    path.write_text(text)
    with pytest.raises(drawn.DrawnError, match=words):
        drawn.schematic_geometry(path)


def test_a_bars_parts_give_its_width_and_either_models_resistance(stack):
    flows, _ = drawn.extract([bar_net(stack, "one", 0.0)])
    flow = flows[0][2][0]
    tm2 = stack.conductors["TopMetal2"]
    (part,) = [part for part in flow.parts if part["r_dc"] > 0]
    assert part["layer"] == "TopMetal2" and part["length"] == pytest.approx(99.9, rel=1e-9)
    assert tm2.sheet * part["length"] / part["r_dc"] == pytest.approx(5.0, rel=1e-9)
    assert flow.resistance_other == pytest.approx(0.0, abs=1e-12)
    resistance, coefficient = drawn.branch_resistance(flow.parts, flow.resistance_other)
    assert resistance == pytest.approx(flow.resistance_ac, rel=1e-9) and coefficient == drawn.WIRE_TC
    fitted = inductor.Coefficients(1.0, 2.0, 0.0, 0.2, (0.4, 0.45), wire_crowding=(0.3, 0.5))
    resistance, coefficient = drawn.branch_resistance(flow.parts, flow.resistance_other, fitted)
    factor = inductor.crowding_factor(5e-6, tm2.sheet, tm2.thickness * 1e-6, 0.3, 0.5)
    assert resistance == pytest.approx(flow.resistance_dc * factor, rel=1e-9)
    assert coefficient == pytest.approx(inductor.TM2_TC * (1 - 0.25 * (factor - 1) / factor), rel=1e-9)


def test_a_metal_that_carries_nothing_adds_nothing():
    parts = [dict(layer="TopMetal2", sheet=0.011, thickness=3.0, r_dc=0.1, length=50.0),
             dict(layer="TopMetal1", sheet=0.018, thickness=2.0, r_dc=1e-15, length=1e-6)]
    fitted = inductor.Coefficients(1.0, 2.0, 0.0, 0.2, (0.4, 0.45), wire_crowding=(0.3, 0.5))
    alone, _ = drawn.branch_resistance(parts[:1], 0.2, fitted)
    both, _ = drawn.branch_resistance(parts, 0.2, fitted)
    assert both == pytest.approx(alone, rel=1e-12)
