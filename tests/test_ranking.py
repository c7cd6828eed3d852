import math

import pytest

from measure.errors import MeasurementError
from measure.ranking import Tie, magnitude_order, rank_match

# figures in mV, shaped like the bench's: B above C above A, D at zero
MODEL = {"a": 16.6, "b": 39.2, "c": 36.9, "d": 0.0}
TRANSISTORS = {"a": 8.0, "b": 21.4, "c": 17.8, "d": 0.0}
UNCERTAINTY = {"a": 0.5, "b": 0.15, "c": 0.15, "d": 0.6}


def test_order_known_answer():
    assert magnitude_order(MODEL) == ["b", "c", "a", "d"]
    assert magnitude_order(TRANSISTORS, UNCERTAINTY) == ["b", "c", "a", "d"]


def test_order_by_magnitude_not_sign():
    assert magnitude_order({"a": -5.0, "b": 3.0, "c": 4.0}) == ["a", "c", "b"]
    assert magnitude_order({"a": 5.0, "b": -3.0, "c": -4.0}) == ["a", "c", "b"]


def test_same_order_matches():
    assert rank_match(MODEL, TRANSISTORS, UNCERTAINTY) == 1


def test_same_order_in_any_key_order():
    reversed_model = dict(reversed(list(MODEL.items())))
    assert rank_match(reversed_model, TRANSISTORS, UNCERTAINTY) == 1


@pytest.mark.parametrize("first, second", [("b", "c"), ("c", "b"), ("a", "d"), ("d", "a")])
def test_swapped_pair_misses(first, second):
    # the figures of one pair exchanged, each pair both ways round
    swapped = dict(TRANSISTORS)
    swapped[first], swapped[second] = TRANSISTORS[second], TRANSISTORS[first]
    assert rank_match(MODEL, swapped, UNCERTAINTY) == 0
    assert rank_match(swapped, TRANSISTORS, UNCERTAINTY) == 0


def test_swapped_pair_in_the_model_misses():
    model = dict(MODEL, b=36.0, c=39.0)
    assert rank_match(model, TRANSISTORS, UNCERTAINTY) == 0


def test_model_tie_is_undecided():
    # two nodes at zero in the model cannot be ordered
    model = dict(MODEL, a=0.0)
    transistors = dict(TRANSISTORS, a=2.5)
    with pytest.raises(Tie, match="nodes a .* and d "):
        rank_match(model, transistors, UNCERTAINTY)


def test_model_tie_of_opposite_signs_is_undecided():
    with pytest.raises(Tie):
        rank_match(dict(MODEL, a=-36.9), TRANSISTORS, UNCERTAINTY)


def test_tie_that_matches_the_other_side_is_still_undecided():
    # equal pairs on both sides must not pass as a match
    with pytest.raises(Tie):
        rank_match(dict(MODEL, c=39.2), dict(TRANSISTORS, c=21.4), UNCERTAINTY)


def test_transistors_within_uncertainty_tie():
    # 21.4 against 21.15 is 0.25 mV apart, inside 0.15 + 0.15 mV
    with pytest.raises(Tie, match="nodes b .* and c "):
        rank_match(MODEL, dict(TRANSISTORS, c=21.15), UNCERTAINTY)


def test_uncertainty_edges():
    # a gap equal to the sum of the two uncertainties ties, a wider one orders
    assert magnitude_order({"a": 3.0, "b": 1.0}, {"a": 0.5, "b": 1.4}) == ["a", "b"]
    with pytest.raises(Tie):
        magnitude_order({"a": 3.0, "b": 1.0}, {"a": 0.5, "b": 1.5})
    # each side's uncertainty counts, either way round
    with pytest.raises(Tie):
        magnitude_order({"a": 3.0, "b": 1.0}, {"a": 1.5, "b": 0.5})
    # twice the uncertainty leaves a gap between one and two sums undecided
    assert magnitude_order({"a": 3.5, "b": 2.0}, {"a": 0.5, "b": 0.5}) == ["a", "b"]
    with pytest.raises(Tie):
        magnitude_order({"a": 3.5, "b": 2.0}, {"a": 1.0, "b": 1.0})


def test_only_neighbours_need_to_part():
    # a and c are close in neither list, b sits between them
    assert magnitude_order({"a": 10.0, "b": 5.0, "c": 1.0},
                           {"a": 2.0, "b": 2.0, "c": 1.0}) == ["a", "b", "c"]
    with pytest.raises(Tie, match="nodes b .* and c "):
        magnitude_order({"a": 10.0, "b": 5.0, "c": 1.0}, {"a": 1.0, "b": 3.0, "c": 1.5})


def test_uncertainty_does_not_apply_to_the_model():
    # 0.2 apart in the model orders; the same gap in the transistors ties
    model = dict(MODEL, c=39.0)
    assert rank_match(model, TRANSISTORS, UNCERTAINTY) == 1
    with pytest.raises(Tie):
        rank_match(MODEL, dict(TRANSISTORS, c=21.2), UNCERTAINTY)


@pytest.mark.parametrize("side", ["model", "transistors", "uncertainty"])
def test_missing_node_fails(side):
    figures = {"model": dict(MODEL), "transistors": dict(TRANSISTORS),
               "uncertainty": dict(UNCERTAINTY)}
    del figures[side]["d"]
    with pytest.raises(MeasurementError, match="nodes d |'d'"):
        rank_match(figures["model"], figures["transistors"], figures["uncertainty"])


def test_extra_node_fails():
    with pytest.raises(MeasurementError, match="nodes e "):
        rank_match(dict(MODEL, e=1.0), TRANSISTORS, UNCERTAINTY)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "8.0"])
@pytest.mark.parametrize("side", ["model", "transistors", "uncertainty"])
def test_garbled_input_fails(bad, side):
    figures = {"model": dict(MODEL), "transistors": dict(TRANSISTORS),
               "uncertainty": dict(UNCERTAINTY)}
    figures[side]["a"] = bad
    with pytest.raises(MeasurementError, match="node a "):
        rank_match(figures["model"], figures["transistors"], figures["uncertainty"])


def test_negative_uncertainty_fails():
    with pytest.raises(MeasurementError):
        rank_match(MODEL, TRANSISTORS, dict(UNCERTAINTY, b=-0.15))


def test_empty_input_fails():
    with pytest.raises(MeasurementError):
        magnitude_order({})
    with pytest.raises(MeasurementError):
        rank_match({}, {}, {})
