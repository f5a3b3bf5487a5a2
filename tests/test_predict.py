# ----------------------------------------------------------------------
# test_predict.py     IC tables against ngspice operating points
# ----------------------------------------------------------------------
# Only the points below are simulated here; the full sweep of
# `paperpad characterise` is never rerun by the tests.

import math
import re

import pytest

from paperpad import characterise, kits, spice, tables

# point set: kit, the devices it holds, whether it holds the wide finger
SETS = {
    "sky130":    ("sky130", {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}, True),
    "sg13g2":    ("sg13g2", {"sg13_lv_nmos", "sg13_lv_pmos"},                      False),
    "sg13g2_hv": ("sg13g2", {"sg13_hv_nmos", "sg13_hv_pmos"},                      True),
}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """ngspice ID and gm of each set's prediction points at tt, ss_cold and ff_hot."""
    found = {}
    for name, (kit_name, *_) in SETS.items():
        kit = kits.get(kit_name)
        points = tables.read_points(kits.ROOT / "tests" / "cases" / f"prediction_points_{name}.toml")
        build = tmp_path_factory.mktemp(f"predict_{name}")
        found[name] = (points, tables.simulate_points(kit, points, build, characterise.CORNERS))
    return found


# ----------------------------------------------------------------------
# Acceptance
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", SETS)
def test_tables_predict_id_and_gm_within_15_percent(name, simulated, capsys):
    kit_name, devices, wide = SETS[name]
    kit = kits.get(kit_name)
    points, values = simulated[name]
    assert [point.label for point in points] == ["weak", "moderate", "strong"] + (["wide"] if wide else [])
    unequal = points[:3]
    assert {point.device for point in points} == devices
    assert len({point.length for point in unequal}) == 3 and len({point.finger for point in unequal}) == 3
    assert len({point.vds for point in unequal}) == 3
    if name == "sg13g2_hv":
        assert len({point.vsb for point in unequal}) == 3
    if wide:
        assert points[3].finger == characterise.WIDE_FINGER
        assert points[3].length in characterise.WIDE_LENGTHS[points[3].device]
    rows = tables.compare(tables.load(kit), points, values, characterise.CORNERS)
    with capsys.disabled():
        print(f"\n{name} prediction errors, the worst first")
        print(tables.format_errors(rows))
    assert len(rows) == 2 * len(points) * len(characterise.CORNERS)
    inversions = {row[0]: float(row[6].split()[1]) for row in rows if row[1] == "tt"}
    assert inversions["weak"] < 0.1 and 0.3 < inversions["moderate"] < 3 and inversions["strong"] > 10
    if wide:
        assert 1 < inversions["wide"] < 10
    assert tables.failures(rows) == []


@pytest.mark.parametrize("name", SETS)
def test_check_fails_on_exchanged_corners(name, simulated, cases):
    kit = kits.get(SETS[name][0])
    points, values = simulated[name]
    loaded = tables.load(kit, cases / f"{name}_corners_swapped_table.csv", cases / f"{name}_corners_swapped_summary.csv")
    rows = tables.compare(loaded, points, values, characterise.CORNERS)
    print(f"\n{name} with ss_cold and ff_hot exchanged, the worst first")
    print(tables.format_errors(rows))
    failed = tables.failures(rows)
    assert {row[1] for row in failed} == {"ss_cold", "ff_hot"}
    assert all(row[2] in ("id", "gm") for row in failed)


@pytest.mark.parametrize("name", SETS)
def test_check_fails_on_exchanged_n_and_ic(name, cases):
    # IC then holds n, the same in every row, and the block no longer reads as a curve.
    with pytest.raises(tables.TableError, match="ic does not rise through the block of"):
        tables.load(kits.get(SETS[name][0]), cases / f"{name}_n_ic_swapped_table.csv",
                    cases / f"{name}_n_ic_swapped_summary.csv")


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_points_between_the_swept_values_within_15_percent(name, tmp_path, capsys):
    kit = kits.get(name)
    points = tables.read_points(kits.ROOT / "tests" / "cases" / f"offgrid_points_{name}.toml")
    rows = tables.prediction_errors(tables.load(kit), points, tmp_path)
    with capsys.disabled():
        print(f"\n{name} points between the swept values, the worst first")
        print(tables.format_errors(rows))
    assert tables.failures(rows) == []


# ----------------------------------------------------------------------
# I0 against the model card
# ----------------------------------------------------------------------

def test_i0_against_the_model_card(tmp_path):
    # I0 = 2 n u0 Cox UT^2 with Cox = epsrox e0 / toxe, from the BSIM4 bin that ngspice
    # picks for W 2 um, L 16 um. u0 is the low-field mobility, above the effective one of
    # weak and moderate inversion, and the fit lands about 1.4 times over the card; the
    # bounds 0.8 to 2 take that and fail on a table twice or half its I0.
    kit = kits.get("sky130")
    deck = "\n".join([
        "* model card of the nfet at W 2 um, L 16 um", *kit.model_lines("tt"),
        "vd d 0 0.9", "vg g 0 0.9",
        kit.instance("x1", "d", "g", "0", "0", "n", 2.0, 16.0),
        ".control", "op", f"showmod m.x1.m{kit.nmos} : u0 toxe epsrox", ".endc", ".end", ""])
    text = spice.run(kit, deck, tmp_path, "card")
    card = {name: float(value) for name, value in re.findall(r"^\s*(u0|toxe|epsrox)\s+(\S+)\s*$", text, re.M)}
    assert set(card) == {"u0", "toxe", "epsrox"}
    loaded = tables.load(kit)
    condition = tables.Condition(kit.nmos, "tt", 16.0, 2.0, 0.9, 0.0)
    cox = card["epsrox"] * 8.854e-12 / card["toxe"]
    hand = 2 * loaded.n(condition) * card["u0"] * cox * kits.thermal_voltage(27) ** 2
    ratio = loaded.i0(condition) / hand
    print(f"\nI0 table {loaded.i0(condition):.4g} A, card {hand:.4g} A, ratio {ratio:.3f}")
    assert 0.8 < ratio < 2.0


def test_thick_oxide_i0_against_the_model_card(tmp_path):
    # The same product for sg13_hv_nmos at W 2 um, L 1 um, with u0, toxo and epsroxo of its
    # PSP card. The card's Coulomb-scattering term (cso) lowers the mobility in weak
    # inversion under u0, and the fit lands near half the card; the bounds are that
    # ratio times and over the root of 2, which fail on a table twice or half its I0.
    kit = kits.get("sg13g2")
    model = "sg13_hv_nmos"
    deck = "\n".join([
        "* model card of sg13_hv_nmos at W 2 um, L 1 um", *kit.model_lines("tt", models=(model,)),
        "vd d 0 0.6", "vg g 0 0.6",
        kit.instance("x1", "d", "g", "0", "0", model, 2.0, 1.0),
        ".control", "op", f"showmod n.x1.n{model} : uo toxo epsroxo", ".endc", ".end", ""])
    text = spice.run(kit, deck, tmp_path, "card")
    card = {name: float(value) for name, value in re.findall(r"^\s*(uo|toxo|epsroxo)\s+(\S+)\s*$", text, re.M)}
    assert set(card) == {"uo", "toxo", "epsroxo"}
    loaded = tables.load(kit)
    condition = tables.Condition(model, "tt", 1.0, 2.0, 0.6, 0.0)
    cox = card["epsroxo"] * 8.854e-12 / card["toxo"]
    hand = 2 * loaded.n(condition) * card["uo"] * cox * kits.thermal_voltage(27) ** 2
    ratio = loaded.i0(condition) / hand
    print(f"\nI0 table {loaded.i0(condition):.4g} A, card {hand:.4g} A, ratio {ratio:.3f}")
    assert 0.36 < ratio < 0.72


# ----------------------------------------------------------------------
# SG13G2 mirror
# ----------------------------------------------------------------------

MIRROR_FINGERS = 8
MIRROR_CURRENT = 1e-6


def mirror_deck(kit, corner):
    vds = round(corner.vdd / 2, 4)
    lines = ["* unit-finger diode and an eight-finger mirror", *kit.model_lines(corner.process),
             f".option temp={corner.temp}", f"iref 0 g {MIRROR_CURRENT}", f"vd d 0 {vds}",
             kit.instance("xdiode", "g", "g", "0", "0", "n", 2.0, 1.0)]
    lines += [kit.instance(f"xm{index}", "d", "g", "0", "0", "n", 2.0, 1.0) for index in range(1, MIRROR_FINGERS + 1)]
    lines += [".control", "op", "let vgate = v(g)", "let iout = -i(vd)", "print vgate iout", ".endc", ".end", ""]
    return "\n".join(lines)


def predicted_mirror(loaded, kit, corner):
    """The diode's VGS from the tables (its VDS is its VGS), then the mirror's current."""
    vgs = 0.5
    for _ in range(20):
        diode = tables.Condition(kit.nmos, corner.name, 1.0, 2.0, max(vgs, characterise.LOW_VDS), 0.0)
        vgs = loaded.at_current(diode, 2.0, MIRROR_CURRENT)["vgs"]
    mirror = tables.Condition(kit.nmos, corner.name, 1.0, 2.0, round(corner.vdd / 2, 4), 0.0)
    return vgs, loaded.at_vgs(mirror, 2.0 * MIRROR_FINGERS, vgs)["id"]


@pytest.mark.parametrize("corner_name", characterise.CORNERS)
def test_sg13g2_mirror_ratio_predicted_and_simulated(corner_name, tmp_path):
    kit = kits.get("sg13g2")
    corner = kit.corner(corner_name)
    found = spice.values(spice.run(kit, mirror_deck(kit, corner), tmp_path, "mirror"))
    gate, current = spice.need(found, ["vgate", "iout"], f"sg13g2 mirror at {corner_name}")
    vgs, predicted = predicted_mirror(tables.load(kit), kit, corner)
    print(f"\n{corner_name}: diode VGS {vgs:.4f} V table, {gate:.4f} V ngspice; ratio "
          f"{predicted / MIRROR_CURRENT:.3f} table, {current / MIRROR_CURRENT:.3f} ngspice")
    assert vgs == pytest.approx(gate, abs=0.005)
    assert predicted / current == pytest.approx(1.0, abs=0.03)
    assert not math.isclose(current / MIRROR_CURRENT, MIRROR_FINGERS, rel_tol=1e-3)
