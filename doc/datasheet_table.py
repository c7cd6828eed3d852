"""Specification table of the datasheet, from the figures of one sign-off run of each configuration."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "tt"
HEADER = ["row", "where", "value", "unit", "netlist"]
# benches whose figure compares the balanced-mode model with the transistors
MODEL_BENCHES = {"capmodel", "capnodes"}
CORNER = r"(?P<corner>[A-Za-z0-9_]+)"
WHERE = [
    re.compile(rf"^{CORNER}$"),
    re.compile(rf"^{CORNER}, (?P<statistic>[A-Za-z0-9/]+) of (?P<count>\d+) samples$"),
    re.compile(rf"^{CORNER} sample (?P<sample>\d+)$"),
]


class TableError(RuntimeError):
    """A run or configuration that cannot be tabulated."""


@dataclass
class Row:
    spec: dict
    configuration: str
    specification: bool
    corners: list
    values: dict = field(default_factory=dict)
    samples: dict = field(default_factory=dict)

    @property
    def name(self):
        return self.spec["name"]

    @property
    def bench(self):
        return self.spec["figure"].split(".")[0]


@dataclass
class Configuration:
    name: str
    corners: list
    rows: list


def load_configuration(root, path):
    """Corners and rows of a configuration file and of every file it includes."""
    files = []

    def visit(relative, depth):
        if depth > 8:
            raise TableError(f"{relative}: includes nest too deep")
        location = root / relative
        if not location.is_file():
            raise TableError(f"no configuration file {location}")
        with open(location, "rb") as handle:
            try:
                content = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise TableError(f"{location}: {error}") from None
        files.append((depth, content))
        included = content.get("include", [])
        for item in [included] if isinstance(included, str) else included:
            visit(item, depth + 1)

    visit(path, 0)
    top = files[0][1]
    name = top.get("name", Path(path).stem)
    corners = [corner["name"] for _, content in files for corner in content.get("corner", [])]
    if not corners:
        raise TableError(f"{path}: no corner")
    if len(set(corners)) != len(corners):
        raise TableError(f"{path}: a corner is given twice")
    typical = [c["name"] for _, content in files for c in content.get("corner", []) if c.get("process") == "tt"]

    rows = []
    for depth, content in files:
        for spec in content.get("spec", []):
            if "samples" in spec:
                row_corners = spec.get("corners", typical)
            else:
                row_corners = spec.get("corners", corners)
            unknown = set(row_corners) - set(corners)
            if unknown:
                raise TableError(f"{path}: row {spec['name']} names unknown corners {sorted(unknown)}")
            rows.append(Row(spec, name, depth > 0, list(row_corners)))
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise TableError(f"{path}: a row is given twice")
    return Configuration(name, corners, rows)


def read_values(path, configuration):
    """Fill each row of the configuration with its figures from signoff's values.csv."""
    if not path.is_file():
        raise TableError(f"no figures file {path}")
    rows = {row.name: row for row in configuration.rows}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: header is not {','.join(HEADER)}")
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        if len(line) != len(HEADER):
            raise TableError(f"{where}: {len(line)} fields, expected {len(HEADER)}")
        name, place, text, unit, netlist = line
        row = rows.get(name)
        if row is None:
            raise TableError(f"{where}: row {name} is not in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{where}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{where}: value {text} is not finite")
        if unit != row.spec.get("unit", ""):
            raise TableError(f"{where}: unit {unit!r} where the row has {row.spec.get('unit', '')!r}")
        if not netlist:
            raise TableError(f"{where}: no netlist")
        place_row(row, place, value, where)


def place_row(row, place, value, where):
    for pattern in WHERE:
        match = pattern.match(place)
        if match:
            break
    else:
        raise TableError(f"{where}: where {place!r} is not understood")
    corner = match.group("corner")
    if corner not in row.corners:
        raise TableError(f"{where}: corner {corner} is not a corner of row {row.name}")
    parts = match.groupdict()
    samples = row.spec.get("samples")
    statistic = row.spec.get("statistic")

    if samples and statistic:
        if parts.get("statistic") != statistic or int(parts.get("count") or 0) != samples:
            raise TableError(f"{where}: row {row.name} needs the {statistic} of {samples} samples, not {place!r}")
        if corner in row.values:
            raise TableError(f"{where}: a second {statistic} of row {row.name} at {corner}")
        row.values[corner] = [value]
    elif samples:
        if parts.get("sample") is None:
            raise TableError(f"{where}: row {row.name} needs one figure a sample, not {place!r}")
        sample = int(parts["sample"])
        if not 1 <= sample <= samples:
            raise TableError(f"{where}: sample {sample} of row {row.name}, which has {samples}")
        taken = row.samples.setdefault(corner, set())
        if sample in taken:
            raise TableError(f"{where}: sample {sample} of row {row.name} at {corner} given twice")
        taken.add(sample)
        row.values.setdefault(corner, []).append(value)
    else:
        if parts.get("statistic") or parts.get("sample"):
            raise TableError(f"{where}: row {row.name} has no samples, but the figure is {place!r}")
        row.values.setdefault(corner, []).append(value)


def read_view(run_folder):
    """Cells that the run simulated from their extraction and from their schematics."""
    folder = run_folder / "netlists"
    if not folder.is_dir():
        raise TableError(f"no netlists folder {folder}, so the view of the run is unknown")
    extracted, schematic = [], []
    for netlist in sorted(folder.glob("*.spice")):
        if netlist.name.endswith(".schematic.spice"):
            schematic.append(netlist.name[: -len(".schematic.spice")])
        else:
            extracted.append(netlist.name[: -len(".spice")])
    if not extracted and not schematic:
        raise TableError(f"{folder} holds no netlist")
    return extracted, schematic


def number(value):
    return f"{value:.4g}"


def span(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def cell_text(text):
    # a cell of punctuation alone, such as %, reads as a section adornment in reST
    return f"\\{text}" if text and not any(character.isalnum() for character in text) else text


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    if not parts:
        raise TableError(f"row {spec['name']} has no limit")
    text = ", ".join(parts)
    if spec.get("statistic"):
        text = f"{spec['statistic']} {text}"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def corners_text(row):
    samples = row.spec.get("samples")
    statistic = row.spec.get("statistic")
    measured = [corner for corner in row.corners if corner in row.values]
    missing = [corner for corner in row.corners if corner not in row.values]
    if not measured:
        return f"no figure at {', '.join(missing)}"
    if samples and statistic:
        text = ", ".join(f"{corner}, {statistic} of {samples} samples" for corner in measured)
    elif samples:
        text = ", ".join(f"{corner}, {len(row.samples[corner])} of {samples} samples" for corner in measured)
    elif len(row.corners) > 1 and not missing:
        text = f"all {len(row.corners)}"
    else:
        text = ", ".join(measured)
    if missing:
        text += f". No figure at {', '.join(missing)}."
    return text


def summarise(row, view):
    values = [value for corner in row.corners for value in row.values.get(corner, [])]
    if TYPICAL not in row.corners:
        typical = f"not run at {TYPICAL}"
    elif TYPICAL in row.values:
        typical = span(row.values[TYPICAL])
    else:
        typical = "no figure"
    return {
        "row": row.name,
        "about": row.spec.get("about", ""),
        "limit": limit_text(row.spec),
        "min": number(min(values)) if values else "no figure",
        "typical": typical,
        "max": number(max(values)) if values else "no figure",
        "unit": cell_text(row.spec.get("unit", "")),
        "corners": corners_text(row),
        "view": f"model against {view}" if row.bench in MODEL_BENCHES else view,
        "run": row.configuration,
    }


def table(title, entries):
    lines = [
        f".. list-table:: {title}",
        "   :header-rows: 1",
        "   :widths: 30 14 9 12 9 6 16 10 7",
        "",
        "   * - Row",
        "     - Limit",
        "     - Min",
        "     - Typical",
        "     - Max",
        "     - Unit",
        "     - Corners",
        "     - View",
        "     - Run",
    ]
    for entry in entries:
        lines.append(f"   * - ``{entry['row']}``, {entry['about']}" if entry["about"] else f"   * - ``{entry['row']}``")
        for key in ["limit", "min", "typical", "max", "unit", "corners", "view", "run"]:
            lines.append(f"     - {entry[key]}".rstrip())
    return lines + [""]


def render(run, configurations, runs):
    """The generated table file, from (configuration, extracted, schematic) entries."""
    lines = [
        f".. Generated by doc/datasheet_table.py from {run}. Run the script again rather than edit this file.",
        "",
        f"This table is generated by ``doc/datasheet_table.py`` from {run}.",
    ]
    for configuration, (extracted, schematic) in zip(configurations, runs):
        parts = []
        if extracted:
            parts.append(f"{', '.join(extracted)} from {'its' if len(extracted) == 1 else 'their'} extracted layout")
        if schematic:
            parts.append(f"{', '.join(schematic)} from {'its schematic' if len(schematic) == 1 else 'their schematics'}")
        lines.append(f"The run of the {configuration.name} configuration simulated {' and '.join(parts)}.")
    lines += [
        "Min and max are taken over every corner and figure of a row, and typical is the figure at tt,",
        "given as a range where a row prints several there.",
        "",
    ]
    specification = [(row, view) for configuration, view in zip(configurations, runs)
                     for row in configuration.rows if row.specification]
    project = [(row, view) for configuration, view in zip(configurations, runs)
               for row in configuration.rows if not row.specification]
    for title, selected in [("Rows of the specification", specification), ("Rows of the project", project)]:
        if selected:
            entries = [summarise(row, "extracted" if extracted else "schematic")
                       for row, (extracted, _) in selected]
            lines += table(title, entries)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="which run made the folders, as the table states it")
    parser.add_argument("--config", action="append", help="configuration file, once for each (default: slicer and bank)")
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--build", type=Path, default=Path("build/signoff"), help="run folders, under the root")
    parser.add_argument("--output", type=Path, default=Path("doc/datasheet_table.rst"))
    arguments = parser.parse_args(argv)
    paths = arguments.config or ["signoff/slicer.toml", "signoff/bank.toml"]

    configurations, runs = [], []
    for path in paths:
        configuration = load_configuration(arguments.root, path)
        folder = arguments.root / arguments.build / configuration.name
        read_values(folder / "spec" / "values.csv", configuration)
        configurations.append(configuration)
        runs.append(read_view(folder))
    text = render(arguments.run, configurations, runs)
    output = arguments.output if arguments.output.is_absolute() else arguments.root / arguments.output
    output.write_text(text)


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        sys.exit(1)
