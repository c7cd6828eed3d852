from pathlib import Path

import pytest

from measure.errors import MeasurementError
from measure.printed import bench_log, command_log, figures, one, printed

CASES = Path(__file__).parent / "cases" / "sizing"


def test_figures_read_every_value():
    found = figures((CASES / "delay_run.log").read_text())
    assert found["delay_ns"] == [1.5, 1.9, 1.7]
    assert found["glitch_margin_v"] == [0.21]
    assert one(found, "reset_residual_mv", "case") == pytest.approx(0.002)


def test_printed_keeps_the_order():
    pairs = printed("trial_uv = -3\ndecide_ns = 1.5\n  trial_uv=3  \nDoing analysis at TEMP = 27\n")
    assert pairs == [("trial_uv", -3.0), ("decide_ns", 1.5), ("trial_uv", 3.0)]


def test_figures_refuse_garbled_and_nan():
    with pytest.raises(MeasurementError, match="unparsed"):
        figures((CASES / "garbled_run.log").read_text())
    with pytest.raises(MeasurementError, match="non-finite"):
        figures((CASES / "nan_run.log").read_text())


def test_one_refuses_missing_and_repeated():
    found = figures((CASES / "delay_run.log").read_text())
    with pytest.raises(MeasurementError, match="3 values"):
        one(found, "delay_ns", "case")
    with pytest.raises(MeasurementError, match="0 values"):
        one(found, "power_mw", "case")


def test_bench_log_of_a_deck_and_of_a_command(tmp_path):
    assert bench_log(tmp_path, "offset", "tt_sample_3") == tmp_path / "spec/offset/tt_sample_3/run.log"
    assert command_log(tmp_path, "capnodes", "ss_hot") == tmp_path / "spec/capnodes/ss_hot/command.log"
