"""The swpair bench and its post script against a stand-in pair of resistors."""
import os
import subprocess
import sys

import pytest

from taucap.analysis import swpair
from test_benches import CASES, ROOT, run_bench


def bench(tmp_path, ra_0=100, rb_0=100, ra_vcm=100, rb_vcm=100):
    """The bench on the stand-in, with its output left as run.log in tmp_path as signoff leaves it."""
    params = f".param ra_0={ra_0} rb_0={rb_0} ra_vcm={ra_vcm} rb_vcm={rb_vcm}"
    result, printed = run_bench(tmp_path, "swpair.sp", "swpair_standin.spice", params)
    (tmp_path / "run.log").write_text(result.stdout)
    return printed


def post(folder, *args):
    """The post step as signoff runs it, from the project's root with SIGNOFF_DIR set."""
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT)}
    result = subprocess.run([sys.executable, "-m", "taucap.analysis.swpair", *args], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    printed = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return result, printed


def both_points(ra, rb):
    return {"ra_0": ra, "rb_0": rb, "ra_vcm": ra, "rb_vcm": rb}


def test_bench_reads_each_resistor(tmp_path):
    printed = bench(tmp_path, ra_0=100, rb_0=110, ra_vcm=120, rb_vcm=130)
    assert printed["ra_0"] == pytest.approx(100, rel=1e-9)
    assert printed["rb_0"] == pytest.approx(110, rel=1e-9)
    assert printed["ra_vcm"] == pytest.approx(120, rel=1e-9)
    assert printed["rb_vcm"] == pytest.approx(130, rel=1e-9)


# 10 Ohm over the mean 105 Ohm is 9.52381 %. Over the smaller it would be 10 %,
# over the larger 9.09091 %, and a factor of 2 gives 19.05 % or 4.76 %.
@pytest.mark.parametrize("ra, rb", [(100, 110), (110, 100)])
def test_hand_mismatch_in_both_orders(tmp_path, ra, rb):
    bench(tmp_path, **both_points(ra, rb))
    result, printed = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed["ron_mismatch_pct"] == pytest.approx(9.523810, abs=1e-5)


# 0.99 Ohm over 100.495 Ohm is 0.985124 %, 1.01 Ohm over 100.505 Ohm is 1.004925 %.
# The larger resistance as denominator would put the second inside 1 % (0.999901 %).
@pytest.mark.parametrize("ra, rb, expected", [(100, 100.99, 0.985124), (100.99, 100, 0.985124),
                                              (100, 101.01, 1.004925), (101.01, 100, 1.004925)])
def test_one_percent_either_side(tmp_path, ra, rb, expected):
    bench(tmp_path, **both_points(ra, rb))
    result, printed = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed["ron_mismatch_pct"] == pytest.approx(expected, abs=1e-5)
    assert (printed["ron_mismatch_pct"] > 1.0) == (expected > 1.0)


# At 0 V, 50 against 50.5 Ohm is 0.995025 % and 50 against 51 Ohm is 1.980198 %.
# At VCM, 100 against 101.5 Ohm is 1.488834 %. In the second case the worst point
# is at 0 V although VCM has the larger difference in Ohm.
@pytest.mark.parametrize("at_0, at_vcm, expected, source_v", [((50, 50.5), (100, 101.5), 1.488834, 1.5),
                                                              ((50.5, 50), (101.5, 100), 1.488834, 1.5),
                                                              ((50, 51), (100, 101.5), 1.980198, 0.0),
                                                              ((51, 50), (101.5, 100), 1.980198, 0.0)])
def test_worst_point(tmp_path, at_0, at_vcm, expected, source_v):
    bench(tmp_path, ra_0=at_0[0], rb_0=at_0[1], ra_vcm=at_vcm[0], rb_vcm=at_vcm[1])
    result, printed = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed["ron_mismatch_pct"] == pytest.approx(expected, abs=1e-5)
    assert printed["ron_mismatch_source_v"] == source_v
    assert printed["ron_mismatch_0_pct"] == pytest.approx(swpair.mismatch_pct(*at_0), abs=1e-5)
    assert printed["ron_mismatch_vcm_pct"] == pytest.approx(swpair.mismatch_pct(*at_vcm), abs=1e-5)


def test_equal_points_go_to_the_lower_source():
    result = swpair.figures(both_points(100, 101))
    assert result["ron_mismatch_source_v"] == 0.0


def test_log_path_on_the_command_line(tmp_path):
    bench(tmp_path, **both_points(100, 110))
    (tmp_path / "run.log").rename(tmp_path / "other.log")
    result, printed = post(tmp_path / "empty", str(tmp_path / "other.log"))
    assert result.returncode == 0, result.stderr
    assert printed["ron_mismatch_pct"] == pytest.approx(9.523810, abs=1e-5)


def test_missing_log_fails(tmp_path):
    result, printed = post(tmp_path)
    assert result.returncode == 1 and not printed
    assert result.stderr.strip().count("\n") == 0
    assert "no such log" in result.stderr


def test_no_log_named_fails(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "taucap.analysis.swpair"], cwd=ROOT,
                            env={**env, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2 and not result.stdout


def test_missing_netlist_fails(tmp_path):
    result, printed = run_bench(tmp_path, "swpair.sp", None)
    assert not set(printed) & set(swpair.NAMES)
    (tmp_path / "run.log").write_text(result.stdout)
    result, printed = post(tmp_path)
    assert result.returncode == 1 and not printed
    assert "no value of ra_0, rb_0, ra_vcm, rb_vcm" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    text = (CASES / "swpair_standin.spice").read_text().replace(".ends tc_swpair", "")
    result, printed = run_bench(tmp_path, "swpair.sp", None, text)
    assert not set(printed) & set(swpair.NAMES)
    (tmp_path / "run.log").write_text(result.stdout)
    result, printed = post(tmp_path)
    assert result.returncode == 1 and not printed


GOOD = {"ra_0": "1.0e+02", "rb_0": "1.01e+02", "ra_vcm": "2.0e+02", "rb_vcm": "2.01e+02"}


@pytest.mark.parametrize("name, text, says", [("rb_0", "1.2.3", "rb_0 has no readable value"),
                                              ("rb_0", "", "rb_0 has no readable value"),
                                              ("ra_vcm", "1.0e+02 Ohm", "ra_vcm has no readable value"),
                                              ("ra_vcm", "nan", "ra_vcm has no readable value"),
                                              ("rb_vcm", "inf", "rb_vcm has no readable value"),
                                              ("ra_0", "0", "ra_0 is no positive"),
                                              ("rb_vcm", "-2.0e+02", "rb_vcm is no positive"),
                                              ("ra_0", None, "no value of ra_0")])
def test_garbled_log_fails(tmp_path, name, text, says):
    values = {**GOOD, name: text}
    lines = ["Circuit: swpair"] + [f"{key} = {value}" for key, value in values.items() if value is not None]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    result, printed = post(tmp_path)
    assert result.returncode == 1 and not printed
    assert result.stderr.strip().count("\n") == 0
    assert says in result.stderr


def test_repeated_value_fails(tmp_path):
    lines = [f"{key} = {value}" for key, value in GOOD.items()] + ["ra_0 = 1.0e+02"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    result, printed = post(tmp_path)
    assert result.returncode == 1 and not printed
    assert "ra_0 is printed twice" in result.stderr


def test_good_log_passes(tmp_path):
    (tmp_path / "run.log").write_text("\n".join(f"{key} = {value}" for key, value in GOOD.items()) + "\n")
    result, printed = post(tmp_path)
    assert result.returncode == 0, result.stderr
    # 1 Ohm over 100.5 Ohm at 0 V against 1 Ohm over 200.5 Ohm at VCM
    assert printed["ron_mismatch_pct"] == pytest.approx(0.995025, abs=1e-5)
    assert printed["ron_mismatch_vcm_pct"] == pytest.approx(0.498753, abs=1e-5)
    assert printed["ron_mismatch_source_v"] == 0.0
