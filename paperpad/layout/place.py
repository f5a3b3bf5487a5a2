# ----------------------------------------------------------------------
# place.py     Netlist reading, groups and row placement
# ----------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from .. import netlist

CELL = "opamp"


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    fingers: int
    series: int = 1

    @property
    def finger(self):
        return self.width / self.fingers


@dataclass(frozen=True)
class Section:
    device: Device
    fingers: int
    index: int


@dataclass
class Group:
    name: str
    polarity: str
    devices: list
    rows: list = None


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def number(text, where):
    """A number of um, as paperpad size writes it: plain, or with the SPICE suffix u."""
    try:
        value = float(text[:-1] if text.lower().endswith("u") else text)
    except ValueError:
        raise LayoutError(f"{where}: {text!r} is not a number of um") from None
    if not math.isfinite(value):
        raise LayoutError(f"{where}: {text!r} is not a number of um")
    return value


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(path, cell):
    """Ports and numbered lines of one subcircuit."""
    body = None
    ports = None
    for count, line in enumerate(logical_lines(path.read_text()), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            body, ports = [], words[2:]
        elif keyword == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            body.append((count, words))
    if body is None:
        raise LayoutError(f"{path}: no subcircuit {cell}")
    raise LayoutError(f"{path}: subcircuit {cell} has no .ends")


def read_netlist(path, kit, cell=CELL):
    """Devices of one subcircuit; the units of a series stack come back as one Device."""
    path = Path(path)
    if not path.exists():
        raise LayoutError(f"{path}: the netlist is missing; run paperpad size --kit {kit.name} first")
    ports, body = subcircuit(path, cell)
    if ports != netlist.PORTS:
        raise LayoutError(f"{path}: {cell} has ports {' '.join(ports)}, expected {' '.join(netlist.PORTS)}")

    models = {device.model: device.polarity for device in kit.devices}
    units = []
    for count, words in body:
        where = f"{path.name}:{count}"
        if not words[0].upper().startswith("X"):
            raise LayoutError(f"{where}: only X instances of the transistors of {kit.name} can be drawn, not {words[0]}")
        if len(words) < 6 or any("=" in word for word in words[1:6]):
            raise LayoutError(f"{where}: an instance needs drain, gate, source, bulk and a model")
        name, drain, gate, source, bulk, model = words[:6]
        if model not in models:
            raise LayoutError(f"{where}: model {model} is not a transistor of {kit.name}")
        sizes = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            if not value:
                raise LayoutError(f"{where}: {word!r} is not a key=value parameter")
            sizes[key.lower()] = number(value, where)
        missing = [key for key in ("w", "l") if key not in sizes]
        if missing:
            raise LayoutError(f"{where}: {name} has no {', '.join(missing)}")
        key = "ng" if "ng" in sizes else "nf"
        fingers = sizes.get(key, 1)
        if fingers != int(fingers) or fingers < 1:
            raise LayoutError(f"{where}: {name} has {key}={fingers:g}, which is no whole number of fingers")
        if sizes["w"] <= 0 or sizes["l"] <= 0:
            raise LayoutError(f"{where}: {name} has a width or length that is not positive")
        units.append(Device(name[1:], models[model], drain, gate, source, bulk, model,
                            sizes["w"], sizes["l"], int(fingers)))
    if not units:
        raise LayoutError(f"{path}: {cell} holds no transistors")
    topology, _ = form([unit.name for unit in units])
    return stacks(join_fingers(units, path, topology), path, topology)


def owner(name):
    """The device a finger (MN1_3) or a stack unit (MP5B) belongs to."""
    head, _, count = name.rpartition("_")
    if head and count.isdigit():
        return head
    if len(name) > 1 and name[-1].isupper():
        return name[:-1]
    return name


def form(names):
    """(topology, groups) of the op-amp form that names the most of these devices."""
    def known(entry):
        topology = entry[0]
        return sum(name in topology or owner(name) in topology for name in names)
    return max(netlist.FORMS.values(), key=known)


def join_fingers(units, path, topology):
    """Join the finger instances XMN1_1, XMN1_2, ... of one device."""
    devices, joined = [], {}
    for unit in units:
        stem, _, count = unit.name.rpartition("_")
        if unit.name not in topology and stem in topology and count.isdigit():
            joined.setdefault(stem, []).append(unit)
        else:
            devices.append(unit)
    for stem, parts in joined.items():
        first = parts[0]
        for part in parts:
            if (part.drain, part.gate, part.source, part.bulk, part.model, part.finger, part.length) != \
                    (first.drain, first.gate, first.source, first.bulk, first.model, first.finger, first.length):
                raise LayoutError(f"{path}: finger {part.name} differs from {first.name}")
        count = sum(part.fingers for part in parts)
        devices.append(Device(stem, first.polarity, first.drain, first.gate, first.source, first.bulk, first.model,
                              round(first.finger * count, 6), first.length, count))
    return devices


def stacks(units, path, topology):
    """Join the units XMP5A, XMP5B, ... of a series stack into one device."""
    devices = []
    chains = {}
    for unit in units:
        stem, letter = unit.name[:-1], unit.name[-1]
        if unit.name not in topology and stem in topology and letter.isupper():
            chains.setdefault(stem, []).append(unit)
        else:
            devices.append(unit)
    for stem, chain in chains.items():
        chain.sort(key=lambda unit: unit.name)
        first = chain[0]
        for unit in chain:
            if unit.fingers != 1:
                raise LayoutError(f"{path}: stack unit {unit.name} must have one finger")
            if (unit.gate, unit.bulk, unit.model, unit.width, unit.length) != \
                    (first.gate, first.bulk, first.model, first.width, first.length):
                raise LayoutError(f"{path}: {unit.name} differs from {first.name} in its stack")
        for lower, upper in zip(chain, chain[1:]):
            if lower.drain != upper.source:
                raise LayoutError(f"{path}: {lower.name} and {upper.name} do not form a series stack")
        devices.append(Device(stem, first.polarity, chain[-1].drain, first.gate, first.source, first.bulk,
                              first.model, first.width, first.length, 1, series=len(chain)))
    return devices


# ----------------------------------------------------------------------
# Groups and rows
# ----------------------------------------------------------------------

def groups(devices):
    """Matched groups from the topology table, NMOS first, then PMOS.

    A device whose bulk is not its group's (a follower in its own n-well)
    gets a group of its own, so that each ring and well ties one net, and
    so does a device whose model is not its group's, so that a thick-oxide
    marker can cover a whole group and nothing else.
    """
    by_name = {device.name: device for device in devices}
    found = []
    for name, members in form(list(by_name))[1].items():
        present = [by_name.pop(member) for member in members if member in by_name]
        if not present:
            continue
        polarities = {device.polarity for device in present}
        if len(polarities) > 1:
            raise LayoutError(f"group {name} mixes NMOS and PMOS")
        found += [part for piece in by_model(Group(name, polarities.pop(), present)) for part in by_bulk(piece)]
    for polarity, label in (("n", "other nmos"), ("p", "other pmos")):
        rest = [device for device in by_name.values() if device.polarity == polarity]
        if rest:
            found += [part for piece in by_model(Group(label, polarity, rest)) for part in by_bulk(piece)]
    return sorted(found, key=lambda group: group.polarity)


def split_by(group, field):
    """The group, split where its devices differ in field; the commonest value keeps the name."""
    values = [getattr(device, field) for device in group.devices]
    if len(set(values)) == 1:
        return [group]
    order = sorted(set(values), key=lambda value: (-values.count(value), values.index(value)))
    return [Group(group.name if index == 0 else f"{group.name}, {field} {value}", group.polarity,
                  [device for device in group.devices if getattr(device, field) == value])
            for index, value in enumerate(order)]


def by_bulk(group):
    return split_by(group, "bulk")


def by_model(group):
    return split_by(group, "model")


def split(device, most):
    """Sections of a device with at most `most` fingers each, as even as they can be."""
    if device.series > 1:
        return [Section(device, 1, 0)]
    count = math.ceil(device.fingers / max(most, 1))
    base, extra = divmod(device.fingers, count)
    return [Section(device, base + (1 if index < extra else 0), index) for index in range(count)]


def pack(sections, measure, row_length, gap):
    """Sections into rows in order; each row is a list of (section, x offset)."""
    rows = [[]]
    used = 0
    for section in sections:
        width = measure(section)
        if rows[-1] and used + gap + width > row_length:
            rows.append([])
            used = 0
        x = used + gap if rows[-1] else 0
        rows[-1].append((section, x))
        used = x + width
    return rows


def plan(group, measure, row_length, gap):
    """Split the group's devices to the row length and pack them into rows."""
    sections = []
    for device in group.devices:
        most = device.fingers
        while most > 1 and measure(Section(device, most, 0)) > row_length:
            most -= 1
        sections += split(device, most)
    group.rows = pack(sections, measure, row_length, gap)
    return group


# ----------------------------------------------------------------------
# Group order
# ----------------------------------------------------------------------

# Every order is tried up to this many groups; past it the groups keep theirs.
ORDER_LIMIT = 8


def order(groups, nets, extent, gap):
    """The groups stacked so that the given nets span the least height.

    extent(group) gives the group's height and, for each net, the lowest and
    highest of its channels above the group's bottom; gap lies between two
    groups. Ties go to the shorter span of every net, then to the given order.
    With no nets the order is kept.
    """
    if not nets or len(groups) > ORDER_LIMIT:
        return list(groups)
    measured = [extent(group) for group in groups]

    def cost(sequence):
        bottom, low, high = 0, {}, {}
        for index in sequence:
            height, spans = measured[index]
            for net, (first, last) in spans.items():
                low[net] = min(low.get(net, math.inf), bottom + first)
                high[net] = max(high.get(net, -math.inf), bottom + last)
            bottom += height + gap
        short = sum(high[net] - low[net] for net in nets if net in low)
        every = sum(high[net] - low[net] for net in low)
        return short, every, sequence

    best = min(itertools.permutations(range(len(groups))), key=cost)
    return [groups[index] for index in best]
