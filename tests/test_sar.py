"""The junction-split SAR loop against hand cases.

Weights are in units: B0 = B1 = 1, Bk = 2^(k-1), B10 = 512, 1024 in all, so with
ideal weights level k sits at k VREF / 1024 and one LSB is VREF / 1024."""
import math

import pytest

from taucap.analysis import sar

VREF = 3.0
IDEAL = [1, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512]


def table(driven=IDEAL, floating=None):
    floating = IDEAL[:10] if floating is None else floating
    return sar.linearity(sar.levels(driven, floating, VREF))


def test_ideal_weights_give_zero_dnl_and_inl_at_every_code():
    result = table()
    assert len(result.dnl) == 1022 and len(result.inl) == 1023
    assert max(abs(value) for value in result.dnl.values()) < 1e-9
    assert max(abs(value) for value in result.inl.values()) < 1e-9
    assert result.lsb == pytest.approx(VREF / 1024)


def test_ideal_levels_by_hand():
    transitions = sar.levels(IDEAL, IDEAL[:10], VREF)
    assert transitions[0] == pytest.approx(VREF / 1024)
    assert transitions[511] == pytest.approx(VREF / 2)
    assert transitions[-1] == pytest.approx(1023 * VREF / 1024)


@pytest.mark.parametrize("error", [1, -1])
def test_b9_floating_weight_moves_code_512(error):
    # With B10 floating, B9 weighs 256 + e of 512 + e, so the MSB threshold is
    # VREF (256 + e) / (512 + e); the driven set is ideal, so the LSB stays
    # VREF / 1024 and level 512 moves by 1024 (256 + e) / (512 + e) - 512
    # = 512 e / (512 + e) LSB: +0.998051 for e = +1, -1.001957 for e = -1.
    hand = 512 * error / (512 + error)
    floating = IDEAL[:10]
    floating[9] += error
    result = table(floating=floating)
    assert result.inl[512] == pytest.approx(hand, abs=1e-9)
    assert result.inl[512] == pytest.approx({1: 0.998051, -1: -1.001957}[error], abs=1e-6)
    # every other level stays where it was, but for e = -1 the threshold falls
    # below level 511, code 511 is missing and level 511 joins level 512
    moved = {512} if error > 0 else {511, 512}
    assert max(abs(value) for code, value in result.inl.items() if code not in moved) < 1e-9
    if error < 0:
        assert result.inl[511] == pytest.approx(hand + 1, abs=1e-9)


def test_b9_floating_weight_plus_one_widens_511_and_narrows_512():
    floating = IDEAL[:10]
    floating[9] += 1
    result = table(floating=floating)
    assert result.dnl[511] == pytest.approx(512 / 513, abs=1e-9)
    assert result.dnl[512] == pytest.approx(-512 / 513, abs=1e-9)


def test_b9_floating_weight_minus_one_drops_code_511():
    # The threshold falls to 510.998 LSB, below level 511: code 511 is missing,
    # level 511 joins level 512, and code 512 is 2.002 LSB wide.
    floating = IDEAL[:10]
    floating[9] -= 1
    result = table(floating=floating)
    assert result.dnl[511] == pytest.approx(-1.0, abs=1e-9)
    assert result.dnl[510] == pytest.approx(1024 * 255 / 511 - 511, abs=1e-9)
    assert result.dnl[512] == pytest.approx(513 - 1024 * 255 / 511 - 1, abs=1e-9)


@pytest.mark.parametrize("error", [1, -1, 2])
def test_c10_weight_moves_code_512_by_about_half(error):
    # B10 driven weighs 512 + e, so D = 1024 + e, the MSB threshold stays at VREF/2
    # and the end-point LSB is VREF (1022 + e) / (1022 D). Level 511 sits at
    # 511 VREF / D and level 513 at (513 + e) VREF / D, and both codes 511 and 512
    # come out (D / 2 - 511) 1022 / (1022 + e) - 1 = 510 e / (1022 + e) LSB off,
    # about e / 2.
    driven = list(IDEAL)
    driven[10] += error
    result = table(driven=driven)
    hand = 510 * error / (1022 + error)
    assert result.dnl[511] == pytest.approx(hand, abs=1e-9)
    assert result.dnl[512] == pytest.approx(hand, abs=1e-9)
    assert hand == pytest.approx(error / 2, rel=0.01)


def test_msb_short_sits_just_inside_the_dnl_row():
    driven = list(IDEAL)
    driven[10] = 511
    result = table(driven=driven)
    code, value = result.worst(result.dnl)
    assert (code, value) == (511, pytest.approx(-510 / 1021, abs=1e-9))
    assert abs(value) < 0.5


def test_c9_short_by_hand():
    # B9 one unit short in both sets: codes 255 and 767 are missing (-1 LSB), code
    # 512 is about +1.5 LSB wide and 511 about -0.5 LSB.
    driven = list(IDEAL)
    driven[9] = 255
    result = table(driven=driven, floating=driven[:10])
    assert result.dnl[255] == pytest.approx(-1.0, abs=1e-9)
    assert result.dnl[767] == pytest.approx(-1.0, abs=1e-9)
    assert result.dnl[512] == pytest.approx(1.5034, abs=1e-4)
    assert result.dnl[511] == pytest.approx(-0.5005, abs=1e-4)
    assert result.worst(result.dnl)[0] == 512


def test_just_past_the_dnl_limit():
    # 512 e / (512 + e) = 0.51 LSB for e = 0.51 x 512 / (512 - 0.51) = 0.510508
    floating = IDEAL[:10]
    floating[9] += 0.51 * 512 / (512 - 0.51)
    result = table(floating=floating)
    assert abs(result.worst(result.dnl)[1]) == pytest.approx(0.51, abs=1e-9)
    assert abs(result.worst(result.dnl)[1]) > 0.5


def test_just_past_the_inl_limit():
    floating = IDEAL[:10]
    floating[9] += 1.01 * 512 / (512 - 1.01)
    result = table(floating=floating)
    code, value = result.worst(result.inl)
    assert (code, value) == (512, pytest.approx(1.01, abs=1e-9))


def shifted(first, second):
    """Hand levels: ideal, with level 101 moved by first and level 901 by second (in LSB)."""
    transitions = [k * VREF / 1024 for k in range(1, 1024)]
    transitions[100] += first * VREF / 1024
    transitions[900] += second * VREF / 1024
    return sar.linearity(transitions)


@pytest.mark.parametrize("first, second, dnl_code, inl_code", [(0.3, -0.6, 900, 901), (-0.6, 0.3, 100, 101)])
def test_worst_code_in_both_orders(first, second, dnl_code, inl_code):
    # Level 101 up by 0.3 LSB makes code 100 +0.3 and code 101 -0.3; level 901
    # down by 0.6 makes code 900 -0.6 and code 901 +0.6; the first of the two
    # largest is the worst.
    result = shifted(first, second)
    code, value = result.worst(result.dnl)
    assert (code, value) == (dnl_code, pytest.approx(-0.6, abs=1e-9))
    code, value = result.worst(result.inl)
    assert (code, value) == (inl_code, pytest.approx(-0.6, abs=1e-9))


@pytest.mark.parametrize("raised", [511, 512])
def test_a_tie_goes_to_the_lower_code(raised):
    # |DNL| equal but for 1e-16 at either code, as rounding leaves them
    dnl = {511: 0.192, 512: -0.192}
    dnl[raised] += math.copysign(1e-16, dnl[raised])
    result = sar.Linearity(dnl=dnl, inl={}, lsb=1.0)
    assert result.worst(result.dnl) == (511, dnl[511])


def test_a_larger_value_by_more_than_the_tie_wins():
    result = sar.Linearity(dnl={511: 0.192, 512: -0.192 - 2e-9}, inl={}, lsb=1.0)
    assert result.worst(result.dnl)[0] == 512


def test_sndr_of_ideal_weights():
    # 10 bits less 1 dB: 6.02 x 10 + 1.76 - 1 = 60.96 dB; 120 uV against the LSB's
    # 846 uV of quantisation noise takes off about 0.09 dB
    transitions = sar.levels(IDEAL, IDEAL[:10], VREF)
    assert sar.sndr_db(transitions, VREF, 0, seed=1) == pytest.approx(60.96, abs=0.05)
    assert sar.sndr_db(transitions, VREF, 120e-6, seed=1) == pytest.approx(60.87, abs=0.05)


def test_sndr_with_large_noise_by_hand():
    # The sine's amplitude is 1.5 V less 1 dB, 1.3369 V, so 0.9453 V rms. Against
    # it stand 10 mV rms of noise and the LSB's 2.93 mV / sqrt(12) of quantisation
    # noise, 10.036 mV together: 20 log10(0.9453 / 0.010036) = 39.48 dB.
    transitions = sar.levels(IDEAL, IDEAL[:10], VREF)
    amplitude = VREF / 2 * 10 ** (-1 / 20)
    hand = 20 * math.log10(amplitude / math.sqrt(2) / math.sqrt(0.010 ** 2 + (VREF / 1024) ** 2 / 12))
    assert sar.sndr_db(transitions, VREF, 0.010, seed=1) == pytest.approx(hand, abs=0.2)


def test_sndr_just_below_the_enob_row():
    transitions = sar.levels(IDEAL, IDEAL[:10], VREF)
    assert sar.sndr_db(transitions, VREF, 1.30e-3, seed=1) < 55.94


def test_sndr_is_repeatable_with_its_seed():
    transitions = sar.levels(IDEAL, IDEAL[:10], VREF)
    assert sar.sndr_db(transitions, VREF, 120e-6, seed=1) == sar.sndr_db(transitions, VREF, 120e-6, seed=1)


def test_noise_record_follows_its_seed():
    first, again, second = (sar.noise_record(seed, 4096, 120e-6) for seed in (7, 7, 8))
    assert first == again
    assert first != second
    assert len(first) == 4096
    # the rms of 4096 draws is within a few percent of the one asked for
    assert math.sqrt(sum(value ** 2 for value in first) / 4096) == pytest.approx(120e-6, rel=0.05)


@pytest.mark.parametrize("driven, floating", [
    (IDEAL[:10], IDEAL[:10]),                      # short
    (IDEAL + [1], IDEAL[:10]),                     # long
    (IDEAL, IDEAL[:9]),                            # floating set short
    (IDEAL[:5] + ["x"] + IDEAL[6:], IDEAL[:10]),   # garbled
    (IDEAL[:5] + [None] + IDEAL[6:], IDEAL[:10]),  # missing value
    (IDEAL[:5] + [-8] + IDEAL[6:], IDEAL[:10]),    # negative
    (IDEAL, IDEAL[:3] + [math.nan] + IDEAL[4:10]),  # not a number
    (IDEAL, IDEAL[:3] + [0] + IDEAL[4:10]),        # zero
])
def test_bad_weights_fail(driven, floating):
    with pytest.raises(sar.LoopError):
        sar.levels(driven, floating, VREF)


@pytest.mark.parametrize("vref", [0, -3.0, math.nan, math.inf])
def test_bad_vref_fails(vref):
    with pytest.raises(sar.LoopError):
        sar.levels(IDEAL, IDEAL[:10], vref)


def test_wrong_number_of_levels_fails():
    transitions = sar.levels(IDEAL, IDEAL[:10], VREF)
    with pytest.raises(sar.LoopError):
        sar.linearity(transitions[:1000])
    with pytest.raises(sar.LoopError):
        sar.sndr_db(transitions[:-1], VREF, 120e-6, seed=1)


def test_levels_that_do_not_rise_fail():
    with pytest.raises(sar.LoopError):
        sar.linearity([1.0] * 1023)


def test_quantise_counts_the_levels_below():
    transitions = sar.levels(IDEAL, IDEAL[:10], VREF)
    assert sar.quantise(-1.0, transitions) == 0
    assert sar.quantise(VREF / 2, transitions) == 512
    assert sar.quantise(VREF / 2 - 1e-9, transitions) == 511
    assert sar.quantise(VREF, transitions) == 1023
