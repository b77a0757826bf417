"""The crossing transient and its comparison with the junction-split loop."""
import pytest

from taucap.analysis import crossing, sar
from test_benches import run_bench

VREF = 3.0
LSB = VREF / 1024
PARAMS = ".param vref=3.0 vcm=1.5"

# Stand-in by hand, as in tests/test_weights.py: B10 follows TOP by 2560/2663 when
# it floats, so B9 weighs 1280 + 2 x 2560/2663 fF and B0 to B9 together weigh
# 2560 + 3 x 2560/2663 fF. The driven set is binary, so level 768 is exactly 3/4 VREF.
FOLLOW = 2560 / 2663
HAND_512 = VREF * (1280 + 2 * FOLLOW) / (2560 + 3 * FOLLOW)
HAND_768 = VREF * (2560 + 1280) / 5120

DRIVEN = [5, 5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560]
FLOATING = DRIVEN[:10]
FLOATING[3] += FOLLOW
FLOATING[9] += 2 * FOLLOW


def ac_log(tmp_path):
    path = tmp_path / "ac.log"
    values = {f"driven{k}": weight for k, weight in enumerate(DRIVEN)}
    values.update({f"floating{k}": weight for k, weight in enumerate(FLOATING)})
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in values.items()))
    return path


def tran_log(tmp_path, shift=None, residual=None, drop=None, garble=None):
    """The crossing bench's log with the loop's own levels, one of them moved by shift[1] end-point LSB."""
    transitions = sar.levels(DRIVEN, FLOATING, VREF)
    lsb = sar.linearity(transitions).lsb
    values = {}
    for code in crossing.CODES:
        moved = shift[1] if shift and shift[0] == code else 0
        values[f"level{code}_v"] = f"{transitions[code - 1] + moved * lsb:.12e}"
    for code in crossing.CODES:
        values[f"residual{code}_lsb"] = f"{residual[1] if residual and residual[0] == code else 0:.6e}"
    if garble:
        values[garble] = "1.5.0"
    values.pop(drop, None)
    path = tmp_path / "tran.log"
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return path


def run(tmp_path, **change):
    return crossing.main([str(ac_log(tmp_path)), str(tran_log(tmp_path, **change)), "--vref", "3.0"])


def test_standin_levels_by_hand(tmp_path):
    result, printed = run_bench(tmp_path, "crossing_tran.sp", "dac_standin.spice", PARAMS)
    assert "level512_v" in printed, result.stdout[-2000:] + result.stderr[-2000:]
    assert printed["level512_v"] == pytest.approx(HAND_512, abs=1e-4 * LSB)
    assert printed["level768_v"] == pytest.approx(HAND_768, abs=1e-4 * LSB)
    assert abs(printed["residual512_lsb"]) < 1e-4
    assert abs(printed["residual768_lsb"]) < 1e-4


def test_standin_agrees_with_the_loop(tmp_path, capsys):
    ac, _ = run_bench(tmp_path, "linearity.sp", "dac_standin.spice", PARAMS)
    (tmp_path / "ac.log").write_text(ac.stdout)
    tran, _ = run_bench(tmp_path, "crossing_tran.sp", "dac_standin.spice", PARAMS)
    (tmp_path / "tran.log").write_text(tran.stdout)
    assert crossing.main([str(tmp_path / "ac.log"), str(tmp_path / "tran.log"), "--vref", "3.0"]) == 0
    assert "512" in capsys.readouterr().out


@pytest.mark.parametrize("code", crossing.CODES)
@pytest.mark.parametrize("lsb, status", [(0.0499, 0), (0.0501, 1), (-0.0501, 1)])
def test_level_limit(tmp_path, code, lsb, status):
    assert run(tmp_path, shift=(code, lsb)) == status
    rows = crossing.compare(crossing.read(tmp_path / "ac.log", crossing.WEIGHTS),
                            crossing.read(tmp_path / "tran.log", crossing.NAMES), VREF)
    differences = {row[0]: row[3] for row in rows}
    assert differences[code] == pytest.approx(lsb, abs=1e-7)
    assert all(abs(value) < 1e-7 for other, value in differences.items() if other != code)


@pytest.mark.parametrize("code", crossing.CODES)
def test_residual_past_the_limit_fails(tmp_path, code):
    assert run(tmp_path, residual=(code, 0.0101)) == 1
    assert run(tmp_path, residual=(code, -0.0099)) == 0


def test_missing_log_fails(tmp_path, capsys):
    tran = tran_log(tmp_path)
    assert crossing.main([str(tmp_path / "none.log"), str(tran), "--vref", "3.0"]) == 1
    assert "no such log" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    assert run(tmp_path, garble="level768_v") == 1
    assert "level768_v" in capsys.readouterr().err


def test_missing_name_fails(tmp_path, capsys):
    assert run(tmp_path, drop="residual512_lsb") == 1
    assert "residual512_lsb" in capsys.readouterr().err
