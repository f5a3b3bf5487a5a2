# ----------------------------------------------------------------------
# characterise.py     Transistor sweeps and IC tables
# ----------------------------------------------------------------------

import io
import math
import time
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.optimize import least_squares

from . import ic, kits, spice

THIN_LENGTHS = [0.18, 0.25, 0.5, 1, 2, 4, 8, 16]
LENGTHS = {
    "sky130_fd_pr__nfet_01v8": [0.15] + THIN_LENGTHS,
    "sky130_fd_pr__pfet_01v8": [0.15] + THIN_LENGTHS,
    "sg13_lv_nmos": [0.13] + THIN_LENGTHS,
    "sg13_lv_pmos": [0.13] + THIN_LENGTHS,
    "sg13_hv_nmos": [0.45, 0.5, 1, 2, 4, 8],
    "sg13_hv_pmos": [0.4, 0.5, 1, 2, 4, 8],
}
UNIT_FINGERS = [1.0, 2.0]
WIDE_FINGER = 10.0
# drivers' upper devices
WIDE_LENGTHS = {
    "sky130_fd_pr__nfet_01v8": [0.15],
    "sg13_hv_pmos":            [0.4],
}
BODY_BIAS = {
    "sky130": [0.2, 0.45, 0.9],
    "sg13g2": [0.15, 0.3, 0.6],
}
CORNERS = ["tt", "ss_cold", "ff_hot"]
LOW_VDS = 0.2
GATE_STEP = 0.005
GATE_START = -0.2
IC_GRID = np.round(10 ** np.linspace(-3, 2, 51), 6)
EKV_THRESHOLD = math.log(2) ** 2
MISMATCH_SAMPLES = 200
MISMATCH_SEED = 20261225

TABLE_COLUMNS = ["device", "corner", "l_um", "w_um", "vds", "vsb", "n", "i0_a", "ic",
                 "vgs", "gm_id", "gds_id", "cgg_ff_um2"]
SUMMARY_COLUMNS = ["device", "corner", "temp", "vdd", "l_um", "w_um", "vds", "vsb", "n", "n_peak",
                   "i0_a", "vt", "avt_mv_um", "fit_rms", "ic_low", "ic_high"]


class CharacteriseError(Exception):
    pass


# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------

def sweep_widths(kit, model, length):
    """Finger widths in um of each sweep deck of a device at a length.

    The wide finger is swept only at the lengths of WIDE_LENGTHS, because over the whole
    length grid it would take the SKY130 nfet_01v8 table past 3 MB. It runs in a deck of
    its own, because on the shared gate beside the other fingers it changed their Newton
    steps, and weak-inversion rows of sg13_hv_pmos moved in the fourth digit."""
    decks = [[kit.min_width] + UNIT_FINGERS]
    if any(math.isclose(length, known) for known in WIDE_LENGTHS.get(model, [])):
        decks.append([WIDE_FINGER])
    return decks


def conditions(kit, corner, widths=None):
    """(finger width, VDS, VSB) of every swept instance at a corner, magnitudes in um and V,
    by default of the minimum and unit fingers.

    VSB is swept on one fixed grid at every corner, so a device read at the VSB of its
    tt operating point is found at ss_cold and ff_hot too."""
    half = round(corner.vdd / 2, 4)
    found = []
    for width in widths or [kit.min_width] + UNIT_FINGERS:
        for vds in (LOW_VDS, half, corner.vdd):
            found.append((width, vds, 0.0))
        for vsb in BODY_BIAS[kit.name]:
            found.append((width, half, vsb))
    return found


def table_corners(kit):
    return [kit.corner(name) for name in CORNERS]


# ----------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------

def sweep_deck(kit, model, length, corner, widths=None):
    sign = 1 if kit.polarity(model) == "n" else -1
    lines = [
        f"* {kit.model(model)} sweeps at {corner.name}, L {length} um",
        *kit.model_lines(corner.process, models=(model,)),
        f".option temp={corner.temp}",
        "vg g 0 0",
    ]
    saved = []
    for index, (width, vds, vsb) in enumerate(conditions(kit, corner, widths), start=1):
        lines += [
            f"vd{index} d{index} 0 {sign * vds:g}",
            f"vb{index} b{index} 0 {-sign * vsb:g}",
            kit.instance(f"x{index}", f"d{index}", "g", "0", f"b{index}", model, width, length),
        ]
        saved.append(f"i(vd{index})")
        saved += [kit.operating_point(f"x{index}", model, name) for name in ("gm", "gds", "cgg")]
    lines += [
        ".control",
        "save " + " ".join(saved),
        f"dc vg {sign * GATE_START:g} {sign * corner.vdd:g} {sign * GATE_STEP:g}",
        "write sweep.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_sweep(kit, model, folder, count):
    """Gate voltage and, per instance, |ID|, gm, gds and |Cgg| from a sweep's waveform file."""
    path = Path(folder) / "sweep.raw"
    if not path.exists():
        raise CharacteriseError(f"{path}: the sweep wrote no waveform")
    waves = spice.read_raw(path)

    def trace(name):
        if name.lower() not in waves:
            raise CharacteriseError(f"{path}: the waveform holds no {name}")
        return waves[name.lower()]

    gate = (1 if kit.polarity(model) == "n" else -1) * next(iter(waves.values()))
    if len(gate) < 10:
        raise CharacteriseError(f"{path}: the sweep holds {len(gate)} points")
    curves = []
    for index in range(1, count + 1):
        op = [kit.operating_point(f"x{index}", model, name) for name in ("gm", "gds", "cgg")]
        curves.append({
            "id": np.abs(trace(f"i(vd{index})")),
            "gm": np.abs(trace(op[0])),
            "gds": np.abs(trace(op[1])),
            "cgg": np.abs(trace(op[2])),
        })
    return gate, curves


# ----------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------

def fit(gate, drain, width, length, ut):
    """Slope factor n and I0 from gm/ID against IC, least squares over IC 0.01 to 10.

    n and I0 are fitted together rather than n taken from the peak of gm/ID, because
    the SKY130 pfet_01v8 has an edge-device hump near 10 pA whose gm/ID peak would
    give n of about 1.4 against 1.9 over the currents the design uses."""
    if np.any(drain <= 0):
        drain = np.maximum(drain, 1e-18)
    slope = np.gradient(np.log(drain), gate)

    def residual(x):
        n, log_i0 = x
        level = drain / (10 ** log_i0 * width / length)
        inside = (level > 0.01) & (level < 10)
        if inside.sum() < 5:
            return np.full(len(drain), 10.0)
        model = ic.gm_over_id(level, n, ut)
        with np.errstate(divide="ignore", invalid="ignore"):
            error = np.log(np.where(inside, slope, 1) / np.where(inside, model, 1))
        return np.nan_to_num(np.where(inside, error, 0), nan=10.0)

    best = min((least_squares(residual, [1.4, start], bounds=([1, -10], [4, -4])) for start in (-8, -7, -6)),
               key=lambda solution: solution.cost)
    n, log_i0 = best.x
    level = drain / (10 ** log_i0 * width / length)
    inside = (level > 0.01) & (level < 10)
    if inside.sum() < 5:
        raise CharacteriseError("the sweep does not reach IC 0.01 to 10")
    rms = float(np.sqrt(np.mean(best.fun[inside] ** 2)))
    return float(n), float(10 ** log_i0), rms


def usable(gate, drain):
    """Mask of the sweep above the leakage floor, where ID rises with VGS.

    Low-threshold devices at the fast corner still conduct at VGS of 0, so the
    sweep starts below 0 V. Below the weak-inversion region the current flattens
    onto junction and gate leakage, and those points are left out."""
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.gradient(np.log(np.maximum(drain, 1e-30)), gate)
    peak = int(np.argmax(slope))
    mask = np.zeros(len(gate), dtype=bool)
    index = peak
    while index >= 0 and slope[index] >= 0.5 * slope[peak]:
        mask[index] = True
        index -= 1
    rising = np.concatenate([[True], np.diff(drain) > 0])
    mask[peak:] = np.logical_and.accumulate(rising[peak:])
    return mask


def extract(gate, curve, width, length, ut):
    """Summary values and the resampled table of one swept instance."""
    mask = usable(gate, curve["id"])
    if mask.sum() < 20:
        raise CharacteriseError(f"W {width} um, L {length} um: only {mask.sum()} usable points in the sweep")
    gate = gate[mask]
    drain = curve["id"][mask]
    n, i0, rms = fit(gate, drain, width, length, ut)
    level = drain / (i0 * width / length)
    ratio = curve["gm"][mask] / drain
    columns = {
        "vgs": gate,
        "gm_id": ratio,
        "gds_id": curve["gds"][mask] / drain,
        "cgg_ff_um2": curve["cgg"][mask] * 1e15 / (width * length),
    }
    inside = (IC_GRID >= level[0]) & (IC_GRID <= level[-1])
    table = {"ic": IC_GRID[inside]}
    for name, values in columns.items():
        table[name] = np.interp(np.log(IC_GRID[inside]), np.log(level), values)
    summary = {
        "n": n,
        "n_peak": 1 / (ut * float(np.max(ratio))),
        "i0_a": i0,
        "vt": float(np.interp(math.log(EKV_THRESHOLD), np.log(level), gate)),
        "fit_rms": rms,
        "ic_low": float(level[0]),
        "ic_high": float(level[-1]),
    }
    return summary, table


# ----------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------

def mismatch_deck(kit, model, length, corner, gates):
    """One operating point of many mismatched copies of each finger width at its gate voltage."""
    sign = 1 if kit.polarity(model) == "n" else -1
    vds = round(corner.vdd / 2, 4)
    lines = [
        f"* {kit.model(model)} mismatch at {corner.name}, L {length} um",
        *kit.model_lines(corner.process, mismatch=True, models=(model,)),
        f".option temp={corner.temp} seed={MISMATCH_SEED}",
        f"vd d 0 {sign * vds:g}",
    ]
    for group, (width, gate) in enumerate(gates.items(), start=1):
        lines.append(f"vg{group} g{group} 0 {sign * gate:.5f}")
        for sample in range(1, MISMATCH_SAMPLES + 1):
            name = f"{group}_{sample}"
            lines += [f"vs{name} d s{name} 0",
                      kit.instance(f"x{name}", f"s{name}", f"g{group}", "0", "0", model, width, length)]
    saved = [f"i(vs{group}_{sample})" for group in range(1, len(gates) + 1) for sample in range(1, MISMATCH_SAMPLES + 1)]
    lines += [".control", "save " + " ".join(saved), "op", "write mismatch.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def read_mismatch(folder, gates):
    path = Path(folder) / "mismatch.raw"
    if not path.exists():
        raise CharacteriseError(f"{path}: the mismatch run wrote no result")
    waves = spice.read_raw(path)
    found = {}
    for group, width in enumerate(gates, start=1):
        currents = []
        for sample in range(1, MISMATCH_SAMPLES + 1):
            name = f"i(vs{group}_{sample})"
            if name not in waves:
                raise CharacteriseError(f"{path}: the result holds no {name}")
            currents.append(abs(float(waves[name][0])))
        found[width] = np.asarray(currents)
        if not np.all(np.isfinite(found[width])) or np.any(found[width] <= 0):
            raise CharacteriseError(f"{path}: a mismatch sample of W {width} um carries no current")
    return found


def pelgrom(currents, gm_id, width, length):
    """Gate-referred mismatch of one device times the root of its area, in mV um."""
    spread = float(np.std(np.log(currents), ddof=1))
    return spread / gm_id * math.sqrt(width * length) * 1000


# ----------------------------------------------------------------------
# Full characterisation
# ----------------------------------------------------------------------

def characterise_deck(arguments):
    """Sweeps, extraction and mismatch run of one device, corner and length, in one worker.

    Returns the summary rows and the table rows, so that the main process only gathers."""
    kit_name, corner_name, model, length, root = arguments
    kit = kits.get(kit_name)
    corner = kit.corner(corner_name)
    ut = kits.thermal_voltage(corner.temp)
    name = f"{model}_{corner.name}_{length:g}"
    decks = sweep_widths(kit, model, length)

    rows, frames, gates = [], [], {}
    for widths in decks:
        folder = Path(root) / "sweep" / (f"{name}_wide" if WIDE_FINGER in widths else name)
        spice.run(kit, sweep_deck(kit, model, length, corner, widths), folder, "sweep")
        grid = conditions(kit, corner, widths)
        gate, curves = read_sweep(kit, model, folder, len(grid))
        for (width, vds, vsb), curve in zip(grid, curves):
            where = f"{model} at {corner.name}, L {length} um, W {width} um, VDS {vds} V, VSB {vsb} V"
            try:
                summary, table = extract(gate, curve, width, length, ut)
            except CharacteriseError as error:
                raise CharacteriseError(f"{where}: {error}") from None
            key = dict(device=model, corner=corner.name, l_um=length, w_um=width, vds=vds, vsb=vsb)
            rows.append({**key, "temp": corner.temp, "vdd": corner.vdd, **summary})
            frame = pd.DataFrame(table)
            for column, value in reversed(list(key.items())):
                frame.insert(0, column, value)
            frame.insert(6, "n", summary["n"])
            frame.insert(7, "i0_a", summary["i0_a"])
            frames.append(frame)
            if vsb == 0 and vds == round(corner.vdd / 2, 4):
                gates[width] = (float(np.interp(0.0, np.log(table["ic"]), table["vgs"])),
                                float(np.interp(0.0, np.log(table["ic"]), table["gm_id"])))

    folder = Path(root) / "mismatch" / name
    at = {width: gates[width][0] for widths in decks for width in widths}
    spice.run(kit, mismatch_deck(kit, model, length, corner, at), folder, "mismatch")
    coefficients = {width: pelgrom(currents, gates[width][1], width, length)
                    for width, currents in read_mismatch(folder, at).items()}
    for row in rows:
        row["avt_mv_um"] = coefficients[row["w_um"]]
    return rows, frames


def characterise(kit, build, workers=None):
    """Sweep every device, corner and length with its mismatch run; return (table, summary, seconds)."""
    started = time.monotonic()
    root = Path(build) / "characterise" / kit.name
    corners = table_corners(kit)
    jobs = [(kit.name, corner.name, device.model, length, root)
            for corner in corners for device in kit.devices for length in LENGTHS[device.model]]
    swept = max(len(conditions(kit, corner)) for corner in corners)
    widths = max(sum(map(len, sweep_widths(kit, model, length))) for _, _, model, length, _ in jobs)
    peak = max(spice.peak(kit, "sweep", swept), spice.peak(kit, "mismatch", widths * MISMATCH_SAMPLES))
    rows, tables = [], []
    for found, frames in spice.side_by_side(characterise_deck, jobs, workers, peaks=peak):
        rows += found
        tables += frames
    summary = pd.DataFrame(rows)
    return pd.concat(tables, ignore_index=True), summary[SUMMARY_COLUMNS], time.monotonic() - started


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def table_path(kit, model, folder=None):
    return Path(folder or kits.ROOT / "kits" / kit.name) / f"ic_{model}.csv"


def table_paths(kit, folder=None):
    return [table_path(kit, device.model, folder) for device in kit.devices]


def summary_path(kit, folder=None):
    return Path(folder or kits.ROOT / "kits" / kit.name) / "summary.csv"


def write_csv(frame, path, title, command, notes, digits=4):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    header = [f"# {path.name}     {title}, generated",
              f"# Generated by `{command}` (paperpad/characterise.py); do not edit.",
              *[f"# {line}" for line in notes]]
    buffer = io.StringIO()
    frame.to_csv(buffer, index=False, float_format=f"%.{digits}g", lineterminator="\n")
    path.write_text("\n".join(header) + "\n" + buffer.getvalue())


def write_tables(kit, table, summary, command, folder=None):
    """One IC table a device and one summary a kit, in kits/KIT or the folder given."""
    for device in kit.devices:
        wide = WIDE_LENGTHS.get(device.model)
        notes = [
            "One block of rows a corner, length, finger width, VDS and VSB (um, V, magnitudes).",
            "IC = ID / (I0 W/L), resampled at 10 points a decade, so ID / (W/L) is ic * i0_a. vgs in V,",
            "gm_id and gds_id in 1/V, cgg_ff_um2 = Cgg / (W L). n and i0_a repeat the summary row.",
        ]
        if wide:
            notes.append(f"The {WIDE_FINGER:g} um finger is swept at L {', '.join(f'{length:g}' for length in wide)} um only.")
        write_csv(table[table["device"] == device.model], table_path(kit, device.model, folder),
                  f"IC table of {device.model}", command, notes)
    write_csv(summary, summary_path(kit, folder), f"Slope factor, I0, VT and mismatch of the {kit.name} devices",
              command, [
                  "n and I0 fitted together to the EKV gm/ID against IC over IC 0.01 to 10; n_peak is 1 / (UT max gm/ID).",
                  "vt is VGS at IC = ln(2)^2. avt_mv_um is the gate-referred mismatch of one device at IC 1 times",
                  f"sqrt(W L), from {MISMATCH_SAMPLES} samples of the kit's mismatch models at VDS of half the supply.",
              ])
