import pytest

from boa_phase import devices


def test_rppd_geometry_keeps_the_body_2um_long():
    # 520/(w + 0.006) + 70/w = 100 ohm puts w near 5.9 um
    w, l = devices.rppd_geometry(100.0)
    assert l == 2.0
    assert 260 * 2 / (w + 0.006) + 2 * 35 / w == pytest.approx(100.0, rel=1e-9)
    assert w == pytest.approx(5.895, abs=0.01)


def test_rppd_geometry_grows_the_body_below_the_minimum_width():
    w, l = devices.rppd_geometry(2000.0)
    assert w == 0.5
    assert 260 * l / 0.506 + 70 / 0.5 == pytest.approx(2000.0, rel=1e-9)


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
