import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import replica
from measure.errors import MeasurementError

CASES = Path(__file__).parent / "cases"
TOP = "x1 vdd 0 inp clk out top\n"


@pytest.fixture
def cells():
    return replica.read_subcircuits((CASES / "replica_hierarchy.spice").read_text() + TOP)


# netlist reading
def test_subcircuits_and_ports(cells):
    assert set(cells) == {"", "leaf", "bank", "top"}
    assert cells["leaf"].ports == ["inp", "refn", "latch", "outp", "vdd", "vss"]
    assert cells[""].elements == [TOP.split()]


def test_device_with_continuation_and_spaced_parameters(cells):
    item = replica.device(cells, "leaf", "XM2")
    assert item.name == "xm2"
    assert item.nodes == ["a_left", "inp", "vss", "vss"]
    assert item.model == "fake_nfet"
    assert item.parameters == ["w=4", "l=2"]


def test_device_drops_inline_comment(cells):
    assert replica.device(cells, "leaf", "xm5").parameters == ["w=8", "l=0.5"]


@pytest.mark.parametrize("name, message", [
    ("r1", "not a four-terminal device"),
    ("xm9", "0 devices named xm9"),
])
def test_device_missing_or_wrong(cells, name, message):
    with pytest.raises(MeasurementError, match=message):
        replica.device(cells, "leaf", name)


@pytest.mark.parametrize("text, message", [
    (".subckt a x\n.ends\n.subckt a y\n.ends\n", "defined twice"),
    (".subckt a x\nr1 x 0 1k\n", "has no .ends"),
    (".ends\n", "outside a subcircuit"),
    ("+ r1 x 0 1k\n", "nothing to continue"),
])
def test_garbled_netlist(text, message):
    with pytest.raises(MeasurementError, match=message):
        replica.read_subcircuits(text)


# probes
CHAIN = ["x1", "xbank", "xone"]


@pytest.mark.parametrize("net, expected", [
    ("a_left", "x1.xbank.xone.a_left"),
    ("refn", "x1.tap"),
    ("latch", "clk"),
    ("inp", "inp"),
    ("vss", "0"),
])
def test_probe_schematic(cells, net, expected):
    assert replica.probe(cells, CHAIN, net) == expected


@pytest.mark.parametrize("net, expected", [
    ("a_left", "x1.xbank.xone_a_left"),
    ("refn", "x1.tap"),
])
def test_probe_flattened_bank(cells, net, expected):
    assert replica.probe(cells, CHAIN, net, flat="xbank") == expected


def test_probe_missing_instance(cells):
    with pytest.raises(MeasurementError, match="0 instances named xtwo"):
        replica.probe(cells, ["x1", "xbank", "xtwo"], "a_left")


def test_probe_port_count(cells):
    short = replica.read_subcircuits((CASES / "replica_hierarchy.spice").read_text()
                                     + "x1 vdd 0 inp clk top\n")
    with pytest.raises(MeasurementError, match="connects 4 nets to the 5 ports"):
        replica.probe(short, CHAIN, "a_left")


# devices alone at a bias
def operating_point(cells, tmp_path, voltages, quantities):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    item = replica.device(cells, "leaf", "xm1")
    text = replica.deck(CASES / "replica_header.spice", [item], {"xm1": voltages}, quantities)
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    names = [replica.parameter(item, quantity) for quantity in quantities]
    return replica.read_printed(result.stdout, names)


@pytest.mark.parametrize("voltages, gm", [
    # triode, Vds 0.2 V
    ([0.2, 1.2, 0.0, 0.0], 0.2e-3),
    # saturated, Vgs - VT 0.3 V
    ([1.2, 1.0, 0.0, 0.0], 0.3e-3),
    # source raised, Vds 0.1 V
    ([0.2, 1.2, 0.1, 0.0], 0.1e-3),
    # drain and gate swapped from the first, off
    ([1.2, 0.2, 0.0, 0.0], 0.0),
])
def test_device_at_bias_known_answer(cells, tmp_path, voltages, gm):
    values = operating_point(cells, tmp_path, voltages, ["gm"])
    assert values["@m.xm1.mfake_nfet[gm]"] == pytest.approx(gm, rel=1e-6, abs=1e-12)


def test_bias_not_finite(cells):
    item = replica.device(cells, "leaf", "xm1")
    with pytest.raises(MeasurementError, match="bias of xm1"):
        replica.deck("header", [item], {"xm1": [0.2, float("nan"), 0, 0]}, ["gm"])
    with pytest.raises(MeasurementError, match="bias of xm1"):
        replica.deck("header", [item], {"xm1": [0.2, 1.2, 0]}, ["gm"])


# printed values
def test_read_printed():
    text = "noise\n@m.xm1.mfake_nfet[gm] = 2.0000000000e-04\nvth = 5.9e-01\n"
    assert replica.read_printed(text, ["@m.xm1.mfake_nfet[gm]", "vth"]) == {
        "@m.xm1.mfake_nfet[gm]": 2e-4, "vth": 0.59}


@pytest.mark.parametrize("text, message", [
    ("vth = 0.5\n", "gm was not printed"),
    ("gm = abc\n", "printed as 'abc'"),
    ("gm = nan\n", "not finite"),
    ("gm = 1e-3\ngm = 2e-3\n", "printed twice"),
])
def test_read_printed_garbled(text, message):
    with pytest.raises(MeasurementError, match=message):
        replica.read_printed(text, ["gm"])


# included netlists
def test_read_netlist_inlines_includes(tmp_path):
    (tmp_path / "inner").mkdir()
    (tmp_path / "inner" / "bank.spice").write_text(".subckt bank a b\nr1 a b 1k\n.ends\n")
    (tmp_path / "cells.spice").write_text('* cells\n.include "inner/bank.spice"\n.subckt top a\n.ends\n')
    cells = replica.read_subcircuits(replica.read_netlist(tmp_path / "cells.spice"))
    assert cells["bank"].ports == ["a", "b"]
    assert "top" in cells


def test_read_netlist_missing_include(tmp_path):
    (tmp_path / "cells.spice").write_text(".include missing.spice\n")
    with pytest.raises(MeasurementError, match="no such netlist"):
        replica.read_netlist(tmp_path / "cells.spice")


def test_read_netlist_include_loop(tmp_path):
    (tmp_path / "cells.spice").write_text(".include cells.spice\n")
    with pytest.raises(MeasurementError, match="nested too deeply"):
        replica.read_netlist(tmp_path / "cells.spice")


# drawn fingers
@pytest.fixture
def drawn():
    return replica.read_subcircuits((CASES / "replica_fingers.spice").read_text())


def test_fingers_in_order(drawn):
    found = replica.fingers(drawn, "drawn", "XM2")
    assert [item.name for item in found] == ["xm2_1", "xm2_2"]
    assert all(item.nodes == ["a_left", "inp", "vss", "vss"] for item in found)
    assert found[0].parameters == ["w=5", "l=1"]


def test_fingers_leave_out_a_longer_name(drawn):
    assert [item.name for item in replica.fingers(drawn, "drawn", "xm1")] == ["xm1_1", "xm1_2"]
    assert [item.name for item in replica.fingers(drawn, "drawn", "xm12")] == ["xm12_1"]


@pytest.mark.parametrize("cell, name, message", [
    ("drawn", "xm5", "one instance, not drawn fingers"),
    ("drawn", "xm7", "no fingers of xm7"),
    ("gap", "xm1", r"numbered \[1, 3\]"),
    ("stray", "xm1", "xm1_2 connects"),
    ("mixed", "xm1", "as fake_pfet, unlike"),
    ("both", "xm1", "one instance, not drawn fingers"),
    ("absent", "xm1", "no subcircuit absent"),
])
def test_fingers_missing_or_garbled(drawn, cell, name, message):
    with pytest.raises(MeasurementError, match=message):
        replica.fingers(drawn, cell, name)


@pytest.mark.parametrize("quantity, values, expected", [
    ("gm", [1e-4, 1e-4], 2e-4),
    ("gds", [1e-5, 2e-5, 3e-5, 4e-5], 1e-4),
    ("id", [-1e-4, -1e-4], -2e-4),
    ("capbd", [1e-15, 2e-15], 3e-15),
    ("cgg", [4e-15], 4e-15),
    ("vth", [0.512, 0.512, 0.512, 0.512], 0.512),
    ("vth", [-0.41, -0.41], -0.41),
])
def test_combine_known_answer(quantity, values, expected):
    assert replica.combine("xm5", quantity, values) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("values", [[0.512, 0.513], [0.513, 0.512], [0.5, 0.5, 0.5, 0.52]])
def test_combine_fingers_that_disagree_on_vth(values):
    with pytest.raises(MeasurementError, match="disagree on vth"):
        replica.combine("xm1", "vth", values)


@pytest.mark.parametrize("quantity, values, message", [
    ("gm", [], "of the fingers of xm5"),
    ("gm", [1e-4, float("nan")], "of the fingers of xm5"),
    ("vth", [float("inf"), 0.5], "of the fingers of xm5"),
    ("region", [1, 1], "no rule combines region"),
])
def test_combine_garbled(quantity, values, message):
    with pytest.raises(MeasurementError, match=message):
        replica.combine("xm5", quantity, values)


def test_gather_sums_each_device(drawn):
    groups = {name: replica.fingers(drawn, "drawn", name) for name in ("xm1", "xm2")}
    printed = {("xm1_1", "gm"): 1e-4, ("xm1_2", "gm"): 3e-4,
               ("xm2_1", "gm"): 2e-4, ("xm2_2", "gm"): 2e-4}
    assert replica.gather(groups, printed, ["gm"]) == pytest.approx(
        {("xm1", "gm"): 4e-4, ("xm2", "gm"): 4e-4})


def test_gather_missing_finger(drawn):
    groups = {"xm1": replica.fingers(drawn, "drawn", "xm1")}
    with pytest.raises(MeasurementError, match=r"no gm for fingers \['xm1_2'\] of xm1"):
        replica.gather(groups, {("xm1_1", "gm"): 1e-4}, ["gm"])
    with pytest.raises(MeasurementError, match="xm1 has no fingers"):
        replica.gather({"xm1": []}, {}, ["gm"])


# fingers alone at a bias, through the whole-slicer runner
@pytest.fixture
def runner(monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import whole_slicer
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "replica_header.spice"))
    return whole_slicer


# Two 5/1 um fingers carry what one 10/1 um device does, 1 mS times Vds in triode.
@pytest.mark.parametrize("drain, source, gm, current", [
    (0.2, 0.0, 0.2e-3, 0.08e-3),
    (0.3, 0.1, 0.2e-3, 0.06e-3),
    (0.1, 0.0, 0.1e-3, 0.045e-3),
])
def test_fingers_at_bias_known_answer(drawn, runner, tmp_path, drain, source, gm, current):
    groups = {"xm1": replica.fingers(drawn, "drawn", "xm1")}
    voltage = {"a_left": drain, "refn": 1.2, "vss": source}
    figures = runner.device_figures(tmp_path, groups, voltage, ["gm", "id"])
    assert figures["xm1", "gm"] == pytest.approx(gm, rel=1e-6)
    assert figures["xm1", "id"] == pytest.approx(current, rel=1e-6)


def test_fingers_at_bias_match_the_single_device(cells, drawn, runner, tmp_path):
    voltage = {"a_left": 0.2, "refn": 1.2, "vss": 0.0}
    whole = runner.device_figures(tmp_path / "whole", {"xm1": [replica.device(cells, "leaf", "xm1")]},
                                  voltage, ["gm", "gds"])
    split = runner.device_figures(tmp_path / "split", {"xm1": replica.fingers(drawn, "drawn", "xm1")},
                                  voltage, ["gm", "gds"])
    assert split == pytest.approx(whole, rel=1e-9)
