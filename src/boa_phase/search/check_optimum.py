"""make check-optimum: hold what a small search reports against the analytic reference.

A fixed-seed search on ideal elements returns its best point with the three figures that
its cost path computed. The reference recomputes them at the same point with figure code
of its own, and the check fails unless they agree to 0.05 deg and 0.1 %. A cost function
that flips the phase difference or takes the best frequency of the band reports figures
that the reference contradicts.
"""
import sys

from boa_phase.network import figures, reference, topology
from boa_phase.search import optimize

TOPOLOGY = "ring_hybrid"
EVALUATIONS = 400
SEED = 1
LOAD = 90e-15
PHASE_TOLERANCE = 0.05
RELATIVE_TOLERANCE = 1e-3
SAYS = "check-optimum: the search and the reference disagree"


def compare(reported, recomputed):
    """Every figure on which the report and the reference disagree, as messages."""
    messages = []
    for key in ("phase_error_deg", "gain_error", "gain_mean"):
        if key not in reported or key not in recomputed:
            messages.append("%s is missing" % key)
            continue
        a, b = float(reported[key]), float(recomputed[key])
        if key == "phase_error_deg":
            bad = not abs(a - b) <= PHASE_TOLERANCE
        else:
            bad = not abs(a - b) <= RELATIVE_TOLERANCE * abs(b)
        if bad:
            messages.append("%s: the search reports %.6g, the reference %.6g" % (key, a, b))
    return messages


def returned_point(result):
    """The point a search returns: the front's lowest worst phase error."""
    if not result.front:
        raise ValueError("the search returned an empty front")
    return min(result.front, key=lambda point: point.figures["phase_error_deg"])


def main():
    net = topology.get(TOPOLOGY)
    freqs = figures.frequencies()
    result = optimize.search(net, freqs, LOAD, evaluations=EVALUATIONS, seed=SEED, progress=lambda line: None)
    point = returned_point(result)
    recomputed = reference.figures(net, point.values, freqs, LOAD)
    messages = compare(point.figures, recomputed)
    print("check-optimum: %s, %d evaluations, seed %d, 90 fF" % (TOPOLOGY, result.evaluations, SEED))
    for key in ("phase_error_deg", "gain_error", "gain_mean"):
        print("  %s: search %.6g, reference %.6g" % (key, point.figures[key], recomputed[key]))
    if messages:
        print(SAYS)
        for message in messages:
            print("  " + message)
        return 1
    print("check-optimum: the search and the reference agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
