# ----------------------------------------------------------------------
# test_tables.py     Lookups in the IC tables and their errors
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from paperpad import characterise, kits, tables

SKY130 = kits.get("sky130")
NFET = SKY130.nmos
PFET = SKY130.pmos


@pytest.fixture(scope="module")
def sky130():
    return tables.load(SKY130)


def condition(length=1.0, finger=2.0, vds=0.9, vsb=0.0, device=NFET, corner="tt"):
    return tables.Condition(device, corner, length, finger, vds, vsb)


def block(loaded, key):
    return loaded.groups[key]


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def test_both_kits_load_with_every_corner_and_device():
    for name in ("sky130", "sg13g2"):
        kit = kits.get(name)
        loaded = tables.load(kit)
        assert set(loaded.summary["corner"]) == set(characterise.CORNERS)
        assert set(loaded.summary["device"]) == {device.model for device in kit.devices}
        for device in kit.devices:
            rows = loaded.table[loaded.table["device"] == device.model]
            assert sorted(set(rows["l_um"])) == characterise.LENGTHS[device.model]
    assert {device.model for device in kits.get("sg13g2").devices} == {
        "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


def test_committed_tables_are_one_generated_file_a_device_under_three_megabytes():
    for name in ("sky130", "sg13g2"):
        kit = kits.get(name)
        for path in characterise.table_paths(kit) + [characterise.summary_path(kit)]:
            assert path.stat().st_size < 3e6
            assert "generated" in path.read_text().splitlines()[0]
        for path in characterise.table_paths(kit):
            devices = set(tables.read(path, ["device"], "").loc[:, "device"])
            assert devices == {path.stem.removeprefix("ic_")}


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_every_grid_vsb_is_read_at_every_finger_width_and_corner(name):
    kit = kits.get(name)
    loaded = tables.load(kit)
    for device in kit.devices:
        for corner in characterise.CORNERS:
            half = round(kit.corner(corner).vdd / 2, 4)
            for finger in [kit.min_width] + characterise.UNIT_FINGERS:
                for vsb in characterise.BODY_BIAS[name]:
                    there = tables.Condition(device.model, corner, 1.0, finger, half, vsb)
                    swept = block(loaded, (device.model, corner, 1.0, finger, half, vsb))
                    found = loaded.at_ic(there, 1.0)["vgs"]
                    assert found == pytest.approx(float(np.interp(0.0, np.log(swept["ic"]), swept["vgs"])), abs=1e-9)


def test_missing_table_fails_and_names_the_command(tmp_path):
    with pytest.raises(tables.TableError, match=r"missing; run `paperpad characterise --kit sky130`"):
        tables.load(SKY130, tmp_path / "ic_table.csv")


def test_garbled_table_fails_and_names_the_row(cases):
    with pytest.raises(tables.TableError, match=r"row 3 has no number in column vgs \('O.2235'\)"):
        tables.load(SKY130, cases / "ic_table_garbled.csv")


def test_table_without_a_column_fails(tmp_path):
    path = tmp_path / "ic_table.csv"
    path.write_text(",".join(column for column in characterise.TABLE_COLUMNS if column != "gm_id") + "\n")
    with pytest.raises(tables.TableError, match="columns gm_id are missing"):
        tables.load(SKY130, path)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "ic_table.csv"
    path.write_text(",".join(characterise.TABLE_COLUMNS) + "\n")
    with pytest.raises(tables.TableError, match="holds no rows"):
        tables.load(SKY130, path)


def test_unreadable_table_fails(tmp_path):
    path = tmp_path / "ic_table.csv"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(tables.TableError, match="can't read|missing"):
        tables.load(SKY130, path)


def test_wrong_kit_fails():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        tables.load(kits.get("nokit"))


# ----------------------------------------------------------------------
# Axes
# ----------------------------------------------------------------------

def test_swept_point_reads_the_table_row(sky130):
    rows = block(sky130, (NFET, "tt", 1.0, 2.0, 0.9, 0.0))
    row = rows.iloc[30]
    found = sky130.at_ic(condition(), float(row["ic"]))
    assert found["vgs"] == pytest.approx(row["vgs"], abs=1e-9)
    assert found["gm_id"] == pytest.approx(row["gm_id"], rel=1e-9)
    assert found["i0_a"] == pytest.approx(row["i0_a"], rel=1e-9)


def test_length_between_swept_values_is_blended_in_log_length(sky130):
    weights = sky130.weights(condition(length=5.0))
    lengths = {key[2]: weight for key, weight in weights}
    assert set(lengths) == {4.0, 8.0}
    assert lengths[8.0] == pytest.approx(math.log(5 / 4) / math.log(2))
    # The nearer neighbour weighs more, from either side.
    assert {key[2]: weight for key, weight in sky130.weights(condition(length=7.0))}[8.0] > 0.5
    assert {key[2]: weight for key, weight in sky130.weights(condition(length=4.5))}[4.0] > 0.5


@pytest.mark.parametrize("length, text", [(0.14, "L 0.14 um is under the 0.15 um minimum of sky130_fd_pr__nfet_01v8"),
                                          (16.5, "L 16.5 um lies outside the swept 0.15 to 16 um")])
def test_length_just_outside_the_sweep_fails(sky130, length, text):
    with pytest.raises(tables.TableError, match=text):
        sky130.at_ic(condition(length=length), 1.0)


def test_finger_width_off_the_sweep_fails(sky130):
    with pytest.raises(tables.TableError, match=r"finger width 1.5 um is not a swept value \(0.42, 1, 2 um\)"):
        sky130.at_ic(condition(finger=1.5), 1.0)


def test_vds_between_swept_values_is_linear(sky130):
    weights = dict(sky130.weights(condition(vds=0.375)))
    assert weights[(NFET, "tt", 1.0, 2.0, 0.2, 0.0)] == pytest.approx(0.75)
    assert weights[(NFET, "tt", 1.0, 2.0, 0.9, 0.0)] == pytest.approx(0.25)
    weights = dict(sky130.weights(condition(vds=1.35)))
    assert weights[(NFET, "tt", 1.0, 2.0, 0.9, 0.0)] == pytest.approx(0.5)
    assert weights[(NFET, "tt", 1.0, 2.0, 1.8, 0.0)] == pytest.approx(0.5)


@pytest.mark.parametrize("vds, text", [(0.19, "VDS 0.19 V lies outside the swept 0.2 to 1.8 V at tt"),
                                       (1.81, "VDS 1.81 V lies outside the swept 0.2 to 1.8 V at tt")])
def test_vds_just_outside_the_sweep_fails(sky130, vds, text):
    with pytest.raises(tables.TableError, match=text):
        sky130.at_ic(condition(vds=vds), 1.0)


def test_body_share_follows_the_square_root_law():
    # (sqrt(0.8 + 0.1) - sqrt(0.8)) / (sqrt(0.8 + 0.9) - sqrt(0.8)) = 0.05425 / 0.40941
    assert tables.body_share(0.1, 0.0, 0.9) == pytest.approx(0.1325, abs=2e-4)
    # (sqrt(1.1) - sqrt(1.0)) / (sqrt(1.25) - sqrt(1.0)) = 0.04881 / 0.11803
    assert tables.body_share(0.3, 0.2, 0.45) == pytest.approx(0.4135, abs=2e-4)
    assert tables.body_share(0.0, 0.0, 0.9) == 0.0
    assert tables.body_share(0.9, 0.45, 0.9) == pytest.approx(1.0)


def test_vsb_between_grid_values_blends_its_two_neighbours(sky130):
    flat = sky130.at_ic(condition(), 1.0)["vgs"]
    low = sky130.at_ic(condition(vsb=0.2), 1.0)["vgs"]
    high = sky130.at_ic(condition(vsb=0.45), 1.0)["vgs"]
    full = sky130.at_ic(condition(vsb=0.9), 1.0)["vgs"]
    between = sky130.at_ic(condition(vsb=0.3), 1.0)["vgs"]
    assert flat < low < between < high < full
    assert full > flat + 0.05
    assert between == pytest.approx(low + tables.body_share(0.3, 0.2, 0.45) * (high - low), abs=1e-9)
    weights = {key: weight for key, weight in sky130.weights(condition(vsb=0.3)) if abs(weight) > 1e-12}
    assert set(weights) == {(NFET, "tt", 1.0, 2.0, 0.9, 0.2), (NFET, "tt", 1.0, 2.0, 0.9, 0.45)}


def test_vsb_shift_is_added_at_another_vds(sky130):
    # Body bias is swept at half the supply; at VDS 0.2 V the shift from there is added.
    weights = dict(sky130.weights(condition(vds=0.2, vsb=0.1)))
    share = tables.body_share(0.1, 0.0, 0.2)
    assert weights[(NFET, "tt", 1.0, 2.0, 0.2, 0.0)] == pytest.approx(1.0)
    assert weights[(NFET, "tt", 1.0, 2.0, 0.9, 0.2)] == pytest.approx(share)
    assert weights[(NFET, "tt", 1.0, 2.0, 0.9, 0.0)] == pytest.approx(-share)
    assert sum(weights.values()) == pytest.approx(1.0)


@pytest.mark.parametrize("vsb, text", [(0.91, "VSB 0.91 V lies outside the swept 0 to 0.9 V"),
                                       (-0.01, "VSB -0.01 V lies outside")])
def test_vsb_just_outside_the_sweep_fails(sky130, vsb, text):
    with pytest.raises(tables.TableError, match=text):
        sky130.at_ic(condition(vsb=vsb), 1.0)


def test_minimum_width_is_read_under_body_bias_at_every_corner(sky130):
    for corner in characterise.CORNERS:
        flat = sky130.at_ic(condition(finger=0.42, corner=corner, vds=0.81 if corner != "tt" else 0.9), 1.0)
        biased = sky130.at_ic(condition(finger=0.42, corner=corner, vds=0.81 if corner != "tt" else 0.9, vsb=0.3), 1.0)
        assert biased["vgs"] > flat["vgs"] + 0.02


def test_finger_width_without_body_bias_rows_fails(sky130):
    flat = sky130.table[sky130.table["vsb"] == 0]
    loaded = tables.Tables(SKY130, flat, sky130.summary[sky130.summary["vsb"] == 0])
    with pytest.raises(tables.TableError, match="0.42 um is swept at VSB 0 only"):
        loaded.at_ic(condition(finger=0.42, vsb=0.3), 1.0)


def test_thick_oxide_length_under_the_model_minimum_fails():
    loaded = tables.load(kits.get("sg13g2"))
    for model, shortest in (("sg13_hv_nmos", 0.45), ("sg13_hv_pmos", 0.4)):
        assert loaded.at_ic(tables.Condition(model, "tt", shortest, 2.0, 0.6, 0.0), 1.0)["vgs"] > 0
        with pytest.raises(tables.TableError, match=f"L {shortest - 0.01:g} um is under the {shortest:g} um minimum of {model}"):
            loaded.at_ic(tables.Condition(model, "tt", shortest - 0.01, 2.0, 0.6, 0.0), 1.0)
    with pytest.raises(tables.TableError, match="L 8.5 um lies outside the swept 0.45 to 8 um"):
        loaded.at_ic(tables.Condition("sg13_hv_nmos", "tt", 8.5, 2.0, 0.6, 0.0), 1.0)


def test_thin_and_thick_oxide_are_read_side_by_side():
    # At equal L and IC the thick oxide needs the larger VGS and matches worse.
    loaded = tables.load(kits.get("sg13g2"))
    for thin, thick in (("sg13_lv_nmos", "sg13_hv_nmos"), ("sg13_lv_pmos", "sg13_hv_pmos")):
        low = loaded.at_ic(tables.Condition(thin, "tt", 1.0, 2.0, 0.6, 0.15), 1.0)["vgs"]
        high = loaded.at_ic(tables.Condition(thick, "tt", 1.0, 2.0, 0.6, 0.15), 1.0)["vgs"]
        assert high > low + 0.2
        rows = loaded.summary[(loaded.summary["l_um"] == 1) & (loaded.summary["corner"] == "tt")]
        assert rows[rows["device"] == thick]["avt_mv_um"].min() > rows[rows["device"] == thin]["avt_mv_um"].max()


def test_unknown_device_and_corner_fail(sky130):
    with pytest.raises(tables.TableError, match="device nokit_nfet is not in the sky130 tables"):
        sky130.at_ic(condition(device="nokit_nfet"), 1.0)
    with pytest.raises(tables.TableError, match="corner ss_hot is not tabled"):
        sky130.at_ic(condition(corner="ss_hot"), 1.0)


def test_ic_and_vgs_outside_the_table_fail(sky130):
    with pytest.raises(tables.TableError, match="IC 200 lies outside the tabled"):
        sky130.at_ic(condition(), 200.0)
    with pytest.raises(tables.TableError, match="VGS 2.5 V lies outside the tabled"):
        sky130.at_vgs(condition(), 2.0, 2.5)


# ----------------------------------------------------------------------
# Wide finger
# ----------------------------------------------------------------------

WIDE = [("sky130", "sky130_fd_pr__nfet_01v8", 0.15), ("sg13g2", "sg13_hv_pmos", 0.4)]


@pytest.mark.parametrize("name, model, length", WIDE)
def test_wide_finger_is_read_at_the_driver_length_only(name, model, length):
    kit = kits.get(name)
    loaded = tables.load(kit)
    half = round(kit.corner("tt").vdd / 2, 4)
    for corner in characterise.CORNERS:
        vds = round(kit.corner(corner).vdd / 2, 4)
        for vsb in [0.0] + characterise.BODY_BIAS[name]:
            assert (model, corner, length, 10.0, vds, vsb) in loaded.groups
    assert loaded.at_ic(tables.Condition(model, "tt", length, 10.0, half, 0.1), 3.0)["vgs"] > 0
    longer = min(known for known in characterise.LENGTHS[model] if known > length)
    between = round(length * 1.05, 4)
    for there in (between, longer):
        with pytest.raises(tables.TableError, match=rf"finger width 10 um is not a swept value \({kit.min_width:g}, 1, 2 um\)"):
            loaded.at_ic(tables.Condition(model, "tt", there, 10.0, half, 0.0), 1.0)


def test_gate_capacitance_of_the_wide_finger_against_the_unit_finger(capsys):
    # A figure for the characterisation report, printed and held to no bound.
    with capsys.disabled():
        print("\nCgg / (W L) at IC 1, tt, VDS of half the supply, VSB 0")
        for name, model, length in WIDE:
            kit = kits.get(name)
            loaded = tables.load(kit)
            half = round(kit.corner("tt").vdd / 2, 4)
            found = {finger: loaded.at_ic(tables.Condition(model, "tt", length, finger, half, 0.0), 1.0)["cgg_ff_um2"]
                     for finger in (2.0, 10.0)}
            print(f"{model:26s}L {length:<4g} um  W 2 um {found[2.0]:7.3f} fF/um2  W 10 um {found[10.0]:7.3f} fF/um2  "
                  f"ratio {found[10.0] / found[2.0]:.3f}")
            assert all(math.isfinite(value) and value > 0 for value in found.values())


# ----------------------------------------------------------------------
# Bias points
# ----------------------------------------------------------------------

def test_width_is_current_times_length_over_i0_ic(sky130):
    i0 = sky130.i0(condition(length=16.0))
    assert sky130.width(condition(length=16.0), 8.5e-9, 0.016) == pytest.approx(8.5e-9 * 16 / (i0 * 0.016))
    with pytest.raises(tables.TableError, match="must both be positive"):
        sky130.width(condition(), 0.0, 1.0)
    with pytest.raises(tables.TableError, match="must both be positive"):
        sky130.width(condition(), 1e-6, -1.0)


def test_current_and_gate_voltage_lookups_agree(sky130):
    there = condition(length=2.0, vds=0.6, vsb=0.2, device=PFET)
    found = sky130.at_vgs(there, 6.0, 1.05)
    back = sky130.at_current(there, 6.0, found["id"])
    assert back["vgs"] == pytest.approx(1.05, abs=1e-6)
    assert back["gm"] == pytest.approx(found["gm"], rel=0.01)
    assert found["id"] == pytest.approx(found["ic"] * sky130.i0(there) * 6.0 / 2.0, rel=1e-6)


def test_current_grows_with_gate_voltage_and_width(sky130):
    low = sky130.at_vgs(condition(), 2.0, 0.5)
    high = sky130.at_vgs(condition(), 2.0, 0.7)
    wide = sky130.at_vgs(condition(), 4.0, 0.5)
    assert high["id"] > 10 * low["id"]
    assert wide["id"] == pytest.approx(2 * low["id"], rel=1e-9)


# ----------------------------------------------------------------------
# Prediction rows
# ----------------------------------------------------------------------

def row(label, error):
    return (label, "tt", "id", 1.0, 1.0, error, "")


@pytest.mark.parametrize("order", [(0.02, 0.09), (0.09, 0.02)])
def test_worst_error_comes_first_in_either_order(order):
    rows = tables.worst_first([row("a", order[0]), row("b", order[1])])
    assert [entry[5] for entry in rows] == [0.09, 0.02]


def test_undecided_error_comes_first_and_fails():
    rows = tables.worst_first([row("a", 0.5), row("b", math.nan), row("c", math.inf)])
    assert math.isnan(rows[0][5])
    assert len(tables.failures(rows)) == 3


def test_error_just_past_the_limit_fails():
    assert tables.failures([row("a", 0.1499)]) == []
    assert len(tables.failures([row("a", 0.1501)])) == 1


def test_point_file_errors(tmp_path, cases):
    with pytest.raises(tables.TableError, match="point file is missing"):
        tables.read_points(tmp_path / "none.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text("# nothing\n")
    with pytest.raises(tables.TableError, match="holds no"):
        tables.read_points(empty)
    broken = tmp_path / "broken.toml"
    broken.write_text((cases / "prediction_points_sky130.toml").read_text().replace("vgs      = 0.614\n", "", 1))
    with pytest.raises(tables.TableError, match="point weak: KeyError"):
        tables.read_points(broken)


def test_bias_levels_follow_the_corner_supply():
    point = tables.Point("p", "n", 1.0, 2.0, 1, "half", "supply", 0.5)
    assert point.bias(SKY130.corner("tt")) == (0.9, 1.8)
    assert point.bias(SKY130.corner("ff_cold")) == (0.99, 1.98)
    with pytest.raises(tables.TableError, match="bias level 'middle'"):
        tables.level("middle", 1.8)
