"""trim bench: the trim search on the whole slicer, then each slice's threshold at the frozen code."""

import argparse
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import whole_slicer  # noqa: E402
from circuits import reference_trim  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.printed import figures  # noqa: E402

SLICES = ("upper", "middle", "lower")
BITS = (5, 4, 3, 2, 1, 0)
CODES = [f"code_{name}_{bit}" for name in SLICES for bit in BITS]
INSTANCE = ("x1 vdd 0 vref inp inn clk q_upper q_n_upper q_middle q_n_middle q_lower q_n_lower "
            "calibrate " + " ".join(CODES) + " pam4_slicer")
OUTPUTS = ["q_upper", "q_n_upper", "q_middle", "q_n_middle", "q_lower", "q_n_lower"]
# ladder nets of the slicer
TAPS = {"tap_p": "x1.tap_p", "tap_c": "x1.tap_c", "tap_n": "x1.tap_n", "ladder_76": "x1.ladder_76"}

# search timing
# The clock's first rising edge is at 1.0 ns. q is held from about 2.0 ns after an edge
# (the delay row's limit) to at least 1.3 ns after the next one, so 3.0 ns after the
# edge leaves 1 ns on the early side.
PERIOD = 5e-9
DELAY = 3e-9
# The transient has no noise, so a short majority serves (design review R31).
COUNT = 3

# bisection
# A slice trimmed to a code inside the range sits within a few steps of its nominal
# threshold (or of the held input in calibration), and its threshold at the next code
# one step above, so narrow brackets serve and a threshold outside them fails the run.
# A code at either end takes the wide bracket, which holds the end of the range, about
# 53 mV, plus four times the largest untrimmed offset sigma. Each bracket sits 10 uV off
# centre as in the offset bench.
NARROW = 0.01
WIDE = 0.12
# 25 uV puts the step, a difference of two thresholds, within about 3% of itself.
RESOLUTION = 2.5e-5
# One evaluation. A latch that has not fallen by the end fails the trial's measure.
TRIAL_STOP = "4.4n"
# At tt on the extracted bank, 20 ps steps gave the middle slice's threshold the same
# trial for trial as the offset bench's 10 ps, in half the time.
TIME_STEP = "20p"

# Four times the largest untrimmed extracted offset sigma, 12.39 mV at ss_hot.
RANGE_BOUND = 0.04956

# held states as in the offset bench
HELD = {"upper": 0, "middle": 0, "lower": 1}

# model's step, one ladder sub-unit over the trim's eight steps a sub-unit
STEPS_PER_UNIT = reference_trim.FINE_TAPS
# the ladder's fine step, nominal
FINE_STEP = reference_trim.VREF / reference_trim.SUB_UNITS / STEPS_PER_UNIT


def code_sources(vector):
    """alter lines that set every code pin to the code held in vector_<slice>."""
    lines = []
    for name in SLICES:
        for bit in BITS:
            weight = 2**bit
            lines.append(f"alter vcode_{name}_{bit} dc = supply * (floor({vector}_{name} / {weight})"
                         f" - 2 * floor({vector}_{name} / {2 * weight}))")
    return lines


def search_block(count):
    """The trim search from the midpoint code, with calibrate high and the input held."""
    stop = (1 + count) * PERIOD
    return [
        "* trim search",
        "alter vcalibrate dc = supply",
        "let trim_weight = 32",
        "let trim_code_upper = 32",
        "let trim_code_middle = 32",
        "let trim_code_lower = 32",
        "let trim_done = 0",
        "let trim_steps = 0",
        "let midpoint_upper = 32",
        "let midpoint_middle = 32",
        "let midpoint_lower = 32",
        *code_sources("midpoint"),
        "* Each step's codes are set before its transient, which starts from its operating",
        "* point, so a code never changes inside an evaluation.",
        "while trim_done = 0",
        f"  tran {TIME_STEP} {stop:.4g}",
        f".include {ROOT / 'benches/trim_search.inc'}",
        "end",
        "if trim_steps <> 6",
        "  echo \"trim: search ended after $&trim_steps steps, not 6\"",
        "  quit 1",
        "end",
    ]


def bisection_block(name, code_set, centre):
    """Threshold of one slice by the shared search, printed as threshold_<set>_<slice>.

    centre is the expected threshold at the low codes, and the high codes' bracket
    sits one model step above the low codes' threshold.
    """
    if code_set == "high":
        centre = f"threshold_low_{name} + {FINE_STEP:.6g}"
    return [
        f"* {name} slice at the {code_set} codes",
        f"let nominal = {centre}",
        f"let half_width = {NARROW}",
        f"if trim_code_{name} = 0 | trim_code_{name} = 63",
        f"  let half_width = {WIDE}",
        "end",
        "let lo = nominal - half_width + 1e-5",
        "let hi = nominal + half_width + 1e-5",
        "let vtest = lo",
        "let search_phase = 0",
        "while search_phase < 5",
        "  alter vinp_source dc = 1 + vtest / 2",
        "  alter vinn_source dc = 1 - vtest / 2",
        f"  tran {TIME_STEP} {TRIAL_STOP}",
        "  let held_level = 999",
        f"  meas tran held_level find v(q_{name}) when v(x1.latch)=$&latch_level rise=1 > /dev/null",
        "  if held_level = 999",
        "    echo \"trim: held state measure failed\"",
        "    quit 1",
        "  end",
        f"  if abs(held_level - {HELD[name]} * supply) > 0.2 * supply",
        "    echo \"trim: held state not as set before the test edge\"",
        "    quit 1",
        "  end",
        "  let dp = 999",
        "  let dn = 999",
        f"  meas tran dp find v(x1.outp_{name}) when v(x1.latch)=$&latch_level fall=1 > /dev/null",
        f"  meas tran dn find v(x1.outn_{name}) when v(x1.latch)=$&latch_level fall=1 > /dev/null",
        "  if dp = 999 | dn = 999",
        "    echo \"trim: trial measure failed\"",
        "    quit 1",
        "  end",
        "  let decision = 0",
        "  if dp - dn > supply / 2",
        "    let decision = 1",
        "  end",
        "  if dn - dp > supply / 2",
        "    let decision = -1",
        "  end",
        "  destroy all",
        f".include {ROOT / 'benches/threshold_search.inc'}",
        "end",
        f"let threshold_{code_set}_{name} = threshold",
        f"print threshold_{code_set}_{name}",
    ]


def deck(header, netlist, top, codes, load, vdd, held, calibrating, count):
    """The trim deck: a search at input held, then each slice bisected at its code and the next.

    In normal operation (calibrating false) the thresholds are bisected with calibrate
    low around each slice's own tap difference, otherwise with calibrate high around 0.
    """
    lines = [
        "* trim search and thresholds at the frozen code",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        f".include {load}",
        f".include {codes}",
        f"vdd_source vdd 0 {vdd}",
        "vref_source vref_source 0 1.2",
        "rref vref_source vref 50",
        "vinp_source inp_source 0 dc 1.0",
        "vinn_source inn_source 0 dc 1.0",
        "rinp inp_source inp 50",
        "rinn inn_source inn 50",
        f"vclk_source clk_source 0 pulse(0 {vdd} 1n 200p 200p 2.3n 5n)",
        "rclk clk_source clk 50",
        INSTANCE,
    ]
    lines += [f"xload{k} {node} vdd 0 output_load" for k, node in enumerate(OUTPUTS)]
    # Without held states the SR latches settle wherever the operating point leaves them.
    for name in SLICES:
        lines.append(f".ic v(q_{name})={{{HELD[name]}*{vdd}}} v(q_n_{name})={{{vdd}-{HELD[name]}*{vdd}}}")
    saves = (["v(vdd)", "v(clk)", "v(calibrate)", "v(x1.latch)"]
             + [f"v({node})" for node in TAPS.values()] + [f"v({node})" for node in OUTPUTS]
             + [f"v({pin})" for pin in CODES]
             + [f"v(x1.outp_{name})" for name in SLICES] + [f"v(x1.outn_{name})" for name in SLICES])
    lines.append(".save " + " ".join(saves))

    state = ["supply", "latch_level", "nominal", "lo", "hi", "vtest", "decision", "threshold",
             "search_phase", "search_state", "search_undecided", "search_count", "resolution",
             "held_input", "trim_count", "trim_delay", "trim_weight", "trim_done", "trim_steps",
             "trim_code_upper", "trim_code_middle", "trim_code_lower",
             "trim_code", "trim_level", "trim_bit_weight", "trim_end",
             "low_upper", "low_middle", "low_lower", "high_upper", "high_middle", "high_lower",
             "midpoint_upper", "midpoint_middle", "midpoint_lower", "tap_difference", "half_width"]
    state += [f"threshold_{code_set}_{name}" for code_set in ("low", "high") for name in SLICES]
    state += list(TAPS)
    lines += [".control", "set numdgt=12", "* state, kept in the constants plot"]
    lines += [f"let {name} = 0" for name in state]
    lines += [
        f"let resolution = {RESOLUTION}",
        f"let trim_count = {count}",
        f"let trim_delay = {DELAY}",
        f"let held_input = {held:.9g}",
        "print held_input",
        "",
        "* supply from the operating point",
        "op",
        "let supply = v(vdd)",
        "if supply <= 0",
        "  echo \"trim: no supply at the operating point\"",
        "  quit 1",
        "end",
        "let latch_level = 0.9 * supply",
        "destroy all",
        "",
        "* input held",
        "alter vinp_source dc = 1 + held_input / 2",
        "alter vinn_source dc = 1 - held_input / 2",
    ]
    lines += search_block(count)
    lines += [
        "",
        "* frozen codes and the next ones",
        "* At code 63 the step is taken between 62 and 63.",
    ]
    for name in SLICES:
        lines += [
            f"let low_{name} = trim_code_{name}",
            f"if low_{name} > 62",
            f"  let low_{name} = 62",
            "end",
            f"let high_{name} = low_{name} + 1",
        ]
    if not calibrating:
        lines += ["", "* references back on their taps", "alter vcalibrate dc = 0"]
    for code_set in ("low", "high"):
        lines += ["", f"* {code_set} codes", *code_sources(code_set)]
        lines += ["op"]
        lines += [f"let {net} = v({node})" for net, node in TAPS.items()]
        lines += ["destroy all"]
        lines += [f"print {net}" for net in TAPS]
        lines += ["let tap_difference = tap_p - tap_n"]
        for name in SLICES:
            if calibrating:
                centre = "held_input"
            elif name == "middle":
                centre = "0"
            elif name == "upper":
                centre = "tap_difference"
            else:
                centre = "-tap_difference"
            lines += bisection_block(name, code_set, centre)
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text):
    """ngspice on text in folder, failing with the deck's own message; returns the log."""
    whole_slicer.run(folder, text, ("trim:", "search:"), ("trim: step",))
    return folder / "run.log"


def read_run(path):
    """The codes, thresholds and ladder voltages that one trim run printed in its log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no run log")
    found = figures(path.read_text())
    names = ["held_input", *TAPS]
    for name in SLICES:
        names += [f"trim_code_{name}", f"trim_end_{name}", f"threshold_low_{name}",
                  f"threshold_high_{name}"]
    values = {}
    for name in names:
        got = found.get(name, [])
        # The ladder is printed once for each code set, and must not move with the code.
        expected = 2 if name in TAPS else 1
        if len(got) != expected:
            raise MeasurementError(f"{path}: {len(got)} values of {name}, expected {expected}")
        if name in TAPS and abs(got[0] - got[1]) > 1e-4:
            raise MeasurementError(f"{path}: {name} moves by {got[1] - got[0]:g} V with the code")
        values[name] = got[0]
    for name in SLICES:
        code = values[f"trim_code_{name}"]
        if code not in range(64):
            raise MeasurementError(f"{path}: code {code:g} of the {name} slice is not 0 to 63")
        if values[f"trim_end_{name}"] != (code in (0, 63)):
            raise MeasurementError(f"{path}: end flag of the {name} slice does not match its code")
    return values


def slice_figures(values, name):
    """Code, step and threshold of one slice at its frozen code, in volts."""
    code = int(values[f"trim_code_{name}"])
    low, high = values[f"threshold_low_{name}"], values[f"threshold_high_{name}"]
    step = high - low
    if step == 0:
        raise MeasurementError(f"the {name} slice's threshold does not move with its code")
    threshold = high if code == 63 else low
    return code, step, threshold


def residual_figures(values):
    """Each slice's figures in normal operation, named as the bench prints them."""
    difference = values["tap_p"] - values["tap_n"]
    nominal = {"upper": difference, "middle": 0.0, "lower": -difference}
    model_step = (values["ladder_76"] - values["tap_c"]) / STEPS_PER_UNIT
    printed = {}
    for name in SLICES:
        code, step, threshold = slice_figures(values, name)
        residual = threshold - nominal[name]
        printed[f"code_{name}"] = code
        printed[f"code_end_{name}"] = int(code in (0, 63))
        printed[f"step_mv_{name}"] = step * 1e3
        printed[f"model_step_mv_{name}"] = model_step * 1e3
        printed[f"residual_mv_{name}"] = residual * 1e3
        printed[f"residual_steps_{name}"] = residual / step
    return printed


def range_figures(plus, minus):
    """Distance of each slice's calibration threshold from the held input, each sign and the worse."""
    printed = {}
    for name in SLICES:
        worst = None
        for sign, values in (("plus", plus), ("minus", minus)):
            code, step, threshold = slice_figures(values, name)
            distance = threshold - values["held_input"]
            steps = distance / step
            printed[f"range_code_{name}_{sign}"] = code
            printed[f"range_end_{name}_{sign}"] = int(code in (0, 63))
            printed[f"range_mv_{name}_{sign}"] = distance * 1e3
            printed[f"range_steps_{name}_{sign}"] = steps
            if worst is None or abs(steps) > worst:
                worst = abs(steps)
        printed[f"range_worst_steps_{name}"] = worst
    return printed


def show(printed):
    for name, value in printed.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is {value}")
            print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--range", action="store_true",
                        help="calibrate at plus and minus the range bound instead")
    parser.add_argument("--top", default=str(ROOT / "circuits/pam4_slicer.spice"),
                        help="the slicer's top level")
    parser.add_argument("--codes", default=str(ROOT / "benches/trim_code.spice"),
                        help="the code and calibrate sources")
    parser.add_argument("--load", default=str(ROOT / "benches/output_load.spice"),
                        help="the held outputs' load")
    parser.add_argument("--count", type=int, default=COUNT, help="majority count, odd")
    parser.add_argument("--bound", type=float, default=RANGE_BOUND,
                        help="held input of --range in volts")
    arguments = parser.parse_args(argv)

    vdd = float(whole_slicer.environment("SIGNOFF_VDD"))
    here = pathlib.Path(whole_slicer.environment("SIGNOFF_DIR"))
    header, netlist, top, codes, load = (
        pathlib.Path(path).resolve() for path in (
            whole_slicer.environment("SIGNOFF_HEADER"), whole_slicer.environment("SIGNOFF_NETLIST"),
            arguments.top, arguments.codes, arguments.load))
    for path in (header, netlist, top, codes, load):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")

    def run(folder, held, calibrating):
        text = deck(header, netlist, top, codes, load, vdd, held, calibrating, arguments.count)
        return read_run(simulate(here / folder, text))

    if arguments.range:
        plus = run("range_plus", +arguments.bound, True)
        minus = run("range_minus", -arguments.bound, True)
        show(range_figures(plus, minus))
    else:
        show(residual_figures(run("trim", 0.0, False)))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
