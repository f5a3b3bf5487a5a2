# ----------------------------------------------------------------------
# tables.py     Lookups in the IC tables
# ----------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from . import characterise, kits, spice

KEYS = ["device", "corner", "l_um", "w_um", "vds", "vsb"]
LOGARITHMIC = {"i0_a"}


class TableError(Exception):
    pass


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def read(path, columns, command):
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path}: the table is missing; run `{command}`")
    try:
        frame = pd.read_csv(path, comment="#")
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: can't read the table ({error})") from None
    missing = [column for column in columns if column not in frame.columns]
    if missing:
        raise TableError(f"{path}: columns {', '.join(missing)} are missing")
    if frame.empty:
        raise TableError(f"{path}: the table holds no rows")
    for column in columns:
        if column in ("device", "corner"):
            continue
        numbers = pd.to_numeric(frame[column], errors="coerce")
        bad = numbers.isna() | ~np.isfinite(numbers)
        if bad.any():
            row = int(bad.to_numpy().argmax())
            raise TableError(f"{path}: row {row + 1} has no number in column {column} ({frame[column].iloc[row]!r})")
        frame[column] = numbers
    return frame


def load(kit, table_paths=None, summary_path=None):
    """The tables of a kit: its device files, or the table file or files given."""
    command = f"paperpad characterise --kit {kit.name}"
    if table_paths is None:
        table_paths = characterise.table_paths(kit)
    elif isinstance(table_paths, (str, Path)):
        table_paths = [table_paths]
    table = pd.concat([read(path, characterise.TABLE_COLUMNS, command) for path in table_paths], ignore_index=True)
    summary = read(summary_path or characterise.summary_path(kit), characterise.SUMMARY_COLUMNS, command)
    return Tables(kit, table, summary)


# ----------------------------------------------------------------------
# Lookups
# ----------------------------------------------------------------------

@dataclass
class Condition:
    device: str
    corner: str
    length: float
    finger: float
    vds: float
    vsb: float


class Tables:
    """IC tables of one kit, read by device model name. Finger widths must be swept values.
    L is interpolated in log L between the neighbouring swept lengths, VDS linearly between
    the swept values and VSB between its swept values along the body-effect law; anything
    outside the swept range fails with the axis and value named."""

    def __init__(self, kit, table, summary):
        self.kit = kit
        self.table = table
        self.summary = summary
        self.groups = {key: frame for key, frame in table.groupby(KEYS, sort=False)}
        for key, rows in self.groups.items():
            for column in ("ic", "vgs"):
                if not np.all(np.diff(rows[column].to_numpy()) > 0):
                    raise TableError(f"{column} does not rise through the block of {describe(key)}; "
                                     f"the table is garbled")

    def _axis(self, rows, column, value, name, unit):
        values = sorted(set(rows[column].round(6)))
        matched = [known for known in values if math.isclose(known, value, rel_tol=1e-6, abs_tol=1e-9)]
        if not matched:
            listed = ", ".join(f"{known:g}" for known in values)
            raise TableError(f"{name} {value:g}{unit} is not a swept value ({listed}{unit})")
        return rows[np.isclose(rows[column], matched[0], rtol=1e-6, atol=1e-9)]

    def _lengths(self, rows, length):
        """Swept lengths and their weights: the length itself, or its two neighbours in log L."""
        values = sorted(set(float(value) for value in rows["l_um"].round(6)))
        for known in values:
            if math.isclose(known, length, rel_tol=1e-6):
                return [(known, 1.0)]
        if not values[0] < length < values[-1]:
            raise TableError(f"L {length:g} um lies outside the swept {values[0]:g} to {values[-1]:g} um")
        lower = max(known for known in values if known < length)
        upper = min(known for known in values if known > length)
        share = math.log(length / lower) / math.log(upper / lower)
        return [(lower, 1 - share), (upper, share)]

    def weights(self, condition):
        """Swept conditions and the weights that blend them into the one asked for."""
        rows = self.summary
        if condition.device not in set(rows["device"]):
            raise TableError(f"device {condition.device} is not in the {self.kit.name} tables "
                             f"({', '.join(sorted(set(rows['device'])))})")
        rows = rows[rows["device"] == condition.device]
        if condition.corner not in set(rows["corner"]):
            raise TableError(f"corner {condition.corner} is not tabled ({', '.join(sorted(set(rows['corner'])))})")
        rows = rows[rows["corner"] == condition.corner]
        shortest = self.kit.device(condition.device).min_length
        if condition.length < shortest * (1 - 1e-6):
            raise TableError(f"L {condition.length:g} um is under the {shortest:g} um minimum of {condition.device}")
        found = []
        for length, weight in self._lengths(rows, condition.length):
            at_length = rows[np.isclose(rows["l_um"], length, rtol=1e-6)]
            at_length = self._axis(at_length, "w_um", condition.finger, "finger width", " um")
            found += [(key, weight * share) for key, share in self._bias(condition, at_length, length)]
        return found

    def _bias(self, condition, rows, length):
        """Weights over VDS (linear between swept values) and VSB (the shift from VSB 0 at
        half the supply, between the two neighbouring swept values along the body-effect law)."""
        flat = rows[rows["vsb"] == 0]
        swept = sorted(set(flat["vds"]))
        if not swept:
            raise TableError(f"the table holds no VSB 0 rows of {condition.device} at {condition.corner}, "
                             f"L {length:g} um, W {condition.finger:g} um")
        if condition.vds < swept[0] - 1e-9 or condition.vds > swept[-1] + 1e-9:
            raise TableError(f"VDS {condition.vds:g} V lies outside the swept {swept[0]:g} to {swept[-1]:g} V "
                             f"at {condition.corner}")
        key = [condition.device, condition.corner, length, float(rows["w_um"].iloc[0])]
        upper = min(index for index, vds in enumerate(swept) if vds >= condition.vds - 1e-9)
        lower = max(upper - 1, 0)
        found = {}
        if swept[upper] - swept[lower] < 1e-9 or abs(swept[upper] - condition.vds) < 1e-9:
            found[tuple(key + [swept[upper], 0.0])] = 1.0
        else:
            share = (condition.vds - swept[lower]) / (swept[upper] - swept[lower])
            found[tuple(key + [swept[lower], 0.0])] = 1 - share
            found[tuple(key + [swept[upper], 0.0])] = share
        if condition.vsb < -1e-9:
            raise TableError(f"VSB {condition.vsb:g} V lies outside the swept 0 V and up at {condition.corner}")
        if condition.vsb > 1e-9:
            biased = rows[rows["vsb"] > 0]
            if biased.empty:
                raise TableError(f"VSB {condition.vsb:g} V: the finger width {condition.finger:g} um "
                                 f"is swept at VSB 0 only")
            at = float(biased["vds"].iloc[0])
            grid = [0.0] + sorted(set(float(value) for value in biased["vsb"]))
            if condition.vsb > grid[-1] + 1e-9:
                raise TableError(f"VSB {condition.vsb:g} V lies outside the swept 0 to {grid[-1]:g} V "
                                 f"at {condition.corner}")
            high = min(index for index, vsb in enumerate(grid) if vsb >= condition.vsb - 1e-9)
            low = max(high - 1, 0)
            share = 1.0 if high == low else body_share(condition.vsb, grid[low], grid[high])
            for vsb, weight in ((grid[high], share), (grid[low], 1 - share), (0.0, -1.0)):
                place = tuple(key + [at, vsb])
                found[place] = found.get(place, 0.0) + weight
        return list(found.items())

    def _blend(self, condition, evaluate):
        totals = {}
        for key, weight in self.weights(condition):
            if key not in self.groups:
                raise TableError(f"the table holds no rows for {describe(key)}")
            for name, value in evaluate(self.groups[key], key).items():
                value = math.log(value) if name in LOGARITHMIC else value
                totals[name] = totals.get(name, 0.0) + weight * value
        return {name: math.exp(value) if name in LOGARITHMIC else value for name, value in totals.items()}

    def at_ic(self, condition, inversion):
        """VGS, ID/(W/L), gm/ID, gds/ID, Cgg/(W L), n and I0 at an inversion coefficient."""
        def evaluate(rows, key):
            level = rows["ic"].to_numpy()
            if not level[0] * (1 - 1e-6) <= inversion <= level[-1] * (1 + 1e-6):
                raise TableError(f"IC {inversion:g} lies outside the tabled {level[0]:g} to {level[-1]:g} "
                                 f"at {describe(key)}")
            found = {name: float(np.interp(math.log(inversion), np.log(level), rows[name].to_numpy()))
                     for name in ("vgs", "gm_id", "gds_id", "cgg_ff_um2")}
            found["n"], found["i0_a"] = float(rows["n"].iloc[0]), float(rows["i0_a"].iloc[0])
            return found
        return self._blend(condition, evaluate)

    def at_vgs(self, condition, width, vgs):
        """IC, ID, gm, gds and Cgg of a device of total width W (um) at a gate-source voltage.

        The IC whose blended VGS is the one asked for is found by bisection in log IC, so
        this is the inverse of at_ic and every swept block is read at the same IC."""
        low, high = self._ic_range(condition)
        ends = [self.at_ic(condition, low)["vgs"], self.at_ic(condition, high)["vgs"]]
        if not ends[0] - 1e-9 <= vgs <= ends[1] + 1e-9:
            raise TableError(f"VGS {vgs:g} V lies outside the tabled {ends[0]:.4g} to {ends[1]:.4g} V "
                             f"(IC {low:g} to {high:g}) at {condition.corner}")
        lower, upper = math.log(low), math.log(high)
        for _ in range(60):
            middle = (lower + upper) / 2
            if self.at_ic(condition, math.exp(middle))["vgs"] < vgs:
                lower = middle
            else:
                upper = middle
        inversion = math.exp((lower + upper) / 2)
        found = self.at_ic(condition, inversion)
        current = inversion * found["i0_a"] * width / condition.length
        return {"ic": inversion, "id": current, "gm": current * found["gm_id"], "gds": current * found["gds_id"],
                "cgg": found["cgg_ff_um2"] * 1e-15 * width * condition.length}

    def _ic_range(self, condition):
        """The IC range that every blended block holds."""
        low, high = 0.0, math.inf
        for key, _ in self.weights(condition):
            if key not in self.groups:
                raise TableError(f"the table holds no rows for {describe(key)}")
            level = self.groups[key]["ic"].to_numpy()
            low, high = max(low, float(level[0])), min(high, float(level[-1]))
        if not low < high:
            raise TableError(f"the blended blocks share no IC range at {condition.corner}")
        return low, high

    def at_current(self, condition, width, current):
        """VGS, IC, gm and gds of a device of total width W (um) carrying a drain current."""
        if current <= 0 or width <= 0:
            raise TableError(f"current {current:g} A and width {width:g} um must both be positive")
        inversion = current / (self.i0(condition) * width / condition.length)
        found = self.at_ic(condition, inversion)
        return {"vgs": found["vgs"], "ic": inversion, "gm": current * found["gm_id"], "gds": current * found["gds_id"]}

    def i0(self, condition):
        return self._blend(condition, lambda rows, key: {"i0_a": float(rows["i0_a"].iloc[0])})["i0_a"]

    def n(self, condition):
        return self._blend(condition, lambda rows, key: {"n": float(rows["n"].iloc[0])})["n"]

    def width(self, condition, current, inversion):
        """Total width in um that carries the current at the inversion coefficient."""
        if current <= 0 or inversion <= 0:
            raise TableError(f"current {current:g} A and IC {inversion:g} must both be positive")
        return current * condition.length / (self.i0(condition) * inversion)


SURFACE_POTENTIAL = 0.8


def body_share(vsb, lower, upper):
    """Share of the shift from a lower to an upper swept VSB at a VSB between them, on the
    sqrt(2 phiF + VSB) law of the body effect with 2 phiF of 0.8 V; a straight line would
    give too little shift near VSB 0."""
    base = math.sqrt(SURFACE_POTENTIAL + lower)
    return (math.sqrt(SURFACE_POTENTIAL + vsb) - base) / (math.sqrt(SURFACE_POTENTIAL + upper) - base)


def describe(key):
    device, corner, length, finger, vds, vsb = key
    return f"{device} {corner}, L {length:g} um, W {finger:g} um, VDS {vds:g} V, VSB {vsb:g} V"


# ----------------------------------------------------------------------
# Prediction check
# ----------------------------------------------------------------------

LIMIT = 0.15
LEVELS = {"low": lambda vdd: characterise.LOW_VDS, "half": lambda vdd: round(vdd / 2, 4), "supply": lambda vdd: vdd}


@dataclass(frozen=True)
class Point:
    """A bias point of the prediction check: a device model, L, finger width, VDS and VSB, any VGS.

    vds and vsb are volts, or low, half or supply to follow the corner's supply."""
    label: str
    device: str
    length: float
    finger: float
    fingers: int
    vds: object
    vsb: object
    vgs: float

    def bias(self, corner):
        """(VDS, VSB) in volts at a corner."""
        return level(self.vds, corner.vdd), level(self.vsb, corner.vdd)


def level(value, vdd):
    if isinstance(value, str):
        if value not in LEVELS:
            raise TableError(f"bias level {value!r} is none of {', '.join(LEVELS)}")
        return LEVELS[value](vdd)
    return float(value)


def read_points(path):
    """Prediction points from a TOML file of [[point]] tables."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path}: the point file is missing")
    try:
        entries = tomllib.loads(path.read_text()).get("point", [])
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    if not entries:
        raise TableError(f"{path}: the file holds no [[point]]")
    points = []
    for entry in entries:
        try:
            points.append(Point(str(entry["label"]), str(entry["device"]), float(entry["l"]), float(entry["finger"]),
                                int(entry["fingers"]), entry["vds"], entry["vsb"], float(entry["vgs"])))
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{path}: point {entry.get('label', '?')}: {error!r}") from None
    return points


def point_deck(kit, corner, points):
    models = tuple(dict.fromkeys(point.device for point in points))
    lines = [f"* prediction points at {corner.name}", *kit.model_lines(corner.process, models=models),
             f".option temp={corner.temp}"]
    saved = []
    for index, point in enumerate(points, start=1):
        sign = 1 if kit.polarity(point.device) == "n" else -1
        vds, vsb = point.bias(corner)
        lines += [f"vg{index} g{index} 0 {sign * point.vgs:g}",
                  f"vd{index} d{index} 0 {sign * vds:g}",
                  f"vb{index} b{index} 0 {-sign * vsb:g}"]
        for finger in range(1, point.fingers + 1):
            name = f"x{index}_{finger}"
            lines.append(kit.instance(name, f"d{index}", f"g{index}", "0", f"b{index}", point.device,
                                      point.finger, point.length))
            saved.append(f"gm{index}_{finger}={kit.operating_point(name, point.device, 'gm')}")
    lines += [".control", "op"]
    lines += [f"let id{index}=i(vd{index})" for index in range(1, len(points) + 1)]
    lines += [f"print id{index}" for index in range(1, len(points) + 1)]
    lines += [f"let {entry}" for entry in saved]
    lines += [f"print {entry.split('=')[0]}" for entry in saved]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate_points(kit, points, build, corners):
    jobs = [(point_deck(kit, kit.corner(corner), points), Path(build) / "predict" / kit.name / corner, "points")
            for corner in corners]
    peak = spice.peak(kit, "points", sum(point.fingers for point in points))
    results = {}
    for corner, text in zip(corners, spice.run_many(kit, jobs, peaks=peak)):
        found = spice.values(text)
        for index, point in enumerate(points, start=1):
            where = f"{kit.name} {corner} {point.label}"
            current = abs(spice.need(found, [f"id{index}"], where)[0])
            names = [f"gm{index}_{finger}" for finger in range(1, point.fingers + 1)]
            gm = sum(abs(value) for value in spice.need(found, names, where))
            results[(point.label, corner)] = (current, gm)
    return results


def compare(tables, points, simulated, corners):
    """Rows (point, corner, figure, table, ngspice, relative error, note) of the tables against ngspice."""
    kit = tables.kit
    rows = []
    for point in points:
        for corner in corners:
            vds, vsb = point.bias(kit.corner(corner))
            condition = Condition(kit.model(point.device), corner, point.length, point.finger, vds, vsb)
            current, gm = simulated[(point.label, corner)]
            try:
                predicted = tables.at_vgs(condition, point.finger * point.fingers, point.vgs)
            except TableError as error:
                rows.append((point.label, corner, "lookup", math.nan, current, math.inf, str(error)))
                continue
            for name, table_value, spice_value in (("id", predicted["id"], current), ("gm", predicted["gm"], gm)):
                error = abs(table_value / spice_value - 1) if spice_value > 0 else math.inf
                rows.append((point.label, corner, name, table_value, spice_value, error, f"IC {predicted['ic']:.3g}"))
    return worst_first(rows)


def worst_first(rows):
    """Rows sorted by relative error, the worst first; an undecided (NaN) error counts as worst."""
    return sorted(rows, key=lambda row: -math.inf if math.isnan(row[5]) else -row[5])


def prediction_errors(tables, points, build, corners=None):
    """Relative error of the tables' ID and gm against an ngspice operating point, worst first."""
    corners = corners or characterise.CORNERS
    return compare(tables, points, simulate_points(tables.kit, points, build, corners), corners)


def failures(rows, limit=LIMIT):
    """Rows whose error is over the limit or undecided."""
    return [row for row in rows if not row[5] <= limit]


def format_errors(rows):
    lines = [f"{'point':12s}{'corner':9s}{'figure':>7s}{'table':>12s}{'ngspice':>12s}{'error':>8s}  note"]
    for label, corner, name, table_value, spice_value, error, note in rows:
        lines.append(f"{label:12s}{corner:9s}{name:>7s}{table_value:12.4g}{spice_value:12.4g}"
                     f"{error * 100:7.1f}%  {note}")
    return "\n".join(lines)
