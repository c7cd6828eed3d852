import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import capmodel  # noqa: E402
from measure import replica  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

CASES = Path(__file__).parent / "cases"
NODES = {"a_left": "x1.a_left", "b_left": "x1.b_left", "refn": "x1.refn", "outp": "x1.outp",
         "vss": "0"}
# node A falls from 0.2 to 0.1 V over 1 ns, the rest hold
DATA = {"time": np.array([0.0, 1e-9]), "v(x1.a_left)": np.array([0.2, 0.1]),
        "v(x1.b_left)": np.array([0.5, 0.5]), "v(x1.refn)": np.array([1.2, 1.2]),
        "v(x1.outp)": np.array([1.5, 1.5])}


@pytest.fixture
def drawn(monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "replica_header.spice"))
    return replica.read_subcircuits((CASES / "replica_fingers.spice").read_text())


# xm1 is two 5/1 um fingers, 1 mS times Vds in triode. xm5, one 8/0.5 um device,
# 1.6 mS times its Vds of 0.3 to 0.4 V.
def test_trajectory_sums_fingers_at_each_instant(drawn, tmp_path):
    groups = {"xm1": replica.fingers(drawn, "drawn", "xm1"),
              "xm5": [replica.device(drawn, "drawn", "xm5")]}
    instants = np.array([0.0, 1e-9, 0.5e-9])
    figures = capmodel.trajectory(tmp_path, DATA, instants, groups, NODES, ["gm", "gds"])
    assert figures["xm1", "gm"] == pytest.approx([0.2e-3, 0.1e-3, 0.15e-3], rel=1e-6)
    assert figures["xm5", "gm"] == pytest.approx([0.48e-3, 0.64e-3, 0.56e-3], rel=1e-6)
    assert figures["xm1", "gds"] == pytest.approx([0.3e-3, 0.4e-3, 0.35e-3], rel=1e-6)


def test_trajectory_of_fingers_matches_the_single_device(drawn, tmp_path):
    whole = replica.read_subcircuits((CASES / "replica_hierarchy.spice").read_text())
    instants = np.array([0.25e-9, 0.75e-9])
    split = capmodel.trajectory(tmp_path / "split", DATA, instants,
                                {"xm1": replica.fingers(drawn, "drawn", "xm1")},
                                NODES, ["gm", "id"])
    single = capmodel.trajectory(tmp_path / "single", DATA, instants,
                                 {"xm1": [replica.device(whole, "leaf", "xm1")]},
                                 NODES, ["gm", "id"])
    for key in split:
        assert split[key] == pytest.approx(single[key], rel=1e-9)


def test_trajectory_without_a_node(drawn, tmp_path):
    groups = {"xm1": replica.fingers(drawn, "drawn", "xm1")}
    data = {key: value for key, value in DATA.items() if key != "v(x1.a_left)"}
    with pytest.raises(KeyError):
        capmodel.trajectory(tmp_path, data, np.array([0.0]), groups, NODES, ["gm"])


def test_trajectory_of_fingers_that_disagree(drawn, tmp_path):
    # a finger with its gate on another net sees another overdrive
    groups = {"xm1": replica.fingers(drawn, "drawn", "xm1")}
    groups["xm1"][1] = replica.Device("xm1_2", ["a_left", "outp", "vss", "vss"], "fake_nfet",
                                      ["w=5", "l=1"])
    with pytest.raises(MeasurementError, match="disagree on vdsat"):
        capmodel.trajectory(tmp_path, DATA, np.array([0.0]), groups, NODES, ["vdsat"])


def test_trajectory_in_parts(drawn, tmp_path, monkeypatch):
    # five parts of two devices, which split xm1's fingers between parts
    monkeypatch.setattr(capmodel, "DECK_DEVICES", 2)
    groups = {"xm1": replica.fingers(drawn, "drawn", "xm1"),
              "xm5": [replica.device(drawn, "drawn", "xm5")]}
    instants = np.array([0.0, 1e-9, 0.5e-9])
    figures = capmodel.trajectory(tmp_path, DATA, instants, groups, NODES, ["gm"])
    assert sorted(path.name for path in tmp_path.iterdir()) == [f"part_{k}" for k in range(5)]
    assert figures["xm1", "gm"] == pytest.approx([0.2e-3, 0.1e-3, 0.15e-3], rel=1e-6)
    assert figures["xm5", "gm"] == pytest.approx([0.48e-3, 0.64e-3, 0.56e-3], rel=1e-6)
