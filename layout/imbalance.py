"""Capacitance imbalance of each slice in the extracted bank."""

import argparse
import sys

SLICES = ("upper", "middle", "lower")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class ExtractionError(Exception):
    pass


def parse_value(text):
    text = text.lower()
    if text.endswith("meg"):
        return float(text[:-3]) * 1e6
    if text and text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def net_capacitance(lines):
    """Total capacitance on each net, from the C lines of a flat netlist."""
    totals = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        if fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise ExtractionError(f"line {number}: expected 'C name net net value': {line.strip()}")
        try:
            value = parse_value(fields[3])
        except ValueError:
            raise ExtractionError(f"line {number}: unreadable capacitance '{fields[3]}'") from None
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def pairs(slice_name):
    internal = f"x{slice_name}_"
    return [
        ("output", f"outp_{slice_name}", f"outn_{slice_name}"),
        ("node_a", internal + "a_left", internal + "a_right"),
        ("node_b", internal + "b_left", internal + "b_right"),
    ]


def imbalance(lines):
    """Per slice, the first net's capacitance less the second's, in fF."""
    totals = net_capacitance(lines)
    table = {}
    for slice_name in SLICES:
        for node, first, second in pairs(slice_name):
            for net in (first, second):
                if net not in totals:
                    raise ExtractionError(f"no capacitance on net {net}")
            table[(slice_name, node)] = (totals[first] * 1e15, totals[second] * 1e15,
                                         (totals[first] - totals[second]) * 1e15)
    return table


# the plan's limit on outp less outn in each slice
OUTPUT_LIMIT = 0.03
COLUMNS = ("outp wiring", "outp less outn", "a_left wiring", "a_left less a_right",
           "b_left wiring", "b_left less b_right")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default="build/extracted/comparator_bank.spice")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as handle:
            table = imbalance(handle.readlines())
    except (OSError, ExtractionError) as error:
        print(f"imbalance: {error}", file=sys.stderr)
        return 1
    print(f"{'slice':8}" + "".join(f"{column + ' fF':>24}" for column in COLUMNS))
    for slice_name in SLICES:
        cells = []
        for node in ("output", "node_a", "node_b"):
            first, _, difference = table[(slice_name, node)]
            cells += [f"{first:24.3f}", f"{difference:24.4f}"]
        print(f"{slice_name:8}" + "".join(cells))
    status = 0
    for slice_name in SLICES:
        difference = table[(slice_name, "output")][2]
        if abs(difference) >= OUTPUT_LIMIT:
            print(f"imbalance: outputs of the {slice_name} slice differ by {difference:.4f} fF, "
                  f"{OUTPUT_LIMIT} fF allowed", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
