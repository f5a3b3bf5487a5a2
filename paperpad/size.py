# ----------------------------------------------------------------------
# size.py     Design intent to widths, netlist and bench parameters
# ----------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, ic, kits, netlist, spice, tables

TOP_KEYS = {"kit", "cell", "form", "vcm", "iref_ua", "device"}
DEVICE_KEYS = {"role", "device", "l", "finger", "ic", "id_na", "lower", "ratio", "vds", "vsb"}
SIZING_CORNER = "tt"
EDGE_MARGIN = 0.05
FOLLOW_LIMIT = 0.005
SWEEP_STEP = 0.01


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Intent:
    name: str
    role: str
    length: float
    finger: float
    ic: float
    current: float
    vds: float
    vsb: float
    model: str


# ----------------------------------------------------------------------
# Design file
# ----------------------------------------------------------------------

def bias(table, key, where):
    """A drain-source or source-bulk voltage of the design file, 0 or more."""
    if key not in table:
        raise DesignError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise DesignError(f"{where}: {key} must be a voltage of 0 or more, not {value!r}")
    return float(value)


def positive(table, key, where):
    if key not in table:
        raise DesignError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DesignError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def device_model(kit, entry, polarity, where):
    """The model named by the device key, of the topology's polarity; the kit's core model by default."""
    model = entry.get("device", kit.model(polarity))
    try:
        found = kit.device(model) if isinstance(model, str) else None
    except kits.KitError as error:
        raise DesignError(f"{where}: {error}") from None
    if found is None:
        raise DesignError(f"{where}: device must be a model name, not {model!r}")
    if found.polarity != polarity:
        raise DesignError(f"{where}: {model} is no {'NMOS' if polarity == 'n' else 'PMOS'}, as the topology needs")
    return model


def load(path):
    path = Path(path)
    if not path.exists():
        raise DesignError(f"{path}: the design file is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    unknown = set(table) - TOP_KEYS
    if unknown:
        raise DesignError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    kit = kits.get(table.get("kit", ""))
    cell = table.get("cell", "")
    if not kits.valid_name(cell):
        raise DesignError(f"{path}: cell {cell!r} is not a valid subcircuit name")
    form = table.get("form", "pmos-input")
    if form not in netlist.FORMS:
        raise DesignError(f"{path}: form {form!r} is none of {', '.join(netlist.FORMS)}")
    devices = table.get("device", {})
    intents = {}
    topology = netlist.topology(form)
    own = [name for name, entry in topology.items() if entry[5] is None]
    for name in own:
        if name not in devices:
            raise DesignError(f"{path}: device {name} is missing")
    for name in devices:
        if name not in own:
            raise DesignError(f"{path}: device {name} is not one the topology sizes")
    for name in own:
        entry, where = devices[name], f"{path}: device {name}"
        unknown = set(entry) - DEVICE_KEYS
        if unknown:
            raise DesignError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
        if "lower" in entry:
            continue
        intents[name] = Intent(name, entry.get("role", ""), positive(entry, "l", where), positive(entry, "finger", where),
                               positive(entry, "ic", where), positive(entry, "id_na", where) * 1e-9,
                               bias(entry, "vds", where), bias(entry, "vsb", where),
                               device_model(kit, entry, topology[name][0], where))
    for name in own:
        entry, where = devices[name], f"{path}: device {name}"
        if "lower" not in entry:
            continue
        lower = intents.get(entry["lower"])
        if lower is None:
            raise DesignError(f"{where}: its lower device {entry['lower']!r} has no IC of its own")
        ratio = positive(entry, "ratio", where)
        intents[name] = Intent(name, entry.get("role", ""), positive(entry, "l", where), positive(entry, "finger", where),
                               lower.ic / ratio, lower.current, bias(entry, "vds", where), bias(entry, "vsb", where),
                               device_model(kit, entry, topology[name][0], where))
    return {
        "kit": kit,
        "cell": cell,
        "form": form,
        "vcm": positive(table, "vcm", str(path)),
        "iref": positive(table, "iref_ua", str(path)) * 1e-6,
        "intents": intents,
    }


# ----------------------------------------------------------------------
# Widths
# ----------------------------------------------------------------------

def size_devices(kit, intents, table, form="pmos-input"):
    """Fingers of each device from the IC tables at tt, at the device's own VDS and VSB."""
    sized, report = {}, []
    for name, entry in netlist.topology(form).items():
        polarity, twin = entry[0], entry[5]
        intent = intents[twin or name]
        model = intent.model
        if intent.finger < kit.min_width or intent.length < kit.device(model).min_length:
            raise DesignError(f"{name}: finger {intent.finger} um or L {intent.length} um is under the minimum of {model}")
        if abs(intent.finger / kit.grid - round(intent.finger / kit.grid)) > 1e-6:
            raise DesignError(f"{name}: finger {intent.finger} um is off the kit's {kit.grid} um grid")
        condition = tables.Condition(model, SIZING_CORNER, intent.length, intent.finger, intent.vds, intent.vsb)
        try:
            n, i0 = table.n(condition), table.i0(condition)
        except tables.TableError as error:
            raise DesignError(f"{name}: {error}") from None
        parallel, series = ic.units(intent.current, intent.ic, i0, intent.length, intent.finger)
        if series > netlist.MOST_SERIES:
            raise DesignError(f"{name}: a stack of {series} units is over the {netlist.MOST_SERIES} that "
                              f"the netlist can letter; raise its length or lower its IC")
        device = netlist.Sized(name, polarity, model, intent.length, intent.finger, parallel, series)
        drawn = ic.inversion(intent.current, device.width, intent.length * series, i0)
        sized[name] = device
        report.append((name, intent.role, intent.length, intent.finger, parallel, series, device.width,
                       intent.ic, drawn, intent.current, n, i0, model))
    return sized, report


def format_report(report, kit=None):
    """The sizing table; a model column is added where a device is not the kit's core model."""
    core = {kit.nmos, kit.pmos} if kit else set()
    models = kit is not None and any(row[12] not in core for row in report)
    lines = [f"{'device':7s}{'L um':>7s}{'finger':>8s}{'fingers':>9s}{'series':>8s}{'W um':>8s}"
             f"{'ID nA':>9s}{'IC asked':>10s}{'IC drawn':>10s}" + (f"  {'model':14s}" if models else "") + "  role"]
    for name, role, length, finger, parallel, series, width, asked, drawn, current, _, _, model in report:
        lines.append(f"{name:7s}{length:7.2f}{finger:8.2f}{parallel:9d}{series:8d}{width:8.1f}"
                     f"{current * 1e9:9.1f}{asked:10.3g}{drawn:10.3g}" + (f"  {model:14s}" if models else "") + f"  {role}")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Common-mode window
# ----------------------------------------------------------------------

# device: the nets across it, drain side first for NMOS and source side first for PMOS
SATURATED = {
    "MP5":  ("vdd", "tail"),
    "MP2":  ("xa", "d1"),
    "MP4":  ("xb", "n1"),
    "MN2":  ("d1", "ya"),
    "MN4":  ("n1", "yb"),
    "MN8":  ("n2", "z"),
    "MP7":  ("vdd", "n2"),
    "MN10": ("out", "vss"),
    "MP8":  ("vdd", "nb"),
}
COMPLEMENT_SATURATED = {
    "MN5":  ("tail", "vss"),
    "MN2":  ("d1", "xa"),
    "MN4":  ("n1", "xb"),
    "MP2":  ("ya", "d1"),
    "MP4":  ("yb", "n1"),
    "MP8":  ("z", "n2"),
    "MN7":  ("n2", "vss"),
    "MP10": ("vdd", "out"),
    "MP11": ("vdd", "nb"),
}

# form: the devices that must stay saturated, and n1 - x, the VDS of the
# output-side upper load device
FORM_CHECKS = {
    "pmos-input": (SATURATED, lambda v: v["n1"] - v["yb"]),
    "nmos-input": (COMPLEMENT_SATURATED, lambda v: v["yb"] - v["n1"]),
}
NODES = ["tail", "xa", "xb", "d1", "ya", "yb", "n1", "z", "n2", "nb"]

# form: the gate-source voltage of the stage-2 driver, whose gate is n1
DRIVE = {
    "pmos-input": lambda v: v["n1"],
    "nmos-input": lambda v: v["vdd"] - v["n1"],
}


def vdsat(inversion, ut):
    """EKV saturation voltage, 4 UT in weak inversion."""
    return 2 * ut * math.sqrt(inversion + 0.25) + 3 * ut


def net_vector(net):
    """ngspice vector of a net of a bench or sweep, where vss is ground and only the ports lie outside xdut."""
    if net == "vss":
        return "0"
    return f"v({net})" if net in ("vdd", "inp", "out", "ibias") else f"v(xdut.{net})"


def least_margin(form, inversions, ut):
    """Expression of a behavioural source that gives the least margin of the window, under 0 outside it."""
    terms = []
    for name, (high, low) in FORM_CHECKS[form][0].items():
        drop = net_vector(high) if low == "vss" else f"{net_vector(high)} - {net_vector(low)}"
        terms.append(f"{drop} - {vdsat(inversions[name], ut):.6f}")
    terms.append(f"{FOLLOW_LIMIT:g} - abs(v(out) - v(inp))")
    least = terms[0]
    for term in terms[1:]:
        least = f"min({least},\n+ {term})"
    return least


def side_sweep(vcm, end, points, raw):
    """Control lines of one sweep from VCM to end, stopped one step past its first failing point."""
    step = SWEEP_STEP if end > vcm else -SWEEP_STEP
    return [
        "stop when v(margin) < 0",
        f"dc vp {vcm:g} {end:g} {step:g}",
        f"if length(v(inp)) < {points}",
        "  let past = length(v(inp)) + 1",
        "  delete all",
        "  stop after $&past",
        "  resume",
        "end",
        "delete all",
        f"write {raw} v(inp) v(out) " + " ".join(net_vector(node) for node in NODES),
    ]


def window_deck(kit, design, netlist_path, corner, inversions, nodesets=()):
    """VCM swept in unity feedback from the design's VCM up to the supply and down to 0 V. Each
    sweep stops one step past the first point where a margin fails, because the points far
    outside the window each go through gmin stepping and take most of the time."""
    vcm = design["vcm"]
    if not 0 < vcm < corner.vdd:
        raise DesignError(f"{corner.name}: VCM {vcm:g} V lies outside the supply of {corner.vdd:g} V")
    up = round((corner.vdd - vcm) / SWEEP_STEP) + 1
    down = round(vcm / SWEEP_STEP) + 1
    margin = least_margin(design["form"], inversions, kits.thermal_voltage(corner.temp))
    return "\n".join([
        f"* common-mode window of {design['cell']} at {corner.name}",
        *kit.model_lines(corner.process),
        f".option temp={corner.temp}",
        f".include {Path(netlist_path).resolve()}",
        f".param vdd={corner.vdd}",
        *nodesets,
        f"vdd vdd 0 {corner.vdd}",
        f"iref ibias 0 {design['iref']}",
        f"vp inp 0 {vcm}",
        f"xdut inp out out ibias vdd 0 {design['cell']}",
        "",
        "* least margin, under 0 outside the window",
        f"bmargin margin 0 v = {margin}",
        "",
        ".control",
        *side_sweep(vcm, corner.vdd, up, "window_up.raw"),
        *side_sweep(vcm, 0, down, "window_down.raw"),
        ".endc",
        ".end",
        "",
    ])


def read_sweep(path):
    raw = spice.read_raw(path)
    voltages = {}
    for name in ["inp", "out"] + NODES:
        trace = net_vector(name)
        if trace not in raw:
            raise DesignError(f"{path} holds no {trace}")
        voltages[name] = raw[trace]
    return voltages


def read_window(folder, vdd):
    """Node voltages of both sweeps in rising VCM, the point at VCM taken once."""
    up = read_sweep(Path(folder) / "window_up.raw")
    down = read_sweep(Path(folder) / "window_down.raw")
    if not (len(up["inp"]) and len(down["inp"]) and abs(up["inp"][0] - down["inp"][0]) < 1e-9
            and np.all(np.diff(up["inp"]) > 0) and np.all(np.diff(down["inp"]) < 0)):
        raise DesignError(f"{folder}: the two sweeps do not run outward from one VCM")
    voltages = {"vdd": vdd}
    for name in up:
        voltages[name] = np.concatenate([down[name][:0:-1], up[name]])
    return voltages


def margins(voltages, inversions, ut, form="pmos-input"):
    """Saturation margin of each device and the follower error, at each swept point."""
    found = {}
    for name, (high, low) in FORM_CHECKS[form][0].items():
        drop = voltages[high] - (0.0 if low == "vss" else voltages[low])
        found[name] = drop - vdsat(inversions[name], ut)
    found["follow"] = FOLLOW_LIMIT - np.abs(voltages["out"] - voltages["inp"])
    return found


def window(vcm, found):
    """The widest run of swept points where every margin holds: (low, high, limit low, limit high)."""
    vcm = np.asarray(vcm, dtype=float)
    if len(vcm) == 0:
        raise DesignError("the common-mode sweep holds no points")
    names = sorted(found)
    stack = np.vstack([np.asarray(found[name], dtype=float) for name in names])
    if stack.shape[1] != len(vcm) or np.isnan(stack).any():
        raise DesignError("the common-mode sweep holds missing or unequal margins")
    good = (stack >= 0).all(axis=0)
    best, start = None, None
    for index, flag in enumerate(list(good) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if best is None or index - start > best[1] - best[0]:
                best = (start, index)
            start = None
    if best is None:
        worst = names[int(np.argmin(stack.max(axis=1)))]
        return None, None, worst, worst
    low, high = best[0], best[1] - 1
    limit_low = names[int(np.argmin(stack[:, low - 1]))] if low > 0 else "sweep start"
    limit_high = names[int(np.argmin(stack[:, high + 1]))] if high + 1 < len(vcm) else "sweep end"
    return float(vcm[low]), float(vcm[high]), limit_low, limit_high


def check_vcm(vcm, windows):
    """Stop where VCM lies less than the edge margin inside the window of any corner."""
    for corner, (low, high, limit_low, limit_high) in windows.items():
        if low is None:
            raise DesignError(f"{corner}: the common-mode window is empty ({limit_low} leaves saturation everywhere)")
        if vcm < low + EDGE_MARGIN - 1e-9:
            raise DesignError(f"{corner}: VCM {vcm:.3f} V lies under {low + EDGE_MARGIN:.3f} V "
                              f"(window {low:.3f} to {high:.3f} V, lower edge set by {limit_low})")
        if vcm > high - EDGE_MARGIN + 1e-9:
            raise DesignError(f"{corner}: VCM {vcm:.3f} V lies over {high - EDGE_MARGIN:.3f} V "
                              f"(window {low:.3f} to {high:.3f} V, upper edge set by {limit_high})")


# ----------------------------------------------------------------------
# Window edges in the kit's mode
# ----------------------------------------------------------------------

# The sweeps run outside the kit's compatibility mode, because with the sky130 models in
# ngspice's hsa mode nearly every point goes through gmin stepping. The two points either side
# of each edge are run again in the kit's mode, and the edge holds only where the least margin
# falls on the same side there and within EDGE_AGREE.
EDGE_AGREE = 0.001


def edge_points(window, vdd):
    """(inside, outside) VCM of each edge that lies inside the supply, by edge name."""
    low, high, _, _ = window
    points = {}
    if low is not None and low - SWEEP_STEP > -1e-9:
        points["lower"] = (low, low - SWEEP_STEP)
    if high is not None and high + SWEEP_STEP < vdd + 1e-9:
        points["upper"] = (high, high + SWEEP_STEP)
    return points


def edge_deck(kit, design, netlist_path, corner, inversions, window, nodesets=()):
    """The window deck with each sweep cut to the two points across its edge."""
    head = window_deck(kit, design, netlist_path, corner, inversions, nodesets).split(".control")[0]
    lines = [head.rstrip("\n"), ".control"]
    for edge, (inside, outside) in edge_points(window, corner.vdd).items():
        lines += [f"dc vp {inside:g} {outside:g} {outside - inside:g}",
                  f"write edge_{edge}.raw v(inp) v(out) " + " ".join(net_vector(node) for node in NODES)]
    return "\n".join([*lines, ".endc", ".end", ""])


def edge_jobs(kit, design, netlist_path, report, windows, build, nodesets=()):
    """(deck, folder, name) of the edge runs in the kit's mode, at each corner whose window is not empty."""
    jobs = []
    for corner in kit.corners():
        window = windows[corner.name]
        if edge_points(window, corner.vdd):
            jobs.append((edge_deck(kit, design, netlist_path, corner, inversions_of(report), window, nodesets),
                         Path(build) / "size" / kit.name / corner.name / "edges", "edges"))
    return jobs


def confirm_edges(kit, design, report, windows, jobs, sweeps):
    """Judge each edge run in the kit's mode against the sweeps, which hold the swept voltages of each corner."""
    inversions = inversions_of(report)
    folders = {Path(job[1]).parent.name: Path(job[1]) for job in jobs}
    for corner in kit.corners():
        points = edge_points(windows[corner.name], corner.vdd)
        if not points:
            continue
        if corner.name not in folders:
            raise DesignError(f"{corner.name}: no run of the window's edges in the kit's mode")
        for edge, (inside, _) in points.items():
            found = read_sweep(folders[corner.name] / f"edge_{edge}.raw")
            judge_edge(corner, edge, inside, found, sweeps[corner.name], inversions, design["form"])


def judge_edge(corner, edge, inside, found, swept, inversions, form):
    """Fail where the least margin across an edge in the kit's mode falls on the other side of 0, or
    lies more than EDGE_AGREE from the sweep's at the same VCM."""
    if len(found["inp"]) != 2:
        raise DesignError(f"{corner.name}: the {edge} edge run holds {len(found['inp'])} points, not 2")
    ut = kits.thermal_voltage(corner.temp)
    least = np.min(np.vstack(list(margins(dict(found, vdd=corner.vdd), inversions, ut, form).values())), axis=0)
    reference = np.min(np.vstack([np.interp(found["inp"], swept["inp"], values)
                                  for values in margins(dict(swept, vdd=corner.vdd), inversions, ut, form).values()]),
                       axis=0)
    if not least[0] >= 0 > least[1]:
        raise DesignError(f"{corner.name}: the {edge} edge at {inside:.3f} V does not hold in the kit's mode "
                          f"(least margin {least[0] * 1000:.1f} mV inside, {least[1] * 1000:.1f} mV outside)")
    worst = float(np.max(np.abs(least - reference)))
    if worst > EDGE_AGREE:
        raise DesignError(f"{corner.name}: the least margin at the {edge} edge lies {worst * 1000:.2f} mV from the "
                          f"sweep's in the kit's mode")


def inversions_of(report):
    """IC drawn of each device, from the sizing table."""
    return {row[0]: row[8] for row in report}


def window_jobs(kit, design, netlist_path, report, build, corners=None, nodesets=()):
    """(deck, folder, name) of the common-mode sweeps at each corner."""
    return [(window_deck(kit, design, netlist_path, corner, inversions_of(report), nodesets),
             Path(build) / "size" / kit.name / corner.name, "window", False) for corner in corners or kit.corners()]


def hold_edges(kit, design, netlist_path, report, windows, jobs, build, nodesets=()):
    """Run the points across each edge of the window sweeps (jobs) again in the kit's mode, where
    the kit has one, and judge them."""
    if not spice.INIT[kit.name]:
        return
    edges = edge_jobs(kit, design, netlist_path, report, windows, build, nodesets)
    spice.run_many(kit, edges, peaks=spice.netlist_peak(kit, "window", netlist_path))
    sweeps = {corner.name: read_window(job[1], corner.vdd) for corner, job in zip(kit.corners(), jobs)}
    confirm_edges(kit, design, report, windows, edges, sweeps)


def read_windows(kit, design, report, jobs, corners=None):
    """The window and the figures at VCM of each corner, from the sweeps that the jobs wrote."""
    inversions = inversions_of(report)
    windows, at_vcm = {}, {}
    for corner, job in zip(corners or kit.corners(), jobs):
        voltages = read_window(job[1], corner.vdd)
        found = margins(voltages, inversions, kits.thermal_voltage(corner.temp), design["form"])
        windows[corner.name] = window(voltages["inp"], found)
        at_vcm[corner.name] = {name: float(np.interp(design["vcm"], voltages["inp"], values)) for name, values in found.items()}
        n1_x = FORM_CHECKS[design["form"]][1](voltages)
        at_vcm[corner.name]["n1_x"] = float(np.interp(design["vcm"], voltages["inp"], n1_x))
        drive = DRIVE[design["form"]](voltages)
        at_vcm[corner.name]["drive"] = float(np.interp(design["vcm"], voltages["inp"], drive))
    return windows, at_vcm


# ----------------------------------------------------------------------
# Stage gains
# ----------------------------------------------------------------------

# A1, A2 and A3 at 0.1 Hz from an AC sweep that holds 0.1 Hz, and the n2 pole where A2 falls
# 3 dB with n1 driven, so that the driver's gate-drain capacitance counts in full on n2
GAIN_MEASURES = [
    "let a1_sweep = db(v(xdut.n1) / (v(inp) - v(inn)))",
    "let a2_sweep = db(v(xdut.n2) / v(xdut.n1))",
    "let a3_sweep = db(v(out) / v(xdut.n2))",
    "meas ac a1_db find a1_sweep at=0.1",
    "meas ac a2_db find a2_sweep at=0.1",
    "meas ac a3_db find a3_sweep at=0.1",
    "let a2_edge = a2_db - 3",
    "meas ac n2_pole_hz when a2_sweep=$&a2_edge fall=1",
]


def gain_deck(kit, cell, netlist_path, corner, vcm, iref, nodesets=()):
    """Open loop as in the ac bench; A1, A2 and A3 at 0.1 Hz from the linearised operating point,
    and the n2 pole."""
    return "\n".join([
        f"* stage gains of {cell} at {corner.name}",
        *kit.model_lines(corner.process),
        f".option temp={corner.temp}",
        f".include {Path(netlist_path).resolve()}",
        f".param vdd={corner.vdd}",
        *nodesets,
        f"vdd vdd 0 {corner.vdd}",
        f"iref ibias 0 {iref}",
        f"vp inp 0 dc {vcm} ac 0.5",
        f"xdut inp inn out ibias vdd 0 {cell}",
        "cl out 0 5p",
        "eservo sense 0 out 0 1",
        "rservo sense inn 1k",
        "cservo inn vn 1e9",
        "vn vn 0 dc 0 ac 0.5 180",
        ".control",
        "ac dec 20 0.1 1g",
        *GAIN_MEASURES,
        ".endc",
        ".end",
        "",
    ])


def gain_jobs(kit, design, netlist_path, build, corners=None, nodesets=()):
    """(deck, folder, name) of the stage-gain run at each corner, in a folder apart from the window
    sweep's, since the study runs both in one pool and every run needs a folder of its own."""
    return [(gain_deck(kit, design["cell"], netlist_path, corner, design["vcm"], design["iref"], nodesets),
             Path(build) / "size" / kit.name / corner.name / "gains", "gains") for corner in corners or kit.corners()]


def read_gains(corners, texts):
    """{corner: A1, A2 and A3 in dB and the n2 pole in Hz} from the logs of the gain decks."""
    found = {}
    for corner, text in zip(corners, texts):
        values = spice.values(text)
        found[corner.name] = dict(zip(("a1", "a2", "a3", "n2_pole"),
                                      spice.need(values, ["a1_db", "a2_db", "a3_db", "n2_pole_hz"],
                                                 f"gains at {corner.name}")))
    return found


# form: lower and upper driver, lower and upper device of the load on the n1 side
N1_DEVICES = {
    "pmos-input": ("MN7", "MN8", "MN3", "MN4"),
    "nmos-input": ("MP7", "MP8", "MP3", "MP4"),
}


def n1_margin(table, kit, report, form, corner="tt"):
    """n1 - x less the saturation voltage of the n1-side upper load device, from the tables.

    n1 (from the driver's rail) is the VGS of the driver composite, which carries its current
    like its lower device at the sum of both ICs, and x is the composite VDS of the load."""
    rows = {row[0]: row for row in report}
    driver, driver_upper, lower, upper = N1_DEVICES[form]
    _, _, length, finger, *_ = rows[driver]
    condition = tables.Condition(rows[driver][12], corner, length, finger, characterise.LOW_VDS, 0.0)
    gate = table.at_ic(condition, rows[driver][8] + rows[driver_upper][8])["vgs"]
    ut = kits.thermal_voltage(kit.corner(corner).temp)
    return gate - ic.composite_vds(rows[lower][8], rows[upper][8], ut) - vdsat(rows[upper][8], ut)


def check_margins(at_vcm, form="pmos-input"):
    """Stop at the least saturation margin under 0 at VCM, naming its device and corner."""
    worst = None
    for corner, found in at_vcm.items():
        for name in FORM_CHECKS[form][0]:
            if worst is None or found[name] < worst[2]:
                worst = (corner, name, found[name])
    if worst is not None and worst[2] < 0:
        raise DesignError(f"{worst[0]}: {worst[1]} leaves saturation at VCM by {-worst[2] * 1000:.0f} mV")


def format_margins(at_vcm, gains, form="pmos-input"):
    names = list(FORM_CHECKS[form][0])
    lines = [f"{'corner':9s}{'drive':>7s}{'n1-x':>7s}" + "".join(f"{name:>7s}" for name in names)
             + f"{'A1 dB':>8s}{'A2 dB':>8s}{'p2 kHz':>9s}"]
    for corner, found in at_vcm.items():
        lines.append(f"{corner:9s}{found['drive'] * 1000:7.0f}{found['n1_x'] * 1000:7.0f}"
                     + "".join(f"{found[name] * 1000:7.0f}" for name in names)
                     + f"{gains[corner]['a1']:8.1f}{gains[corner]['a2']:8.1f}{gains[corner]['n2_pole'] / 1000:9.0f}")
    return "\n".join(lines)


def format_windows(windows):
    lines = [f"{'corner':9s}{'low V':>8s}{'high V':>8s}  lower edge set by, upper edge set by"]
    for corner, (low, high, limit_low, limit_high) in windows.items():
        if low is None:
            lines.append(f"{corner:9s}{'empty':>8s}{'':8s}  {limit_low}")
        else:
            lines.append(f"{corner:9s}{low:8.3f}{high:8.3f}  {limit_low}, {limit_high}")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Starting point of the benches
# ----------------------------------------------------------------------

# nets that every bench starts its operating point from
NODESET = ["out", "ibias", "n1", "n2", "d1", "z", "xa", "xb", "ya", "yb", "nb", "tail"]
# The nets are taken at ss_cold, where every threshold is highest. From there Newton reached
# the operating point at all seven corners of both extracted cells, because each device starts
# below its current. From the nets at tt it did not at the cold corners and fell back to gmin
# stepping, two of seven on SG13G2 and three on SKY130.
NODESET_CORNER = "ss_cold"
LOW_SUPPLY = 0.9
# A net that moves by more than half of a supply step is given from vdd, so that its
# nodeset stays near the operating point at the low and high supply corners too.
FOLLOWS_SUPPLY = 0.5


def nodeset_deck(kit, design, netlist_path, corner):
    """Operating point in unity feedback at VCM, swept from the corner's supply down to LOW_SUPPLY of it."""
    low = corner.vdd * LOW_SUPPLY
    return "\n".join([
        f"* nodeset of {design['cell']} at {corner.name}",
        *kit.model_lines(corner.process),
        f".option temp={corner.temp}",
        f".include {Path(netlist_path).resolve()}",
        f"vdd vdd 0 {corner.vdd}",
        f"iref ibias 0 {design['iref']}",
        f"vp inp 0 {design['vcm']}",
        f"xdut inp out out ibias vdd 0 {design['cell']}",
        ".control",
        f"dc vdd {corner.vdd:g} {low:.6g} {(low - corner.vdd) / 4:.6g}",
        "let last = length(v(vdd)) - 1",
        "let supply_high = v(vdd)[0]",
        "let supply_low = v(vdd)[last]",
        *[f"let high_{net} = {net_vector(net)}[0]" for net in NODESET],
        *[f"let low_{net} = {net_vector(net)}[last]" for net in NODESET],
        "print supply_high supply_low",
        *[f"print high_{net} low_{net}" for net in NODESET],
        ".endc",
        ".end",
        "",
    ])


def nodesets(values):
    """.nodeset lines from the values that nodeset_deck printed; a net that follows the supply is given from vdd."""
    supply_high, supply_low = spice.need(values, ["supply_high", "supply_low"], "nodeset run")
    if not supply_high > supply_low:
        raise DesignError(f"nodeset run: the supply swept from {supply_high:g} to {supply_low:g} V, not downward")
    lines = []
    for net in NODESET:
        high, low = spice.need(values, [f"high_{net}", f"low_{net}"], "nodeset run")
        if (high - low) / (supply_high - supply_low) > FOLLOWS_SUPPLY:
            lines.append(f".nodeset {net_vector(net)}={{vdd-{supply_high - high:.5f}}}")
        else:
            lines.append(f".nodeset {net_vector(net)}={high:.5f}")
    return lines


def run_nodesets(kit, design, netlist_path, build):
    corner = kit.corner(NODESET_CORNER)
    text = spice.run(kit, nodeset_deck(kit, design, netlist_path, corner), Path(build) / "size" / kit.name / "nodeset",
                     "nodeset")
    return nodesets(spice.values(text))


def read_nodesets(path):
    """The .nodeset lines of a bench parameter file, which `paperpad size` writes."""
    path = Path(path)
    if not path.exists():
        raise DesignError(f"{path} is missing; run `paperpad size`")
    found = [line for line in path.read_text().splitlines() if line.lower().startswith(".nodeset ")]
    if not found:
        raise DesignError(f"{path} holds no .nodeset line; run `paperpad size`")
    return found


# ----------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------

def bench_parameters(kit, design, command, source, starts):
    return "\n".join([
        f"* kit_{kit.name}.sp     Bench parameters of the {kit.name} op-amp",
        f"* Generated by `{command}` from {source}; do not edit.",
        f".param vcm={design['vcm']:g} iref={design['iref']:g}",
        "",
        f"* Every operating point starts from the nets at {NODESET_CORNER} on the schematic. A net that",
        "* follows the supply is given from vdd.",
        *starts,
        "",
    ])


def run(kit_name, build, design_path=None):
    """Size the kit's design and write its netlist and bench parameters; `paperpad check-design` judges them.

    A trial design given by path writes its netlist under the build folder instead."""
    kit = kits.get(kit_name)
    trial = design_path is not None
    design_path = Path(design_path) if trial else kits.ROOT / "designs" / f"opamp_{kit.name}.toml"
    design = load(design_path)
    if design["kit"].name != kit.name:
        raise DesignError(f"{design_path}: names kit {design['kit'].name}, not {kit.name}")
    table = tables.load(kit)
    sized, report = size_devices(kit, design["intents"], table, design["form"])
    command = f"paperpad size --kit {kit.name}" + (f" --design {design_path}" if trial else "")
    source = design_path.resolve().relative_to(kits.ROOT) if design_path.resolve().is_relative_to(kits.ROOT) else design_path
    header = [
        f"opamp_{kit.name}.spice     Composite cascode op-amp, {kit.name}",
        f"Generated by `{command}` (paperpad/size.py) from {source}; do not edit.",
        "",
        *format_report(report, kit).split("\n"),
    ]
    if trial:
        folder = Path(build) / "size" / kit.name / "trial"
        folder.mkdir(parents=True, exist_ok=True)
        cell_path = folder / f"opamp_{kit.name}.spice"
        parameters_path = folder / f"kit_{kit.name}.sp"
    else:
        cell_path = kits.ROOT / "cells" / f"opamp_{kit.name}.spice"
        parameters_path = kits.ROOT / "benches" / f"kit_{kit.name}.sp"
    cell_path.write_text(netlist.write(design["cell"], sized, header, kit, design["form"]))
    parameters_path.write_text(bench_parameters(kit, design, command, source,
                                                    run_nodesets(kit, design, cell_path, build)))
    print(format_report(report, kit))
    print(f"wrote {cell_path} and {parameters_path}")
