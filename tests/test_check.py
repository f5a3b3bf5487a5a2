# ----------------------------------------------------------------------
# test_check.py     Design gate: limits, regions, composites and listed items
# ----------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import pytest

from paperpad import check, kits, netlist, size

NAMES = list(size.SATURATED)


# UT ln(101) at 27 C, the design VDS of a composite at a ratio of 100
DESIGN_VDS = 0.1193


def figures(a1=60.0, ugb=200.0, pm=60.0, asked=0.1, simulated=0.1, margin=0.1, window=(0.1, 0.9), vds=0.1,
            gate=120.0):
    windows = {"tt": (window[0], window[1], "MN10", "MP5")}
    at_vcm = {"tt": {name: margin for name in NAMES}}
    gains = {"tt": {"a1": a1, "a2": 40.0, "a3": -1.5}}
    loop = {"tt": {"ugb_khz": ugb, "pm_deg": pm, "gain_db": 100.0, "idd_ua": 13.0}}
    region = {"tt": {"MN7": (asked, simulated)}}
    composite = {"tt": {"MP1": ("input pair", "MP2", 100.0, vds, DESIGN_VDS)}}
    return 0.3, windows, at_vcm, gains, loop, region, composite, "pmos-input", gate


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
    ({"vds": DESIGN_VDS / 2 - 1e-6}, "composite-MP1"),
    ({"ugb": 224.99, "gate": 225.0}, "ugb"),
])
def test_figure_just_past_each_limit_is_found(values, item):
    assert item in items(**values)


def test_figures_at_each_limit_pass():
    assert items(a1=50.0, pm=55.0, ugb=120.0, margin=0.0, window=(0.25, 0.35), vds=DESIGN_VDS / 2) == []
    assert items(ugb=225.0, gate=225.0) == []


def test_each_kit_has_its_own_ugb_gate():
    assert check.UGB_LEAST_KHZ == {"sky130": 120.0, "sg13g2": 225.0}
    assert items(ugb=200.0, gate=check.UGB_LEAST_KHZ["sg13g2"]) == ["ugb"]
    assert items(ugb=200.0, gate=check.UGB_LEAST_KHZ["sky130"]) == []


# ----------------------------------------------------------------------
# Composites
# ----------------------------------------------------------------------

def test_composites_of_each_form():
    assert check.composites("pmos-input") == [
        ("input pair", "MP1", "MP2"), ("input pair", "MP3", "MP4"),
        ("composite load", "MN1", "MN2"), ("composite load", "MN3", "MN4"), ("stage-2 driver", "MN7", "MN8")]
    assert check.composites("nmos-input") == [
        ("input pair", "MN1", "MN2"), ("input pair", "MN3", "MN4"),
        ("composite load", "MP1", "MP2"), ("composite load", "MP3", "MP4"), ("stage-2 driver", "MP7", "MP8")]


def test_composite_vds_is_taken_from_the_source_side_of_a_pmos():
    lines = check.composite_lines("pmos-input")
    assert "let vds_mp1 = v(xdut.tail) - v(xdut.xa)" in lines
    assert "let vds_mn1 = v(xdut.ya) - 0" in lines
    lines = check.composite_lines("nmos-input")
    assert "let vds_mn3 = v(xdut.xb) - v(xdut.tail)" in lines
    assert "let vds_mp7 = v(vdd) - v(xdut.z)" in lines
    assert lines[-1] == "print vds_mn1 vds_mn3 vds_mp1 vds_mp3 vds_mp7"


@pytest.mark.parametrize("first, second", [(0.0599, 0.0601), (0.0601, 0.0599)])
def test_of_two_composites_only_the_one_under_half_is_found(first, second):
    composite = {"ss_hot": {"MP1": ("input pair", "MP2", 100.0, first, 0.12),
                            "MN1": ("composite load", "MN2", 100.0, second, 0.12)}}
    found = check.findings(0.3, {}, {}, {}, {}, {}, composite, "pmos-input", 120.0)
    assert [(corner, item) for corner, item, _ in found] == [("ss_hot", "composite-MP1" if first < second else "composite-MN1")]
    assert found[0][2].startswith("ss_hot: composite ")


def test_a_negative_or_missing_vds_is_found():
    assert items(vds=-0.1) == ["composite-MP1"]
    assert items(vds=float("nan")) == ["composite-MP1"]


def report_of(asked):
    return [(name, "", 1.0, 1.0, 1, 1, 1.0, value, value, 1e-8, 1.3, 1e-7, "model") for name, value in asked.items()]


def test_design_vds_is_ut_ln_of_one_plus_the_ratio_asked():
    kit = kits.get("sg13g2")
    asked = {"MN1": 0.1, "MN2": 0.01, "MN3": 0.1, "MN4": 0.01, "MP1": 0.03, "MP2": 0.006, "MP3": 0.03, "MP4": 0.006,
             "MP7": 0.15, "MP8": 0.15 / 6.75}
    text = "vds_mn1 = 0.031\nvds_mn3 = 0.032\nvds_mp1 = 0.04\nvds_mp3 = 0.041\nvds_mp7 = 0.05\n"
    found = check.read_composites(kit, [kit.corner("ss_hot")], [text], report_of(asked), "nmos-input")["ss_hot"]
    # UT at 85 C is 30.86 mV: ln(11) x 30.86 = 74.0 mV, ln(6) x 30.86 = 55.3 mV, ln(7.75) x 30.86 = 63.2 mV
    assert found["MN1"] == ("input pair", "MN2", pytest.approx(10.0), 0.031, pytest.approx(0.0740, abs=2e-4))
    assert found["MP3"][4] == pytest.approx(0.0553, abs=2e-4)
    assert found["MP7"][4] == pytest.approx(0.0632, abs=2e-4)


@pytest.mark.parametrize("kit_name", ["sg13g2", "sky130"])
def test_composite_vds_of_the_design_against_an_operating_point(tmp_path, kit_name):
    # The load composite of SKY130 and the input composite of SG13G2 read 0.91 and 0.86 of UT ln(1 + ratio)
    # at tt in check-design. The SKY130 input composite reads 1.9 times it, because its lower device
    # (L 5 um) and upper device (L 0.5 um) differ in threshold, which the formula leaves out.
    from paperpad import ic, spice, tables
    kit = kits.get(kit_name)
    design = size.load(kits.ROOT / "designs" / f"opamp_{kit_name}.toml")
    devices, report = size.size_devices(kit, design["intents"], tables.load(kit), design["form"])
    corner = kit.corner("tt")
    starts = size.read_nodesets(kits.ROOT / "benches" / f"kit_{kit_name}.sp")
    deck = check.bench_deck(kit, design, kits.ROOT / "cells" / f"opamp_{kit_name}.spice", corner, "op",
                            check.op_lines(kit, design, devices), starts)
    found = check.read_composites(kit, [corner], [spice.run(kit, deck, tmp_path, "op")], report, design["form"])
    lower = "MN1"    # the SG13G2 input composite's and the SKY130 load composite's lower device
    _, upper, ratio, vds, design_vds = found["tt"][lower]
    drawn = {row[0]: row[8] for row in report}
    ut = kits.thermal_voltage(corner.temp)
    assert vds == pytest.approx(ic.composite_vds(drawn[lower], drawn[upper], ut), rel=0.2)
    assert design_vds == pytest.approx(ut * math.log(1 + ratio))


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_the_gate_fault_says_what_the_composite_check_prints(kit_name):
    config = tomllib.loads((kits.ROOT / "signoff" / f"opamp_{kit_name}.toml").read_text())
    says = [fault["says"] for fault in config["fault"] if fault.get("command", "").startswith("make check-design")]
    form = size.load(kits.ROOT / "designs" / f"opamp_{kit_name}.toml")["form"]
    group, lower, upper = check.composites(form)[0]
    assert group == "input pair"
    found = check.findings(0.3, {}, {}, {}, {}, {}, {"tt": {lower: (group, upper, 10.0, 0.001, 0.06)}}, form, 120.0)
    assert len(says) == 1 and says[0] in found[0][2]


def fake_points(vds):
    """operating_points of the SG13G2 form, with the input composite's lower device at vds."""
    def points(kit, design, netlist_path, devices, report, build, nodesets=()):
        group, lower, upper = check.composites(design["form"])[0]
        return {"tt": {}}, {"tt": {lower: (group, upper, 10.0, vds, 0.06)}}, {"tt": {"idd_ua": 13.0}}
    return points


def test_failing_operating_points_stop_the_gate_before_the_sweeps(tmp_path, monkeypatch):
    monkeypatch.setattr(check, "operating_points", fake_points(0.001))
    monkeypatch.setattr(check, "simulate", lambda *args, **kwargs: pytest.fail("the sweeps and benches ran"))
    pending = tmp_path / "pending"
    pending.write_text("")
    with pytest.raises(check.CheckError, match="(?s)composite MN1/MN2 of the input pair keeps 1.0 mV.*were not run"):
        check.run("sg13g2", tmp_path, pending)


@pytest.mark.parametrize("vds, listed", [(0.001, "paperpad:check-design:sg13g2:composite-MN1   a listed case\n"),
                                         (0.031, "")])
def test_passing_or_listed_operating_points_go_on_to_the_sweeps(tmp_path, monkeypatch, vds, listed):
    monkeypatch.setattr(check, "operating_points", fake_points(vds))
    ran = []

    def simulate(*args, **kwargs):
        ran.append(True)
        raise check.CheckError("the sweeps and benches ran")
    monkeypatch.setattr(check, "simulate", simulate)
    pending = tmp_path / "pending"
    pending.write_text(listed)
    with pytest.raises(check.CheckError, match="the sweeps and benches ran"):
        check.run("sg13g2", tmp_path, pending)
    assert ran == [True]


def test_a_missing_or_garbled_composite_vds_fails():
    from paperpad import spice
    kit = kits.get("sg13g2")
    asked = {name: 0.1 for name in netlist.COMPLEMENT}
    for text in ["vds_mn1 = 0.031\n", "vds_mn1 = 0.031\nvds_mn3 = nan\nvds_mp1 = 0.04\nvds_mp3 = 0.041\nvds_mp7 = 0.05\n"]:
        with pytest.raises(spice.SpiceError, match="composites at tt"):
            check.read_composites(kit, [kit.corner("tt")], [text], report_of(asked), "nmos-input")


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
    found = check.read_benches(keys, texts, {**check.BENCHES, **check.STEP})
    assert found["tt"]["ugb_khz"] == 150.0
    assert math.isnan(found["tt"]["overshoot_small_pct"]) and math.isnan(found["tt"]["settle_small_us"])
    assert check.percent(found["tt"]["overshoot_small_pct"], 10) == " unsettled"
    assert check.percent(12.34) == "    12.3"
    with pytest.raises(spice.SpiceError, match="pm_deg"):
        check.read_benches(keys, ["ugb_khz = 150\n", texts[1]], {**check.BENCHES, **check.STEP})


def test_check_step_prints_each_corner_and_an_unsettled_step(tmp_path, monkeypatch, capsys):
    from paperpad import spice
    kit = kits.get("sky130")
    corners = [corner.name for corner in kit.corners()]

    def run_many(kit, jobs, workers=None, peaks=None, meminfo=None):
        assert [Path(job[1]).parent.name for job in jobs] == corners and {job[2] for job in jobs} == {"smallstep"}
        return ["overshoot_small_pct = 12.34\nsettle_small_us = 5.6\n"] * (len(jobs) - 1) + ["overshoot_up_pct = 40\n"]
    monkeypatch.setattr(spice, "run_many", run_many)
    check.run_step("sky130", tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].split() == ["tt", "12.3", "5.6"]
    assert lines[-1].split() == ["fs_cold", "unsettled", "unsettled"]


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
