import numpy as np
import pytest

from measure.edges import average_slope, crossing, crossings, peak, slope_instant, slopes_at
from measure.errors import MeasurementError

VDD = 1.8


def test_rise_interpolated():
    # 0.5 V at 1 ns to 1.5 V at 2 ns crosses 0.9 V at 1.4 ns
    assert crossing([0, 1e-9, 2e-9], [0.5, 0.5, 1.5], 0.9, "rise") == pytest.approx(1.4e-9)


def test_fall_interpolated():
    # 1.8 V at 1 ns to 0 V at 3 ns crosses 0.45 V at 2.5 ns
    assert crossing([0, 1e-9, 3e-9], [1.8, 1.8, 0], 0.45, "fall") == pytest.approx(2.5e-9)


def test_edge_direction_kept():
    t = [0, 1e-9, 2e-9, 3e-9]
    v = [1.8, 0.0, 0.0, 1.8]
    assert crossing(t, v, 0.9, "fall") == pytest.approx(0.5e-9)
    assert crossing(t, v, 0.9, "rise") == pytest.approx(2.5e-9)


def test_first_of_two_in_both_orders():
    # a slow rise and a fast rise, each first in turn
    t = np.arange(9) * 1e-9
    slow_then_fast = [0, 0.6, 1.2, 1.8, 0, 0, 1.8, 1.8, 1.8]
    fast_then_slow = [0, 1.8, 1.8, 0, 0, 0.6, 1.2, 1.8, 1.8]
    assert crossing(t, slow_then_fast, 0.9, "rise") == pytest.approx(1.5e-9)
    assert crossing(t, fast_then_slow, 0.9, "rise") == pytest.approx(0.5e-9)


def test_start_and_stop():
    t = np.arange(7) * 1e-9
    v = [0, 1.8, 0, 1.8, 0, 1.8, 0]
    assert crossing(t, v, 0.9, "rise", start=1e-9) == pytest.approx(2.5e-9)
    assert crossing(t, v, 0.9, "rise", start=3e-9) == pytest.approx(4.5e-9)
    assert crossing(t, v, 0.9, "fall", start=1e-9, stop=2e-9) == pytest.approx(1.5e-9)
    with pytest.raises(MeasurementError):
        crossing(t, v, 0.9, "rise", start=0.6e-9, stop=2.4e-9)


def test_no_crossing():
    with pytest.raises(MeasurementError, match="no rise"):
        crossing([0, 1e-9], [0, 0.8], 0.9, "rise")


def test_bad_edge_name():
    with pytest.raises(ValueError):
        crossing([0, 1e-9], [0, 1.8], 0.9, "up")


@pytest.mark.parametrize("t, v", [
    ([0, 1e-9, 2e-9], [0, 1.8]),
    ([0, 1e-9, 2e-9], [0, np.nan, 1.8]),
    ([0, 2e-9, 1e-9], [0, 1.8, 1.8]),
    ([0], [0]),
])
def test_garbled_waveform(t, v):
    with pytest.raises(MeasurementError):
        crossing(t, v, 0.9, "rise")


def test_all_crossings():
    t = np.arange(5) * 1e-9
    assert crossings(t, [0, 1.8, 0, 1.8, 0], 0.9, "rise") == pytest.approx([0.5e-9, 2.5e-9])


def test_slope_instant_at_90_percent():
    # latch ramps 0 to 1.8 V from 1 ns to 1.2 ns, 90% at 1.18 ns
    t = [0, 1e-9, 1.2e-9, 3e-9]
    latch = [0, 0, 1.8, 1.8]
    assert slope_instant(t, latch, VDD) == pytest.approx(1.18e-9)
    # the level follows vdd
    assert slope_instant(t, [0, 0, 1.62, 1.62], 1.62) == pytest.approx(1.18e-9)


def test_slope_instant_first_pulse_in_both_orders():
    # a 100 ps and a 300 ps rise, each first in turn
    t = [0, 1e-9, 1.1e-9, 2e-9, 2.1e-9, 3e-9, 3.3e-9, 4e-9]
    fast_first = [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8]
    t_slow = [0, 1e-9, 1.3e-9, 2e-9, 2.1e-9, 3e-9, 3.1e-9, 4e-9]
    assert slope_instant(t, fast_first, VDD) == pytest.approx(1.09e-9)
    assert slope_instant(t_slow, fast_first, VDD) == pytest.approx(1.27e-9)
    assert slope_instant(t, fast_first, VDD, start=2e-9) == pytest.approx(3.27e-9)
    assert slope_instant(t_slow, fast_first, VDD, start=2e-9) == pytest.approx(3.09e-9)


def test_slope_instant_missing():
    with pytest.raises(MeasurementError):
        slope_instant([0, 1e-9], [0, 1.5], VDD)


def test_average_slope_known():
    # 2 V/ns ramp with a kink: slope over 50 ps from 0.99 ns mixes both parts
    t = [0, 1e-9, 2e-9]
    v = [0, 2.0, 2.5]
    assert average_slope(t, v, 0.5e-9) == pytest.approx(2e9)
    assert average_slope(t, v, 1.2e-9) == pytest.approx(0.5e9)
    # 10 ps at 2 V/ns and 40 ps at 0.5 V/ns, over 50 ps
    assert average_slope(t, v, 0.99e-9) == pytest.approx((0.02 + 0.02) / 50e-12)


def test_average_slope_sign_and_window():
    t = [0, 1e-9]
    assert average_slope(t, [1.8, 0.8], 0.2e-9) == pytest.approx(-1e9)
    assert average_slope(t, [0, 1.0], 0.2e-9, window=100e-12) == pytest.approx(1e9)


@pytest.mark.parametrize("t0", [-1e-12, 0.96e-9])
def test_average_slope_leaves_data(t0):
    with pytest.raises(MeasurementError, match="leaves"):
        average_slope([0, 1e-9], [0, 1], t0)


def test_slopes_at_ramp_and_sign():
    t = np.linspace(0, 1e-9, 101)
    rising = 2e9 * t
    assert slopes_at(t, rising, [0.2e-9, 0.5e-9], 20e-12) == pytest.approx([2e9, 2e9])
    assert slopes_at(t, -rising, [0.5e-9], 20e-12) == pytest.approx([-2e9])


def test_slopes_at_follows_a_curve():
    # v = t^2 has slope 2t, so a factor of two or a shifted instant shows
    t = np.linspace(0, 1.0, 1001)
    assert slopes_at(t, t ** 2, [0.25, 0.75], 0.01) == pytest.approx([0.5, 1.5], rel=1e-3)


def test_slopes_at_outside_data():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        slopes_at(t, t, [0.995e-9], 20e-12)
    with pytest.raises(MeasurementError):
        slopes_at(t, t, [], 20e-12)
    with pytest.raises(ValueError):
        slopes_at(t, t, [0.5e-9], 0.0)


def test_peak_in_both_orders():
    t = np.arange(6) * 1e-12
    v = np.array([0.0, 1.0, 3.0, 2.0, 5.0, 0.0])
    assert peak(t, v, 0, 3e-12) == 2e-12
    assert peak(t, v[::-1], 2e-12, 5e-12) == 3e-12
    assert peak(t, v, 0, 5e-12) == 4e-12


def test_peak_empty_window():
    t = np.arange(6) * 1e-12
    with pytest.raises(MeasurementError):
        peak(t, t, 7e-12, 9e-12)
    with pytest.raises(MeasurementError):
        peak(t, np.array([0, 1, np.nan, 0, 0, 0]), 0, 5e-12)
