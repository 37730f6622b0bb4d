import pytest

from boa_phase.sg13g2 import devices


def test_rppd_geometry_keeps_the_body_2um_long():
    # 520/(w + 0.012) + 70/w = 100 ohm puts w near 5.889 um (88.12 + 11.89 ohm)
    w, l = devices.rppd_geometry(100.0)
    assert l == 2.0
    assert 260 * 2 / (w + 0.012) + 2 * 35 / w == pytest.approx(100.0, rel=1e-9)
    assert w == pytest.approx(5.889, abs=0.002)


def test_rppd_geometry_grows_the_body_below_the_minimum_width():
    w, l = devices.rppd_geometry(2000.0)
    assert w == 0.5
    assert 260 * l / 0.512 + 70 / 0.5 == pytest.approx(2000.0, rel=1e-9)


def test_cmim_geometry_by_hand():
    # 1.5 fF/um2 * a^2 + 0.04 fF/um * 4a = 150 fF gives a = 9.947 um
    side = devices.cmim_geometry(150e-15)
    assert 1.5 * side ** 2 + 0.16 * side == pytest.approx(150.0, rel=1e-9)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_garbled_values_fail(value):
    with pytest.raises(ValueError):
        devices.rppd_geometry(value)
    with pytest.raises(ValueError):
        devices.cmim_geometry(value)


def test_a_cmim_past_the_generator_range_fails():
    with pytest.raises(ValueError, match="30"):
        devices.cmim_geometry(1.5e-12)


def test_the_specification_has_nine_corners():
    names = [corner["name"] for corner in devices.corners()]
    assert len(names) == 9 and names[0] == "typical"


def test_an_unreadable_limits_file_fails(tmp_path):
    path = tmp_path / "x.toml"
    path.write_text("[[corner]]\nname = 'a'\n")
    with pytest.raises(ValueError, match="unreadable corner"):
        devices.corners(path)
    with pytest.raises(ValueError):
        devices.corners(tmp_path / "none.toml")


def test_corner_factors_by_hand():
    factors = devices.corner_factors("build/tests/corner_factors", workers=2)
    # heads are 70/5.895 = 11.87 ohm of 100 ohm and do not move with res corner;
    # at -40 C the body has moved 170 ppm/K and the heads -950 ppm/K
    body, heads = 1 - 70 / 5.895 / 100, 70 / 5.895 / 100
    cold_low = 0.9 * body * (1 + 170e-6 * -67 + 0.4e-6 * 67 ** 2) + heads * (1 - 950e-6 * -67)
    assert factors["rc_low_cold"]["r"] == pytest.approx(cold_low, rel=3e-3)
    assert factors["rc_low_cold"]["c"] == pytest.approx(0.9, rel=3e-3)
    assert factors["rc_high_hot"]["c"] == pytest.approx(1.1, rel=3e-3)
    assert factors["typical"]["r"] == pytest.approx(1.0, rel=1e-6)
    assert factors["r_low_c_high_hot"]["r"] < 1 < factors["r_low_c_high_hot"]["c"]


# corner table and device equivalents

import dataclasses
import math
from pathlib import Path

import numpy as np

from boa_phase.network import spice
from boa_phase.sg13g2 import inductor

SPEC = ["typical", "rc_low_cold", "rc_low_hot", "rc_high_cold", "rc_high_hot",
        "r_low_c_high_cold", "r_low_c_high_hot", "r_high_c_low_cold", "r_high_c_low_hot"]
HALF = [name + "_half_rs" for name in SPEC]
WIRES = ["wires_l_low", "wires_l_high", "stacks_r_high"]
CORNERS = len(SPEC + HALF + WIRES)

# kit rppd: sheet by res corner, body tc1 170e-6 and tc2 0.4e-6, heads 35 ohm um with
# tc1rc -950e-6, and 6 nm of width in the subcircuit plus 6 nm of xw in r3_cmc
SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
AREA = {"typ": 1.5e-15, "bcs": 1.35e-15, "wcs": 1.65e-15}


@pytest.fixture(scope="module")
def table():
    return devices.corner_table("build/tests/corner_table")


def hand_r(w, l, res, temp):
    dt = temp - 27
    return (SHEET[res] * (1 + 170e-6 * dt + 0.4e-6 * dt ** 2) * l / (w + 0.012)
            + 2 * 35 * (1 - 950e-6 * dt) / w)


def test_the_table_holds_the_nine_corners_then_the_same_at_half_metal_resistance_then_the_wires(table):
    assert table.names == SPEC + HALF + WIRES
    assert [c.spiral_rs_scale for c in table.corners] == [1.0] * 9 + [0.5] * 9 + [1.0, 1.0, 1.0]
    assert [c.wire_l_scale for c in table.corners] == [1.0] * 18 + [0.8, 1.2, 1.0]
    assert [c.stack_r_scale for c in table.corners] == [1.0] * 20 + [1.25]
    for name in SPEC:
        full, half = table.corner(name), table.corner(name + "_half_rs")
        assert (full.temp, full.res, full.cap, full.rppd_sheet) == (half.temp, half.res, half.cap, half.rppd_sheet)
    assert all(c.res == "typ" and c.cap == "typ" and c.temp == 27 for c in table.corners[18:])


def test_typical_coefficients_are_the_kits(table):
    typical = table.corner("typical")
    assert typical.rppd_sheet == pytest.approx(260.0, rel=1e-4)
    assert typical.rppd_end == pytest.approx(35.0, rel=1e-4)
    assert typical.rppd_width_offset == pytest.approx(0.012, rel=1e-3)
    assert typical.rppd_area_cap == pytest.approx(90e-18, rel=1e-4)
    assert typical.rppd_perimeter_cap == pytest.approx(25e-18, rel=1e-4)
    assert typical.rppd_head_length == pytest.approx(0.86, rel=1e-4)
    assert typical.cmim_area_cap == pytest.approx(1.5e-15, rel=1e-6)
    assert typical.cmim_perimeter_cap == pytest.approx(40e-18, rel=1e-6)
    assert typical.cmim_series_r == pytest.approx(0.055, rel=1e-6)


def test_every_corner_follows_the_kits_corner_and_temperature(table):
    for corner in table.corners:
        dt = corner.temp - 27
        assert corner.rppd_sheet == pytest.approx(SHEET[corner.res] * (1 + 170e-6 * dt + 0.4e-6 * dt ** 2), rel=1e-4)
        assert corner.rppd_end == pytest.approx(35 * (1 - 950e-6 * dt), rel=1e-4)
        assert corner.cmim_area_cap == pytest.approx(AREA[corner.cap] * (1 + 3.6e-6 * dt + 2e-9 * dt ** 2), rel=1e-6)


VERIFY_DECK = """rppd and cap_cmim at {name} for the device tests
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.temp {temp}
xr1 r1 s1 0 rppd w=0.7u l=3.3u b=0
vr1 r1 0 dc 0 ac 1
vs1 s1 0 dc 0 ac 0
xr2 r2 s2 0 rppd w=12.5u l=1.5u b=0
vr2 r2 0 dc 0 ac 1
vs2 s2 0 dc 0 ac 0
xc1 c1 0 cap_cmim w=3.3u l=3.3u
vc1 c1 0 dc 0 ac 1
xc2 c2 0 cap_cmim w=12u l=27u
vc2 c2 0 dc 0 ac 1
.control
set num_threads=1
set numdgt=10
ac lin 1 19.5e9 19.5e9
let w = 2*pi*19.5e9
let r_one = real(1/i(vs1))
let c_one = imag(-i(vr1) - i(vs1))/w
let r_two = real(1/i(vs2))
let c_two = imag(-i(vr2) - i(vs2))/w
let cap_one = 1/(w*imag(1/i(vc1)))
let cap_two = 1/(w*imag(1/i(vc2)))
print r_one c_one r_two c_two cap_one cap_two
.endc
.end
"""


@pytest.mark.parametrize("name", ["typical", "rc_high_hot", "r_low_c_high_cold"])
def test_equivalents_against_the_kits_models(table, name):
    corner = table.corner(name)
    folder = "build/tests/devices_verify/%s" % name
    deck = VERIFY_DECK.format(name=name, models=spice.kit_models(), res=corner.res, cap=corner.cap, temp=corner.temp)
    found = spice.printed(spice.run(deck, folder), ["r_one", "c_one", "r_two", "c_two", "cap_one", "cap_two"], folder)
    column = table.names.index(name)
    rppd = devices.rppd_values([0.7, 12.5], [3.3, 1.5], table)
    cmim = devices.cmim_values([3.3, 12.0], [3.3, 27.0], table)
    assert rppd["r"][:, column] == pytest.approx([found["r_one"], found["r_two"]], rel=5e-3)
    assert rppd["c_end"][:, column] == pytest.approx([found["c_one"], found["c_two"]], rel=5e-2)
    assert cmim["c"][:, column] == pytest.approx([found["cap_one"], found["cap_two"]], rel=5e-3)


def test_the_2um_body_spread_by_hand(table):
    # a 100 ohm element: w 5.89 um, l 2 um, of which the heads are 70/5.89 = 11.9 ohm
    w, l = devices.rppd_from_resistance(100.0)
    assert (w[0], l[0]) == (5.89, 2.0)
    r = devices.rppd_values(w, l, table)["r"][0, :9]
    spread = r / r[0] - 1
    print("\n2 um body over the nine corners: %s" % ", ".join(
        "%s %+.2f %%" % (name, 100 * value) for name, value in zip(SPEC, spread)))
    for corner, value in zip(table.corners, r):
        assert value == pytest.approx(hand_r(5.89, 2.0, corner.res, corner.temp), rel=1e-4)
    # bcs cold: 0.9 * 0.9904 of the body and 1.0637 of the heads
    assert spread.min() == pytest.approx(-0.088, abs=5e-4)
    assert SPEC[int(np.argmin(spread))] in ("rc_low_cold", "r_low_c_high_cold")
    # wcs hot: 1.1 * 1.0205 of the body and 0.9069 of the heads
    assert spread.max() == pytest.approx(0.097, abs=5e-4)


def test_a_1um_body_is_lowest_when_hot(table):
    r = devices.rppd_values([5.0], [1.0], table)["r"][0, :9]
    assert table.corners[int(np.argmin(r))].temp == 125.0
    assert r[SPEC.index("rc_low_hot")] < r[SPEC.index("rc_low_cold")]
    # and the 2 um body is lowest when cold
    r = devices.rppd_values([5.0], [2.0], table)["r"][0, :9]
    assert table.corners[int(np.argmin(r))].temp == -40.0


def test_the_model_corners_halve_only_the_spirals_rs(table):
    values = devices.spiral_values([8.0, 6.0], [2.1, 2.1], [66.0, 60.0], [1, 2], table)
    names = table.names
    for corner in SPEC:
        full, halved = names.index(corner), names.index(corner + "_half_rs")
        assert np.array_equal(values["rs"][:, halved], 0.5 * values["rs"][:, full])
        for key in ("ls", "cs", "cox", "csi", "rsi"):
            assert np.array_equal(values[key][:, halved], values[key][:, full])
    spiral = inductor.element_values(8e-6, 2.1e-6, 66e-6, 1, temperature=-40.0)
    assert values["rs"][0, names.index("rc_low_cold")] == spiral.rs
    assert values["rs"][0, names.index("rc_low_cold_half_rs")] == 0.5 * spiral.rs
    assert values["ls"][1, 0] == inductor.element_values(6e-6, 2.1e-6, 60e-6, 2).ls


def test_wire_values_by_hand(table):
    # TopMetal2, 100 um by 5 um: 20 squares of 11 mohm. Skin depth at 19.5 GHz
    # sqrt(3.3e-8 / (pi 19.5e9 4e-7 pi)) = 0.6547 um, so x = 3/0.6547 = 4.582 and the
    # skin factor is x/(1 - exp(-x)) = 4.629; R = 1.0185 ohm at 27 C. The resistance
    # follows rho to the power 1 - (1 - g)/2 with g = x exp(-x)/(1 - exp(-x)) = 0.0474,
    # so its coefficient is 3800e-6 * 0.5237 = 1.990e-3/K.
    depth = math.sqrt(0.011 * 3e-6 / (math.pi * 19.5e9 * 4e-7 * math.pi))
    x = 3e-6 / depth
    skin = x / (1 - math.exp(-x))
    g = x * math.exp(-x) / (1 - math.exp(-x))
    coefficient = 3800e-6 * (1 - (1 - g) / 2)
    assert skin == pytest.approx(4.629, rel=1e-3)
    assert coefficient == pytest.approx(1.990e-3, rel=1e-3)
    values = devices.wire_values([100.0], [5.0], "metal7", table)
    for column, corner in enumerate(table.corners):
        assert values["r"][0, column] == pytest.approx(
            0.22 * skin * (1 + coefficient * (corner.temp - 27)) * corner.spiral_rs_scale, rel=1e-9)
    assert values["r"][0, 0] == pytest.approx(1.0185, rel=1e-3)
    # Grover: 2e-7 * 100e-6 * (ln(200/8) + 0.5 + 0.2235 * 8/100) = 74.74 pH, moved at the wire corners
    scales = [1.0] * 18 + [0.8, 1.2, 1.0]
    assert values["l"][0] == pytest.approx([74.74e-12 * s for s in scales], rel=1e-3)
    # 3.233 aF/um2 * 500 um2 + 31.175 aF/um * 200 um of side = 7.8515 fF
    assert values["c"][0] == pytest.approx([7.8515e-15] * CORNERS, rel=1e-9)


def test_cmim_bottom_plate_by_hand(table):
    # 10 um MIM on an 11.2 um Metal5 plate: 7.136 * 125.44 + 27.527 * 44.8 = 895.14 + 1233.21 aF
    values = devices.cmim_values([10.0], [10.0], table)
    assert values["c_bottom"][0] == pytest.approx([2128.35e-18] * CORNERS, rel=1e-5)
    assert values["r"][0] == pytest.approx([0.055] * CORNERS, rel=1e-6)
    assert values["c"][0, 0] == pytest.approx(151.6e-15, rel=1e-6)


def test_the_mappings_land_on_the_grid(table):
    r = np.array([30.0, 100.0, 333.0, 5000.0])
    w, l = devices.rppd_from_resistance(r)
    assert np.all(np.abs(w * 100 - np.round(w * 100)) < 1e-9) and np.all(np.abs(l * 100 - np.round(l * 100)) < 1e-9)
    for value, width, length in zip(r, w, l):
        expected = devices.rppd_geometry(value)
        assert abs(width - expected[0]) <= 0.005 + 1e-9 and abs(length - expected[1]) <= 0.005 + 1e-9
    # with the table, the typical R of what is drawn is within the grid's reach of the value
    w, l = devices.rppd_from_resistance(r, table)
    drawn = devices.rppd_values(w, l, table)["r"][:, 0]
    assert np.all(np.abs(drawn / r - 1) < 0.012)
    side = devices.cmim_from_capacitance([150e-15, 90e-15])
    assert list(side) == [9.95, 7.69]
    assert devices.cmim_from_capacitance(150e-15, table)[0] == 9.95


def test_mappings_refuse_values_outside_the_devices():
    with pytest.raises(ValueError, match="0.5 ohm"):
        devices.rppd_from_resistance([100.0, 0.5])
    with pytest.raises(ValueError, match="600000 ohm"):
        devices.rppd_from_resistance(6e5)
    # 520/1000.012 + 70/1000 = 0.589994 ohm draws w = 1000 um, 0.58998 ohm would need 1000.01 um
    assert devices.rppd_from_resistance(0.589994)[0][0] == 1000.0
    with pytest.raises(ValueError, match="0.58998 ohm"):
        devices.rppd_from_resistance(0.58998)
    # 260 * 1000/0.512 + 140 = 507952.5 ohm draws l = 1000 um at w = 0.5 um, and 5 ohm more l = 1000.01 um
    assert devices.rppd_from_resistance(507952.0)[1][0] == 1000.0
    with pytest.raises(ValueError, match="507957 ohm"):
        devices.rppd_from_resistance(507957.0)
    # a 30 um side holds 1.3548 pF, a 30.01 um side 1.3557 pF
    assert devices.cmim_from_capacitance(1.3548e-12)[0] == 30.0
    with pytest.raises(ValueError, match="1.3557e-12"):
        devices.cmim_from_capacitance(1.3557e-12)
    with pytest.raises(ValueError, match="6e-15"):
        devices.cmim_from_capacitance(6e-15)
    for value in (0.0, -1.0, float("nan"), float("inf"), "100"):
        with pytest.raises(ValueError):
            devices.rppd_from_resistance(value)
        with pytest.raises(ValueError):
            devices.cmim_from_capacitance(value)


def test_geometry_limits(table):
    devices.rppd_values([0.5], [0.5], table)
    with pytest.raises(ValueError, match="0.49"):
        devices.rppd_values([0.49], [2.0], table)
    with pytest.raises(ValueError, match="1000.01"):
        devices.rppd_values([1.0], [1000.01], table)
    devices.cmim_values([2.0, 30.0], [30.0, 2.0], table)
    with pytest.raises(ValueError, match="30.01"):
        devices.cmim_values([30.01], [10.0], table)
    with pytest.raises(ValueError, match="1.99"):
        devices.cmim_values([10.0], [1.99], table)
    devices.wire_values([10.0], [2.0], "metal7", table)
    devices.wire_values([10.0], [1.64], "metal6", table)
    with pytest.raises(ValueError, match="1.99"):
        devices.wire_values([10.0], [1.99], "metal7", table)
    with pytest.raises(ValueError, match="1.63"):
        devices.wire_values([10.0], [1.63], "metal6", table)


@pytest.mark.parametrize("bad", [-1.0, 0.0, float("nan"), float("inf")])
def test_garbled_geometry_fails(table, bad):
    with pytest.raises(ValueError):
        devices.rppd_values([2.0, bad], [2.0, 2.0], table)
    with pytest.raises(ValueError):
        devices.rppd_values([2.0], [bad], table)
    with pytest.raises(ValueError):
        devices.cmim_values([bad], [10.0], table)
    with pytest.raises(ValueError):
        devices.spiral_values([8.0], [2.1], [bad], [1], table)
    with pytest.raises(ValueError):
        devices.wire_values([bad], [5.0], "metal7", table)
    with pytest.raises(ValueError):
        devices.wire_values([100.0], [bad], "metal6", table)


def test_garbled_inputs_fail(table):
    with pytest.raises(ValueError, match="metal8"):
        devices.wire_values([100.0], [5.0], "metal8", table)
    with pytest.raises(ValueError, match="unequal"):
        devices.rppd_values([1.0, 2.0], [1.0, 2.0, 3.0], table)
    with pytest.raises(ValueError, match="whole number"):
        devices.spiral_values([8.0], [2.1], [66.0], [1.5], table)
    with pytest.raises(ValueError):
        devices.spiral_values([8.0], [2.1], [10.0], [1], table)
    with pytest.raises(ValueError):
        devices.rppd_values([[1.0, 2.0]], [[1.0, 2.0]], table)
    with pytest.raises(ValueError):
        devices.cmim_values(["ten"], [10.0], table)
    with pytest.raises(ValueError, match="corner table"):
        devices.rppd_values([1.0], [1.0], list(table.corners))


def test_a_table_with_a_missing_or_moved_corner_fails(table):
    with pytest.raises(ValueError, match="missing stacks_r_high"):
        dataclasses.replace(table, corners=table.corners[:-1])
    with pytest.raises(ValueError, match="missing wires_l_high"):
        dataclasses.replace(table, corners=table.corners[:-2] + table.corners[-1:])
    with pytest.raises(ValueError, match="missing rc_low_hot"):
        dataclasses.replace(table, corners=table.corners[:2] + table.corners[3:])
    moved = (table.corners[1], table.corners[0]) + table.corners[2:]
    with pytest.raises(ValueError, match="in order"):
        dataclasses.replace(table, corners=moved)
    broken = dataclasses.replace(table.corners[0], rppd_end=float("nan"))
    with pytest.raises(ValueError, match="rppd_end"):
        dataclasses.replace(table, corners=(broken,) + table.corners[1:])


# the fits, on numbers made from the model's form

def rppd_data(sheet=260.0, end=35.0, offset=0.012, area=90e-18, perimeter=25e-18, head=0.86):
    r = [sheet * l / (w + offset) + 2 * end / w for w, l in devices.RPPD_FIT]
    c = [area * (l + head) * w / 2 + perimeter * (l + head + w) for w, l in devices.RPPD_FIT]
    return r, c


def test_the_rppd_fit_recovers_the_form():
    fit = devices.fit_rppd(*rppd_data())
    assert fit["rppd_sheet"] == pytest.approx(260.0, rel=1e-9)
    assert fit["rppd_end"] == pytest.approx(35.0, rel=1e-9)
    assert fit["rppd_width_offset"] == pytest.approx(0.012, rel=1e-6)
    assert fit["rppd_area_cap"] == pytest.approx(90e-18, rel=1e-9)
    assert fit["rppd_perimeter_cap"] == pytest.approx(25e-18, rel=1e-9)
    assert fit["rppd_head_length"] == pytest.approx(0.86, rel=1e-9)


@pytest.mark.parametrize("index", [0, 2])
def test_the_rppd_fit_refuses_heads_that_do_not_scale_with_1_over_w(index):
    # the head at one width moves by a fraction of the whole head estimate, at either width
    def shifted(fraction):
        r, c = rppd_data()
        w = devices.RPPD_FIT[index][0]
        r[index] += 2 * 35.0 * fraction / w
        r[index + 1] += 2 * 35.0 * fraction / w
        return r, c
    devices.fit_rppd(*shifted(0.9e-3))
    with pytest.raises(spice.SpiceError, match="end resistance"):
        devices.fit_rppd(*shifted(1.1e-3))


def test_the_rppd_fit_refuses_a_capacitance_of_another_form():
    r, c = rppd_data()
    c[3] *= 1.01
    with pytest.raises(spice.SpiceError, match="end capacitance"):
        devices.fit_rppd(r, c)
    with pytest.raises(spice.SpiceError, match="grow"):
        devices.fit_rppd(r[::-1], c)


def test_the_cmim_fit_checks_the_rectangle_and_the_series_r():
    def capacitance(w, l):
        return 1.5e-15 * w * l + 40e-18 * 2 * (w + l)
    c = [capacitance(w, l) for w, l in devices.CMIM_FIT]
    fit = devices.fit_cmim(c, [0.055] * 3)
    assert fit["cmim_area_cap"] == pytest.approx(1.5e-15, rel=1e-9)
    assert fit["cmim_perimeter_cap"] == pytest.approx(40e-18, rel=1e-9)
    for fraction in (1 + 1.1e-3, 1 / (1 + 1.1e-3)):
        with pytest.raises(spice.SpiceError, match="rectangle"):
            devices.fit_cmim(c[:2] + [c[2] * fraction], [0.055] * 3)
        devices.fit_cmim(c[:2] + [c[2] * fraction ** (0.9 / 1.1)], [0.055] * 3)
    with pytest.raises(spice.SpiceError, match="series"):
        devices.fit_cmim(c, [0.055, 0.055 * 1.0011, 0.055])
    with pytest.raises(spice.SpiceError, match="series"):
        devices.fit_cmim(c, [0.055 * 1.0011, 0.055, 0.055])
    with pytest.raises(spice.SpiceError, match="series"):
        devices.fit_cmim(c, [0.055, float("nan"), 0.055])


def test_a_failed_deck_or_a_missing_value_fails(tmp_path, monkeypatch):
    limits = tmp_path / "nokit.toml"
    limits.write_text("[[corner]]\nname = 'typical'\ntemp = 27\nres = 'nokit'\n")
    with pytest.raises(spice.SpiceError, match="exited"):
        devices.corner_table(tmp_path / "run", limits)
    monkeypatch.setattr(spice, "run", lambda deck, folder: "rppd_r0 = 1.0\n")
    with pytest.raises(spice.SpiceError, match="printed 0 times"):
        devices.corner_table(tmp_path / "run")


# the fitted model's corners, on coefficients of our own instead of the kit's

FIT = Path(__file__).resolve().parent / "cases" / "em" / "fit.toml"
KIT = dict(rppd_sheet=260.0, rppd_end=35.0, rppd_width_offset=0.012, rppd_area_cap=1e-17, rppd_perimeter_cap=1e-17,
           rppd_head_length=0.5, cmim_area_cap=1.5e-15, cmim_perimeter_cap=4e-17, cmim_series_r=1.0)


@pytest.fixture
def fitted_table():
    rows = devices.model_rows(model="fitted", fit=FIT)
    return devices.CornerTable(tuple(devices.Corner(**row, **KIT) for row in rows), devices.LIMITS, "fitted", FIT)


def test_the_fitted_table_moves_each_term_at_its_own_corners(fitted_table):
    fit = inductor.read_fit(FIT)
    names = fitted_table.names
    values = devices.spiral_values([6.3], [2.1], [77.89], [2], fitted_table)
    spiral = inductor.element_values(6.3e-6, 2.1e-6, 77.89e-6, 2, model=fit.coefficients)
    typical = names.index("typical")
    assert values["ls"][0, typical] == spiral.ls and values["rs"][0, typical] == spiral.rs
    low, high = fit.residuals["spiral_l"]
    assert values["ls"][0, names.index("spiral_l_low")] == pytest.approx(spiral.ls * (1 + low), rel=1e-12)
    assert values["ls"][0, names.index("spiral_l_high")] == pytest.approx(spiral.ls * (1 + high), rel=1e-12)
    low, high = fit.residuals["spiral_cox"]
    column = names.index("spiral_cox_low")
    assert values["cox"][0, column] == pytest.approx(spiral.cox * (1 + low), rel=1e-12)
    assert values["csi"][0, column] == pytest.approx(spiral.csi * (1 + low), rel=1e-12)
    assert values["rsi"][0, column] == pytest.approx(spiral.rsi / (1 + low), rel=1e-12)
    cold = inductor.element_values(6.3e-6, 2.1e-6, 77.89e-6, 2, temperature=-40.0, model=fit.coefficients)
    low, high = fit.residuals["spiral_rs"]
    assert values["rs"][0, names.index("rc_low_cold_rs_low")] == pytest.approx(cold.rs * (1 + low), rel=1e-12)
    assert values["cs"][0, names.index("spiral_cs_high")] == pytest.approx(
        spiral.cs * (1 + fit.residuals["spiral_cs"][1]), rel=1e-12)


def test_the_fitted_wires_take_the_crowding_factor_of_their_width(fitted_table):
    fit = inductor.read_fit(FIT)
    a, b = fit.coefficients.wire_crowding
    depth = math.sqrt(0.011 * 3e-6 / (math.pi * 19.5e9 * 4e-7 * math.pi))
    values = devices.wire_values([100.0, 100.0], [5.0, 10.0], "metal7", fitted_table)
    names = fitted_table.names
    for row, width in enumerate((5.0, 10.0)):
        factor = 1 + a * (width * 1e-6 / depth) ** b
        assert values["r"][row, names.index("typical")] == pytest.approx(0.011 * 100 / width * factor, rel=1e-9)
        high = fit.residuals["wire_r"][1]
        assert values["r"][row, names.index("wire_r_high")] == pytest.approx(
            0.011 * 100 / width * factor * (1 + high), rel=1e-9)
    # the wider wire crowds more, unlike the skin factor of the first model
    assert values["r"][1, 0] * 2 > values["r"][0, 0]


def test_a_table_of_the_other_model_is_refused(fitted_table):
    with pytest.raises(ValueError, match="first model corners"):
        devices.CornerTable(fitted_table.corners, devices.LIMITS, "first")
