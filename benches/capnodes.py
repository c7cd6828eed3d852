"""capnodes bench: offset for 2 fF at each node pair of the middle slice, model against transistors."""

import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import capmodel  # noqa: E402
import whole_slicer  # noqa: E402
from measure import edges, ranking, trial  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from model import balanced  # noqa: E402

DELTA_C = 2e-15
CHAIN = ["x1", "xbank", "xmiddle"]

# Node pairs, first node then second. A load on outp slows the output that the
# right branch discharges. One on a_left or b_left, while the node rises, draws more
# current through the left branch, which discharges outn. Either moves the
# threshold down, so a pair's offset is positive when it acts as the model expects.
SLICE_PAIRS = {"a": ("a_left", "a_right"), "b": ("b_left", "b_right"), "c": ("outp", "outn")}
# the hold latch's outputs are nets of the whole-slicer deck
HELD_PAIR = {"d": ("q_middle", "q_n_middle")}
TOP_LEVEL = set(HELD_PAIR["d"])

# Brackets and steps. The regeneration-weighted model under-predicts the outputs by
# 23 to 32% at tt, ss_cold, ss_hot and ff_hot on the extracted bank, and equation 21
# over-predicts nodes A and B by 1.7 to 2.9 times, so three times a pair's model
# figure holds its loaded thresholds. The model gives node D no offset, so D takes
# the widest bracket. A threshold outside its bracket fails the bisection. B and C
# lie within 4 to 9% of each other on the transistors at ss_cold and ss_hot, so they
# take the most steps. The steps cost at most 84 transients and hold each pair offset
# within 3/1024 of its model figure for B and C, 3/128 for A and 3/128 of the largest
# for D. The eight bisections run four at a time (whole_slicer.RUNS_AT_ONCE), each in
# its own folder.
WINDOW_FACTOR = 3
STEPS = {"a": 7, "b": 10, "c": 10, "d": 7}


def pair_nodes(pairs):
    """The node of the whole-slicer deck behind each net of the pairs."""
    nets = sorted({net for pair in pairs.values() for net in pair})
    inner = [net for net in nets if net not in TOP_LEVEL]
    nodes = whole_slicer.slice_nodes(whole_slicer.schematic_cells(), CHAIN, inner)
    nodes.update({net: net for net in nets if net in TOP_LEVEL})
    return nodes


def brackets(model_figures):
    """Half-width of each pair's bisection bracket from the model's figures in volts."""
    for name, value in model_figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"the model gives {value} at node {name}")
    largest = max(abs(value) for value in model_figures.values())
    if not largest > 0:
        raise MeasurementError("the model gives no offset at any node to size the brackets")
    return {name: WINDOW_FACTOR * (abs(value) if value != 0 else largest)
            for name, value in model_figures.items()}


def pair_offsets(folder, vdd, pairs, farads, windows, steps):
    """Each pair's offset, with farads on its first node and on its second.

    The bisections of every pair and node run side by side, as many at once as
    whole_slicer.worker_count allows.
    """
    nodes = pair_nodes(pairs)
    searches = {net: (nodes[net], windows[name], steps[name])
                for name, pair in pairs.items() for net in pair}
    if len(searches) != 2 * len(pairs):
        raise MeasurementError(f"the node pairs {pairs} share a net")
    thresholds = whole_slicer.load_searches(folder, vdd, searches, farads, capmodel.RESOLUTION)
    return {name: trial.pair_offset(thresholds[first], thresholds[second])
            for name, (first, second) in pairs.items()}


def check_output_direction(offset):
    """Fail on an output pair whose loads move the threshold the wrong way, as swapped probes do."""
    if offset <= 0:
        raise MeasurementError(
            f"loads on outp and outn give {offset * 1e3:g} mV, the wrong way round")


def vector(data, node):
    """The balanced transient's vector of node."""
    name = f"v({node})"
    if name not in data:
        raise MeasurementError(f"the balanced transient holds no {name}")
    return data[name]


def model_offsets(point, data, delta_c):
    """The model's offset for delta_c at each node pair, and equation 21's for A and B.

    Equation 21 reads node A's and node B's slopes at the clock's slope instant and
    stays as a record.
    """
    # Left nets stand for both sides, since the balanced slice has no mismatch.
    nodes = whole_slicer.slice_nodes(whole_slicer.schematic_cells(), CHAIN,
                                     ["a_left", "b_left"])
    t = data["time"]
    slope_a = edges.average_slope(t, vector(data, nodes["a_left"]), point["instant"])
    slope_b = edges.average_slope(t, vector(data, nodes["b_left"]), point["instant"])
    inner = capmodel.inner_offsets(point["forms"], delta_c)
    return {
        "a": inner["a"],
        "b": inner["b"],
        "c": capmodel.output_offset(point, delta_c),
        "d": balanced.offset_node_d(),
    }, {
        "a": balanced.offset_node_a(point["gm2"], delta_c, slope_a),
        "b": balanced.offset_node_b(point["gm2"], delta_c, slope_b),
    }, {"a": slope_a, "b": slope_b}


def main():
    vdd = float(whole_slicer.environment("SIGNOFF_VDD"))
    here = pathlib.Path(whole_slicer.environment("SIGNOFF_DIR"))

    # model
    point, data = capmodel.balanced_point(here / "balanced", vdd)
    model, equation_21, slopes = model_offsets(point, data, DELTA_C)

    # transistors
    windows = brackets(model)
    pairs = {**SLICE_PAIRS, **HELD_PAIR}
    transistors = pair_offsets(here, vdd, pairs, DELTA_C, windows, STEPS)
    check_output_direction(transistors["c"])
    uncertainty = {name: trial.pair_uncertainty(-windows[name], windows[name], STEPS[name])
                   for name in pairs}

    # figures
    for name in sorted(model):
        print(f"model_{name}_mv = {model[name] * 1e3:.6g}")
    for name in sorted(equation_21):
        print(f"equation_21_{name}_mv = {equation_21[name] * 1e3:.6g}")
    for name in sorted(transistors):
        print(f"transistors_{name}_mv = {transistors[name] * 1e3:.6g}")
    print(f"slope_a_v_per_ns = {slopes['a'] * 1e-9:.6g}")
    print(f"slope_b_v_per_ns = {slopes['b'] * 1e-9:.6g}")
    print(f"slope_c_v_per_ns = {point['slope'] * 1e-9:.6g}")
    for name in sorted(uncertainty):
        print(f"uncertainty_{name}_mv = {uncertainty[name] * 1e3:.6g}")
    # A tie leaves the order undecided, which fails the bench rather than count as 0 or 1.
    print(f"rank_match = {ranking.rank_match(model, transistors, uncertainty)}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"capnodes: {error}", file=sys.stderr)
        sys.exit(1)
