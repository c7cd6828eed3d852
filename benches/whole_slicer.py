"""Runs of the whole slicer for the command benches, through signoff's header and netlist."""

import concurrent.futures
import functools
import itertools
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import replica, trial, waveforms  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

# the slicer's instance line, read by the probe resolver too
INSTANCE = "x1 vdd 0 vref inp inn clk q_upper q_n_upper q_middle q_n_middle q_lower q_n_lower calibrate code_upper_5 code_upper_4 code_upper_3 code_upper_2 code_upper_1 code_upper_0 code_middle_5 code_middle_4 code_middle_3 code_middle_2 code_middle_1 code_middle_0 code_lower_5 code_lower_4 code_lower_3 code_lower_2 code_lower_1 code_lower_0 pam4_slicer"
SCHEMATIC = ["circuits/pam4_slicer.spice", "circuits/comparator_bank.spice", "circuits/reference_trim.spice",
             "circuits/lg_comparator.spice", "circuits/sr_latch.spice", "circuits/nand2.spice"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench from signoff")
    return value


def deck(vdd, vd, extra, vectors, stop):
    """A run of the whole slicer at a fixed input, common mode 1.0 V.

    extra is None or a (node, farads) pair for an added load.
    """
    lines = [
        "* whole slicer at a fixed input",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'circuits/pam4_slicer.spice'}",
        f".include {ROOT / 'benches/trim_code.spice'}",
        f".include {ROOT / 'benches/output_load.spice'}",
        f"vdd_source vdd 0 {vdd}",
        "vref_source vref_source 0 1.2",
        "rref vref_source vref 50",
        f"vinp_source inp_source 0 {1.0 + vd / 2:.9f}",
        f"vinn_source inn_source 0 {1.0 - vd / 2:.9f}",
        "rinp inp_source inp 50",
        "rinn inn_source inn 50",
        f"vclk_source clk_source 0 pulse(0 {vdd} 1n 200p 200p 2.3n 5n)",
        "rclk clk_source clk 50",
        INSTANCE,
    ]
    lines += [f"xload{k} {node} vdd 0 output_load" for k, node in enumerate(
        ["q_upper", "q_n_upper", "q_middle", "q_n_middle", "q_lower", "q_n_lower"])]
    if extra:
        node, farads = extra
        lines.append(f"cextra {node} 0 {farads}")
    lines += [
        ".control",
        "save " + " ".join(vectors),
        f"tran 2p {stop}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata run.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, text, messages=(), ignored=(), spiceinit=SPICEINIT):
    """ngspice on text in folder, failing on any error; returns its output.

    A failure quotes the deck's own lines that start with one of messages, less
    those that start with one of ignored, before ngspice's errors.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "run.sp").write_text(text)
    (folder / "run.log").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    lines = output.splitlines()
    said = [line for line in lines if messages and line.startswith(tuple(messages))
            and not (ignored and line.startswith(tuple(ignored)))]
    errors = [line for line in lines if line.lower().startswith("error") or "fatal" in line.lower()]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed in {folder}: {(said + errors)[:3]}")
    return output


def simulate(folder, text, names):
    """A transient of text in folder, returning the vectors that it wrote."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.txt").unlink(missing_ok=True)
    run(folder, text)
    return waveforms.read_wrdata(folder / "run.txt", names)


def schematic_cells():
    """The schematic hierarchy of the slicer, with its instance at the top level."""
    schematic = "\n".join((ROOT / path).read_text() for path in SCHEMATIC)
    return replica.read_subcircuits(schematic + "\n" + INSTANCE + "\n")


def configured_bank():
    """The comparator bank of the configured netlist."""
    netlist = replica.read_subcircuits(replica.read_netlist(environment("SIGNOFF_NETLIST")))
    bank = netlist.get("comparator_bank")
    if bank is None:
        raise MeasurementError("the configured netlist has no comparator_bank")
    return bank


def bank_is_extracted(slice_instance="xmiddle"):
    """True when extraction has flattened the configured bank's slices."""
    return not any(tokens[0] == slice_instance for tokens in configured_bank().elements)


def slice_nodes(cells, chain, nets):
    """The top-level node of each net inside a slice of the configured bank.

    Once extraction has flattened the bank, a slice's inner net a_left of xmiddle
    is the bank's net xmiddle_a_left, which must then exist in the netlist.
    """
    bank = configured_bank()
    flat = chain[1] if bank_is_extracted(chain[-1]) else None
    nodes = {}
    for net in nets:
        node = replica.probe(cells, chain, net, flat)
        inner = node.split(".")[-1]
        if flat and node.startswith(f"{chain[0]}.{chain[1]}.") and not any(
                inner in tokens[1:] for tokens in bank.elements):
            raise MeasurementError(f"the extracted bank has no net {inner}")
        nodes[net] = node
    return nodes


def voltages_at(data, instant, nodes):
    """Each net's voltage at instant, from vectors saved as v(node)."""
    t = data["time"]
    return {net: 0.0 if node == "0" else float(np.interp(instant, t, data[f"v({node})"]))
            for net, node in nodes.items()}


def device_figures(folder, groups, voltage, quantities):
    """Quantities of schematic devices alone at the terminal voltages of their nets.

    groups maps each device's name to its fingers, and a device's figure comes
    from all of them (replica.combine).
    """
    fingers = [item for items in groups.values() for item in items]
    bias = {item.name: [voltage[node] for node in item.nodes] for item in fingers}
    text = replica.deck(environment("SIGNOFF_HEADER"), fingers, bias, quantities)
    output = run(folder, text)
    names = {(item.name, quantity): replica.parameter(item, quantity)
             for item in fingers for quantity in quantities}
    values = replica.read_printed(output, list(names.values()))
    return replica.gather(groups, {key: values[name] for key, name in names.items()},
                          quantities)


def decision(folder, vdd, vd, load):
    """Decision of the middle slice at input vd, with load None or a (node, farads) pair."""
    vectors = ["v(x1.latch)", "v(x1.outp_middle)", "v(x1.outn_middle)"]
    data = simulate(folder, deck(vdd, vd, load, vectors, "4n"), vectors)
    return trial.decide(data["time"], data["v(x1.outp_middle)"], data["v(x1.outn_middle)"],
                        data["v(x1.latch)"], vdd, start=0.0)


# whole-slicer runs of one bench at once
# One run holds about 380 MB, and signoff runs the corners of several benches side by
# side, so four corners of capnodes and of ripple together stay within the memory.
RUNS_AT_ONCE = 4


def worker_count(tasks, most=None):
    """Threads for tasks run side by side, at most one a task, one a core that we may use and most."""
    cores = os.cpu_count() or 1
    if hasattr(os, "sched_getaffinity"):
        cores = min(cores, len(os.sched_getaffinity(0)))
    return max(1, min(tasks, cores, RUNS_AT_ONCE if most is None else most))


def side_by_side(tasks, workers=None):
    """Each task's result by its name, the tasks run side by side on threads.

    tasks maps a name to a function of no arguments. Every task runs to its end.
    A measurement that fails in any task fails the call with the message of each
    failed task, in the order of the names, and any other exception is raised as it is.
    """
    if not tasks:
        return {}
    count = worker_count(len(tasks)) if workers is None else workers
    with concurrent.futures.ThreadPoolExecutor(max_workers=count) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
    results, failures = {}, []
    for name, future in futures.items():
        error = future.exception()
        if error is None:
            results[name] = future.result()
        elif isinstance(error, MeasurementError):
            failures.append(f"{name}: {error}")
        else:
            raise error
    if failures:
        raise MeasurementError("; ".join(failures))
    return results


def load_folder(name):
    """The run folder of the bisection named name, one folder for each worker."""
    if not name or name in (".", "..") or pathlib.PurePath(name).name != name:
        raise ValueError(f"{name!r} cannot name a run folder")
    return f"load_{name}"


def load_threshold(folder, vdd, node, farads, window, steps, resolution=0.0):
    """The middle slice's bisected threshold with farads added on node, its trials in folder."""
    count = itertools.count()
    return trial.bisect(
        lambda vd: decision(folder / f"trial_{next(count)}", vdd, vd, (node, farads)),
        -window, window, steps, resolution)


def load_searches(folder, vdd, searches, farads, resolution=0.0):
    """The bisected threshold of each search, all run side by side.

    searches maps a name, used for the run folders, to the node that takes the
    load, the bracket's half-width and the steps.
    """
    return side_by_side({
        name: functools.partial(load_threshold, folder / load_folder(name), vdd, node, farads,
                                window, steps, resolution)
        for name, (node, window, steps) in searches.items()})


def load_thresholds(folder, vdd, nodes, farads, window, steps, resolution=0.0):
    """The middle slice's bisected threshold with farads added on each node, side by side.

    nodes maps a name, used for the run folders, to the node that takes the load.
    An undecided trial ends a search once its interval is within resolution.
    """
    return load_searches(folder, vdd, {name: (node, window, steps) for name, node in nodes.items()},
                         farads, resolution)
