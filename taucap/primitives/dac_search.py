"""Annealing search for the lower-right table of the full array; prints the table for dac_placement.LOWER_RIGHT."""
import argparse
import math
import random

from taucap.primitives.dac_placement import bit_counts

Q = 16


def search(width, height, channel, seed=1, restarts=12, steps=40000):
    q = Q
    side = 2 * q
    top = (4 * q * q).bit_length() - 1
    counts = bit_counts(top)
    total = 4 * q * q
    bits = [bit for bit in counts if bit not in (1, top)]
    # the quadrant holds half of each bit, and B0 where its mirror holds B1
    need = {bit: counts[bit] // 2 for bit in bits}
    need[0] = 1
    centre_x = (side * width + channel) / 2
    centre_y = side * height / 2

    def position(row, column):
        x = (column + 0.5) * width + (channel if column >= q else 0.0)
        return x - centre_x, (row + 0.5) * height - centre_y

    cells = [(r, c) for r in range(side) for c in range(side)]
    all_x2 = sum(position(*cell)[0] ** 2 for cell in cells)
    all_y2 = sum(position(*cell)[1] ** 2 for cell in cells)
    mean_x2, mean_y2 = all_x2 / total, all_y2 / total
    edge_count = 4 * side - 4

    # per row of the lower-right quadrant and run length: (cells beside the ring, x^2, y^2) of the
    # inner run; the outer run is the row's total less it. The upper-left mirror doubles each.
    prefix = []
    for row in range(q):
        acc = [(0, 0.0, 0.0)]
        for offset in range(q):
            column = q + offset
            x, y = position(row, column)
            edge = int(row == 0 or column == side - 1)
            p, x2, y2 = acc[-1]
            acc.append((p + edge, x2 + x * x, y2 + y * y))
        prefix.append(acc)

    def contributions(row, entry):
        inner, run, outer = entry
        whole = prefix[row][q]
        part = prefix[row][run]
        rest = tuple(w - p for w, p in zip(whole, part))
        return ((inner, run, *part), (outer, q - run, *rest))

    def cost_of(sums):
        cost = 0.0
        for bit in bits:
            n, p, x2, y2 = sums[bit]
            share = 2 * need[bit] / total
            miss_n = n - need[bit]
            miss_p = 2 * p - share * edge_count
            miss_x = (2 * x2 - share * all_x2) / mean_x2
            miss_y = (2 * y2 - share * all_y2) / mean_y2
            cost += 100.0 * miss_n * miss_n + miss_p * miss_p + miss_x * miss_x + miss_y * miss_y
        return cost

    def sums_of(table):
        sums = {bit: [0, 0, 0.0, 0.0] for bit in bits}
        for row, entry in enumerate(table):
            for bit, n, p, x2, y2 in contributions(row, entry):
                s = sums[bit]
                s[0] += n
                s[1] += p
                s[2] += x2
                s[3] += y2
        return sums

    rng = random.Random(seed)
    best = None
    for _ in range(restarts):
        table = [(rng.choice(bits), rng.randint(0, q), rng.choice(bits)) for _ in range(q)]
        cost = cost_of(sums_of(table))
        temperature = 50.0
        for _ in range(steps):
            trial = list(table)
            row = rng.randrange(q)
            inner, run, outer = trial[row]
            move = rng.randrange(4)
            if move == 0:
                inner = rng.choice(bits)
            elif move == 1:
                outer = rng.choice(bits)
            elif move == 2:
                run = max(0, min(q, run + rng.choice((-2, -1, 1, 2))))
            else:
                other = rng.randrange(q)
                trial[row], trial[other] = trial[other], trial[row]
                inner, run, outer = trial[row]
            trial[row] = (inner, run, outer)
            trial_cost = cost_of(sums_of(trial))
            if trial_cost < cost or rng.random() < math.exp((cost - trial_cost) / temperature):
                table, cost = trial, trial_cost
            temperature = max(0.01, temperature * 0.9997)
        if best is None or cost < best[0]:
            best = (cost, table)
    return best


def main():
    from taucap.primitives.dac_array import channel_width
    from taucap.primitives.dac_pair import HEIGHT, WIDTH
    from taucap.primitives.dac_placement import placement
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=2)
    parser.add_argument("--restarts", type=int, default=8)
    parser.add_argument("--steps", type=int, default=100000)
    args = parser.parse_args()
    channel = channel_width(placement())
    cost, table = search(WIDTH, HEIGHT, channel, args.seed, args.restarts, args.steps)
    print(f"# cost {cost:.2f}, seed {args.seed}, {args.restarts} restarts of {args.steps} steps")
    print("LOWER_RIGHT = (")
    for entry in table:
        print(f"    {entry},")
    print(")")


if __name__ == "__main__":
    main()
