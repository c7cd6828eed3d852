"""Balanced-mode offset for an output imbalance when node A is resistive.

Equation 20 of J. He, D. Chen and R. Geiger, "Detailed Analyses in Prediction of
Capacitive-Mismatch-Induced Offset in Dynamic Comparators", couples the outputs to
node A through Cgs5 alone. With a triode quad the time constant of node A is a few
picoseconds, far shorter than the slope window, so the same differential KCL at
nodes A and B is solved with conductances in place of capacitances. The outputs
stay balanced, so the extra current delta_c dVout/dt must come from the branch
currents, and the quad's Gm2 Vos divides between its own conductance G_A and the
conductance g_up of the M5 and M7 stack seen from node A.
"""
from model.balanced import _finite, _positive


def stack_conductance(gm5, gmbs5, gds5, gm7, gmbs7, gds7):
    """Conductance into the source of M5 with M7 above it and both gates fixed."""
    _positive(gm5=gm5, gm7=gm7)
    _finite(gmbs5=gmbs5, gds5=gds5, gmbs7=gmbs7, gds7=gds7)
    g5 = gm5 + gmbs5 + gds5
    g7 = gm7 + gmbs7 + gds7
    return g7 * g5 / (g7 + gds5)


def offset_output(g_a, g_up, gm2, delta_c, slope_out):
    """Offset for delta_c at the output node C with node A resistive."""
    _finite(delta_c=delta_c, slope_out=slope_out)
    _positive(g_a=g_a, g_up=g_up, gm2=gm2)
    return delta_c * abs(slope_out) * (g_a + g_up) / (gm2 * g_up)
