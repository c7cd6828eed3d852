from pathlib import Path

import pytest

from tests.ngspice_deck import bisection, found, run

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests/cases/search_stand_in.sp"

# bracket and resolution of the offset bench
LOW = -0.06 + 1e-5
HIGH = 0.06 + 1e-5
RESOLUTION = 1e-4
# 120 mV halved ten times is the first interval under twice the resolution.
STEPS = 10


def reference(trip, steps):
    """Midpoints tried by an ideal bisection, and its last interval."""
    return bisection(trip, steps, LOW, HIGH)


def search(trip, dead, folder, cwd=ROOT):
    deck = (f"* search test\n.param vd=0 trip={trip:.12g} dead={dead:.12g}\n"
            f".include {STAND_IN}\n")
    return run(deck, folder, cwd)


@pytest.mark.parametrize("trip", [0.012345, -0.023456, 0.0437])
def test_threshold_found_to_resolution(trip, tmp_path):
    status, output = search(trip, 0.0, tmp_path)
    assert status == 0, output[-2000:]
    threshold, trials = found(output)
    _, low, high = reference(trip, STEPS)
    assert threshold == pytest.approx((low + high) / 2, abs=1e-9)
    assert abs(threshold - trip) <= (high - low) / 2 < RESOLUTION
    assert trials == 2 + STEPS


@pytest.mark.parametrize("side", [+1, -1])
def test_undecided_last_step_ends_at_its_midpoint(side, tmp_path):
    # a latch that cannot resolve 20 uV, threshold 5 uV from the last midpoint
    last = reference(0.012345, STEPS)[0][-1]
    trip = last + side * 5e-6
    assert reference(trip, STEPS)[0][-1] == last
    status, output = search(trip, 20e-6, tmp_path)
    assert status == 0, output[-2000:]
    threshold, trials = found(output)
    assert threshold == pytest.approx(last, abs=1e-9)
    assert trials == 2 + STEPS + 2


def test_undecided_early_step_ends_at_its_midpoint(tmp_path):
    third = reference(-0.023456, 3)[0][-1]
    status, output = search(third + 5e-6, 20e-6, tmp_path)
    assert status == 0, output[-2000:]
    threshold, trials = found(output)
    assert threshold == pytest.approx(third, abs=1e-9)
    assert trials == 2 + 3 + 2


@pytest.mark.parametrize("offset", [+0.5e-3, -0.5e-3])
def test_undecided_at_large_overdrive_fails(offset, tmp_path):
    # dead zone of 1 mV, the fifth trial 0.5 mV from the threshold
    fifth = reference(0.012345, 5)[0][-1]
    status, output = search(fifth + offset, 1e-3, tmp_path)
    assert status != 0
    assert "undecided trial further than the resolution" in output
    assert "threshold =" not in output


def test_undecided_above_fails(tmp_path):
    # below the undecided trial decides, above it does not
    fifth = reference(0.012345, 5)[0][-1]
    status, output = search(fifth + 0.05e-3, 0.12e-3, tmp_path)
    assert status != 0
    assert "undecided trial further than the resolution" in output


def test_dead_latch_fails_at_the_bracket(tmp_path):
    status, output = search(0.0, 1.0, tmp_path)
    assert status != 0
    assert "low end of the bracket does not decide -1" in output


@pytest.mark.parametrize("trip, message", [
    (0.08, "high end of the bracket does not decide +1"),
    (-0.08, "low end of the bracket does not decide -1"),
])
def test_bracket_that_does_not_hold_fails(trip, message, tmp_path):
    status, output = search(trip, 0.0, tmp_path)
    assert status != 0
    assert message in output
    assert "threshold =" not in output


@pytest.mark.parametrize("setting, message", [
    ("let decision = 2", "decision is not -1, 0 or +1"),
    ("let decision = 0.5", "decision is not -1, 0 or +1"),
    ("let search_phase = 2.5", "phase is not 0 to 4"),
    ("let resolution = 0", "empty bracket or no resolution"),
    ("let hi = lo", "empty bracket or no resolution"),
])
def test_garbled_search_state_fails(setting, message, tmp_path):
    deck = "\n".join([
        "* garbled search state",
        "r1 a 0 1k",
        "v1 a 0 1",
        ".control",
        f"let lo = {LOW}",
        f"let hi = {HIGH}",
        "let vtest = lo",
        "let decision = -1",
        "let threshold = 0",
        "let search_phase = 0",
        "let search_state = 0",
        "let search_undecided = 0",
        f"let resolution = {RESOLUTION}",
        setting,
        "op",
        "destroy all",
        ".include benches/threshold_search.inc",
        "echo \"search went on\"",
        "quit 0",
        ".endc",
        ".end",
        "",
    ])
    status, output = run(deck, tmp_path)
    assert status != 0
    assert message in output
    assert "search went on" not in output


def test_missing_search_file_fails(tmp_path):
    # run from a folder without benches/threshold_search.inc
    status, output = search(0.012345, 0.0, tmp_path, cwd=tmp_path)
    assert status != 0
    assert "threshold =" not in output
