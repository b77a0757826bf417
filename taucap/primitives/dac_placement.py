"""Which pair cell of the full array belongs to which bit, and how well each bit is spread."""
from dataclasses import dataclass

# (inner bit, inner run length, outer bit) for rows 0 to 15 of the lower-right quadrant
LOWER_RIGHT = (
    (8, 6, 9), (2, 0, 9), (3, 1, 7), (6, 7, 9), (9, 9, 8), (4, 4, 8), (5, 6, 9), (8, 14, 5),
    (9, 15, 2), (8, 15, 9), (9, 7, 6), (9, 15, 0), (9, 6, 8), (7, 1, 9), (9, 15, 3), (7, 16, 0),
)

# lower-right table of the 4 x 4 array of bits 0 to 4, drawn by the tests
SMALL = ((3, 2, 3), (0, 1, 2))


def bit_counts(bits):
    """Pair cells of each bit: B0 one, bit i 2^(i-1)."""
    return {bit: 1 if bit == 0 else 2 ** (bit - 1) for bit in range(bits + 1)}


def placement(table=LOWER_RIGHT):
    """Grid {(row, column): bit} of the whole active block from a lower-right table."""
    q = len(table)
    top = _top_bit(q)
    grid = {}
    for row, entry in enumerate(table):
        if len(entry) != 3:
            raise ValueError(f"row {row}: an entry is (inner bit, run, outer bit), not {entry!r}")
        inner, run, outer = entry
        if not isinstance(run, int) or not 0 <= run <= q:
            raise ValueError(f"row {row}: inner run must be 0 to {q}, not {run!r}")
        for bit in (inner, outer):
            if not isinstance(bit, int) or bit < 0 or bit == 1 or bit >= top:
                raise ValueError(f"row {row}: bit {bit!r} cannot sit in the lower-right quadrant")
        for offset in range(q):
            grid[(row, q + offset)] = inner if offset < run else outer
    for (row, column), bit in list(grid.items()):
        grid[(2 * q - 1 - row, 2 * q - 1 - column)] = 1 if bit == 0 else bit
    for row in range(q):
        for column in range(q):
            grid[(row, column)] = top
            grid[(row + q, column + q)] = top
    counts = bit_counts(top)
    found = {bit: 0 for bit in counts}
    for bit in grid.values():
        found[bit] += 1
    if found != counts:
        wrong = {bit: (found[bit], counts[bit]) for bit in counts if found[bit] != counts[bit]}
        raise ValueError(f"cells per bit (placed, needed): {wrong}")
    return grid


def _top_bit(q):
    """The bit that fills two quadrants of a 2q x 2q block."""
    cells = 4 * q * q
    top = cells.bit_length() - 1
    if 2 ** top != cells or top < 2:
        raise ValueError(f"a {2 * q} x {2 * q} block does not hold a binary array")
    return top


@dataclass(frozen=True)
class Spread:
    bit: int
    cells: int
    perimeter: int
    perimeter_share: float
    x2_excess: float
    y2_excess: float


def spread(grid, width, height, channel):
    """For every bit: its cells beside the dummy ring against its share of the weight, and its
    second moments of position about the array centre against their share.

    Positions are the cell centres in um, the channel included. A moment's
    excess is (the bit's sum of x^2 - its weight share of the whole array's sum)
    divided by the array's mean x^2, so it reads in cells: +2 means as much as
    two cells more at the array's mean square distance than proportion gives."""
    if not grid:
        raise ValueError("empty placement")
    side = int(round(len(grid) ** 0.5))
    if side * side != len(grid) or set(grid) != {(r, c) for r in range(side) for c in range(side)}:
        raise ValueError("placement is not a full square block")
    half = side // 2
    centre_x = (side * width + channel) / 2
    centre_y = side * height / 2
    total = len(grid)

    def position(row, column):
        x = (column + 0.5) * width + (channel if column >= half else 0.0)
        return x - centre_x, (row + 0.5) * height - centre_y

    edge = {(r, c) for r, c in grid if r in (0, side - 1) or c in (0, side - 1)}
    all_x2 = sum(position(*cell)[0] ** 2 for cell in grid)
    all_y2 = sum(position(*cell)[1] ** 2 for cell in grid)
    mean_x2, mean_y2 = all_x2 / total, all_y2 / total
    result = []
    for bit in sorted(set(grid.values())):
        cells = [cell for cell, b in grid.items() if b == bit]
        share = len(cells) / total
        x2 = sum(position(*cell)[0] ** 2 for cell in cells)
        y2 = sum(position(*cell)[1] ** 2 for cell in cells)
        result.append(Spread(bit, len(cells), sum(cell in edge for cell in cells), share * len(edge),
                             (x2 - share * all_x2) / mean_x2, (y2 - share * all_y2) / mean_y2))
    return result


def half_row_runs(grid):
    """Runs of one bit in every half-row: [(row, first column, last column, bit, exit)], where exit
    is "channel" for a run beside the channel and "left" or "right" for one beside the dummy
    column. A half-row with a run that touches neither is rejected."""
    side = int(round(len(grid) ** 0.5))
    half = side // 2
    runs = []
    for row in range(side):
        for first, last, inward in ((0, half - 1, False), (half, side - 1, True)):
            columns = list(range(first, last + 1))
            pieces = []
            for column in columns:
                if pieces and pieces[-1][2] == grid[(row, column)]:
                    pieces[-1][1] = column
                else:
                    pieces.append([column, column, grid[(row, column)]])
            if len(pieces) > 2:
                raise ValueError(f"row {row}: {len(pieces)} runs in a half-row, at most 2 can leave it")
            for start, end, bit in pieces:
                at_channel = (end == half - 1) if not inward else (start == half)
                if at_channel:
                    runs.append((row, start, end, bit, "channel"))
                else:
                    runs.append((row, start, end, bit, "right" if inward else "left"))
    return runs


def bit_map(grid):
    """Rows of the placement from the top down, one character a cell (bit 10 as A), the channel as |."""
    side = int(round(len(grid) ** 0.5))
    lines = []
    for row in reversed(range(side)):
        marks = ["%X" % grid[(row, column)] for column in range(side)]
        lines.append("".join(marks[:side // 2]) + "|" + "".join(marks[side // 2:]))
    return lines


def main():
    from taucap.primitives.dac_array import CHANNEL_FOR
    from taucap.primitives.dac_pair import HEIGHT, WIDTH
    grid = placement()
    print("\n".join(bit_map(grid)))
    channel = CHANNEL_FOR(grid)
    print(f"{'bit':>4} {'cells':>6} {'edge':>5} {'share':>7} {'x2 excess':>10} {'y2 excess':>10}")
    for s in spread(grid, WIDTH, HEIGHT, channel):
        print(f"{s.bit:>4} {s.cells:>6} {s.perimeter:>5} {s.perimeter_share:>7.2f} {s.x2_excess:>10.2f} "
              f"{s.y2_excess:>10.2f}")


if __name__ == "__main__":
    main()
