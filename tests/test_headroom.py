import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from headroom import overdrives, triode_ratio  # noqa: E402
from measure import replica  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402


# 0.16 V over 0.32 V
def test_known_answer():
    assert triode_ratio([0.16, 0.12], [0.40, 0.32, 0.50, 0.36]) == pytest.approx((0.5, 0.16, 0.32))


def test_worst_in_both_orders():
    assert triode_ratio([0.12, 0.16], [0.32, 0.40])[0] == pytest.approx(0.5)
    assert triode_ratio([0.16, 0.12], [0.40, 0.32])[0] == pytest.approx(0.5)


def test_node_a_above_overdrive_exceeds_one():
    assert triode_ratio([0.30, 0.25], [0.28, 0.35])[0] == pytest.approx(0.30 / 0.28)


@pytest.mark.parametrize("node_a, overdrives, message", [
    ([0.16], [0.3, -0.01], "below threshold"),
    ([0.16], [0.3, 0.0], "below threshold"),
    ([], [0.3], "missing or not finite"),
    ([0.16], [], "missing or not finite"),
    ([float("nan")], [0.3], "missing or not finite"),
    ([0.16], [float("inf")], "missing or not finite"),
])
def test_garbled(node_a, overdrives, message):
    with pytest.raises(MeasurementError, match=message):
        triode_ratio(node_a, overdrives)


# overdrives from the fingers' nets
def quad_of(nodes):
    return {name: [replica.Device(f"{name}_{k}", nodes[name], "fake_nfet", [])
                   for k in (1, 2)] for name in nodes}


def test_overdrive_known_answer():
    quad = quad_of({"xm1": ["a_left", "refn", "vss", "vss"],
                    "xm2": ["a_left", "inp", "tail", "vss"]})
    voltage = {"a_left": 0.25, "refn": 0.95, "inp": 1.05, "vss": 0.0, "tail": 0.02}
    vth = {("xm1", "vth"): 0.60, ("xm2", "vth"): 0.62}
    # gate less source less threshold, not gate less drain
    assert overdrives(quad, voltage, vth) == pytest.approx([0.35, 0.41])


def test_overdrive_reads_the_device_threshold():
    quad = quad_of({"xm1": ["a_left", "refn", "vss", "vss"],
                    "xm4": ["a_right", "refp", "vss", "vss"]})
    voltage = {"a_left": 0.25, "a_right": 0.25, "refn": 0.95, "refp": 0.95, "vss": 0.0}
    values = overdrives(quad, voltage, {("xm1", "vth"): 0.60, ("xm4", "vth"): 0.65})
    assert values == pytest.approx([0.35, 0.30])


def test_overdrive_without_a_threshold():
    quad = quad_of({"xm1": ["a_left", "refn", "vss", "vss"]})
    with pytest.raises(MeasurementError, match="no threshold for xm1"):
        overdrives(quad, {"a_left": 0.25, "refn": 0.95, "vss": 0.0}, {})
