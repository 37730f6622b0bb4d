from types import SimpleNamespace

import pytest

from boa_phase.network import reference
from boa_phase.search import check_optimum, optimize

GOOD = dict(phase_error_deg=2.2, gain_error=0.135, gain_mean=0.81)


def test_agreeing_figures_pass():
    assert check_optimum.compare(GOOD, dict(GOOD)) == []


def test_a_flipped_phase_difference_fails():
    # phase(VOI) - phase(VOQ) in the cost: the search thinks it is near 2 deg, the network is near 178
    reported = dict(GOOD)
    recomputed = dict(GOOD, phase_error_deg=177.8)
    assert any("phase_error_deg" in m for m in check_optimum.compare(reported, recomputed))


def test_a_best_point_report_fails():
    # the least error over the band instead of the largest
    reported = dict(GOOD, phase_error_deg=0.02, gain_error=0.001)
    messages = check_optimum.compare(reported, GOOD)
    assert len(messages) == 2


@pytest.mark.parametrize("delta, fails", [(0.049, False), (0.051, True), (-0.051, True)])
def test_phase_just_past_the_tolerance(delta, fails):
    reported = dict(GOOD, phase_error_deg=GOOD["phase_error_deg"] + delta)
    assert bool(check_optimum.compare(reported, GOOD)) is fails


@pytest.mark.parametrize("key", ["gain_error", "gain_mean"])
@pytest.mark.parametrize("scale, fails", [(1.0009, False), (1.0011, True), (0.9989, True)])
def test_gains_just_past_the_tolerance(key, scale, fails):
    reported = dict(GOOD, **{key: GOOD[key] * scale})
    assert bool(check_optimum.compare(reported, GOOD)) is fails


@pytest.mark.parametrize("bad", [{}, dict(GOOD, phase_error_deg=float("nan"))])
def test_a_missing_or_garbled_report_fails(bad):
    assert check_optimum.compare(bad, GOOD)


def test_the_returned_point_is_the_lowest_phase_error_in_both_orders():
    class Point:
        def __init__(self, phase):
            self.figures = dict(GOOD, phase_error_deg=phase)

    class Result:
        pass

    for order in (1, -1):
        result = Result()
        result.front = [Point(3.0), Point(1.0)][::order]
        assert check_optimum.returned_point(result).figures["phase_error_deg"] == 1.0
    result.front = []
    with pytest.raises(ValueError):
        check_optimum.returned_point(result)


def run_main(monkeypatch, recomputed):
    # a hand-built search result in place of the 400 evaluations
    point = SimpleNamespace(values={}, figures=dict(GOOD))
    result = SimpleNamespace(front=[point], evaluations=check_optimum.EVALUATIONS)
    monkeypatch.setattr(optimize, "search", lambda *arguments, **options: result)
    monkeypatch.setattr(reference, "figures", lambda *arguments, **options: dict(recomputed))
    return check_optimum.main()


def test_main_fails_and_says_so_when_the_reference_disagrees(monkeypatch, capsys):
    assert run_main(monkeypatch, dict(GOOD, phase_error_deg=177.8)) == 1
    out = capsys.readouterr().out
    assert "check-optimum: the search and the reference disagree" in out
    assert "phase_error_deg: the search reports 2.2, the reference 177.8" in out


def test_main_passes_quietly_when_the_reference_agrees(monkeypatch, capsys):
    assert run_main(monkeypatch, GOOD) == 0
    out = capsys.readouterr().out
    assert "the search and the reference agree" in out and "disagree" not in out
