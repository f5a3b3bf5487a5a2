# ----------------------------------------------------------------------
# sky130.py     SKY130 transistors, taps and rings in gdstk
# ----------------------------------------------------------------------

from . import shapes as base
from .place import LayoutError
from .shapes import cuts, nm, snap, snap_up

# ----------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------

LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "licon":    (66, 44),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "met2":     (69, 20),
    "met2_pin": (69, 16),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "npc":      (95, 20),
}

# Kit rules in um, with the rule names of the SKY130 manual.
RULES = {
    "grid":               0.005,
    "gate_width":         0.42,    # difftap.2
    "gate_length":        0.15,    # poly.1a
    "diff_space":         0.27,    # difftap.3
    "poly_space":         0.21,    # poly.2
    "poly_diff_space":    0.075,   # poly.4
    "poly_tap_space":     0.055,   # poly.5
    "diff_past_gate":     0.25,    # poly.7
    "poly_past_diff":     0.13,    # poly.8
    "licon":              0.17,    # licon.1
    "licon_space":        0.17,    # licon.2
    "licon_in_diff":      0.06,    # licon.5a, licon.5c
    "licon_in_tap":       0.12,    # licon.7
    "licon_in_poly":      0.08,    # licon.8a
    "licon_gate_space":   0.055,   # licon.11
    "poly_licon_pdiff":   0.235,   # licon.9 with psdm.5a
    "npc_over_licon":     0.1,     # licon.15
    "li_width":           0.17,    # li.1
    "li_space":           0.17,    # li.3
    "li_past_licon":      0.08,    # li.5
    "mcon":               0.17,    # ct.1
    "mcon_space":         0.19,    # ct.2
    "met1_space":         0.14,    # m1.2
    "met1_over_mcon":     0.03,    # m1.4
    "met1_past_mcon":     0.06,    # m1.5
    "via":                0.15,    # via.1a
    "met2_area":          0.0676,  # met2.6
    "via_space":          0.17,    # via.2
    "met1_over_via":      0.055,   # via.4a
    "met1_past_via":      0.085,   # via.5a
    "met2_space":         0.14,    # m2.2
    "met2_over_via":      0.055,   # m2.4
    "met2_past_via":      0.085,   # m2.5
    "implant_over_diff":  0.125,   # nsd.5a, psd.5a
    "nwell_over_pdiff":   0.18,    # difftap.8
    "nwell_over_ntap":    0.18,    # difftap.10
    "nwell_space":        1.27,    # nwell.2a
}

# Own drawing choices in um, each at or above the rules it meets.
DRAWN = {
    "stack_gap":          0.25,    # diffusion between series gates, poly.2 and poly.7
    "gate_bar_gap":       0.25,    # diffusion to the poly bar that straps the gates
    "gate_pad_offset":    0.35,    # gate pad centre, left of the diffusion
    "pad":                0.32,    # met1 pad under a via
    "bus":                0.32,    # source and drain bus
    "bus_gap":            0.30,    # diffusion to bus
    "tap_width":          0.41,    # tap bar, licon with licon.7 on both sides
    "tap_licon_pitch":    0.68,
    "ring_met1":          0.26,
    "well_past_ring":     0.20,    # n-well of a PMOS group, difftap.10
    "wire":               0.26,    # met1 track and met2 stub
    "trunk":              0.30,    # met2 trunk
}


# Floorplan in um
FLOORPLAN = {
    "row_length":        110.0,    # target row length; a wider finger widens the row
    "section_gap":        0.40,    # bus end to the next section's gate pad
    "ring_margin":        0.60,    # ring to the nearest section
    "strip_above":        0.70,    # diffusion top to the tap strip over it
    "strip_below":        0.30,    # tap strip to the diffusion over it
    "wire_gap":           0.30,    # met1 bus or ring strap to the nearest track
    "track_pitch":        0.46,
    "stub_pitch":         0.40,    # met2 stub and m2.2 space
    "trunk_gap":          0.70,    # ring to the first trunk
    "trunk_pitch":        0.70,
    "group_gap":          2.00,    # ring to ring, over the n-well spacing
}

RULE_NM = {key: nm(value) for key, value in RULES.items() if key != "met2_area"}
DRAWN_NM = {key: nm(value) for key, value in DRAWN.items()}
FLOORPLAN_NM = {key: nm(value) for key, value in FLOORPLAN.items()}

LABEL = LAYERS["met2_pin"]
STRIPS = True

# No pair of nets is kept apart yet (signoff/pending, paperpad:couplings:sky130).
SHORT_NETS = ()
APART = ()

# The inner nodes of the input and load composites go on the buses away from the gate bars.
# A composite whose two pairs take one row each then faces its two rows with those buses, so
# that xa and xb take one channel and no trunk. At 8.5 nA a side their pole lies near the
# UGB, and their wiring to a trunk raised the small step's overshoot past its row.
QUIET = ("xa", "xb", "ya", "yb")


# ----------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------

class Shapes(base.Shapes):
    LAYERS = LAYERS
    OWNED = ("diff", "poly")


def device_library(sizes, build):
    """Every SKY130 device is drawn here, so there is no library to place from."""
    return {}


def via(shapes, x, y):
    """A via1 centred on (x, y); the metal around it is drawn by the caller."""
    half = RULE_NM["via"] // 2
    shapes.add("via", x - half, y - half, x + half, y + half)


# ----------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------

def check_size(finger, length, fingers):
    if fingers < 1:
        raise LayoutError(f"a transistor needs at least one finger, not {fingers}")
    if finger < RULES["gate_width"] - 1e-9:
        raise LayoutError(f"finger width {finger} um is under the {RULES['gate_width']} um minimum (difftap.2)")
    if length < RULES["gate_length"] - 1e-9:
        raise LayoutError(f"gate length {length} um is under the {RULES['gate_length']} um minimum (poly.1a)")
    return nm(finger), nm(length)


def end_region():
    return max(RULE_NM["licon_in_diff"] + RULE_NM["licon"] + RULE_NM["licon_gate_space"], RULE_NM["diff_past_gate"])


def inner_region():
    return RULE_NM["licon"] + 2 * RULE_NM["licon_gate_space"]


def diffusion_length(length, fingers, series=1):
    """Drawn diffusion length in nm of a multi-finger device or of a series stack."""
    if series > 1:
        return 2 * end_region() + series * length + (series - 1) * DRAWN_NM["stack_gap"]
    return 2 * end_region() + fingers * length + (fingers - 1) * inner_region()


def variant(device):
    """What mosfet and outline take for a device: its polarity."""
    return device.polarity


def outline(polarity, finger, length, fingers, series=1, pad_offset=None):
    """Width in nm of a device from its gate pad to the end of its diffusion; it is the same for n and p."""
    _, gate = check_size(finger, length, fingers)
    return (pad_offset or DRAWN_NM["gate_pad_offset"]) + DRAWN_NM["pad"] // 2 + diffusion_length(gate, fingers, series)


def mosfet(polarity, finger, length, fingers, series=1, pad_via=True, pad_offset=None):
    """One row of fingers with shared sources and drains, or a series stack.

    The diffusion starts at the origin. Even columns are sources and odd ones
    drains, and a stack is contacted only at its two ends. Without pad_via the
    gate pad stays on met1, for a dummy that is tied there; pad_offset moves
    the pad further left than the drawn default.
    """
    if polarity not in ("n", "p"):
        raise LayoutError(f"polarity must be n or p, not {polarity!r}")
    width, gate = check_size(finger, length, fingers)
    if series > 1 and fingers != 1:
        raise LayoutError("a series stack is drawn from one-finger units")
    shapes = Shapes()
    end = end_region()
    total = diffusion_length(gate, fingers, series)
    shapes.add("diff", 0, 0, total, width)

    # implant and well
    grow = RULE_NM["implant_over_diff"]
    shapes.add("nsdm" if polarity == "n" else "psdm", -grow, -grow, total + grow, width + grow)
    if polarity == "p":
        well = RULE_NM["nwell_over_pdiff"]
        shapes.add("nwell", -well, -well, total + well, width + well)

    # gates and the poly bar above them
    step = gate + (DRAWN_NM["stack_gap"] if series > 1 else inner_region())
    gates = [end + index * step for index in range(max(series, fingers))]
    bar_low = width + max(DRAWN_NM["gate_bar_gap"], RULE_NM["poly_diff_space"])
    if polarity == "p":
        bar_low = max(bar_low, width + RULE_NM["poly_licon_pdiff"] - RULE_NM["licon_in_poly"])
    bar_high = bar_low + RULE_NM["licon"] + 2 * RULE_NM["licon_in_poly"]
    for left in gates:
        shapes.add("poly", left, -RULE_NM["poly_past_diff"], left + gate, bar_high)
    bar_left, bar_right = gates[0], gates[-1] + gate
    short = RULE_NM["licon"] + 2 * RULE_NM["licon_in_poly"] - (bar_right - bar_left)
    if short > 0:
        bar_left -= snap_up(short / 2)
        bar_right = bar_left + RULE_NM["licon"] + 2 * RULE_NM["licon_in_poly"]
    shapes.add("poly", bar_left, bar_low, bar_right, bar_high)

    # gate contacts, strap and pad
    contact_low = bar_low + RULE_NM["licon_in_poly"]
    contact_high = contact_low + RULE_NM["licon"]
    xs = cuts(bar_left, bar_right, RULE_NM["licon"], RULE_NM["licon_space"], RULE_NM["licon_in_poly"])
    for x in xs:
        shapes.add("licon", x, contact_low, x + RULE_NM["licon"], contact_high)
    npc = RULE_NM["npc_over_licon"]
    shapes.add("npc", xs[0] - npc, contact_low - npc, xs[-1] + RULE_NM["licon"] + npc, contact_high + npc)
    pad_x = -(pad_offset or DRAWN_NM["gate_pad_offset"])
    pad_y = (contact_low + contact_high) // 2
    half = RULE_NM["mcon"] // 2
    shapes.add("li", pad_x - half, contact_low, xs[-1] + RULE_NM["licon"] + RULE_NM["li_past_licon"], contact_high)
    shapes.add("mcon", pad_x - half, contact_low, pad_x + half, contact_high)
    half_pad = DRAWN_NM["pad"] // 2
    shapes.add("met1", pad_x - half_pad, pad_y - half_pad, pad_x + half_pad, pad_y + half_pad)
    if pad_via:
        via(shapes, pad_x, pad_y)
    shapes.marks["gate"] = (pad_x, pad_y)
    shapes.marks["gates"] = tuple(value for left in gates for value in (left + gate // 2, width // 2))

    # source and drain columns
    if series > 1:
        inset = end - RULE_NM["licon_gate_space"] - RULE_NM["licon"] // 2
        columns = [inset, total - inset]
    else:
        columns = [left - RULE_NM["licon_gate_space"] - RULE_NM["licon"] // 2 for left in gates]
        columns.append(gates[-1] + gate + RULE_NM["licon_gate_space"] + RULE_NM["licon"] // 2)
    source_bus = (0, -DRAWN_NM["bus_gap"] - DRAWN_NM["bus"], total, -DRAWN_NM["bus_gap"])
    drain_bus = (0, width + DRAWN_NM["bus_gap"], total, width + DRAWN_NM["bus_gap"] + DRAWN_NM["bus"])
    for index, x in enumerate(columns):
        column(shapes, x, width, source_bus if index % 2 == 0 else drain_bus)
    shapes.add("met1", *source_bus)
    shapes.add("met1", *drain_bus)
    shapes.marks["source"] = source_bus
    shapes.marks["drain"] = drain_bus
    shapes.marks["diff"] = (0, 0, total, width)
    return shapes


def column(shapes, x, width, bus):
    """Contacts up one source or drain column, met1 run to its bus."""
    half = RULE_NM["licon"] // 2
    ys = cuts(0, width, RULE_NM["licon"], RULE_NM["licon_space"], RULE_NM["licon_in_diff"])
    for y in ys:
        shapes.add("licon", x - half, y, x + half, y + RULE_NM["licon"])
    li_low, li_high = ys[0] - RULE_NM["li_past_licon"], ys[-1] + RULE_NM["licon"] + RULE_NM["li_past_licon"]
    shapes.add("li", x - half, li_low, x + half, li_high)
    mcons = cuts(li_low, li_high, RULE_NM["mcon"], RULE_NM["mcon_space"], 0)
    for y in mcons:
        shapes.add("mcon", x - half, y, x + half, y + RULE_NM["mcon"])
    metal_low = min(mcons[0] - RULE_NM["met1_past_mcon"], bus[1])
    metal_high = max(mcons[-1] + RULE_NM["mcon"] + RULE_NM["met1_past_mcon"], bus[3])
    side = half + RULE_NM["met1_over_mcon"]
    shapes.add("met1", x - side, metal_low, x + side, metal_high)


# ----------------------------------------------------------------------
# Taps and rings
# ----------------------------------------------------------------------

def tap(kind, x0, y0, x1, y1, metal=True, contacts=None):
    """A tap bar, contacted along its length: kind p ties the substrate, n an n-well.

    contacts limits the contacts to a span along the bar; the li runs the
    whole length, so bars that cross share their li.
    """
    if kind not in ("n", "p"):
        raise LayoutError(f"tap kind must be n or p, not {kind!r}")
    shapes = Shapes()
    shapes.add("tap", x0, y0, x1, y1)
    grow = RULE_NM["implant_over_diff"]
    shapes.add("nsdm" if kind == "n" else "psdm", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    if kind == "n":
        well = RULE_NM["nwell_over_ntap"]
        shapes.add("nwell", x0 - well, y0 - well, x1 + well, y1 + well)
    across = RULE_NM["licon"]
    pitch_space = DRAWN_NM["tap_licon_pitch"] - across
    horizontal = (x1 - x0) >= (y1 - y0)
    if horizontal:
        low, high = contacts or (x0, x1)
        middle = snap((y0 + y1) / 2 - across / 2)
        places = [(x, middle) for x in cuts(low, high, across, pitch_space, RULE_NM["licon_in_tap"])]
        shapes.add("li", x0, middle, x1, middle + across)
    else:
        low, high = contacts or (y0, y1)
        middle = snap((x0 + x1) / 2 - across / 2)
        places = [(middle, y) for y in cuts(low, high, across, pitch_space, RULE_NM["licon_in_tap"])]
        shapes.add("li", middle, y0, middle + across, y1)
    if not places:
        raise LayoutError("a tap bar is too short for a contact")
    for x, y in places:
        shapes.add("licon", x, y, x + across, y + across)
    if metal:
        for x, y in places:
            shapes.add("mcon", x, y, x + across, y + across)
        side = (DRAWN_NM["ring_met1"] - across) // 2
        if horizontal:
            shapes.add("met1", x0, middle - side, x1, middle + across + side)
        else:
            shapes.add("met1", middle - side, y0, middle + across + side, y1)
    return shapes


def ring(kind, x0, y0, x1, y1, open_side="right", rows=None):
    """A closed tap ring with outer corners (x0, y0) and (x1, y1).

    Tap and li close all round. met1 runs along three sides and, on the open
    side, only over the row spans (rows, y ranges that no track crosses), so
    that met1 tracks can leave the ring between them and a dummy at a row's
    end can be tied to the ring. Mark "tie" is the met1 of the bottom side.
    """
    bar = DRAWN_NM["tap_width"]
    if x1 - x0 < 2 * bar + RULE_NM["diff_space"] or y1 - y0 < 2 * bar + RULE_NM["diff_space"]:
        raise LayoutError("a tap ring needs room inside it")
    inner = (x0 + bar + RULE_NM["licon_space"], x1 - bar - RULE_NM["licon_space"])
    sides = {
        "bottom": (x0, y0, x1, y0 + bar, inner),
        "top":    (x0, y1 - bar, x1, y1, inner),
        "left":   (x0, y0, x0 + bar, y1, None),
        "right":  (x1 - bar, y0, x1, y1, None),
    }
    shapes = Shapes()
    for side, (a, b, c, d, span) in sides.items():
        bar_shapes = tap(kind, a, b, c, d, metal=side != open_side, contacts=span)
        shapes.extend(bar_shapes)
        if side == open_side:
            open_metal(shapes, bar_shapes, (a, b, c, d), rows or [])
    middle = y0 + bar // 2
    shapes.marks["tie"] = (x0, middle - DRAWN_NM["ring_met1"] // 2, x1, middle + DRAWN_NM["ring_met1"] // 2)
    shapes.marks["inside"] = (x0 + bar, y0 + bar, x1 - bar, y1 - bar)
    return shapes


def open_metal(shapes, bar_shapes, box, spans):
    """mcon and met1 over the contacts of a ring's open side within each span."""
    a, b, c, d = box
    vertical = (d - b) > (c - a)
    side = DRAWN_NM["ring_met1"] // 2
    end = RULE_NM["met1_past_mcon"]
    for low, high in spans:
        inside = [rect for rect in bar_shapes.rects["licon"]
                  if (rect[1] if vertical else rect[0]) >= low + end and (rect[3] if vertical else rect[2]) <= high - end]
        if not inside:
            continue
        for rect in inside:
            shapes.add("mcon", *rect)
        if vertical:
            middle = (a + c) // 2
            shapes.add("met1", middle - side, low, middle + side, high)
        else:
            middle = (b + d) // 2
            shapes.add("met1", low, middle - side, high, middle + side)


def strip(kind, x0, y0, x1):
    """A tap bar across a ring from side to side, contacted between the sides, li only."""
    bar = DRAWN_NM["tap_width"]
    inner = (x0 + bar + RULE_NM["licon_space"], x1 - bar - RULE_NM["licon_space"])
    return tap(kind, x0, y0, x1, y0 + bar, metal=False, contacts=inner)


def oxide(group, inside, sections):
    """Every SKY130 device here is thin-oxide, so a group needs no marker."""
    return Shapes()
