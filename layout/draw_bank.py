"""Draw comparator_bank from the device sizes in circuits/lg_comparator.spice."""

import argparse
import math
import re
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
CONTACT = 0.17          # licon and mcon
CONTACT_PITCH = 0.36
SOURCE_DRAIN = 0.5      # diffusion between gates, contact centred
ISLAND_GAP = 0.4
TAP_WIDTH = 0.5
STRIP = 0.26            # met1 strip, wide enough to enclose via1
TRACK = 0.32            # met2 track, encloses via1 by 0.085 across
SLOT = 0.6              # track pitch in a channel
RISER = 0.4             # met3 riser
RISER_PITCH = 0.8
VIA1 = 0.15
VIA2 = 0.2
VIA3 = 0.2

# gate contact above the diffusion
PAD_BOTTOM = 0.30       # poly pad, from the diffusion edge
CONTACT_BOTTOM = 0.38   # licon on poly, 0.19 um rule doubled
PAD_TOP = 0.63
FIRST_GATE_TRACK = 1.2


def snap(value):
    return round(value / GRID) * GRID


class Device:
    def __init__(self, name, model, width, length, fingers):
        self.name = name
        self.model = model
        self.width = width
        self.length = length
        self.fingers = fingers

    @property
    def lvt(self):
        return self.model.endswith("_lvt")

    @property
    def pmos(self):
        return "pfet" in self.model


def read_devices(path):
    devices = {}
    for line in open(path):
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        models = [field for field in fields if field.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise SystemExit(f"{path}: no kit model in '{line.strip()}'")
        values = {}
        for field in fields:
            if "=" in field:
                key, value = field.split("=", 1)
                values[key.lower()] = float(value)
        name = fields[0][1:].upper()
        devices[name] = Device(name, models[0][len("sky130_fd_pr__"):],
                               values["w"], values["l"], int(values.get("nf", 1)))
    needed = [f"M{index}" for index in range(1, 13)] + ["C1", "C2"]
    missing = [name for name in needed if name not in devices]
    if missing:
        raise SystemExit(f"{path}: missing {' '.join(missing)}")
    for group in (("M1", "M2", "M3", "M4"), ("M5", "M6"), ("M7", "M8"),
                  ("M9", "M12"), ("M10", "M11"), ("C1", "C2")):
        sizes = {(devices[name].model, devices[name].width, devices[name].length)
                 for name in group}
        if len(sizes) != 1:
            raise SystemExit(f"{path}: {' '.join(group)} differ in size, so they cannot be matched")
    return devices


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.label_index = {key: self.layout.layer(*value) for key, value in LABELS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.label_index[layer]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def contact_column(self, x, y0, y1, margin):
        """licon, li, mcon and a met1 strip over a diffusion, tap or poly run."""
        count = int((y1 - y0 - 2 * margin - CONTACT) / CONTACT_PITCH + 1e-9) + 1
        if count < 1:
            raise SystemExit(f"no room for a contact between {y0:.3f} and {y1:.3f} um")
        span = (count - 1) * CONTACT_PITCH
        first = (y0 + y1) / 2 - span / 2
        for index in range(count):
            y = first + index * CONTACT_PITCH
            self.square("licon", x, y, CONTACT)
            self.square("mcon", x, y, CONTACT)
        self.rect("li", x - CONTACT / 2, first - CONTACT / 2 - 0.08,
                  x + CONTACT / 2, first + span + CONTACT / 2 + 0.08)
        return first - CONTACT / 2 - 0.06, first + span + CONTACT / 2 + 0.06

    def save(self, path):
        self.layout.write(path)


class Row:
    """One row of transistor islands, gates up, sources and drains down to met2 tracks."""

    def __init__(self, name, islands, device, rail, taps=True):
        self.name = name
        self.islands = islands
        self.device = device
        self.rail = rail
        self.taps = taps
        self.finger_width = snap(device.width / device.split)
        self.pitch = device.length + SOURCE_DRAIN
        widths = [len(island) // 2 * self.pitch + SOURCE_DRAIN for island in islands]
        self.diffusion_width = sum(widths) + ISLAND_GAP * (len(islands) - 1)
        self.half_width = self.diffusion_width / 2 + (ISLAND_GAP + TAP_WIDTH if taps else 0)

    def pins(self):
        """Nets of every source, drain, gate and tap, with their x, centred on 0."""
        sources, gates = [], []
        x = -self.diffusion_width / 2
        for island in self.islands:
            for index, net in enumerate(island):
                if index % 2 == 0:
                    sources.append((net, x + SOURCE_DRAIN / 2))
                    x += SOURCE_DRAIN
                else:
                    gates.append((net, x + self.device.length / 2))
                    x += self.device.length
            x += ISLAND_GAP
        if self.taps:
            edge = self.diffusion_width / 2 + ISLAND_GAP + TAP_WIDTH / 2
            sources = [(self.rail, -edge)] + sources + [(self.rail, edge)]
        return sources, gates

    def draw(self, drawing, x_centre, y_bottom, sd_tracks, gate_tracks):
        device = self.device
        d = drawing
        y0 = y_bottom
        y1 = y_bottom + self.finger_width
        x = x_centre - self.diffusion_width / 2
        implant = "psdm" if device.pmos else "nsdm"
        tap_implant = "nsdm" if device.pmos else "psdm"
        gate_x = []
        for island in self.islands:
            island_start = x
            for index, net in enumerate(island):
                if index % 2 == 0:
                    centre = x + SOURCE_DRAIN / 2
                    strip_low, strip_high = d.contact_column(centre, y0, y1, 0.1)
                    d.rect("met1", centre - STRIP / 2, sd_tracks[net] - TRACK / 2,
                           centre + STRIP / 2, strip_high)
                    d.square("via1", centre, sd_tracks[net], VIA1)
                    x += SOURCE_DRAIN
                else:
                    centre = x + device.length / 2
                    gate_x.append(centre)
                    self.gate(d, centre, y0, y1, net, gate_tracks,
                              tied=(net == self.rail and island[index - 1] == self.rail
                                    and island[index + 1] == self.rail))
                    x += device.length
            d.rect("diff", island_start, y0, x, y1)
            x += ISLAND_GAP
        left = x_centre - self.diffusion_width / 2
        right = x_centre + self.diffusion_width / 2
        d.rect(implant, left - 0.125, y0 - 0.125, right + 0.125, y1 + 0.125)
        d.rect("npc", min(gate_x) - 0.3, y1 + CONTACT_BOTTOM - 0.1,
               max(gate_x) + 0.3, y1 + CONTACT_BOTTOM + CONTACT + 0.1)
        if device.lvt:
            d.rect("lvtn", left - 0.18, y0 - 0.18, right + 0.18, y1 + 0.18)
        if self.taps:
            for side in (-1, 1):
                centre = x_centre + side * (self.diffusion_width / 2 + ISLAND_GAP + TAP_WIDTH / 2)
                d.rect("tap", centre - TAP_WIDTH / 2, y0, centre + TAP_WIDTH / 2, y1)
                d.rect(tap_implant, centre - TAP_WIDTH / 2 - 0.125, y0 - 0.125,
                       centre + TAP_WIDTH / 2 + 0.125, y1 + 0.125)
                strip_low, strip_high = d.contact_column(centre, y0, y1, 0.1)
                d.rect("met1", centre - STRIP / 2, sd_tracks[self.rail] - TRACK / 2,
                       centre + STRIP / 2, strip_high)
                d.square("via1", centre, sd_tracks[self.rail], VIA1)

    def gate(self, d, centre, y0, y1, net, gate_tracks, tied):
        length = self.device.length
        pad = max(length, CONTACT + 0.1)
        d.rect("poly", centre - length / 2, y0 - 0.13, centre + length / 2, y1 + PAD_BOTTOM)
        d.rect("poly", centre - pad / 2, y1 + PAD_BOTTOM, centre + pad / 2, y1 + PAD_TOP)
        contact_y = y1 + CONTACT_BOTTOM + CONTACT / 2
        d.square("licon", centre, contact_y, CONTACT)
        d.rect("li", centre - CONTACT / 2, y1 + PAD_BOTTOM, centre + CONTACT / 2, y1 + PAD_TOP)
        if tied:
            # A dummy's gate joins its left source through li, so the dummy is a
            # device with all terminals on the rail, which LVS drops.
            source = centre - length / 2 - SOURCE_DRAIN / 2
            d.rect("li", source - CONTACT / 2, y1 - 0.2, source + CONTACT / 2, y1 + PAD_TOP)
            d.rect("li", source - CONTACT / 2, y1 + PAD_BOTTOM, centre, y1 + PAD_TOP)
            return
        d.square("mcon", centre, contact_y, CONTACT)
        d.rect("met1", centre - STRIP / 2, contact_y - CONTACT / 2 - 0.06,
               centre + STRIP / 2, gate_tracks[net] + TRACK / 2)
        d.square("via1", centre, gate_tracks[net], VIA1)


def rows_of(devices):
    """Rows of one slice from the bottom, left half mirrored to the right."""
    dummy = lambda rail: [rail, rail, rail]
    quad = devices["M1"]
    quad.split = 2
    for name in ("M5", "M7", "M10"):
        devices[name].split = 4
    devices["M9"].split = 2
    pair = lambda unit_a, unit_b: [unit_a, unit_b]
    rows = [
        Row("quad_bottom", [dummy("vss"),
                            ["vss", "refp", "a_right", "inn", "vss", "inp", "a_left", "refn", "vss"],
                            dummy("vss")], quad, "vss"),
        Row("quad_top", [dummy("vss"),
                         ["vss", "refn", "a_left", "inp", "vss", "inn", "a_right", "refp", "vss"],
                         dummy("vss")], quad, "vss"),
        Row("latch_bottom", [dummy("vss"),
                             ["a_right", "outn", "b_right", "outn", "a_right"],
                             ["a_left", "outp", "b_left", "outp", "a_left"],
                             dummy("vss")], devices["M5"], "vss"),
        Row("latch_top", [dummy("vss"),
                          ["a_left", "outp", "b_left", "outp", "a_left"],
                          ["a_right", "outn", "b_right", "outn", "a_right"],
                          dummy("vss")], devices["M5"], "vss"),
        Row("switch_bottom", [dummy("vss"),
                              ["b_right", "latch", "outp", "latch", "b_right"],
                              ["b_left", "latch", "outn", "latch", "b_left"],
                              dummy("vss")], devices["M7"], "vss"),
        Row("switch_top", [dummy("vss"),
                           ["b_left", "latch", "outn", "latch", "b_left"],
                           ["b_right", "latch", "outp", "latch", "b_right"],
                           dummy("vss")], devices["M7"], "vss"),
        Row("load_bottom", [dummy("vdd"),
                            ["vdd", "outn", "outp", "outn", "vdd", "outp", "outn", "outp", "vdd"],
                            dummy("vdd")], devices["M10"], "vdd"),
        Row("load_top", [dummy("vdd"),
                         ["vdd", "outp", "outn", "outp", "vdd", "outn", "outp", "outn", "vdd"],
                         dummy("vdd")], devices["M10"], "vdd"),
        Row("reset", [dummy("vdd"),
                      ["vdd", "latch", "outn", "latch", "vdd", "latch", "outp", "latch", "vdd"],
                      dummy("vdd")], devices["M9"], "vdd"),
    ]
    return rows


RISERS = {
    "latch": [0.0], "inp": [-0.8], "inn": [0.8], "refn": [-1.6], "refp": [1.6],
    "a_left": [-2.4], "a_right": [2.4], "b_left": [-3.2], "b_right": [3.2],
    "outn": [-4.0], "outp": [4.0], "vdd": [-4.8, 4.8],
}
RAILS = ("vss", "vdd")
MARGIN = 0.2            # track beyond its last via


def segments(pins, shield):
    """Track spans of each net in one channel; a rail is split at the centre."""
    by_net = {}
    for net, x in pins:
        by_net.setdefault(net, []).append(x)
    spans = []
    for net, xs in by_net.items():
        if net == "vss":
            ends = [[-shield], [shield]]
        else:
            ends = [RISERS[net]]
        if net in RAILS:
            left = [x for x in xs if x <= 0] + [e for e in ends[0] if e < 0]
            right = [x for x in xs if x > 0] + [e for e in ends[-1] if e > 0]
            groups = [group for group in (left, right) if len(group) > 1 or
                      (group and group[0] not in (-shield, shield))]
        else:
            groups = [xs + ends[0]]
        for group in groups:
            spans.append((net, min(group) - MARGIN, max(group) + MARGIN))
    return spans


def assign(spans, order):
    """Greedy slots, nets taken in the given order, slot 0 nearest the row."""
    slots = []
    result = {}
    rank = {net: index for index, net in enumerate(order)}
    for net, low, high in sorted(spans, key=lambda span: (rank.get(span[0], len(order)), span[1])):
        for index, slot in enumerate(slots):
            clear = all(other == net or high + 0.14 < other_low or low - 0.14 > other_high
                        for other, other_low, other_high in slot)
            if clear and (net not in result or result[net] == index):
                slot.append((net, low, high))
                result[net] = index
                break
        else:
            if net in result:
                raise SystemExit(f"net {net} split over two slots")
            slots.append([(net, low, high)])
            result[net] = len(slots) - 1
    return result, slots


# Slot order of each channel. Where two mirrored nets cross, the one taken
# first lies nearer the row; the order alternates between the two rows of a
# pair so that each net of the pair sees both positions once.
SOURCE_ORDER = {
    "quad_bottom": ["vss", "a_left", "a_right"],
    "quad_top": ["vss", "a_right", "a_left"],
    "latch_bottom": ["vss", "a_right", "a_left", "b_left", "b_right"],
    "latch_top": ["vss", "a_left", "a_right", "b_right", "b_left"],
    "switch_bottom": ["vss", "b_right", "b_left", "outn", "outp"],
    "switch_top": ["vss", "b_left", "b_right", "outp", "outn"],
    "load_bottom": ["vdd", "outp", "outn"],
    "load_top": ["vdd", "outn", "outp"],
    "reset": ["vdd", "outp", "outn"],
}
GATE_ORDER = {
    "quad_bottom": ["inp", "inn", "refn", "refp"],
    "quad_top": ["inn", "inp", "refp", "refn"],
    "latch_bottom": ["outp", "outn"],
    "latch_top": ["outn", "outp"],
    "switch_bottom": ["latch"],
    "switch_top": ["latch"],
    "load_bottom": ["outn", "outp"],
    "load_top": ["outp", "outn"],
    "reset": ["latch"],
}


class Slice:
    def __init__(self, devices):
        self.devices = devices
        self.rows = rows_of(devices)
        widest = max(row.half_width for row in self.rows)
        self.shield = snap(max(widest, max(x for xs in RISERS.values() for x in xs) + RISER / 2) + 0.8)
        self.plan = []
        for row in self.rows:
            sources, gates = row.pins()
            gates = [(net, x) for net, x in gates if net != row.rail]
            sd_slot, sd_slots = assign(segments(sources, self.shield), SOURCE_ORDER[row.name])
            gate_slot, gate_slots = assign(segments(gates, self.shield), GATE_ORDER[row.name])
            self.plan.append((row, sd_slot, sd_slots, gate_slot, gate_slots))

    def height(self):
        total = 0.0
        for row, sd_slot, sd_slots, gate_slot, gate_slots in self.plan:
            total += len(sd_slots) * SLOT + 0.3 + row.finger_width + FIRST_GATE_TRACK \
                + (len(gate_slots) - 1) * SLOT + SLOT / 2
        return total

    def draw(self, d, x_centre, y_bottom, nets):
        """Draw the rows from y_bottom; nets maps slice nets to bank nets. Returns track y per net."""
        tracks = {}
        y = y_bottom
        for row, sd_slot, sd_slots, gate_slot, gate_slots in self.plan:
            count = len(sd_slots)
            sd_y = {net: y + (count - 1 - slot) * SLOT + SLOT / 2 for net, slot in sd_slot.items()}
            y0 = y + count * SLOT + 0.3
            y1 = y0 + row.finger_width
            gate_y = {net: y1 + FIRST_GATE_TRACK + slot * SLOT for net, slot in gate_slot.items()}
            row.draw(d, x_centre, y0, sd_y, gate_y)
            for slots, track_y in ((sd_slots, sd_y), (gate_slots, gate_y)):
                for slot in slots:
                    for net, low, high in slot:
                        d.rect("met2", x_centre + low, track_y[net] - TRACK / 2,
                               x_centre + high, track_y[net] + TRACK / 2)
                        tracks.setdefault(net, []).append(track_y[net])
            y = y1 + FIRST_GATE_TRACK + (len(gate_slots) - 1) * SLOT + SLOT / 2
            row.top = y
            row.bottom_diffusion = y0
            row.top_diffusion = y1
        self.top = y
        return tracks


def riser(d, x, y_low, y_high, vias):
    d.rect("met3", x - RISER / 2, y_low - VIA2 / 2 - 0.1, x + RISER / 2, y_high + VIA2 / 2 + 0.1)
    for y in vias:
        d.square("via2", x, y, VIA2)


def mim(d, x_centre, y_bottom, width, length, plate_low, plate_high):
    """cap_mim_m3_1 with its capm centred on x_centre; returns the met4 top plate box."""
    x0 = x_centre - width / 2
    x1 = x_centre + width / 2
    y0 = y_bottom + 0.2
    y1 = y0 + length
    d.rect("met3", plate_low, y_bottom, plate_high, y1 + 0.2)
    d.rect("capm", x0, y0, x1, y1)
    d.rect("met4", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    columns = int((width - 0.4 - VIA3) / 0.4 + 1e-9) + 1
    rows = int((length - 0.4 - VIA3) / 0.4 + 1e-9) + 1
    x_first = x_centre - (columns - 1) * 0.2
    y_first = (y0 + y1) / 2 - (rows - 1) * 0.2
    for column in range(columns):
        for row in range(rows):
            d.square("via3", x_first + column * 0.4, y_first + row * 0.4, VIA3)
    return y0, y1


SLICES = [
    ("upper", {"refp": "tap_p", "refn": "tap_n"}),
    ("middle", {"refp": "tap_c", "refn": "tap_c"}),
    ("lower", {"refp": "tap_n", "refn": "tap_p"}),
]
BOTTOM_BUSES = ["inp", "inn", "tap_p", "tap_c", "tap_n", "vss"]
TOP_BUSES = ["latch", "vdd"]
SHIELD = 0.6
# capm.11 keeps unrelated met3 1.34 um from the capacitor
MIM_CLEARANCE = 1.8


def draw_bank(devices, stub=0.0):
    d = Drawing("comparator_bank")
    slice_ = Slice(devices)
    pitch = 2 * slice_.shield
    centres = [(index - 1) * pitch for index in range(len(SLICES))]
    left = centres[0] - slice_.shield
    right = centres[-1] + slice_.shield

    # buses below and above the slices
    bus_y = {net: -(index + 0.5) * SLOT - 0.3 for index, net in enumerate(BOTTOM_BUSES)}
    height = slice_.height()
    bus_y.update({net: height + (index + 0.5) * SLOT + 0.3 for index, net in enumerate(TOP_BUSES)})
    for net, y in bus_y.items():
        d.rect("met2", left - 1.0, y - TRACK / 2, right + 1.0, y + TRACK / 2)
        d.label("met2", net, left - 0.5, y)
    mim_bottom = bus_y[TOP_BUSES[-1]] + SLOT + MIM_CLEARANCE
    capacitor = devices["C1"]

    for (name, references), centre in zip(SLICES, centres):
        tracks = slice_.draw(d, centre, 0.0, references)

        # risers, extended to their bus or load
        for net, xs in RISERS.items():
            ys = sorted(set(tracks[net]))
            bus = references.get(net, net)
            low, high = ys[0], ys[-1]
            if bus in bus_y:
                ys.append(bus_y[bus])
                low, high = min(low, bus_y[bus]), max(high, bus_y[bus])
            if net in ("outp", "outn"):
                high = mim_bottom - MIM_CLEARANCE
            for x in xs:
                riser(d, centre + x, low, high, ys)

        # matched loads, top plate to the output riser through met4
        for net, side in (("outn", -1), ("outp", 1)):
            x = centre + RISERS[net][0]
            plate = (centre + side * slice_.shield, x - side * (capacitor.width / 2 + 0.2))
            y0, y1 = mim(d, x, mim_bottom, capacitor.width, capacitor.length, min(plate), max(plate))
            top = mim_bottom - MIM_CLEARANCE
            d.square("via3", x, top, VIA3)
            d.rect("met4", x - 0.3, top - VIA3 / 2 - 0.1, x + 0.3, y0 + 0.5)
            d.label("met4", f"{net}_{name}", x, (y0 + y1) / 2)
        slice_top = y1 + 0.2

    # shields between and beside the slices
    shield_top = slice_.top
    for index in range(len(SLICES) + 1):
        x = left + index * pitch
        d.rect("met1", x - SHIELD / 2, 0.0, x + SHIELD / 2, shield_top)
        d.rect("met2", x - SHIELD / 2, 0.0, x + SHIELD / 2, shield_top)
        d.rect("met3", x - SHIELD / 2, bus_y["vss"] - TRACK / 2 - 0.1, x + SHIELD / 2, slice_top)
        d.square("via2", x, bus_y["vss"], VIA2)
        y = 0.4
        while y < shield_top - 0.4:
            d.square("via1", x, y, VIA1)
            d.square("via2", x, y, VIA2)
            y += 1.2

    # one n-well under the PMOS rows of all slices
    pmos = [row for row in slice_.rows if row.device.pmos]
    d.rect("nwell", left - 1.0, min(row.bottom_diffusion for row in pmos) - 0.4,
           right + 1.0, max(row.top_diffusion for row in pmos) + 0.4)
    return d


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", default="circuits/lg_comparator.spice")
    parser.add_argument("--output", default="build/gds/comparator_bank.gds")
    arguments = parser.parse_args()
    devices = read_devices(arguments.schematic)
    drawing = draw_bank(devices)
    drawing.save(arguments.output)


if __name__ == "__main__":
    main()
