import math

import numpy as np

from measure.errors import MeasurementError
from measure.waveforms import checked


def expected_decisions(levels, threshold):
    """Decision a slice must hold for each input level, True above threshold."""
    levels = np.asarray(levels, dtype=float)
    if not (np.all(np.isfinite(levels)) and np.isfinite(threshold)):
        raise MeasurementError("NaN or infinite level or threshold")
    if np.any(levels == threshold):
        raise MeasurementError(f"a level sits on the threshold {threshold:g}")
    return [bool(level > threshold) for level in levels]


def period_verdicts(t, q, edges, expected, prior, vdd,
                    window=2.0e-9, read_before=0.25e-9):
    """Verdict of each clock period on the held output q, True when correct.

    Period k runs from edges[k] to the next edge. When expected[k] differs from
    the decision before it, q crosses vdd/2 once in that direction within window
    of edges[k], otherwise not at all. Read at read_before ahead of the period's
    end, q lies on the expected side of vdd/2.
    """
    t, q = checked(t, q)
    edges = np.asarray(edges, dtype=float)
    half = vdd / 2

    # input checks
    if not 0 < vdd < math.inf:
        raise ValueError(f"vdd {vdd} is not a supply")
    if edges.ndim != 1 or len(edges) < 2:
        raise MeasurementError("need at least two clock edges")
    if len(expected) != len(edges):
        raise MeasurementError(
            f"{len(expected)} expected decisions against {len(edges)} edges")
    if not all(isinstance(x, (bool, np.bool_)) for x in [*expected, prior]):
        raise MeasurementError("expected and prior decisions must be booleans")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("NaN or infinite clock edge")
    spacing = np.diff(edges)
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    # Edges measured from a clock waveform carry interpolation error, so 1% is allowed.
    if not period > 0 or np.any(np.abs(spacing - period) > 0.01 * period):
        raise MeasurementError("clock edges are not equally spaced")
    ends = np.append(edges[1:], edges[-1] + period)
    # A run stopped at the end of the last period may fall short of it by rounding.
    if edges[0] < t[0] or ends[-1] > t[-1] + 1e-6 * period:
        raise MeasurementError(
            f"periods {edges[0]:g} to {ends[-1]:g} s leave the waveform "
            f"({t[0]:g} to {t[-1]:g} s)")
    if not 0 < window < period - read_before or not 0 < read_before < period:
        raise ValueError(f"window {window:g} s and read {read_before:g} s "
                         f"before the end do not fit a {period:g} s period")

    # crossings of vdd/2
    high = q > half
    index = np.flatnonzero(high[1:] != high[:-1])
    fraction = (half - q[index]) / (q[index + 1] - q[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    rising = high[index + 1]

    # late reads
    late = np.interp(ends - read_before, t, q) > half

    # periods
    verdicts = []
    before = bool(prior)
    for k, (start, end) in enumerate(zip(edges, ends)):
        want = bool(expected[k])
        inside = (times >= start) & (times < end)
        if want != before:
            # One crossing the wrong way also fails the late read, so the
            # direction test never fails alone.
            moved = (np.count_nonzero(inside) == 1
                     and times[inside][0] - start <= window
                     and rising[inside][0] == want)
        else:
            moved = not np.any(inside)
        verdicts.append(bool(moved and late[k] == want))
        before = want
    return verdicts


def count_correct(t, q, edges, expected, prior, vdd,
                  window=2.0e-9, read_before=0.25e-9):
    """Number of clock periods in which q holds its decision correctly."""
    return sum(period_verdicts(t, q, edges, expected, prior, vdd,
                               window=window, read_before=read_before))
