"""make reduce-check: one shortened conversion on the full and on the reduced tc_dac, and the reduced conversion's speed."""
import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from taucap import tech
from taucap.analysis import reduce
from taucap.analysis.command import BenchError, run_ngspice, signoff_files, with_includes
from taucap.analysis.weights import WeightError, read_log

ROOT = Path(__file__).resolve().parents[2]
CHECK_DECK = ROOT / "benches" / "reduce_check.sp"
SPEED_DECK = ROOT / "benches" / "reduce_speed.sp"
INPUT_LINE = ".param vin=1.5"
OPTION_LINE = ".option klu noinit method=gear reltol=1e-4 vntol=1e-7"
TIGHT_LINE = ".option klu noinit method=gear reltol=1e-5 vntol=1e-8"
CHECK_NAMES = ("top_held", "b10_edge", "top_final")
# fractions of VREF
INPUTS = (0.0, 0.25, 0.5, 0.75, 1.0)
# what the check allows: held values after offset and gain, and the tighter run, in
# LSB; B10 5 ns after its edge, in mV
LIMITS = {"held_residual_lsb": 0.01, "tight_move_lsb": 0.01, "b10_edge_mv": 2.0}
STATISTICS = re.compile(r"^(Total elapsed time|Total analysis time|Transient load time|Transient factor time|"
                        r"Transient solve time|Transient trunc time|Accepted timepoints|Rejected timepoints|"
                        r"Transient iterations|Circuit Equations)\b.*", re.M)


class CheckError(RuntimeError):
    """A run failed, or its figures cannot be read."""


def deck_text(deck, header, netlist, vin, tight=False):
    title, body = Path(deck).read_text().split("\n", 1)
    for line in (INPUT_LINE, OPTION_LINE):
        if body.count(line + "\n") != 1:
            raise CheckError(f"{deck}: no single line {line!r} to set")
    body = body.replace(INPUT_LINE + "\n", f".param vin={vin:.10g}\n")
    if tight:
        body = body.replace(OPTION_LINE + "\n", TIGHT_LINE + "\n")
    return with_includes(f"{title}\n{body}", header, Path(netlist).resolve())


def simulate(folder, text):
    """Runs one deck in its own folder; returns (ngspice's output, wall seconds)."""
    return run_ngspice(folder, "run.sp", text)


def slope(xs, ys):
    """Slope of the straight line through (x, y) that fits best by least squares."""
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise CheckError("every x is the same, so no line can be fitted")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def residuals(full, reduced):
    """Differences of the reduced held values from the full ones, less the straight line that fits them best."""
    if len(full) != len(reduced) or len(full) < 3:
        raise CheckError("a line through the differences needs three inputs or more on both networks")
    count = len(full)
    difference = [r - f for f, r in zip(full, reduced)]
    mean_x, mean_y = sum(full) / count, sum(difference) / count
    rise = slope(full, difference)
    return [y - mean_y - rise * (x - mean_x) for x, y in zip(full, difference)]


def environment():
    netlist, header, folder = signoff_files()
    vref = float(os.environ.get("SIGNOFF_VREF", "nan"))
    if not math.isfinite(vref) or vref <= 0:
        raise CheckError(f"SIGNOFF_VREF = {os.environ.get('SIGNOFF_VREF')!r} gives no VREF")
    return netlist, header, folder, vref


def check(jobs):
    netlist, header, folder, vref = environment()
    reduced_path = folder / "tc_dac_reduced.spice"
    start = time.monotonic()
    reduction = reduce.reduce_file(netlist, reduced_path)
    reduce_seconds = time.monotonic() - start
    inputs = [fraction * vref for fraction in INPUTS]
    runs = []
    for network, path, tight in (("full", netlist, False), ("reduced", reduced_path, False),
                                 ("tight", reduced_path, True)):
        for index, vin in enumerate(inputs):
            runs.append((network, index, folder / f"{network}_{index}", deck_text(CHECK_DECK, header, path, vin,
                                                                                  tight)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outputs = list(pool.map(lambda run: simulate(run[2], run[3]), runs))
    values, seconds = {}, {}
    for (network, index, run_folder, _), (text, wall) in zip(runs, outputs):
        values[network, index] = read_log(text, CHECK_NAMES, str(run_folder / "run.log"))
        seconds[network, index] = wall

    held = {network: [values[network, index]["top_held"] for index in range(len(inputs))]
            for network in ("full", "reduced", "tight")}
    lsb = abs(slope(inputs, held["full"])) * vref / 2 ** 10
    residual = [value / lsb for value in residuals(held["full"], held["reduced"])]
    tight_move = [(t - r) / lsb for r, t in zip(held["reduced"], held["tight"])]
    edge = [values["reduced", index]["b10_edge"] - values["full", index]["b10_edge"]
            for index in range(len(inputs))]

    lines = [f"reduction of {netlist.name}: {reduce_seconds:.1f} s", "",
             f"{'vin (V)':>8} {'full TOP (V)':>13} {'reduced TOP (V)':>16} {'residual (LSB)':>15} "
             f"{'tight (LSB)':>12} {'full B10 (V)':>13} {'B10 diff (mV)':>14} {'full (s)':>9} {'reduced (s)':>12}"]
    for index, vin in enumerate(inputs):
        lines.append(f"{vin:>8.3f} {held['full'][index]:>13.7f} {held['reduced'][index]:>16.7f} "
                     f"{residual[index]:>+15.5f} {tight_move[index]:>+12.5f} "
                     f"{values['full', index]['b10_edge']:>13.6f} {edge[index] * 1e3:>+14.4f} "
                     f"{seconds['full', index]:>9.1f} {seconds['reduced', index]:>12.2f}")
    lines += ["", f"LSB at TOP {lsb * 1e3:.4f} mV (held TOP against the input, least squares, full network)"]
    return lines, {"held_residual_lsb": max(abs(value) for value in residual),
                   "b10_edge_mv": max(abs(value) for value in edge) * 1e3,
                   "tight_move_lsb": max(abs(value) for value in tight_move),
                   "full_seconds": max(seconds["full", index] for index in range(len(inputs))),
                   "reduced_seconds": max(seconds["reduced", index] for index in range(len(inputs)))}


def misses(figures):
    """The figures of a check that are past their limits, as sentences."""
    found = []
    for name, limit in LIMITS.items():
        value = figures.get(name, math.nan)
        if not value <= limit:
            found.append(f"{name} = {value:.6g} is past {limit:g}")
    return found


def speed(repeats=3):
    """The conversion runs repeats times, one after the other, and its time is their median."""
    netlist, header, folder, vref = environment()
    reduced_path = folder / "tc_dac_reduced.spice"
    reduce.reduce_file(netlist, reduced_path)
    walls, found = [], []
    for index in range(repeats):
        run_folder = folder / f"speed_{index}"
        text, wall = simulate(run_folder, deck_text(SPEED_DECK, header, reduced_path, vref / 2))
        read_log(text, ("top_end",), str(run_folder / "run.log"))
        walls.append(wall)
        found = [match.group(0).strip() for match in STATISTICS.finditer(text)]
        if len(found) < 5:
            raise CheckError(f"{run_folder / 'run.log'}: ngspice's statistics are missing")
    lines = [f"runs of one conversion: {', '.join(f'{wall:.2f} s' for wall in walls)}",
             "ngspice's statistics of the last run:"] + found
    return lines, {"conversion_seconds": sorted(walls)[repeats // 2]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=("check", "speed"))
    parser.add_argument("--jobs", type=int, default=5, help="ngspice runs side by side")
    parser.add_argument("--report", help="a file for the table")
    args = parser.parse_args(argv)
    try:
        lines, figures = check(args.jobs) if args.mode == "check" else speed()
    except (CheckError, BenchError, reduce.ReduceError, WeightError, tech.KitError, OSError) as error:
        print(f"reduce_check: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if args.report:
        Path(args.report).write_text("\n".join(lines) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.mode == "check" and (found := misses(figures)):
        print(f"reduce_check: {'; '.join(found)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
