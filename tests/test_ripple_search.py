import re
from pathlib import Path

import pytest

from tests.ngspice_deck import bisection, found, run

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests/cases/ripple_stand_in.sp"

# band-edge bracket and resolution of the ripple bench
CENTRE = 0.0123
LOW = CENTRE - 0.008
HIGH = CENTRE + 0.008
RESOLUTION = 4e-4
# 16 mV halved five times is the first interval under twice the resolution.
STEPS = 5

# thresholds of the eleven periods around the centre, lowest at 6 and highest at 1
# Each lies halfway between two of the bisection's possible trials, so none falls
# inside a dead zone unless a test puts it there.
OFFSETS = [1.74e-3, 3.27e-3, 2.23e-3, 0.76e-3, -0.73e-3, -2.22e-3, -2.77e-3,
           -1.76e-3, -0.26e-3, 1.21e-3, 2.79e-3]


def thresholds(edge=None, position=None):
    """Period thresholds, with the extreme of the edge moved to a position."""
    trips = [CENTRE + offset for offset in OFFSETS]
    if position is not None:
        extreme = trips.index(max(trips) if edge == "high" else min(trips))
        trips[extreme], trips[position] = trips[position], trips[extreme]
    return trips


def reference(trip, steps):
    """Midpoints tried by an ideal bisection, and its last interval."""
    return bisection(trip, steps, LOW, HIGH)


def search(edge, trips, dead, folder, cwd=ROOT):
    assert len(trips) == 11
    values = " ".join(f"t{index}={trip:.12g}" for index, trip in enumerate(trips))
    deck = (f"* ripple search test\n"
            f".param vd=0 dead={dead:.12g} high_edge={int(edge == 'high')} "
            f"centre={CENTRE:.12g}\n.param {values}\n.include {STAND_IN}\n")
    return run(deck, folder, cwd)


def edge_of(edge, trips):
    return max(trips) if edge == "high" else min(trips)


@pytest.mark.parametrize("position", [0, 10])
@pytest.mark.parametrize("edge", ["low", "high"])
def test_band_edge_found_to_resolution(edge, position, tmp_path):
    trips = thresholds(edge, position)
    status, output = search(edge, trips, 0.0, tmp_path)
    assert status == 0, output[-2000:]
    threshold, trials = found(output)
    _, low, high = reference(edge_of(edge, trips), STEPS)
    assert threshold == pytest.approx((low + high) / 2, abs=1e-9)
    assert abs(threshold - edge_of(edge, trips)) <= (high - low) / 2 < RESOLUTION
    assert trials == 2 + STEPS


@pytest.mark.parametrize("edge", ["low", "high"])
def test_decided_period_outweighs_an_undecided_one(edge, tmp_path):
    # another period's threshold 50 uV from a trial on the far side of the edge
    trips = thresholds()
    tried, _, _ = reference(edge_of(edge, trips), STEPS)
    if edge == "high":
        middle = next(value for value in tried if value < max(trips) - 1e-3)
        trips[3] = middle - 50e-6
    else:
        middle = next(value for value in tried if value > min(trips) + 1e-3)
        trips[3] = middle + 50e-6
    status, output = search(edge, trips, 150e-6, tmp_path)
    assert status == 0, output[-2000:]
    threshold, trials = found(output)
    _, low, high = reference(edge_of(edge, trips), STEPS)
    assert threshold == pytest.approx((low + high) / 2, abs=1e-9)
    assert trials == 2 + STEPS


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("edge", ["low", "high"])
def test_undecided_last_step_ends_at_its_midpoint(edge, side, tmp_path):
    # a latch that cannot resolve 150 uV, the edge 50 uV from the last midpoint
    trips = thresholds()
    extreme = trips.index(edge_of(edge, trips))
    last = reference(trips[extreme], STEPS)[0][-1]
    trips[extreme] = last + side * 50e-6
    assert reference(edge_of(edge, trips), STEPS)[0][-1] == last
    status, output = search(edge, trips, 150e-6, tmp_path)
    assert status == 0, output[-2000:]
    threshold, trials = found(output)
    assert threshold == pytest.approx(last, abs=1e-9)
    assert trials == 2 + STEPS + 2


@pytest.mark.parametrize("offset", [+1e-3, -1e-3])
@pytest.mark.parametrize("edge", ["low", "high"])
def test_undecided_at_large_overdrive_fails(edge, offset, tmp_path):
    # dead zone of 2 mV, the edge 1 mV from the third trial
    trips = thresholds()
    extreme = trips.index(edge_of(edge, trips))
    trips[extreme] = reference(trips[extreme], 3)[0][-1] + offset
    status, output = search(edge, trips, 2e-3, tmp_path)
    assert status != 0
    assert "undecided trial further than the resolution" in output
    assert "threshold =" not in output


@pytest.mark.parametrize("shift, message", [
    (0.012, "high end of the bracket does not decide +1"),
    (-0.012, "low end of the bracket does not decide -1"),
])
@pytest.mark.parametrize("edge", ["low", "high"])
def test_bracket_that_does_not_hold_fails(edge, shift, message, tmp_path):
    trips = [trip + shift for trip in thresholds()]
    status, output = search(edge, trips, 0.0, tmp_path)
    assert status != 0
    assert message in output
    assert "threshold =" not in output


def decide(settings, folder):
    deck = "\n".join([
        "* ripple decision",
        "r1 a 0 1k",
        "v1 a 0 1",
        ".control",
        "let decision = 5",
        "let periods = 11",
        *settings,
        "op",
        "destroy all",
        ".include benches/ripple_decision.inc",
        "echo \"decision = $&decision\"",
        "quit 0",
        ".endc",
        ".end",
        "",
    ])
    return run(deck, folder)


@pytest.mark.parametrize("edge, plus, minus, undecided, expected", [
    (0, 1, 10, 0, 1),
    (0, 0, 11, 0, -1),
    (0, 0, 10, 1, 0),
    (0, 1, 9, 1, 1),
    (0, 10, 1, 0, 1),
    (1, 10, 1, 0, -1),
    (1, 11, 0, 0, 1),
    (1, 10, 0, 1, 0),
    (1, 9, 1, 1, -1),
    (1, 1, 10, 0, -1),
])
def test_trial_decision(edge, plus, minus, undecided, expected, tmp_path):
    status, output = decide([f"let high_edge = {edge}", f"let plus_count = {plus}",
                             f"let minus_count = {minus}",
                             f"let undecided_count = {undecided}"], tmp_path)
    assert status == 0, output[-2000:]
    value = re.search(r"^decision = (\S+)$", output, re.M)
    assert value, output[-2000:]
    assert int(float(value.group(1))) == expected


@pytest.mark.parametrize("settings, message", [
    (["let high_edge = 2", "let plus_count = 11", "let minus_count = 0",
      "let undecided_count = 0"], "edge is not 0 or 1"),
    (["let high_edge = 0", "let plus_count = 12", "let minus_count = -1",
      "let undecided_count = 0"], "negative period count"),
    (["let high_edge = 0", "let plus_count = 5", "let minus_count = 5",
      "let undecided_count = 0"], "period counts do not add up"),
    (["let high_edge = 1", "let plus_count = 0", "let minus_count = 0",
      "let undecided_count = 0", "let periods = 0"], "period counts do not add up"),
])
def test_garbled_trial_fails(settings, message, tmp_path):
    status, output = decide(settings, tmp_path)
    assert status != 0
    assert message in output
    assert "decision =" not in output


def test_missing_decision_file_fails(tmp_path):
    # run from a folder without benches/ripple_decision.inc
    status, output = search("low", thresholds(), 0.0, tmp_path, cwd=tmp_path)
    assert status != 0
    assert "threshold =" not in output
