"""Post script of the swpair bench: on-resistance mismatch of the two devices of tc_swpair."""
import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
# the source voltage of each of the bench's points
POINTS = {"0": 0.0, "vcm": 1.5}
NAMES = [f"r{device}_{point}" for point in POINTS for device in "ab"]


class PairError(RuntimeError):
    """The bench's log does not hold the four on-resistances."""


def read_log(text, source="log"):
    """The on-resistances {name: Ohm} that the swpair bench printed; every name once, every value positive."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match or match[1] not in NAMES:
            continue
        name, words = match[1], match[2].split()
        try:
            value = float(words[0]) if len(words) == 1 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise PairError(f"{source}:{number}: {name} is no positive resistance: {line.strip()!r}")
        if name in values:
            raise PairError(f"{source}:{number}: {name} is printed twice")
        values[name] = value
    if missing := [name for name in NAMES if name not in values]:
        raise PairError(f"{source}: no value of {', '.join(missing)}")
    return values


def mismatch_pct(ra, rb):
    return abs(ra - rb) / ((ra + rb) / 2) * 100


def figures(values):
    """The mismatch at each point, the largest and the source voltage where it falls (the lower on a tie)."""
    points = {point: mismatch_pct(values[f"ra_{point}"], values[f"rb_{point}"]) for point in POINTS}
    worst = max(points, key=lambda point: (points[point], -POINTS[point]))
    result = {f"ron_mismatch_{point}_pct": value for point, value in points.items()}
    result["ron_mismatch_pct"] = points[worst]
    result["ron_mismatch_source_v"] = POINTS[worst]
    return result


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) > 1:
        print(f"swpair: give one log at most, not {len(argv)}", file=sys.stderr)
        return 2
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("swpair: give the bench's log, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        if not path.is_file():
            raise PairError(f"{path}: no such log")
        result = figures(read_log(path.read_text(errors="replace"), source=str(path)))
    except PairError as error:
        print(f"swpair: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
