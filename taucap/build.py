"""Write the GDS of every cell into build/gds."""
import argparse
from pathlib import Path

from taucap import cells


def build(names, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        layout = cells.new_layout()
        top = cells.CELLS[name](layout)
        if top.name != name:
            raise RuntimeError(f"cell function for {name} returned {top.name}")
        layout.write(str(folder / f"{name}.gds"))
        print(f"wrote {folder / name}.gds")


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
