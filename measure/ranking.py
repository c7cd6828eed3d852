import math

from measure.errors import MeasurementError


class Tie(MeasurementError):
    """Two nodes whose offsets are too close in magnitude to be ordered."""


def _checked(figures, what):
    if not figures:
        raise MeasurementError(f"no {what} to order")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) \
                or not math.isfinite(value):
            raise MeasurementError(f"node {name} has {what} {value!r}")


def magnitude_order(figures, uncertainty=None):
    """Node names from the largest magnitude of offset to the smallest.

    uncertainty maps each node to how far its figure may lie from the true
    value, and None makes every figure exact. Two nodes whose magnitudes differ
    by no more than the sum of their uncertainties cannot be ordered. Such a tie,
    an exact one included, leaves the order undecided and raises Tie.
    """
    _checked(figures, "offset")
    if uncertainty is None:
        uncertainty = {name: 0.0 for name in figures}
    if set(uncertainty) != set(figures):
        raise MeasurementError(
            f"uncertainty given for {sorted(uncertainty)}, figures for {sorted(figures)}")
    _checked(uncertainty, "uncertainty")
    if any(value < 0 for value in uncertainty.values()):
        raise MeasurementError(f"negative uncertainty in {uncertainty}")

    # largest first
    order = sorted(figures, key=lambda name: abs(figures[name]), reverse=True)

    # neighbours far enough apart
    for larger, smaller in zip(order, order[1:]):
        gap = abs(figures[larger]) - abs(figures[smaller])
        if gap <= uncertainty[larger] + uncertainty[smaller]:
            raise Tie(f"nodes {larger} ({figures[larger]:g}) and {smaller} "
                      f"({figures[smaller]:g}) differ by {gap:g}, no more than their "
                      f"uncertainties {uncertainty[larger]:g} and {uncertainty[smaller]:g}")
    return order


def rank_match(model, transistors, uncertainty):
    """1 when the model orders the nodes by magnitude as the transistors do, else 0.

    uncertainty belongs to the transistors' figures. The model's are exact, so
    only equal model magnitudes tie. A tie on either side raises Tie.
    """
    if set(model) != set(transistors):
        missing = sorted(set(model) ^ set(transistors))
        raise MeasurementError(f"nodes {', '.join(missing)} lack a model or transistor figure")
    model_order = magnitude_order(model)
    transistor_order = magnitude_order(transistors, uncertainty)
    return 1 if model_order == transistor_order else 0
