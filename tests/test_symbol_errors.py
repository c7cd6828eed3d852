import math

import pytest

from measure.errors import MeasurementError
from model import symbol_errors as model

LEVELS = [-200.0, -200 / 3, 200 / 3, 200.0]
GAP = 200 / 3
PERIOD = 5e-9
EDGE = 200e-12
FREQUENCY = 37e6


@pytest.mark.parametrize("mean, sigma, expected", [
    (2.0, 1.0, 5.0),
    (-2.0, 1.0, -5.0),
    (2.0, 2.0, 8.0),
    (0.0, 1.0, 3.0),
])
def test_static_offset_at_mean_plus_three_sigma_on_its_side(mean, sigma, expected):
    assert model.static_offset_at_worse_sign(mean, sigma) == pytest.approx(expected)


def test_static_offset_spread():
    assert model.static_offset_at_worse_sign(-1.0, 2.0, spread=1.0) == pytest.approx(-3.0)


@pytest.mark.parametrize("mean, sigma", [(1.0, -1.0), (math.nan, 1.0), (1.0, math.inf), ("2", 1.0)])
def test_static_offset_refuses_garbled(mean, sigma):
    with pytest.raises(MeasurementError):
        model.static_offset_at_worse_sign(mean, sigma)


@pytest.mark.parametrize("model_mv, transistors_mv", [(30.0, 10.0), (10.0, 30.0), (-30.0, 10.0),
                                                      (10.0, -30.0)])
def test_node_sensitivity_takes_the_larger_in_both_orders(model_mv, transistors_mv):
    # 30 mV for 2 fF is 15 mV/fF
    assert model.node_sensitivity_mv_per_ff(model_mv, transistors_mv) == pytest.approx(15.0)


@pytest.mark.parametrize("arguments", [(30.0, 10.0, 0.0), (math.nan, 10.0, 2.0), (30.0, None, 2.0)])
def test_node_sensitivity_refuses_garbled(arguments):
    with pytest.raises(MeasurementError):
        model.node_sensitivity_mv_per_ff(*arguments)


SENSITIVITIES = {"a": 10.0, "b": 20.0, "c": 5.0, "d": 1.0}
IMBALANCES = {"a": 0.02, "b": -0.004, "c": -0.002, "d": 0.0}


def test_capacitive_offset_known_answer():
    # 0.2 + 0.08 + 0.01 + 0 mV, every node at the same sign
    assert model.capacitive_offset(SENSITIVITIES, IMBALANCES) == pytest.approx(0.29)


def test_capacitive_offset_scales_with_imbalance():
    doubled = {node: 2 * value for node, value in IMBALANCES.items()}
    assert model.capacitive_offset(SENSITIVITIES, doubled) == pytest.approx(0.58)


@pytest.mark.parametrize("node", ["a", "b", "c", "d"])
def test_capacitive_offset_refuses_a_missing_node(node):
    sensitivities = {key: value for key, value in SENSITIVITIES.items() if key != node}
    with pytest.raises(MeasurementError):
        model.capacitive_offset(sensitivities, IMBALANCES)
    imbalances = {key: value for key, value in IMBALANCES.items() if key != node}
    with pytest.raises(MeasurementError):
        model.capacitive_offset(SENSITIVITIES, imbalances)


def test_capacitive_offset_refuses_garbled():
    with pytest.raises(MeasurementError):
        model.capacitive_offset(SENSITIVITIES, {**IMBALANCES, "b": math.nan})


@pytest.mark.parametrize("moves", [[-0.5, 0.3], [0.3, -0.5], [0.5, -0.3], [-0.25, 0.25, -0.5, 0.3]])
def test_supply_sensitivity_takes_the_largest_move_in_any_order(moves):
    # 0.5 mV at 25 mV of amplitude is 20 mV/V
    assert model.supply_sensitivity_mv_per_v(moves, 0.025) == pytest.approx(20.0)


@pytest.mark.parametrize("moves, amplitude", [([], 0.025), ([0.5], 0.0), ([math.nan], 0.025),
                                              ([0.5], -0.025)])
def test_supply_sensitivity_refuses_garbled(moves, amplitude):
    with pytest.raises(MeasurementError):
        model.supply_sensitivity_mv_per_v(moves, amplitude)


def test_supply_offset_follows_the_ripple():
    assert model.supply_offset(20.0, 0.025, math.pi / 2) == pytest.approx(0.5)
    assert model.supply_offset(20.0, 0.025, -math.pi / 2) == pytest.approx(-0.5)
    assert model.supply_offset(20.0, 0.025, 0.0) == pytest.approx(0.0)


@pytest.mark.parametrize("static, capacitive, expected", [
    (5.0, 0.29, 5.29), (-5.0, 0.29, -5.29), (0.0, 0.29, 0.29)])
def test_systematic_shift_puts_the_capacitive_term_on_the_static_side(static, capacitive, expected):
    assert model.systematic_shift(static, capacitive) == pytest.approx(expected)


def test_systematic_shift_refuses_a_signed_capacitive_term():
    with pytest.raises(MeasurementError):
        model.systematic_shift(5.0, -0.29)


def test_decision_input_after_a_short_edge_is_the_level():
    assert model.decision_input(-200.0, 200.0, EDGE, PERIOD) == pytest.approx(200.0)


def test_decision_input_inside_a_long_edge():
    # a quarter of the way along a 10 ns edge at the middle of a 5 ns symbol
    assert model.decision_input(-200.0, 200.0, 10e-9, PERIOD) == pytest.approx(-100.0)
    assert model.decision_input(200.0, -200.0, 10e-9, PERIOD) == pytest.approx(100.0)


def test_decision_input_refuses_no_edge():
    with pytest.raises(MeasurementError):
        model.decision_input(-200.0, 200.0, 0.0, PERIOD)


def test_wrong_decisions_on_either_side():
    inputs = LEVELS
    quiet = [0.0] * 4
    assert model.wrong_decisions(inputs, quiet, 0.0, 0.0) == 0
    # threshold raised past the level above it, then lowered past the level below it
    assert model.wrong_decisions(inputs, quiet, 70.0, 0.0) == 1
    assert model.wrong_decisions(inputs, quiet, -70.0, 0.0) == 1
    # noise carries the level below the threshold
    assert model.wrong_decisions(inputs, [0.0, 0.0, -80.0, 0.0], 0.0, 0.0) == 1
    assert model.wrong_decisions(inputs, [0.0, 0.0, 80.0, 0.0], 0.0, 0.0) == 0


@pytest.mark.parametrize("nominal, shift, expected", [
    (400 / 3, 30.0, GAP - 30.0), (400 / 3, -30.0, GAP - 30.0), (0.0, 10.0, GAP - 10.0),
    (-400 / 3, 0.0, GAP)])
def test_decision_margin(nominal, shift, expected):
    assert model.decision_margin(LEVELS, nominal, shift) == pytest.approx(expected)


def test_decision_margin_picks_the_nearest_level_in_any_order():
    assert model.decision_margin([0.0, 10.0, 30.0], 12.0, 1.0) == pytest.approx(1.0)
    assert model.decision_margin([30.0, 10.0, 0.0], 12.0, 1.0) == pytest.approx(1.0)


def record(count, slices, noise, supply_amplitude=0.025, levels=LEVELS, seed=7):
    return model.symbol_record(count, seed, levels, EDGE, PERIOD, 1e-9, slices, noise,
                               supply_amplitude, FREQUENCY)


def test_record_without_terms_has_no_errors():
    slices = {"upper": (400 / 3, 0.0, 0.0), "middle": (0.0, 0.0, 0.0), "lower": (-400 / 3, 0.0, 0.0)}
    assert record(100_000, slices, 5.0) == {"upper": 0, "middle": 0, "lower": 0}


def test_record_noise_one_sigma_from_the_level():
    # The threshold sits one noise sigma below the level above it, so a quarter of the
    # symbols err with probability Q(1) = 0.158655.
    count, sigma = 200_000, 2.0
    errors = record(count, {"middle": (0.0, GAP - sigma, 0.0)}, sigma)["middle"]
    assert errors == pytest.approx(count / 4 * 0.158655, rel=0.04)


def test_record_noise_at_twice_the_sigma():
    # Q(0.5) = 0.308538
    count, sigma = 200_000, 2.0
    errors = record(count, {"middle": (0.0, GAP - sigma, 0.0)}, 2 * sigma)["middle"]
    assert errors == pytest.approx(count / 4 * 0.308538, rel=0.04)


def test_record_shift_acts_on_its_own_side():
    # Levels 0 and 20 mV about a nominal 5 mV: moved up by 14 mV the threshold sits one
    # sigma below the upper level, moved down by 14 mV it passes the lower level.
    count = 200_000
    levels = [0.0, 20.0]
    up = record(count, {"slice": (5.0, 14.0, 0.0)}, 1.0, levels=levels)["slice"]
    down = record(count, {"slice": (5.0, -14.0, 0.0)}, 1.0, levels=levels)["slice"]
    assert up == pytest.approx(count / 2 * 0.158655, rel=0.04)
    assert down == pytest.approx(count / 2, rel=0.02)


def test_record_supply_ripple_crosses_for_a_third_of_its_phases():
    # With no noise the level above errs where 20 mV sin(phase) of supply term passes the
    # 10 mV that the shift leaves, so where sin(phase) > 0.5, a third of the phases.
    count = 200_000
    slices = {"middle": (0.0, GAP - 10.0, 800.0)}
    errors = record(count, slices, 0.0)["middle"]
    assert errors == pytest.approx(count / 4 / 3, rel=0.03)


def test_record_is_seeded():
    slices = {"middle": (0.0, GAP - 2.0, 0.0)}
    assert record(50_000, slices, 2.0, seed=3) == record(50_000, slices, 2.0, seed=3)


@pytest.mark.parametrize("count, noise", [(0, 1.0), (10.5, 1.0), (10, -1.0), (10, math.nan)])
def test_record_refuses_garbled(count, noise):
    with pytest.raises(MeasurementError):
        record(count, {"middle": (0.0, 0.0, 0.0)}, noise)


def test_record_refuses_a_garbled_slice():
    with pytest.raises(MeasurementError):
        record(10, {"middle": (0.0, math.nan, 0.0)}, 1.0)
