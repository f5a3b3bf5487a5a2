# ----------------------------------------------------------------------
# couplings.py     Net-to-net capacitance of an extracted netlist
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

from . import kits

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


def logical_lines(text):
    lines = []
    for count, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((count, line))
    return lines


def read(path, cell=CELL):
    """(nets, {(net, net): farads}) of one subcircuit: every net that a line names, and the
    capacitance between each pair of nets, summed over its capacitors, the pair in name order."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: the extracted netlist is missing")
    nets, found, inside, closed = set(), {}, False, False
    for count, line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        where = f"{path.name}:{count}"
        if keyword == ".subckt":
            if inside:
                raise CouplingError(f"{where}: a subcircuit starts inside {cell}")
            if len(words) > 1 and words[1] == cell:
                inside = True
                nets.update(words[2:])
            continue
        if keyword == ".ends" and inside:
            if len(words) > 1 and words[1] != cell:
                raise CouplingError(f"{where}: {words[1]} ends inside {cell}")
            inside, closed = False, True
            continue
        if not inside:
            continue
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
    if not closed:
        raise CouplingError(f"{path}: no whole subcircuit {cell}")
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
