"""Our own simulation of the wired netlist of qaf where the sign-off command does not run it.

The command judges the specification's rows on the block with its drawn wires at the nine
corners and under mismatch (its ac bench is benches/qaf_ac_wired.sh). What it does not run
is done here, with the same ac deck, the kit's models and our spiral model:

    python -m boa_phase.studies.resim NETLIST [--out FILE]       the sizing's model corners, ROW/model
    python -m boa_phase.studies.resim NETLIST --corners-only     the nine corners, for the layout faults
    python -m boa_phase.studies.resim NETLIST --crossings        the crossings, once outside CI
    python -m boa_phase.studies.resim NETLIST --model fitted     the nine corners and the fitted model's corners, ROW/fitted

A layout fault's extraction no longer matches the schematic, and the command refuses it before
any bench runs, so the nine corners of a faulted copy are run here and fail on a missed row.

The model corners are the sizing's own: the metal's series resistance halved at every corner,
the wires' inductance 20 % low and high and the stacks 25 % more resistive at typical. The
netlist's branches cannot be split into metal and stack, so "halved" and "25 % more" take the
whole drawn branch (Rw_), which is harsher than the sizing's corners. On a netlist written with the
fitted model (layout/pex_wired.py --model fitted) the model corners are the fitted model's: each
fitted term at the ends of its residual over our field solutions (models/em/fit.toml), the spirals'
Rs at its low end at the cold corners and at its high end at the hot ones, and the same stack corner;
they are judged together with the nine corners as ROW/fitted.

A binding row that is missed fails the run unless signoff/pending holds it as boa:resim:ROW,
and a row held there that is met fails it too, so that the list stays true. Pending rows of
rows that a run does not judge are left alone. The crossings (each res corner against each cap
corner at -40, 27 and 125 C, 27 points with the nine corners among them) print their verdicts
and exit 0 once they ran. The block has no transistor and one supply, so process and supply add
no crossing.
"""
import argparse
import concurrent.futures
import math
import sys
import tomllib
from pathlib import Path

from boa_phase.network import spice
from boa_phase.sg13g2 import devices, inductor, spiral_estimate

LIMITS = Path("signoff/qaf.limits.toml")
PENDING = Path("signoff/pending")
PENDING_PREFIX = "boa:resim:"
BENCH = Path("benches/qaf_ac.sp")
MODEL = Path("models/sg13g2_spiral.lib")
FIGURES = ("phase_error_deg", "gain_error", "gain_mean")
FOLDER = Path("build/resim")


def specification(path=LIMITS):
    """The corners and the rows on the ac bench of the limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError("%s: %s" % (path, error))
    corners = {c["name"]: c for c in data.get("corner", [])}
    rows = [row for row in data.get("spec", []) if str(row.get("figure", "")).startswith("ac.")]
    if not corners or not rows:
        raise ValueError("%s holds no corner or no row on the ac bench" % path)
    return corners, rows


PAIRINGS = ("bcs", "typ", "wcs")


def crossing_corners(temperatures=(-40.0, 27.0, 125.0)):
    """Every res corner against every cap corner at every temperature, by name."""
    corners = {}
    for res in PAIRINGS:
        for cap in PAIRINGS:
            for temp in temperatures:
                corners["res_%s_cap_%s_%g" % (res, cap, temp)] = dict(res=res, cap=cap, temp=temp)
    return corners


def crossings(netlist, folder=FOLDER, workers=None, limits=LIMITS):
    """Figures at every crossing, and the rows without samples judged over them."""
    _, rows = specification(limits)
    if not Path(netlist).is_file():
        raise spice.SpiceError("no netlist %s" % netlist)
    corners = crossing_corners()
    jobs = [(deck(netlist, corner), Path(folder) / ("crossing_" + name)) for name, corner in corners.items()]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(_run, jobs))
    nominal = dict(zip(corners, results))
    return nominal, [row for row in rows if not row.get("samples")]


MODEL_SUFFIX = "/model"
FITTED_SUFFIX = "/fitted"
# the netlist's element of each fitted term
FITTED_KEYS = dict(spiral_l="Ls", spiral_cs="Cs", spiral_cox="Shunt", wire_l="Lw", wire_r="Rw")


def model_corners(corners, model="first", fit=None):
    """The model corners as (name, corner, element scales) on the specification's corners.

    For the first model the sizing's own; for the fitted one the nine corners themselves, then the
    corners of devices.model_rows of the fitted model, from the residuals of the fit file.
    """
    from boa_phase.sg13g2 import devices
    typical = [name for name, c in corners.items() if c.get("res", "typ") == "typ" and c.get("cap", "typ") == "typ"]
    if len(typical) != 1:
        raise ValueError("the model corners need exactly one typical corner, and there are %d" % len(typical))
    if model == "first":
        found = [(name + devices.HALF_RS, corner, dict(Rs=0.5, Rw=0.5)) for name, corner in corners.items()]
        found += [(name, corners[typical[0]], dict(Lw=scale)) for name, scale in devices.WIRE_L_CORNERS]
    elif model == "fitted":
        residuals = inductor.load_fit(inductor.FIT if fit is None else fit).residuals
        low, high = devices.residual_ends(residuals["spiral_rs"])
        found = [(name, corner, {}) for name, corner in corners.items()]
        found += [(name + devices.RS_LOW, corner, dict(Rs=low)) for name, corner in corners.items()
                  if float(corner["temp"]) < inductor.NOMINAL_TEMPERATURE]
        found += [(name + devices.RS_HIGH, corner, dict(Rs=high)) for name, corner in corners.items()
                  if float(corner["temp"]) > inductor.NOMINAL_TEMPERATURE]
        for term, _ in devices.FITTED_TERMS:
            for end, value in zip(("low", "high"), devices.residual_ends(residuals[term])):
                found.append(("%s_%s" % (term, end), corners[typical[0]], {FITTED_KEYS[term]: value}))
    else:
        raise ValueError("model=%r is none of %s" % (model, ", ".join(inductor.MODELS)))
    found += [(name, corners[typical[0]], dict(Rw=scale)) for name, scale in devices.STACK_R_CORNERS]
    return found


def element_key(name):
    """The scale that an element of the wired netlist takes, by its name."""
    if name.startswith("Lw_"):
        return "Lw"
    if name.startswith("Rw_"):
        return "Rw"
    if name.startswith("RsL"):
        return "Rs"
    if name.startswith("CsL"):
        return "Cs"
    if name.startswith(("CoxL", "CsiL", "RsiL")):
        return "Shunt"
    if name.startswith("L"):
        return "Ls"
    return None


def scaled_netlist(text, scales):
    """The netlist with the value of every element of a key in scales scaled.

    Keys: wire L (Lw_), wire R (Rw_), spiral Rs (RsL...), spiral Ls (the other L), spiral Cs
    (CsL...) and the spirals' substrate branch (Shunt: CoxL and CsiL times the scale, RsiL
    over it). With Ls scaled, every K of a spiral's L is divided by the square root of its
    scale, so that the partial mutual inductances stay.
    """
    lines, counts = [], {key: 0 for key in scales}
    spirals = set()
    for line in text.splitlines():
        words = line.split()
        if words and element_key(words[0]) == "Ls":
            spirals.add(words[0])
    for line in text.splitlines():
        words = line.split()
        key = element_key(words[0]) if words else None
        if words and words[0][0] in "Kk" and "Ls" in scales:
            try:
                value = float(words[3]) / math.sqrt(scales["Ls"]) ** sum(name in spirals for name in words[1:3])
            except (IndexError, ValueError):
                raise ValueError("unreadable value in %s" % line)
            if not abs(value) < 1:
                raise ValueError("%s would couple by %g at Ls times %g" % (words[0], value, scales["Ls"]))
            lines.append(" ".join(words[:3] + ["%.6g" % value] + words[4:]))
            continue
        if key is None or key not in scales:
            lines.append(line)
            continue
        try:
            value = spiral_estimate.parse_engineering(words[3], "")
        except (IndexError, ValueError):
            raise ValueError("unreadable value in %s" % line)
        counts[key] += 1
        scale = 1 / scales[key] if words[0].startswith("RsiL") else scales[key]
        lines.append(" ".join(words[:3] + ["%.6g" % (value * scale)] + words[4:]))
    missing = sorted(key for key, count in counts.items() if count == 0)
    if missing:
        raise ValueError("the netlist holds no element of %s to scale" % ", ".join(missing))
    return "\n".join(lines) + "\n"


def deck(netlist, corner, model="first"):
    """The ac bench with its models, the spiral library of the model and the corner's temperature."""
    models = spice.kit_models()
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    body = BENCH.read_text().splitlines()
    library = devices.LIBRARIES[model]
    if not library.is_file():
        raise spice.SpiceError("no spiral library %s for the %s model" % (library, model))
    header = [".lib %s/cornerRES.lib res_%s" % (models, res),
              ".lib %s/cornerCAP.lib cap_%s" % (models, cap),
              ".include %s" % library.resolve(), ".include %s" % Path(netlist).resolve(),
              ".temp %g" % float(corner["temp"])]
    return "\n".join(body[:1] + header + body[1:]) + "\n"


def _run(job):
    text, folder = job
    output = spice.run(text, folder)
    return spice.printed(output, FIGURES, folder)


def _simulate(jobs, workers):
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_run, jobs))


def nine_corners(netlist, folder=FOLDER, workers=None, limits=LIMITS):
    """Figures at every corner of the specification, and its rows without samples."""
    corners, rows = specification(limits)
    if not Path(netlist).is_file():
        raise spice.SpiceError("no netlist %s" % netlist)
    jobs = [(deck(netlist, corner), Path(folder) / name) for name, corner in corners.items()]
    return dict(zip(corners, _simulate(jobs, workers))), [row for row in rows if not row.get("samples")]


def model(netlist, folder=FOLDER, workers=None, limits=LIMITS, model="first", fit=None):
    """Figures at every model corner of the model, and the specification's rows without samples."""
    corners, rows = specification(limits)
    if not Path(netlist).is_file():
        raise spice.SpiceError("no netlist %s" % netlist)
    text = Path(netlist).read_text()
    jobs, names = [], []
    for name, corner, scales in model_corners(corners, model, fit):
        variant = Path(folder) / ("%s.spice" % name)
        variant.parent.mkdir(parents=True, exist_ok=True)
        variant.write_text(scaled_netlist(text, scales))
        jobs.append((deck(variant, corner, model), Path(folder) / name))
        names.append(name)
    return dict(zip(names, _simulate(jobs, workers))), [row for row in rows if not row.get("samples")]


def judge(nominal, rows):
    """(row name, worst figure, where, limit text, met, stretch) for every row, over the named runs."""
    verdicts = []
    for row in rows:
        figure = row["figure"].split(".", 1)[1]
        per_corner = {name: values[figure] for name, values in nominal.items()}
        if "max" in row:
            where = max(per_corner, key=per_corner.get)
            value, met, limit = per_corner[where], per_corner[where] <= row["max"], "at most %g" % row["max"]
        else:
            where = min(per_corner, key=per_corner.get)
            value, met, limit = per_corner[where], per_corner[where] >= row["min"], "at least %g" % row["min"]
        verdicts.append((row["name"], value, where, limit, bool(met), bool(row.get("stretch"))))
    return verdicts


def judge_model(model, rows, suffix=MODEL_SUFFIX):
    """Every row without samples over the model corners, named ROW/model (or ROW and the suffix)."""
    verdicts = judge(model, [row for row in rows if not row.get("samples")])
    return [(name + suffix, *rest) for name, *rest in verdicts]


def verdict_table(verdicts):
    lines = ["| row | worst | where | limit | verdict |", "|---|---|---|---|---|"]
    for name, value, where, limit, met, stretch in verdicts:
        lines.append("| %s%s | %.4g | %s | %s | %s |" % (name, " (stretch)" if stretch else "", value, where, limit,
                                                         "met" if met else "MISSED"))
    return lines


def figure_table(heading, figures):
    lines = ["| %s | phase error (deg) | gain error | mean gain |" % heading, "|---|---|---|---|"]
    for name, values in figures.items():
        lines.append("| %s | %.3f | %.4f | %.4f |" % (name, values["phase_error_deg"], values["gain_error"],
                                                     values["gain_mean"]))
    return lines


def report(netlist, verdicts, command, nominal=None, model=None, fitted=False):
    lines = ["<!-- Generated by `%s`; rerun it rather than editing this file. -->" % command,
             "# qaf after extraction, with the wires, where the command does not run it", ""]
    if fitted:
        lines += ["benches/qaf_ac.sp on %s, written with the spiral model and wire resistance fitted to our own field "
                  "solutions (models/em/fit.toml), at the nine corners of the locked specification and the fitted "
                  "model's corners: each fitted term (spiral L, Cs and shunt branch, the wires' L and R) at both ends "
                  "of its residual over the solutions at typical, the spirals' Rs at its low end at every cold corner "
                  "and at its high end at every hot one, and every drawn branch 25 %% more resistive at typical. The "
                  "Monte Carlo row is not run. This is not the sign-off, which stays on the first model; a row missed "
                  "here is held as ROW/fitted." % netlist, ""]
    elif nominal is not None:
        lines += ["benches/qaf_ac.sp on %s at every corner of the locked specification, with the kit's models, our "
                  "spiral model and the corner's temperature, without the Monte Carlo row. This run is for a layout "
                  "fault's copy, whose extraction the command refuses." % netlist, ""]
    else:
        lines += ["benches/qaf_ac.sp on %s at the sizing's model corners: the metal's series resistance halved at "
                  "every corner of the specification (the spirals' Rs and every drawn branch, stacks and heads "
                  "included), the wires' inductance 20 %% low and high, and every drawn branch 25 %% more resistive, "
                  "the last three at typical. These are our own corners, not the specification's, and a row missed "
                  "here is held as ROW/model. The specification's corners and Monte Carlo are judged by the sign-off "
                  "command on the same wired network." % netlist, ""]
    lines += verdict_table(verdicts)
    if nominal is not None:
        lines += [""] + figure_table("corner", nominal)
    if model is not None:
        lines += [""] + figure_table("model corner", model)
    return "\n".join(lines) + "\n"


def beside_table(first_netlist, first, fitted_netlist, fitted):
    """The nine corners on the first model beside the same corners on the fitted one."""
    missing = sorted(set(first) - set(fitted))
    if missing:
        raise ValueError("the fitted run holds no corner %s" % ", ".join(missing))
    lines = ["## The first model beside the fitted one", "",
             "The same drawn block at the specification's corners, %s on the first model (which the sign-off "
             "judges) and %s on the fitted one." % (first_netlist, fitted_netlist), "",
             "| corner | phase error, first (deg) | fitted | gain error, first | fitted | mean gain, first | fitted |",
             "|---|---|---|---|---|---|---|"]
    for name, values in first.items():
        other = fitted[name]
        lines.append("| %s | %.3f | %.3f | %.4f | %.4f | %.4f | %.4f |" % (
            name, values["phase_error_deg"], other["phase_error_deg"], values["gain_error"], other["gain_error"],
            values["gain_mean"], other["gain_mean"]))
    return "\n".join(lines) + "\n"


def crossing_report(netlist, nominal, verdicts, command):
    lines = ["<!-- Generated by `%s`; rerun it rather than editing this file. -->" % command,
             "# qaf at the crossings of the specification's ranges",
             "",
             "benches/qaf_ac.sp on %s, run once outside CI at each res corner against each cap corner at -40, 27 and "
             "125 C (27 crossings, the nine corners of the specification among them), with the kit's models and our "
             "spiral model. The block has no transistor and one supply, so process and supply add no crossing. The "
             "Monte Carlo row is not run here." % netlist,
             ""] + verdict_table(verdicts)
    lines += [""] + figure_table("crossing", nominal)
    return "\n".join(lines) + "\n"


def pending_rows(path=PENDING):
    """Names of the rows that signoff/pending holds open for this re-simulation (keys boa:resim:ROW)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError("%s: %s" % (path, error))
    rows = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(PENDING_PREFIX):
            rows.add(words[0][len(PENDING_PREFIX):])
    return rows


def verdict(verdicts, pending, judged_only=False):
    """The binding rows that fail the run: missed and not pending, or pending and met (a stale row)."""
    names = {name for name, *_ in verdicts}
    unknown = [] if judged_only else sorted(pending - names)
    failed = ["%s: pending but no such row" % name for name in unknown]
    for name, value, where, limit, met, stretch in verdicts:
        if stretch:
            continue
        if not met and name not in pending:
            failed.append("%s: %.4g at %s, %s" % (name, value, where, limit))
        if met and name in pending:
            failed.append("%s: met with %.4g, so its pending row must go" % (name, value))
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boa_phase.studies.resim", description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--out")
    parser.add_argument("--pending", default=str(PENDING))
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--crossings", action="store_true")
    mode.add_argument("--corners-only", action="store_true")
    parser.add_argument("--model", default="first", choices=inductor.MODELS,
                        help="fitted: the nine corners and the fitted model's corners of a netlist on the fitted model")
    parser.add_argument("--fit", help="the fit file of the fitted model (models/em/fit.toml)")
    parser.add_argument("--beside", help="with --model fitted: the same block on the first model, whose nine corners "
                                         "are printed beside the fitted ones")
    arguments = parser.parse_args(argv)
    argv = sys.argv[1:] if argv is None else list(argv)
    command = " ".join(["python -m boa_phase.studies.resim"] + argv)
    if arguments.model != "first" and (arguments.crossings or arguments.corners_only):
        sys.stderr.write("resim: --model fitted runs the nine corners and the fitted model corners together\n")
        return 2
    try:
        if arguments.model == "fitted":
            figures, rows = model(arguments.netlist, folder=FOLDER / "fitted", model="fitted", fit=arguments.fit)
            verdicts = judge_model(figures, rows, FITTED_SUFFIX)
            text = report(arguments.netlist, verdicts, command, model=figures, fitted=True)
            if arguments.beside:
                first, _ = nine_corners(arguments.beside, folder=FOLDER / "beside")
                text += "\n" + beside_table(arguments.beside, first, arguments.netlist, figures)
        elif arguments.crossings:
            nominal, rows = crossings(arguments.netlist)
            verdicts = judge(nominal, rows)
            text = crossing_report(arguments.netlist, nominal, verdicts, command)
        elif arguments.corners_only:
            nominal, rows = nine_corners(arguments.netlist)
            verdicts = judge(nominal, rows)
            text = report(arguments.netlist, verdicts, command, nominal=nominal)
        else:
            figures, rows = model(arguments.netlist)
            verdicts = judge_model(figures, rows)
            text = report(arguments.netlist, verdicts, command, model=figures)
    except (spice.SpiceError, ValueError, KeyError) as error:
        sys.stderr.write("resim: %s\n" % error)
        return 1
    sys.stdout.write(text)
    if arguments.out:
        Path(arguments.out).write_text(text)
    if arguments.crossings:
        return 0
    try:
        # each model's run holds only its own pending rows, the fitted ones ending in /fitted
        pending = {name for name in pending_rows(arguments.pending)
                   if name.endswith(FITTED_SUFFIX) == (arguments.model == "fitted")}
        failed = verdict(verdicts, pending, judged_only=arguments.corners_only)
    except ValueError as error:
        sys.stderr.write("resim: %s\n" % error)
        return 1
    for line in failed:
        sys.stderr.write("resim: %s\n" % line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
