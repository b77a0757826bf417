"""The Monte Carlo summary against hand-made sample folders."""
import re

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
    512 e / (512 + e) LSB, which is the worst DNL and INL of that sample. Each deck
    carries its sample's seed as signoff writes it."""
    for number, error in enumerate(errors, 1):
        sample = tmp_path / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(log_text(256 + error))
        (sample / "run.sp").write_text(f"* run at tt\n.option seed={number} \n.temp 27\n")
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


def test_samples_draw_their_own_noise(tmp_path):
    # equal weights in both samples, so only the noise record can tell them apart
    runs = folder(tmp_path, [0.1, 0.1])
    results = mc.collect(mc.sample_logs(runs, 2), 3.0)
    again = mc.collect(mc.sample_logs(runs, 2), 3.0)
    assert results[0]["sndr"] != results[1]["sndr"]
    assert [result["sndr"] for result in results] == [result["sndr"] for result in again]


def test_sample_sndr_is_the_post_scripts(tmp_path):
    from taucap.analysis import weights
    runs = folder(tmp_path, [0.1, 0.2])
    results = mc.collect(mc.sample_logs(runs, 2), 3.0)
    for number, result in enumerate(results, 1):
        values = weights.read_log((runs / f"tt_sample_{number}" / "run.log").read_text())
        assert result["sndr"] == weights.figures(values, 3.0, seed=number)["sndr_db"]


@pytest.mark.parametrize("deck", [None, "* run at tt\n.temp 27\n", ".option seed=x1\n",
                                  ".option seed=1\n.option seed=2\n"])
def test_sample_without_a_readable_seed_fails(tmp_path, deck):
    runs = folder(tmp_path, [0.1, 0.2])
    path = runs / "tt_sample_2" / "run.sp"
    if deck is None:
        path.unlink()
    else:
        path.write_text(deck)
    with pytest.raises(mc.MonteCarloError, match="seed"):
        mc.collect(mc.sample_logs(runs, 2), 3.0)


def test_histogram_shows_a_value_past_the_limit_beyond_its_line():
    # worst DNL 0.1 and 0.8 against a limit of 0.5: the 0.8 bar lies right of the red line
    results = [{"dnl": 0.1, "inl": 0.1}, {"dnl": 0.8, "inl": 0.1}]
    svg = mc.histogram_svg(results, BOUNDS, "test")
    limit_x = float(re.search(r'<line x1="([0-9.]+)"[^>]*stroke="red"', svg)[1])
    # the DNL panel is the left one, 340 wide
    bars = sorted(x for x in map(float, re.findall(r'<rect x="([0-9.]+)"', svg)) if x < 340)
    assert len(bars) == 2
    assert bars[0] < limit_x < bars[1]


@pytest.mark.parametrize("worst", [0.51, 0.8])
def test_histogram_puts_a_value_just_past_the_limit_right_of_its_line(worst):
    # 0.51 against a limit of 0.5 once shared a bar with 0.49 that began left of the line
    results = [{"dnl": 0.49, "inl": 0.1}, {"dnl": 0.5, "inl": 0.1}, {"dnl": worst, "inl": 0.1}]
    svg = mc.histogram_svg(results, BOUNDS, "test")
    limit_x = float(re.search(r'<line x1="([0-9.]+)"[^>]*stroke="red"', svg)[1])
    bars = sorted((float(x), float(w)) for x, w in re.findall(r'<rect x="([0-9.]+)" y="[0-9.]+" width="([0-9.]+)"', svg)
                  if float(x) < 340)
    # 0.49 and 0.5 (the limit itself passes) share the last bar left of the line
    assert len(bars) == 2
    assert bars[0][0] + bars[0][1] <= limit_x + 0.05
    assert bars[1][0] >= limit_x - 0.05
