import csv
import math
import re
import shutil
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from boa_phase.network import figures, mna, topology
from boa_phase.search import optimize

FREQS_START = figures.frequencies()

ROOT = Path(__file__).resolve().parents[1]
FREQS = figures.frequencies()
LOAD = 90e-15
CENTRE = int(np.flatnonzero(np.isclose(FREQS, figures.CENTRE))[0])
EPS = 1e-6


@pytest.fixture
def folder(request):
    path = ROOT / "build" / "tests" / "optimize" / re.sub(r"\W+", "_", request.node.name)
    if path.exists():
        shutil.rmtree(path)
    return path


# cost

def quadrature(count=1):
    voi = np.ones((count, FREQS.size), complex)
    return voi, 1j * voi


def rotated(degrees):
    return np.exp(1j * np.radians(degrees))


def test_cost_of_ideal_quadrature():
    voi, voq = quadrature(2)
    voi[1] *= 2
    voq[1] *= 2
    result = optimize.cost(FREQS, voi, voq)
    assert result.shape == (2, 3)
    assert np.allclose(result, [[0, 0, -1], [0, 0, -2]], atol=1e-12)


@pytest.mark.parametrize("index", [0, -1])
def test_cost_finds_the_worst_at_either_edge(index):
    voi, voq = quadrature(2)

    # Q leading by 80 deg, and by 100 deg, at one edge only
    voq[0, index] = 1j * rotated(-10)
    voq[1, index] = 1j * rotated(10)
    voq[:, CENTRE] *= 1.1
    result = optimize.cost(FREQS, voi, voq)
    assert result[:, 0] == pytest.approx([10, 10], abs=1e-9)
    assert result[:, 1] == pytest.approx([0.1, 0.1], abs=1e-12)
    assert result[:, 2] == pytest.approx([-1.05, -1.05], abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_cost_takes_the_largest_error_of_either_sign(order):
    voi, voq = quadrature()
    phases, gains = [3.0, -7.0][::order], [0.8, 1.3][::order]
    voq[0, 0] = 1j * gains[0] * rotated(-phases[0])
    voq[0, -1] = 1j * gains[1] * rotated(-phases[1])
    result = optimize.cost(FREQS, voi, voq)
    assert result[0] == pytest.approx([7.0, 0.3, -1.0], abs=1e-9)


def test_cost_takes_q_against_i():
    voi, voq = quadrature()
    voq *= rotated(-5)
    voi[0, 3] *= 0.5
    result = optimize.cost(FREQS, voi, voq)
    assert result[0, 0] == pytest.approx(5.0, abs=1e-9)
    assert result[0, 1] == pytest.approx(1.0, abs=1e-12)


def test_cost_refuses_garbled_voltages():
    voi, voq = quadrature()
    with pytest.raises(ValueError):
        optimize.cost(FREQS, voi, voq[:, :-1])
    bad = voq.copy()
    bad[0, 5] = np.nan
    with pytest.raises(ValueError):
        optimize.cost(FREQS, voi, bad)
    with pytest.raises(ValueError):
        optimize.cost(FREQS + 1e6, voi, voq)


# search

def dominates(a, b):
    first = (a.figures["phase_error_deg"], a.figures["gain_error"], -a.figures["gain_mean"])
    second = (b.figures["phase_error_deg"], b.figures["gain_error"], -b.figures["gain_mean"])
    return all(x <= y for x, y in zip(first, second)) and any(x < y for x, y in zip(first, second))


def counted_search(name, evaluations, seed, **options):
    """A search with every candidate the solver sees counted, and its progress lines."""
    solved, lines = [], []
    solver = mna.voi_voq

    def counting(network, values, freqs, load):
        voi, voq = solver(network, values, freqs, load)
        solved.append(len(voi))
        return voi, voq

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(mna, "voi_voq", counting)
        options.setdefault("refine", 0.0)
        result = optimize.search(topology.get(name), FREQS, LOAD, evaluations=evaluations, seed=seed,
                                 progress=lines.append, **options)
    return result, sum(solved), lines


# 300 and 210 are not whole numbers of generations, so the last one is cut
RUNS = {"ring_hybrid": (300, [40, 80, 120, 160, 200, 240, 280, 300]), "bridge_rc_q": (210, [40, 80, 120, 160, 200, 210])}


@pytest.fixture(scope="module")
def searches():
    result = {}
    for name, (evaluations, _) in RUNS.items():
        result[name] = (counted_search(name, evaluations, 1), counted_search(name, evaluations, 1),
                        counted_search(name, evaluations, 2))
    return result


def key(points):
    return [(tuple(p.values.values()), tuple(p.figures.values())) for p in points]


@pytest.mark.parametrize("name", RUNS)
def test_search_repeats_with_its_seed(searches, name):
    first, again, other = (run[0] for run in searches[name])
    assert key(first.front) == key(again.front)
    assert key(first.population) == key(again.population)
    assert key(first.front) != key(other.front)
    assert first.seed == 1 and other.seed == 2


@pytest.mark.parametrize("name", RUNS)
def test_search_counts_what_it_solved(searches, name):
    evaluations, counts = RUNS[name]
    result, solved, lines = searches[name][0]
    assert solved == evaluations
    assert result.evaluations == evaluations
    assert [row["evaluations"] for row in result.generations] == counts

    # one progress line a generation, with the count so far
    assert len(lines) == len(counts)
    assert [int(re.search(r"(\d+) evaluations", line).group(1)) for line in lines] == counts


@pytest.mark.parametrize("name", RUNS)
def test_search_front_is_inside_the_bounds_and_non_dominated(searches, name):
    result = searches[name][0][0]
    network = topology.get(name)
    assert result.front and len(result.population) == 40
    for point in result.front + result.population:
        assert set(point.values) == set(network.values)
        for value_name, value in point.values.items():
            low, high = network.bounds[value_name]
            assert low <= value <= high
    for a in result.front:
        assert not any(dominates(b, a) for b in result.population)


@pytest.mark.parametrize("name", RUNS)
def test_search_figures_come_from_the_cost_at_the_values(searches, name):
    result = searches[name][0][0]
    network = topology.get(name)
    points = result.front[:5]
    voi, voq = mna.voi_voq(network, {n: np.array([p.values[n] for p in points]) for n in network.values},
                           FREQS, LOAD)
    expected = optimize.cost(FREQS, voi, voq)
    for point, row in zip(points, expected):
        assert point.figures == pytest.approx(dict(phase_error_deg=row[0], gain_error=row[1], gain_mean=-row[2]),
                                              rel=1e-12)


@pytest.mark.parametrize("name", RUNS)
def test_search_bests_never_worsen(searches, name):
    generations = searches[name][0][0].generations
    for before, after in zip(generations, generations[1:]):
        assert after["phase_error_deg"] <= before["phase_error_deg"]
        assert after["gain_error"] <= before["gain_error"]
        assert after["gain_mean"] >= before["gain_mean"]
    front = searches[name][0][0].front
    assert generations[-1]["phase_error_deg"] <= min(p.figures["phase_error_deg"] for p in front)


def test_search_keeps_to_given_bounds():
    result, _, _ = counted_search("ring_hybrid", 120, 1, bounds={"R": (40.0, 60.0), "Raux": (5.0, 6.0)})
    assert result.bounds["R"] == (40.0, 60.0)
    for point in result.population:
        assert 40.0 <= point.values["R"] <= 60.0
        assert 5.0 <= point.values["Raux"] <= 6.0


@pytest.mark.parametrize("options", [
    dict(evaluations=39),
    dict(evaluations=100.5),
    dict(seed=-1),
    dict(bounds={"Rx": (1.0, 2.0)}),
    dict(bounds={"R": (60.0, 40.0)}),
    dict(bounds={"R": (0.0, 40.0)}),
    dict(bounds={"R": "40"}),
    dict(constraints={"gain_min": 0.9}),
    dict(constraints={"gain_mean_min": "0.9"}),
    dict(constraints={"gain_error_max": math.nan}),
])
def test_search_refuses_garbled_options(options):
    with pytest.raises(ValueError):
        optimize.search(topology.get("ring_hybrid"), FREQS, LOAD, **dict(dict(evaluations=80, progress=None), **options))


# chosen points

def point(phase, gain_error, gain, tag=1.0):
    return optimize.Point(dict(R=tag), dict(phase_error_deg=phase, gain_error=gain_error, gain_mean=gain))


def result_of(points, constraints=None):
    return optimize.Result(topology.get("ring_hybrid"), FREQS, LOAD, 1, len(points), [], list(points), [],
                           constraints=constraints)


# with the margin of 0.1 the limits are 3.6 deg, 0.225 and 0.77
DESIGN_CASES = {
    "phase": (lambda d: point(3.6 + d, 0.1, 0.9), point(1.0, 0.1, 0.5, 2.0)),
    "gain_error": (lambda d: point(1.0, 0.225 + d, 0.9), point(2.0, 0.1, 0.9, 2.0)),
    "gain": (lambda d: point(1.0, 0.1, 0.77 - d), point(2.0, 0.1, 0.9, 2.0)),
}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("case", DESIGN_CASES)
def test_design_point_just_inside_and_just_past_each_limit(case, order):
    candidate, other = DESIGN_CASES[case]
    inside = optimize.design_point(result_of([candidate(-EPS), other][::order]))
    assert inside.values["R"] == 1.0
    if case == "phase":
        with pytest.raises(ValueError):
            optimize.design_point(result_of([candidate(EPS), other][::order]))
    else:
        assert optimize.design_point(result_of([candidate(EPS), other][::order])).values["R"] == 2.0


def test_design_point_takes_its_margin():
    candidate = point(3.8, 0.24, 0.72)
    with pytest.raises(ValueError):
        optimize.design_point(result_of([candidate]))
    assert optimize.design_point(result_of([candidate]), margin=0.0) is candidate
    with pytest.raises(ValueError):
        optimize.design_point(result_of([candidate]), margin=1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_no_design_point_names_the_single_point_that_misses_least(order):
    # misses in units of the limits less the margin: 1.4/3.6, 0.175/0.225 and 0.17/0.77
    points = [point(5.0, 0.1, 0.9), point(1.0, 0.4, 0.9, 2.0), point(2.0, 0.2, 0.6, 3.0)][::order]
    with pytest.raises(optimize.NoDesignPoint) as caught:
        optimize.design_point(result_of(points))
    assert caught.value.point.values["R"] == 3.0
    message = str(caught.value)
    assert re.search(r"R 3\b.*2\.000 deg \(met\).*0\.2000 \(met\).*0\.6000 \(misses by 0\.1700\)", message)
    # the best of each figure comes from other points and must not be printed as if it were one point
    assert "1.000 deg" not in message and "0.1000" not in message
    with pytest.raises(optimize.NoDesignPoint, match="no point"):
        optimize.design_point(result_of([]))


@pytest.mark.parametrize("order", [1, -1])
def test_the_shortfall_weighs_each_miss_by_its_limit(order):
    # 0.36 deg of phase is a tenth of its limit, 0.0225 of gain error also a tenth
    phase, gain_error = point(3.6 + 0.36, 0.1, 0.9), point(1.0, 0.225 + 0.0226, 0.9, 2.0)
    pair = [phase, gain_error][::order]
    with pytest.raises(optimize.NoDesignPoint) as caught:
        optimize.design_point(result_of(pair))
    assert caught.value.point.values["R"] == 1.0
    assert optimize.shortfall(phase) == pytest.approx(0.1, rel=1e-9)
    assert optimize.misses(gain_error)["gain_error"] == pytest.approx(0.0226, rel=1e-9)


CONSTRAINTS = dict(gain_mean_min=0.9, gain_error_max=0.1)
COMPARISON_CASES = {
    "gain": lambda d: point(1.0, 0.05, 0.9 - d),
    "gain_error": lambda d: point(1.0, 0.1 + d, 0.95),
}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("case", COMPARISON_CASES)
def test_comparison_point_just_inside_and_just_past_each_constraint(case, order):
    candidate, other = COMPARISON_CASES[case], point(3.0, 0.05, 0.95, 2.0)
    assert optimize.comparison_point(result_of([candidate(-EPS), other][::order], CONSTRAINTS)).values["R"] == 1.0
    assert optimize.comparison_point(result_of([candidate(EPS), other][::order], CONSTRAINTS)).values["R"] == 2.0


def test_comparison_point_without_constraints_and_with_none_met():
    points = [point(3.0, 0.05, 0.95), point(1.0, 0.5, 0.2, 2.0)]
    assert optimize.comparison_point(result_of(points)).values["R"] == 2.0
    with pytest.raises(ValueError, match="no point meets"):
        optimize.comparison_point(result_of(points, dict(gain_mean_min=1.0)))


def test_constrained_search_returns_a_point_that_meets_them():
    constraints = dict(gain_mean_min=0.9, gain_error_max=0.1)
    result, solved, lines = counted_search("ring_hybrid", 200, 1, constraints=constraints)
    assert solved == result.evaluations == 200
    chosen = optimize.comparison_point(result)
    meeting = [p for p in result.front + result.population
               if p.figures["gain_mean"] >= 0.9 and p.figures["gain_error"] <= 0.1]
    assert meeting
    assert chosen.figures["gain_mean"] >= 0.9 and chosen.figures["gain_error"] <= 0.1
    assert chosen.figures["phase_error_deg"] == min(p.figures["phase_error_deg"] for p in meeting)
    assert result.generations[-1]["phase_error_deg"] <= chosen.figures["phase_error_deg"]


# ngspice

def test_confirm_agrees_with_the_search(searches, folder):
    result = searches["ring_hybrid"][0][0]
    points = result.front[:3] + result.population[-2:]
    simulated = optimize.confirm(result, folder, points)
    assert len(simulated) == len(points)
    for row, target in zip(simulated, points):
        assert row["phase_error_deg"] == pytest.approx(target.figures["phase_error_deg"], abs=0.05)
        assert row["gain_mean"] == pytest.approx(target.figures["gain_mean"], rel=1e-3)


def test_confirm_refuses_a_wrong_phase_error(searches, folder):
    result = searches["bridge_rc_q"][0][0]
    good = result.front[0]
    wrong = replace(good, figures=dict(good.figures, phase_error_deg=good.figures["phase_error_deg"] + 0.1))
    with pytest.raises(ValueError, match=r"point 1 .*phase_error_deg"):
        optimize.confirm(result, folder, [good, wrong])


@pytest.mark.parametrize("figure, inside, past", [
    ("phase_error_deg", 1.0 + 0.049, 1.0 + 0.051),
    ("gain_error", 0.1 * (1 + 0.00099), 0.1 * (1 + 0.00101)),
    ("gain_mean", 0.8 * (1 - 0.00099), 0.8 * (1 - 0.00101)),
])
def test_confirm_tolerances_just_inside_and_just_past(figure, inside, past):
    expected = dict(phase_error_deg=1.0, gain_error=0.1, gain_mean=0.8)
    assert optimize._differences(expected, dict(expected, **{figure: inside})) == []
    assert optimize._differences(expected, dict(expected, **{figure: past})) == [figure]
    assert optimize._differences(expected, dict(expected, **{figure: math.nan})) == [figure]


def test_confirm_refuses_what_ngspice_cannot_run(searches, folder):
    result = searches["bridge_rc_q"][0][0]
    with pytest.raises(ValueError, match="admittance"):
        optimize.confirm(replace(result, load=2j * np.pi * FREQS * LOAD), folder, result.front[:1])
    with pytest.raises(ValueError, match="no points"):
        optimize.confirm(result, folder, [])
    with pytest.raises(ValueError, match="gave no gain_mean"):
        optimize.confirm(result, folder, [replace(result.front[0], figures={"phase_error_deg": 1.0, "gain_error": 0.1})])


# files

def test_write_front_reads_back(searches, folder):
    result = searches["ring_hybrid"][0][0]
    optimize.write_front(result, folder / "front.csv", folder / "front.png")
    with open(folder / "front.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == len(result.front)
    for row, target in zip(rows, result.front):
        assert {name: float(row[name]) for name in target.values} == target.values
        assert {name: float(row[name]) for name in target.figures} == target.figures
    assert (folder / "front.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(ValueError, match="front is empty"):
        optimize.write_front(replace(result, front=[]), folder / "empty.csv", folder / "empty.png")


PROBLEM = dict(elements="ideal", band=dict(start=17e9, stop=22e9, points=101, centre=19.5e9),
               load=dict(capacitance=90e-15))


def test_write_sizing_reads_back(searches, folder):
    result = searches["bridge_rc_q"][0][0]
    network = topology.get("bridge_rc_q")
    chosen = result.front[0]
    command = "boa-phase size designs/rc_q.toml"
    optimize.write_sizing(chosen, network, folder / "sizing.toml", command, PROBLEM)
    text = (folder / "sizing.toml").read_text()
    assert text.splitlines()[0] == "# generated by %s" % command
    data = tomllib.loads(text)
    assert data["topology"] == "bridge_rc_q" and data["elements"] == "ideal"
    assert data["band"] == PROBLEM["band"] and data["load"] == PROBLEM["load"]
    assert data["values"] == chosen.values
    assert data["figures"] == chosen.figures
    name, problem, values, stated = optimize.read_sizing(folder / "sizing.toml")
    assert (name, problem, values, stated) == ("bridge_rc_q", PROBLEM, chosen.values, chosen.figures)


def test_a_touchstone_load_is_recorded_with_its_port(searches, folder):
    chosen = searches["bridge_rc_q"][0][0].front[0]
    problem = dict(PROBLEM, load=dict(touchstone="../tests/cases/problems/load_45f_differential.s1p",
                                      port="differential"),
                   band=dict(start=24e9, stop=30e9, points=61, centre=27e9))
    optimize.write_sizing(chosen, topology.get("bridge_rc_q"), folder / "sizing.toml", "boa-phase size", problem)
    assert optimize.read_sizing(folder / "sizing.toml")[1] == problem


@pytest.mark.parametrize("change", [
    dict(elements="real"),
    dict(band=dict(start=17e9, stop=22e9, points=101)),
    dict(band=dict(start=17e9, stop=22e9, points=101, centre=19.52e9)),
    dict(band=dict(start=17e9, stop=22e9, points=100, centre=19.5e9)),
    dict(load=dict(capacitance=90e-15, port="pin")),
    dict(load=dict(touchstone="x.s1p")),
    dict(load=dict(touchstone="x.s1p", port="single")),
    dict(load=dict(capacitance=-90e-15)),
    dict(load=dict(capacitance=math.inf)),
], ids=["elements", "no_centre", "centre_off_grid", "even_points", "port_with_capacitance", "no_port", "bad_port",
        "negative_load", "infinite_load"])
def test_write_sizing_refuses_a_garbled_problem(searches, folder, change):
    chosen = searches["bridge_rc_q"][0][0].front[0]
    with pytest.raises(ValueError):
        optimize.write_sizing(chosen, topology.get("bridge_rc_q"), folder / "bad.toml", "boa-phase size",
                              dict(PROBLEM, **change))
    assert not (folder / "bad.toml").exists()


def test_write_sizing_refuses_garbled_input(searches, folder):
    network = topology.get("bridge_rc_q")
    chosen = searches["bridge_rc_q"][0][0].front[0]
    for bad in (replace(chosen, values={k: v for k, v in chosen.values.items() if k != "R"}),
                replace(chosen, figures={"phase_error_deg": 1.0}),
                replace(chosen, figures=dict(chosen.figures, gain_mean=math.inf))):
        with pytest.raises(ValueError):
            optimize.write_sizing(bad, network, folder / "bad.toml", "boa-phase size", PROBLEM)
    with pytest.raises(ValueError):
        optimize.write_sizing(chosen, network, folder / "bad.toml", "boa-phase size\nrm -rf", PROBLEM)
    assert not (folder / "bad.toml").exists()


@pytest.mark.parametrize("text, word", [
    ("", "topology is missing"),
    ("topology = \"ring\"\nelements = \"ideal\"\n", "band is missing"),
    ("topology = 1\n[[x]]\n", "unknown keys x"),
    ("not toml =", "not TOML"),
])
def test_read_sizing_refuses_a_garbled_file(tmp_path, text, word):
    path = tmp_path / "bad.sizing.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=word):
        optimize.read_sizing(path)
    with pytest.raises(ValueError, match="cannot read"):
        optimize.read_sizing(tmp_path / "missing.sizing.toml")


def test_a_start_point_is_evaluated_first_and_never_lost():
    network = topology.get("ring_hybrid")
    start = topology.example_values(network)
    start_figures = optimize.cost(FREQS_START, *mna.voi_voq(network, start, FREQS_START, 90e-15))[0]
    result = optimize.search(network, FREQS_START, 90e-15, evaluations=120, seed=1, start=start, progress=None)
    assert result.evaluations == 120
    # the front holds the start or a point at least as good on the phase error
    assert min(p.figures["phase_error_deg"] for p in result.front) <= start_figures[0] + 1e-12
    again = optimize.search(network, FREQS_START, 90e-15, evaluations=120, seed=1, start=start, progress=None)
    assert [p.values for p in again.front] == [p.values for p in result.front]


def test_a_garbled_start_fails():
    network = topology.get("ring_hybrid")
    with pytest.raises(ValueError):
        optimize.search(network, FREQS_START, 90e-15, evaluations=120, start=dict(R=-1.0), progress=None)


# constraints and refinement

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("column, inside, past", [
    ("gain_mean_min", [1.0, 0.05, -(0.77 + 1e-9)], [1.0, 0.05, -(0.77 - 1e-9)]),
    ("gain_error_max", [1.0, 0.225 - 1e-9, -0.9], [1.0, 0.225 + 1e-9, -0.9]),
])
def test_violation_just_inside_and_just_past_each_constraint(column, inside, past, order):
    constraints = optimize.limit_constraints()
    assert constraints == dict(gain_error_max=pytest.approx(0.225), gain_mean_min=pytest.approx(0.77))
    rows = np.array([inside, past][::order])
    violation = optimize._violation(constraints, rows)
    index = ["gain_mean_min", "gain_error_max"].index(column)
    met = violation[:, index] <= 0
    assert list(met) == [True, False][::order]
    # the other constraint is met by both rows
    assert np.all(violation[:, 1 - index] <= 0)


def test_violation_reads_each_constraint_from_its_own_figure():
    constraints = dict(gain_mean_min=0.8, gain_error_max=0.1)
    # a gain error of 0.5 with a mean gain of 0.9 violates the gain-error constraint only
    violation = optimize._violation(constraints, np.array([[1.0, 0.5, -0.9]]))
    assert violation[0, 0] <= 0 < violation[0, 1]
    violation = optimize._violation(constraints, np.array([[1.0, 0.05, -0.5]]))
    assert violation[0, 1] <= 0 < violation[0, 0]


@pytest.fixture(scope="module")
def refined():
    lines = []
    constraints = optimize.limit_constraints()
    result = optimize.search(topology.get("ring_hybrid"), FREQS, LOAD, evaluations=800, seed=1,
                             constraints=constraints, progress=lines.append)
    return result, lines, constraints


def test_the_refinement_stays_inside_the_count(refined):
    result, lines, _ = refined
    assert result.evaluations == 800
    assert result.generations[-1]["evaluations"] == 600
    assert 1 <= len(result.refined) <= optimize.REFINE_STARTS
    assert any("refinement 1 of" in line for line in lines)
    assert int(re.search(r"(\d+) evaluations", lines[-1]).group(1)) == 800


def test_the_refinement_is_no_worse_than_its_starts_and_meets_the_constraints(refined):
    result, _, constraints = refined
    starts = optimize._starts(result.front + result.population, constraints, optimize.REFINE_STARTS)
    assert all(optimize._excess(constraints, p) == 0 for p in starts)
    for start, found in zip(starts, result.refined):
        assert optimize._excess(constraints, found) == 0
        assert found.figures["phase_error_deg"] <= start.figures["phase_error_deg"]
    best = min(p.figures["phase_error_deg"] for p in result.refined)
    assert best < min(p.figures["phase_error_deg"] for p in starts)
    chosen = optimize.comparison_point(result)
    assert chosen.figures["phase_error_deg"] == best


def test_the_refined_figures_come_from_the_cost_at_their_values(refined):
    result, _, _ = refined
    network = topology.get("ring_hybrid")
    for found in result.refined:
        voi, voq = mna.voi_voq(network, found.values, FREQS, LOAD)
        row = optimize.cost(FREQS, voi, voq)[0]
        assert found.figures == pytest.approx(dict(phase_error_deg=row[0], gain_error=row[1], gain_mean=-row[2]),
                                              rel=1e-12)


def test_a_refined_search_repeats_with_its_seed(refined):
    result, _, constraints = refined
    again = optimize.search(topology.get("ring_hybrid"), FREQS, LOAD, evaluations=800, seed=1,
                            constraints=constraints, progress=None)
    assert [p.values for p in again.refined] == [p.values for p in result.refined]


def test_starts_fall_back_to_the_least_violation():
    constraints = dict(gain_mean_min=0.9, gain_error_max=0.1)
    points = [point(1.0, 0.3, 0.9, 1.0), point(2.0, 0.12, 0.9, 2.0), point(0.5, 0.5, 0.5, 3.0)]
    for order in (1, -1):
        assert [p.values["R"] for p in optimize._starts(points[::order], constraints, 2)] == [2.0, 1.0]


@pytest.mark.parametrize("refine", [-0.1, 1.0])
def test_a_refinement_share_outside_its_range_fails(refine):
    with pytest.raises(ValueError, match="refinement share"):
        optimize.search(topology.get("ring_hybrid"), FREQS, LOAD, evaluations=200, refine=refine, progress=None)


@pytest.mark.parametrize("order", [1, -1])
def test_the_stretch_row_comes_first_where_asked(order):
    # both meet the binding rows with margin; only the second meets gain error 0.17, just inside it
    points = [point(1.0, 0.20, 0.9, 1.0), point(2.0, 0.17, 0.9, 2.0)][::order]
    assert optimize.design_point(result_of(points)).values["R"] == 1.0
    assert optimize.design_point(result_of(points), stretch=True).values["R"] == 2.0
    past = [point(1.0, 0.20, 0.9, 1.0), point(2.0, 0.1701, 0.9, 2.0)][::order]
    assert optimize.design_point(result_of(past), stretch=True).values["R"] == 1.0
