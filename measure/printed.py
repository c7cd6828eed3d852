import math
import re
from pathlib import Path

from measure.errors import MeasurementError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def printed(text):
    """Every `name = number` line of a run log, in order, as (name, value) pairs."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"unparsed figure line: {line.strip()}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"non-finite figure: {line.strip()}")
        found.append((match.group(1), value))
    return found


def figures(text):
    """Every `name = number` line of a run log, as name to list of floats."""
    found = {}
    for name, value in printed(text):
        found.setdefault(name, []).append(value)
    return found


def one(found, name, source):
    values = found.get(name, [])
    if len(values) != 1:
        raise MeasurementError(f"{source}: {len(values)} values of {name}, expected one")
    return values[0]


def bench_log(out, bench, where):
    """Run log of one deck bench run in the --out folder of `signoff sim`, where being a corner or a sample."""
    return Path(out) / "spec" / bench / where / "run.log"


def command_log(out, bench, where):
    """Output of one run of a command bench in the --out folder of `signoff sim`."""
    return Path(out) / "spec" / bench / where / "command.log"
