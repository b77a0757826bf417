"""The reduce bench: both weight sets of the linearity bench on the full and on the reduced tc_dac."""
import math
import re
import sys
from pathlib import Path

from taucap import tech
from taucap.analysis import reduce
from taucap.analysis.command import BenchError, run_ngspice, signoff_files, with_includes
from taucap.analysis.spice import number
from taucap.analysis.weights import NAMES, WeightError, read_log

BITS = 10
DECK = Path(__file__).resolve().parents[2] / "benches" / "linearity.sp"
SETS = [f"driven{k}" for k in range(BITS + 1)] + [f"floating{k}" for k in range(BITS)]


def weight_error(full, reduced):
    """(largest difference in LSB, the weight that gives it); the first of equal differences is kept."""
    total = sum(full[f"driven{k}"] for k in range(BITS + 1))
    if not total > 0:
        raise WeightError(f"the full network's driven weights sum to {total} fF")
    worst, where = -1.0, None
    for name in SETS:
        for values, source in ((full, "full"), (reduced, "reduced")):
            if name not in values:
                raise WeightError(f"the {source} network has no {name}")
        difference = abs(full[name] - reduced[name])
        if difference > worst:
            worst, where = difference, name
    return 2 ** BITS * worst / total, where


def describe(name):
    """The plate and set of a weight's name, for the log."""
    for prefix, words in (("driven", "every plate driven"), ("floating", "B10 floating")):
        if name.startswith(prefix):
            return f"B{name[len(prefix):]}, {words}"
    raise WeightError(f"{name} is no weight")


def shunted(reduction, deck_text):
    """The reduced netlist with each merged inner node given the rshunt of the nodes merged into it.

    ngspice's rshunt ties every node to ground, and the operating point of an
    inner node with its reset device off is set by that tie against the device's
    leakage. Merging 2048 nodes into one would raise the inner nodes by some tens
    of mV and move their junction capacitance, so the reduced deck gets the ties
    that the merged nodes had."""
    found = re.findall(r"^\.option\b.*\brshunt\s*=\s*(\S+)", deck_text, re.M | re.I)
    if len(found) != 1 or not math.isfinite(number(found[0])) or number(found[0]) <= 0:
        raise WeightError(f"{DECK}: no single .option line with a positive rshunt ({found})")
    resistance = number(found[0])
    lines = [f"RSHUNT_{node} {node} 0 {resistance / (count - 1):.10g}"
             for node, count in sorted(reduction.merged.items()) if count > 1]
    text = reduction.text
    end = text.rindex(f".ends {reduce.CELL}")
    return text[:end] + "* the extracted nodes' rshunt\n" + "\n".join(lines) + "\n" + text[end:]


def run(folder, name, header, netlist):
    """The linearity deck on one netlist, in folder; returns its weights."""
    text, _ = run_ngspice(folder, f"{name}.sp", with_includes(DECK.read_text(), header, Path(netlist).resolve(),
                                                              f" ({name} network)"))
    return read_log(text, NAMES, f"{folder / name}.log")


def main():
    try:
        netlist, header, folder = signoff_files()
        reduced_path = folder / "tc_dac_reduced.spice"
        reduction = reduce.reduce_file(netlist, reduced_path)
        print(reduce.summary(reduction))
        sys.stdout.flush()
        full = run(folder, "full", header, netlist)
        shunted_path = folder / "tc_dac_reduced_shunted.spice"
        shunted_path.write_text(shunted(reduction, DECK.read_text()))
        reduced = run(folder, "reduced", header, shunted_path)
        error, where = weight_error(full, reduced)
    except (reduce.ReduceError, BenchError, WeightError, tech.KitError, OSError) as error:
        print(f"reduce_weights: {error}", file=sys.stderr)
        return 1
    print(f"\nlargest difference at {where} ({describe(where)}): full {full[where]:.6f} fF, "
          f"reduced {reduced[where]:.6f} fF")
    nets = {net.name: net for net in reduction.nets}
    print(f"weight_error_lsb = {error:.6g}")
    print(f"top_resistance_ohm = {nets['TOP'].resistance:.6g}")
    print(f"b10_resistance_ohm = {nets['B10'].resistance:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
