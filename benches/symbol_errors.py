"""Million-symbol PAM4 error records of the model at each corner, from block runs at that corner.

`run` makes the block runs with `signoff sim` and then the records. A run folder
is used again only when this script made it with the same command on the same
sources, which a stamp in the folder records. `model` takes the records of one
corner from run folders given by hand.
"""

import argparse
import hashlib
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pam4_pattern  # noqa: E402
from layout import imbalance  # noqa: E402
from measure import runs  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from model import symbol_errors  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SAMPLE_CORNER = "tt"
SAMPLES = 30
SYMBOLS = 1_000_000
SEED = 20261226
# static offset at the mean plus three sigmas of the mismatch run
SPREAD = 3.0
# the ripple bench's 50 mV peak to peak at 37 MHz
RIPPLE_AMPLITUDE = 0.025
RIPPLE_FREQUENCY = 37e6
# agreement of the ripple run's ripple-free threshold with the offset run's, same sample
SAME_DRAW_MV = 1.0
STAMP = "symbol_errors.stamp"
SOURCES = ["circuits", "benches", "layout", "signoff", "measure"]


def slice_terms(folders, corner, sample_corner=None, residual_mv=None):
    """Each slice's error terms at corner from the run folders of that corner.

    folders maps offset, noise, ripple, ripple_sample and capnodes to `signoff sim`
    output folders. The ripple run on the worst mismatch sample is made once, at
    sample_corner (corner unless given), where folders["sample_offset"] holds the
    offset run that picks that sample. With residual_mv, a trimmed part's residual
    takes the place of the static offset, and the offset run gives only the drawn
    imbalance.
    """
    # supply, without mismatch
    edges_free = runs.from_log(runs.band_edges, runs.command_log(folders["ripple"], "ripple", corner))

    if residual_mv is None:
        # static offset
        offsets = runs.offset_samples(folders["offset"], corner, SAMPLES)
        sample_corner = sample_corner or corner
        sample_offsets = offsets if sample_corner == corner else runs.offset_samples(
            folders["sample_offset"], sample_corner, SAMPLES)
        worst = runs.worst_sample(sample_offsets)

        # supply on the worst sample
        sample = runs.command_log(folders["ripple_sample"], "ripple", f"{sample_corner}_sample_{worst}")
        edges_worst = runs.from_log(runs.band_edges, sample)
        runs.check_same_draw(runs.from_log(runs.ripple_free_thresholds, sample),
                             {name: values[worst - 1] for name, values in sample_offsets.items()},
                             SAME_DRAW_MV)
    else:
        # A trimmed part has no worst sample of its own, so its supply term is the
        # mismatch-free one, and the offset run serves only for the drawn imbalance.
        worst = "none"
        edges_worst = {name: [] for name in runs.SLICES}

    # capacitive sensitivity and the drawn imbalance
    figures = runs.from_log(runs.capnodes, runs.command_log(folders["capnodes"], "capnodes", corner))
    sensitivities = {node: symbol_errors.node_sensitivity_mv_per_ff(*figures[node])
                     for node in symbol_errors.NODES}
    table = drawn_imbalance(Path(folders["offset"]) / "netlists" / "comparator_bank.spice")

    noise_mv = runs.from_log(runs.noise_estimate, runs.bench_log(folders["noise"], "noise", corner)) / 1000
    terms = {}
    for name in runs.SLICES:
        if residual_mv is None:
            static = symbol_errors.static_offset_at_worse_sign(
                statistics.mean(offsets[name]), statistics.stdev(offsets[name]), SPREAD)
        else:
            static = abs(residual_mv)
        capacitive = symbol_errors.capacitive_offset(sensitivities, table[name])
        supply = symbol_errors.supply_sensitivity_mv_per_v(
            [*edges_free[name], *edges_worst[name]], RIPPLE_AMPLITUDE)
        terms[name] = {"static": static, "capacitive": capacitive, "supply": supply,
                       "nominal": pam4_pattern.THRESHOLDS[name] * 1000}
    return terms, noise_mv, worst


def drawn_imbalance(netlist):
    """Each slice's extracted imbalance in fF at nodes A to D.

    Node D, the held outputs, lies in the hold latches, which are simulated from
    their schematics, so its imbalance is zero.
    """
    if not netlist.is_file():
        raise MeasurementError(f"{netlist}: no extracted bank in the offset run")
    try:
        table = imbalance.imbalance(netlist.read_text().splitlines())
    except imbalance.ExtractionError as error:
        raise MeasurementError(f"{netlist}: {error}") from None
    return {name: {"a": table[(name, "node_a")][2], "b": table[(name, "node_b")][2],
                   "c": table[(name, "output")][2], "d": 0.0}
            for name in runs.SLICES}


def records(terms, noise_mv):
    """Wrong decisions and margins of each slice over the record."""
    levels = [level * 1000 for level in pam4_pattern.LEVELS]
    slices = {}
    for name, term in terms.items():
        shift = symbol_errors.systematic_shift(term["static"], term["capacitive"])
        slices[name] = (term["nominal"], shift, term["supply"])
    errors = symbol_errors.symbol_record(
        SYMBOLS, SEED, levels, pam4_pattern.EDGE, pam4_pattern.SYMBOL_PERIOD,
        pam4_pattern.START, slices, noise_mv, RIPPLE_AMPLITUDE, RIPPLE_FREQUENCY)
    result = {}
    for name, (nominal, shift, supply) in slices.items():
        worst_shift = abs(shift) + supply * RIPPLE_AMPLITUDE
        margin = symbol_errors.decision_margin(levels, nominal, worst_shift)
        result[name] = {"errors": errors[name], "margin": margin, "sigmas": margin / noise_mv}
    return result


HEADER = ("Corner", "Slice", "Errors", "Margin mV", "Margin sigmas", "Static mV",
          "Capacitive mV", "Supply mV", "Noise uV, estimate", "Worst sample")


def table_rows(corner, terms, noise_mv, worst, result):
    rows = []
    for name in runs.SLICES:
        term, figure = terms[name], result[name]
        rows.append((corner, name, f"{figure['errors']}", f"{figure['margin']:.2f}",
                     f"{figure['sigmas']:.1f}", f"{term['static']:+.2f}",
                     f"{term['capacitive']:.3f}", f"{term['supply'] * RIPPLE_AMPLITUDE:.3f}",
                     f"{noise_mv * 1000:.0f}", f"{worst}"))
    return rows


def print_table(rows):
    widths = [max(len(str(row[k])) for row in [HEADER, *rows]) for k in range(len(HEADER))]
    for row in [HEADER, *rows]:
        print(" | ".join(f"{cell:>{width}}" for cell, width in zip(row, widths)), flush=True)


def print_notes():
    print(f"Errors are wrong decisions in {SYMBOLS} seeded symbols (seed {SEED}) of the model. "
          f"Static offset enters at the mean plus {SPREAD:g} sigma of the {SAMPLES}-sample "
          "mismatch run on the side of the mean, the capacitive terms at the same sign, and the "
          f"supply term as a {RIPPLE_FREQUENCY / 1e6:g} MHz sine of the ripple bench's amplitude. "
          "The margin is the smallest distance from a level to the slice's nominal threshold "
          "less the static, capacitive and supply terms at their worst sign; its sigmas are "
          "those of the noise estimate from .noise.")


def source_state():
    """A digest of the sources that the block runs simulate, this script left out.

    The drawn bank enters through its drawing script, since every build of the GDS
    carries a new time stamp.
    """
    digest = hashlib.sha256()
    for folder in SOURCES:
        for path in sorted((ROOT / folder).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts and path != Path(__file__).resolve():
                digest.update(str(path.relative_to(ROOT)).encode())
                digest.update(path.read_bytes())
    return digest.hexdigest()


def ensure(out, command, validate, state):
    """Run command into out unless this script made out with it, then validate out."""
    stamp = out / STAMP
    text = " ".join(command) + "\n" + state + "\n"
    if stamp.is_file() and stamp.read_text() == text:
        try:
            validate(out)
            print(f"symbol_errors: using {out}", flush=True)
            return
        except MeasurementError:
            pass
    print(f"symbol_errors: {' '.join(command)}", flush=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out.parent / f"{out.name}.log", "w") as handle:
        subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    validate(out)
    stamp.write_text(text)


def run_corner(base, corner, cores, state):
    """Block runs of one corner into base, and the folders that hold them.

    The ripple run on mismatch samples costs about 8 minutes a sample, so it is made
    once, at SAMPLE_CORNER (design review R11), and every corner takes its worst
    sample's supply term from there beside its own mismatch-free one.
    """
    folders = {name: base / corner / name for name in ("offset", "noise", "capnodes", "ripple")}

    def sim(config, bench, *extra):
        return ["signoff", "sim", config, bench, "--corner", corner,
                "--out", str(folders[bench]), *extra]

    ensure(folders["offset"],
           sim("signoff/slicer.toml", "offset", "--samples", str(SAMPLES), "-j", str(cores)),
           lambda out: runs.offset_samples(out, corner, SAMPLES), state)
    ensure(folders["noise"], sim("signoff/slicer.toml", "noise"),
           lambda out: runs.from_log(runs.noise_estimate, runs.bench_log(out, "noise", corner)), state)

    # ripple without mismatch and on every sample up to the worst one
    # signoff numbers samples from 1 and gives sample k the same seed in every bench.
    worst = runs.worst_sample(runs.offset_samples(folders["offset"], corner, SAMPLES))

    def ripple_runs(out):
        runs.from_log(runs.band_edges, runs.command_log(out, "ripple", corner))
        runs.from_log(runs.band_edges, runs.command_log(out, "ripple", f"{corner}_sample_{worst}"))

    if corner == SAMPLE_CORNER:
        ensure(folders["ripple"],
               sim("benches/symbol_errors.toml", "ripple", "--samples", str(max(worst, 2)),
                   "-j", str(cores)),
               ripple_runs, state)
    else:
        ensure(folders["ripple"], sim("signoff/slicer.toml", "ripple"),
               lambda out: runs.from_log(runs.band_edges, runs.command_log(out, "ripple", corner)),
               state)
    ensure(folders["capnodes"], sim("signoff/slicer.toml", "capnodes"),
           lambda out: runs.from_log(runs.capnodes, runs.command_log(out, "capnodes", corner)), state)
    sample = base / SAMPLE_CORNER
    return {**folders, "ripple_sample": sample / "ripple", "sample_offset": sample / "offset"}


def model_stage(folders, corner, sample_corner=None, residual_mv=None):
    terms, noise_mv, worst = slice_terms(folders, corner, sample_corner, residual_mv)
    return table_rows(corner, terms, noise_mv, worst, records(terms, noise_mv))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="block runs and records at each corner")
    run.add_argument("--runs", type=Path, required=True, help="folder of the block runs")
    run.add_argument("--corners", default=",".join(CORNERS))
    run.add_argument("--cores", type=int, default=2)
    model = commands.add_parser("model", help="records of one corner from given run folders")
    model.add_argument("--corner", required=True)
    for name in ("offset", "noise", "ripple", "capnodes"):
        model.add_argument(f"--{name}", type=Path, required=True)
    model.add_argument("--ripple-sample", type=Path,
                       help="folder of the ripple run on mismatch samples, if not --ripple")
    model.add_argument("--sample-corner", help="corner of --ripple-sample, if not --corner")
    model.add_argument("--sample-offset", type=Path,
                       help="offset run of --sample-corner, if that is not --corner")
    model.add_argument("--residual-mv", type=float,
                       help="a trimmed part: this residual in mV in place of the static offset")
    arguments = parser.parse_args()

    rows, failures = [], []
    if arguments.command == "run":
        corners = arguments.corners.split(",")
        unknown = set(corners) - set(CORNERS)
        if unknown:
            parser.error(f"unknown corners {sorted(unknown)}")
        state = source_state()

        # The worst-sample ripple run of SAMPLE_CORNER serves every corner, so it runs first.
        corners = sorted(corners, key=lambda corner: corner != SAMPLE_CORNER)
        if SAMPLE_CORNER not in corners:
            corners.insert(0, SAMPLE_CORNER)

        # A corner that fails leaves the others to run, and the target still fails.
        for corner in corners:
            try:
                folders = run_corner(arguments.runs.resolve(), corner, arguments.cores, state)
                rows += model_stage(folders, corner, SAMPLE_CORNER)
            except MeasurementError as error:
                failures.append(f"{corner}: {error}")
    else:
        folders = {"offset": arguments.offset, "noise": arguments.noise,
                   "ripple": arguments.ripple,
                   "ripple_sample": arguments.ripple_sample or arguments.ripple,
                   "sample_offset": arguments.sample_offset,
                   "capnodes": arguments.capnodes}
        if arguments.sample_corner and arguments.sample_corner != arguments.corner \
                and arguments.sample_offset is None:
            parser.error("--sample-corner needs --sample-offset")
        try:
            rows = model_stage(folders, arguments.corner, arguments.sample_corner,
                               arguments.residual_mv)
        except MeasurementError as error:
            failures.append(f"{arguments.corner}: {error}")

    if rows:
        print_table(rows)
        print_notes()
    for failure in failures:
        print(f"symbol_errors: no record at {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
