# ----------------------------------------------------------------------
# shapes.py     Rectangles, marks and cell placements in nm
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import gdstk

from .place import LayoutError

GRID_NM = 5

# GDS property attribute that names the device of a diffusion, gate or unit cell
OWNER = 1


def nm(value):
    """um to integer nm on the 5 nm grid; a value off the grid is refused."""
    count = round(value * 1000)
    if abs(count - value * 1000) > 1e-6 or count % GRID_NM:
        raise LayoutError(f"{value} um is not on the {GRID_NM / 1000} um grid")
    return count


def snap(value):
    return int(value) - int(value) % GRID_NM


def snap_up(value):
    return GRID_NM * math.ceil(value / GRID_NM)


def cuts(low, high, size, space, inset):
    """Origins of a centred row of square cuts between low and high."""
    room = high - low - 2 * inset
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    start = low + snap((high - low - span) / 2)
    return [start + index * (size + space) for index in range(count)]


@dataclass
class Shapes:
    """Rectangles in nm by layer name, a few named points and boxes, and placed cells.

    A kit subclasses it with its own LAYERS table of (layer, datatype). owners
    names the device of some rectangles and placed cells, written to the GDS as
    property OWNER, so that a check can tell the fingers of a group apart.
    """
    rects: dict = field(default_factory=dict)
    marks: dict = field(default_factory=dict)
    places: list = field(default_factory=list)
    owners: dict = field(default_factory=dict)
    reflected: dict = field(default_factory=dict)
    fingers: list = field(default_factory=list)

    LAYERS = {}
    OWNED = ()
    BOXES = ("source", "drain", "diff", "oxide", "inside", "tie")

    def add(self, layer, x0, y0, x1, y1, owner=None):
        if layer not in self.LAYERS:
            raise KeyError(layer)
        rect = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.rects.setdefault(layer, []).append(rect)
        if owner:
            self.owners[(layer, rect)] = owner

    def place(self, name, x, y, owner=None, reflected=(False, False)):
        """A placed cell; reflected says whether it is mirrored in x and in y."""
        self.places.append((name, x, y))
        if owner:
            self.owners[(name, x, y)] = owner
        if any(reflected):
            self.reflected[(name, x, y)] = tuple(reflected)

    def own(self, owner):
        """Name owner as the device of every rectangle of the OWNED layers and every placed cell."""
        for layer in self.OWNED:
            for rect in self.rects.get(layer, []):
                self.owners[(layer, rect)] = owner
        for name, x, y in self.places:
            self.owners[(name, x, y)] = owner

    def extend(self, other, dx=0, dy=0):
        for layer, rects in other.rects.items():
            for x0, y0, x1, y1 in rects:
                self.add(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy, other.owners.get((layer, (x0, y0, x1, y1))))
        for name, x, y in other.places:
            self.place(name, x + dx, y + dy, other.owners.get((name, x, y)),
                       other.reflected.get((name, x, y), (False, False)))

    def moved(self, dx, dy):
        copy = type(self)()
        copy.extend(self, dx, dy)
        for key, value in self.marks.items():
            copy.marks[key] = tuple(v + (dx if index % 2 == 0 else dy) for index, v in enumerate(value))
        return copy

    def turned(self, width=None, height=None):
        """A copy mirrored about x = width / 2, y = height / 2 or both (turned by 180 degrees)."""
        def x(value):
            return value if width is None else width - value

        def y(value):
            return value if height is None else height - value

        copy = type(self)()
        for layer, rects in self.rects.items():
            for rect in rects:
                x0, y0, x1, y1 = rect
                copy.add(layer, x(x0), y(y0), x(x1), y(y1), self.owners.get((layer, rect)))
        for name, px, py in self.places:
            flip_x, flip_y = self.reflected.get((name, px, py), (False, False))
            copy.place(name, x(px), y(py), self.owners.get((name, px, py)),
                       (flip_x != (width is not None), flip_y != (height is not None)))
        for key, value in self.marks.items():
            moved = tuple(y(v) if index % 2 else x(v) for index, v in enumerate(value))
            if key in self.BOXES:
                x0, y0, x1, y1 = moved
                moved = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
            copy.marks[key] = moved
        return copy

    def box(self, *layers):
        rects = [rect for layer in (layers or self.rects) for rect in self.rects.get(layer, [])]
        return (min(r[0] for r in rects), min(r[1] for r in rects),
                max(r[2] for r in rects), max(r[3] for r in rects))

    def polygons(self, layer):
        found = []
        for rect in self.rects.get(layer, []):
            x0, y0, x1, y1 = rect
            polygon = gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), *self.LAYERS[layer])
            if (layer, rect) in self.owners:
                polygon.set_gds_property(OWNER, self.owners[(layer, rect)])
            found.append(polygon)
        return found

    def cell(self, name, library=None):
        """A gdstk cell of the rectangles, with references to the placed cells of library."""
        cell = gdstk.Cell(name)
        for layer in self.rects:
            cell.add(*self.polygons(layer))
        for placed, x, y in self.places:
            if library is None or placed not in library:
                raise LayoutError(f"cell {placed} is placed but not in the device library")
            flip_x, flip_y = self.reflected.get((placed, x, y), (False, False))
            reference = gdstk.Reference(library[placed], (x / 1000, y / 1000), rotation=math.pi if flip_x else 0,
                                        x_reflection=flip_x != flip_y)
            if (placed, x, y) in self.owners:
                reference.set_gds_property(OWNER, self.owners[(placed, x, y)])
            cell.add(reference)
        return cell
