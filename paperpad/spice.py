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


def run(kit, deck, folder, name="run"):
    """Run one deck in its own folder with one thread and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *INIT[kit.name]]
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


def _job(arguments):
    kit_name, deck, folder, name = arguments
    return run(kits.get(kit_name), deck, folder, name)


def cores():
    """Cores this process may run on, which taskset or a cgroup can hold under the machine's count."""
    return len(os.sched_getaffinity(0))


def _job_or_error(arguments):
    try:
        return _job(arguments)
    except SpiceError as error:
        return error


def run_each(kit, jobs, workers=None):
    """As run_many, but a run that fails gives its SpiceError in its place and the others go on."""
    return side_by_side(_job_or_error, [(kit.name, deck, folder, name) for deck, folder, name in jobs], workers)


def run_many(kit, jobs, workers=None):
    """Run (deck, folder, name) jobs side by side, one ngspice a worker."""
    return side_by_side(_job, [(kit.name, deck, folder, name) for deck, folder, name in jobs], workers)


def side_by_side(function, arguments, workers=None):
    """function over each argument in a process pool, results in the order given."""
    with ProcessPoolExecutor(max_workers=workers or cores()) as pool:
        return list(pool.map(function, arguments))
