# ----------------------------------------------------------------------
# shapes.py     Rectangles, marks and cell placements in nm
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import gdstk

from .place import LayoutError

GRID_NM = 5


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

    A kit subclasses it with its own LAYERS table of (layer, datatype).
    """
    rects: dict = field(default_factory=dict)
    marks: dict = field(default_factory=dict)
    places: list = field(default_factory=list)

    LAYERS = {}

    def add(self, layer, x0, y0, x1, y1):
        if layer not in self.LAYERS:
            raise KeyError(layer)
        self.rects.setdefault(layer, []).append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def place(self, name, x, y):
        self.places.append((name, x, y))

    def extend(self, other, dx=0, dy=0):
        for layer, rects in other.rects.items():
            for x0, y0, x1, y1 in rects:
                self.add(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        for name, x, y in other.places:
            self.place(name, x + dx, y + dy)

    def moved(self, dx, dy):
        copy = type(self)()
        copy.extend(self, dx, dy)
        for key, value in self.marks.items():
            copy.marks[key] = tuple(v + (dx if index % 2 == 0 else dy) for index, v in enumerate(value))
        return copy

    def box(self, *layers):
        rects = [rect for layer in (layers or self.rects) for rect in self.rects.get(layer, [])]
        return (min(r[0] for r in rects), min(r[1] for r in rects),
                max(r[2] for r in rects), max(r[3] for r in rects))

    def polygons(self, layer):
        return [gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), *self.LAYERS[layer])
                for x0, y0, x1, y1 in self.rects.get(layer, [])]

    def cell(self, name, library=None):
        """A gdstk cell of the rectangles, with references to the placed cells of library."""
        cell = gdstk.Cell(name)
        for layer in self.rects:
            cell.add(*self.polygons(layer))
        for placed, x, y in self.places:
            if library is None or placed not in library:
                raise LayoutError(f"cell {placed} is placed but not in the device library")
            cell.add(gdstk.Reference(library[placed], (x / 1000, y / 1000)))
        return cell
