# ----------------------------------------------------------------------
# spice.py     ngspice runs, one folder and one thread each
# ----------------------------------------------------------------------

import math
import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import kits

INIT = {
    "sky130": ["set ngbehavior=hsa"],
    "sg13g2": [],
}

VALUE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)", re.M)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                   r"could not find a valid modelname|no such command", re.I | re.M)


class SpiceError(Exception):
    pass


def run(kit, deck, folder, name="run", kit_mode=True):
    """Run one deck in its own folder with one thread and return the log text; kit_mode False leaves
    out the kit's compatibility mode."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(INIT[kit.name] if kit_mode else [])]
    environment = dict(os.environ)
    if kit.name == "sg13g2":
        # The kit's own .spiceinit loads the PSP model through OSDI and finds it by PDK_ROOT and PDK.
        kit_init = Path(kits.pdk_path()) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if not kit_init.exists():
            raise SpiceError(f"{kit_init} is missing")
        init = [kit_init.read_text(), *init]
        environment["PDK"] = "ihp-sg13g2"
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              env=environment)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    bad = [line.strip() for line in text.splitlines() if ERROR.search(line) and "measure" not in line.lower()]
    if done.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {reason}")
    return text


def values(text):
    """The figures a deck printed as 'name = number', by lower-case name, last one kept."""
    found = {}
    for name, number in VALUE.findall(text):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            continue
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found or math.isnan(found[name])]
    if missing:
        raise SpiceError(f"{where}: ngspice printed no value for {', '.join(missing)}")
    return [found[name] for name in names]


def read_raw(path):
    """Every vector of an ngspice binary waveform file of one real plot, by lower-case name.

    The file is read once and its data block taken whole, because pulling hundreds of
    traces one by one through spicelib cost most of a characterisation run. Where a name
    comes twice, the last vector is kept; read_columns keeps both."""
    return dict(read_columns(path))


def read_columns(path):
    """(lower-case name, values) of every vector of a binary waveform file of one real plot, in file order."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path}: the waveform file is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: no binary data block")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [entry.split()[1].lower() for entry in header[index + 1:] if len(entry.split()) >= 3]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: the header gives no variable and point counts") from None
    if fields.get("Flags") != "real":
        raise SpiceError(f"{path}: flags {fields.get('Flags')!r}, only a real plot is read")
    if len(names) != count:
        raise SpiceError(f"{path}: the header lists {len(names)} variables against {count}")
    block = data[marker + len(b"Binary:\n"):]
    if len(block) != 8 * count * points:
        raise SpiceError(f"{path}: {len(block)} bytes of data against {8 * count * points} for "
                         f"{count} variables at {points} points")
    values = np.frombuffer(block, dtype="<f8").reshape(points, count)
    return [(name, values[:, index].copy()) for index, name in enumerate(names)]


# ----------------------------------------------------------------------
# Memory of a run
# ----------------------------------------------------------------------

MEMINFO = Path("/proc/meminfo")
MEMORY_SHARE = 0.75

# Peak resident memory of one ngspice run in MiB is modelled as a fixed part plus a part for
# each transistor instance of the deck and its netlist. Max RSS in kB was measured with
# /usr/bin/time -f %M (ngspice 45, one thread) on the committed cells and on a study point
# of 100 nA a side from study.write_point (design load, driver ratio 4000 on sky130 and 30
# on sg13g2), all at ff_cold. ff_cold has the highest supply, so its window sweep has the
# most points. The smallstep and noise decks at tt and ss_cold came within 0.3% of ff_cold.
#
#                 sky130                        sg13g2
#   netlist       cell          study point     cell          study point
#   transistors   367           4215            1233          3695
#   window        330084        3459020         161568        468876
#   gains         355212        3740236         332376        1029856
#   regions       320936        3354516         100712        269832
#   loop          338508        3547028         315884        982680
#   ac            338120        3549336         218276        654820
#   op            320732        3354420         100960        269768
#   smallstep     333780        3497268         184716        547388
#   noise         445604        4781596         634364        1867500
#   nodes         321188        3354432         100768        269396
#
# The characterisation decks carry no netlist. Their instance counts are set by the grid (18
# swept instances) and the mismatch samples (600), and the second point of each is the same
# deck with 30 finger widths (186) or 1000 samples (3000). They were run at tt with the
# thin-oxide NMOS at its shortest length in the table.
#
#                 sky130                        sg13g2
#   sweep         79116 (18)    181812 (186)    17348 (18)    37732 (186)
#   mismatch      492308 (600)  2354392 (3000)  60588 (600)   257128 (3000)
#
# The prediction points deck of tables.py was measured once on the thin-oxide points of
# tests/cases/prediction_points_KIT.toml (9 instances at tt: 78896 kB on sky130, 17320 kB
# on sg13g2), and takes the mismatch deck's part per instance.
#
# The script that ran these decks and read their max RSS is not kept in this repository, so
# the figures are a record of those runs and cannot be made again by a command of it. The
# window deck has changed since to two sweeps from VCM, which cover fewer points.
#
# Each pair below is the line through the two points, rounded up to the next 10 MiB (10 MiB
# at least, where the fit falls under it) and to the next 0.01 MiB an instance.
PEAKS = {
    #                fixed  each
    "sky130": {
        "sweep":     (70,   0.60),
        "mismatch":  (30,   0.76),
        "points":    (80,   0.76),
        "window":    (40,   0.80),
        "gains":     (40,   0.86),
        "regions":   (40,   0.77),
        "loop":      (40,   0.82),
        "ac":        (40,   0.82),
        "op":        (40,   0.77),
        "smallstep": (40,   0.81),
        "noise":     (40,   1.11),
        "nodes":     (40,   0.77),
    },
    "sg13g2": {
        "sweep":     (20,   0.12),
        "mismatch":  (20,   0.08),
        "points":    (20,   0.08),
        "window":    (10,   0.13),
        "gains":     (10,   0.28),
        "regions":   (20,   0.07),
        "loop":      (10,   0.27),
        "ac":        (10,   0.18),
        "op":        (20,   0.07),
        "smallstep": (10,   0.15),
        "noise":     (20,   0.49),
        "nodes":     (20,   0.07),
    },
}
TRANSISTORS = {device.model.lower() for kit in kits.KITS.values() for device in kit.devices}


def peak(kit, kind, instances):
    """Peak resident memory in MiB of one run of a kind on a deck of that many transistor instances."""
    if kind not in PEAKS[kit.name]:
        raise SpiceError(f"{kit.name}: no measured peak memory for a {kind} run")
    fixed, each = PEAKS[kit.name][kind]
    return fixed + each * instances


def transistors(path):
    """Transistor lines of a netlist file: every M line, and every X line whose model is a kit transistor.

    A subcircuit is counted once however often it is called, which is exact for the flat cells
    that size and the study write."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"{path}: the netlist cannot be read ({error.strerror or error})") from None
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+"):
            if not lines:
                raise SpiceError(f"{path}: the netlist opens with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    count, control = 0, False
    for line in lines:
        tokens = re.split(r"\s+[$;]", line, maxsplit=1)[0].split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        if control or keyword[0] not in "mx":
            continue
        fields = [token for token in tokens if "=" not in token]
        if keyword[0] == "x" and fields[-1].lower() not in TRANSISTORS:
            continue
        if len(fields) < 6:
            raise SpiceError(f"{path}: transistor {tokens[0]} gives {len(fields) - 2} nodes, not 4 or more")
        count += 1
    return count


def netlist_peak(kit, kind, netlist_path):
    return peak(kit, kind, transistors(netlist_path))


def available_mib(meminfo=MEMINFO):
    """MemAvailable in MiB."""
    meminfo = Path(meminfo)
    try:
        text = meminfo.read_text()
    except OSError as error:
        raise SpiceError(f"{meminfo}: cannot be read ({error.strerror or error})") from None
    found = re.findall(r"^MemAvailable:(.*)$", text, re.M)
    if len(found) != 1:
        raise SpiceError(f"{meminfo}: {len(found)} MemAvailable lines, not one")
    fields = found[0].split()
    if len(fields) != 2 or not fields[0].isdigit() or fields[1] != "kB":
        raise SpiceError(f"{meminfo}: MemAvailable reads {found[0].strip()!r}, not a count of kB")
    return int(fields[0]) / 1024


def largest(peaks, count):
    """The largest per-run figure in MiB, from one figure for every job or one a job."""
    figures = list(peaks) if isinstance(peaks, (list, tuple)) else [peaks]
    if isinstance(peaks, (list, tuple)) and len(figures) != count:
        raise SpiceError(f"{len(figures)} peak memory figures for {count} runs")
    for figure in figures:
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not (0 < figure < math.inf):
            raise SpiceError(f"a peak memory figure must be a positive number of MiB, not {figure!r}")
    return max(figures)


def pool_width(peaks, count, workers=None, meminfo=MEMINFO):
    """Runs side by side: the fewest of the cores, the workers asked, the runs and the largest runs that fit
    in MEMORY_SHARE of MemAvailable, and at least one. With no figure the pool runs one at a time."""
    if workers is not None and (isinstance(workers, bool) or not isinstance(workers, int) or workers < 1):
        raise SpiceError(f"workers must be a whole number of 1 or more, not {workers!r}")
    memory = available_mib(meminfo)
    if peaks is None:
        return 1
    fit = math.floor(MEMORY_SHARE * memory / largest(peaks, count))
    return max(1, min(cores(), fit, count, workers or count))


# ----------------------------------------------------------------------
# Pools
# ----------------------------------------------------------------------

def _job(arguments):
    kit_name, deck, folder, name, *mode = arguments
    return run(kits.get(kit_name), deck, folder, name, *mode)


def cores():
    """Cores this process may run on, which taskset or a cgroup can hold under the machine's count."""
    return len(os.sched_getaffinity(0))


def _job_or_error(arguments):
    try:
        return _job(arguments)
    except SpiceError as error:
        return error


def run_each(kit, jobs, workers=None, peaks=None, meminfo=MEMINFO):
    """As run_many, but a run that fails gives its SpiceError in its place and the others go on."""
    return side_by_side(_job_or_error, [(kit.name, *job) for job in jobs], workers, peaks, meminfo)


def run_many(kit, jobs, workers=None, peaks=None, meminfo=MEMINFO):
    """Run (deck, folder, name) jobs side by side, one ngspice a worker; a fourth item False runs a job
    outside the kit's compatibility mode."""
    return side_by_side(_job, [(kit.name, *job) for job in jobs], workers, peaks, meminfo)


def side_by_side(function, arguments, workers=None, peaks=None, meminfo=MEMINFO):
    """function over each argument in a process pool, results in the order given.

    peaks is the peak memory of a run in MiB, one figure or one an argument, and sets the pool's
    width with the cores and workers (pool_width)."""
    arguments = list(arguments)
    if not arguments:
        return []
    width = pool_width(peaks, len(arguments), workers, meminfo)
    with ProcessPoolExecutor(max_workers=width) as pool:
        return list(pool.map(function, arguments))
