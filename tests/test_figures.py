import numpy as np
import pytest

from boa_phase.network import figures

F0 = 19.5e9


def quadrature(lead_deg, ratio=1.0, voi=1.0):
    """VOQ leading VOI by lead_deg, with |VOQ| = ratio |VOI|."""
    return voi * ratio * np.exp(1j * np.radians(lead_deg))


def test_frequencies_hold_the_centre():
    grid = figures.frequencies()
    assert grid.size == 101 and grid[0] == 17e9 and grid[-1] == 22e9
    assert np.sum(np.isclose(grid, F0, rtol=0, atol=1.0)) == 1


# limits: phase error 4 deg, gain error 0.25, mean gain 0.7

@pytest.mark.parametrize("offset", [4.01, -4.01])
def test_phase_error_just_past_the_limit(offset):
    error = figures.worst(figures.phase_error_curve(1.0, quadrature(90 - offset)))
    assert error > 4


@pytest.mark.parametrize("offset", [3.99, -3.99])
def test_phase_error_just_inside_the_limit(offset):
    error = figures.worst(figures.phase_error_curve(1.0, quadrature(90 - offset)))
    assert error < 4


@pytest.mark.parametrize("ratio", [1.2501, 0.7499])
def test_gain_error_just_past_the_limit(ratio):
    assert figures.worst(figures.gain_error_curve(0.8, quadrature(90, ratio, voi=0.8))) > 0.25


@pytest.mark.parametrize("ratio", [1.2499, 0.7501])
def test_gain_error_just_inside_the_limit(ratio):
    assert figures.worst(figures.gain_error_curve(0.8, quadrature(90, ratio, voi=0.8))) < 0.25


def test_gain_error_is_relative_to_voi():
    assert figures.gain_error_curve(0.5, quadrature(90, voi=0.6)) == pytest.approx(0.2)


def test_mean_gain_around_the_limit():
    freqs = np.array([F0])
    assert figures.gain_mean(freqs, [0.6999], [quadrature(90, voi=0.6999)]) < 0.7
    assert figures.gain_mean(freqs, [0.7001], [quadrature(90, voi=0.7001)]) > 0.7
    assert figures.gain_mean(freqs, [0.6], [quadrature(90, voi=0.7998)]) == pytest.approx(0.6999)


def test_phase_sign():
    assert figures.phase_error_curve(1.0, quadrature(80)) == pytest.approx(10)
    assert figures.phase_error_curve(1.0, quadrature(100)) == pytest.approx(-10)
    # the sign follows Q relative to I, not the absolute phases
    assert figures.phase_error_curve(quadrature(-40), quadrature(40)) == pytest.approx(10)


@pytest.mark.parametrize("errors", [[3.0, 1.0, -2.0], [-2.0, 1.0, 3.0], [-3.0, 1.0, 2.0], [2.0, 1.0, -3.0]],
                         ids=["first_positive", "last_positive", "first_negative", "last_negative"])
def test_worst_phase_error_anywhere(errors):
    voq = quadrature(90 - np.array(errors))
    curve = figures.phase_error_curve(np.ones(3), voq)
    np.testing.assert_allclose(curve, errors, atol=1e-12)
    assert figures.worst(curve) == pytest.approx(3.0)


@pytest.mark.parametrize("errors", [[0.3, 0.1, -0.2], [-0.2, 0.1, 0.3], [-0.3, 0.1, 0.2], [0.2, 0.1, -0.3]],
                         ids=["first_positive", "last_positive", "first_negative", "last_negative"])
def test_worst_gain_error_anywhere(errors):
    voq = quadrature(90, 1 + np.array(errors))
    assert figures.worst(figures.gain_error_curve(np.ones(3), voq)) == pytest.approx(0.3)


def test_worst_per_candidate():
    voq = quadrature(90 - np.array([[1.0, -5.0], [6.0, 2.0]]))
    np.testing.assert_allclose(figures.worst(figures.phase_error_curve(np.ones((2, 2)), voq)), [5.0, 6.0])


def test_mean_gain_is_taken_at_the_centre():
    freqs = np.array([17e9, F0, 22e9])
    for voi in ([0.2, 0.5, 0.9], [0.9, 0.5, 0.2]):
        voq = quadrature(90, voi=np.array(voi))
        assert figures.gain_mean(freqs, voi, voq) == pytest.approx(0.5)
        assert figures.figures(freqs, voi, voq)["gain_mean"] == pytest.approx(0.5)


def test_mean_gain_scales_with_the_source():
    freqs = np.array([F0])
    assert figures.gain_mean(freqs, [0.5], [0.5j], vin=0.5) == pytest.approx(1.0)


def test_phase_wraps_near_180():
    low = figures.phase_error_curve(1.0, quadrature(-89.9))
    high = figures.phase_error_curve(1.0, quadrature(270.1))
    assert low == pytest.approx(179.9) and high == pytest.approx(179.9)
    # 179.9 and -179.9 are 0.2 deg apart but both are nearly a half turn out
    across = figures.phase_error_curve(np.ones(2), quadrature(np.array([-89.9, 269.9])))
    np.testing.assert_allclose(across, [179.9, -179.9], atol=1e-9)
    assert figures.worst(across) == pytest.approx(179.9)
    assert np.all(np.abs(figures.phase_error_curve(np.ones(4), quadrature(np.array([-300, -90, 270, 450])))) <= 180)


def test_figures_of_a_band():
    freqs = figures.frequencies()
    voi = np.ones(freqs.size)
    voq = quadrature(90 - np.linspace(-1, 2, freqs.size), np.linspace(0.9, 1.05, freqs.size))
    result = figures.figures(freqs, voi, voq)
    assert result["phase_error_deg"] == pytest.approx(2.0)
    assert result["gain_error"] == pytest.approx(0.1)
    assert result["gain_mean"] == pytest.approx((1 + 0.975) / 2)


@pytest.mark.parametrize("voi, voq", [
    ([], []),
    ([1.0, np.nan], [1j, 1j]),
    ([1.0, 1.0], [1j, np.inf]),
    (["a", "b"], [1j, 1j]),
    ("1", "1j"),
    ([1.0, 1.0], [1j, 1j, 1j]),
    ([1.0, 0.0], [1j, 1j]),
    ([None, 1.0], [1j, 1j]),
], ids=["empty", "nan", "inf", "strings", "string", "shape", "voi_zero", "none"])
def test_garbled_curves_fail(voi, voq):
    with pytest.raises(ValueError):
        figures.phase_error_curve(voi, voq)
    with pytest.raises(ValueError):
        figures.gain_error_curve(voi, voq)


def test_garbled_mean_gain_fails():
    freqs = np.array([17e9, F0, 22e9])
    voi, voq = np.ones(3), 1j * np.ones(3)
    with pytest.raises(ValueError):
        figures.gain_mean(np.array([17e9, 20e9, 22e9]), voi, voq)
    with pytest.raises(ValueError):
        figures.gain_mean(freqs[:2], voi, voq)
    with pytest.raises(ValueError):
        figures.gain_mean(np.array([F0, F0, 22e9]), voi, voq)
    with pytest.raises(ValueError):
        figures.gain_mean(freqs, voi, voq, vin=0.0)
    with pytest.raises(ValueError):
        figures.gain_mean(freqs, voi, voq, vin=np.nan)
    with pytest.raises(ValueError):
        figures.figures(np.linspace(17e9, 22e9, 100), np.ones(100), 1j * np.ones(100))


@pytest.mark.parametrize("start, stop, points", [(22e9, 17e9, 101), (17e9, 17e9, 101), (0.0, 22e9, 101),
                                                 (17e9, 22e9, 100), (17e9, 22e9, 1), (20e9, 22e9, 101)],
                         ids=["start_above_stop", "no_width", "zero_start", "misses_centre", "one_point",
                              "centre_outside"])
def test_bad_band_fails(start, stop, points):
    with pytest.raises(ValueError):
        figures.frequencies(start, stop, points, centre=19.5e9)


@pytest.mark.parametrize("start, stop, points, centre", [
    (20e9, 22e9, 101, None), (24e9, 30e9, 61, None), (17e9, 22e9, 11, 19.5e9), (17e9, 22e9, 11, 18e9)])
def test_the_gain_frequency_is_the_middle_unless_given(start, stop, points, centre):
    grid = figures.frequencies(start, stop, points, centre)
    wanted = (start + stop) / 2 if centre is None else centre
    assert figures.on_grid(grid, wanted).size == 1


@pytest.mark.parametrize("centre", [17e9, 22e9])
def test_two_points_are_the_band_edges(centre):
    grid = figures.frequencies(17e9, 22e9, 2, centre=centre)
    assert grid.tolist() == [17e9, 22e9]


def test_two_points_without_a_centre_miss_the_middle():
    with pytest.raises(ValueError, match="gain frequency"):
        figures.frequencies(17e9, 22e9, 2)


@pytest.mark.parametrize("start, stop, points, centre", [
    (17e9, 22e9, 100, None), (17e9, 22e9, 101, 19.52e9), (17e9, 22e9, 101, 16e9)],
    ids=["even_points", "off_grid", "outside"])
def test_a_gain_frequency_off_the_grid_fails(start, stop, points, centre):
    with pytest.raises(ValueError, match="gain frequency"):
        figures.frequencies(start, stop, points, centre)


def test_the_mean_gain_is_taken_at_the_given_centre():
    freqs = figures.frequencies(17e9, 22e9, 11)
    voi = np.ones(11, complex)
    voq = 1j * np.linspace(1.0, 2.0, 11)
    assert figures.gain_mean(freqs, voi, voq, at=18e9) == pytest.approx((1 + 1.2) / 2, rel=1e-12)
    assert figures.figures(freqs, voi, voq, centre=22e9)["gain_mean"] == pytest.approx(1.5, rel=1e-12)


# finding the centre on a grid

def band_curves(freqs):
    """VOI rising across the band and VOQ in quadrature 10 % above it, so every point has its own gain."""
    voi = np.linspace(0.5, 1.0, freqs.size)
    return voi, quadrature(90, 1.1, voi)


def gain_at(freqs, k):
    voi, voq = band_curves(freqs)
    return (abs(voi[k]) + abs(voq[k])) / 2


def test_centre_within_rounding_of_an_arange_grid():
    freqs = np.arange(17, 22.0001, 0.05) * 1e9
    assert freqs.size == 101 and freqs[50] != F0
    voi, voq = band_curves(freqs)
    assert figures.gain_mean(freqs, voi, voq, at=F0) == pytest.approx(gain_at(freqs, 50), rel=1e-12)


@pytest.mark.parametrize("ulps", [1, -1, 4, -4])
def test_centre_within_rounding_on_either_side(ulps):
    freqs = np.linspace(17e9, 22e9, 101)
    freqs[50] = F0 + ulps * np.spacing(F0)
    voi, voq = band_curves(freqs)
    assert figures.gain_mean(freqs, voi, voq, at=F0) == pytest.approx(gain_at(freqs, 50), rel=1e-12)


# The tolerance is 1e-9 of the frequency sought (19.5 Hz at 19.5 GHz). A point 0.9 of it
# away is taken and one 1.1 of it away is not, on either side.
@pytest.mark.parametrize("at, k", [(F0, 50), (17.5e9, 10)], ids=["centre", "17.5GHz"])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_point_just_inside_the_tolerance_is_taken(at, k, side):
    freqs = np.linspace(17e9, 22e9, 101)
    freqs[k] = at + side * 0.9e-9 * at
    voi, voq = band_curves(freqs)
    assert figures.gain_mean(freqs, voi, voq, at=at) == pytest.approx(gain_at(freqs, k), rel=1e-12)


@pytest.mark.parametrize("at, k", [(F0, 50), (17.5e9, 10)], ids=["centre", "17.5GHz"])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_point_just_outside_the_tolerance_fails(at, k, side):
    freqs = np.linspace(17e9, 22e9, 101)
    freqs[k] = at + side * 1.1e-9 * at
    voi, voq = band_curves(freqs)
    with pytest.raises(ValueError, match="exactly once"):
        figures.gain_mean(freqs, voi, voq, at=at)


@pytest.mark.parametrize("offsets", [(0.0, 0.9), (-0.4, 0.4), (0.9, 0.0)], ids=["exact_first", "straddling", "exact_last"])
def test_centre_twice_within_the_tolerance_fails(offsets):
    freqs = np.array([17e9, F0 + offsets[0] * 19.5, F0 + offsets[1] * 19.5, 22e9])
    voi, voq = band_curves(freqs)
    with pytest.raises(ValueError, match="exactly once"):
        figures.gain_mean(freqs, voi, voq, at=F0)


def test_another_frequency_is_taken_where_asked():
    freqs = np.linspace(17e9, 22e9, 101)
    voi, voq = band_curves(freqs)
    assert figures.gain_mean(freqs, voi, voq, at=20e9) == pytest.approx(gain_at(freqs, 60), rel=1e-12)
