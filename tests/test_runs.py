import shutil
from pathlib import Path

import pytest

from measure import runs
from measure.errors import MeasurementError

CASES = Path(__file__).parent / "cases" / "runs"
SAMPLE_CASES = Path(__file__).parent / "cases" / "sizing" / "offset"


def text(name):
    return (CASES / name).read_text()


def offset_run(tmp_path, samples):
    """A signoff sim folder holding the given case samples of the offset bench at tt."""
    folder = tmp_path / "spec" / "offset"
    for k in samples:
        shutil.copytree(SAMPLE_CASES / f"tt_sample_{k}", folder / f"tt_sample_{k}")
    return tmp_path


def test_sample_figures_in_sample_order(tmp_path):
    out = offset_run(tmp_path, [1, 2])
    offsets = runs.offset_samples(out, "tt", 2)
    assert offsets == {"upper": [1.0, 3.0], "middle": [-2.0, 2.0], "lower": [4.0, 0.0]}


def test_sample_figures_refuse_a_sample_with_no_figure(tmp_path):
    # the third sample stopped with an undecided trial
    out = offset_run(tmp_path, [1, 2, 3])
    with pytest.raises(MeasurementError):
        runs.offset_samples(out, "tt", 3)


def test_sample_figures_refuse_missing_and_extra_samples(tmp_path):
    out = offset_run(tmp_path, [1, 2])
    with pytest.raises(MeasurementError):
        runs.offset_samples(out, "tt", 3)
    with pytest.raises(MeasurementError):
        runs.offset_samples(offset_run(tmp_path / "other", [1, 2, 3]), "tt", 2)


def test_sample_figures_refuse_another_corner(tmp_path):
    out = offset_run(tmp_path, [1, 2])
    with pytest.raises(MeasurementError):
        runs.offset_samples(out, "ss_hot", 2)


@pytest.mark.parametrize("offsets, worst", [
    # largest magnitude in the middle slice of sample 2, then in the lower slice of sample 1
    ({"upper": [1.0, -3.0], "middle": [2.0, -9.0], "lower": [-4.0, 0.0]}, 2),
    ({"upper": [-3.0, 1.0], "middle": [-9.0, 2.0], "lower": [0.0, -4.0]}, 1),
    ({"upper": [1.0, 2.0], "middle": [0.5, 0.5], "lower": [-8.0, 7.9]}, 1),
    ({"upper": [2.0, 1.0], "middle": [0.5, 0.5], "lower": [7.9, -8.0]}, 2),
])
def test_worst_sample_in_both_orders(offsets, worst):
    assert runs.worst_sample(offsets) == worst


def test_worst_sample_refuses_unequal_counts():
    with pytest.raises(MeasurementError):
        runs.worst_sample({"upper": [1.0, 2.0], "middle": [1.0], "lower": [1.0, 2.0]})
    with pytest.raises(MeasurementError):
        runs.worst_sample({})


def test_band_edges_known_answer():
    edges = runs.band_edges(text("ripple_run.log"))
    assert edges == {"upper": (-0.25, 0.75), "middle": (-1.25, 0.25), "lower": (-0.25, 0.25)}


def test_ripple_free_thresholds_known_answer():
    thresholds = runs.ripple_free_thresholds(text("ripple_run.log"))
    assert thresholds["upper"] == (-11.25, -10.75)
    assert thresholds["middle"] == (33.5, 33.25)


@pytest.mark.parametrize("name", ["ripple_garbled.log", "ripple_repeated.log", "ripple_stopped.log"])
def test_band_edges_refuse_garbled_repeated_and_missing(name):
    with pytest.raises(MeasurementError):
        runs.band_edges(text(name))


def test_ripple_free_thresholds_refuse_missing():
    with pytest.raises(MeasurementError):
        runs.ripple_free_thresholds(text("ripple_stopped.log"))


def test_read_log_refuses_missing_run(tmp_path):
    with pytest.raises(MeasurementError):
        runs.read_log(runs.bench_log(tmp_path, "ripple", "tt"))
    with pytest.raises(MeasurementError):
        runs.read_log(runs.command_log(tmp_path, "capnodes", "tt"))


def test_from_log_names_the_log(tmp_path):
    log = runs.command_log(tmp_path, "capnodes", "tt")
    log.parent.mkdir(parents=True)
    log.write_text(text("capnodes_missing.log"))
    with pytest.raises(MeasurementError, match="command.log"):
        runs.from_log(runs.capnodes, log)
    log.write_text(text("capnodes_run.log"))
    assert runs.from_log(runs.capnodes, log)["c"] == (36.9, 17.3)


def test_capnodes_known_answer():
    figures = runs.capnodes(text("capnodes_run.log"))
    assert figures["a"] == (12.5, 10.0)
    assert figures["b"] == (-4.0, 6.0)
    assert figures["c"] == (36.9, 17.3)
    assert figures["d"] == (0.0, 0.2)


@pytest.mark.parametrize("name", ["capnodes_missing.log", "capnodes_garbled.log"])
def test_capnodes_refuse_missing_and_garbled(name):
    with pytest.raises(MeasurementError):
        runs.capnodes(text(name))


def test_noise_estimate_known_answer():
    assert runs.noise_estimate(text("noise_run.log")) == pytest.approx(2534.06)


@pytest.mark.parametrize("name", ["noise_negative.log", "capnodes_run.log"])
def test_noise_estimate_refuses_negative_and_missing(name):
    with pytest.raises(MeasurementError):
        runs.noise_estimate(text(name))


def test_same_draw_accepts_the_offset_run_sample():
    thresholds = runs.ripple_free_thresholds(text("ripple_run.log"))
    # averages -11.0, 33.375 and 1.375 mV against the offset run's sample
    runs.check_same_draw(thresholds, {"upper": -11.0642, "middle": 33.467, "lower": 1.35766}, 1.0)


@pytest.mark.parametrize("slice_name, offset", [("upper", -12.2), ("middle", 32.3), ("lower", 2.4),
                                                ("lower", -1.375)])
def test_same_draw_refuses_another_sample(slice_name, offset):
    thresholds = runs.ripple_free_thresholds(text("ripple_run.log"))
    offsets = {"upper": -11.0, "middle": 33.375, "lower": 1.375}
    offsets[slice_name] = offset
    with pytest.raises(MeasurementError):
        runs.check_same_draw(thresholds, offsets, 1.0)
