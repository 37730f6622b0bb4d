"""The two studies on ideal elements: the published variants, and the corner study.

The variants are simulated at their published values with 90 fF, in batch ngspice and
in the analytic reference, on the ring (the paper's network) and on our bridge family.
The corner study scales every R and C by the factors that the kit's models give at the
specification's corners (L stays), and re-centres each topology with a counted,
fixed-seed differential evolution on the mna solver; ngspice confirms every point that
it reports, and points with Raux are also reported with Raux shorted.
"""
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from boa_phase.network import batchrun, figures, mna, reference, topology
from boa_phase.network.topology import format_values
from boa_phase.search.limits import LIMITS, STRETCH_GAIN_ERROR
from boa_phase.sg13g2 import devices

LOAD = 90e-15
FIGURES = ("phase_error_deg", "gain_error", "gain_mean")

# the published figures are compared, never pass marks; an "at" figure counts as
# reproduced within this fraction of it, a "below" figure when ours is below it
PUBLISHED_SPREAD = 0.15
SWEEP_LOADS = (45e-15, 60e-15, 75e-15, 85e-15, 90e-15, 95e-15, 105e-15, 120e-15)
LOSS_Q = (None, 20.0, 10.0, 5.0)

# ngspice against the reference at a reported point
AGREE_PHASE = 0.05
AGREE_RELATIVE = 1e-3
AGREE_FLOOR = 1e-3

# the hand calculation of the unloaded ring against each solver
HAND_PHASE = 1e-6
HAND_RELATIVE = 1e-9
HAND_PHASE_NGSPICE = 1e-4
HAND_RELATIVE_NGSPICE = 1e-6
HAND_FREQUENCY = 17e9

POPULATION = 15


def value_kinds(net):
    kinds = {}
    for element in net.elements:
        kinds.setdefault(element.value, element.kind)
    return kinds


def swapped(values):
    """C1, L1 and C2, L2 exchanged; on the ring this only mirrors the network."""
    result = dict(values)
    result["C1"], result["C2"] = values["C2"], values["C1"]
    result["L1"], result["L2"] = values["L2"], values["L1"]
    return result


def agrees(first, second):
    """The agreement rule of every study: 0.05 deg, and 0.1 % of each gain figure (of 0.001 at least for gain error)."""
    return (abs(first["phase_error_deg"] - second["phase_error_deg"]) <= AGREE_PHASE
            and abs(first["gain_error"] - second["gain_error"]) <= AGREE_RELATIVE * max(abs(second["gain_error"]), AGREE_FLOOR)
            and abs(first["gain_mean"] - second["gain_mean"]) <= AGREE_RELATIVE * abs(second["gain_mean"]))


def ngspice_figures(net, candidates, freqs, load, folder):
    voi, voq = batchrun.run_batch(net, candidates, freqs, load, folder)
    return [{key: float(value) for key, value in figures.figures(freqs, voi[i], voq[i]).items()}
            for i in range(len(candidates))]


def mna_figures(net, values, freqs, load):
    voi, voq = mna.voi_voq(net, {name: [value] for name, value in values.items()}, freqs, load)
    return {key: float(value[0]) for key, value in figures.figures(freqs, voi, voq).items()}


# variants

def published_text(net):
    parts = []
    for key, unit in (("phase_error_deg", " deg"), ("gain_error", ""), ("gain_mean", "")):
        value, how = net.published_result[key]
        parts.append(("below %g%s" if how == "below" else "%g%s") % (value, unit))
    return " / ".join(parts)


def reproduced(net, row):
    """Which published figures our figures reproduce, by the rule of PUBLISHED_SPREAD."""
    result = {}
    for key in FIGURES:
        value, how = net.published_result[key]
        if how == "below":
            result[key] = row[key] < value
        else:
            result[key] = abs(row[key] - value) <= PUBLISHED_SPREAD * value
    return result


def with_inductor_loss(net, values, quality, frequency=figures.CENTRE):
    """The topology with a resistor in series with every L, of w L / Q at the frequency, and its values."""
    if quality is None:
        return net, dict(values)
    elements, extra = [], dict(values)
    for element in net.elements:
        if element.kind != "L":
            elements.append(element)
            continue
        node = "loss_%s" % element.name.lower()
        loss = "Rloss" + element.value
        elements += [replace(element, b=node), topology.Element("R" + element.name + "LOSS", "R", node, element.b, loss)]
        extra[loss] = 2 * math.pi * frequency * values[element.value] / quality
    lossy = replace(net, name=net.name + "_lossy", elements=tuple(elements),
                    bounds=dict(net.bounds, **{name: (1e-3, 1e3) for name in extra if name not in net.bounds}))
    return lossy, extra


def ring_by_hand(freqs, folder):
    """The unloaded ring, sized for no load, against 2 atan(wRC / (1 + w^2 LC)) and equal magnitudes."""
    net = topology.get("ring")
    values = topology.ring_values()
    hand = topology.ring_lead(HAND_FREQUENCY, values["R"], values["L"], values["C"])
    index = int(np.flatnonzero(np.isclose(freqs, HAND_FREQUENCY, rtol=0, atol=1.0))[0])
    voi_mna, voq_mna = mna.voi_voq(net, values, freqs, 0.0)
    voi_ref, voq_ref = reference.voltages(net, values, freqs, 0.0)
    voi_sp, voq_sp = batchrun.run_batch(net, [values], freqs, 0.0, Path(folder) / "ring_no_load")
    rows = []
    for label, voi, voq, phase_tolerance, tolerance in (
            ("mna", voi_mna[0], voq_mna[0], HAND_PHASE, HAND_RELATIVE),
            ("reference", voi_ref, voq_ref, HAND_PHASE, HAND_RELATIVE),
            ("ngspice", voi_sp[0], voq_sp[0], HAND_PHASE_NGSPICE, HAND_RELATIVE_NGSPICE)):
        lead = float(np.degrees(np.angle(voq[index] / voi[index])))
        balance = float(np.max(np.abs(np.abs(voq) / np.abs(voi) - 1)))
        holds = abs(lead - hand) <= phase_tolerance and balance <= tolerance
        rows.append(dict(solver=label, lead=lead, balance=balance, holds=holds,
                         phase_tolerance=phase_tolerance, tolerance=tolerance))
    return values, hand, rows


def variants_report(folder="build/runs/variants"):
    freqs = figures.frequencies()
    folder = Path(folder)
    values, hand, rows = ring_by_hand(freqs, folder / "hand")
    held = all(row["holds"] for row in rows)
    lines = [
        "## The unloaded ring by hand",
        "",
        "The ring sized for no load at 19.5 GHz (%s) has 1/sqrt(LC) at 19.5 GHz and R = 2 sqrt(L/C). With no load "
        "|VOI| = |VOQ| at every frequency and Q leads I by 2 atan(wRC / (1 + w^2 LC)), which gives %.6f deg at "
        "%g GHz by hand. Each solver is held to that lead at %g GHz and to equal magnitudes over the whole band."
        % (format_values(values), hand, HAND_FREQUENCY / 1e9, HAND_FREQUENCY / 1e9),
        "",
        "| solver | lead at %g GHz (deg) | difference from the hand value (deg) | largest abs(abs(VOQ)/abs(VOI) - 1) "
        "over the band | tolerance (deg, ratio) | holds |" % (HAND_FREQUENCY / 1e9),
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append("| %s | %.6f | %.2e | %.2e | %g, %g | %s |" % (
            row["solver"], row["lead"], row["lead"] - hand, row["balance"], row["phase_tolerance"],
            row["tolerance"], "yes" if row["holds"] else "NO"))

    # 90 fF on the unloaded sizing: both errors grow and Q comes out larger than I, as the paper says
    net = topology.get("ring")
    bare = ngspice_figures(net, [values], freqs, 0.0, folder / "ring_bare")[0]
    loaded = ngspice_figures(net, [values], freqs, LOAD, folder / "ring_loaded")[0]
    voi, voq = mna.voi_voq(net, values, freqs, LOAD)
    q_larger = bool(np.all(np.abs(voq[0]) > np.abs(voi[0])))
    grew = all(loaded[key] > bare[key] for key in ("phase_error_deg", "gain_error"))
    held = held and grew and q_larger
    lines += [
        "",
        "With 90 fF on every output pin the same sizing goes from %.3f deg and %.4f to %.3f deg and %.4f (ngspice), "
        "and |VOQ| is %s |VOI| at every frequency of the band, as the paper says of a capacitive load. "
        "Both checks %s." % (bare["phase_error_deg"], bare["gain_error"], loaded["phase_error_deg"],
                              loaded["gain_error"], "above" if q_larger else "NOT above everywhere",
                              "hold" if grew and q_larger else "FAIL"),
        "",
        "## The published variants with 90 fF",
        "",
        "Each family at the values published in the paper's subsections A to D. A published figure written as "
        "'below' counts as reproduced when ours is below it, one given as a value when ours lies within %d %% of "
        "it. The count is evidence for the wiring, not a pass mark. ngspice and the reference must agree to "
        "%g deg and %g %% at every row." % (PUBLISHED_SPREAD * 100, AGREE_PHASE, AGREE_RELATIVE * 100),
        "",
        "| family | variant | values | worst phase error (deg) ngspice / reference | worst gain error ngspice / "
        "reference | mean gain ngspice / reference | published (phase / gain error / mean gain) | reproduced |",
        "|---|---|---|---|---|---|---|---|",
    ]
    counts, differs = {}, []
    pairs = (("ring", ("ring_rs", "ring_asym", "ring_raux", "ring_hybrid")),
             ("bridge", ("bridge_rs", "bridge_asym", "bridge_raux", "bridge_hybrid")))
    ring_rows = {}
    for family, names in pairs:
        counts[family] = 0
        for name, variant in zip(names, "ABCD"):
            net = topology.get(name)
            published_net = topology.get(("ring_rs", "ring_asym", "ring_raux", "ring_hybrid")["ABCD".index(variant)])
            values = dict(published_net.published)
            simulated = ngspice_figures(net, [values], freqs, LOAD, folder / name)[0]
            analytic = reference.figures(net, values, freqs, LOAD)
            if not agrees(simulated, analytic):
                differs.append(name)
            hits = reproduced(published_net, simulated)
            counts[family] += sum(hits.values())
            if family == "ring":
                ring_rows[variant] = simulated
            lines.append("| %s | %s (%s) | %s | %.2f / %.2f | %.3f / %.3f | %.3f / %.3f | %s | %s |" % (
                family, variant, name, format_values(values),
                simulated["phase_error_deg"], analytic["phase_error_deg"], simulated["gain_error"],
                analytic["gain_error"], simulated["gain_mean"], analytic["gain_mean"], published_text(published_net),
                " ".join(("yes" if hits[key] else "no") for key in FIGURES)))
    lines += [
        "",
        "The ring reproduces %d of the 12 published figures and our bridge family %d. On the ring, B and D with "
        "C1, L1 and C2, L2 exchanged are the same network mirrored, so they give the same figures and the paper's "
        "naming of the pairs needs no second reading." % (counts["ring"], counts["bridge"]),
    ]

    # load sweep of A
    net = topology.get("ring_rs")
    lines += [
        "",
        "## Variant A against the load",
        "",
        "Variant A at its published values with each load from every output pin to ground (ngspice).",
        "",
        "| load (fF) | worst phase error (deg) | worst gain error | mean gain |",
        "|---|---|---|---|",
    ]
    sweep = []
    for load in SWEEP_LOADS:
        row = ngspice_figures(net, [net.published], freqs, load, folder / ("ring_rs_%g" % (load * 1e15)))[0]
        sweep.append((load, row))
        lines.append("| %g | %.3f | %.4f | %.4f |" % (load * 1e15, row["phase_error_deg"], row["gain_error"],
                                                     row["gain_mean"]))
    best = min(sweep, key=lambda item: item[1]["phase_error_deg"])[0]
    lines += ["", "The lowest worst phase error of the sweep is at %g fF." % (best * 1e15)]

    # C and D with lossy spirals
    lines += [
        "",
        "## What is left for C and D",
        "",
        "C and D keep phase errors of %.1f and %.1f deg against the paper's below 2 deg, and gain errors of %.3f and "
        "%.3f against below 0.22 and below 0.17. One likely cause is that the paper simulated lossy elements. "
        "The table puts a resistor of w L / Q at 19.5 GHz in series with every L (ngspice):"
        % (ring_rows["C"]["phase_error_deg"], ring_rows["D"]["phase_error_deg"], ring_rows["C"]["gain_error"],
           ring_rows["D"]["gain_error"]),
        "",
        "| variant | Q of the spirals | worst phase error (deg) | worst gain error | mean gain | published |",
        "|---|---|---|---|---|---|",
    ]
    for name in ("ring_raux", "ring_hybrid"):
        base = topology.get(name)
        for quality in LOSS_Q:
            lossy, lossy_values = with_inductor_loss(base, base.published, quality)
            row = ngspice_figures(lossy, [lossy_values], freqs, LOAD,
                                  folder / ("%s_q%s" % (name, quality or "ideal")))[0]
            lines.append("| %s | %s | %.2f | %.3f | %.3f | %s |" % (
                base.variant, "ideal" if quality is None else "%g" % quality, row["phase_error_deg"],
                row["gain_error"], row["gain_mean"], published_text(base)))
    lines += [
        "",
        "Loss in the spirals moves the gain error and the mean gain of both variants towards the published "
        "figures, but leaves the phase error above 4 deg. The phase error is therefore not explained by loss in "
        "the spirals alone. The other likely causes are a real cascode input in the paper's simulation (a load "
        "with a resistive part, or another capacitance than 90 fF), and lossy capacitors or layout parasitics. "
        "Our copy has no drawing of Fig. 1, so a wiring that only the drawing shows cannot be ruled out either.",
    ]
    if differs:
        lines += ["", "ngspice and the reference DIFFER at: %s." % ", ".join(differs)]
    return "\n".join(lines) + "\n", held and not differs


# corners

def at_corners(net, values, factors):
    """Arrays of every value over candidates x corners, flattened candidate-major."""
    kinds = value_kinds(net)
    names = list(factors)
    result = {}
    for name in net.values:
        base = np.atleast_1d(np.asarray(values[name], dtype=float))
        scale = np.array([factors[c]["r"] if kinds[name] == "R" else factors[c]["c"] if kinds[name] == "C" else 1.0
                          for c in names])
        result[name] = (base[:, None] * scale[None, :]).ravel()
    return result, names


def corner_figures(net, values, freqs, factors, load=LOAD):
    """Figures of shape (candidates, corners) from the mna solver."""
    flat, names = at_corners(net, values, factors)
    voi, voq = mna.voi_voq(net, flat, freqs, load)
    count = len(np.atleast_1d(np.asarray(values[net.values[0]])))
    shape = (count, len(names))
    return {key: np.asarray(value).reshape(shape) for key, value in figures.figures(freqs, voi, voq).items()}


def score(result):
    """Worst of the two errors over the corners in units of their limits; mean gain below 0.7 adds."""
    worst = np.maximum(result["phase_error_deg"] / LIMITS["phase_error_deg"],
                       result["gain_error"] / LIMITS["gain_error"]).max(axis=1)
    shortfall = np.clip(LIMITS["gain_mean"] - result["gain_mean"].min(axis=1), 0, None) / LIMITS["gain_mean"]
    return worst + 10 * shortfall


def capacitor_sensitivity(net, values, freqs, factors, step=0.02):
    """Worst phase error over the corners with every capacitor 2 % high, and 2 % low."""
    kinds = value_kinds(net)
    result = []
    for scale in (1 + step, 1 - step):
        moved = {n: [values[n] * (scale if kinds[n] == "C" else 1.0)] for n in net.values}
        result.append(float(corner_figures(net, moved, freqs, factors)["phase_error_deg"].max()))
    return result


def recentre(net, start, freqs, factors, evaluations=6000, seed=1):
    """scipy's differential evolution in log scale inside the topology's bounds, from the start point.

    Each generation is one call of the mna solver. The count of generations is set so that the
    evaluations are not exceeded, and the run goes on to its last generation (tol = 0).
    Returns the values, their score and the evaluations used.
    """
    names = list(net.values)
    size = POPULATION * len(names)
    generations = evaluations // size - 1
    if generations < 1:
        raise ValueError("%d evaluations do not fill two generations of %d" % (evaluations, size))
    bounds = [tuple(np.log(net.bounds[n])) for n in names]
    used = [0]

    def objective(x):
        x = np.atleast_2d(np.asarray(x).T)
        used[0] += len(x)
        values = {n: np.clip(np.exp(x[:, i]), *net.bounds[n]) for i, n in enumerate(names)}
        return score(corner_figures(net, values, freqs, factors))

    x0 = np.clip(np.log([start[n] for n in names]), [b[0] for b in bounds], [b[1] for b in bounds])
    result = differential_evolution(objective, bounds, seed=seed, popsize=POPULATION, maxiter=generations,
                                    tol=0, atol=0, polish=False, init="latinhypercube", x0=x0,
                                    vectorized=True, updating="deferred")
    values = {n: float(np.clip(np.exp(result.x[i]), *net.bounds[n])) for i, n in enumerate(names)}
    return values, float(result.fun), used[0]


def confirm(net, values, freqs, factors, folder):
    """ngspice and the reference at every corner for one point."""
    flat, names = at_corners(net, {n: [values[n]] for n in net.values}, factors)
    candidates = [{n: float(flat[n][i]) for n in net.values} for i in range(len(names))]
    simulated = ngspice_figures(net, candidates, freqs, LOAD, folder)
    analytic = [reference.figures(net, candidate, freqs, LOAD) for candidate in candidates]
    return dict(zip(names, simulated)), dict(zip(names, analytic))


def worst_over(table):
    return dict(phase_error_deg=max(r["phase_error_deg"] for r in table.values()),
                gain_error=max(r["gain_error"] for r in table.values()),
                gain_mean=min(r["gain_mean"] for r in table.values()))


def meets(row):
    return (row["phase_error_deg"] <= LIMITS["phase_error_deg"] and row["gain_error"] <= LIMITS["gain_error"]
            and row["gain_mean"] >= LIMITS["gain_mean"])


def rank(entry):
    """Order of the block's candidates: the stretch row met first, then the lowest worst phase error."""
    return (entry["worst"]["gain_error"] > STRETCH_GAIN_ERROR, entry["worst"]["phase_error_deg"])


def corners_report(folder="build/runs/corners", evaluations=6000, seed=1, names=None):
    freqs = figures.frequencies()
    factors = devices.corner_factors(Path(folder) / "factors")
    lines = [
        "## Corner factors",
        "",
        "Measured with ngspice on the kit's rppd (w %.2f um, l %.1f um, the geometry rule of a 100 ohm element) and "
        "cap_cmim (a 150 fF square) at 19.5 GHz, over their typical values at 27 C. L is held fixed." % devices.rppd_geometry(100.0),
        "",
        "| corner | temp (C) | res | cap | R factor | C factor |",
        "|---|---|---|---|---|---|",
    ]
    for name, f in factors.items():
        lines.append("| %s | %g | %s | %s | %.4f | %.4f |" % (name, f["temp"], f["res"], f["cap"], f["r"], f["c"]))
    lines += [
        "",
        "## Each topology over the nine corners, with 90 fF",
        "",
        "Worst over the corners of the worst over the band, from ngspice. The reference must agree to %g deg and "
        "%g %% (last column). The re-centred point comes from at most %d counted evaluations (each one a candidate "
        "at all nine corners) of scipy's differential evolution (seed %d, population %d a free value, started "
        "from the first point) on the mna solver. The score it lowers is the worse of the two errors over the "
        "corners in units of their limits, plus ten times the shortfall of the least mean gain below 0.7."
        % (AGREE_PHASE, AGREE_RELATIVE * 100, evaluations, seed, POPULATION),
        "",
        "| topology | point | values | worst phase error (deg) | worst gain error | least mean gain | meets 4 deg, "
        "0.25, 0.7 | worst phase error with every C 2 % high / low (mna) | Raux shorted: worst phase error, gain "
        "error, mean gain | reference |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    candidates, bounded, differs = [], [], []
    for name in names or topology.TOPOLOGIES:
        net = topology.get(name)
        start = topology.example_values(net)
        centred, _, used = recentre(net, start, freqs, factors, evaluations, seed)
        first = ("published" if net.published else "sized for no load" if name in ("ring", "bridge")
                 else "centre of the bounds")
        for label, values in ((first, start), ("re-centred", centred)):
            tag = label.split()[0].rstrip(",")
            simulated, analytic = confirm(net, values, freqs, factors, Path(folder) / name / tag)
            worst, check = worst_over(simulated), worst_over(analytic)
            agree = agrees(worst, check)
            if not agree:
                differs.append("%s %s" % (name, label))
            high, low = capacitor_sensitivity(net, values, freqs, factors)
            shorted_text = "none"
            shorted = None
            if net.raux:
                shorted = worst_over(confirm(net, topology.shorted_raux(net, values), freqs, factors,
                                             Path(folder) / name / (tag + "_shorted"))[0])
                shorted_text = "%.3f, %.4f, %.4f" % (shorted["phase_error_deg"], shorted["gain_error"],
                                                      shorted["gain_mean"])
            lines.append("| %s | %s | %s | %.3f | %.4f | %.4f | %s | %.2f / %.2f | %s | %s |" % (
                name, label, format_values(values), worst["phase_error_deg"], worst["gain_error"],
                worst["gain_mean"], "yes" if meets(worst) else "no", high, low, shorted_text,
                "agrees" if agree else "DIFFERS"))
            if label == "re-centred":
                candidates.append(dict(name=name, values=values, worst=worst, shorted=shorted, used=used))
                edges = [n for n in net.values if min(abs(math.log(values[n] / b)) for b in net.bounds[n]) < 0.01]
                if edges:
                    bounded.append("%s (%s)" % (name, ", ".join(edges)))
    lines += ["", "Evaluations used by each search: %s." % ", ".join("%s %d" % (c["name"], c["used"]) for c in candidates), ""]
    if bounded:
        lines.append("Re-centred values that sit on a bound of the search, so that the best point may lie beyond it: "
                     "%s. The bounds are those of boa_phase.topology." % "; ".join(bounded))
        lines.append("")
    with_raux = sorted((c for c in candidates if c["shorted"] is not None and meets(c["worst"])), key=rank)
    if with_raux:
        chosen = with_raux[0]
        shows = chosen["shorted"]["gain_error"] > LIMITS["gain_error"]
        lines.append(
            "Chosen for the block: %s, re-centred. The block is chosen among the topologies with Raux, because the "
            "specification names a fault that shorts Raux and must fail the gain-error row. Among the re-centred "
            "points that meet every binding row on ideal elements, those that also meet the stretch row (gain error "
            "0.17) come first, and then the lowest worst phase error. With Raux shorted its worst gain error is "
            "%.4f, which %s the row's 0.25. The choice holds on ideal elements only: the sizing on SG13G2 devices, "
            "with the spirals' resistance and capacitance, the wires and the mismatch, decides again."
            % (chosen["name"], chosen["shorted"]["gain_error"], "fails" if shows else "does NOT fail"))
    else:
        chosen = None
        lines.append("No topology with Raux meets 4 deg, 0.25 and 0.7 at every corner on ideal elements.")
    if differs:
        lines += ["", "ngspice and the reference DIFFER at: %s." % "; ".join(differs)]
    return "\n".join(lines) + "\n", factors, chosen, candidates, differs
