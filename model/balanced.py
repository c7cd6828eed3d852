"""Balanced-mode offsets after J. He, D. Chen and R. Geiger, "Detailed Analyses in
Prediction of Capacitive-Mismatch-Induced Offset in Dynamic Comparators", Section II,
equation 8, and Section III, equations 20 and 21.

Capacitances are in farads, gm2 in siemens, slopes in V/s and offsets in volts.
"""
import math

from measure.errors import MeasurementError


def _finite(**values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} = {value} is not finite")


def _positive(**values):
    _finite(**values)
    for name, value in values.items():
        if not value > 0:
            raise MeasurementError(f"{name} = {value} must be positive")


def offset_output(c_db1, c_gd1, c_gd2, c_bs5, c_gs5, gm2, delta_c, slope_out):
    """Offset for delta_c at the output node C, equation 20."""
    _finite(c_db1=c_db1, c_gd1=c_gd1, c_gd2=c_gd2, c_bs5=c_bs5,
            delta_c=delta_c, slope_out=slope_out)
    _positive(c_gs5=c_gs5, gm2=gm2)
    if min(c_db1, c_gd1, c_gd2, c_bs5) < 0:
        raise MeasurementError("negative device capacitance")
    c_sum = c_db1 + c_gd1 + c_gd2 + c_bs5 + c_gs5
    return c_sum / (c_gs5 * gm2) * delta_c * abs(slope_out)


def offset_node_a(gm2, delta_c, slope_a):
    """Offset for delta_c at node A, equation 21."""
    _finite(delta_c=delta_c, slope_a=slope_a)
    _positive(gm2=gm2)
    return delta_c / gm2 * abs(slope_a)


def offset_node_b(gm2, delta_c, slope_b):
    """Offset for delta_c at node B, equation 21."""
    _finite(delta_c=delta_c, slope_b=slope_b)
    _positive(gm2=gm2)
    return delta_c / gm2 * abs(slope_b)


def offset_node_d():
    """Offset for a load at node D, equation 21.

    The held outputs move only after the decision, so they draw no unbalanced
    current while the comparator is balanced.
    """
    return 0.0


def sensitivity_mv_per_ff(offset_v, delta_c):
    """Offset per unit of imbalance, in mV/fF."""
    _finite(offset_v=offset_v, delta_c=delta_c)
    if delta_c == 0:
        raise MeasurementError("delta_c is zero")
    return (offset_v * 1e3) / (delta_c * 1e15)


def error_pct(model, transistors):
    """Model error against the transistors' figure, in percent."""
    _finite(model=model, transistors=transistors)
    if transistors == 0:
        raise MeasurementError("transistors' figure is zero")
    return 100 * abs(model - transistors) / abs(transistors)
