# ----------------------------------------------------------------------
# top.py     Op-amp layout: placement, routing and GDS
# ----------------------------------------------------------------------

import itertools
from dataclasses import dataclass, field, replace
from pathlib import Path

import gdstk

from .. import kits, netlist
from . import place, sg13g2, sky130
from .place import LayoutError
from .shapes import snap_up

TECHS = {"sky130": sky130, "sg13g2": sg13g2}


@dataclass
class Stub:
    net: str
    low: int
    high: int
    y: int
    via: bool = True
    x: int = None


@dataclass
class Channel:
    group: str
    stubs: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    start: int = 0
    lanes: list = field(default_factory=list)
    bridges: list = field(default_factory=list)

    def nets(self):
        return sorted({stub.net for stub in self.stubs})


# ----------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------

def run(kit_name, build, netlist_path=None):
    kit = kits.get(kit_name)
    tech = TECHS[kit.name]
    path = Path(netlist_path) if netlist_path else kits.ROOT / "cells" / f"opamp_{kit.name}.spice"
    devices = place.read_netlist(path, kit)
    planned = plan(devices, tech)
    shapes, labels = draw(devices, tech, planned)
    cells = tech.device_library(unit_sizes(devices), Path(build))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = shapes.cell(place.CELL, cells)
    for text, (x, y) in labels.items():
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=tech.LABEL[0], texttype=tech.LABEL[1]))
    library.add(cell)
    for name in sorted({placed for placed, _, _ in shapes.places}):
        library.add(cells[name])
    target = Path(build) / "layout" / kit.name / f"{place.CELL}.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)
    x0, y0, x1, y1 = shapes.box()
    print(f"{target}: {(x1 - x0) / 1000:.2f} x {(y1 - y0) / 1000:.2f} um, {(x1 - x0) * (y1 - y0) / 1e6:.0f} um2")
    for group in planned[0]:
        if group.pairs:
            print(f"{group.name}, rows from the bottom up:")
            print("\n".join(arrangement(group)))
    return target


def metal2(shapes, tech, x0, y0, x1, y1):
    """A vertical met2 piece, lengthened about its centre to the kit's minimum area."""
    least = tech.RULES["met2_area"] * 1e6 / (x1 - x0)
    if y1 - y0 < least:
        grow = snap_up((least - (y1 - y0)) / 2)
        y0, y1 = y0 - grow, y1 + grow
    shapes.add("met2", x0, y0, x1, y1)


def unit_sizes(devices):
    """Distinct (model, finger, length) of the fingers and stack units, in um."""
    return sorted({(device.model, device.finger, device.length) for device in devices})


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

def measure(section, tech):
    device = section.device
    try:
        return tech.outline(tech.variant(device), device.finger, device.length, section.fingers, device.series,
                            section.pad_offset)
    except LayoutError as error:
        raise LayoutError(f"{device.name}: {error}") from None


def draw_section(section, x, y, tech, height=None, across=False):
    """The section's shapes with its box's left edge at x and its diffusion at y, owned by its device.

    With height, the section is turned upside down within a row of that
    height, so that its gate bar and upper bus face down; with across as
    well, it is also mirrored end to end within its box, so that its gate
    pad moves to the right.
    """
    device = section.device
    shapes = tech.mosfet(tech.variant(device), device.finger, device.length, section.fingers, device.series,
                         pad_via=not device.dummy, pad_offset=section.pad_offset)
    shapes.own(device.name)
    pad = (section.pad_offset or tech.DRAWN_NM["gate_pad_offset"]) + tech.DRAWN_NM["pad"] // 2
    if height is not None:
        shapes = shapes.turned(measure(section, tech) - 2 * pad if across else None, height)
    return shapes.moved(x + pad, y)


def tie_dummy(piece, reach, shapes, tech):
    """Join a dummy's gate pad to its drain bus and run both buses to the ring's met1 at x = reach."""
    x, y = piece.marks["gate"]
    half = tech.DRAWN_NM["pad"] // 2
    drain = piece.marks["drain"]
    low, high = max(y - half, drain[1]), min(y + half, drain[3])
    if low >= high:
        raise LayoutError("a dummy's gate pad does not reach the height of its drain bus")
    if x < drain[0]:
        shapes.add("met1", x - half, low, drain[0], high)
    else:
        shapes.add("met1", drain[2], low, x + half, high)
    for x0, y0, x1, y1 in (piece.marks["source"], drain):
        shapes.add("met1", min(reach, x0), y0, max(reach, x1), y1)


def bus_stub(net, bus, tech):
    """A stub that may land anywhere along a bus, a via's enclosure in from its ends."""
    edge = tech.RULE_NM["via"] // 2 + tech.RULE_NM["met1_past_via"]
    return Stub(net, bus[0] + edge, bus[2] - edge, (bus[1] + bus[3]) // 2)


def apart(first, second, tech):
    return any({first, second} == set(pair) for pair in tech.APART)


def bus_nets(device, tech):
    """Nets of the lower and upper bus of a device.

    The gate bar runs beside the upper bus, and the symmetric unit lets either
    bus take the drain. A source on a net that the kit keeps off gate bars
    puts the drain beside the bar. Otherwise a drain on such a net, or a gate
    and drain that the kit keeps apart, puts the drain on the lower bus.
    """
    if device.source in tech.QUIET:
        return device.source, device.drain
    if device.drain in tech.QUIET or apart(device.gate, device.drain, tech):
        return device.drain, device.source
    return device.source, device.drain


def bulk_net(group):
    nets = {device.bulk for device in group.devices}
    if len(nets) != 1:
        raise LayoutError(f"group {group.name} has bulks on {', '.join(sorted(nets))}; its ring ties one net")
    return nets.pop()


def plan(devices, tech):
    """The groups with their rows planned, turned, widened and centred, and the widest row in nm."""
    floor = tech.FLOORPLAN_NM
    sized = lambda section: measure(section, tech)
    groups = place.matched(place.groups(devices))
    for group in groups:
        if group.pairs:
            place.plan_centroid(group, sized, floor["row_length"], floor["section_gap"], bulk_net(group))
        else:
            place.plan(group, sized, floor["row_length"], floor["section_gap"])
    for group in groups:
        orient(group, tech)
    widen(groups, sized, tech)
    widest = max(place.width(row, sized) for group in groups for row in group.rows)
    centre(groups, widest, sized, tech)
    return groups, widest


def arrangement(group):
    """Lines that give each row of a common-centroid group from the bottom up, A and B for the
    two devices of each pair, a dash for a dummy."""
    lines = []
    for index, row in enumerate(group.rows):
        words = []
        for first, second in group.pairs:
            letters = "".join(("A" if section.device.name == first else "B") * section.fingers
                              for section, _ in row if section.device.name in (first, second))
            if letters:
                words.append(f"{first}/{second} {letters}")
        turn = "turned" if flipped(group, index) else "upright"
        lines.append(f"  row {index + 1:2d}  {turn:7s}  - {'  '.join(words)} -")
    return lines


def draw(devices, tech, planned=None):
    floor = tech.FLOORPLAN_NM
    groups, widest = planned or plan(devices, tech)
    bar = tech.DRAWN_NM["tap_width"]
    margin = floor["ring_margin"]
    rows_left = bar + margin
    ring_right = rows_left + widest + margin + bar
    groups = place.order(groups, tech.SHORT_NETS, lambda group: extent(group, rows_left, ring_right, tech),
                         floor["group_gap"])

    shapes = tech.Shapes()
    channels = []
    ties = []
    y = 0
    for group in groups:
        y = draw_group(group, y, rows_left, ring_right, shapes, channels, ties, tech)
        y += floor["group_gap"]

    labels = route(shapes, channels, ties, ring_right, tech)
    return shapes, labels


def orient(group, tech):
    """Turn the two rows of a composite whose pairs take one row each so that its inner nodes face."""
    if not group.inner:
        return
    lower, upper = (next(section.device for section, _ in row if not section.device.dummy) for row in group.rows)
    inner = ({lower.drain, lower.source} & {upper.drain, upper.source}).pop()
    group.flips = (bus_nets(lower, tech)[0] == inner, bus_nets(upper, tech)[1] == inner)


def facing(group, index):
    """Whether an interleaved row is the upper one of two that face each other with their gate sides."""
    return (index in group.interleaved and index - 1 in group.interleaved
            and flipped(group, index) and not flipped(group, index - 1))


def widen(groups, measure, tech):
    """Move the gate pads of facing rows out from the diffusion where two bus stubs lack room.

    The upper of two facing rows is also mirrored end to end, so that each
    section's width holds its two gate stubs, one at each end, and between
    them the bus stubs of both rows.
    """
    floor, drawn = tech.FLOORPLAN_NM, tech.DRAWN_NM
    least = drawn["pad"] + 3 * floor["stub_pitch"]
    for group in groups:
        for upper in [index for index in range(len(group.rows)) if facing(group, index)]:
            for index in (upper - 1, upper):
                row = group.rows[index]
                narrowest = min(measure(section) for section, _ in row)
                if narrowest >= least:
                    continue
                offset = drawn["gate_pad_offset"] + snap_up(least - narrowest)
                group.rows[index] = place.line([replace(section, pad_offset=offset) for section, _ in row],
                                               measure, floor["section_gap"])


def centre(groups, widest, measure, tech):
    """Rows of the common-centroid groups moved to the middle of the rings."""
    for group in groups:
        if group.pairs:
            group.rows = [[(section, x + tech.snap((widest - place.width(row, measure)) / 2)) for section, x in row]
                          for row in group.rows]


def extent(group, rows_left, ring_right, tech):
    """Height of a group drawn alone, and the lowest and highest channel of each of its nets."""
    channels = []
    height = draw_group(group, 0, rows_left, ring_right, tech.Shapes(), channels, [], tech)
    spans = {}
    for channel in channels:
        for net in channel.nets():
            low, high = spans.get(net, (channel.start, channel.start))
            spans[net] = (min(low, channel.start), max(high, channel.start))
    return height, spans


def flipped(group, index):
    """Whether a row is turned upside down: as the group's plan says, else every second row.

    Turned rows face their neighbours with the same side, so that two rows
    share the channel of their gates and buses.
    """
    if group.flips is not None:
        return group.flips[index]
    return index % 2 == 1


def faces(group, index, tech):
    """(bus nets facing down, bus nets facing up, gate nets and the side they face) of a row."""
    live = [section.device for section, _ in group.rows[index] if not section.device.dummy]
    lower = {bus_nets(device, tech)[0] for device in live}
    upper = {bus_nets(device, tech)[1] for device in live}
    gates = {device.gate for device in live}
    if flipped(group, index):
        return upper, lower, gates, "down"
    return lower, upper, gates, "up"


def channel_lanes(group, tech):
    """Tracks of each channel of a group, from the bottom up.

    A channel holds the buses and gates that the rows on either side turn
    towards it; dummies are tied to the ring and take no track. In a
    common-centroid group each channel gets as many tracks as its mirror
    about the middle row, so that mirrored rows lie as far from the middle.
    """
    found = []
    below, gates = set(), set()
    for index in range(len(group.rows)):
        down, up, row_gates, side = faces(group, index, tech)
        nets = below | gates | down | (row_gates if side == "down" else set())
        found.append(lanes(nets, below, down, tech))
        below, gates = up, (row_gates if side == "up" else set())
    found.append(lanes(below | gates, below, set(), tech))
    if group.pairs:
        last = len(found) - 1
        for index in range(1, (last + 1) // 2):
            first, second = found[index], found[last - index]
            size = max(len(first), len(second))
            first += [None] * (size - len(first))
            second += [None] * (size - len(second))
    return found


def draw_group(group, bottom, rows_left, ring_right, shapes, channels, ties, tech):
    """Rows, channels, tap strips and ring of one group; returns the ring's top."""
    rows = group.rows
    own = [Channel(group.name, lanes=found) for found in channel_lanes(group, tech)]
    placed = []
    dummies = []

    floor = tech.FLOORPLAN_NM
    drawn = tech.DRAWN_NM
    bar = drawn["tap_width"]
    gap = floor["wire_gap"]
    pitch = floor["track_pitch"]
    wire = drawn["wire"]
    start = bottom + bar // 2 + drawn["ring_met1"] // 2 + gap
    diff_tops = []
    diff_bottoms = []
    spans = []
    for index, row in enumerate(rows):
        own[index].start = start
        channel_top = start + (max(1, len(own[index].lanes)) - 1) * pitch + wire
        diff_y = channel_top + gap + drawn["bus_gap"] + drawn["bus"]
        height = max(tech.nm(section.device.finger) for section, _ in row)
        turn = flipped(group, index)
        below_side, above_side = (index + 1, index) if turn else (index, index + 1)
        for order, (section, x) in enumerate(row):
            piece = draw_section(section, rows_left + x, diff_y, tech, height if turn else None,
                                 across=facing(group, index))
            shapes.extend(piece)
            placed.append(piece)
            device = section.device
            if device.dummy:
                dummies.append((piece, bar // 2 if order == 0 else ring_right - bar // 2))
                continue
            marks = piece.marks["gates"]
            shapes.fingers += [(device.name, marks[at], marks[at + 1]) for at in range(0, len(marks), 2)]
            lower, upper = bus_nets(device, tech)
            source, drain, gate = piece.marks["source"], piece.marks["drain"], piece.marks["gate"]
            own[below_side].stubs.append(bus_stub(lower, source, tech))
            own[above_side].stubs.append(bus_stub(upper, drain, tech))
            own[above_side].stubs.append(Stub(device.gate, gate[0], gate[0], gate[1], via=False))
        diff_bottoms.append(diff_y)
        diff_tops.append(diff_y + height)
        spans.append((channel_top + gap, diff_y + height + drawn["bus_gap"] + drawn["bus"]))
        start = diff_y + height + drawn["bus_gap"] + drawn["bus"] + gap
    own[-1].start = start
    top_channel = start + (max(1, len(own[-1].lanes)) - 1) * pitch + wire
    ring_bottom_inner = top_channel + gap - (bar // 2 - drawn["ring_met1"] // 2)
    top = ring_bottom_inner + bar

    # ring, strips and well
    kind = "p" if group.polarity == "n" else "n"
    ring = tech.ring(kind, 0, bottom, ring_right, top, rows=spans)
    shapes.extend(ring)
    for piece, reach in dummies:
        tie_dummy(piece, reach, shapes, tech)
    shapes.extend(tech.oxide(group.name, ring.marks["inside"], placed))
    for upper in range(1, len(rows) if tech.STRIPS else 0):
        # the gate bar lies over a row's diffusion, or under it where the row is turned
        low = diff_tops[upper - 1] + floor["strip_below" if flipped(group, upper - 1) else "strip_above"]
        high = diff_bottoms[upper] - floor["strip_above" if flipped(group, upper) else "strip_below"] - bar
        if high < low:
            raise LayoutError(f"group {group.name}: no room for a tap strip between rows {upper - 1} and {upper}")
        shapes.extend(tech.strip(kind, 0, tech.snap((low + high) / 2), ring_right))
    if group.polarity == "p":
        well = drawn["well_past_ring"]
        shapes.add("nwell", -well, bottom - well, ring_right + well, top + well)
    ties.append((bulk_net(group), ring.marks["tie"]))
    channels.extend(own)
    return top


# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------

def lanes(nets, below, above, tech):
    """Tracks of a channel from the bottom up, None for an empty one.

    below and above are the nets of the buses that face the channel. Nets go
    in name order unless two that the kit keeps apart would then be neighbours,
    track to track or track to bus. Then the first order that parts them is
    taken, with as few empty tracks as will do.
    """
    order = sorted(nets)
    if not any(set(pair) <= nets | below | above for pair in tech.APART):
        return order

    def parted(sequence):
        sides = [below, *({net} if net else set() for net in sequence), above]
        return not any(apart(first, second, tech)
                       for lower, upper in zip(sides, sides[1:]) for first in lower for second in upper)

    for empty in range(len(order) + 3):
        for sequence in itertools.permutations(order + [None] * empty):
            if parted(sequence):
                return list(sequence)
    raise LayoutError(f"no order of the tracks {', '.join(order)} keeps {', '.join(map('/'.join, tech.APART))} apart")


def assign(channel, pitch):
    """Stub positions along the buses, pitch apart, the fixed gate stubs first.

    Two gate stubs of one net closer than the pitch are joined by a bridge,
    (low x, high x, net) in channel.bridges; of two nets, they are refused.
    """
    taken = []
    fixed = sorted((stub for stub in channel.stubs if stub.low == stub.high), key=lambda item: item.low)
    for stub in fixed:
        stub.x = stub.low
        taken.append(stub.x)
    channel.bridges = []
    for left, right in zip(fixed, fixed[1:]):
        if right.x - left.x >= pitch:
            continue
        if left.net != right.net:
            raise LayoutError(f"channel of {channel.group}: the gate stubs of {left.net} and {right.net} "
                              f"lie {(right.x - left.x) / 1000:.3f} um apart, under the stub pitch")
        channel.bridges.append((left.x, right.x, left.net))
    for stub in sorted((stub for stub in channel.stubs if stub.low != stub.high), key=lambda item: (item.high, item.low)):
        x = stub.low
        while True:
            clash = [t for t in taken if abs(t - x) < pitch]
            if not clash:
                break
            x = max(clash) + pitch
        if x > stub.high:
            raise LayoutError(f"channel of {channel.group}: no room for a stub of {stub.net}")
        stub.x = x
        taken.append(x)


def route(shapes, channels, ties, ring_right, tech):
    floor = tech.FLOORPLAN_NM
    via = tech.via
    wire = tech.DRAWN_NM["wire"]
    half = wire // 2
    end = tech.RULE_NM["via"] // 2 + tech.RULE_NM["met1_past_via"]

    # tracks, one per net and channel
    spans = {}
    for channel in channels:
        assign(channel, floor["stub_pitch"])
        for index, net in enumerate(channel.lanes):
            if net:
                channel.tracks[net] = channel.start + index * floor["track_pitch"] + half
                spans.setdefault(net, []).append(channel)
    tied = {net for net, _ in ties}
    for net in tied:
        spans.setdefault(net, [])
    trunks = {}
    wanted = {net for net in spans if net in netlist.PORTS or len(spans[net]) > 1 or net in tied}
    order = [net for net in tech.SHORT_NETS if net in wanted]
    order += [net for net in netlist.PORTS if net in spans and net not in order]
    order += sorted(net for net in wanted if net not in order)
    missing = [net for net in netlist.PORTS if net not in spans]
    if missing:
        raise LayoutError(f"ports {', '.join(missing)} reach no device")
    slot = 0
    for index, net in enumerate(order):
        if index and apart(order[index - 1], net, tech):
            slot += 1
        trunks[net] = ring_right + floor["trunk_gap"] + slot * floor["trunk_pitch"]
        slot += 1

    # stubs, tracks and trunk joins
    joins = {net: [] for net in trunks}
    for channel in channels:
        for net, y in channel.tracks.items():
            xs = [stub.x for stub in channel.stubs if stub.net == net]
            if net in trunks:
                xs.append(trunks[net])
                joins[net].append(y)
            shapes.add("met1", min(xs) - end, y - half, max(xs) + end, y + half)
        for stub in channel.stubs:
            y = channel.tracks[stub.net]
            if stub.via:
                via(shapes, stub.x, stub.y)
            via(shapes, stub.x, y)
            metal2(shapes, tech, stub.x - half, min(y, stub.y) - end, stub.x + half, max(y, stub.y) + end)
        for left, right, net in channel.bridges:
            ends = [stub.y for stub in channel.stubs if stub.low in (left, right) and stub.net == net]
            y = channel.tracks[net]
            shapes.add("met2", left, min(y, *ends) - end, right, max(y, *ends) + end)
    for net, tie in ties:
        x0, y0, x1, y1 = tie
        y = (y0 + y1) // 2
        shapes.add("met1", x1 - wire, y0, trunks[net] + end, y1)
        joins[net].append(y)

    # trunks and port labels
    labels = {}
    trunk_half = tech.DRAWN_NM["trunk"] // 2
    for net, x in trunks.items():
        low, high = min(joins[net]), max(joins[net])
        for y in joins[net]:
            via(shapes, x, y)
        metal2(shapes, tech, x - trunk_half, low - end, x + trunk_half, high + end)
        if net in netlist.PORTS:
            middle = tech.snap((low + high) / 2)
            shapes.add("met2_pin", x - trunk_half, low - end, x + trunk_half, high + end)
            labels[net] = (x, middle)
    return labels
