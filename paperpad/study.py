# ----------------------------------------------------------------------
# study.py     First-stage current against noise, loop and small step
# ----------------------------------------------------------------------

import dataclasses
import math
import re
from pathlib import Path

from . import characterise, check, kits, netlist, size, spice, tables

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
RATIO_RANGE = (1.0, 4000.0)

# The load axis: the load's lower device at the design's IC, and at LOAD_IC_FACTOR times it
# at twice its length (or the longest that the tables hold), which lowers the load's gm
# against the pair's and keeps most of the gate area.
LOAD_IC_FACTOR = 10.0
LOADS = ("design", "raised")

# The pick of plan section 2.8
NOISE_ROW_NV = 200.0
PM_PICK_DEG = 60.0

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


class StudyError(Exception):
    pass


# ----------------------------------------------------------------------
# Points of the study
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Point:
    current_na: float
    load: str

    @property
    def name(self):
        return f"{self.current_na:g}nA_{self.load}"


def scaled(intents, form, current):
    """The intents with each first-stage device at `current` a side and the tail at twice it, every IC kept."""
    if not (isinstance(current, (int, float)) and math.isfinite(current) and current > 0):
        raise StudyError(f"a first-stage current must be a positive number of amperes, not {current!r}")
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


def raised_load(intents, form, longest):
    """The load composite with its lower device at LOAD_IC_FACTOR times its IC and twice its length,
    or `longest` where that is shorter; the upper device keeps its ratio and length."""
    *_, lower, upper = FIRST_STAGE[form][0]
    found = dict(intents)
    found[lower] = dataclasses.replace(intents[lower], ic=intents[lower].ic * LOAD_IC_FACTOR,
                                       length=min(2 * intents[lower].length, longest))
    found[upper] = dataclasses.replace(intents[upper], ic=intents[upper].ic * LOAD_IC_FACTOR)
    return found


def driver_ratio(intents, form):
    lower, upper = DRIVER[form]
    return intents[lower].ic / intents[upper].ic


def with_driver_ratio(intents, form, ratio):
    """The intents with the driver's upper device at the given ratio to its lower device."""
    if not (isinstance(ratio, (int, float)) and math.isfinite(ratio) and ratio > 0):
        raise StudyError(f"a driver ratio must be a positive number, not {ratio!r}")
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


def longest_length(table, model):
    """The longest L that the IC tables hold for a model."""
    lengths = table.summary.loc[table.summary["device"] == model, "l_um"]
    if lengths.empty:
        raise StudyError(f"the IC tables hold no {model}")
    return float(lengths.max())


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


def parse_loads(text):
    """Load settings from a comma-separated list, each one of LOADS, at least one."""
    values = [item.strip() for item in text.split(",") if item.strip()]
    unknown = [value for value in values if value not in LOADS]
    if not values or unknown:
        raise StudyError(f"{text!r}: the loads are one or more of {', '.join(LOADS)}")
    return tuple(dict.fromkeys(values))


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


def noise_deck(kit, design, netlist_path, corner):
    """The noise bench as sign-off runs it, with each device's part of the output noise written to noise.raw."""
    return check.bench_deck(kit, design, netlist_path, corner, "noise", NOISE_BY_DEVICE)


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

def node_deck(kit, design, netlist_path, corner, devices):
    """Operating point in unity feedback, with the small-signal parameters of each device's first unit."""
    lines = [f"* node figures of {design['cell']} at {corner.name}", *kit.model_lines(corner.process),
             *check.signoff_options(kit), f".option temp={corner.temp}", f".include {Path(netlist_path).resolve()}",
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


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def widest_finger(table, model, length):
    """The widest finger that the IC tables hold for a model at a swept length."""
    rows = table.summary[table.summary["device"] == model]
    if rows.empty:
        raise StudyError(f"the IC tables hold no {model}")
    widths = [float(width) for known, width in zip(rows["l_um"], rows["w_um"]) if math.isclose(known, length, rel_tol=1e-6)]
    if not widths:
        raise StudyError(f"the IC tables hold no {model} at L {length:g} um")
    return max(widths)


def point_intents(kit, design, table, point, ratio=None):
    """The intents of a point. The driver's upper device is drawn in the widest finger that the tables
    hold at its length, because a netlist writes each finger as an instance, and a driver of thousands
    of fingers of 1 um takes ngspice tens of minutes a run."""
    intents = scaled(design["intents"], design["form"], point.current_na * 1e-9)
    upper = DRIVER[design["form"]][1]
    intents[upper] = dataclasses.replace(intents[upper],
                                         finger=widest_finger(table, intents[upper].model, intents[upper].length))
    if point.load == "raised":
        *_, lower, _ = FIRST_STAGE[design["form"]][0]
        intents = raised_load(intents, design["form"], longest_length(table, intents[lower].model))
    elif point.load != "design":
        raise StudyError(f"load {point.load!r} is none of {', '.join(LOADS)}")
    if ratio is not None:
        intents = with_driver_ratio(intents, design["form"], ratio)
    return intents


def write_point(kit, design, table, point, ratio, folder):
    """Size one point and write its netlist; (devices, report, netlist path)."""
    intents = point_intents(kit, design, table, point, ratio)
    devices, report = size.size_devices(kit, intents, table, design["form"])
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"opamp_{kit.name}.spice"
    header = [f"opamp_{kit.name}.spice     {point.current_na:g} nA a side, {point.load} load, driver ratio {ratio:.3g}",
              f"Generated by `paperpad study --kit {kit.name}` (paperpad/study.py); not a design view.", "",
              *size.format_report(report, kit).split("\n")]
    path.write_text(netlist.write(design["cell"], devices, header, kit, design["form"]))
    return devices, report, path


def size_drivers(kit, design, table, points, corners, build):
    """{point: (ratio, [(ratio, lowest UGB kHz), ...], reason or None)}: each point's driver ratio after
    ROUNDS rounds, the points tried, and why the point is void if it is; every point of a round in one
    process pool."""
    target = check.UGB_LEAST_KHZ[kit.name] * AIM
    tried = {point: [] for point in points}
    # A first run of the design's own current and ratio sets where the rounds start: the UGB
    # follows gm1, so each point starts from the design's ratio times its current over the
    # design's, times the design's lowest UGB over the aim.
    design_na = design["intents"][FIRST_STAGE[design["form"]][0][0]].current * 1e9
    design_ratio = driver_ratio(design["intents"], design["form"])
    reference = Point(design_na, "design")
    _, _, path = write_point(kit, design, table, reference, design_ratio, build / "reference")
    jobs, names = check.bench_jobs(kit, design, path, build / "reference", corners, LOOP)
    try:
        texts = spice.run_many(kit, jobs, peaks=spice.netlist_peak(kit, "loop", path))
        lowest = min(found["ugb_khz"] for found in check.read_benches(names, texts, LOOP).values())
    except spice.SpiceError as error:
        raise StudyError(f"the loop bench of the design's own point failed: {error}") from None
    ratios = {point: min(max(design_ratio * point.current_na / design_na * lowest / target, RATIO_RANGE[0]),
                         RATIO_RANGE[1]) for point in points}
    void = {}
    for round_ in range(ROUNDS):
        jobs, keys, peaks = [], [], []
        for point in points:
            if point in void:
                continue
            folder = build / point.name / f"round{round_}"
            try:
                _, _, path = write_point(kit, design, table, point, ratios[point], folder)
            except size.DesignError as error:
                void[point] = f"sizing at driver ratio {ratios[point]:.3g}: {error}"
                continue
            found, names = check.bench_jobs(kit, design, path, folder, corners, LOOP)
            jobs += found
            peaks += [spice.netlist_peak(kit, "loop", path)] * len(found)
            keys.append((point, names))
        texts = spice.run_each(kit, jobs, peaks=peaks)
        for point, names in keys:
            span, texts = texts[:len(names)], texts[len(names):]
            try:
                figures = check.read_benches(names, texts_of(span), LOOP)
            except (spice.SpiceError, StudyError) as error:
                void[point] = f"loop bench at driver ratio {ratios[point]:.3g}: {error}"
                continue
            tried[point].append((ratios[point], min(found["ugb_khz"] for found in figures.values())))
            ratios[point] = next_ratio(tried[point], target)
    return {point: (ratios[point], tried[point], void.get(point)) for point in points}


def texts_of(span):
    """The logs of a point's runs, or the first failure among them."""
    for text in span:
        if isinstance(text, spice.SpiceError):
            raise text
    return span


def evaluate(kit, design, table, points, ratios, corners, build):
    """Every figure of every point at every corner, all runs of the kit in one process pool.

    A point whose sizing, run or reading fails is void, with the reason, and the others go on."""
    plans, jobs, peaks, results = {}, [], [], {}
    for point in points:
        folder = build / point.name / "final"
        try:
            devices, report, path = write_point(kit, design, table, point, ratios[point], folder)
        except size.DesignError as error:
            results[point] = {"void": f"sizing at driver ratio {ratios[point]:.3g}: {error}", "ratio": ratios[point]}
            continue
        first = FIRST_STAGE[design["form"]]
        node_devices = {name: devices[name] for name in (*first[0], first[1])}
        groups = {
            "window": size.window_jobs(kit, design, path, report, folder, corners),
            "gains": size.gain_jobs(kit, design, path, folder, corners),
            "regions": check.region_jobs(kit, design, path, devices, folder, corners),
            "noise": [(noise_deck(kit, design, path, corner), folder / "noise" / corner.name, "noise")
                      for corner in corners],
            "nodes": [(node_deck(kit, design, path, corner, node_devices), folder / "nodes" / corner.name, "nodes")
                      for corner in corners],
        }
        groups["benches"], bench_keys = check.bench_jobs(kit, design, path, folder, corners, FIGURES,
                                                         {"loop": LOOP_PHASES})
        start = len(jobs)
        count = spice.transistors(path)
        for kind, group in groups.items():
            jobs += group
            kinds = [bench for _, bench in bench_keys] if kind == "benches" else [kind] * len(group)
            peaks += [spice.peak(kit, name, count) for name in kinds]
        plans[point] = (devices, report, groups, bench_keys, start, node_devices)
    texts = spice.run_each(kit, jobs, peaks=peaks)
    for point, (devices, report, groups, bench_keys, start, node_devices) in plans.items():
        try:
            results[point] = read_point(kit, design, table, corners, texts, devices, report, groups, bench_keys,
                                        start, node_devices)
        except (spice.SpiceError, StudyError, size.DesignError) as error:
            results[point] = {"void": str(error)}
        results[point]["ratio"] = ratios[point]
    return {point: results[point] for point in points}


def read_point(kit, design, table, corners, texts, devices, report, groups, bench_keys, start, node_devices):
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
    models = [device.model for device in kit.devices]
    pair, load = pair_and_load(devices, design["form"])
    rows = {}
    for corner, (_, folder, _), node_text in zip(corners, groups["noise"], span["nodes"]):
        columns = spice.read_columns(folder / "noise.raw")
        found = {**benches[corner.name], **noise_shares(columns, models, pair, load, 2)}
        found["mirror_khz"], found["tail_khz"] = (pole / 1000 for pole in node_poles(
            read_node(node_text, node_devices), design["form"]))
        found["a1_db"] = gains[corner.name]["a1"]
        rows[corner.name] = found
    failures = check.findings(design["vcm"], windows, at_vcm, gains, rows, region, composite, design["form"],
                              check.UGB_LEAST_KHZ[kit.name])
    sized = {row[0]: row for row in report}
    area, sigma = load_mismatch(table, sized[FIRST_STAGE[design["form"]][0][2]])
    return {"rows": rows, "failures": failures, "driver_um": sized[DRIVER[design["form"]][1]][6],
            "load_um2": area, "load_sigma_mv": sigma}


def run(kit_name, build, currents_na, loads=LOADS):
    """Size the driver of each point to the kit's UGB gate and run every bench of the study on the schematic."""
    kit = kits.get(kit_name)
    design = size.load(kits.ROOT / "designs" / f"opamp_{kit.name}.toml")
    table = tables.load(kit)
    corners = corners_of(kit)
    points = [Point(current, load) for current in currents_na for load in loads]
    folder = Path(build) / "study" / kit.name
    sized = size_drivers(kit, design, table, points, corners, folder)
    kept = [point for point in points if sized[point][2] is None]
    results = evaluate(kit, design, table, kept, {point: sized[point][0] for point in kept}, corners, folder)
    for point in points:
        ratio, tried, void = sized[point]
        results[point] = {"void": void, "ratio": ratio} if void else results[point]
        results[point]["tried"] = tried
    return {point: results[point] for point in points}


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


def pick(results):
    """The point with the lowest worst-corner noise that passes every gate, meets the noise row at every
    corner and keeps PM_PICK_DEG at every corner; None where no point does. A void point is none."""
    chosen = None
    for point, result in results.items():
        if result.get("void"):
            continue
        noise = worst(result["rows"], "vn_nv")[1]
        margin = worst(result["rows"], "pm_deg", greatest=False)[1]
        if result["failures"] or not noise <= NOISE_ROW_NV or not margin >= PM_PICK_DEG:
            continue
        if chosen is None or noise < worst(results[chosen]["rows"], "vn_nv")[1]:
            chosen = point
    return chosen


def best(results):
    """The lowest worst-corner noise of any point, and the highest worst-corner margin of any point,
    each with its point."""
    measured = [point for point, result in results.items() if not result.get("void")]
    if not measured:
        raise StudyError("every point of the study is void")
    noise = min(measured, key=lambda point: worst(results[point]["rows"], "vn_nv")[1])
    margin = max(measured, key=lambda point: worst(results[point]["rows"], "pm_deg", greatest=False)[1])
    return noise, margin


def format_results(results):
    lines = [f"{'point':14s}{'ratio':>7s}{'W um':>8s}  {'corner':8s}{'vn nV':>7s}{'pair%':>7s}{'1/f%':>6s}"
             f"{'load%':>7s}{'1/f%':>6s}{'UGB kHz':>9s}{'PM':>6s}{'ph2x':>7s}{'ph4x':>7s}{'mirr kHz':>9s}"
             f"{'tail kHz':>9s}{'step%':>10s}{'gain dB':>8s}{'IDD uA':>8s}"]
    for point, result in results.items():
        if result.get("void"):
            lines.append(f"{point.name:14s}{result['ratio']:7.2f}{'':8s}  void: {result['void']}")
            continue
        for index, (corner, row) in enumerate(result["rows"].items()):
            head = f"{point.name:14s}{result['ratio']:7.2f}{result['driver_um']:8.0f}" if index == 0 else " " * 29
            lines.append(f"{head}  {corner:8s}{row['vn_nv']:7.0f}{row['pair_pct']:7.1f}{row['pair_flicker_pct']:6.1f}"
                         f"{row['load_pct']:7.1f}{row['load_flicker_pct']:6.1f}{row['ugb_khz']:9.1f}{row['pm_deg']:6.1f}"
                         f"{row['phase_2x_deg']:7.1f}{row['phase_4x_deg']:7.1f}{row['mirror_khz']:9.1f}"
                         f"{row['tail_khz']:9.1f}{check.percent(row['overshoot_small_pct'], 10)}{row['gain_db']:8.1f}"
                         f"{row['idd_ua']:8.2f}")
        rounds = ", ".join(f"{ratio:.3g} to {ugb:.1f} kHz" for ratio, ugb in result.get("tried", []))
        lines.append(f"{'':29s}  driver rounds, ratio to lowest UGB: {rounds}")
        gates = "; ".join(text for _, _, text in result["failures"][:3])
        more = len(result["failures"]) - 3
        lines.append(f"{'':29s}  load lower pair {result['load_um2']:.0f} um2 a device, threshold sigma "
                     f"{result['load_sigma_mv']:.2f} mV; check-design gates: "
                     + (gates + (f"; and {more} more" if more > 0 else "") if result["failures"] else "all pass"))
    return "\n".join(lines)


def format_pick(results, kit_name):
    chosen = pick(results)
    noise, margin = best(results)
    if chosen is not None:
        return (f"pick: {chosen.name}, the lowest worst-corner noise ({worst(results[chosen]['rows'], 'vn_nv')[1]:.0f} "
                f"nV/rtHz) of the points that pass every gate of check-design (UGB {check.UGB_LEAST_KHZ[kit_name]:g} kHz), "
                f"meet {NOISE_ROW_NV:g} nV/rtHz and keep {PM_PICK_DEG:g} degrees at every corner")
    return (f"pick: none; no point passes every gate of check-design (UGB {check.UGB_LEAST_KHZ[kit_name]:g} kHz), meets "
            f"{NOISE_ROW_NV:g} nV/rtHz and keeps {PM_PICK_DEG:g} degrees at every corner. The lowest worst-corner "
            f"noise is {worst(results[noise]['rows'], 'vn_nv')[1]:.0f} nV/rtHz ({noise.name}, "
            f"{worst(results[noise]['rows'], 'pm_deg', greatest=False)[1]:.1f} degrees), and the highest worst-corner "
            f"margin {worst(results[margin]['rows'], 'pm_deg', greatest=False)[1]:.1f} degrees ({margin.name}, "
            f"{worst(results[margin]['rows'], 'vn_nv')[1]:.0f} nV/rtHz)")
