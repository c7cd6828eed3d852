import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ripple  # noqa: E402
from measure import runs  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

CASES = ROOT / "tests/cases/ripple_parts"

# a part's figures, ripple-free threshold less nominal then edge move, in mV
PARTS = {
    ("upper", 0): (-11.25, -0.25), ("upper", 1): (-10.75, 0.75),
    ("middle", 0): (33.5, -1.25), ("middle", 1): (33.25, 0.25),
    ("lower", 0): (1.5, -0.25), ("lower", 1): (1.25, 0.5),
}


def part_log(key):
    slice_name, held = key
    free, move = PARTS[key]
    return (f"part_slice = {ripple.SLICES.index(slice_name)}\npart_held = {held}\n"
            f"threshold_free_mv = {free}\nedge_move_mv = {move}\n")


# deck

def test_deck_selects_its_part_after_the_configured_netlist():
    text = ripple.deck("/run/header.spice", "/run/cells.spice", "/root/part.sp", "lower", 1)
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert lines[1:] == [".include /run/header.spice", ".include /run/cells.spice",
                         ".csparam part_slice=2", ".csparam part_held=1",
                         ".include /root/part.sp", ".end"]
    assert ".csparam part_slice=0" in ripple.deck("h", "n", "p", "upper", 0)
    assert ".csparam part_held=0" in ripple.deck("h", "n", "p", "upper", 0)


def test_part_folders_are_distinct():
    folders = {ripple.part_folder(name, held) for name in ripple.SLICES for held in ripple.HELD}
    assert len(folders) == 6


# one part's log

def test_part_log_known_answer():
    text = (CASES / "lower_held_1.log").read_text()
    assert ripple.read_part(text, "lower", 1) == (-1.25, 0.75)


def test_part_log_of_another_part_fails():
    text = (CASES / "lower_held_1.log").read_text()
    for slice_name, held in (("lower", 0), ("upper", 1), ("middle", 1)):
        with pytest.raises(MeasurementError, match="another part"):
            ripple.read_part(text, slice_name, held)
    with pytest.raises(MeasurementError, match="another part"):
        ripple.read_part((CASES / "other_part.log").read_text(), "lower", 1)


@pytest.mark.parametrize("case", ["no_move.log", "move_twice.log", "garbled.log"])
def test_part_log_missing_repeated_or_garbled_fails(case):
    with pytest.raises(MeasurementError):
        ripple.read_part((CASES / case).read_text(), "lower", 1)


def test_empty_part_log_fails():
    with pytest.raises(MeasurementError):
        ripple.read_part("", "upper", 0)


# the bench's lines

def test_combined_lines_known_answer():
    lines = ripple.combine(PARTS)
    assert lines == [
        "ripple: upper band edges move by -0.25 and 0.75 mV",
        "ripple: upper threshold without ripple -11.25 mV after a held 0 and -10.75 mV after a held 1",
        "ripple: middle band edges move by -1.25 and 0.25 mV",
        "ripple: middle threshold without ripple 33.5 mV after a held 0 and 33.25 mV after a held 1",
        "ripple: lower band edges move by -0.25 and 0.5 mV",
        "ripple: lower threshold without ripple 1.5 mV after a held 0 and 1.25 mV after a held 1",
        "shift_mv = 1.25",
    ]
    # the readers of the run logs take the same lines
    text = "\n".join(lines)
    assert runs.band_edges(text)["lower"] == (-0.25, 0.5)
    assert runs.ripple_free_thresholds(text)["upper"] == (-11.25, -10.75)


@pytest.mark.parametrize("key", [("upper", 0), ("lower", 1)])
@pytest.mark.parametrize("move", [2.25, -2.25])
def test_shift_is_the_largest_move_of_either_sign_first_or_last(key, move):
    parts = dict(PARTS)
    parts[key] = (parts[key][0], move)
    assert ripple.combine(parts)[-1] == "shift_mv = 2.25"


def test_low_edge_comes_from_the_part_after_a_held_zero():
    parts = dict(PARTS)
    parts[("middle", 0)], parts[("middle", 1)] = (33.5, -0.75), (33.25, 1.75)
    lines = ripple.combine(parts)
    assert lines[2] == "ripple: middle band edges move by -0.75 and 1.75 mV"
    assert lines[-1] == "shift_mv = 1.75"


def test_missing_or_extra_part_fails():
    for key in PARTS:
        parts = dict(PARTS)
        del parts[key]
        with pytest.raises(MeasurementError, match="no ripple part"):
            ripple.combine(parts)
    with pytest.raises(MeasurementError, match="no slice"):
        ripple.combine({**PARTS, ("fourth", 0): (0.0, 0.25)})


# runs side by side, with a stand-in for ngspice

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    shutil.copy(CASES / "fake_ngspice", tools / "ngspice")
    (tools / "ngspice").chmod(0o755)
    parts = tmp_path / "parts"
    parts.mkdir()
    for key in PARTS:
        index = ripple.SLICES.index(key[0])
        (parts / f"part_{index}_{key[1]}.log").write_text(part_log(key))
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_PARTS", str(parts))
    return parts


@pytest.mark.parametrize("workers", [1, 6])
def test_parts_are_keyed_by_their_own_runs(tmp_path, fake_ngspice, workers):
    here = tmp_path / "run"
    results = ripple.run_parts(here, "h", "n", "p", workers)
    assert results == PARTS
    for name in ripple.SLICES:
        for held in ripple.HELD:
            folder = here / ripple.part_folder(name, held)
            assert (folder / "run.log").is_file()
            assert f"part_held={held}" in (folder / "run.sp").read_text()


def test_a_failing_part_fails_the_bench_with_its_message(tmp_path, fake_ngspice):
    (fake_ngspice / "part_1_0.log").write_text("ripple: preset measure failed\n")
    (fake_ngspice / "part_1_0.status").write_text("1")
    with pytest.raises(MeasurementError, match="middle_held_0.*preset measure failed"):
        ripple.run_parts(tmp_path / "run", "h", "n", "p", 6)


def test_a_part_that_prints_an_error_fails(tmp_path, fake_ngspice):
    (fake_ngspice / "part_2_1.log").write_text(
        part_log(("lower", 1)) + "Error: no such vector threshold_edge\n")
    with pytest.raises(MeasurementError, match="lower_held_1"):
        ripple.run_parts(tmp_path / "run", "h", "n", "p", 6)


def test_a_part_that_stops_short_fails(tmp_path, fake_ngspice):
    (fake_ngspice / "part_0_1.log").write_text("part_slice = 0\npart_held = 1\n")
    with pytest.raises(MeasurementError, match="upper_held_1"):
        ripple.run_parts(tmp_path / "run", "h", "n", "p", 6)
