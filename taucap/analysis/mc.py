"""Monte Carlo of the linearity bench: table and histograms of worst DNL and INL."""
import argparse
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from taucap import sizing
from taucap.analysis import sar
from taucap.analysis.weights import BITS, NOISE_RMS, WeightError, deck_seed, read_log

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "frontend.limits.toml"
SAMPLE = re.compile(r"^tt_sample_(\d+)$")


class MonteCarloError(RuntimeError):
    """The runs do not make a whole, readable Monte Carlo set."""


def limits(path=LIMITS):
    """max of dnl_mc and inl_mc and min of enob from the specification."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
        return {"dnl": rows["dnl_mc"]["max"], "inl": rows["inl_mc"]["max"], "sndr": rows["enob"]["min"],
                "samples": rows["dnl_mc"]["samples"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise MonteCarloError(f"{path}: no dnl_mc, inl_mc and enob limits ({error})") from None


def sample_logs(folder, samples):
    """run.log of samples 1 to samples under folder, in order; every one must be there."""
    folder = Path(folder)
    found = {}
    if folder.is_dir():
        for entry in folder.iterdir():
            if match := SAMPLE.match(entry.name):
                found[int(match[1])] = entry / "run.log"
    wanted = list(range(1, samples + 1))
    if missing := [number for number in wanted if number not in found or not found[number].is_file()]:
        shown = ", ".join(map(str, missing[:5])) + (" ..." if len(missing) > 5 else "")
        raise MonteCarloError(f"{folder}: {len(missing)} of {samples} samples have no run.log ({shown})")
    if extra := sorted(set(found) - set(wanted)):
        raise MonteCarloError(f"{folder}: samples beyond {samples} ({extra[0]} ...), from another run")
    return [found[number] for number in wanted]


def sample_figures(values, vref, seed):
    """Worst |DNL|, worst |INL|, DNL of codes 511 and 512 and SNDR of one sample's weights.

    The noise of the SNDR is drawn from the sample's own seed, as the post script
    of the bench draws it, so each sample's figure is the one that signoff judged."""
    driven = [values[f"driven{k}"] for k in range(BITS + 1)]
    floating = [values[f"floating{k}"] for k in range(BITS)]
    transitions = sar.levels(driven, floating, vref)
    table = sar.linearity(transitions)
    total = sum(driven)
    return {"dnl": abs(table.worst(table.dnl)[1]), "inl": abs(table.worst(table.inl)[1]),
            "dnl511": table.dnl[511], "dnl512": table.dnl[512],
            "shares": [weight / total for weight in driven[:4]],
            "sndr": sar.sndr_db(transitions, vref, NOISE_RMS, seed=seed)}


def collect(logs, vref):
    results = []
    for log in logs:
        try:
            seed = deck_seed(log.parent / "run.sp")
            results.append(sample_figures(read_log(log.read_text(errors="replace"), source=str(log)), vref, seed))
        except (WeightError, sar.LoopError) as error:
            raise MonteCarloError(f"{log}: {error}") from None
    return results


def summary(results, bounds):
    """Rows of (name, mean, sigma, worst, limit, margin); the worst is the largest for a max
    and the least for a min, and the margin is how far it stays inside the limit."""
    rows = []
    for key, name, unit in (("dnl", r"worst \|DNL\|", "LSB"), ("inl", r"worst \|INL\|", "LSB"), ("sndr", "SNDR", "dB")):
        values = [result[key] for result in results]
        if key == "sndr":
            worst, margin = min(values), min(values) - bounds[key]
        else:
            worst, margin = max(values), bounds[key] - max(values)
        rows.append((f"{name} ({unit})", statistics.fmean(values), statistics.stdev(values), worst, bounds[key], margin))
    return rows


def carry_rows(results, hand):
    rows = []
    for key, code, expected in (("dnl511", 511, hand[0]), ("dnl512", 512, hand[1])):
        values = [result[key] for result in results]
        rows.append((code, statistics.fmean(values), statistics.stdev(values), expected))
    return rows


def spread(results, bit):
    values = [result["shares"][bit] for result in results]
    return statistics.stdev(values) / statistics.fmean(values)


def share_rows(results, unit_sigma, first):
    """Relative spread of the shares of B0 to B3 (1, 1, 2 and 4 pairs) over every sample and
    over the first samples alone, against the hand figure: the unit's sigma over sqrt(2) for a
    series pair and over sqrt(pairs) more for a bit."""
    rows = []
    for bit, pairs in enumerate((1, 1, 2, 4)):
        rows.append((bit, pairs, spread(results, bit), spread(results[:first], bit),
                     unit_sigma / math.sqrt(2 * pairs)))
    return rows


def table_text(run, count, rows, carries, shares, first):
    lines = [
        f"Monte Carlo of the linearity bench, {count} samples at tt",
        "=" * len(f"Monte Carlo of the linearity bench, {count} samples at tt"),
        "",
        f"Generated by ``python3 -m taucap.analysis.mc`` from the run {run}. Each sample's",
        "weights of the extracted tc_dac go through the junction-split loop of",
        "``taucap.analysis.sar``; the histograms are in ``mc500.svg``.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Mean",
        "     - Sigma",
        "     - Worst",
        "     - Limit",
        "     - Margin",
    ]
    for name, mean, sigma, worst, limit, margin in rows:
        lines += [f"   * - {name}", f"     - {mean:.4f}", f"     - {sigma:.4f}", f"     - {worst:.4f}",
                  f"     - {limit:g}", f"     - {margin:.4f}"]
    lines += [
        "",
        "DNL of the two codes beside the major carry, against the hand sigma of",
        "``taucap.sizing.split_carry_dnl_sigma``:",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Code",
        "     - Mean (LSB)",
        "     - Sigma (LSB)",
        "     - Hand sigma (LSB)",
        "     - Sigma / hand",
    ]
    for code, mean, sigma, hand in carries:
        lines += [f"   * - {code}", f"     - {mean:+.4f}", f"     - {sigma:.4f}", f"     - {hand:.4f}",
                  f"     - {sigma / hand:.3f}"]
    lines += [
        "",
        "Spread of the smallest bits' shares of the driven set, against the unit's",
        "mismatch from the kit over sqrt(2) for a series pair and over the square root",
        "of the bit's pairs. It holds only if every MIM instance draws its own value.",
        f"The first {first} samples are the draws of the specification's Monte Carlo rows:",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bit",
        "     - Pairs",
        "     - Spread (%)",
        f"     - First {first} (%)",
        "     - Hand (%)",
    ]
    for bit, pairs, every, early, hand in shares:
        lines += [f"   * - B{bit}", f"     - {pairs}", f"     - {every * 100:.3f}", f"     - {early * 100:.3f}",
                  f"     - {hand * 100:.3f}"]
    return "\n".join(lines) + "\n"


def _bin(value, limit, bins):
    """Index of value's bar when bins bars of limit / bins span 0 to the limit.

    The side of the limit is decided by comparing with the limit itself, so
    rounding in the division cannot move a value across the line."""
    index = math.ceil(value * bins / limit) - 1
    if value <= limit:
        return min(max(index, 0), bins - 1)
    return max(index, bins)


def histogram_svg(results, bounds, run, bins=25):
    """Two histograms side by side, worst |DNL| and worst |INL|, each with its limit marked.

    The limit falls on the edge after the first bins bars, each bar holding the
    values above its left edge up to its right one, so a value at the limit is
    drawn left of the limit's line and any value past it right of the line; bars
    are added past the limit until the worst value has one."""
    width, height, pad = 340, 220, 40
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{2 * width}" height="{height + 45}" '
             f'font-family="sans-serif" font-size="11">',
             f'<!-- generated by python3 -m taucap.analysis.mc from the run {run} -->',
             f'<text x="10" y="{height + 18}">{len(results)} samples at tt, from the run</text>',
             f'<text x="10" y="{height + 34}" font-size="9">{run}</text>']
    for panel, (key, name) in enumerate((("dnl", "worst |DNL| (LSB)"), ("inl", "worst |INL| (LSB)"))):
        values = [result[key] for result in results]
        limit = bounds[key]
        indices = [_bin(value, limit, bins) for value in values]
        count_of_bars = max(bins, max(indices) + 1)
        top = limit * count_of_bars / bins
        counts = [0] * count_of_bars
        for index in indices:
            counts[index] += 1
        tallest = max(counts)
        x0, y0 = panel * width + pad, height - pad
        plot_w, plot_h = width - 1.5 * pad, height - 1.8 * pad
        bar = plot_w / count_of_bars
        for index, count in enumerate(counts):
            if count:
                h = plot_h * count / tallest
                parts.append(f'<rect x="{x0 + index * bar:.1f}" y="{y0 - h:.1f}" width="{bar - 1:.1f}" '
                             f'height="{h:.1f}" fill="#4a7ab5"/>')
        parts.append(f'<line x1="{x0}" y1="{y0}" x2="{x0 + plot_w}" y2="{y0}" stroke="black"/>')
        limit_x = x0 + plot_w * limit / top
        parts.append(f'<line x1="{limit_x:.1f}" y1="{y0}" x2="{limit_x:.1f}" y2="{y0 - plot_h}" stroke="red"/>')
        for tick in range(5):
            x = x0 + plot_w * tick / 4
            parts.append(f'<text x="{x:.1f}" y="{y0 + 14}" text-anchor="middle">{top * tick / 4:.3g}</text>')
        parts.append(f'<text x="{x0}" y="{y0 - plot_h - 8}">{name}, limit {limit:g} in red, '
                     f'tallest bar {tallest}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the bench's folder of a signoff sim run with samples")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--vref", type=float, default=3.0)
    parser.add_argument("--run", required=True, help="the run, as the table and the plot name it")
    parser.add_argument("--table", type=Path)
    parser.add_argument("--plot", type=Path)
    args = parser.parse_args(argv)
    try:
        if args.samples < 2:
            raise MonteCarloError(f"{args.samples} samples give no sigma")
        bounds = limits()
        results = collect(sample_logs(args.folder, args.samples), args.vref)
    except MonteCarloError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    rows = summary(results, bounds)
    first = min(bounds["samples"], len(results))
    text = table_text(args.run, len(results), rows, carry_rows(results, sizing.split_carry_dnl_sigma()),
                      share_rows(results, sizing.unit_mismatch(), first), first)
    print(text, end="")
    if args.table:
        args.table.write_text(text)
    if args.plot:
        args.plot.write_text(histogram_svg(results, bounds, args.run))
    return 0 if all(row[-1] >= 0 for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
