import shutil
from pathlib import Path

import pytest

from doc import datasheet_table as tables
from doc.datasheet_table import TableError

CASES = Path(__file__).parent / "cases" / "datasheet"
VALUES = CASES / "runs" / "demo" / "spec" / "values.csv"


def demo(values=VALUES):
    configuration = tables.load_configuration(CASES, "signoff/demo.toml")
    tables.read_values(values, configuration)
    view = tables.read_view(CASES / "runs" / "demo")
    return {row.name: tables.summarise(row, "extracted" if view[0] else "schematic")
            for row in configuration.rows}


def reordered(tmp_path, order):
    header, *lines = VALUES.read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join([header, *order(lines)]) + "\n")
    return path


def test_rows_from_both_files():
    configuration = tables.load_configuration(CASES, "signoff/demo.toml")
    assert configuration.name == "demo"
    assert configuration.corners == ["tt", "slow", "fast"]
    assert [(row.name, row.specification) for row in configuration.rows] == [
        ("window", False), ("drift", False), ("ratio", False),
        ("delay", True), ("decisions", True), ("spread", True), ("model_error", True), ("ranking", True),
    ]
    corners = {row.name: row.corners for row in configuration.rows}
    assert corners["decisions"] == ["tt"]
    assert corners["spread"] == ["tt"]
    assert corners["delay"] == ["tt", "slow", "fast"]


def test_limits_as_written():
    entries = demo()
    assert entries["delay"]["limit"] == "at most 2"
    assert entries["decisions"]["limit"] == "at least 300"
    assert entries["window"]["limit"] == "at least -1, at most 1"
    assert entries["spread"]["limit"] == "sigma at most 7"
    assert entries["ranking"]["limit"] == "at least 1 (stretch)"


def test_limit_follows_the_configuration(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    limits = tmp_path / "cases" / "signoff" / "demo.limits.toml"
    limits.write_text(limits.read_text().replace("max = 2.0", "max = 1.0"))
    configuration = tables.load_configuration(tmp_path / "cases", "signoff/demo.toml")
    delay = next(row for row in configuration.rows if row.name == "delay")
    assert tables.limit_text(delay.spec) == "at most 1"


def test_min_typical_max_over_corners():
    entries = demo()
    assert (entries["delay"]["min"], entries["delay"]["typical"], entries["delay"]["max"]) == ("1.25", "1.25 to 1.5", "1.9")
    assert (entries["window"]["min"], entries["window"]["typical"], entries["window"]["max"]) == ("-0.75", "-0.166", "0.5")
    assert (entries["ratio"]["min"], entries["ratio"]["typical"], entries["ratio"]["max"]) == ("0.4", "0.4 to 0.8", "0.8")
    assert entries["model_error"]["max"] == "155"
    assert entries["model_error"]["unit"] == "\\%"
    assert entries["delay"]["unit"] == "ns"
    assert entries["ratio"]["unit"] == ""


def test_min_and_max_in_both_orders(tmp_path):
    forward = demo()
    backward = demo(reordered(tmp_path, lambda lines: lines[::-1]))
    assert forward == backward
    by_value = demo(reordered(tmp_path, lambda lines: sorted(lines, key=lambda line: line.split(",")[-3])))
    assert by_value == forward


def test_mismatch_rows_at_tt():
    entries = demo()
    spread = entries["spread"]
    assert (spread["min"], spread["typical"], spread["max"]) == ("7.735", "7.735", "7.735")
    assert spread["corners"] == "tt, sigma of 30 samples"
    drift = entries["drift"]
    assert (drift["min"], drift["typical"], drift["max"]) == ("-0.12", "-0.12 to 0.25", "0.25")
    assert drift["corners"] == "tt, 3 of 3 samples"


def test_missing_corner_is_plain():
    entries = demo()
    assert entries["delay"]["corners"] == "tt, slow. No figure at fast."
    assert entries["window"]["corners"] == "all 3"
    assert entries["decisions"]["corners"] == "tt"


def test_row_with_no_figure_is_never_zero():
    ranking = demo()["ranking"]
    assert (ranking["min"], ranking["typical"], ranking["max"]) == ("no figure",) * 3
    assert ranking["corners"] == "no figure at tt, slow, fast"


def test_missing_sample_is_counted(tmp_path):
    entries = demo(reordered(tmp_path, lambda lines: [line for line in lines if "sample 3" not in line]))
    assert entries["drift"]["corners"] == "tt, 2 of 3 samples"
    assert entries["drift"]["max"] == "0"


def test_missing_typical(tmp_path):
    entries = demo(reordered(tmp_path, lambda lines: [line for line in lines if not line.startswith("window,tt")]))
    window = entries["window"]
    assert (window["min"], window["typical"], window["max"]) == ("-0.75", "no figure", "0.5")
    assert window["corners"] == "slow, fast. No figure at tt."


def test_view_and_run():
    entries = demo()
    assert entries["delay"]["view"] == "extracted"
    assert entries["model_error"]["view"] == "model against extracted"
    assert entries["delay"]["run"] == "demo"
    assert tables.read_view(CASES / "runs" / "demo") == (["bank"], ["ladder"])


@pytest.mark.parametrize("case", sorted(path.name for path in (CASES / "bad").glob("*.csv")))
def test_bad_values_fail(case):
    configuration = tables.load_configuration(CASES, "signoff/demo.toml")
    with pytest.raises(TableError):
        tables.read_values(CASES / "bad" / case, configuration)


def test_missing_files_fail(tmp_path):
    configuration = tables.load_configuration(CASES, "signoff/demo.toml")
    with pytest.raises(TableError, match="no figures file"):
        tables.read_values(tmp_path / "values.csv", configuration)
    with pytest.raises(TableError, match="no netlists folder"):
        tables.read_view(tmp_path)
    (tmp_path / "netlists").mkdir()
    with pytest.raises(TableError, match="no netlist"):
        tables.read_view(tmp_path)
    with pytest.raises(TableError, match="no configuration file"):
        tables.load_configuration(CASES, "signoff/nokit.toml")


def test_missing_include_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "lost.toml").write_text('include = "signoff/gone.limits.toml"\n')
    with pytest.raises(TableError, match="gone.limits.toml"):
        tables.load_configuration(tmp_path, "signoff/lost.toml")


def test_generated_file(tmp_path):
    output = tmp_path / "table.rst"
    tables.main(["--run", "the known-answer case", "--root", str(CASES), "--build", "runs",
                 "--config", "signoff/demo.toml", "--config", "signoff/solo.toml", "--output", str(output)])
    text = output.read_text()
    first = text.splitlines()[:3]
    assert first[0].startswith(".. Generated by doc/datasheet_table.py from the known-answer case.")
    assert first[2] == "This table is generated by ``doc/datasheet_table.py`` from the known-answer case."
    assert "The run of the demo configuration simulated bank from its extracted layout and ladder from its schematic." in text
    assert "The run of the solo configuration simulated bank from its extracted layout." in text
    specification = text.index("Rows of the specification")
    project = text.index("Rows of the project")
    assert specification < text.index("``bank_spread``") < project < text.index("``window``")
    assert text.count("     - no figure\n") == 3
    assert "     - no figure at tt, slow, fast\n" in text


def test_generated_file_fails_without_run(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    shutil.rmtree(tmp_path / "cases" / "runs" / "solo" / "spec")
    with pytest.raises(TableError, match="no figures file"):
        tables.main(["--run", "case", "--root", str(tmp_path / "cases"), "--build", "runs",
                     "--config", "signoff/demo.toml", "--config", "signoff/solo.toml",
                     "--output", str(tmp_path / "table.rst")])
    assert not (tmp_path / "table.rst").exists()
