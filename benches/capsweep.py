"""capsweep bench: offset against added output capacitance, model against transistors."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import capmodel  # noqa: E402
import capnodes  # noqa: E402
import whole_slicer  # noqa: E402
from measure import trial  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

LOADS_FF = [0.0, 0.5, 1.0, 1.5, 2.0]

# The bracket is the capnodes bench's output bracket, sized on the model's 2 fF
# figure. Nine steps leave each point within 1/256 of that figure.
STEPS = 9


def load_label(femtofarads):
    """The load written for a figure's name, 0.5 as 0p5."""
    label = f"{femtofarads:.1f}"
    if not (femtofarads >= 0 and abs(float(label) - femtofarads) < 1e-9):
        raise ValueError(f"load {femtofarads} fF is not a non-negative tenth of a fF")
    return label.replace(".", "p")


def main():
    vdd = float(whole_slicer.environment("SIGNOFF_VDD"))
    here = pathlib.Path(whole_slicer.environment("SIGNOFF_DIR"))
    output = {"c": capnodes.SLICE_PAIRS["c"]}

    # model
    point, _ = capmodel.balanced_point(here / "balanced", vdd)
    model = {load: capmodel.output_offset(point, load * 1e-15) for load in LOADS_FF}

    # transistors, each load on outp then on outn
    windows = capnodes.brackets({"c": model[max(LOADS_FF)]})
    transistors = {}
    for load in LOADS_FF:
        transistors[load] = capnodes.pair_offsets(
            here / load_label(load), vdd, output, load * 1e-15, windows, {"c": STEPS})["c"]
        if load > 0:
            capnodes.check_output_direction(transistors[load])

    # figures
    for load in LOADS_FF:
        print(f"model_{load_label(load)}ff_mv = {model[load] * 1e3:.6g}")
        print(f"transistors_{load_label(load)}ff_mv = {transistors[load] * 1e3:.6g}")
    uncertainty = trial.pair_uncertainty(-windows["c"], windows["c"], STEPS)
    print(f"uncertainty_mv = {uncertainty * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"capsweep: {error}", file=sys.stderr)
        sys.exit(1)
