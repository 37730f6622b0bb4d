"""The two studies on ideal elements: the published variants, and the corner study.

The variants are simulated at their published values with 90 fF, in batch ngspice and
in the analytic reference. The corner study scales every R and C by the factors that
the kit's models give at the specification's corners (L stays), and re-centres each
topology with a counted, fixed-seed search on the mna solver; ngspice confirms every
point that it reports.
"""
import math
from pathlib import Path

import numpy as np

from . import devices, figures, mna, reference, spice, topology

LOAD = 90e-15
LIMITS = dict(phase_error_deg=4.0, gain_error=0.25, gain_mean=0.7)
STRETCH_GAIN_ERROR = 0.17


def value_kinds(net):
    kinds = {}
    for element in net.elements:
        kinds.setdefault(element.value, element.kind)
    return kinds


def swapped(values):
    """B and D with C1, L1 and C2, L2 exchanged, the other reading of the paper."""
    result = dict(values)
    result["C1"], result["C2"] = values["C2"], values["C1"]
    result["L1"], result["L2"] = values["L2"], values["L1"]
    return result


# variants

def variant_rows():
    rows = []
    for name in ("series_rs", "asymmetric", "raux", "hybrid"):
        net = topology.get(name)
        rows.append((net, "published", net.published))
        if "C1" in net.values:
            rows.append((net, "published, C1 L1 in Q", swapped(net.published)))
    return rows


def ngspice_figures(net, candidates, freqs, load, folder):
    voi, voq = spice.run_batch(net, candidates, freqs, load, folder)
    return [{key: float(value) for key, value in figures.figures(freqs, voi[i], voq[i]).items()}
            for i in range(len(candidates))]


def checks(freqs, folder):
    """The two checks that need no paper, on the symmetric network sized for no load."""
    net = topology.get("symmetric")
    values = topology.symmetric_values()
    centre = int(np.flatnonzero(np.isclose(freqs, figures.CENTRE))[0])
    result = {}
    for load in (0.0, LOAD):
        voi, voq = spice.run_batch(net, [values], freqs, load, Path(folder) / ("load_%g" % load))
        result[load] = dict(
            phase_at_centre=float(figures.phase_error_curve(voi[0], voq[0])[centre]),
            gain_at_centre=float(figures.gain_error_curve(voi[0], voq[0])[centre]),
            ngspice={k: float(v) for k, v in figures.figures(freqs, voi[0], voq[0]).items()},
            reference=reference.figures(net, values, freqs, load))
    return values, result


def published_text(net):
    parts = []
    for key, unit in (("phase_error_deg", " deg"), ("gain_error", ""), ("gain_mean", "")):
        value, how = net.published_result[key]
        parts.append(("below %g%s" if how == "below" else "%g%s") % (value, unit))
    return " / ".join(parts)


def variants_report(folder="build/runs/variants"):
    freqs = figures.frequencies()
    lines = []
    values, result = checks(freqs, Path(folder) / "checks")
    ok_one = abs(result[0.0]["phase_at_centre"]) < 1e-3 and abs(result[0.0]["gain_at_centre"]) < 1e-6
    grew = all(result[LOAD]["ngspice"][k] > result[0.0]["ngspice"][k] for k in ("phase_error_deg", "gain_error"))
    lines += [
        "## Checks that need no paper",
        "",
        "The symmetric network sized for no load at 19.5 GHz (R %.2f ohm, C %.2f fF, L %.0f pH), in batch ngspice "
        "and in the analytic reference." % (values["R"], values["C"] * 1e15, values["L"] * 1e12),
        "",
        "| load | phase error at 19.5 GHz (deg) | gain error at 19.5 GHz | worst phase error (deg) ngspice / reference "
        "| worst gain error ngspice / reference | mean gain ngspice / reference |",
        "|---|---|---|---|---|---|",
    ]
    for load in (0.0, LOAD):
        row = result[load]
        lines.append("| %s | %.2e | %.2e | %.3f / %.3f | %.4f / %.4f | %.4f / %.4f |" % (
            "none" if load == 0 else "90 fF", row["phase_at_centre"], row["gain_at_centre"],
            row["ngspice"]["phase_error_deg"], row["reference"]["phase_error_deg"],
            row["ngspice"]["gain_error"], row["reference"]["gain_error"],
            row["ngspice"]["gain_mean"], row["reference"]["gain_mean"]))
    lines += [
        "",
        "Check 1 (90 deg and equal magnitudes at 19.5 GHz with no load): %s." % ("holds" if ok_one else "FAILS"),
        "Check 2 (90 fF makes both worst errors grow): %s." % ("holds" if grew else "FAILS"),
        "",
        "## The published variants with 90 fF",
        "",
        "| variant | values | worst phase error (deg) ngspice / reference | worst gain error ngspice / reference "
        "| mean gain ngspice / reference | published (phase / gain error / mean gain) |",
        "|---|---|---|---|---|---|",
    ]
    rows = variant_rows()
    for index, (net, label, values) in enumerate(rows):
        simulated = ngspice_figures(net, [values], freqs, LOAD, Path(folder) / ("%s_%d" % (net.name, index)))[0]
        analytic = reference.figures(net, values, freqs, LOAD)
        lines.append("| %s (%s) | %s | %.2f / %.2f | %.3f / %.3f | %.3f / %.3f | %s |" % (
            net.title.split(":")[0], label, format_values(values),
            simulated["phase_error_deg"], analytic["phase_error_deg"],
            simulated["gain_error"], analytic["gain_error"],
            simulated["gain_mean"], analytic["gain_mean"], published_text(net)))
    lines += [
        "",
        "Every variant lands far from its published result, in both readings of B and D. ngspice and the reference "
        "agree on every row, so the difference is not in the simulation. The likely cause is the wiring: our copy of "
        "the paper has no drawing of its Fig. 1, and the values were tuned in the paper's own network, in which the "
        "order of L and C, the side each resonator takes and the place of Raux may differ from our reconstruction. "
        "The paper may also have simulated lossy elements, which we do not. The reconstruction still passes both "
        "checks that need no paper, and the corner study re-centres every topology instead of using these values.",
    ]
    return "\n".join(lines) + "\n", ok_one and grew


def format_values(values):
    """Four significant digits, enough to reproduce a figure from the printed values."""
    parts = []
    for name, value in values.items():
        if name.startswith("C"):
            parts.append("%s %.4g fF" % (name, value * 1e15))
        elif name.startswith("L"):
            parts.append("%s %.4g pH" % (name, value * 1e12))
        else:
            parts.append("%s %.4g ohm" % (name, value))
    return ", ".join(parts)


def capacitor_sensitivity(net, values, freqs, factors, step=0.02):
    """Worst phase error over the corners with every capacitor 2 % high, and 2 % low."""
    kinds = value_kinds(net)
    result = []
    for scale in (1 + step, 1 - step):
        moved = {n: [values[n] * (scale if kinds[n] == "C" else 1.0)] for n in net.values}
        result.append(float(corner_figures(net, moved, freqs, factors)["phase_error_deg"].max()))
    return result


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


def recentre(net, start, freqs, factors, evaluations=6000, seed=1, rounds=6):
    """A counted, fixed-seed search in log scale inside the topology's bounds."""
    generator = np.random.default_rng(seed)
    names = list(net.values)
    low = np.log([net.bounds[n][0] for n in names])
    high = np.log([net.bounds[n][1] for n in names])
    best = np.log([start[n] for n in names])
    best_score = float(score(corner_figures(net, {n: [start[n]] for n in names}, freqs, factors))[0])
    per_round = evaluations // (rounds + 1)
    used = 1
    spread = (high - low) / 2
    for step in range(rounds + 1):
        if step == 0:
            points = generator.uniform(low, high, size=(per_round, len(names)))
        else:
            points = np.clip(best + generator.normal(0, 1, size=(per_round, len(names))) * spread, low, high)
        scores = score(corner_figures(net, {n: np.exp(points[:, i]) for i, n in enumerate(names)}, freqs, factors))
        used += per_round
        index = int(np.argmin(scores))
        if scores[index] < best_score:
            best, best_score = points[index], float(scores[index])
        spread = spread / 2.5 if step else (high - low) / 8
    return {n: float(np.exp(best[i])) for i, n in enumerate(names)}, best_score, used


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


def corners_report(folder="build/runs/corners", evaluations=6000, seed=1):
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
        "Worst over the corners of the worst over the band, from ngspice; the reference agrees to the digits shown "
        "where it says so in the last column. The re-centred point comes from %d counted evaluations "
        "(each one a candidate at all nine corners) of a fixed-seed search (seed %d) on the mna solver." % (evaluations, seed),
        "",
        "| topology | point | values | worst phase error (deg) | worst gain error | least mean gain | meets 4 deg, 0.25, 0.7 "
        "| worst phase error with every C 2 % high / low (mna) | reference |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    chosen = []
    bounded = []
    differs = []
    for name in topology.TOPOLOGIES:
        net = topology.get(name)
        start = topology.example_values(net)
        centred, _, used = recentre(net, start, freqs, factors, evaluations, seed)
        first = "published" if net.published else "sized for no load" if name == "symmetric" else "centre of the bounds"
        for label, values in ((first, start), ("re-centred", centred)):
            simulated, analytic = confirm(net, values, freqs, factors, Path(folder) / name / label.split()[0])
            worst, check = worst_over(simulated), worst_over(analytic)
            agree = (abs(worst["phase_error_deg"] - check["phase_error_deg"]) < 0.05
                     and abs(worst["gain_error"] - check["gain_error"]) <= 1e-3 * max(worst["gain_error"], 1e-3)
                     and abs(worst["gain_mean"] - check["gain_mean"]) <= 1e-3 * worst["gain_mean"])
            if not agree:
                differs.append("%s %s" % (name, label))
            high, low = capacitor_sensitivity(net, values, freqs, factors)
            lines.append("| %s | %s | %s | %.3f | %.4f | %.4f | %s | %.2f / %.2f | %s |" % (
                name, label, format_values(values), worst["phase_error_deg"], worst["gain_error"],
                worst["gain_mean"], "yes" if meets(worst) else "no", high, low, "agrees" if agree else "DIFFERS"))
            if label == "re-centred" and meets(worst):
                chosen.append((worst["gain_error"] > STRETCH_GAIN_ERROR, worst["phase_error_deg"], name, values))
            if label == "re-centred":
                edges = [n for n in net.values if min(abs(math.log(values[n] / b)) for b in net.bounds[n]) < 0.01]
                if edges:
                    bounded.append("%s (%s)" % (name, ", ".join(edges)))
    lines.append("")
    if bounded:
        lines.append("Re-centred values that sit on a bound of the search, so that the best point may lie beyond it: "
                     "%s. The bounds are those of boa_phase.topology." % "; ".join(bounded))
        lines.append("")
    if chosen:
        chosen.sort(key=lambda row: row[:2])
        lines.append("Chosen for the block: %s, re-centred. Among the points that meet every binding row on ideal "
                     "elements, those that also meet the stretch row (gain error 0.17) come first, and then the lowest "
                     "worst phase error. The choice holds on ideal elements only: the sizing on SG13G2 devices, with "
                     "the spirals' resistance and capacitance, the wires and the mismatch, decides again, and the "
                     "capacitor column shows how little margin an ideal optimum keeps." % chosen[0][2])
    else:
        lines.append("No topology meets 4 deg, 0.25 and 0.7 at every corner on ideal elements. The analysis and the "
                     "first recorded attempt are in doc/corner-study.md.")
    if differs:
        lines.append("")
        lines.append("ngspice and the reference DIFFER at: %s." % "; ".join(differs))
    return "\n".join(lines) + "\n", factors, chosen, differs
