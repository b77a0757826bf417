"""LU.b: every N+ active in the p-substrate lies within 20 um of a substrate tie."""
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from taucap import tech
from taucap.checks import CheckError, read_layout


# vertices of the polygon that stands in for the circle of reach
SIDES = 128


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
    # The ties grow by a polygon inside the circle of the limit. Its vertices are
    # rounded toward the centre, so none lies outside the circle for any limit.
    # Between vertices its reach falls short by up to 0.0003 of the limit and 1.5
    # database units, where the check may fail a shape that is in fact within the
    # limit, never the reverse.
    radius = limit / layout.dbu
    disc = db.Polygon([db.Point(math.trunc(radius * math.cos(2 * math.pi * k / SIDES)),
                                math.trunc(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])
    reach = ties.minkowski_sum(disc)
    return nplus - reach, nplus.count(), ties.count()


def check_file(path, limit=None):
    """Judge the top cell of one GDS file; returns a result line, raises CheckError when it cannot."""
    layout, top = read_layout(path)
    limit = tech.rule("LU_b") if limit is None else limit
    bad, nplus, ties = violations(layout, top, limit)
    if bad.is_empty():
        return True, f"pass {top.name}: {nplus} N+ active shapes, {ties} ties, none beyond {limit:g} um"
    first = min(bad.each(), key=lambda piece: (piece.bbox().left, piece.bbox().bottom))
    spot = min(first.each_point_hull(), key=lambda point: (point.x, point.y))
    return False, (f"fail {top.name}: N+ active beyond {limit:g} um of a substrate tie, "
                   f"{bad.count()} pieces, first at ({spot.x * layout.dbu:.2f}, {spot.y * layout.dbu:.2f})")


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
