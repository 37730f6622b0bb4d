"""The floorplan of a sizing file as the layout reads it: Tcl of positions and wires, each spiral's PCell geometry."""
import argparse
import sys

from boa_phase.network import schematic
from boa_phase.qaf import block
from boa_phase.sg13g2 import floorplan


def sizing_geometry(path):
    """The floorplan's geometry dict from the [geometry] tables of a sizing file, as its schematic draws them."""
    tables = schematic.read_sizing(path).geometry
    geometry = {}
    for element, value in block.SPIRALS.items():
        table = tables[value]
        geometry[element] = (table["w"], table["s"], table["d"], int(table["nr_r"]))
    for element, value in list(block.RESISTORS.items()) + list(block.CAPACITORS.items()):
        geometry[element] = (tables[value]["w"], tables[value]["l"])
    return geometry


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boa_phase.qaf.plan_file",
                                     description="The qaf floorplan of a sizing file, for the layout.")
    parser.add_argument("sizing")
    parser.add_argument("--tcl", help="write the floorplan as Tcl for layout/qaf.tcl")
    parser.add_argument("--spiral", choices=("LP", "LN"), help="print the KLayout arguments of one spiral's PCell")
    parser.add_argument("--figure", help="draw the floorplan into a PNG file")
    options = parser.parse_args(argv)
    try:
        geometry = sizing_geometry(options.sizing)
        plan = floorplan.place(geometry)
        floorplan.check(plan)
        if options.tcl:
            floorplan.write_tcl(plan, options.tcl)
        if options.figure:
            floorplan.figure(plan, options.figure)
    except (ValueError, KeyError, OSError) as error:
        print("floorplan: %s: %s" % (options.sizing, error), file=sys.stderr)
        return 1
    if options.spiral:
        w, s, d, turns = geometry[options.spiral]
        print("-rd w=%su -rd s=%su -rd d=%su -rd nr=%d" % (floorplan.number_text(w), floorplan.number_text(s),
                                                           floorplan.number_text(d), turns))
    return 0


if __name__ == "__main__":
    sys.exit(main())
