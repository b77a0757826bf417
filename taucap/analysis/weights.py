"""Post script of the linearity bench: MSB threshold, B10 coupling, DNL, INL and SNDR from the two weight sets."""
import math
import os
import re
import sys
from pathlib import Path

from taucap.analysis import sar

BITS = 10
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*(\S*)", re.I | re.M)
NAMES = ([f"driven{k}" for k in range(BITS + 1)] + [f"floating{k}" for k in range(BITS)]
         + ["c10_self", "w10_reverse", "top_total"])
# the specification's input-referred noise (noise row), added to the sine of the enob row
NOISE_RMS = 120e-6


class WeightError(RuntimeError):
    """The bench's log does not hold a whole, readable weight set."""


def read_log(text, names=NAMES, source="log"):
    """The values {name: fF} that a linearity bench printed; every name once, every value a finite number."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match or match[1] not in names:
            continue
        name, words = match[1], match[2].split()
        try:
            value = float(words[0]) if len(words) == 1 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise WeightError(f"{source}:{number}: {name} has no readable value: {line.strip()!r}")
        if name in values:
            raise WeightError(f"{source}:{number}: {name} is printed twice")
        values[name] = value
    if missing := [name for name in names if name not in values]:
        raise WeightError(f"{source}: no value of {', '.join(missing)}")
    return values


def figures(values, vref, seed):
    """The bench's figures from the weights in fF, VREF in volts and the run's seed.

    dnl_worst_lsb and inl_worst_lsb are the largest magnitudes of the end-point
    DNL and INL of the junction-split loop (taucap.analysis.sar), with the codes
    where they fall and their signs in dnl_signed_lsb and inl_signed_lsb;
    sndr_db is the loop's SNDR with the specification's 120 uV rms of input noise,
    drawn from the seed so that every Monte Carlo sample has its own record.

    With B10 floating, the MSB test sets B9 against the sum of B0 to B9, so its
    threshold is VREF f9 / sum(f), and 1024 LSB span VREF. When B10 floats, a
    plate j that couples c_j into B10 adds w10 c_j / C10 to its weight, where w10
    is B10's weight and C10 everything that B10 sees with the plates and TOP
    held. Summing the difference of the two sets over B0 to B9 therefore gives
    the total coupling times w10 / C10."""
    driven = [values[f"driven{k}"] for k in range(BITS + 1)]
    floating = [values[f"floating{k}"] for k in range(BITS)]
    for name in NAMES[:-3]:
        if values[name] <= 0:
            raise WeightError(f"{name} = {values[name]} fF: a weight must be positive")
    if values["c10_self"] <= driven[BITS]:
        raise WeightError(f"c10_self = {values['c10_self']} fF is not above B10's weight {driven[BITS]} fF")
    threshold = floating[BITS - 1] / sum(floating)
    coupling = values["c10_self"] / driven[BITS] * sum(f - d for f, d in zip(floating, driven))
    transitions = sar.levels(driven, floating, vref)
    table = sar.linearity(transitions)
    dnl_code, dnl = table.worst(table.dnl)
    inl_code, inl = table.worst(table.inl)
    return {"msb_threshold_error_lsb": 2 ** BITS * (threshold - 0.5), "b10_coupling_ff": coupling,
            "dnl_worst_lsb": abs(dnl), "dnl_signed_lsb": dnl, "dnl_worst_code": dnl_code,
            "inl_worst_lsb": abs(inl), "inl_signed_lsb": inl, "inl_worst_code": inl_code,
            "sndr_db": sar.sndr_db(transitions, vref, NOISE_RMS, seed=seed)}


def _setting(argv, flag, variable):
    """The word after flag in argv, taken out of it, or else the environment's variable, with its source."""
    if flag in argv:
        index = argv.index(flag)
        words = argv[index + 1:index + 2]
        del argv[index:index + 2]
        return (words[0] if words else ""), flag
    return os.environ.get(variable, ""), variable


def reference(argv):
    """VREF in volts from --vref V in argv or from SIGNOFF_VREF, which signoff sets from the corner."""
    text, source = _setting(argv, "--vref", "SIGNOFF_VREF")
    try:
        vref = float(text)
    except ValueError:
        raise WeightError(f"{source} gives no VREF in volts: {text!r}") from None
    if not math.isfinite(vref) or vref <= 0:
        raise WeightError(f"{source} = {text}: VREF must be a positive number of volts")
    return vref


def given_seed(argv):
    """The seed from --seed N in argv, taken out of it, or None where argv gives none."""
    if "--seed" not in argv:
        return None
    text, source = _setting(argv, "--seed", "SIGNOFF_SEED")
    if not re.fullmatch(r"[0-9]+", text):
        raise WeightError(f"{source} gives no seed, a whole number: {text!r}")
    return int(text)


def deck_seed(path):
    """The seed that signoff gave one run, from the .option seed line that it writes into the run's deck.

    signoff writes seed=1 at the corners and seed=N for Monte Carlo sample N."""
    path = Path(path)
    if not path.is_file():
        raise WeightError(f"{path}: no deck, so no seed for the run's noise")
    found = SEED.findall(path.read_text(errors="replace"))
    if len(found) != 1 or not re.fullmatch(r"[0-9]+", found[0]):
        raise WeightError(f"{path}: no single whole-number .option seed line ({found})")
    return int(found[0])


def log_path(argv, tool):
    """The log named first on the command line, else run.log in signoff's run folder;
    None, with a message, when there is neither."""
    if argv:
        return Path(argv[0])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    print(f"{tool}: give the bench's log, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
    return None


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        vref = reference(argv)
        seed = given_seed(argv)
    except WeightError as error:
        print(f"weights: {error}", file=sys.stderr)
        return 2
    path = log_path(argv, "weights")
    if path is None:
        return 2
    if seed is None:
        # The deck beside the log, as signoff leaves it in each run's folder. signoff
        # sets SIGNOFF_SEED only in the Monte Carlo, and there it must agree.
        try:
            seed = deck_seed(path.parent / "run.sp")
            variable = os.environ.get("SIGNOFF_SEED", "")
            if variable and variable != str(seed):
                raise WeightError(f"{path.parent / 'run.sp'}: the deck's seed is {seed}, "
                                  f"but SIGNOFF_SEED is {variable!r}")
        except WeightError as error:
            print(f"weights: {error}", file=sys.stderr)
            return 2
    return print_figures("weights", path, lambda text: figures(read_log(text), vref, seed),
                         (WeightError, sar.LoopError))


def print_figures(tool, path, compute, errors):
    """Print the figures that compute makes of the log's text; 1, with a one-line
    message, for a missing log or any of errors."""
    try:
        if not path.is_file():
            raise errors[0](f"{path}: no such log")
        result = compute(path.read_text(errors="replace"))
    except errors as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
