"""The figures of qaf at typical in each of its views, so that what the wires and extraction cost is known.

    python -m boa_phase.studies.views [--sizing designs/qaf.sizing.toml] [--out runs/qaf-views.md] NETLIST...

The views are the sizing's own network solved by mna with the floorplan's wires, via stacks and coupling,
the same devices without wire, stack or coupling (the network the schematic draws), and each netlist named (the schematic,
the extracted netlists) run on benches/qaf_ac.sp at the typical corner of the locked specification. The
sizing's model with wires is held to within 0.5 deg and 0.02 of the last netlist named, the extracted one
with the wires; a larger difference is reported and the command exits 1.
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from boa_phase.network import figures, mna, netlist, spice
from boa_phase.qaf import block
from boa_phase.search import optimize
from boa_phase.sg13g2 import devices
from boa_phase.studies import resim

PHASE_AGREEMENT = 0.5     # deg
GAIN_AGREEMENT = 0.02     # on the gain error and on the mean gain
KEYS = ("phase_error_deg", "gain_error", "gain_mean")
FOLDER = Path("build/views")


def _evaluated(path, folder):
    record, variables, _, _ = block.read_sizing(path)
    band = record["band"]
    if not isinstance(record["load"], dict) or "capacitance" not in record["load"]:
        raise ValueError("%s: the views are taken with the bench's capacitive load only" % path)
    freqs = figures.frequencies(band["start"], band["stop"], band["points"], band["centre"])
    table = devices.corner_table(Path(folder) / "corner_table")
    return block.evaluate(optimize.Point(variables, {}), table, freqs, float(record["load"]["capacitance"]),
                          band["centre"])


def sizing_views(path, folder=FOLDER):
    """Typical figures of the sizing's network with its wires and without them, by mna."""
    evaluated = _evaluated(path, folder)
    record, _, _, _ = block.read_sizing(path)
    band = record["band"]
    freqs = figures.frequencies(band["start"], band["stop"], band["points"], band["centre"])
    index = evaluated.candidates.table.names.index("typical")
    network = block.device_network(evaluated.candidates)
    values = block.device_values(evaluated.candidates, network)
    voi, voq = mna.voi_voq(network, {name: value[:, index] for name, value in values.items()}, freqs,
                           float(record["load"]["capacitance"]))
    bare = {key: float(value[0]) for key, value in figures.figures(freqs, voi, voq, centre=band["centre"]).items()}
    return evaluated.corners["typical"], {key: bare[key] for key in KEYS}


def netlist_view(netlist, folder=FOLDER, limits=resim.LIMITS):
    """Typical figures of one netlist of the block on the ac bench."""
    if not Path(netlist).is_file():
        raise spice.SpiceError("no netlist %s" % netlist)
    corners, _ = resim.specification(limits)
    if "typical" not in corners:
        raise ValueError("%s holds no typical corner" % limits)
    text = resim.deck(netlist, corners["typical"])
    output = spice.run(text, Path(folder) / Path(netlist).stem)
    return spice.printed(output, resim.FIGURES, folder)


# The steps from the sizing's network toward the extraction: each puts one part of what the drawn block
# gives in place of the sizing's own, at typical, on benches/qaf_ac.sp.
LAYOUT_C = re.compile(r"^(CWA_|CWB_|CX|CT_|CF_|CE1_|CE2_)")


def steps(sizing, wired, drawn, folder=FOLDER):
    """[(step, figures)] from the sizing's network to the drawn parts of the extraction, at typical."""
    evaluated = _evaluated(sizing, folder)
    candidates = evaluated.candidates
    index = candidates.table.names.index("typical")
    values = block.point_values(evaluated, index)
    text = netlist.subcircuit(candidates.network, values, "qaf").splitlines()
    body = [line.replace(".subckt qaf inp inn ip in qp qn", ".subckt qaf inp inn ip in qp qn vss")
            for line in text if not line.startswith(".ends")]
    try:
        data = json.loads(Path(drawn).read_text())
        wired_lines = Path(wired).read_text().splitlines()
    except (OSError, ValueError) as error:
        raise ValueError("the drawn wires or the extracted netlist cannot be read: %s" % error)
    inductors = {entry["name"]: number for number, entry in enumerate(data["inductors"])}
    resistance = {entry["name"]: entry["r_ac"] for entry in data["inductors"]}
    matrix = np.array(data["matrix"], dtype=float)
    by_tag = {block._node(name): name for name in inductors}
    series = {key: float(value[0, index]) for key, value in (candidates.series or {}).items()}
    # Magic's capacitors of the extraction, on the sizing's nodes of the same names
    magic = []
    for line in wired_lines:
        words = line.split()
        if words and re.match(r"^C\d+", words[0]):
            magic.append(" ".join(["%sm" % words[0]] + [w.replace("vss", "0") for w in words[1:3]] + words[3:]))
        elif words and words[0].startswith("Rfloat"):
            magic.append(line)
    if not magic:
        raise ValueError("%s holds no capacitor of Magic's" % wired)

    def drawn_name(element):
        if element in ("L_LP", "L_LN"):
            return element[2:]
        tag = element[3:]
        if tag not in by_tag:
            raise ValueError("no drawn inductor for %s" % element)
        return by_tag[tag]

    def with_r(lines):
        out = []
        for line in lines:
            words = line.split()
            if words and words[0].startswith("RW_"):
                line = "%s %s %s %r" % (words[0], words[1], words[2], float(resistance[drawn_name("LW_" + words[0][3:])]))
            elif words and words[0] in series:
                line = "%s %s %s %r" % (words[0], words[1], words[2], float(words[3]) - series[words[0]])
            out.append(line)
        return out

    def with_lk(lines):
        out = []
        for line in lines:
            words = line.split()
            if words and words[0].startswith("LW_"):
                i = inductors[drawn_name(words[0])]
                line = "%s %s %s %r" % (words[0], words[1], words[2], float(matrix[i, i]))
            elif words and words[0].startswith("K_"):
                i, j = inductors[drawn_name(words[1])], inductors[drawn_name(words[2])]
                # the spirals keep the model's Ls, so k is the drawn mutual over the inductances the network holds
                first = values[words[1]] if words[1] in ("L_LP", "L_LN") else matrix[i, i]
                second = values[words[2]] if words[2] in ("L_LP", "L_LN") else matrix[j, j]
                line = "%s %s %s %r" % (words[0], words[1], words[2], float(matrix[i, j] / math.sqrt(first * second)))
            out.append(line)
        return out

    def with_c(lines):
        return [line for line in lines if not LAYOUT_C.match(line)] + magic

    cases = [("the sizing's network", body),
             ("with the drawn wires' L and K", with_lk(body)),
             ("with the drawn wires' R (stacks and heads included)", with_r(body)),
             ("with Magic's capacitance for every layout and poly capacitance", with_c(body)),
             ("with all three", with_c(with_r(with_lk(body))))]
    found = []
    for number, (name, lines) in enumerate(cases):
        path = Path(folder) / "steps" / ("step%d.spice" % number)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines + [".ends qaf"]) + "\n")
        found.append((name, netlist_view(path, Path(folder) / "steps")))
    return found


def agreement(model, extracted):
    """The figures on which the sizing's model and the extracted netlist differ beyond the agreement."""
    wrong = []
    for key in KEYS:
        limit = PHASE_AGREEMENT if key == "phase_error_deg" else GAIN_AGREEMENT
        if not abs(model[key] - extracted[key]) <= limit:
            wrong.append(key)
    return wrong


def report(rows, wrong, command, stepped=None):
    lines = ["<!-- Generated by `%s`; rerun it rather than editing this file. -->" % command,
             "# qaf at typical in each view",
             "",
             "The sizing's network by mna (with the floorplan's wires and every coupling, and without them), and "
             "each netlist on benches/qaf_ac.sp at the typical corner of the locked specification (27 C, res and cap "
             "typical, 90 fF on each output). The last row is the reference for the differences; the sizing's model "
             "with wires is held to within %g deg and %g of it." % (PHASE_AGREEMENT, GAIN_AGREEMENT),
             "",
             "| view | phase error (deg) | gain error | mean gain | phase difference (deg) | gain error difference "
             "| mean gain difference |",
             "|---|---|---|---|---|---|---|"]
    last = rows[-1][1]
    for name, values in rows:
        lines.append("| %s | %.3f | %.4f | %.4f | %+.3f | %+.4f | %+.4f |" % (
            name, values["phase_error_deg"], values["gain_error"], values["gain_mean"],
            values["phase_error_deg"] - last["phase_error_deg"], values["gain_error"] - last["gain_error"],
            values["gain_mean"] - last["gain_mean"]))
    lines.append("")
    if wrong:
        lines.append("The sizing's model with wires differs from the last view beyond the agreement on: %s."
                     % ", ".join(wrong))
    else:
        lines.append("The sizing's model with wires agrees with the last view within the agreement.")
    if stepped:
        lines += ["", "## From the sizing's network toward the extraction", "",
                  "The sizing's network at typical in ngspice, with one part of what our extraction of the drawn block "
                  "gives put in place of the sizing's own: the drawn wires' inductance and coupling, their resistance "
                  "(from the wire to the device, so the via stacks and rppd heads leave the devices), and Magic's "
                  "capacitors (lumped as in the extracted netlist) for the wires', stacks', heads' and the rppd poly's.",
                  "", "| step | phase error (deg) | gain error | mean gain |", "|---|---|---|---|"]
        for name, values in stepped:
            lines.append("| %s | %.3f | %.4f | %.4f |" % (name, values["phase_error_deg"], values["gain_error"],
                                                           values["gain_mean"]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boa_phase.studies.views", description=__doc__.splitlines()[0])
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--sizing", default="designs/qaf.sizing.toml")
    parser.add_argument("--out")
    parser.add_argument("--drawn", help="the drawn wires (layout/wire_inductance.py); with it, the steps from the "
                                        "sizing's network toward the last netlist are run too")
    arguments = parser.parse_args(argv)
    argv = sys.argv[1:] if argv is None else list(argv)
    command = " ".join(["python -m boa_phase.studies.views"] + argv)
    try:
        wired, bare = sizing_views(arguments.sizing)
        rows = [("sizing, mna, wires and coupling", wired), ("sizing, mna, devices only", bare)]
        for name in arguments.netlists:
            rows.append((name, netlist_view(name)))
        stepped = steps(arguments.sizing, arguments.netlists[-1], arguments.drawn) if arguments.drawn else None
    except (spice.SpiceError, ValueError, KeyError) as error:
        sys.stderr.write("views: %s\n" % error)
        return 1
    wrong = agreement(wired, rows[-1][1])
    text = report(rows, wrong, command, stepped)
    sys.stdout.write(text)
    if arguments.out:
        Path(arguments.out).write_text(text)
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
