"""The benches against hand calculations on stand-in netlists of ideal elements."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from taucap import sizing, tech

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_bench(tmp_path, bench, standin, params=""):
    """Run a bench deck on a stand-in netlist with ngspice, return the printed figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, body = (ROOT / "benches" / bench).read_text().split("\n", 1)
    stand = (CASES / standin).read_text() if standin else ""
    deck = tmp_path / bench
    deck.write_text(f"{title}\n.param vdd=3.3\n{stand}\n{params}\n{body}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result, printed(result.stdout)


def printed(text):
    """The figures that a run printed as name = number."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def weight(c_a, c_b, c_p):
    return c_a * c_b / (c_a + c_b + c_p)


def test_capunit_counts_only_top_to_inner(tmp_path):
    _, figures = run_bench(tmp_path, "capunit.sp", "capunit_standin.spice")
    assert figures["c_ff"] == pytest.approx(9.0 + 0.5, rel=1e-4)


def test_ccarray_nominal_is_exact(tmp_path):
    _, figures = run_bench(tmp_path, "ccarray.sp", "ccarray_standin.spice")
    assert figures["unit_weight_ff"] == pytest.approx(weight(10, 10, 1), rel=1e-4)
    assert figures["ratio_error_pct"] < 1e-3


@pytest.mark.parametrize("scale1, scale3", [(1.01, 1.0), (1.0, 0.97), (1.01, 0.97), (0.97, 1.01)])
def test_ccarray_picks_the_worst_group(tmp_path, scale1, scale3):
    _, figures = run_bench(tmp_path, "ccarray.sp", "ccarray_standin.spice", f".param scale1={scale1} scale3={scale3}")
    sizes = [1, 1, 2, 4, 8]
    nominal = weight(10, 10, 1)
    weights = [size * nominal for size in sizes]
    weights[1] += weight(10, 10 * scale1, 1) - nominal
    weights[3] += weight(10, 10 * scale3, 1) - nominal
    unit = sum(weights) / sum(sizes)
    errors = [(w / size / unit - 1) * 100 for w, size in zip(weights, sizes)]
    assert figures["ratio_error_pct"] == pytest.approx(max(abs(e) for e in errors), rel=2e-3)
    for index, error in enumerate(errors):
        assert figures[f"error{index}"] == pytest.approx(error, abs=2e-4)


def test_ccarray_hand_number(tmp_path):
    # Group 1's only pair with CiB 1 % high weighs 101/21.1 = 4.78673 fF against
    # 100/21 = 4.76190 fF. The mean unit is (16 x 4.76190 + 0.02483)/16 = 4.76346 fF,
    # so group 1 is 4.78673/4.76346 - 1 = 0.4886 % off.
    _, figures = run_bench(tmp_path, "ccarray.sp", "ccarray_standin.spice", ".param scale1=1.01 scale3=1")
    assert figures["ratio_error_pct"] == pytest.approx(0.4886, abs=0.001)
    assert figures["weight1"] == pytest.approx(4.78673, rel=1e-4)


@pytest.mark.parametrize("bench", ["capunit.sp", "ccarray.sp"])
def test_missing_netlist_gives_no_figure(tmp_path, bench):
    result, figures = run_bench(tmp_path, bench, None)
    assert "c_ff" not in figures and "ratio_error_pct" not in figures


def test_garbled_netlist_gives_no_figure(tmp_path):
    text = (CASES / "ccarray_standin.spice").read_text().replace(".ends tc_ccarray", "")
    _, figures = run_bench(tmp_path, "ccarray.sp", None, text)
    assert "ratio_error_pct" not in figures


def test_slice_threshold_matches_sizing(tmp_path):
    # the kit card's threshold that taucap.sizing rounds up to VT0_SS_HOT
    result = subprocess.run(["ngspice", "-b", "slice_vt.sp"], cwd=ROOT / "benches", capture_output=True,
                            text=True, timeout=120, env={**os.environ, "PDK": tech.KIT})
    found = re.search(r"^vt0_ss_hot = ([-+0-9.eE]+)", result.stdout, re.M)
    assert found, result.stdout[-2000:] + result.stderr[-2000:]
    assert float(found.group(1)) == pytest.approx(sizing.VT0_SS_HOT, abs=0.015)


def run_kit_deck(folder, deck):
    """Run a deck on the kit's cards from its folder, return the printed figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            timeout=120, env={**os.environ, "PDK": tech.KIT})
    return result, printed(result.stdout)


def test_topswitch_ron_matches_sizing():
    result, figures = run_kit_deck(ROOT / "benches", "topswitch_ron.sp")
    names = ["finger_width_um", "ron_um_tt", "ron_um_ss_hot", "ron_um_ff_cold"]
    assert all(name in figures for name in names), result.stdout[-2000:] + result.stderr[-2000:]
    assert figures["finger_width_um"] == pytest.approx(sizing.topswitch_finger_width() * 1e6, abs=1e-6)
    assert figures["ron_um_ss_hot"] * 1e-6 == pytest.approx(sizing.TOPSW_RON_WIDTH, rel=0.01)
    assert figures["ron_um_ff_cold"] < figures["ron_um_tt"] < figures["ron_um_ss_hot"]


PLAIN_SS_HOT = """plain ss_hot deck
.lib cornerMOShv.lib mos_ss
.temp 125
.option tnom=27
Vg g 0 3.0
Vs s 0 1.5
Vd d s 0.01
XM1 d g s 0 sg13_hv_nmos w={width}u l=0.45u ng=4
.control
set num_threads=1
op
let ron = 0.01 / -i(vd) * {width}
echo "ron_um_ss_hot = $&ron"
.endc
.end
"""


def test_topswitch_corner_subcircuit_matches_plain_deck(tmp_path):
    # the bench loads each corner in a subcircuit and heats the device by trise
    shutil.copy(ROOT / "benches" / ".spiceinit", tmp_path)
    width = sizing.topswitch_width() * 1e6
    (tmp_path / "plain.sp").write_text(PLAIN_SS_HOT.format(width=f"{width:.2f}"))
    result, plain = run_kit_deck(tmp_path, "plain.sp")
    assert "ron_um_ss_hot" in plain, result.stdout[-2000:] + result.stderr[-2000:]
    result, figures = run_kit_deck(ROOT / "benches", "topswitch_ron.sp")
    assert "ron_um_ss_hot" in figures, result.stdout[-2000:] + result.stderr[-2000:]
    assert figures["ron_um_ss_hot"] == pytest.approx(plain["ron_um_ss_hot"], rel=1e-4)
def test_topswitch_on_resistance(tmp_path):
    _, figures = run_bench(tmp_path, "topswitch.sp", "topswitch_standin.spice")
    assert figures["ron_ohm"] == pytest.approx(200, rel=1e-9)


def test_topswitch_on_resistance_leaves_top_leakage_out(tmp_path):
    # 1.51 V over 100 kOhm to VSS is 15 uA, 30 % of the switch's 50 uA
    _, figures = run_bench(tmp_path, "topswitch.sp", "topswitch_standin.spice", ".param rjunction=1e5")
    assert figures["ron_ohm"] == pytest.approx(200, rel=1e-9)


# Leakage in nA, positive where the cell charges TOP up, with VCM at 1.5 V and
# TOPSWB at VDD = 3.3 V. Through rjunction = roff = 1 GOhm alone, TOP at 0, 1.5 and
# 3.0 V takes +1.5, -1.5 and -1.5 - 3.0 = -4.5 nA, the worst at 3.0 V. Through
# rgate = roff = 1 GOhm alone it takes 1.5 + 3.3 = +4.8, +1.8 and -1.5 + 0.3 =
# -1.2 nA, the worst at 0 V. The 1e15 Ohm resistor left adds at most 3.3 fA.
@pytest.mark.parametrize("params, at_0, at_1v5, at_3v, worst", [
    (".param rjunction=1e9 rgate=1e15", 1.5, -1.5, -4.5, 4.5),
    (".param rjunction=1e15 rgate=1e9", 4.8, 1.8, -1.2, 4.8)])
def test_topswitch_worst_leakage(tmp_path, params, at_0, at_1v5, at_3v, worst):
    _, figures = run_bench(tmp_path, "topswitch.sp", "topswitch_standin.spice", params)
    assert figures["leak_0v_na"] == pytest.approx(at_0, abs=1e-5)
    assert figures["leak_1v5_na"] == pytest.approx(at_1v5, abs=1e-5)
    assert figures["leak_3v_na"] == pytest.approx(at_3v, abs=1e-5)
    assert figures["leak_na"] == pytest.approx(worst, abs=1e-5)


@pytest.mark.parametrize("bench, names", [("swpair.sp", ["ra_0", "rb_0", "ra_vcm", "rb_vcm"]),
                                          ("topswitch.sp", ["ron_ohm", "leak_na"])])
def test_switch_bench_without_netlist_gives_no_figure(tmp_path, bench, names):
    _, figures = run_bench(tmp_path, bench, None)
    assert not set(figures) & set(names)


def test_topswitch_garbled_netlist_gives_no_figure(tmp_path):
    text = (CASES / "topswitch_standin.spice").read_text().replace(".ends tc_topswitch", "")
    _, figures = run_bench(tmp_path, "topswitch.sp", None, text)
    assert "ron_ohm" not in figures and "leak_na" not in figures


def kit_run(tmp_path, monkeypatch, bench):
    """A switch bench at tt on the kit's own devices, with the kit's .spiceinit beside the deck."""
    shutil.copy(tech.kit_path(tech.SPICEINIT_FILE), tmp_path / ".spiceinit")
    monkeypatch.setenv("PDK_ROOT", str(tech.pdk_root()))
    monkeypatch.setenv("PDK", tech.KIT)
    models = f".lib {tech.kit_path(tech.MOS_HV_CORNER_FILE)} mos_tt\n.temp 27"
    return run_bench(tmp_path, bench, "switches_kit.spice", models)


def test_swpair_on_kit_devices(tmp_path, monkeypatch):
    result, figures = kit_run(tmp_path, monkeypatch, "swpair.sp")
    assert "ra_vcm" in figures, result.stdout[-2000:] + result.stderr[-2000:]
    # the two devices are the same, and the body effect raises both at VCM
    assert figures["ra_0"] == figures["rb_0"] and figures["ra_vcm"] == figures["rb_vcm"]
    assert 0 < figures["ra_0"] < figures["ra_vcm"]


def test_topswitch_on_kit_devices(tmp_path, monkeypatch):
    result, figures = kit_run(tmp_path, monkeypatch, "topswitch.sp")
    assert "leak_na" in figures, result.stdout[-2000:] + result.stderr[-2000:]
    assert figures["ron_ohm"] > 0
    # with TOP at 0 V the off switch conducts from VCM, and TOP charges up
    assert figures["leak_0v_na"] > 0
    assert figures["leak_na"] == abs(figures["leak_0v_na"])
