"""Wiring and capacitance imbalance of each slice in the extracted bank."""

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


def capacitors(lines):
    """(net, net, farads) of every C line of a flat netlist."""
    found = []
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
        found.append((fields[1], fields[2], value))
    return found


def net_capacitance(lines):
    """Total capacitance on each net, from the C lines of a flat netlist."""
    totals = {}
    for first, second, value in capacitors(lines):
        for net in (first, second):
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
    """Per slice, the first net's capacitance, the second's, and the first less the second, in fF."""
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


def coupling(lines):
    """Per slice, the capacitance between its two outputs in fF; no capacitor between them is zero."""
    found = {slice_name: 0.0 for slice_name in SLICES}
    outputs = {frozenset((f"outp_{name}", f"outn_{name}")): name for name in SLICES}
    for first, second, value in capacitors(lines):
        name = outputs.get(frozenset((first, second)))
        if name is not None:
            found[name] += value * 1e15
    return found


# the plan's limits on each slice's wiring, in fF
OUTPUT_LIMIT = 0.03
BUDGET = {"output": 12.0, "node_a": 10.0, "node_b": 6.0}
COUPLING_BUDGET = 1.0
COLUMNS = ("outp wiring", "outp less outn", "outp to outn", "a_left wiring", "a_left less a_right",
           "b_left wiring", "b_left less b_right")


def over_budget(table, couplings):
    """Each budget that a slice exceeds, as a sentence."""
    found = []
    for slice_name in SLICES:
        for node, first_net, second_net in pairs(slice_name):
            first, second, _ = table[(slice_name, node)]
            for net, value in ((first_net, first), (second_net, second)):
                if round(value, 9) > BUDGET[node]:
                    found.append(f"{net} carries {value:.3f} fF of wiring, {BUDGET[node]} fF budgeted")
        if round(couplings[slice_name], 9) > COUPLING_BUDGET:
            found.append(f"the outputs of the {slice_name} slice couple by {couplings[slice_name]:.3f} fF, "
                         f"{COUPLING_BUDGET} fF budgeted")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default="build/extracted/comparator_bank.spice")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as handle:
            lines = handle.readlines()
        table = imbalance(lines)
        couplings = coupling(lines)
    except (OSError, ExtractionError) as error:
        print(f"imbalance: {error}", file=sys.stderr)
        return 1
    print(f"{'slice':8}" + "".join(f"{column + ' fF':>24}" for column in COLUMNS))
    for slice_name in SLICES:
        output = table[(slice_name, "output")]
        cells = [f"{output[0]:24.3f}", f"{output[2]:24.4f}", f"{couplings[slice_name]:24.3f}"]
        for node in ("node_a", "node_b"):
            first, _, difference = table[(slice_name, node)]
            cells += [f"{first:24.3f}", f"{difference:24.4f}"]
        print(f"{slice_name:8}" + "".join(cells))
    status = 0
    for slice_name in SLICES:
        difference = table[(slice_name, "output")][2]
        # rounded, so that a difference written as the limit meets it as the limit
        if round(abs(difference), 9) >= OUTPUT_LIMIT:
            print(f"imbalance: outputs of the {slice_name} slice differ by {difference:.4f} fF, "
                  f"{OUTPUT_LIMIT} fF allowed", file=sys.stderr)
            status = 1
    for sentence in over_budget(table, couplings):
        print(f"imbalance: {sentence}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
