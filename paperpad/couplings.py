# ----------------------------------------------------------------------
# couplings.py     Net-to-net capacitance of an extracted netlist
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

from . import kits
from .layout import place

CELL = "opamp"

# The pairs that the layout keeps apart and the report prints (plan, section 7)
PAIRS = (("inp", "n1"), ("inp", "n2"), ("inn", "n1"), ("inn", "n2"),
         ("out", "ibias"), ("out", "nb"), ("out", "d1"))

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)


# Nodes of each element: None for an instance, whose last word is its subcircuit
NODES = {"x": None, "m": 4, "r": 2, "d": 2, "l": 2, "q": 3}


class CouplingError(Exception):
    pass


def value(text, where):
    """A SPICE number with its scale suffix, in SI units."""
    found = VALUE.match(text)
    if not found:
        raise CouplingError(f"{where}: {text!r} is not a capacitance")
    number = float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1)
    if not math.isfinite(number) or number < 0:
        raise CouplingError(f"{where}: {text!r} is not a capacitance")
    return number


def read(path, cell=CELL):
    """(nets, {(net, net): farads}) of one subcircuit: every net that a line names, and the
    capacitance between each pair of nets, summed over its capacitors, the pair in name order."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: the extracted netlist is missing")
    try:
        ports, body = place.subcircuit(path, cell)
    except place.LayoutError as error:
        raise CouplingError(str(error)) from None
    nets, found = set(ports), {}
    for count, words in body:
        keyword = words[0].lower()
        where = f"{path.name}:{count}"
        if keyword in (".subckt", ".ends"):
            raise CouplingError(f"{where}: {words[0]} inside {cell}")
        if keyword[0] == "c":
            if len(words) < 4:
                raise CouplingError(f"{where}: a capacitor needs two nets and a value")
            first, second = words[1], words[2]
            farads = value(words[3], where)
            nets.update((first, second))
            if first != second:
                key = tuple(sorted((first, second)))
                found[key] = found.get(key, 0.0) + farads
        elif keyword[0] in NODES:
            nodes = [word for word in words[1:] if "=" not in word]
            nets.update(nodes[:-1] if NODES[keyword[0]] is None else nodes[:NODES[keyword[0]]])
    return nets, found


def table(path, pairs=PAIRS, cell=CELL):
    """[(net, net, fF)] for the given pairs; a net that the netlist does not hold fails."""
    nets, found = read(path, cell)
    missing = sorted({net for pair in pairs for net in pair} - nets)
    if missing:
        raise CouplingError(f"{path}: the netlist has no net {', '.join(missing)}")
    return [(first, second, found.get(tuple(sorted((first, second))), 0.0) * 1e15) for first, second in pairs]


def format_table(rows):
    lines = [f"{'from':6s} {'to':6s} {'fF':>8s}"]
    lines += [f"{first:6s} {second:6s} {femtofarads:8.2f}" for first, second, femtofarads in rows]
    return "\n".join(lines)


def run(kit_name, netlist_path=None):
    kit = kits.get(kit_name)
    path = Path(netlist_path) if netlist_path else \
        kits.ROOT / "build" / "signoff" / f"opamp_{kit.name}" / "netlists" / f"{CELL}.spice"
    rows = table(path)
    print(f"couplings of the extracted netlist {path}")
    print(format_table(rows))
    return rows
