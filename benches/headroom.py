"""headroom bench: node A at the slope instant against the smallest quad overdrive, each slice at its own threshold."""

import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import whole_slicer  # noqa: E402
from measure import edges, replica  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

NOMINAL = {"upper": 2 / 18 * 1.2, "middle": 0.0, "lower": -2 / 18 * 1.2}
QUAD = ["xm1", "xm2", "xm3", "xm4"]
NODE_A = ["a_left", "a_right"]


def triode_ratio(node_a, overdrives):
    """The higher node A over the smallest quad overdrive, with both."""
    values = list(node_a) + list(overdrives)
    if len(node_a) == 0 or len(overdrives) == 0 or not all(math.isfinite(v) for v in values):
        raise MeasurementError(f"node A {node_a} or overdrives {overdrives} missing or not finite")
    highest, smallest = max(node_a), min(overdrives)
    if smallest <= 0:
        raise MeasurementError(f"a quad device is below threshold, overdrive {smallest:g} V")
    return highest / smallest, highest, smallest


def slice_headroom(here, vdd, cells, slice_name):
    chain = ["x1", "xbank", f"x{slice_name}"]
    quad = {name: replica.fingers(cells, "lg_comparator", name) for name in QUAD}

    # bank at the slice's threshold
    nodes = whole_slicer.slice_nodes(
        cells, chain, sorted({node for items in quad.values() for item in items
                              for node in item.nodes} | set(NODE_A)))
    vectors = sorted({"v(x1.latch)"} | {f"v({node})" for node in nodes.values() if node != "0"})
    data = whole_slicer.simulate(here / slice_name, whole_slicer.deck(
        vdd, NOMINAL[slice_name], None, vectors, "3n"), vectors)
    instant = edges.slope_instant(data["time"], data["v(x1.latch)"], vdd)
    voltage = whole_slicer.voltages_at(data, instant, nodes)

    # quad thresholds at the same bias
    # Every finger of a device must give the same threshold.
    vth = whole_slicer.device_figures(here / f"{slice_name}_quad", quad, voltage, ["vth"])

    # ratio
    return triode_ratio([voltage[net] for net in NODE_A], overdrives(quad, voltage, vth))


def overdrives(quad, voltage, vth):
    """Gate less source less threshold of each quad device, from its fingers' nets."""
    values = []
    for name, items in quad.items():
        _, gate, source, _ = items[0].nodes
        if (name, "vth") not in vth:
            raise MeasurementError(f"no threshold for {name}")
        values.append(voltage[gate] - voltage[source] - vth[(name, "vth")])
    return values


def main():
    vdd = float(whole_slicer.environment("SIGNOFF_VDD"))
    here = pathlib.Path(whole_slicer.environment("SIGNOFF_DIR"))
    cells = whole_slicer.schematic_cells()

    # Each slice is printed on its own line, so every slice is judged.
    for slice_name in NOMINAL:
        ratio, node_a, smallest = slice_headroom(here, vdd, cells, slice_name)
        print(f"node_a_{slice_name}_mv = {node_a * 1e3:.6g}")
        print(f"smallest_overdrive_{slice_name}_mv = {smallest * 1e3:.6g}")
        print(f"triode_ratio = {ratio:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
