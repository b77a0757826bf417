"""Behavioural SAR loop of the junction-split sequence: transition levels, DNL, INL and SNDR from the weights.

The sequence is the one of the thesis (A 1.8 V 10-bit 500-kS/s low power SAR ADC
for implantable epilepsy devices, Section 2.2.3). Every plate samples the input
with TOP at VCM. For the MSB, B10 floats and B9 goes to VREF with B0 to B8 at
VSS, so the comparator sees VIN against VREF f9 / (f0 + ... + f9), with f the
weights measured with B10 floating. From then on B10 is driven, to VREF when the
MSB is 1 and to VSS when it is 0, and each later bit i (plate B(i+1)) is tried
against VREF (sum of the plates at VREF + d(i+1)) / (d0 + ... + d10), with d the
weights measured with every plate driven. B0 is the terminating unit and never
switches. A parasitic from TOP to VSS scales both sides of every comparison
alike, so it does not enter a level.

Code bit i is plate B(i+1): bit 9 is B10 (the MSB), bit 0 is B1.
"""
import math
import random
from dataclasses import dataclass

BITS = 10
CODES = 2 ** BITS
# magnitudes this close count as equal when the worst code is picked
TIE_LSB = 1e-9


class LoopError(ValueError):
    """The weights cannot make a converter: missing, short, not numbers or not positive."""


def _weights(values, count, name):
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise LoopError(f"{name} weights are not numbers: {error}") from None
    if len(values) != count:
        raise LoopError(f"{name} weights: {len(values)} given, {count} needed")
    for index, value in enumerate(values):
        if not math.isfinite(value) or value <= 0:
            raise LoopError(f"{name}{index} = {value}: a weight must be a positive number")
    return values


def levels(driven, floating, vref):
    """The 1023 transition levels in volts, level k (list index k - 1) being where the code reaches k.

    driven: weights of B0 to B10 with every plate driven; floating: weights of B0
    to B9 with B10 floating; any one unit (fF or pairs). Each code's input range is
    the stretch where every decision on its path goes its way: above the threshold
    of each 1, below that of each 0. The tree keeps the codes in order, so level k
    is the lower end of the first code from k up whose range is not empty; a
    missing code shares the level of the next one. No input is swept."""
    driven = _weights(driven, BITS + 1, "driven")
    floating = _weights(floating, BITS, "floating")
    if not math.isfinite(vref) or vref <= 0:
        raise LoopError(f"vref = {vref}: it must be a positive number of volts")
    total = sum(driven)
    msb = vref * floating[BITS - 1] / sum(floating)
    lower = []
    for code in range(CODES):
        lo, hi = -math.inf, math.inf
        if code >> (BITS - 1) & 1:
            lo = msb
        else:
            hi = msb
        held = driven[BITS] * (code >> (BITS - 1) & 1)
        for bit in range(BITS - 2, -1, -1):
            threshold = vref * (held + driven[bit + 1]) / total
            if code >> bit & 1:
                lo = max(lo, threshold)
                held += driven[bit + 1]
            else:
                hi = min(hi, threshold)
        lower.append(lo if lo < hi else None)
    result = []
    following = None
    for code in range(CODES - 1, 0, -1):
        if lower[code] is not None:
            following = lower[code]
        if following is None:
            raise LoopError(f"code {CODES - 1} is never reached: the weights do not span the range")
        result.append(following)
    return result[::-1]


@dataclass
class Linearity:
    """End-point DNL and INL in LSB; dnl[k] is code k's (1 to 1022), inl[k] level k's (1 to 1023)."""
    dnl: dict
    inl: dict
    lsb: float

    def worst(self, table):
        """(code, value) of the largest magnitude; the lowest code wins a tie.

        Magnitudes within TIE_LSB of the largest tie, since a carry error that
        widens one code and narrows the next by the same amount gives two
        magnitudes that differ only by rounding."""
        largest = max(abs(value) for value in table.values())
        code = min(k for k, value in table.items() if abs(value) >= largest - TIE_LSB)
        return code, table[code]


def linearity(transitions):
    """End-point DNL and INL from the 1023 levels.

    The line runs through the first and the last level, so the LSB is
    (T1023 - T1) / 1022; DNL of code k is (T(k+1) - Tk) / LSB - 1 for codes 1 to
    1022, the codes with two levels, and INL of level k is (Tk - T1) / LSB - (k - 1)."""
    if len(transitions) != CODES - 1:
        raise LoopError(f"{len(transitions)} levels given, {CODES - 1} needed")
    first, last = transitions[0], transitions[-1]
    lsb = (last - first) / (CODES - 2)
    if not lsb > 0:
        raise LoopError("the last level is not above the first: no LSB")
    dnl = {k: (transitions[k] - transitions[k - 1]) / lsb - 1 for k in range(1, CODES - 1)}
    inl = {k: (transitions[k - 1] - first) / lsb - (k - 1) for k in range(1, CODES)}
    return Linearity(dnl, inl, lsb)


def quantise(vin, transitions):
    """The code of one input: how many levels lie at or below it."""
    low, high = 0, len(transitions)
    while low < high:
        middle = (low + high) // 2
        if transitions[middle] <= vin:
            low = middle + 1
        else:
            high = middle
    return low


def noise_record(seed, points, noise_rms):
    """Gaussian input noise in volts, one value a sample, drawn from random.Random(seed)."""
    draw = random.Random(seed)
    return [draw.gauss(0, noise_rms) for _ in range(points)]


def sndr_db(transitions, vref, noise_rms, seed, points=4096, cycles=1021, backoff_db=1.0):
    """SNDR in dB of a coherent sine, full scale less backoff_db, with Gaussian input noise.

    The sine spans 0 to VREF less the backoff about VREF/2, and runs cycles periods
    in points samples (1021 is prime, so every sample falls at its own phase). The
    noise is noise_record(seed), so a Monte Carlo sample passes its own seed. The
    codes' mean goes; the signal is the power in the sine's bin, and all that is
    left is noise and distortion."""
    if len(transitions) != CODES - 1:
        raise LoopError(f"{len(transitions)} levels given, {CODES - 1} needed")
    if math.gcd(points, cycles) != 1 or not 0 < cycles < points // 2:
        raise LoopError(f"{cycles} cycles in {points} points is not a coherent record")
    amplitude = vref / 2 * 10 ** (-backoff_db / 20)
    codes = []
    for n, noise in enumerate(noise_record(seed, points, noise_rms)):
        vin = vref / 2 + amplitude * math.sin(2 * math.pi * cycles * n / points) + noise
        codes.append(quantise(vin, transitions))
    mean = sum(codes) / points
    power = sum((code - mean) ** 2 for code in codes) / points
    real = sum(code * math.cos(2 * math.pi * cycles * n / points) for n, code in enumerate(codes))
    imag = sum(code * math.sin(2 * math.pi * cycles * n / points) for n, code in enumerate(codes))
    signal = 2 * (real ** 2 + imag ** 2) / points ** 2
    rest = power - signal
    if not rest > 0:
        raise LoopError("no noise or distortion left beside the sine")
    return 10 * math.log10(signal / rest)
