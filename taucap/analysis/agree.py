"""Compares the transient weights of tc_dac with the small-signal ones, in LSB."""
import argparse
import sys
from pathlib import Path

from taucap.analysis.weights import WeightError, read_log as read_values

BITS = 10
LIMIT_LSB = 0.1
SETS = {"driven": BITS + 1, "floating": BITS}
NAMES = [f"{prefix}{k}" for prefix, count in SETS.items() for k in range(count)]


def read_log(path):
    """The weights {name: fF} that a linearity bench printed."""
    path = Path(path)
    if not path.is_file():
        raise WeightError(f"{path}: no such log")
    values = read_values(path.read_text(errors="replace"), NAMES, str(path))
    for name, value in values.items():
        if value <= 0:
            raise WeightError(f"{path}: {name} = {value} fF, but a weight must be positive")
    return values


def in_lsb(values, prefix):
    """Each weight of a set as 1024 times its share of the set's sum."""
    weights = [values[f"{prefix}{k}"] for k in range(SETS[prefix])]
    total = sum(weights)
    return [2 ** BITS * weight / total for weight in weights]


def msb_threshold_error_lsb(values):
    floating = in_lsb(values, "floating")
    return floating[BITS - 1] - 2 ** (BITS - 1)


def compare(ac, tran):
    """The largest difference of each set as (LSB, name), and that of the MSB threshold."""
    largest = {}
    for prefix in SETS:
        differences = [abs(a - t) for a, t in zip(in_lsb(ac, prefix), in_lsb(tran, prefix))]
        worst = max(range(len(differences)), key=differences.__getitem__)
        largest[prefix] = (differences[worst], f"{prefix}{worst}")
    threshold = msb_threshold_error_lsb(tran) - msb_threshold_error_lsb(ac)
    return largest, threshold


def agrees(largest, threshold):
    return all(difference <= LIMIT_LSB for difference, _ in largest.values()) and abs(threshold) <= LIMIT_LSB


def report(ac, tran):
    lines = [f"{'weight':<12}{'ac (LSB)':>14}{'tran (LSB)':>14}{'tran - ac':>12}"]
    for prefix in SETS:
        for k, (a, t) in enumerate(zip(in_lsb(ac, prefix), in_lsb(tran, prefix))):
            lines.append(f"{prefix + str(k):<12}{a:>14.5f}{t:>14.5f}{t - a:>+12.5f}")
    largest, threshold = compare(ac, tran)
    lines.append("")
    for prefix, (difference, name) in largest.items():
        lines.append(f"{prefix} set: largest difference {difference:.5f} LSB, at {name}")
    lines.append(f"msb_threshold_error_lsb: ac {msb_threshold_error_lsb(ac):+.5f}, "
                 f"tran {msb_threshold_error_lsb(tran):+.5f}, difference {threshold:+.5f} LSB")
    lines.append(f"within {LIMIT_LSB} LSB: {'yes' if agrees(largest, threshold) else 'no'}")
    return "\n".join(lines)


def row(ac, tran):
    largest, threshold = compare(ac, tran)
    verdict = "yes" if agrees(largest, threshold) else "no"
    return f"{largest['driven'][0]:10.5f} {largest['floating'][0]:10.5f} {threshold:+10.5f}  {verdict}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ac", help="run.log of benches/linearity.sp")
    parser.add_argument("tran", help="run.log of benches/linearity_tran.sp")
    parser.add_argument("--row", action="store_true",
                        help="print only the largest differences (driven, floating, MSB threshold) and the verdict")
    args = parser.parse_args(argv)
    try:
        ac, tran = read_log(args.ac), read_log(args.tran)
    except WeightError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    print(row(ac, tran) if args.row else report(ac, tran))
    return 0 if agrees(*compare(ac, tran)) else 1


if __name__ == "__main__":
    sys.exit(main())
