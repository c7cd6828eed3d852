from pathlib import Path

import numpy as np
import pytest

from measure.decisions import count_correct, expected_decisions, period_verdicts
from measure.errors import MeasurementError
from measure.waveforms import read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 1.8
# clock edges at 1, 6 and 11 ns, so the last period ends at 16 ns
EDGES = [1e-9, 6e-9, 11e-9]


def case(name):
    data = read_wrdata(CASES / f"{name}.txt", ["x1.q_upper"])
    return data["time"], data["x1.q_upper"]


def ramp(*points):
    """Waveform through (ns, V) corners."""
    t, v = zip(*points)
    return np.array(t) * 1e-9, np.array(v)


def test_expected_decisions():
    levels = [0.2, 0.0667, -0.0667, -0.2]
    assert expected_decisions(levels, 0.1333) == [True, False, False, False]
    assert expected_decisions(levels, 0.0) == [True, True, False, False]
    assert expected_decisions(levels, -0.1333) == [True, True, True, False]
    assert expected_decisions(levels[::-1], 0.0) == [False, False, True, True]


def test_expected_decisions_garbled():
    with pytest.raises(MeasurementError):
        expected_decisions([0.2, np.nan], 0.0)
    with pytest.raises(MeasurementError, match="on the threshold"):
        expected_decisions([0.2, 0.0], 0.0)


def test_legal_changes():
    # rises 1.1 ns after the first edge, falls 1.1 ns after the third
    t, q = case("legal_change")
    assert period_verdicts(t, q, EDGES, [True, True, False], False, VDD) == [True] * 3
    assert count_correct(t, q, EDGES, [True, True, False], False, VDD) == 3


def test_glitch_without_change():
    # dips to 0.5 V at 7.1 ns while the decision holds high
    t, q = case("glitch")
    assert period_verdicts(t, q, EDGES, [True, True, False], False, VDD) == [True, False, True]
    assert count_correct(t, q, EDGES, [True, True, False], False, VDD) == 2


def test_dip_above_trip_point_is_no_glitch():
    t, q = ramp((0, 0), (2.0, 0), (2.2, 1.8), (7.0, 1.8), (7.1, 1.0), (7.2, 1.8),
                (12.0, 1.8), (12.2, 0), (16, 0))
    assert count_correct(t, q, EDGES, [True, True, False], False, VDD) == 3


def test_change_after_window():
    # crosses 2.5 ns after the first edge
    t, q = case("late_change")
    assert period_verdicts(t, q, EDGES, [True, True, False], False, VDD) == [False, True, True]


@pytest.mark.parametrize("delay, correct", [(1.9, True), (2.1, False)])
def test_window_edge(delay, correct):
    cross = 1 + delay
    t, q = ramp((0, 0), (cross - 0.05, 0), (cross + 0.05, 1.8), (16, 1.8))
    verdicts = period_verdicts(t, q, EDGES, [True, True, True], False, VDD)
    assert verdicts == [correct, True, True]


def test_window_follows_argument():
    t, q = case("late_change")
    verdicts = period_verdicts(t, q, EDGES, [True, True, False], False, VDD, window=3e-9)
    assert verdicts == [True, True, True]


def test_wrong_late_value():
    # high from the start: period 0 fails only on its late read, period 1
    # only on its missing rise
    t, q = case("wrong_late_value")
    assert period_verdicts(t, q, EDGES, [False, True, True], False, VDD) == [False, False, True]


def test_missed_change_then_hold():
    # never rises: period 1 fails only on its late read, period 2 only on its
    # missing fall
    t, q = ramp((0, 0), (16, 0))
    assert period_verdicts(t, q, EDGES, [True, True, False], False, VDD) == [False] * 3


@pytest.mark.parametrize("window, read_before", [
    (0.0, 0.25e-9), (4.8e-9, 0.25e-9), (2e-9, 0.0), (2e-9, 5e-9)])
def test_window_and_read_must_fit_period(window, read_before):
    t, q = case("legal_change")
    with pytest.raises(ValueError):
        count_correct(t, q, EDGES, [True, True, False], False, VDD,
                      window=window, read_before=read_before)


def test_wrong_direction():
    # starts high and falls after the first edge where a rise is expected
    t, q = case("wrong_direction")
    assert period_verdicts(t, q, EDGES, [True, False, False], False, VDD) == [False, False, True]


def test_change_when_none_expected():
    # falls in period 1 while the decision holds high
    t, q = ramp((0, 0), (2.0, 0), (2.2, 1.8), (7.0, 1.8), (7.2, 0), (16, 0))
    assert period_verdicts(t, q, EDGES, [True, True, False], False, VDD) == [True, False, False]


def test_prior_sets_first_change():
    # the same rise is correct after a held 0 and wrong after a held 1
    t, q = case("legal_change")
    assert period_verdicts(t, q, EDGES, [True, True, False], False, VDD)[0] is True
    assert period_verdicts(t, q, EDGES, [True, True, False], True, VDD)[0] is False


def test_missing_file():
    with pytest.raises(MeasurementError):
        case("absent")


def test_garbled_file():
    with pytest.raises(MeasurementError):
        case("garbled")


def test_garbled_input():
    t, q = case("legal_change")
    expected = [True, True, False]
    with pytest.raises(MeasurementError):
        count_correct(t, q[:-1], EDGES, expected, False, VDD)
    with pytest.raises(MeasurementError):
        count_correct(t, np.where(t > 5e-9, np.nan, q), EDGES, expected, False, VDD)
    with pytest.raises(MeasurementError, match="expected"):
        count_correct(t, q, EDGES, expected[:2], False, VDD)
    with pytest.raises(MeasurementError, match="two"):
        count_correct(t, q, EDGES[:1], expected[:1], False, VDD)
    with pytest.raises(MeasurementError, match="booleans"):
        count_correct(t, q, EDGES, [1.0, np.nan, 0.0], False, VDD)


@pytest.mark.parametrize("edges", [
    [-1e-9, 4e-9, 9e-9],
    [2e-9, 7e-9, 12e-9],
])
def test_edges_outside_waveform(edges):
    t, q = case("legal_change")
    with pytest.raises(MeasurementError, match="leave"):
        count_correct(t, q, edges, [True, True, False], False, VDD)


def test_unequal_edges():
    t, q = case("legal_change")
    with pytest.raises(MeasurementError, match="equally"):
        count_correct(t, q, [1e-9, 5e-9, 11e-9], [True, True, False], False, VDD)
