"""The reduced array: first moments by hand, a three-bit case against its full network, and broken netlists."""
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from taucap import tech
from taucap.analysis import reduce, reduce_check, reduce_weights
from taucap.analysis.weights import WeightError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
THREE_BIT = CASES / "reduce_three_bit.spice"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def reduced(text):
    return reduce.reduce(reduce.parse(text))


def nets(reduction):
    return {net.name: net for net in reduction.nets}


def three_bit():
    return THREE_BIT.read_text()


# first moments

def test_ladder_gives_the_first_moment_and_not_the_mean_path_resistance():
    resistance = nets(reduced((CASES / "reduce_ladder.spice").read_text()))["B0"].resistance
    assert resistance == pytest.approx(140 / 9, rel=1e-9)
    assert abs(resistance - 20) > 4


def test_two_paths_to_one_load_count_in_parallel():
    # a loop of two 10 Ohm paths to one 1 pF node, and a 1 pF node beyond it on 5 Ohm
    conductances = {"P": {"a": 0.1, "b": 0.1}, "a": {"P": 0.1, "n": 0.1}, "b": {"P": 0.1, "n": 0.1},
                    "n": {"a": 0.1, "b": 0.1, "m": 0.2}, "m": {"n": 0.2}}
    charges = {"n": 1e-12, "m": 1e-12}
    # 10 Ohm to n carrying 2 pF, then 5 Ohm carrying 1 pF
    assert reduce.first_moment(conductances, charges, "P") == pytest.approx(10 * 4e-24 + 5 * 1e-24, rel=1e-12, abs=0)


def test_a_piece_cut_off_from_its_port_fails():
    text = (CASES / "reduce_ladder.spice").read_text().replace("RB0b B0__1 B0__2 10\n", "")
    with pytest.raises(reduce.ReduceError, match="no resistive path"):
        reduced(text)


def test_the_three_bit_case_by_hand():
    found = nets(reduced(three_bit()))
    # One 2.4 um x 2.4 um MIM at the card's 1.5 fF/um2 and 0.04 fF/um. A plate's MIM
    # drives C (1 - C / Ck) into its floating inner node, whose total Ck is both MIMs
    # and the node's wiring, each wire's far end taken as held.
    mim = 1.5 * 2.4 * 2.4 + 0.04 * 4 * 2.4

    def through(wiring):
        return mim * (mim + wiring) / (2 * mim + wiring)

    # B0: 50 Ohm to one piece with 40, 2 and 0.2 fF of wiring, its inner node 2.4 fF
    b0 = found["B0"]
    assert b0.capacitance == pytest.approx((42.2 + through(2.4)) * 1e-15, rel=1e-9, abs=0)
    assert b0.resistance == pytest.approx(50, rel=1e-9)

    # B2: 1 kOhm to the branch point (300, 1 and 0.5 fF), then 1 kOhm to each of two
    # equal ends of 300 fF and one MIM, each inner node with 2.7 fF of wiring
    b2 = found["B2"]
    half = (300 + through(2.7)) * 1e-15
    total = 301.5e-15 + 2 * half
    assert b2.capacitance == pytest.approx(total, rel=1e-9, abs=0)
    assert b2.resistance == pytest.approx(1e3 * (1 + 2 * half ** 2 / total ** 2), rel=1e-9)
    assert found["VSS"].resistance == 0


# the three-bit case

def test_three_bit_counts():
    reduction = reduced(three_bit())
    assert reduction.before == {"nodes": 41, "resistors": 31, "capacitors": 23, "devices": 14}
    assert reduction.after == {"nodes": 15, "resistors": 5, "capacitors": 16, "devices": 10}
    assert reduction.bits == {"B0": [1], "B1": [1], "B2": [2]}
    lines = reduction.text.splitlines()
    assert "XCA2 TOP__lumped inner2 cap_cmim l=2.4u w=2.4u m=2" in lines
    assert any(line.startswith("XMR2 inner2 RESET__lumped VRST VSS sg13_hv_nmos") and line.endswith(" m=2")
               for line in lines)
    # B1's reset device has its source on the inner node; it is symmetric, so it is
    # written the other way round, like the others
    assert any(line.startswith("XMR1 inner1 RESET__lumped VRST VSS") for line in lines)
    assert "XDUMMY0 VSS VSS cap_cmim l=2.4u w=2.4u m=2" in lines


def test_an_asymmetric_reset_device_keeps_its_orientation():
    text = three_bit().replace("X6 VRST__b RESET__b net_20_20__d VSS__b sg13_hv_nmos ad=0.102p",
                               "X6 VRST__b RESET__b net_20_20__d VSS__b sg13_hv_nmos ad=0.2p")
    assert any(line.startswith("XMR1 VRST RESET__lumped inner1 VSS sg13_hv_nmos ad=0.2p")
               for line in reduced(text).text.splitlines())


def test_cells_with_different_capacitances_stay_apart():
    text = three_bit().replace("Cw12 net_40_20__t VSS 2f", "Cw12 net_40_20__t VSS 2.5f")
    reduction = reduced(text)
    assert reduction.bits["B2"] == [1, 1]
    # the coupling between the two cells now joins two nodes, and is kept
    assert re.search(r"^C\d+ inner2_0 inner2_1 4e-16$", reduction.text, re.M)


def test_everything_outside_the_subcircuit_is_kept():
    text = f"* before\n{three_bit()}.subckt other A B\nR1 A B 1k\n.ends other\n"
    reduction = reduced(text)
    assert reduction.text.startswith("* before\n")
    assert reduction.text.endswith(".subckt other A B\nR1 A B 1k\n.ends other\n")


def test_a_device_outside_the_array_keeps_its_wiring():
    text = three_bit().replace(".ends tc_dac", "X20 B2__a gate__a mid VSS__a sg13_hv_nmos w=1u l=0.45u\n"
                                               "Rg1 gate gate__a 7\nCg1 gate__a VSS 3f\n.ends tc_dac")
    lines = reduced(text).text.splitlines()
    assert "X20 B2 gate__a mid VSS sg13_hv_nmos w=1u l=0.45u" in lines
    assert "Rg1 gate gate__a 7" in lines


def kit_header():
    return (f".lib {tech.kit_path(tech.MOS_HV_CORNER_FILE)} mos_tt\n"
            f".lib {tech.kit_path(tech.CAP_CORNER_FILE)} cap_typ\n.temp 27\n")


def simulate(folder, deck, netlist):
    """Figures that a case deck prints on one netlist."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(exist_ok=True)
    shutil.copy(tech.kit_path(tech.SPICEINIT_FILE), folder / ".spiceinit")
    title, body = (CASES / deck).read_text().split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{kit_header()}.include {netlist}\n{body}")
    environment = {**os.environ, "PDK_ROOT": str(tech.pdk_root()), "PDK": tech.KIT}
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {match[1]: float(match[2]) for match in map(FIGURE.match, result.stdout.splitlines()) if match}


def test_three_bit_weights_match_the_full_network(tmp_path):
    reduction = reduced(three_bit())
    (tmp_path / "reduced.spice").write_text(reduce_weights.shunted(reduction, reduce_weights.DECK.read_text()))
    full = simulate(tmp_path / "full", "reduce_three_bit_ac.sp", THREE_BIT)
    mine = simulate(tmp_path / "reduced", "reduce_three_bit_ac.sp", tmp_path / "reduced.spice")
    total = sum(full[f"weight{k}"] for k in range(3))
    assert total == pytest.approx(16.9, abs=0.3)
    for k in range(3):
        assert abs(mine[f"weight{k}"] - full[f"weight{k}"]) < 1e-5 * total


def test_three_bit_transient_matches_and_a_doubled_resistance_does_not(tmp_path):
    reduction = reduced(three_bit())
    resistance = nets(reduction)["B2"].resistance
    line = f"RB2 B2 B2__lumped {resistance:.6g}"
    assert line in reduction.text
    (tmp_path / "reduced.spice").write_text(reduction.text)
    (tmp_path / "doubled.spice").write_text(reduction.text.replace(line, f"RB2 B2 B2__lumped {2 * resistance:.6g}"))
    full = simulate(tmp_path / "full", "reduce_three_bit_tran.sp", THREE_BIT)
    mine = simulate(tmp_path / "reduced", "reduce_three_bit_tran.sp", tmp_path / "reduced.spice")
    doubled = simulate(tmp_path / "doubled", "reduce_three_bit_tran.sp", tmp_path / "doubled.spice")
    # B2's edge is still moving 5 ns after it starts: about 120 mV below its end
    assert full["b2_edge"] == pytest.approx(2.88, abs=0.02)
    assert abs(mine["b2_edge"] - full["b2_edge"]) < 5e-3
    assert abs(doubled["b2_edge"] - full["b2_edge"]) > 20e-3
    assert abs(mine["top_held"] - full["top_held"]) < 5e-6


# broken netlists

@pytest.mark.parametrize("old, new, message", [
    ("Cw3 B2__c VSS 300f", "Cw3 B2__c VSS nan", "Cw3 = 'nan' is not a capacitor value"),
    ("Cw3 B2__c VSS 300f", "Cw3 B2__c VSS -300f", "Cw3 = '-300f' is not a capacitor value"),
    ("Rw8 B2 B2__c 1k", "Rw8 B2 B2__c 1k 2k", "a resistor needs a name, two nodes and a value"),
    ("Cw3 B2__c VSS 300f", "L3 B2__c VSS 1n", "cannot read 'L3 B2__c VSS 1n'"),
    ("X14 VSS__b VSS__e cap_cmim", "X14 VSS__b stray cap_cmim", "X14 is a MIM from VSS__b to stray"),
    ("X3 net_10_20__d RESET__a VRST__a VSS__a sg13_hv_nmos", "X3 net_10_20__d RESET__a VSS__a VSS__a sg13_hv_nmos",
     "not its reset nmos"),
    (".ends tc_dac", "X15 B1__a net_30_20 cap_cmim l=2.4u w=2.4u\n.ends tc_dac",
     "inner node net_30_20 reaches B1 and B2"),
    (".ends tc_dac", "X15 TOP__a lonely cap_cmim l=2.4u w=2.4u\n.ends tc_dac", "inner node lonely reaches no plate"),
    ("X12 net_40_20__d RESET__d VRST__d VSS__d sg13_hv_nmos", "X12 net_40_20__d RESET__d net_40_20 VSS__d sg13_hv_nmos",
     "touches the inner node net_40_20"),
])
def test_broken_netlist_fails_with_its_place(old, new, message):
    text = three_bit()
    assert old in text
    with pytest.raises(reduce.ReduceError, match=re.escape(message)):
        reduced(text.replace(old, new))


def test_an_inner_node_without_its_reset_device_fails():
    text = three_bit().replace("X9 net_30_20__d RESET__c VRST__c VSS__c", "* X9")
    with pytest.raises(reduce.ReduceError, match="inner node net_30_20 has 0 reset nmos"):
        reduced(text)


def test_no_subcircuit_fails():
    with pytest.raises(reduce.ReduceError, match="no .subckt tc_dac"):
        reduced(three_bit().replace(".subckt tc_dac", ".subckt tc_other"))


def test_missing_netlist_fails(tmp_path, capsys):
    assert reduce.main([str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_command_line_prints_the_table(tmp_path, capsys):
    assert reduce.main([str(THREE_BIT), "-o", str(tmp_path / "out.spice")]) == 0
    table = capsys.readouterr().out
    assert re.search(r"^devices\s+14\s+10$", table, re.M)
    assert re.search(r"^B2\s+4\s+1224\s+911\.\d+\s+1\.12e\+03$", table, re.M)
    assert (tmp_path / "out.spice").read_text().startswith("* tc_dac reduced by")


# the reduce bench's figure

def weights(scale=1.0):
    values = {f"driven{k}": 4.6 * 2 ** max(k - 1, 0) for k in range(11)}
    values.update({f"floating{k}": 4.6 * 2 ** max(k - 1, 0) for k in range(10)})
    return {name: value * scale for name, value in values.items()}


def limit():
    rows = tomllib.loads((ROOT / "signoff" / "frontend.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "reduce_weights")


@pytest.mark.parametrize("name", ["driven10", "driven0", "floating9", "floating0"])
@pytest.mark.parametrize("lsb, past", [(0.011, True), (0.009, False)])
def test_one_weight_off_by_a_hundredth_of_an_lsb(name, lsb, past):
    full = weights()
    total = sum(full[f"driven{k}"] for k in range(11))
    mine = dict(full)
    mine[name] += lsb * total / 1024
    error, where = reduce_weights.weight_error(full, mine)
    assert where == name
    assert error == pytest.approx(lsb, rel=1e-9)
    assert (error > limit()) is past


@pytest.mark.parametrize("first, second", [(0.004, 0.007), (0.007, 0.004)])
def test_the_larger_difference_is_picked_in_either_order(first, second):
    full = weights()
    total = sum(full[f"driven{k}"] for k in range(11))
    mine = dict(full)
    mine["driven3"] += first * total / 1024
    mine["floating5"] -= second * total / 1024
    error, where = reduce_weights.weight_error(full, mine)
    assert error == pytest.approx(max(first, second), rel=1e-9)
    assert where == ("driven3" if first > second else "floating5")


def test_a_missing_weight_fails():
    mine = weights()
    del mine["floating4"]
    with pytest.raises(WeightError, match="reduced network has no floating4"):
        reduce_weights.weight_error(weights(), mine)


def test_merged_nodes_get_the_rshunt_of_their_pieces():
    text = reduce_weights.shunted(reduced(three_bit()), ".option klu rshunt=1e12\n")
    # inner2 merges two cells of three nodes each, and ngspice ties one of the six
    assert "RSHUNT_inner2 inner2 0 2e+11" in text.splitlines()
    with pytest.raises(WeightError, match="rshunt"):
        reduce_weights.shunted(reduced(three_bit()), ".option klu\n")


# make reduce-check

def test_offset_and_gain_leave_no_residual():
    full = [0.1, 0.8, 1.5, 2.2, 2.9]
    residual = reduce_check.residuals(full, [0.002 + 1.001 * value for value in full])
    assert max(abs(value) for value in residual) < 1e-12


def test_a_bend_is_left_as_a_residual():
    full = [0.1, 0.8, 1.5, 2.2, 2.9]
    mine = list(full)
    mine[2] += 30e-6
    residual = reduce_check.residuals(full, mine)
    # a bump of 30 uV at the middle of five equally spaced points: 4/5 of it stays there
    assert residual[2] == pytest.approx(24e-6, rel=1e-6)


def test_slope_by_hand():
    # held TOP falls by 0.3372 V for each volt of input, as the tt run's table does
    inputs = [0.0, 0.75, 1.5, 2.25, 3.0]
    held = [2.006 - 0.3372 * value for value in inputs]
    assert reduce_check.slope(inputs, held) == pytest.approx(-0.3372, rel=1e-9)


@pytest.mark.parametrize("full", [[0.5, 0.5, 0.5], [1.0, 1.0, 1.0, 1.0]])
def test_one_held_value_at_every_input_fails(full):
    with pytest.raises(reduce_check.CheckError):
        reduce_check.residuals(full, [value + 1e-4 for value in full])
    with pytest.raises(reduce_check.CheckError):
        reduce_check.slope(full, [0.1, 0.2, 0.3, 0.4][:len(full)])


def test_too_few_inputs_fail():
    with pytest.raises(reduce_check.CheckError):
        reduce_check.residuals([0.1, 0.2], [0.1, 0.2])


def test_a_deck_without_its_input_line_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text((ROOT / "benches" / "reduce_check.sp").read_text().replace(".param vin=1.5\n", ""))
    with pytest.raises(reduce_check.CheckError, match="vin"):
        reduce_check.deck_text(deck, THREE_BIT, THREE_BIT, 1.0)


def test_the_tight_deck_differs_in_its_tolerances_only():
    normal = reduce_check.deck_text(reduce_check.CHECK_DECK, THREE_BIT, THREE_BIT, 0.75)
    tight = reduce_check.deck_text(reduce_check.CHECK_DECK, THREE_BIT, THREE_BIT, 0.75, tight=True)
    assert ".param vin=0.75\n" in normal
    assert [line for line in tight.splitlines() if line not in normal.splitlines()] == [
        ".option klu noinit method=gear reltol=1e-5 vntol=1e-8"]


def passing():
    return {"held_residual_lsb": 0.0004, "tight_move_lsb": 0.003, "b10_edge_mv": 0.8}


def test_the_check_passes_inside_its_limits():
    assert reduce_check.misses(passing()) == []


@pytest.mark.parametrize("name, value", [("held_residual_lsb", 0.0101), ("tight_move_lsb", 0.0101),
                                         ("b10_edge_mv", 2.01), ("held_residual_lsb", float("nan"))])
def test_a_figure_just_past_its_limit_fails_the_check(name, value):
    figures = passing()
    figures[name] = value
    assert [miss.split(" = ")[0] for miss in reduce_check.misses(figures)] == [name]


def test_a_missing_figure_fails_the_check():
    figures = passing()
    del figures["b10_edge_mv"]
    assert reduce_check.misses(figures) == ["b10_edge_mv = nan is past 2"]
