# ----------------------------------------------------------------------
# check.py     Design gate before layout
# ----------------------------------------------------------------------

import math
import re
import tomllib
from pathlib import Path

from . import ic, kits, netlist, size, spice, tables

A1_LEAST_DB = 50.0
PM_LEAST_DEG = 55.0
# The schematic UGB gate of plan section 5: the row's 100 kHz over the ratio of extracted to
# schematic UGB, 0.45 on the SG13G2 first cut (DR-19). SKY130 keeps 120 kHz.
UGB_LEAST_KHZ = {"sky130": 120.0, "sg13g2": 225.0}
REGION_FACTOR = 3.0
# The lower device of a composite keeps at least this share of UT ln(1 + ratio) of VDS (DR-22)
COMPOSITE_SHARE = 0.5
CURRENT = {"sky130": "id", "sg13g2": "ids"}
PENDING = kits.ROOT / "signoff" / "pending"


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------
# Region table
# ----------------------------------------------------------------------

def first_unit(sized, kit, form):
    """Instance name of a device's first finger or stack unit, as the netlist writes it."""
    return netlist.instances(sized, kit, form)[0].split()[0]


def current_lines(kit, design, devices):
    """Control lines that print the drain current of each device's first unit after an operating point."""
    lines = []
    for name, sized in devices.items():
        probe = kit.operating_point(f"xdut.{first_unit(sized, kit, design['form'])}", sized.model, CURRENT[kit.name])
        lines.append(f"let id_{name.lower()} = abs({probe})")
    return [*lines, f"print {' '.join(f'id_{name.lower()}' for name in devices)}"]


def region_deck(kit, design, netlist_path, corner, devices, nodesets=()):
    """Operating point in unity feedback at VCM, with the drain current of each device's first unit
    and the VDS of each composite's lower device."""
    return "\n".join([f"* device currents of {design['cell']} at {corner.name}", *kit.model_lines(corner.process),
                      f".option temp={corner.temp}", f".include {Path(netlist_path).resolve()}",
                      f".param vdd={corner.vdd}", *nodesets, f"vdd vdd 0 {corner.vdd}",
                      f"iref ibias 0 {design['iref']}", f"vp inp 0 {design['vcm']}",
                      f"xdut inp out out ibias vdd 0 {design['cell']}", ".control", "op",
                      *op_lines(kit, design, devices), ".endc", ".end", ""])


def simulated_inversion(sized, unit_current, i0):
    """IC of a whole device from its first unit's current, against the tt I0 of its sizing."""
    current = unit_current * (sized.parallel if sized.series == 1 else 1)
    return current / (i0 * sized.finger * sized.parallel / (sized.length * sized.series))


def region_jobs(kit, design, netlist_path, devices, build, corners=None, nodesets=()):
    return [(region_deck(kit, design, netlist_path, corner, devices, nodesets),
             Path(build) / "check" / kit.name / corner.name, "regions") for corner in corners or kit.corners()]


def read_regions(corners, texts, devices, report):
    rows = {row[0]: row for row in report}
    found = {}
    for corner, text in zip(corners, texts):
        values = spice.values(text)
        names = [f"id_{name.lower()}" for name in devices]
        currents = dict(zip(devices, spice.need(values, names, f"device currents at {corner.name}")))
        found[corner.name] = {name: (rows[name][7], simulated_inversion(devices[name], currents[name], rows[name][11]))
                              for name in devices}
    return found


# ----------------------------------------------------------------------
# Composites
# ----------------------------------------------------------------------

def composites(form):
    """(group, lower, upper) of every composite of the form: the upper device stands on the lower
    one's drain and shares its gate."""
    devices = netlist.topology(form)
    group_of = {name: group for group, names in netlist.FORMS[form][1].items() for name in names}
    found = []
    for upper, (polarity, _, gate, source, _, _) in devices.items():
        for lower, (other, drain, other_gate, _, _, _) in devices.items():
            if lower != upper and (other, drain, other_gate) == (polarity, source, gate):
                found.append((group_of[lower], lower, upper))
    return found


def composite_lines(form):
    """Control lines that print the VDS of each composite's lower device, drain over source for
    NMOS and source over drain for PMOS, after an operating point."""
    devices = netlist.topology(form)
    lines, names = [], []
    for _, lower, _ in composites(form):
        polarity, drain, _, source, _, _ = devices[lower]
        high, low = (drain, source) if polarity == "n" else (source, drain)
        lines.append(f"let vds_{lower.lower()} = {size.net_vector(high)} - {size.net_vector(low)}")
        names.append(f"vds_{lower.lower()}")
    return [*lines, f"print {' '.join(names)}"]


def op_lines(kit, design, devices):
    """Control lines after an operating point: the drain current of each device's first unit and the
    VDS of each composite's lower device, as the op bench of check-design and the study's region deck print them."""
    return [*current_lines(kit, design, devices), *composite_lines(design["form"])]


def read_composites(kit, corners, texts, report, form):
    """{corner: {lower: (group, upper, ratio, VDS, design VDS)}}, where the ratio is the IC asked of the
    lower device over that of the upper one and the design VDS is UT ln(1 + ratio) at the corner."""
    asked = {row[0]: row[7] for row in report}
    pairs = composites(form)
    found = {}
    for corner, text in zip(corners, texts):
        values = spice.values(text)
        measured = spice.need(values, [f"vds_{lower.lower()}" for _, lower, _ in pairs], f"composites at {corner.name}")
        ut = kits.thermal_voltage(corner.temp)
        found[corner.name] = {}
        for (group, lower, upper), vds in zip(pairs, measured):
            ratio = asked[lower] / asked[upper]
            found[corner.name][lower] = (group, upper, ratio, vds, ic.composite_vds(asked[lower], asked[upper], ut))
    return found


# ----------------------------------------------------------------------
# Loop bench
# ----------------------------------------------------------------------

# The benches of the gate, and the small step, which gates nothing before layout and runs in
# `paperpad check-step`, so that the design-gate faults of sign-off, which run check-design on a
# clean copy and on a planted one, do not pay for it twice
BENCHES = {"loop": ["ugb_khz", "pm_deg"], "ac": ["gain_db"], "op": ["idd_ua"]}
STEP = {"smallstep": ["overshoot_small_pct", "settle_small_us"]}
# A small step that does not settle in its window prints neither figure. check-step and the
# study print it as unsettled, and the sign-off row then has no figure and fails.
UNSETTLED = {"overshoot_small_pct", "settle_small_us"}


def signoff_options(kit):
    """The simulator options of the kit's sign-off configuration, so that its benches run here as there."""
    path = kits.ROOT / "signoff" / f"opamp_{kit.name}.toml"
    if not path.exists():
        raise CheckError(f"{path} is missing")
    try:
        options = tomllib.loads(path.read_text()).get("spice", {}).get("options", "")
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: {error}") from None
    if not isinstance(options, str):
        raise CheckError(f"{path}: spice.options must be a string, not {options!r}")
    return [f".option {options}"] if options.strip() else []


def bench_deck(kit, design, netlist_path, corner, bench, extra=(), nodesets=()):
    """The bench as sign-off runs it on the schematic, from the nodesets of the bench parameters;
    extra control lines go before its .endc."""
    body = [line for line in (kits.ROOT / "benches" / f"{bench}.sp").read_text().split("\n")[1:]
            if line.strip().lower() != ".end"]
    if extra:
        ends = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
        if len(ends) != 1:
            raise CheckError(f"benches/{bench}.sp has {len(ends)} .endc lines, not one")
        body[ends[0]:ends[0]] = list(extra)
    return "\n".join([f"* {bench} bench of {design['cell']} at {corner.name}", *kit.model_lines(corner.process),
                      *signoff_options(kit),
                      f".option temp={corner.temp}", f".include {Path(netlist_path).resolve()}",
                      f".param vdd={corner.vdd} vcm={design['vcm']} iref={design['iref']}", *nodesets, *body, ".end", ""])


def bench_jobs(kit, design, netlist_path, build, corners=None, figures=BENCHES, extra=None, nodesets=()):
    """(deck, folder, name) of each bench at each corner, and the (corner, bench) of each job."""
    jobs, keys = [], []
    for corner in corners or kit.corners():
        for bench in figures:
            jobs.append((bench_deck(kit, design, netlist_path, corner, bench, (extra or {}).get(bench, ()), nodesets),
                         Path(build) / "check" / kit.name / corner.name / bench, bench))
            keys.append((corner.name, bench))
    return jobs, keys


def read_benches(keys, texts, figures):
    """{corner: {figure: value}}; an unsettled small step reads nan, any other missing figure fails."""
    found = {}
    for (corner, bench), text in zip(keys, texts):
        values = spice.values(text)
        needed = [name for name in figures[bench] if name not in UNSETTLED]
        found.setdefault(corner, {}).update(zip(needed, spice.need(values, needed, f"{bench} bench at {corner}")))
        found[corner].update({name: values.get(name, math.nan) for name in figures[bench] if name in UNSETTLED})
    return found


# Kinds of run, longest first, so that a pool of few workers does not end on a long run
LONGEST_FIRST = ["window", "loop", "ac"]


def operating_points(kit, design, netlist_path, devices, report, build, nodesets=()):
    """The op bench at every corner, with the drain current of each device and the VDS of each
    composite's lower device: (regions, composites, op bench figures)."""
    corners = kit.corners()
    figures = {"op": BENCHES["op"]}
    jobs, keys = bench_jobs(kit, design, netlist_path, build, corners, figures,
                            {"op": op_lines(kit, design, devices)}, nodesets)
    texts = spice.run_many(kit, jobs, peaks=spice.netlist_peak(kit, "op", netlist_path))
    return (read_regions(corners, texts, devices, report), read_composites(kit, corners, texts, report, design["form"]),
            read_benches(keys, texts, figures))


def simulate(kit, design, netlist_path, report, build, nodesets=()):
    """Windows and the loop and ac benches of every corner in one pool, with the stage gains read
    from the ac bench, then the window edges in the kit's mode:
    (windows, figures at VCM, gains, bench figures)."""
    corners = kit.corners()
    windows = size.window_jobs(kit, design, netlist_path, report, build, corners, nodesets)
    figures = {bench: names for bench, names in BENCHES.items() if bench != "op"}
    figures["ac"] = [*BENCHES["ac"], "a1_db", "a2_db", "a3_db", "n2_pole_hz"]
    benches, keys = bench_jobs(kit, design, netlist_path, build, corners, figures, {"ac": size.GAIN_MEASURES}, nodesets)
    jobs = windows + benches
    kinds = ["window"] * len(windows) + [bench for _, bench in keys]
    count = spice.transistors(netlist_path)
    order = sorted(range(len(jobs)), key=lambda index: LONGEST_FIRST.index(kinds[index]))
    texts = [None] * len(jobs)
    done = spice.run_many(kit, [jobs[index] for index in order],
                          peaks=[spice.peak(kit, kinds[index], count) for index in order])
    for index, text in zip(order, done):
        texts[index] = text

    found, at_vcm = size.read_windows(kit, design, report, windows, corners)
    size.hold_edges(kit, design, netlist_path, report, found, windows, build, nodesets)
    texts = texts[len(windows):]
    gains = size.read_gains(corners, [text for (_, name), text in zip(keys, texts) if name == "ac"])
    return found, at_vcm, gains, read_benches(keys, texts, figures)


# ----------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------

def findings(vcm, windows, at_vcm, gains, loop, region, composite, form, ugb_least):
    """(corner, item, text) of every figure that misses the gate."""
    found = []
    for corner, (low, high, limit_low, limit_high) in windows.items():
        try:
            size.check_vcm(vcm, {corner: (low, high, limit_low, limit_high)})
        except size.DesignError as error:
            found.append((corner, "window", str(error)))
    for corner, margins in at_vcm.items():
        for name in size.FORM_CHECKS[form][0]:
            if margins[name] < 0:
                found.append((corner, name, f"{corner}: {name} leaves saturation at VCM by {-margins[name] * 1000:.0f} mV"))
    for corner, stages in gains.items():
        if not stages["a1"] >= A1_LEAST_DB:
            found.append((corner, "a1", f"{corner}: A1 {stages['a1']:.1f} dB is under {A1_LEAST_DB:g} dB"))
    for corner, figures in loop.items():
        ugb, margin = figures["ugb_khz"], figures["pm_deg"]
        if not margin >= PM_LEAST_DEG:
            found.append((corner, "pm", f"{corner}: phase margin {margin:.1f} deg is under {PM_LEAST_DEG:g} deg"))
        if not ugb >= ugb_least:
            found.append((corner, "ugb", f"{corner}: UGB {ugb:.1f} kHz is under {ugb_least:g} kHz"))
    for corner, devices in region.items():
        for name, (asked, simulated) in devices.items():
            if not (simulated > 0 and abs(math.log(simulated / asked)) <= math.log(REGION_FACTOR)):
                found.append((corner, name, f"{corner}: {name} runs at IC {simulated:.3g} against {asked:.3g} asked"))
    for corner, lowers in composite.items():
        for lower, (group, upper, ratio, vds, design_vds) in lowers.items():
            if not vds >= COMPOSITE_SHARE * design_vds:
                found.append((corner, f"composite-{lower}",
                              f"{corner}: composite {lower}/{upper} of the {group} keeps {vds * 1000:.1f} mV across "
                              f"{lower}, under half of UT ln(1 + {ratio:.3g}) = {design_vds * 1000:.1f} mV"))
    return found


def listed_items(kit, path=PENDING):
    """ITEM of every pending row keyed paperpad:check-design:KIT:ITEM."""
    path = Path(path)
    if not path.exists():
        raise CheckError(f"{path} is missing")
    pattern = re.compile(rf"^paperpad:check-design:{re.escape(kit.name)}:(\S+)(.*)$", re.M)
    found = set()
    for item, reason in pattern.findall(path.read_text()):
        if not reason.strip():
            raise CheckError(f"{path}: the row of paperpad:check-design:{kit.name}:{item} gives no reason")
        found.add(item)
    return found


def judge(found, listed):
    """(failures, listed items still missed, listed items that now pass)."""
    items = {item for _, item, _ in found}
    failures = [entry for entry in found if entry[1] not in listed]
    held = [entry for entry in found if entry[1] in listed]
    passing = sorted(item for item in listed if item not in items)
    return failures, held, passing


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def format_regions(region):
    names = list(next(iter(region.values())))
    lines = [f"{'device':7s}{'asked':>9s}" + "".join(f"{corner:>9s}" for corner in region)]
    for name in names:
        asked = next(iter(region.values()))[name][0]
        lines.append(f"{name:7s}{asked:9.3g}" + "".join(f"{region[corner][name][1]:9.3g}" for corner in region))
    return "\n".join(lines)


def percent(value, width=8):
    """A small-step figure, or 'unsettled' where the step did not settle in its window."""
    return f"{'unsettled':>{width}s}" if math.isnan(value) else f"{value:{width}.1f}"


def format_composites(composite):
    """VDS of each composite's lower device at each corner, over UT ln(1 + ratio) at that corner."""
    names = list(next(iter(composite.values())))
    lines = [f"{'lower':7s}{'upper':7s}{'ratio':>8s}" + "".join(f"{corner:>13s}" for corner in composite)]
    for name in names:
        _, upper, ratio, _, _ = next(iter(composite.values()))[name]
        lines.append(f"{name:7s}{upper:7s}{ratio:8.3g}" + "".join(
            f"{composite[corner][name][3] * 1000:6.1f}/{composite[corner][name][4] * 1000:<6.1f}" for corner in composite))
    return "\n".join(lines)


def print_operating_points(region, composite):
    print("IC asked at tt and IC simulated at each corner, against the tt I0 of the sizing")
    print(format_regions(region))
    print(f"VDS of each composite's lower device over UT ln(1 + ratio) in mV, at the ratio of the ICs asked; "
          f"the gate is {COMPOSITE_SHARE:g} of it")
    print(format_composites(composite))


def format_benches(loop, gains):
    """The bench figures of each corner, with the n2 pole over the loop's UGB."""
    lines = [f"{'corner':9s}{'UGB kHz':>9s}{'PM deg':>8s}{'gain dB':>9s}{'IDD uA':>8s}{'p2/UGB':>8s}"]
    lines += [f"{corner:9s}{found['ugb_khz']:9.1f}{found['pm_deg']:8.1f}{found['gain_db']:9.1f}{found['idd_ua']:8.2f}"
              f"{gains[corner]['n2_pole'] / 1000 / found['ugb_khz']:8.2f}"
              for corner, found in loop.items()]
    return "\n".join(lines)


def format_steps(steps):
    """The small step's overshoot on the worse edge and its settling to 1% at each corner."""
    lines = [f"{'corner':9s}{'step %':>10s}{'settle us':>10s}"]
    lines += [f"{corner:9s}{percent(found['overshoot_small_pct'], 10)}{percent(found['settle_small_us'], 10)}"
              for corner, found in steps.items()]
    return "\n".join(lines)


def inputs(kit, build, design_path=None):
    """(design, netlist, bench parameters) of the kit, or of a trial design sized under the build folder."""
    if design_path is not None:
        size.run(kit.name, build, design_path=design_path)
        netlist_path = Path(build) / "size" / kit.name / "trial" / f"opamp_{kit.name}.spice"
        parameters_path = netlist_path.parent / f"kit_{kit.name}.sp"
    else:
        design_path = kits.ROOT / "designs" / f"opamp_{kit.name}.toml"
        netlist_path = kits.ROOT / "cells" / f"opamp_{kit.name}.spice"
        parameters_path = kits.ROOT / "benches" / f"kit_{kit.name}.sp"
    design = size.load(design_path)
    if not netlist_path.exists():
        raise CheckError(f"{netlist_path} is missing; run `paperpad size --kit {kit.name}`")
    return design, netlist_path, parameters_path


def run_step(kit_name, build, design_path=None):
    """Print the small step on the schematic at every corner; it gates nothing before layout."""
    kit = kits.get(kit_name)
    design, netlist_path, parameters_path = inputs(kit, build, design_path)
    jobs, keys = bench_jobs(kit, design, netlist_path, build, kit.corners(), STEP, nodesets=size.read_nodesets(parameters_path))
    texts = spice.run_many(kit, jobs, peaks=spice.netlist_peak(kit, "smallstep", netlist_path))
    print("smallstep bench on the schematic: the overshoot of a 10 mV step on the worse edge and its settling to 1%, "
          "which gate nothing here")
    print(format_steps(read_benches(keys, texts, STEP)))


def run(kit_name, build, pending=PENDING, design_path=None):
    """Judge the kit's netlist; a trial design given by path is sized under the build folder and only printed."""
    kit = kits.get(kit_name)
    trial = design_path is not None
    design, netlist_path, parameters_path = inputs(kit, build, design_path)
    table = tables.load(kit)
    devices, report = size.size_devices(kit, design["intents"], table, design["form"])

    starts = size.read_nodesets(parameters_path)
    gate = UGB_LEAST_KHZ[kit.name]
    region, composite, op = operating_points(kit, design, netlist_path, devices, report, build, starts)
    listed = set() if trial else listed_items(kit, pending)
    early = [] if trial else judge(findings(design["vcm"], {}, {}, {}, {}, region, composite, design["form"], gate),
                                   listed)[0]
    if early:
        # The operating points already fail the gate, so the sweeps and the longer benches
        # would only add to the time of a run that fails.
        print_operating_points(region, composite)
        raise CheckError("\n".join([text for _, _, text in early] + [
            "the window sweeps and the loop and ac benches were not run, because the operating points "
            "at VCM already fail"]))
    windows, at_vcm, gains, loop = simulate(kit, design, netlist_path, report, build, starts)
    for corner, figures in op.items():
        loop[corner].update(figures)

    print(size.format_windows(windows))
    print(f"at VCM {design['vcm']:.3f} V: the driver's gate-source voltage, n1 - x and the saturation margins in mV, "
          f"the stage gains at 0.1 Hz and the n2 pole")
    print(size.format_margins(at_vcm, gains, design["form"]))
    print_operating_points(region, composite)
    print("loop, ac and op benches on the schematic")
    print(format_benches(loop, gains))
    if trial:
        return

    failures, held, passing = judge(findings(design["vcm"], windows, at_vcm, gains, loop, region, composite,
                                             design["form"], gate), listed)
    for _, item, text in held:
        print(f"listed in signoff/pending as paperpad:check-design:{kit.name}:{item}: {text}")
    problems = [text for _, _, text in failures]
    problems += [f"paperpad:check-design:{kit.name}:{item} is listed in signoff/pending but now passes; remove the row"
                 for item in passing]
    if problems:
        raise CheckError("\n".join(problems))
    print(f"check-design {kit.name}: every figure holds or is listed")
