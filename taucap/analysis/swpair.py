"""Post script of the swpair bench: on-resistance mismatch of the two devices of tc_swpair."""
import sys

from taucap.analysis import weights

# the source voltage of each of the bench's points
POINTS = {"0": 0.0, "vcm": 1.5}
NAMES = [f"r{device}_{point}" for point in POINTS for device in "ab"]


class PairError(RuntimeError):
    """The bench's log does not hold the four on-resistances."""


def read_log(text, source="log"):
    """The on-resistances {name: Ohm} that the swpair bench printed; every name once, every value positive."""
    try:
        values = weights.read_log(text, NAMES, source)
    except weights.WeightError as error:
        raise PairError(str(error)) from None
    for name, value in values.items():
        if value <= 0:
            raise PairError(f"{source}: {name} is no positive resistance: {value:g}")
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
    path = weights.log_path(argv, "swpair")
    if path is None:
        return 2
    return weights.print_figures("swpair", path, lambda text: figures(read_log(text, source=str(path))), (PairError,))


if __name__ == "__main__":
    sys.exit(main())
