"""Hand sizing against the optimiser, at the same number of evaluations.

Every topology is sized three ways on ideal elements with 90 fF on each output: the
published values, a scripted one-value-at-a-time sweep in batch ngspice (the way values
are tuned by hand today), and the optimiser's comparison point, searched under the mean
gain and worst gain error of the better of the two. All three are judged on ngspice figures.
"""
import argparse
import math
import os
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from boa_phase.network import batchrun, figures, spice, topology
from boa_phase.search import optimize

LOAD = 90e-15
EVALUATIONS = 2000
SEED = 1
FOLDER = Path("build/runs/hand-sizing")
OUT = Path("runs/hand-sizing.md")

# sweep schedule
POINTS = 11
SPAN = 2.0
SMALLEST_SPAN = 1.001
# a lower phase error by less than this is rounding noise of the grid, not a move
MOVE = 1e-6

BEATS = "the optimum beats hand sizing"


@dataclass
class Sweep:
    start: dict
    start_figures: dict
    values: dict
    figures: dict
    evaluations: int
    batches: int
    moves: int


@dataclass
class Row:
    net: object
    start_label: str
    sweep: Sweep
    optimum: dict
    optimum_figures: dict
    missing: str
    seconds: dict


def whole_count(evaluations):
    if isinstance(evaluations, bool) or not isinstance(evaluations, (int, np.integer)):
        raise ValueError("the evaluation count %r is not a whole number" % (evaluations,))
    if evaluations < 1:
        raise ValueError("the evaluation count %d is below 1" % evaluations)
    return int(evaluations)


def start_values(net):
    """Sizing 1 and what it is: the published values, or a stand-in where the paper has none."""
    if net.published:
        return dict(net.published), "published"
    if net.name in ("ring", "bridge"):
        return topology.example_values(net), "sized for no load"
    return topology.example_values(net), "centre of the bounds (nothing published)"


def grid(value, bounds, span, count):
    """count points evenly in log from value / span to value * span, the ends pulled in to the bounds."""
    low, high = bounds
    if not low <= value <= high:
        raise ValueError("the value %g lies outside its bounds [%g, %g]" % (value, low, high))
    if not span > 1:
        raise ValueError("the span %r is not above 1" % (span,))
    start, stop = max(low, value / span), min(high, value * span)
    if count == 1:
        points = [math.sqrt(start * stop)]
    else:
        points = np.geomspace(start, stop, count)
    # geomspace can land a rounding error outside the ends
    return [float(min(max(p, low), high)) for p in points]


def meets(row, limits):
    return row["gain_mean"] >= limits["gain_mean_min"] and row["gain_error"] <= limits["gain_error_max"]


def excess(row, limits):
    """How far a row misses the limits, in units of each limit; 0 where it meets them."""
    return (max(0.0, limits["gain_mean_min"] - row["gain_mean"]) / limits["gain_mean_min"]
            + max(0.0, row["gain_error"] - limits["gain_error_max"]) / limits["gain_error_max"])


def choose(current, rows, limits):
    """The (value, figures) row to keep after one sweep, or None to keep the current value.

    Where the current value meets the limits, the row of lowest worst phase error among those
    that meet them wins, and it is kept only where it is lower than that of the current value
    by more than MOVE. Where the current value misses them, the row that misses them least is
    kept if it misses them by less.
    """
    if not meets(current, limits):
        best = min(rows, key=lambda row: (excess(row[1], limits), row[1]["phase_error_deg"]))
        if excess(best[1], limits) < excess(current, limits) - MOVE:
            return best
        return None
    meeting = [row for row in rows if meets(row[1], limits)]
    if not meeting:
        return None
    best = min(meeting, key=lambda row: (row[1]["phase_error_deg"], row[1]["gain_error"], -row[1]["gain_mean"]))
    if best[1]["phase_error_deg"] < current["phase_error_deg"] - MOVE:
        return best
    return None


def simulate(net, candidates, freqs, load, folder, centre=figures.CENTRE):
    """ngspice figures of every candidate, from one batch, and the count simulated."""
    batch = batchrun.run_batch(net, candidates, freqs, load, folder)
    table = figures.figures(freqs, batch.voi, batch.voq, centre=centre)
    rows = [{key: float(table[key][i]) for key in optimize.FIGURES} for i in range(len(candidates))]
    return rows, batch.simulated


def sweep(net, start, freqs, evaluations, folder, load=LOAD, limits=None, centre=figures.CENTRE):
    """The scripted hand sizing, stopped after exactly `evaluations` ngspice candidates.

    The start costs one evaluation. Then every free value in turn is swept over a grid of
    POINTS (one batch), and the best value that keeps the limits (the start's mean gain and
    worst gain error unless given) is kept, by the rule of choose(). After a whole cycle that moved no value the span becomes its square
    root, and below SMALLEST_SPAN it goes back to SPAN. The last sweep is cut to the
    evaluations left.
    """
    evaluations = whole_count(evaluations)
    net.check_values(start)
    for name in net.values:
        low, high = net.bounds[name]
        if not low <= start[name] <= high:
            raise ValueError("%s: the start value %s=%g lies outside the bounds [%g, %g]"
                             % (net.name, name, start[name], low, high))
    freqs = np.asarray(freqs, dtype=float)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)

    # start
    current = {name: float(start[name]) for name in net.values}
    rows, used = simulate(net, [current], freqs, load, folder / "batch0000", centre)
    start_figures = present = rows[0]
    if limits is None:
        limits = dict(gain_mean_min=start_figures["gain_mean"], gain_error_max=start_figures["gain_error"])

    # cycles
    batches, moves, index, moved, span = 1, 0, 0, False, SPAN
    while used < evaluations:
        name = net.values[index]
        points = grid(current[name], net.bounds[name], span, min(POINTS, evaluations - used))
        candidates = [dict(current, **{name: point}) for point in points]
        rows, simulated = simulate(net, candidates, freqs, load, folder / ("batch%04d" % batches), centre)
        used += simulated
        batches += 1
        chosen = choose(present, list(zip(points, rows)), limits)
        if chosen is not None:
            current[name], present = chosen
            moves += 1
            moved = True

        index += 1
        if index == len(net.values):
            index = 0
            if not moved:
                span = math.sqrt(span)
                if span < SMALLEST_SPAN:
                    span = SPAN
            moved = False

    if used != evaluations:
        raise RuntimeError("the sweep simulated %d candidates for %d evaluations" % (used, evaluations))
    return Sweep({name: float(start[name]) for name in net.values}, start_figures, current, present, used,
                 batches, moves)


# verdict

def beats(candidate, reference):
    """Lower on both worst errors at an equal or higher mean gain."""
    return (candidate["phase_error_deg"] < reference["phase_error_deg"]
            and candidate["gain_error"] < reference["gain_error"]
            and candidate["gain_mean"] >= reference["gain_mean"])


def shortfalls(candidate, reference):
    """Where the candidate fails to beat the reference, with the amounts; empty where it beats it."""
    phrases = []
    if not candidate["phase_error_deg"] < reference["phase_error_deg"]:
        phrases.append("worst phase error %.3f against %.3f deg (%+.3f deg)" % (
            candidate["phase_error_deg"], reference["phase_error_deg"],
            candidate["phase_error_deg"] - reference["phase_error_deg"]))
    if not candidate["gain_error"] < reference["gain_error"]:
        phrases.append("worst gain error %.4f against %.4f (%+.4f)" % (
            candidate["gain_error"], reference["gain_error"], candidate["gain_error"] - reference["gain_error"]))
    if not candidate["gain_mean"] >= reference["gain_mean"]:
        phrases.append("mean gain %.4f against %.4f (%+.4f)" % (
            candidate["gain_mean"], reference["gain_mean"], candidate["gain_mean"] - reference["gain_mean"]))
    return phrases


def verdict(optimum, hands):
    """The verdict on the optimum's figures against every (label, figures) of hand sizing."""
    if not hands:
        raise ValueError("no hand sizing to compare with")
    if optimum is None:
        return "no optimum: the search found no point that meets the constraints"
    losses = []
    for label, row in hands:
        phrases = shortfalls(optimum, row)
        if phrases:
            losses.append("does not beat %s: %s" % (label, ", ".join(phrases)))
    if not losses:
        return BEATS
    return "; ".join(losses)


# comparison

def better_hand(hand):
    """The values and figures of the better hand sizing: the sweep's end where the sweep moved, else sizing 1."""
    if hand.moves:
        return hand.values, hand.figures
    return hand.start, hand.start_figures


def compare(name, freqs, evaluations, seed, folder, load=LOAD, progress=print):
    net = topology.get(name)
    evaluations = whole_count(evaluations)
    folder = Path(folder) / net.name
    start, label = start_values(net)
    seconds = {}

    begun = time.perf_counter()
    hand = sweep(net, start, freqs, evaluations, folder / "sweep", load)
    seconds["sweep"] = time.perf_counter() - begun

    # the constraints of the better hand sizing, from its ngspice figures: the sweep's end where it moved
    better_values, better = better_hand(hand)
    constraints = dict(gain_mean_min=better["gain_mean"], gain_error_max=better["gain_error"])
    begun = time.perf_counter()
    result = optimize.search(net, freqs, load, evaluations=evaluations, seed=seed, constraints=constraints,
                             progress=None, start=better_values)
    seconds["search"] = time.perf_counter() - begun

    optimum, optimum_figures, missing = None, None, ""
    try:
        point = optimize.comparison_point(result)
    except ValueError as error:
        missing = str(error)
    else:
        begun = time.perf_counter()
        optimum_figures = optimize.confirm(result, folder / "confirm", [point])[0]
        seconds["confirm"] = time.perf_counter() - begun
        optimum = point.values
    if progress:
        progress("%s: sweep %.3f deg, optimum %s (%.0f s sweep, %.1f s search)" % (
            net.name, hand.figures["phase_error_deg"],
            "%.3f deg" % optimum_figures["phase_error_deg"] if optimum else "none",
            seconds["sweep"], seconds["search"]))
    return Row(net, label, hand, optimum, optimum_figures, missing, seconds)


def _joined(words):
    words = list(words)
    return words[0] if len(words) == 1 else "%s and %s" % (", ".join(words[:-1]), words[-1])


def _hands(row):
    return [("sizing 1", row.sweep.start_figures), ("the sweep", row.sweep.figures)]


def _figure_cells(row):
    return "%.3f | %.4f | %.4f" % (row["phase_error_deg"], row["gain_error"], row["gain_mean"])


def report(rows, command, evaluations, seed, cores):
    lines = [
        "<!-- Generated by `%s`; rerun it rather than editing this file. -->" % command,
        "# Hand sizing against the optimiser",
        "",
        "Every topology is sized three ways on ideal elements, with %g fF from each output pin to ground and "
        "%d points from 17 to 22 GHz, and every sizing gets %d evaluations. The figures in the table are "
        "ngspice's for every sizing. The machine has %d cores, and the ngspice batches ran one thread each with "
        "the pool size that the batch runner picks." % (LOAD * 1e15, figures.POINTS, evaluations, cores),
        "",
        "1. The published values of the ring variants A to D. The plain ring and the plain bridge pair have none, so "
        "they start from their sizing for no load at 19.5 GHz, and the other bridges, which are ours, start from the "
        "centre of their bounds in log scale.",
        "2. A scripted sweep in ngspice that changes one value at a time, starting from sizing 1. Each step sweeps "
        "one value over %d points spaced evenly in log from the value divided by the span to the value times "
        "the span, with the ends pulled in to the bounds of the search, in one batch. The value with the lowest "
        "worst phase error is kept if it lowers that error (by more than %g deg, so that rounding noise is no "
        "move) and keeps the mean gain at or above that of sizing 1 and the worst gain error at or below it, "
        "and otherwise the value stays. The values are taken in turn, "
        "and the span starts at %g. After a whole cycle in which no value moved, the span becomes its square "
        "root, and once it falls below %g it goes back to %g. The start counts as one evaluation, and the last "
        "sweep is cut to the evaluations left, so exactly %d are used. Nothing in the sweep is random."
        % (POINTS, MOVE, SPAN, SMALLEST_SPAN, SPAN, evaluations),
        "3. The optimiser's comparison point: the search on the mna solver with seed %d (NSGA-II, then a local "
        "refinement inside the same count), whose first population holds the better hand sizing, under the "
        "constraints mean gain at least and worst gain error at most those of the better hand sizing (both "
        "from ngspice), and the lowest worst phase error among the points it reports that meet them. The better "
        "hand sizing is the sweep's end point where the sweep moved a value, and sizing 1 otherwise. ngspice "
        "confirmed the point against the search's figures." % seed,
        "",
        "The verdict follows the rule of the plan: the optimum beats hand sizing when its worst phase error and "
        "its worst gain error are both lower, at an equal or higher mean gain, than those of sizing 1 and of "
        "sizing 2. Otherwise the row names each comparison that it loses, with the figures and the difference. "
        "The sweep row says in the same way whether the sweep beats sizing 1.",
        "",
        "The ring reproduces part of the published results and the bridge family none (see the report on the "
        "published variants on ideal elements). For the bridges a win over sizing 1 alone therefore proves "
        "little, and the sweep is the hand sizing that counts.",
        "",
        "## Results",
        "",
        "| topology | sizing | values | worst phase error (deg) | worst gain error | mean gain | verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    summary = []
    for row in rows:
        hand = row.sweep
        first = "1, %s" % row.start_label
        lines.append("| %s | %s | %s | %s | |" % (row.net.name, first, topology.format_values(hand.start),
                                                   _figure_cells(hand.start_figures)))
        if hand.moves == 0:
            sweep_verdict = "ends at sizing 1, no value moved"
        elif beats(hand.figures, hand.start_figures):
            sweep_verdict = "beats sizing 1"
        else:
            sweep_verdict = "does not beat sizing 1: " + ", ".join(shortfalls(hand.figures, hand.start_figures))
        lines.append("| %s | 2, sweep (%d %s in %d batches) | %s | %s | %s |" % (
            row.net.name, hand.moves, "move" if hand.moves == 1 else "moves", hand.batches,
            topology.format_values(hand.values),
            _figure_cells(hand.figures), sweep_verdict))
        hands = _hands(row)
        if row.optimum is None:
            lines.append("| %s | 3, optimum | none | | | | %s (%s) |" % (
                row.net.name, verdict(None, hands), row.missing.replace("|", "/")))
        else:
            lines.append("| %s | 3, optimum | %s | %s | %s |" % (
                row.net.name, topology.format_values(row.optimum), _figure_cells(row.optimum_figures),
                verdict(row.optimum_figures, hands)))
        summary.append((row, beats(hand.figures, hand.start_figures)))

    winners = [row.net.name for row in rows
               if row.optimum is not None and verdict(row.optimum_figures, _hands(row)) == BEATS]
    losers = [row.net.name for row in rows if row.net.name not in winners]
    unmoved = [row.net.name for row in rows if row.net.name in winners and row.sweep.moves == 0]
    lines += ["", "The optimum beats hand sizing in %d of %d topologies%s." % (
        len(winners), len(rows), " (%s)" % _joined(winners) if winners else "")]
    if unmoved:
        lines[-1] += (" In %s the sweep never moved from sizing 1, so there the win is over sizing 1 "
                      "alone." % _joined(unmoved))
    if losers:
        lines[-1] += (" It does not beat hand sizing in %s, and the verdict column says why." % _joined(losers))
    lines += ["", "## The sweep against sizing 1", ""]
    for row, won in summary:
        hand = row.sweep
        change = hand.figures["phase_error_deg"] - hand.start_figures["phase_error_deg"]
        if won:
            lines.append("- %s: the sweep beats sizing 1 (worst phase error %+.3f deg, worst gain error %+.4f, "
                         "mean gain %+.4f)." % (row.net.name, change,
                                                hand.figures["gain_error"] - hand.start_figures["gain_error"],
                                                hand.figures["gain_mean"] - hand.start_figures["gain_mean"]))
        elif hand.moves == 0:
            lines.append("- %s: the sweep never moved a value, so it ends at sizing 1. In no sweep did a value "
                         "lower the worst phase error without losing mean gain or raising the worst gain error."
                         % row.net.name)
        else:
            lines.append("- %s: the sweep does not beat sizing 1 by the rule of the verdict. It changes the worst "
                         "phase error by %+.3g deg, and falls short on %s." % (
                             row.net.name, change, ", ".join(shortfalls(hand.figures, hand.start_figures))))

    lines += [
        "",
        "## Run times",
        "",
        "| topology | sweep (s) | search (s) | ngspice confirmation (s) |",
        "|---|---|---|---|",
    ]
    for row in rows:
        confirm = row.seconds.get("confirm")
        lines.append("| %s | %.1f | %.1f | %s |" % (row.net.name, row.seconds["sweep"], row.seconds["search"],
                                                   "%.2f" % confirm if confirm is not None else "not run"))
    lines += [
        "",
        "Each run was timed once. Not compared were the SG13G2 devices, the corners, the wires and mismatch, "
        "other seeds of the search and other sweep schedules.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boa_phase.studies.handsizing", description=__doc__)
    parser.add_argument("--evaluations", type=int, default=EVALUATIONS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--topology", action="append", choices=list(topology.TOPOLOGIES),
                        help="one topology (repeatable); every topology without it")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--folder", default=str(FOLDER))
    arguments = parser.parse_args(argv)
    argv = sys.argv[1:] if argv is None else list(argv)
    command = " ".join(["python -m boa_phase.studies.handsizing"] + argv)

    freqs = figures.frequencies()
    names = arguments.topology or list(topology.TOPOLOGIES)
    try:
        rows = [compare(name, freqs, arguments.evaluations, arguments.seed, arguments.folder) for name in names]
    except (spice.SpiceError, ValueError, KeyError) as error:
        sys.stderr.write("handsizing: %s\n" % error)
        return 1
    text = report(rows, command, arguments.evaluations, arguments.seed, len(os.sched_getaffinity(0)))
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
