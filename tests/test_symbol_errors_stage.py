import math
import shutil
import sys
from pathlib import Path

import pytest

from benches import symbol_errors as stage
from measure.errors import MeasurementError

CASES = Path(__file__).parent / "cases"
GAP = 200 / 3


def place(source, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, target)


def case_runs(tmp_path, ripple_sample="ripple_sample_run.log"):
    """Run folders of one corner built from the case logs, two offset samples."""
    folders = {name: tmp_path / name for name in ("offset", "noise", "ripple", "capnodes")}
    for k in (1, 2):
        place(CASES / f"sizing/offset/tt_sample_{k}/run.log",
              folders["offset"] / f"spec/offset/tt_sample_{k}/run.log")
    place(CASES / "extracted_bank.spice", folders["offset"] / "netlists/comparator_bank.spice")
    place(CASES / "runs/noise_run.log", folders["noise"] / "spec/noise/tt/run.log")
    place(CASES / "runs/ripple_run.log", folders["ripple"] / "spec/ripple/tt/command.log")
    place(CASES / f"runs/{ripple_sample}", folders["ripple"] / "spec/ripple/tt_sample_1/command.log")
    place(CASES / "runs/capnodes_run.log", folders["capnodes"] / "spec/capnodes/tt/command.log")
    return {**folders, "ripple_sample": folders["ripple"]}


@pytest.fixture
def two_samples(monkeypatch):
    monkeypatch.setattr(stage, "SAMPLES", 2)


# Worked by hand from the cases. Offsets: upper 1 and 3, middle -2 and 2, lower 4 and 0 mV,
# so sample 1 is the worst. Sensitivities: A 12.5 mV, B 6 mV, C 36.9 mV and D 0.2 mV for
# 2 fF, so 6.25, 3, 18.45 and 0.1 mV/fF. Imbalances (A, B, C): upper 0.2, 0, 0.1 fF,
# middle 0.2, -0.2, 0.05 fF, lower -0.1, 0.2, -0.05 fF. Largest band-edge moves over both
# ripple runs: upper 0.75, middle 1.25, lower 1.75 mV at 25 mV of ripple amplitude.
EXPECTED = {
    "upper": {"static": 2 + 3 * math.sqrt(2), "capacitive": 1.25 + 1.845, "supply": 30.0},
    "middle": {"static": 3 * math.sqrt(8), "capacitive": 1.25 + 0.6 + 0.9225, "supply": 50.0},
    "lower": {"static": 2 + 3 * math.sqrt(8), "capacitive": 0.625 + 0.6 + 0.9225, "supply": 70.0},
}


def test_slice_terms_known_answer(tmp_path, two_samples):
    terms, noise_mv, worst = stage.slice_terms(case_runs(tmp_path), "tt")
    assert worst == 1
    assert noise_mv == pytest.approx(2.53406)
    for name, expected in EXPECTED.items():
        for key, value in expected.items():
            assert terms[name][key] == pytest.approx(value, rel=1e-9), (name, key)
    assert terms["upper"]["nominal"] == pytest.approx(400 / 3)
    assert terms["lower"]["nominal"] == pytest.approx(-400 / 3)


def test_records_known_margins(tmp_path, two_samples):
    terms, noise_mv, _ = stage.slice_terms(case_runs(tmp_path), "tt")
    result = stage.records(terms, noise_mv)
    for name, expected in EXPECTED.items():
        margin = GAP - expected["static"] - expected["capacitive"] - expected["supply"] * 0.025
        assert result[name]["margin"] == pytest.approx(margin, rel=1e-9)
        assert result[name]["sigmas"] == pytest.approx(margin / 2.53406, rel=1e-9)
        # more than 18 sigmas from every level
        assert result[name]["errors"] == 0


def test_slice_terms_refuse_a_ripple_sample_of_another_draw(tmp_path, two_samples):
    with pytest.raises(MeasurementError, match="same mismatch sample"):
        stage.slice_terms(case_runs(tmp_path, ripple_sample="ripple_run.log"), "tt")


@pytest.mark.parametrize("remove", ["capnodes/spec/capnodes/tt/command.log", "noise/spec/noise/tt/run.log",
                                    "ripple/spec/ripple/tt/command.log",
                                    "ripple/spec/ripple/tt_sample_1/command.log",
                                    "offset/spec/offset/tt_sample_2/run.log",
                                    "offset/netlists/comparator_bank.spice"])
def test_slice_terms_refuse_a_missing_run(tmp_path, two_samples, remove):
    folders = case_runs(tmp_path)
    (tmp_path / remove).unlink()
    with pytest.raises(MeasurementError):
        stage.slice_terms(folders, "tt")


def test_slice_terms_refuse_a_garbled_capnodes_log(tmp_path, two_samples):
    folders = case_runs(tmp_path)
    place(CASES / "runs/capnodes_garbled.log", folders["capnodes"] / "spec/capnodes/tt/command.log")
    with pytest.raises(MeasurementError):
        stage.slice_terms(folders, "tt")


def test_slice_terms_refuse_another_corner(tmp_path, two_samples):
    with pytest.raises(MeasurementError):
        stage.slice_terms(case_runs(tmp_path), "ss_hot")


def writer(count_file, log_text):
    """A command that counts its runs and writes a noise log as signoff sim would."""
    code = ("import pathlib, sys\n"
            f"count = pathlib.Path({str(count_file)!r})\n"
            "count.write_text(str(int(count.read_text() or 0) + 1) if count.exists() else '1')\n"
            "log = pathlib.Path(sys.argv[1]) / 'spec/noise/tt/run.log'\n"
            "log.parent.mkdir(parents=True, exist_ok=True)\n"
            f"log.write_text({log_text!r})\n")
    return [sys.executable, "-c", code]


def validate(out):
    stage.runs.from_log(stage.runs.noise_estimate, stage.runs.bench_log(out, "noise", "tt"))


def test_ensure_reuses_only_its_own_run(tmp_path):
    out, count = tmp_path / "noise", tmp_path / "count"
    command = writer(count, "noise_estimate_uv = 2534.06\n") + [str(out)]
    stage.ensure(out, command, validate, "state one")
    stage.ensure(out, command, validate, "state one")
    assert count.read_text() == "1"

    # other sources, or a stamp that this script did not write
    stage.ensure(out, command, validate, "state two")
    assert count.read_text() == "2"
    (out / stage.STAMP).unlink()
    stage.ensure(out, command, validate, "state two")
    assert count.read_text() == "3"


def test_ensure_fails_and_stamps_nothing_when_the_figure_is_missing(tmp_path):
    out, count = tmp_path / "noise", tmp_path / "count"
    command = writer(count, "noise: the middle slice is not balanced\n") + [str(out)]
    with pytest.raises(MeasurementError):
        stage.ensure(out, command, validate, "state one")
    assert not (out / stage.STAMP).exists()
    with pytest.raises(MeasurementError):
        stage.ensure(out, command, validate, "state one")
    assert count.read_text() == "2"


def corner_copy(folders, tmp_path, corner):
    """The case runs of tt relabelled as corner, with tt's worst-sample ripple run beside them."""
    moved = {}
    for name in ("offset", "noise", "ripple", "capnodes"):
        target = tmp_path / corner / name
        shutil.copytree(folders[name], target)
        bench = target / "spec" / name
        for folder in sorted(bench.iterdir()):
            folder.rename(bench / folder.name.replace("tt", corner))
        moved[name] = target
    return {**moved, "ripple_sample": folders["ripple"], "sample_offset": folders["offset"]}


def test_slice_terms_take_the_worst_sample_from_another_corner(tmp_path, two_samples):
    folders = corner_copy(case_runs(tmp_path / "tt"), tmp_path, "ss_hot")
    terms, _, worst = stage.slice_terms(folders, "ss_hot", "tt")
    assert worst == 1
    for name, expected in EXPECTED.items():
        assert terms[name]["supply"] == pytest.approx(expected["supply"]), name


def test_slice_terms_refuse_a_sample_corner_without_its_run(tmp_path, two_samples):
    folders = corner_copy(case_runs(tmp_path / "tt"), tmp_path, "ss_hot")
    with pytest.raises(MeasurementError):
        stage.slice_terms({**folders, "sample_offset": tmp_path / "none"}, "ss_hot", "tt")
    with pytest.raises(MeasurementError):
        stage.slice_terms(folders, "ss_hot", "ff_hot")


# the mismatch-free ripple run alone: upper 0.75, middle 1.25, lower 0.25 mV at 25 mV
FREE_SUPPLY = {"upper": 30.0, "middle": 50.0, "lower": 10.0}


@pytest.mark.parametrize("residual", [1.5, -1.5])
def test_trimmed_terms_take_the_residual_and_the_mismatch_free_supply(tmp_path, two_samples, residual):
    terms, _, worst = stage.slice_terms(case_runs(tmp_path), "tt", residual_mv=residual)
    assert worst == "none"
    for name, expected in EXPECTED.items():
        assert terms[name]["static"] == pytest.approx(1.5), name
        assert terms[name]["capacitive"] == pytest.approx(expected["capacitive"], rel=1e-9)
        assert terms[name]["supply"] == pytest.approx(FREE_SUPPLY[name], rel=1e-9), name


def test_trimmed_margins_known_answer(tmp_path, two_samples):
    terms, noise_mv, _ = stage.slice_terms(case_runs(tmp_path), "tt", residual_mv=0.75)
    result = stage.records(terms, noise_mv)
    for name, expected in EXPECTED.items():
        margin = GAP - 0.75 - expected["capacitive"] - FREE_SUPPLY[name] * 0.025
        assert result[name]["margin"] == pytest.approx(margin, rel=1e-9), name
        assert result[name]["errors"] == 0


def test_trimmed_terms_refuse_a_missing_ripple_run(tmp_path, two_samples):
    folders = case_runs(tmp_path)
    (folders["ripple"] / "spec/ripple/tt/command.log").unlink()
    with pytest.raises(MeasurementError):
        stage.slice_terms(folders, "tt", residual_mv=0.75)
