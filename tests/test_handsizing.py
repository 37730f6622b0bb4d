import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from boa_phase.network import batchrun, figures, mna, spice, topology
from boa_phase.search import optimize
from boa_phase.studies import convergence, handsizing

ROOT = Path(__file__).resolve().parents[1]
FREQS = figures.frequencies()
LOAD = 90e-15
LIMITS = dict(gain_mean_min=0.9, gain_error_max=0.2)


@pytest.fixture
def folder(request):
    path = ROOT / "build" / "tests" / "handsizing" / re.sub(r"\W+", "_", request.node.name)
    if path.exists():
        shutil.rmtree(path)
    return path


@pytest.fixture
def counted(monkeypatch):
    """Every batch that reaches batchrun.run_batch, as its list of candidates."""
    calls = []
    original = batchrun.run_batch

    def run_batch(net, candidates, *arguments, **options):
        calls.append(list(candidates))
        return original(net, candidates, *arguments, **options)

    monkeypatch.setattr(batchrun, "run_batch", run_batch)
    return calls


def row(phase, gain_error, gain):
    return dict(phase_error_deg=phase, gain_error=gain_error, gain_mean=gain)


# sweep

def test_the_sweep_uses_exactly_n_evaluations_and_repeats(folder, counted):
    net = topology.get("ring_hybrid")
    first = handsizing.sweep(net, net.published, FREQS, 33, folder / "first")
    assert [len(batch) for batch in counted] == [1, 11, 11, 10]
    assert first.evaluations == 33 and first.batches == 4
    assert sorted(p.name for p in (folder / "first").iterdir()) == ["batch%04d" % i for i in range(4)]

    second = handsizing.sweep(net, net.published, FREQS, 33, folder / "second")
    assert second.values == first.values
    assert second.figures == first.figures
    assert first.moves > 0


def test_the_sweep_keeps_its_constraints_and_never_loses_phase(folder, counted):
    net = topology.get("ring_hybrid")
    result = handsizing.sweep(net, net.published, FREQS, 45, folder)
    start = result.start_figures
    assert result.figures["gain_mean"] >= start["gain_mean"]
    assert result.figures["gain_error"] <= start["gain_error"]
    assert result.figures["phase_error_deg"] < start["phase_error_deg"]

    # the figures belong to the values returned
    voi, voq = mna.voi_voq(net, {n: [v] for n, v in result.values.items()}, FREQS, LOAD)
    again = figures.figures(FREQS, voi, voq)
    assert float(again["phase_error_deg"][0]) == pytest.approx(result.figures["phase_error_deg"], abs=1e-6)
    assert float(again["gain_error"][0]) == pytest.approx(result.figures["gain_error"], rel=1e-6)

    for batch in counted:
        for candidate in batch:
            for name, value in candidate.items():
                low, high = net.bounds[name]
                assert low <= value <= high


def test_a_sweep_that_cannot_move_keeps_the_start(folder):
    # every single-value move of the symmetric sizing trades gain or gain error for phase
    net = topology.get("bridge")
    start = topology.bridge_values()
    result = handsizing.sweep(net, start, FREQS, 12, folder)
    assert result.moves == 0
    assert result.values == pytest.approx(start)
    assert result.figures == result.start_figures


def test_a_sweep_of_one_evaluation_is_the_start(folder, counted):
    net = topology.get("ring_raux")
    result = handsizing.sweep(net, net.published, FREQS, 1, folder)
    assert [len(batch) for batch in counted] == [1]
    assert result.values == net.published


# grid

@pytest.mark.parametrize("value, bounds", [(100.0, (10.0, 500.0)), (12.0, (10.0, 500.0)),
                                           (480.0, (10.0, 500.0)), (10.0, (10.0, 500.0)), (500.0, (10.0, 500.0))])
def test_the_grid_stays_inside_the_bounds(value, bounds):
    points = handsizing.grid(value, bounds, 2.0, 11)
    assert len(points) == 11
    assert all(bounds[0] <= p <= bounds[1] for p in points)
    assert points == sorted(points) and len(set(points)) == 11
    assert points[0] == pytest.approx(max(bounds[0], value / 2))
    assert points[-1] == pytest.approx(min(bounds[1], value * 2))
    steps = np.diff(np.log(points))
    assert np.allclose(steps, steps[0])


def test_an_unclipped_grid_holds_the_value_at_its_centre():
    points = handsizing.grid(100.0, (10.0, 500.0), 2.0, 11)
    assert points[5] == pytest.approx(100.0)


def test_a_cut_grid_has_the_points_left():
    assert len(handsizing.grid(100.0, (10.0, 500.0), 2.0, 4)) == 4
    assert handsizing.grid(100.0, (10.0, 500.0), 2.0, 1) == pytest.approx([100.0])


@pytest.mark.parametrize("value, span", [(9.99, 2.0), (500.01, 2.0), (100.0, 1.0)])
def test_a_grid_outside_the_bounds_or_without_span_fails(value, span):
    with pytest.raises(ValueError):
        handsizing.grid(value, (10.0, 500.0), span, 11)


# choice within a sweep

@pytest.mark.parametrize("order", [1, -1])
def test_the_lower_phase_error_is_kept_in_either_order(order):
    rows = [(1.0, row(3.0, 0.1, 1.0)), (2.0, row(2.0, 0.15, 0.95))][::order]
    chosen = handsizing.choose(row(5.0, 0.2, 0.9), rows, LIMITS)
    assert chosen[0] == 2.0


@pytest.mark.parametrize("figures_of, kept", [
    (row(1.0, 0.2, 0.9), True),
    (row(1.0, 0.2 + 1e-9, 0.95), False),
    (row(1.0, 0.1, 0.9 - 1e-9), False),
])
def test_the_limits_hold_just_past_each(figures_of, kept):
    chosen = handsizing.choose(row(5.0, 0.2, 0.9), [(1.0, figures_of)], LIMITS)
    assert (chosen is not None) is kept


@pytest.mark.parametrize("order", [1, -1])
def test_a_current_value_past_the_limits_moves_to_the_row_that_misses_least(order):
    # the current value misses the gain error by 0.1 (half the limit); the rows miss by 0.05 and 0.02
    current = row(1.0, 0.3, 0.95)
    rows = [(1.0, row(0.5, 0.25, 0.95)), (2.0, row(3.0, 0.22, 0.95))][::order]
    assert handsizing.choose(current, rows, LIMITS)[0] == 2.0
    assert handsizing.excess(current, LIMITS) == pytest.approx(0.5)


def test_a_current_value_past_the_limits_stays_where_no_row_misses_less():
    current = row(1.0, 0.3, 0.95)
    assert handsizing.choose(current, [(1.0, row(0.5, 0.3, 0.95)), (2.0, row(0.1, 0.35, 0.95))], LIMITS) is None


def test_a_point_past_a_limit_loses_to_a_worse_phase_that_meets_it():
    rows = [(1.0, row(1.0, 0.3, 1.0)), (2.0, row(4.0, 0.1, 1.0))]
    assert handsizing.choose(row(5.0, 0.2, 0.9), rows, LIMITS)[0] == 2.0


@pytest.mark.parametrize("phase", [5.0, 5.0 - 1e-9, 6.0])
def test_no_move_without_a_lower_phase_error(phase):
    assert handsizing.choose(row(5.0, 0.2, 0.9), [(1.0, row(phase, 0.1, 1.0))], LIMITS) is None


# verdict

HAND = row(3.0, 0.2, 0.9)
SWEEP = row(2.0, 0.15, 0.95)


def test_better_on_both_errors_at_equal_gain_beats():
    optimum = row(1.5, 0.1, 0.95)
    assert handsizing.verdict(optimum, [("sizing 1", HAND), ("the sweep", SWEEP)]) == handsizing.BEATS


def test_better_phase_but_worse_gain_error_does_not_beat():
    optimum = row(1.5, 0.16, 0.95)
    text = handsizing.verdict(optimum, [("sizing 1", HAND), ("the sweep", SWEEP)])
    assert text.startswith("does not beat the sweep: worst gain error 0.1600 against 0.1500 (+0.0100)")
    assert "sizing 1" not in text


def test_better_on_both_errors_at_lower_gain_does_not_beat():
    optimum = row(1.5, 0.1, 0.95 - 1e-6)
    text = handsizing.verdict(optimum, [("sizing 1", HAND), ("the sweep", SWEEP)])
    assert "does not beat the sweep: mean gain" in text and "sizing 1" not in text


def test_an_equal_error_does_not_beat():
    assert not handsizing.beats(row(2.0, 0.1, 1.0), SWEEP)
    assert not handsizing.beats(row(1.0, 0.15, 1.0), SWEEP)


@pytest.mark.parametrize("order", [1, -1])
def test_the_verdict_holds_against_the_stronger_hand_in_either_order(order):
    # beats sizing 1 but not the sweep, whichever comes first
    hands = [("sizing 1", HAND), ("the sweep", SWEEP)][::order]
    text = handsizing.verdict(row(2.5, 0.12, 0.95), hands)
    assert text.startswith("does not beat the sweep: worst phase error 2.500 against 2.000 deg (+0.500 deg)")
    assert handsizing.verdict(row(1.0, 0.1, 0.95), hands) == handsizing.BEATS


def test_a_search_without_a_point_has_no_optimum():
    assert handsizing.verdict(None, [("sizing 1", HAND)]).startswith("no optimum")


def test_a_verdict_without_hands_fails():
    with pytest.raises(ValueError):
        handsizing.verdict(row(1.0, 0.1, 1.0), [])


# comparison and report

def test_a_small_comparison_reports_every_sizing(folder):
    result = handsizing.compare("bridge_rc_q", FREQS, 45, 1, folder, progress=None)
    assert result.sweep.evaluations == 45
    assert result.start_label.startswith("centre of the bounds")
    text = handsizing.report([result], "python -m boa_phase.studies.handsizing --evaluations 45", 45, 1, 2)
    first = text.splitlines()[0]
    assert "Generated by `python -m boa_phase.studies.handsizing --evaluations 45`" in first
    table = [line for line in text.splitlines() if line.startswith("| bridge_rc_q |") and line.count(" | ") == 6]
    assert len(table) == 3
    assert table[2].split(" | ")[-1].strip(" |")


# garbled input

def test_an_unknown_topology_fails(folder):
    with pytest.raises(KeyError):
        handsizing.compare("nonesuch", FREQS, 45, 1, folder, progress=None)


@pytest.mark.parametrize("evaluations", [0, -3, 1.5, True, "33"])
def test_an_evaluation_count_below_one_or_not_whole_fails(folder, evaluations):
    net = topology.get("ring_raux")
    with pytest.raises(ValueError):
        handsizing.sweep(net, net.published, FREQS, evaluations, folder)


def test_a_start_outside_the_bounds_fails(folder):
    net = topology.get("ring_raux")
    with pytest.raises(ValueError):
        handsizing.sweep(net, dict(net.published, Raux=500.0), FREQS, 12, folder)


def test_the_command_refuses_garbled_arguments(tmp_path):
    out = tmp_path / "hand-sizing.md"
    with pytest.raises(SystemExit):
        handsizing.main(["--topology", "nonesuch", "--out", str(out)])
    assert handsizing.main(["--evaluations", "0", "--topology", "ring_raux", "--out", str(out)]) == 1
    assert not out.exists()


# convergence

@pytest.mark.parametrize("order", [1, -1])
def test_the_smallest_budget_within_the_tolerance_in_either_order(order):
    bests = dict(list({200: 3.0, 400: 2.11, 800: 2.09, 1000: 2.05}.items())[::order])
    assert convergence.smallest_within(bests, 2.0) == 800


def test_a_budget_just_past_the_tolerance_is_not_within():
    assert convergence.smallest_within({200: 2.1 + 1e-9, 400: 2.1}, 2.0) == 400
    assert convergence.smallest_within({200: 2.5}, 2.0) is None


def test_a_budget_below_the_target_is_within():
    assert convergence.smallest_within({200: 1.5}, 2.0) == 200


@pytest.mark.parametrize("bests, target", [({}, 2.0), ({200: math.nan}, 2.0), ({0: 2.0}, 2.0),
                                           ({200: 2.0}, math.inf)])
def test_garbled_budgets_fail(bests, target):
    with pytest.raises(ValueError):
        convergence.smallest_within(bests, target)


WITH_MARGIN = dict(gain_mean_min=0.77, gain_error_max=0.225)


@pytest.mark.parametrize("order", [1, -1])
def test_the_best_point_meets_the_constraints_and_comes_from_anywhere_in_either_order(order):
    low = optimize.Point(dict(R=1.0), row(1.0, 0.2, 0.8))
    high = optimize.Point(dict(R=2.0), row(2.0, 0.1, 0.9))
    outside = optimize.Point(dict(R=3.0), row(0.5, 0.3, 0.9))
    refined = optimize.Point(dict(R=4.0), row(0.9, 0.2, 0.8))
    result = SimpleNamespace(front=[high, outside][::order], population=[low, high][::order], refined=[],
                             topology=topology.get("ring_raux"), evaluations=40, constraints=WITH_MARGIN)
    assert convergence.best_point(result) is low
    result.refined = [refined]
    assert convergence.best_point(result) is refined


def test_a_search_without_points_has_no_best():
    result = SimpleNamespace(front=[], population=[], refined=[], topology=topology.get("ring_raux"),
                             evaluations=40, constraints=WITH_MARGIN)
    with pytest.raises(ValueError):
        convergence.best_point(result)


@pytest.mark.parametrize("never, says, cells", [
    (False, "Every seed came within 0.1 deg of P*, at budgets of 4000, 4000 and 4000",
     "| 4000 | 4000 | 4000 |"),
    (True, "Seed 3 never came within 0.1 deg of P* in up to 10000 evaluations and ends 0.50 deg",
     "| 4000 | 4000 | none up to 10000 |"),
])
def test_the_convergence_report_reads_its_table(never, says, cells):
    target = optimize.Point(dict(R=95.0), row(0.1, 0.3, 0.9))
    bests = {seed: {budget: 0.1 + 350.0 / budget for budget in convergence.BUDGETS} for seed in convergence.SEEDS}
    if never:
        bests[3] = {budget: 0.6 for budget in convergence.BUDGETS}
    seconds = {(seed, budget): 0.1 for seed in convergence.SEEDS for budget in convergence.BUDGETS}
    text = convergence.report(target, row(0.1, 0.3, 0.9), bests, seconds, dict(long=1.0, confirm=0.1), 2,
                              "python -m boa_phase.studies.convergence")
    assert text.splitlines()[0].startswith("<!-- Generated by `python -m boa_phase.studies.convergence`")
    assert says in text
    assert "| smallest budget within 0.1 deg of P* " + cells in text
