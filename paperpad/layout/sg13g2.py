# ----------------------------------------------------------------------
# sg13g2.py     SG13G2 transistors from PCells, taps and rings
# ----------------------------------------------------------------------

import os
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import kits
from . import shapes as base
from .batch import run_klayout
from .place import LayoutError
from .shapes import cuts, nm, snap

# ----------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------

LAYERS = {
    "activ":     (1, 0),
    "poly":      (5, 0),
    "cont":      (6, 0),
    "met1":      (8, 0),
    "met2":      (10, 0),
    "met2_pin":  (10, 2),
    "met2_text": (10, 25),
    "psd":       (14, 0),
    "via":       (19, 0),
    "nwell":     (31, 0),
    "thickox":   (44, 0),
}

# Kit rules in um, with the rule names of the SG13G2 layout rules (rev. 0.4).
RULES = {
    "grid":               0.005,
    "gate_width":         0.30,    # Cnt.a with Cnt.c each side: the PCell's contact row
    "gate_length":        0.13,    # Gat.a1, Gat.a2
    "hv_nmos_length":     0.45,    # Gat.a3
    "hv_pmos_length":     0.40,    # Gat.a4
    "activ_space":        0.21,    # Act.b
    "poly_space":         0.18,    # Gat.b
    "hv_gate_space":      0.25,    # Gat.b1
    "poly_past_activ":    0.18,    # Gat.c
    "poly_activ_space":   0.07,    # Gat.d
    "cont":               0.16,    # Cnt.a
    "cont_space":         0.18,    # Cnt.b
    "cont_in_activ":      0.07,    # Cnt.c
    "cont_in_poly":       0.07,    # Cnt.d
    "poly_cont_activ":    0.14,    # Cnt.e
    "cont_gate_space":    0.11,    # Cnt.f
    "met1_space":         0.18,    # M1.b
    "met1_wide_space":    0.22,    # M1.e
    "met1_past_cont":     0.05,    # M1.c1
    "via":                0.19,    # V1.a
    "via_space":          0.22,    # V1.b
    "met1_past_via":      0.05,    # V1.c1, Mn.c1
    "met2_space":         0.21,    # Mn.b
    "met2_area":          0.144,   # M2.d
    "psd_over_ptap":      0.03,    # pSD.c1
    "psd_nfet_space":     0.30,    # pSD.j
    "nwell_over_pactiv":  0.31,    # NW.c
    "nwell_over_ntap":    0.24,    # NW.e
    "nwell_nactiv_space": 0.31,    # NW.d
    "hv_pactiv_in_nwell": 0.62,    # NW.c1
    "oxide_over_activ":   0.27,    # TGO.a
    "oxide_activ_space":  0.27,    # TGO.b
    "oxide_over_gate":    0.34,    # TGO.c
    "latchup":            20.0,    # LU.a, LU.b
    "tie_reach":          6.0,     # LU.d, LU.d1
}

# Own drawing choices in um, each at or above the rules it meets.
DRAWN = {
    "unit_gap":           0.21,    # activ between the unit PCells of a section, Act.b
    "gate_bar_gap":       0.18,    # diffusion to the poly bar, where the PCell's gates end
    "gate_bar":           0.30,    # poly bar height, Cnt.d round a contact
    "gate_pad_offset":    0.40,    # gate pad centre, left of the diffusion
    "pad":                0.30,    # met1 pad under a via
    "bus":                0.30,    # source and drain bus
    "bus_gap":            0.30,    # diffusion to bus
    "tap_width":          0.30,    # tap bar, Cont with Cnt.c on both sides
    "tap_cont_pitch":     0.68,
    "ring_met1":          0.26,
    "well_past_ring":     0.31,    # n-well of a PMOS group, NW.e
    "wire":               0.26,    # met1 track and met2 stub
    "trunk":              0.30,    # met2 trunk
}

# Floorplan in um
FLOORPLAN = {
    "row_length":         36.0,    # keeps every device within LU.a and LU.b of a ring side
    "section_gap":        0.40,    # bus end to the next section's gate pad
    "ring_margin":        0.90,    # ring to the nearest section, NW.c1 and TGO.b round a pmosHV
    "wire_gap":           0.30,    # met1 bus or ring strap to the nearest track
    "track_pitch":        0.46,
    "stub_pitch":         0.50,
    "trunk_gap":          0.70,    # ring to the first trunk
    "trunk_pitch":        0.70,
    "group_gap":          2.50,    # ring to ring, NW.b1 between n-wells on two nets
}

RULE_NM = {key: nm(value) for key, value in RULES.items() if key != "met2_area"}
DRAWN_NM = {key: nm(value) for key, value in DRAWN.items()}
FLOORPLAN_NM = {key: nm(value) for key, value in FLOORPLAN.items()}

LABEL = LAYERS["met2_text"]

# Tap strips across a ring would need met1 through the routing channels,
# so the rows are kept short enough for the ring alone to meet LU.a and LU.b.
STRIPS = False

# The high-impedance nodes: their groups are stacked next to each other and
# their trunks run nearest the rings, which keeps their wiring capacitance down.
SHORT_NETS = ("n1", "n2")

# Pairs of nets that get no neighbouring tracks, buses or trunks (plan section 7).
# n1 and n2 are kept from each other, from the input nets and from ibias and
# out: n1 is the loop's dominant node, so a coupling to it from a net that the
# loop drives, or from an input, is multiplied by the stage-2 gain and gives the
# closed loop a path that the loop probe does not see (27 fF from inp to n1 on
# the 8.5 nA layout, DR-23). out is kept from ibias and from
# the mirror gate nets d1 and nb, because 130 fF from out to ibias fed the
# output step back into the bias line and the loop rang without end after a
# 100 mV step on the extracted netlist (DR-29). A device whose gate and drain
# form such a pair (MP8, MP10) takes its drain on the bus away from its gate bar.
APART = (("n1", "n2"),
         ("n1", "inp"), ("n1", "inn"), ("n1", "ibias"), ("n1", "out"),
         ("n2", "inp"), ("n2", "inn"), ("n2", "ibias"), ("n2", "out"),
         ("out", "ibias"), ("out", "d1"), ("out", "nb"))

# The internal nodes of the input and load composites are kept off every gate
# bar, which outranks the pairs above. x carries the first-stage current alone,
# so its pole lies within a few times the UGB, and an input device's gate bar
# beside it adds tens of fF there. MN4 therefore faces n1 with its bar.
QUIET = ("xa", "xb", "ya", "yb")

LIBRARY = "sg13g2_devices.gds"
SCRIPT = Path(__file__).with_name("sg13g2_devices.py")
PCELL_TIMEOUT = 600


class Shapes(base.Shapes):
    LAYERS = LAYERS


def via(shapes, x, y):
    """A via1 centred on (x, y); the metal around it is drawn by the caller."""
    half = RULE_NM["via"] // 2
    shapes.add("via", x - half, y - half, x + half, y + half)


# ----------------------------------------------------------------------
# Unit PCells
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Model:
    polarity: str
    pcell: str
    thick: bool
    length: str        # RULES key of the minimum gate length
    rule: str          # and its name


MODELS = {
    "sg13_lv_nmos": Model("n", "nmos",   False, "gate_length",    "Gat.a1"),
    "sg13_lv_pmos": Model("p", "pmos",   False, "gate_length",    "Gat.a2"),
    "sg13_hv_nmos": Model("n", "nmosHV", True,  "hv_nmos_length", "Gat.a3"),
    "sg13_hv_pmos": Model("p", "pmosHV", True,  "hv_pmos_length", "Gat.a4"),
}


def model_of(name):
    if name not in MODELS:
        raise LayoutError(f"model must be one of {', '.join(MODELS)}, not {name!r}")
    return MODELS[name]


def variant(device):
    """What mosfet and outline take for a device: its model, since the PCell goes by oxide."""
    return device.model


def unit_name(model, finger, length):
    return f"{model_of(model).pcell.lower()}_w{nm(finger)}_l{nm(length)}"


def contact_region(model):
    """Activ from a PCell's outer edge to its gate: Cnt.c, Cnt.a and Cnt.f.

    nmosHV and pmosHV take the same three rules as nmos and pmos, so the
    thick-oxide units have the thin ones' contact region and poly end caps.
    """
    model_of(model)
    return RULE_NM["cont_in_activ"] + RULE_NM["cont"] + RULE_NM["cont_gate_space"]


def unit_length(model, gate):
    """Activ length in nm of a one-gate PCell."""
    return gate + 2 * contact_region(model)


def oxide_margin(model):
    """(x, y) in nm by which a thick PCell's own ThickGateOx passes its activ; None for a thin one.

    nmosHV draws TGO.a beside the activ and TGO.c past the poly end caps.
    pmosHV draws its marker on its n-well, NW.c1 all round, which is wider.
    """
    kind = model_of(model)
    if not kind.thick:
        return None
    if kind.polarity == "p":
        return RULE_NM["hv_pactiv_in_nwell"], RULE_NM["hv_pactiv_in_nwell"]
    return RULE_NM["oxide_over_activ"], RULE_NM["poly_past_activ"] + RULE_NM["oxide_over_gate"]


def kit_folder():
    try:
        root = kits.pdk_path()
    except kits.KitError as error:
        raise LayoutError(f"the SG13G2 device library needs the kit: {error}") from None
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not (folder / "python" / "sg13g2_pycell_lib").is_dir():
        raise LayoutError(f"{folder}: the kit's KLayout folder with the SG13_dev PCells is missing")
    return folder


def device_library(sizes, build):
    """Unit PCells of every (model, finger, length), written by KLayout and read back.

    Returns {cell name: gdstk cell}.
    """
    folder = kit_folder()
    target = Path(build) / "layout" / LIBRARY
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)

    units = ",".join(f"{unit_name(model, finger, length)}:{model_of(model).pcell}:{finger:g}:{length:g}"
                     for model, finger, length in sizes)
    arguments = ["-zz", "-n", "sg13g2", "-r", str(SCRIPT),
                 "-rd", f"target={target.resolve()}", "-rd", f"units={units}"]
    environment = dict(os.environ, KLAYOUT_PATH=str(folder))
    try:
        done = run_klayout(arguments, environment, timeout=PCELL_TIMEOUT, scratch=target.parent)
    except LayoutError as error:
        raise LayoutError(f"the SG13G2 devices are drawn by the kit's PCells in KLayout: {error}") from None
    if done.returncode or not target.exists():
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise LayoutError(f"KLayout could not write the device library {target} (exit {done.returncode}):\n{tail}")
    return read_library(target, sizes)


def read_library(path, sizes):
    """The unit cells of a device library, each checked against the geometry drawn round it."""
    path = Path(path)
    if not path.exists():
        raise LayoutError(f"{path}: the device library is missing")
    cells = {cell.name: cell for cell in gdstk.read_gds(path).cells}
    found = {}
    for model, finger, length in sizes:
        name = unit_name(model, finger, length)
        if name not in cells:
            raise LayoutError(f"{path}: the device library has no cell {name}")
        check_unit(cells[name], model, finger, length)
        found[name] = cells[name]
    return found


def check_unit(cell, model, finger, length):
    """Refuse a PCell whose diffusion, gate, contacts or oxide are not where they are routed to."""
    def box(layer):
        points = [point for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]) for point in polygon.points]
        if not points:
            return None
        xs, ys = [round(x * 1000) for x, _ in points], [round(y * 1000) for _, y in points]
        return (min(xs), min(ys), max(xs), max(ys))

    kind = model_of(model)
    width, gate = nm(finger), nm(length)
    left = contact_region(model)
    length_nm = unit_length(model, gate)
    expected = {
        "activ": (0, 0, length_nm, width),
        "poly": (left, -RULE_NM["poly_past_activ"], left + gate, width + RULE_NM["poly_past_activ"]),
        "thickox": None,
    }
    margin = oxide_margin(model)
    if margin:
        expected["thickox"] = (-margin[0], -margin[1], length_nm + margin[0], width + margin[1])
    for layer, wanted in expected.items():
        if box(LAYERS[layer]) != wanted:
            raise LayoutError(f"{cell.name}: the PCell's {layer} spans {box(LAYERS[layer])} nm, not {wanted}")
    if kind.polarity == "p" and box(LAYERS["nwell"]) is None:
        raise LayoutError(f"{cell.name}: the PCell drew no n-well")
    contacts = cell.get_polygons(layer=LAYERS["cont"][0], datatype=LAYERS["cont"][1])
    if len(contacts) < 2:
        raise LayoutError(f"{cell.name}: the PCell drew {len(contacts)} contacts; source and drain need one each")


# ----------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------

def check_size(model, finger, length, fingers):
    kind = model_of(model)
    if fingers < 1:
        raise LayoutError(f"a transistor needs at least one finger, not {fingers}")
    if finger < RULES["gate_width"] - 1e-9:
        raise LayoutError(f"finger width {finger} um is under the {RULES['gate_width']} um that "
                          f"the PCell needs for its contacts")
    least = RULES[kind.length]
    if length < least - 1e-9:
        raise LayoutError(f"gate length {length} um is under the {least} um minimum of {model} ({kind.rule})")
    return nm(finger), nm(length)


def pitch(model, gate):
    return unit_length(model, gate) + DRAWN_NM["unit_gap"]


def diffusion_length(model, length, fingers, series=1):
    """Drawn length in nm from the first unit's diffusion to the last one's."""
    count = max(fingers, series)
    return count * unit_length(model, length) + (count - 1) * DRAWN_NM["unit_gap"]


def outline(model, finger, length, fingers, series=1, pad_offset=None):
    """Width in nm of a device from its gate pad to the end of its diffusion."""
    _, gate = check_size(model, finger, length, fingers)
    return (pad_offset or DRAWN_NM["gate_pad_offset"]) + DRAWN_NM["pad"] // 2 + diffusion_length(model, gate, fingers, series)


def mosfet(model, finger, length, fingers, series=1, pad_via=True, pad_offset=None):
    """A row of one-gate PCells with shared buses, or a series stack of them.

    The first diffusion starts at the origin. A poly bar over the diffusion
    straps the gates to one pad on the left. A stack is joined unit to unit
    in met1, and only its two ends reach the buses. Mark "oxide" is the box
    that the PCells of a thick-oxide device cover with ThickGateOx. Without
    pad_via the gate pad stays on met1, for a dummy that is tied there;
    pad_offset moves the pad further left than the drawn default.
    """
    width, gate = check_size(model, finger, length, fingers)
    if series > 1 and fingers != 1:
        raise LayoutError("a series stack is drawn from one-finger units")
    shapes = Shapes()
    count = max(fingers, series)
    step = pitch(model, gate)
    total = diffusion_length(model, gate, fingers, series)
    unit = unit_length(model, gate)
    region = contact_region(model)
    name = unit_name(model, finger, length)
    for index in range(count):
        shapes.place(name, index * step, 0)

    # gate bar and pad
    bar_low = width + DRAWN_NM["gate_bar_gap"]
    bar_high = bar_low + DRAWN_NM["gate_bar"]
    gates = [index * step + region for index in range(count)]
    for left in gates:
        shapes.add("poly", left, width, left + gate, bar_high)
    half_pad = DRAWN_NM["pad"] // 2
    pad_x = -(pad_offset or DRAWN_NM["gate_pad_offset"])
    pad_y = (bar_low + bar_high) // 2
    shapes.add("poly", pad_x - half_pad, bar_low, gates[-1] + gate, bar_high)
    half = RULE_NM["cont"] // 2
    shapes.add("cont", pad_x - half, pad_y - half, pad_x + half, pad_y + half)
    shapes.add("met1", pad_x - half_pad, pad_y - half_pad, pad_x + half_pad, pad_y + half_pad)
    if pad_via:
        via(shapes, pad_x, pad_y)
    shapes.marks["gate"] = (pad_x, pad_y)
    shapes.marks["gates"] = tuple(value for left in gates for value in (left + gate // 2, width // 2))

    # source and drain columns
    source_bus = (0, -DRAWN_NM["bus_gap"] - DRAWN_NM["bus"], total, -DRAWN_NM["bus_gap"])
    drain_bus = (0, width + DRAWN_NM["bus_gap"], total, width + DRAWN_NM["bus_gap"] + DRAWN_NM["bus"])
    low, high = RULE_NM["cont_in_activ"], RULE_NM["cont_in_activ"] + RULE_NM["cont"]
    for index in range(count):
        x = index * step
        source = (x + low, x + high)
        drain = (x + unit - high, x + unit - low)
        if series == 1 or index == 0:
            shapes.add("met1", source[0], source_bus[1], source[1], width)
        if series == 1 or index == count - 1:
            shapes.add("met1", drain[0], 0, drain[1], drain_bus[3])
        if series > 1 and index < count - 1:
            shapes.add("met1", drain[0], 0, x + step + high, width)
    shapes.add("met1", *source_bus)
    shapes.add("met1", *drain_bus)
    shapes.marks["source"] = source_bus
    shapes.marks["drain"] = drain_bus
    shapes.marks["diff"] = (0, 0, total, width)
    margin = oxide_margin(model)
    if margin:
        shapes.marks["oxide"] = (-margin[0], -margin[1], total + margin[0], width + margin[1])
    return shapes


# ----------------------------------------------------------------------
# Taps and rings
# ----------------------------------------------------------------------

def tap(kind, x0, y0, x1, y1, contacts=None, strap=True):
    """A tap bar: kind p ties the substrate, n an n-well.

    contacts lists the spans along the bar that are contacted (default the
    whole bar). With strap, met1 runs the bar's whole length; without it,
    met1 covers each span.
    """
    if kind not in ("n", "p"):
        raise LayoutError(f"tap kind must be n or p, not {kind!r}")
    shapes = Shapes()
    shapes.add("activ", x0, y0, x1, y1)
    if kind == "p":
        grow = RULE_NM["psd_over_ptap"]
        shapes.add("psd", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    else:
        well = RULE_NM["nwell_over_ntap"]
        shapes.add("nwell", x0 - well, y0 - well, x1 + well, y1 + well)

    across = RULE_NM["cont"]
    space = DRAWN_NM["tap_cont_pitch"] - across
    horizontal = (x1 - x0) >= (y1 - y0)
    if contacts is None:
        contacts = [(x0, x1) if horizontal else (y0, y1)]
    middle = snap(((y0 + y1) if horizontal else (x0 + x1)) / 2 - across / 2)
    side = (DRAWN_NM["ring_met1"] - across) // 2
    end = RULE_NM["met1_past_cont"]

    def metal(low, high):
        if horizontal:
            shapes.add("met1", low, middle - side, high, middle + across + side)
        else:
            shapes.add("met1", middle - side, low, middle + across + side, high)

    for low, high in contacts:
        places = cuts(low, high, across, space, RULE_NM["cont_in_activ"])
        if not places:
            raise LayoutError("a tap bar is too short for a contact")
        for place in places:
            if horizontal:
                shapes.add("cont", place, middle, place + across, middle + across)
            else:
                shapes.add("cont", middle, place, middle + across, place + across)
        if not strap:
            metal(min(low, places[0] - end), max(high, places[-1] + across + end))
    if strap:
        metal(*((x0, x1) if horizontal else (y0, y1)))
    return shapes


def ring(kind, x0, y0, x1, y1, open_side="right", rows=None):
    """A closed tap ring with outer corners (x0, y0) and (x1, y1).

    Activ closes all round and met1 runs along three sides. Tracks leave
    over the open side, so its contacts and their met1 stay within the
    row spans (rows, y ranges that no track crosses), where a dummy at a
    row's end is tied. Mark "tie" is the met1 of the bottom side.
    """
    bar = DRAWN_NM["tap_width"]
    if x1 - x0 < 2 * bar + RULE_NM["activ_space"] or y1 - y0 < 2 * bar + RULE_NM["activ_space"]:
        raise LayoutError("a tap ring needs room inside it")
    inner = (y0 + bar + RULE_NM["cont_space"], y1 - bar - RULE_NM["cont_space"])
    spans = [(max(low, inner[0]), min(high, inner[1])) for low, high in rows or []]
    spans = [(low, high) for low, high in spans if high > low]
    sides = {
        "bottom": (x0, y0, x1, y0 + bar),
        "top":    (x0, y1 - bar, x1, y1),
        "left":   (x0, y0, x0 + bar, y1),
        "right":  (x1 - bar, y0, x1, y1),
    }
    shapes = Shapes()
    for side, box in sides.items():
        if side == open_side:
            reach_gaps(side, [inner[0], *[edge for span in spans for edge in span], inner[1]])
            shapes.extend(tap(kind, *box, contacts=spans, strap=False))
        elif side in ("left", "right"):
            shapes.extend(tap(kind, *box, contacts=[inner]))
        else:
            shapes.extend(tap(kind, *box))
    middle = y0 + bar // 2
    shapes.marks["tie"] = (x0, middle - DRAWN_NM["ring_met1"] // 2, x1, middle + DRAWN_NM["ring_met1"] // 2)
    shapes.marks["inside"] = (x0 + bar, y0 + bar, x1 - bar, y1 - bar)
    return shapes


def reach_gaps(side, edges):
    """Refuse an open side whose tap runs more than LU.d1 allows past its contacts."""
    reach = 2 * RULE_NM["tie_reach"]
    for low, high in zip(edges[::2], edges[1::2]):
        if high - low > reach:
            raise LayoutError(f"the {side} side of a tap ring has {(high - low) / 1000:.2f} um without a contact, "
                              f"over twice the {RULES['tie_reach']:g} um of LU.d and LU.d1")


# ----------------------------------------------------------------------
# Thick-oxide marker
# ----------------------------------------------------------------------

def oxide(group, inside, sections):
    """One ThickGateOx rectangle over a group of thick-oxide devices, within its ring.

    inside is the ring's inner activ edge and sections the placed devices.
    The marker stops TGO.b short of the ring, so the tap ring stays thin-oxide
    activ under NW.e and NW.f, and it covers every PCell's own marker.
    """
    boxes = [section.marks.get("oxide") for section in sections]
    shapes = Shapes()
    if not any(boxes):
        return shapes
    if not all(boxes):
        raise LayoutError(f"group {group} holds thick- and thin-oxide devices; the deck fails where the "
                          f"ThickGateOx edge crosses a device, so each oxide needs its own ring")
    clear = RULE_NM["oxide_activ_space"]
    marker = (inside[0] + clear, inside[1] + clear, inside[2] - clear, inside[3] - clear)
    for x0, y0, x1, y1 in boxes:
        if x0 < marker[0] or y0 < marker[1] or x1 > marker[2] or y1 > marker[3]:
            raise LayoutError(f"group {group}: a thick-oxide device reaches within "
                              f"{RULES['oxide_activ_space']} um (TGO.b) of its ring")
    shapes.add("thickox", *marker)
    shapes.marks["oxide"] = marker
    return shapes
