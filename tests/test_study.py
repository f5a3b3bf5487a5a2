# ----------------------------------------------------------------------
# test_study.py     First-stage current study
# ----------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import pytest

from paperpad import kits, netlist, size, spice, study, tables

DESIGN = kits.ROOT / "designs" / "opamp_sg13g2.toml"


def test_scaling_sets_each_side_and_twice_the_tail_and_keeps_every_ic():
    design = size.load(DESIGN)
    found = study.scaled(design["intents"], design["form"], 50e-9)
    sides, tail = study.FIRST_STAGE[design["form"]]
    for name in sides:
        assert found[name].current == pytest.approx(50e-9)
    assert found[tail].current == pytest.approx(100e-9)
    for name, intent in design["intents"].items():
        assert found[name].ic == intent.ic
        if name not in (*sides, tail):
            assert found[name] == intent


@pytest.mark.parametrize("current", [0, -1e-9, float("nan"), "50"])
def test_garbled_current_fails(current):
    design = size.load(DESIGN)
    with pytest.raises(study.StudyError):
        study.scaled(design["intents"], design["form"], current)


def test_unknown_form_and_missing_device_fail():
    design = size.load(DESIGN)
    with pytest.raises(study.StudyError, match="form"):
        study.scaled(design["intents"], "nokit-input", 10e-9)
    intents = dict(design["intents"])
    del intents["MN5"]
    with pytest.raises(study.StudyError, match="MN5"):
        study.scaled(intents, design["form"], 10e-9)


@pytest.mark.parametrize("text", ["8.5,25", "8.5,x,50", "8.5,-25,50", ""])
def test_fewer_than_three_or_garbled_currents_fail(text):
    with pytest.raises(study.StudyError):
        study.parse_currents(text)


def test_currents_are_read_in_order():
    assert study.parse_currents("100, 8.5,25") == [100.0, 8.5, 25.0]


def test_missing_corner_fails():
    with pytest.raises(study.StudyError, match="nokit_hot"):
        study.corners_of(kits.get("sg13g2"), ("tt", "nokit_hot"))


# ----------------------------------------------------------------------
# Points: load axis and driver ratio
# ----------------------------------------------------------------------

def test_raised_load_scales_both_devices_and_keeps_the_lengths():
    design = size.load(DESIGN)
    *_, lower, upper = study.FIRST_STAGE[design["form"]][0]
    intents = design["intents"]
    found = study.raised_load(intents, design["form"], 8.0)
    for name in (lower, upper):
        assert found[name].ic == pytest.approx(8 * intents[name].ic)
        assert found[name].length == intents[name].length
    for name in intents:
        if name not in (lower, upper):
            assert found[name] == intents[name]
    for factor in (0, -2.0, float("nan"), "8"):
        with pytest.raises(study.StudyError):
            study.raised_load(intents, design["form"], factor)


def test_input_ic_moves_the_lower_device_and_keeps_the_ratio():
    design = size.load(DESIGN)
    lower, upper = study.FIRST_STAGE[design["form"]][0][:2]
    intents = design["intents"]
    found = study.with_input_ic(intents, design["form"], 0.05)
    assert found[lower].ic == pytest.approx(0.05)
    assert found[lower].ic / found[upper].ic == pytest.approx(intents[lower].ic / intents[upper].ic)
    assert found[lower].ic / found[upper].ic == pytest.approx(10.0)
    for name in intents:
        if name not in (lower, upper):
            assert found[name] == intents[name]
    with pytest.raises(study.StudyError):
        study.with_input_ic(intents, design["form"], 0.0)


def test_point_names_give_each_axis():
    assert study.Point(55).name == "55nA"
    assert study.Point(55, 0.05).name == "55nA_in0.05"
    assert study.Point(150, load_factor=16.0).name == "150nA_load16x"
    assert study.Point(75, 0.1, follower_na=9100.0).name == "75nA_in0.1_follower9.1uA"


def test_round_points_of_each_kit():
    points, void = study.round_points("sg13g2", [55.0, 75.0, 100.0], {})
    assert [point.name for point in points] == ["55nA_in0.05", "55nA_in0.1", "75nA_in0.05", "75nA_in0.1",
                                                "100nA_in0.05", "100nA_in0.1"]
    assert void == {}
    loads = {50.0: (16.0, {2.0: None, 4.0: None, 8.0: None, 16.0: None, 32.0: "tt: A1 49.9 dB is under 50 dB"})}
    points, void = study.round_points("sky130", [50.0, 100.0], loads)
    assert [point.name for point in points] == ["50nA", "50nA_load16x", "100nA", "100nA_load16x"]
    assert void == {}
    points, void = study.round_points("sky130", [50.0, 100.0], {50.0: (None, {2.0: "ss_cold: the window misses VCM"})})
    assert [point.name for point in points] == ["50nA", "100nA"]
    assert list(void) == [study.Point(50.0, None, 2.0), study.Point(100.0, None, 2.0)]
    assert "window" in void[study.Point(100.0, None, 2.0)]


def test_highest_load_stops_at_the_first_miss_in_any_order():
    keeps = {2.0: None, 4.0: None, 8.0: "tt: A1 49.9 dB is under 50 dB", 16.0: None}
    assert study.highest_load(keeps) == 4.0
    assert study.highest_load(dict(reversed(list(keeps.items())))) == 4.0
    assert study.highest_load({4.0: None, 2.0: None}) == 4.0
    assert study.highest_load({2.0: "miss", 4.0: None}) is None
    with pytest.raises(study.StudyError):
        study.highest_load({})


def test_raised_follower_by_hand():
    # 13.9 uA at worst and 13.3 uA at tt: 1.1 uA x 13.3 / 13.9 = 1.053 uA more at tt, 1.0 uA in steps of 0.1 uA.
    design = size.load(DESIGN)
    found = study.raised_follower_na(design["intents"], design["form"], {"tt": 13.3, "ss_hot": 13.9})
    assert found == pytest.approx(8000.0 + 1000.0)
    assert found == study.raised_follower_na(design["intents"], design["form"], {"ss_hot": 13.9, "tt": 13.3})
    raised = study.with_follower(design["intents"], design["form"], found * 1e-9)
    for name in study.FOLLOWER[design["form"]]:
        assert raised[name].current == pytest.approx(9e-6)
    with pytest.raises(study.StudyError, match="no room"):
        study.raised_follower_na(design["intents"], design["form"], {"tt": 14.0, "ss_hot": 15.0})
    with pytest.raises(study.StudyError, match="tt"):
        study.raised_follower_na(design["intents"], design["form"], {"ss_hot": 13.9})


def test_driver_ratio_sets_the_upper_device_only():
    design = size.load(DESIGN)
    lower, upper = study.DRIVER[design["form"]]
    found = study.with_driver_ratio(design["intents"], design["form"], 12.0)
    assert found[upper].ic == pytest.approx(design["intents"][lower].ic / 12.0)
    assert study.driver_ratio(found, design["form"]) == pytest.approx(12.0)
    assert study.driver_ratio(design["intents"], design["form"]) == pytest.approx(6.75)
    for ratio in (0, -2.0, float("inf"), "12"):
        with pytest.raises(study.StudyError):
            study.with_driver_ratio(design["intents"], design["form"], ratio)


def test_next_ratio_scales_through_the_origin_from_one_point():
    # UGB near gm1 / C_M with C_M in proportion to the ratio: 4.5 at 150 kHz aims 4.5 x 150 / 231.75.
    assert study.next_ratio([(4.5, 150.0)], 231.75) == pytest.approx(4.5 * 150.0 / 231.75)


def test_next_ratio_solves_a_linear_inverse_ugb_from_two_points():
    # 1 / UGB = 0.0004 ratio + 0.002 gives 250 kHz at ratio 5 and 147.1 kHz at ratio 12;
    # 200 kHz needs (0.005 - 0.002) / 0.0004 = 7.5.
    def ugb(ratio):
        return 1 / (0.0004 * ratio + 0.002)
    assert study.next_ratio([(5.0, ugb(5.0)), (12.0, ugb(12.0))], 200.0) == pytest.approx(7.5)
    assert study.next_ratio([(12.0, ugb(12.0)), (5.0, ugb(5.0))], 200.0) == pytest.approx(7.5)


def test_next_ratio_stays_inside_its_range():
    assert study.next_ratio([(2.0, 100.0)], 1000.0) == study.RATIO_RANGE[0]
    assert study.next_ratio([(3000.0, 1000.0)], 10.0) == study.RATIO_RANGE[1]


@pytest.mark.parametrize("tried", [[], [(0.0, 100.0)], [(4.5, float("nan"))], [(4.5, -1.0)]])
def test_next_ratio_of_garbled_points_fails(tried):
    with pytest.raises(study.StudyError):
        study.next_ratio(tried, 225.0)


# ----------------------------------------------------------------------
# Noise shares
# ----------------------------------------------------------------------

MODELS = ["sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_pmos"]


def test_noise_vector_names_give_the_device_and_source():
    assert study.device_of("onoise_n.xdut.xmn1_1.nsg13_hv_nmos", MODELS) == ("MN1", "")
    assert study.device_of("onoise_n.xdut.xmn11_2.nsg13_hv_nmos_flicker", MODELS) == ("MN11", "flicker")
    assert study.device_of("onoise_n.xdut.xmn5c.nsg13_hv_nmos_idid", MODELS) == ("MN5", "idid")
    sky130 = ["sky130_fd_pr__pfet_01v8"]
    assert study.device_of("onoise.m.xdut.xmp2.msky130_fd_pr__pfet_01v8.1overf", sky130) == ("MP2", "1overf")
    assert study.device_of("onoise.m.xdut.xmp2_3.msky130_fd_pr__pfet_01v8", sky130) == ("MP2", "")
    for name in ("onoise_spectrum", "inoise_spectrum", "onoise_r.xdut.r1", "onoise_n.xdut.xmn1_1.nnokit_nmos"):
        assert study.device_of(name, MODELS) is None


def noise_columns(pair=(3.0, 1.0), load=(2.0, 0.5), rest=1.0):
    """Output-noise densities of a made-up plot, at three frequencies, the third one read.

    Each device gives (total, flicker) in uV/rtHz; the flicker part comes twice, once as 0,
    as the SG13G2 models print it."""
    parts = {"MN1": pair, "MN3": pair, "MP1": load, "MP3": load, "MP6": (rest, 0.0)}
    models = {"MN": "nsg13_hv_nmos", "MP": "nsg13_hv_pmos"}
    columns = []
    output = 0.0
    for device, (total, flicker) in parts.items():
        base = f"onoise_n.xdut.x{device.lower()}_1.{models[device[:2]]}"
        columns += [(base, np.array([0.0, 0.0, total * 1e-6])),
                    (base + "_flicker", np.array([0.0, 0.0, flicker * 1e-6])),
                    (base + "_flicker", np.zeros(3)),
                    (base + "_idid", np.array([0.0, 0.0, math.sqrt(total ** 2 - flicker ** 2) * 1e-6]))]
        output += total ** 2
    columns += [("onoise_spectrum", np.array([0.0, 0.0, math.sqrt(output) * 1e-6])),
                ("inoise_spectrum", np.array([0.0, 0.0, 2 * math.sqrt(output) * 1e-6]))]
    return columns, output


def test_noise_shares_by_hand():
    # The pair gives 2 x 9 = 18 of 18 + 8 + 1 = 27 (uV)^2/Hz, with a flicker part of 2 x 1; the load
    # gives 2 x 4 = 8, with a flicker part of 2 x 0.25. The input noise is twice the output noise.
    columns, output = noise_columns()
    found = study.noise_shares(columns, MODELS, ["MN1", "MN3"], ["MP1", "MP3"], 2)
    assert output == pytest.approx(27.0)
    assert found["vn_nv"] == pytest.approx(2 * math.sqrt(27.0) * 1e3)
    assert found["pair_pct"] == pytest.approx(100 * 18 / 27.0)
    assert found["pair_flicker_pct"] == pytest.approx(100 * 2 / 18)
    assert found["load_pct"] == pytest.approx(100 * 8 / 27.0)
    assert found["load_flicker_pct"] == pytest.approx(100 * 0.5 / 8)


def test_noise_shares_follow_the_devices_in_both_orders():
    first = study.noise_shares(noise_columns((3.0, 1.0), (2.0, 0.5))[0], MODELS, ["MN1", "MN3"], ["MP1", "MP3"], 2)
    second = study.noise_shares(noise_columns((2.0, 0.5), (3.0, 1.0))[0], MODELS, ["MN1", "MN3"], ["MP1", "MP3"], 2)
    assert first["pair_pct"] == pytest.approx(second["load_pct"])
    assert first["load_pct"] == pytest.approx(second["pair_pct"])
    assert first["pair_pct"] > first["load_pct"]


def test_noise_plot_without_a_device_or_a_total_fails():
    columns, _ = noise_columns()
    with pytest.raises(study.StudyError, match="MN2"):
        study.noise_shares(columns, MODELS, ["MN1", "MN2"], ["MP1"], 2)
    with pytest.raises(study.StudyError, match="onoise_spectrum"):
        study.noise_shares([column for column in columns if column[0] != "onoise_spectrum"], MODELS,
                           ["MN1"], ["MP1"], 2)


def test_noise_parts_that_do_not_add_up_fail():
    # Leaving out MP6 takes 1 of 27 (uV)^2/Hz, 3.7%, from the devices' sum.
    columns, _ = noise_columns()
    kept = [column for column in columns if ".xmp6_1." not in column[0]]
    with pytest.raises(study.StudyError, match="add to"):
        study.noise_shares(kept, MODELS, ["MN1", "MN3"], ["MP1", "MP3"], 2)


def test_white_floor_by_hand():
    # 2 x 2 q ID / gm^2 at 8.5 nA and gm = 8.5 nA / (1.3 x 25.85 mV) = 252.9 nS:
    # sqrt(4 x 1.602e-19 x 8.5e-9) / 252.9e-9 = 292.0 nV/rtHz.
    gm = 8.5e-9 / (1.3 * 0.02585)
    assert study.white_floor_nv(8.5e-9, gm) == pytest.approx(292.0, rel=1e-3)


# ----------------------------------------------------------------------
# Node poles
# ----------------------------------------------------------------------

def device(gm, gds=0.0, gmb=0.0, **capacitances):
    found = {"gm": gm, "gds": gds, "gmb": gmb, "id": 1e-9, "cgg": 0.0, "cdd": 0.0, "css": 0.0, "cjd": 0.0, "cjs": 0.0}
    found.update(capacitances)
    return found


def test_composite_limits_by_hand():
    upper = device(2e-7, 1e-9, 5e-8)
    # A lower device with no gds passes its own gm; a shorted one (gds very large) leaves the upper device.
    assert study.composite_transconductance(device(3e-7), upper) == pytest.approx(3e-7)
    assert study.composite_transconductance(device(3e-7, 1e3), upper) == pytest.approx(2e-7, rel=1e-6)
    assert study.composite_diode(device(3e-7), upper) == pytest.approx(3e-7)
    assert study.composite_diode(device(3e-7, 1e3), upper) == pytest.approx(2e-7 + 1e-9, rel=1e-6)
    # Into the source: (gm + gmb + gds) of each device in series through the lower device's gds.
    lower = device(3e-7, 1e-6, 1e-7)
    low, high = 3e-7 + 1e-7 + 1e-6, 2e-7 + 5e-8 + 1e-9
    assert study.composite_source(lower, upper) == pytest.approx(low * high / (high + 1e-6))


def test_node_poles_by_hand():
    # pmos-input: the load is MN1 and MN2, the input MP1 and MP2, the tail MP5.
    parts = {
        "MN1": device(1e-7, cgg=1e-12),
        "MN2": device(1e-6, cgg=0.5e-12, cdd=0.1e-12, cjd=0.1e-12),
        "MP1": device(2e-7, css=0.2e-12, cjs=0.05e-12),
        "MP2": device(1e-6, cdd=0.1e-12, cjd=0.2e-12),
        "MP5": device(1e-6, gds=1e-9, cdd=0.1e-12, cjd=0.15e-12),
    }
    mirror, tail = study.node_poles(parts, "pmos-input")
    # d1: 1e-7 S over 2 x 1 + 2 x 0.5 + 0.2 + 0.3 = 3.5 pF; tail: 2 x (2e-7 + 0) + 1e-9 S over
    # 2 x 0.25 + 0.25 = 0.75 pF.
    assert mirror == pytest.approx(1e-7 / (2 * math.pi * 3.5e-12))
    assert tail == pytest.approx(4.01e-7 / (2 * math.pi * 0.75e-12))


def test_node_figures_without_a_parameter_fail():
    sized = {"MN1": netlist.Sized("MN1", "n", "sg13_hv_nmos", 4.0, 2.0, 4, 1)}
    text = "\n".join(f"mn1_{key} = 1e-9" for key in study.KEYS if key != "cjd")
    with pytest.raises(spice.SpiceError, match="mn1_cjd"):
        study.read_node(text, sized)


def test_node_figures_add_fingers_and_divide_a_stack():
    sized = {"MN1": netlist.Sized("MN1", "n", "sg13_hv_nmos", 4.0, 2.0, 4, 1),
             "MN5": netlist.Sized("MN5", "n", "sg13_hv_nmos", 1.0, 2.0, 1, 15)}
    text = "\n".join(f"{name}_{key} = 2e-9" for name in ("mn1", "mn5") for key in study.KEYS)
    found = study.read_node(text, sized)
    assert found["MN1"]["gm"] == pytest.approx(8e-9)
    assert found["MN1"]["cgg"] == pytest.approx(8e-9)
    assert found["MN5"]["gds"] == pytest.approx(2e-9 / 15)
    assert found["MN5"]["cdd"] == pytest.approx(2e-9)


# ----------------------------------------------------------------------
# Pick
# ----------------------------------------------------------------------

def result(noise=(150.0, 180.0), margin=(65.0, 61.0), failures=(), allowances=()):
    rows = {corner: {"vn_nv": vn, "pm_deg": pm} for corner, vn, pm in zip(("tt", "ss_hot"), noise, margin)}
    return {"rows": rows, "failures": list(failures), "allowances": list(allowances)}


def test_worst_takes_the_greatest_or_least_in_both_orders():
    assert study.worst(result((150.0, 180.0))["rows"], "vn_nv") == ("ss_hot", 180.0)
    assert study.worst(result((180.0, 150.0))["rows"], "vn_nv") == ("tt", 180.0)
    assert study.worst(result(margin=(61.0, 65.0))["rows"], "pm_deg", greatest=False) == ("tt", 61.0)
    assert study.worst(result(margin=(65.0, 61.0))["rows"], "pm_deg", greatest=False) == ("ss_hot", 61.0)
    rows = result()["rows"]
    rows["ss_hot"]["vn_nv"] = float("nan")
    assert study.worst(rows, "vn_nv")[0] == "ss_hot"


def test_pick_takes_the_lowest_worst_noise_in_both_orders():
    low, high = study.Point(75, 0.05), study.Point(55, 0.1)
    assert study.pick({low: result((150.0, 170.0)), high: result((150.0, 190.0))}) == low
    assert study.pick({high: result((150.0, 190.0)), low: result((150.0, 170.0))}) == low


@pytest.mark.parametrize("values", [{"noise": (150.0, 200.01)}, {"margin": (65.0, 59.99)},
                                    {"failures": [("tt", "ugb", "tt: UGB 224.9 kHz is under 225 kHz")]},
                                    {"allowances": [("tt", "step", "tt: small step 12.6% is over 12.5%")]}])
def test_pick_refuses_a_point_just_past_a_limit(values):
    assert study.pick({study.Point(50): result(**values)}) is None


def test_pick_takes_a_point_at_each_limit():
    point = study.Point(50)
    assert study.pick({point: result((150.0, 200.0), (65.0, 60.0))}) == point


# ----------------------------------------------------------------------
# The study's figures against a hand calculation and a second simulation
# ----------------------------------------------------------------------

def signed_off(kit_name, tmp_path):
    """The kit's design at tt: its first-stage parts at the operating point and its noise plot."""
    from paperpad import tables
    kit = kits.get(kit_name)
    design = size.load(kits.ROOT / "designs" / f"opamp_{kit.name}.toml")
    devices, _ = size.size_devices(kit, design["intents"], tables.load(kit), design["form"])
    path = kits.ROOT / "cells" / f"opamp_{kit.name}.spice"
    corner = kit.corner("tt")
    sides, tail = study.FIRST_STAGE[design["form"]]
    node_devices = {name: devices[name] for name in (*sides, tail)}
    texts = spice.run_many(kit, [(study.noise_deck(kit, design, path, corner), tmp_path / "noise", "noise"),
                                 (study.node_deck(kit, design, path, corner, node_devices), tmp_path / "nodes", "nodes")])
    pair, load = study.pair_and_load(devices, design["form"])
    models = [device.model for device in kit.devices]
    shares = study.noise_shares(spice.read_columns(tmp_path / "noise" / "noise.raw"), models, pair, load, 2)
    # The second analysis of the deck gives the noise bench's own figure.
    assert shares["vn_nv"] == pytest.approx(spice.values(texts[0])["vn_1k_nv"], rel=1e-6)
    return kit, design, path, corner, study.read_node(texts[1], node_devices), shares


@pytest.mark.parametrize("kit_name", [
    "sg13g2",
    pytest.param("sky130", marks=pytest.mark.xfail(
        strict=True, reason="known miss paperpad:miss:sky130_pair_noise_floor in signoff/pending")),
])
def test_pair_noise_share_against_the_weak_inversion_floor(tmp_path, kit_name):
    # The white part of the pair's share, referred to the input, against 2 x 2 q ID / gm^2 with ID
    # and the composite's gm from the operating point. A factor of 2 in either falls outside.
    # The SKY130 pfet_01v8 model gives a channel noise of about 0.4 x 2 q ID in weak inversion,
    # so on SKY130 the pair reads about 0.37 of this floor.
    _, design, _, _, parts, shares = signed_off(kit_name, tmp_path)
    lower, upper = study.FIRST_STAGE[design["form"]][0][:2]
    white = (shares["vn_nv"] ** 2 * shares["pair_pct"] / 100 * (1 - shares["pair_flicker_pct"] / 100))
    floor = study.white_floor_nv(parts[lower]["id"], study.composite_transconductance(parts[lower], parts[upper]))
    print(f"\n{kit_name}: pair white part {math.sqrt(white):.1f} nV/rtHz against {floor:.1f} by hand")
    assert white / floor ** 2 == pytest.approx(1.0, abs=0.3)


def test_mirror_pole_against_an_ac_run(tmp_path):
    # A 1 A AC current into d1 with the loop open (inn held by the ac bench's servo) reads the node's
    # impedance, whose 3 dB fall is the pole that gm over C predicts.
    kit, design, path, corner, parts, _ = signed_off("sky130", tmp_path)
    mirror, _ = study.node_poles(parts, design["form"])
    deck = "\n".join([
        "* impedance of d1", *kit.model_lines(corner.process), f".option temp={corner.temp}", f".include {path}",
        f"vdd vdd 0 {corner.vdd}", f"iref ibias 0 {design['iref']}", f"vp inp 0 dc {design['vcm']}",
        f"xdut inp inn out ibias vdd 0 {design['cell']}", "cl out 0 5p", "eservo sense 0 out 0 1",
        "rservo sense inn 1k", "cservo inn 0 1e9", "iinj 0 xdut.d1 dc 0 ac 1", ".control", "ac dec 40 1 1g",
        "let z_db = db(v(xdut.d1))", "meas ac z_low find z_db at=1", "let z_edge = z_low - 3",
        "meas ac pole_hz when z_db=$&z_edge fall=1", ".endc", ".end", ""])
    found = spice.values(spice.run(kit, deck, tmp_path / "impedance", "impedance"))
    print(f"\nmirror pole {mirror / 1000:.2f} kHz from gm over C, {found['pole_hz'] / 1000:.2f} kHz from the AC run")
    assert mirror == pytest.approx(found["pole_hz"], rel=0.3)


def test_load_mismatch_by_hand():
    # 9 fingers of 2 um by 4 um: 72 um2, and sigma = A_VT sqrt(2 / 72) with the largest tt A_VT of
    # sg13_hv_pmos over the minimum and unit fingers. The 10 um finger at L 0.4 um matches worse.
    from paperpad import tables
    table = tables.load(kits.get("sg13g2"))
    rows = table.summary[(table.summary["device"] == "sg13_hv_pmos") & (table.summary["corner"] == "tt")]
    avt = rows.loc[rows["w_um"] <= 2.0, "avt_mv_um"].max()
    row = ("MP1", "load", 4.0, 2.0, 9, 1, 18.0, 0.03, 0.03, 8.5e-9, 1.2, 1e-7, "sg13_hv_pmos")
    assert study.load_mismatch(table, row) == pytest.approx((72.0, avt * math.sqrt(2 / 72.0)))
    assert 4.0 < avt < 5.0 < rows.loc[rows["w_um"] == 10.0, "avt_mv_um"].max()
    with pytest.raises(study.StudyError, match="nokit_pmos"):
        study.load_mismatch(table, row[:12] + ("nokit_pmos",))


def test_loop_phase_at_two_and_four_times_the_ugb_of_the_toy(tmp_path):
    # The two-pole toy of the bench tests (A0 = 1000, poles at 100 Hz and 1 / (2 pi 200 kOhm 5 pF)):
    # its loop phase at f is -atan(f / 100 Hz) - atan(f / f2), read at 2 and 4 times the crossing.
    lines = (kits.ROOT / "benches" / "loop.sp").read_text().split("\n")[1:]
    body = [line for line in lines if line.strip().lower() != ".end"]
    end = body.index(".endc")
    body[end:end] = study.LOOP_PHASES
    toy = kits.ROOT / "tests" / "cases" / "toy_opamp.sp"
    deck = "\n".join(["* loop phases of the toy", ".param vdd=1.8 vcm=0.3 iref=1e-6 rout=200e3", f".include {toy}",
                      *body, ".end", ""])
    found = spice.values(spice.run(kits.get("sky130"), deck, tmp_path / "loop", "loop"))
    second = 1 / (2 * math.pi * 200e3 * 5e-12)
    for name, factor in (("phase_2x_deg", 2), ("phase_4x_deg", 4)):
        frequency = factor * found["ugb_khz"] * 1000
        expected = -math.degrees(math.atan(frequency / 100.0) + math.atan(frequency / second))
        assert found[name] == pytest.approx(expected, abs=0.5)
    # The phase falls with frequency, so a swap of the two reads shows here.
    assert found["phase_4x_deg"] < found["phase_2x_deg"] - 5


def test_pair_and_load_take_their_twins():
    design = size.load(DESIGN)
    pair, load = study.pair_and_load({name: None for name in netlist.topology(design["form"])}, design["form"])
    assert sorted(pair) == ["MN1", "MN2", "MN3", "MN4"]
    assert sorted(load) == ["MP1", "MP2", "MP3", "MP4"]


def test_pick_line_names_the_pick_or_the_best_reached():
    quiet, steady = study.Point(100, 0.05), study.Point(55, 0.1)
    results = {quiet: result((150.0, 190.0), (45.0, 41.0)), steady: result((450.0, 560.0), (64.0, 62.0))}
    line = study.format_pick(results, "sg13g2")
    assert line.startswith("pick: none")
    assert "190 nV/rtHz (100nA_in0.05, 41.0 degrees)" in line
    assert "62.0 degrees (55nA_in0.1, 560 nV/rtHz)" in line
    results[quiet] = result((150.0, 190.0), (65.0, 61.0))
    assert study.format_pick(results, "sg13g2").startswith("pick: 100nA_in0.05")


def test_a_failed_run_voids_its_point_and_no_other():
    failure = spice.SpiceError("ngspice failed in a folder: timestep too small")
    assert study.texts_of(["a", "b"]) == ["a", "b"]
    with pytest.raises(spice.SpiceError, match="timestep"):
        study.texts_of(["a", failure, "b"])
    void, kept = study.Point(150, load_factor=16.0), study.Point(50)
    results = {void: {"void": "loop bench at driver ratio 25: timestep too small", "ratio": 25.0},
               kept: result((150.0, 190.0), (65.0, 61.0))}
    assert study.pick(results) == kept
    assert study.best(results) == (kept, kept)
    assert study.follower_base(results)[0] == kept
    line = study.format_results({void: results[void]}, "sky130")
    assert line.split("\n")[1].split() == ["150nA_load16x", "25.00", "void:", "loop", "bench", "at", "driver", "ratio",
                                           "25:", "timestep", "too", "small"]
    with pytest.raises(study.StudyError, match="every point"):
        study.best({void: results[void]})


def test_run_each_gives_a_failed_run_in_its_place(tmp_path):
    kit = kits.get("sky130")
    good = "* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet va = v(a)\nprint va\n.endc\n.end\n"
    bad = "* bad\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nnokit_command\n.endc\n.end\n"
    found = spice.run_each(kit, [(bad, tmp_path / "bad", "bad"), (good, tmp_path / "good", "good")], workers=2)
    assert isinstance(found[0], spice.SpiceError)
    assert spice.values(found[1])["va"] == pytest.approx(1.0)


def test_the_driver_takes_the_widest_tabled_finger_at_its_length():
    from paperpad import tables
    table = tables.load(kits.get("sg13g2"))
    design = size.load(DESIGN)
    upper = study.DRIVER[design["form"]][1]
    widest = study.widest_finger(table, "sg13_hv_pmos", design["intents"][upper].length)
    assert widest >= 2.0
    design["intents"][upper] = dataclasses.replace(design["intents"][upper], finger=1.0)
    assert study.widest_finger(table, "sg13_hv_pmos", 0.4) == 10.0
    assert study.widest_finger(table, "sg13_hv_pmos", 0.5) == 2.0
    intents = study.point_intents(kits.get("sg13g2"), design, table, study.Point(55))
    assert intents[upper].length == 0.4 and intents[upper].finger == widest == 10.0
    with pytest.raises(study.StudyError, match="nokit_pmos"):
        study.widest_finger(table, "nokit_pmos", 0.4)
    with pytest.raises(study.StudyError, match="no sg13_hv_pmos at L 0.45 um"):
        study.widest_finger(table, "sg13_hv_pmos", 0.45)


def test_every_run_of_a_point_has_a_folder_of_its_own(tmp_path):
    # The study puts all runs of a point into one pool, so no two of them may share a folder.
    from paperpad import check
    kit = kits.get("sg13g2")
    design = size.load(DESIGN)
    path = kits.ROOT / "cells" / "opamp_sg13g2.spice"
    corners = kit.corners()
    devices = {name: netlist.Sized(name, "n", "sg13_hv_nmos", 1.0, 2.0, 1, 1) for name in ("MN1",)}
    _, report = size.size_devices(kit, design["intents"], tables.load(kit), design["form"])
    jobs = [*size.window_jobs(kit, design, path, report, tmp_path, corners),
            *size.gain_jobs(kit, design, path, tmp_path, corners),
            *check.region_jobs(kit, design, path, devices, tmp_path, corners),
            *check.bench_jobs(kit, design, path, tmp_path, corners, study.FIGURES)[0]]
    folders = [job[1] for job in jobs]
    assert len(set(folders)) == len(folders)


# ----------------------------------------------------------------------
# Mirror pair, size of a point and the extraction allowances
# ----------------------------------------------------------------------

@pytest.mark.parametrize("frequency, lag", [(math.sqrt(2), 19.47), (5.0, 10.49), (0.5, 12.53)])
def test_mirror_lag_by_hand(frequency, lag):
    # atan(f / p) - atan(f / 2p): 54.74 - 35.26 at 1.41 p, 78.69 - 68.20 at 5 p, 26.57 - 14.04 at p / 2
    assert study.mirror_lag_deg(60e3, frequency * 60e3) == pytest.approx(lag, abs=0.01)


def test_mirror_lag_of_garbled_figures_fails():
    for pole, frequency in ((0.0, 1e5), (6e4, -1.0), (float("nan"), 1e5)):
        with pytest.raises(study.StudyError):
            study.mirror_lag_deg(pole, frequency)


HEAD = "* toy\n.subckt opamp inp inn out ibias vdd vss\n"


def test_gate_area_by_hand(tmp_path):
    # Three fingers of 2 um by 0.5 um and a stack of four units of 2 um by 2 um: 3 + 16 = 19 um2.
    from paperpad.layout import place
    path = tmp_path / "opamp_sg13g2.spice"
    path.write_text(HEAD + "XMN1_1 xa inn tail vss sg13_lv_nmos w=2u l=0.5u ng=1\n"
                           "XMN1_2 xa inn tail vss sg13_lv_nmos w=4u l=0.5u ng=2\n"
                           "XMP5A s1 ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=1\n"
                           "XMP5B s2 ibias s1 vdd sg13_lv_pmos w=2u l=2u ng=1\n"
                           "XMP5C s3 ibias s2 vdd sg13_lv_pmos w=2u l=2u ng=1\n"
                           "XMP5D tail ibias s3 vdd sg13_lv_pmos w=2u l=2u ng=1\n.ends\n")
    assert study.gate_area(place.read_netlist(path, kits.get("sg13g2"))) == pytest.approx(19.0)


def test_drawn_area_against_the_built_layout(tmp_path):
    import gdstk
    from paperpad.layout import place, top
    kit = kits.get("sky130")
    path = kits.ROOT / "cells" / "opamp_sky130.spice"
    estimate = study.drawn_area(kit, place.read_netlist(path, kit))
    cell, = gdstk.read_gds(top.run("sky130", tmp_path, netlist_path=path)).top_level()
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"\ndrawn area {estimate:.0f} um2 estimated, {(x1 - x0) * (y1 - y0):.0f} um2 in the GDS")
    assert estimate == pytest.approx((x1 - x0) * (y1 - y0), rel=0.01)


def test_size_of_a_netlist_that_cannot_be_read_fails(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        study.size_of(kits.get("sg13g2"), tmp_path / "opamp_sg13g2.spice")


def test_post_layout_sets_every_transistor_and_nothing_else():
    text = (kits.ROOT / "cells" / "opamp_sg13g2.spice").read_text()
    found = study.post_layout(text)
    before, after = text.splitlines(), found.splitlines()
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(changed) == spice.transistors(kits.ROOT / "cells" / "opamp_sg13g2.spice")
    assert all(new == old + " pre_layout=0" for old, new in changed)
    with pytest.raises(study.StudyError, match="already"):
        study.post_layout(found)
    with pytest.raises(study.StudyError, match="no SG13G2"):
        study.post_layout((kits.ROOT / "cells" / "opamp_sky130.spice").read_text())


def test_post_layout_overlap_by_hand(tmp_path):
    # The gate-drain overlap of sg13_hv_pmos is eps_ox W LOV / TOXOVO, with LOV 34.71 nm in the
    # schematic and 10.71 nm at pre_layout=0 and TOXOVO 6.945 nm (the kit's hv model card):
    # 0.3453 fF and 0.1066 fF for a finger of 2 um.
    kit = kits.get("sg13g2")
    corner = kit.corner("tt")
    line = "x1 d g 0 0 sg13_hv_pmos w=2u l=0.4u ng=1"
    deck = "\n".join(["* overlap at pre_layout 1 and 0", *kit.model_lines(corner.process, models=("sg13_hv_pmos",)),
                      "vg g 0 -0.9", "vd d 0 -0.6", line, study.post_layout(line.replace("x1", "x2")), ".control", "op",
                      "let schematic = @n.x1.nsg13_hv_pmos[cgdol]", "let post = @n.x2.nsg13_hv_pmos[cgdol]",
                      "print schematic post", ".endc", ".end", ""])
    found = spice.values(spice.run(kit, deck, tmp_path, "overlap"))
    per_nm = 3.9 * 8.8541878e-12 * 2e-6 / 6.945e-9 * 1e-9
    assert found["schematic"] == pytest.approx(34.71 * per_nm, rel=0.01)
    assert found["post"] == pytest.approx(10.71 * per_nm, rel=0.01)


@pytest.mark.slow
def test_post_layout_loop_against_the_schematic(tmp_path):
    # The extracted overlap is a third of the schematic's, so at pre_layout=0 the Miller capacitance
    # falls, the UGB rises and the margin falls (plan: 726 to 1042 kHz and 55.8 to 60.5 degrees at
    # pre_layout=0 against 231 to 337 kHz and 68.1 to 70.2 degrees).
    from paperpad import check
    kit = kits.get("sg13g2")
    design = size.load(DESIGN)
    path = kits.ROOT / "cells" / "opamp_sg13g2.spice"
    post = tmp_path / "post" / "opamp_sg13g2.spice"
    post.parent.mkdir()
    post.write_text(study.post_layout(path.read_text()))
    corners = [kit.corner("tt")]
    found = {}
    for name, netlist_path in (("schematic", path), ("post", post)):
        jobs, keys = check.bench_jobs(kit, design, netlist_path, tmp_path / name, corners, study.LOOP)
        found[name] = check.read_benches(keys, spice.run_many(kit, jobs), study.LOOP)["tt"]
    print(f"\nschematic {found['schematic']}, pre_layout=0 {found['post']}")
    assert found["post"]["ugb_khz"] > 2 * found["schematic"]["ugb_khz"]
    assert found["post"]["pm_deg"] < found["schematic"]["pm_deg"] - 5


def rows(pm=(66.0, 61.0), post=(55.0, 51.0), step=(9.0, 11.0)):
    return {corner: {"pm_deg": a, "pm_post_deg": b, "overshoot_small_pct": c}
            for corner, a, b, c in zip(("tt", "ss_hot"), pm, post, step)}


def test_allowances_just_inside_and_past_each_limit():
    assert study.allowance_findings("sg13g2", rows(post=(55.0, 50.0), step=(9.0, 12.5))) == []
    assert [item for _, item, _ in study.allowance_findings("sg13g2", rows(post=(49.99, 55.0)))] == ["pm-post"]
    assert [item for _, item, _ in study.allowance_findings("sg13g2", rows(step=(12.51, 9.0)))] == ["step"]
    # SKY130: over 50 + 1.1 + 5 = 56.1 degrees, and 18 - 5.9 = 12.1% at most
    assert study.allowance_findings("sky130", rows(pm=(56.11, 60.0), step=(12.1, 9.0))) == []
    assert [item for _, item, _ in study.allowance_findings("sky130", rows(pm=(60.0, 56.1)))] == ["pm-spare"]
    assert [item for _, item, _ in study.allowance_findings("sky130", rows(step=(9.0, 12.11)))] == ["step"]


def test_allowances_of_an_unsettled_step_or_a_missing_margin_fail():
    assert [item for _, item, _ in study.allowance_findings("sg13g2", rows(step=(float("nan"), 9.0)))] == ["step"]
    found = rows()
    del found["tt"]["pm_post_deg"]
    with pytest.raises(study.StudyError, match="pre_layout=0"):
        study.allowance_findings("sg13g2", found)


def test_follower_base_takes_the_quietest_point_that_keeps_the_rows_in_both_orders():
    quiet, loud = study.Point(100, 0.05), study.Point(55, 0.1)
    missed, failed = study.Point(75, 0.05), study.Point(75, 0.1)
    results = {quiet: result((150.0, 190.0)), loud: result((250.0, 290.0)),
               missed: result((100.0, 120.0), allowances=[("tt", "pm-post", "tt: 49 deg")]),
               failed: result((90.0, 110.0), failures=[("tt", "pm", "tt: 54.9 deg")])}
    assert study.follower_base(results)[0] == quiet
    assert study.follower_base(dict(reversed(list(results.items()))))[0] == quiet
    raised = study.Point(100, 0.05, follower_na=9000.0)
    results[raised] = result((140.0, 180.0))
    assert study.follower_base(results)[0] == quiet
    # with no point that keeps the allowances, the quietest that keeps every gate
    point, rule = study.follower_base({missed: results[missed], loud: result((250.0, 290.0), allowances=[1]),
                                       failed: results[failed]})
    assert point == missed and "no point keeps every extraction allowance" in rule
    assert study.follower_base({failed: results[failed]}) == (None, None)


def test_record_of_a_run_is_read_back_and_a_garbled_one_fails(tmp_path):
    import pickle
    found = study.Round({study.Point(55, 0.1): result()}, {}, "no follower point")
    path = study.record_path(tmp_path, "sg13g2")
    path.parent.mkdir(parents=True)
    path.write_bytes(pickle.dumps(found))
    assert study.read_record(path).results == found.results
    path.write_bytes(b"garbled")
    with pytest.raises(study.StudyError, match="garbled"):
        study.read_record(path)
    path.write_bytes(pickle.dumps({"results": {}}))
    with pytest.raises(study.StudyError, match="no round"):
        study.read_record(path)
    with pytest.raises(study.StudyError, match="cannot be read"):
        study.read_record(tmp_path / "nokit.pickle")


def test_memory_failure_runs_again_alone(monkeypatch):
    kit = kits.get("sky130")
    calls = []

    def fake(kit, jobs, workers=None, peaks=None, meminfo=None):
        calls.append((len(jobs), workers))
        assert peaks == [1.0, 2.0, 3.0][:len(jobs)] or peaks == [2.0]
        if len(jobs) > 1:
            return ["a", spice.SpiceError("ngspice failed in b: exit code -9"), spice.SpiceError("ngspice failed in c: "
                                                                                                "exit code 1")]
        return ["b again"]
    monkeypatch.setattr(spice, "run_each", fake)
    texts, again = study.run_pool(kit, [("deck", "a", "x"), ("deck", "b", "x"), ("deck", "c", "x")], [1.0, 2.0, 3.0])
    assert texts[:2] == ["a", "b again"] and isinstance(texts[2], spice.SpiceError)
    assert again == ["b"]
    assert calls == [(3, None), (1, 1)]


def full_row(**figures):
    row = {"vn_nv": 231.0, "pair_pct": 54.0, "pair_flicker_pct": 20.0, "load_pct": 46.0, "load_flicker_pct": 30.0,
           "ugb_khz": 232.0, "pm_deg": 62.4, "pm_post_deg": 51.3, "phase_2x_deg": -140.0, "phase_4x_deg": -170.0,
           "mirror_khz": 60.0, "lag_deg": 11.2, "tail_khz": 9000.0, "overshoot_small_pct": 11.0, "gain_db": 103.0,
           "idd_ua": 13.4, "ugb_post_khz": 232.0, "side_na": 55.2}
    row.update(figures)
    return row


def test_results_print_every_figure_of_a_point():
    point = study.Point(55, 0.1)
    found = {"rows": {"tt": full_row(), "ss_hot": full_row(pm_post_deg=49.9)}, "failures": [],
             "allowances": study.allowance_findings("sg13g2", {"ss_hot": full_row(pm_post_deg=49.9)}),
             "driver_um": 2960.0, "load_um2": 208.0, "load_sigma_mv": 0.44, "gate_um2": 4589.0, "drawn_um2": 20880.0,
             "instances": 1349, "ratio": 21.4, "tried": [(17.5, 274.2), (21.4, 232.1)], "again": ["a"]}
    lines = study.format_results({point: found}, "sg13g2").split("\n")
    assert lines[0].split()[:13] == ["point", "ratio", "W", "um", "corner", "vn", "nV", "pair%", "1/f%", "load%", "1/f%",
                                     "UGB", "kHz"]
    assert "PM0" in lines[0] and "PM0" not in study.format_results({}, "sky130")
    assert lines[1].split()[:5] == ["55nA_in0.1", "21.40", "2960", "tt", "231"]
    assert lines[2].split()[7:10] == ["62.4", "232", "49.9"]
    assert "gate area 4589 um2, drawn area 20880 um2, 1349 transistor instances" in lines[4]
    assert lines[6].strip() == "extraction allowances: ss_hot: phase margin 49.9 deg at pre_layout=0 is under 50 deg"
    assert lines[7].strip() == "runs that ran again alone after running out of memory: 1"
    found["tail"] = (1, 2.0, 2, 13.5)
    found["rows"]["ss_hot"]["side_na"] = 58.1
    assert study.format_results({point: found}, "sg13g2").split("\n")[5].strip() == (
        "tail 1 x 2 um in a stack of 2, +13.5% off twice the side's current by its drawn IC; the input lower device "
        "carries 55.2 to 58.1 nA over the corners")
    found["drawn_um2"] = "the layout generator cannot place the point: nokit"
    assert "drawn area not placed (the layout generator" in study.format_results({point: found}, "sg13g2")


def test_tail_takes_the_finger_nearest_its_ic_and_its_own_on_a_tie():
    # SG13G2 MN5 at L 1 um and IC 0.7: 150 nA in one 2 um unit of a stack of 2 is 16.7% off, and in
    # one 1 um finger 2.0% off. At 200 nA one 2 um unit is 24.9% off and one 1 um finger 26.5%, and
    # four 0.3 um fingers, 9.9% off, are left out. SKY130 MP5 in 1 um fingers is exact at 100 nA, and
    # so would a 2 um one be.
    from paperpad import tables
    for kit_name, current, finger in (("sg13g2", 150e-9, 1.0), ("sg13g2", 50e-9, 2.0), ("sg13g2", 200e-9, 2.0),
                                      ("sky130", 100e-9, 1.0)):
        kit = kits.get(kit_name)
        design = size.load(kits.ROOT / "designs" / f"opamp_{kit_name}.toml")
        tail = study.FIRST_STAGE[design["form"]][1]
        intent = dataclasses.replace(design["intents"][tail], current=current)
        assert study.tail_finger(kit, tables.load(kit), intent) == finger


def test_runs_of_unequal_memory_go_into_pools_of_their_own_widths(tmp_path, monkeypatch):
    # 24 GiB available: 18 GiB for runs, so 4 GiB runs go four at a time and 1 GiB runs eight.
    meminfo = tmp_path / "meminfo"
    meminfo.write_text(f"MemTotal: {24 * 1024 * 1024} kB\nMemAvailable: {24 * 1024 * 1024} kB\n")
    monkeypatch.setattr(spice, "cores", lambda: 8)
    calls = []

    def fake(kit, jobs, workers=None, peaks=None, meminfo=None):
        calls.append((sorted(folder for _, folder, _ in jobs), spice.pool_width(peaks, len(jobs), meminfo=meminfo)))
        return [folder for _, folder, _ in jobs]
    monkeypatch.setattr(spice, "run_each", fake)
    jobs = [("deck", name, "x") for name in ("small1", "large1", "small2", "large2", "small3")]
    peaks = [1024.0, 4096.0, 1024.0, 4096.0, 1024.0]
    for order in (list(range(5)), list(reversed(range(5)))):
        calls.clear()
        texts, again = study.run_pool(kits.get("sky130"), [jobs[index] for index in order],
                                      [peaks[index] for index in order], meminfo)
        assert texts == [jobs[index][1] for index in order] and again == []
        assert calls == [(["large1", "large2"], 2), (["small1", "small2", "small3"], 3)]


def test_a_point_to_run_again_that_the_record_lacks_fails(tmp_path):
    import pickle
    path = study.record_path(tmp_path, "sg13g2")
    path.parent.mkdir(parents=True)
    path.write_bytes(pickle.dumps(study.Round({study.Point(55, 0.1): result()}, {}, "")))
    with pytest.raises(study.StudyError, match="no point 75nA_in0.1"):
        study.run("sg13g2", tmp_path, resume=True, again=["75nA_in0.1"])
