import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import capmodel  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

CASES = Path(__file__).parent / "cases"


def with_netlist(monkeypatch, path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    return capmodel.bank_imbalance(None)


def test_extracted_difference(monkeypatch):
    # outp_middle 20.02 fF to vss and 0.03 fF to latch against outn_middle 20.0 fF
    assert with_netlist(monkeypatch, CASES / "extracted_bank.spice") == pytest.approx(0.05e-15)


def test_extracted_difference_swapped(monkeypatch, tmp_path):
    text = (CASES / "extracted_bank.spice").read_text()
    swapped = text.replace("outp_middle", "held").replace("outn_middle", "outp_middle") \
        .replace("held", "outn_middle")
    (tmp_path / "bank.spice").write_text(swapped)
    assert with_netlist(monkeypatch, tmp_path / "bank.spice") == pytest.approx(-0.05e-15)


def test_schematic_bank_gives_zero(monkeypatch):
    assert with_netlist(monkeypatch, ROOT / "circuits/comparator_bank.spice") == 0.0


def test_extracted_bank_missing_an_output(monkeypatch, tmp_path):
    text = (CASES / "extracted_bank.spice").read_text()
    (tmp_path / "bank.spice").write_text(text.replace("Cw4 outn_middle vss 20.0e-15\n", ""))
    with pytest.raises(MeasurementError):
        with_netlist(monkeypatch, tmp_path / "bank.spice")


def test_garbled_capacitance(monkeypatch, tmp_path):
    text = (CASES / "extracted_bank.spice").read_text()
    (tmp_path / "bank.spice").write_text(text.replace("20.0e-15", "twenty"))
    with pytest.raises(MeasurementError):
        with_netlist(monkeypatch, tmp_path / "bank.spice")
