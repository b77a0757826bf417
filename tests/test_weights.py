"""The linearity bench and its post script against a stand-in array of ideal capacitors."""
import pytest

from taucap.analysis import weights
from test_benches import run_bench

# Hand case of the stand-in: unit u = 5 fF, so B9 weighs 1280 fF and B10 2560 fF.
# B10 sees 2560 + 100 + 2 + 1 = 2663 fF with TOP and the plates held. With B10
# floating and TOP stepped by 1 V, B10 moves 2560/2663 = 0.961322 V, so B9 weighs
# 1280 + 2 x 0.961322 = 1281.922644 fF and B3 20.961322 fF. The sum of B0 to B9 is
# 2560 + 3 x 0.961322 = 2562.883966 fF, and the MSB threshold is
# 1281.922644/2562.883966 = 0.5001875 of VREF, 1024 x 0.0001875 = 0.1920 LSB high.
# The coupling read back is 2663/2560 x 3 x 0.961322 = 3 fF.
HAND_THRESHOLD_LSB = 0.1920
HAND_COUPLING_FF = 3.0


def bench(tmp_path, standin="dac_standin.spice", params=".param vcm=1.5", seed=1):
    """The bench on a stand-in, its log as run.log and, as signoff leaves it, a run.sp with its seed."""
    result, printed = run_bench(tmp_path, "linearity.sp", standin, params)
    log = tmp_path / "run.log"
    log.write_text(result.stdout)
    (tmp_path / "run.sp").write_text(f"* run at tt\n.option seed={seed} \n.temp 27\n")
    return result, printed, log


def environment(monkeypatch, vref="3.0", seed=None):
    """SIGNOFF_VREF and SIGNOFF_SEED as signoff would set them; None leaves a variable unset."""
    for name, value in (("SIGNOFF_VREF", vref), ("SIGNOFF_SEED", seed)):
        monkeypatch.delenv(name, raising=False)
        if value is not None:
            monkeypatch.setenv(name, value)


def test_standin_weights_by_hand(tmp_path):
    _, printed, _ = bench(tmp_path)
    assert printed["driven9"] == pytest.approx(1280, rel=1e-5)
    assert printed["driven10"] == pytest.approx(2560, rel=1e-5)
    assert printed["c10_self"] == pytest.approx(2663, rel=1e-5)
    assert printed["w10_reverse"] == pytest.approx(2560, rel=1e-5)
    assert printed["floating9"] == pytest.approx(1281.922644, rel=1e-6)
    assert printed["floating3"] == pytest.approx(20.961322, rel=1e-6)
    assert printed["floating8"] == pytest.approx(640, rel=1e-6)
    # all that TOP sees: 5120 fF of weights and 300 fF to VSS
    assert printed["top_total"] == pytest.approx(5420, rel=1e-6)


def test_standin_figures_by_hand(tmp_path):
    _, _, log = bench(tmp_path)
    result = weights.figures(weights.read_log(log.read_text()), 3.0, seed=1)
    assert result["msb_threshold_error_lsb"] == pytest.approx(HAND_THRESHOLD_LSB, abs=2e-4)
    assert result["b10_coupling_ff"] == pytest.approx(HAND_COUPLING_FF, rel=1e-4)
    # The driven set is binary (5 fF a unit), so only the MSB threshold moves: the
    # level of code 512 sits 0.1920 LSB high, code 511 is that much wide and code
    # 512 that much narrow, and the tie goes to the lower code.
    assert result["dnl_worst_lsb"] == pytest.approx(HAND_THRESHOLD_LSB, abs=2e-4)
    assert result["dnl_signed_lsb"] > 0
    assert result["dnl_worst_code"] == 511
    assert result["inl_worst_lsb"] == pytest.approx(HAND_THRESHOLD_LSB, abs=2e-4)
    assert result["inl_worst_code"] == 512
    assert 60.5 < result["sndr_db"] < 61.0


@pytest.mark.parametrize("c9, c3", [("0", "1.1f"), ("1.1f", "0")])
def test_coupling_just_past_the_row(tmp_path, c9, c3):
    _, _, log = bench(tmp_path, params=f".param vcm=1.5\n.param c9={c9} c3={c3}")
    result = weights.figures(weights.read_log(log.read_text()), 3.0, seed=1)
    assert result["b10_coupling_ff"] == pytest.approx(1.1, rel=1e-4)
    assert result["b10_coupling_ff"] > 1.0


def test_no_coupling_gives_zero(tmp_path):
    _, _, log = bench(tmp_path, params=".param vcm=1.5\n.param c9=0 c3=0")
    result = weights.figures(weights.read_log(log.read_text()), 3.0, seed=1)
    assert abs(result["b10_coupling_ff"]) < 1e-4
    assert abs(result["msb_threshold_error_lsb"]) < 1e-4


def test_missing_netlist_gives_no_figure(tmp_path):
    result, printed, log = bench(tmp_path, standin=None)
    assert "driven0" not in printed
    with pytest.raises(weights.WeightError):
        weights.read_log(log.read_text())


def test_garbled_netlist_gives_no_figure(tmp_path):
    from test_benches import CASES
    text = (CASES / "dac_standin.spice").read_text().replace(".ends tc_dac", "")
    result, printed = run_bench(tmp_path, "linearity.sp", None, ".param vcm=1.5\n" + text)
    assert "driven0" not in printed
    with pytest.raises(weights.WeightError):
        weights.read_log(result.stdout)


def test_log_with_a_missing_name_fails():
    text = "\n".join(f"{name} = 1" for name in weights.NAMES if name != "floating4")
    with pytest.raises(weights.WeightError, match="floating4"):
        weights.read_log(text)


def test_log_with_a_garbled_value_fails():
    text = "\n".join(f"{name} = {'1.2.3' if name == 'driven2' else '1'}" for name in weights.NAMES)
    with pytest.raises(weights.WeightError, match="driven2"):
        weights.read_log(text)


def test_log_with_a_repeated_name_fails():
    text = "\n".join(f"{name} = 2" for name in weights.NAMES) + "\ndriven0 = 3"
    with pytest.raises(weights.WeightError, match="twice"):
        weights.read_log(text)


def test_negative_weight_fails():
    values = {name: 2.0 for name in weights.NAMES}
    values["c10_self"] = 5.0
    values["top_total"] = 50.0
    values["floating7"] = -1.0
    with pytest.raises(weights.WeightError, match="floating7"):
        weights.figures(values, 3.0, seed=1)


def test_main_fails_without_a_log(tmp_path, capsys):
    assert weights.main([str(tmp_path / "run.log"), "--vref", "3.0", "--seed", "1"]) == 1
    assert "no such log" in capsys.readouterr().err


def test_top_parasitic_of_the_standin(tmp_path):
    from taucap.analysis import top_parasitic
    _, _, log = bench(tmp_path)
    out = tmp_path / "extracted.py"
    assert top_parasitic.main([str(log), "--run", "test", "--out", str(out)]) == 0
    namespace = {}
    exec(out.read_text(), namespace)
    # 300 fF from TOP to VSS against 5120 fF of weights
    assert namespace["TC_DAC_TOP_PARASITIC"] == pytest.approx(300e-15, rel=1e-5)
    assert namespace["TC_DAC_WEIGHTS"] == pytest.approx(5120e-15, rel=1e-5)


def test_top_parasitic_without_a_log_fails(tmp_path):
    from taucap.analysis import top_parasitic
    assert top_parasitic.main([str(tmp_path / "run.log"), "--run", "test", "--out", str(tmp_path / "x.py")]) == 1
    assert not (tmp_path / "x.py").exists()


def test_main_prints_the_loop_figures(tmp_path, capsys, monkeypatch):
    # at a corner signoff writes .option seed=1 into the deck and leaves SIGNOFF_SEED empty
    _, _, log = bench(tmp_path)
    environment(monkeypatch, seed="")
    assert weights.main([str(log)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_worst_lsb"]) == pytest.approx(HAND_THRESHOLD_LSB, abs=2e-4)
    assert set(printed) >= {"inl_worst_lsb", "sndr_db", "msb_threshold_error_lsb"}


@pytest.mark.parametrize("env, argv", [(None, []), ("", []), ("3 V", []), ("-3", []), (None, ["--vref"]),
                                        (None, ["--vref", "nan"])])
def test_main_fails_without_a_readable_vref(tmp_path, capsys, monkeypatch, env, argv):
    _, _, log = bench(tmp_path)
    environment(monkeypatch, vref=env, seed="1")
    assert weights.main([str(log)] + argv) == 2
    assert "VREF" in capsys.readouterr().err


def test_vref_on_the_command_line_wins(tmp_path, capsys, monkeypatch):
    _, _, log = bench(tmp_path)
    environment(monkeypatch, vref="garbled", seed="1")
    assert weights.main(["--vref", "3.0", str(log)]) == 0


@pytest.mark.parametrize("deck, env, argv", [(None, None, []), ("* run at tt\n", None, []),
                                              (".option seed=x1\n", None, []),
                                              (".option seed=1\n.option seed=2\n", None, []),
                                              (".option seed=1\n", "2", []), (".option seed=1\n", "x", []),
                                              (".option seed=1\n", None, ["--seed"]),
                                              (".option seed=1\n", None, ["--seed", "two"]),
                                              (".option seed=1\n", None, ["--seed", "-1"])])
def test_main_fails_without_a_readable_seed(tmp_path, capsys, monkeypatch, deck, env, argv):
    _, _, log = bench(tmp_path)
    if deck is None:
        (tmp_path / "run.sp").unlink()
    else:
        (tmp_path / "run.sp").write_text(deck)
    environment(monkeypatch, seed=env)
    assert weights.main([str(log)] + argv) == 2
    assert "seed" in capsys.readouterr().err


@pytest.mark.parametrize("deck_seed, env", [(1, None), (1, ""), (7, "7")])
def test_seed_comes_from_the_runs_deck(tmp_path, capsys, monkeypatch, deck_seed, env):
    # a corner (seed 1, SIGNOFF_SEED empty or unset) and Monte Carlo sample 7 (both say 7)
    _, _, log = bench(tmp_path, seed=deck_seed)
    environment(monkeypatch, seed=env)
    assert weights.main([str(log)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = weights.figures(weights.read_log(log.read_text()), 3.0, seed=deck_seed)["sndr_db"]
    assert float(printed["sndr_db"]) == pytest.approx(expected, abs=1e-3)


def test_seed_on_the_command_line_wins(tmp_path, capsys, monkeypatch):
    _, _, log = bench(tmp_path)
    environment(monkeypatch, seed="garbled")
    assert weights.main(["--seed", "4", str(log)]) == 0


def test_each_sample_seed_draws_its_own_noise(tmp_path):
    # Monte Carlo samples differ in seed, and each must add its own noise record
    # to the sine; the same sample run twice must give the same SNDR.
    _, _, log = bench(tmp_path)
    values = weights.read_log(log.read_text())
    first, again, second = (weights.figures(values, 3.0, seed=seed)["sndr_db"] for seed in (1, 1, 2))
    assert first == again
    assert first != second
