import pathlib

import pytest

from layout.imbalance import ExtractionError, coupling, imbalance, main, net_capacitance, parse_value

CASES = pathlib.Path(__file__).parent / "cases"
WITHIN = CASES / "layout" / "within_budget.spice"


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
    # over the wiring budget, so the command fails, but the table is printed first
    assert main([str(balanced(tmp_path))]) == 1
    output = capsys.readouterr().out.splitlines()
    assert output[0].split()[:3] == ["slice", "outp", "wiring"]
    upper = output[1].split()
    assert upper[0] == "upper"
    assert [float(value) for value in upper[1:]] == pytest.approx(
        [22.5, 0.02, 2.5, 11.5, 0.2, 12.0, 0.0], abs=1e-4)
    assert output[3].split()[0] == "lower"


def test_command_fails_above_limit(capsys):
    assert main([str(CASES / "extracted_bank.spice")]) == 1
    error = capsys.readouterr().err
    assert "upper slice differ by 0.1000 fF" in error
    assert "middle slice differ by 0.0500 fF" in error
    assert "lower slice differ by -0.0500 fF" in error


def within(tmp_path, *replacements):
    text = WITHIN.read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "case.spice"
    path.write_text(text)
    return path


def test_within_budget_prints_known_table(capsys):
    assert main([str(WITHIN)]) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    rows = {line.split()[0]: [float(value) for value in line.split()[1:]]
            for line in captured.out.splitlines()[1:]}
    assert rows["upper"] == pytest.approx([11.3, -0.01, 0.8, 9.5, 0.1, 5.5, 0.0], abs=1e-6)
    assert rows["middle"] == pytest.approx([11.6, 0.02, 0.6, 8.05, 0.05, 5.95, 0.15], abs=1e-6)
    assert rows["lower"] == pytest.approx([9.75, 0.0, 0.75, 7.0, -0.2, 4.0, -0.1], abs=1e-6)


def test_coupling_reads_both_orders_once():
    found = coupling(WITHIN.read_text().splitlines())
    # outn before outp in the middle slice, and two capacitors of both orders in the lower
    assert found == pytest.approx({"upper": 0.8, "middle": 0.6, "lower": 0.75}, abs=1e-9)


def test_coupling_without_capacitor_is_zero():
    lines = [line for line in WITHIN.read_text().splitlines() if not line.startswith("Cw2 ")]
    assert coupling(lines)["upper"] == 0.0


def test_coupling_ignores_other_slices_and_nets():
    lines = WITHIN.read_text().splitlines() + ["Cx1 outp_upper outn_middle 5f", "Cx2 outp_upper outp_upper 5f"]
    assert coupling(lines) == pytest.approx({"upper": 0.8, "middle": 0.6, "lower": 0.75}, abs=1e-9)


@pytest.mark.parametrize("old, new, net", [
    ("Cw0 outp_upper vss 10.5f", "Cw0 outp_upper vss 11.21f", "outp_upper"),
    ("Cw1 outn_upper vss 10.51f", "Cw1 outn_upper vss 11.21f", "outn_upper"),
    ("Cw10 xupper_a_left vss 9.5f", "Cw10 xupper_a_left vss 10.01f", "xupper_a_left"),
    ("Cw15 xlower_a_right vss 7.2f", "Cw15 xlower_a_right vss 10.01f", "xlower_a_right"),
    ("Cw18 xmiddle_b_left vss 5.9f", "Cw18 xmiddle_b_left vss 5.96f", "xmiddle_b_left"),
    ("Cw21 xlower_b_right vss 4.1f", "Cw21 xlower_b_right vss 6.01f", "xlower_b_right"),
])
def test_each_net_over_budget_fails(tmp_path, capsys, old, new, net):
    # the first net or the second of a pair, whichever exceeds
    replacements = [(old, new)]
    if net.startswith("out"):
        # keep the pair matched, so that only the budget fails
        other = "Cw1 outn_upper vss 10.51f" if net == "outp_upper" else "Cw0 outp_upper vss 10.5f"
        replacements.append((other, other.split()[0] + " " + other.split()[1] + " vss 11.21f"))
    assert main([str(within(tmp_path, *replacements))]) == 1
    error = capsys.readouterr().err
    assert f"{net} carries" in error
    assert "differ" not in error


def test_budget_is_at_most(tmp_path, capsys):
    path = within(tmp_path, ("Cw0 outp_upper vss 10.5f", "Cw0 outp_upper vss 11.2f"),
                  ("Cw1 outn_upper vss 10.51f", "Cw1 outn_upper vss 11.2f"))
    assert main([str(path)]) == 0
    assert capsys.readouterr().err == ""


def test_output_coupling_over_budget_fails(tmp_path, capsys):
    path = within(tmp_path, ("Cw5 outn_middle outp_middle 0.6f", "Cw5 outn_middle outp_middle 0.4f"),
                  ("Cw3 outp_middle vss 11f", "Cw3 outp_middle vss 10.6f"),
                  ("Cw4 outn_middle vss 10.98f", "Cw4 outn_middle vss 10.58f"),
                  ("Cw8 outp_lower outn_lower 0.5f", "Cw8 outp_lower outn_lower 0.76f"))
    assert main([str(path)]) == 1
    error = capsys.readouterr().err
    assert "lower slice couple by 1.010 fF" in error
    assert "middle slice couple" not in error


def test_limit_is_strict(tmp_path):
    at_limit = within(tmp_path, ("Cw1 outn_upper vss 10.51f", "Cw1 outn_upper vss 10.53f"))
    assert main([str(at_limit)]) == 1
    inside = within(tmp_path, ("Cw1 outn_upper vss 10.51f", "Cw1 outn_upper vss 10.529f"))
    assert main([str(inside)]) == 0
