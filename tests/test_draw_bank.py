import pathlib

import pytest

from layout import draw_bank

ROOT = pathlib.Path(__file__).parent.parent
SCHEMATIC = ROOT / "circuits" / "lg_comparator.spice"
CASES = pathlib.Path(__file__).parent / "cases" / "layout"


def rows(path=SCHEMATIC):
    devices = draw_bank.read_devices(path)
    return devices, draw_bank.rows_of(devices)


def test_schematic_junctions_are_the_drawing():
    devices, drawn = rows()
    draw_bank.check_junctions(devices, drawn)


def test_known_junctions_of_the_single_and_paired_fingers():
    _, drawn = rows()
    found = draw_bank.drawn_junctions(drawn)

    def written(name, drain_net):
        result = []
        for first, second in found[name]:
            drain, source = (first, second) if first[0] == drain_net else (second, first)
            result.append(tuple(round(value, 6) for value in (drain[1], drain[2], source[1], source[2])))
        return sorted(result)

    # W 2.5 um: an end diffusion is 0.5 x 2.5 um with its whole perimeter, a shared
    # one half of that area and half of that perimeter
    assert written("M7", "outn") == [(0.625, 3.0, 1.25, 6.0)] * 2 + [(1.25, 6.0, 1.25, 6.0)] * 2
    assert written("M5", "b_left") == [(1.0625, 4.75, 2.125, 9.5)] * 2 + [(2.125, 9.5, 2.125, 9.5)] * 2
    # the quad's drains are shared inside each row, M1's source ends it
    assert written("M1", "a_left") == [(0.625, 3.0, 1.25, 6.0)] * 2


def test_wrong_source_area_is_refused():
    devices, drawn = rows(CASES / "lg_comparator_wrong_as.spice")
    with pytest.raises(SystemExit, match="M7 is drawn as"):
        draw_bank.check_junctions(devices, drawn)


def test_missing_junction_is_refused(tmp_path):
    text = SCHEMATIC.read_text().replace("AD=0.625 AS=1.25 PD=3 PS=6", "AD=0.625 PD=3 PS=6", 1)
    path = tmp_path / "lg_comparator.spice"
    path.write_text(text)
    devices, drawn = rows(path)
    with pytest.raises(SystemExit, match="has no AS"):
        draw_bank.check_junctions(devices, drawn)


def test_pairs_share_the_centre_line():
    _, drawn = rows()
    by_name = {row.name: row for row in drawn}
    for name, owners in (("latch", ("M5", "M6")), ("switch", ("M7", "M8"))):
        for owner in owners:
            assert by_name[name].centroid(owner) == pytest.approx(0.0, abs=1e-9)


def test_rows_are_mirror_images_with_nets_exchanged():
    _, drawn = rows()
    for row in drawn:
        pins = row.strap_pins() + row.gate_pins()
        mirrored = sorted((draw_bank.mirror(net), round(-x, 4)) for net, x in pins)
        assert sorted((net, round(x, 4)) for net, x in pins) == mirrored, row.name


def test_resized_schematic_plans_without_hand_edits(tmp_path):
    text = SCHEMATIC.read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith(("XM7_", "XM8_")):
            line = line.replace("L=0.15", "L=0.4")
        if line.startswith(("XM5_", "XM6_")):
            line = line.replace("L=0.35", "L=0.5")
        if line.startswith(("XM10_", "XM11_")):
            line = line.replace("W=3.625", "W=4.5").replace("L=0.4", "L=0.45").replace("_lvt", "")
        lines.append(line)
    path = tmp_path / "lg_comparator.spice"
    path.write_text("\n".join(lines) + "\n")
    devices = draw_bank.read_devices(path)
    plan = draw_bank.Slice(devices)
    assert [channel.name for channel, _, _ in plan.plan][-1] == "top"
    # the junctions still follow the old widths, so the drawing refuses the schematic
    with pytest.raises(SystemExit, match="M10 is drawn as"):
        draw_bank.check_junctions(devices, plan.rows)
