# ----------------------------------------------------------------------
# make_ring_cases.py     Edited op-amp layouts for the ring check
# ----------------------------------------------------------------------
# Imported by tests/test_rings.py, which writes each case into its own tmp_path.

from pathlib import Path

import klayout.db as db

from paperpad import netlist
from paperpad.layout import place, sg13g2, sky130
from paperpad.layout.shapes import OWNER

TECHS = {"sky130": sky130, "sg13g2": sg13g2}

# Tap, contact and metal layers of a ring, tap first
RING = {"sky130": ("tap", "licon", "li", "mcon", "met1"),
        "sg13g2": ("activ", "cont", "met1")}

DIFFUSION = {"sky130": "diff", "sg13g2": "activ"}


# ----------------------------------------------------------------------
# Layout access
# ----------------------------------------------------------------------

def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(place.CELL)


def write(layout, target):
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return Path(target)


def index(layout, kit, name):
    return layout.layer(*TECHS[kit].LAYERS[name])


def owners(top):
    names = {shape.property(OWNER) for layer in top.layout().layer_indexes() for shape in top.shapes(layer).each()}
    names |= {instance.property(OWNER) for instance in top.each_inst()}
    return sorted(str(name) for name in names - {None, "dummy"})


def device_box(layout, top, kit, device):
    """Bounding box of a device's diffusion, in the top cell's coordinates."""
    diffusion = index(layout, kit, DIFFUSION[kit])
    box = db.Box()
    for shape in top.shapes(diffusion).each():
        if shape.property(OWNER) == device:
            box += shape.bbox()
    for instance in top.each_inst():
        if instance.property(OWNER) == device:
            box += instance.cell.bbox(diffusion).transformed(instance.cplx_trans)
    return box


def group_box(layout, top, kit, group):
    matched = netlist.MATCHED[place.form_name(owners(top))][group]
    box = db.Box()
    for pair in matched:
        for device in pair:
            box += device_box(layout, top, kit, device)
    return box


def ring(layout, top, kit, group):
    """The merged tap polygon of the top cell round a group."""
    box = group_box(layout, top, kit, group)
    tap = db.Region(top.shapes(index(layout, kit, RING[kit][0]))).merged()
    found = [polygon for polygon in tap.each() if box.inside(polygon.bbox()) and polygon.holes()]
    if not found:
        raise ValueError(f"no ring round {group}")
    return min(found, key=lambda polygon: polygon.bbox().area()), box


def cut(top, layer, box):
    """Take a box out of every shape of one layer of the top cell, keeping their properties."""
    shapes = top.shapes(layer)
    hit = list(shapes.each_overlapping(box))
    for shape in hit:
        pieces = db.Region(shape.polygon) - db.Region(box)
        properties = shape.prop_id
        shapes.erase(shape)
        for piece in pieces.each():
            shapes.insert(piece, properties)


def trunk(layout, top, kit, net):
    """The met2 bar of the top cell that carries a port text."""
    met2 = db.Region(top.shapes(index(layout, kit, "met2"))).merged()
    for shape in top.shapes(layout.layer(*TECHS[kit].LABEL)).each():
        if shape.is_text() and shape.text_string == net:
            for polygon in met2.each():
                if polygon.inside(shape.text.position()):
                    return polygon
    raise ValueError(f"no met2 trunk carries {net}")


# ----------------------------------------------------------------------
# Edits
# ----------------------------------------------------------------------

def gap(kit, source, target, group, height=1000):
    """A slot of the given height in nm across the left side of a group's ring, through its tap, contacts and metal."""
    layout, top = read(source)
    polygon, box = ring(layout, top, kit, group)
    left = polygon.bbox().left
    middle = box.center().y
    side = db.Region(polygon) & db.Region(db.Box(left, middle - height // 2, box.left, middle + height // 2))
    inner = min(piece.bbox().right for piece in side.each() if piece.bbox().left == left)
    slot = db.Box(left - 100, middle - height // 2, inner, middle + height // 2)
    for name in RING[kit]:
        cut(top, index(layout, kit, name), slot)
    return write(layout, target)


def clear(layout, top, kit, group, names):
    """Delete the shapes of the given layers that lie on a group's ring."""
    polygon, _ = ring(layout, top, kit, group)
    area = db.Region(polygon)
    for name in names:
        shapes = top.shapes(index(layout, kit, name))
        gone = [shape for shape in shapes.each_overlapping(polygon.bbox())
                if (db.Region(shape.bbox()) - area).is_empty()]
        for shape in gone:
            shapes.erase(shape)


def missing(kit, source, target, group):
    """A group's ring without its tap and contacts."""
    layout, top = read(source)
    clear(layout, top, kit, group, RING[kit][:2])
    return write(layout, target)


def uncontacted(kit, source, target, group):
    """A group's ring with its tap but none of its contacts."""
    layout, top = read(source)
    clear(layout, top, kit, group, RING[kit][1:2])
    return write(layout, target)


def unlabelled(kit, source, target, net):
    """The layout without the port text of one net."""
    layout, top = read(source)
    shapes = top.shapes(layout.layer(*TECHS[kit].LABEL))
    for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text_string == net]:
        shapes.erase(shape)
    return write(layout, target)


def wrong_rail(kit, source, target, group, rail, other):
    """A group's ring moved to the other rail's trunk, its vias on its own rail's trunk removed."""
    layout, top = read(source)
    polygon, _ = ring(layout, top, kit, group)
    met1 = db.Region(top.shapes(index(layout, kit, "met1"))).merged()
    # Source buses that share the ring's met1 lose their vias on the trunk as well, since
    # any of them left would hold the ring on its own rail.
    ring_metal = met1.interacting(db.Region(polygon))
    joins = db.Region(trunk(layout, top, kit, rail)) & ring_metal

    vias = top.shapes(index(layout, kit, "via"))
    removed = [shape for shape in vias.each() if not (db.Region(shape.bbox()) & joins).is_empty()]
    if not removed:
        raise ValueError(f"no via joins the ring of {group} to {rail}")
    # The lowest via is the tie strap's, off the ring's bottom side
    strap = min((shape.bbox() for shape in removed), key=lambda via: via.bottom)
    for shape in removed:
        vias.erase(shape)

    bar = trunk(layout, top, kit, other).bbox()
    x, y = bar.center().x, strap.center().y
    half = strap.height() // 2
    reach = half + 60
    top.shapes(index(layout, kit, "met1")).insert(
        db.Box(min(strap.left, bar.left), y - reach, max(strap.right, bar.right), y + reach))
    top.shapes(index(layout, kit, "met2")).insert(
        db.Box(bar.left, min(bar.bottom, y - reach), bar.right, max(bar.top, y + reach)))
    vias.insert(db.Box(x - half, y - half, x + half, y + half))
    return write(layout, target)


def shift(kit, source, target, device, dx):
    """Every owned shape and cell reference of one device moved by dx nm in x."""
    layout, top = read(source)
    move = db.Trans(dx, 0)
    for layer in layout.layer_indexes():
        shapes = top.shapes(layer)
        for shape in [shape for shape in shapes.each() if shape.property(OWNER) == device]:
            shapes.transform(shape, move)
    for instance in [instance for instance in top.each_inst() if instance.property(OWNER) == device]:
        instance.transform(move)
    return write(layout, target)


def drop(kit, source, target, device):
    """The layout without the owned shapes and cell references of one device."""
    layout, top = read(source)
    for layer in layout.layer_indexes():
        shapes = top.shapes(layer)
        for shape in [shape for shape in shapes.each() if shape.property(OWNER) == device]:
            shapes.erase(shape)
    for instance in [instance for instance in top.each_inst() if instance.property(OWNER) == device]:
        instance.delete()
    return write(layout, target)


# ----------------------------------------------------------------------
# Broken files
# ----------------------------------------------------------------------

def small(target, cell):
    """A GDS of one cell that holds one unowned rectangle of SKY130 diffusion."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(*sky130.LAYERS["diff"])).insert(db.Box(0, 0, 1000, 1000))
    return write(layout, target)


def garbled(target):
    """A text file named as a GDS."""
    Path(target).write_text("opamp\nthis is not a stream file\n")
    return Path(target)
