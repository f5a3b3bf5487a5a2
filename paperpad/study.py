# ----------------------------------------------------------------------
# study.py     First-stage current against noise, loop and small step
# ----------------------------------------------------------------------

import dataclasses
import math
import pickle
import re
from pathlib import Path

from . import characterise, check, ic, kits, netlist, size, spice, tables
from .layout import place

# form: the input lower and upper device, the load lower and upper device, and the tail
FIRST_STAGE = {
    "nmos-input": (("MN1", "MN2", "MP1", "MP2"), "MN5"),
    "pmos-input": (("MP1", "MP2", "MN1", "MN2"), "MP5"),
}
# form: the lower and upper device of the stage-2 driver
DRIVER = {
    "nmos-input": ("MP7", "MP8"),
    "pmos-input": ("MN7", "MN8"),
}

# The driver's upper device is sized so that the lowest UGB of the seven corners lands AIM over
# check-design's schematic UGB gate. The thick-oxide layout of aba46d2 measured a ratio of
# extracted to schematic UGB of 1.16 to 1.27, not the first cut's 0.45, and the gate stays.
AIM = 1.03
ROUNDS = 3
SLOWEST = 3
RATIO_RANGE = (1.0, 20000.0)

# Second round: first-stage currents a side in nA, and the second axis of each kit. SG13G2
# moves the input composite's lower device, SKY130 the load composite's lower device, whose
# raised IC is the highest of LOAD_FACTORS that keeps A1 and the window at every corner. The
# search runs at the lowest current only, because at fixed ICs every VGS and gm over gds stays
# where it is as the widths scale, and each point is judged on every gate again.
ROUND = {
    "sg13g2": {"currents": (55.0, 75.0, 100.0), "inputs": (0.05, 0.1), "loads": ("design",)},
    "sky130": {"currents": (50.0, 100.0, 150.0), "inputs": (None,), "loads": ("design", "highest")},
}
LOAD_FACTORS = (2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0, 256.0)

# form: the source follower and its current source
FOLLOWER = {
    "nmos-input": ("MP9", "MP10"),
    "pmos-input": ("MN9", "MN10"),
}
SUPPLY_GOAL_UA = 15.0
FOLLOWER_STEP_NA = 100.0

# The pick of plan section 2.8
NOISE_ROW_NV = 200.0
PM_PICK_DEG = 60.0

# Extraction allowances from the last extraction of each kit. On SG13G2 the loop runs again
# with every instance at pre_layout=0 and must keep PRE_LAYOUT_LEAST_DEG. On SKY130 the
# schematic margin must exceed 50 degrees by the extraction's loss plus MARGIN_SPARE_DEG.
# On both the schematic small step must stay under STEP_ROW_PCT less the extraction's rise.
# SG13G2: 10.4% on the schematic, 15.9% extracted (SG13G2 op-amp, sections 6 and 8).
# SKY130: 1.1 degrees lost, 9.4% to 15.3% (SKY130 op-amp, section 9).
PM_ROW_DEG = 50.0
PRE_LAYOUT_LEAST_DEG = 50.0
MARGIN_SPARE_DEG = 5.0
STEP_ROW_PCT = 18.0
ALLOWANCES = {
    #          margin lost  step rise
    "sg13g2": (None,        5.5),
    "sky130": (1.1,         5.9),
}

FLICKER = {"flicker", "1overf"}
LOOP_PHASES = ["let f_2x = 2000 * ugb_khz", "let f_4x = 4000 * ugb_khz",
               "meas ac phase_2x_deg find loop_deg at=$&f_2x", "meas ac phase_4x_deg find loop_deg at=$&f_4x"]
LOOP = {"loop": ["ugb_khz", "pm_deg"]}
FIGURES = {"loop": ["ugb_khz", "pm_deg", "phase_2x_deg", "phase_4x_deg"], "ac": ["gain_db"], "op": ["idd_ua"],
           "smallstep": ["overshoot_small_pct", "settle_small_us"]}
# operating-point parameters of a device, by the kit's name for them
PARAMETERS = {
    "sky130": {"id": "id", "gm": "gm", "gds": "gds", "gmb": "gmbs", "cgg": "cgg", "cdd": "cdd", "css": "css",
               "cjd": "capbd", "cjs": "capbs"},
    "sg13g2": {"id": "ids", "gm": "gm", "gds": "gds", "gmb": "gmb", "cgg": "cgg", "cdd": "cdd", "css": "css",
               "cjd": "cjd", "cjs": "cjs"},
}
KEYS = tuple(PARAMETERS["sky130"])

# An ngspice run that the kernel stops for memory ends on SIGKILL
MEMORY_EXIT = "exit code -9"


class StudyError(Exception):
    pass


# ----------------------------------------------------------------------
# Points of the study
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Point:
    current_na: float
    input_ic: float = None
    load_factor: float = 1.0
    follower_na: float = None

    @property
    def name(self):
        parts = [f"{self.current_na:g}nA"]
        if self.input_ic is not None:
            parts.append(f"in{self.input_ic:g}")
        if self.load_factor != 1.0:
            parts.append(f"load{self.load_factor:g}x")
        if self.follower_na is not None:
            parts.append(f"follower{self.follower_na / 1000:g}uA")
        return "_".join(parts)


def need_positive(value, what, unit=""):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise StudyError(f"{what} must be a positive number{unit}, not {value!r}")


def scaled(intents, form, current):
    """The intents with each first-stage device at `current` a side and the tail at twice it, every IC kept."""
    need_positive(current, "a first-stage current", " of amperes")
    if form not in FIRST_STAGE:
        raise StudyError(f"form {form!r} is none of {', '.join(FIRST_STAGE)}")
    sides, tail = FIRST_STAGE[form]
    missing = [name for name in (*sides, tail, *DRIVER[form]) if name not in intents]
    if missing:
        raise StudyError(f"the design has no {', '.join(missing)}")
    found = dict(intents)
    for name in sides:
        found[name] = dataclasses.replace(intents[name], current=current)
    found[tail] = dataclasses.replace(intents[tail], current=2 * current)
    return found


def raised_load(intents, form, factor):
    """The load composite with both devices at `factor` times their IC, lengths and ratio kept."""
    need_positive(factor, "a load IC factor")
    *_, lower, upper = FIRST_STAGE[form][0]
    found = dict(intents)
    for name in (lower, upper):
        found[name] = dataclasses.replace(intents[name], ic=intents[name].ic * factor)
    return found


def with_input_ic(intents, form, inversion):
    """The input composite with its lower device at IC `inversion` and the upper device at the same ratio."""
    need_positive(inversion, "an input IC")
    lower, upper = FIRST_STAGE[form][0][:2]
    ratio = intents[lower].ic / intents[upper].ic
    found = dict(intents)
    found[lower] = dataclasses.replace(intents[lower], ic=inversion)
    found[upper] = dataclasses.replace(intents[upper], ic=inversion / ratio)
    return found


def with_follower(intents, form, current):
    """The follower and its current source at `current` amperes."""
    need_positive(current, "a follower current", " of amperes")
    found = dict(intents)
    for name in FOLLOWER[form]:
        found[name] = dataclasses.replace(intents[name], current=current)
    return found


def raised_follower_na(intents, form, idd_ua):
    """The follower current in nA that takes the worst supply current to SUPPLY_GOAL_UA, from the
    point's IDD at each corner: the rise at tt is scaled by tt's IDD over the worst, because every
    branch follows the one reference, and rounded down to FOLLOWER_STEP_NA."""
    if "tt" not in idd_ua:
        raise StudyError("the supply current at tt is missing")
    worst_ua = max(idd_ua.values())
    if not (worst_ua > 0 and idd_ua["tt"] > 0):
        raise StudyError(f"a supply current must be positive, not {worst_ua!r} and {idd_ua['tt']!r}")
    if worst_ua >= SUPPLY_GOAL_UA:
        raise StudyError(f"the supply current is {worst_ua:.2f} uA at worst, with no room under {SUPPLY_GOAL_UA:g} uA")
    present = intents[FOLLOWER[form][0]].current * 1e9
    rise = (SUPPLY_GOAL_UA - worst_ua) * idd_ua["tt"] / worst_ua * 1000
    return present + math.floor(rise / FOLLOWER_STEP_NA) * FOLLOWER_STEP_NA


def driver_ratio(intents, form):
    lower, upper = DRIVER[form]
    return intents[lower].ic / intents[upper].ic


def with_driver_ratio(intents, form, ratio):
    """The intents with the driver's upper device at the given ratio to its lower device."""
    need_positive(ratio, "a driver ratio")
    lower, upper = DRIVER[form]
    found = dict(intents)
    found[upper] = dataclasses.replace(intents[upper], ic=intents[lower].ic / ratio)
    return found


def next_ratio(tried, target_khz):
    """The driver ratio for a lowest UGB of target_khz, from (ratio, lowest UGB kHz) pairs tried.

    The UGB is close to gm1 / (2 pi C_M), and C_M grows with the upper device's width, so
    1 / UGB is taken as linear in the ratio: through the last two points, or through the
    origin from one point. The result stays inside RATIO_RANGE."""
    if not tried:
        raise StudyError("the driver's ratio needs one tried point or more")
    for ratio, ugb in tried:
        if not (ratio > 0 and ugb > 0 and math.isfinite(ratio) and math.isfinite(ugb)):
            raise StudyError(f"a tried point needs a positive ratio and UGB, not ({ratio!r}, {ugb!r})")
    (r1, u1) = tried[-1]
    if len(tried) == 1 or tried[-2][0] == r1:
        wanted = r1 * u1 / target_khz
    else:
        r0, u0 = tried[-2]
        slope = (1 / u1 - 1 / u0) / (r1 - r0)
        wanted = r1 + (1 / target_khz - 1 / u1) / slope if slope > 0 else r1 * u1 / target_khz
    return min(max(wanted, RATIO_RANGE[0]), RATIO_RANGE[1])


def load_mismatch(table, row):
    """(gate area in um2, sigma of the threshold difference in mV) of the load's lower pair, from a
    sizing row and the largest Pelgrom coefficient that the tables give its model at tt. The load's
    share of the input offset is this times its gm over the pair's, which is 1 or less.

    The wide finger is left out, because it is swept at the driver's length only and no load is
    drawn in it."""
    model, length, series, width = row[12], row[2], row[5], row[6]
    rows = table.summary[(table.summary["device"] == model) & (table.summary["corner"] == "tt")
                         & (table.summary["w_um"] != characterise.WIDE_FINGER)]
    if rows.empty:
        raise StudyError(f"the IC tables hold no Pelgrom coefficient of {model}")
    area = width * length * series
    return area, float(rows["avt_mv_um"].max()) * math.sqrt(2 / area)


def parse_currents(text):
    """Currents in nA from a comma-separated list, each positive, at least three."""
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise StudyError(f"{text!r} is not a comma-separated list of currents in nA") from None
    if len(values) < 3 or any(not math.isfinite(value) or value <= 0 for value in values):
        raise StudyError(f"{text!r}: the study needs three or more positive currents in nA")
    return values


def corners_of(kit, names=None):
    try:
        return [kit.corner(name) for name in names] if names else kit.corners()
    except kits.KitError as error:
        raise StudyError(str(error)) from None


# ----------------------------------------------------------------------
# Noise shares
# ----------------------------------------------------------------------

# Run after the noise bench's own lines: the same analysis once more with a summary of every
# device's part at each point, whose spectrum plot is written out.
NOISE_BY_DEVICE = ["noise v(out) vp dec 1 10 1k 1", "setplot previous", "write noise.raw"]


def noise_deck(kit, design, netlist_path, corner, nodesets=()):
    """The noise bench as sign-off runs it, with each device's part of the output noise written to noise.raw."""
    return check.bench_deck(kit, design, netlist_path, corner, "noise", NOISE_BY_DEVICE, nodesets)


def device_of(name, models):
    """(device, source) of an output-noise vector, source '' for the device's total, or None for a vector
    of no device. The PSP models of SG13G2 write onoise_n.xdut.xmn1_1.nsg13_hv_nmos_flicker, and the
    BSIM4 models of SKY130 onoise.m.xdut.xmn1_1.msky130_fd_pr__nfet_01v8.1overf."""
    found = re.fullmatch(r"onoise[._][a-z]\.xdut\.x(m[np]\d+)(?:_\d+|[a-z])?\.[a-z](.+)", name)
    if not found:
        return None
    rest = found.group(2)
    for model in models:
        if rest == model:
            return found.group(1).upper(), ""
        if rest.startswith(model) and rest[len(model)] in "._":
            return found.group(1).upper(), rest[len(model) + 1:]
    return None


def pair_and_load(devices, form):
    """The devices of the input pair and of the load composite, twins included."""
    (in_lower, in_upper, load_lower, load_upper), _ = FIRST_STAGE[form]
    twins = {name: entry[5] or name for name, entry in netlist.topology(form).items()}
    return ([name for name in devices if twins[name] in (in_lower, in_upper)],
            [name for name in devices if twins[name] in (load_lower, load_upper)])


def noise_shares(columns, models, pair, load, index):
    """Input noise in nV/rtHz and the power shares of the pair and the load, with the flicker part of each,
    at point `index` of the noise plot's columns."""
    vectors = {}
    totals, flicker = {}, {}
    for name, values in columns:
        vectors.setdefault(name, values)
        found = device_of(name, models)
        if found is None:
            continue
        device, source = found
        power = float(values[index]) ** 2
        if source == "":
            totals[device] = totals.get(device, 0.0) + power
        elif source in FLICKER:
            flicker[device] = flicker.get(device, 0.0) + power
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise StudyError(f"the noise plot holds no {name}")
    missing = [device for device in (*pair, *load) if device not in totals]
    if missing:
        raise StudyError(f"the noise plot holds no part of {', '.join(missing)}")
    output = float(vectors["onoise_spectrum"][index]) ** 2
    if not output > 0 or abs(sum(totals.values()) / output - 1) > 0.02:
        raise StudyError(f"the devices' parts add to {sum(totals.values()):.4g} V2/Hz against an output noise of "
                         f"{output:.4g} V2/Hz")
    pair_power = sum(totals[device] for device in pair)
    load_power = sum(totals[device] for device in load)
    return {
        "vn_nv": float(vectors["inoise_spectrum"][index]) * 1e9,
        "pair_pct": 100 * pair_power / output,
        "pair_flicker_pct": 100 * sum(flicker.get(device, 0.0) for device in pair) / pair_power,
        "load_pct": 100 * load_power / output,
        "load_flicker_pct": 100 * sum(flicker.get(device, 0.0) for device in load) / load_power,
    }


def white_floor_nv(current, transconductance):
    """Input noise of both sides of a weak-inversion pair, 2 x 2 q ID / gm^2 = 2 x 2 q (n UT)^2 / ID."""
    return math.sqrt(2 * 2 * 1.602176634e-19 * current / transconductance ** 2) * 1e9


# ----------------------------------------------------------------------
# Node poles
# ----------------------------------------------------------------------

def node_deck(kit, design, netlist_path, corner, devices, nodesets=()):
    """Operating point in unity feedback, with the small-signal parameters of each device's first unit."""
    lines = [f"* node figures of {design['cell']} at {corner.name}", *kit.model_lines(corner.process),
             *check.signoff_options(kit), f".option temp={corner.temp}", f".include {Path(netlist_path).resolve()}",
             f".param vdd={corner.vdd}", *nodesets,
             f"vdd vdd 0 {corner.vdd}", f"iref ibias 0 {design['iref']}", f"vp inp 0 {design['vcm']}",
             f"xdut inp out out ibias vdd 0 {design['cell']}", ".control", "op"]
    for name in devices:
        sized = devices[name]
        unit = check.first_unit(sized, kit, design["form"])
        for key, parameter in PARAMETERS[kit.name].items():
            probe = kit.operating_point(f"xdut.{unit}", sized.model, parameter)
            lines.append(f"let {name.lower()}_{key} = abs({probe})")
            lines.append(f"print {name.lower()}_{key}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_node(text, devices):
    """{device: {parameter: value of the whole device}}: a parallel device adds its fingers, and a
    series stack keeps its unit's capacitances and divides its conductances by its length in units."""
    values = spice.values(text)
    found = {}
    for name, sized in devices.items():
        keys = [f"{name.lower()}_{key}" for key in KEYS]
        unit = dict(zip(KEYS, spice.need(values, keys, f"operating point of {name}")))
        if sized.series > 1:
            found[name] = {key: value / sized.series if key in ("gm", "gds", "gmb") else value
                           for key, value in unit.items()}
        else:
            found[name] = {key: value * sized.parallel for key, value in unit.items()}
    return found


def composite_diode(lower, upper):
    """Conductance of a diode-connected composite: both gates and the upper drain at the node,
    the lower source and both bulks at AC ground."""
    share = (upper["gm"] + upper["gds"] - lower["gm"]) / (upper["gm"] + upper["gmb"] + upper["gds"] + lower["gds"])
    return lower["gm"] + lower["gds"] * share


def composite_source(lower, upper):
    """Conductance into the lower source of a composite whose gate and upper drain are at AC ground."""
    low = lower["gm"] + lower["gmb"] + lower["gds"]
    high = upper["gm"] + upper["gmb"] + upper["gds"]
    return low * high / (high + lower["gds"])


def composite_transconductance(lower, upper):
    """Transconductance of a composite with its source and drain at AC ground."""
    share = (upper["gm"] - lower["gm"]) / (upper["gm"] + upper["gmb"] + upper["gds"] + lower["gds"])
    return lower["gm"] + lower["gds"] * share


def node_poles(parts, form):
    """Mirror (d1) and tail node poles in Hz, gm over C from the operating point.

    d1 carries the gates of the four load devices and the drains of the load's upper diode
    device and of the input's upper device on that side; the tail carries the sources of both
    input lower devices and the tail's drain."""
    (in_lower, in_upper, load_lower, load_upper), tail = FIRST_STAGE[form]
    p = parts
    mirror_g = composite_diode(p[load_lower], p[load_upper])
    mirror_c = (2 * p[load_lower]["cgg"] + 2 * p[load_upper]["cgg"] + p[load_upper]["cdd"] + p[load_upper]["cjd"]
                + p[in_upper]["cdd"] + p[in_upper]["cjd"])
    tail_g = 2 * composite_source(p[in_lower], p[in_upper]) + p[tail]["gds"]
    tail_c = 2 * (p[in_lower]["css"] + p[in_lower]["cjs"]) + p[tail]["cdd"] + p[tail]["cjd"]
    return mirror_g / (2 * math.pi * mirror_c), tail_g / (2 * math.pi * tail_c)


def mirror_lag_deg(pole_hz, frequency_hz):
    """Phase lag at a frequency of the mirror's pole-zero pair, a pole at p and a zero at 2 p."""
    if not (pole_hz > 0 and frequency_hz > 0 and math.isfinite(pole_hz) and math.isfinite(frequency_hz)):
        raise StudyError(f"a pole and a frequency must be positive, not {pole_hz!r} and {frequency_hz!r}")
    return math.degrees(math.atan(frequency_hz / pole_hz) - math.atan(frequency_hz / (2 * pole_hz)))


# ----------------------------------------------------------------------
# Size of a point
# ----------------------------------------------------------------------

def gate_area(devices):
    """Gate area in um2 of every transistor of a netlist, from the placer's devices."""
    return sum(device.width * device.length * device.series for device in devices)


def drawn_area(kit, devices):
    """Area in um2 of the box that the layout generator places and routes for these devices, before
    the device cells go in; on the committed cells it is the area of the built layout."""
    from .layout import top
    try:
        shapes, _ = top.draw(devices, top.TECHS[kit.name])
    except place.LayoutError as error:
        raise StudyError(f"the layout generator cannot place the point: {error}") from None
    x0, y0, x1, y1 = shapes.box()
    return (x1 - x0) * (y1 - y0) / 1e6


def size_of(kit, path):
    """(gate area in um2, drawn area in um2 or the reason there is none, transistor instances) of a netlist."""
    try:
        devices = place.read_netlist(path, kit)
    except place.LayoutError as error:
        raise StudyError(str(error)) from None
    try:
        drawn = drawn_area(kit, devices)
    except StudyError as error:
        drawn = str(error)
    return gate_area(devices), drawn, spice.transistors(path)


# Every SG13G2 transistor instance, by its model name at the end of its node list
POST_LAYOUT = re.compile(r"^(x\S+(?:\s+\S+){4}\s+sg13_(?:lv|hv)_(?:nmos|pmos)\b.*)$", re.I | re.M)


def post_layout(text):
    """An SG13G2 netlist with every transistor at pre_layout=0, the overlap that the models give an
    extracted device, whose wiring the extraction adds instead."""
    if re.search(r"\bpre_layout\s*=", text, re.I):
        raise StudyError("the netlist sets pre_layout already")
    found, count = POST_LAYOUT.subn(r"\1 pre_layout=0", text)
    if count == 0:
        raise StudyError("the netlist holds no SG13G2 transistor")
    return found


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def tabled_fingers(table, model, length):
    """Finger widths in um that the IC tables hold for a model at a length."""
    summary = table.summary
    return {float(width) for width in
            summary.loc[(summary["device"] == model) & ((summary["l_um"] - length).abs() < 1e-9), "w_um"]}


def widest_finger(table, model, length):
    """The widest finger that the IC tables hold for a model at a length."""
    widths = tabled_fingers(table, model, length)
    if not widths:
        raise StudyError(f"the IC tables hold no {model} at L {length:g} um")
    return max(widths)


def tail_finger(kit, table, intent):
    """The finger that the tables hold at the tail's length whose whole units come nearest to the tail's
    IC, the tail's own finger first on a tie. The tail mirrors the reference at the same IC, so a unit
    count rounded off its IC takes the first stage off its current: on SG13G2 the 2 um unit gives
    125 nA to a tail that asks for 110 nA or 150 nA. The kit's minimum finger is left out, because its
    narrow-width shift moves the mirror's ratio from corner to corner: four SG13G2 fingers of 0.3 um
    gave the input device 36.6 to 84.6 nA over the corners where 100 nA was asked."""
    fingers = sorted(tabled_fingers(table, intent.model, intent.length) - {intent.finger}, reverse=True)
    fingers = [finger for finger in fingers if finger > kit.min_width + 1e-9]
    chosen = None
    for finger in [intent.finger, *fingers]:
        condition = tables.Condition(intent.model, size.SIZING_CORNER, intent.length, finger, intent.vds, intent.vsb)
        try:
            i0 = table.i0(condition)
        except tables.TableError as error:
            raise StudyError(f"tail: {error}") from None
        parallel, series = ic.units(intent.current, intent.ic, i0, intent.length, finger)
        error = abs(ic.inversion(intent.current, finger * parallel, intent.length * series, i0) / intent.ic - 1)
        if chosen is None or error < chosen[0] - 1e-6:
            chosen = (error, finger)
    return chosen[1]


def point_intents(kit, design, table, point, ratio=None):
    """The intents of a point. The driver's upper device is drawn in the widest finger that the tables
    hold at its length, because a netlist writes each finger as an instance, and a driver of thousands
    of fingers of 2 um holds gigabytes in each ngspice run."""
    form = design["form"]
    intents = scaled(design["intents"], form, point.current_na * 1e-9)
    tail = FIRST_STAGE[form][1]
    intents[tail] = dataclasses.replace(intents[tail], finger=tail_finger(kit, table, intents[tail]))
    upper = DRIVER[form][1]
    intents[upper] = dataclasses.replace(intents[upper], finger=widest_finger(table, intents[upper].model,
                                                                              intents[upper].length))
    if point.input_ic is not None:
        intents = with_input_ic(intents, form, point.input_ic)
    if point.load_factor != 1.0:
        intents = raised_load(intents, form, point.load_factor)
    if point.follower_na is not None:
        intents = with_follower(intents, form, point.follower_na * 1e-9)
    if ratio is not None:
        intents = with_driver_ratio(intents, form, ratio)
    return intents


def write_point(kit, design, table, point, ratio, folder):
    """Size one point and write its netlist; (devices, report, netlist path)."""
    intents = point_intents(kit, design, table, point, ratio)
    devices, report = size.size_devices(kit, intents, table, design["form"])
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"opamp_{kit.name}.spice"
    header = [f"opamp_{kit.name}.spice     {point.name}, driver ratio {ratio:.4g}",
              f"Generated by `paperpad study --kit {kit.name}` (paperpad/study.py); not a design view.", "",
              *size.format_report(report, kit).split("\n")]
    path.write_text(netlist.write(design["cell"], devices, header, kit, design["form"]))
    return devices, report, path


def is_memory(failure):
    return isinstance(failure, spice.SpiceError) and MEMORY_EXIT in str(failure)


def run_pool(kit, jobs, peaks, meminfo=spice.MEMINFO):
    """Every job, a failed run in its place; a run that failed for memory runs again alone.
    (logs, folders of the runs that ran again).

    The jobs go into one pool for each width that their peak memory allows, the widest runs first,
    because a pool takes the width of its largest run, and the few largest runs of a study would
    hold every small one to their width."""
    bands = {}
    for index, peak in enumerate(peaks):
        bands.setdefault(spice.pool_width(peak, len(jobs), meminfo=meminfo), []).append(index)
    texts = [None] * len(jobs)
    for width in sorted(bands):
        band = bands[width]
        for index, text in zip(band, spice.run_each(kit, [jobs[index] for index in band],
                                                   peaks=[peaks[index] for index in band], meminfo=meminfo)):
            texts[index] = text
    again = [index for index, text in enumerate(texts) if is_memory(text)]
    for index in again:
        texts[index] = spice.run_each(kit, [jobs[index]], workers=1, peaks=[peaks[index]])[0]
    return texts, [jobs[index][1] for index in again]


def texts_of(span):
    """The logs of a point's runs, or the first failure among them."""
    for text in span:
        if isinstance(text, spice.SpiceError):
            raise text
    return span


def starts(kit, design, paths):
    """{key: .nodeset lines or the failure}: each netlist's own starting point, as `paperpad size` writes
    it for the design, from one pool of nodeset runs."""
    corner = kit.corner(size.NODESET_CORNER)
    keys = list(paths)
    jobs = [(size.nodeset_deck(kit, design, paths[key], corner), Path(paths[key]).parent / "nodeset", "nodeset")
            for key in keys]
    texts, _ = run_pool(kit, jobs, [spice.netlist_peak(kit, "op", paths[key]) for key in keys])
    found = {}
    for key, text in zip(keys, texts):
        try:
            found[key] = size.nodesets(spice.values(texts_of([text])[0]))
        except (spice.SpiceError, size.DesignError) as error:
            found[key] = error
    return found


def design_na(design):
    """The design's first-stage current a side in nA."""
    return design["intents"][FIRST_STAGE[design["form"]][0][0]].current * 1e9


def start_ratio(design, current_na):
    """The design's driver ratio scaled by a point's current over the design's."""
    return driver_ratio(design["intents"], design["form"]) * current_na / design_na(design)


# ----------------------------------------------------------------------
# Load search
# ----------------------------------------------------------------------

def highest_load(trials):
    """The highest factor of the ladder below the first that misses, from {factor: reason or None};
    None where the lowest factor misses."""
    if not trials:
        raise StudyError("the load search tried no factor")
    chosen = None
    for factor in sorted(trials):
        if trials[factor] is not None:
            break
        chosen = factor
    return chosen


def search_loads(kit, design, table, currents, corners, build):
    """{current: (highest factor or None, {factor: reason or None})}: each LOAD_FACTORS factor of the
    load's IC at each current, judged on A1 and the window at every corner; every trial in one pool."""
    form = design["form"]
    plans, jobs, peaks, written = [], [], [], {}
    for current in currents:
        for factor in LOAD_FACTORS:
            point = Point(current, load_factor=factor)
            folder = build / "loads" / point.name
            try:
                written[(current, factor)] = write_point(kit, design, table, point, start_ratio(design, current),
                                                         folder)[1:]
            except (size.DesignError, StudyError) as error:
                plans.append((current, factor, f"sizing: {error}", None, None, 0))
    begun = starts(kit, design, {key: path for key, (_, path) in written.items()})
    for (current, factor), (report, path) in written.items():
        if isinstance(begun[(current, factor)], Exception):
            plans.append((current, factor, f"nodeset run: {begun[(current, factor)]}", None, None, 0))
            continue
        folder = path.parent
        windows = size.window_jobs(kit, design, path, report, folder, corners, begun[(current, factor)])
        gains = size.gain_jobs(kit, design, path, folder, corners, begun[(current, factor)])
        count = spice.transistors(path)
        plans.append((current, factor, None, report, windows, len(jobs)))
        jobs += windows + gains
        peaks += [spice.peak(kit, "window", count)] * len(windows) + [spice.peak(kit, "gains", count)] * len(gains)
    texts, _ = run_pool(kit, jobs, peaks)
    found = {current: {} for current in currents}
    for current, factor, reason, report, windows, start in sorted(plans, key=lambda plan: plan[:2]):
        if reason is None:
            try:
                texts_of(texts[start:start + 2 * len(corners)])
                limits, at_vcm = size.read_windows(kit, design, report, windows, corners)
                gains = size.read_gains(corners, texts[start + len(corners):start + 2 * len(corners)])
                misses = check.findings(design["vcm"], limits, at_vcm, gains, {}, {}, {}, form, 0)
                reason = "; ".join(text for _, _, text in misses[:2]) or None
            except (spice.SpiceError, size.DesignError) as error:
                reason = str(error)
        found[current][factor] = reason
    return {current: (highest_load(trials), trials) for current, trials in found.items()}


# ----------------------------------------------------------------------
# Driver and figures
# ----------------------------------------------------------------------

def size_drivers(kit, design, table, points, corners, build):
    """{point: (ratio, [(ratio, lowest UGB kHz), ...], reason or None, nodesets)}: each point's driver ratio
    after ROUNDS rounds, the points tried, why the point is void if it is, and the nodesets of its first
    round; every point of a round in one process pool. The rounds run the loop bench at the SLOWEST
    corners of the lowest UGB in the design's own run, and every corner is judged when the point runs."""
    target = check.UGB_LEAST_KHZ[kit.name] * AIM
    tried = {point: [] for point in points}
    # A run of the design's own point sets where the rounds start: the UGB follows gm1, so each
    # point starts from the design's ratio scaled by its current, times the lowest UGB over the aim.
    own = design_na(design)
    _, _, path = write_point(kit, design, table, Point(own), start_ratio(design, own), build / "reference")
    begun = starts(kit, design, {"reference": path})["reference"]
    if isinstance(begun, Exception):
        raise StudyError(f"the nodeset run of the design's own point failed: {begun}")
    jobs, names = check.bench_jobs(kit, design, path, build / "reference", corners, LOOP, nodesets=begun)
    try:
        texts, _ = run_pool(kit, jobs, [spice.netlist_peak(kit, "loop", path)] * len(jobs))
        reference = {corner: found["ugb_khz"] for corner, found in check.read_benches(names, texts_of(texts), LOOP).items()}
        lowest = min(reference.values())
    except spice.SpiceError as error:
        raise StudyError(f"the loop bench of the design's own point failed: {error}") from None
    ratios = {point: min(max(start_ratio(design, point.current_na) * lowest / target, RATIO_RANGE[0]), RATIO_RANGE[1])
              for point in points}
    slowest = [corner for corner in corners if corner.name in sorted(reference, key=lambda name: reference[name])[:SLOWEST]]
    void, begun = {}, {}
    for round_ in range(ROUNDS):
        jobs, keys, peaks, written = [], [], [], {}
        for point in points:
            if point in void:
                continue
            folder = build / point.name / f"round{round_}"
            try:
                written[point] = write_point(kit, design, table, point, ratios[point], folder)[2]
            except (size.DesignError, StudyError) as error:
                void[point] = f"sizing at driver ratio {ratios[point]:.4g}: {error}"
        if round_ == 0:
            begun = starts(kit, design, written)
        for point, path in written.items():
            if isinstance(begun[point], Exception):
                void[point] = f"nodeset run at driver ratio {ratios[point]:.4g}: {begun[point]}"
                continue
            found, names = check.bench_jobs(kit, design, path, path.parent, slowest, LOOP, nodesets=begun[point])
            jobs += found
            peaks += [spice.netlist_peak(kit, "loop", path)] * len(found)
            keys.append((point, names))
        texts, _ = run_pool(kit, jobs, peaks)
        for point, names in keys:
            span, texts = texts[:len(names)], texts[len(names):]
            try:
                figures = check.read_benches(names, texts_of(span), LOOP)
            except (spice.SpiceError, StudyError) as error:
                void[point] = f"loop bench at driver ratio {ratios[point]:.4g}: {error}"
                continue
            tried[point].append((ratios[point], min(found["ugb_khz"] for found in figures.values())))
            ratios[point] = next_ratio(tried[point], target)
    return {point: (ratios[point], tried[point], void.get(point), begun.get(point)) for point in points}


def evaluate(kit, design, table, points, ratios, corners, build, begun=None):
    """Every figure of every point at every corner, all runs of the kit in one process pool, from the
    nodesets given or from a nodeset run of each point.

    A point whose sizing, run or reading fails is void, with the reason, and the others go on."""
    plans, jobs, peaks, results, written = {}, [], [], {}, {}
    for point in points:
        try:
            written[point] = write_point(kit, design, table, point, ratios[point], build / point.name / "final")
        except (size.DesignError, StudyError) as error:
            results[point] = {"void": f"sizing at driver ratio {ratios[point]:.4g}: {error}"}
    if begun is None:
        begun = starts(kit, design, {point: path for point, (_, _, path) in written.items()})
    for point, (devices, report, path) in written.items():
        folder = path.parent
        try:
            if isinstance(begun[point], Exception):
                raise StudyError(f"nodeset run: {begun[point]}")
            areas = size_of(kit, path)
        except StudyError as error:
            results[point] = {"void": str(error)}
            continue
        nodesets = begun[point]
        first = FIRST_STAGE[design["form"]]
        node_devices = {name: devices[name] for name in (*first[0], first[1])}
        groups = {
            "window": size.window_jobs(kit, design, path, report, folder, corners, nodesets),
            "gains": size.gain_jobs(kit, design, path, folder, corners, nodesets),
            "regions": check.region_jobs(kit, design, path, devices, folder, corners, nodesets),
            "noise": [(noise_deck(kit, design, path, corner, nodesets), folder / "noise" / corner.name, "noise")
                      for corner in corners],
            "nodes": [(node_deck(kit, design, path, corner, node_devices, nodesets), folder / "nodes" / corner.name,
                       "nodes") for corner in corners],
        }
        groups["benches"], bench_keys = check.bench_jobs(kit, design, path, folder, corners, FIGURES,
                                                         {"loop": LOOP_PHASES}, nodesets)
        post_keys = []
        if ALLOWANCES[kit.name][0] is None:
            post = folder / "post" / path.name
            post.parent.mkdir(parents=True, exist_ok=True)
            post.write_text(post_layout(path.read_text()))
            groups["post"], post_keys = check.bench_jobs(kit, design, post, post.parent, corners, LOOP, nodesets=nodesets)
        start = len(jobs)
        count = spice.transistors(path)
        for kind, group in groups.items():
            jobs += group
            kinds = ([bench for _, bench in bench_keys] if kind == "benches" else
                     ["loop"] * len(group) if kind == "post" else [kind] * len(group))
            peaks += [spice.peak(kit, name, count) for name in kinds]
        plans[point] = (devices, report, groups, bench_keys, post_keys, start, node_devices, areas)
    texts, again = run_pool(kit, jobs, peaks)
    for point, (devices, report, groups, bench_keys, post_keys, start, node_devices, areas) in plans.items():
        try:
            results[point] = read_point(kit, design, table, corners, texts, devices, report, groups, bench_keys,
                                        post_keys, start, node_devices)
        except (spice.SpiceError, StudyError, size.DesignError) as error:
            results[point] = {"void": str(error)}
        results[point]["gate_um2"], results[point]["drawn_um2"], results[point]["instances"] = areas
        results[point]["again"] = [folder for folder in again if Path(folder).is_relative_to(build / point.name)]
    for point in points:
        results[point]["ratio"] = ratios[point]
    return {point: results[point] for point in points}


def read_point(kit, design, table, corners, texts, devices, report, groups, bench_keys, post_keys, start,
               node_devices):
    """The figures of one point from its span of the pool's logs."""
    span = {}
    for name, group in groups.items():
        span[name] = texts_of(texts[start:start + len(group)])
        start += len(group)
    windows, at_vcm = size.read_windows(kit, design, report, groups["window"], corners)
    gains = size.read_gains(corners, span["gains"])
    region = check.read_regions(corners, span["regions"], devices, report)
    composite = check.read_composites(kit, corners, span["regions"], report, design["form"])
    benches = check.read_benches(bench_keys, span["benches"], FIGURES)
    post = check.read_benches(post_keys, span["post"], LOOP) if post_keys else {}
    models = [device.model for device in kit.devices]
    pair, load = pair_and_load(devices, design["form"])
    rows = {}
    for corner, (_, folder, _), node_text in zip(corners, groups["noise"], span["nodes"]):
        columns = spice.read_columns(folder / "noise.raw")
        found = {**benches[corner.name], **noise_shares(columns, models, pair, load, 2)}
        parts = read_node(node_text, node_devices)
        found["mirror_khz"], found["tail_khz"] = (pole / 1000 for pole in node_poles(parts, design["form"]))
        found["side_na"] = parts[FIRST_STAGE[design["form"]][0][0]]["id"] * 1e9
        found["lag_deg"] = mirror_lag_deg(found["mirror_khz"], found["ugb_khz"])
        if post:
            found["pm_post_deg"], found["ugb_post_khz"] = post[corner.name]["pm_deg"], post[corner.name]["ugb_khz"]
        found["a1_db"] = gains[corner.name]["a1"]
        rows[corner.name] = found
    failures = check.findings(design["vcm"], windows, at_vcm, gains, rows, region, composite, design["form"],
                              check.UGB_LEAST_KHZ[kit.name])
    sized = {row[0]: row for row in report}
    area, sigma = load_mismatch(table, sized[FIRST_STAGE[design["form"]][0][2]])
    tail = sized[FIRST_STAGE[design["form"]][1]]
    return {"rows": rows, "failures": failures, "allowances": allowance_findings(kit.name, rows),
            "driver_um": sized[DRIVER[design["form"]][1]][6], "load_um2": area, "load_sigma_mv": sigma,
            "tail": (tail[4], tail[3], tail[5], 100 * (tail[7] / tail[8] - 1))}


# ----------------------------------------------------------------------
# Round
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Round:
    results: dict
    loads: dict
    follower: str


def round_points(kit_name, currents, loads):
    """The points of the round in order, and {point: reason} of those void before they run."""
    setting = ROUND[kit_name]
    points, void = [], {}
    for current in currents:
        for inversion in setting["inputs"]:
            for load in setting["loads"]:
                if load == "design":
                    points.append(Point(current, inversion))
                    continue
                factor, trials = loads[min(loads)]
                if factor is None:
                    first = LOAD_FACTORS[0]
                    void[Point(current, inversion, first)] = f"no raised load IC keeps A1 and the window: {trials[first]}"
                else:
                    points.append(Point(current, inversion, factor))
    return points, void


def record_path(build, kit_name):
    return Path(build) / "study" / kit_name / "round.pickle"


def read_record(path):
    """The Round that an earlier run of the study wrote."""
    try:
        with open(path, "rb") as stream:
            found = pickle.load(stream)
    except OSError as error:
        raise StudyError(f"{path}: the study's record cannot be read ({error.strerror or error})") from None
    except (pickle.UnpicklingError, EOFError, AttributeError, ImportError) as error:
        raise StudyError(f"{path}: the study's record is garbled ({error})") from None
    if not isinstance(found, Round):
        raise StudyError(f"{path}: the study's record holds no round")
    return found


def run(kit_name, build, currents_na=None, resume=False, again=()):
    """The second round of the study on one kit: load search where the kit has that axis, driver
    sizing to the UGB gate, every bench at every corner, and the follower point. With resume, the
    points and the load search of the record that an earlier run wrote are taken as they stand, and
    only the points missing from it or named in `again` run."""
    kit = kits.get(kit_name)
    design = size.load(kits.ROOT / "designs" / f"opamp_{kit.name}.toml")
    table = tables.load(kit)
    corners = corners_of(kit)
    currents = list(currents_na or ROUND[kit.name]["currents"])
    folder = Path(build) / "study" / kit.name
    record = record_path(build, kit.name)
    earlier = read_record(record) if resume else Round({}, {}, "")
    unknown = set(again) - {point.name for point in earlier.results}
    if unknown:
        raise StudyError(f"the record holds no point {', '.join(sorted(unknown))} to run again")
    earlier.results = {point: result for point, result in earlier.results.items() if point.name not in again}
    if earlier.loads or "highest" not in ROUND[kit.name]["loads"]:
        loads = earlier.loads
    else:
        loads = search_loads(kit, design, table, [min(currents)], corners, folder)
    points, void = round_points(kit.name, currents, loads)
    todo = [point for point in points if point not in earlier.results]
    sized = size_drivers(kit, design, table, todo, corners, folder) if todo else {}
    kept = [point for point in todo if sized[point][2] is None]
    results = evaluate(kit, design, table, kept, {point: sized[point][0] for point in kept}, corners, folder,
                       {point: sized[point][3] for point in kept})
    for point in todo:
        ratio, tried, reason, _ = sized[point]
        if reason:
            results[point] = {"void": reason, "ratio": ratio}
        results[point]["tried"] = tried
    for point, reason in void.items():
        results[point] = {"void": reason, "ratio": math.nan, "tried": []}
    results = {point: earlier.results.get(point) or results[point] for point in [*points, *void]}

    base, rule = follower_base(results)
    if base is None:
        note = "no follower point: no point keeps every gate of check-design"
    else:
        try:
            current = raised_follower_na(point_intents(kit, design, table, base), design["form"],
                                         {corner: row["idd_ua"] for corner, row in results[base]["rows"].items()})
        except StudyError as error:
            current, note = None, f"no follower point from {base.name}: {error}"
        if current is not None:
            raised = dataclasses.replace(base, follower_na=current)
            if raised in earlier.results:
                results[raised] = earlier.results[raised]
            else:
                results.update(evaluate(kit, design, table, [raised], {raised: results[base]["ratio"]}, corners,
                                        folder))
                results[raised]["tried"] = []
            note = (f"follower point: {base.name}, {rule}, with the follower at {current / 1000:g} uA, where the worst "
                    f"supply current was {max(row['idd_ua'] for row in results[base]['rows'].values()):.2f} uA")
    found = Round(results, loads, note)
    record.parent.mkdir(parents=True, exist_ok=True)
    with open(record, "wb") as stream:
        pickle.dump(found, stream)
    return found


# ----------------------------------------------------------------------
# Judgement and report
# ----------------------------------------------------------------------

def worst(rows, figure, greatest=True):
    """(corner, value) of the greatest or least figure over the corners; nan counts as worst."""
    found = None
    for corner, values in rows.items():
        value = values[figure]
        if math.isnan(value):
            return corner, value
        if found is None or (value > found[1] if greatest else value < found[1]):
            found = (corner, value)
    if found is None:
        raise StudyError(f"no corner gives {figure}")
    return found


def allowance_findings(kit_name, rows):
    """(corner, item, text) of each extraction allowance that a point's schematic figures miss."""
    lost, rise = ALLOWANCES[kit_name]
    step_most = STEP_ROW_PCT - rise
    found = []
    for corner, row in rows.items():
        if lost is None:
            if "pm_post_deg" not in row:
                raise StudyError(f"{corner}: the loop at pre_layout=0 gave no phase margin")
            if not row["pm_post_deg"] >= PRE_LAYOUT_LEAST_DEG:
                found.append((corner, "pm-post", f"{corner}: phase margin {row['pm_post_deg']:.1f} deg at pre_layout=0 "
                                                 f"is under {PRE_LAYOUT_LEAST_DEG:g} deg"))
        elif not row["pm_deg"] > PM_ROW_DEG + lost + MARGIN_SPARE_DEG:
            found.append((corner, "pm-spare", f"{corner}: phase margin {row['pm_deg']:.1f} deg is not over "
                                              f"{PM_ROW_DEG + lost + MARGIN_SPARE_DEG:g} deg"))
        if not row["overshoot_small_pct"] <= step_most:
            found.append((corner, "step", f"{corner}: small step {row['overshoot_small_pct']:.1f}% is over {step_most:g}%"))
    return found


def measured(results):
    return [point for point, result in results.items() if not result.get("void")]


def keeps_rows(result):
    """True where a point passes every gate of check-design and keeps every extraction allowance."""
    return not result.get("void") and not result["failures"] and not result["allowances"]


def quietest(results, points):
    """The point of the lowest worst-corner noise among these, the first given on a tie; None for none."""
    chosen = None
    for point in points:
        if chosen is None or worst(results[point]["rows"], "vn_nv")[1] < worst(results[chosen]["rows"], "vn_nv")[1]:
            chosen = point
    return chosen


def pick(results):
    """The point with the lowest worst-corner noise that keeps the rows, meets the noise row at every
    corner and keeps PM_PICK_DEG at every corner; None where no point does."""
    return quietest(results, [point for point in measured(results) if keeps_rows(results[point])
                              and worst(results[point]["rows"], "vn_nv")[1] <= NOISE_ROW_NV
                              and worst(results[point]["rows"], "pm_deg", greatest=False)[1] >= PM_PICK_DEG])


def follower_base(results):
    """(point, rule): the lowest-noise point that keeps every gate of check-design and every extraction
    allowance, or where none does, the lowest-noise point that keeps every gate; a point with a raised
    follower of its own is none. (None, None) where no point keeps every gate."""
    gated = [point for point in measured(results) if not results[point]["failures"] and point.follower_na is None]
    kept = [point for point in gated if not results[point]["allowances"]]
    if kept:
        return quietest(results, kept), "the quietest point that keeps every gate and every extraction allowance"
    if gated:
        return quietest(results, gated), ("the quietest point that keeps every gate, since no point keeps every "
                                          "extraction allowance")
    return None, None


def best(results):
    """The lowest worst-corner noise of any point, and the highest worst-corner margin of any point,
    each with its point."""
    points = measured(results)
    if not points:
        raise StudyError("every point of the study is void")
    noise = quietest(results, points)
    margin = max(points, key=lambda point: worst(results[point]["rows"], "pm_deg", greatest=False)[1])
    return noise, margin


def format_area(value):
    return f"{value:.0f} um2" if isinstance(value, float) else f"not placed ({value})"


def format_results(results, kit_name):
    post = ALLOWANCES[kit_name][0] is None
    lines = [f"{'point':22s}{'ratio':>8s}{'W um':>7s}  {'corner':8s}{'vn nV':>6s}{'pair%':>6s}{'1/f%':>5s}"
             f"{'load%':>6s}{'1/f%':>5s}{'UGB kHz':>8s}{'PM':>5s}" + (f"{'UGB0':>7s}{'PM0':>5s}" if post else "")
             + f"{'ph2x':>7s}{'ph4x':>7s}{'mirr kHz':>9s}{'lag':>5s}{'tail kHz':>9s}{'step%':>7s}{'gain dB':>8s}"
             f"{'IDD uA':>7s}"]
    for point, result in results.items():
        if result.get("void"):
            lines.append(f"{point.name:22s}{result['ratio']:8.2f}{'':7s}  void: {result['void']}")
            continue
        for index, (corner, row) in enumerate(result["rows"].items()):
            head = f"{point.name:22s}{result['ratio']:8.2f}{result['driver_um']:7.0f}" if index == 0 else " " * 37
            lines.append(f"{head}  {corner:8s}{row['vn_nv']:6.0f}{row['pair_pct']:6.1f}{row['pair_flicker_pct']:5.1f}"
                         f"{row['load_pct']:6.1f}{row['load_flicker_pct']:5.1f}{row['ugb_khz']:8.1f}{row['pm_deg']:5.1f}"
                         + (f"{row['ugb_post_khz']:7.0f}{row['pm_post_deg']:5.1f}" if post else "")
                         + f"{row['phase_2x_deg']:7.1f}{row['phase_4x_deg']:7.1f}{row['mirror_khz']:9.1f}"
                         f"{row['lag_deg']:5.1f}{row['tail_khz']:9.1f}{check.percent(row['overshoot_small_pct'], 7)}"
                         f"{row['gain_db']:8.1f}{row['idd_ua']:7.2f}")
        rounds = ", ".join(f"{ratio:.4g} to {ugb:.1f} kHz" for ratio, ugb in result.get("tried", []))
        lines.append(f"{'':37s}  driver rounds at the {SLOWEST} corners of the lowest UGB, ratio to lowest UGB: "
                     f"{rounds or 'none, the ratio of its base point'}")
        lines.append(f"{'':37s}  gate area {result['gate_um2']:.0f} um2, drawn area {format_area(result['drawn_um2'])}, "
                     f"{result['instances']} transistor instances; load lower pair {result['load_um2']:.0f} um2 a "
                     f"device, threshold sigma {result['load_sigma_mv']:.2f} mV")
        if "tail" in result:
            parallel, finger, series, off = result["tail"]
            sides = [row["side_na"] for row in result["rows"].values()]
            lines.append(f"{'':37s}  tail {parallel} x {finger:g} um in a stack of {series}, {off:+.1f}% off twice the "
                         f"side's current by its drawn IC; the input lower device carries {min(sides):.1f} to "
                         f"{max(sides):.1f} nA over the corners")
        for label, found in (("check-design gates", result["failures"]), ("extraction allowances", result["allowances"])):
            texts = "; ".join(text for _, _, text in found[:3])
            more = len(found) - 3
            lines.append(f"{'':37s}  {label}: " + (texts + (f"; and {more} more" if more > 0 else "") if found
                                                   else "all pass"))
        if result.get("again"):
            lines.append(f"{'':37s}  runs that ran again alone after running out of memory: {len(result['again'])}")
    return "\n".join(lines)


def format_loads(loads):
    lines = []
    for current, (factor, trials) in loads.items():
        tried = ", ".join(f"{value:g}x {'keeps' if reason is None else 'misses (' + reason + ')'}"
                          for value, reason in sorted(trials.items()))
        taken = f"{factor:g}x" if factor is not None else "none"
        lines.append(f"load IC at {current:g} nA a side: {taken}; {tried}")
    return "\n".join(lines)


def format_pick(results, kit_name):
    chosen = pick(results)
    noise, margin = best(results)
    rule = (f"keep every gate of check-design (UGB {check.UGB_LEAST_KHZ[kit_name]:g} kHz) and every extraction "
            f"allowance, meet {NOISE_ROW_NV:g} nV/rtHz and keep {PM_PICK_DEG:g} degrees at every corner")
    if chosen is not None:
        return (f"pick: {chosen.name}, the lowest worst-corner noise "
                f"({worst(results[chosen]['rows'], 'vn_nv')[1]:.0f} nV/rtHz) of the points that {rule}")
    return (f"pick: none; no point can {rule}. The lowest worst-corner noise is "
            f"{worst(results[noise]['rows'], 'vn_nv')[1]:.0f} nV/rtHz ({noise.name}, "
            f"{worst(results[noise]['rows'], 'pm_deg', greatest=False)[1]:.1f} degrees), and the highest worst-corner "
            f"margin {worst(results[margin]['rows'], 'pm_deg', greatest=False)[1]:.1f} degrees ({margin.name}, "
            f"{worst(results[margin]['rows'], 'vn_nv')[1]:.0f} nV/rtHz)")
