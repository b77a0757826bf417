import math
import re
import shutil
from pathlib import Path

import pytest

from taucap import extracted, sizing, tech

EPS0 = 8.8541878128e-12
KT_HOT = 1.380649e-23 * 398.15
COX_SS = 3.9 * EPS0 / (7.4256e-9 * 1.04)
PHIB_SS_HOT = 0.68461
KIT_FILES = [tech.CAP_MODEL_FILE, tech.CAP_MISMATCH_FILE, tech.CAP_CORNER_FILE,
             tech.MOS_HV_PARM_FILE, tech.MOS_HV_CORNER_FILE]


# capacitor array

def test_unit_capacitor():
    # 1.5 fF/um2 over 5.76 um2, 40 aF/um over 9.6 um, area part scaled 0.9 and 1.1
    assert sizing.unit_capacitance("cap_typ") == pytest.approx(8.64e-15 + 0.384e-15, rel=1e-3, abs=0)
    assert sizing.unit_capacitance("cap_bcs") == pytest.approx(7.776e-15 + 0.384e-15, rel=1e-3, abs=0)
    assert sizing.unit_capacitance("cap_wcs") == pytest.approx(9.504e-15 + 0.384e-15, rel=1e-3, abs=0)


def test_unit_mismatch():
    assert sizing.unit_mismatch() == pytest.approx(0.01 / 2.4, rel=1e-3)


def test_array_and_lsb():
    assert sizing.array_capacitance("cap_typ") == pytest.approx(1024 * 9.024e-15 / 2, rel=1e-3, abs=0)
    assert sizing.array_capacitance("cap_bcs") == pytest.approx(512 * 8.16e-15, rel=1e-3, abs=0)
    assert sizing.array_capacitance("cap_wcs") == pytest.approx(512 * 9.888e-15, rel=1e-3, abs=0)
    assert sizing.lsb() == pytest.approx(2.9297e-3, rel=1e-3)


def test_carry_dnl_sigma():
    pair = 0.004167 / math.sqrt(2)
    assert sizing.carry_dnl_sigma() == pytest.approx(math.sqrt(512 + 511) * pair, rel=1e-3)
    assert sizing.carry_dnl_sigma() == pytest.approx(0.094, abs=0.001)


# noise and droop

def test_noise_two_capacitor_case():
    # W = 1 pF from TOP to a driven plate, Cpt = 0.5 pF from TOP to ground, 27 C
    kt = 1.380649e-23 * 300.15
    top_noise = math.sqrt(kt / 1.5e-12)
    frozen_charge = 1.5e-12 * top_noise
    gain = 1e-12 / 1.5e-12
    input_noise = frozen_charge / 1.5e-12 / gain
    assert input_noise == pytest.approx(78.84e-6, rel=1e-3)
    assert sizing.sampled_noise(1e-12, 0.5e-12, 27.0) == pytest.approx(input_noise, rel=1e-3)


def test_array_noise():
    parasitic = extracted.TC_DAC_TOP_PARASITIC + 30e-15
    assert sizing.TOP_PARASITIC == pytest.approx(parasitic, abs=0)
    expected = math.sqrt(KT_HOT * (4.620288e-12 + parasitic)) / 4.620288e-12
    assert sizing.array_noise() == pytest.approx(expected, rel=1e-3)


def test_attenuation_two_capacitor_case():
    # Ctot 4.620288 pF against Ctot + Cpt
    expected = 4.620288e-12 / (4.620288e-12 + sizing.TOP_PARASITIC)
    assert sizing.attenuation() == pytest.approx(expected, rel=1e-6)
    assert 0 < sizing.attenuation() < 1


def test_noise_limits():
    assert sizing.sampled_noise(1e-12, 0.0) > 0
    with pytest.raises(ValueError):
        sizing.sampled_noise(1e-12, -1e-18)


def test_droop_and_snr():
    assert sizing.droop_current() == pytest.approx(0.25 * 3.0 / 1024 * 4.620288e-12 / 1.1e-6, rel=1e-3)
    assert sizing.droop_current() == pytest.approx(3.1e-9, rel=0.01)
    assert sizing.snr_target() == pytest.approx(55.94, rel=1e-4)


# inner-node parasitics

def test_pair_weight_two_capacitor_case():
    # 10 fF and 10 fF in series, 2 fF on the inner node, TOP held, B stepped by 1 V:
    # 10 (vn - 1) + 2 vn + 10 vn = 0
    inner = 10 / 22
    charge = 10e-15 * inner
    assert sizing.pair_weight(10e-15, 2e-15) == pytest.approx(charge, rel=1e-3, abs=0)
    assert sizing.pair_weight(10e-15, 0.0) == pytest.approx(5e-15, rel=1e-3, abs=0)
    with pytest.raises(ValueError):
        sizing.pair_weight(10e-15, -1e-18)


def test_carry_dnl_three_bit_case():
    # halves of 10, 10, 20 and 40 fF, 1 fF on every inner node, VREF = 1
    w0 = 10 * 10 / 21
    w1 = 10 * 10 / 21
    w2 = 20 * 20 / 41
    w3 = 40 * 40 / 81
    total = w0 + w1 + w2 + w3
    level1 = w1 / total
    level3 = (w1 + w2) / total
    level4 = w2 / (w0 + w1 + w2)
    level5 = (w3 + w1) / total
    level7 = (w1 + w2 + w3) / total
    step = (level7 - level1) / 6
    below = (level4 - level3) / step - 1
    above = (level5 - level4) / step - 1
    assert (below, above) == pytest.approx((0.06414, -0.03148), rel=1e-3)

    weights = [sizing.pair_weight(count * 1e-15, 1e-15) for count in (10, 10, 20, 40)]
    assert sizing.carry_dnl(weights) == pytest.approx((below, above), rel=1e-3)


def test_msb_weight_error_halves():
    # C10 pair one unit pair short: codes 511 and 512 each lose half an LSB
    weights = [1.0] + [2.0 ** bit for bit in range(9)] + [511.0]
    below, above = sizing.carry_dnl(weights)
    assert below == pytest.approx(-0.5, abs=1e-3)
    assert above == pytest.approx(-0.5, abs=1e-3)


def test_carry_dnl_level_order():
    # T(3) and T(5) meet the MSB level when the MSB weight is 2
    assert sizing.carry_dnl([1.0, 1.0, 2.0, 2.002])[0] == pytest.approx(-1, abs=0.01)
    with pytest.raises(ValueError):
        sizing.carry_dnl([1.0, 1.0, 2.0, 1.998])


def test_inner_node_dnl_per_ff():
    # First order in x = Cp/u with an ideal LSB: T(511) falls 0.88 x, the MSB level
    # rises 2 x and T(513) rises 0.88 x. The endpoint LSB shifts this by under 3 %.
    x = 1 / 4.512
    below, above = sizing.inner_node_dnl(1e-15, "cap_typ")
    assert below == pytest.approx(2.877 * x, rel=0.03)
    assert above == pytest.approx(-1.123 * x, rel=0.03)
    assert sizing.inner_node_dnl(1e-15, "cap_bcs")[0] > below > sizing.inner_node_dnl(1e-15, "cap_wcs")[0]


# input switch

def test_body_factor():
    root = math.sqrt(2 * 1.602176634e-19 * 11.8 * EPS0 * 1.8552e23)
    assert sizing.body_factor("mos_tt") == pytest.approx(root / (3.9 * EPS0 / 7.4256e-9), rel=1e-3)
    assert sizing.body_factor("mos_ss") == pytest.approx(root / COX_SS, rel=1e-3)
    assert sizing.body_factor("mos_tt") == pytest.approx(0.536, abs=0.001)


def test_surface_potential():
    kelvin = 398.15
    thermal = 1.380649e-23 * kelvin / 1.602176634e-19
    gap = 1.179 - 9.025e-5 * kelvin - 3.05e-7 * kelvin ** 2
    density = (1.045 + 4.5e-4 * kelvin) * (0.523 + 1.4e-3 * kelvin - 1.48e-6 * kelvin ** 2) * kelvin ** 2 / 9e4
    phib = gap - 0.042228 * 1.0117 + 2 * thermal * math.log(1.8552e23 * density ** -0.75 * 4e-26)
    assert sizing.surface_potential() == pytest.approx(phib, rel=1e-3)
    assert phib == pytest.approx(PHIB_SS_HOT, rel=1e-3)


def test_threshold_rise():
    gamma = 0.55735
    rise = gamma * (math.sqrt(PHIB_SS_HOT + 3.0) - math.sqrt(PHIB_SS_HOT))
    assert sizing.threshold_rise() == pytest.approx(rise, rel=1e-3)


def test_input_tau():
    mobility = 0.046687 * (300.15 / 398.15) ** 1.6942
    overdrive = 0.94 * 3.0 - 0.66 - 0.60871
    resistance = 0.45e-6 / (mobility * COX_SS * 8e-6 * overdrive)
    capacitance = 256 * (1.1 * 1.5e-15 * 5.76 + 40e-18 * 9.6)
    assert sizing.slice_resistance(8e-6) == pytest.approx(resistance, rel=1e-3)
    assert sizing.input_tau(8e-6) == pytest.approx(resistance * capacitance, rel=1e-3)
    assert sizing.slice_width_for(1e-9) == pytest.approx(8e-6 * resistance * capacitance / 1e-9, rel=1e-3)

    resistance_at_zero = 0.45e-6 / (mobility * COX_SS * 8e-6 * (0.94 * 3.0 - 0.66))
    assert sizing.resistance_change() == pytest.approx(resistance / resistance_at_zero - 1, rel=1e-3)


def test_tau_limit():
    width = 5.677e-6
    assert not sizing.meets_tau(width * 0.995)
    assert sizing.meets_tau(width * 1.005)


def test_switch_off_limit():
    edge = 0.66 + 0.60871
    assert sizing.slice_resistance(8e-6, vgs=edge + 0.002) > 0
    with pytest.raises(ValueError):
        sizing.slice_resistance(8e-6, vgs=edge - 0.002)


# top plate switch

def test_topswitch_square_law():
    mobility = 0.046687 * (300.15 / 398.15) ** 1.6942
    rise = 0.55735 * (math.sqrt(PHIB_SS_HOT + 1.5) - math.sqrt(PHIB_SS_HOT))
    ron_width = 0.45e-6 / (mobility * COX_SS * (3.0 - 1.5 - 0.66 - rise))
    assert sizing.topswitch_square_law_ron_width() == pytest.approx(ron_width, rel=1e-3)
    assert sizing.topswitch_square_law_resistance(27.64e-6) == pytest.approx(ron_width / 27.64e-6, rel=1e-3)


def test_topswitch_sized_from_card():
    # 7456 ohm um for 270 ohm is 27.61 um, so 4 fingers of 6.91 um
    assert sizing.topswitch_target() == pytest.approx(270.0)
    assert sizing.TOPSW_FINGERS == 4 and sizing.TOPSW_DUMMY_FINGERS == 2
    assert sizing.topswitch_finger_width() == pytest.approx(6.91e-6, rel=1e-9, abs=0)
    assert sizing.topswitch_width() == pytest.approx(27.64e-6, rel=1e-9, abs=0)
    assert sizing.topswitch_dummy_width() == pytest.approx(sizing.topswitch_width() / 2, rel=1e-9, abs=0)
    steps = sizing.topswitch_finger_width() / sizing.FINGER_GRID
    assert steps == pytest.approx(round(steps), abs=1e-6)
    assert sizing.meets_topswitch(sizing.topswitch_width())
    assert sizing.topswitch_resistance(sizing.topswitch_width()) == pytest.approx(269.8, abs=0.1)


def test_topswitch_card_above_square_law():
    # The card is only 2.3 % above the square law at ss_hot with TOP at VCM, but a width
    # sized from the square law (4 x 6.75 um) still misses the card target with margin,
    # while it holds the bare 300 ohm.
    square = sizing.topswitch_square_law_ron_width()
    ratio = sizing.TOPSW_RON_WIDTH / square
    assert 1.01 < ratio < 1.04
    square_width = sizing.topswitch_width(square)
    assert square_width == pytest.approx(27.00e-6, rel=1e-9, abs=0)
    assert not sizing.meets_topswitch(square_width)
    assert sizing.meets_topswitch(square_width, square)
    assert sizing.topswitch_resistance(square_width) < sizing.TOPSW_RON_LIMIT


def test_topswitch_one_step_below():
    width = sizing.topswitch_width()
    narrower = width - sizing.TOPSW_FINGERS * sizing.FINGER_GRID
    assert narrower == pytest.approx(27.60e-6, rel=1e-9, abs=0)
    assert not sizing.meets_topswitch(narrower)
    assert sizing.topswitch_resistance(narrower) == pytest.approx(270.14, abs=0.01)


def test_topswitch_grid_rounding():
    # a figure that lands exactly on the grid keeps its width
    exact = 270.0 * 4 * 6.90e-6
    assert sizing.topswitch_finger_width(exact) == pytest.approx(6.90e-6, rel=1e-9, abs=0)
    assert sizing.topswitch_finger_width(exact * 1.0001) == pytest.approx(6.91e-6, rel=1e-9, abs=0)


def test_table_prints(capsys):
    sizing.main()
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(sizing.rows()) + 1
    assert any(line.startswith("S10 tau") for line in lines)
    assert any(line.startswith("Top switch width") and "27.64" in line for line in lines)


# kit errors

KIT_READERS = [
    lambda kit: sizing.cap_area_coefficient("cap_typ", kit),
    lambda kit: sizing.cap_perimeter_coefficient(kit),
    lambda kit: sizing.cap_mismatch_coefficient(kit),
    lambda kit: sizing.nmos_card("mos_ss", kit),
    lambda kit: sizing.unit_capacitance("cap_wcs", kit=kit),
    lambda kit: sizing.rows(kit),
]


@pytest.mark.parametrize("reader", KIT_READERS)
def test_missing_kit(reader):
    with pytest.raises(tech.KitError):
        reader("nokit")


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    for relative in KIT_FILES:
        target = tmp_path / tech.KIT / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(tech.pdk_root() / tech.KIT / relative, target)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path / tech.KIT


def test_kit_copy_reads(kit_copy):
    assert sizing.unit_capacitance("cap_typ") == pytest.approx(9.024e-15, rel=1e-3)
    assert sizing.nmos_card("mos_ss")["toxo"] == pytest.approx(7.4256e-9 * 1.04, rel=1e-3)


GARBLES = [
    (tech.CAP_CORNER_FILE, r"cap_carea = 0\.9\*1\.5E-15", "cap_carea = 0.9*1.5F-15",
     lambda: sizing.cap_area_coefficient("cap_bcs"), "cap_carea"),
    (tech.CAP_MODEL_FILE, r"CJSW=40E-18", "CJSW=40X-18",
     sizing.cap_perimeter_coefficient, "CJSW"),
    (tech.CAP_MISMATCH_FILE, r"agauss\(1, 0\.01,", "agauss(1, 0.0l,",
     sizing.cap_mismatch_coefficient, "agauss"),
    (tech.MOS_HV_PARM_FILE, r"nsubo\s*=\s*1\.8552e\+23", "nsubo = 1,8552e+23",
     sizing.nmos_card, "nsubo"),
    (tech.MOS_HV_CORNER_FILE, r"(\.LIB mos_ss\n(?:.*\n)*?.*sg13g2_hv_nmos_toxo\s*=\s*)1\.0400", r"\g<1>1.04OO",
     sizing.nmos_card, "sg13g2_hv_nmos_toxo"),
]


@pytest.mark.parametrize("relative, pattern, replacement, reader, value", GARBLES)
def test_garbled_kit_file(kit_copy, relative, pattern, replacement, reader, value):
    path = kit_copy / relative
    text, count = re.subn(pattern, replacement, path.read_text(), count=1)
    assert count == 1
    path.write_text(text)
    with pytest.raises(tech.KitError) as error:
        reader()
    assert Path(relative).name in str(error.value)
    assert value in str(error.value)


def test_split_carry_dnl_sigma_by_hand():
    # Code 511: 0.5 C9 - 1.5 (C0..C8) + 0.5 C10 + C0, so 0.25 x 256 + 2.25 x 255 + 0.25 x 1
    # + 0.25 x 512 = 766 pair variances; code 512 adds B1's own 1.5: 770.
    pair = sizing.unit_mismatch() / math.sqrt(2)
    below, above = sizing.split_carry_dnl_sigma()
    assert below == pytest.approx(math.sqrt(766) * pair, rel=1e-4)
    assert above == pytest.approx(math.sqrt(770) * pair, rel=1e-4)
    assert below < sizing.carry_dnl_sigma()
