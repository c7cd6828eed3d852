import math

import pytest

from model import resistive
from measure.errors import MeasurementError


# stack conductance
# g5 = 1.5 mS, g7 = 2.5 mS, so 2.5 * 1.5 / (2.5 + 0.3) = 1.33929 mS.
def test_stack_conductance_known_answer():
    value = resistive.stack_conductance(1e-3, 0.2e-3, 0.3e-3, 2e-3, 0.4e-3, 0.1e-3)
    assert value == pytest.approx(1.339286e-3, rel=1e-5)


def test_stack_conductance_tells_the_two_output_conductances_apart():
    # gds5 and gds7 swapped give 2.7 * 1.3 / 2.8 = 1.25357 mS
    value = resistive.stack_conductance(1e-3, 0.2e-3, 0.1e-3, 2e-3, 0.4e-3, 0.3e-3)
    assert value == pytest.approx(1.253571e-3, rel=1e-5)


def test_stack_conductance_ignores_m7_when_m5_is_saturated():
    # gds5 = 0 leaves node B out of M5's current, so the result is g5 alone
    value = resistive.stack_conductance(1e-3, 0.2e-3, 0.0, 0.5e-3, 0.0, 0.0)
    assert value == pytest.approx(1.2e-3, rel=1e-12)


# offset with node A resistive
# 2 fF at 10 V/ns is 20 uA, times (1 + 0.5) / 0.5 = 3, over 0.4 mS gives 150 mV.
def test_offset_output_known_answer():
    value = resistive.offset_output(1e-3, 0.5e-3, 0.4e-3, 2e-15, -1e10)
    assert value == pytest.approx(0.150, rel=1e-9)


def test_offset_output_tells_g_a_from_g_up():
    # swapped, the ratio is (0.5 + 1) / 1 = 1.5, so 75 mV
    value = resistive.offset_output(0.5e-3, 1e-3, 0.4e-3, 2e-15, -1e10)
    assert value == pytest.approx(0.075, rel=1e-9)


def test_offset_output_uses_slope_magnitude():
    falling = resistive.offset_output(1e-3, 0.5e-3, 0.4e-3, 2e-15, -1e10)
    rising = resistive.offset_output(1e-3, 0.5e-3, 0.4e-3, 2e-15, +1e10)
    assert falling == rising


def test_offset_output_scales_with_delta_c():
    one = resistive.offset_output(1e-3, 0.5e-3, 0.4e-3, 1e-15, -1e10)
    two = resistive.offset_output(1e-3, 0.5e-3, 0.4e-3, 2e-15, -1e10)
    assert two == pytest.approx(2 * one, rel=1e-12)


@pytest.mark.parametrize("arguments", [
    (0.0, 0.5e-3, 0.4e-3, 2e-15, -1e10),
    (1e-3, 0.0, 0.4e-3, 2e-15, -1e10),
    (1e-3, 0.5e-3, -0.4e-3, 2e-15, -1e10),
    (1e-3, 0.5e-3, 0.4e-3, math.nan, -1e10),
    (1e-3, 0.5e-3, 0.4e-3, 2e-15, math.inf),
])
def test_offset_output_refuses_bad_input(arguments):
    with pytest.raises(MeasurementError):
        resistive.offset_output(*arguments)


def test_stack_conductance_refuses_missing_gm():
    with pytest.raises(MeasurementError):
        resistive.stack_conductance(0.0, 0.2e-3, 0.3e-3, 2e-3, 0.4e-3, 0.1e-3)
