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
    print(f"{'slice':8} {'node':8} {'first fF':>10} {'second fF':>10} {'difference fF':>14}")
    for (slice_name, node), (first, second, difference) in table.items():
        print(f"{slice_name:8} {node:8} {first:10.3f} {second:10.3f} {difference:14.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
