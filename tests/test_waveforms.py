from pathlib import Path

import numpy as np
import pytest

from measure.errors import MeasurementError
from measure.waveforms import checked, read_wrdata

CASES = Path(__file__).parent / "cases"


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reads_named_vectors():
    data = read_wrdata(CASES / "three_vectors.txt", ["x1.outn", "latch"])
    assert sorted(data) == ["latch", "time", "x1.outn"]
    assert data["time"] == pytest.approx([0, 1e-10, 2e-10, 4e-10], abs=1e-20)
    assert data["latch"] == pytest.approx([0, 0.9, 1.8, 1.8])
    # columns kept apart
    assert data["x1.outn"] == pytest.approx([1.8, 1.78, 1.2, 0.2])


def test_time_present_without_asking():
    data = read_wrdata(CASES / "three_vectors.txt", [])
    assert list(data) == ["time"]


def test_missing_file():
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(CASES / "absent.txt", ["latch"])


def test_empty_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(write(tmp_path, ""), [])


def test_header_only(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(write(tmp_path, " time  q\n"), ["q"])


def test_missing_name():
    with pytest.raises(MeasurementError, match="x1.outq"):
        read_wrdata(CASES / "three_vectors.txt", ["latch", "x1.outq"])


def test_ragged_row():
    with pytest.raises(MeasurementError, match="fields"):
        read_wrdata(CASES / "garbled.txt", ["x1.q_upper"])


def test_non_numeric_row(tmp_path):
    path = write(tmp_path, " time q\n 0 0\n 1e-9 0.0000000#e+00\n 2e-9 1\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_wrdata(path, ["q"])


@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
def test_nan(tmp_path, value):
    path = write(tmp_path, f" time q\n 0 0\n 1e-9 {value}\n 2e-9 1\n")
    with pytest.raises(MeasurementError, match="NaN"):
        read_wrdata(path, ["q"])


@pytest.mark.parametrize("times", [(0, 2e-9, 1e-9), (0, 1e-9, 1e-9)])
def test_time_must_increase(tmp_path, times):
    rows = "".join(f" {t} 0.5\n" for t in times)
    with pytest.raises(MeasurementError, match="time"):
        read_wrdata(write(tmp_path, " time q\n" + rows), ["q"])


def test_time_first(tmp_path):
    with pytest.raises(MeasurementError, match="not time"):
        read_wrdata(write(tmp_path, " q time\n 0 0\n 1 1e-9\n"), ["q"])


def test_without_singlescale(tmp_path):
    path = write(tmp_path, " time a time b\n 0 0 0 0\n 1e-9 1 1e-9 1\n")
    with pytest.raises(MeasurementError, match="repeated"):
        read_wrdata(path, ["a", "b"])


def test_checked_lengths_differ():
    with pytest.raises(MeasurementError):
        checked([0, 1, 2], [0, 1])


def test_checked_passes_good_data():
    t, v = checked([0, 1, 2], [3, 4, 5])
    assert isinstance(t, np.ndarray) and v.dtype == float
