"""Trial of a capacitive offset trim on node A, on scratch copies of the project.

Each variant is lg_comparator with trim cells added on node A: PMOS devices whose
gate is node A, whose tied source and drain are driven from an inverter of two
transistors with a DC source at its input, and whose well is vdd. The copy's
comparator is rewritten, every bench runs through `signoff sim --schematic` with
its own --out, and the product's files never change.
"""

import argparse
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import sizing  # noqa: E402
from measure import runs  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.printed import bench_log, figures, one  # noqa: E402

COPIED = ["circuits", "benches", "signoff", "model", "layout", "measure", "Makefile"]
COMPARATOR = "circuits/lg_comparator.spice"
# diffusion beyond the gate on each side, as sizing.device_line writes a single finger
EXTENSION = 0.29

# cell sizes (W, L) in um
MINIMUM = (0.42, 0.15)
LONG = (0.42, 0.5)
# inverter that drives one bit's sources and drains, the kit's minimum
DRIVER = (0.42, 0.15)
# capacitor of known value that calibrates node A on the schematic
KNOWN_LOAD_FF = 1.0
# bits on each node A, enough for four sigma at ss_cold with the minimum cell
ARRAY_BITS = 6


def diffusion(width):
    """AD, PD of one unshared diffusion of a single finger."""
    return width * EXTENSION, 2 * width + 2 * EXTENSION


def fet(name, drain, gate, source, body, model, width, length):
    area, perimeter = diffusion(width)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} W={width:g} L={length:g} "
            f"nf=1 AD={area:g} AS={area:g} PD={perimeter:g} PS={perimeter:g}\n")


def bit(tag, node, count, size, state, scaled=False):
    """One bit: count cells on node, their inverter and its DC input.

    state 1 drives the sources and drains to vdd, which inverts the channel under
    node A (cell on). state 0 drives them to vss (cell off). A scaled inverter is
    count times the minimum.
    """
    if state not in (0, 1):
        raise ValueError(f"a bit's state is 0 or 1, not {state}")
    if count < 1:
        raise ValueError("a bit needs one cell or more")
    drive, level = f"trim_drive_{tag}", f"trim_input_{tag}"
    lines = [f"* trim bit {tag}, {count} cells on {node}, gate on node A and well at vdd\n"]
    for number in range(1, count + 1):
        lines.append(fet(f"XTRIM_{tag}_{number}", drive, node, drive, "vdd", "pfet_01v8", *size))
    width, length = DRIVER
    if scaled:
        width = round(width * count, 3)
    lines.append(f"* its inverter, {'scaled with the bit' if scaled else 'the kit minimum'}, "
                 f"input {'low' if state else 'high'}\n")
    lines.append(fet(f"XTRIM_{tag}_N", drive, level, "vss", "vss", "nfet_01v8", width, length))
    lines.append(fet(f"XTRIM_{tag}_P", drive, level, "vdd", "vdd", "pfet_01v8", width, length))
    lines.append(f"VTRIM_{tag} {level} vss {'0' if state else '{vdd}'}\n")
    return lines


def array(code_left, code_right=None, bits=ARRAY_BITS, size=MINIMUM, scaled=False):
    """Binary-weighted cells on each node A; a code's bit k switches 2**k cells on.

    With code_right None the array is on a_left alone.
    """
    lines = []
    codes = [("a_left", code_left)] + ([] if code_right is None else [("a_right", code_right)])
    for node, code in codes:
        if not 0 <= code < 2 ** bits:
            raise ValueError(f"code {code} is outside {bits} bits")
        for power in range(bits):
            side = node.split("_")[1]
            lines += bit(f"{side}{power}", node, 2 ** power, size, (code >> power) & 1, scaled)
    return lines


def add_to_comparator(text, lines):
    """The comparator's text with lines added before its .ends, once."""
    marker = ".ends lg_comparator"
    if text.count(marker) != 1:
        raise ValueError("the comparator has no single .ends lg_comparator")
    if "XTRIM_" in text or "CTRIM" in text:
        raise ValueError("the comparator already has trim cells")
    return text.replace(marker, "".join(lines) + "\n" + marker)


FULL = 2 ** ARRAY_BITS - 1
VARIANTS = {
    "reference": ("schematic as drawn, no trim cells", []),
    "known_load": ("ideal 1 fF from a_left to vss", [f"CTRIM a_left vss {KNOWN_LOAD_FF:g}f\n"]),
    "minimum_on": ("one 0.42/0.15 cell on a_left, driven high", bit("cell", "a_left", 1, MINIMUM, 1)),
    "minimum_off": ("one 0.42/0.15 cell on a_left, driven low", bit("cell", "a_left", 1, MINIMUM, 0)),
    "long_on": ("one 0.42/0.5 cell on a_left, driven high", bit("cell", "a_left", 1, LONG, 1)),
    "long_off": ("one 0.42/0.5 cell on a_left, driven low", bit("cell", "a_left", 1, LONG, 0)),
    "array_midpoint": (f"{ARRAY_BITS} bits of 0.42/0.15 cells on each node A, all off", array(0, 0)),
    "array_left": (f"{ARRAY_BITS} bits of 0.42/0.15 cells on a_left alone, all off", array(0)),
    # the two codes either side of the top bit's carry
    "array_lower": ("the array with every a_left bit but the top one on", array(FULL >> 1, 0)),
    "array_top": ("the array with the top a_left bit alone on", array((FULL >> 1) + 1, 0)),
    "array_full": ("the array with every a_left bit on", array(FULL, 0)),
    # the same two codes with each bit's inverter scaled with its cell count
    "array_midpoint_scaled": ("array_midpoint with scaled inverters", array(0, 0, scaled=True)),
    "array_lower_scaled": ("array_lower with scaled inverters", array(FULL >> 1, 0, scaled=True)),
    "array_top_scaled": ("array_top with scaled inverters", array((FULL >> 1) + 1, 0, scaled=True)),
}

# Steps in the order they run: (name, variant, configuration, bench, corners, extra arguments)
STEPS = [
    ("cell_model", "reference", "benches/trim.toml", "trim_cell", "tt,ss_cold", ("-j", "2")),
    # ff_hot too where the step bound binds
    *((f"threshold_{variant}", variant, "signoff/bank.toml", "bank_offset", "tt,ss_cold,ff_hot",
       ("--samples", "0", "-j", "2"))
      for variant in ("reference", "known_load", "minimum_on", "minimum_off")),
    *((f"threshold_{variant}", variant, "signoff/bank.toml", "bank_offset", "tt,ss_cold",
       ("--samples", "0", "-j", "2"))
      for variant in ("long_on", "long_off", "array_left", "array_midpoint", "array_lower",
                      "array_top", "array_lower_scaled", "array_top_scaled", "array_midpoint_scaled")),
    # The full code moves the threshold beyond the bench's 60 mV bracket at tt.
    ("threshold_array_full", "array_full", "signoff/bank.toml", "bank_offset", "ss_cold",
     ("--samples", "0")),
    *((f"delay_{variant}", variant, "signoff/slicer.toml", "delay", "tt,ss_cold", ("-j", "2"))
      for variant in ("reference", "array_midpoint")),
    *((f"offset_{variant}_{corner}", variant, "signoff/slicer.toml", "offset", corner,
       ("--samples", "30", "-j", "2"))
      for corner in ("tt", "ss_cold") for variant in ("reference", "array_midpoint")),
    *((f"delay_{variant}_ss_hot", variant, "signoff/slicer.toml", "delay", "ss_hot", ())
      for variant in ("reference", "array_midpoint")),
]
CORNERS = ["tt", "ss_cold"]


def out_folder(scratch, step):
    name, variant, _, bench, corners, _ = step
    return scratch / variant / f"{bench}_{corners.replace(',', '_')}"


def command(step, scratch):
    _, _, configuration, bench, corners, extra = step
    return ["signoff", "sim", configuration, bench, "--corner", corners, "--schematic",
            "--out", str(out_folder(scratch, step)), *extra]


def prepare(scratch, variant):
    """A fresh copy of the project with the variant's comparator."""
    project = scratch / variant / "project"
    if project.exists():
        shutil.rmtree(project)
    project.mkdir(parents=True)
    for item in COPIED:
        copy = shutil.copytree if (ROOT / item).is_dir() else shutil.copy
        copy(ROOT / item, project / item)
    path = project / COMPARATOR
    path.write_text(add_to_comparator(path.read_text(), VARIANTS[variant][1]))
    return project


# measurements

def threshold(out, corner):
    """Middle slice's bisected threshold in mV from one bank_offset run."""
    return runs.from_log(lambda text: one(figures(text), "vos_middle_mv", f"bank_offset {corner}"),
                         bench_log(out, "bank_offset", corner))


def switched(on_mv, off_mv, known_mv, reference_mv, known_ff=KNOWN_LOAD_FF):
    """Step of a cell in mV and its switched capacitance in fF, through the known load's shift."""
    sensitivity = (known_mv - reference_mv) / known_ff
    if sensitivity == 0:
        raise MeasurementError("the known load does not move the threshold")
    step = on_mv - off_mv
    return step, step / sensitivity


def load(marked_mv, known_mv, reference_mv, known_ff=KNOWN_LOAD_FF):
    """Capacitance in fF that moves the threshold from the reference's to marked_mv."""
    return switched(marked_mv, reference_mv, known_mv, reference_mv, known_ff)[1]


CELL_FIGURES = ("minimum_off_ff", "minimum_on_ff", "long_off_ff", "long_on_ff")
# node A levels at which trim_cell reads each capacitance
LEVELS = 3


def cell_figures(text):
    """Lowest and highest of each cell capacitance over node A's levels, in fF."""
    found = figures(text)
    result = {}
    for name in CELL_FIGURES:
        values = found.get(name, [])
        if len(values) != LEVELS:
            raise MeasurementError(f"{len(values)} values of {name}, expected {LEVELS}")
        result[name] = (min(values), max(values))
    return result


def cell_capacitance(out, corner):
    """The kit model's gate capacitance of each cell, off and on, from one trim_cell run."""
    return runs.from_log(cell_figures, bench_log(out, "trim_cell", corner))


def delay_figure(text):
    """Worst of the delay bench's six edges in ns."""
    values = figures(text).get("delay_ns", [])
    if len(values) != 6:
        raise MeasurementError(f"{len(values)} delay edges, expected 6")
    return sizing.worst(dict(enumerate(values)), max)[1]


def worst_delay(out, corner):
    return runs.from_log(delay_figure, bench_log(out, "delay", corner))


def offset_sigmas(out, corner, samples=30):
    """Sigma of each slice in mV over every sample of one offset run."""
    offsets = runs.offset_samples(out, corner, samples)
    return {slice_name: sizing.sigma(values) for slice_name, values in offsets.items()}


def report(scratch):
    """Every figure of the trial that its runs give, and a line for each one that is missing."""
    steps = {step[0]: step for step in STEPS}
    problems = []

    def attempt(label, function, *arguments):
        try:
            return function(*arguments)
        except (MeasurementError, ValueError) as error:
            problems.append(f"{label}: {error}")
            return None

    def folder(name):
        return out_folder(scratch, steps[name])

    lines = []
    for corner in ("tt", "ss_cold", "ff_hot"):
        marks = {}
        for name, step in steps.items():
            if name.startswith("threshold_") and corner in step[4].split(","):
                marks[step[1]] = attempt(f"threshold {step[1]} {corner}", threshold, folder(name), corner)
        reference, known = marks.get("reference"), marks.get("known_load")
        if None in (reference, known):
            continue
        lines.append(f"{corner} reference threshold {reference:+.3f} mV, "
                     f"node A sensitivity {known - reference:+.3f} mV/fF")
        for size in ("minimum", "long"):
            on, off = marks.get(f"{size}_on"), marks.get(f"{size}_off")
            if None in (on, off):
                continue
            step, capacitance = switched(on, off, known, reference)
            lines.append(f"{corner} {size} cell step {step:+.3f} mV, switched {capacitance:.3f} fF, "
                         f"off load from the transistors {load(off, known, reference):.3f} fF")
        midpoint = marks.get("array_midpoint")
        if midpoint is not None:
            lines.append(f"{corner} array midpoint threshold less the reference's "
                         f"{midpoint - reference:+.3f} mV")
            for variant in ("array_lower", "array_top", "array_lower_scaled", "array_top_scaled",
                            "array_full"):
                if marks.get(variant) is not None:
                    lines.append(f"{corner} {variant} shift from the midpoint "
                                 f"{marks[variant] - midpoint:+.3f} mV")
        scaled = marks.get("array_midpoint_scaled")
        if scaled is not None:
            lines.append(f"{corner} scaled midpoint less the reference's {scaled - reference:+.3f} mV")
            for variant in ("array_lower_scaled", "array_top_scaled"):
                if marks.get(variant) is not None:
                    lines.append(f"{corner} {variant} shift from the scaled midpoint "
                                 f"{marks[variant] - scaled:+.3f} mV")
        left = marks.get("array_left")
        if left is not None:
            lines.append(f"{corner} array fixed load on one node A from the transistors "
                         f"{load(left, known, reference):.3f} fF")
    for corner in CORNERS:
        model = attempt(f"trim_cell {corner}", cell_capacitance, folder("cell_model"), corner)
        if model:
            for name, (low, high) in model.items():
                lines.append(f"{corner} model {name[:-3]} {low:.3f} to {high:.3f} fF")
    for corner in ("tt", "ss_cold", "ss_hot"):
        for variant in ("reference", "array_midpoint"):
            name = f"delay_{variant}" + ("_ss_hot" if corner == "ss_hot" else "")
            delay = attempt(f"delay {variant} {corner}", worst_delay, folder(name), corner)
            if delay is not None:
                lines.append(f"{corner} {variant} delay {delay:.3f} ns")
    for corner in CORNERS:
        for variant in ("reference", "array_midpoint"):
            sigmas = attempt(f"offset {variant} {corner}", offset_sigmas,
                             folder(f"offset_{variant}_{corner}"), corner)
            if sigmas:
                lines.append(f"{corner} {variant} offset sigma " + ", ".join(
                    f"{name} {value:.2f} mV" for name, value in sigmas.items()))
    return lines, problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--scratch", type=Path, default=Path("/tmp/runs/trial"))
    parser.add_argument("--only", nargs="*", help="step names to run")
    parser.add_argument("--report", action="store_true", help="read the runs' folders and run nothing")
    parser.add_argument("--list", action="store_true", help="print each step's command")
    arguments = parser.parse_args()

    names = [step[0] for step in STEPS]
    if arguments.only and set(arguments.only) - set(names):
        parser.error(f"unknown step {sorted(set(arguments.only) - set(names))}")
    chosen = [step for step in STEPS if not arguments.only or step[0] in arguments.only]
    if arguments.list:
        for step in chosen:
            print(f"{step[0]}: {' '.join(command(step, arguments.scratch))}")
        return 0
    failed = False
    if not arguments.report:
        for step in chosen:
            project = prepare(arguments.scratch, step[1])
            log = arguments.scratch / step[1] / f"{step[3]}_{step[4].replace(',', '_')}.log"
            code = sizing.run(command(step, arguments.scratch), project, log)
            print(f"{step[0]}: exit {code}, {log}", flush=True)
            failed |= code != 0
    lines, problems = report(arguments.scratch)
    for line in lines:
        print(line)
    for problem in problems:
        print(f"not measured, {problem}")
    return 1 if failed or (arguments.report and problems) else 0


if __name__ == "__main__":
    sys.exit(main())
