"""Figures read from the run folders that `signoff sim` leaves."""
import re
from pathlib import Path

from measure.errors import MeasurementError
from measure.printed import bench_log, command_log, figures, one  # noqa: F401

SLICES = ("upper", "middle", "lower")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
BAND_EDGES = re.compile(rf"^ripple: (\w+) band edges move by {NUMBER} and {NUMBER} mV\s*$")
RIPPLE_FREE = re.compile(
    rf"^ripple: (\w+) threshold without ripple {NUMBER} mV after a held 0 "
    rf"and {NUMBER} mV after a held 1\s*$")


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no run log")
    return path.read_text()


def from_log(reader, path):
    """reader applied to the text of a run's log, its failure naming the log."""
    text = read_log(path)
    try:
        return reader(text)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def sample_figures(out, bench, corner, samples, name):
    """The one value of name in each of samples 1 to samples, in sample order.

    Every sample must be there, and no more than asked for, so that a sigma is
    never taken over a run that stopped short or over two runs mixed.
    """
    if samples < 2 or int(samples) != samples:
        raise MeasurementError(f"{samples} is not a sample count")
    folder = Path(out) / "spec" / bench
    present = sorted(path.name for path in folder.glob(f"{corner}_sample_*"))
    expected = sorted(f"{corner}_sample_{k}" for k in range(1, samples + 1))
    if present != expected:
        extra = sorted(set(present) - set(expected))
        missing = sorted(set(expected) - set(present))
        raise MeasurementError(
            f"{folder}: samples {missing or 'none'} missing and {extra or 'none'} not asked for")
    return [one(figures(read_log(bench_log(Path(out), bench, f"{corner}_sample_{k}"))), name,
                f"{bench} {corner} sample {k}")
            for k in range(1, samples + 1)]


def offset_samples(out, corner, samples):
    """Each slice's offset in mV, one value a sample, from an offset run."""
    return {slice_name: sample_figures(out, "offset", corner, samples, f"vos_{slice_name}_mv")
            for slice_name in SLICES}


def worst_sample(offsets):
    """The sample, counted from 1, whose largest offset magnitude over the slices is largest.

    offsets maps each slice to its values in sample order. The first of equal
    samples is taken.
    """
    counts = {len(values) for values in offsets.values()}
    if not offsets or len(counts) != 1 or counts == {0}:
        raise MeasurementError("offsets need the same number of samples in every slice")
    largest = [max(abs(values[k]) for values in offsets.values()) for k in range(counts.pop())]
    return largest.index(max(largest)) + 1


def _slice_lines(pattern, log_text, what):
    found = {}
    for line in log_text.splitlines():
        if not line.startswith("ripple: ") or what not in line:
            continue
        match = pattern.match(line)
        if not match:
            raise MeasurementError(f"unparsed ripple line: {line.strip()}")
        slice_name = match.group(1)
        if slice_name not in SLICES:
            raise MeasurementError(f"ripple line names no slice: {line.strip()}")
        if slice_name in found:
            raise MeasurementError(f"ripple: {slice_name} {what} printed twice")
        found[slice_name] = (float(match.group(2)), float(match.group(3)))
    missing = [name for name in SLICES if name not in found]
    if missing:
        raise MeasurementError(f"ripple: no {what} for {', '.join(missing)}")
    return found


def band_edges(log_text):
    """Each slice's (low, high) band-edge move in mV from a ripple run's log."""
    return _slice_lines(BAND_EDGES, log_text, "band edges")


def ripple_free_thresholds(log_text):
    """Each slice's ripple-free (after a held 0, after a held 1) threshold less nominal, in mV."""
    return _slice_lines(RIPPLE_FREE, log_text, "threshold without ripple")


def capnodes(log_text):
    """The model's and the transistors' offset in mV for 2 fF at nodes a to d."""
    found = figures(log_text)
    return {node: (one(found, f"model_{node}_mv", "capnodes"),
                   one(found, f"transistors_{node}_mv", "capnodes"))
            for node in "abcd"}


def noise_estimate(log_text):
    """The noise bench's input-referred noise estimate in uV."""
    value = one(figures(log_text), "noise_estimate_uv", "noise")
    if not value > 0:
        raise MeasurementError(f"noise estimate {value} uV is not positive")
    return value


def check_same_draw(ripple_free, offsets, tolerance_mv):
    """Fail unless a ripple run's ripple-free thresholds match an offset run's sample.

    ripple_free maps each slice to its (after a held 0, after a held 1) threshold
    less nominal, and offsets maps it to that sample's offset, all in mV. Two
    mismatch draws differ by several mV in at least one of three slices, so a
    match in all three shows that both runs drew the same sample.
    """
    for slice_name in SLICES:
        if slice_name not in ripple_free or slice_name not in offsets:
            raise MeasurementError(f"no {slice_name} slice to compare")
        ripple = sum(ripple_free[slice_name]) / 2
        if not abs(ripple - offsets[slice_name]) <= tolerance_mv:
            raise MeasurementError(
                f"the {slice_name} slice's threshold is {ripple:.3f} mV in the ripple run and "
                f"{offsets[slice_name]:.3f} mV in the offset run, so the two runs did not draw "
                "the same mismatch sample")
