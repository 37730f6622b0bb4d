"""Our own simulation of the wired netlist of qaf where the sign-off command does not run it.

The command judges the specification's rows on the block with its drawn wires at the nine
corners and under mismatch (its ac bench is benches/qaf_ac_wired.sh). What it does not run
is done here, with the same ac deck, the kit's models and our spiral model:

    python -m boa_phase.resim NETLIST [--out FILE]       the sizing's model corners, ROW/model
    python -m boa_phase.resim NETLIST --corners-only     the nine corners, for the layout faults
    python -m boa_phase.resim NETLIST --crossings        the crossings, once outside CI

A layout fault's extraction no longer matches the schematic, and the command refuses it before
any bench runs, so the nine corners of a faulted copy are run here and fail on a missed row.

The model corners are the sizing's own: the metal's series resistance halved at every corner,
the wires' inductance 20 % low and high and the stacks 25 % more resistive at typical. The
netlist's branches cannot be split into metal and stack, so "halved" and "25 % more" take the
whole drawn branch (Rw_), which is harsher than the sizing's corners.

A binding row that is missed fails the run unless signoff/pending holds it as boa:resim:ROW,
and a row held there that is met fails it too, so that the list stays true. Pending rows of
rows that a run does not judge are left alone. The crossings (each res corner against each cap
corner at -40, 27 and 125 C, 27 points with the nine corners among them) print their verdicts
and exit 0 once they ran. The block has no transistor and one supply, so process and supply add
no crossing.
"""
import argparse
import concurrent.futures
import sys
import tomllib
from pathlib import Path

from . import spice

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


def model_corners(corners):
    """The sizing's model corners as (name, corner, element scales) on the specification's corners."""
    from . import devices
    typical = [name for name, c in corners.items() if c.get("res", "typ") == "typ" and c.get("cap", "typ") == "typ"]
    if len(typical) != 1:
        raise ValueError("the model corners need exactly one typical corner, and there are %d" % len(typical))
    found = [(name + devices.HALF_RS, corner, dict(Rs=0.5, Rw=0.5)) for name, corner in corners.items()]
    found += [(name, corners[typical[0]], dict(Lw=scale)) for name, scale in devices.WIRE_L_CORNERS]
    found += [(name, corners[typical[0]], dict(Rw=scale)) for name, scale in devices.STACK_R_CORNERS]
    return found


def scaled_netlist(text, scales):
    """The netlist with the value of every wire L (Lw_), wire R (Rw_) or spiral Rs (RsL...) scaled."""
    lines, counts = [], {key: 0 for key in scales}
    for line in text.splitlines():
        words = line.split()
        key = None
        if words and words[0].startswith("Lw_"):
            key = "Lw"
        elif words and words[0].startswith("Rw_"):
            key = "Rw"
        elif words and words[0].startswith("RsL"):
            key = "Rs"
        if key is None or key not in scales:
            lines.append(line)
            continue
        try:
            value = float(words[3])
        except (IndexError, ValueError):
            raise ValueError("unreadable value in %s" % line)
        counts[key] += 1
        lines.append(" ".join(words[:3] + ["%.6g" % (value * scales[key])] + words[4:]))
    missing = sorted(key for key, count in counts.items() if count == 0)
    if missing:
        raise ValueError("the netlist holds no element of %s to scale" % ", ".join(missing))
    return "\n".join(lines) + "\n"


def deck(netlist, corner):
    """The ac bench with its models and the corner's temperature."""
    models = spice.kit_models()
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    body = BENCH.read_text().splitlines()
    header = [".lib %s/cornerRES.lib res_%s" % (models, res),
              ".lib %s/cornerCAP.lib cap_%s" % (models, cap),
              ".include %s" % MODEL.resolve(), ".include %s" % Path(netlist).resolve(),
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


def model(netlist, folder=FOLDER, workers=None, limits=LIMITS):
    """Figures at every model corner, and the specification's rows without samples."""
    corners, rows = specification(limits)
    if not Path(netlist).is_file():
        raise spice.SpiceError("no netlist %s" % netlist)
    text = Path(netlist).read_text()
    jobs, names = [], []
    for name, corner, scales in model_corners(corners):
        variant = Path(folder) / ("%s.spice" % name)
        variant.parent.mkdir(parents=True, exist_ok=True)
        variant.write_text(scaled_netlist(text, scales))
        jobs.append((deck(variant, corner), Path(folder) / name))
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


def judge_model(model, rows):
    """Every row without samples over the model corners, named ROW/model."""
    verdicts = judge(model, [row for row in rows if not row.get("samples")])
    return [(name + MODEL_SUFFIX, *rest) for name, *rest in verdicts]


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


def report(netlist, verdicts, command, nominal=None, model=None):
    lines = ["<!-- Generated by `%s`; rerun it rather than editing this file. -->" % command,
             "# qaf after extraction, with the wires, where the command does not run it", ""]
    if nominal is not None:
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
    parser = argparse.ArgumentParser(prog="python -m boa_phase.resim", description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--out")
    parser.add_argument("--pending", default=str(PENDING))
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--crossings", action="store_true")
    mode.add_argument("--corners-only", action="store_true")
    arguments = parser.parse_args(argv)
    argv = sys.argv[1:] if argv is None else list(argv)
    command = " ".join(["python -m boa_phase.resim"] + argv)
    try:
        if arguments.crossings:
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
        failed = verdict(verdicts, pending_rows(arguments.pending), judged_only=arguments.corners_only)
    except ValueError as error:
        sys.stderr.write("resim: %s\n" % error)
        return 1
    for line in failed:
        sys.stderr.write("resim: %s\n" % line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
