"""capmodel bench: balanced-mode offset for a 2 fF output imbalance against the transistors."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import whole_slicer  # noqa: E402
from layout import imbalance  # noqa: E402
from measure import edges, replica  # noqa: E402
from model import balanced, resistive  # noqa: E402
from model import trajectory as trajectory_model  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

DELTA_C = 2e-15
STEPS = 12
RESOLUTION = 0.4e-3
WINDOW_FACTOR = 3
MODEL_ATTEMPT = 3

# balanced trajectory
STOP = "3.4n"
SAMPLE = 10e-12
SLOPE_WINDOW = 50e-12
KICK_SEARCH = 0.5e-9
SETTLED = 0.98
STEEP = 0.2
TRAJECTORY_DEVICES = ["xm1", "xm2", "xm5", "xm7", "xm9", "xm10"]
TRAJECTORY_QUANTITIES = ["gm", "gmbs", "gds", "id", "vth"]
# ngspice's time for one operating point grows with the square of its devices
# (1.1 s for 200 fingers of the kit, 8.7 s for 800), so the trajectory's
# thousands of fingers run in parts.
DECK_DEVICES = 200
CHAIN = ["x1", "xbank", "xmiddle"]
NODES = {"outp": "x1.outp_middle", "outn": "x1.outn_middle"}

# output loads of the middle slice besides its MIMs
HOLD_CHAIN = ["x1", "xhold_middle"]
HOLD_LOADS = {"outp": ["xnr1", "xpr1"], "outn": ["xns1", "xps1"]}
BANK_OUTPUTS = ("outp_middle", "outn_middle")

# balanced-trajectory quantities read at the slope instant
PARAMETERS = {
    "gds1": ("xm1", "gds"), "capbd1": ("xm1", "capbd"), "cbd1": ("xm1", "cbd"), "cgd1": ("xm1", "cgd"),
    "gm2": ("xm2", "gm"), "gds2": ("xm2", "gds"), "cgd2": ("xm2", "cgd"),
    "gm5": ("xm5", "gm"), "gmbs5": ("xm5", "gmbs"), "gds5": ("xm5", "gds"),
    "cgs5": ("xm5", "cgs"), "capbs5": ("xm5", "capbs"), "cbs5": ("xm5", "cbs"),
    "gm7": ("xm7", "gm"), "gmbs7": ("xm7", "gmbs"), "gds7": ("xm7", "gds"),
}


def balanced_point(folder, vdd):
    """Slope, small-signal quantities and trajectory of the mismatch-free slice.

    The waveforms come from the configured bank. The device quantities come from
    the schematic's devices alone, held at the terminal voltages that the bank's
    nets show, since an extracted bank has renumbered devices.
    """
    names = sorted({device for device, _ in PARAMETERS.values()} | set(TRAJECTORY_DEVICES))
    quantities = sorted({quantity for _, quantity in PARAMETERS.values()})

    # balanced run
    cells = whole_slicer.schematic_cells()
    devices = {name: replica.fingers(cells, "lg_comparator", name) for name in names}
    nodes = whole_slicer.slice_nodes(cells, CHAIN, sorted({
        node for items in devices.values() for item in items for node in item.nodes}))
    probed = set(nodes.values()) | set(hold_latch_nodes(cells).values())
    vectors = sorted({"v(x1.latch)", "v(x1.outp_middle)", "v(x1.outn_middle)"}
                     | {f"v({node})" for node in probed if node != "0"})
    data = whole_slicer.simulate(folder, whole_slicer.deck(vdd, 0.0, None, vectors, STOP),
                                 vectors)
    t = data["time"]

    # schematic devices at the clock's slope instant
    instant = edges.slope_instant(t, data["v(x1.latch)"], vdd)
    voltage = whole_slicer.voltages_at(data, instant, nodes)
    clocked = {name: devices[name] for name in {device for device, _ in PARAMETERS.values()}}
    figures = whole_slicer.device_figures(folder.parent / f"{folder.name}_devices", clocked,
                                          voltage, quantities)
    point = {name: abs(figures[key]) for name, key in PARAMETERS.items()}
    point["slope"] = edges.average_slope(t, data["v(x1.outp_middle)"], instant)
    point["instant"] = instant
    point["forms"] = trajectory_forms(folder.parent / f"{folder.name}_trajectory", data,
                                      nodes, vdd)
    return point, data


def trajectory(folder, data, instants, groups, nodes, quantities):
    """Quantities of devices at each instant.

    groups maps each device's name to its schematic fingers. Every finger is
    repeated once an instant, held at the terminal voltages that the configured
    circuit's nets show then, in one operating point, and a device's figure
    comes from all its fingers (replica.combine).
    """
    copies, bias = {}, {}
    for k, instant in enumerate(instants):
        voltage = whole_slicer.voltages_at(data, instant, nodes)
        for name, items in groups.items():
            copies[name, k] = [replica.Device(f"{item.name}_at{k}", item.nodes, item.model,
                                              item.parameters) for item in items]
            for copy in copies[name, k]:
                bias[copy.name] = [voltage[node] for node in copy.nodes]
    devices = [copy for group in copies.values() for copy in group]

    # operating points of at most DECK_DEVICES devices
    values = {}
    for part, start in enumerate(range(0, len(devices), DECK_DEVICES)):
        chunk = devices[start:start + DECK_DEVICES]
        text = replica.deck(whole_slicer.environment("SIGNOFF_HEADER"), chunk, bias, quantities)
        output = whole_slicer.run(folder / f"part_{part}", text)
        printed = {(item.name, quantity): replica.parameter(item, quantity)
                   for item in chunk for quantity in quantities}
        read = replica.read_printed(output, list(printed.values()))
        values.update({key: read[name] for key, name in printed.items()})
    figures = replica.gather(copies, values, quantities)
    return {(name, quantity): np.array([figures[(name, k), quantity]
                                        for k in range(len(instants))])
            for name in groups for quantity in quantities}


def hold_latch_nodes(cells):
    """Top-level node of each net of the middle hold latch's input devices."""
    nets = {net for names in HOLD_LOADS.values() for name in names
            for net in replica.device(cells, "sr_latch", name).nodes}
    return {net: replica.probe(cells, HOLD_CHAIN, net) for net in sorted(nets)}


def bank_imbalance(cells):
    """Extracted wiring capacitance of the middle slice's outp less outn, in farads.

    A schematic bank has no wiring capacitance and gives zero.
    """
    lines = replica.read_netlist(whole_slicer.environment("SIGNOFF_NETLIST")).splitlines()
    try:
        totals = imbalance.net_capacitance(lines)
    except imbalance.ExtractionError as error:
        raise MeasurementError(f"configured netlist: {error}") from None
    found = [net in totals for net in BANK_OUTPUTS]
    if not any(found) and not whole_slicer.bank_is_extracted():
        return 0.0
    if not all(found):
        raise MeasurementError(f"the extracted bank has no capacitance on {BANK_OUTPUTS}")
    return totals[BANK_OUTPUTS[0]] - totals[BANK_OUTPUTS[1]]


def trajectory_forms(folder, data, nodes, vdd):
    """The balanced trajectory read for the three output forms."""
    t, out, latch = data["time"], data["v(x1.outn_middle)"], data["v(x1.latch)"]

    # instants from the latch edge
    first = edges.crossing(t, latch, 0.1 * vdd, "rise")
    instants = np.arange(first, t[-1] - 2 * SLOPE_WINDOW, SAMPLE)
    slope = edges.slopes_at(t, out, instants, SAMPLE)
    cells = whole_slicer.schematic_cells()
    quantity = trajectory(folder, data, instants, {
        name: replica.fingers(cells, "lg_comparator", name) for name in TRAJECTORY_DEVICES},
        nodes, TRAJECTORY_QUANTITIES)
    stacks = [(quantity["xm1", "gds"][k] + quantity["xm2", "gds"][k],
               quantity["xm5", "gm"][k], quantity["xm5", "gmbs"][k], quantity["xm5", "gds"][k],
               quantity["xm7", "gm"][k], quantity["xm7", "gmbs"][k], quantity["xm7", "gds"][k])
              for k in range(len(instants))]
    g_input, g_gate, g_output = np.array([
        trajectory_model.branch_transconductances(quantity["xm2", "gm"][k], *stack)
        for k, stack in enumerate(stacks)]).T
    share_a, share_b = np.array([trajectory_model.branch_shares(*stack) for stack in stacks]).T

    # kick peak and the PMOS pair's turn-on
    kick = edges.peak(t, out, first, first + KICK_SEARCH)
    headroom = vdd - np.interp(instants, t, out) - np.abs(quantity["xm10", "vth"])
    onset = edges.crossing(instants, headroom, 0.0, "rise", start=kick)

    # output capacitance once the latch line has settled
    settled = (np.interp(instants, t, latch) >= SETTLED * vdd) & (
        np.abs(slope) >= STEEP * np.max(np.abs(slope)))
    into_output = (np.abs(quantity["xm10", "id"]) + np.abs(quantity["xm9", "id"])
                   - np.abs(quantity["xm7", "id"]))
    capacitance = trajectory_model.output_capacitance(into_output[settled], slope[settled])
    rate = np.array([trajectory_model.regeneration_rate(
        quantity["xm10", "gm"][k], g_gate[k], quantity["xm10", "gds"][k], g_output[k],
        quantity["xm9", "gds"][k], capacitance) for k in range(len(instants))])

    # output load difference, hold latch input stages and bank wiring
    hold = trajectory(folder.parent / f"{folder.name}_hold", data, instants, {
        name: [replica.device(cells, "sr_latch", name)]
        for names in HOLD_LOADS.values() for name in names}, hold_latch_nodes(cells), ["cgg"])
    loading = bank_imbalance(cells) + sum(hold[name, "cgg"] for name in HOLD_LOADS["outp"]) \
        - sum(hold[name, "cgg"] for name in HOLD_LOADS["outn"])

    # the three forms' inputs
    window = (instants >= kick) & (instants <= onset)
    window_t = np.concatenate([[kick], instants[window], [onset]])
    window_g = np.interp(window_t, instants, g_input)
    return {
        "instants": instants, "kick": kick, "onset": onset, "capacitance": capacitance,
        "onset_slope": edges.average_slope(t, out, onset, SLOPE_WINDOW),
        "onset_g_input": float(np.interp(onset, instants, g_input)),
        "window_fall": float(np.interp(kick, t, out) - np.interp(onset, t, out)),
        "window_charge": float(np.trapezoid(window_g, window_t)),
        "slope": slope, "g_input": g_input, "loading": loading,
        "slope_a": edges.slopes_at(t, data[f"v({nodes['a_left']})"], instants, SAMPLE),
        "slope_b": edges.slopes_at(t, data[f"v({nodes['b_left']})"], instants, SAMPLE),
        "share_a": share_a, "share_b": share_b,
        "weight": trajectory_model.regeneration_weight(instants, rate),
    }


def attempts(forms, delta_c):
    """Offset of each attempted output form, by attempt number."""
    return {
        1: trajectory_model.offset_at_instant(delta_c, forms["onset_slope"],
                                              forms["onset_g_input"]),
        2: trajectory_model.offset_over_window(delta_c, forms["window_fall"],
                                               forms["window_charge"]),
        3: trajectory_model.offset_weighted(forms["instants"], forms["slope"],
                                            forms["g_input"], forms["weight"], delta_c),
    }


def loading_offset(forms):
    """The model's offset for the middle slice's own output load difference."""
    return trajectory_model.offset_weighted(forms["instants"], forms["slope"],
                                            forms["g_input"], forms["weight"],
                                            forms["loading"])


def inner_offsets(forms, delta_c):
    """The model's offset for delta_c at node A and at node B, the third form's weighting.

    A load on a rising inner node of the left branch draws current that the branch
    passes on to outn, as the quad's own current does.
    """
    return {node: trajectory_model.offset_weighted(
        forms["instants"], -forms[f"slope_{node}"] * forms[f"share_{node}"],
        forms["g_input"], forms["weight"], delta_c) for node in ("a", "b")}


def output_offset(point, delta_c):
    """The model's offset for delta_c on one output, from the balanced point."""
    return attempts(point["forms"], delta_c)[MODEL_ATTEMPT]


def clock_instant_offset(point, delta_c):
    """The first resistive form, all read at the latch reaching 0.9 vdd."""
    g_up = resistive.stack_conductance(point["gm5"], point["gmbs5"], point["gds5"],
                                      point["gm7"], point["gmbs7"], point["gds7"])
    g_a = point["gds1"] + point["gds2"]
    return resistive.offset_output(g_a, g_up, point["gm2"], delta_c, point["slope"])


def main(arguments):
    vdd = float(whole_slicer.environment("SIGNOFF_VDD"))
    here = pathlib.Path(whole_slicer.environment("SIGNOFF_DIR"))

    # balanced trajectory
    point, _ = balanced_point(here / "balanced", vdd)
    if arguments == ["--loading"]:
        offset = loading_offset(point["forms"])
        per_femtofarad = output_offset(point, 1e-15)
        print(f"loading_difference_ff = {offset / per_femtofarad:.6g}")
        print(f"loading_offset_mv = {offset * 1e3:.6g}")
        return
    if arguments:
        raise MeasurementError(f"unknown arguments {arguments}")
    forms = attempts(point["forms"], DELTA_C)
    clock_instant = clock_instant_offset(point, DELTA_C)
    equation_20 = balanced.offset_output(point["capbd1"] + point["cbd1"], point["cgd1"],
                                         point["cgd2"], point["capbs5"] + point["cbs5"],
                                         point["cgs5"], point["gm2"], DELTA_C, point["slope"])
    model = forms[MODEL_ATTEMPT]

    # transistors, 2 fF on outp and on outn
    window = WINDOW_FACTOR * max([clock_instant, *forms.values()])
    thresholds = whole_slicer.load_thresholds(here, vdd, NODES, DELTA_C, window, STEPS,
                                              RESOLUTION)
    transistors = (thresholds["outn"] - thresholds["outp"]) / 2
    if transistors <= 0:
        raise MeasurementError(
            f"added load on outp moved the threshold to {thresholds['outp']:g} V and on outn "
            f"to {thresholds['outn']:g} V, the wrong way round")

    # figures
    trace = point["forms"]
    print(f"slope_v_per_ns = {point['slope'] * 1e-9:.6g}")
    print(f"gm2_us = {point['gm2'] * 1e6:.6g}")
    print(f"equation_20_mv = {equation_20 * 1e3:.6g}")
    print(f"clock_instant_mv = {clock_instant * 1e3:.6g}")
    print(f"kick_ns = {trace['kick'] * 1e9:.6g}")
    print(f"onset_ns = {trace['onset'] * 1e9:.6g}")
    print(f"output_capacitance_ff = {trace['capacitance'] * 1e15:.6g}")
    for number, value in forms.items():
        print(f"attempt_{number}_mv = {value * 1e3:.6g}")
        print(f"attempt_{number}_error_pct = {balanced.error_pct(value, transistors):.6g}")
    print(f"model_mv = {model * 1e3:.6g}")
    print(f"transistors_outp_mv = {thresholds['outp'] * 1e3:.6g}")
    print(f"transistors_outn_mv = {thresholds['outn'] * 1e3:.6g}")
    print(f"transistors_mv = {transistors * 1e3:.6g}")
    print(f"sensitivity_mv_per_ff = {balanced.sensitivity_mv_per_ff(transistors, DELTA_C):.6g}")
    print(f"error_pct = {balanced.error_pct(model, transistors):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"capmodel: {error}", file=sys.stderr)
        sys.exit(1)
