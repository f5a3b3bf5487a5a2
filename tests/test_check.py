# ----------------------------------------------------------------------
# test_check.py     Design gate: limits, regions and listed items
# ----------------------------------------------------------------------

import pytest

from paperpad import check, kits, netlist, size

NAMES = list(size.SATURATED)


def figures(a1=60.0, ugb=200.0, pm=60.0, asked=0.1, simulated=0.1, margin=0.1, window=(0.1, 0.9)):
    windows = {"tt": (window[0], window[1], "MN10", "MP5")}
    at_vcm = {"tt": {name: margin for name in NAMES}}
    gains = {"tt": {"a1": a1, "a2": 40.0, "a3": -1.5}}
    loop = {"tt": {"ugb_khz": ugb, "pm_deg": pm, "gain_db": 100.0, "idd_ua": 13.0}}
    region = {"tt": {"MN7": (asked, simulated)}}
    return 0.3, windows, at_vcm, gains, loop, region, "pmos-input"


def items(**values):
    return [item for _, item, _ in check.findings(*figures(**values))]


def test_good_figures_give_no_finding():
    assert items() == []


@pytest.mark.parametrize("values, item", [
    ({"a1": 49.99}, "a1"),
    ({"pm": 54.99}, "pm"),
    ({"ugb": 119.99}, "ugb"),
    ({"margin": -0.001}, "MP5"),
    ({"window": (0.26, 0.9)}, "window"),
])
def test_figure_just_past_each_limit_is_found(values, item):
    assert item in items(**values)


def test_figures_at_each_limit_pass():
    assert items(a1=50.0, pm=55.0, ugb=120.0, margin=0.0, window=(0.25, 0.35)) == []


@pytest.mark.parametrize("asked, simulated", [(0.1, 0.301), (0.301, 0.1)])
def test_region_off_by_more_than_three_in_either_sense_is_found(asked, simulated):
    assert items(asked=asked, simulated=simulated) == ["MN7"]


@pytest.mark.parametrize("asked, simulated", [(0.1, 0.299), (0.299, 0.1)])
def test_region_within_three_passes(asked, simulated):
    assert items(asked=asked, simulated=simulated) == []


def test_missing_current_is_found():
    assert items(simulated=0.0) == ["MN7"]


def test_listed_item_is_held_and_a_listed_pass_fails():
    found = check.findings(*figures(a1=40.0, pm=50.0))
    failures, held, passing = check.judge(found, {"a1", "ugb"})
    assert [item for _, item, _ in failures] == ["pm"]
    assert [item for _, item, _ in held] == ["a1"]
    assert passing == ["ugb"]


def test_listed_items_are_read_for_one_kit(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("paperpad:check-design:sg13g2:a1   41.7 dB at best\n"
                       "paperpad:check-design:sky130:pm   a row of another kit\n"
                       "paperpad:check-design:sg13g2:pmx  another item of this kit\n")
    assert check.listed_items(kits.get("sg13g2"), pending) == {"a1", "pmx"}
    pending.write_text("paperpad:check-design:sg13g2:pm\n")
    with pytest.raises(check.CheckError, match="gives no reason"):
        check.listed_items(kits.get("sg13g2"), pending)
    with pytest.raises(check.CheckError, match="is missing"):
        check.listed_items(kits.get("sg13g2"), tmp_path / "none")


def test_simulated_inversion_by_hand():
    # 8 fingers of 2 um by 16 um at 10 nA each: 80 nA / (0.7 uA x 16 / 16) = 0.1143.
    parallel = netlist.Sized("MN1", "n", "nfet", 16.0, 2.0, 8, 1)
    assert check.simulated_inversion(parallel, 10e-9, 0.7e-6) == pytest.approx(80e-9 / (0.7e-6 * 1.0))
    # A stack of 6 one-finger units carries its current through each: 17 nA / (0.7 uA x 1 / 3).
    stack = netlist.Sized("MP5", "p", "pfet", 0.5, 1.0, 1, 6)
    assert check.simulated_inversion(stack, 17e-9, 0.7e-6) == pytest.approx(17e-9 / (0.7e-6 / 3.0))
    sky130 = kits.get("sky130")
    assert check.first_unit(stack, sky130, "pmos-input") == "XMP5A"
    assert check.first_unit(parallel, sky130, "pmos-input") == "XMN1_1"


def test_missing_netlist_fails(tmp_path, monkeypatch):
    design = kits.ROOT / "designs" / "opamp_sky130.toml"
    (tmp_path / "designs").mkdir()
    (tmp_path / "designs" / "opamp_sky130.toml").write_text(design.read_text())
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "opamp_sky130.limits.toml").write_text(
        (kits.ROOT / "signoff" / "opamp_sky130.limits.toml").read_text())
    monkeypatch.setattr(kits, "ROOT", tmp_path)
    with pytest.raises(check.CheckError, match="opamp_sky130.spice is missing"):
        check.run("sky130", tmp_path / "build")


# ----------------------------------------------------------------------
# Sizing fault cases
# ----------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="known miss paperpad:miss:tail_only_doubled in signoff/pending")
def test_doubling_the_tail_alone_fails_the_supply_current(tmp_path):
    # The plan's first tail fault: MP5 at twice its current adds 17 nA to a 13.5 uA
    # supply, so the idd row cannot fail. The fault that halves MP6 replaces it.
    from paperpad import spice
    kit = kits.get("sky130")
    text = (kits.ROOT / "designs" / "opamp_sky130.toml").read_text()
    block = text.index("[device.MP5]")
    edited = text[:block] + text[block:].replace("id_na   = 17", "id_na   = 34", 1)
    path = tmp_path / "opamp_sky130.toml"
    path.write_text(edited)
    size.run("sky130", tmp_path, design_path=path)
    design = size.load(path)
    netlist_path = tmp_path / "size" / "sky130" / "trial" / "opamp_sky130.spice"
    deck = check.bench_deck(kit, design, netlist_path, kit.corner("tt"), "op")
    found = spice.values(spice.run(kit, deck, tmp_path / "op", "op"))
    assert found["idd_ua"] > 20.0


def test_benches_take_the_sign_off_options(tmp_path, monkeypatch):
    kit = kits.get("sg13g2")
    assert check.signoff_options(kit) == [".option reltol=1e-4"]
    assert check.signoff_options(kits.get("sky130")) == [".option reltol=1e-4"]
    (tmp_path / "signoff").mkdir()
    monkeypatch.setattr(check.kits, "ROOT", tmp_path)
    with pytest.raises(check.CheckError, match="missing"):
        check.signoff_options(kit)
    (tmp_path / "signoff" / "opamp_sg13g2.toml").write_text("[spice]\noptions = [\"reltol=1e-4\"]\n")
    with pytest.raises(check.CheckError, match="must be a string"):
        check.signoff_options(kit)
    (tmp_path / "signoff" / "opamp_sg13g2.toml").write_text("[spice\n")
    with pytest.raises(check.CheckError):
        check.signoff_options(kit)


def test_an_unsettled_small_step_reads_nan_and_any_other_missing_figure_fails():
    import math
    from paperpad import spice
    keys = [("tt", "loop"), ("tt", "smallstep")]
    texts = ["ugb_khz = 150\npm_deg = 60\n", "overshoot_up_pct = 31.0\novershoot_down_pct = 30.2\n"]
    found = check.read_benches(keys, texts)
    assert found["tt"]["ugb_khz"] == 150.0
    assert math.isnan(found["tt"]["overshoot_small_pct"]) and math.isnan(found["tt"]["settle_small_us"])
    assert check.percent(found["tt"]["overshoot_small_pct"], 10) == " unsettled"
    assert check.percent(12.34) == "    12.3"
    with pytest.raises(spice.SpiceError, match="pm_deg"):
        check.read_benches(keys, ["ugb_khz = 150\n", texts[1]])


def test_extra_control_lines_go_before_the_one_endc(tmp_path, monkeypatch):
    kit = kits.get("sky130")
    design = {"cell": "opamp", "vcm": 0.3, "iref": 1e-6}
    corner = kit.corner("tt")
    deck = check.bench_deck(kit, design, tmp_path / "cell.spice", corner, "loop", ["print extra_line"])
    lines = deck.split("\n")
    assert lines.index("print extra_line") == lines.index(".endc") - 1
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "loop.sp").write_text("* two ends\n.control\n.endc\n.control\n.endc\n.end\n")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "opamp_sky130.toml").write_text("")
    monkeypatch.setattr(check.kits, "ROOT", tmp_path)
    with pytest.raises(check.CheckError, match="2 .endc lines"):
        check.bench_deck(kit, design, tmp_path / "cell.spice", corner, "loop", ["print extra_line"])
