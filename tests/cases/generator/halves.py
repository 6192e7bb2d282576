# ----------------------------------------------------------------------------
# halves.py    Mirror check of the halves of a dual-rail cell
# ----------------------------------------------------------------------------
# Usage: $PYTHON_EXE tests/cases/generator/halves.py GDS CELL LEFT RIGHT
# Clips every drawn layer of the flattened cell to the left half (x from 0 to
# LEFT um) and to the right half (x from RIGHT um to the cell's width),
# mirrors the right half about the cell's vertical centre line, and prints
# one line a layer with the area in um2 that the two halves do not share.
# A cell with no prBoundary (235/4) or no shape in a layer fails.

import sys

import klayout.db as db

LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20)}


def main(path, name, left_um, right_um):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path} holds no cell {name}")
    index = layout.find_layer(235, 4)
    if index is None:
        raise ValueError(f"{name} has no prBoundary")
    box = db.Region(cell.begin_shapes_rec(index)).bbox()
    scale = 1.0 / layout.dbu
    left = db.Region(db.Box(box.left, box.bottom - 1000, round(left_um * scale), box.top + 1000))
    right = db.Region(db.Box(round(right_um * scale), box.bottom - 1000, box.right, box.top + 1000))
    mirror = db.Trans(db.Trans.M90, box.left + box.right, 0)
    for label, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            raise ValueError(f"{name} has no layer {label}")
        shapes = db.Region(cell.begin_shapes_rec(index)).merged()
        a = shapes & left
        b = (shapes & right).transformed(mirror)
        print(f"{label} {(a ^ b).area() * layout.dbu * layout.dbu:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4]))
    except (ValueError, IndexError, RuntimeError) as error:
        print(f"halves: {error}", file=sys.stderr)
        sys.exit(1)
