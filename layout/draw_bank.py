"""Draw comparator_bank from the fingers written in circuits/lg_comparator.spice."""

import argparse
import itertools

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
STRIP = 0.26            # met1 strap, wide enough to enclose via1
TRACK = 0.32            # met2 track, encloses via1 by 0.085 across
SLOT = 0.6              # track pitch in a channel
RISER = 0.4             # met3 riser
VIA1 = 0.15
MCONS = 2               # mcons on each contact column, at the strap's end
VIA2 = 0.2
VIA3 = 0.2
MARGIN = 0.2            # track beyond its last via
# met1 straps closer than this in x must not overlap in y
STRAP_CLEARANCE = STRIP + 0.14

# gate contact beside the diffusion
PAD_BOTTOM = 0.30       # poly pad, from the diffusion edge
CONTACT_BOTTOM = 0.38   # licon on poly, 0.19 um rule doubled
PAD_TOP = 0.63
# first track centre from a diffusion edge
GATE_SIDE = 0.9
STRAP_SIDE = 0.6


def snap(value):
    return round(value / GRID) * GRID


class Device:
    """One MOSFET or MIM of the schematic, with the finger instances that write it."""

    def __init__(self, name, model, finger_width, length, instances):
        self.name = name
        self.model = model
        self.finger_width = finger_width
        self.length = length
        self.instances = instances

    @property
    def count(self):
        return len(self.instances)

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
                try:
                    values[key.lower()] = float(value)
                except ValueError:
                    raise SystemExit(f"{path}: unreadable {key} in '{line.strip()}'") from None
        if values.get("nf", 1) != 1:
            raise SystemExit(f"{path}: nf must be 1, one instance a finger, in '{line.strip()}'")
        name = fields[0][1:].upper().split("_")[0]
        nodes = fields[1:fields.index(models[0])]
        instance = {"name": fields[0], "nodes": nodes, "values": values}
        fingers.setdefault(name, []).append((models[0][len("sky130_fd_pr__"):], values["w"], values["l"],
                                             instance))
    devices = {}
    for name, drawn in fingers.items():
        if len({finger[:3] for finger in drawn}) != 1:
            raise SystemExit(f"{path}: the fingers of {name} differ in model, W or L")
        model, width, length, _ = drawn[0]
        devices[name] = Device(name, model, width, length, [finger[3] for finger in drawn])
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
        self.landings = {}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        # centre on the grid first, so a cut keeps its exact size
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.label_index[layer]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def contact_column(self, x, y0, y1, margin, strap_low):
        """licon and li along a diffusion or tap; returns the met1 span its mcons need.

        Only the mcons nearest the strap's end are drawn, so the met1 strap stops
        there instead of running beside the gates over the whole finger, where it
        coupled each drain to its neighbouring gates.
        """
        count = int((y1 - y0 - 2 * margin - CONTACT) / CONTACT_PITCH + 1e-9) + 1
        if count < 1:
            raise SystemExit(f"no room for a contact between {y0:.3f} and {y1:.3f} um")
        span = (count - 1) * CONTACT_PITCH
        first = snap((y0 + y1) / 2 - span / 2)
        heights = [first + index * CONTACT_PITCH for index in range(count)]
        for y in heights:
            self.square("licon", x, y, CONTACT)
        self.rect("li", x - CONTACT / 2, first - CONTACT / 2 - 0.08,
                  x + CONTACT / 2, first + span + CONTACT / 2 + 0.08)
        chosen = heights[:MCONS] if strap_low else heights[-MCONS:]
        for y in chosen:
            self.square("mcon", x, y, CONTACT)
        return min(chosen) - CONTACT / 2 - 0.06, max(chosen) + CONTACT / 2 + 0.06

    def strap(self, x, low, high, track):
        """met1 from a contact span to a track, and the via1 on the track.

        Straps from the rows above and below that land on one track close together
        share one via and are bridged in met1.
        """
        self.rect("met1", x - STRIP / 2, min(low, track - TRACK / 2), x + STRIP / 2, max(high, track + TRACK / 2))
        landings = self.landings.setdefault(round(track, 3), [])
        for other in landings:
            if abs(other - x) < STRAP_CLEARANCE:
                self.rect("met1", min(x, other) - STRIP / 2, track - TRACK / 2,
                          max(x, other) + STRIP / 2, track + TRACK / 2)
                return
        landings.append(x)
        self.square("via1", x, track, VIA1)

    def save(self, path):
        self.layout.write(path)


class Island:
    """Fingers in one diffusion: nets of the sources and drains between gates, gate nets and owners."""

    def __init__(self, nets, owners):
        if len(nets) != 2 * len(owners) + 1:
            raise SystemExit("an island needs one more source or drain than gates")
        self.nets = list(nets)
        self.owners = list(owners)

    def __add__(self, other):
        if self.nets[-1] != other.nets[0]:
            raise SystemExit(f"island breaks between {self.nets[-1]} and {other.nets[0]}")
        return Island(self.nets + other.nets[1:], self.owners + other.owners)

    def reversed(self):
        return Island(self.nets[::-1], self.owners[::-1])


def fingers(owner, outer, gate, inner, count):
    """count fingers of one device, outer terminal at both ends when count is even."""
    nets = [outer]
    for index in range(count):
        nets += [gate, inner if index % 2 == 0 else outer]
    return Island(nets, [owner] * count)


def dummy(rail):
    return Island([rail, rail, rail], [None])


class Row:
    """One row of islands, centred on the slice's centre line.

    Gates are contacted on one side of the diffusion and sources and drains strapped
    on the other; flip puts the gates below.
    """

    def __init__(self, name, islands, device, rail, flip=False):
        self.name = name
        self.islands = islands
        self.device = device
        self.rail = rail
        self.flip = flip
        self.finger_width = snap(device.finger_width)
        self.pitch = device.length + SOURCE_DRAIN
        widths = [len(island.owners) * self.pitch + SOURCE_DRAIN for island in islands]
        self.diffusion_width = sum(widths) + ISLAND_GAP * (len(islands) - 1)
        self.tap_x = self.diffusion_width / 2 + ISLAND_GAP + TAP_WIDTH / 2
        self.half_width = self.tap_x + TAP_WIDTH / 2

    def elements(self):
        """Each source, drain and gate as (kind, net, x, island, index), x from the centre line."""
        items = []
        x = -self.diffusion_width / 2
        for island in self.islands:
            for index, net in enumerate(island.nets):
                if index % 2 == 0:
                    items.append(("diffusion", net, x + SOURCE_DRAIN / 2, island, index))
                    x += SOURCE_DRAIN
                else:
                    items.append(("gate", net, x + self.device.length / 2, island, index))
                    x += self.device.length
            x += ISLAND_GAP
        return items

    def centroid(self, owner):
        xs = [x for kind, net, x, island, index in self.elements()
              if kind == "gate" and island.owners[index // 2] == owner]
        return sum(xs) / len(xs)

    def tied(self, island, index):
        return island.owners[index // 2] is None

    def strap_pins(self):
        """Nets and x of the sources, drains and taps."""
        pins = [(net, x) for kind, net, x, _, _ in self.elements() if kind == "diffusion"]
        return [(self.rail, -self.tap_x)] + pins + [(self.rail, self.tap_x)]

    def gate_pins(self):
        return [(net, x) for kind, net, x, island, index in self.elements()
                if kind == "gate" and not self.tied(island, index)]

    def junctions(self):
        """(owner, drain side, source side) of every drawn finger, each side as (net, area, perimeter)."""
        width = self.finger_width
        result = []
        for island in self.islands:
            last = len(island.nets) - 1
            for gate, owner in enumerate(island.owners):
                if owner is None:
                    continue
                sides = []
                for index in (2 * gate, 2 * gate + 2):
                    if 0 < index < last:
                        sides.append((island.nets[index], width * SOURCE_DRAIN / 2, width + SOURCE_DRAIN))
                    else:
                        sides.append((island.nets[index], width * SOURCE_DRAIN, 2 * (width + SOURCE_DRAIN)))
                result.append((owner, sides[0], sides[1]))
        return result

    def draw(self, drawing, x_centre, y0, strap_track, gate_track):
        device = self.device
        y1 = y0 + self.finger_width
        self.bottom, self.top = y0, y1
        implant = "psdm" if device.pmos else "nsdm"
        tap_implant = "nsdm" if device.pmos else "psdm"
        gate_x = []
        island_start = None
        for kind, net, x, island, index in self.elements():
            if index == 0:
                island_start = x - SOURCE_DRAIN / 2
            if kind == "diffusion":
                low, high = drawing.contact_column(x_centre + x, y0, y1, 0.1, not self.flip)
                drawing.strap(x_centre + x, low, high, strap_track(net, x))
                if index == len(island.nets) - 1:
                    drawing.rect("diff", x_centre + island_start, y0, x_centre + x + SOURCE_DRAIN / 2, y1)
            else:
                gate_x.append(x_centre + x)
                self.gate(drawing, x_centre + x, y0, y1, net, x, gate_track, self.tied(island, index))
        left = x_centre - self.diffusion_width / 2
        right = x_centre + self.diffusion_width / 2
        drawing.rect(implant, left - 0.125, y0 - 0.125, right + 0.125, y1 + 0.125)
        if self.flip:
            drawing.rect("npc", min(gate_x) - 0.3, y0 - CONTACT_BOTTOM - CONTACT - 0.1,
                         max(gate_x) + 0.3, y0 - CONTACT_BOTTOM + 0.1)
        else:
            drawing.rect("npc", min(gate_x) - 0.3, y1 + CONTACT_BOTTOM - 0.1,
                         max(gate_x) + 0.3, y1 + CONTACT_BOTTOM + CONTACT + 0.1)
        if device.lvt:
            drawing.rect("lvtn", left - 0.18, y0 - 0.18, right + 0.18, y1 + 0.18)
        for side in (-1, 1):
            centre = x_centre + side * self.tap_x
            drawing.rect("tap", centre - TAP_WIDTH / 2, y0, centre + TAP_WIDTH / 2, y1)
            drawing.rect(tap_implant, centre - TAP_WIDTH / 2 - 0.125, y0 - 0.125,
                         centre + TAP_WIDTH / 2 + 0.125, y1 + 0.125)
            low, high = drawing.contact_column(centre, y0, y1, 0.1, not self.flip)
            drawing.strap(centre, low, high, strap_track(self.rail, side * self.tap_x))

    def gate(self, drawing, centre, y0, y1, net, offset, gate_track, tied):
        length = self.device.length
        pad = max(length, CONTACT + 0.1)
        # the gate side, measured away from the diffusion
        direction = -1 if self.flip else 1
        edge = y0 if self.flip else y1
        drawing.rect("poly", centre - length / 2, y0 - (PAD_BOTTOM if self.flip else 0.13),
                     centre + length / 2, y1 + (0.13 if self.flip else PAD_BOTTOM))
        drawing.rect("poly", centre - pad / 2, edge + direction * PAD_BOTTOM,
                     centre + pad / 2, edge + direction * PAD_TOP)
        contact_y = edge + direction * (CONTACT_BOTTOM + CONTACT / 2)
        drawing.square("licon", centre, contact_y, CONTACT)
        drawing.rect("li", centre - CONTACT / 2, edge + direction * PAD_BOTTOM,
                     centre + CONTACT / 2, edge + direction * PAD_TOP)
        if tied:
            # A dummy's gate joins its outer source through li, so the dummy is a
            # device with all terminals on the rail, which LVS drops.
            side = -1 if offset < 0 else 1
            source = centre + side * (length / 2 + SOURCE_DRAIN / 2)
            drawing.rect("li", source - CONTACT / 2, edge - direction * 0.2,
                         source + CONTACT / 2, edge + direction * PAD_TOP)
            drawing.rect("li", min(source - CONTACT / 2, centre), edge + direction * PAD_BOTTOM,
                         max(source + CONTACT / 2, centre), edge + direction * PAD_TOP)
            return
        drawing.square("mcon", centre, contact_y, CONTACT)
        near = contact_y - direction * (CONTACT / 2 + 0.06)
        drawing.strap(centre, min(near, contact_y), max(near, contact_y), gate_track(net, offset))


def centred_pairs(first, second, shared, other, gate_first, gate_second):
    """Four fingers of each of two devices in one row, mirrored and with one centroid.

    From the left the devices stand first, second, second, first, then second, first,
    first, second: the right half is the left one mirrored with the devices swapped,
    and both centroids fall on the centre line. Two fingers of a device that stand
    together share their shared terminal, and single fingers keep that terminal
    towards their neighbour pair.
    """
    nets = {first: (shared[0], gate_first, other[0]), second: (shared[1], gate_second, other[1])}

    def single(owner, shared_right):
        shared_net, gate, other_net = nets[owner]
        island = Island([other_net, gate, shared_net], [owner])
        return island if shared_right else island.reversed()

    def pair(owner):
        shared_net, gate, other_net = nets[owner]
        return Island([other_net, gate, shared_net, gate, other_net], [owner, owner])

    return [single(first, True), pair(second), single(first, False),
            single(second, True), pair(first), single(second, False)]


MIRROR = {"a_left": "a_right", "b_left": "b_right", "outn": "outp", "inp": "inn", "refn": "refp"}
MIRROR.update({value: key for key, value in list(MIRROR.items())})
# side of each paired net's riser and load
OWN_SIDE = {"a_left": -1, "b_left": -1, "outn": -1, "inp": -1, "refn": -1,
            "a_right": 1, "b_right": 1, "outp": 1, "inn": 1, "refp": 1}
# Riser distance from the centre line. Inputs and outputs share the innermost
# column at heights that never meet; outputs keep it so that each load stays
# capm.11 clear of its riser.
RISER_X = {"outn": 1.35, "inp": 1.35, "refn": 2.15, "a_left": 2.95, "b_left": 3.75}
RISER_X.update({MIRROR[net]: x for net, x in list(RISER_X.items())})
# A common centroid puts pins of each net of these pairs on both sides of the centre
# line. No met2 track crosses it: each net has a second riser on the far side, and a
# met4 bar over a row joins its two risers. The two bars of a pair are mirror images
# at different heights, so only the heights differ between the sides, where a met2
# crossing left one net over the other.
FAR_RISER_X = {"outn": 2.95, "b_left": 4.55, "a_left": 5.35}
FAR_RISER_X.update({MIRROR[net]: x for net, x in list(FAR_RISER_X.items())})
# the row under the bars that serve each channel's far risers, and the net whose bar
# lies lower there
BARS = {
    ("a_left", "a_right"): {"node_a": ("quad_top", "a_left"), "inputs": ("quad_top", "a_left")},
    ("b_left", "b_right"): {"inputs": ("latch", "b_left"), "outputs": ("latch", "b_left")},
    ("outn", "outp"): {"outputs": ("switch", "outn"), "loads": ("load_top", "outn")},
}
BAR_WIDTH = 0.4
BAR_PITCH = 1.0
# Bars of different pairs couple across several microns of open met4, the higher bar
# of one pair more to the lower bar of the next, which moved the threshold by 3.3 mV
# when one pair's bars changed places. A vss guard of met4 below and above each pair
# ends that coupling.
GUARD_DISTANCE = 1.6
GUARD_BEYOND = 0.65     # past the outermost riser

RAILS = ("vss", "vdd")
BOTTOM_BUSES = ["inp", "inn", "refp", "refn", "vss"]
# Each slice has its own reference buses, under its quad only, so that a trim can
# move one slice's references alone. Their ports are named refp_upper and so on.
SLICE_BUSES = ("refp", "refn")


def mirror(net):
    return MIRROR.get(net, net)


def pair_of(net):
    return tuple(sorted((net, mirror(net)), key=lambda member: OWN_SIDE[member]))


def bar_row(net, channel):
    """Row of the bar that joins a net's far riser in channel, or None."""
    return BARS.get(pair_of(net), {}).get(channel, (None, None))[0]


def riser_positions(net, channel):
    """x of each riser of a net in channel, own side first."""
    positions = [OWN_SIDE[net] * RISER_X[net]]
    if bar_row(net, channel) is not None:
        positions.append(-OWN_SIDE[net] * FAR_RISER_X[net])
    return positions


def rows_of(devices):
    """Rows of one slice from the bottom."""
    quad, latch, switch, load, reset = (devices[name] for name in ("M1", "M5", "M7", "M10", "M9"))
    if quad.count != 2:
        raise SystemExit("the quad is drawn as one finger a device in each of two rows")
    for device in (latch, switch):
        if device.count != 4:
            raise SystemExit(f"{device.name} is drawn as four fingers in one row")
    if load.count % 4:
        raise SystemExit(f"{load.name} needs a multiple of four fingers, an even count in each of two rows")
    m10 = fingers("M10", "vdd", "outp", "outn", load.count // 2)
    m11 = fingers("M11", "vdd", "outn", "outp", load.count // 2)
    quad_bottom = Island(["vss", "refp", "a_right", "inn", "vss", "inp", "a_left", "refn", "vss"],
                         ["M4", "M3", "M2", "M1"])
    quad_top = Island(["vss", "refn", "a_left", "inp", "vss", "inn", "a_right", "refp", "vss"],
                      ["M1", "M2", "M3", "M4"])
    latch_row = centred_pairs("M5", "M6", ("b_left", "b_right"), ("a_left", "a_right"), "outp", "outn")
    # M8 stands where M5 does in the row below, so that the straps of one output meet
    switch_row = centred_pairs("M8", "M7", ("outp", "outn"), ("b_right", "b_left"), "latch", "latch")
    reset_row = (fingers("M9", "vdd", "latch", "outn", reset.count)
                 + fingers("M12", "vdd", "latch", "outp", reset.count))
    rows = [
        Row("quad_bottom", [dummy("vss"), quad_bottom, dummy("vss")], quad, "vss", flip=True),
        Row("quad_top", [dummy("vss"), quad_top, dummy("vss")], quad, "vss"),
        Row("latch", [dummy("vss")] + latch_row + [dummy("vss")], latch, "vss"),
        Row("switch", [dummy("vss")] + switch_row + [dummy("vss")], switch, "vss"),
        Row("reset", [dummy("vdd"), reset_row, dummy("vdd")], reset, "vdd", flip=True),
        Row("load_bottom", [dummy("vdd"), m10 + m11, dummy("vdd")], load, "vdd"),
        Row("load_top", [dummy("vdd"), m11 + m10, dummy("vdd")], load, "vdd"),
    ]
    for row in rows[2:4]:
        for owner in {owner for island in row.islands for owner in island.owners if owner}:
            if abs(row.centroid(owner)) > 1e-6:
                raise SystemExit(f"{owner} is off the centre line by {row.centroid(owner):.4f} um in {row.name}")
    return rows


def drawn_junctions(rows):
    """Per device, the sorted (AD, PD, AS, PS) of its drawn fingers, drain and source by net."""
    found = {}
    for row in rows:
        for owner, first, second in row.junctions():
            found.setdefault(owner, []).append((first, second))
    return found


def check_junctions(devices, rows):
    """Refuse a schematic whose AD, AS, PD or PS differ from the drawn sources and drains."""
    drawn = drawn_junctions(rows)
    problems = []
    for name, sides in sorted(drawn.items()):
        device = devices[name]
        expected = []
        for first, second in sides:
            drain_net = device.instances[0]["nodes"][0]
            drain, source = (first, second) if first[0] == drain_net else (second, first)
            expected.append(tuple(round(value, 6) for value in (drain[1], drain[2], source[1], source[2])))
        written = []
        for instance in device.instances:
            values = instance["values"]
            missing = [key for key in ("ad", "pd", "as", "ps") if key not in values]
            if missing:
                raise SystemExit(f"{instance['name']} has no {' '.join(missing).upper()}, "
                                 "which the drawing fixes")
            written.append(tuple(round(values[key], 6) for key in ("ad", "pd", "as", "ps")))
        if sorted(expected) != sorted(written):
            drawn_text = ", ".join("AD={} PD={} AS={} PS={}".format(*junction) for junction in sorted(expected))
            problems.append(f"{name} is drawn as {drawn_text}")
    if problems:
        raise SystemExit("the schematic's junctions differ from the drawing: " + "; ".join(problems))


class Group:
    """Tracks of a channel that take one or two adjacent slots."""

    def __init__(self, name, slots, tracks):
        self.name = name
        self.slots = slots
        self.tracks = tracks        # (net, low, high, slot offset, reaches) with reaches the riser x


class Channel:
    def __init__(self, name, below, above, buses=(), screen=False):
        self.name = name
        self.screen = screen        # a vss track for the screen between the output risers
        self.below = below          # (row, side) or None, side "strap" or "gate"
        self.above = above
        self.buses = list(buses)

    def pins(self):
        """(net, x, from below) of every strap that lands in the channel."""
        pins = []
        for neighbour, from_below in ((self.below, True), (self.above, False)):
            if neighbour is None:
                continue
            row, side = neighbour
            chosen = row.strap_pins() if side == "strap" else row.gate_pins()
            pins += [(net, round(x, 4), from_below) for net, x in chosen]
        return pins


def span(xs):
    return round(min(xs) - MARGIN, 4), round(max(xs) + MARGIN, 4)


def groups_of(channel, pins, risers, shield, split_rails, far_low):
    """Track groups of one channel."""
    nets = {}
    for net, x, from_below in pins:
        nets.setdefault(net, []).append((x, from_below))
    groups = []
    if channel.screen:
        groups.append(Group("screen", 1, [("vss", -shield, shield, 0, None)]))
    done = set()
    for net in sorted(nets):
        if net in done:
            continue
        if net in channel.buses or net in RAILS:
            sources = [True, False] if split_rails and len({b for _, b in nets[net]}) == 2 else [None]
            for source in sources:
                # vss reaches the shields; bank buses are drawn through the whole bank
                groups.append(Group(f"{net}:{source}", 1, [(net, -shield, shield, 0, None)]))
                groups[-1].source = source
            done.add(net)
            continue
        partner = mirror(net)
        if partner not in nets or partner == net or net not in OWN_SIDE:
            raise SystemExit(f"{channel.name}: {net} has no mirrored partner in the channel")
        done.update((net, partner))
        left_net = net if OWN_SIDE[net] < 0 else partner
        right_net = partner if left_net == net else net
        far = [x for x, _ in nets[left_net] if x > 0] + [x for x, _ in nets[right_net] if x < 0]
        if bar_row(left_net, channel.name) is not None:
            groups.append(sided_group(left_net, right_net, nets, channel.name, far_low))
        elif far:
            raise SystemExit(f"{channel.name}: {left_net} and {right_net} have pins across the centre line "
                             "and no far riser")
        else:
            tracks = []
            for member in (left_net, right_net):
                xs = [x for x, _ in nets[member]]
                reach = risers.get(member)
                tracks.append((member, *span(xs + ([reach] if reach is not None else [])), 0, reach))
            groups.append(Group(left_net, 1, tracks))
    return groups


def sided_group(left_net, right_net, nets, channel, far_low):
    """Two slots in which each net runs on each side to its riser there, without crossing.

    The tracks to the far risers take the lower slot with far_low.
    """
    tracks = []
    for net in (left_net, right_net):
        for reach in riser_positions(net, channel):
            xs = [x for x, _ in nets[net] if (x < 0) == (reach < 0)] + [reach]
            slot = int(((reach < 0) == (OWN_SIDE[net] < 0)) == far_low)
            tracks.append((net, *span(xs), slot, reach))
    return Group(f"{left_net}|{right_net}", 2, tracks)


def slot_of(group, net, x, from_below):
    """Slot offset in the group that a pin of net at x lands on, or None."""
    if getattr(group, "source", None) is not None and group.source != from_below:
        return None
    for name, low, high, offset, _ in group.tracks:
        if name == net and low <= x <= high:
            return offset
    return None


def order_groups(channel, groups, pins):
    """The first order of groups in which no strap from below meets one from above."""
    def placement(order):
        slots = {}
        base = 0
        for group in order:
            for net, x, from_below in pins:
                offset = slot_of(group, net, x, from_below)
                if offset is not None and (net, x, from_below) not in slots:
                    slots[(net, x, from_below)] = base + offset
            base += group.slots
        return slots

    def valid(order):
        slots = placement(order)
        if len(slots) != len(pins):
            return False
        lower = [(net, x, slots[(net, x, True)]) for net, x, from_below in pins if from_below]
        upper = [(net, x, slots[(net, x, False)]) for net, x, from_below in pins if not from_below]
        for net, x, slot in lower:
            for other, other_x, other_slot in upper:
                if net != other and abs(x - other_x) < STRAP_CLEARANCE and slot >= other_slot:
                    return False
                # one net's straps that overlap from both sides must land on one track
                if net == other and abs(x - other_x) < STRAP_CLEARANCE and slot > other_slot:
                    return False
        return True

    def rank(group):
        # straps from below only first, from above only last
        sides = {from_below for net, x, from_below in pins
                 if slot_of(group, net, x, from_below) is not None}
        return 0 if sides == {True} else 2 if sides == {False} else 1

    first = sorted(groups, key=lambda group: (rank(group), group.name))
    for spacers in range(3):
        candidates = first + [Group(f"spacer{index}", 1, []) for index in range(spacers)]
        for order in itertools.permutations(candidates):
            if valid(order):
                return list(order), placement(order)
    return None, None


class Slice:
    def __init__(self, devices):
        self.rows = rows_of(devices)
        quad_bottom, quad_top, latch, switch, reset, load_bottom, load_top = self.rows
        self.channels = [
            Channel("buses", None, (quad_bottom, "gate")),
            Channel("node_a", (quad_bottom, "strap"), (quad_top, "strap")),
            Channel("inputs", (quad_top, "gate"), (latch, "strap")),
            Channel("outputs", (latch, "gate"), (switch, "strap")),
            Channel("latch", (switch, "gate"), (reset, "gate"), buses=["latch"], screen=True),
            Channel("drains", (reset, "strap"), (load_bottom, "strap"), buses=["vdd"]),
            Channel("loads", (load_bottom, "gate"), (load_top, "strap"), buses=["vdd"]),
            Channel("top", (load_top, "gate"), None),
        ]
        widest = max(row.half_width for row in self.rows)
        capacitor = devices["C1"]
        self.capacitor_x = self.load_inner(capacitor)
        outermost = max(max(FAR_RISER_X.values()) + RISER / 2, self.capacitor_x + capacitor.width + 0.14)
        self.shield = snap(max(widest, outermost) + 0.8)
        risers = {net: OWN_SIDE[net] * x for net, x in RISER_X.items()}
        self.plan = []
        for channel in self.channels:
            if channel.name == "buses":
                self.plan.append((channel, None, None))
                continue
            pins = channel.pins()
            for split, far_low in itertools.product((False, True), (False, True)):
                groups = groups_of(channel, pins, risers, self.shield, split, far_low)
                order, slots = order_groups(channel, groups, pins)
                if order is not None:
                    break
            if order is None:
                raise SystemExit(f"{channel.name}: no order of tracks keeps the straps apart")
            self.plan.append((channel, order, slots))

    @staticmethod
    def load_inner(capacitor):
        # capm.11 and capm.2b_a keep unrelated met3 1.34 um from the capacitor
        return snap(RISER_X["outp"] + RISER / 2 + 1.4)


def riser(drawing, x, y_low, y_high, vias):
    drawing.rect("met3", x - RISER / 2, y_low - VIA2 / 2 - 0.1, x + RISER / 2, y_high + VIA2 / 2 + 0.1)
    for y in vias:
        drawing.square("via2", x, y, VIA2)


def mim(drawing, x0, y0, width, length, plate):
    """cap_mim_m3_1 with its capm from (x0, y0); plate is the met3 bottom plate's x span."""
    x1 = x0 + width
    y1 = y0 + length
    drawing.rect("met3", plate[0], y0 - 0.3, plate[1], y1 + 0.3)
    drawing.rect("capm", x0, y0, x1, y1)
    drawing.rect("met4", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    columns = int((width - 0.4 - VIA3) / 0.4 + 1e-9) + 1
    rows = int((length - 0.4 - VIA3) / 0.4 + 1e-9) + 1
    x_first = (x0 + x1) / 2 - (columns - 1) * 0.2
    y_first = (y0 + y1) / 2 - (rows - 1) * 0.2
    for column in range(columns):
        for row in range(rows):
            drawing.square("via3", x_first + column * 0.4, y_first + row * 0.4, VIA3)


SLICES = ["upper", "middle", "lower"]
SHIELD = 0.6


def layout_slice(slice_):
    """Heights of every track and row, the same in each slice."""
    y = 0.0
    bus_y = {}
    for index, net in enumerate(reversed(BOTTOM_BUSES)):
        bus_y[net] = y + SLOT / 2 + index * SLOT
    y = bus_y[BOTTOM_BUSES[0]]
    tracks = {}
    rows = {}
    previous_side = "gate"
    for channel, order, slots in slice_.plan[1:]:
        row, side = channel.below
        if row.name not in rows:
            bottom = y + (GATE_SIDE if previous_side == "gate" else STRAP_SIDE)
            rows[row.name] = bottom
        top_of_row = rows[row.name] + row.finger_width
        first = top_of_row + (GATE_SIDE if side == "gate" else STRAP_SIDE)
        base = first
        heights = {}
        for group in order:
            heights[group.name] = [base + offset * SLOT for offset in range(group.slots)]
            base += group.slots * SLOT
        tracks[channel.name] = (heights, {pin: first + slot * SLOT for pin, slot in slots.items()})
        y = base - SLOT
        if channel.above is not None:
            previous_side = channel.above[1]
    return bus_y, rows, tracks, y + SLOT / 2


def draw_bank(devices):
    drawing = Drawing("comparator_bank")
    slice_ = Slice(devices)
    check_junctions(devices, slice_.rows)
    bus_y, row_y, tracks, top = layout_slice(slice_)
    pitch = 2 * slice_.shield
    centres = [(index - 1) * pitch for index in range(len(SLICES))]
    left = centres[0] - slice_.shield
    right = centres[-1] + slice_.shield
    capacitor = devices["C1"]
    reset, load_bottom = slice_.rows[4], slice_.rows[5]
    load_y = snap((row_y[reset.name] + row_y[load_bottom.name] + load_bottom.finger_width) / 2
                  - capacitor.length / 2)
    bank_tracks = []

    for name, centre in zip(SLICES, centres):
        attached = {}
        # rows, each strap finding its track by net and x
        for channel, order, slots in slice_.plan[1:]:
            heights, pin_y = tracks[channel.name]
            for group in order:
                for net, low, high, offset, reach in group.tracks:
                    height = heights[group.name][offset]
                    if net in channel.buses:
                        bank_tracks.append((net, height))
                        continue
                    drawing.rect("met2", centre + low, height - TRACK / 2, centre + high, height + TRACK / 2)
                    if reach is not None:
                        own = (reach < 0) == (OWN_SIDE[net] < 0)
                        segment = None if own else bar_row(net, channel.name)
                        attached.setdefault((net, reach, segment), []).append(height)
        for row in slice_.rows:
            strap_channel, gate_channel = None, None
            for channel, _, _ in slice_.plan[1:]:
                for neighbour in (channel.below, channel.above):
                    if neighbour is not None and neighbour[0] is row:
                        if neighbour[1] == "strap":
                            strap_channel = channel.name
                        else:
                            gate_channel = channel.name

            def lookup(channel_name, from_below):
                def find(net, x):
                    pin_y = tracks[channel_name][1]
                    key = (net, round(x, 4), from_below)
                    if key not in pin_y:
                        raise SystemExit(f"no track for {net} at {x:.3f} um in {channel_name}")
                    return pin_y[key]
                return find

            def bus_lookup(net, x):
                return bus_y[net]

            strap_from_below = row.flip
            strap_track = lookup(strap_channel, strap_from_below)
            if gate_channel is None:
                gate_track = bus_lookup
            else:
                gate_track = lookup(gate_channel, not strap_from_below)
            row.draw(drawing, centre, row_y[row.name], strap_track, gate_track)

        # bars over their rows, a pair's two mirrored about the row's middle
        bars = {}
        for (net, x, segment) in attached:
            if segment is not None:
                pair = pair_of(net)
                row = next(row for row in slice_.rows if row.name == segment)
                lower = next(low_net for row_name, low_net in BARS[pair].values() if row_name == segment)
                middle = row_y[segment] + row.finger_width / 2
                y = snap(middle + (-1 if net == lower else 1) * BAR_PITCH / 2)
                bars[(net, segment)] = y
                own_x = OWN_SIDE[net] * RISER_X[net]
                drawing.rect("met4", centre + min(own_x, x) - BAR_WIDTH / 2, y - BAR_WIDTH / 2,
                             centre + max(own_x, x) + BAR_WIDTH / 2, y + BAR_WIDTH / 2)
                for end in (own_x, x):
                    drawing.square("via3", centre + end, y, VIA3)

        # risers, each of a pair reaching both bars of a row alike
        for (net, x, segment), heights in attached.items():
            heights = sorted(set(heights))
            pair = pair_of(net)
            reaches = [y for (bar_net, bar_row_name), y in bars.items()
                       if pair_of(bar_net) == pair and segment in (None, bar_row_name)]
            low, high = min(heights + reaches), max(heights + reaches)
            if net in ("inp", "inn", "refp", "refn"):
                bus = bus_y[net]
                heights.append(bus)
                low = bus
            riser(drawing, centre + x, low, high, heights)

        # vss screen between the output risers
        outputs = [y for (net, x, segment), heights in attached.items()
                   if net == "outn" and segment is None for y in heights]
        screen = (min(outputs), max(outputs))
        riser(drawing, centre, *screen, [tracks["latch"][0]["screen"][0]])

        # vss guards beside each pair of bars, on the screen where it passes, else to the shields
        for segment in sorted({row_name for _, row_name in bars}):
            heights = [y for (_, row_name), y in bars.items() if row_name == segment]
            reach = max(abs(x) for (_, x, row_name) in attached if row_name == segment) + GUARD_BEYOND
            for y in (min(heights) - GUARD_DISTANCE, max(heights) + GUARD_DISTANCE):
                if screen[0] < y < screen[1]:
                    drawing.rect("met4", centre - reach, y - BAR_WIDTH / 2, centre + reach, y + BAR_WIDTH / 2)
                    drawing.square("via3", centre, y, VIA3)
                    continue
                drawing.rect("met4", centre - slice_.shield - SHIELD / 2, y - BAR_WIDTH / 2,
                             centre + slice_.shield + SHIELD / 2, y + BAR_WIDTH / 2)
                for side in (-1, 1):
                    drawing.square("via3", centre + side * slice_.shield, y, VIA3)

        # matched loads, each over its own output's devices with the top plate to its riser
        for net, side in (("outn", -1), ("outp", 1)):
            inner = slice_.capacitor_x
            x0 = centre + (side * inner if side > 0 else -inner - capacitor.width)
            plate = (centre + side * (inner - 0.14), centre + side * slice_.shield)
            mim(drawing, x0, load_y, capacitor.width, capacitor.length, sorted(plate))
            x = centre + side * RISER_X[net]
            middle = load_y + capacitor.length / 2
            drawing.square("via3", x, middle, VIA3)
            drawing.rect("met4", x - 0.3 * side, middle - 0.3, x0 + (0.5 if side > 0 else capacitor.width - 0.5),
                         middle + 0.3)
            drawing.label("met4", f"{net}_{name}", x0 + capacitor.width / 2, middle)

    # buses through the bank, and each slice's own references from its gates to its risers
    quad_bottom = slice_.rows[0]
    reach = max([abs(x) for net, x in quad_bottom.gate_pins() if net in SLICE_BUSES]
                + [RISER_X[net] for net in SLICE_BUSES]) + MARGIN
    for net, y in bus_y.items():
        if net in SLICE_BUSES:
            for name, centre in zip(SLICES, centres):
                drawing.rect("met2", centre - reach, y - TRACK / 2, centre + reach, y + TRACK / 2)
                drawing.label("met2", f"{net}_{name}", centre, y)
            continue
        drawing.rect("met2", left - 1.0, y - TRACK / 2, right + 1.0, y + TRACK / 2)
        drawing.label("met2", net, left - 0.5, y)
    bank_tracks = sorted(set(bank_tracks))
    labelled = set()
    for net, y in bank_tracks:
        drawing.rect("met2", left - 1.5, y - TRACK / 2, right + 1.5, y + TRACK / 2)
        if net not in labelled:
            drawing.label("met2", net, left - 1.0, y)
            labelled.add(net)
    # vdd buses joined beyond both ends
    vdd = [y for net, y in bank_tracks if net == "vdd"]
    for x in (left - 1.2, right + 1.2):
        riser(drawing, x, min(vdd), max(vdd), vdd)

    # shields between and beside the slices, open where a bank bus passes
    bottom = bus_y[BOTTOM_BUSES[0]] + TRACK / 2 + 0.3
    gaps = sorted((y - TRACK / 2 - 0.3, y + TRACK / 2 + 0.3) for _, y in bank_tracks)
    pieces = []
    start = bottom
    for low, high in gaps:
        pieces.append((start, low))
        start = high
    pieces.append((start, top))
    for index in range(len(SLICES) + 1):
        x = left + index * pitch
        for low, high in pieces:
            drawing.rect("met1", x - SHIELD / 2, low, x + SHIELD / 2, high)
            drawing.rect("met2", x - SHIELD / 2, low, x + SHIELD / 2, high)
            y = low + 0.3
            while y < high - 0.3:
                drawing.square("via1", x, y, VIA1)
                drawing.square("via2", x, y, VIA2)
                y += 1.2
        drawing.rect("met3", x - SHIELD / 2, bus_y["vss"] - TRACK / 2 - 0.1, x + SHIELD / 2, top)
        drawing.square("via2", x, bus_y["vss"], VIA2)
        drawing.rect("met4", x - SHIELD / 2, load_y - 0.3, x + SHIELD / 2, load_y + capacitor.length + 0.3)
        y = load_y
        while y < load_y + capacitor.length:
            drawing.square("via3", x, y, VIA3)
            y += 1.2

    # one n-well under the PMOS rows of all slices
    pmos = [row for row in slice_.rows if row.device.pmos]
    drawing.rect("nwell", left - 1.0, min(row_y[row.name] for row in pmos) - 0.4,
                 right + 1.0, max(row_y[row.name] + row.finger_width for row in pmos) + 0.4)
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
