"""Write the GDS of every cell into build/gds."""
import argparse
from pathlib import Path

import gdstk

from taucap import cells


def read_back(path, name):
    """Read a written stream with a second reader; returns its width and height in um."""
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if [cell.name for cell in tops] != [name]:
        raise RuntimeError(f"{path}: top cells {[cell.name for cell in tops]}, expected [{name}]")
    (x1, y1), (x2, y2) = tops[0].bounding_box()
    return x2 - x1, y2 - y1


def build(names, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        layout = cells.new_layout()
        top = cells.CELLS[name](layout)
        if top.name != name:
            raise RuntimeError(f"cell function for {name} returned {top.name}")
        path = folder / f"{name}.gds"
        layout.write(str(path))
        width, height = read_back(path, name)
        print(f"wrote {path}, {width:.2f} x {height:.2f} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build/gds", type=Path)
    args = parser.parse_args()
    unknown = [name for name in args.cells if name not in cells.CELLS]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    build(args.cells or list(cells.CELLS), args.out)


if __name__ == "__main__":
    main()
