"""Sizing sweep on scratch copies of the project, one copy a candidate.

Each candidate is a set of device sizes over BASE. The copy's circuits are
rewritten with those sizes, its bank is drawn again from them, and each bench
runs through `signoff sim` with its own --out, so the product's files never
change. Benches run on the extracted bank unless --schematic is given.

The comparator is written as its drawn fingers, so a comparator size is the
device's total width, shared evenly by the fingers that the schematic has.
"""

import argparse
import math
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.errors import MeasurementError  # noqa: E402
from measure.printed import bench_log, figures, one  # noqa: E402

COPIED = ["circuits", "benches", "signoff", "model", "layout", "Makefile"]
DELAY_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
OFFSET_CORNERS = ["tt", "ss_hot"]
SLICES = ["upper", "middle", "lower"]
POWER_BLOCKS = ["bank", "clock", "hold", "load", "ladder", "total"]
# rows that a candidate must meet before its offset run, and the bound of each
GATE_ROWS = {"delay": "max", "power": "max", "glitch_margin": "min", "reset_residual": "max"}

# Device (file, instance) to (W, L) in um, or (W, L, model).
COMPARATOR = "circuits/lg_comparator.spice"
LATCH = "circuits/sr_latch.spice"
NAND = "circuits/nand2.spice"
CLOCK = "circuits/clock_buffer.spice"
# files written as one instance a drawn finger
FINGERED = {COMPARATOR}
# diffusion beyond the gate on each side, as drawn
EXTENSION = 0.5
# drawing grid
GRID = 0.005

# Reference point: the landed design with the quad at 5/0.8 um.
BASE = {
    (COMPARATOR, "XM1"): (5, 0.8),
    (COMPARATOR, "XM2"): (5, 0.8),
    (COMPARATOR, "XM3"): (5, 0.8),
    (COMPARATOR, "XM4"): (5, 0.8),
    (COMPARATOR, "XM5"): (8, 0.5),
    (COMPARATOR, "XM6"): (8, 0.5),
    (COMPARATOR, "XM7"): (14, 0.5),
    (COMPARATOR, "XM8"): (14, 0.5),
    (COMPARATOR, "XM9"): (4.5, 0.15),
    (COMPARATOR, "XM12"): (4.5, 0.15),
    (COMPARATOR, "XM10"): (8, 0.35, "pfet_01v8_lvt"),
    (COMPARATOR, "XM11"): (8, 0.35, "pfet_01v8_lvt"),
    (LATCH, "XNS1"): (1, 0.15, "nfet_01v8"),
    (LATCH, "XPS1"): (0.42, 0.15),
    (LATCH, "XNR1"): (1, 0.15, "nfet_01v8"),
    (LATCH, "XPR1"): (0.42, 0.15),
    (LATCH, "XNS2"): (0.65, 0.15),
    (LATCH, "XPS2"): (1.3, 0.15),
    (LATCH, "XNR2"): (0.65, 0.15),
    (LATCH, "XPR2"): (1.3, 0.15),
    (NAND, "XMA"): (1, 0.15),
    (NAND, "XMB"): (1, 0.15),
    (NAND, "XPA"): (1, 0.15),
    (NAND, "XPB"): (1, 0.15),
    (CLOCK, "XN1"): (0.65, 0.15),
    (CLOCK, "XP1"): (1.6, 0.15),
    (CLOCK, "XN2"): (2, 0.15),
    (CLOCK, "XP2"): (5, 0.15),
    (CLOCK, "XN3"): (6, 0.15),
    (CLOCK, "XP3"): (15, 0.15),
    (CLOCK, "XN4"): (20, 0.15),
    (CLOCK, "XP4"): (50, 0.15),
}


def pair(first, second, size):
    return {(COMPARATOR, first): size, (COMPARATOR, second): size}


def quad(size):
    return {(COMPARATOR, name): size for name in ("XM1", "XM2", "XM3", "XM4")}


def pmos_pair(width, length):
    return pair("XM10", "XM11", (width, length, "pfet_01v8_lvt"))


def hold_latch(first_n, first_p, second_n, second_p, nand, nand_feedback_p=None):
    sizes = {}
    for side in ("S", "R"):
        sizes[(LATCH, f"XN{side}1")] = first_n
        sizes[(LATCH, f"XP{side}1")] = first_p
        sizes[(LATCH, f"XN{side}2")] = second_n
        sizes[(LATCH, f"XP{side}2")] = second_p
    for name in ("XMA", "XMB", "XPA"):
        sizes[(NAND, name)] = nand
    sizes[(NAND, "XPB")] = nand_feedback_p or nand
    return sizes


def clock_buffer(*stages):
    sizes = {}
    for number, (n_width, p_width) in enumerate(stages, start=1):
        sizes[(CLOCK, f"XN{number}")] = (n_width, 0.15)
        sizes[(CLOCK, f"XP{number}")] = (p_width, 0.15)
    return sizes


# hold latch with its first inverter tripled and the rest doubled
HOLD_TRIPLED = hold_latch((3, 0.15), (1.26, 0.15), (1.3, 0.15), (2.6, 0.15), (2, 0.15))
# hold latch skewed for the comparator output's fall: LVT pull-down in the first inverter,
# weak pull-up in the second, weak feedback pull-up in the NANDs
HOLD_SKEWED = hold_latch(
    (5, 0.15, "nfet_01v8_lvt"), (1.68, 0.15), (1.3, 0.15), (0.42, 0.15), (2, 0.15), (0.42, 0.15)
)
# skewed hold latch with a lower trip point and stronger NANDs
TRIP_LOW = hold_latch(
    (7, 0.15, "nfet_01v8_lvt"), (1.68, 0.15), (1.3, 0.15), (0.42, 0.15), (3, 0.15), (0.42, 0.15)
)
# clock buffer skewed for the latch line's rise
CLOCK_SKEWED = clock_buffer((1, 1), (1.2, 6), (9, 8), (16, 60))
# the same with the devices of the latch line's falling path as landed, so that the
# latch line falls as fast as in the first cut
CLOCK_RISE = clock_buffer((1, 1.6), (2, 6), (9, 15), (20, 60))
WIDE_LATCH = {**pair("XM5", "XM6", (17, 0.5)), **pmos_pair(14.5, 0.35)}
SKEWED = {
    **WIDE_LATCH,
    **pmos_pair(14.5, 0.38),
    **pair("XM9", "XM12", (11, 0.15)),
    **HOLD_SKEWED,
    **CLOCK_SKEWED,
}

LATCH_FALL = {**SKEWED, **pmos_pair(14.5, 0.40), **CLOCK_RISE, **pair("XM9", "XM12", (9, 0.15))}
SHORT_LATCH = {**LATCH_FALL, **pair("XM7", "XM8", (14, 0.15)), **pair("XM5", "XM6", (17, 0.35))}
NARROW_SWITCHES = {**SHORT_LATCH, **pair("XM7", "XM8", (10, 0.15))}
# the last two stages of the clock buffer scaled to the lighter latch line
LIGHT_CLOCK = {**NARROW_SWITCHES, **clock_buffer((1, 1.6), (2, 6), (6, 10), (14, 40))}

# hold latch with a stronger second inverter and stronger NANDs on the decision's edges
HOLD_FAST = hold_latch(
    (5, 0.15, "nfet_01v8_lvt"), (1.68, 0.15), (2.6, 0.15), (0.42, 0.15), (3, 0.15), (0.42, 0.15)
)
# the same with the first inverter grown at its ratio, which keeps its trip point
HOLD_FAST_FIRST = hold_latch(
    (7, 0.15, "nfet_01v8_lvt"), (2.4, 0.15), (2.6, 0.15), (0.42, 0.15), (3, 0.15), (0.42, 0.15)
)
# the last two stages grown for the heavier latch line of longer switches
CLOCK_HEAVY = clock_buffer((1, 1.6), (2, 6), (8, 14), (20, 56))

STRONG = {**LIGHT_CLOCK, **HOLD_FAST, **pair("XM7", "XM8", (10, 0.5)), **pmos_pair(18, 0.45)}

CANDIDATES = [
    ("base", "quad 5/0.8, everything else as landed", {}),
    ("wide", "M5, M6 17/0.5, M10, M11 14.5/0.35, hold latch tripled", {**WIDE_LATCH, **HOLD_TRIPLED}),
    ("pmos_038", "wide with M10, M11 14.5/0.38, M9, M12 11/0.15, skewed hold latch and clock buffer",
     SKEWED),
    ("switches_12", "pmos_038 with M7, M8 12/0.5", {**SKEWED, **pair("XM7", "XM8", (12, 0.5))}),
    ("switches_7", "pmos_038 with M7, M8 7/0.5", {**SKEWED, **pair("XM7", "XM8", (7, 0.5))}),
    ("pmos_040", "pmos_038 with M10, M11 14.5/0.40", {**SKEWED, **pmos_pair(14.5, 0.40)}),
    ("pmos_050", "pmos_038 with M10, M11 14.5/0.50", {**SKEWED, **pmos_pair(14.5, 0.50)}),
    ("quad_area", "pmos_038 with the quad at 10/1.6", {**SKEWED, **quad((10, 1.6))}),
    ("hold_skewed", "wide with the skewed hold latch and M9, M12 11/0.15",
     {**WIDE_LATCH, **HOLD_SKEWED, **pair("XM9", "XM12", (11, 0.15))}),
    ("clock_landed", "pmos_038 with the landed clock buffer",
     {**SKEWED, **clock_buffer((0.65, 1.6), (2, 5), (6, 15), (20, 50))}),
    ("latch_fall", "pmos_040 with the clock buffer's falling path as landed and M9, M12 9/0.15",
     {**SKEWED, **pmos_pair(14.5, 0.40), **CLOCK_RISE, **pair("XM9", "XM12", (9, 0.15))}),
    ("trip_low", "pmos_040 with M7, M8 12/0.5, the first inverter's pull-down 7 um, NANDs 3 um",
     {**SKEWED, **pmos_pair(14.5, 0.40), **pair("XM7", "XM8", (12, 0.5)), **TRIP_LOW}),
    ("trip_low_14", "trip_low with M7, M8 14/0.5",
     {**SKEWED, **pmos_pair(14.5, 0.40), **TRIP_LOW}),
    ("short_switches", "latch_fall with M7, M8 14/0.15",
     {**LATCH_FALL, **pair("XM7", "XM8", (14, 0.15))}),
    ("short_latch", "short_switches with M5, M6 17/0.35", SHORT_LATCH),
    ("narrow_switches", "short_latch with M7, M8 10/0.15", NARROW_SWITCHES),
    ("light_clock", "narrow_switches with the clock buffer's stages 3 and 4 at 6/10 and 14/40 um",
     LIGHT_CLOCK),
    ("wide_pmos", "light_clock with M10, M11 18/0.4", {**LIGHT_CLOCK, **pmos_pair(18, 0.4)}),
    ("long_pmos", "light_clock with M10, M11 14.5/0.45", {**LIGHT_CLOCK, **pmos_pair(14.5, 0.45)}),
    ("wide_latch", "light_clock with M5, M6 20/0.35 and M9, M12 10/0.15",
     {**LIGHT_CLOCK, **pair("XM5", "XM6", (20, 0.35)), **pair("XM9", "XM12", (10, 0.15))}),
    ("standard_pmos", "short_latch with M10, M11 as pfet_01v8",
     {**SHORT_LATCH, **pair("XM10", "XM11", (14.5, 0.4, "pfet_01v8"))}),
    ("switches_03", "light_clock with M7, M8 10/0.3", {**LIGHT_CLOCK, **pair("XM7", "XM8", (10, 0.3))}),
    ("switches_05", "light_clock with M7, M8 10/0.5", {**LIGHT_CLOCK, **pair("XM7", "XM8", (10, 0.5))}),
    ("switches_8_03", "light_clock with M7, M8 8/0.3", {**LIGHT_CLOCK, **pair("XM7", "XM8", (8, 0.3))}),
    ("switches_03_clock", "switches_03 with the clock buffer's stages 3 and 4 at 8/14 and 20/56 um",
     {**LIGHT_CLOCK, **pair("XM7", "XM8", (10, 0.3)), **CLOCK_HEAVY}),
    ("latch_05", "light_clock with M5, M6 17/0.5", {**LIGHT_CLOCK, **pair("XM5", "XM6", (17, 0.5))}),
    ("latch_042", "light_clock with M5, M6 17/0.42", {**LIGHT_CLOCK, **pair("XM5", "XM6", (17, 0.42))}),
    ("pmos_18_045", "light_clock with M10, M11 18/0.45", {**LIGHT_CLOCK, **pmos_pair(18, 0.45)}),
    ("pmos_18_05", "light_clock with M10, M11 18/0.5", {**LIGHT_CLOCK, **pmos_pair(18, 0.5)}),
    ("hold_fast", "light_clock with the hold latch's second inverter pull-down at 2.6 um and the NANDs "
     "at 3 um", {**LIGHT_CLOCK, **HOLD_FAST}),
    ("hold_fast_first", "hold_fast with the first inverter at 7 um LVT pull-down and 2.4 um pull-up",
     {**LIGHT_CLOCK, **HOLD_FAST_FIRST}),
    ("reset_11", "light_clock with M9, M12 11/0.15", {**LIGHT_CLOCK, **pair("XM9", "XM12", (11, 0.15))}),
    ("long_switches", "hold_fast with M7, M8 10/0.5",
     {**LIGHT_CLOCK, **HOLD_FAST, **pair("XM7", "XM8", (10, 0.5))}),
    ("balanced", "hold_fast with M7, M8 10/0.3 and M10, M11 18/0.45",
     {**LIGHT_CLOCK, **HOLD_FAST, **pair("XM7", "XM8", (10, 0.3)), **pmos_pair(18, 0.45)}),
    ("fast_8_03", "hold_fast with M7, M8 8/0.3", {**LIGHT_CLOCK, **HOLD_FAST, **pair("XM7", "XM8", (8, 0.3))}),
    ("fast_10_03", "hold_fast with M7, M8 10/0.3",
     {**LIGHT_CLOCK, **HOLD_FAST, **pair("XM7", "XM8", (10, 0.3))}),
    ("fast_10_04", "hold_fast with M7, M8 10/0.4",
     {**LIGHT_CLOCK, **HOLD_FAST, **pair("XM7", "XM8", (10, 0.4))}),
    ("strong", "long_switches with M10, M11 18/0.45", STRONG),
    ("strong_latch", "strong with M5, M6 17/0.42 and M9, M12 11/0.15",
     {**STRONG, **pair("XM5", "XM6", (17, 0.42)), **pair("XM9", "XM12", (11, 0.15))}),
    ("medium", "strong with M7, M8 10/0.4", {**STRONG, **pair("XM7", "XM8", (10, 0.4))}),
    ("long_latch", "long_switches with M5, M6 17/0.42 and M9, M12 11/0.15",
     {**LIGHT_CLOCK, **HOLD_FAST, **pair("XM7", "XM8", (10, 0.5)), **pair("XM5", "XM6", (17, 0.42)),
      **pair("XM9", "XM12", (11, 0.15))}),
    ("light_reset", "long_switches with M9, M12 7/0.15",
     {**LIGHT_CLOCK, **HOLD_FAST, **pair("XM7", "XM8", (10, 0.5)), **pair("XM9", "XM12", (7, 0.15))}),
]


def device_line(line, width, length, model=None):
    """Rewrite W, L, the junction geometry and optionally the model of one device line.

    W is the total width. The line's nf is kept: one finger, or an even number with
    every drain inside, as the clock buffer's devices are drawn.
    """
    match = re.search(r"\bnf=(\d+)\b", line)
    if not match:
        raise ValueError(f"no nf in: {line.strip()}")
    fingers = int(match.group(1))
    if fingers != 1 and fingers % 2:
        raise ValueError(f"odd finger count: {line.strip()}")
    if model is not None:
        line, count = re.subn(r"\bsky130_fd_pr__\w+", f"sky130_fd_pr__{model}", line)
        if count != 1:
            raise ValueError(f"no single model name in: {line.strip()}")
    finger = width / fingers
    if fingers == 1:
        drains, sources = 1, 1
        drain_perimeter = source_perimeter = 2 * finger + 0.58
    else:
        drains, sources = fingers // 2, fingers // 2 + 1
        drain_perimeter = drains * 0.58
        source_perimeter = 2 * (finger + 0.58) + (sources - 2) * 0.58
    # 0.29 um of diffusion beyond the gate on each side
    values = {
        "W": width,
        "L": length,
        "AD": round(drains * finger * 0.29, 4),
        "AS": round(sources * finger * 0.29, 4),
        "PD": round(drain_perimeter, 4),
        "PS": round(source_perimeter, 4),
    }
    for key, value in values.items():
        line, count = re.subn(rf"\b{key}=[0-9.]+", f"{key}={value:g}", line)
        if count != 1:
            raise ValueError(f"{key} appears {count} times in: {line.strip()}")
    return line


def number(value):
    """Value for a netlist, to 1e-6 um, without trailing zeros."""
    return f"{round(value, 6):.6f}".rstrip("0").rstrip(".")


def parameter(line, key):
    found = re.findall(rf"\b{key}=([0-9.eE+-]+)", line)
    if len(found) != 1:
        raise ValueError(f"{key} appears {len(found)} times in: {line.strip()}")
    return float(found[0])


def on_grid(value):
    return math.isclose(value / GRID, round(value / GRID), abs_tol=1e-6)


def diffusion(area, perimeter, width, line):
    """Share of one drain or source that a finger owns, and its count of ends.

    A diffusion is EXTENSION wide beside the gate. A finger owns all of one at
    the end of its row and half of one shared with the next finger. Its
    perimeter is twice its share of the width plus one EXTENSION for each end
    it owns.
    """
    share = area / (EXTENSION * width)
    if not any(math.isclose(share, whole, abs_tol=1e-6) for whole in (0.5, 1.0)):
        raise ValueError(f"area {area:g} is neither a whole nor a shared diffusion in: {line.strip()}")
    share = round(share * 2) / 2
    ends = (perimeter - 2 * share * width) / EXTENSION
    if not math.isclose(ends, round(ends), abs_tol=1e-6) or round(ends) < 0:
        raise ValueError(f"perimeter {perimeter:g} does not follow its area in: {line.strip()}")
    return share, round(ends)


def finger_line(line, width, length, model=None):
    """Rewrite one finger: W, L, the model, and its own share of drain and source."""
    if parameter(line, "nf") != 1:
        raise ValueError(f"a finger must have nf=1: {line.strip()}")
    if not (on_grid(width) and on_grid(length)):
        raise ValueError(f"W={width:g} or L={length:g} is off the {GRID} um drawing grid")
    old_width = parameter(line, "W")
    values = {"W": width, "L": length}
    for area_key, perimeter_key in (("AD", "PD"), ("AS", "PS")):
        share, ends = diffusion(parameter(line, area_key), parameter(line, perimeter_key),
                                old_width, line)
        values[area_key] = share * EXTENSION * width
        values[perimeter_key] = 2 * share * width + ends * EXTENSION
    if model is not None:
        line, count = re.subn(r"\bsky130_fd_pr__\w+", f"sky130_fd_pr__{model}", line)
        if count != 1:
            raise ValueError(f"no single model name in: {line.strip()}")
    for key, value in values.items():
        line = re.sub(rf"\b{key}=[0-9.eE+-]+", f"{key}={number(value)}", line)
    return line


def finger_groups(lines):
    """Each device's (finger number, line index) pairs; the number is None on a one-line device."""
    groups = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        match = re.fullmatch(r"(\w+)_(\d+)", fields[0])
        device = match.group(1) if match else fields[0]
        finger = int(match.group(2)) if match else None
        groups.setdefault(device, []).append((finger, index))
    return groups


def rewrite_fingers(lines, devices, name):
    """Each device of devices rewritten as its fingers, the total width shared evenly."""
    groups = finger_groups(lines)
    lines = list(lines)
    for device, size in devices.items():
        found = groups.get(device)
        if not found:
            raise ValueError(f"{name} has no fingers of {device}")
        if any(finger is None for finger, _ in found):
            raise ValueError(f"{name} writes {device} as one line, not as its fingers")
        numbers = sorted(finger for finger, _ in found)
        if numbers != list(range(1, len(numbers) + 1)):
            raise ValueError(f"{name} numbers the fingers of {device} {numbers}, not 1 to {len(numbers)}")
        # every finger of one device: same nets, model, W and L
        kinds = set()
        for _, index in found:
            fields = lines[index].split()
            kinds.add((tuple(fields[1:6]), parameter(lines[index], "W"), parameter(lines[index], "L")))
        if len(kinds) != 1:
            raise ValueError(f"the fingers of {device} in {name} differ in nets, model, W or L")
        width, length, *model = size
        for _, index in found:
            lines[index] = finger_line(lines[index], width / len(found), length, *model)
    return lines


def rewrite_devices(lines, devices, name):
    """Each device of devices rewritten on its one line."""
    lines = list(lines)
    seen = set()
    for index, line in enumerate(lines):
        first = line.split(None, 1)[0] if line.strip() else ""
        if first in devices:
            lines[index] = device_line(line, *devices[first])
            seen.add(first)
    missing = set(devices) - seen
    if missing:
        raise ValueError(f"{name} has no {sorted(missing)}")
    return lines


def apply_sizes(project, sizes):
    by_file = {}
    for (name, device), size in sizes.items():
        by_file.setdefault(name, {})[device] = size
    for name, devices in by_file.items():
        path = project / name
        lines = path.read_text().splitlines(keepends=True)
        rewrite = rewrite_fingers if name in FINGERED else rewrite_devices
        path.write_text("".join(rewrite(lines, devices, name)))


def sigma(values):
    """Sample standard deviation, as signoff's sigma statistic."""
    if len(values) < 2:
        raise ValueError("a sigma needs two values or more")
    return statistics.stdev(values)


def worst(readings, pick):
    """Worst (corner, value) of a corner to value map; pick is min or max."""
    if not readings:
        raise ValueError("no readings")
    corner = pick(readings, key=lambda key: readings[key])
    return corner, readings[corner]


def offset_summary(run_folder, corner, samples):
    """Sigma of each slice over the sample logs of one corner, and how many samples gave it."""
    summary = {}
    for slice_name in SLICES:
        values = []
        for number in range(1, samples + 1):
            log = run_folder / f"{corner}_sample_{number}" / "run.log"
            if not log.exists():
                continue
            found = figures(log.read_text())
            values.extend(found.get(f"vos_{slice_name}_mv", []))
        summary[slice_name] = (sigma(values) if len(values) > 1 else math.nan, len(values))
    return summary


def run(command, cwd, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    return result.returncode


def gate_limits(configurations):
    """Bounds of GATE_ROWS read from the [[spec]] rows of the given configuration files."""
    bounds = {}
    for path in configurations:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                if spec.get("name") in GATE_ROWS:
                    bounds[spec["name"]] = spec[GATE_ROWS[spec["name"]]]
    missing = set(GATE_ROWS) - set(bounds)
    if missing:
        raise ValueError(f"no limit for {sorted(missing)}")
    return bounds


def fast_rows_met(result, limits):
    """Delay, power, glitch margin and reset residual within the configuration's rows."""
    delay, power = result["delay"], result["power"]
    if set(delay) != set(DELAY_CORNERS) or "total" not in power:
        return False
    return (power["total"] <= limits["power"]
            and all(d["delay"] <= limits["delay"] and d["glitch"] >= limits["glitch_margin"]
                    and d["residual"] <= limits["reset_residual"] for d in delay.values()))


def offset_problems(offset, samples):
    """A line for each corner and slice whose sigma lacks samples."""
    problems = []
    for corner, summary in offset.items():
        for slice_name in SLICES:
            count = summary[slice_name][1]
            if count != samples:
                problems.append(f"offset at {corner}: {slice_name} slice has {count} of {samples} samples")
    return problems


def evaluate(name, sizes, scratch, cores, samples, schematic=False, every_offset=False,
             offset=True):
    folder = scratch / name
    project = folder / "project"
    if folder.exists():
        shutil.rmtree(folder)
    project.mkdir(parents=True)
    for item in COPIED:
        copy = shutil.copytree if (ROOT / item).is_dir() else shutil.copy
        copy(ROOT / item, project / item)
    apply_sizes(project, {**BASE, **sizes})
    if not schematic and run(["make", "layout"], project, folder / "layout.log"):
        return {"delay": {}, "power": {}, "offset": None, "problems": ["the bank could not be drawn"]}
    view = ["--schematic"] if schematic else []

    def sim(config, bench, corner, extra=()):
        where = f"{bench}_{corner.replace(',', '_')}"
        out = folder / where
        command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out), *view, *extra]
        code = run(command, project, folder / f"{where}.log")
        return out, code

    problems = []
    with ThreadPoolExecutor(max_workers=cores) as pool:
        delay_jobs = {c: pool.submit(sim, "signoff/slicer.toml", "delay", c) for c in DELAY_CORNERS}
        power_job = pool.submit(sim, "benches/sweeps.toml", "power_split", "tt")
        delay = {}
        for corner, job in delay_jobs.items():
            out, _ = job.result()
            log = bench_log(out, "delay", corner)
            if not log.exists():
                problems.append(f"delay at {corner} gave no log")
                continue
            found = figures(log.read_text())
            try:
                delay[corner] = {
                    "delay": max(found["delay_ns"]),
                    "glitch": one(found, "glitch_margin_v", f"delay {corner}"),
                    "residual": one(found, "reset_residual_mv", f"delay {corner}"),
                    "trip": one(found, "trip_point_v", f"delay {corner}"),
                }
            except (KeyError, MeasurementError) as error:
                problems.append(f"delay at {corner}: {error}")
        out, _ = power_job.result()
        power = {}
        log = bench_log(out, "power_split", "tt")
        if log.exists():
            found = figures(log.read_text())
            for block in POWER_BLOCKS:
                try:
                    power[block] = one(found, f"{block}_mw", "power_split")
                except MeasurementError as error:
                    problems.append(str(error))
        else:
            problems.append("power split gave no log")

    result = {"delay": delay, "power": power, "problems": problems}
    limits = gate_limits([project / "signoff/slicer.limits.toml", project / "signoff/slicer.toml"])
    result["offset"] = None
    if offset and (every_offset or fast_rows_met(result, limits)):
        out, _ = sim("signoff/slicer.toml", "offset", ",".join(OFFSET_CORNERS),
                     ("--samples", str(samples), "-j", str(cores)))
        result["offset"] = {corner: offset_summary(out / "spec" / "offset", corner, samples)
                            for corner in OFFSET_CORNERS}
        problems.extend(offset_problems(result["offset"], samples))
    return result


def row(name, result, samples):
    cells = [name]
    for corner in OFFSET_CORNERS:
        for slice_name in SLICES:
            if result["offset"] is None:
                cells.append("not run")
                continue
            value, count = result["offset"][corner][slice_name]
            text = f"{value:.2f}" if count > 1 else "none"
            cells.append(text if count == samples else f"{text} ({count})")
    delay = result["delay"]
    for corner in ("ss_cold", "ss_hot", "ff_hot"):
        cells.append(f"{delay[corner]['delay']:.3f}" if corner in delay else "none")
    power = result["power"]
    for block in ("total", "bank", "clock", "hold", "ladder"):
        cells.append(f"{power[block]:.3f}" if block in power else "none")
    if delay:
        corner, value = worst({c: d["glitch"] for c, d in delay.items()}, min)
        cells.append(f"{value:.3f} {corner}")
        corner, value = worst({c: d["residual"] for c, d in delay.items()}, max)
        cells.append(f"{value:.3g} {corner}")
    else:
        cells += ["none", "none"]
    return cells


HEADER = ["Candidate", *(f"{slice_name.capitalize()} {corner} mV" for corner in OFFSET_CORNERS
                         for slice_name in SLICES),
          "ss_cold ns", "ss_hot ns", "ff_hot ns",
          "Total mW", "Bank", "Clock", "Hold", "Ladder", "Glitch V", "Residual mV"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--scratch", type=Path, default=Path("/tmp/runs/sizing/sweep"))
    parser.add_argument("--cores", type=int, default=4)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--only", nargs="*", help="candidate names to run")
    parser.add_argument("--schematic", action="store_true", help="simulate the bank's schematic")
    parser.add_argument("--every-offset", action="store_true",
                        help="run the offset search also where delay, power, glitch or residual miss")
    parser.add_argument("--no-offset", action="store_true",
                        help="run delay and power alone, for a first look at many candidates")
    arguments = parser.parse_args()

    chosen = [c for c in CANDIDATES if not arguments.only or c[0] in arguments.only]
    if arguments.only and len(chosen) != len(arguments.only):
        parser.error("unknown candidate name")
    failed = False
    print(" | ".join(HEADER), flush=True)
    for name, description, sizes in chosen:
        result = evaluate(name, sizes, arguments.scratch, arguments.cores, arguments.samples,
                          arguments.schematic, arguments.every_offset, not arguments.no_offset)
        print(" | ".join(row(name, result, arguments.samples)), flush=True)
        for problem in result["problems"]:
            print(f"  {name}: {problem}", flush=True)
            failed = True
    for name, description, _ in chosen:
        print(f"{name}: {description}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
