import os
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import capnodes  # noqa: E402
import whole_slicer  # noqa: E402
from measure.errors import MeasurementError, Undecided  # noqa: E402

CASES = Path(__file__).parent / "cases" / "load_searches"
FARADS = 2e-15
# a waiting worker gives up after this, so that a broken test fails instead of hanging
PATIENCE = 60


@pytest.fixture
def eight_cores(monkeypatch):
    """Enough workers that a bisection made to wait for the others cannot hold them up."""
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)), raising=False)
    monkeypatch.setattr(whole_slicer, "RUNS_AT_ONCE", 8)


def waits_for(event, value):
    """A task that returns value once event is set."""
    def task():
        if not event.wait(PATIENCE):
            raise AssertionError("the other task never finished")
        return value
    return task


def sets(event, value):
    def task():
        event.set()
        return value
    return task


@pytest.mark.parametrize("late", ["first", "second"])
def test_results_map_to_their_names_whatever_order_they_end_in(late):
    done = threading.Event()
    values = {"first": 1.5, "second": -4.0}
    tasks = {name: (waits_for(done, value) if name == late else sets(done, value))
             for name, value in values.items()}
    assert whole_slicer.side_by_side(tasks, workers=2) == values


@pytest.mark.parametrize("failing", ["first", "second"])
def test_a_failing_task_fails_the_call_with_its_message(failing):
    ended = []

    def task(name):
        def run():
            time.sleep(0.05)
            if name == failing:
                raise MeasurementError("decisions +1 at both ends")
            ended.append(name)
            return 1.0
        return run

    with pytest.raises(MeasurementError, match=f"^{failing}: decisions \\+1 at both ends$"):
        whole_slicer.side_by_side({name: task(name) for name in ("first", "second")}, workers=2)
    # the other task still runs to its end
    assert ended == [name for name in ("first", "second") if name != failing]


def test_every_failure_is_reported_in_the_order_of_the_names():
    def failing(message):
        def run():
            raise MeasurementError(message)
        return run

    tasks = {"b": failing("late"), "a": lambda: 2.0, "c": failing("early")}
    with pytest.raises(MeasurementError, match="^b: late; c: early$"):
        whole_slicer.side_by_side(tasks, workers=3)


def test_an_error_that_is_not_a_measurement_is_raised_as_it_is():
    def broken():
        raise ValueError("bracket 1 to 1 is empty")

    with pytest.raises(ValueError, match="bracket 1 to 1 is empty"):
        whole_slicer.side_by_side({"a": lambda: 1.0, "b": broken}, workers=2)


def test_no_tasks_give_no_results():
    assert whole_slicer.side_by_side({}) == {}


@pytest.mark.parametrize("tasks, cores, usable, workers", [
    (8, 8, 8, 8), (8, 4, 4, 4), (2, 8, 8, 2), (8, 8, 4, 4), (8, 3, 8, 3), (1, 8, 8, 1), (8, None, 8, 1)])
def test_worker_count(monkeypatch, tasks, cores, usable, workers):
    monkeypatch.setattr(os, "cpu_count", lambda: cores)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(usable)), raising=False)
    assert whole_slicer.worker_count(tasks, most=8) == workers


@pytest.mark.parametrize("tasks, most, workers", [(8, None, 4), (3, None, 3), (6, 6, 6), (8, 6, 6), (8, 2, 2)])
def test_worker_count_keeps_to_the_runs_at_once(monkeypatch, tasks, most, workers):
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)), raising=False)
    assert whole_slicer.RUNS_AT_ONCE == 4
    assert whole_slicer.worker_count(tasks, most) == workers


def test_tasks_run_side_by_side_up_to_the_worker_count(monkeypatch):
    monkeypatch.setattr(os, "cpu_count", lambda: 3)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1, 2}, raising=False)
    lock = threading.Lock()
    running = {"now": 0, "most": 0}

    def task():
        with lock:
            running["now"] += 1
            running["most"] = max(running["most"], running["now"])
        time.sleep(0.2)
        with lock:
            running["now"] -= 1
        return 0.0

    whole_slicer.side_by_side({f"t{k}": task for k in range(5)})
    assert running["most"] == 3


@pytest.mark.parametrize("name", ["", ".", "..", "a/b", "../a"])
def test_load_folder_refuses_what_cannot_name_a_folder(name):
    with pytest.raises(ValueError):
        whole_slicer.load_folder(name)


def test_load_folders_are_fixed_and_distinct():
    names = ["a_left", "a_right", "b_left", "b_right", "outp", "outn", "q_middle", "q_n_middle"]
    folders = [whole_slicer.load_folder(name) for name in names]
    assert folders == ["load_a_left", "load_a_right", "load_b_left", "load_b_right",
                       "load_outp", "load_outn", "load_q_middle", "load_q_n_middle"]
    # none is one of the balanced run's folders
    assert not {"balanced", "balanced_devices", "balanced_trajectory"} & set(folders)


class StandIn:
    """Decisions of the middle slice with the load on a node of its own threshold.

    The bisection named late makes no trial until the other has made all of its own.
    """

    def __init__(self, thresholds, trials, late=None, undecided=None):
        self.thresholds = thresholds
        self.trials = trials
        self.late = late
        self.undecided = undecided
        self.lock = threading.Lock()
        self.calls = {}
        self.others_done = threading.Event()

    def __call__(self, folder, vdd, vd, load):
        node, farads = load
        assert vdd == 1.8 and farads == FARADS
        name = folder.parent.name
        if name == self.late and not self.others_done.wait(PATIENCE):
            raise AssertionError("the other bisections never finished")
        if node == self.undecided:
            raise Undecided("outputs part by less than 0.9 V")
        with self.lock:
            self.calls.setdefault(name, []).append((folder, node, vd))
            finished = [other for other in self.calls
                        if other != self.late and len(self.calls[other]) == self.trials[other]]
            if len(finished) == len(self.trials) - (self.late is not None):
                self.others_done.set()
        return +1 if vd > self.thresholds[node] else -1


def bracket_tolerance(window, steps):
    """Half the last interval of a bisection of plus and minus window."""
    return 2 * window / 2**(steps + 1)


@pytest.mark.parametrize("late", [None, "load_first", "load_second"])
def test_load_thresholds_map_to_their_nodes_whatever_order_they_end_in(monkeypatch, tmp_path,
                                                                     eight_cores, late):
    thresholds = {"x1.first": 1.25e-3, "x1.second": -3.5e-3}
    stand_in = StandIn(thresholds, {"load_first": 12, "load_second": 12}, late)
    monkeypatch.setattr(whole_slicer, "decision", stand_in)
    found = whole_slicer.load_thresholds(tmp_path, 1.8, {"first": "x1.first", "second": "x1.second"},
                                         FARADS, 8e-3, 10)
    assert list(found) == ["first", "second"]
    assert found["first"] == pytest.approx(1.25e-3, abs=bracket_tolerance(8e-3, 10))
    assert found["second"] == pytest.approx(-3.5e-3, abs=bracket_tolerance(8e-3, 10))

    # each bisection in its own folder, one trial folder a trial in trial order
    assert sorted(stand_in.calls) == ["load_first", "load_second"]
    for name, node in (("load_first", "x1.first"), ("load_second", "x1.second")):
        calls = stand_in.calls[name]
        assert [folder for folder, _, _ in calls] == [tmp_path / name / f"trial_{k}" for k in range(12)]
        assert {item for _, item, _ in calls} == {node}
        assert [vd for _, _, vd in calls[:2]] == [-8e-3, 8e-3]


def test_each_search_takes_its_own_bracket_and_steps(monkeypatch, tmp_path):
    thresholds = {"x1.first": 1.25e-3, "x1.second": -3.5e-3}
    stand_in = StandIn(thresholds, {"load_first": 9, "load_second": 12})
    monkeypatch.setattr(whole_slicer, "decision", stand_in)
    found = whole_slicer.load_searches(tmp_path, 1.8, {
        "first": ("x1.first", 2e-3, 7), "second": ("x1.second", 8e-3, 10)}, FARADS)
    assert found["first"] == pytest.approx(1.25e-3, abs=bracket_tolerance(2e-3, 7))
    assert found["second"] == pytest.approx(-3.5e-3, abs=bracket_tolerance(8e-3, 10))
    assert len(stand_in.calls["load_first"]) == 9
    assert len(stand_in.calls["load_second"]) == 12
    assert [vd for _, _, vd in stand_in.calls["load_first"][:2]] == [-2e-3, 2e-3]


@pytest.mark.parametrize("failing", ["first", "second"])
def test_a_failing_bisection_fails_the_whole_call(monkeypatch, tmp_path, failing):
    thresholds = {"x1.first": 1.25e-3, "x1.second": -3.5e-3}
    stand_in = StandIn(thresholds, {"load_first": 12, "load_second": 12},
                       undecided=f"x1.{failing}")
    monkeypatch.setattr(whole_slicer, "decision", stand_in)
    with pytest.raises(MeasurementError, match=f"^{failing}: outputs part by less than 0.9 V$"):
        whole_slicer.load_thresholds(tmp_path, 1.8, {"first": "x1.first", "second": "x1.second"},
                                     FARADS, 8e-3, 10)
    other = "second" if failing == "first" else "first"
    assert len(stand_in.calls[f"load_{other}"]) == 12


def test_a_bracket_that_does_not_hold_fails_the_whole_call(monkeypatch, tmp_path):
    # the second node's threshold lies outside plus and minus 2 mV
    stand_in = StandIn({"x1.first": 1.25e-3, "x1.second": -3.5e-3},
                       {"load_first": 9, "load_second": 2})
    monkeypatch.setattr(whole_slicer, "decision", stand_in)
    with pytest.raises(MeasurementError, match="^second: decisions \\+1 at -0.002 and \\+1 at 0.002"):
        whole_slicer.load_thresholds(tmp_path, 1.8, {"first": "x1.first", "second": "x1.second"},
                                     FARADS, 2e-3, 7)


@pytest.mark.parametrize("late", ["load_a_left", "load_q_n_middle"])
def test_pair_offsets_map_to_their_pairs_whatever_order_they_end_in(monkeypatch, tmp_path,
                                                                    eight_cores, late):
    # 2 fF on a_left and a_right, then on q_middle and q_n_middle, as unequal offsets
    nodes = {"a_left": "x1.a_left", "a_right": "x1.a_right",
             "q_middle": "q_middle", "q_n_middle": "q_n_middle"}
    thresholds = {"x1.a_left": -4.0e-3, "x1.a_right": 3.0e-3, "q_middle": 0.5e-3, "q_n_middle": 0.25e-3}
    trials = {"load_a_left": 12, "load_a_right": 12, "load_q_middle": 9, "load_q_n_middle": 9}
    stand_in = StandIn(thresholds, trials, late)
    monkeypatch.setattr(whole_slicer, "decision", stand_in)
    monkeypatch.setattr(capnodes, "pair_nodes", lambda pairs: nodes)
    pairs = {"a": ("a_left", "a_right"), "d": ("q_middle", "q_n_middle")}
    offsets = capnodes.pair_offsets(tmp_path, 1.8, pairs, FARADS, {"a": 8e-3, "d": 2e-3},
                                    {"a": 10, "d": 7})
    assert list(offsets) == ["a", "d"]
    # half the second threshold less the first
    assert offsets["a"] == pytest.approx(3.5e-3, abs=bracket_tolerance(8e-3, 10))
    assert offsets["d"] == pytest.approx(-0.125e-3, abs=bracket_tolerance(2e-3, 7))
    assert {name: len(calls) for name, calls in stand_in.calls.items()} == trials


def test_pair_offsets_refuse_pairs_that_share_a_net(monkeypatch, tmp_path):
    monkeypatch.setattr(capnodes, "pair_nodes", lambda pairs: {"outp": "x1.outp", "outn": "x1.outn"})
    monkeypatch.setattr(whole_slicer, "decision", lambda *arguments: pytest.fail("no trial is due"))
    for pairs in ({"c": ("outp", "outp")}, {"c": ("outp", "outn"), "e": ("outn", "outp")}):
        with pytest.raises(MeasurementError, match="share a net"):
            capnodes.pair_offsets(tmp_path, 1.8, pairs, FARADS, {"c": 8e-3, "e": 8e-3},
                                  {"c": 10, "e": 10})


def fake_ngspice(monkeypatch, tmp_path):
    """Puts the stand-in for ngspice first on PATH, with the decks' includes set."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    runs = tmp_path / "runs"
    runs.mkdir()
    return runs


def test_load_thresholds_through_ngspice_runs_side_by_side(monkeypatch, tmp_path):
    runs = fake_ngspice(monkeypatch, tmp_path)
    nodes = {"first": "x1.first", "second": "x1.second", "third": "x1.third"}
    found = whole_slicer.load_thresholds(runs, 1.8, nodes, FARADS, 8e-3, 6)
    for name, threshold in (("first", 1.25e-3), ("second", -3.5e-3), ("third", 0.5e-3)):
        assert found[name] == pytest.approx(threshold, abs=bracket_tolerance(8e-3, 6))
        trials = sorted((runs / f"load_{name}").iterdir())
        assert [folder.name for folder in trials] == sorted(f"trial_{k}" for k in range(8))
        for folder in trials:
            assert f"cextra {nodes[name]} 0 {FARADS}" in (folder / "run.sp").read_text()
    assert sorted(folder.name for folder in runs.iterdir()) == ["load_first", "load_second",
                                                                "load_third"]


def test_a_failed_ngspice_run_fails_the_whole_call_with_its_folder(monkeypatch, tmp_path):
    runs = fake_ngspice(monkeypatch, tmp_path)
    nodes = {"first": "x1.first", "broken": "x1.broken"}
    with pytest.raises(MeasurementError) as failure:
        whole_slicer.load_thresholds(runs, 1.8, nodes, FARADS, 8e-3, 6)
    message = str(failure.value)
    assert message.startswith(f"broken: ngspice failed in {runs / 'load_broken' / 'trial_0'}")
    assert "could not find a valid modelname" in message
    assert "first:" not in message
