"""Reading SPICE netlists as Magic and signoff write them: continuation lines and scaled numbers."""
import math
import re

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


def number(word):
    """The value of a SPICE number such as 2.4u or 1.5e-15, or nan where the word is none."""
    match = NUMBER.match(word.strip())
    if not match:
        return math.nan
    scale = SCALES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def logical_lines(text):
    """(line number, line) of the netlist, every '+' continuation joined to the line before it."""
    lines = []
    for index, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((index, line))
    return lines
