# ----------------------------------------------------------------------------
# cases.py    GDS cases of tests/met1_share.test
# ----------------------------------------------------------------------------
# Usage: $PYTHON_EXE tests/cases/met1_share/cases.py FOLDER
# Writes one GDS a case into FOLDER. Shapes are in um; every cell is 4.6 um
# wide, so its band between the rails is 4.6 by 2.24 um = 10.304 um2.

import sys

import klayout.db as db

CASES = {
    # one met1 box of 1.0 by 1.12 inside the band: 1.12 / 10.304
    "inside": {"boundary": (81, 4), "met1": [(1.0, 0.5, 2.0, 1.62)]},
    # rails and a box from y = 0 to 1.0: only 1.0 by 0.76 lies in the band
    "rails": {"boundary": (81, 4), "met1": [(0.0, -0.24, 4.6, 0.24), (0.0, 2.48, 4.6, 2.96),
                                            (1.0, 0.0, 2.0, 1.0)]},
    # two boxes of 1.0 by 1.0 that overlap by 0.5 by 1.0: union 1.5
    "overlap": {"boundary": (81, 4), "met1": [(1.0, 0.5, 2.0, 1.5), (1.5, 0.5, 2.5, 1.5)]},
    # the prBoundary that Magic writes, with the box of "inside"
    "prboundary": {"boundary": (235, 4), "met1": [(1.0, 0.5, 2.0, 1.62)]},
    # no boundary at all
    "noboundary": {"boundary": None, "met1": [(1.0, 0.5, 2.0, 1.62)]},
    # no met1 at all: nothing covered
    "nometal": {"boundary": (81, 4), "met1": []},
}


def write(folder, name, case):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("A")
    if case["boundary"] is not None:
        index = layout.layer(*case["boundary"])
        cell.shapes(index).insert(db.DBox(0.0, 0.0, 4.6, 2.72))
    metal = layout.layer(68, 20)
    for box in case["met1"]:
        cell.shapes(metal).insert(db.DBox(*box))
    layout.write(f"{folder}/{name}.gds")


if __name__ == "__main__":
    for name, case in CASES.items():
        write(sys.argv[1], name, case)
