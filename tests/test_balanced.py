import math

import pytest

from model.balanced import (error_pct, offset_node_a, offset_node_b, offset_node_d,
                            offset_output, sensitivity_mv_per_ff)
from measure.errors import MeasurementError

FF = 1e-15
# Worked by hand. Cdb1 10 fF, Cgd1 20 fF, Cgd2 25 fF, Cbs5 3 fF and Cgs5 5 fF sum to
# 63 fF, so Csum/Cgs5 = 12.6. With Gm2 = 100 uS, 2 fF and 1 V/ns at the output,
# equation 20 gives 12.6 x 2e-15 x 1e9 / 1e-4 = 0.252 V.
C_DB1, C_GD1, C_GD2, C_BS5, C_GS5 = 10 * FF, 20 * FF, 25 * FF, 3 * FF, 5 * FF
GM2 = 100e-6
DELTA_C = 2 * FF
SLOPE = 1e9


def test_output_known_answer():
    offset = offset_output(C_DB1, C_GD1, C_GD2, C_BS5, C_GS5, GM2, DELTA_C, SLOPE)
    assert offset == pytest.approx(0.252, rel=1e-9)


def test_output_falling_slope_gives_same_offset():
    offset = offset_output(C_DB1, C_GD1, C_GD2, C_BS5, C_GS5, GM2, DELTA_C, -SLOPE)
    assert offset == pytest.approx(0.252, rel=1e-9)


def test_output_keeps_sign_of_imbalance():
    offset = offset_output(C_DB1, C_GD1, C_GD2, C_BS5, C_GS5, GM2, -DELTA_C, SLOPE)
    assert offset == pytest.approx(-0.252, rel=1e-9)


@pytest.mark.parametrize("swap, expected", [
    # Cgs5 exchanged with each summed capacitance: 63/10, 63/20, 63/25 and 63/3
    ("c_db1", 6.3 * 0.02),
    ("c_gd1", 3.15 * 0.02),
    ("c_gd2", 2.52 * 0.02),
    ("c_bs5", 21.0 * 0.02),
])
def test_output_cgs5_swapped(swap, expected):
    values = dict(c_db1=C_DB1, c_gd1=C_GD1, c_gd2=C_GD2, c_bs5=C_BS5, c_gs5=C_GS5)
    values[swap], values["c_gs5"] = values["c_gs5"], values[swap]
    offset = offset_output(**values, gm2=GM2, delta_c=DELTA_C, slope_out=SLOPE)
    assert offset == pytest.approx(expected, rel=1e-9)
    assert not offset == pytest.approx(0.252, rel=0.01)


def test_output_scales_with_each_input():
    base = offset_output(C_DB1, C_GD1, C_GD2, C_BS5, C_GS5, GM2, DELTA_C, SLOPE)
    # doubling Gm2 halves it, doubling delta_c or the slope doubles it
    assert offset_output(C_DB1, C_GD1, C_GD2, C_BS5, C_GS5, 2 * GM2, DELTA_C, SLOPE) == \
        pytest.approx(base / 2)
    assert offset_output(C_DB1, C_GD1, C_GD2, C_BS5, C_GS5, GM2, 2 * DELTA_C, SLOPE) == \
        pytest.approx(2 * base)
    assert offset_output(C_DB1, C_GD1, C_GD2, C_BS5, C_GS5, GM2, DELTA_C, 2 * SLOPE) == \
        pytest.approx(2 * base)
    # 1 fF more on Cdb1 adds 1/5 of 0.02 V
    assert offset_output(C_DB1 + FF, C_GD1, C_GD2, C_BS5, C_GS5, GM2, DELTA_C, SLOPE) == \
        pytest.approx(0.252 + 0.004)


@pytest.mark.parametrize("bad", [
    dict(c_gs5=0.0), dict(gm2=0.0), dict(gm2=-1e-4), dict(c_db1=-FF),
    dict(slope_out=math.nan), dict(delta_c=math.inf),
])
def test_output_bad_input(bad):
    values = dict(c_db1=C_DB1, c_gd1=C_GD1, c_gd2=C_GD2, c_bs5=C_BS5, c_gs5=C_GS5,
                  gm2=GM2, delta_c=DELTA_C, slope_out=SLOPE)
    values.update(bad)
    with pytest.raises(MeasurementError):
        offset_output(**values)


def test_node_a_known_answer():
    # 2 fF x 0.5 V/ns / 100 uS = 10 mV, and the slope's sign drops out
    assert offset_node_a(GM2, DELTA_C, 0.5e9) == pytest.approx(10e-3, rel=1e-9)
    assert offset_node_a(GM2, DELTA_C, -0.5e9) == pytest.approx(10e-3, rel=1e-9)
    assert offset_node_a(50e-6, DELTA_C, 0.5e9) == pytest.approx(20e-3, rel=1e-9)


def test_node_b_known_answer():
    # 2 fF x 3 V/ns / 200 uS = 30 mV
    assert offset_node_b(200e-6, DELTA_C, 3e9) == pytest.approx(30e-3, rel=1e-9)
    assert offset_node_b(200e-6, -DELTA_C, -3e9) == pytest.approx(-30e-3, rel=1e-9)


@pytest.mark.parametrize("function", [offset_node_a, offset_node_b])
def test_node_bad_input(function):
    with pytest.raises(MeasurementError):
        function(0.0, DELTA_C, SLOPE)
    with pytest.raises(MeasurementError):
        function(GM2, DELTA_C, math.nan)


def test_node_d_is_zero():
    assert offset_node_d() == 0.0


def test_sensitivity():
    # 0.252 V for 2 fF is 126 mV/fF, 10 mV for 2 fF is 5 mV/fF
    assert sensitivity_mv_per_ff(0.252, 2 * FF) == pytest.approx(126.0)
    assert sensitivity_mv_per_ff(10e-3, 2 * FF) == pytest.approx(5.0)
    assert sensitivity_mv_per_ff(-10e-3, -2 * FF) == pytest.approx(5.0)


def test_sensitivity_bad_input():
    with pytest.raises(MeasurementError):
        sensitivity_mv_per_ff(10e-3, 0.0)
    with pytest.raises(MeasurementError):
        sensitivity_mv_per_ff(math.nan, 2 * FF)


def test_error_pct_in_both_orders():
    # 0.252 against 0.2 is 26%, 0.2 against 0.252 is 20.6%
    assert error_pct(0.252, 0.2) == pytest.approx(26.0)
    assert error_pct(0.2, 0.252) == pytest.approx(100 * 0.052 / 0.252)
    assert error_pct(-0.15, -0.2) == pytest.approx(25.0)


def test_error_pct_bad_input():
    with pytest.raises(MeasurementError):
        error_pct(0.1, 0.0)
    with pytest.raises(MeasurementError):
        error_pct(math.nan, 0.2)
    with pytest.raises(MeasurementError):
        error_pct(0.1, math.inf)
