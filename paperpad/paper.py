# ----------------------------------------------------------------------
# paper.py     Recompute of the paper's inversion coefficients
# ----------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import kits, netlist, size, tables

FIXTURE = kits.ROOT / "tests" / "fixtures" / "composite-cascode-opamp-97db-21uw.txt"
MICRO = {"μ", "µ", "μm", "µm", "um"}
TABLE_START = "TABLE I."
TABLE_END = "V. SIMULATION RESULTS"

# Section IV sentences that state a current or a claimed IC
CURRENTS = {
    "arm": r"drain current through each arm of input differential stage is kept at\s+([\d.]+)\s*(nA|μ\s*A)",
    "tail": r"MN_5 is biased to form tail current source and is sized such that\s+([\d.]+)\s*(nA|μ\s*A)",
    "stage2": r"drain current through MP_5 was kept at\s+([\d.]+)\s*(nA|μ\s*A)",
    "output": r"output current source of\s+([\d.]+)\s*(nA|μ\s*A)",
}
CLAIM = r"MN_1 and MN_2 are sized according to equation \(1\) for inversion coefficient\s+([\d.]+)\s+and\s+([\d.]+)"

# Which stated current each device of Table I carries. MN6 is the diode of the
# tail mirror and is matched to MN5, so it takes the tail current.
CARRIES = {
    "MN1": "arm", "MN2": "arm", "MN3": "arm", "MN4": "arm",
    "MP1": "arm", "MP2": "arm", "MP3": "arm", "MP4": "arm",
    "MN5": "tail", "MN6": "tail",
    "MP5": "stage2", "MN7": "stage2", "MN8": "stage2",
    "MN9": "output",
}
CLAIMED = {"MN1": 0, "MN3": 0, "MN2": 1, "MN4": 1}
SWEPT_VDS = "half"


class PaperError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    device: str
    width: float
    length: float
    current: float
    table_length: float
    finger: float
    i0: float
    ic: float
    claimed: float
    note: str

    @property
    def ratio(self):
        return self.ic / self.claimed if self.claimed else None


# ----------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------

def read_text(path=FIXTURE):
    path = Path(path)
    if not path.exists():
        raise PaperError(f"{path}: the copy of the paper is missing")
    return path.read_text(encoding="utf-8")


def dimension(text, device, column):
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+)\s*(\S*)\s*", text)
    if not match:
        raise PaperError(f"Table I, {device}: {column} {text.strip()!r} is not a number and a unit")
    value, unit = float(match.group(1)), match.group(2)
    if unit not in MICRO:
        raise PaperError(f"Table I, {device}: {column} {text.strip()!r} is not in um")
    if value <= 0:
        raise PaperError(f"Table I, {device}: {column} {text.strip()!r} is not positive")
    return value


def table_one(text):
    """{device: (W um, L um)} from Table I of the paper's text."""
    start = text.find(TABLE_START)
    end = text.find(TABLE_END, start)
    if start < 0 or end < 0:
        raise PaperError("Table I is not in the text")
    sizes = {}
    for line in text[start:end].splitlines()[1:]:
        cells = line.split("\t")
        if not line.strip() or all(not cell.strip() for cell in cells[1:]):
            continue
        if cells[0].strip() == "Transistor":
            continue
        if len(cells) != 3:
            raise PaperError(f"Table I: the row {line.strip()!r} has {len(cells)} cells, not 3")
        names = [re.sub(r"\s+", "", name) for name in cells[0].split(",")]
        for name in names:
            if not re.fullmatch(r"M[NP]\d+", name):
                raise PaperError(f"Table I: {name!r} is not a transistor name")
            if name in sizes:
                raise PaperError(f"Table I: {name} has two rows")
            sizes[name] = (dimension(cells[1], name, "W"), dimension(cells[2], name, "L"))
    missing = [name for name in CARRIES if name not in sizes]
    if missing:
        raise PaperError(f"Table I has no row for {', '.join(missing)}")
    extra = [name for name in sizes if name not in CARRIES]
    if extra:
        raise PaperError(f"Table I has rows for {', '.join(extra)}, whose current section IV does not state")
    return sizes


def amperes(value, unit):
    return float(value) * (1e-9 if unit == "nA" else 1e-6)


def section_four(text):
    """The stated currents in A and the claimed IC of MN1 and MN2."""
    start = text.find("IV. PROPOSED WORK")
    end = text.find(TABLE_START, start)
    if start < 0 or end < 0:
        raise PaperError("section IV is not in the text")
    body = re.sub(r"\s+", " ", text[start:end])
    currents = {}
    for name, pattern in CURRENTS.items():
        match = re.search(pattern, body)
        if not match:
            raise PaperError(f"section IV: the {name} current is not stated where expected")
        currents[name] = amperes(match.group(1), match.group(2).replace(" ", ""))
    match = re.search(CLAIM, body)
    if not match:
        raise PaperError("section IV: the claimed inversion coefficients of MN1 and MN2 are not found")
    return currents, (float(match.group(1)), float(match.group(2)))


# ----------------------------------------------------------------------
# Recompute
# ----------------------------------------------------------------------

def nearest(values, target):
    """The swept value nearest the target, in log scale; the lower one on a tie."""
    return min(values, key=lambda value: (abs(math.log(value / target)), value))


def recompute(kit, text, loaded=None):
    """One row a device of Table I, in the table's order."""
    loaded = loaded or tables.load(kit)
    sizes = table_one(text)
    currents, claims = section_four(text)
    corner = kit.corner("tt")
    summary = loaded.summary
    rows = []
    for device, (width, length) in sizes.items():
        polarity = "n" if device.startswith("MN") else "p"
        model = kit.model(polarity)
        swept = summary[(summary["device"] == model) & (summary["corner"] == "tt")]
        table_length = nearest(sorted(set(swept["l_um"])), length)
        finger = nearest(sorted(set(swept.loc[swept["l_um"] == table_length, "w_um"])), width)
        condition = tables.Condition(model, "tt", table_length, finger,
                                     tables.level(SWEPT_VDS, corner.vdd), 0.0)
        i0 = loaded.i0(condition)
        current = currents[CARRIES[device]]
        inversion = current / (i0 * width / length)
        claimed = claims[CLAIMED[device]] if device in CLAIMED else 0.0
        note = f"W under the kit's minimum {kit.min_width:g} um" if width < kit.min_width - 1e-9 else ""
        rows.append(Row(device, width, length, current, table_length, finger, i0, inversion, claimed, note))
    return rows


def format_rows(kit, rows):
    """An RST simple table of the recompute."""
    header = ["Device", "W um", "L um", "ID nA", "L read", "Finger", "I0 nA", "IC", "IC claimed", "Ratio", "Note"]
    body = []
    for row in rows:
        body.append([row.device, f"{row.width:g}", f"{row.length:g}", f"{row.current * 1e9:g}",
                     f"{row.table_length:g}", f"{row.finger:g}", f"{row.i0 * 1e9:.0f}", f"{row.ic:.3g}",
                     f"{row.claimed:g}" if row.claimed else "", f"{row.ratio:.3g}" if row.claimed else "",
                     row.note])
    widths = [max(len(line[index]) for line in [header] + body) for index in range(len(header))]
    widths = [max(width, 1) for width in widths]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *[line(cells) for cells in body], rule])


def run(kit_name, path=FIXTURE):
    kit = kits.get(kit_name)
    rows = recompute(kit, read_text(path))
    return rows, format_rows(kit, rows)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

DOC_INTRO = """\
The composite cascode op-amp paper sizes its input composite for IC of 12 on MN1 and MN3 and 0.005 on MN2 and MN4, at 100 nA in each arm. The tables below recompute the IC of every device of its Table I as ID / (I0 W/L), with the current that its section IV states for the device and I0 from the kit's own IC tables at tt, at the swept length and finger width nearest the device's (in log scale), VDS of half the supply and VSB 0. Section IV gives 100 nA in each arm of the input stage, 200 nA in the tail MN5 and its mirror diode MN6, 4 uA in MP5, MN7 and MN8, and 10 uA from the output current source, which is taken as MN9's current. The paper was simulated on a 180 nm kit at 1.5 V, so neither kit here reproduces its devices, and the comparison carries no pass mark.
"""

DOC_TAKEN = """\
The project takes from the paper its topology (a composite cascode input pair with a composite cascode load, a composite cascode second stage and a source follower, with no compensation capacitor), its inversion-coefficient method of sizing, and weak inversion for the upper devices of the composites. {forms} It does not take the paper's device sizes, its inversion coefficients, its currents or its supply. Its Table II figures (97.2 dB, 21 uW, 64 degrees, 510 kHz, 15 Hz and 0.2 nV/sqrt(Hz)) are context only, and the project's specification is its own limits file.
"""

# The polarity of the paper's input pair (MN1 to MN4) and stage-2 driver (MN7, MN8)
PAPER_POLARITY = {"input pair": "n", "stage-2 driver": "n"}
POLARITY = {"n": "NMOS", "p": "PMOS"}


def form_sentence(kit_name):
    """How the kit's design turns the paper's polarity over, from its design file."""
    form = size.load(kits.ROOT / "designs" / f"opamp_{kit_name}.toml")["form"]
    topology, groups = netlist.FORMS[form]
    polarity = {group: topology[groups[group][0]][0] for group in PAPER_POLARITY}
    turned = [group for group in PAPER_POLARITY if polarity[group] != PAPER_POLARITY[group]]
    kept = [group for group in PAPER_POLARITY if group not in turned]
    parts = [f"the {group} is {POLARITY[polarity[group]]}" for group in turned]
    sentence = f"On {kit_name.upper()} (form {form}) the design "
    if turned:
        sentence += f"turns the paper's polarity over so that {' and '.join(parts)}"
        if kept:
            sentence += f", and keeps the paper's {' and '.join(f'{POLARITY[polarity[group]]} {group}' for group in kept)}"
    else:
        sentence += "keeps the paper's polarity"
    return sentence + "."


def document(kit_names, path=FIXTURE):
    lines = [
        ".. paper_recompute.rst     Recompute of the paper's inversion coefficients, generated",
        f".. Generated by `paperpad paper --kit {' '.join(kit_names)} --doc` (paperpad/paper.py); do not edit.",
        "",
        "==================================",
        "Paper recompute",
        "==================================",
        "",
        "1. Method",
        "=========",
        "",
        DOC_INTRO.strip(),
        "",
    ]
    for number, name in enumerate(kit_names, start=2):
        kit = kits.get(name)
        rows, table = run(name, path)
        title = f"{number}. {name.upper()}"
        claimed = [row for row in rows if row.claimed]
        flagged = [row.device for row in rows if row.note]
        summary = (f"On {name.upper()} the recomputed IC lies at {min(row.ratio for row in claimed):.3g} to "
                   f"{max(row.ratio for row in claimed):.3g} times the claim on the four claimed devices.")
        if flagged:
            listed = ", ".join(flagged[:-1]) + f" and {flagged[-1]}" if len(flagged) > 1 else flagged[0]
            summary += f" {listed} lie under the kit's minimum width of {kit.min_width:g} um."
        lines += [title, "=" * len(title), "", f"The table gives every device of Table I on {name.upper()}.", "",
                  table, "", summary, ""]
    title = f"{len(kit_names) + 2}. What the project takes from the paper"
    forms = " ".join(form_sentence(name) for name in kit_names)
    lines += [title, "=" * len(title), "", DOC_TAKEN.strip().format(forms=forms), ""]
    return "\n".join(lines)
