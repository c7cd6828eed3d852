import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from headroom import triode_ratio  # noqa: E402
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
