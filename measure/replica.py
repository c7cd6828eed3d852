"""Schematic devices of a slice, rebuilt alone at a bias read from the whole circuit.

An extracted bank has renumbered devices, so @m...[vth] or [gm] of its quad is
gone. The same device, taken from the schematic with its model and sizes and
held at the terminal voltages that the bank's nets show, gives the same figures.
A device written as its drawn fingers is rebuilt finger by finger, and its
currents, conductances and capacitances are the sums over its fingers.
"""
import math
import re
from dataclasses import dataclass
from pathlib import Path

from measure.errors import MeasurementError

GROUND = ("0", "gnd", "vss!")


@dataclass
class Subcircuit:
    ports: list
    elements: list


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: list


def read_subcircuits(text):
    """Subcircuits of a netlist by lower-case name, with lines outside any under ""."""
    cells = {"": Subcircuit([], [])}
    current = ""
    for tokens in _logical_lines(text):
        keyword = tokens[0]
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise MeasurementError("a .subckt line without a name")
            current = tokens[1]
            if current in cells:
                raise MeasurementError(f"subcircuit {current} is defined twice")
            cells[current] = Subcircuit([t for t in tokens[2:] if "=" not in t], [])
        elif keyword == ".ends":
            if current == "":
                raise MeasurementError(".ends outside a subcircuit")
            current = ""
        elif not keyword.startswith("."):
            cells[current].elements.append(tokens)
    if current != "":
        raise MeasurementError(f"subcircuit {current} has no .ends")
    return cells


def read_netlist(path, depth=0):
    """A netlist file's text with its .include files inlined."""
    path = Path(path)
    if depth > 8:
        raise MeasurementError(f"{path}: includes nested too deeply")
    if not path.is_file():
        raise MeasurementError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].lower() in (".include", ".inc") and len(words) == 2:
            name = Path(words[1].strip().strip("'\""))
            lines.append(read_netlist(name if name.is_absolute() else path.parent / name,
                                      depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line).split() for line in lines]


def device(cells, cell, name):
    """A four-terminal device of cell, from its X or M line."""
    if cell not in cells:
        raise MeasurementError(f"no subcircuit {cell}")
    found = [tokens for tokens in cells[cell].elements if tokens[0] == name.lower()]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} devices named {name} in {cell}")
    tokens = found[0]
    plain = [t for t in tokens[1:] if "=" not in t]
    if len(plain) != 5:
        raise MeasurementError(f"{name} in {cell} is not a four-terminal device: {' '.join(tokens)}")
    return Device(tokens[0], plain[:4], plain[4], [t for t in tokens[1:] if "=" in t])


def fingers(cells, cell, name):
    """The drawn fingers of a device of cell, instances name_1 to name_n in order.

    Every finger must connect the same nets with the same model, and the numbers
    must run from 1 without a gap, so a lost or stray finger fails.
    """
    if cell not in cells:
        raise MeasurementError(f"no subcircuit {cell}")
    name = name.lower()
    if any(tokens[0] == name for tokens in cells[cell].elements):
        raise MeasurementError(f"{name} in {cell} is one instance, not drawn fingers")
    pattern = re.compile(rf"^{re.escape(name)}_(\d+)$")
    numbered = {}
    for tokens in cells[cell].elements:
        match = pattern.match(tokens[0])
        if match:
            numbered[int(match.group(1))] = device(cells, cell, tokens[0])
    if not numbered:
        raise MeasurementError(f"no fingers of {name} in {cell}")
    if sorted(numbered) != list(range(1, len(numbered) + 1)):
        raise MeasurementError(f"fingers of {name} in {cell} are numbered {sorted(numbered)}")
    found = [numbered[index] for index in sorted(numbered)]
    for item in found[1:]:
        if item.nodes != found[0].nodes or item.model != found[0].model:
            raise MeasurementError(
                f"{item.name} connects {item.nodes} as {item.model}, unlike "
                f"{found[0].name} with {found[0].nodes} as {found[0].model}")
    return found


# quantities of a device from those of its fingers
SUMMED = {"gm", "gmbs", "gds", "id", "cgg", "cgs", "cgd", "cgb", "cdd", "css", "cbd", "cbs",
          "capbd", "capbs"}
AGREED = {"vth", "vdsat"}
# Fingers at one bias with one model and size give the same threshold to the
# printed digits, so a spread beyond this is a finger of another size or bias.
AGREEMENT = 1e-6


def combine(name, quantity, values):
    """A device's quantity from its fingers' values, summed or agreed."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasurementError(f"{quantity} of the fingers of {name} is {values}")
    if quantity in SUMMED:
        return sum(values)
    if quantity in AGREED:
        if max(values) - min(values) > AGREEMENT:
            raise MeasurementError(f"fingers of {name} disagree on {quantity}: {values}")
        return values[0]
    raise MeasurementError(f"no rule combines {quantity} over fingers")


def gather(groups, printed, quantities):
    """Each device's quantities from the values printed for its fingers.

    groups maps a device name to its fingers, printed maps (finger name,
    quantity) to a value.
    """
    figures = {}
    for name, items in groups.items():
        if not items:
            raise MeasurementError(f"{name} has no fingers")
        for quantity in quantities:
            missing = [item.name for item in items if (item.name, quantity) not in printed]
            if missing:
                raise MeasurementError(f"no {quantity} for fingers {missing} of {name}")
            figures[name, quantity] = combine(
                name, quantity, [printed[item.name, quantity] for item in items])
    return figures


def _instance(cells, cell, name):
    found = [tokens for tokens in cells.get(cell, Subcircuit([], [])).elements
             if tokens[0] == name]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} instances named {name} in {cell or 'the top level'}")
    plain = [t for t in found[0][1:] if "=" not in t]
    child = plain[-1]
    if child not in cells:
        raise MeasurementError(f"{name} in {cell or 'the top level'} is an instance of {child}, "
                               "which is not defined")
    connections = plain[:-1]
    if len(connections) != len(cells[child].ports):
        raise MeasurementError(f"{name} connects {len(connections)} nets to the "
                               f"{len(cells[child].ports)} ports of {child}")
    return child, connections


def probe(cells, chain, net, flat=None):
    """The node name from the top level for net inside the instance chain.

    chain names the instances from the top, for example ["x1", "xbank", "xmiddle"].
    A port climbs to the net it is connected to. flat names the instance whose
    cell was flattened by extraction, below which hierarchy joins with "_".
    """
    net = net.lower()
    chain = [name.lower() for name in chain]

    # instances down the chain
    levels, cell = [], ""
    for name in chain:
        child, connections = _instance(cells, cell, name)
        levels.append((child, connections))
        cell = child

    # ports up the chain
    depth = len(chain)
    while depth > 0:
        child, connections = levels[depth - 1]
        if net not in cells[child].ports:
            break
        net = connections[cells[child].ports.index(net)]
        depth -= 1
    if depth == 0:
        return "0" if net in GROUND else net

    # inner net
    path = chain[:depth]
    if flat is not None and flat.lower() in path:
        cut = path.index(flat.lower()) + 1
        return ".".join(path[:cut] + ["_".join(path[cut:] + [net])])
    return ".".join(path + [net])


def deck(header, devices, bias, quantities):
    """An operating point of each device alone at its terminal voltages.

    bias maps each device name to its drain, gate, source and bulk voltages.
    quantities lists the device parameters to print, such as vth or gm.
    """
    lines = ["* schematic devices at a read bias", f".include {header}"]
    for item in devices:
        voltages = bias[item.name]
        if len(voltages) != 4 or not all(math.isfinite(v) for v in voltages):
            raise MeasurementError(f"bias of {item.name} is {voltages}")
        terminals = [f"{item.name}_{end}" for end in ("d", "g", "s", "b")]
        for terminal, voltage in zip(terminals, voltages):
            lines.append(f"v{terminal} {terminal} 0 {voltage:.9g}")
        lines.append(" ".join([item.name, *terminals, item.model, *item.parameters]))
    lines += [".control", "set numdgt=10", "op"]
    lines += [f"print {parameter(item, quantity)}" for item in devices for quantity in quantities]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parameter(item, quantity):
    """The ngspice vector of a kit device's quantity, for a device at the top level."""
    return f"@m.{item.name}.m{item.model}[{quantity}]"


def read_printed(text, names):
    """Values printed as "name = value" by ngspice, one for each name."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if match and match.group(1).lower() in (name.lower() for name in names):
            key = match.group(1).lower()
            if key in values:
                raise MeasurementError(f"{key} printed twice")
            try:
                values[key] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{key} printed as {match.group(2)!r}") from None
    result = {}
    for name in names:
        value = values.get(name.lower())
        if value is None:
            raise MeasurementError(f"{name} was not printed")
        if not math.isfinite(value):
            raise MeasurementError(f"{name} = {value} is not finite")
        result[name] = value
    return result
