"""Characterisation of the central cells at 19.5 GHz, on the schematic and on the extracted netlists.

benches/char.sp measures every cell at once. Here it runs twice, with the schematic
netlists and with the extracted ones, at the typical corner, and the two are tabulated.
"""
import argparse
import importlib.util
import re
import sys
from pathlib import Path

from boa_phase.network import spice
from boa_phase.sg13g2 import inductor

BENCH = Path("benches/char.sp")
MODEL = Path("models/sg13g2_spiral.lib")

CELLS = ["spiral_150p", "spiral_500p", "rc_test"]
VIEWS = {
    "schematic": {cell: Path("netlist/%s.spice" % cell) for cell in CELLS},
    "extracted": {
        "spiral_150p": Path("build/pex/spiral_150p.spice"),
        "spiral_500p": Path("build/pex/spiral_500p.spice"),
        "rc_test": Path("build/extracted/rc_test.spice"),
    },
}

FIGURES = [
    ("spiral_150p_l_ph", "spiral_150p", "L", "pH"),
    ("spiral_150p_r_ohm", "spiral_150p", "series R", "ohm"),
    ("spiral_150p_q", "spiral_150p", "Q", ""),
    ("spiral_150p_ca_ff", "spiral_150p", "shunt C at LA", "fF"),
    ("spiral_150p_cb_ff", "spiral_150p", "shunt C at LB", "fF"),
    ("spiral_500p_l_ph", "spiral_500p", "L", "pH"),
    ("spiral_500p_r_ohm", "spiral_500p", "series R", "ohm"),
    ("spiral_500p_q", "spiral_500p", "Q", ""),
    ("spiral_500p_ca_ff", "spiral_500p", "shunt C at LA", "fF"),
    ("spiral_500p_cb_ff", "spiral_500p", "shunt C at LB", "fF"),
    ("rppd_r_ohm", "rc_test", "rppd R", "ohm"),
    ("cmim_c_ff", "rc_test", "cap_cmim C", "fF"),
]


def header(netlists):
    models = spice.kit_models()
    lines = [
        "* written by boa_phase.characterise",
        ".lib %s/cornerRES.lib res_typ" % models,
        ".lib %s/cornerCAP.lib cap_typ" % models,
        ".include %s" % MODEL.resolve(),
    ]
    for path in netlists.values():
        if not path.is_file():
            raise spice.SpiceError("no netlist %s" % path)
        lines.append(".include %s" % path.resolve())
    return "\n".join(lines) + "\n"


def measure(view, folder=None):
    folder = folder or Path("build/char") / view
    output = spice.run(BENCH.read_text(), folder, {"cells.inc": header(VIEWS[view])})
    return spice.printed(output, [name for name, *_ in FIGURES], folder)


# spirals whose Magic extraction of the spiral alone is set beside the model: (cell, spiral, folder)
ALONE = [("spiral_150p", "L1", Path("build/pex/spiral_150p")),
         ("spiral_500p", "L1", Path("build/pex/spiral_500p")),
         ("qaf", "L1", Path("build/pex/qaf")),
         ("qaf", "L2", Path("build/pex/qaf"))]
# the model and Magic part when their capacitances differ by more than this share of the model's
ALONE_SHARE = 0.10
GEOMETRY = re.compile(r"^(\S+)\s+\S+\s+w=(\S+)u\s+s=(\S+)u\s+d=(\S+)u\s+nr_r=(\d+)\s*$")


def _pex_netlist():
    path = Path(__file__).resolve().parents[3] / "layout" / "pex_netlist.py"
    spec = importlib.util.spec_from_file_location("pex_netlist", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def spiral_geometry(folder, name):
    """(w, s, d, turns) in metres of one spiral, from spirals.txt of our extraction."""
    path = Path(folder) / "spirals.txt"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise spice.SpiceError("%s: %s" % (path, error))
    for line in lines:
        match = GEOMETRY.match(line)
        if match is None:
            raise spice.SpiceError("%s: unreadable line %r" % (path, line))
        if match.group(1) == name:
            w, s, d = (float(match.group(i)) * 1e-6 for i in (2, 3, 4))
            return w, s, d, int(match.group(5))
    raise spice.SpiceError("%s: no spiral %s" % (path, name))


def drawn_cell(folder, name):
    """The PCell that draws one spiral, as spirals.txt of our extraction names it."""
    for line in (Path(folder) / "spirals.txt").read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            return words[1]
    raise spice.SpiceError("%s: no spiral %s" % (Path(folder) / "spirals.txt", name))


def alone(folder, name):
    """Magic's capacitance of one spiral alone (LA and LB to the substrate, and between them) and the model's
    Cox and Cs, in farads."""
    module = _pex_netlist()
    try:
        magic = module.spiral_alone(str(folder), name)
    except (module.ExtractionError, OSError) as error:
        raise spice.SpiceError("%s: %s" % (folder, error))
    model = inductor.element_values(*spiral_geometry(folder, name))
    return dict(magic_la=magic["LA"], magic_lb=magic["LB"], magic_pair=magic["pair"], cox=model.cox, cs=model.cs,
                drawn=drawn_cell(folder, name))


def apart(values, share=ALONE_SHARE):
    """The terms on which Magic's count and the model's part by more than the share of the model's value."""
    found = []
    for key, magic, model in (("Cox at LA", values["magic_la"], values["cox"]),
                              ("Cox at LB", values["magic_lb"], values["cox"]),
                              ("Cs", values["magic_pair"], values["cs"])):
        if not model > 0 or not abs(magic - model) <= share * model:
            found.append(key)
    return found


def alone_table(rows):
    lines = ["| cell | spiral | Magic LA to substrate (fF) | Magic LB to substrate (fF) | model Cox (fF) | "
             "Magic LA to LB (fF) | model Cs (fF) | apart by more than %d %% |" % round(100 * ALONE_SHARE),
             "|---|---|---|---|---|---|---|---|"]
    for (cell, name, _), values in rows:
        lines.append("| %s | %s (%s) | %.3f | %.3f | %.3f | %.3f | %.3f | %s |" % (
            cell, name, values["drawn"], values["magic_la"] * 1e15, values["magic_lb"] * 1e15, values["cox"] * 1e15,
            values["magic_pair"] * 1e15, values["cs"] * 1e15, ", ".join(apart(values)) or "no"))
    return "\n".join(lines) + "\n"


PENDING_ROW = "boa:spiral:magic_capacitance"


def pending_state(path, rows):
    """A message where signoff/pending and the comparison disagree: a difference with no row, or a row with none."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        return "%s: %s" % (path, error)
    held = any(line.split()[:1] == [PENDING_ROW] for line in text.splitlines())
    differing = [("%s %s" % (cell, name), apart(values)) for (cell, name, _), values in rows if apart(values)]
    if differing and not held:
        return "Magic and the model part on %s, and %s holds no row %s" % (
            "; ".join("%s (%s)" % (where, ", ".join(terms)) for where, terms in differing), path, PENDING_ROW)
    if held and not differing:
        return "Magic and the model agree within %d %% on every spiral, so the row %s must leave %s" % (
            round(100 * ALONE_SHARE), PENDING_ROW, path)
    return None


def table(results):
    lines = ["| cell | figure | schematic | extracted | extracted / schematic |",
             "|---|---|---|---|---|"]
    for name, cell, label, unit in FIGURES:
        schematic, extracted = results["schematic"][name], results["extracted"][name]
        label = "%s (%s)" % (label, unit) if unit else label
        lines.append("| %s | %s | %.4g | %.4g | %.4f |" % (cell, label, schematic, extracted, extracted / schematic))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boa_phase.studies.characterise")
    parser.add_argument("--out", help="also write the table as markdown to this file")
    parser.add_argument("--pending", help="fail where this pending list and the spirals' comparison disagree")
    arguments = parser.parse_args(argv)
    try:
        results = {view: measure(view) for view in VIEWS}
        spirals = [(entry, alone(entry[2], entry[1])) for entry in ALONE]
    except spice.SpiceError as error:
        sys.stderr.write("characterise: %s\n" % error)
        return 1
    text = table(results)
    second = alone_table(spirals)
    sys.stdout.write(text + "\n" + second)
    if arguments.pending:
        problem = pending_state(arguments.pending, spirals)
        if problem:
            sys.stderr.write("characterise: %s\n" % problem)
            return 1
    if arguments.out:
        Path(arguments.out).write_text(
            "<!-- Generated by `make char` (python -m boa_phase.studies.characterise); edit the benches, not this file. -->\n"
            "# Characterisation of the central cells\n\n"
            "benches/char.sp at 19.5 GHz and 27 C, typical models (res_typ, cap_typ), run on the schematic netlists "
            "(netlist/) and on the extracted ones (build/pex/ for the spirals, the command's build/extracted/ for rc_test). "
            "L and series R are -1/Y21 with the far terminal at 0 V, Q is Im/Re of 1/Y11, "
            "the shunt C at a pin is Im(Y11 + Y21)/omega with that pin driven and the other at 0 V, "
            "rppd R and cap_cmim C come from the series branch the same way.\n\n" + text +
            "\nOur extraction replaces Magic's capacitance of the spiral metal by the model's Cox and Cs, so the "
            "extracted spirals above equal the schematic's by construction and say nothing of the model. The table "
            "below sets Magic's own capacitance of each spiral extracted alone (our cut layout with the nofill layers "
            "removed, build/pex/CELL/alone_NAME) beside the model's Cox and Cs at the same geometry. Magic's count is "
            "a second calculation from the kit's extraction coefficients, not a field solution.\n\n" + second)
    return 0


if __name__ == "__main__":
    sys.exit(main())
