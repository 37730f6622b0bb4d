"""A layout with cases just inside and just past LU.b and each wide-line spacing rule, for
comparing layout/rules.py with the kit's KLayout deck.

    $PYTHON_EXE layout/rules_planted.py OUT.gds
"""
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "TopMetal2": (134, 0)}

# name, layer, boxes in um (x1, y1, x2, y2); what each case holds is in its name
CASES = (
    # LU.b: a tie (p active) and N+ active whose far end lies 19.9, 20.1 or 25 um from it
    ("lu_inside_19.9", [("Activ", (0, 0, 2, 2)), ("pSD", (-0.5, -0.5, 2.5, 2.5)), ("Activ", (10, 0, 21.9, 2))]),
    ("lu_strip_far_end_20.1", [("Activ", (100, 0, 102, 2)), ("pSD", (99.5, -0.5, 102.5, 2.5)),
                               ("Activ", (110, 0, 122.1, 2))]),
    ("lu_all_past_23", [("Activ", (200, 0, 202, 2)), ("pSD", (199.5, -0.5, 202.5, 2.5)),
                        ("Activ", (225, 0, 227, 2))]),
    # Metal1 beside a 0.5 um line
    ("m1_space_0.215_run_5", [("Metal1", (0, 50, 5, 50.5)), ("Metal1", (0, 50.715, 5, 50.915))]),
    ("m1_space_0.215_run_0.5", [("Metal1", (20, 50, 25, 50.5)), ("Metal1", (20, 50.715, 20.5, 50.915))]),
    ("m1_space_0.225_run_5", [("Metal1", (40, 50, 45, 50.5)), ("Metal1", (40, 50.725, 45, 50.925))]),
    ("m1_two_wide_space_0.2", [("Metal1", (60, 50, 65, 50.5)), ("Metal1", (60, 50.7, 65, 51.2))]),
    # Metal2 beside a 0.5 um line
    ("m2_space_0.235_run_1.01", [("Metal2", (0, 70, 5, 70.5)), ("Metal2", (0, 70.735, 1.01, 70.935))]),
    ("m2_space_0.235_run_0.99", [("Metal2", (20, 70, 25, 70.5)), ("Metal2", (20, 70.735, 20.99, 70.935))]),
    # Metal3 beside a 10.5 um line
    ("m3_space_0.55_run_15", [("Metal3", (0, 100, 20, 110.5)), ("Metal3", (0, 111.05, 15, 111.55))]),
    ("m3_space_0.55_run_9.9", [("Metal3", (40, 100, 60, 110.5)), ("Metal3", (40, 111.05, 49.9, 111.55))]),
    # TopMetal2 beside a 6 um line
    ("tm2_space_4.9_run_60", [("TopMetal2", (0, 200, 80, 206)), ("TopMetal2", (0, 210.9, 60, 212.9))]),
    ("tm2_space_4.9_run_49.9", [("TopMetal2", (100, 200, 180, 206)), ("TopMetal2", (100, 210.9, 149.9, 212.9))]),
)


def main(out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("planted")
    for _, boxes in CASES:
        for name, box in boxes:
            index = layout.layer(*LAYERS[name])
            top.shapes(index).insert(db.DBox(*box))
    layout.write(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.stderr.write(__doc__)
        sys.exit(2)
    main(sys.argv[1])
