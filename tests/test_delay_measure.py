import re

import pytest

from tests.ngspice_deck import run

VDD = 1.8
THRESHOLD = 2 * 1.2 / 18
STEP = 5e-3
# the delay bench's nine symbols, three a slice
DIFFERENCES = [THRESHOLD - STEP, THRESHOLD + STEP, THRESHOLD - STEP, -STEP, STEP, -STEP,
               -THRESHOLD - STEP, -THRESHOLD + STEP, -THRESHOLD - STEP]
SLICES = {"upper": THRESHOLD, "middle": 0.0, "lower": -THRESHOLD}
TRIP_SET = 0.70
TRIP_RESET = 0.75


def clock_edge(k):
    return 2.5e-9 + 5e-9 * k


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.9g}" for t, v in points) + ")"


def square(edges, high_from, high_to):
    """A 0 to vdd pulse train with 50% points at the given offsets from each edge."""
    points = [(0, 0)]
    for edge in edges:
        points += [(edge + high_from - 0.1e-9, 0), (edge + high_from + 0.1e-9, VDD),
                   (edge + high_to - 0.1e-9, VDD), (edge + high_to + 0.1e-9, 0)]
    return points


def stand_in(delays=None, dips=None, residuals=None, held_wrong=(), late=(), latch_stuck=False):
    """Deck text of a stand-in slicer with known delays, dips and residuals.

    delays: (slice, 'rise' or 'fall') to ns; dips: (slice, symbol) to the lowest
    level of the output that stays high; residuals: (slice, symbol) to the distance
    in V below vdd of the output that fell, held until the next clock edge.
    held_wrong: slices whose q is not held before its rise symbol. late: slices whose
    q does not fall within the symbol that the bench times its fall on.
    """
    delays = delays or {}
    dips = dips or {}
    residuals = residuals or {}
    edges = [clock_edge(k) for k in range(9)]
    lines = ["* stand-in slicer for the delay measure", f"vsupply vdd 0 {VDD}"]
    lines.append(f"vclock clk 0 {pwl(square(edges, 0, 2.5e-9))}")
    latch = square(edges, 0.3e-9, 2.7e-9)
    if latch_stuck:
        latch = [(t, v) for t, v in latch if t < edges[4]] + [(edges[4], 0), (46e-9, 0)]
    inputs = {"inp": [], "inn": []}
    for k, difference in enumerate(DIFFERENCES):
        start = 5e-9 * k + (0.1e-9 if k else 0)
        for name, sign in (("inp", 1), ("inn", -1)):
            level = 1.0 + sign * difference / 2
            inputs[name] += [(start, level), (5e-9 * (k + 1), level)]
    for name, points in inputs.items():
        lines.append(f"v{name} {name} 0 {pwl(points)}")

    body = [f"vlatch latch 0 {pwl(latch)}"]
    for index, (name, threshold) in enumerate(SLICES.items()):
        outputs = {"outp": [(0, VDD)], "outn": [(0, VDD)]}
        q = []
        decisions = [d > threshold for d in DIFFERENCES]
        level = VDD if decisions[0] else 0.0
        q.append((0, level))
        for k, edge in enumerate(edges):
            falling = "outn" if decisions[k] else "outp"
            staying = "outp" if decisions[k] else "outn"
            low = VDD - residuals.get((name, k), 0.0)
            outputs[falling] += [(edge + 0.8e-9, VDD), (edge + 1.3e-9, 0.0), (edge + 2.7e-9, 0.0),
                                 (edge + 3.0e-9, low), (edge + 5.1e-9, low), (edge + 5.15e-9, VDD)]
            dip = dips.get((name, k), 1.3)
            outputs[staying] += [(edge + 0.8e-9, VDD), (edge + 1.0e-9, dip), (edge + 1.5e-9, VDD)]
            # q, 50% point at edge + delay, except where a fault case is asked for
            target = VDD if decisions[k] else 0.0
            if target != level:
                kind = "rise" if decisions[k] else "fall"
                if kind == "fall" and name in late and k == 3 * index + 2:
                    continue
                delay = delays.get((name, kind), 1.5) * 1e-9
                q += [(edge + delay - 0.05e-9, level), (edge + delay + 0.05e-9, target)]
                level = target
            if k + 1 < 9 and name in held_wrong and decisions[k + 1] and not decisions[k]:
                # q jumps high early, before the symbol that should raise it
                q += [(edges[k + 1] - 1.0e-9, level), (edges[k + 1] - 0.9e-9, VDD)]
                level = VDD
        q.append((46e-9, level))
        for output, points in outputs.items():
            points.append((46e-9, points[-1][1]))
            body.append(f"v{output}_{name} {output}_{name} 0 {pwl(points)}")
        lines.append(f"vq_{name} q_{name} 0 {pwl(q)}")
    lines.append(".subckt stand")
    lines += body
    lines.append(".ends stand")
    lines.append("x1 stand")
    lines += [".control", f"let trip_set = {TRIP_SET}", f"let trip_reset = {TRIP_RESET}",
              "tran 10p 46n", ".include benches/delay_measure.inc", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(output):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M):
        found.setdefault(name, []).append(float(value))
    return found


DELAYS = {("upper", "rise"): 1.5, ("upper", "fall"): 1.7, ("middle", "rise"): 1.6,
          ("middle", "fall"): 1.8, ("lower", "rise"): 1.4, ("lower", "fall"): 1.9}


def test_delays_in_order(tmp_path):
    status, output = run(stand_in(delays=DELAYS), tmp_path)
    assert status == 0, output[-2000:]
    delays = figures(output)["delay_ns"]
    expected = [DELAYS[(s, e)] for s in SLICES for e in ("rise", "fall")]
    assert delays == pytest.approx(expected, abs=0.01)


# lowest dip on outn (set side, tripped against TRIP_SET) or on outp (TRIP_RESET)
@pytest.mark.parametrize("dips, margin", [
    ({("middle", 3): 1.0, ("lower", 7): 1.1}, 1.0 - TRIP_SET),
    ({("middle", 3): 1.1, ("lower", 7): 1.0}, 1.0 - TRIP_RESET),
])
def test_glitch_margin_takes_the_lowest_dip_and_its_own_trip(dips, margin, tmp_path):
    status, output = run(stand_in(dips=dips), tmp_path)
    assert status == 0, output[-2000:]
    found = figures(output)
    assert found["glitch_margin_v"] == [pytest.approx(margin, abs=2e-3)]
    assert found["trip_point_v"] == [pytest.approx(TRIP_RESET)]


@pytest.mark.parametrize("residuals, worst", [
    ({("upper", 2): 50e-6, ("lower", 6): 20e-6}, 0.05),
    ({("upper", 2): 20e-6, ("lower", 6): 50e-6}, 0.05),
])
def test_reset_residual_is_the_worst_in_millivolts(residuals, worst, tmp_path):
    status, output = run(stand_in(residuals=residuals), tmp_path)
    assert status == 0, output[-2000:]
    assert figures(output)["reset_residual_mv"] == [pytest.approx(worst, abs=2e-3)]


def test_q_not_held_counts_a_period(tmp_path):
    status, output = run(stand_in(delays=DELAYS, held_wrong=("middle",)), tmp_path)
    assert status == 0, output[-2000:]
    delays = figures(output)["delay_ns"]
    assert delays[2] == pytest.approx(5.0)
    assert delays[0] == pytest.approx(1.5, abs=0.01)


def test_q_late_counts_a_period(tmp_path):
    status, output = run(stand_in(delays=DELAYS, late=("lower",)), tmp_path)
    assert status == 0, output[-2000:]
    delays = figures(output)["delay_ns"]
    assert delays[5] == pytest.approx(5.0)
    assert delays[4] == pytest.approx(1.4, abs=0.01)


def test_missing_evaluation_window_fails(tmp_path):
    status, output = run(stand_in(latch_stuck=True), tmp_path)
    assert status != 0
    assert "delay_ns" not in figures(output)
