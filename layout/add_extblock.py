# Adds EXTBlock over every rppd in a GDS that Magic wrote, which leaves it out.
import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# EXTBlock must enclose the resistor's poly by 0.18 um (Rppd.d)
ENCLOSURE_UM = 0.18


def fail(message):
    print("add_extblock.py: " + message, file=sys.stderr)
    sys.exit(1)


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def main():
    names = globals()
    if "gds" not in names or "out" not in names:
        fail("give -rd gds=IN -rd out=OUT")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail("cannot read %s: %s" % (gds, error))
    tops = layout.top_cells()
    if len(tops) != 1:
        fail("%s has %d top cells, not one" % (gds, len(tops)))
    top = tops[0]

    # rppd bodies: PolyRes under SalBlock and pSD, with no nSD (that is rhigh)
    bodies = flat(layout, top, POLYRES)
    bodies = bodies.inside(flat(layout, top, PSD)).interacting(flat(layout, top, SALBLOCK))
    bodies = bodies.not_interacting(flat(layout, top, NSD))
    if bodies.is_empty():
        fail("no rppd body (PolyRes %d/%d in pSD and SalBlock) in %s" % (POLYRES + (gds,)))

    # the body with its GatPoly heads, grown by the enclosure
    poly = (flat(layout, top, GATPOLY) + flat(layout, top, POLYRES)).merged()
    resistors = poly.interacting(bodies)
    block = resistors.sized(int(round(ENCLOSURE_UM / layout.dbu)))

    top.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())
    layout.write(out)
    print("add_extblock.py: %d rppd, EXTBlock added in %s, written to %s"
          % (bodies.count(), top.name, out))


main()
