"""Draw comparator_bank from the device sizes in circuits/lg_comparator.spice."""

import argparse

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
FIRST_GATE_TRACK = 0.9


def snap(value):
    return round(value / GRID) * GRID


class Device:
    """One MOSFET of the schematic, drawn as its fingers."""

    def __init__(self, name, model, finger_width, length, count):
        self.name = name
        self.model = model
        self.finger_width = finger_width
        self.length = length
        self.count = count

    @property
    def width(self):
        return self.finger_width * self.count

    @property
    def lvt(self):
        return self.model.endswith("_lvt")

    @property
    def pmos(self):
        return "pfet" in self.model


def read_devices(path):
    """Devices of the schematic, each from its finger instances XMn_k.

    The schematic is written as the drawn fingers, so every finger of a device must
    have the same model, W and L, and nf=1.
    """
    fingers = {}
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
        if values.get("nf", 1) != 1:
            raise SystemExit(f"{path}: nf must be 1, one instance a finger, in '{line.strip()}'")
        name = fields[0][1:].upper().split("_")[0]
        fingers.setdefault(name, []).append(
            (models[0][len("sky130_fd_pr__"):], values["w"], values["l"]))
    devices = {}
    for name, drawn in fingers.items():
        if len(set(drawn)) != 1:
            raise SystemExit(f"{path}: the fingers of {name} differ in model, W or L")
        model, width, length = drawn[0]
        devices[name] = Device(name, model, width, length, len(drawn))
    needed = [f"M{index}" for index in range(1, 13)] + ["C1", "C2"]
    missing = [name for name in needed if name not in devices]
    if missing:
        raise SystemExit(f"{path}: missing {' '.join(missing)}")
    for group in (("M1", "M2", "M3", "M4"), ("M5", "M6"), ("M7", "M8"),
                  ("M9", "M12"), ("M10", "M11"), ("C1", "C2")):
        sizes = {(devices[name].model, devices[name].finger_width, devices[name].length,
                  devices[name].count) for name in group}
        if len(sizes) != 1:
            raise SystemExit(f"{path}: {' '.join(group)} differ in size or fingers, "
                             "so they cannot be matched")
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
        # centre on the grid first, so a cut keeps its exact size
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.label_index[layer]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def contact_column(self, x, y0, y1, margin):
        """licon, li, mcon and a met1 strip over a diffusion, tap or poly run."""
        count = int((y1 - y0 - 2 * margin - CONTACT) / CONTACT_PITCH + 1e-9) + 1
        if count < 1:
            raise SystemExit(f"no room for a contact between {y0:.3f} and {y1:.3f} um")
        span = (count - 1) * CONTACT_PITCH
        first = snap((y0 + y1) / 2 - span / 2)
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
        self.finger_width = snap(device.finger_width)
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

    def draw(self, drawing, x_centre, y_bottom, source_tracks, gate_tracks):
        device = self.device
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
                    _, strip_high = drawing.contact_column(centre, y0, y1, 0.1)
                    track = source_tracks(net, centre - x_centre)
                    drawing.rect("met1", centre - STRIP / 2, track - TRACK / 2, centre + STRIP / 2, strip_high)
                    drawing.square("via1", centre, track, VIA1)
                    x += SOURCE_DRAIN
                else:
                    centre = x + device.length / 2
                    gate_x.append(centre)
                    self.gate(drawing, centre, y0, y1, net, gate_tracks, centre - x_centre,
                              tied=(net == self.rail and island[index - 1] == self.rail
                                    and island[index + 1] == self.rail))
                    x += device.length
            drawing.rect("diff", island_start, y0, x, y1)
            x += ISLAND_GAP
        left = x_centre - self.diffusion_width / 2
        right = x_centre + self.diffusion_width / 2
        drawing.rect(implant, left - 0.125, y0 - 0.125, right + 0.125, y1 + 0.125)
        drawing.rect("npc", min(gate_x) - 0.3, y1 + CONTACT_BOTTOM - 0.1,
               max(gate_x) + 0.3, y1 + CONTACT_BOTTOM + CONTACT + 0.1)
        if device.lvt:
            drawing.rect("lvtn", left - 0.18, y0 - 0.18, right + 0.18, y1 + 0.18)
        if self.taps:
            for side in (-1, 1):
                centre = x_centre + side * (self.diffusion_width / 2 + ISLAND_GAP + TAP_WIDTH / 2)
                drawing.rect("tap", centre - TAP_WIDTH / 2, y0, centre + TAP_WIDTH / 2, y1)
                drawing.rect(tap_implant, centre - TAP_WIDTH / 2 - 0.125, y0 - 0.125,
                       centre + TAP_WIDTH / 2 + 0.125, y1 + 0.125)
                _, strip_high = drawing.contact_column(centre, y0, y1, 0.1)
                track = source_tracks(self.rail, centre - x_centre)
                drawing.rect("met1", centre - STRIP / 2, track - TRACK / 2, centre + STRIP / 2, strip_high)
                drawing.square("via1", centre, track, VIA1)

    def gate(self, drawing, centre, y0, y1, net, gate_tracks, offset, tied):
        length = self.device.length
        pad = max(length, CONTACT + 0.1)
        drawing.rect("poly", centre - length / 2, y0 - 0.13, centre + length / 2, y1 + PAD_BOTTOM)
        drawing.rect("poly", centre - pad / 2, y1 + PAD_BOTTOM, centre + pad / 2, y1 + PAD_TOP)
        contact_y = y1 + CONTACT_BOTTOM + CONTACT / 2
        drawing.square("licon", centre, contact_y, CONTACT)
        drawing.rect("li", centre - CONTACT / 2, y1 + PAD_BOTTOM, centre + CONTACT / 2, y1 + PAD_TOP)
        if tied:
            # A dummy's gate joins its outer source through li, so the dummy is a
            # device with all terminals on the rail, which LVS drops.
            side = -1 if offset < 0 else 1
            source = centre + side * (length / 2 + SOURCE_DRAIN / 2)
            drawing.rect("li", source - CONTACT / 2, y1 - 0.2, source + CONTACT / 2, y1 + PAD_TOP)
            drawing.rect("li", min(source - CONTACT / 2, centre), y1 + PAD_BOTTOM,
                   max(source + CONTACT / 2, centre), y1 + PAD_TOP)
            return
        drawing.square("mcon", centre, contact_y, CONTACT)
        track = gate_tracks(net, offset)
        drawing.rect("met1", centre - STRIP / 2, contact_y - CONTACT / 2 - 0.06, centre + STRIP / 2, track + TRACK / 2)
        drawing.square("via1", centre, track, VIA1)


def dummy(rail):
    return [rail, rail, rail]


def fingers(outer, gate, inner, count):
    """Pins of one device with count fingers, outer terminal at both ends."""
    pins = [outer]
    for index in range(count):
        pins += [gate, inner if index % 2 == 0 else outer]
    return pins


def chain(*devices):
    """Devices of one island, each sharing its last terminal with the next."""
    pins = list(devices[0])
    for device in devices[1:]:
        if device[0] != pins[-1]:
            raise SystemExit(f"island breaks between {pins[-1]} and {device[0]}")
        pins += device[1:]
    return pins


def rows_of(devices):
    """Rows of one slice from the bottom, each its own mirror image once left and right swap."""
    quad, latch, switch, load, reset = (devices[name] for name in ("M1", "M5", "M7", "M10", "M9"))
    if quad.count != 2:
        raise SystemExit("the quad is drawn as one finger a device in each of two rows")
    for device in (latch, switch, load):
        if device.count % 4:
            raise SystemExit(f"{device.name} needs a multiple of four fingers, an even count in each of two rows")
    m5 = fingers("a_left", "outp", "b_left", latch.count // 2)
    m6 = fingers("a_right", "outn", "b_right", latch.count // 2)
    m7 = fingers("b_left", "latch", "outn", switch.count // 2)
    m8 = fingers("b_right", "latch", "outp", switch.count // 2)
    m10 = fingers("vdd", "outp", "outn", load.count // 2)
    m11 = fingers("vdd", "outn", "outp", load.count // 2)
    return [
        Row("quad_bottom", [dummy("vss"),
                            ["vss", "refp", "a_right", "inn", "vss", "inp", "a_left", "refn", "vss"],
                            dummy("vss")], quad, "vss"),
        Row("quad_top", [dummy("vss"),
                         ["vss", "refn", "a_left", "inp", "vss", "inn", "a_right", "refp", "vss"],
                         dummy("vss")], quad, "vss"),
        Row("latch_bottom", [dummy("vss"), m6, m5, dummy("vss")], latch, "vss"),
        Row("latch_top", [dummy("vss"), m5, m6, dummy("vss")], latch, "vss"),
        Row("switch_bottom", [dummy("vss"), m8, m7, dummy("vss")], switch, "vss"),
        Row("switch_top", [dummy("vss"), m7, m8, dummy("vss")], switch, "vss"),
        Row("load_bottom", [dummy("vdd"), chain(m11, m10), dummy("vdd")], load, "vdd"),
        Row("load_top", [dummy("vdd"), chain(m10, m11), dummy("vdd")], load, "vdd"),
        Row("reset", [dummy("vdd"),
                      chain(fingers("vdd", "latch", "outn", reset.count),
                            fingers("vdd", "latch", "outp", reset.count)),
                      dummy("vdd")], reset, "vdd"),
    ]


MIRROR = {"a_left": "a_right", "b_left": "b_right", "outn": "outp", "inp": "inn", "refn": "refp"}
MIRROR.update({value: key for key, value in list(MIRROR.items())})

# Riser columns of the left half, from the centre out. The right half mirrors
# them with each net swapped for its partner. Nets in one column never share
# a height. The screen is a vss riser between the two outputs' risers, which
# would otherwise couple by several fF along their length.
COLUMNS = [
    ["inp", "b_left"], ["inn", "b_right"], ["refn", "outn"], ["screen"],
    ["refp", "outp"], ["a_left", "latch"], ["a_right", "vdd"],
]
FIRST_COLUMN = 1.3      # clear of the link jumpers on the centre line
JUMP = 0.55
RISERS = {}
for column, nets in enumerate(COLUMNS):
    x = FIRST_COLUMN + column * RISER_PITCH
    if nets == ["screen"]:
        SCREEN = round(x, 3)
        continue
    for net in nets:
        RISERS.setdefault(net, []).append(round(-x, 3))
        RISERS.setdefault(MIRROR.get(net, net), []).append(round(x, 3))

# Each pair of mirrored nets crosses the centre in link channels of two
# tracks above the named rows. One net of the pair jumps the other in met3, so
# every pair gets two links in which the jumping net alternates, stacked so
# that both see the same neighbours.
LINKS = {
    "quad_top": [("a_right", "a_left"), ("a_left", "a_right")],
    "latch_top": [("b_right", "b_left"), ("b_left", "b_right")],
    "switch_top": [("outp", "outn"), ("outn", "outp")],
}
RAILS = ("vss", "vdd")
MARGIN = 0.2            # track beyond its last via


def mirror(net):
    return MIRROR.get(net, net)


def segments(pins, shield):
    """Track spans of one channel, each pin joined to the nearest riser of its net on its side.

    A rail with a pin on the centre line gets one span reaching both sides.
    """
    groups = {}
    for net, x in pins:
        ends = []
        for side in (-1, 1):
            if net in RAILS and abs(x) < 1e-6 or (x < 0) == (side < 0):
                if net == "vss":
                    ends.append(side * shield)
                else:
                    risers = [riser for riser in RISERS[net] if (riser < 0) == (side < 0)]
                    ends.append(min(risers, key=lambda riser: abs(riser - x)))
        groups.setdefault((net, tuple(ends)), []).append(x)
    whole = {net: ends for net, ends in groups if len(ends) == 2}
    merged = {}
    for (net, ends), xs in groups.items():
        merged.setdefault((net, whole.get(net, ends)), []).extend(xs)
    spans = []
    for (net, ends), xs in merged.items():
        xs = sorted(set(xs))
        spans.append((net, round(min(xs + list(ends)) - MARGIN, 3),
                      round(max(xs + list(ends)) + MARGIN, 3), ends))
    return spans


def assign(spans):
    """Slots for mirrored pairs of spans together, slot 0 nearest the row."""
    spans = sorted(spans, key=lambda span: (span[0] not in RAILS, span[0], span[1]))
    slots = []
    placed = {}
    for span in spans:
        if span in placed:
            continue
        net, low, high, ends = span
        partner = (mirror(net), round(-high, 3), round(-low, 3), tuple(sorted(-end for end in ends)))
        if partner not in spans:
            raise SystemExit(f"track of {net} from {low} to {high} um has no mirror image")
        group = [span] if partner == span else [span, partner]
        for index in range(len(slots) + 1):
            if index == len(slots):
                slots.append([])
            if all(high_ + 0.14 < other[1] or low_ - 0.14 > other[2]
                   for _, low_, high_, _ in group for other in slots[index]):
                slots[index].extend(group)
                for member in group:
                    placed[member] = index
                break
    return placed, len(slots)


class Slice:
    def __init__(self, devices):
        self.rows = rows_of(devices)
        widest = max(row.half_width for row in self.rows)
        outermost = max(abs(x) for xs in RISERS.values() for x in xs) + RISER / 2
        self.shield = snap(max(widest, outermost) + 0.8)
        self.plan = []
        for row in self.rows:
            sources, gates = row.pins()
            gates = [(net, x) for net, x in gates if net != row.rail]
            source_slots = assign(segments(sources, self.shield))
            gate_slots = assign(segments(gates, self.shield))
            self.plan.append((row, source_slots, gate_slots))

    def screen_track(self, drawing, x_centre, height):
        drawing.rect("met2", x_centre - self.shield, height - TRACK / 2, x_centre + self.shield, height + TRACK / 2)
        self.vss_tracks.append((-self.shield, self.shield, height))

    def draw(self, drawing, x_centre, y_bottom):
        """Rows, tracks and links from y_bottom. Returns the track heights on each riser."""
        attached = {}
        self.vss_tracks = []
        y = y_bottom
        for row, (source_slot, source_count), (gate_slot, gate_count) in self.plan:
            source_y = {span: y + (source_count - 1 - slot) * SLOT + SLOT / 2
                        for span, slot in source_slot.items()}
            y0 = y + source_count * SLOT + 0.3
            y1 = y0 + row.finger_width
            gate_y = {span: y1 + FIRST_GATE_TRACK + slot * SLOT for span, slot in gate_slot.items()}
            row.draw(drawing, x_centre, y0, nearest(source_y), nearest(gate_y))
            for track_y in (source_y, gate_y):
                for (net, low, high, ends), height in track_y.items():
                    drawing.rect("met2", x_centre + low, height - TRACK / 2, x_centre + high, height + TRACK / 2)
                    if net == "vss":
                        self.vss_tracks.append((low, high, height))
                    for end in ends:
                        attached.setdefault((net, end), []).append(height)
            y = y1 + FIRST_GATE_TRACK + (gate_count - 1) * SLOT + SLOT / 2
            row.bottom_diffusion, row.top_diffusion = y0, y1
            if row.name in LINKS:
                # vss tracks above and below the stack, so both links see the same neighbours
                for index, nets in enumerate(LINKS[row.name]):
                    if index == 0:
                        self.screen_track(drawing, x_centre, y + SLOT / 2)
                        y += SLOT
                    link(drawing, x_centre, y, nets, attached)
                    y += 2.5 * SLOT
                self.screen_track(drawing, x_centre, y)
                y += SLOT / 2
        self.top = y
        return attached


def nearest(track_y):
    """Height of the track that each pin of a row lands on."""
    def lookup(net, x):
        for (name, low, high, ends), height in track_y.items():
            if name == net and low <= x <= high:
                return height
        raise SystemExit(f"no track for {net} at {x:.3f} um")
    return lookup


def link(drawing, x_centre, y, nets, attached):
    """Join the left and right risers of a mirrored pair across the centre.

    The first net runs on the lower track left of the centre and the upper one
    right of it; its partner does the opposite and jumps the first in met3, so
    only the short jumper differs between the two.
    """
    first, second = nets
    lower, upper = y + SLOT / 2, y + 1.5 * SLOT
    first_left = min(RISERS[first])
    first_right = max(RISERS[first])
    second_left = min(RISERS[second])
    second_right = max(RISERS[second])
    jump = JUMP
    # first net, under the jumper
    drawing.rect("met2", x_centre + first_left - MARGIN, lower - TRACK / 2, x_centre + TRACK / 2, lower + TRACK / 2)
    drawing.rect("met2", x_centre - TRACK / 2, lower - TRACK / 2, x_centre + TRACK / 2, upper + TRACK / 2)
    drawing.rect("met2", x_centre - TRACK / 2, upper - TRACK / 2, x_centre + first_right + MARGIN, upper + TRACK / 2)
    # second net, over it in met3
    drawing.rect("met2", x_centre + second_left - MARGIN, upper - TRACK / 2, x_centre - jump + MARGIN, upper + TRACK / 2)
    drawing.rect("met2", x_centre + jump - MARGIN, lower - TRACK / 2, x_centre + second_right + MARGIN, lower + TRACK / 2)
    drawing.square("via2", x_centre - jump, upper, VIA2)
    drawing.square("via2", x_centre + jump, lower, VIA2)
    drawing.rect("met3", x_centre - jump - RISER / 2, upper - RISER / 2, x_centre + jump + RISER / 2, upper + RISER / 2)
    drawing.rect("met3", x_centre + jump - RISER / 2, lower - RISER / 2, x_centre + jump + RISER / 2, upper + RISER / 2)
    attached.setdefault((first, first_left), []).append(lower)
    attached.setdefault((first, first_right), []).append(upper)
    attached.setdefault((second, second_left), []).append(upper)
    attached.setdefault((second, second_right), []).append(lower)


def riser(drawing, x, y_low, y_high, vias):
    drawing.rect("met3", x - RISER / 2, y_low - VIA2 / 2 - 0.1, x + RISER / 2, y_high + VIA2 / 2 + 0.1)
    for y in vias:
        drawing.square("via2", x, y, VIA2)


def mim(drawing, x_centre, y_bottom, width, length, plate_low, plate_high):
    """cap_mim_m3_1 with its capm centred on x_centre; returns the capm's bottom and top."""
    x0 = x_centre - width / 2
    x1 = x_centre + width / 2
    y0 = y_bottom + 0.2
    y1 = y0 + length
    drawing.rect("met3", plate_low, y_bottom, plate_high, y1 + 0.2)
    drawing.rect("capm", x0, y0, x1, y1)
    drawing.rect("met4", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    columns = int((width - 0.4 - VIA3) / 0.4 + 1e-9) + 1
    rows = int((length - 0.4 - VIA3) / 0.4 + 1e-9) + 1
    x_first = x_centre - (columns - 1) * 0.2
    y_first = (y0 + y1) / 2 - (rows - 1) * 0.2
    for column in range(columns):
        for row in range(rows):
            drawing.square("via3", x_first + column * 0.4, y_first + row * 0.4, VIA3)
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


def draw_bank(devices):
    drawing = Drawing("comparator_bank")
    slice_ = Slice(devices)
    pitch = 2 * slice_.shield
    centres = [(index - 1) * pitch for index in range(len(SLICES))]
    left = centres[0] - slice_.shield
    right = centres[-1] + slice_.shield
    capacitor = devices["C1"]

    for (name, references), centre in zip(SLICES, centres):
        attached = slice_.draw(drawing, centre, 0.0)
        if name == SLICES[0][0]:
            bus_y = {net: -(index + 0.5) * SLOT - 0.3 for index, net in enumerate(BOTTOM_BUSES)}
            bus_y.update({net: slice_.top + (index + 0.5) * SLOT + 0.3
                          for index, net in enumerate(TOP_BUSES)})
            mim_bottom = bus_y[TOP_BUSES[-1]] + SLOT + MIM_CLEARANCE

        # risers, extended to their bus or load
        for (net, x), heights in attached.items():
            if net == "vss":
                continue
            heights = sorted(set(heights))
            bus = references.get(net, net)
            if bus in bus_y:
                heights.append(bus_y[bus])
            low, high = min(heights), max(heights)
            if (net, x) in (("outn", min(RISERS["outn"])), ("outp", max(RISERS["outp"]))):
                high = mim_bottom - MIM_CLEARANCE
            riser(drawing, centre + x, low, high, heights)

        # screens between the output risers
        for side in (-1, 1):
            x = side * SCREEN
            heights = [bus_y["vss"]] + [height for low, high, height in slice_.vss_tracks
                                        if low + MARGIN <= x <= high - MARGIN]
            riser(drawing, centre + x, min(heights), mim_bottom - MIM_CLEARANCE, heights)

        # matched loads, top plate to the output riser through met4
        for net, side in (("outn", -1), ("outp", 1)):
            x = min(RISERS[net]) if side < 0 else max(RISERS[net])
            # capm.2b keeps the two bottom plates 1.2 um apart
            middle = side * max(abs(x), capacitor.width / 2 + 1.4)
            if abs(middle - x) > capacitor.width / 2 - 0.4:
                raise SystemExit("the output riser misses its capacitor's top plate")
            plate = (side * slice_.shield, middle - side * (capacitor.width / 2 + 0.2))
            y0, y1 = mim(drawing, centre + middle, mim_bottom, capacitor.width, capacitor.length,
                         centre + min(plate), centre + max(plate))
            top = mim_bottom - MIM_CLEARANCE
            drawing.square("via3", centre + x, top, VIA3)
            drawing.rect("met4", centre + x - 0.3, top - VIA3 / 2 - 0.1, centre + x + 0.3, y0 + 0.5)
            drawing.label("met4", f"{net}_{name}", centre + middle, (y0 + y1) / 2)
        slice_top = y1 + 0.2

    # buses below and above the slices
    for net, y in bus_y.items():
        drawing.rect("met2", left - 1.0, y - TRACK / 2, right + 1.0, y + TRACK / 2)
        drawing.label("met2", net, left - 0.5, y)

    # shields between and beside the slices
    for index in range(len(SLICES) + 1):
        x = left + index * pitch
        drawing.rect("met1", x - SHIELD / 2, 0.0, x + SHIELD / 2, slice_.top)
        drawing.rect("met2", x - SHIELD / 2, 0.0, x + SHIELD / 2, slice_.top)
        drawing.rect("met3", x - SHIELD / 2, bus_y["vss"] - TRACK / 2 - 0.1, x + SHIELD / 2, slice_top)
        drawing.rect("met4", x - SHIELD / 2, mim_bottom - MIM_CLEARANCE, x + SHIELD / 2, slice_top)
        drawing.square("via2", x, bus_y["vss"], VIA2)
        y = 0.4
        while y < slice_.top - 0.4:
            drawing.square("via1", x, y, VIA1)
            drawing.square("via2", x, y, VIA2)
            y += 1.2
        y = mim_bottom - MIM_CLEARANCE + 0.4
        while y < slice_top - 0.4:
            drawing.square("via3", x, y, VIA3)
            y += 1.2

    # one n-well under the PMOS rows of all slices
    pmos = [row for row in slice_.rows if row.device.pmos]
    drawing.rect("nwell", left - 1.0, min(row.bottom_diffusion for row in pmos) - 0.4,
           right + 1.0, max(row.top_diffusion for row in pmos) + 0.4)
    return drawing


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
