import math

import numpy as np
import pytest

from measure.errors import MeasurementError, NotBracketed, Undecided
from measure.trial import bisect, decide, offset_difference, pair_offset, pair_uncertainty

VDD = 1.8
# latch high from 1.1 ns to 3.1 ns (vdd/2 crossings at 1.05 and 3.05 ns)
T = np.array([0, 1.0, 1.1, 2.0, 2.5, 3.0, 3.1, 4.0]) * 1e-9
LATCH = np.array([0, 0, 1.8, 1.8, 1.8, 1.8, 0, 0])
RESET = np.full(len(T), 1.8)


def parted(falling, at_index, low=0.0):
    """Outputs with one of them falling to low at sample at_index."""
    outp, outn = RESET.copy(), RESET.copy()
    side = outn if falling == "outn" else outp
    side[at_index:] = low
    side[LATCH == 0] = 1.8
    return outp, outn


def test_outn_falls_gives_plus_one():
    outp, outn = parted("outn", 3)
    assert decide(T, outp, outn, LATCH, VDD, start=0) == +1


def test_outp_falls_gives_minus_one():
    outp, outn = parted("outp", 3)
    assert decide(T, outp, outn, LATCH, VDD, start=0) == -1


def test_first_excursion_in_both_orders():
    # both outputs dip in turn, the first to part by vdd/2 decides
    outp = np.array([1.8, 1.8, 1.8, 1.8, 0.0, 1.8, 1.8, 1.8])
    outn = np.array([1.8, 1.8, 1.8, 0.0, 1.8, 1.8, 1.8, 1.8])
    assert decide(T, outp, outn, LATCH, VDD, start=0) == +1
    assert decide(T, outn, outp, LATCH, VDD, start=0) == -1


def test_partial_swing_is_undecided():
    # 0.85 V apart is short of vdd/2
    outp, outn = parted("outn", 3, low=0.95)
    with pytest.raises(Undecided, match="less than"):
        decide(T, outp, outn, LATCH, VDD, start=0)


def test_decision_after_latch_falls_is_undecided():
    # the outputs part only once latch is low again
    t = np.append(T, 5e-9)
    latch = np.append(LATCH, 0)
    outp = np.full(len(t), 1.8)
    outn = outp.copy()
    outn[-1] = 0.0
    with pytest.raises(Undecided):
        decide(t, outp, outn, latch, VDD, start=0)


def test_outputs_not_reset_is_undecided():
    outp, outn = parted("outn", 3)
    outn[:3] = 0.0
    with pytest.raises(Undecided, match="not reset"):
        decide(T, outp, outn, LATCH, VDD, start=0)


def test_no_latch_rise_after_start():
    outp, outn = parted("outn", 3)
    with pytest.raises(Undecided, match="does not rise"):
        decide(T, outp, outn, LATCH, VDD, start=1.5e-9)


def test_no_latch_fall():
    outp, outn = parted("outn", 3)
    latch = LATCH.copy()
    latch[6:] = 1.8
    with pytest.raises(Undecided, match="does not fall"):
        decide(T, outp, outn, latch, VDD, start=0)


def test_start_picks_second_trial():
    # two latch pulses, outn falls in the first, outp in the second
    t = np.concatenate([T, T + 5e-9])
    latch = np.concatenate([LATCH, LATCH])
    p1, n1 = parted("outn", 3)
    p2, n2 = parted("outp", 3)
    outp, outn = np.concatenate([p1, p2]), np.concatenate([n1, n2])
    assert decide(t, outp, outn, latch, VDD, start=0) == +1
    assert decide(t, outp, outn, latch, VDD, start=5e-9) == -1
    assert decide(t, outn, outp, latch, VDD, start=0) == -1
    assert decide(t, outn, outp, latch, VDD, start=5e-9) == +1


def test_garbled_trial_data():
    outp, outn = parted("outn", 3)
    outp[4] = np.nan
    with pytest.raises(MeasurementError):
        decide(T, outp, outn, LATCH, VDD, start=0)
    with pytest.raises(MeasurementError):
        decide(T, outp[:-1], outn, LATCH, VDD, start=0)


def threshold_trial(threshold, calls=None):
    def trial(vd):
        if calls is not None:
            calls.append(vd)
        return +1 if vd > threshold else -1
    return trial


@pytest.mark.parametrize("threshold", [12.3e-3, -12.3e-3, 59.9e-3, -59.9e-3])
def test_bisect_finds_threshold(threshold):
    low, high, steps = -60e-3, 60e-3, 12
    found = bisect(threshold_trial(threshold), low, high, steps)
    assert abs(found - threshold) <= (high - low) / 2**steps
    # not just anywhere in the bracket
    assert abs(found - threshold) <= (high - low) / 2**(steps + 1)


def test_bisect_checks_bracket_before_halving():
    calls = []
    bisect(threshold_trial(12.3e-3, calls), -60e-3, 60e-3, 3)
    assert calls[:2] == [-60e-3, 60e-3]
    assert len(calls) == 2 + 3


def test_bisect_zero_steps_gives_midpoint():
    assert bisect(threshold_trial(12.3e-3), -60e-3, 40e-3, 0) == pytest.approx(-10e-3)


def test_swapped_bracket():
    # decisions reversed at the ends
    def inverted(vd):
        return -1 if vd > 12.3e-3 else +1
    with pytest.raises(NotBracketed):
        bisect(inverted, -60e-3, 60e-3, 12)


@pytest.mark.parametrize("threshold", [80e-3, -80e-3])
def test_threshold_outside_bracket(threshold):
    with pytest.raises(NotBracketed):
        bisect(threshold_trial(threshold), -60e-3, 60e-3, 12)


def test_low_above_high():
    with pytest.raises(ValueError):
        bisect(threshold_trial(0.0), 60e-3, -60e-3, 12)


def test_trial_that_raises():
    def failing(vd):
        if abs(vd) < 50e-3:
            raise Undecided("metastable")
        return +1 if vd > 0 else -1
    with pytest.raises(Undecided, match="metastable"):
        bisect(failing, -60e-3, 60e-3, 12)


@pytest.mark.parametrize("result", [0, 2, True, None])
def test_trial_with_no_decision(result):
    with pytest.raises(MeasurementError):
        bisect(lambda vd: result, -60e-3, 60e-3, 12)


def test_offset_difference_sign():
    # threshold moved up by 5 mV, then down by 5 mV
    assert offset_difference(15e-3, 10e-3) == pytest.approx(+5e-3)
    assert offset_difference(10e-3, 15e-3) == pytest.approx(-5e-3)


def slow_latch(threshold, band):
    """A stand-in trial that cannot decide within band of its threshold."""
    def trial(vd):
        if abs(vd - threshold) < band:
            raise Undecided(f"{vd:g} is {abs(vd - threshold):g} from the threshold")
        return +1 if vd > threshold else -1
    return trial


def test_undecided_within_resolution_ends_search():
    # threshold 0.3 in [-1, 1]; intervals 1, 0.5, 0.25, 0.125 reach 0.25 to 0.375
    # and the trial at 0.3125 is undecided
    found = bisect(slow_latch(0.3, 0.02), -1.0, 1.0, 12, resolution=0.13)
    assert found == pytest.approx(0.3125)


def test_undecided_above_resolution_fails():
    with pytest.raises(Undecided):
        bisect(slow_latch(0.3, 0.02), -1.0, 1.0, 12, resolution=0.1)


def test_undecided_without_resolution_fails():
    with pytest.raises(Undecided):
        bisect(slow_latch(0.3, 0.02), -1.0, 1.0, 12)


def test_negative_resolution():
    with pytest.raises(ValueError):
        bisect(slow_latch(0.3, 0.02), -1.0, 1.0, 12, resolution=-0.1)


def test_pair_offset_known_answer():
    # load on the first node moves the threshold to -17 mV, on the second to +18.5 mV
    assert pair_offset(-17e-3, 18.5e-3) == pytest.approx(17.75e-3)


def test_pair_offset_sign():
    # the other way round, and a pair whose loads move the threshold alike
    assert pair_offset(18.5e-3, -17e-3) == pytest.approx(-17.75e-3)
    assert pair_offset(2e-3, 3e-3) == pytest.approx(0.5e-3)


def test_pair_offset_of_equal_thresholds_is_zero():
    assert pair_offset(0.3e-3, 0.3e-3) == 0.0


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_pair_offset_bad_threshold(bad):
    with pytest.raises(MeasurementError, match="first"):
        pair_offset(bad, 1e-3)
    with pytest.raises(MeasurementError, match="second"):
        pair_offset(1e-3, bad)


def test_pair_uncertainty_known_answer():
    # half of 156.8 mV over 2**7 intervals
    assert pair_uncertainty(-78.4e-3, 78.4e-3, 7) == pytest.approx(0.6125e-3)
    assert pair_uncertainty(-78.4e-3, 78.4e-3, 8) == pytest.approx(0.30625e-3)
    assert pair_uncertainty(-10e-3, 30e-3, 0) == pytest.approx(20e-3)


@pytest.mark.parametrize("first, second", [
    (-17.1e-3, 18.4e-3), (-8.3e-3, 7.7e-3), (0.05e-3, 0.2e-3), (18.4e-3, -17.1e-3)])
@pytest.mark.parametrize("steps", [3, 7, 9])
def test_pair_uncertainty_bounds_bisected_pairs(first, second, steps):
    low, high = -78.4e-3, 78.4e-3
    found = pair_offset(bisect(threshold_trial(first), low, high, steps),
                        bisect(threshold_trial(second), low, high, steps))
    error = abs(found - pair_offset(first, second))
    assert error <= pair_uncertainty(low, high, steps)


def test_pair_uncertainty_is_reached():
    # thresholds at opposite ends of their last intervals use the whole bound
    low, high, steps = -64e-3, 64e-3, 6
    bound = pair_uncertainty(low, high, steps)
    first, second = 0.001e-3, 1.999e-3
    found = pair_offset(bisect(threshold_trial(first), low, high, steps),
                        bisect(threshold_trial(second), low, high, steps))
    assert abs(found - pair_offset(first, second)) > 0.99 * bound


@pytest.mark.parametrize("low, high, steps", [
    (1e-3, -1e-3, 7), (1e-3, 1e-3, 7), (-1e-3, 1e-3, -1), (-1e-3, 1e-3, 2.5)])
def test_pair_uncertainty_bad_input(low, high, steps):
    with pytest.raises(ValueError):
        pair_uncertainty(low, high, steps)
