"""Hand sizing of the sampler, from the kit's model files."""
import math
import re

from . import tech
from .extracted import RUN as EXTRACTED_RUN, TC_DAC_TOP_PARASITIC

KIT = tech.KIT
NMOS_HV_CARD = "sg13g2_hv_nmos_psp"
CAP_CORNERS = ("cap_typ", "cap_bcs", "cap_wcs")

# physical constants
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPS0 = 8.8541878128e-12
# Silicon permittivity as PSP 103 takes it, so that gamma is the card's own.
EPS_SI = 11.8 * EPS0
KELVIN = 273.15

# converter
BITS = 10
VREF = 3.0
UNIT_SIDE = 2.4e-6
HOT = 125.0
VDD_SS_HOT = 3.0
VGS_FRACTION = 0.94
TAU_LIMIT = 1e-9
DROOP_LSB = 0.25
HOLD_TIME = 1.1e-6

# Top-plate parasitic: what the extracted tc_dac adds to its weights, and 30 fF that we
# keep for the top-plate switch with its dummy and the comparator input, not drawn yet.
UNDRAWN_TOP_PARASITIC = 30e-15
TOP_PARASITIC = TC_DAC_TOP_PARASITIC + UNDRAWN_TOP_PARASITIC

# input switch S10
SLICE_LENGTH = 0.45e-6
# We take 8 um, about 40 % above the square-law width for 1 ns, because the card's
# field-dependent mobility and series resistance raise Ron by about a third at ss_hot.
SLICE_WIDTH = 8.0e-6
# Zero-bias threshold of a 0.45 um slice at ss and 125 C. benches/slice_vt.sp prints the
# card's own vth, 0.651 V at Vds = 50 mV; we round it up, which raises k a little, the safe
# side for THD. The card's long-channel terms alone give only about 0.33 V, because VFB
# rises steeply at short L.
VT0_SS_HOT = 0.66

# top plate switch
VCM = 1.5
TOPSW_LENGTH = 0.45e-6
TOPSW_FINGERS = 4
TOPSW_DUMMY_FINGERS = 2
FINGER_GRID = 0.01e-6
TOPSW_RON_LIMIT = 300.0
# We size for 270 Ohm, 10 % under the limit, and leave the rest to the contacts, the Metal1
# on the fingers and the wiring to TOP and VCM, which the card does not see. The extracted
# tc_topswitch reads 272.88 Ohm at ss_hot (.ci/run on commit 164515d), so the cell takes
# about 3 Ohm of the 30 and the rest is kept for the route to TOP in the block.
TOPSW_MARGIN = 0.10
# Ron x W of 6.91 um fingers at ss_hot with TOP at VCM, in ohm m. benches/topswitch_ron.sp
# prints 7456 ohm um from the card, only 2.3 % above the square law at this low overdrive.
# The same deck gives the card's Vt at VCM as 0.922 V, while VT0_SS_HOT and the square law's
# body effect give 1.023 V, and that 0.1 V nearly cancels the mobility loss that the square
# law leaves out. The card scales per finger, so the figure holds for this finger width only.
TOPSW_RON_WIDTH = 7456e-6


# kit files

def _read(relative, kit):
    path = tech.kit_path(relative, kit)
    try:
        return path, path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise tech.KitError(f"cannot read {path}: {error}") from None


def _section(text, name, path):
    found = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl\s+{name}\b", text, re.I | re.M | re.S)
    if not found:
        raise tech.KitError(f"section {name} not found in {path}")
    return found.group(1)


def _params(text):
    return {name.lower(): value.strip("'\" ")
            for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", text, re.I | re.M)}


def _product(expression, path, what, names=None):
    """Value of a product of numbers and named factors, as the kit writes its scalings."""
    value = 1.0
    for factor in expression.strip("'\" ").split("*"):
        factor = factor.strip()
        if names and factor.lower() in names:
            value *= names[factor.lower()]
            continue
        try:
            value *= float(factor)
        except ValueError:
            raise tech.KitError(f"cannot read {what} from {path}: '{expression}'") from None
    return value


def cap_area_coefficient(corner="cap_typ", kit=KIT):
    """MIM capacitance per um2 at a cap corner, in F."""
    path, text = _read(tech.CAP_CORNER_FILE, kit)
    params = _params(_section(text, corner, path))
    if "cap_carea" not in params:
        raise tech.KitError(f"cap_carea not found in section {corner} of {path}")
    return _product(params["cap_carea"], path, f"cap_carea ({corner})")


def cap_perimeter_coefficient(kit=KIT):
    """MIM fringe capacitance per um of edge, in F."""
    path, text = _read(tech.CAP_MODEL_FILE, kit)
    found = re.search(r"^\.model\s+cmim_core\s.*?\bCJSW\s*=\s*([^\s)]+)", text, re.I | re.M)
    if not found:
        raise tech.KitError(f"CJSW of cmim_core not found in {path}")
    return _product(found.group(1), path, "CJSW of cmim_core")


def cap_mismatch_coefficient(kit=KIT):
    """Relative sigma of a 1 um2 MIM capacitor."""
    path, text = _read(tech.CAP_MISMATCH_FILE, kit)
    found = re.search(rf"^\.subckt\s+{tech.CAP_MIM}\b(.*?)^\.ends", text, re.I | re.M | re.S)
    body = found.group(1) if found else ""
    spread = re.search(r"agauss\(\s*([^,\s]+)\s*,\s*([^,\s]+)\s*,", body)
    area = re.search(r"/\s*sqrt\(\s*l\s*\*\s*w\s*\*\s*([^\s)]+)\s*\)", body)
    try:
        nominal, sigma = float(spread.group(1)), float(spread.group(2))
        per_um2 = float(area.group(1)) * 1e-12
    except (AttributeError, ValueError):
        raise tech.KitError(f"agauss mismatch of {tech.CAP_MIM} not found in {path}") from None
    return sigma / nominal * math.sqrt(per_um2)


def corner_factors(corner="mos_ss", kit=KIT):
    """Scaling parameters of one MOS corner section, as text, and the file they came from."""
    path, text = _read(tech.MOS_HV_CORNER_FILE, kit)
    return path, _params(_section(text, corner, path))


def nmos_card(corner="mos_ss", kit=KIT):
    """Parameters of the hv nmos PSP card that the hand sizing uses, with the corner's factors."""
    path, text = _read(tech.MOS_HV_PARM_FILE, kit)
    found = re.search(rf"^\.model\s+{NMOS_HV_CARD}\s.*?\n((?:\+.*\n?)*)", text, re.I | re.M)
    if not found:
        raise tech.KitError(f"model {NMOS_HV_CARD} not found in {path}")
    fields = {name.lower(): value for name, value in
              re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", found.group(1))}
    corner_path, factors = corner_factors(corner, kit)

    card = {}
    for name in ("toxo", "epsroxo", "nsubo", "uo", "stbeto", "dphibo", "tr"):
        if name not in fields:
            raise tech.KitError(f"{name} of {NMOS_HV_CARD} not found in {path}")
        scaling = {}
        for factor in re.findall(r"[A-Za-z_]\w*", fields[name]):
            if factor.lower() in factors:
                scaling[factor.lower()] = _product(factors[factor.lower()], corner_path,
                                                   f"{factor} ({corner})")
        card[name] = _product(fields[name], path, f"{name} of {NMOS_HV_CARD}", scaling)
    return card


# capacitor array

def unit_capacitance(corner="cap_typ", side=UNIT_SIDE, kit=KIT):
    side_um = side * 1e6
    return (cap_area_coefficient(corner, kit) * side_um ** 2
            + cap_perimeter_coefficient(kit) * 4 * side_um)


def unit_mismatch(side=UNIT_SIDE, kit=KIT):
    return cap_mismatch_coefficient(kit) / (side * 1e6)


def array_capacitance(corner="cap_typ", kit=KIT):
    """Ctot, two halves of 2**BITS units each in series."""
    return 2 ** BITS * unit_capacitance(corner, kit=kit) / 2


def lsb(vref=VREF):
    return vref / 2 ** BITS


def carry_dnl_sigma(kit=KIT):
    """Sigma of the major-carry step in LSB for a conventional search, 2**(BITS-1) unit pairs
    against one fewer."""
    pairs = 2 ** BITS - 1
    return math.sqrt(pairs) * unit_mismatch(kit=kit) / math.sqrt(2)


def split_carry_dnl_sigma(kit=KIT):
    """Sigma in LSB of the DNL of codes 511 and 512 with the junction-split search.

    Every pair draws its own error, unit mismatch / sqrt(2) for two units in series,
    so a bit of n pairs moves by sqrt(n) of that. Each bit's share is the slope of
    carry_dnl against its weight, taken numerically. By hand an error of one pair
    moves the DNL of code 511 by +0.5 LSB in B9 and B10, by -1.5 LSB in B1 to B8 and
    by -0.5 LSB in B0, so code 511 comes out at
    sqrt(0.25 x 256 + 2.25 x 255 + 0.25 + 0.25 x 512) = 27.7 pair sigmas. For code
    512 the shares are -1.5 in B9, +1.5 in B1 and +0.5 in every other bit, which
    gives sqrt(2.25 x 256 + 2.25 + 0.25 x 255 + 0.25 x 512) = 27.7 too."""
    pair = unit_mismatch(kit=kit) / math.sqrt(2)
    counts = [1] + [2 ** bit for bit in range(BITS)]
    nominal = carry_dnl(counts)
    step = 1e-3
    variance = [0.0, 0.0]
    for bit, count in enumerate(counts):
        moved = list(counts)
        moved[bit] += step
        for side, (after, before) in enumerate(zip(carry_dnl(moved), nominal)):
            variance[side] += ((after - before) / step) ** 2 * count * pair ** 2
    return tuple(math.sqrt(value) for value in variance)


# noise and droop

def sampled_noise(weight, top_parasitic, temperature=HOT):
    """Input-referred noise of the charge frozen on TOP, in V."""
    if weight <= 0 or top_parasitic < 0:
        raise ValueError(f"weight {weight} and parasitic {top_parasitic} must be positive")
    return math.sqrt(BOLTZMANN * (temperature + KELVIN) * (weight + top_parasitic)) / weight


def array_noise(corner="cap_typ", kit=KIT):
    return sampled_noise(array_capacitance(corner, kit), TOP_PARASITIC, HOT)


def attenuation(corner="cap_typ", kit=KIT):
    """Share of a plate step that reaches TOP, Ctot / (Ctot + Cpt)."""
    total = array_capacitance(corner, kit)
    return total / (total + TOP_PARASITIC)


def droop_current(kit=KIT):
    return DROOP_LSB * lsb() * array_capacitance(kit=kit) / HOLD_TIME


def snr_target(bits=BITS - 1):
    return 6.02 * bits + 1.76


# inner-node parasitics

def pair_weight(capacitance, parasitic):
    """Charge moved to a held TOP per volt on B, for a pair of two equal capacitors with
    a fixed parasitic on the inner node."""
    if capacitance <= 0 or parasitic < 0:
        raise ValueError(f"capacitance {capacitance} and parasitic {parasitic} must be positive")
    return capacitance / (2 + parasitic / capacitance)


def transition_levels(weights, vref=1.0):
    """Transition levels of the junction-split search, codes 1 to 2**n - 1.

    weights[0] is the termination pair and weights[n] the MSB. The MSB test drives the
    bit below to VREF with the MSB plate floating, and every later test uses the whole array.
    """
    bits = len(weights) - 1
    half = 2 ** (bits - 1)
    total = sum(weights)
    levels = []
    for code in range(1, 2 ** bits):
        if code == half:
            levels.append(vref * weights[bits - 1] / sum(weights[:bits]))
        else:
            on = sum(weights[bit + 1] for bit in range(bits) if code >> bit & 1)
            levels.append(vref * on / total)
    return levels


def carry_dnl(weights):
    """DNL in LSB of the two codes beside the major carry, endpoint LSB."""
    levels = transition_levels(weights)
    if any(upper <= lower for lower, upper in zip(levels, levels[1:])):
        raise ValueError("transition levels out of order, a code is missing")
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    half = (len(levels) + 1) // 2
    below = (levels[half - 1] - levels[half - 2]) / step - 1
    above = (levels[half] - levels[half - 1]) / step - 1
    return below, above


def inner_node_dnl(parasitic=1e-15, corner="cap_typ", kit=KIT):
    """DNL at codes 511 and 512 for a fixed parasitic on every inner node.

    Every pair loses about Cp/4, u being the unit pair. The MSB test weighs the bits below the
    MSB against each other, and their lost weight lifts the level into code 512 by about 2 Cp/u,
    while the plain levels on either side move outward by about 0.9 Cp/u. Code 511 widens by
    about 2.9 Cp/u and code 512 narrows by about 1.1 Cp/u. Both grow at cap bcs, where a fixed
    Cp is a larger part of the unit, and shrink at cap wcs.
    """
    unit = unit_capacitance(corner, kit=kit)
    halves = [1] + [2 ** bit for bit in range(BITS)]
    return carry_dnl([pair_weight(count * unit, parasitic) for count in halves])


# input switch

def oxide_capacitance(corner="mos_ss", kit=KIT):
    card = nmos_card(corner, kit)
    return card["epsroxo"] * EPS0 / card["toxo"]


def body_factor(corner="mos_ss", kit=KIT):
    """gamma = sqrt(2 q eps_si NSUB) / Cox, in V**0.5."""
    card = nmos_card(corner, kit)
    return math.sqrt(2 * CHARGE * EPS_SI * card["nsubo"]) / oxide_capacitance(corner, kit)


def surface_potential(temperature=HOT, corner="mos_ss", kit=KIT):
    """phib at threshold, as PSP 103 computes it from NSUB and DPHIB."""
    card = nmos_card(corner, kit)
    kelvin = temperature + KELVIN
    thermal = BOLTZMANN * kelvin / CHARGE
    gap = 1.179 - 9.025e-5 * kelvin - 3.05e-7 * kelvin ** 2
    density = ((1.045 + 4.5e-4 * kelvin) * (0.523 + 1.4e-3 * kelvin - 1.48e-6 * kelvin ** 2)
               * kelvin ** 2 / 9.0e4)
    return (gap + card["dphibo"]
            + 2 * thermal * math.log(card["nsubo"] * density ** -0.75 * 4.0e-26))


def threshold_rise(source=VREF, temperature=HOT, corner="mos_ss", kit=KIT):
    """Body-effect rise of Vt at a source voltage above the grounded bulk."""
    phib = surface_potential(temperature, corner, kit)
    return body_factor(corner, kit) * (math.sqrt(phib + source) - math.sqrt(phib))


def mobility(temperature=HOT, corner="mos_ss", kit=KIT):
    card = nmos_card(corner, kit)
    return card["uo"] * ((card["tr"] + KELVIN) / (temperature + KELVIN)) ** card["stbeto"]


def gate_drive():
    return VGS_FRACTION * VDD_SS_HOT


def triode_resistance(width, length, source, vgs, vt0=VT0_SS_HOT, kit=KIT):
    """Square-law triode Ron of an hv nmos at ss_hot with its bulk on VSS."""
    overdrive = vgs - vt0 - threshold_rise(source, kit=kit)
    if overdrive <= 0:
        raise ValueError(f"switch is off at {source} V: Vgs {vgs:.3f} V, overdrive {overdrive:.3f} V")
    gain = mobility(kit=kit) * oxide_capacitance(kit=kit) * width / length
    return 1 / (gain * overdrive)


def slice_resistance(width, vin=VREF, vgs=None, vt0=VT0_SS_HOT, kit=KIT):
    vgs = gate_drive() if vgs is None else vgs
    return triode_resistance(width, SLICE_LENGTH, vin, vgs, vt0, kit)


def resistance_change(kit=KIT):
    """k: relative rise of Ron from VIN = 0 to VREF at constant Vgs."""
    return slice_resistance(SLICE_WIDTH, VREF, kit=kit) / slice_resistance(SLICE_WIDTH, 0.0, kit=kit) - 1


def msb_capacitance(kit=KIT):
    """Capacitance that S10 charges in track, the C10 pair at cap wcs with TOP held."""
    return 2 ** (BITS - 1) * unit_capacitance("cap_wcs", kit=kit) / 2


def input_tau(width=SLICE_WIDTH, kit=KIT):
    return slice_resistance(width, kit=kit) * msb_capacitance(kit)


def slice_width_for(tau=TAU_LIMIT, kit=KIT):
    return input_tau(1.0, kit) / tau


def meets_tau(width, kit=KIT):
    return input_tau(width, kit) <= TAU_LIMIT


# top plate switch

def topswitch_target():
    return TOPSW_RON_LIMIT * (1 - TOPSW_MARGIN)


def topswitch_finger_width(ron_width=TOPSW_RON_WIDTH):
    """Finger width for the target Ron, rounded up to the layout grid."""
    steps = ron_width / topswitch_target() / TOPSW_FINGERS / FINGER_GRID
    # Round off float noise first, so that a width exactly on the grid stays there.
    return math.ceil(round(steps, 6)) * FINGER_GRID


def topswitch_width(ron_width=TOPSW_RON_WIDTH):
    return TOPSW_FINGERS * topswitch_finger_width(ron_width)


def topswitch_dummy_width(ron_width=TOPSW_RON_WIDTH):
    return TOPSW_DUMMY_FINGERS * topswitch_finger_width(ron_width)


def topswitch_resistance(width, ron_width=TOPSW_RON_WIDTH):
    return ron_width / width


def topswitch_square_law_resistance(width, kit=KIT):
    """Square-law Ron with TOP at VCM and the gate at VDD, ss_hot."""
    return triode_resistance(width, TOPSW_LENGTH, VCM, VDD_SS_HOT - VCM, kit=kit)


def topswitch_square_law_ron_width(kit=KIT):
    return topswitch_square_law_resistance(1.0, kit)


def meets_topswitch(width, ron_width=TOPSW_RON_WIDTH):
    return topswitch_resistance(width, ron_width) <= topswitch_target()


# table

def rows(kit=KIT):
    unit = {corner: unit_capacitance(corner, kit=kit) for corner in CAP_CORNERS}
    total = {corner: array_capacitance(corner, kit) for corner in CAP_CORNERS}
    carry = {corner: inner_node_dnl(1e-15, corner, kit) for corner in CAP_CORNERS}
    split = split_carry_dnl_sigma(kit)
    area = cap_area_coefficient(kit=kit) * 1e15
    fringe = cap_perimeter_coefficient(kit) * 1e18
    side = UNIT_SIDE * 1e6
    hot = f"ss, VDD {VDD_SS_HOT} V, {HOT:.0f} C"
    finger = topswitch_finger_width()
    switch_width = topswitch_width()
    square_ron_width = topswitch_square_law_ron_width(kit)
    square_resistance = topswitch_square_law_resistance(switch_width, kit)

    table = [
        ("Unit capacitor, typ", unit["cap_typ"] * 1e15, "fF",
         f"MIM {side} x {side} um: {area:.2f} fF/um2 x {side ** 2:.2f} um2 + {fringe:.0f} aF/um x {4 * side:.1f} um"),
        ("Unit capacitor, bcs", unit["cap_bcs"] * 1e15, "fF", "cap_bcs area coefficient, same fringe"),
        ("Unit capacitor, wcs", unit["cap_wcs"] * 1e15, "fF", "cap_wcs area coefficient, same fringe"),
        ("Unit mismatch", unit_mismatch(kit=kit) * 100, "%",
         f"agauss {cap_mismatch_coefficient(kit) * 100:.0f} % / sqrt({side ** 2:.2f} um2)"),
        ("Ctot, typ", total["cap_typ"] * 1e12, "pF", f"{2 ** BITS} units a half, two halves in series"),
        ("Ctot, bcs", total["cap_bcs"] * 1e12, "pF", "as typ, cap_bcs unit"),
        ("Ctot, wcs", total["cap_wcs"] * 1e12, "pF", "as typ, cap_wcs unit"),
        ("LSB", lsb() * 1e3, "mV", f"VREF / {2 ** BITS}, VREF = {VREF} V"),
        ("Major-carry DNL sigma, conventional", carry_dnl_sigma(kit), "LSB",
         f"sqrt({2 ** (BITS - 1)} + {2 ** (BITS - 1) - 1}) unit pairs x unit mismatch / sqrt(2)"),
        ("DNL sigma code 511, junction-split", split[0], "LSB",
         "each bit's slope of the DNL x sqrt(its pairs) x pair mismatch"),
        ("DNL sigma code 512, junction-split", split[1], "LSB", "as code 511"),
        ("Top-plate parasitic Cpt", TOP_PARASITIC * 1e12, "pF",
         f"extracted tc_dac {TC_DAC_TOP_PARASITIC * 1e12:.3f} pF ({EXTRACTED_RUN}) + "
         f"{UNDRAWN_TOP_PARASITIC * 1e15:.0f} fF not drawn yet"),
        ("Attenuation g", attenuation(kit=kit), "", "Ctot / (Ctot + Cpt), Ctot typ"),
        ("Sampled noise", array_noise(kit=kit) * 1e6, "uV",
         f"sqrt(kT (Ctot + Cpt)) / Ctot at {HOT:.0f} C, Ctot typ, input-referred"),
        ("Unit pair weight, 1 fF on Ni", pair_weight(unit["cap_typ"], 1e-15) * 1e15, "fF",
         f"Cu / (2 + Cp/Cu), against {unit['cap_typ'] / 2 * 1e15:.3f} fF without Cp"),
        ("DNL code 511 per fF on every Ni", carry["cap_typ"][0], "LSB",
         f"junction-split levels, typ; {carry['cap_wcs'][0]:.3f} at wcs to {carry['cap_bcs'][0]:.3f} at bcs"),
        ("DNL code 512 per fF on every Ni", carry["cap_typ"][1], "LSB",
         f"junction-split levels, typ; {carry['cap_wcs'][1]:.3f} at wcs to {carry['cap_bcs'][1]:.3f} at bcs"),
        ("Cox, ss", oxide_capacitance(kit=kit) * 1e3, "fF/um2", "epsroxo eps0 / toxo, toxo with the ss factor"),
        ("Body factor gamma, tt", body_factor("mos_tt", kit), "V^0.5", "sqrt(2 q eps_si nsubo) / Cox"),
        ("Body factor gamma, ss", body_factor(kit=kit), "V^0.5", "as tt, ss toxo"),
        ("phib at ss_hot", surface_potential(kit=kit), "V", "PSP 103 phib from nsubo and dphibo"),
        ("Vt rise over 0 to VREF", threshold_rise(kit=kit), "V", "gamma (sqrt(phib + VREF) - sqrt(phib)), ss_hot"),
        ("Vt0 at ss_hot", VT0_SS_HOT, "V", "ngspice operating point of the card, L 0.45 um"),
        ("Slice Vgs", gate_drive(), "V", f"{VGS_FRACTION} VDD, {hot}"),
        ("Mobility at ss_hot", mobility(kit=kit) * 1e4, "cm2/Vs", "uo (Tr / T)^stbeto"),
        ("Ron change k", resistance_change(kit), "", "Ron(VREF) / Ron(0) - 1 at constant Vgs, square law"),
        ("MSB effective capacitance", msb_capacitance(kit) * 1e12, "pF", "C10 pair, 256 units, cap_wcs"),
        ("S10 Ron at VIN = VREF", slice_resistance(SLICE_WIDTH, kit=kit), "ohm",
         f"W {SLICE_WIDTH * 1e6:.1f} um, L {SLICE_LENGTH * 1e6:.2f} um, {hot}"),
        ("S10 tau", input_tau(kit=kit) * 1e9, "ns", "Ron x MSB effective capacitance"),
        ("S10 width for 1 ns", slice_width_for(kit=kit) * 1e6, "um", f"L {SLICE_LENGTH * 1e6:.2f} um, square law"),
        ("Top switch Ron x W, card", TOPSW_RON_WIDTH * 1e6, "ohm um",
         f"ngspice on the card, {finger * 1e6:.2f} um fingers, L {TOPSW_LENGTH * 1e6:.2f} um, "
         f"TOP at VCM {VCM} V, gate at VDD, {hot}"),
        ("Top switch Ron x W, square law", square_ron_width * 1e6, "ohm um",
         f"Vgs VDD - VCM, Vt0 + body effect at VCM, {hot}"),
        ("Top switch width", switch_width * 1e6, "um",
         f"{TOPSW_FINGERS} fingers of {finger * 1e6:.2f} um for {topswitch_target():.0f} ohm, "
         f"{TOPSW_MARGIN * 100:.0f} % under {TOPSW_RON_LIMIT:.0f} ohm, card figure"),
        ("Top switch dummy width", topswitch_dummy_width() * 1e6, "um",
         f"{TOPSW_DUMMY_FINGERS} fingers of {finger * 1e6:.2f} um"),
        ("Top switch Ron, card", topswitch_resistance(switch_width), "ohm", f"card Ron x W / width, {hot}"),
        ("Top switch Ron, square law", square_resistance, "ohm", f"same width, {hot}"),
        ("Top switch Ron, card over square law", topswitch_resistance(switch_width) / square_resistance, "",
         "ratio at the chosen width"),
        ("Droop budget", droop_current(kit) * 1e9, "nA",
         f"{DROOP_LSB} LSB x Ctot typ / {HOLD_TIME * 1e6:.1f} us"),
        ("SNR target", snr_target(), "dB", f"6.02 x {BITS - 1} + 1.76"),
    ]
    return table


def format_table(table):
    cells = [(name, f"{value:.4g}", unit, how) for name, value, unit, how in table]
    header = ("Quantity", "Value", "Unit", "How")
    widths = [max(len(row[column]) for row in cells + [header]) for column in range(3)]
    lines = []
    for row in [header] + cells:
        lines.append(f"{row[0]:<{widths[0]}}  {row[1]:>{widths[1]}}  {row[2]:<{widths[2]}}  {row[3]}".rstrip())
    return "\n".join(lines)


def main():
    print(format_table(rows()))


if __name__ == "__main__":
    main()
