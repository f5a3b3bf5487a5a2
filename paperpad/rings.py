# ----------------------------------------------------------------------
# rings.py     Guard rings and centroids of the matched groups
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import kits, netlist
from .layout import place, sg13g2, sky130
from .layout.shapes import OWNER

CELL = place.CELL

# Gates whose centres differ by no more than this in y share a row, in um
ROW_TOLERANCE = 0.001

RAIL = {"n": "vss", "p": "vdd"}
TAP = {"n": "p-tap", "p": "n-tap"}


class RingError(Exception):
    pass


# ----------------------------------------------------------------------
# Kit layers
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Tech:
    layers: dict
    label: tuple
    diffusion: str
    contact: str
    implant: str
    chain: tuple


TECHS = {
    "sky130": Tech(sky130.LAYERS, sky130.LABEL, diffusion="diff", contact="licon", implant="psdm",
                   chain=("licon", "li", "mcon", "met1", "via", "met2")),
    "sg13g2": Tech(sg13g2.LAYERS, sg13g2.LABEL, diffusion="activ", contact="cont", implant="psd",
                   chain=("cont", "met1", "via", "met2")),
}


def taps(kit_name, flat):
    """(p-tap, n-tap) regions of the whole layout."""
    if kit_name == "sky130":
        return (flat["tap"] & flat["psdm"]) - flat["nwell"], flat["tap"] & flat["nsdm"] & flat["nwell"]
    return (flat["activ"] & flat["psd"]) - flat["nwell"], (flat["activ"] & flat["nwell"]) - flat["psd"]


# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

@dataclass
class Device:
    name: str
    gates: list = field(default_factory=list)
    body: db.Region = field(default_factory=db.Region)

    def centres(self, unit):
        """(area, x, y) of each gate, in um2 and um for a database unit in um."""
        return [(area * unit * unit, x * unit, y * unit) for area, x, y in map(centre, self.gates)]

    def centroid(self, unit):
        """Area-weighted mean of the gate centres, in um."""
        centres = self.centres(unit)
        area = sum(weight for weight, _, _ in centres)
        return (sum(weight * x for weight, x, _ in centres) / area,
                sum(weight * y for weight, _, y in centres) / area)


@dataclass
class Ring:
    group: str
    polarity: str
    nets: tuple = ()
    contacts: int = 0
    box: tuple = None
    problem: str = None

    @property
    def kind(self):
        return TAP[self.polarity]

    @property
    def rail(self):
        return RAIL[self.polarity]


@dataclass
class Pair:
    group: str
    first: str
    second: str
    first_centre: tuple
    second_centre: tuple
    pitch: float

    @property
    def offset(self):
        return (self.second_centre[0] - self.first_centre[0], self.second_centre[1] - self.first_centre[1])

    @property
    def distance(self):
        return math.hypot(*self.offset)

    @property
    def problem(self):
        if self.pitch is None:
            return f"{self.group}: no row holds two gates of {self.first}/{self.second}, so the finger pitch is unknown"
        if self.distance >= self.pitch:
            return (f"{self.group}: the centroids of {self.first} and {self.second} are {self.distance:.3f} um apart, "
                    f"not under the finger pitch of {self.pitch:.3f} um")
        return None


@dataclass
class Result:
    kit: str
    path: Path
    form: str
    rings: list
    pairs: list

    def failures(self):
        return [ring.problem for ring in self.rings if ring.problem] + \
               [pair.problem for pair in self.pairs if pair.problem]

    def ring(self, group):
        return next(ring for ring in self.rings if ring.group == group)

    def pair(self, first, second):
        return next(pair for pair in self.pairs if (pair.first, pair.second) == (first, second))


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def centre(polygon):
    """(area, x, y) of a polygon, in database units."""
    area = moment_x = moment_y = 0.0
    contours = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(index))
                                                     for index in range(polygon.holes())]
    for points in contours:
        for first, second in zip(points, points[1:] + points[:1]):
            cross = first.x * second.y - second.x * first.y
            area += cross
            moment_x += (first.x + second.x) * cross
            moment_y += (first.y + second.y) * cross
    return abs(area) / 2, moment_x / (3 * area), moment_y / (3 * area)


def pitch(centres):
    """Least x distance between neighbouring gate centres of one row, or None without a row of two."""
    rows = []
    for x, y in sorted(centres, key=lambda point: point[1]):
        if rows and round(y - rows[-1][-1][1], 9) <= ROW_TOLERANCE:
            rows[-1].append((x, y))
        else:
            rows.append([(x, y)])
    spaces = []
    for row in rows:
        xs = sorted(x for x, _ in row)
        spaces += [right - left for left, right in zip(xs, xs[1:])]
    return min(spaces) if spaces else None


def filled(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def enclosing(region, box):
    """The smallest polygon of the region that has a hole and holds the box within its outline."""
    found = [polygon for polygon in region.each_merged()
             if polygon.holes() and (db.Region(box) - filled(polygon)).is_empty()]
    return min(found, key=lambda polygon: polygon.bbox().area(), default=None)


# ----------------------------------------------------------------------
# Reading the GDS
# ----------------------------------------------------------------------

def load(path):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: the layout is missing; run paperpad layout first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: KLayout cannot read it ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(CELL):
        raise RingError(f"{path}: there is no top cell {CELL}")
    return layout, layout.cell(CELL)


def devices(layout, top, tech):
    """{name: Device} of every owned gate: owned diffusion AND owned poly of the top cell, and
    diffusion AND poly of each owned cell reference."""
    diffusion, poly = layout.layer(*tech.layers[tech.diffusion]), layout.layer(*tech.layers["poly"])
    found = {}

    def device(name):
        return found.setdefault(name, Device(name))

    pieces = {}
    for index, key in ((diffusion, "diffusion"), (poly, "poly")):
        for shape in top.shapes(index).each():
            owner = shape.property(OWNER)
            if owner is not None and shape.polygon is not None:
                pieces.setdefault(str(owner), {}).setdefault(key, db.Region()).insert(shape.polygon)
    for name, layers in pieces.items():
        body = layers.get("diffusion", db.Region())
        device(name).body += body
        device(name).gates += list((body & layers.get("poly", db.Region())).each_merged())

    for instance in top.each_inst():
        owner = instance.property(OWNER)
        if owner is None:
            continue
        cell = instance.cell
        body = db.Region(cell.begin_shapes_rec(diffusion))
        gates = body & db.Region(cell.begin_shapes_rec(poly))
        for transformation in instance.cell_inst.each_cplx_trans():
            device(str(owner)).body += body.transformed(transformation)
            device(str(owner)).gates += list(gates.transformed(transformation).each_merged())

    return found


def polarity(device, flat, tech):
    """n or p from the layers over the device's gates, None where they disagree: a PMOS gate sits in
    n-well under the p implant."""
    gates = db.Region(device.gates).merged()
    pmos = gates.interacting(flat["nwell"] & flat[tech.implant]).count()
    nmos = gates.not_interacting(flat["nwell"]).not_interacting(flat[tech.implant]).count()
    if pmos == gates.count() and pmos:
        return "p"
    if nmos == gates.count() and nmos:
        return "n"
    return None


def connectivity(layout, top, kit_name, tech):
    """(LayoutToNetlist with the ring's tap up to the labelled met2 extracted, its tap layer, its text layer)."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = lambda name: extractor.make_polygon_layer(layout.layer(*tech.layers[name]), name)
    if kit_name == "sky130":
        tap = layer("tap")
    else:
        # Poly cuts the device diffusion so that a channel never joins its source and drain
        tap = layer("activ") - layer("poly")
        extractor.register(tap, "tap")
    chain = [tap] + [layer(name) for name in tech.chain]
    pins = layer("met2_pin")
    texts = extractor.make_text_layer(layout.layer(*tech.label), "label")
    for shapes in chain + [pins]:
        extractor.connect(shapes)
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(lower, upper)
    extractor.connect(chain[-1], pins)
    extractor.connect(chain[-1], texts)
    extractor.connect(pins, texts)
    extractor.extract_netlist()
    return extractor, tap, texts


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

def ring_of(group, kind, box, tap, flat, tech, probe, unit):
    """The ring of p- or n-tap round a group's box, with its contacts and nets."""
    ring = Ring(group, kind)
    found = enclosing(tap, box)
    if found is None:
        near = [polygon for polygon in tap.each_merged() if polygon.bbox().overlaps(box)]
        ring.problem = f"ring of {group} has a gap" if near else f"{group} has no ring of {ring.kind}"
        return ring

    ring.box = tuple(value * unit for value in (found.bbox().left, found.bbox().bottom,
                                                 found.bbox().right, found.bbox().top))
    contacts = flat[tech.contact].inside(db.Region(found))
    ring.contacts = contacts.count()
    if not ring.contacts:
        ring.problem = f"ring of {group} has no contacts"
        return ring

    ring.nets = probe(next(iter(contacts.each())).bbox().center())
    if not ring.nets:
        ring.problem = f"ring of {group} is not joined to a rail"
    elif ring.nets != (ring.rail,):
        ring.problem = f"ring of {group} is tied to {' and '.join(ring.nets)}, not {ring.rail}"
    return ring


def measure(kit_name, gds_path):
    """Rings and pair centroids of every matched group. A faulty ring or pair is listed in the result;
    an input that cannot be read raises RingError."""
    kit = kits.get(kit_name)
    tech = TECHS[kit.name]
    path = Path(gds_path)
    layout, top = load(path)
    unit = layout.dbu

    found = devices(layout, top, tech)
    names = sorted(name for name in found if name != "dummy")
    if not names:
        raise RingError(f"{path}: no shape or cell reference names its device (GDS property {OWNER})")
    form = place.form_name(names)

    flat = {name: db.Region(top.begin_shapes_rec(layout.layer(*numbers))) for name, numbers in tech.layers.items()}
    p_tap, n_tap = taps(kit.name, flat)
    tap = {"n": p_tap, "p": n_tap}
    extractor, tap_layer, texts = connectivity(layout, top, kit.name, tech)

    def probe(point):
        net = extractor.probe_net(tap_layer, point)
        if net is None:
            return ()
        labels = db.Shapes()
        extractor.shapes_of_net(net, texts, True, labels)
        return tuple(sorted({shape.text_string for shape in labels.each() if shape.is_text()}))

    rings, pairs = [], []
    for group, members in netlist.MATCHED[form].items():
        missing = [name for pair in members for name in pair if name not in found or not found[name].gates]
        if missing:
            raise RingError(f"{path}: {group} needs {', '.join(missing)}, which the layout does not hold")
        polarities = {name: polarity(found[name], flat, tech) for pair in members for name in pair}
        unclear = [name for name, kind in polarities.items() if kind is None]
        if unclear:
            raise RingError(f"{path}: {group}: the gates of {', '.join(unclear)} are neither all NMOS nor all PMOS")
        polarities = set(polarities.values())
        if len(polarities) > 1:
            raise RingError(f"{path}: {group} holds both NMOS and PMOS devices")

        body = db.Region()
        for pair in members:
            for name in pair:
                body += found[name].body
        kind = polarities.pop()
        rings.append(ring_of(group, kind, body.bbox(), tap[kind], flat, tech, probe, unit))

        for first, second in members:
            spacing = pitch([(x, y) for name in (first, second) for _, x, y in found[name].centres(unit)])
            pairs.append(Pair(group, first, second, found[first].centroid(unit), found[second].centroid(unit), spacing))
    return Result(kit.name, path, form, rings, pairs)


def check(kit_name, gds_path):
    """The measured rings and pairs; any failure is raised, naming every failing group and pair."""
    result = measure(kit_name, gds_path)
    failures = result.failures()
    if failures:
        raise RingError(f"{result.path}: " + "; ".join(failures))
    return result


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def point(values):
    return "(" + ", ".join(f"{value:.3f}" for value in values) + ")"


def format_result(result):
    width = max(len(ring.group) for ring in result.rings)
    lines = [f"{'group':{width}s}  {'ring':5s}  {'net':8s}  {'contacts':>8s}  {'ring box um':38s}  result"]
    for ring in result.rings:
        box = point(ring.box[:2]) + " " + point(ring.box[2:]) if ring.box else "-"
        lines.append(f"{ring.group:{width}s}  {ring.kind:5s}  {','.join(ring.nets) or '-':8s}  {ring.contacts:8d}  "
                     f"{box:38s}  {'FAIL' if ring.problem else 'ok'}")
    lines += ["", f"{'group':{width}s}  {'pair':9s}  {'centroid A um':20s}  {'centroid B um':20s}  "
                  f"{'distance um':>11s}  {'pitch um':>8s}  result"]
    for pair in result.pairs:
        spacing = "-" if pair.pitch is None else f"{pair.pitch:.3f}"
        lines.append(f"{pair.group:{width}s}  {pair.first + '/' + pair.second:9s}  {point(pair.first_centre):20s}  "
                     f"{point(pair.second_centre):20s}  {pair.distance:11.3f}  {spacing:>8s}  "
                     f"{'FAIL' if pair.problem else 'ok'}")
    return "\n".join(lines)


def run(kit_name, gds_path=None):
    kit = kits.get(kit_name)
    path = Path(gds_path) if gds_path else kits.ROOT / "build" / "layout" / kit.name / f"{CELL}.gds"
    result = measure(kit.name, path)
    print(f"rings and centroids of the matched groups of {path} ({result.form})")
    print(format_result(result))
    failures = result.failures()
    if failures:
        raise RingError("; ".join(failures))
    print(f"{len(result.rings)} matched groups of {kit.name} passed, each closed in a ring tied to its rail "
          f"with the centroids of its pairs under one finger pitch")
    return result
