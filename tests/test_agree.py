"""The comparison of the transient weights with the small-signal ones."""
import re

import pytest

from taucap.analysis import agree
from test_benches import CASES, run_bench

# the .ac run of the extracted tc_dac at tt
AC_LOG = CASES / "agree_tt_ac.txt"


def weights():
    return agree.read_log(AC_LOG)


def lines(values):
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def move(values, prefix, source, target, lsb):
    """Moves lsb of weight from one bit of a set to another, so that only those two change in LSB."""
    names = [f"{prefix}{k}" for k in range(agree.SETS[prefix])]
    moved = dict(values)
    charge = lsb * sum(values[name] for name in names) / 2 ** agree.BITS
    moved[f"{prefix}{source}"] -= charge
    moved[f"{prefix}{target}"] += charge
    return moved


def run(tmp_path, tran, *options):
    path = tmp_path / "tran.txt"
    path.write_text(lines(tran))
    return agree.main([str(AC_LOG), str(path), *options])


def test_same_weights_agree(tmp_path, capsys):
    assert run(tmp_path, weights()) == 0
    assert "within 0.1 LSB: yes" in capsys.readouterr().out


@pytest.mark.parametrize("prefix, source, target", [("driven", 0, 10), ("floating", 3, 5)])
@pytest.mark.parametrize("lsb, code", [(0.0999, 0), (0.1001, 1)])
def test_limit(tmp_path, prefix, source, target, lsb, code):
    tran = move(weights(), prefix, source, target, lsb)
    assert run(tmp_path, tran) == code
    largest, threshold = agree.compare(weights(), tran)
    assert largest[prefix][0] == pytest.approx(lsb, abs=1e-9)
    assert threshold == pytest.approx(0, abs=1e-9)


def test_msb_threshold_past_the_limit_fails(tmp_path, capsys):
    tran = move(weights(), "floating", 0, 9, 0.1001)
    assert run(tmp_path, tran) == 1
    _, threshold = agree.compare(weights(), tran)
    assert threshold == pytest.approx(0.1001, abs=1e-9)
    assert "difference +0.10010 LSB" in capsys.readouterr().out


@pytest.mark.parametrize("prefix", ["driven", "floating"])
@pytest.mark.parametrize("first, second, worst", [(0.03, 0.07, 7), (0.07, 0.03, 2)])
def test_largest_of_two(tmp_path, prefix, first, second, worst):
    # Bit 2 gains first and bit 7 loses second, bit 4 makes up the sum and
    # differs by their difference, which is smaller than either.
    tran = move(move(weights(), prefix, 4, 2, first), prefix, 7, 4, second)
    largest, _ = agree.compare(weights(), tran)
    assert largest[prefix] == (pytest.approx(max(first, second), abs=1e-9), f"{prefix}{worst}")
    assert run(tmp_path, tran) == 0


@pytest.mark.parametrize("first, second", [(0.05, 0.12), (0.12, 0.05)])
def test_one_of_two_past_the_limit_fails(tmp_path, first, second):
    tran = move(move(weights(), "driven", 4, 2, first), "driven", 7, 4, second)
    assert run(tmp_path, tran, "--row") == 1


def test_row(tmp_path, capsys):
    assert run(tmp_path, move(weights(), "floating", 0, 9, 0.02), "--row") == 0
    assert capsys.readouterr().out.split() == ["0.00000", "0.02000", "+0.02000", "yes"]


def fails(tmp_path, capsys, text, message):
    path = tmp_path / "tran.txt"
    path.write_text(text)
    assert agree.main([str(AC_LOG), str(path)]) == 1
    error = capsys.readouterr().err
    assert re.search(message, error), error


def test_missing_value_fails(tmp_path, capsys):
    values = weights()
    del values["floating6"]
    fails(tmp_path, capsys, lines(values), "no value of floating6")


@pytest.mark.parametrize("word", ["1.2.3", "nan", "inf", "", "4.58 fF", "*"])
def test_garbled_value_fails(tmp_path, capsys, word):
    text = re.sub(r"(?m)^driven3 = .*$", f"driven3 = {word}", lines(weights()))
    fails(tmp_path, capsys, text, r"tran.txt:4: driven3 has no readable value")


def test_negative_weight_fails(tmp_path, capsys):
    values = weights()
    values["floating2"] = -values["floating2"]
    fails(tmp_path, capsys, lines(values), "floating2 = .* must be positive")


def test_repeated_value_fails(tmp_path, capsys):
    fails(tmp_path, capsys, lines(weights()) + "driven10 = 2.3e+03\n", "driven10 is printed twice")


def test_missing_log_fails(tmp_path, capsys):
    assert agree.main([str(AC_LOG), str(tmp_path / "run.log")]) == 1
    assert "no such log" in capsys.readouterr().err


def test_empty_log_fails(tmp_path, capsys):
    fails(tmp_path, capsys, "Error: unknown subckt\n", "no value of driven0, driven1")


def test_the_two_benches_agree_on_the_standin(tmp_path):
    params = ".param vcm=1.5 vref=3.0"
    ac, _ = run_bench(tmp_path, "linearity.sp", "dac_standin.spice", params)
    tran, printed = run_bench(tmp_path, "linearity_tran.sp", "dac_standin.spice", params)
    # hand numbers of tests/test_weights.py
    assert printed["driven9"] == pytest.approx(1280, rel=1e-6)
    assert printed["c10_self"] == pytest.approx(2663, rel=1e-6)
    assert printed["w10_reverse"] == pytest.approx(2560, rel=1e-6)
    assert printed["floating9"] == pytest.approx(1281.922644, rel=1e-6)
    assert printed["floating3"] == pytest.approx(20.961322, rel=1e-6)
    (tmp_path / "ac.log").write_text(ac.stdout)
    (tmp_path / "tran.log").write_text(tran.stdout)
    largest, threshold = agree.compare(agree.read_log(tmp_path / "ac.log"), agree.read_log(tmp_path / "tran.log"))
    assert max(difference for difference, _ in largest.values()) < 1e-5
    assert abs(threshold) < 1e-5
