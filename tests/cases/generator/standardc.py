# ----------------------------------------------------------------------------
# standardc.py    Standard cell marker against the cell boundary
# ----------------------------------------------------------------------------
# Usage: $PYTHON_EXE tests/cases/generator/standardc.py GDS CELL
# Prints the marker's box in um when areaid.standardc (81/4) covers the
# prBoundary (235/4) exactly, and fails otherwise.

import sys

import klayout.db as db

MARKER = (81, 4)
BOUNDARY = (235, 4)


def region(layout, cell, pair, label):
    index = layout.find_layer(*pair)
    shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if shapes.is_empty():
        raise ValueError(f"{cell.name} has no {label} ({pair[0]}/{pair[1]})")
    return shapes.merged()


def main(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"KLayout cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path} holds no cell {name}")

    marker = region(layout, cell, MARKER, "areaid.standardc")
    boundary = region(layout, cell, BOUNDARY, "prBoundary")
    outside = (marker - boundary).area() * layout.dbu ** 2
    uncovered = (boundary - marker).area() * layout.dbu ** 2
    if outside > 0 or uncovered > 0:
        raise ValueError(f"areaid.standardc of {name} leaves {uncovered:.6f} um2 of the"
                         f" boundary uncovered and reaches {outside:.6f} um2 past it")

    box = marker.bbox()
    print(" ".join(f"{value * layout.dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top)))


if __name__ == "__main__":
    try:
        if len(sys.argv) != 3:
            raise ValueError("usage: standardc.py GDS CELL")
        main(sys.argv[1], sys.argv[2])
    except ValueError as error:
        print(f"standardc: {error}", file=sys.stderr)
        sys.exit(1)
