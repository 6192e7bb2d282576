#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# write_gds.py    Layout case description to GDS, via KLayout
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db


class CaseError(Exception):
    pass


def layer_pair(text):
    parts = text.split("/")
    if len(parts) != 2 or not all(part.isdigit() for part in parts):
        raise CaseError(f"bad layer '{text}'")
    return int(parts[0]), int(parts[1])


def integers(words):
    try:
        return [int(word) for word in words]
    except ValueError:
        raise CaseError(f"bad coordinates '{' '.join(words)}'")


def points(words):
    numbers = integers(words)
    if len(numbers) % 2 != 0:
        raise CaseError(f"odd number of coordinates '{' '.join(words)}'")
    return [db.Point(x, y) for x, y in zip(numbers[0::2], numbers[1::2])]


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.dbu = None
        self.cell = None
        self.defined = set()
        self.truncate = 0
        self.units = True
        self.oasis = False

    def cell_named(self, name):
        cell = self.layout.cell(name)
        return cell if cell is not None else self.layout.create_cell(name)

    def shapes(self, layer):
        if self.cell is None:
            raise CaseError("shape outside a cell")
        return self.cell.shapes(self.layout.layer(*layer_pair(layer)))

    def read(self, path):
        with open(path) as stream:
            for line in stream:
                words = line.split()
                if words and not words[0].startswith("#"):
                    try:
                        self.line(path, words)
                    except CaseError as error:
                        raise CaseError(f"{os.path.basename(path)}: {error} in '{line.strip()}'")

    def line(self, path, words):
        keyword, arguments = words[0], words[1:]
        if keyword == "dbu":
            self.dbu = float(arguments[0])
            self.layout.dbu = self.dbu
        elif keyword == "cell":
            if self.cell is not None or arguments[0] in self.defined:
                raise CaseError("cell inside a cell or defined twice")
            self.cell = self.cell_named(arguments[0])
            self.defined.add(arguments[0])
        elif keyword == "end":
            if self.cell is None:
                raise CaseError("end outside a cell")
            self.cell = None
        elif keyword == "rect":
            x1, y1, x2, y2 = integers(arguments[1:5])
            self.shapes(arguments[0]).insert(db.Box(x1, y1, x2, y2))
        elif keyword == "polygon":
            self.shapes(arguments[0]).insert(db.Polygon(points(arguments[1:]), True))
        elif keyword == "path":
            width, kind = integers(arguments[1:3])
            if kind not in (0, 1, 2):
                raise CaseError(f"path type {kind}")
            extension = 0 if kind == 0 else width // 2
            path_shape = db.Path(points(arguments[3:]), width, extension, extension, kind == 1)
            self.shapes(arguments[0]).insert(path_shape)
        elif keyword == "sref":
            if self.cell is None:
                raise CaseError("sref outside a cell")
            x, y = integers(arguments[1:3])
            child = self.cell_named(arguments[0])
            self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))
        elif keyword == "text":
            x, y = integers(arguments[1:3])
            self.shapes(arguments[0]).insert(db.Text(arguments[3], x, y))
        elif keyword == "include":
            self.read(os.path.join(os.path.dirname(path), arguments[0]))
        elif keyword == "truncate":
            self.truncate = integers(arguments[:1])[0]
        elif keyword == "nounits":
            self.units = False
        elif keyword == "oasis":
            self.oasis = True
        else:
            raise CaseError(f"unknown keyword '{keyword}'")

    # Cells that are placed but never described become ghost cells, which
    # KLayout references in the file without writing them.
    def write(self, path):
        if self.dbu is None:
            raise CaseError("no dbu line")
        if self.cell is not None:
            raise CaseError("last cell has no end")
        for cell in self.layout.each_cell():
            if cell.name not in self.defined:
                cell.ghost_cell = True
        options = db.SaveLayoutOptions()
        options.format = "OASIS" if self.oasis else "GDS2"
        self.layout.write(path, options)

        with open(path, "rb") as stream:
            data = stream.read()
        if not self.units:
            data = without_units(data)
        if self.truncate > 0:
            data = data[:-self.truncate]
        with open(path, "wb") as stream:
            stream.write(data)


# Drops the UNITS record (type 3) from a GDS stream
def without_units(data):
    position = 0
    while position + 4 <= len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        if length < 4:
            break
        if data[position + 2] == 3:
            return data[:position] + data[position + length:]
        position += length
    raise CaseError("no UNITS record to drop")


def main():
    if len(sys.argv) != 3:
        print("usage: write_gds.py CASE.txt OUTPUT", file=sys.stderr)
        return 2
    case = Case()
    try:
        case.read(sys.argv[1])
        case.write(sys.argv[2])
    except (CaseError, OSError, ValueError, IndexError) as error:
        print(f"write_gds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
