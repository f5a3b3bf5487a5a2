# ----------------------------------------------------------------------
# test_benches.py     Bench measurements against hand calculation
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from paperpad import kits, spice

BENCHES = kits.ROOT / "benches"
TOY = kits.ROOT / "tests" / "cases" / "toy_opamp.sp"


def body(bench):
    lines = (BENCHES / bench).read_text().split("\n")
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def run_bench(tmp_path, bench, cell_lines, header=(), parameters="vdd=1.8 vcm=0.3 iref=1e-6", kit="sky130"):
    deck = "\n".join([f"* {bench} under test", *header, f".param {parameters}", *cell_lines, body(bench), ".end", ""])
    return spice.values(spice.run(kits.get(kit), deck, tmp_path / bench.replace(".sp", ""), "bench"))


def toy(rout):
    return [f".param rout={rout}", f".include {TOY}"]


def two_pole(rout):
    """Loop gain of the toy in unity feedback with the 5 pF load, and its crossing."""
    first, second = 100.0, 1 / (2 * math.pi * rout * 5e-12)
    frequency = np.logspace(0, 8, 200001)
    gain = 1000 / np.abs((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    crossing = frequency[np.argmin(np.abs(gain - 1))]
    margin = 180 - math.degrees(math.atan(crossing / first)) - math.degrees(math.atan(crossing / second))
    return crossing, margin


# ----------------------------------------------------------------------
# Loop bench
# ----------------------------------------------------------------------

def test_tian_probe_gives_the_hand_calculated_margin(tmp_path):
    rout = 200e3
    found = run_bench(tmp_path, "loop.sp", toy(rout))
    crossing, margin = two_pole(rout)
    assert found["ugb_khz"] == pytest.approx(crossing / 1000, rel=0.01)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert 40 < margin < 80


def test_loop_bench_fails_to_cross_when_the_loop_is_under_unity(tmp_path):
    deck_cell = [".subckt opamp inp inn out ibias vdd vss", "rbias ibias vss 100k",
                 "gin vss out inp inn 1e-9", "rload out vss 1e6", ".ends opamp"]
    found = run_bench(tmp_path, "loop.sp", deck_cell)
    assert "ugb_khz" not in found and "pm_deg" not in found


# ----------------------------------------------------------------------
# Open-loop bench
# ----------------------------------------------------------------------

def test_servo_does_not_load_the_output(tmp_path):
    # A 5 kOhm output against the servo's 1 kOhm would read 20 log 6 = 15.6 dB low.
    found = run_bench(tmp_path, "ac.sp", toy(5e3))
    assert found["gain_db"] == pytest.approx(60.0, abs=0.05)
    assert found["f3db_hz"] == pytest.approx(100.0, rel=0.02)
    assert abs(found["servo_uv"]) < 1


def test_open_loop_and_loop_crossings_agree_on_the_toy(tmp_path):
    ac = run_bench(tmp_path, "ac.sp", toy(200e3))
    loop = run_bench(tmp_path, "loop.sp", toy(200e3))
    assert ac["ugb_khz"] == pytest.approx(loop["ugb_khz"], rel=0.01)


# ----------------------------------------------------------------------
# Op-amp schematic at tt
# ----------------------------------------------------------------------

def schematic_header(name="sky130"):
    kit = kits.get(name)
    return [*kit.model_lines("tt"), ".temp 27", f".include {kits.ROOT / 'cells' / f'opamp_{name}.spice'}"]


SCHEMATIC = {
    "sky130": "vdd=1.8 vcm=0.3 iref=1e-6",
    "sg13g2": "vdd=1.2 vcm=0.535 iref=1e-6",
}


@pytest.mark.parametrize("name", sorted(SCHEMATIC))
def test_open_loop_and_loop_crossings_agree_on_the_schematic(tmp_path, name):
    # The ac bench drives half on inp and half at inn, so no common mode rides on the drive.
    ac = run_bench(tmp_path, "ac.sp", [], schematic_header(name), SCHEMATIC[name], name)
    loop = run_bench(tmp_path, "loop.sp", [], schematic_header(name), SCHEMATIC[name], name)
    print(f"\n{name}: ac {ac['ugb_khz']:.1f} kHz, loop {loop['ugb_khz']:.1f} kHz")
    assert ac["ugb_khz"] == pytest.approx(loop["ugb_khz"], rel=0.10)


def test_offset_and_supply_current_signs(tmp_path):
    offset = run_bench(tmp_path, "offset.sp", [], header=schematic_header())
    assert offset["vos_abs_mv"] == pytest.approx(abs(offset["vos_mv"]))
    current = run_bench(tmp_path, "op.sp", [], header=schematic_header())
    assert 5 < current["idd_ua"] < 20
