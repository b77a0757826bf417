"""The extracted figures printed in doc/design.rst against the hand sizing."""
import re
from pathlib import Path

import pytest

from taucap import sizing

DOC = Path(__file__).resolve().parents[1] / "doc" / "design.rst"
CORNERS = {"tt": "cap_typ", "ss_hot": "cap_wcs", "ff_cold": "cap_bcs"}


def table_row(text, figure):
    """The three corner values of a figure in the results table."""
    match = re.search(rf"^{re.escape(figure)} \([^)]*\)\s+([-+0-9.]+)\s+([-+0-9.]+)\s+([-+0-9.]+)", text, re.M)
    if match is None:
        raise LookupError(f"no row {figure} in the results table")
    return dict(zip(CORNERS, (float(value) for value in match.groups())))


def test_doc_unit_capacitance():
    # the kit's unit plus the extracted TOP-to-inner-node wiring, well under 10 % of it
    values = table_row(DOC.read_text(), "capunit.c_ff")
    for corner, cap_corner in CORNERS.items():
        hand = sizing.unit_capacitance(cap_corner) * 1e15
        assert hand < values[corner] < 1.1 * hand, corner
    assert values["ss_hot"] > values["tt"] > values["ff_cold"]


def test_doc_unit_weight():
    # two units in series weigh half of one; the inner node's load takes a little more
    text = DOC.read_text()
    weights = table_row(text, "ccarray.unit_weight_ff")
    for corner, cap_corner in CORNERS.items():
        half = sizing.unit_capacitance(cap_corner) * 1e15 / 2
        assert 0.85 * half < weights[corner] < 1.05 * half, corner


def test_missing_row_fails():
    with pytest.raises(LookupError):
        table_row("capunit.c_ff (fF)  9.5  10.4", "capunit.c_ff")
    with pytest.raises(LookupError):
        table_row(DOC.read_text(), "capunit.c_pf")
