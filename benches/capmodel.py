"""capmodel bench: balanced-mode offset for a 2 fF output imbalance against the transistors."""

import itertools
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import balanced, edges, resistive, trial, waveforms  # noqa: E402
from model.errors import MeasurementError  # noqa: E402

DELTA_C = 2e-15
STEPS = 12
WINDOW_FACTOR = 3
SLICE = "x1.xbank.xmiddle"
NODES = {"outp": "x1.outp_middle", "outn": "x1.outn_middle"}
DEVICE = "@m.%s.%s.msky130_fd_pr__nfet_01v8[%s]"

# balanced-trajectory quantities read at the slope instant
PARAMETERS = {
    "gds1": ("xm1", "gds"), "capbd1": ("xm1", "capbd"), "cbd1": ("xm1", "cbd"), "cgd1": ("xm1", "cgd"),
    "gm2": ("xm2", "gm"), "gds2": ("xm2", "gds"), "cgd2": ("xm2", "cgd"),
    "gm5": ("xm5", "gm"), "gmbs5": ("xm5", "gmbs"), "gds5": ("xm5", "gds"),
    "cgs5": ("xm5", "cgs"), "capbs5": ("xm5", "capbs"), "cbs5": ("xm5", "cbs"),
    "gm7": ("xm7", "gm"), "gmbs7": ("xm7", "gmbs"), "gds7": ("xm7", "gds"),
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench from signoff")
    return value


def deck(vdd, vd, extra, vectors, stop):
    """A run of the whole slicer at a fixed input, with an optional added load."""
    lines = [
        "* capmodel trial",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'circuits/pam4_slicer.spice'}",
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
        "x1 vdd 0 vref inp inn clk q_upper q_n_upper q_middle q_n_middle q_lower q_n_lower pam4_slicer",
    ]
    lines += [f"xload{k} {node} vdd 0 output_load" for k, node in enumerate(
        ["q_upper", "q_n_upper", "q_middle", "q_n_middle", "q_lower", "q_n_lower"])]
    if extra:
        lines.append(f"cextra {NODES[extra]} 0 {DELTA_C}")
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


def simulate(folder, text, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    (folder / "run.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "fatal" in line.lower()]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed in {folder}: {errors[:3]}")
    return waveforms.read_wrdata(folder / "run.txt", names)


def balanced_point(folder, vdd):
    """Slope and small-signal quantities of the mismatch-free slice at the slope instant."""
    probes = {name: DEVICE % (SLICE, device, quantity)
              for name, (device, quantity) in PARAMETERS.items()}
    vectors = ["v(x1.latch)", "v(x1.outp_middle)", "v(x1.outn_middle)"] + list(probes.values())
    data = simulate(folder, deck(vdd, 0.0, None, vectors, "3n"), vectors)
    t = data["time"]
    instant = edges.slope_instant(t, data["v(x1.latch)"], vdd)
    point = {name: float(abs(np.interp(instant, t, data[probe]))) for name, probe in probes.items()}
    point["slope"] = edges.average_slope(t, data["v(x1.outp_middle)"], instant)
    return point


def decision(folder, vdd, vd, extra):
    vectors = ["v(x1.latch)", "v(x1.outp_middle)", "v(x1.outn_middle)"]
    data = simulate(folder, deck(vdd, vd, extra, vectors, "4n"), vectors)
    return trial.decide(data["time"], data["v(x1.outp_middle)"], data["v(x1.outn_middle)"],
                        data["v(x1.latch)"], vdd, start=0.0)


def main():
    vdd = float(environment("SIGNOFF_VDD"))
    here = pathlib.Path(environment("SIGNOFF_DIR"))

    # balanced trajectory
    point = balanced_point(here / "balanced", vdd)
    g_up = resistive.stack_conductance(point["gm5"], point["gmbs5"], point["gds5"],
                                      point["gm7"], point["gmbs7"], point["gds7"])
    g_a = point["gds1"] + point["gds2"]
    model = resistive.offset_output(g_a, g_up, point["gm2"], DELTA_C, point["slope"])
    equation_20 = balanced.offset_output(point["capbd1"] + point["cbd1"], point["cgd1"],
                                         point["cgd2"], point["capbs5"] + point["cbs5"],
                                         point["cgs5"], point["gm2"], DELTA_C, point["slope"])

    # transistors, 2 fF on outp then on outn
    window = WINDOW_FACTOR * model
    count = itertools.count()
    thresholds = {}
    for side in ("outp", "outn"):
        thresholds[side] = trial.bisect(
            lambda vd, side=side: decision(here / f"{side}_{next(count)}", vdd, vd, side),
            -window, window, STEPS)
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
