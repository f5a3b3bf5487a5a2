# ----------------------------------------------------------------------
# kits.py     Process kits, device models and corners
# ----------------------------------------------------------------------

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Device:
    model: str
    polarity: str
    min_length: float
    library: str


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    nmos: str
    pmos: str
    min_width: float
    min_length: float
    grid: float
    devices: tuple

    def model(self, polarity):
        """The core thin-oxide model of a polarity; a model name passes through."""
        if polarity in ("n", "p"):
            return {"n": self.nmos, "p": self.pmos}[polarity]
        return self.device(polarity).model

    def device(self, model):
        for device in self.devices:
            if device.model == model:
                return device
        raise KitError(f"{self.name}: no device model {model!r} "
                       f"(known: {', '.join(device.model for device in self.devices)})")

    def polarity(self, model):
        return model if model in ("n", "p") else self.device(model).polarity

    def limits_file(self):
        return ROOT / "signoff" / f"opamp_{self.name}.limits.toml"

    def corners(self):
        path = self.limits_file()
        if not path.exists():
            raise KitError(f"{self.name}: limits file {path.relative_to(ROOT)} is missing")
        table = tomllib.loads(path.read_text())
        found = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
                 for entry in table.get("corner", [])]
        if not found:
            raise KitError(f"{self.name}: {path.relative_to(ROOT)} names no corner")
        return found

    def corner(self, name):
        for corner in self.corners():
            if corner.name == name:
                return corner
        raise KitError(f"{self.name}: no corner named {name}")

    def model_lines(self, process, mismatch=False, models=None):
        """Lines that load the libraries of the given models (every device of the kit by default) at a process corner."""
        pdk_root = pdk_path()
        if self.name == "sky130":
            section = process + ("_mm" if mismatch else "")
            return [f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {section}"]
        section = f"mos_{process}" + ("_mismatch" if mismatch else "")
        if models is None:
            models = [device.model for device in self.devices]
        libraries = dict.fromkeys(self.device(self.model(model)).library for model in models)
        return [f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/{library} {section}" for library in libraries]

    def size_text(self, width, length):
        """Instance parameters of one finger, W and L in um."""
        if self.name == "sky130":
            return f"w={number(width)} l={number(length)}"
        return f"w={number(width)}u l={number(length)}u ng=1"

    def instance(self, name, drain, gate, source, bulk, model, width, length):
        """One transistor of one finger, W and L in um; model is a model name, or n or p for the core pair."""
        return f"{name} {drain} {gate} {source} {bulk} {self.model(model)} {self.size_text(width, length)}"

    def operating_point(self, name, model, parameter):
        """ngspice vector of an operating-point parameter of a transistor instance."""
        letter = "m" if self.name == "sky130" else "n"
        return f"@{letter}.{name.lower()}.{letter}{self.model(model)}[{parameter}]"


# The thick-oxide sg13_hv devices take L from 0.45 um (NMOS) and 0.4 um (PMOS).
KITS = {
    "sky130": Kit("sky130", "sky130", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
                  min_width=0.42, min_length=0.15, grid=0.005, devices=(
                      Device("sky130_fd_pr__nfet_01v8", "n", 0.15, "sky130.lib.spice"),
                      Device("sky130_fd_pr__pfet_01v8", "p", 0.15, "sky130.lib.spice"))),
    "sg13g2": Kit("sg13g2", "ihp-sg13g2", "sg13_lv_nmos", "sg13_lv_pmos",
                  min_width=0.3, min_length=0.13, grid=0.01, devices=(
                      Device("sg13_lv_nmos", "n", 0.13, "cornerMOSlv.lib"),
                      Device("sg13_lv_pmos", "p", 0.13, "cornerMOSlv.lib"),
                      Device("sg13_hv_nmos", "n", 0.45, "cornerMOShv.lib"),
                      Device("sg13_hv_pmos", "p", 0.4, "cornerMOShv.lib"))),
}


def number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


def get(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known kits are {', '.join(sorted(KITS))}")
    return KITS[name]


def pdk_path():
    value = os.environ.get("PDK_ROOT")
    if not value or not Path(value).is_dir():
        raise KitError("PDK_ROOT is not set to a folder that holds the process kits")
    return value


def thermal_voltage(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19


def valid_name(text):
    return re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", text) is not None
