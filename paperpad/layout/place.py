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
    dummy: bool = False

    @property
    def finger(self):
        return self.width / self.fingers

    @property
    def units(self):
        """Fingers, or one for a series stack, which is drawn as one unit."""
        return 1 if self.series > 1 else self.fingers


@dataclass(frozen=True)
class Section:
    device: Device
    fingers: int
    index: int
    pad_offset: int = None      # nm from gate pad centre to diffusion, where not the kit's default


@dataclass
class Group:
    name: str
    polarity: str
    devices: list
    rows: list = None
    pairs: tuple = ()
    interleaved: frozenset = frozenset()
    flips: tuple = None
    inner: bool = False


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


def form_name(names):
    """The op-amp form whose topology names the most of these devices."""
    def known(name):
        topology = netlist.FORMS[name][0]
        return sum(entry in topology or owner(entry) in topology for entry in names)
    return max(netlist.FORMS, key=known)


def form(names):
    """(topology, groups) of the op-amp form that names the most of these devices."""
    return netlist.FORMS[form_name(names)]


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
# Common-centroid groups
# ----------------------------------------------------------------------

def matched(groups):
    """Give each common-centroid group its pairs; a pair split over two groups is refused."""
    names = [device.name for group in groups for device in group.devices]
    table = netlist.MATCHED[form_name(names)]
    home = {device.name: group for group in groups for device in group.devices}
    for name, pairs in table.items():
        for pair in pairs:
            held = {home[device].name for device in pair if device in home}
            if len(held) > 1:
                raise LayoutError(f"{pair[0]} and {pair[1]} of the {name} fall in the groups {' and '.join(sorted(held))}; "
                                  f"a common-centroid pair is drawn inside one ring")
        owners = [home[device] for pair in pairs for device in pair if device in home]
        if owners:
            owners[0].pairs = tuple(pair for pair in pairs if all(device in home for device in pair))
    return groups


def dummy(device, rail):
    """A unit of the device's size with every terminal on the rail."""
    return Device("dummy", device.polarity, rail, rail, rail, rail, device.model, device.finger, device.length, 1,
                  dummy=True)


def runs(devices):
    """Consecutive units of one device joined into sections; stacks stay one unit each."""
    joined = []
    for device in devices:
        if joined and joined[-1][0] is device and device.series == 1:
            joined[-1][1] += 1
        else:
            joined.append([device, 1])
    return [Section(device, count, index) for index, (device, count) in enumerate(joined)]


def line(sections, measure, gap):
    """The sections side by side from x = 0, gap apart, as (section, x)."""
    placed, x = [], 0
    for section in sections:
        placed.append((section, x))
        x += measure(section) + gap
    return placed


def row(units, rail, measure, gap):
    """A row of (section, x): a dummy, the units in the given order and a dummy."""
    return line([Section(dummy(units[0], rail), 1, 0), *runs(units), Section(dummy(units[-1], rail), 1, 1)],
                measure, gap)


def width(placed, measure):
    section, x = placed[-1]
    return x + measure(section)


def abba(count, first, second):
    """count units in the order A B B A A B B A ..., starting with first."""
    return [first if index % 4 in (0, 3) else second for index in range(count)]


def interleaved(first, second, rail, measure, row_length, gap):
    """Rows of two devices of one unit size in ABBA and BAAB order.

    Rows go in pairs of one A-first and one B-first row with the same count,
    so that the x centroids of both devices agree; the pairs alternate which
    row comes first (A B, B A, A B, ...) so that an odd count per row moves
    the y centroids apart by a row pitch over the units at most. The fewest
    rows that keep every row within the row length are taken, and where even
    two units a row overrun it, two a row.
    """
    count = first.units
    pairs = 1
    while True:
        base, extra = divmod(count, pairs)
        sizes = [base + (1 if index < extra else 0) for index in range(pairs)]
        rows = []
        for index, size in enumerate(sizes):
            forward = row(abba(size, first, second), rail, measure, gap)
            backward = row(abba(size, second, first), rail, measure, gap)
            rows += [forward, backward] if index % 2 == 0 else [backward, forward]
        if max(width(placed, measure) for placed in rows) <= row_length or max(sizes) <= min(2, count):
            return rows
        pairs += 1


def spread(count, rows):
    """Units of each row, as even as they can be and mirrored about the middle row."""
    base, extra = divmod(count, rows)
    sizes = [base] * rows
    middle = [(rows // 2,)] if rows % 2 else []
    middle += [(rows // 2 - 1 - index, (rows + 1) // 2 + index) for index in range(rows // 2)]
    for places in middle:
        for place in places:
            if extra:
                sizes[place] += 1
                extra -= 1
    return sizes


def single(device, rail, measure, row_length, gap, even):
    """Rows of one device, the fewest (an even number where asked) that keep within the row length."""
    rows = 2 if even else 1
    while True:
        sizes = spread(device.units, rows)
        placed = [row([device] * size, rail, measure, gap) for size in sizes if size]
        if len(placed) < rows or max(width(item, measure) for item in placed) <= row_length:
            return placed
        rows += 2 if even else 1


def stacked(first, second, rail, measure, row_length, gap):
    """Rows of two devices of different unit sizes, B A A B from the bottom up.

    Each row holds one device and is centred in the ring. The device with the
    fewer rows sits in the middle and the other one's rows are split evenly
    above and below, so that both centroids lie on the middle of the group.
    """
    inner = single(first, rail, measure, row_length, gap, even=False)
    outer = single(second, rail, measure, row_length, gap, even=True)
    if len(outer) < len(inner):
        inner = single(second, rail, measure, row_length, gap, even=False)
        outer = single(first, rail, measure, row_length, gap, even=True)
    half = len(outer) // 2
    return outer[:half] + inner + outer[half:]


def plan_centroid(group, measure, row_length, gap, rail):
    """Rows of a common-centroid group, a dummy at each row end, each pair in turn from the bottom up.

    A pair of one unit size whose units all fit one row takes that row in
    ABBA order, which is mirrored about its middle to within one unit;
    otherwise it takes pairs of rows. Where both pairs of a composite take
    one row each, group.inner is set: the layout turns the two rows so that
    they face each other with the buses of the composite's inner nodes,
    which then need one channel and no trunk. Otherwise every second row is
    turned.
    """
    by_name = {device.name: device for device in group.devices}
    paired = {name for pair in group.pairs for name in pair}
    rest = [device for device in group.devices if device.name not in paired]
    if rest:
        raise LayoutError(f"group {group.name} holds {', '.join(device.name for device in rest)}, "
                          f"which no pair of its common-centroid arrangement takes")
    pairs = [(by_name[first], by_name[second]) for first, second in group.pairs]
    alike = [(a.model, a.finger, a.length, a.series) == (b.model, b.finger, b.length, b.series) for a, b in pairs]
    for (a, b), same in zip(pairs, alike):
        if same and a.units != b.units:
            raise LayoutError(f"{a.name} and {b.name} have {a.units} and {b.units} units; "
                              f"an interleaved pair needs the same number")

    rows, mixed, one_row = [], set(), []
    for (a, b), same in zip(pairs, alike):
        if not same:
            rows += stacked(a, b, rail, measure, row_length, gap)
            continue
        whole = row(abba(2 * a.units, a, b), rail, measure, gap)
        added = [whole] if width(whole, measure) <= row_length else interleaved(a, b, rail, measure, row_length, gap)
        one_row.append(len(added) == 1)
        mixed |= set(range(len(rows), len(rows) + len(added)))
        rows += added
    group.rows, group.interleaved, group.flips = rows, frozenset(mixed), None
    group.inner = len(pairs) == 2 and one_row == [True, True]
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
