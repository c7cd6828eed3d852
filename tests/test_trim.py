import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure.errors import MeasurementError
from measure.printed import figures
from tests.ngspice_deck import run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/trim"
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402

SLICES = ("upper", "middle", "lower")
VDD = 1.8
# stand-in ladder, 90 units from vref behind its 50 ohm source
VREF = 1.2 * 90e3 / (90e3 + 50)
TAP_DIFFERENCE = VREF * 10 / 90
MODEL_STEP = VREF / 90 / 8
STEP = 1.2 / 90 / 8
# Each threshold is bisected to within 0.06 mV, so a step to within 0.12 mV.
THRESHOLD_TOLERANCE = 0.08e-3
STEP_TOLERANCE = 0.15e-3

# offsets of both signs, each well inside the trim's range
OFFSETS = {"upper": 12.345e-3, "middle": -20.5e-3, "lower": 3.1e-3}


def parameters(offsets, steps=None, signs=None, flip=(0.0, 0.0), stuck=0, shift=0.0):
    steps = steps or {}
    signs = signs or {}
    lines = [f".param vdd={VDD}"]
    for name in SLICES:
        lines.append(f".param offset_{name}={offsets[name]:.12g} step_{name}={steps.get(name, STEP):.12g}"
                     f" sign_{name}={signs.get(name, 1)}")
    lines.append(f".param flip_start={flip[0]:.12g} flip_stop={flip[1]:.12g} stuck_upper={stuck}"
                 f" shift_upper={shift:.12g}")
    return "\n".join(lines) + "\n"


def bench(folder, header, *arguments, codes=ROOT / "benches/trim_code.spice"):
    """Exit status, output and figures of the trim bench on the stand-in slicer."""
    (folder / "header.spice").write_text(header)
    environment = dict(os.environ, SIGNOFF_VDD=str(VDD), SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(CASES / "no_cells.spice"))
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches/trim.py"), "--top", str(CASES / "slicer_stand_in.spice"),
         "--codes", str(codes), "--load", str(CASES / "output_load_stand_in.spice"), *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    return result.returncode, output, figures(result.stdout) if result.returncode == 0 else {}


def threshold(offset, step, sign, code):
    """Stand-in threshold in calibration at a code."""
    return offset + sign * (code - 32) * step


def successive(decide):
    """Code of an ideal 6-bit successive approximation, keeping each bit that decides 1."""
    code = 0
    for weight in (32, 16, 8, 4, 2, 1):
        if decide(code + weight):
            code += weight
    return code


def expected_code(offset, step=STEP, sign=1, held=0.0, inverted=False):
    return successive(lambda code: (held > threshold(offset, step, sign, code)) != inverted)


def one(found, name):
    assert len(found.get(name, [])) == 1, (name, found)
    return found[name][0]


# search and residual


@pytest.mark.parametrize("flipped", [False, True])
def test_offsets_of_both_signs(flipped, tmp_path):
    offsets = {name: -value if flipped else value for name, value in OFFSETS.items()}
    status, output, found = bench(tmp_path, parameters(offsets))
    assert status == 0, output[-3000:]
    for name in SLICES:
        code = expected_code(offsets[name])
        assert one(found, f"code_{name}") == code
        assert one(found, f"code_end_{name}") == 0
        residual = threshold(offsets[name], STEP, 1, code)
        assert one(found, f"residual_mv_{name}") == pytest.approx(residual * 1e3, abs=0.1)
        assert one(found, f"step_mv_{name}") == pytest.approx(STEP * 1e3, abs=STEP_TOLERANCE * 1e3)
        assert -1 < one(found, f"residual_steps_{name}") <= 0
        assert one(found, f"residual_steps_{name}") == pytest.approx(
            one(found, f"residual_mv_{name}") / one(found, f"step_mv_{name}"), rel=1e-4)
        assert one(found, f"model_step_mv_{name}") == pytest.approx(MODEL_STEP * 1e3, rel=1e-4)


@pytest.mark.parametrize("offset, code", [(60e-3, 0), (-60e-3, 63)])
def test_offset_beyond_the_range_ends_the_code(offset, code, tmp_path):
    offsets = dict(OFFSETS, middle=offset)
    status, output, found = bench(tmp_path, parameters(offsets))
    assert status == 0, output[-3000:]
    assert one(found, "code_middle") == code
    assert one(found, "code_end_middle") == 1
    assert one(found, "code_end_upper") == 0
    residual = threshold(offset, STEP, 1, code)
    assert one(found, "residual_mv_middle") == pytest.approx(residual * 1e3, abs=0.1)
    assert abs(one(found, "residual_steps_middle")) > 3
    # at code 63 the step is taken between 62 and 63
    assert one(found, "step_mv_middle") == pytest.approx(STEP * 1e3, abs=STEP_TOLERANCE * 1e3)


def test_step_off_by_two_shows_in_the_printed_step(tmp_path):
    steps = {"lower": 2 * STEP}
    status, output, found = bench(tmp_path, parameters(OFFSETS, steps=steps))
    assert status == 0, output[-3000:]
    code = expected_code(OFFSETS["lower"], 2 * STEP)
    assert code != expected_code(OFFSETS["lower"])
    assert one(found, "code_lower") == code
    assert one(found, "step_mv_lower") == pytest.approx(2 * STEP * 1e3, abs=STEP_TOLERANCE * 1e3)
    assert one(found, "step_mv_upper") == pytest.approx(STEP * 1e3, abs=STEP_TOLERANCE * 1e3)
    # the model's step reads the ladder, not the transistors
    assert one(found, "model_step_mv_lower") == pytest.approx(MODEL_STEP * 1e3, rel=1e-4)
    residual = threshold(OFFSETS["lower"], 2 * STEP, 1, code)
    assert one(found, "residual_steps_lower") == pytest.approx(residual / (2 * STEP), abs=0.06)


@pytest.mark.parametrize("offset, code", [(5e-3, 0), (-5e-3, 63)])
def test_swapped_code_sign_ends_the_code_and_says_so(offset, code, tmp_path):
    offsets = dict(OFFSETS, upper=offset)
    status, output, found = bench(tmp_path, parameters(offsets, signs={"upper": -1}))
    assert status == 0, output[-3000:]
    assert one(found, "code_upper") == code
    assert one(found, "code_end_upper") == 1
    assert one(found, "step_mv_upper") == pytest.approx(-STEP * 1e3, abs=STEP_TOLERANCE * 1e3)
    assert abs(one(found, "residual_steps_upper")) > 1
    assert abs(one(found, "residual_mv_upper")) > 50


@pytest.mark.parametrize("shift", [2.5e-3, -2.5e-3])
def test_residual_is_read_in_normal_operation(shift, tmp_path):
    # A threshold that moves only once calibrate is low shows in the residual.
    status, output, found = bench(tmp_path, parameters(OFFSETS, shift=shift))
    assert status == 0, output[-3000:]
    code = expected_code(OFFSETS["upper"])
    assert one(found, "code_upper") == code
    residual = threshold(OFFSETS["upper"], STEP, 1, code) + shift
    assert one(found, "residual_mv_upper") == pytest.approx(residual * 1e3, abs=0.1)
    assert one(found, "residual_mv_middle") == pytest.approx(
        threshold(OFFSETS["middle"], STEP, 1, expected_code(OFFSETS["middle"])) * 1e3, abs=0.1)


def test_threshold_outside_the_narrow_bracket_fails(tmp_path):
    status, output, _ = bench(tmp_path, parameters(OFFSETS, shift=15e-3))
    assert status != 0
    assert "bracket does not decide" in output
    assert "residual" not in output


# votes


def test_first_decision_is_dropped(tmp_path):
    # With N = 1 only the second edge counts, so reading the first would invert every bit.
    status, output, found = bench(tmp_path, parameters(OFFSETS, flip=(0.0, 5e-9)), "--count", "1")
    assert status == 0, output[-3000:]
    for name in SLICES:
        assert one(found, f"code_{name}") == expected_code(OFFSETS[name])


# Edges rise at 1.1 ns and every 5 ns after, and each decision is over before the next
# period's 4th ns, so a window from 4 ns to a multiple of 5 ns inverts whole decisions.
@pytest.mark.parametrize("count, window, inverted", [
    (3, (4e-9, 10e-9), False),  # one vote of three inverted
    (3, (4e-9, 15e-9), True),   # two of three
    (1, (4e-9, 10e-9), True),   # the only counted vote
    (5, (4e-9, 15e-9), False),  # two of five
    (5, (4e-9, 20e-9), True),   # three of five
])
def test_majority_of_the_counted_votes(count, window, inverted, tmp_path):
    status, output, found = bench(tmp_path, parameters(OFFSETS, flip=window), "--count", str(count))
    assert status == 0, output[-3000:]
    for name in SLICES:
        code = expected_code(OFFSETS[name], inverted=inverted)
        assert one(found, f"code_{name}") == code
    assert expected_code(OFFSETS["upper"], inverted=True) != expected_code(OFFSETS["upper"])


def test_undecided_read_fails(tmp_path):
    status, output, found = bench(tmp_path, parameters(OFFSETS, stuck=1))
    assert status != 0
    assert "undecided read of q_upper" in output
    assert "residual" not in output


@pytest.mark.parametrize("count", [2, 0])
def test_even_or_no_count_fails(count, tmp_path):
    status, output, _ = bench(tmp_path, parameters(OFFSETS), "--count", str(count))
    assert status != 0
    assert "majority count is not an odd count" in output


def test_missing_code_sources_fail(tmp_path):
    status, output, _ = bench(tmp_path, parameters(OFFSETS), codes=tmp_path / "none.spice")
    assert status != 0
    assert "residual" not in output


# search state


def search_deck(folder, line, anchor="while trim_done = 0\n"):
    """The bench's deck on the stand-in with one line added before an anchor of the search."""
    (folder / "header.spice").write_text(parameters(OFFSETS))
    text = trim.deck(folder / "header.spice", CASES / "no_cells.spice", CASES / "slicer_stand_in.spice",
                     ROOT / "benches/trim_code.spice", CASES / "output_load_stand_in.spice",
                     VDD, 0.0, False, 3)
    assert text.count(anchor) == 1
    return text.replace(anchor, line + "\n" + anchor)


@pytest.mark.parametrize("line, message", [
    ("let trim_weight = 3", "trial weight is not a bit"),
    ("let trim_steps = 6", "no end after 6 steps"),
    ("let trim_steps = 1", "step count does not match the trial bit"),
    ("let trim_done = 1", "search ended after 0 steps, not 6"),
    ("let trim_code_lower = 33", "does not hold the trial bit alone"),
    ("let trim_code_lower = 64", "code of the lower slice is not 0 to 63"),
    ("let trim_delay = 1.5n", "sampling delay outside"),
    ("let trim_count = 5", "clock edge 5 not found"),
    ("let trim_count = 2", "not an odd count"),
    ("alter vcalibrate dc = 0", "calibrate is not high"),
    ("alter vcode_middle_2 dc = supply", "pin code_middle_2 is not at the trial code"),
])
def test_garbled_search_state_fails(line, message, tmp_path):
    status, output = run(search_deck(tmp_path, line), tmp_path)
    assert status != 0
    assert message in output
    assert "trim_code_upper =" not in output


def test_step_after_the_end_fails(tmp_path):
    anchor = f".include {ROOT / 'benches/trim_search.inc'}\n"
    status, output = run(search_deck(tmp_path, "let trim_done = 1", anchor), tmp_path)
    assert status != 0
    assert "step after the search ended" in output


# range


def test_range_distances_from_the_held_input(tmp_path):
    bound = 49.56e-3
    status, output, found = bench(tmp_path, parameters(OFFSETS), "--range")
    assert status == 0, output[-3000:]
    for name in SLICES:
        distances = []
        for sign, held in (("plus", bound), ("minus", -bound)):
            code = expected_code(OFFSETS[name], held=held)
            assert one(found, f"range_code_{name}_{sign}") == code
            assert one(found, f"range_end_{name}_{sign}") == int(code in (0, 63))
            distance = threshold(OFFSETS[name], STEP, 1, code) - held
            assert one(found, f"range_mv_{name}_{sign}") == pytest.approx(distance * 1e3, abs=0.1)
            distances.append(distance / STEP)
            assert one(found, f"range_steps_{name}_{sign}") == pytest.approx(
                distance / STEP, rel=0.05, abs=0.1)
        assert one(found, f"range_worst_steps_{name}") == pytest.approx(
            max(abs(value) for value in distances), rel=0.05, abs=0.1)
    # The upper slice's offset puts minus the bound out of reach, at code 0.
    assert one(found, "range_code_upper_minus") == 0
    assert one(found, "range_worst_steps_upper") > 1


# reader


def read_good():
    return trim.read_run(CASES / "good.log")


def test_reader_known_answer():
    printed = trim.residual_figures(read_good())
    assert printed["code_upper"] == 24
    assert printed["step_mv_upper"] == pytest.approx(1.6, abs=1e-9)
    assert printed["residual_mv_upper"] == pytest.approx(-0.6, abs=1e-9)
    assert printed["residual_steps_upper"] == pytest.approx(-0.375, abs=1e-9)
    assert printed["residual_mv_middle"] == pytest.approx(-0.5, abs=1e-9)
    assert printed["residual_steps_middle"] == pytest.approx(-0.5 / 1.8, abs=1e-9)
    # code 63 reads its threshold from the higher code set, and lower's nominal is negative
    assert printed["code_lower"] == 63
    assert printed["code_end_lower"] == 1
    assert printed["step_mv_lower"] == pytest.approx(1.4, abs=1e-9)
    assert printed["residual_mv_lower"] == pytest.approx(-0.1, abs=1e-9)
    assert printed["model_step_mv_middle"] == pytest.approx(1.65, abs=1e-9)


@pytest.mark.parametrize("name", ["missing.log", "garbled.log", "missing_slice.log"])
def test_reader_fails_on_a_bad_log(name):
    with pytest.raises(MeasurementError):
        trim.read_run(CASES / name)


def test_reader_fails_on_an_end_flag_that_does_not_match(tmp_path):
    text = (CASES / "good.log").read_text().replace("trim_end_upper = 0", "trim_end_upper = 1")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasurementError, match="end flag"):
        trim.read_run(tmp_path / "run.log")


def test_reader_fails_on_a_ladder_that_moves_with_the_code(tmp_path):
    text = (CASES / "good.log").read_text()
    last = text.rindex("tap_p = ")
    text = text[:last] + text[last:].replace("tap_p = 1.066", "tap_p = 1.067", 1)
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasurementError, match="moves"):
        trim.read_run(tmp_path / "run.log")


def test_flat_step_fails():
    values = read_good()
    values["threshold_high_middle"] = values["threshold_low_middle"]
    with pytest.raises(MeasurementError, match="does not move"):
        trim.residual_figures(values)


def range_values(plus_distance, minus_distance, step=2e-3):
    """Run values whose slices sit at the given distances in steps from plus and minus 50 mV."""
    runs = []
    for held, distance in ((0.05, plus_distance), (-0.05, minus_distance)):
        values = {"held_input": held}
        for name in SLICES:
            values[f"trim_code_{name}"] = 40
            values[f"threshold_low_{name}"] = held + distance * step
            values[f"threshold_high_{name}"] = held + distance * step + step
        runs.append(values)
    return runs


@pytest.mark.parametrize("plus, minus, worst", [
    (0.3, -0.8, 0.8), (-0.8, 0.3, 0.8), (-1.5, 0.2, 1.5), (0.2, -1.5, 1.5), (0.9, 0.4, 0.9), (0.4, 0.9, 0.9),
])
def test_range_worst_of_two_signs(plus, minus, worst):
    printed = trim.range_figures(*range_values(plus, minus))
    for name in SLICES:
        assert printed[f"range_steps_{name}_plus"] == pytest.approx(plus)
        assert printed[f"range_steps_{name}_minus"] == pytest.approx(minus)
        assert printed[f"range_mv_{name}_plus"] == pytest.approx(plus * 2)
        assert printed[f"range_worst_steps_{name}"] == pytest.approx(worst)
