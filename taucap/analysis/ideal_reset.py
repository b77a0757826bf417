"""Study: the crossing deck on the extracted tc_dac with every reset nmos replaced by an ideal switch.

A command bench of its own (make crossing-ideal, outside CI). It reads the
extracted netlist that signoff gives ($SIGNOFF_NETLIST), replaces each
sg13_hv_nmos whose gate is on RESET by a voltage-controlled switch between its
drain and source, closed while RESET is above 1.65 V (half of the 3.3 V that
the deck drives RESET to at tt), and runs the crossing deck
on it with ngspice in $SIGNOFF_DIR. The switch has no junction and no gate
capacitance, so the run leaves out what the reset devices add to the inner
nodes and keeps every extracted resistor and capacitor of the array.
"""
import argparse
import re
import sys
from pathlib import Path

from taucap import tech
from taucap.analysis.command import BenchError, run_ngspice, signoff_files, with_includes
from taucap.analysis.crossing import NAMES
from taucap.analysis.spice import logical_lines
from taucap.analysis.weights import WeightError, read_log

DEVICE = "sg13_hv_nmos"
MODEL = "reset_ideal"
# 1 kOhm on, so that an inner node of a few fF resets in about 10 ps; 1e15 Ohm off,
# as the deck's own switches
MODEL_LINE = f".model {MODEL} sw vt=1.65 vh=0.1 ron=1k roff=1e15"
GATE = re.compile(r"^RESET(__\S*)?$")


class StudyError(RuntimeError):
    """The netlist, the deck or the run cannot give the study's figures."""


def replace_reset(text):
    """The netlist with every reset nmos made an ideal switch; returns (text, count)."""
    out, count = [], 0
    for number, line in logical_lines(text):
        words = line.split()
        if DEVICE not in words:
            out.append(line)
            continue
        position = words.index(DEVICE)
        if not words[0][:1].upper() == "X" or position != 5:
            raise StudyError(f"line {number}: {DEVICE} without drain, gate, source and bulk: {line.strip()!r}")
        name, drain, gate, source, bulk = words[:5]
        if not GATE.match(gate):
            raise StudyError(f"line {number}: {name} has its gate on {gate}, not on RESET, so it is no reset device")
        out.append(f"S{name} {drain} {source} {gate} {bulk} {MODEL}")
        count += 1
    if count == 0:
        raise StudyError(f"no {DEVICE} with its gate on RESET in the netlist")
    return "\n".join(out) + "\n", count


def write_deck(deck, header, netlist, folder):
    """The study's deck text: the bench's deck under the header and the rewritten netlist, written to folder."""
    deck, header, netlist, folder = Path(deck), Path(header), Path(netlist), Path(folder)
    for path in (deck, header, netlist):
        if not path.is_file():
            raise StudyError(f"{path}: no such file")
    text, count = replace_reset(netlist.read_text(errors="replace"))
    (folder / "cells_ideal_reset.spice").write_text(text)
    return with_includes(deck.read_text(), header, "cells_ideal_reset.spice",
                         " (reset nmos replaced by ideal switches)", f"{MODEL_LINE}\n"), count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="the crossing deck, benches/crossing_tran.sp or a copy of it")
    args = parser.parse_args(argv)
    try:
        netlist, header, folder = signoff_files()
        text, count = write_deck(args.deck, header, netlist, folder)
        print(f"ideal_reset: {count} reset nmos replaced by ideal switches")
        sys.stdout.flush()
        output, _ = run_ngspice(folder, "run.sp", text, "ngspice.log")
        found = read_log(output, NAMES, "ngspice's output")
    except (StudyError, BenchError, WeightError, tech.KitError, OSError) as error:
        print(f"ideal_reset: {error}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"{name} = {found[name]:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
