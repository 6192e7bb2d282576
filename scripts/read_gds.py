#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# read_gds.py    Shapes of chosen cells and layers, via KLayout
# ----------------------------------------------------------------------------

import argparse
import os
import sys
import tempfile

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


class ReadError(Exception):
    pass


def layer_pair(text):
    try:
        layer, datatype = (int(part) for part in text.split("/"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not LAYER/DATATYPE")
    return layer, datatype


# KLayout prints its reader warnings on the process output, not through
# Python, so both descriptors are caught around the read. A warning means
# that an element was dropped or repaired, and is taken as a failure.
def read_layout(path):
    layout = db.Layout()
    sys.stdout.flush()
    sys.stderr.flush()
    saved = {number: os.dup(number) for number in (1, 2)}
    with tempfile.TemporaryFile() as log:
        for number in saved:
            os.dup2(log.fileno(), number)
        try:
            layout.read(path)
            failure = None
        except RuntimeError as error:
            failure = str(error)
        finally:
            for number, copy in saved.items():
                os.dup2(copy, number)
                os.close(copy)
        log.seek(0)
        warnings = log.read().decode("utf-8", "replace").strip()

    if failure is not None:
        failure = failure.removesuffix(" in Layout.read")
        raise ReadError(f"KLayout cannot read {path}: {failure}")
    if warnings:
        raise ReadError(f"KLayout warns on {path}: {' '.join(warnings.split())}")
    return layout


def contour_text(points):
    return "{" + " ".join(f"{point.x} {point.y}" for point in points) + "}"


def shape_lines(layout, cell, layers):
    lines = []
    for layer, datatype in layers:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                continue
            for piece in db.Region(shape.polygon).merged().each():
                contours = [contour_text(piece.each_point_hull())]
                for hole in range(piece.holes()):
                    contours.append(contour_text(piece.each_point_hole(hole)))
                lines.append(f"shape {layer} {datatype} {' '.join(contours)}")
    return lines


# Listing, in database units:
#
#   dbu UM                                     um per database unit
#   cell NAME INSTANCES                        each asked cell that the file describes
#   shape LAYER DATATYPE {HULL} ?{HOLE} ...?   one element, merged on its own
#   end
#
# A cell that the file only places is left out, and so are texts.
def listing(path, cells, layers):
    layout = read_layout(path)

    # KLayout also reads OASIS, LEF, DEF, CIF and DXF, and takes 1 nm when a
    # GDS file has no UNITS record, so both are refused here.
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise ReadError(f"{path} is not a GDS stream (no HEADER record)")
    if layout.meta_info_value("dbum") is None:
        raise ReadError(f"{path} has no UNITS record")

    lines = [f"dbu {layout.dbu!r}"]
    for name in cells:
        cell = layout.cell(name)
        if cell is None or cell.is_ghost_cell():
            continue
        lines.append(f"cell {name} {cell.child_instances()}")
        lines.extend(shape_lines(layout, cell, layers))
    lines.append("end")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Shapes of chosen cells and layers of a GDS file")
    parser.add_argument("gds")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("-layer", action="append", type=layer_pair, required=True,
                        metavar="LAYER/DATATYPE")
    arguments = parser.parse_args()
    try:
        lines = listing(arguments.gds, arguments.cells, arguments.layer)
    except ReadError as error:
        print(f"read_gds: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
