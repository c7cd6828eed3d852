"""Threshold of each slice from its error terms, and long PAM4 symbol-error records.

The offset of a dynamic comparator comes from static mismatch and from capacitive
mismatch at its internal nodes, and both are input-referred along the linearised
balanced trajectory, so the terms add (J. He, D. Chen and R. Geiger, "Detailed
Analyses in Prediction of Capacitive-Mismatch-Induced Offset in Dynamic
Comparators", Sections I and II.A). Offsets, levels and thresholds are in mV,
capacitance in fF, supply in V, times in seconds.
"""
import math
import numbers

import numpy as np

from measure.errors import MeasurementError

NODES = ("a", "b", "c", "d")


def _finite(**values):
    for name, value in values.items():
        if not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MeasurementError(f"{name} = {value!r} is not a finite number")


def static_offset_at_worse_sign(mean_mv, sigma_mv, spread=3.0):
    """A slice's static offset at its mean plus spread sigmas, on the side of the mean.

    Every threshold lies midway between two levels, so the larger magnitude is the
    worse side. A mean of zero is taken as positive.
    """
    _finite(mean_mv=mean_mv, sigma_mv=sigma_mv, spread=spread)
    if sigma_mv < 0 or spread < 0:
        raise MeasurementError("a sigma or spread is negative")
    return math.copysign(abs(mean_mv) + spread * sigma_mv, mean_mv if mean_mv else 1.0)


def node_sensitivity_mv_per_ff(model_mv, transistors_mv, delta_c_ff=2.0):
    """Offset per fF at one node, the larger of the model's and the transistors' figure.

    Offset is linear in the imbalance, Section III after equation 20.
    """
    _finite(model_mv=model_mv, transistors_mv=transistors_mv, delta_c_ff=delta_c_ff)
    if not delta_c_ff > 0:
        raise MeasurementError(f"imbalance of {delta_c_ff} fF is not positive")
    return max(abs(model_mv), abs(transistors_mv)) / delta_c_ff


def capacitive_offset(sensitivities_mv_per_ff, imbalances_ff):
    """Magnitude of the offset from the imbalance at nodes A to D, Section III, equations 20 and 21.

    Each node's offset is its sensitivity times its imbalance. The equations give
    magnitudes, and an offset run on the extracted bank already holds the drawn
    imbalance in its mean, so the nodes are added at the same sign, which errs high.
    """
    total = 0.0
    for node in NODES:
        if node not in sensitivities_mv_per_ff or node not in imbalances_ff:
            raise MeasurementError(f"no sensitivity or imbalance at node {node.upper()}")
        sensitivity, imbalance = sensitivities_mv_per_ff[node], imbalances_ff[node]
        _finite(sensitivity=sensitivity, imbalance=imbalance)
        total += abs(sensitivity * imbalance)
    return total


def supply_sensitivity_mv_per_v(band_edge_moves_mv, amplitude_v):
    """Threshold move per volt of supply ripple amplitude, from the band edges' largest move."""
    if not band_edge_moves_mv:
        raise MeasurementError("no band-edge moves")
    for move in band_edge_moves_mv:
        _finite(move=move)
    _finite(amplitude_v=amplitude_v)
    if not amplitude_v > 0:
        raise MeasurementError(f"ripple amplitude {amplitude_v} V is not positive")
    return max(abs(move) for move in band_edge_moves_mv) / amplitude_v


def supply_offset(sensitivity_mv_per_v, amplitude_v, phase):
    """Threshold move at a phase of a sinusoidal supply ripple."""
    return sensitivity_mv_per_v * amplitude_v * np.sin(phase)


def systematic_shift(static_mv, capacitive_mv):
    """Threshold shift of the static and capacitive terms, the latter on the static side."""
    _finite(static_mv=static_mv, capacitive_mv=capacitive_mv)
    if capacitive_mv < 0:
        raise MeasurementError("the capacitive term is a magnitude")
    return static_mv + math.copysign(capacitive_mv, static_mv if static_mv else 1.0)


def decision_input(previous_mv, level_mv, edge, period):
    """Input at the clock edge, the centre of the symbol, after a linear edge from the previous level."""
    _finite(edge=edge, period=period)
    if not (edge > 0 and period > 0):
        raise MeasurementError("edge and period must be positive")
    reached = min(1.0, (period / 2) / edge)
    return np.asarray(previous_mv) + (np.asarray(level_mv) - np.asarray(previous_mv)) * reached


def wrong_decisions(inputs_mv, noise_mv, threshold_mv, nominal_mv):
    """Count of decisions of input plus noise against the threshold that differ from the input's side of nominal."""
    decided = np.asarray(inputs_mv) + np.asarray(noise_mv) > threshold_mv
    intended = np.asarray(inputs_mv) > nominal_mv
    return int(np.count_nonzero(decided != intended))


def decision_margin(levels_mv, nominal_mv, shift_mv):
    """Smallest distance from a level to the threshold moved by shift_mv at its worse sign."""
    if not levels_mv:
        raise MeasurementError("no levels")
    distances = [abs(level - nominal_mv) for level in levels_mv]
    return min(distances) - abs(shift_mv)


def symbol_record(count, seed, levels_mv, edge, period, start, slices, noise_mv,
                  ripple_amplitude, ripple_frequency):
    """Wrong decisions of each slice over count random PAM4 symbols.

    slices maps a name to (nominal in mV, systematic shift in mV, supply
    sensitivity in mV/V). The clock samples the middle of each symbol, and each
    slice draws its own noise, one Gaussian value a decision with noise_mv rms.
    """
    if count < 1 or int(count) != count:
        raise MeasurementError(f"{count} is not a symbol count")
    _finite(noise_mv=noise_mv, ripple_amplitude=ripple_amplitude,
            ripple_frequency=ripple_frequency, start=start)
    if not noise_mv >= 0:
        raise MeasurementError("noise is negative")
    generator = np.random.default_rng(seed)

    # symbols, and the one before the first
    symbols = generator.integers(0, len(levels_mv), count + 1)
    values = np.asarray(levels_mv, dtype=float)[symbols]
    inputs = decision_input(values[:-1], values[1:], edge, period)
    instants = start + (np.arange(1, count + 1) + 0.5) * period
    phases = 2 * np.pi * ripple_frequency * instants

    # decisions
    errors = {}
    for name, (nominal, shift, supply) in slices.items():
        _finite(nominal=nominal, shift=shift, supply=supply)
        noise = generator.normal(0.0, noise_mv, count)
        threshold = nominal + shift + supply_offset(supply, ripple_amplitude, phases)
        errors[name] = wrong_decisions(inputs, noise, threshold, nominal)
    return errors
