"""boa-phase check: every sizing recomputed on its own band and load, each comparison named by its network."""
import glob
import tomllib
from dataclasses import dataclass
from pathlib import Path

from boa_phase.network import batchrun, figures, load as pin_load, reference, topology
from boa_phase.qaf import block
from boa_phase.search import optimize
from boa_phase.sg13g2 import devices

TOLERANCE = dict(phase_error_deg=0.05, relative=1e-3)

def _agree(first, second):
    """The figures on which two sets disagree beyond 0.05 deg and 0.1 %."""
    wrong = []
    for key in optimize.FIGURES:
        a, b = first[key], second[key]
        if key == "phase_error_deg":
            bad = not abs(a - b) <= TOLERANCE["phase_error_deg"]
        else:
            bad = not abs(a - b) <= TOLERANCE["relative"] * max(abs(b), 1e-3 if key == "gain_error" else 0)
        if bad:
            wrong.append(key)
    return wrong

@dataclass
class Comparison:
    """Two sets of figures of one network, and the figures on which they disagree beyond the tolerance."""
    network: str        # the network and corner, as printed
    sides: tuple        # what made the first and the second set
    first: dict
    second: dict
    tolerance: str
    wrong: list

def _sizing_loads(path, record, freqs):
    if "capacitance" in record["load"]:
        return float(record["load"]["capacitance"]), float(record["load"]["capacitance"])
    spice_load = pin_load.from_touchstone(Path(path).parent / record["load"]["touchstone"], record["load"]["port"],
                                          freqs)
    return spice_load.admittance(freqs), spice_load

def _elements_of(path):
    try:
        return tomllib.loads(Path(path).read_text()).get("elements")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError):
        return None

BLOCK_TOLERANCE = "%g deg and %g %%" % (block.REFERENCE_PHASE, 100 * block.REFERENCE_RELATIVE)

FILE_TOLERANCE = "%g deg and %g %%" % (TOLERANCE["phase_error_deg"], 100 * TOLERANCE["relative"])

def check_block(path, folder):
    """A block sizing: ngspice against scikit-rf on the network the file states and on the bare kit devices, both at
    typical, and the file's worst figures against those solved again over every corner."""
    record, variables, stated, _ = block.read_sizing(path)
    band = record["band"]
    freqs = figures.frequencies(band["start"], band["stop"], band["points"], band["centre"])
    analytic_load, spice_load = _sizing_loads(path, record, freqs)
    table = devices.corner_table(Path(folder) / "corner_table")
    point = optimize.Point(variables, {})
    evaluated = block.evaluate(point, table, freqs, analytic_load, band["centre"])
    wired, wired_reference = block.wired_check(evaluated, freqs, spice_load, band["centre"], Path(folder) / "wired")
    bare_reference, kit = block.reference_check(evaluated, freqs, spice_load, band["centre"], Path(folder) / "kit")

    def held(first, second):
        return block.differences(first, second, block.REFERENCE_PHASE, block.REFERENCE_RELATIVE)

    comparisons = dict(
        wired=Comparison("wired network (devices, wires, coupling) at typical", ("ngspice", "reference"), wired,
                         wired_reference, BLOCK_TOLERANCE, held(wired, wired_reference)),
        devices=Comparison("devices only, no wires or coupling (kit devices in ngspice, their equivalents in "
                           "scikit-rf) at typical", ("ngspice", "reference"), kit, bare_reference, BLOCK_TOLERANCE,
                           held(kit, bare_reference)),
        stated=Comparison("file's worst over %d corners" % len(table.names), ("file", "recomputed"), stated,
                          evaluated.worst, FILE_TOLERANCE, _agree(stated, evaluated.worst)))
    return dict(comparisons=comparisons, wrong={name: row.wrong for name, row in comparisons.items()})

def check_one(path, folder):
    """The comparisons of one sizing, on its own band and load: ngspice against the reference, and the file's own
    figures against them solved again."""
    if _elements_of(path) == "sg13g2":
        return check_block(path, folder)
    name, record, values, stated = optimize.read_sizing(path)
    net = topology.get(name)
    net.check_values(values)
    band = record["band"]
    freqs = figures.frequencies(band["start"], band["stop"], band["points"], band["centre"])
    analytic_load, spice_load = _sizing_loads(path, record, freqs)
    simulated, _, _ = batchrun.bench_figures(net, values, freqs, spice_load, folder, centre=band["centre"])
    analytic = reference.figures(net, values, freqs, analytic_load, centre=band["centre"])
    comparisons = dict(
        ngspice=Comparison("%s on ideal elements" % name, ("ngspice", "reference"), simulated, analytic,
                           FILE_TOLERANCE, _agree(simulated, analytic)),
        stated=Comparison("file's figures of %s" % name, ("file", "reference"), stated, analytic, FILE_TOLERANCE,
                          _agree(stated, analytic)))
    return dict(comparisons=comparisons, wrong={key: row.wrong for key, row in comparisons.items()})

def check(arguments):
    paths = arguments.sizing or sorted(glob.glob("designs/*.sizing.toml"))
    if not paths:
        raise ValueError("no sizing file to check (designs/*.sizing.toml)")
    failed = 0
    for path in paths:
        result = check_one(path, Path("build/check") / Path(path).stem)
        print("%s:" % path)
        for row in result["comparisons"].values():
            print("  %s: %s" % (row.network, "; ".join("%s %s %.6g %s %.6g" % (
                key, row.sides[0], row.first[key], row.sides[1], row.second[key]) for key in optimize.FIGURES)))
        for row in result["comparisons"].values():
            if row.wrong:
                print("  DISAGREE: %s: %s against %s beyond %s on %s" % (
                    row.network, row.sides[0], row.sides[1], row.tolerance, ", ".join(row.wrong)))
        if any(result["wrong"].values()):
            failed += 1
    print("check: %d of %d sizing files agree" % (len(paths) - failed, len(paths)))
    return 1 if failed else 0
