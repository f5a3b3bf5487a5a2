# ----------------------------------------------------------------------
# netlist.py     Op-amp topology and SPICE writer
# ----------------------------------------------------------------------

from dataclasses import dataclass

PORTS = ["inp", "inn", "out", "ibias", "vdd", "vss"]
MOST_SERIES = 26    # stack units are lettered A to Z

# name: polarity, drain, gate, source, bulk, the device whose size it takes
TOPOLOGY = {
    "MP6":  ("p", "ibias", "ibias", "vdd",  "vdd", None),
    "MP5":  ("p", "tail",  "ibias", "vdd",  "vdd", None),
    "MP7":  ("p", "n2",    "ibias", "vdd",  "vdd", None),
    "MP8":  ("p", "nb",    "ibias", "vdd",  "vdd", None),
    "MP1":  ("p", "xa",    "inn",   "tail", "vdd", None),
    "MP2":  ("p", "d1",    "inn",   "xa",   "vdd", None),
    "MP3":  ("p", "xb",    "inp",   "tail", "vdd", "MP1"),
    "MP4":  ("p", "n1",    "inp",   "xb",   "vdd", "MP2"),
    "MN1":  ("n", "ya",    "d1",    "vss",  "vss", None),
    "MN2":  ("n", "d1",    "d1",    "ya",   "vss", None),
    "MN3":  ("n", "yb",    "d1",    "vss",  "vss", "MN1"),
    "MN4":  ("n", "n1",    "d1",    "yb",   "vss", "MN2"),
    "MN7":  ("n", "z",     "n1",    "vss",  "vss", None),
    "MN8":  ("n", "n2",    "n1",    "z",    "vss", None),
    "MN9":  ("n", "vdd",   "n2",    "out",  "vss", None),
    "MN10": ("n", "out",   "nb",    "vss",  "vss", None),
    "MN11": ("n", "nb",    "nb",    "vss",  "vss", None),
}

GROUPS = {
    "input pair": ["MP1", "MP2", "MP3", "MP4"],
    "composite load": ["MN1", "MN2", "MN3", "MN4"],
    "stage-2 driver": ["MN7", "MN8"],
    "pmos bias": ["MP6", "MP5", "MP7", "MP8"],
    "follower": ["MN9", "MN10", "MN11"],
}

# The complementary form: NMOS composite input pair, PMOS composite load and
# driver, PMOS follower. The reference still enters at ibias through the PMOS
# diode MP6, so MP11 and MN11 turn it into the NMOS reference of the tail and
# of the stage-2 load. The follower sits in its own n-well tied to out, which
# keeps the body effect out of its VSG and the common-mode window.
COMPLEMENT = {
    "MP6":  ("p", "ibias", "ibias", "vdd",  "vdd", None),
    "MP10": ("p", "out",   "ibias", "vdd",  "vdd", None),
    "MP11": ("p", "nb",    "ibias", "vdd",  "vdd", None),
    "MN11": ("n", "nb",    "nb",    "vss",  "vss", None),
    "MN5":  ("n", "tail",  "nb",    "vss",  "vss", None),
    "MN7":  ("n", "n2",    "nb",    "vss",  "vss", None),
    "MN1":  ("n", "xa",    "inn",   "tail", "vss", None),
    "MN2":  ("n", "d1",    "inn",   "xa",   "vss", None),
    "MN3":  ("n", "xb",    "inp",   "tail", "vss", "MN1"),
    "MN4":  ("n", "n1",    "inp",   "xb",   "vss", "MN2"),
    "MP1":  ("p", "ya",    "d1",    "vdd",  "vdd", None),
    "MP2":  ("p", "d1",    "d1",    "ya",   "vdd", None),
    "MP3":  ("p", "yb",    "d1",    "vdd",  "vdd", "MP1"),
    "MP4":  ("p", "n1",    "d1",    "yb",   "vdd", "MP2"),
    "MP7":  ("p", "z",     "n1",    "vdd",  "vdd", None),
    "MP8":  ("p", "n2",    "n1",    "z",    "vdd", None),
    "MP9":  ("p", "vss",   "n2",    "out",  "out", None),
}

COMPLEMENT_GROUPS = {
    "input pair": ["MN1", "MN2", "MN3", "MN4"],
    "composite load": ["MP1", "MP2", "MP3", "MP4"],
    "stage-2 driver": ["MP7", "MP8"],
    "pmos bias": ["MP6", "MP10", "MP11", "MP9"],
    "nmos bias": ["MN11", "MN5", "MN7"],
}

FORMS = {
    "pmos-input": (TOPOLOGY, GROUPS),
    "nmos-input": (COMPLEMENT, COMPLEMENT_GROUPS),
}

# Common-centroid groups and their pairs, whose two devices share one centroid.
# A composite pair matches its two sides, lower device with lower device and upper
# with upper; the stage-2 driver puts its lower and upper device on one centre.
MATCHED = {
    "pmos-input": {
        "input pair":     (("MP1", "MP3"), ("MP2", "MP4")),
        "composite load": (("MN1", "MN3"), ("MN2", "MN4")),
        "stage-2 driver": (("MN7", "MN8"),),
    },
    "nmos-input": {
        "input pair":     (("MN1", "MN3"), ("MN2", "MN4")),
        "composite load": (("MP1", "MP3"), ("MP2", "MP4")),
        "stage-2 driver": (("MP7", "MP8"),),
    },
}


def topology(form):
    if form not in FORMS:
        raise ValueError(f"form {form!r} is none of {', '.join(FORMS)}")
    return FORMS[form][0]


@dataclass(frozen=True)
class Sized:
    name: str
    polarity: str
    model: str
    length: float
    finger: float
    parallel: int
    series: int

    @property
    def width(self):
        return round(self.finger * self.parallel, 6)


def instances(sized, kit, form="pmos-input"):
    """SPICE instance lines of one device, one a finger or one a unit of a series stack.

    Fingers are written as separate instances rather than with nf, because the
    SKY130 models give a many-finger instance about 10 dB more open-loop gain in
    this op-amp than the same fingers drawn apart, as the layout extracts them."""
    polarity, drain, gate, source, bulk, _ = topology(form)[sized.name]
    size = kit.size_text(sized.finger, sized.length)
    if sized.series > 1:
        # A stack runs from the source to the drain.
        nodes = [source] + [f"{drain}_{index}" for index in range(1, sized.series)] + [drain]
        return [f"X{sized.name}{chr(ord('A') + index)} {nodes[index + 1]} {gate} {nodes[index]} {bulk} {sized.model} {size}"
                for index in range(sized.series)]
    if sized.parallel == 1:
        return [f"X{sized.name} {drain} {gate} {source} {bulk} {sized.model} {size}"]
    return [f"X{sized.name}_{index} {drain} {gate} {source} {bulk} {sized.model} {size}"
            for index in range(1, sized.parallel + 1)]


def write(cell, devices, header, kit, form="pmos-input"):
    lines = [f"* {line}" if line else "*" for line in header]
    lines += ["", f".subckt {cell} {' '.join(PORTS)}"]
    for group, names in FORMS[form][1].items():
        lines.append(f"* {group}")
        for name in names:
            lines += instances(devices[name], kit, form)
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)
