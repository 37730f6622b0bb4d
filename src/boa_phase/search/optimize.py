"""Counted, fixed-seed searches over the free values of a topology, and what is done with their results.

pymoo's NSGA-II runs on three objectives (worst phase error, worst gain error and minus
the mean gain) with every free value in log10 scale, and the limits enter it as
constraints, so that the population is spent on usable points. The best feasible points
are then refined from several starts by scipy's Nelder-Mead on the worst phase error,
with the constraints as penalties. Every candidate is solved by the mna solver and
counted, the search never goes past the requested number of evaluations, and
ngspice confirms the points.
"""
import csv
import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from pymoo.algorithms.moo.nsga2 import NSGA2
from pymoo.core.problem import Problem
from scipy.optimize import minimize

from boa_phase.network import batchrun, figures, mna
from boa_phase.search.limits import LIMITS, STRETCH_GAIN_ERROR

FIGURES = ("phase_error_deg", "gain_error", "gain_mean")
CONSTRAINTS = ("gain_mean_min", "gain_error_max", "area_max")

# the margin that a design point keeps to every limit, as a fraction of the limit
MARGIN = 0.1

# share of the evaluations left to the local refinement, and its starts
REFINE_SHARE = 0.25
REFINE_STARTS = 3
# first simplex of Nelder-Mead: a tenth of a decade on each value
SIMPLEX_STEP = 0.1
# deg of penalty for a violation of one whole limit
PENALTY = 100.0

# ngspice against the search, as for every optimum the package reports on ideal elements
PHASE_TOLERANCE = 0.05
GAIN_TOLERANCE = 1e-3
GAIN_ERROR_FLOOR = 1e-3


def limit_constraints(margin=MARGIN):
    """The limits of the specification less the margin, as the search's constraints."""
    return dict(gain_error_max=LIMITS["gain_error"] * (1 - margin), gain_mean_min=LIMITS["gain_mean"] * (1 + margin))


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
    refined: list = field(default_factory=list)
    centre: float = figures.CENTRE


def cost(freqs, voi, voq, centre=figures.CENTRE):
    """Objectives of every candidate, shape (n, 3): worst phase error, worst gain error, minus mean gain."""
    phase_error = figures.worst(figures.phase_error_curve(voi, voq))
    gain_error = figures.worst(figures.gain_error_curve(voi, voq))
    gain = figures.gain_mean(freqs, voi, voq, at=centre)
    return np.column_stack([phase_error, gain_error, -gain])


def _figures(objectives):
    """The figures of one row of objectives; a fourth column, where a problem gives one, is the area."""
    result = dict(phase_error_deg=float(objectives[0]), gain_error=float(objectives[1]),
                  gain_mean=float(-objectives[2]))
    if len(objectives) > 3:
        result["area_um2"] = float(objectives[3])
    return result


def _row(figures):
    row = [figures["phase_error_deg"], figures["gain_error"], -figures["gain_mean"]]
    return row + [figures["area_um2"]] if "area_um2" in figures else row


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
    """Inequality constraints as pymoo takes them, one column each, <= 0 where met, in units of the bound."""
    columns = []
    if "gain_mean_min" in constraints:
        columns.append((constraints["gain_mean_min"] + objectives[:, 2]) / constraints["gain_mean_min"])
    if "gain_error_max" in constraints:
        columns.append((objectives[:, 1] - constraints["gain_error_max"]) / constraints["gain_error_max"])
    if "area_max" in constraints:
        if objectives.shape[1] < 4:
            raise ValueError("an area constraint needs a problem that gives the area")
        columns.append((objectives[:, 3] - constraints["area_max"]) / constraints["area_max"])
    return np.column_stack(columns) if columns else np.zeros((len(objectives), 0))


class _Budget(Exception):
    """Raised when the evaluations run out inside the local refinement."""


class _Network(Problem):
    """The free values of a topology in log10 scale; every call solves a whole generation."""

    def __init__(self, topology, freqs, load, bounds, constraints, centre):
        self.topology = topology
        self.freqs = freqs
        self.load = load
        # pymoo's Problem has a bounds() method of its own
        self.limits = bounds
        self.constraints = constraints
        self.centre = centre
        self.evaluated = 0
        self.names = names = topology.values
        super().__init__(n_var=len(names), n_obj=3, n_ieq_constr=len(constraints),
                         xl=np.log10([bounds[n][0] for n in names]),
                         xu=np.log10([bounds[n][1] for n in names]), elementwise=False)

    def values(self, x):
        # 10 ** log10(low) can land a rounding error below low
        x = np.atleast_2d(x)
        return {name: np.clip(10.0 ** x[:, i], *self.limits[name]) for i, name in enumerate(self.topology.values)}

    def encode(self, values):
        return np.clip(np.log10([values[name] for name in self.names]), self.xl, self.xu)

    def objectives_of(self, population):
        return population.get("F")

    def objectives(self, x):
        voi, voq = mna.voi_voq(self.topology, self.values(x), self.freqs, self.load)
        objectives = cost(self.freqs, voi, voq, self.centre)
        if objectives.shape != (len(np.atleast_2d(x)), 3):
            raise RuntimeError("cost gave shape %s for %d candidates" % (objectives.shape, len(np.atleast_2d(x))))
        self.evaluated += len(objectives)
        return objectives

    def _evaluate(self, x, out, *args, **kwargs):
        objectives = self.objectives(x)
        out["F"] = objectives[:, :3]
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


def _line(topology, evaluations, best, stage="generation"):
    if best is None:
        return "%s: %s, %d evaluations, none meets the constraints yet" % (topology.name, stage, evaluations)
    return ("%s: %s, %d evaluations, best worst phase error %.3f deg, best worst gain error %.4f, best mean gain "
            "%.4f" % (topology.name, stage, evaluations, best["phase_error_deg"], best["gain_error"],
                      best["gain_mean"]))


def _points(problem, population):
    x, objectives = population.get("X", "F")
    values = problem.values(x)
    objectives = problem.objectives_of(population)
    points = [Point({name: float(values[name][i]) for name in problem.names}, _figures(objectives[i]))
              for i in range(len(population))]
    return sorted(points, key=lambda point: tuple(point.figures[k] for k in FIGURES[:2]))


def _excess(constraints, point):
    """The summed violation of the constraints, in units of their bounds; 0 where all are met."""
    return float(np.clip(_violation(constraints, np.array([_row(point.figures)])), 0, None).sum())


def _starts(points, constraints, count):
    """The refinement's starts: the feasible points of lowest phase error, or else those that violate least."""
    unique = _unique(points)
    feasible = [p for p in unique if _excess(constraints, p) == 0]
    if feasible:
        chosen = sorted(feasible, key=lambda p: p.figures["phase_error_deg"])
    else:
        chosen = sorted(unique, key=lambda p: (_excess(constraints, p), p.figures["phase_error_deg"]))
    return chosen[:count]


def _refine(problem, start, budget):
    """Nelder-Mead in log10 scale from one point, for at most budget evaluations; the best point it met."""
    names = problem.names
    low, high = problem.xl, problem.xu
    x0 = problem.encode(start.values)
    simplex = np.vstack([x0] + [x0 + SIMPLEX_STEP * np.eye(len(names))[i] for i in range(len(names))])
    simplex = np.clip(simplex, low, high)
    best = [start, (_excess(problem.constraints, start) > 0, start.figures["phase_error_deg"])]
    used = [0]

    def objective(x):
        if used[0] >= budget:
            raise _Budget()
        x = np.clip(x, low, high)
        row = problem.objectives(x[None, :])[0]
        used[0] += 1
        point = Point({n: float(v[0]) for n, v in problem.values(x[None, :]).items()}, _figures(row))
        excess = _excess(problem.constraints, point)
        rank = (excess > 0, point.figures["phase_error_deg"] + PENALTY * excess)
        if rank < best[1]:
            best[:] = [point, rank]
        return row[0] + PENALTY * excess

    try:
        minimize(objective, x0, method="Nelder-Mead",
                 options=dict(initial_simplex=simplex, maxfev=budget + len(names) + 2, xatol=1e-9, fatol=1e-12))
    except _Budget:
        pass
    return best[0], used[0]


def search(topology, freqs, load, bounds=None, evaluations=2000, seed=1, population=40,
           constraints=None, progress=print, start=None, centre=figures.CENTRE, refine=REFINE_SHARE, problem=None):
    """NSGA-II on the mna solver, then a local refinement, never more than `evaluations` candidates.

    The constraints (gain_mean_min, gain_error_max) reach pymoo as inequality constraints and
    the refinement as penalties. A share `refine` of the evaluations goes to Nelder-Mead from
    the best feasible points (REFINE_STARTS of them at most), and what is left of it when a
    start converges goes to the next. A start point (a hand sizing, say) takes the first place
    of the first population, clipped into the bounds; the rest of that population is drawn
    with the seed. With constraints, the bests of the progress lines and of
    result.generations are taken over the candidates that meet them.
   
    problem replaces the nodal problem of the topology's values with another pymoo Problem
    of the same interface (names, values, encode, objectives, objectives_of, constraints,
    evaluated), such as the device-level block; it brings its own constraints.
    """
    freqs = np.asarray(freqs, dtype=float)
    for name, number in (("evaluations", evaluations), ("population", population), ("seed", seed)):
        if isinstance(number, bool) or int(number) != number:
            raise ValueError("%s %r is not a whole number" % (name, number))
    if not 0 <= refine < 1:
        raise ValueError("the refinement share %r is not in [0, 1)" % (refine,))
    if population < 4:
        raise ValueError("a population of %d is too small for NSGA-II" % population)
    if evaluations < population:
        raise ValueError("%d evaluations do not fill the first population of %d" % (evaluations, population))
    # the refinement takes its share, but never the first population
    global_budget = max(int(population), int(evaluations) - int(round(refine * evaluations)))
    if seed < 0:
        raise ValueError("seed %d is negative" % seed)
    if problem is None:
        bounds = _bounds(topology, bounds)
        constraints = _constraints(constraints)
        problem = _Network(topology, freqs, load, bounds, constraints, centre)
    else:
        if constraints is not None or bounds is not None:
            raise ValueError("a problem of its own brings its own bounds and constraints")
        bounds, constraints = problem.limits, problem.constraints
    if start is None:
        algorithm = NSGA2(pop_size=int(population))
    else:
        topology.check_values(start)
        first = np.random.default_rng(int(seed)).uniform(problem.xl, problem.xu, size=(int(population), problem.n_var))
        first[0] = problem.encode(start)
        algorithm = NSGA2(pop_size=int(population), sampling=first)
    algorithm.setup(problem, termination=("n_eval", global_budget), seed=int(seed), verbose=False)

    generations = []
    best = None
    while algorithm.has_next():
        offspring = algorithm.ask()
        if offspring is None:
            break

        # the last generation is cut to the evaluations left
        left = global_budget - algorithm.evaluator.n_eval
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
    front, last = _points(problem, algorithm.opt), _points(problem, algorithm.pop)

    # local refinement
    refined = []
    starts = _starts(front + last, constraints, REFINE_STARTS)
    for index, point in enumerate(starts):
        budget = (int(evaluations) - problem.evaluated) // (len(starts) - index)
        if budget <= len(problem.names) + 1:
            continue
        found, used = _refine(problem, point, budget)
        refined.append(found)
        if _excess(constraints, found) == 0:
            best = _best(np.array([[found.figures["phase_error_deg"], found.figures["gain_error"],
                                    -found.figures["gain_mean"]]]), best)
        if progress:
            progress(_line(topology, problem.evaluated, best, "refinement %d of %d" % (index + 1, len(starts))))

    if problem.evaluated > evaluations:
        raise RuntimeError("the search solved %d candidates for a budget of %d" % (problem.evaluated, evaluations))
    return Result(topology, freqs, load, int(seed), problem.evaluated, front, last, generations,
                  bounds, constraints, refined, centre)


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


AREA_LIMIT = 250000.0


def limits_with_margin(margin=MARGIN):
    return dict(phase_error_deg=LIMITS["phase_error_deg"] * (1 - margin),
                gain_error=LIMITS["gain_error"] * (1 - margin),
                gain_mean=LIMITS["gain_mean"] * (1 + margin),
                area_um2=AREA_LIMIT * (1 - margin))


def misses(point, margin=MARGIN):
    """By how much each figure of the point misses its limit less the margin; 0 where it is met.

    The area counts only for a point that has one (a device-level block).
    """
    limits = limits_with_margin(margin)
    result = dict(phase_error_deg=max(0.0, point.figures["phase_error_deg"] - limits["phase_error_deg"]),
                  gain_error=max(0.0, point.figures["gain_error"] - limits["gain_error"]),
                  gain_mean=max(0.0, limits["gain_mean"] - point.figures["gain_mean"]))
    if "area_um2" in point.figures:
        result["area_um2"] = max(0.0, point.figures["area_um2"] - limits["area_um2"])
    return result


def shortfall(point, margin=MARGIN):
    """The misses summed in units of their limits: the measure of the point that misses least."""
    limits = limits_with_margin(margin)
    return sum(value / limits[key] for key, value in misses(point, margin).items())


class NoDesignPoint(ValueError):
    """No point meets every limit with the margin; carries the single point that misses least."""

    def __init__(self, message, point):
        super().__init__(message)
        self.point = point


def all_points(result):
    return _unique(result.front + result.population + list(result.refined or []))


def design_point(result, margin=MARGIN, stretch=False):
    """The lowest worst phase error among the points that meet every binding row with the margin.

    With stretch, those that also meet the stretch row's gain error come first, as in the corner study.
    """
    if not 0 <= margin < 1:
        raise ValueError("the margin %r is not in [0, 1)" % (margin,))
    limits = limits_with_margin(margin)
    points = all_points(result)
    meeting = [p for p in points if shortfall(p, margin) == 0]
    if meeting and stretch:
        stretched = [p for p in meeting if p.figures["gain_error"] <= STRETCH_GAIN_ERROR]
        return _lowest_phase(stretched or meeting)
    if meeting:
        return _lowest_phase(meeting)
    if not points:
        raise NoDesignPoint("%s: the search reports no point" % result.topology.name, None)
    least = min(points, key=lambda p: (shortfall(p, margin), p.figures["phase_error_deg"]))
    miss = misses(least, margin)
    raise NoDesignPoint(
        "%s: no point meets phase error <= %.3g deg, gain error <= %.4g and mean gain >= %.4g; the point that "
        "misses least (%s) has a worst phase error of %.3f deg (%s), a worst gain error of %.4f (%s) and a mean "
        "gain of %.4f (%s)" % (
            result.topology.name, limits["phase_error_deg"], limits["gain_error"], limits["gain_mean"],
            _values_text(least.values),
            least.figures["phase_error_deg"], _by(miss["phase_error_deg"], "%.3f deg"),
            least.figures["gain_error"], _by(miss["gain_error"], "%.4f"),
            least.figures["gain_mean"], _by(miss["gain_mean"], "%.4f"))
        + ("" if "area_um2" not in miss else ", and an area of %.0f um2 (%s)" % (
            least.figures["area_um2"], _by(miss["area_um2"], "%.0f um2"))), least)


def _by(amount, form):
    return "met" if amount == 0 else "misses by " + form % amount


def comparison_point(result):
    """The lowest worst phase error among the points that meet the search's constraints."""
    constraints = result.constraints or {}
    points = all_points(result)
    meeting = [p for p in points if _meets(p, constraints)]
    if not meeting:
        least = min(points, key=lambda p: _excess(constraints, p)) if points else None
        raise ValueError("%s: no point meets the constraints %s%s" % (
            result.topology.name, constraints,
            "" if least is None else "; the point that violates them least has a worst phase error of %.3f deg, "
            "a worst gain error of %.4f and a mean gain of %.4f" % (
                least.figures["phase_error_deg"], least.figures["gain_error"], least.figures["gain_mean"])))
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


def confirm(result, folder, points=None, spice_load=None):
    """ngspice figures of every point, which must agree with the search's within 0.05 deg and 0.1 %.

    spice_load is what the decks put on each output pin: the search's own capacitance by
    default, or the Load of a Touchstone file whose admittance the search ran against.
    """
    if points is None:
        points = all_points(result)
    points = list(points)
    if not points:
        raise ValueError("%s: no points to confirm" % result.topology.name)
    if spice_load is None:
        if np.ndim(result.load) != 0:
            raise ValueError("%s: this search ran against a per-pin admittance, and the ngspice decks need the "
                             "load it came from" % result.topology.name)
        spice_load = result.load

    for index, point in enumerate(points):
        missing = [key for key in FIGURES if key not in point.figures]
        if missing:
            raise ValueError("%s point %d (%s): the search gave no %s"
                             % (result.topology.name, index, _values_text(point.values), ", ".join(missing)))

    voi, voq = batchrun.run_batch(result.topology, [p.values for p in points], result.freqs, spice_load, folder)
    table = figures.figures(result.freqs, voi, voq, centre=result.centre)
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
    names = list(result.front[0].values)
    keys = [key for key in FIGURES + ("area_um2",) if key in result.front[0].figures]
    csv_path, png_path = Path(csv_path), Path(png_path)
    csv_path.parent.mkdir(parents=True, exist_ok=True)
    png_path.parent.mkdir(parents=True, exist_ok=True)

    with open(csv_path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(names + keys)
        for point in result.front:
            writer.writerow([repr(point.values[n]) for n in names] + [repr(point.figures[k]) for k in keys])

    # no pyplot, so that no GUI backend is touched
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6, 4.5))
    axes = figure.add_subplot()
    phase = [p.figures["phase_error_deg"] for p in result.front]
    gain_error = [p.figures["gain_error"] for p in result.front]
    gain = [p.figures["gain_mean"] for p in result.front]
    dots = axes.scatter(phase, gain_error, c=gain, cmap="viridis", s=18)
    figure.colorbar(dots, ax=axes, label="mean gain at %g GHz" % (result.centre / 1e9))
    axes.set_xlabel("worst phase error (deg)")
    axes.set_ylabel("worst gain error")
    axes.set_title("%s: front after %d evaluations, seed %d" % (result.topology.name, result.evaluations, result.seed))
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path, dpi=120)


ELEMENTS = ("ideal", "sg13g2")
BAND_KEYS = ("start", "stop", "points", "centre")


def sizing_problem(elements, freqs, centre, load):
    """What a sizing file records of its problem: element kind, band with its gain frequency, and load.

    load is {"capacitance": F} or {"touchstone": path, "port": "pin" or "differential"}.
    """
    freqs = np.asarray(freqs, dtype=float)
    return dict(elements=elements,
                band=dict(start=float(freqs[0]), stop=float(freqs[-1]), points=int(freqs.size), centre=float(centre)),
                load=dict(load))


def write_sizing(point, topology, path, command, problem):
    """A TOML sizing file whose first line says that it was generated, and by which command."""
    topology.check_values(point.values)
    command = str(command)
    if not command.strip() or "\n" in command or "\r" in command:
        raise ValueError("the command %r is not one line" % command)
    missing = [key for key in FIGURES if key not in point.figures]
    if missing:
        raise ValueError("the point has no %s" % ", ".join(missing))
    _check_problem(problem, "the sizing's problem")

    lines = ["# generated by %s" % command, "",
             "topology = %s" % json.dumps(topology.name),
             "elements = %s" % json.dumps(problem["elements"]), "", "[band]"]
    band = problem["band"]
    lines += ["start = %s" % _toml_number(band["start"]), "stop = %s" % _toml_number(band["stop"]),
              "points = %d" % band["points"], "centre = %s" % _toml_number(band["centre"]), "", "[load]"]
    load = problem["load"]
    if "capacitance" in load:
        lines.append("capacitance = %s" % _toml_number(load["capacitance"]))
    else:
        lines += ["touchstone = %s" % json.dumps(str(load["touchstone"])), "port = %s" % json.dumps(load["port"])]
    lines += ["", "[values]"]
    lines += ["%s = %s" % (name, _toml_number(point.values[name])) for name in topology.values]
    lines += ["", "[figures]"]
    lines += ["%s = %s" % (key, _toml_number(point.figures[key])) for key in FIGURES]
    text = "\n".join(lines) + "\n"
    tomllib.loads(text)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def _check_problem(problem, name):
    if not isinstance(problem, dict) or set(problem) != {"elements", "band", "load"}:
        raise ValueError("%s: the problem must hold elements, band and load" % name)
    if problem["elements"] not in ELEMENTS:
        raise ValueError("%s: elements %r is not one of %s" % (name, problem["elements"], ", ".join(ELEMENTS)))
    band = problem["band"]
    if not isinstance(band, dict) or set(band) != set(BAND_KEYS):
        raise ValueError("%s: [band] must hold exactly %s" % (name, ", ".join(BAND_KEYS)))
    try:
        figures.frequencies(float(band["start"]), float(band["stop"]), int(band["points"]), float(band["centre"]))
    except (TypeError, ValueError) as error:
        raise ValueError("%s: [band]: %s" % (name, error))
    if isinstance(band["points"], bool) or int(band["points"]) != band["points"]:
        raise ValueError("%s: band.points %r is not a whole number" % (name, band["points"]))
    load = problem["load"]
    if not isinstance(load, dict) or set(load) not in ({"capacitance"}, {"touchstone", "port"}):
        raise ValueError("%s: [load] must hold capacitance, or touchstone and port" % name)
    if "capacitance" in load:
        _toml_number(load["capacitance"])
        if not load["capacitance"] > 0:
            raise ValueError("%s: load.capacitance %r is not positive" % (name, load["capacitance"]))
    elif load["port"] not in ("pin", "differential") or not isinstance(load["touchstone"], str):
        raise ValueError("%s: [load] touchstone %r with port %r" % (name, load["touchstone"], load["port"]))


def read_sizing(path):
    """The topology name, problem, values and stated figures of a sizing file; ValueError names the file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError("%s: cannot read the sizing file (%s)" % (path, getattr(error, "strerror", None) or error))
    except tomllib.TOMLDecodeError as error:
        raise ValueError("%s: not TOML: %s" % (path, error))
    unknown = set(data) - {"topology", "elements", "band", "load", "values", "figures"}
    if unknown:
        raise ValueError("%s: unknown keys %s" % (path, ", ".join(sorted(unknown))))
    for key in ("topology", "elements", "band", "load", "values", "figures"):
        if key not in data:
            raise ValueError("%s: %s is missing" % (path, key))
    problem = dict(elements=data["elements"], band=data["band"], load=data["load"])
    _check_problem(problem, str(path))
    stated = data["figures"]
    if not isinstance(stated, dict) or set(stated) != set(FIGURES):
        raise ValueError("%s: [figures] must hold exactly %s" % (path, ", ".join(FIGURES)))
    values = data["values"]
    for table, name in ((stated, "figures"), (values, "values")):
        for key, value in table.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError("%s: %s.%s %r is not a number" % (path, name, key, value))
    return data["topology"], problem, {k: float(v) for k, v in values.items()}, {k: float(v) for k, v in stated.items()}


def _toml_number(value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError("%r cannot go into a sizing file" % value)
    return repr(value)
