"""ripple bench: each slice's threshold band under 50 mV, 37 MHz ripple on vdd.

Each slice and held state is one ngspice run of benches/ripple_part.sp, and the
six run side by side.
"""

import functools
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import whole_slicer  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.printed import figures, one  # noqa: E402

SLICES = ("upper", "middle", "lower")
HELD = (0, 1)
PART = ROOT / "benches/ripple_part.sp"

# signoff's settings for its own decks, whose ten digits the printed moves need
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def part_folder(slice_name, held):
    return f"{slice_name}_held_{held}"


def deck(header, netlist, part, slice_name, held):
    """The run of one slice after one held state."""
    return "\n".join([
        f"* ripple, {slice_name} slice after a held {held}",
        f".include {header}",
        f".include {netlist}",
        f".csparam part_slice={SLICES.index(slice_name)}",
        f".csparam part_held={held}",
        f".include {part}",
        ".end",
    ]) + "\n"


def read_part(text, slice_name, held):
    """The ripple-free threshold less nominal and the band edge's move, in mV, of one part's log."""
    found = figures(text)
    where = f"ripple part {part_folder(slice_name, held)}"
    if one(found, "part_slice", where) != SLICES.index(slice_name) or \
            one(found, "part_held", where) != held:
        raise MeasurementError(f"{where}: the log is of another part")
    return one(found, "threshold_free_mv", where), one(found, "edge_move_mv", where)


def run_parts(here, header, netlist, part, workers):
    """Each part's figures, keyed by (slice, held), from runs side by side."""
    keys = [(slice_name, held) for slice_name in SLICES for held in HELD]

    def task(key):
        output = whole_slicer.run(here / part_folder(*key), deck(header, netlist, part, *key),
                                  ("ripple", "search:"), spiceinit=SPICEINIT)
        return read_part(output, *key)

    found = whole_slicer.side_by_side(
        {part_folder(*key): functools.partial(task, key) for key in keys}, workers)
    return {key: found[part_folder(*key)] for key in keys}


def combine(parts):
    """The printed lines of the whole bench from each part's (ripple-free, move) in mV.

    The part after a held 0 gives the band's low edge and the one after a held 1 its
    high edge. The shift is the largest move of any edge, either sign.
    """
    lines = []
    shift = None
    for slice_name in SLICES:
        for held in HELD:
            if (slice_name, held) not in parts:
                raise MeasurementError(f"no ripple part for the {slice_name} slice after a held {held}")
        (zero, low), (one_value, high) = parts[(slice_name, 0)], parts[(slice_name, 1)]
        lines.append(f"ripple: {slice_name} band edges move by {low:.6g} and {high:.6g} mV")
        lines.append(f"ripple: {slice_name} threshold without ripple {zero:.6g} mV after a held 0 "
                     f"and {one_value:.6g} mV after a held 1")
        for move in (low, high):
            if shift is None or abs(move) > shift:
                shift = abs(move)
    extra = sorted(set(parts) - {(name, held) for name in SLICES for held in HELD})
    if extra:
        raise MeasurementError(f"ripple parts of no slice: {extra}")
    lines.append(f"shift_mv = {shift:.6g}")
    return lines


def main():
    here = pathlib.Path(whole_slicer.environment("SIGNOFF_DIR"))
    header, netlist = (pathlib.Path(whole_slicer.environment(name)).resolve()
                       for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    for path in (header, netlist, PART):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
    # All six at once, since ripple is the longest bench of a sign-off.
    workers = whole_slicer.worker_count(len(SLICES) * len(HELD), most=len(SLICES) * len(HELD))
    for line in combine(run_parts(here, header, netlist, PART, workers)):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"ripple: {error}", file=sys.stderr)
        sys.exit(1)
