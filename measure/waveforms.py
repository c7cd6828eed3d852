from pathlib import Path

import numpy as np

from measure.errors import MeasurementError


def read_wrdata(path, names):
    """Vectors from an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name, with "time" always
    present. Names are matched exactly as ngspice wrote them.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: needs a header and at least two rows")

    # header
    header = lines[0].split()
    if header[0] != "time":
        raise MeasurementError(f"{path}: first vector is {header[0]!r}, not time")
    # A file written without wr_singlescale repeats time before every vector.
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path}: repeated vector names {header}")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no vector {', '.join(missing)}")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite value")

    # time
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")

    columns = {name: data[:, header.index(name)] for name in names}
    columns["time"] = time
    return columns


def checked(t, *vectors):
    """t and vectors as float arrays, after checking that they form one waveform."""
    t = np.asarray(t, dtype=float)
    vectors = [np.asarray(v, dtype=float) for v in vectors]
    if t.ndim != 1 or len(t) < 2:
        raise MeasurementError("a waveform needs at least two time points")
    for v in vectors:
        if v.shape != t.shape:
            raise MeasurementError(f"{len(v)} values against {len(t)} time points")
    if not all(np.all(np.isfinite(x)) for x in [t, *vectors]):
        raise MeasurementError("NaN or infinite value in a waveform")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")
    return (t, *vectors)
