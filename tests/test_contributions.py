import re
from pathlib import Path

import pytest

from measure import replica

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/contributions.sp"
SCHEMATIC = ROOT / "circuits/lg_comparator.spice"
LISTS = ("devices", "partners", "fingers", "models", "signs")


def deck_lists(text):
    """The device lists that the contribution bench sets, by name."""
    lists = {}
    for name in LISTS:
        found = re.findall(rf"^set {name} = \( (.*) \)$", text, re.M)
        assert len(found) == 1, f"{name} is set {len(found)} times"
        lists[name] = found[0].split()
    lengths = {len(values) for values in lists.values()}
    assert len(lengths) == 1, f"lists of unequal length {lengths}"
    return lists


def mismatches(text, schematic):
    """Where the bench's lists disagree with the schematic's fingers."""
    lists = deck_lists(text)
    cells = replica.read_subcircuits(schematic)
    devices = lists["devices"]
    faults = []
    for device, partner, count, model, sign in zip(*(lists[name] for name in LISTS)):
        fingers = replica.fingers(cells, "lg_comparator", device)
        partner_fingers = replica.fingers(cells, "lg_comparator", partner)
        if int(count) != len(fingers) or int(count) != len(partner_fingers):
            faults.append(f"{device} lists {count} fingers, the schematic {len(fingers)} "
                          f"and its partner {partner} {len(partner_fingers)}")
        for item in fingers + partner_fingers:
            if item.model != f"sky130_fd_pr__{model}":
                faults.append(f"{item.name} is {item.model}, the bench says {model}")
        if int(sign) != (-1 if model.startswith("pfet") else 1):
            faults.append(f"{device} takes sign {sign} as {model}")
        if partner not in devices or lists["partners"][devices.index(partner)] != device:
            faults.append(f"{device} and {partner} are not each other's partners")
        if partner == device:
            faults.append(f"{device} is its own partner")
    named = {tokens[0].rsplit("_", 1)[0] for tokens in cells["lg_comparator"].elements
             if tokens[0].startswith("xm")}
    if set(devices) != named:
        faults.append(f"the bench steps {sorted(set(devices))}, the schematic has {sorted(named)}")
    return faults


def test_deck_follows_the_schematic():
    assert mismatches(DECK.read_text(), SCHEMATIC.read_text()) == []


GARBLED = {
    "a finger short": ("set fingers = ( 2 2 2 2 4", "set fingers = ( 2 2 2 2 3"),
    "a finger over": ("set fingers = ( 2 2 2 2 4 4 4 4 4 4 4 4 )",
                      "set fingers = ( 2 2 2 2 4 4 4 4 4 4 4 8 )"),
    "a sign turned": ("set signs = ( 1 1 1 1 1 1 1 1 -1", "set signs = ( 1 1 1 1 1 1 1 1 1"),
    "partners swapped": ("set partners = ( xm4 xm3", "set partners = ( xm3 xm4"),
    "a model swapped": ("pfet_01v8 pfet_01v8_lvt pfet_01v8_lvt pfet_01v8 )",
                        "pfet_01v8_lvt pfet_01v8 pfet_01v8_lvt pfet_01v8 )"),
    "a device dropped": ("xm10 xm11 xm12 )\nset partners = ( xm4 xm3 xm2 xm1 xm6 xm5 xm8 xm7 xm12 xm11 xm10 xm9 )",
                         "xm10 xm11 )\nset partners = ( xm4 xm3 xm2 xm1 xm6 xm5 xm8 xm7 xm12 xm11 xm10 )"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_deck_disagrees(case):
    right, wrong = GARBLED[case]
    text = DECK.read_text()
    assert text.count(right) == 1
    garbled = text.replace(right, wrong)
    try:
        faults = mismatches(garbled, SCHEMATIC.read_text())
    except AssertionError:
        return
    assert faults


def test_schematic_with_a_finger_more_disagrees():
    schematic = SCHEMATIC.read_text()
    line = next(line for line in schematic.splitlines() if line.startswith("XM7_4 "))
    grown = schematic.replace(line, line + "\n" + line.replace("XM7_4 ", "XM7_5 "))
    assert any("xm7 lists 4 fingers" in fault
               for fault in mismatches(DECK.read_text(), grown))
