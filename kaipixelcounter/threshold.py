"""Threshold flip points and trim-code search for the front end's trim bench.

A flip point is the VTH at which HIT goes high while VTH falls slowly from the side on which HIT is low, so
the hysteresis never enters it. The pixel threshold of a trim code is (VTH - flip) / gain in electrons. It
falls as the code rises, and the search looks for the code nearest the target.
"""

import math

CODES = range(32)


class ThresholdError(ValueError):
    pass


class StartsHigh(ThresholdError):
    """HIT was high before the falling VTH reached the window, so the flip lies above it."""


class NeverRises(ThresholdError):
    """HIT stayed low through the window, so the flip lies below it."""


def flip_point(vth, hit, level):
    if len(vth) != len(hit) or len(vth) < 2:
        raise ThresholdError("a ramp needs at least two points and one HIT value per VTH")
    values = [float(x) for x in vth] + [float(x) for x in hit] + [float(level)]
    if not all(math.isfinite(x) for x in values):
        raise ThresholdError("the ramp holds a value that is not a number")
    if any(later >= earlier for earlier, later in zip(vth, vth[1:])):
        raise ThresholdError("VTH must fall at every point of the ramp")
    if hit[0] >= level:
        raise StartsHigh("HIT is already high at the start of the ramp")

    for index in range(1, len(hit)):
        if hit[index] >= level:
            if any(value < level for value in hit[index:]):
                raise ThresholdError("HIT falls again after it rose in the ramp")
            low, high = hit[index - 1], hit[index]
            fraction = (level - low) / (high - low)
            return vth[index - 1] + fraction * (vth[index] - vth[index - 1])
    raise NeverRises("HIT never rises in the ramp")


def ramp_flip(time, vth, hit, level, start):
    """Flip point of a record whose VTH falls steadily from time start on; HIT must stay low before it."""
    if not len(time) == len(vth) == len(hit):
        raise ThresholdError("time, VTH and HIT differ in length")
    lead = [value for moment, value in zip(time, hit) if moment <= start]
    if not lead:
        raise ThresholdError("the record holds no point before the ramp")
    if max(lead) >= level:
        raise StartsHigh("HIT rose before the ramp")
    ramp = [index for index, moment in enumerate(time) if moment >= start]
    return flip_point([vth[index] for index in ramp], [hit[index] for index in ramp], level)


def threshold_e(vth, flip, gain):
    if not (math.isfinite(gain) and gain > 0):
        raise ThresholdError(f"charge gain must be positive, got {gain}")
    return (vth - flip) / gain


def nearest_code(thresholds, target):
    if not thresholds:
        raise ThresholdError("no trim code was measured")
    # ties go to the lower code so that the choice never depends on the order of measurement
    return min(sorted(thresholds), key=lambda code: abs(thresholds[code] - target))


def check_monotonic(thresholds):
    codes = sorted(thresholds)
    for lower, upper in zip(codes, codes[1:]):
        if not thresholds[upper] < thresholds[lower]:
            raise ThresholdError(
                f"threshold does not fall from code {lower} ({thresholds[lower]:.1f} e-) "
                f"to code {upper} ({thresholds[upper]:.1f} e-)")


def next_probe(thresholds, target, below, above, lsb):
    """Code where a straight line through the measured codes meets the target, strictly inside the bracket."""
    codes = sorted(thresholds)
    if len(codes) >= 2:
        first, last = codes[0], codes[-1]
        slope = (thresholds[last] - thresholds[first]) / (last - first)
    else:
        slope = -lsb
    anchor = min(codes, key=lambda code: abs(thresholds[code] - target))
    if slope < 0:
        guess = anchor + (target - thresholds[anchor]) / slope
    else:
        guess = (below + above) / 2
    return min(max(round(guess), below + 1), above - 1)


def search_code(measure, target, start=16, lsb=23.0):
    """Find the trim code nearest the target with measure(code) -> threshold in e-; returns (code, thresholds).

    Each probe lies on a line through the codes measured so far, so a pixel with an even DAC takes three or
    four probes. A probe always lands strictly inside the bracket, so the search ends after at most 32.
    """
    thresholds = {}

    def at(code):
        if code not in thresholds:
            thresholds[code] = float(measure(code))
            if not math.isfinite(thresholds[code]):
                raise ThresholdError(f"code {code} gave no threshold")
        return thresholds[code]

    # bracket: every code up to below is at or above the target, every code from above on is under it
    below, above = -1, len(CODES)
    probe = start
    while above - below > 1:
        if at(probe) >= target:
            below = probe
        else:
            above = probe
        if above - below > 1:
            probe = next_probe(thresholds, target, below, above, lsb)

    candidates = {code: at(code) for code in (below, above) if code in CODES}
    check_monotonic(thresholds)
    return nearest_code(candidates, target), thresholds
