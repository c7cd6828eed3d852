import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from capnodes import brackets, check_output_direction  # noqa: E402
from capsweep import load_label  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402


def test_brackets_are_three_times_each_model_figure():
    windows = brackets({"a": 16.6e-3, "b": 39.2e-3, "c": 36.9e-3, "d": 1.0e-3})
    assert windows == pytest.approx({"a": 49.8e-3, "b": 117.6e-3, "c": 110.7e-3, "d": 3.0e-3})


def test_pair_without_model_figure_takes_the_widest_bracket():
    # node B's 39.2 mV sets it, in either order and whatever its sign
    assert brackets({"a": 16.6e-3, "b": 39.2e-3, "c": 36.9e-3, "d": 0.0})["d"] == \
        pytest.approx(117.6e-3)
    assert brackets({"d": 0.0, "a": 36.9e-3, "b": 16.6e-3, "c": -39.2e-3}) == \
        pytest.approx({"a": 110.7e-3, "b": 49.8e-3, "c": 117.6e-3, "d": 117.6e-3})


def test_brackets_without_a_model_figure_fail():
    with pytest.raises(MeasurementError):
        brackets({"d": 0.0})
    for bad in (math.nan, math.inf):
        with pytest.raises(MeasurementError):
            brackets({"b": 39.2e-3, "c": bad})
        with pytest.raises(MeasurementError):
            brackets({"c": bad, "b": 39.2e-3})


def test_output_direction():
    check_output_direction(17.8e-3)
    for wrong in (-17.8e-3, 0.0):
        with pytest.raises(MeasurementError, match="wrong way"):
            check_output_direction(wrong)


@pytest.mark.parametrize("load, label", [
    (0.0, "0p0"), (0.5, "0p5"), (1.0, "1p0"), (1.5, "1p5"), (2.0, "2p0"), (10.0, "10p0")])
def test_load_label(load, label):
    assert load_label(load) == label


@pytest.mark.parametrize("load", [0.25, 2.05, -0.5, math.nan, math.inf])
def test_load_label_refuses_what_it_cannot_write(load):
    with pytest.raises(ValueError):
        load_label(load)
