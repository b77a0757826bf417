"""Wiring capacitance of each bottom-plate net in an extracted tc_dac netlist."""
import argparse
import math
import sys
from collections import defaultdict
from pathlib import Path

from taucap.analysis.spice import number
from taucap.primitives.dac_placement import bit_counts

DEFAULT_NETLIST = "build/signoff/frontend/netlists/tc_dac.spice"


class NetlistError(RuntimeError):
    """The extracted netlist cannot be read."""


def _value(word):
    value = number(word)
    if not math.isfinite(value) or value < 0:
        raise NetlistError(f"{word!r} is not a capacitance")
    return value


def wiring(text):
    """{net: farads} of the extracted C lines, each net's pieces (NET__*) taken as the net."""
    totals = defaultdict(float)
    found = 0
    for index, line in enumerate(text.splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        words = line.split()
        if len(words) < 4:
            raise NetlistError(f"line {index}: a capacitor needs two nodes and a value: {line!r}")
        first, second = (word.split("__")[0] for word in words[1:3])
        value = _value(words[3])
        found += 1
        if first != second:
            totals[first] += value
            totals[second] += value
    if not found:
        raise NetlistError("no extracted capacitor in the netlist")
    return totals


def bit_table(totals, bits=10):
    """Rows (bit, cells, wiring fF, beyond the cells' own share fF); the share is B{bits}'s wiring per cell."""
    counts = bit_counts(bits)
    missing = [f"B{bit}" for bit in counts if f"B{bit}" not in totals]
    if missing:
        raise NetlistError(f"no capacitance on {', '.join(missing)}")
    per_cell = totals[f"B{bits}"] / counts[bits]
    return [(bit, counts[bit], totals[f"B{bit}"] * 1e15, (totals[f"B{bit}"] - counts[bit] * per_cell) * 1e15)
            for bit in counts]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=DEFAULT_NETLIST)
    args = parser.parse_args(argv)
    path = Path(args.netlist)
    try:
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        rows = bit_table(wiring(path.read_text(errors="replace")))
    except NetlistError as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 1
    print(f"{'net':>4} {'cells':>6} {'wiring fF':>10} {'beyond fF':>10}")
    for bit, cells, total, beyond in rows:
        print(f"{'B%d' % bit:>4} {cells:>6} {total:>10.1f} {beyond:>10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
