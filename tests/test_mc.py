"""The Monte Carlo summary against hand-made sample folders."""
import pytest

from taucap.analysis import mc
from taucap.analysis.weights import NAMES

IDEAL = [1, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512]
BOUNDS = {"dnl": 0.5, "inl": 1.0, "sndr": 55.94}


def log_text(b9_floating=256.0):
    values = {f"driven{k}": weight for k, weight in enumerate(IDEAL)}
    values.update({f"floating{k}": weight for k, weight in enumerate(IDEAL[:10])})
    values["floating9"] = b9_floating
    values.update(c10_self=600.0, w10_reverse=512.0, top_total=1500.0)
    return "".join(f"{name} = {values[name]}\n" for name in NAMES)


def folder(tmp_path, errors):
    """One sample per error of B9's floating weight, in pairs; level 512 then moves by
    512 e / (512 + e) LSB, which is the worst DNL and INL of that sample."""
    for number, error in enumerate(errors, 1):
        sample = tmp_path / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(log_text(256 + error))
    return tmp_path


def test_limits_are_the_specification():
    assert mc.limits() == dict(BOUNDS, samples=40)


@pytest.mark.parametrize("errors", [[0.2, 0.1], [0.1, 0.2]])
def test_worst_in_both_orders(tmp_path, errors):
    results = mc.collect(mc.sample_logs(folder(tmp_path, errors), 2), 3.0)
    rows = mc.summary(results, BOUNDS)
    hand = 512 * 0.2 / 512.2
    assert rows[0][3] == pytest.approx(hand, abs=1e-9)
    assert rows[0][5] == pytest.approx(0.5 - hand, abs=1e-9)
    assert rows[1][3] == pytest.approx(hand, abs=1e-9)


def test_least_sndr_is_the_worst(tmp_path):
    results = [{"dnl": 0.1, "inl": 0.1, "sndr": 60.0}, {"dnl": 0.1, "inl": 0.1, "sndr": 58.0}]
    for order in (results, results[::-1]):
        row = mc.summary(order, BOUNDS)[2]
        assert row[3] == 58.0 and row[5] == pytest.approx(58.0 - 55.94)


def test_just_past_the_dnl_limit_fails(tmp_path, capsys):
    error = 0.51 * 512 / (512 - 0.51)
    assert mc.main([str(folder(tmp_path, [0.0, error])), "--samples", "2", "--run", "test"]) == 1
    assert "-0.0100" in capsys.readouterr().out


def test_inside_the_limits_passes_and_writes(tmp_path):
    runs = folder(tmp_path / "runs", [0.1, -0.1, 0.05])
    table, plot = tmp_path / "mc.rst", tmp_path / "mc.svg"
    assert mc.main([str(runs), "--samples", "3", "--run", "test run", "--table", str(table), "--plot", str(plot)]) == 0
    assert "test run" in table.read_text() and "test run" in plot.read_text()
    assert plot.read_text().count("<rect") >= 2


def test_missing_sample_fails(tmp_path):
    runs = folder(tmp_path, [0.1, 0.2, 0.3])
    (runs / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(mc.MonteCarloError, match="1 of 3"):
        mc.sample_logs(runs, 3)


def test_sample_from_another_run_fails(tmp_path):
    with pytest.raises(mc.MonteCarloError, match="beyond"):
        mc.sample_logs(folder(tmp_path, [0.1, 0.2, 0.3]), 2)


def test_missing_folder_fails(tmp_path):
    assert mc.main([str(tmp_path / "none"), "--samples", "2", "--run", "test"]) == 1


def test_garbled_log_fails(tmp_path):
    runs = folder(tmp_path, [0.1, 0.2])
    log = runs / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("driven4 = 8", "driven4 = 8.x"))
    with pytest.raises(mc.MonteCarloError, match="driven4"):
        mc.collect(mc.sample_logs(runs, 2), 3.0)


def test_one_sample_gives_no_sigma(tmp_path):
    assert mc.main([str(folder(tmp_path, [0.1])), "--samples", "1", "--run", "test"]) == 1
