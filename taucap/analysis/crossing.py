"""Levels of codes 512 and 768 from the crossing transient against the junction-split loop on the .ac weights."""
import argparse
import sys
from pathlib import Path

from taucap.analysis import sar
from taucap.analysis.weights import WeightError, read_log, reference

BITS = 10
CODES = (512, 768)
LIMIT_LSB = 0.05
RESIDUAL_LSB = 0.01
NAMES = [f"level{code}_v" for code in CODES] + [f"residual{code}_lsb" for code in CODES]
WEIGHTS = [f"driven{k}" for k in range(BITS + 1)] + [f"floating{k}" for k in range(BITS)]


def read(path, names):
    path = Path(path)
    if not path.is_file():
        raise WeightError(f"{path}: no such log")
    return read_log(path.read_text(errors="replace"), names, str(path))


def compare(ac, tran, vref):
    """One row a code: (code, transient level V, loop level V, difference in end-point LSB, residual LSB)."""
    driven = [ac[f"driven{k}"] for k in range(BITS + 1)]
    floating = [ac[f"floating{k}"] for k in range(BITS)]
    transitions = sar.levels(driven, floating, vref)
    lsb = sar.linearity(transitions).lsb
    rows = []
    for code in CODES:
        level, loop = tran[f"level{code}_v"], transitions[code - 1]
        rows.append((code, level, loop, (level - loop) / lsb, tran[f"residual{code}_lsb"]))
    return rows


def agrees(rows):
    return all(abs(difference) <= LIMIT_LSB and abs(residual) <= RESIDUAL_LSB
               for _, _, _, difference, residual in rows)


def report(rows):
    lines = [f"{'code':<6}{'tran (V)':>14}{'loop (V)':>14}{'tran - loop (LSB)':>20}{'residual (LSB)':>17}"]
    for code, level, loop, difference, residual in rows:
        lines.append(f"{code:<6}{level:>14.7f}{loop:>14.7f}{difference:>+20.5f}{residual:>+17.5f}")
    lines.append("")
    lines.append(f"within {LIMIT_LSB} LSB, residuals within {RESIDUAL_LSB} LSB: {'yes' if agrees(rows) else 'no'}")
    return "\n".join(lines)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        vref = reference(argv)
    except WeightError as error:
        print(f"crossing: {error}", file=sys.stderr)
        return 2
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ac", help="run.log of benches/linearity.sp")
    parser.add_argument("tran", help="run.log of benches/crossing_tran.sp")
    args = parser.parse_args(argv)
    try:
        rows = compare(read(args.ac, WEIGHTS), read(args.tran, NAMES), vref)
    except (WeightError, sar.LoopError) as error:
        print(f"crossing: {error}", file=sys.stderr)
        return 1
    print(report(rows))
    return 0 if agrees(rows) else 1


if __name__ == "__main__":
    sys.exit(main())
