"""Each bench's share of the run minutes in the output folders of signoff."""
import ctypes
import dataclasses
import fcntl
import json
import os
import re
import sys
from pathlib import Path, PurePath

from measure.errors import MeasurementError

MARK = ".signoff"
STOPPED = "had not finished"
TIMEOUT = re.compile(r"had not finished after (\d+(?:\.\d+)?) minutes?\b")
SEE = re.compile(r"\bsee (\S+)")
STATX_BTIME = 0x800
AT_FDCWD = -100


class _Timestamp(ctypes.Structure):
    _fields_ = [("seconds", ctypes.c_int64), ("nanoseconds", ctypes.c_uint32),
                ("reserved", ctypes.c_int32)]


class _Statx(ctypes.Structure):
    _fields_ = [("mask", ctypes.c_uint32), ("block_size", ctypes.c_uint32),
                ("attributes", ctypes.c_uint64), ("links", ctypes.c_uint32),
                ("user", ctypes.c_uint32), ("group", ctypes.c_uint32),
                ("mode", ctypes.c_uint16), ("spare", ctypes.c_uint16),
                ("inode", ctypes.c_uint64), ("size", ctypes.c_uint64),
                ("blocks", ctypes.c_uint64), ("attributes_mask", ctypes.c_uint64),
                ("access", _Timestamp), ("birth", _Timestamp), ("change", _Timestamp),
                ("modification", _Timestamp), ("rest", ctypes.c_uint64 * 16)]


def birth_time(path):
    """The time at which the file was created, in nanoseconds, through statx (Python 3.11 has no binding)."""
    libc = ctypes.CDLL(None, use_errno=True)
    if not hasattr(libc, "statx"):
        raise MeasurementError("the C library has no statx, so no log's birth time can be read")
    found = _Statx()
    if libc.statx(AT_FDCWD, os.fsencode(path), 0, STATX_BTIME, ctypes.byref(found)) != 0:
        raise MeasurementError(f"{path}: {os.strerror(ctypes.get_errno())}")
    if not found.mask & STATX_BTIME:
        raise MeasurementError(f"{path}: the file system keeps no birth time")
    return found.birth.seconds * 10**9 + found.birth.nanoseconds


@dataclasses.dataclass
class Run:
    where: str
    minutes: float
    ngspice_minutes: float | None
    folder: Path | None = None
    # the time-out in minutes after which signoff stopped the run
    stopped: float | None = None
    unfinished: int = 0

    @property
    def label(self):
        return f"{self.where}, stopped" if self.stopped is not None else self.where


@dataclasses.dataclass
class Row:
    name: str
    runs: list

    @property
    def minutes(self):
        return sum(run.minutes for run in self.runs)

    @property
    def ngspice_minutes(self):
        nested = [run.ngspice_minutes for run in self.runs if run.ngspice_minutes is not None]
        return sum(nested) if nested else None

    @property
    def longest(self):
        """The longest run, the first in folder order of equal ones."""
        return max(self.runs, key=lambda run: run.minutes) if self.runs else None


@dataclasses.dataclass
class Configuration:
    name: str
    folder: Path
    benches: list
    faults: list | None
    check_seconds: dict | None

    @property
    def stopped(self):
        """The runs that signoff stopped at its time-out, benches first and then faults."""
        return [run for row in self.benches + (self.faults or []) for run in row.runs
                if run.stopped is not None]

    @property
    def minutes(self):
        return sum(row.minutes for row in self.benches + (self.faults or []))


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def folders_in(folder):
    return sorted((entry for entry in folder.iterdir() if entry.is_dir()), key=lambda entry: natural(entry.name))


def mtime(path):
    return path.stat().st_mtime_ns


def minutes_between(start, end, what):
    if end < start:
        raise MeasurementError(f"{what} ends {(start - end) * 1e-9:.3f} s before it starts")
    if end == start:
        raise MeasurementError(f"{what} was never written after it started, so its end is unknown")
    return (end - start) * 1e-9 / 60


def last_write(folder):
    """The latest modification time of any file in a folder's tree."""
    return max(os.lstat(Path(path) / name).st_mtime_ns
               for path, _, files in os.walk(folder) for name in files)


def nested_runs(folder, stopped=False):
    """Minutes of each ngspice run in a folder below the run's own, the last of their ends, and
    how many had not ended, which only a run that signoff stopped may leave."""
    found = []
    unfinished = 0
    for path, names, files in os.walk(folder):
        names.sort()
        here = Path(path)
        if here == folder or not {"run.sp", "run.log"} & set(files):
            continue
        if "run.sp" not in files:
            raise MeasurementError(f"{here}: a run.log with no run.sp, so its start is unknown")
        if "run.log" not in files:
            if stopped:
                unfinished += 1
                continue
            raise MeasurementError(f"{here}: a run.sp with no run.log, an ngspice run that never ended")
        end = mtime(here / "run.log")
        found.append((minutes_between(mtime(here / "run.sp"), end, f"{here}/run.log"), end))
    return found, unfinished


def process_minutes(folder, log, latest_end=None, stopped=False):
    """Minutes of one process that signoff started, from its log's birth to its last write.

    The .cmd file marks the start, but signoff writes it before the process waits
    for a free core, and the faults' nested runs wait for the one core that each
    gets, so the time is taken from the log, which is opened once the core is taken.
    A process that signoff stopped at its time-out ends at the last file written
    anywhere in its folder, which is a lower bound of its end.
    """
    path = folder / log
    if not path.is_file():
        raise MeasurementError(f"{path}: no log for {path.name}.cmd")
    start = birth_time(path)
    if start < mtime(folder / f"{log}.cmd"):
        raise MeasurementError(f"{path} was made before its .cmd file, so it is not the log that signoff opened")
    if stopped:
        return minutes_between(start, last_write(folder), f"{folder}, which signoff stopped,")
    return minutes_between(start, max(mtime(path), latest_end or 0), str(path))


def read_run(folder, stopped=None):
    """One run of a bench from its folder spec/BENCH/WHERE.

    Its minutes are those of the processes that signoff started in it, the command
    or the deck and its post script, which are what signoff's time-out applies to.
    A command may run ngspice in folders of its own, and may print nothing after
    the last of them, so its end is the latest of its log and theirs. stopped is
    the log and the time-out of a run that report.json says signoff stopped.
    """
    started = sorted(path.name[:-len(".cmd")] for path in folder.glob("*.log.cmd"))
    first = [log for log in started if log in ("command.log", "run.log")]
    for log in ("command.log", "run.log", "post.log"):
        if (folder / log).exists() and log not in started:
            raise MeasurementError(f"{folder}: {log} has no start marker {log}.cmd")
    if len(first) != 1:
        raise MeasurementError(f"{folder}: {len(first)} of command.log.cmd and run.log.cmd, expected one")
    if stopped is not None:
        log, timeout = stopped
        if started != [log]:
            raise MeasurementError(f"{folder}: report.json says signoff stopped {log} at its time-out, "
                                   f"but the processes that signoff started here are {', '.join(started)}")
        nested, unfinished = nested_runs(folder, stopped=True)
        minutes = process_minutes(folder, log, stopped=True)
    else:
        timeout = None
        nested, unfinished = nested_runs(folder)
        latest = max((end for _, end in nested), default=None)
        minutes = sum(process_minutes(folder, log, latest if log == "command.log" else None)
                      for log in started)
    return Run(folder.name, minutes, sum(spent for spent, _ in nested) if nested else None,
               folder, timeout, unfinished)


def read_spec(folder, stopped=None):
    """One row for each bench under a spec folder, with every run of it."""
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no spec folder, so no bench ran")
    stopped = stopped or {}
    rows = []
    for bench in folders_in(folder):
        runs = [read_run(where, stopped.get(where)) for where in folders_in(bench)]
        if not runs:
            raise MeasurementError(f"{bench}: a bench folder with no runs")
        rows.append(Row(bench.name, runs))
    if not rows:
        raise MeasurementError(f"{folder}: no bench folders")
    return rows


def read_faults(folder, stopped=None):
    """One row for each planted fault, its runs named BENCH/WHERE, or None without a faults folder."""
    if not folder.exists():
        return None
    rows = []
    for fault in folders_in(folder):
        runs = []
        if (fault / "run").exists():
            for bench in read_spec(fault / "run" / "spec", stopped):
                runs += [dataclasses.replace(run, where=f"{bench.name}/{run.where}") for run in bench.runs]
        rows.append(Row(fault.name, runs))
    if not rows:
        raise MeasurementError(f"{folder}: a faults folder with no faults")
    return rows


def strings_in(value):
    """Every string in a JSON value, keys and values alike."""
    if isinstance(value, str):
        yield value
    elif isinstance(value, dict):
        for key, inner in value.items():
            yield key
            yield from strings_in(inner)
    elif isinstance(value, list):
        for inner in value:
            yield from strings_in(inner)


def stopped_folder(folder, seen, path):
    """The run folder below a configuration's folder that a path from report.json names.

    signoff gives the path from the folder that it ran in, so only its trailing parts
    spec/BENCH/WHERE/LOG or faults/FAULT/run/spec/BENCH/WHERE/LOG are taken, below a
    part that names the configuration when the path has one.
    """
    parts = PurePath(seen).parts
    if len(parts) >= 7 and parts[-7] == "faults" and parts[-5] == "run" and parts[-4] == "spec":
        inside = parts[-7:-1]
    elif len(parts) >= 4 and parts[-4] == "spec":
        inside = parts[-4:-1]
    else:
        raise MeasurementError(f"{path}: a stopped run's log {seen} is in no run folder spec/BENCH/WHERE")
    before = parts[:-len(inside) - 1]
    if before and before[-1] != folder.name:
        raise MeasurementError(f"{path}: a stopped run's log {seen} is not in configuration {folder.name}")
    if parts[-1] not in ("command.log", "run.log"):
        raise MeasurementError(f"{path}: a stopped run's log {seen} is neither command.log nor run.log")
    run = folder.joinpath(*inside)
    if not run.is_dir():
        raise MeasurementError(f"{path}: names a stopped run in {run}, a folder that does not exist")
    return run, parts[-1]


def stopped_runs(folder, report, path):
    """The log and time-out of every run that report.json says had not finished, by run folder."""
    found = {}
    for text in strings_in(report):
        starts = [match.start() for match in re.finditer(STOPPED, text)]
        for start, end in zip(starts, starts[1:] + [len(text)]):
            words = text[start:end]
            timeout = TIMEOUT.match(words)
            if not timeout:
                raise MeasurementError(f"{path}: no minutes of the time-out in {words!r}")
            seen = SEE.search(words)
            if not seen:
                raise MeasurementError(f"{path}: no log of the stopped run (see PATH) in {words!r}")
            run, log = stopped_folder(folder, seen.group(1).rstrip(".,;:)]"), path)
            given = (log, float(timeout.group(1)))
            if found.setdefault(run, given) != given:
                raise MeasurementError(f"{path}: {run} is stopped both as {found[run]} and as {given}")
    return found


def read_report(folder):
    """The spec and faults checks' wall seconds that report.json records and its stopped runs,
    or None and no stopped run without a report."""
    path = folder / "report.json"
    if not path.exists():
        return None, {}
    try:
        report = json.loads(path.read_text())
        checks = report["checks"]
        seconds = {name: float(checks[name]["seconds"]) for name in ("spec", "faults") if name in checks}
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: unreadable ({error!r})") from None
    return seconds, stopped_runs(folder, report, path)


def read_configuration(folder):
    mark = folder / MARK
    if not mark.is_file():
        raise MeasurementError(f"{folder}: not an output folder of signoff (no {MARK})")
    with open(mark) as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            raise MeasurementError(f"{folder}: a signoff run is still writing it") from None
        fcntl.flock(handle, fcntl.LOCK_UN)
    seconds, stopped = read_report(folder)
    benches = read_spec(folder / "spec", stopped)
    faults = read_faults(folder / "faults", stopped)
    found = Configuration(folder.name, folder, benches, faults, seconds)
    missing = sorted(stopped.keys() - {run.folder for run in found.stopped})
    if missing:
        raise MeasurementError(f"{folder / 'report.json'}: names a stopped run in {missing[0]}, "
                               "which is not a run folder of a bench")
    return found


def configurations(folder):
    """Every output folder of signoff at or below folder, one level deep."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such folder")
    if (folder / MARK).exists():
        return [read_configuration(folder)]
    inside = folders_in(folder)
    if not inside:
        raise MeasurementError(f"{folder}: empty, so no configuration ran")
    return [read_configuration(entry) for entry in inside]


def share(part, whole):
    return f"{100 * part / whole:.1f}"


def number(value):
    return "none" if value is None else f"{value:.2f}"


def named(rows):
    """The runs of rows, each where prefixed by its row's name."""
    return [dataclasses.replace(run, where=f"{row.name}/{run.where}") for row in rows for run in row.runs]


def row_cells(label, row, whole):
    longest = row.longest
    if longest is None:
        return [label, "", "no bench run", "", "", "", ""]
    return [label, str(len(row.runs)), number(row.minutes), number(row.ngspice_minutes),
            number(longest.minutes), longest.label, share(row.minutes, whole)]


def listed(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def stopped_note(configuration):
    """Which runs signoff stopped at its time-out, or None when it stopped none."""
    runs = configuration.stopped
    if not runs:
        return None
    one = len(runs) == 1
    its, it = ("its", "it") if one else ("their", "them")
    named_runs = [f"{run.folder.relative_to(configuration.folder)} after {run.stopped:g} minutes"
                  for run in runs]
    unfinished = sum(run.unfinished for run in runs)
    text = (f"signoff stopped {listed(named_runs)} at its time-out. {its.capitalize()} minutes run to the "
            f"last file written in {its} folder{'' if one else 's'} and "
            f"{'are a lower bound' if one else 'are lower bounds'}.")
    if unfinished:
        text += (f" Of {its} nested ngspice runs, {unfinished} had not ended and "
                 f"{'is' if unfinished == 1 else 'are'} left out of the ngspice minutes.")
    else:
        text += f" No nested ngspice run in {it} was left unfinished."
    return text


def table(found):
    """The share table of every configuration as plain text."""
    heading = ["bench", "runs", "minutes", "ngspice min", "longest min", "where", "share %"]
    blocks = []
    for configuration in found:
        whole = configuration.minutes
        lines = [heading]
        lines += [row_cells(row.name, row, whole)
                  for row in sorted(configuration.benches, key=lambda row: -row.minutes)]
        notes = []
        if configuration.faults is None:
            notes.append(f"No faults folder in {configuration.folder}.")
        else:
            lines += [row_cells(f"fault {row.name}", row, whole)
                      for row in sorted(configuration.faults, key=lambda row: -row.minutes)]
            lines.append(row_cells("faults total", Row("", named(configuration.faults)), whole))
        every = named(configuration.benches) + named(configuration.faults or [])
        lines.append(row_cells("total", Row("", every), whole))
        stopped = stopped_note(configuration)
        if stopped:
            notes.append(stopped)
        seconds = configuration.check_seconds
        if seconds is None:
            notes.append("No report.json, so no check's wall time.")
        else:
            notes.append("report.json gives " + " and ".join(
                f"the {name} check {value / 60:.2f} min" for name, value in seconds.items())
                + " of wall time.")
        widths = [max(len(line[k]) for line in lines) for k in range(len(heading))]
        text = ["  ".join(cell.ljust(width) if k in (0, 5) else cell.rjust(width)
                          for k, (cell, width) in enumerate(zip(line, widths))).rstrip()
                for line in lines]
        blocks.append("\n".join([f"Run minutes of {configuration.name} ({configuration.folder})",
                                 *text, *notes]))
    if len(found) > 1:
        blocks.append(f"All configurations: {sum(c.minutes for c in found):.2f} run minutes.")
    legend = ("Minutes are the summed wall time of a bench's runs, and ngspice minutes the summed "
              "time of the ngspice runs that a command bench starts in folders of its own, none "
              "where it starts none. Each share is of its configuration's total.")
    return "\n\n".join(blocks + [legend]) + "\n"


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: python3 -m measure.share FOLDER", file=sys.stderr)
        return 2
    try:
        text = table(configurations(arguments[0]))
    except MeasurementError as error:
        print(f"share: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
