import numpy as np

from measure.errors import MeasurementError
from measure.waveforms import checked


def crossings(t, v, level, edge):
    """Times of every crossing of level in direction edge, by linear interpolation."""
    t, v = checked(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is 'rise' or 'fall', not {edge!r}")
    if not np.isfinite(level):
        raise MeasurementError(f"level {level} is not finite")

    # segments that cross
    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before > level) & (after <= level))

    # interpolate
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def crossing(t, v, level, edge, start=None, stop=None):
    """Time of the first crossing of level in direction edge within [start, stop]."""
    times = crossings(t, v, level, edge)
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    if len(times) == 0:
        after = "" if start is None else f" after {start:g} s"
        before = "" if stop is None else f" before {stop:g} s"
        raise MeasurementError(f"no {edge} through {level:g} V{after}{before}")
    return float(times[0])


def slope_instant(t, latch, vdd, start=None):
    """The fixed slope instant, latch rising through 0.9 vdd."""
    return crossing(t, latch, 0.9 * vdd, "rise", start=start)


def average_slope(t, v, t0, window=50e-12):
    """Slope of v averaged over window from t0, in V/s."""
    t, v = checked(t, v)
    if not window > 0:
        raise ValueError(f"window {window} is not positive")
    if not (t[0] <= t0 and t0 + window <= t[-1]):
        raise MeasurementError(
            f"slope window {t0:g} to {t0 + window:g} s leaves the data "
            f"({t[0]:g} to {t[-1]:g} s)")
    v0, v1 = np.interp([t0, t0 + window], t, v)
    return float((v1 - v0) / window)


def slopes_at(t, v, instants, step):
    """Slope of v at each instant, a central difference over step, in V/s."""
    t, v = checked(t, v)
    instants = np.asarray(instants, dtype=float)
    if not step > 0:
        raise ValueError(f"step {step} is not positive")
    if instants.ndim != 1 or len(instants) == 0 or not np.all(np.isfinite(instants)):
        raise MeasurementError("instants must be a non-empty list of finite times")
    if instants.min() - step / 2 < t[0] or instants.max() + step / 2 > t[-1]:
        raise MeasurementError(f"instants {instants.min():g} to {instants.max():g} s "
                               f"leave the data ({t[0]:g} to {t[-1]:g} s)")
    after = np.interp(instants + step / 2, t, v)
    before = np.interp(instants - step / 2, t, v)
    return (after - before) / step


def peak(t, v, start, stop):
    """Time of the highest sample of v within [start, stop]."""
    t, v = checked(t, v)
    inside = np.flatnonzero((t >= start) & (t <= stop))
    if len(inside) == 0:
        raise MeasurementError(f"no sample between {start:g} and {stop:g} s")
    return float(t[inside[np.argmax(v[inside])]])
