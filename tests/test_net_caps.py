"""Wiring capacitance per bottom-plate net, on a hand netlist."""
import pytest

from taucap.analysis import net_caps

HAND = """* hand netlist
Cw0 B0__a B1__b 2f
Cw1 B0 VSS 3e-15
Cw2 B0__a B0__c 9f
Cw3 B10 VSS 512f
X1 B0 n0 cap_cmim w=2.4u l=2.4u
"""


def test_hand_sums():
    totals = net_caps.wiring(HAND)
    # B0: 2 fF to B1 and 3 fF to VSS; the 9 fF between two pieces of B0 is inside the net
    assert totals["B0"] == pytest.approx(5e-15, abs=0)
    assert totals["B1"] == pytest.approx(2e-15, abs=0)


def test_share_per_cell():
    totals = {f"B{bit}": 0.0 for bit in range(11)}
    totals.update({"B10": 512e-15, "B0": 5e-15, "B9": 300e-15})
    rows = {bit: beyond for bit, _, _, beyond in net_caps.bit_table(totals)}
    # B10 gives 1 fF a cell, so B0 has 4 fF beyond its cell and B9 44 fF beyond its 256
    assert rows[0] == pytest.approx(4.0) and rows[9] == pytest.approx(44.0)


@pytest.mark.parametrize("text", ["* nothing\n", "C1 B0 VSS\n", "C1 B0 VSS 2x\n", "C1 B0 VSS nan\n",
                                  "C2 B1 VSS -3f\n", "C3 B2 VSS inf\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(net_caps.NetlistError):
        net_caps.wiring(text)


def test_missing_bit_fails():
    with pytest.raises(net_caps.NetlistError, match="B3"):
        net_caps.bit_table({f"B{bit}": 1e-15 for bit in range(11) if bit != 3})


def test_missing_file_fails(tmp_path):
    assert net_caps.main([str(tmp_path / "none.spice")]) == 1
