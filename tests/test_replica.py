import shutil
import subprocess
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
