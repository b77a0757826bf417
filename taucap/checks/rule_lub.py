"""LU.b: every N+ active in the p-substrate lies within 20 um of a substrate tie."""
import argparse
import sys
from pathlib import Path

import klayout.db as db

from taucap import tech
from taucap.checks import CheckError, read_layout


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))


def violations(layout, cell, limit=None):
    """N+ active outside NWell that lies farther than limit um from every pSD tie outside NWell."""
    limit = tech.rule("LU_b") if limit is None else limit
    activ = _region(layout, cell, "Activ")
    psd = _region(layout, cell, "pSD")
    nwell = _region(layout, cell, "NWell")
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    # Sizing in mode 2 cuts the corners of the reach, so a point it leaves out may
    # still be within the limit on the diagonal; the check errs towards a failure.
    reach = ties.sized(round(limit / layout.dbu), round(limit / layout.dbu), 2)
    return nplus - reach, nplus.count(), ties.count()


def check_file(path, limit=None):
    """Judge the top cell of one GDS file; returns a result line, raises CheckError when it cannot."""
    layout, top = read_layout(path)
    limit = tech.rule("LU_b") if limit is None else limit
    bad, nplus, ties = violations(layout, top, limit)
    if bad.is_empty():
        return True, f"pass {top.name}: {nplus} N+ active shapes, {ties} ties, none beyond {limit:g} um"
    spot = bad.bbox().center()
    return False, (f"fail {top.name}: N+ active beyond {limit:g} um of a substrate tie, "
                   f"{bad.count()} pieces, first near ({spot.x * layout.dbu:.2f}, {spot.y * layout.dbu:.2f})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layouts", nargs="+", type=Path)
    parser.add_argument("--limit", type=float, default=None, help="distance in um (default: the kit's LU.b)")
    args = parser.parse_args(argv)
    failed = False
    for path in args.layouts:
        try:
            ok, line = check_file(path, args.limit)
        except CheckError as error:
            ok, line = False, f"error {error}"
        failed |= not ok
        print(f"rule_lub {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
