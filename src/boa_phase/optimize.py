"""Counted, fixed-seed searches over the free values of a topology, and what is done with their results.

pymoo's NSGA-II runs on three objectives (worst phase error, worst gain error and minus
the mean gain) with every free value in log10 scale. Each generation is solved by the
mna solver in one call and turned into objectives by cost() alone. The search stops
after exactly the requested number of evaluations, and ngspice confirms the points.
"""
import csv
import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from pymoo.algorithms.moo.nsga2 import NSGA2
from pymoo.core.problem import Problem

from . import figures, mna, spice
from .study import LIMITS

FIGURES = ("phase_error_deg", "gain_error", "gain_mean")
CONSTRAINTS = ("gain_mean_min", "gain_error_max")

# ngspice against the search, as for every optimum the package reports on ideal elements
PHASE_TOLERANCE = 0.05
GAIN_TOLERANCE = 1e-3
GAIN_ERROR_FLOOR = 1e-3


@dataclass
class Point:
    values: dict
    figures: dict


@dataclass
class Result:
    topology: object
    freqs: object
    load: object
    seed: int
    evaluations: int
    front: list
    population: list
    generations: list
    bounds: dict = None
    constraints: dict = None


def cost(freqs, voi, voq):
    """Objectives of every candidate, shape (n, 3): worst phase error, worst gain error, minus mean gain."""
    phase_error = figures.worst(figures.phase_error_curve(voi, voq))
    gain_error = figures.worst(figures.gain_error_curve(voi, voq))
    gain = figures.gain_mean(freqs, voi, voq)
    return np.column_stack([phase_error, gain_error, -gain])


def _figures(objectives):
    return dict(phase_error_deg=float(objectives[0]), gain_error=float(objectives[1]),
                gain_mean=float(-objectives[2]))


def _bounds(topology, bounds):
    result = dict(topology.bounds)
    for name, pair in (bounds or {}).items():
        if name not in topology.values:
            raise ValueError("bounds name %s, which is no value of %s (%s)"
                             % (name, topology.name, ", ".join(topology.values)))
        try:
            low, high = (float(v) for v in pair)
        except (TypeError, ValueError):
            raise ValueError("the bounds of %s, %r, are not a pair of numbers" % (name, pair))
        if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
            raise ValueError("the bounds of %s, [%g, %g], are not 0 < low < high" % (name, low, high))
        result[name] = (low, high)
    return result


def _constraints(constraints):
    if not constraints:
        return {}
    unknown = [key for key in constraints if key not in CONSTRAINTS]
    if unknown:
        raise ValueError("unknown constraints %s; a search takes %s" % (", ".join(unknown), ", ".join(CONSTRAINTS)))
    result = {}
    for key, value in constraints.items():
        if isinstance(value, (bool, str)) or not isinstance(value, (int, float, np.number)) or not math.isfinite(value):
            raise ValueError("the constraint %s=%r is not a finite number" % (key, value))
        result[key] = float(value)
    return result


def _violation(constraints, objectives):
    """Inequality constraints as pymoo takes them, each <= 0 where met."""
    columns = []
    if "gain_mean_min" in constraints:
        columns.append(constraints["gain_mean_min"] + objectives[:, 2])
    if "gain_error_max" in constraints:
        columns.append(objectives[:, 1] - constraints["gain_error_max"])
    return np.column_stack(columns)


class _Network(Problem):
    """The free values of a topology in log10 scale; every call solves a whole generation."""

    def __init__(self, topology, freqs, load, bounds, constraints):
        self.topology = topology
        self.freqs = freqs
        self.load = load
        # pymoo's Problem has a bounds() method of its own
        self.limits = bounds
        self.constraints = constraints
        self.evaluated = 0
        names = topology.values
        super().__init__(n_var=len(names), n_obj=3, n_ieq_constr=len(constraints),
                         xl=np.log10([bounds[n][0] for n in names]),
                         xu=np.log10([bounds[n][1] for n in names]), elementwise=False)

    def values(self, x):
        # 10 ** log10(low) can land a rounding error below low
        x = np.atleast_2d(x)
        return {name: np.clip(10.0 ** x[:, i], *self.limits[name]) for i, name in enumerate(self.topology.values)}

    def _evaluate(self, x, out, *args, **kwargs):
        voi, voq = mna.voi_voq(self.topology, self.values(x), self.freqs, self.load)
        objectives = cost(self.freqs, voi, voq)
        if objectives.shape != (len(x), 3):
            raise RuntimeError("cost gave shape %s for %d candidates" % (objectives.shape, len(x)))
        self.evaluated += len(x)
        out["F"] = objectives
        if self.constraints:
            out["G"] = _violation(self.constraints, objectives)


def _meets(point, constraints):
    row = point.figures
    return (row["gain_mean"] >= constraints.get("gain_mean_min", -math.inf)
            and row["gain_error"] <= constraints.get("gain_error_max", math.inf))


def _best(objectives, best):
    """Best of each figure so far, from the objectives of one more generation."""
    if len(objectives) == 0:
        return best
    found = dict(phase_error_deg=float(objectives[:, 0].min()), gain_error=float(objectives[:, 1].min()),
                 gain_mean=float(-objectives[:, 2].min()))
    if best is None:
        return found
    return dict(phase_error_deg=min(best["phase_error_deg"], found["phase_error_deg"]),
                gain_error=min(best["gain_error"], found["gain_error"]),
                gain_mean=max(best["gain_mean"], found["gain_mean"]))


def _line(topology, evaluations, best):
    if best is None:
        return "%s: %d evaluations, none meets the constraints yet" % (topology.name, evaluations)
    return ("%s: %d evaluations, best worst phase error %.3f deg, best worst gain error %.4f, best mean gain %.4f"
            % (topology.name, evaluations, best["phase_error_deg"], best["gain_error"], best["gain_mean"]))


def _points(problem, population):
    x, objectives = population.get("X", "F")
    values = problem.values(x)
    points = [Point({name: float(values[name][i]) for name in problem.topology.values}, _figures(objectives[i]))
              for i in range(len(population))]
    return sorted(points, key=lambda point: tuple(point.figures[k] for k in FIGURES[:2]))


def search(topology, freqs, load, bounds=None, evaluations=2000, seed=1, population=40,
           constraints=None, progress=print, start=None):
    """NSGA-II on the mna solver, stopped after exactly `evaluations` candidates.

    A start point (a hand sizing, say) takes the first place of the first population,
    clipped into the bounds; the rest of that population is drawn with the seed.

    With constraints, the bests of the progress lines and of result.generations are
    taken over the candidates that meet them.
    """
    freqs = np.asarray(freqs, dtype=float)
    for name, number in (("evaluations", evaluations), ("population", population), ("seed", seed)):
        if isinstance(number, bool) or int(number) != number:
            raise ValueError("%s %r is not a whole number" % (name, number))
    if population < 4:
        raise ValueError("a population of %d is too small for NSGA-II" % population)
    if evaluations < population:
        raise ValueError("%d evaluations do not fill the first population of %d" % (evaluations, population))
    if seed < 0:
        raise ValueError("seed %d is negative" % seed)
    bounds = _bounds(topology, bounds)
    constraints = _constraints(constraints)

    problem = _Network(topology, freqs, load, bounds, constraints)
    if start is None:
        algorithm = NSGA2(pop_size=int(population))
    else:
        topology.check_values(start)
        first = np.random.default_rng(int(seed)).uniform(problem.xl, problem.xu, size=(int(population), problem.n_var))
        first[0] = np.clip(np.log10([start[name] for name in topology.values]), problem.xl, problem.xu)
        algorithm = NSGA2(pop_size=int(population), sampling=first)
    algorithm.setup(problem, termination=("n_eval", int(evaluations)), seed=int(seed), verbose=False)

    generations = []
    best = None
    while algorithm.has_next():
        offspring = algorithm.ask()
        if offspring is None:
            break

        # the last generation is cut to the evaluations left
        left = int(evaluations) - algorithm.evaluator.n_eval
        if len(offspring) > left:
            offspring = offspring[:left]
        algorithm.evaluator.eval(problem, offspring, algorithm=algorithm)
        algorithm.tell(infills=offspring)

        objectives = offspring.get("F")
        if constraints:
            objectives = objectives[np.all(offspring.get("G") <= 0, axis=1)]
        best = _best(objectives, best)
        generations.append(dict(evaluations=problem.evaluated, **(best or dict.fromkeys(FIGURES))))
        if progress:
            progress(_line(topology, problem.evaluated, best))

    if problem.evaluated != algorithm.evaluator.n_eval:
        raise RuntimeError("the search solved %d candidates and pymoo counted %d"
                           % (problem.evaluated, algorithm.evaluator.n_eval))
    return Result(topology, freqs, load, int(seed), problem.evaluated,
                  _points(problem, algorithm.opt), _points(problem, algorithm.pop), generations,
                  bounds, constraints)


def _unique(points):
    seen, result = set(), []
    for point in points:
        key = tuple(sorted(point.values.items()))
        if key not in seen:
            seen.add(key)
            result.append(point)
    return result


def _lowest_phase(points):
    return min(points, key=lambda point: (point.figures["phase_error_deg"], point.figures["gain_error"],
                                          -point.figures["gain_mean"]))


def _best_text(points):
    if not points:
        return "the result holds no points"
    return ("the best found are a worst phase error of %.3f deg, a worst gain error of %.4f and a mean gain of %.4f "
            "(each the best over %d points)" % (min(p.figures["phase_error_deg"] for p in points),
                                                min(p.figures["gain_error"] for p in points),
                                                max(p.figures["gain_mean"] for p in points), len(points)))


def design_point(result, margin=0.1):
    """The lowest worst phase error among the points that meet every binding row with the margin."""
    if not 0 <= margin < 1:
        raise ValueError("the margin %r is not in [0, 1)" % (margin,))
    phase_limit = LIMITS["phase_error_deg"] * (1 - margin)
    gain_error_limit = LIMITS["gain_error"] * (1 - margin)
    gain_limit = LIMITS["gain_mean"] * (1 + margin)
    points = _unique(result.front + result.population)
    meeting = [p for p in points if p.figures["phase_error_deg"] <= phase_limit
               and p.figures["gain_error"] <= gain_error_limit and p.figures["gain_mean"] >= gain_limit]
    if not meeting:
        raise ValueError("%s: no point meets phase error <= %.3g deg, gain error <= %.4g and mean gain >= %.4g; %s"
                         % (result.topology.name, phase_limit, gain_error_limit, gain_limit, _best_text(points)))
    return _lowest_phase(meeting)


def comparison_point(result):
    """The lowest worst phase error among the points that meet the search's constraints."""
    constraints = result.constraints or {}
    points = _unique(result.front + result.population)
    meeting = [p for p in points if _meets(p, constraints)]
    if not meeting:
        raise ValueError("%s: no point meets the constraints %s; %s"
                         % (result.topology.name, constraints, _best_text(points)))
    return _lowest_phase(meeting)


def _differences(expected, simulated):
    """The figures on which ngspice and the search disagree beyond the tolerances."""
    wrong = []
    if not abs(simulated["phase_error_deg"] - expected["phase_error_deg"]) <= PHASE_TOLERANCE:
        wrong.append("phase_error_deg")
    if not abs(simulated["gain_error"] - expected["gain_error"]) <= GAIN_TOLERANCE * max(abs(expected["gain_error"]), GAIN_ERROR_FLOOR):
        wrong.append("gain_error")
    if not abs(simulated["gain_mean"] - expected["gain_mean"]) <= GAIN_TOLERANCE * abs(expected["gain_mean"]):
        wrong.append("gain_mean")
    return wrong


def confirm(result, folder, points=None):
    """ngspice figures of every point, which must agree with the search's within 0.05 deg and 0.1 %."""
    if points is None:
        points = _unique(result.front + result.population)
    points = list(points)
    if not points:
        raise ValueError("%s: no points to confirm" % result.topology.name)
    if np.ndim(result.load) != 0:
        raise ValueError("%s: the ngspice decks take one load capacitance, and this search ran against a "
                         "per-pin admittance" % result.topology.name)

    for index, point in enumerate(points):
        missing = [key for key in FIGURES if key not in point.figures]
        if missing:
            raise ValueError("%s point %d (%s): the search gave no %s"
                             % (result.topology.name, index, _values_text(point.values), ", ".join(missing)))

    voi, voq = spice.run_batch(result.topology, [p.values for p in points], result.freqs, result.load, folder)
    table = figures.figures(result.freqs, voi, voq)
    simulated = [{key: float(table[key][i]) for key in FIGURES} for i in range(len(points))]

    for index, (point, row) in enumerate(zip(points, simulated)):
        wrong = _differences(point.figures, row)
        if wrong:
            raise ValueError("%s point %d (%s): ngspice and the search differ in %s"
                             % (result.topology.name, index, _values_text(point.values),
                                "; ".join("%s %.6g against %.6g" % (key, row[key], point.figures[key]) for key in wrong)))
    return simulated


def _values_text(values):
    return ", ".join("%s %.6g" % (name, value) for name, value in values.items())


def write_front(result, csv_path, png_path):
    """The front as a CSV table of values and figures, and a scatter of its two errors coloured by mean gain."""
    if not result.front:
        raise ValueError("%s: the front is empty" % result.topology.name)
    names = list(result.topology.values)
    csv_path, png_path = Path(csv_path), Path(png_path)
    csv_path.parent.mkdir(parents=True, exist_ok=True)
    png_path.parent.mkdir(parents=True, exist_ok=True)

    with open(csv_path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(names + list(FIGURES))
        for point in result.front:
            writer.writerow([repr(point.values[n]) for n in names] + [repr(point.figures[k]) for k in FIGURES])

    # no pyplot, so that no GUI backend is touched
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6, 4.5))
    axes = figure.add_subplot()
    phase = [p.figures["phase_error_deg"] for p in result.front]
    gain_error = [p.figures["gain_error"] for p in result.front]
    gain = [p.figures["gain_mean"] for p in result.front]
    dots = axes.scatter(phase, gain_error, c=gain, cmap="viridis", s=18)
    figure.colorbar(dots, ax=axes, label="mean gain at 19.5 GHz")
    axes.set_xlabel("worst phase error (deg)")
    axes.set_ylabel("worst gain error")
    axes.set_title("%s: front after %d evaluations, seed %d" % (result.topology.name, result.evaluations, result.seed))
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path, dpi=120)


def write_sizing(point, topology, path, command, load):
    """A TOML sizing file whose first line says that it was generated, and by which command."""
    topology.check_values(point.values)
    command = str(command)
    if not command.strip() or "\n" in command or "\r" in command:
        raise ValueError("the command %r is not one line" % command)
    missing = [key for key in FIGURES if key not in point.figures]
    if missing:
        raise ValueError("the point has no %s" % ", ".join(missing))

    lines = ["# generated by %s" % command, "",
             "topology = %s" % json.dumps(topology.name), "load_capacitance = %s" % _toml_number(load),
             "", "[values]"]
    lines += ["%s = %s" % (name, _toml_number(point.values[name])) for name in topology.values]
    lines += ["", "[figures]"]
    lines += ["%s = %s" % (key, _toml_number(point.figures[key])) for key in FIGURES]
    text = "\n".join(lines) + "\n"
    tomllib.loads(text)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def _toml_number(value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError("%r cannot go into a sizing file" % value)
    return repr(value)
