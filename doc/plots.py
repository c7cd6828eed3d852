"""Plots of the datasheet, each read from the printed output of one run."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.errors import MeasurementError  # noqa: E402
from measure.printed import bench_log, command_log, figures, one, printed  # noqa: E402

SLICES = ["upper", "middle", "lower"]
CORNER_ORDER = ["tt", "ss_cold", "ss_hot", "ff_hot"]
BAND_EDGES = re.compile(r"^ripple: (\w+) band edges move by (\S+) and (\S+) mV\s*$")
LOAD_FIGURE = re.compile(r"^(model|transistors)_(\d+p\d+)ff_mv$")
LOAD_STEPS = ["0p0", "0p5", "1p0", "1p5", "2p0"]
SIZE = (5.0, 3.2)
DPI = 100


def read_log(path):
    if not path.is_file():
        raise MeasurementError(f"no run log {path}")
    return path.read_text(errors="replace")


# readers

def read_overdrive(run, corner="tt"):
    """(overdrive in uV, decision time in ns) of every trial, and the window in ns."""
    log = bench_log(run, "overdrive", corner)
    trials, window, trial = [], None, None
    for name, value in printed(read_log(log)):
        if name == "trial_uv":
            if trial is not None:
                raise MeasurementError(f"{log}: trial {trial} uV has no decision time")
            trial = value
        elif name == "decide_ns":
            if trial is None:
                raise MeasurementError(f"{log}: decision time {value} ns with no trial")
            trials.append((trial, value))
            trial = None
        elif name == "window_ns":
            if window is not None:
                raise MeasurementError(f"{log}: window printed twice")
            window = value
    if trial is not None:
        raise MeasurementError(f"{log}: trial {trial} uV has no decision time")
    if window is None or window <= 0:
        raise MeasurementError(f"{log}: no window")
    if not trials:
        raise MeasurementError(f"{log}: no trial")

    # each overdrive once with each sign
    signs = {}
    for overdrive, decide in trials:
        if overdrive == 0 or decide <= 0:
            raise MeasurementError(f"{log}: trial {overdrive} uV at {decide} ns")
        signs.setdefault(abs(overdrive), []).append(overdrive > 0)
    for magnitude, seen in signs.items():
        if sorted(seen) != [False, True]:
            raise MeasurementError(f"{log}: {magnitude} uV is not tried once with each sign")
    return trials, window


def read_offset(run, samples=30, corner="tt"):
    """Offset of each slice in each mismatch sample, from the offset bench's sample logs."""
    folder = run / "spec" / "offset"
    if not folder.is_dir():
        raise MeasurementError(f"no offset runs in {folder}")
    numbers = []
    for sample in folder.glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{corner}_sample_(\d+)", sample.name)
        if not match:
            raise MeasurementError(f"unexpected sample folder {sample}")
        numbers.append(int(match.group(1)))
    if sorted(numbers) != list(range(1, samples + 1)):
        raise MeasurementError(f"{folder}: samples {sorted(numbers)}, expected 1 to {samples}")

    offsets = {slice_name: [] for slice_name in SLICES}
    for number in range(1, samples + 1):
        log = bench_log(run, "offset", f"{corner}_sample_{number}")
        found = figures(read_log(log))
        for slice_name in SLICES:
            offsets[slice_name].append(one(found, f"vos_{slice_name}_mv", str(log)))
    return offsets


def read_ripple(run):
    """Move of each slice's band edges and the printed shift, for each corner of a ripple run."""
    folder = run / "spec" / "ripple"
    corners = sorted((path.name for path in folder.iterdir() if path.is_dir()), key=corner_key) if folder.is_dir() else []
    if not corners:
        raise MeasurementError(f"no ripple runs in {folder}")
    result = {}
    for corner in corners:
        log = command_log(run, "ripple", corner)
        text = read_log(log)
        edges = {}
        for line in text.splitlines():
            if not line.startswith("ripple: ") or "band edges" not in line:
                continue
            match = BAND_EDGES.match(line)
            if not match or match.group(1) not in SLICES:
                raise MeasurementError(f"{log}: unparsed line {line.strip()}")
            if match.group(1) in edges:
                raise MeasurementError(f"{log}: {match.group(1)} printed twice")
            try:
                low, high = float(match.group(2)), float(match.group(3))
            except ValueError:
                raise MeasurementError(f"{log}: unparsed line {line.strip()}") from None
            if not (math.isfinite(low) and math.isfinite(high)):
                raise MeasurementError(f"{log}: non-finite edge in {line.strip()}")
            edges[match.group(1)] = (low, high)
        if sorted(edges) != sorted(SLICES):
            raise MeasurementError(f"{log}: band edges of {sorted(edges)}, expected every slice")
        shift = one(figures(text), "shift_mv", str(log))
        largest = max(abs(value) for pair in edges.values() for value in pair)
        if not math.isclose(shift, largest, rel_tol=1e-4, abs_tol=1e-4):
            raise MeasurementError(f"{log}: shift_mv {shift} is not the largest edge move {largest}")
        result[corner] = {"edges": edges, "shift": shift}
    return result


def read_load_sweep(log):
    """(added fF, model mV, transistors mV) at each step of the output load sweep."""
    found = {}
    for name, value in printed(read_log(log)):
        match = LOAD_FIGURE.match(name)
        if not match:
            continue
        kind, step = match.groups()
        if step not in LOAD_STEPS:
            raise MeasurementError(f"{log}: unexpected step {name}")
        if (kind, step) in found:
            raise MeasurementError(f"{log}: {name} printed twice")
        found[(kind, step)] = value
    missing = [f"{kind}_{step}ff_mv" for step in LOAD_STEPS for kind in ("model", "transistors")
               if (kind, step) not in found]
    if missing:
        raise MeasurementError(f"{log}: no {', '.join(missing)}")
    return [(float(step.replace("p", ".")), found[("model", step)], found[("transistors", step)])
            for step in LOAD_STEPS]


def corner_key(name):
    return (CORNER_ORDER.index(name), name) if name in CORNER_ORDER else (len(CORNER_ORDER), name)


# plots

def figure(columns=1, width=SIZE[0]):
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot.subplots(1, columns, figsize=(width, SIZE[1]), dpi=DPI, sharey=True)


def save(plot, output):
    plot.tight_layout()
    plot.savefig(output, dpi=DPI)
    pyplot.close(plot)


def plot_overdrive(run, output, corner="tt"):
    trials, window = read_overdrive(run, corner)
    plot, axes = figure()
    for positive, marker, label in [(True, "o", "inp above inn"), (False, "s", "inp below inn")]:
        points = sorted((abs(o), d) for o, d in trials if (o > 0) == positive and d <= window)
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=marker, markersize=4, label=label)
    undecided = [abs(o) for o, d in trials if d > window]
    if undecided:
        axes.plot(undecided, [window] * len(undecided), "x", color="red", label="undecided in the window")
    axes.axhline(window, color="grey", linestyle="--", linewidth=1, label=f"window {window:.3f} ns")
    axes.set_xscale("log")
    axes.set_xlabel("overdrive (uV)")
    axes.set_ylabel("latch at 90% to outputs apart by vdd/2 (ns)")
    axes.set_title(f"Middle slice decision time, {corner}")
    axes.legend(loc="lower left")
    save(plot, output)
    decided = [d for _, d in trials if d <= window]
    return f"overdrive {corner}: {len(trials)} trials, {len(undecided)} undecided, {min(decided):.3f} to {max(decided):.3f} ns, window {window:.3f} ns"


def plot_offset(run, output, samples=30, corner="tt"):
    offsets = read_offset(run, samples, corner)
    values = [value for slice_values in offsets.values() for value in slice_values]
    low, high = math.floor(min(values) / 5) * 5, math.ceil(max(values) / 5) * 5
    high = max(high, low + 5)
    bins = [low + 2.5 * step for step in range(int((high - low) / 2.5) + 1)]
    plot, panels = figure(columns=len(SLICES), width=6.4)
    sigmas = {}
    for index, (axes, slice_name) in enumerate(zip(panels, SLICES)):
        sigmas[slice_name] = statistics.stdev(offsets[slice_name])
        axes.hist(offsets[slice_name], bins=bins, color=f"C{index}", edgecolor="white")
        axes.set_title(f"{slice_name}, sigma {sigmas[slice_name]:.2f} mV")
        axes.set_xlabel("threshold less nominal (mV)")
    panels[0].set_ylabel(f"samples of {samples} at {corner}")
    save(plot, output)
    return f"offset {corner}: " + ", ".join(f"{name} sigma {sigma:.2f} mV" for name, sigma in sigmas.items())


def plot_ripple(run, output):
    result = read_ripple(run)
    plot, axes = figure(width=6.0)
    width = 0.6 / len(result)
    for index, (corner, entry) in enumerate(result.items()):
        for position, slice_name in enumerate(SLICES):
            low, high = entry["edges"][slice_name]
            x = position + (index - (len(result) - 1) / 2) * width
            colour = f"C{index}"
            axes.plot([x, x], [low, high], color=colour, linewidth=1, label=corner if position == 0 else None)
            axes.plot(x, low, "v", color=colour, markersize=6)
            axes.plot(x, high, "^", color=colour, markersize=6, markerfacecolor="none")
    axes.plot([], [], "v", color="black", label="low edge")
    axes.plot([], [], "^", color="black", markerfacecolor="none", label="high edge")
    axes.axhline(0, color="black", linewidth=0.8)
    axes.set_xticks(range(len(SLICES)), SLICES)
    axes.set_xlim(-0.5, len(SLICES) - 0.5)
    axes.set_ylabel("band edge less ripple-free threshold (mV)")
    axes.set_title("Threshold band under 50 mV, 37 MHz ripple on vdd")
    axes.legend(loc="center left", bbox_to_anchor=(1.0, 0.5))
    save(plot, output)
    return "ripple: " + ", ".join(f"{corner} shift {entry['shift']:g} mV" for corner, entry in result.items())


def plot_load_sweep(log, output):
    steps = read_load_sweep(log)
    plot, axes = figure()
    axes.plot([s[0] for s in steps], [s[1] for s in steps], marker="o", markersize=4, label="balanced-mode model")
    axes.plot([s[0] for s in steps], [s[2] for s in steps], marker="s", markersize=4, label="transistors")
    axes.set_xlabel("capacitance added to one output (fF)")
    axes.set_ylabel("offset (mV)")
    axes.set_title("Offset against output load imbalance")
    axes.legend(loc="upper left")
    save(plot, output)
    return "load sweep: " + ", ".join(f"{fF:g} fF model {m:g} transistors {t:g} mV" for fF, m, t in steps)


def main(argv=None):
    parser = argparse.ArgumentParser()
    plots = parser.add_subparsers(dest="plot", required=True)
    overdrive = plots.add_parser("overdrive", help="decision time against overdrive")
    overdrive.add_argument("run", type=Path, help="--out folder of the overdrive bench")
    overdrive.add_argument("--corner", default="tt")
    offset = plots.add_parser("offset", help="offset histogram of a mismatch run")
    offset.add_argument("run", type=Path, help="--out folder of the offset bench with --samples")
    offset.add_argument("--samples", type=int, default=30)
    offset.add_argument("--corner", default="tt")
    ripple = plots.add_parser("ripple", help="band edges under supply ripple")
    ripple.add_argument("run", type=Path, help="--out folder of the ripple bench")
    load = plots.add_parser("load", help="offset against added output capacitance")
    load.add_argument("log", type=Path, help="log of the output load sweep")
    for sub in (overdrive, offset, ripple, load):
        sub.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args(argv)

    if arguments.plot == "overdrive":
        summary = plot_overdrive(arguments.run, arguments.output, arguments.corner)
    elif arguments.plot == "offset":
        summary = plot_offset(arguments.run, arguments.output, arguments.samples, arguments.corner)
    elif arguments.plot == "ripple":
        summary = plot_ripple(arguments.run, arguments.output)
    else:
        summary = plot_load_sweep(arguments.log, arguments.output)
    print(summary)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
