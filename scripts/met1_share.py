# ----------------------------------------------------------------------------
# met1_share.py    Share of the area between the rails that met1 covers
# ----------------------------------------------------------------------------
# Usage: $PYTHON_EXE scripts/met1_share.py GDS CELL
#
# The band between the rails runs over the whole width of the cell's
# areaid.standardc box (81/4), or of its prBoundary (235/4) where the cell
# has no such box, as Magic writes it, from the top of the VGND rail
# (y = 0.24 um) to the bottom of the VPWR rail (y = 2.48 um), as in the row
# template of gums/rules.tcl. Every met1 shape of the flattened cell (68/20) is merged,
# so overlapping shapes count once, and clipped to the band. The script
# prints one line, met1_share_pct = X, and exits with 1 on any problem.

import sys

import klayout.db as db

MET1 = (68, 20)
BOUNDARIES = ((81, 4), (235, 4))
BAND_BOTTOM_UM = 0.24
BAND_TOP_UM = 2.48


def share_pct(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path} holds no cell {name}")
    boundary = db.Region()
    for marker in BOUNDARIES:
        index = layout.find_layer(*marker)
        if index is not None:
            boundary = db.Region(cell.begin_shapes_rec(index)).merged()
            if not boundary.is_empty():
                break
    if boundary.is_empty():
        raise ValueError(f"{name} has no areaid.standardc box and no prBoundary")
    if boundary.count() != 1 or not boundary[0].is_box():
        raise ValueError(f"{name} needs one rectangular cell boundary")
    box = boundary.bbox()
    scale = 1.0 / layout.dbu
    band = db.Region(db.Box(box.left, round(BAND_BOTTOM_UM * scale),
                            box.right, round(BAND_TOP_UM * scale)))
    if band.area() <= 0:
        raise ValueError(f"{name} has no width")
    metal_index = layout.find_layer(*MET1)
    metal = db.Region()
    if metal_index is not None:
        metal = db.Region(cell.begin_shapes_rec(metal_index)).merged()
    return 100.0 * (metal & band).area() / band.area()


def main(arguments):
    if len(arguments) != 2:
        raise ValueError("usage: met1_share.py GDS CELL")
    print(f"met1_share_pct = {share_pct(*arguments):.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError) as error:
        print(f"met1_share: {error}", file=sys.stderr)
        sys.exit(1)
