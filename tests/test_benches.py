# ----------------------------------------------------------------------
# test_benches.py     Bench measurements against hand calculation
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from paperpad import kits, size, spice

BENCHES = kits.ROOT / "benches"
CASES = kits.ROOT / "tests" / "cases"
TOY = CASES / "toy_opamp.sp"


def body(bench):
    lines = (BENCHES / bench).read_text().split("\n")
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def run_bench(tmp_path, bench, cell_lines, header=(), parameters="vdd=1.8 vcm=0.3 iref=1e-6", kit="sky130"):
    deck = "\n".join([f"* {bench} under test", *header, f".param {parameters}", *cell_lines, body(bench), ".end", ""])
    return spice.values(spice.run(kits.get(kit), deck, tmp_path / bench.replace(".sp", ""), "bench"))


def toy(rout):
    return [f".param rout={rout}", f".include {TOY}"]


def case(name, **parameters):
    return [*(f".param {key}={value}" for key, value in parameters.items()), f".include {CASES / name}"]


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
# Rejection benches
# ----------------------------------------------------------------------

def test_cmrr_reads_the_common_mode_gain_of_the_toy(tmp_path):
    # Adm = 1e-6 S x 1 GOhm = 1000 and Acm = 0.1 share the 100 Hz pole, so at 1 Hz
    # they read 60.0 dB and -20.0 dB, and CMRR = 20 log(1000 / 0.1) = 80.0 dB.
    found = run_bench(tmp_path, "cmrr.sp", case("toy_common_mode.sp", acm=0.1))
    assert found["adm_db"] == pytest.approx(60.0, abs=0.01)
    assert found["acm_db"] == pytest.approx(-20.0, abs=0.01)
    assert found["cmrr_db"] == pytest.approx(80.0, abs=0.05)


def test_psrr_reads_the_supply_coupling_of_the_toy(tmp_path):
    # In unity feedback out = k A (vin - out) + c vdd, with k = 1M / 1.001M and c = 1k / 1.001M,
    # so PSRR = k |A| / c = 1000 |A|. At 100 Hz |A| = 1000 / sqrt(2), which gives 117.0 dB
    # (100.0 dB at 1 kHz, 120.0 dB at 1 Hz).
    found = run_bench(tmp_path, "psrr.sp", case("toy_supply.sp"))
    assert found["psrr_100_db"] == pytest.approx(20 * math.log10(1e6 / math.sqrt(2)), abs=0.05)


# ----------------------------------------------------------------------
# Noise bench
# ----------------------------------------------------------------------

def test_noise_refers_the_toy_resistor_to_the_input(tmp_path):
    # 4kTR of 100 kOhm at 300.15 K is 40.71 nV/rtHz at the second stage. The first stage has a gain
    # of 1 / (1 + jf / 1 kHz), so the input reads 40.71 at 10 Hz and 40.71 x sqrt(2) = 57.58 at 1 kHz.
    # The output noise is about half of that, because the toy closes the loop with a gain near 1.
    density = math.sqrt(4 * 1.380649e-23 * 300.15 * 100e3) * 1e9
    found = run_bench(tmp_path, "noise.sp", case("toy_noise.sp"))
    assert found["vn_10_nv"] == pytest.approx(density * math.sqrt(1 + 0.01 ** 2), rel=0.01)
    assert found["vn_1k_nv"] == pytest.approx(density * math.sqrt(2), rel=0.01)


# ----------------------------------------------------------------------
# Step bench
# ----------------------------------------------------------------------

OTA = {"gm": 1e-3, "ktail": 1e-6, "selfstart": 1}


def test_step_slews_and_starts_at_the_tail_current_of_the_toy(tmp_path):
    # The tail gives 1 uA/V x 1.8 V = 1.8 uA, which slews 5 pF at 0.36 V/us. The output slews until
    # the error is 1.8 uA / 1 mS = 1.8 mV and then settles with 5 pF / 1 mS = 5 ns into the 1 mV band:
    # 98.2 mV / 0.36 V/us + 5 ns x ln(1.8) = 0.276 us. One pole gives no overshoot.
    # On the power-up the tail grows as 1 uA/V x 0.18 V/us x t, so out = 0.18 uA/us x t^2 / (2 x 5 pF)
    # = 0.018 V/us2 x t^2, which reaches 0.99 x 0.3 V at sqrt(0.297 / 0.018) = 4.06 us after the ramp starts.
    found = run_bench(tmp_path, "step.sp", case("toy_ota.sp", **OTA))
    assert found["slew_vus"] == pytest.approx(0.36, rel=0.01)
    assert found["settle_us"] == pytest.approx(0.0982 / 0.36 + 0.005 * math.log(1.8), rel=0.02)
    assert found["overshoot_pct"] == pytest.approx(0.0, abs=0.1)
    assert found["startup_us"] == pytest.approx(math.sqrt(0.297 / 0.018), rel=0.01)


def test_step_overshoot_of_the_two_pole_toy(tmp_path):
    # A0 = 1000, poles at 100 Hz and 159.2 kHz (200 kOhm into 5 pF) close the loop with
    # zeta = (f1 + f2) / (2 sqrt((1 + A0) f1 f2)) = 0.631, and exp(-pi zeta / sqrt(1 - zeta^2)) = 7.77%.
    rout = 200e3
    first, second = 100.0, 1 / (2 * math.pi * rout * 5e-12)
    zeta = (first + second) / (2 * math.sqrt(1001 * first * second))
    found = run_bench(tmp_path, "step.sp", toy(rout))
    assert found["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=0.2)


@pytest.mark.parametrize("fault", [{"selfstart": 0}, {"gm": -1e-3}], ids=["dead_start", "swapped_inputs"])
def test_output_resting_at_a_rail_leaves_the_step_figures_missing(tmp_path, fault):
    # Both toys rest at vss with no current, from the operating point and after the power-up.
    found = run_bench(tmp_path, "step.sp", case("toy_ota.sp", **(OTA | fault)))
    assert found["end_miss"] == pytest.approx(1.0, abs=0.01)
    for name in ("slew_vus", "settle_us", "overshoot_pct", "startup_us"):
        assert name not in found


# ----------------------------------------------------------------------
# Small-step bench
# ----------------------------------------------------------------------

def rout_for_damping(zeta):
    """ROUT of the toy whose unity-feedback loop closes with damping zeta.

    With A0 = 1000 and poles f1 = 100 Hz and f2 = 1 / (2 pi ROUT 5 pF), the loop closes as a
    second-order system with zeta = (f1 + f2) / (2 sqrt((1 + A0) f1 f2)), solved here for f2."""
    first, gain = 100.0, 1001.0
    # zeta^2 4 gain f1 f2 = (f1 + f2)^2, a quadratic in f2; the larger root is the toy's.
    b = 2 * first - 4 * zeta ** 2 * gain * first
    second = (-b + math.sqrt(b * b - 4 * first * first)) / 2
    return 1 / (2 * math.pi * second * 5e-12)


def overshoot_pct(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


@pytest.mark.parametrize("zeta", [0.45, 0.6])
def test_small_step_overshoot_of_the_two_pole_toy_on_both_edges(tmp_path, zeta):
    # zeta 0.45 overshoots by 20.5% and zeta 0.6 by 9.5%, on either side of the 18% row. The
    # bench reads against the nominal 10 mV, and the toy's closed loop gives 1000 / 1001 of it,
    # which reads 0.1 point low.
    found = run_bench(tmp_path, "smallstep.sp", toy(rout_for_damping(zeta)))
    expected = overshoot_pct(zeta)
    assert found["overshoot_up_pct"] == pytest.approx(expected, abs=1.0)
    assert found["overshoot_down_pct"] == pytest.approx(expected, abs=1.0)
    assert found["overshoot_small_pct"] == pytest.approx(expected, abs=1.0)


def test_small_step_settles_as_one_pole_by_hand(tmp_path):
    # With ROUT of 1 Ohm the toy has one pole, and the loop closes with tau = 1 / (2 pi 1001 x 100 Hz)
    # = 1.590 us at 1000 / 1001 of the step. The output misses the nominal level by
    # 10 mV (1 - 0.999 (1 - exp(-t / tau))), which falls to 1% at t = tau ln(0.999 / 0.009) = 7.49 us.
    # It never passes the nominal level, so each edge reads -0.1% and the row's figure is 0.
    tau = 1 / (2 * math.pi * 1001 * 100.0)
    found = run_bench(tmp_path, "smallstep.sp", toy(1))
    assert found["settle_small_us"] == pytest.approx(tau * math.log(0.999 / 0.009) * 1e6, rel=0.02)
    assert found["overshoot_up_pct"] == pytest.approx(-0.1, abs=0.02)
    assert found["overshoot_down_pct"] == pytest.approx(-0.1, abs=0.02)
    assert found["overshoot_small_pct"] == 0


@pytest.mark.parametrize("rup, rdown", [(200e3, 600e3), (600e3, 200e3)])
def test_small_step_takes_the_worse_edge_in_both_orders(tmp_path, rup, rdown):
    found = run_bench(tmp_path, "smallstep.sp", case("toy_asymmetric.sp", rup=rup, rdown=rdown))
    swapped = run_bench(tmp_path / "swapped", "smallstep.sp", case("toy_asymmetric.sp", rup=rdown, rdown=rup))
    up, down = found["overshoot_up_pct"], found["overshoot_down_pct"]
    assert abs(up - down) > 2
    assert swapped["overshoot_up_pct"] == pytest.approx(down, abs=0.1)
    assert swapped["overshoot_down_pct"] == pytest.approx(up, abs=0.1)
    assert found["overshoot_small_pct"] == max(up, down)
    assert found["settle_up_us"] != pytest.approx(found["settle_down_us"], rel=0.05)
    assert found["settle_small_us"] == max(found["settle_up_us"], found["settle_down_us"])


def test_small_step_that_rings_past_its_window_prints_no_settling(tmp_path):
    # At zeta 0.3 the loop closes at 59.9 kHz and its ring decays with a time constant of
    # 1 / (0.3 x 2 pi x 59.9 kHz) = 8.9 us, so 29 us after the edge the ring still reaches 3.8% of
    # the step, and the last 3 us of each window lie outside the 1% band.
    found = run_bench(tmp_path, "smallstep.sp", toy(rout_for_damping(0.3)))
    assert found["overshoot_up_pct"] == pytest.approx(overshoot_pct(0.3), abs=1.0)
    for name in ("settle_up_us", "settle_down_us", "settle_small_us", "overshoot_small_pct"):
        assert name not in found


def test_small_step_of_an_output_at_a_rail_prints_no_row_figure(tmp_path):
    found = run_bench(tmp_path, "smallstep.sp", case("toy_ota.sp", **(OTA | {"selfstart": 0})))
    assert found["before_up_v"] == pytest.approx(0.0, abs=1e-3)
    for name in ("settle_small_us", "overshoot_small_pct"):
        assert name not in found


def test_small_step_without_a_cell_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, "smallstep.sp", [])


# ----------------------------------------------------------------------
# Op-amp schematic at tt
# ----------------------------------------------------------------------

def schematic_header(name="sky130"):
    kit = kits.get(name)
    return [*kit.model_lines("tt"), ".temp 27", f".include {kits.ROOT / 'cells' / f'opamp_{name}.spice'}"]


def bench_values(name):
    """Bench parameters at tt from the kit's design file."""
    design = size.load(kits.ROOT / "designs" / f"opamp_{name}.toml")
    return f"vdd={kits.get(name).corner('tt').vdd:g} vcm={design['vcm']:g} iref={design['iref']:g}"


SCHEMATIC = {name: bench_values(name) for name in ("sky130", "sg13g2")}


def starts(name="sky130"):
    """The nodesets of the kit's bench parameters, from which every bench of check-design and sign-off starts."""
    return size.read_nodesets(kits.ROOT / "benches" / f"kit_{name}.sp")


@pytest.mark.parametrize("name", sorted(SCHEMATIC))
def test_open_loop_and_loop_crossings_agree_on_the_schematic(tmp_path, name):
    # The ac bench drives half on inp and half at inn, so no common mode rides on the drive.
    ac = run_bench(tmp_path, "ac.sp", starts(name), schematic_header(name), SCHEMATIC[name], name)
    loop = run_bench(tmp_path, "loop.sp", starts(name), schematic_header(name), SCHEMATIC[name], name)
    print(f"\n{name}: ac {ac['ugb_khz']:.1f} kHz, loop {loop['ugb_khz']:.1f} kHz")
    assert ac["ugb_khz"] == pytest.approx(loop["ugb_khz"], rel=0.10)


def test_offset_and_supply_current_signs(tmp_path):
    offset = run_bench(tmp_path, "offset.sp", starts(), header=schematic_header())
    assert offset["vos_abs_mv"] == pytest.approx(abs(offset["vos_mv"]))
    current = run_bench(tmp_path, "op.sp", starts(), header=schematic_header())
    assert 5 < current["idd_ua"] < 20
