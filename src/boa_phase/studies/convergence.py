"""How the optimiser's best worst phase error depends on its budget, for the ring_hybrid topology (variant D).

A search of ten times the reference budget gives the target P*, and searches of smaller
budgets with three seeds show where each comes within TOLERANCE of it. Everything runs on
the mna solver; ngspice confirms only the best point of the long search.
"""
import argparse
import math
import os
import sys
import time
from pathlib import Path

from boa_phase.network import figures, spice, topology
from boa_phase.search import optimize

TOPOLOGY = "ring_hybrid"
LOAD = 90e-15
REFERENCE = 2000
FACTOR = 10
BUDGETS = (200, 400, 800, 1000, 1500, 2000, 3000, 4000, 6000, 8000, 10000)
SEEDS = (1, 2, 3)
TOLERANCE = 0.1
FOLDER = Path("build/runs/convergence")
OUT = Path("runs/convergence.md")


def best_point(result):
    """The reported point (front, population or refinement) with the lowest worst phase error that meets the
    search's constraints."""
    return optimize.comparison_point(result)


def smallest_within(bests, target, tolerance=TOLERANCE):
    """The smallest budget whose best comes within tolerance of the target, or None.

    bests maps each budget to the best worst phase error that its search reported.
    """
    if not bests:
        raise ValueError("no budgets to look through")
    if isinstance(target, bool) or not isinstance(target, (int, float)) or not math.isfinite(target):
        raise ValueError("the target %r is not a finite number" % (target,))
    for budget, best in bests.items():
        if isinstance(budget, bool) or int(budget) != budget or budget < 1:
            raise ValueError("the budget %r is not a whole number of at least 1" % (budget,))
        if isinstance(best, bool) or not isinstance(best, (int, float)) or not math.isfinite(best):
            raise ValueError("the best of budget %r, %r, is not a finite number" % (budget, best))
    within = [budget for budget, best in bests.items() if best <= target + tolerance]
    return min(within) if within else None


def measure(net, freqs, progress=print):
    timings = {}
    begun = time.perf_counter()
    long_run = optimize.search(net, freqs, LOAD, evaluations=FACTOR * REFERENCE, seed=SEEDS[0], progress=None,
                               constraints=optimize.limit_constraints())
    timings["long"] = time.perf_counter() - begun
    target = best_point(long_run)
    if progress:
        progress("%d evaluations, seed %d: P* %.4f deg (%.1f s)" % (
            long_run.evaluations, SEEDS[0], target.figures["phase_error_deg"], timings["long"]))

    bests, seconds = {}, {}
    for seed in SEEDS:
        for budget in BUDGETS:
            begun = time.perf_counter()
            result = optimize.search(net, freqs, LOAD, evaluations=budget, seed=seed, progress=None,
                                     constraints=optimize.limit_constraints())
            seconds[seed, budget] = time.perf_counter() - begun
            if result.evaluations != budget:
                raise RuntimeError("the search of budget %d used %d evaluations" % (budget, result.evaluations))
            bests.setdefault(seed, {})[budget] = best_point(result).figures["phase_error_deg"]
            if progress:
                progress("%d evaluations, seed %d: %.4f deg" % (budget, seed, bests[seed][budget]))

    begun = time.perf_counter()
    confirmed = optimize.confirm(long_run, FOLDER / "confirm", [target])[0]
    timings["confirm"] = time.perf_counter() - begun
    return target, confirmed, bests, seconds, timings


def _joined(words):
    words = list(words)
    return words[0] if len(words) == 1 else "%s and %s" % (", ".join(words[:-1]), words[-1])


def conclusion(star, bests, reached):
    at_reference = [bests[seed][REFERENCE] - star for seed in SEEDS]
    missing = [seed for seed in SEEDS if reached[seed] is None]
    largest = max(BUDGETS)
    if missing:
        first = ("Seed%s %s never came within %g deg of P* in up to %d evaluations and end%s %s deg above it, so "
                 "more evaluations alone do not bring every seed to P*." % (
                     "s" if len(missing) > 1 else "", _joined(str(seed) for seed in missing), TOLERANCE, largest,
                     "" if len(missing) > 1 else "s",
                     _joined("%.2f" % (bests[seed][largest] - star) for seed in missing)))
    else:
        first = ("Every seed came within %g deg of P*, at budgets of %s evaluations for seeds %s."
                 % (TOLERANCE, _joined(str(reached[seed]) for seed in SEEDS), _joined(str(seed) for seed in SEEDS)))
    if all(gap <= TOLERANCE for gap in at_reference):
        second = ("At the reference budget of %d every seed is within %g deg of P*, so a comparison at that budget "
                  "is not held back by the budget." % (REFERENCE, TOLERANCE))
    else:
        second = ("At the reference budget of %d the seeds stay %s deg above P*, so a comparison at that budget "
                  "understates what the optimiser can reach on this topology by up to %.2f deg."
                  % (REFERENCE, _joined("%.2f" % gap for gap in at_reference), max(at_reference)))
    return first + " " + second


def report(target, confirmed, bests, seconds, timings, cores, command):
    reached = {seed: smallest_within(bests[seed], target.figures["phase_error_deg"]) for seed in SEEDS}
    star = target.figures["phase_error_deg"]
    lines = [
        "<!-- Generated by `%s`; rerun it rather than editing this file. -->" % command,
        "# Convergence of the search",
        "",
        "We run the search of `boa-phase size` (NSGA-II with a population of 40 on %d %% of the count, then the "
        "local refinement on the rest) on the %s topology (variant D) on ideal elements with %g fF from each "
        "output pin to ground, over %d points from 17 to 22 GHz, under the constraints of the limits less their "
        "margin (worst gain error at most %.3g, mean gain at least %.3g). The objectives are taken at the typical "
        "values only, with no corners, so this says nothing yet about a search over the nine corners. The best "
        "of a search is the lowest worst phase error among the points it reports that meet the constraints (its "
        "front, last population and refined points), in the search's own figures from the mna solver." % (
            round(100 * (1 - optimize.REFINE_SHARE)), TOPOLOGY, LOAD * 1e15, figures.POINTS,
            optimize.limit_constraints()["gain_error_max"], optimize.limit_constraints()["gain_mean_min"]),
        "",
        "## The target",
        "",
        "A search of %d evaluations (%d times the reference budget of %d) with seed %d gives P* = %.4f deg at "
        "%s. ngspice gives %.4f deg, a worst gain error of %.4f and a mean gain of %.4f there, against %.4f, "
        "%.4f and %.4f from the search." % (
            FACTOR * REFERENCE, FACTOR, REFERENCE, SEEDS[0], star, topology.format_values(target.values),
            confirmed["phase_error_deg"], confirmed["gain_error"], confirmed["gain_mean"],
            target.figures["phase_error_deg"], target.figures["gain_error"], target.figures["gain_mean"]),
    ]
    lines += [
        "",
        "## Best worst phase error by budget",
        "",
        "Each cell is the best in deg, with its difference from P* in parentheses.",
        "",
        "| budget | %s |" % " | ".join("seed %d" % seed for seed in SEEDS),
        "|---|%s" % ("---|" * len(SEEDS)),
    ]
    for budget in BUDGETS:
        lines.append("| %d | %s |" % (budget, " | ".join(
            "%.4f (%+.4f)" % (bests[seed][budget], bests[seed][budget] - star) for seed in SEEDS)))
    lines.append("| smallest budget within %g deg of P* | %s |" % (TOLERANCE, " | ".join(
        str(reached[seed]) if reached[seed] is not None else "none up to %d" % max(BUDGETS) for seed in SEEDS)))
    lines += [
        "",
        conclusion(star, bests, reached),
        "",
        "## Run times",
        "",
        "The machine has %d cores, and every search ran in one process. The long search took %.1f s and its "
        "ngspice confirmation %.2f s. The searches of the table took %.1f s in all, %.1f s for the largest budget "
        "with seed %d." % (cores, timings["long"], timings["confirm"], sum(seconds.values()),
                           seconds[SEEDS[0], max(BUDGETS)], SEEDS[0]),
        "",
        "Not measured were other topologies, other loads, other population sizes, the corners and the SG13G2 "
        "devices. Only the best point of the long search was simulated in ngspice.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boa_phase.studies.convergence", description=__doc__)
    parser.add_argument("--out", default=str(OUT))
    arguments = parser.parse_args(argv)
    argv = sys.argv[1:] if argv is None else list(argv)
    command = " ".join(["python -m boa_phase.studies.convergence"] + argv)

    net = topology.get(TOPOLOGY)
    try:
        target, confirmed, bests, seconds, timings = measure(net, figures.frequencies())
    except (spice.SpiceError, ValueError) as error:
        sys.stderr.write("convergence: %s\n" % error)
        return 1
    text = report(target, confirmed, bests, seconds, timings, len(os.sched_getaffinity(0)), command)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
