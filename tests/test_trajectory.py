import math

import numpy as np
import pytest

from measure.errors import MeasurementError
from model import resistive
from model.trajectory import (branch_shares, branch_transconductances, offset_at_instant, offset_over_window,
                              offset_weighted, output_capacitance, regeneration_rate,
                              regeneration_weight)


def test_branch_by_hand():
    # divisor 1 + 4/2 + 0 = 3
    g_input, g_gate, g_output = branch_transconductances(1e-3, 2e-3, 4e-3, 0, 0, 5e-3, 0, 0)
    assert g_input == pytest.approx(2e-3 / 3)
    assert g_gate == pytest.approx(4e-3 / 3)
    assert g_output == 0


def test_branch_input_matches_resistive_form():
    gm2, g_quad = 0.4e-3, 3.4e-3
    stack = (2.1e-3, 0.3e-3, 0.2e-3, 4.9e-3, 0.6e-3, 0.4e-3)
    g_input, _, g_output = branch_transconductances(gm2, g_quad, *stack)
    g_up = resistive.stack_conductance(*stack)
    assert g_input == pytest.approx(gm2 * g_up / (g_quad + g_up))
    assert g_output > 0


def test_branch_needs_positive_conductances():
    with pytest.raises(MeasurementError):
        branch_transconductances(1e-3, 0.0, 4e-3, 0, 0, 5e-3, 0, 0)
    with pytest.raises(MeasurementError):
        branch_transconductances(1e-3, 2e-3, 4e-3, math.nan, 0, 5e-3, 0, 0)


def test_offset_at_instant_known_answer():
    # 2 fF at 5 V/ns against 1 mS is 10 mV, whichever way the output moves
    assert offset_at_instant(2e-15, -5e9, 1e-3) == pytest.approx(10e-3)
    assert offset_at_instant(2e-15, 5e9, 1e-3) == pytest.approx(10e-3)
    assert offset_at_instant(2e-15, -5e9, 2e-3) == pytest.approx(5e-3)
    with pytest.raises(MeasurementError):
        offset_at_instant(2e-15, -5e9, 0.0)


def test_offset_over_window_known_answer():
    # 2 fF over a 0.5 V fall against 1 mS for 100 ps is 10 mV
    assert offset_over_window(2e-15, 0.5, 1e-3 * 100e-12) == pytest.approx(10e-3)
    assert offset_over_window(2e-15, 1.0, 1e-3 * 100e-12) == pytest.approx(20e-3)
    with pytest.raises(MeasurementError):
        offset_over_window(2e-15, 0.5, -1e-13)


def test_regeneration_rate_known_answer():
    rate = regeneration_rate(1e-3, 2e-3, 0.1e-3, 0.1e-3, 0.8e-3, 100e-15)
    assert rate == pytest.approx(2e10)
    # a reset switch that is on damps the difference
    assert regeneration_rate(0, 1e-3, 0, 0, 5e-3, 100e-15) < 0
    with pytest.raises(MeasurementError):
        regeneration_rate(1e-3, 2e-3, 0, 0, 0, 0.0)


def test_regeneration_weight_decays_at_constant_rate():
    t = np.linspace(0, 1e-9, 101)
    weight = regeneration_weight(t, np.full(101, 1e10))
    assert weight[0] == 1
    assert weight[-1] == pytest.approx(math.exp(-10))


def test_regeneration_weight_grows_while_damped():
    # a negative rate first, so later currents weigh more
    t = np.linspace(0, 1e-9, 1001)
    rate = np.where(t < 0.5e-9, -1e10, 1e10)
    weight = regeneration_weight(t, rate)
    assert weight[500] == pytest.approx(1.0, rel=0.02)
    assert weight[0] == pytest.approx(math.exp(-5), rel=0.02)
    assert weight[-1] == pytest.approx(math.exp(-5), rel=0.02)


def test_regeneration_weight_garbled():
    with pytest.raises(MeasurementError):
        regeneration_weight([0, 1e-12], [1e10])
    with pytest.raises(MeasurementError):
        regeneration_weight([0, 0], [1e10, 1e10])


def test_weighted_equals_instant_when_flat():
    t = np.linspace(0, 1e-9, 11)
    flat = offset_weighted(t, np.full(11, -5e9), np.full(11, 1e-3), np.ones(11), 2e-15)
    assert flat == pytest.approx(offset_at_instant(2e-15, -5e9, 1e-3))


def test_weighted_follows_the_weight_in_both_orders():
    # the early half falls at 8 V/ns and the late half at 2 V/ns
    t = np.linspace(0, 1e-9, 1001)
    slope = np.where(t < 0.5e-9, -8e9, -2e9)
    g_input = np.full(len(t), 1e-3)
    early = np.where(t < 0.5e-9, 1.0, 0.0)
    assert offset_weighted(t, slope, g_input, early, 2e-15) == pytest.approx(16e-3, rel=0.01)
    assert offset_weighted(t, slope, g_input, 1 - early, 2e-15) == pytest.approx(4e-3, rel=0.01)


def test_weighted_counts_the_kick_against_the_fall():
    # a rise of the outputs adds charge of the other sign
    t = np.linspace(0, 1e-9, 1001)
    slope = np.where(t < 0.5e-9, 2e9, -6e9)
    result = offset_weighted(t, slope, np.full(len(t), 1e-3), np.ones(len(t)), 2e-15)
    assert result == pytest.approx(4e-3, rel=0.01)


def test_weighted_garbled():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        offset_weighted(t, np.full(10, -5e9), np.full(11, 1e-3), np.ones(11), 2e-15)
    with pytest.raises(MeasurementError):
        offset_weighted(t, np.full(11, -5e9), np.full(11, -1e-3), np.ones(11), 2e-15)
    with pytest.raises(MeasurementError):
        offset_weighted(t, np.full(11, np.nan), np.full(11, 1e-3), np.ones(11), 2e-15)


def test_output_capacitance_known_answer():
    slope = np.array([-8e9, -6e9, -4e9, -2e9])
    assert output_capacitance(200e-15 * slope, slope) == pytest.approx(200e-15)
    assert output_capacitance(100e-15 * slope, slope) == pytest.approx(100e-15)


def test_output_capacitance_garbled():
    slope = np.array([-8e9, -6e9, -4e9])
    with pytest.raises(MeasurementError):
        output_capacitance(-200e-15 * slope, slope)
    with pytest.raises(MeasurementError):
        output_capacitance(slope[:2], slope[:2])
    with pytest.raises(MeasurementError):
        output_capacitance([1, np.nan, 2], slope)


def test_weighted_load_that_moves_with_bias():
    # 1 fF then 3 fF under a flat 4 V/ns fall averages to 2 fF
    t = np.linspace(0, 1e-9, 1001)
    delta_c = np.where(t < 0.5e-9, 1e-15, 3e-15)
    flat = np.full(len(t), -4e9)
    g_input = np.full(len(t), 1e-3)
    moving = offset_weighted(t, flat, g_input, np.ones(len(t)), delta_c)
    assert moving == pytest.approx(offset_at_instant(2e-15, -4e9, 1e-3), rel=0.01)
    assert offset_weighted(t, flat, g_input, np.ones(len(t)), -delta_c) == pytest.approx(-moving)
    with pytest.raises(MeasurementError):
        offset_weighted(t, flat, g_input, np.ones(len(t)), delta_c[:-1])


def test_branch_shares_by_hand():
    # g5 = 5 mS: node A 5/2 over 1 + 5/2 + 1/5, node B X = 5 (1 + 5/2) / 1 = 17.5
    share_a, share_b = branch_shares(2e-3, 4e-3, 0, 1e-3, 5e-3, 0, 0)
    assert share_a == pytest.approx(2.5 / 3.7)
    assert share_b == pytest.approx(17.5 / 18.5)


def test_branch_share_a_is_input_over_gm2():
    stack = (2.1e-3, 0.3e-3, 0.2e-3, 4.9e-3, 0.6e-3, 0.4e-3)
    g_input, _, _ = branch_transconductances(0.4e-3, 3.4e-3, *stack)
    share_a, share_b = branch_shares(3.4e-3, *stack)
    assert share_a == pytest.approx(g_input / 0.4e-3)
    assert 0.9 < share_b < 1


def test_branch_shares_ideal_m5():
    assert branch_shares(2e-3, 4e-3, 0, 0, 5e-3, 0, 0)[1] == 1.0
    with pytest.raises(MeasurementError):
        branch_shares(0.0, 4e-3, 0, 0, 5e-3, 0, 0)
