import numpy as np
import pytest

from boa_phase.network import figures, topology
from boa_phase.studies import study

FREQS = figures.frequencies()

# made-up factors, unequal so that a swapped R and C factor shows
FACTORS = {
    "a": dict(temp=27.0, res="typ", cap="typ", r=1.0, c=1.0),
    "b": dict(temp=-40.0, res="bcs", cap="wcs", r=0.8, c=1.3),
    "c": dict(temp=125.0, res="wcs", cap="bcs", r=1.2, c=0.7),
}


def test_corners_scale_r_and_c_and_leave_l():
    net = topology.get("ring_raux")
    flat, names = study.at_corners(net, dict(R=[100.0, 50.0], C=[1e-13, 2e-13], L=[1e-10, 1e-10],
                                             Raux=[10.0, 20.0]), FACTORS)
    assert names == ["a", "b", "c"]
    assert np.allclose(flat["R"], [100, 80, 120, 50, 40, 60])
    assert np.allclose(flat["Raux"], [10, 8, 12, 20, 16, 24])
    assert np.allclose(flat["C"], [1e-13, 1.3e-13, 0.7e-13, 2e-13, 2.6e-13, 1.4e-13])
    assert np.allclose(flat["L"], 1e-10)


def test_corner_figures_are_the_figures_at_each_corner():
    net = topology.get("bridge")
    values = topology.bridge_values()
    result = study.corner_figures(net, {k: [v] for k, v in values.items()}, FREQS, FACTORS)
    scaled = dict(values, R=values["R"] * 0.8, C=values["C"] * 1.3)
    from boa_phase.network import mna
    voi, voq = mna.voi_voq(net, scaled, FREQS, study.LOAD)
    alone = figures.figures(FREQS, voi, voq)
    assert result["phase_error_deg"][0, 1] == pytest.approx(float(alone["phase_error_deg"][0]), rel=1e-12)
    assert result["gain_mean"][0, 1] == pytest.approx(float(alone["gain_mean"][0]), rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_score_takes_the_worst_corner_and_the_worse_figure(order):
    phase = np.array([[1.0, 3.0]])[:, ::order]
    gain = np.array([[0.1, 0.2]])[:, ::order]
    result = dict(phase_error_deg=phase, gain_error=gain, gain_mean=np.array([[0.9, 0.8]]))
    assert study.score(result)[0] == pytest.approx(max(3.0 / 4, 0.2 / 0.25))
    result["gain_error"] = np.array([[0.24, 0.1]])[:, ::order]
    assert study.score(result)[0] == pytest.approx(0.96)


def test_score_charges_a_mean_gain_below_0_7_at_any_corner():
    base = dict(phase_error_deg=np.array([[1.0, 1.0]]), gain_error=np.array([[0.1, 0.1]]))
    fine = study.score(dict(base, gain_mean=np.array([[0.9, 0.7]])))[0]
    short = study.score(dict(base, gain_mean=np.array([[0.9, 0.69]])))[0]
    assert short > fine


@pytest.mark.parametrize("row, expected", [
    (dict(phase_error_deg=4.0, gain_error=0.25, gain_mean=0.7), True),
    (dict(phase_error_deg=4.01, gain_error=0.25, gain_mean=0.7), False),
    (dict(phase_error_deg=4.0, gain_error=0.2501, gain_mean=0.7), False),
    (dict(phase_error_deg=4.0, gain_error=0.25, gain_mean=0.6999), False),
])
def test_meets_each_limit_just_past_it(row, expected):
    assert study.meets(row) is expected


def test_worst_over_corners_in_both_orders():
    first = dict(phase_error_deg=1.0, gain_error=0.3, gain_mean=0.9)
    second = dict(phase_error_deg=2.0, gain_error=0.1, gain_mean=0.8)
    for table in ({"a": first, "b": second}, {"b": second, "a": first}):
        assert study.worst_over(table) == dict(phase_error_deg=2.0, gain_error=0.3, gain_mean=0.8)


def test_recentring_is_counted_repeatable_and_no_worse():
    net = topology.get("bridge")
    start = topology.bridge_values()
    first = study.recentre(net, start, FREQS, FACTORS, evaluations=140, seed=3)
    second = study.recentre(net, start, FREQS, FACTORS, evaluations=140, seed=3)
    assert first == second
    values, best, used = first
    assert used <= 141
    begin = study.score(study.corner_figures(net, {k: [v] for k, v in start.items()}, FREQS, FACTORS))[0]
    assert best <= begin
    for name, value in values.items():
        low, high = net.bounds[name]
        assert low <= value <= high


def test_the_other_reading_exchanges_both_pairs():
    net = topology.get("ring_hybrid")
    other = study.swapped(net.published)
    assert (other["C1"], other["C2"], other["L1"], other["L2"]) == (240e-15, 190e-15, 200e-12, 120e-12)
    assert other["R"] == 95.0 and other["Raux"] == 50.0


ROW = dict(phase_error_deg=2.0, gain_error=0.1, gain_mean=0.8)


@pytest.mark.parametrize("change, expected", [
    (dict(phase_error_deg=2.0 + 0.049), True),
    (dict(phase_error_deg=2.0 - 0.051), False),
    (dict(gain_error=0.1 * 1.00099), True),
    (dict(gain_error=0.1 * 1.00101), False),
    (dict(gain_mean=0.8 * 0.99901), True),
    (dict(gain_mean=0.8 * 0.99899), False),
], ids=["phase_inside", "phase_outside", "gain_error_inside", "gain_error_outside", "gain_inside", "gain_outside"])
def test_the_agreement_rule_just_inside_and_outside(change, expected):
    # the gain tolerances are fractions of the second row, the reference
    assert study.agrees(dict(ROW, **change), ROW) is expected


@pytest.mark.parametrize("phase, expected", [(2.049, True), (2.051, False)])
def test_the_phase_rule_holds_in_both_orders(phase, expected):
    other = dict(ROW, phase_error_deg=phase)
    assert study.agrees(other, ROW) is expected and study.agrees(ROW, other) is expected


def test_the_agreement_rule_has_a_floor_for_a_small_gain_error():
    small = dict(ROW, gain_error=1e-5)
    assert study.agrees(dict(small, gain_error=1e-5 + 0.99e-6), small)
    assert not study.agrees(dict(small, gain_error=1e-5 + 1.01e-6), small)


@pytest.mark.parametrize("name, row, expected", [
    ("ring_rs", dict(phase_error_deg=1.99, gain_error=0.129, gain_mean=0.56 * 1.149), [True, True, True]),
    ("ring_rs", dict(phase_error_deg=2.0, gain_error=0.13, gain_mean=0.56 * 1.151), [False, False, False]),
    ("ring_asym", dict(phase_error_deg=5.4 * 0.851, gain_error=0.28 * 1.151, gain_mean=1.13), [True, False, True]),
])
def test_published_figures_count_by_their_own_rule(name, row, expected):
    hits = study.reproduced(topology.get(name), row)
    assert [hits[key] for key in study.FIGURES] == expected


def test_inductor_loss_is_w_l_over_q_in_series_with_every_l():
    net = topology.get("ring_asym")
    lossy, values = study.with_inductor_loss(net, net.published, 10.0)
    w = 2 * np.pi * figures.CENTRE
    assert values["RlossL1"] == pytest.approx(w * 550e-12 / 10.0, rel=1e-12)
    assert values["RlossL2"] == pytest.approx(w * 225e-12 / 10.0, rel=1e-12)
    assert len(lossy.elements) == len(net.elements) + 2
    from boa_phase.network import mna
    ideal = mna.voi_voq(net, net.published, FREQS, study.LOAD)[0]
    lossy_voi = mna.voi_voq(lossy, values, FREQS, study.LOAD)[0]
    assert not np.allclose(ideal, lossy_voi)
    same, untouched = study.with_inductor_loss(net, net.published, None)
    assert same is net and untouched == net.published


@pytest.mark.parametrize("order", [1, -1])
def test_rank_puts_the_stretch_row_first_then_the_phase_error(order):
    entries = [dict(name="a", worst=dict(phase_error_deg=1.0, gain_error=0.18)),
               dict(name="b", worst=dict(phase_error_deg=2.0, gain_error=0.16)),
               dict(name="c", worst=dict(phase_error_deg=1.5, gain_error=0.17))][::order]
    assert [entry["name"] for entry in sorted(entries, key=study.rank)] == ["c", "b", "a"]
