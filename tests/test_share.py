import fcntl
import json
import os
import time
from pathlib import Path

import pytest

from measure import share
from measure.errors import MeasurementError

# a fixed instant, in nanoseconds
ORIGIN = 1_800_000_000 * 10**9
MINUTE = 60 * 10**9


@pytest.fixture
def births(monkeypatch):
    """Birth times of the logs, which os.utime cannot set, given by the cases instead."""
    given = {}
    monkeypatch.setattr(share, "birth_time", lambda path: given[Path(path)])
    return given


def at(minutes):
    return ORIGIN + round(minutes * MINUTE)


def write(path, modified, text="x\n"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, ns=(modified, modified))
    return path


def process(folder, births, log, start, end, queued=0.0):
    """A process that signoff started, its .cmd written queued minutes before its log."""
    write(folder / f"{log}.cmd", at(start - queued))
    births[write(folder / log, at(end))] = at(start)


def nested(folder, start, end):
    write(folder / "run.sp", at(start))
    write(folder / "run.log", at(end))


def configuration(root, name="slicer"):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / ".signoff").write_text("")
    return folder


def command_run(spec, births, bench, where, start, end, parts=(), queued=0.0):
    folder = spec / bench / where
    process(folder, births, "command.log", start, end, queued)
    for k, (part_start, part_end) in enumerate(parts):
        nested(folder / f"part_{k}", part_start, part_end)
    return folder


def deck_run(spec, births, bench, where, start, end, post=None):
    folder = spec / bench / where
    write(folder / "run.sp", at(start))
    process(folder, births, "run.log", start, end)
    if post:
        process(folder, births, "post.log", *post)
    return folder


def one_run(folder):
    return share.read_run(folder)


def test_command_run_known_answer(tmp_path, births):
    # a 12 minute command with parts of 5 and 4 minutes side by side
    folder = command_run(tmp_path, births, "trim", "tt", 0, 12, parts=[(1, 6), (2, 6)])
    run = one_run(folder)
    assert run.minutes == pytest.approx(12.0)
    assert run.ngspice_minutes == pytest.approx(9.0)
    assert run.where == "tt"


def test_deck_run_counts_deck_and_post(tmp_path, births):
    # the post script waited 3 minutes for a core after the deck's 10 minutes
    folder = deck_run(tmp_path, births, "pam4", "tt", 0, 10, post=(13, 14))
    run = one_run(folder)
    assert run.minutes == pytest.approx(11.0)
    assert run.ngspice_minutes is None


def test_wait_for_a_core_is_not_run_time(tmp_path, births):
    folder = command_run(tmp_path, births, "pam4", "tt", 10, 16, queued=7)
    assert one_run(folder).minutes == pytest.approx(6.0)


def test_command_ends_with_its_last_nested_run(tmp_path, births):
    # the command printed its figures 2 minutes before its last ngspice run ended
    folder = command_run(tmp_path, births, "capmodel", "tt", 0, 8, parts=[(1, 10)])
    assert one_run(folder).minutes == pytest.approx(10.0)


def test_start_and_end_swapped_fails(tmp_path, births):
    folder = command_run(tmp_path, births, "trim", "tt", 12, 0)
    with pytest.raises(MeasurementError, match="before it starts"):
        one_run(folder)


def test_nested_start_and_end_swapped_fails(tmp_path, births):
    folder = command_run(tmp_path, births, "trim", "tt", 0, 12, parts=[(1, 6), (6, 2)])
    with pytest.raises(MeasurementError, match="before it starts"):
        one_run(folder)


def test_log_never_written_fails(tmp_path, births):
    folder = command_run(tmp_path, births, "trim", "tt", 3, 3)
    with pytest.raises(MeasurementError, match="never written"):
        one_run(folder)


def test_log_made_before_its_command_fails(tmp_path, births):
    # a copied folder: the log's birth is earlier than the .cmd's time
    folder = command_run(tmp_path, births, "trim", "tt", 5, 9, queued=-1)
    with pytest.raises(MeasurementError, match="before its .cmd"):
        one_run(folder)


def test_missing_log_fails(tmp_path, births):
    folder = command_run(tmp_path, births, "trim", "tt", 0, 5)
    (folder / "command.log").unlink()
    with pytest.raises(MeasurementError, match="no log"):
        one_run(folder)


def test_missing_post_log_fails(tmp_path, births):
    folder = deck_run(tmp_path, births, "pam4", "tt", 0, 10, post=(10, 11))
    (folder / "post.log").unlink()
    with pytest.raises(MeasurementError, match="no log"):
        one_run(folder)


def test_missing_nested_log_fails(tmp_path, births):
    folder = command_run(tmp_path, births, "ripple", "tt", 0, 12, parts=[(1, 6)])
    (folder / "part_0" / "run.log").unlink()
    with pytest.raises(MeasurementError, match="never ended"):
        one_run(folder)


def test_nested_log_without_deck_fails(tmp_path, births):
    folder = command_run(tmp_path, births, "ripple", "tt", 0, 12, parts=[(1, 6)])
    (folder / "part_0" / "run.sp").unlink()
    with pytest.raises(MeasurementError, match="no run.sp"):
        one_run(folder)


@pytest.mark.parametrize("marker", ["command.log.cmd", "run.log.cmd"])
def test_missing_start_marker_fails(tmp_path, births, marker):
    if marker == "command.log.cmd":
        folder = command_run(tmp_path, births, "trim", "tt", 0, 5)
    else:
        folder = deck_run(tmp_path, births, "pam4", "tt", 0, 5)
    (folder / marker).unlink()
    with pytest.raises(MeasurementError, match="no start marker"):
        one_run(folder)


def test_run_folder_with_no_process_fails(tmp_path, births):
    folder = tmp_path / "spec" / "trim" / "tt"
    write(folder / "header.spice", at(0))
    with pytest.raises(MeasurementError, match="expected one"):
        one_run(folder)


@pytest.mark.parametrize("first, second, where, longest", [
    (5, 9, "ss_cold", 9),
    (9, 5, "tt", 9),
])
def test_longest_run_in_both_orders(tmp_path, births, first, second, where, longest):
    spec = tmp_path / "spec"
    command_run(spec, births, "trim", "tt", 0, first)
    command_run(spec, births, "trim", "ss_cold", 0, second)
    [row] = share.read_spec(spec)
    assert row.longest.where == where
    assert row.longest.minutes == pytest.approx(longest)
    assert row.minutes == pytest.approx(14.0)


def test_samples_in_natural_order(tmp_path, births):
    spec = tmp_path / "spec"
    for k in (10, 2, 1):
        command_run(spec, births, "trim", f"tt_sample_{k}", 0, 3)
    [row] = share.read_spec(spec)
    assert [run.where for run in row.runs] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]
    # the first of equal runs
    assert row.longest.where == "tt_sample_1"


def test_bench_folder_with_no_runs_fails(tmp_path, births):
    spec = tmp_path / "spec"
    command_run(spec, births, "trim", "tt", 0, 3)
    (spec / "delay").mkdir()
    with pytest.raises(MeasurementError, match="no runs"):
        share.read_spec(spec)


def test_empty_or_missing_spec_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no spec folder"):
        share.read_spec(tmp_path / "spec")
    (tmp_path / "spec").mkdir()
    with pytest.raises(MeasurementError, match="no bench folders"):
        share.read_spec(tmp_path / "spec")


def test_empty_or_missing_build_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such folder"):
        share.configurations(tmp_path / "signoff")
    (tmp_path / "signoff").mkdir()
    with pytest.raises(MeasurementError, match="empty"):
        share.configurations(tmp_path / "signoff")


def test_folder_that_signoff_did_not_write_fails(tmp_path, births):
    command_run(configuration(tmp_path) / "spec", births, "trim", "tt", 0, 3)
    (tmp_path / "notes").mkdir()
    with pytest.raises(MeasurementError, match="not an output folder"):
        share.configurations(tmp_path)


def test_folder_still_being_written_fails(tmp_path, births):
    folder = configuration(tmp_path)
    command_run(folder / "spec", births, "trim", "tt", 0, 3)
    with open(folder / ".signoff") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        with pytest.raises(MeasurementError, match="still writing"):
            share.configurations(tmp_path)
    assert len(share.configurations(tmp_path)) == 1


def slicer(tmp_path, births):
    """Benches of 6 and 3 minutes and faults of 9 and 2 minutes, 20 minutes in all."""
    folder = configuration(tmp_path)
    spec = folder / "spec"
    command_run(spec, births, "trim", "tt", 0, 4, parts=[(0, 2), (0, 2.5)])
    command_run(spec, births, "trim", "ss_cold", 0, 2)
    deck_run(spec, births, "pam4", "tt", 0, 3)
    faults = folder / "faults"
    deck_run(faults / "outer_taps_swapped" / "run" / "spec", births, "pam4", "tt", 0, 2.5)
    deck_run(faults / "outer_taps_swapped" / "run" / "spec", births, "pam4", "ss_hot", 0, 6.5)
    command_run(faults / "hold_input_skew" / "run" / "spec", births, "loading", "tt", 0, 2)
    write(faults / "stale_patch" / "patch.log", at(0))
    return folder


def test_table_known_answer(tmp_path, births):
    slicer(tmp_path, births)
    lines = share.table(share.configurations(tmp_path)).splitlines()
    assert [line.split() for line in lines[1:9]] == [
        ["bench", "runs", "minutes", "ngspice", "min", "longest", "min", "where", "share", "%"],
        ["trim", "2", "6.00", "4.50", "4.00", "tt", "30.0"],
        ["pam4", "1", "3.00", "none", "3.00", "tt", "15.0"],
        ["fault", "outer_taps_swapped", "2", "9.00", "none", "6.50", "pam4/ss_hot", "45.0"],
        ["fault", "hold_input_skew", "1", "2.00", "none", "2.00", "loading/tt", "10.0"],
        ["fault", "stale_patch", "no", "bench", "run"],
        ["faults", "total", "3", "11.00", "none", "6.50", "outer_taps_swapped/pam4/ss_hot", "55.0"],
        ["total", "6", "20.00", "4.50", "6.50", "outer_taps_swapped/pam4/ss_hot", "100.0"],
    ]
    assert "No report.json" in lines[9]


def test_faults_folder_with_no_faults_fails(tmp_path, births):
    folder = configuration(tmp_path)
    command_run(folder / "spec", births, "trim", "tt", 0, 3)
    (folder / "faults").mkdir()
    with pytest.raises(MeasurementError, match="no faults"):
        share.configurations(tmp_path)


def test_report_wall_times(tmp_path, births):
    folder = slicer(tmp_path, births)
    (folder / "report.json").write_text(json.dumps(
        {"checks": {"spec": {"seconds": 300.0}, "faults": {"seconds": 90.0}, "lock": {"seconds": 0.1}}}))
    text = share.table(share.configurations(tmp_path))
    assert "the spec check 5.00 min and the faults check 1.50 min of wall time" in text


def test_garbled_report_fails(tmp_path, births):
    folder = slicer(tmp_path, births)
    (folder / "report.json").write_text('{"checks": {"spec": {"seconds": ')
    with pytest.raises(MeasurementError, match="unreadable"):
        share.configurations(tmp_path)
    (folder / "report.json").write_text('{"checks": {"spec": {}}}')
    with pytest.raises(MeasurementError, match="unreadable"):
        share.configurations(tmp_path)


def test_main_prints_the_table_or_fails(tmp_path, births, capsys):
    slicer(tmp_path, births)
    assert share.main([str(tmp_path)]) == 0
    assert "total" in capsys.readouterr().out
    (tmp_path / "empty").mkdir()
    assert share.main([str(tmp_path / "empty")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "share:" in captured.err and "empty" in captured.err


def test_birth_time_of_a_new_file(tmp_path):
    before = time.time_ns()
    path = tmp_path / "command.log"
    path.write_text("")
    os.utime(path, ns=(ORIGIN, ORIGIN))
    # coarse file clocks may stamp a few milliseconds early
    assert before - 10**9 <= share.birth_time(path) <= time.time_ns() + 10**9


# signoff's own wording of a run that it stopped, from a finished CI run
WORDS = ("stretch row node_ranking, not measured: 2 of 4 runs gave no value: at tt, the command of "
         "bench capnodes had not finished after 30 minutes (patience = 3 triples every time-out); "
         "see build/signoff/slicer/spec/capnodes/tt/command.log")


def stopped_command(spec, births, bench, where, start, finished=(), unfinished=(), last=None):
    """A command that signoff stopped, its log empty and the last file written at last."""
    folder = spec / bench / where
    write(folder / "command.log.cmd", at(start - 0.5))
    births[write(folder / "command.log", at(start), "")] = at(start)
    write(folder / "header.spice", at(start - 1))
    for k, (part_start, part_end) in enumerate(finished):
        nested(folder / f"trial_{k}", part_start, part_end)
    for k, part_start in enumerate(unfinished, start=len(finished)):
        write(folder / f"trial_{k}" / "run.sp", at(part_start))
    if last is not None:
        write(folder / "figures.txt", at(last))
    return folder


def stopped(log, minutes=30, bench="capnodes", where="tt"):
    return (f"at {where}, the command of bench {bench} had not finished after {minutes} minutes "
            f"(patience = 3 triples every time-out); see build/signoff/slicer/{log}")


def report(folder, notes=(), items=()):
    (folder / "report.json").write_text(json.dumps({"checks": {
        "spec": {"status": "open", "seconds": 1800.0,
                 "items": [{"name": f"row_{k}", "status": "fail", "text": text} for k, text in enumerate(items)],
                 "notes": ["stretch row trim_step, not measured"] + list(notes)},
        "faults": {"status": "pass", "seconds": 120.0, "items": [], "notes": []}}}))


def capnodes(tmp_path, births):
    """A stopped capnodes run of 25.5 minutes to its last file, and a trim run of 8.5 minutes."""
    folder = configuration(tmp_path)
    spec = folder / "spec"
    stopped_command(spec, births, "capnodes", "tt", 2, finished=[(3, 10), (4, 12)],
                    unfinished=[20, 26.5], last=27.5)
    command_run(spec, births, "trim", "tt", 0, 8.5)
    return folder


def test_stopped_command_run_known_answer(tmp_path, births):
    folder = capnodes(tmp_path, births)
    report(folder, notes=[stopped("spec/capnodes/tt/command.log")])
    [found] = share.configurations(tmp_path)
    [bench, trim] = found.benches
    [run] = bench.runs
    # from the log's birth to figures.txt, not to the last run.sp or run.log
    assert run.minutes == pytest.approx(25.5)
    assert run.ngspice_minutes == pytest.approx(15.0)
    assert (run.stopped, run.unfinished) == (30.0, 2)
    assert trim.runs[0].stopped is None
    lines = share.table([found]).splitlines()
    assert lines[2].split() == ["capnodes", "1", "25.50", "15.00", "25.50", "tt,", "stopped", "75.0"]
    assert lines[3].split() == ["trim", "1", "8.50", "none", "8.50", "tt", "25.0"]
    assert lines[6] == ("signoff stopped spec/capnodes/tt after 30 minutes at its time-out. Its minutes "
                        "run to the last file written in its folder and are a lower bound. Of its nested "
                        "ngspice runs, 2 had not ended and are left out of the ngspice minutes.")


@pytest.mark.parametrize("where, other, end, longest, label", [
    ("tt", "ss_cold", 9, 25.5, "tt, stopped"),
    ("ss_cold", "tt", 9, 25.5, "ss_cold, stopped"),
    ("tt", "ss_cold", 31, 31.0, "ss_cold"),
    ("ss_cold", "tt", 31, 31.0, "tt"),
])
def test_stopped_run_longest_or_not_in_both_orders(tmp_path, births, where, other, end, longest, label):
    folder = configuration(tmp_path)
    spec = folder / "spec"
    stopped_command(spec, births, "capnodes", where, 2, finished=[(3, 10)], unfinished=[20], last=27.5)
    command_run(spec, births, "capnodes", other, 0, end, parts=[(1, 5)])
    report(folder, notes=[stopped(f"spec/capnodes/{where}/command.log", where=where)])
    [found] = share.configurations(tmp_path)
    [row] = found.benches
    assert [run.stopped for run in row.runs] == [30.0 if run.where == where else None for run in row.runs]
    assert row.longest.label == label
    assert row.longest.minutes == pytest.approx(longest)
    assert row.minutes == pytest.approx(25.5 + end)
    assert row.ngspice_minutes == pytest.approx(11.0)


def test_stopped_run_of_a_fault(tmp_path, births):
    # the same bench and corner also ran unstopped in the spec folder
    folder = capnodes(tmp_path, births)
    command_run(folder / "spec", births, "loading", "tt", 0, 3)
    inside = folder / "faults" / "hold_input_skew" / "run" / "spec"
    stopped_command(inside, births, "loading", "tt", 1, unfinished=[40], last=46)
    command_run(inside, births, "loading", "ff_hot", 0, 2)
    report(folder, notes=[stopped("spec/capnodes/tt/command.log"),
                          stopped("faults/hold_input_skew/run/spec/loading/tt/command.log", 45, "loading")])
    [found] = share.configurations(tmp_path)
    assert [run.stopped for row in found.benches for run in row.runs] == [30.0, None, None]
    [fault] = found.faults
    assert fault.minutes == pytest.approx(47.0)
    assert fault.longest.label == "loading/tt, stopped"
    lines = share.table([found]).splitlines()
    assert lines[5].split() == ["fault", "hold_input_skew", "2", "47.00", "none", "45.00",
                                "loading/tt,", "stopped", "56.0"]
    assert lines[8] == ("signoff stopped spec/capnodes/tt after 30 minutes and "
                        "faults/hold_input_skew/run/spec/loading/tt after 45 minutes at its time-out. "
                        "Their minutes run to the last file written in their folders and are lower bounds. "
                        "Of their nested ngspice runs, 3 had not ended and are left out of the ngspice minutes.")


def test_stopped_deck_named_in_an_item(tmp_path, births):
    # a gating row gives the words in its item's text, and a deck names run.log
    folder = configuration(tmp_path)
    deck = deck_run(folder / "spec", births, "pam4", "ss_cold", 0, 8)
    write(deck / "run.raw", at(9.25))
    report(folder, items=[stopped("spec/pam4/ss_cold/run.log", 40, "pam4", "ss_cold")])
    [found] = share.configurations(tmp_path)
    [run] = found.benches[0].runs
    assert (run.minutes, run.stopped, run.unfinished) == (pytest.approx(9.25), 40.0, 0)
    assert run.ngspice_minutes is None
    assert share.table([found]).splitlines()[5] == (
        "signoff stopped spec/pam4/ss_cold after 40 minutes at its time-out. Its minutes run to the "
        "last file written in its folder and are a lower bound. No nested ngspice run in it was left unfinished.")


def test_stopped_run_in_signoff_wording(tmp_path, births):
    folder = configuration(tmp_path)
    spec = folder / "spec"
    stopped_command(spec, births, "capnodes", "tt", 0, finished=[(1, 14.5)], unfinished=[29.75])
    command_run(spec, births, "capnodes", "ss_cold", 0, 28)
    report(folder, notes=["stretch row node_ranking_corners, not measured", WORDS])
    [found] = share.configurations(tmp_path)
    [row] = found.benches
    assert [(run.where, run.stopped, run.unfinished) for run in row.runs] == [
        ("ss_cold", None, 0), ("tt", 30.0, 1)]
    assert row.longest.label == "tt, stopped"
    assert row.longest.minutes == pytest.approx(29.75)
    assert row.ngspice_minutes == pytest.approx(13.5)
    assert "signoff stopped spec/capnodes/tt after 30 minutes at its time-out." in share.table([found])


@pytest.mark.parametrize("change, match", [
    ("unfinished", "never ended"),
    ("empty", "never written"),
])
def test_run_not_named_stopped_still_fails(tmp_path, births, change, match):
    folder = capnodes(tmp_path, births)
    report(folder, notes=[stopped("spec/capnodes/tt/command.log")])
    if change == "unfinished":
        command_run(folder / "spec", births, "ripple", "tt", 0, 12, parts=[(1, 6)])
        (folder / "spec" / "ripple" / "tt" / "part_0" / "run.log").unlink()
    else:
        command_run(folder / "spec", births, "capnodes", "ss_cold", 3, 3)
    with pytest.raises(MeasurementError, match=match):
        share.configurations(tmp_path)


@pytest.mark.parametrize("text, match", [
    (stopped("spec/capnodes/ff_hot/command.log", where="ff_hot"), "does not exist"),
    (stopped("faults/output_stub/run/spec/capnodes/tt/command.log"), "does not exist"),
    ("at tt, the command of bench capnodes had not finished after 30 minutes", "see PATH"),
    (stopped("spec/capnodes/tt/command.log", "thirty"), "no minutes"),
    (stopped("spec/capnodes/tt/command.log").replace("minutes", "min"), "no minutes"),
    (stopped("spec/capnodes/command.log"), "no run folder"),
    (stopped("spec/capnodes/tt/post.log"), "neither command.log nor run.log"),
    (stopped("spec/capnodes/tt/run.log"), "processes that signoff started"),
    (stopped("spec/capnodes/tt/command.log").replace("signoff/slicer", "signoff/bank"), "not in configuration"),
])
def test_unreadable_stopped_run_fails(tmp_path, births, text, match):
    folder = capnodes(tmp_path, births)
    report(folder, notes=[text])
    with pytest.raises(MeasurementError, match=match):
        share.configurations(tmp_path)


def test_stopped_run_twice_with_other_minutes_fails(tmp_path, births):
    folder = capnodes(tmp_path, births)
    report(folder, notes=[stopped("spec/capnodes/tt/command.log")],
           items=[stopped("spec/capnodes/tt/command.log", 45)])
    with pytest.raises(MeasurementError, match="stopped both"):
        share.configurations(tmp_path)


def test_stopped_run_with_nothing_written_fails(tmp_path, births):
    folder = configuration(tmp_path)
    stopped_command(folder / "spec", births, "capnodes", "tt", 2)
    report(folder, notes=[stopped("spec/capnodes/tt/command.log")])
    with pytest.raises(MeasurementError, match="never written"):
        share.configurations(tmp_path)


def test_unfinished_run_without_a_readable_report_fails(tmp_path, births):
    folder = capnodes(tmp_path, births)
    with pytest.raises(MeasurementError, match="never ended"):
        share.configurations(tmp_path)
    (folder / "report.json").write_text('{"checks": {"spec": {"notes": ["' + WORDS[:80])
    with pytest.raises(MeasurementError, match="unreadable"):
        share.configurations(tmp_path)
