"""Balanced-mode offsets for an output imbalance, read along the balanced trajectory.

J. He, D. Chen and R. Geiger, "Detailed Analyses in Prediction of
Capacitive-Mismatch-Induced Offset in Dynamic Comparators", Section II, linearise
the comparator along its balanced trajectory and read every quantity at one
instant, the latch reaching vdd. The forms below keep that linearisation and
differ in where along the trajectory the balance between the input's current
and the extra load current is struck.

Conductances are in siemens, capacitances in farads, times in seconds, slopes
in V/s and offsets in volts.
"""
import numpy as np

from model.balanced import _finite, _positive
from measure.errors import MeasurementError


def branch_transconductances(gm2, g_quad, gm5, gmbs5, gds5, gm7, gmbs7, gds7):
    """Small-signal branch current per volt at the quad gate, the M5 gate and the output.

    The branch is the quad (conductance g_quad from node A to vss, gm2 for one
    input device), M5 from node A to node B and the switch M7 from node B to the
    output, with its gate held. Nodes A and B settle in picoseconds, so their
    KCL is solved without capacitance. Returns (g_input, g_gate, g_output).
    """
    _positive(gm2=gm2, g_quad=g_quad, gm5=gm5, gm7=gm7)
    _finite(gmbs5=gmbs5, gds5=gds5, gmbs7=gmbs7, gds7=gds7)
    g5 = gm5 + gmbs5 + gds5
    g7 = gm7 + gmbs7 + gds7
    divisor = 1 + g5 / g_quad + gds5 / g7
    return g5 / g_quad * gm2 / divisor, gm5 / divisor, gds5 * gds7 / (g7 * divisor)


def branch_shares(g_quad, gm5, gmbs5, gds5, gm7, gmbs7, gds7):
    """Share of a current drawn at node A, and at node B, that the branch takes from the output.

    A current drawn at node A acts as the quad's own current does. One drawn at
    node B comes mostly through M7, since M5 above the quad is a high impedance
    from its drain. Returns (share_a, share_b).
    """
    _positive(g_quad=g_quad, gm5=gm5, gm7=gm7)
    _finite(gmbs5=gmbs5, gds5=gds5, gmbs7=gmbs7, gds7=gds7)
    g5 = gm5 + gmbs5 + gds5
    g7 = gm7 + gmbs7 + gds7
    share_a = g5 / g_quad / (1 + g5 / g_quad + gds5 / g7)
    if gds5 <= 0:
        return share_a, 1.0
    through = g7 * (1 + g5 / g_quad) / gds5
    return share_a, through / (1 + through)


def offset_at_instant(delta_c, slope_out, g_input):
    """Offset where delta_c dVout/dt equals the input's branch current at one instant.

    Equation 8 of Section II with Gm2 taken through the branch.
    """
    _finite(delta_c=delta_c, slope_out=slope_out)
    _positive(g_input=g_input)
    return delta_c * abs(slope_out) / g_input


def offset_over_window(delta_c, fall, input_charge):
    """Offset where the extra load charge over a window equals the input's.

    fall is the outputs' drop over the window and input_charge the integral of
    g_input over it, in A s/V.
    """
    _finite(delta_c=delta_c, fall=fall)
    _positive(input_charge=input_charge)
    return delta_c * abs(fall) / input_charge


def regeneration_rate(gm10, g_gate, gds10, g_output, g_reset, capacitance):
    """Growth rate of the outputs' difference, in 1/s.

    The PMOS pair and the M5 gates feed the difference back, while the PMOS drain,
    the branch seen from the output and the reset switch bleed it away.
    """
    _finite(gm10=gm10, g_gate=g_gate, gds10=gds10, g_output=g_output, g_reset=g_reset)
    _positive(capacitance=capacitance)
    return (gm10 + g_gate - gds10 - g_output - g_reset) / capacitance


def regeneration_weight(t, rate):
    """Weight of a current at time t in the decision, exp(-integral of rate) from t[0]."""
    t, rate = np.asarray(t, dtype=float), np.asarray(rate, dtype=float)
    if t.ndim != 1 or len(t) < 2 or rate.shape != t.shape:
        raise MeasurementError("rate needs one value at each of two or more instants")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(rate))):
        raise MeasurementError("NaN or infinite time or rate")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")
    growth = np.concatenate([[0.0], np.cumsum(np.diff(t) * (rate[1:] + rate[:-1]) / 2)])
    return np.exp(-(growth - growth.min()))


def offset_weighted(t, slope_out, g_input, weight, delta_c):
    """Offset where the regeneration-weighted load and input charges balance.

    With vd the outputs' difference, C dvd/dt = rate C vd + g_input Vos
    - delta_c dVout/dt along the trajectory, and the decision is the sign of
    the integral of weight times the drive. delta_c is one value or one an
    instant, for a load whose capacitance moves with its bias.
    """
    t = np.asarray(t, dtype=float)
    delta_c = np.broadcast_to(np.asarray(delta_c, dtype=float), t.shape) \
        if np.ndim(delta_c) == 0 else np.asarray(delta_c, dtype=float)
    values = [np.asarray(x, dtype=float) for x in (slope_out, g_input, weight, delta_c)]
    if any(x.shape != t.shape for x in values) or len(t) < 2:
        raise MeasurementError(
            "slope, g_input, weight and delta_c need one value at each instant")
    if not all(np.all(np.isfinite(x)) for x in [t, *values]):
        raise MeasurementError("NaN or infinite value along the trajectory")
    slope_out, g_input, weight, delta_c = values
    if np.any(g_input <= 0) or np.any(weight < 0):
        raise MeasurementError("g_input must be positive and the weight not negative")
    load = np.trapezoid(weight * delta_c * -slope_out, t)
    drive = np.trapezoid(weight * g_input, t)
    if not drive > 0:
        raise MeasurementError("the weighted input charge is zero")
    return load / drive


def output_capacitance(into_output, slope_out):
    """Capacitance of one output from its KCL, C dVout/dt = current into it.

    Least squares over the instants given.
    """
    into_output = np.asarray(into_output, dtype=float)
    slope_out = np.asarray(slope_out, dtype=float)
    if into_output.shape != slope_out.shape or into_output.ndim != 1 or len(into_output) < 3:
        raise MeasurementError("need a current and a slope at three or more instants")
    if not (np.all(np.isfinite(into_output)) and np.all(np.isfinite(slope_out))):
        raise MeasurementError("NaN or infinite current or slope")
    capacitance = float(np.dot(into_output, slope_out) / np.dot(slope_out, slope_out))
    if not capacitance > 0:
        raise MeasurementError(f"output capacitance {capacitance:g} F is not positive")
    return capacitance
