import pathlib

import pytest

from layout.imbalance import ExtractionError, imbalance, main, net_capacitance, parse_value

CASES = pathlib.Path(__file__).parent / "cases"


def lines():
    return (CASES / "extracted_bank.spice").read_text().splitlines(keepends=True)


def difference(table, slice_name, node):
    return table[(slice_name, node)][2]


def test_known_totals():
    totals = net_capacitance(lines())
    assert totals["outp_upper"] == pytest.approx(22.5e-15)
    assert totals["outn_upper"] == pytest.approx(22.4e-15)
    assert totals["outp_middle"] == pytest.approx(20.05e-15)
    assert totals["xmiddle_a_left"] == pytest.approx(11.7e-15)


def test_known_differences():
    table = imbalance(lines())
    assert difference(table, "upper", "output") == pytest.approx(0.1, abs=1e-9)
    assert difference(table, "middle", "output") == pytest.approx(0.05, abs=1e-9)
    assert difference(table, "lower", "output") == pytest.approx(-0.05, abs=1e-9)
    assert difference(table, "upper", "node_a") == pytest.approx(0.2, abs=1e-9)
    assert difference(table, "middle", "node_a") == pytest.approx(0.2, abs=1e-9)
    assert difference(table, "middle", "node_b") == pytest.approx(-0.2, abs=1e-9)
    assert difference(table, "lower", "node_b") == pytest.approx(0.2, abs=1e-9)


def test_swapped_pair_changes_sign():
    swapped = [line.replace("outp_lower", "TEMP").replace("outn_lower", "outp_lower")
               .replace("TEMP", "outn_lower") for line in lines()]
    assert difference(imbalance(swapped), "lower", "output") == pytest.approx(0.05, abs=1e-9)
    assert difference(imbalance(lines()), "lower", "output") == pytest.approx(-0.05, abs=1e-9)


def test_units():
    assert parse_value("20f") == pytest.approx(20e-15)
    assert parse_value("1.5e-15") == pytest.approx(1.5e-15)
    assert parse_value("0.002p") == pytest.approx(2e-15)


def test_missing_net_fails():
    without = [line for line in lines() if "xlower_b_right" not in line]
    with pytest.raises(ExtractionError, match="xlower_b_right"):
        imbalance(without)


def test_garbled_value_fails():
    garbled = [line.replace("11.6e-15", "11.6e-1x5") for line in lines()]
    with pytest.raises(ExtractionError, match="unreadable"):
        imbalance(garbled)


def test_garbled_line_fails():
    garbled = lines() + ["Cw21 xlower_a_left 0.1f\n"]
    with pytest.raises(ExtractionError, match="expected"):
        imbalance(garbled)


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice")]) == 1


def balanced(tmp_path):
    """The case with every output pair brought within the limit."""
    text = (CASES / "extracted_bank.spice").read_text()
    text = text.replace("Cw1 outn_upper vss 19.9e-15", "Cw1 outn_upper vss 19.98e-15")
    text = text.replace("Cw6 outn_lower vss 20.05f", "Cw6 outn_lower vss 20.01f")
    text = text.replace("Cw4 outn_middle vss 20.0e-15", "Cw4 outn_middle vss 20.03e-15")
    path = tmp_path / "balanced.spice"
    path.write_text(text)
    return path


def test_command_prints_table(tmp_path, capsys):
    assert main([str(balanced(tmp_path))]) == 0
    output = capsys.readouterr().out.splitlines()
    assert output[0].split()[:3] == ["slice", "outp", "wiring"]
    upper = output[1].split()
    assert upper[0] == "upper"
    assert [float(value) for value in upper[1:]] == pytest.approx(
        [22.5, 0.02, 11.5, 0.2, 12.0, 0.0], abs=1e-4)
    assert output[3].split()[0] == "lower"


def test_command_fails_above_limit(capsys):
    assert main([str(CASES / "extracted_bank.spice")]) == 1
    error = capsys.readouterr().err
    assert "upper slice differ by 0.1000 fF" in error
    assert "middle slice differ by 0.0500 fF" in error
    assert "lower slice differ by -0.0500 fF" in error


def test_limit_is_strict(tmp_path):
    text = balanced(tmp_path).read_text().replace(
        "Cw1 outn_upper vss 19.98e-15", "Cw1 outn_upper vss 19.97e-15")
    path = tmp_path / "at_limit.spice"
    path.write_text(text)
    assert main([str(path)]) == 1
