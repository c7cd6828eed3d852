import pathlib

import klayout.db as db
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


BANK = ROOT / "circuits" / "comparator_bank.spice"


def bank_ports():
    for line in BANK.read_text().splitlines():
        if line.startswith(".subckt comparator_bank "):
            return line.split()[2:]
    raise AssertionError("no comparator_bank in the schematic")


def drawn_bank():
    return draw_bank.draw_bank(draw_bank.read_devices(SCHEMATIC))


def labels(drawing):
    """(text, metal, x, y) of every label in the top cell."""
    found = []
    for metal, (layer, datatype) in draw_bank.LABELS.items():
        index = drawing.layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in drawing.cell.shapes(index).each():
            text = shape.dtext
            found.append((text.string, metal, text.x, text.y))
    return found


def shape_under(drawing, metal, x, y):
    """Bounding box of the merged shape of metal under a point, or None."""
    region = db.Region(drawing.cell.begin_shapes_rec(drawing.index[metal])).merged()
    point = db.Point(round(x / drawing.layout.dbu), round(y / drawing.layout.dbu))
    for polygon in region.each():
        if polygon.inside(point):
            return polygon.bbox().to_dtype(drawing.layout.dbu)
    return None


def test_every_port_is_labelled_once_on_its_metal():
    ports = bank_ports()
    assert len(ports) == 17
    drawing = drawn_bank()
    found = labels(drawing)
    assert sorted(text for text, _, _, _ in found) == sorted(ports)
    for text, metal, x, y in found:
        assert shape_under(drawing, metal, x, y) is not None, text


def test_each_slice_has_its_own_reference_buses():
    drawing = drawn_bank()
    devices = draw_bank.read_devices(SCHEMATIC)
    shield = draw_bank.Slice(devices).shield
    found = {text: (x, y) for text, metal, x, y in labels(drawing) if metal == "met2"}
    boxes = {}
    for index, name in enumerate(draw_bank.SLICES):
        centre = (index - 1) * 2 * shield
        for net in ("refp", "refn"):
            x, y = found[f"{net}_{name}"]
            assert x == pytest.approx(centre, abs=1e-6)
            box = shape_under(drawing, "met2", x, y)
            # under its own slice only, between the shields
            assert centre - shield < box.left < box.right < centre + shield, f"{net}_{name}"
            boxes[(net, name)] = (round(box.left - centre, 4), round(box.right - centre, 4),
                                  round(box.bottom, 4), round(box.top, 4))
    for net in ("refp", "refn"):
        drawn = {boxes[(net, name)] for name in draw_bank.SLICES}
        assert len(drawn) == 1, net
        left, right, _, _ = drawn.pop()
        assert left == pytest.approx(-right)
    # the two references of a slice on separate tracks
    assert boxes[("refp", "upper")][2:] != boxes[("refn", "upper")][2:]
