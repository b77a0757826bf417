"""Shapes drawn more than once on one layer of one cell."""
import argparse
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

from taucap.checks import CheckError, read_layout


def duplicates(layout):
    """Boxes and polygons that repeat within one cell and layer: (cell, "layer/datatype", polygon, count).

    Boxes are compared as polygons, so a box and a polygon of the same outline
    count as the same shape. Properties are left out of the comparison, because
    a terminal box and a plain box at one place draw the same metal. Instances
    are not looked into, and every cell of the layout is judged on its own."""
    found = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            counts = Counter()
            for shape in cell.shapes(index).each():
                if shape.is_box() or shape.is_polygon() or shape.is_simple_polygon():
                    counts[shape.polygon] += 1
            info = layout.get_info(index)
            for polygon, count in counts.items():
                if count > 1:
                    found.append((cell.name, f"{info.layer}/{info.datatype}", polygon, count))
    return found


def describe(found, dbu):
    """One line per duplicate, coordinates in um."""
    return [f"{cell} {layer}: {polygon.transformed(db.CplxTrans(dbu))} drawn {count} times"
            for cell, layer, polygon, count in found]


def check_file(path):
    """Result lines for one GDS file and whether it is free of duplicates; raises CheckError when it cannot judge."""
    layout, top = read_layout(path)
    found = duplicates(layout)
    if not found:
        return True, [f"pass {top.name}: {layout.cells()} cells, no shape drawn twice"]
    return False, [f"fail {top.name}: {len(found)} shapes drawn more than once"] + [
        f"  {line}" for line in describe(found, layout.dbu)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layouts", nargs="+", type=Path)
    args = parser.parse_args(argv)
    failed = False
    for path in args.layouts:
        try:
            ok, lines = check_file(path)
        except CheckError as error:
            ok, lines = False, [f"error {error}"]
        failed |= not ok
        for line in lines:
            print(f"shapes {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
