"""capmodel bench: balanced-mode offset for a 2 fF output imbalance against the transistors."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import whole_slicer  # noqa: E402
from measure import edges, replica  # noqa: E402
from model import balanced, resistive  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

DELTA_C = 2e-15
STEPS = 12
WINDOW_FACTOR = 3
CHAIN = ["x1", "xbank", "xmiddle"]
NODES = {"outp": "x1.outp_middle", "outn": "x1.outn_middle"}

# balanced-trajectory quantities read at the slope instant
PARAMETERS = {
    "gds1": ("xm1", "gds"), "capbd1": ("xm1", "capbd"), "cbd1": ("xm1", "cbd"), "cgd1": ("xm1", "cgd"),
    "gm2": ("xm2", "gm"), "gds2": ("xm2", "gds"), "cgd2": ("xm2", "cgd"),
    "gm5": ("xm5", "gm"), "gmbs5": ("xm5", "gmbs"), "gds5": ("xm5", "gds"),
    "cgs5": ("xm5", "cgs"), "capbs5": ("xm5", "capbs"), "cbs5": ("xm5", "cbs"),
    "gm7": ("xm7", "gm"), "gmbs7": ("xm7", "gmbs"), "gds7": ("xm7", "gds"),
}


def balanced_point(folder, vdd):
    """Slope and small-signal quantities of the mismatch-free slice at the slope instant.

    The slope comes from the configured bank. The device quantities come from the
    schematic's devices alone, held at the terminal voltages that the bank's nets
    show at that instant, since an extracted bank has renumbered devices.
    """
    names = sorted({device for device, _ in PARAMETERS.values()})
    quantities = sorted({quantity for _, quantity in PARAMETERS.values()})

    # bank nets at the slope instant
    cells = whole_slicer.schematic_cells()
    devices = [replica.device(cells, "lg_comparator", name) for name in names]
    nodes = whole_slicer.slice_nodes(cells, CHAIN, sorted({node for item in devices
                                                          for node in item.nodes}))
    vectors = sorted({"v(x1.latch)", "v(x1.outp_middle)", "v(x1.outn_middle)"}
                     | {f"v({node})" for node in nodes.values() if node != "0"})
    data = whole_slicer.simulate(folder, whole_slicer.deck(vdd, 0.0, None, vectors, "3n"), vectors)
    t = data["time"]
    instant = edges.slope_instant(t, data["v(x1.latch)"], vdd)
    voltage = whole_slicer.voltages_at(data, instant, nodes)

    # schematic devices at that bias
    figures = whole_slicer.device_figures(folder.parent / f"{folder.name}_devices", devices,
                                          voltage, quantities)
    point = {name: abs(figures[key]) for name, key in PARAMETERS.items()}
    point["slope"] = edges.average_slope(t, data["v(x1.outp_middle)"], instant)
    point["instant"] = instant
    return point, data


def output_offset(point, delta_c):
    """The model's offset for delta_c on one output, from the balanced point."""
    g_up = resistive.stack_conductance(point["gm5"], point["gmbs5"], point["gds5"],
                                      point["gm7"], point["gmbs7"], point["gds7"])
    g_a = point["gds1"] + point["gds2"]
    return resistive.offset_output(g_a, g_up, point["gm2"], delta_c, point["slope"])


def main():
    vdd = float(whole_slicer.environment("SIGNOFF_VDD"))
    here = pathlib.Path(whole_slicer.environment("SIGNOFF_DIR"))

    # balanced trajectory
    point, _ = balanced_point(here / "balanced", vdd)
    g_up = resistive.stack_conductance(point["gm5"], point["gmbs5"], point["gds5"],
                                      point["gm7"], point["gmbs7"], point["gds7"])
    g_a = point["gds1"] + point["gds2"]
    model = output_offset(point, DELTA_C)
    equation_20 = balanced.offset_output(point["capbd1"] + point["cbd1"], point["cgd1"],
                                         point["cgd2"], point["capbs5"] + point["cbs5"],
                                         point["cgs5"], point["gm2"], DELTA_C, point["slope"])

    # transistors, 2 fF on outp then on outn
    thresholds = whole_slicer.load_thresholds(here, vdd, NODES, DELTA_C,
                                              WINDOW_FACTOR * model, STEPS)
    transistors = (thresholds["outn"] - thresholds["outp"]) / 2
    if transistors <= 0:
        raise MeasurementError(
            f"added load on outp moved the threshold to {thresholds['outp']:g} V and on outn "
            f"to {thresholds['outn']:g} V, the wrong way round")

    # figures
    print(f"slope_v_per_ns = {point['slope'] * 1e-9:.6g}")
    print(f"gm2_us = {point['gm2'] * 1e6:.6g}")
    print(f"resistive_ratio = {(g_a + g_up) / g_up:.6g}")
    print(f"equation_20_mv = {equation_20 * 1e3:.6g}")
    print(f"model_mv = {model * 1e3:.6g}")
    print(f"transistors_outp_mv = {thresholds['outp'] * 1e3:.6g}")
    print(f"transistors_outn_mv = {thresholds['outn'] * 1e3:.6g}")
    print(f"transistors_mv = {transistors * 1e3:.6g}")
    print(f"sensitivity_mv_per_ff = {balanced.sensitivity_mv_per_ff(transistors, DELTA_C):.6g}")
    print(f"error_pct = {balanced.error_pct(model, transistors):.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"capmodel: {error}", file=sys.stderr)
        sys.exit(1)
