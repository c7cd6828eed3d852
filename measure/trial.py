import math

import numpy as np

from measure.edges import crossings
from measure.errors import MeasurementError, NotBracketed, Undecided
from measure.waveforms import checked


def decide(t, outp, outn, latch, vdd, start):
    """Decision of one comparator trial, +1 when outn fell and -1 when outp fell.

    The trial is the first high phase of latch after start, between its rise and
    its fall through vdd/2. The outputs must part by more than vdd/2 inside it.
    """
    t, outp, outn, latch = checked(t, outp, outn, latch)
    if not 0 < vdd < math.inf:
        raise ValueError(f"vdd {vdd} is not a supply")
    half = vdd / 2

    # latch high phase
    rises = crossings(t, latch, half, "rise")
    rises = rises[rises >= start]
    if len(rises) == 0:
        raise Undecided(f"latch does not rise through {half:g} V after {start:g} s")
    opened = rises[0]
    falls = crossings(t, latch, half, "fall")
    falls = falls[falls > opened]
    if len(falls) == 0:
        raise Undecided(f"latch does not fall after its rise at {opened:g} s")
    closed = falls[0]

    # Outputs already apart at the latch edge hold an earlier decision.
    difference = outp - outn
    if abs(np.interp(opened, t, difference)) >= half:
        raise Undecided(f"outputs not reset at the latch edge {opened:g} s")

    # first excursion
    above = crossings(t, difference, +half, "rise")
    below = crossings(t, difference, -half, "fall")
    above = above[(above >= opened) & (above <= closed)]
    below = below[(below >= opened) & (below <= closed)]
    if len(above) == 0 and len(below) == 0:
        raise Undecided(
            f"outputs part by less than {half:g} V between {opened:g} and {closed:g} s")
    if len(below) == 0 or (len(above) > 0 and above[0] < below[0]):
        return +1
    return -1


def bisect(trial, low, high, steps, resolution=0.0):
    """Threshold of trial by bisection, the midpoint of the last interval.

    trial maps an input vd to +1 above the threshold and -1 below it. The ends
    are tried first, so a threshold outside [low, high] fails. Near the threshold
    a slow latch may not decide within its window, so an undecided trial once the
    interval is no wider than resolution ends the search at its midpoint.
    """
    if not low < high:
        raise ValueError(f"bracket {low} to {high} is empty")
    if steps < 0 or int(steps) != steps:
        raise ValueError(f"steps {steps} is not a count")
    if not resolution >= 0:
        raise ValueError(f"resolution {resolution} is negative")

    # bracket
    at_low, at_high = _decision(trial, low), _decision(trial, high)
    if (at_low, at_high) != (-1, +1):
        raise NotBracketed(
            f"decisions {at_low:+d} at {low:g} and {at_high:+d} at {high:g}, "
            "need -1 and +1")

    # halvings
    for _ in range(int(steps)):
        middle = (low + high) / 2
        try:
            above = _decision(trial, middle) > 0
        except Undecided:
            if high - low > resolution:
                raise
            break
        if above:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def _decision(trial, vd):
    result = trial(vd)
    if isinstance(result, bool) or result not in (-1, +1):
        raise MeasurementError(f"trial at {vd:g} gave {result!r}, not +1 or -1")
    return int(result)


def offset_difference(threshold_with, threshold_without):
    """Threshold shift caused by an added load, with minus without."""
    return threshold_with - threshold_without


def pair_offset(threshold_first, threshold_second):
    """Offset of a node pair from its two loaded thresholds, half the second less the first.

    It is positive when the second threshold lies above the first, as it does
    with the load on outp first and on outn second.
    """
    for name, value in (("first", threshold_first), ("second", threshold_second)):
        if not math.isfinite(value):
            raise MeasurementError(f"threshold with the load on the {name} node is {value}")
    return (threshold_second - threshold_first) / 2


def pair_uncertainty(low, high, steps):
    """How far a pair offset from two runs of bisect(low, high, steps) may be from its true value.

    Each threshold is within half the last interval of its true value, and half
    their difference is too.
    """
    if not low < high:
        raise ValueError(f"bracket {low} to {high} is empty")
    if steps < 0 or int(steps) != steps:
        raise ValueError(f"steps {steps} is not a count")
    return (high - low) / 2**(int(steps) + 1)
