import shutil
from pathlib import Path

import pytest

from doc import plots
from measure.errors import MeasurementError

CASES = Path(__file__).parent / "cases" / "plots"


def bad_run(tmp_path, bench, where, log, name="run.log"):
    folder = tmp_path / "run" / "spec" / bench / where
    folder.mkdir(parents=True)
    shutil.copy(log, folder / name)
    return tmp_path / "run"


def small_png(path):
    data = path.read_bytes()
    return data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 60_000


# overdrive

def test_overdrive_pairs_each_trial_with_its_time():
    trials, window = plots.read_overdrive(CASES / "overdrive")
    assert trials == [(3000, 1.05), (-3000, 1.04), (100, 1.6), (-100, 1.45), (3, 99), (-3, 1.62)]
    assert window == 2.5


@pytest.mark.parametrize("case", sorted(path.name for path in (CASES / "overdrive_bad").glob("*.log")))
def test_overdrive_bad_logs_fail(tmp_path, case):
    run = bad_run(tmp_path, "overdrive", "tt", CASES / "overdrive_bad" / case)
    with pytest.raises(MeasurementError):
        plots.read_overdrive(run)


def test_overdrive_missing_corner_fails():
    with pytest.raises(MeasurementError, match="no run log"):
        plots.read_overdrive(CASES / "overdrive", corner="ss_hot")


def test_overdrive_plot(tmp_path):
    summary = plots.plot_overdrive(CASES / "overdrive", tmp_path / "overdrive.png")
    assert summary == "overdrive tt: 6 trials, 1 undecided, 1.040 to 1.620 ns, window 2.500 ns"
    assert small_png(tmp_path / "overdrive.png")


# offset histogram

def test_offset_reads_every_sample_in_order():
    offsets = plots.read_offset(CASES / "offset", samples=3)
    assert offsets == {"upper": [1, 3, 5], "middle": [-2, 0, 2], "lower": [4, -4, 0]}


def test_offset_wrong_sample_count_fails():
    with pytest.raises(MeasurementError, match="expected 1 to 4"):
        plots.read_offset(CASES / "offset", samples=4)
    with pytest.raises(MeasurementError, match="expected 1 to 2"):
        plots.read_offset(CASES / "offset", samples=2)
    with pytest.raises(MeasurementError, match="no offset runs"):
        plots.read_offset(CASES / "overdrive", samples=3)


def test_offset_missing_sample_fails(tmp_path):
    shutil.copytree(CASES / "offset", tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "spec" / "offset" / "tt_sample_2")
    with pytest.raises(MeasurementError, match=r"samples \[1, 3\]"):
        plots.read_offset(tmp_path / "run", samples=3)


def test_offset_sample_without_log_fails(tmp_path):
    shutil.copytree(CASES / "offset", tmp_path / "run")
    (tmp_path / "run" / "spec" / "offset" / "tt_sample_3" / "run.log").unlink()
    with pytest.raises(MeasurementError, match="no run log"):
        plots.read_offset(tmp_path / "run", samples=3)


@pytest.mark.parametrize("case", sorted(path.name for path in (CASES / "offset_bad").glob("*.log")))
def test_offset_bad_logs_fail(tmp_path, case):
    shutil.copytree(CASES / "offset", tmp_path / "run")
    shutil.copy(CASES / "offset_bad" / case, tmp_path / "run" / "spec" / "offset" / "tt_sample_2" / "run.log")
    with pytest.raises(MeasurementError):
        plots.read_offset(tmp_path / "run", samples=3)


def test_offset_plot_gives_sample_sigma(tmp_path):
    summary = plots.plot_offset(CASES / "offset", tmp_path / "offset.png", samples=3)
    # deviations of 2 over n - 1 = 2 give 2, and the lower slice's 4, 4 and 0 give 4
    assert summary == "offset tt: upper sigma 2.00 mV, middle sigma 2.00 mV, lower sigma 4.00 mV"
    assert small_png(tmp_path / "offset.png")


# ripple

def test_ripple_edges_in_order():
    result = plots.read_ripple(CASES / "ripple")
    assert list(result) == ["tt", "ss_hot", "ff_hot"]
    assert result["ss_hot"]["edges"] == {"upper": (-1.25, 0.75), "middle": (-0.75, 0.25), "lower": (-0.25, 1.75)}
    assert result["ff_hot"]["edges"]["upper"] == (-1.5, 0.25)
    # the largest move last at ss_hot and first at ff_hot
    assert result["ss_hot"]["shift"] == 1.75
    assert result["ff_hot"]["shift"] == 1.5
    assert result["tt"]["shift"] == 0.25


@pytest.mark.parametrize("case", sorted(path.name for path in (CASES / "ripple_bad").glob("*.log")))
def test_ripple_bad_logs_fail(tmp_path, case):
    run = bad_run(tmp_path, "ripple", "tt", CASES / "ripple_bad" / case, "command.log")
    with pytest.raises(MeasurementError):
        plots.read_ripple(run)


def test_ripple_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no ripple runs"):
        plots.read_ripple(tmp_path)
    (tmp_path / "spec" / "ripple" / "tt").mkdir(parents=True)
    with pytest.raises(MeasurementError, match="no run log"):
        plots.read_ripple(tmp_path)


def test_ripple_plot(tmp_path):
    summary = plots.plot_ripple(CASES / "ripple", tmp_path / "ripple.png")
    assert summary == "ripple: tt shift 0.25 mV, ss_hot shift 1.75 mV, ff_hot shift 1.5 mV"
    assert small_png(tmp_path / "ripple.png")


# output load sweep

def test_load_sweep_steps_in_femtofarads():
    steps = plots.read_load_sweep(CASES / "load.log")
    assert [step[0] for step in steps] == [0.0, 0.5, 1.0, 1.5, 2.0]
    assert steps[1] == (0.5, 9.2, 4.3)
    assert steps[4] == (2.0, 36.9, 17.3)


@pytest.mark.parametrize("case", sorted(path.name for path in (CASES / "load_bad").glob("*.log")))
def test_load_sweep_bad_logs_fail(case):
    with pytest.raises(MeasurementError):
        plots.read_load_sweep(CASES / "load_bad" / case)


def test_load_sweep_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no run log"):
        plots.read_load_sweep(tmp_path / "command.log")


def test_load_sweep_plot(tmp_path):
    summary = plots.plot_load_sweep(CASES / "load.log", tmp_path / "load.png")
    assert summary.startswith("load sweep: 0 fF model 0 transistors 0.1 mV, 0.5 fF model 9.2 transistors 4.3 mV")
    assert small_png(tmp_path / "load.png")


def test_command_line_fails_on_missing_run(tmp_path):
    with pytest.raises(MeasurementError):
        plots.main(["overdrive", str(tmp_path), "--output", str(tmp_path / "overdrive.png")])
    assert not (tmp_path / "overdrive.png").exists()
