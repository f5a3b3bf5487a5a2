# ----------------------------------------------------------------------
# test_size.py     Design file, widths and netlist writer
# ----------------------------------------------------------------------

import dataclasses
import re

import numpy as np
import pytest

from paperpad import ic, kits, netlist, size, tables

DESIGN = kits.ROOT / "designs" / "opamp_sky130.toml"


def edited(tmp_path, old, new, design=DESIGN):
    text = design.read_text()
    assert old in text
    path = tmp_path / design.name
    path.write_text(text.replace(old, new, 1))
    return path


def sized_design(path=DESIGN):
    design = size.load(path)
    kit = kits.get("sky130")
    return size.size_devices(kit, design["intents"], tables.load(kit))


# ----------------------------------------------------------------------
# Design file
# ----------------------------------------------------------------------

def test_design_loads_and_twins_take_the_same_size():
    sized, _ = sized_design()
    assert sized["MP3"].width == sized["MP1"].width
    assert sized["MN4"].parallel == sized["MN2"].parallel
    assert sized["MP5"].series > 1


def test_upper_device_takes_ratio_of_lower_ic():
    design = size.load(DESIGN)
    intents = design["intents"]
    assert intents["MP2"].ic == pytest.approx(intents["MP1"].ic / 100)
    assert intents["MP2"].current == intents["MP1"].current


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(size.DesignError, match="missing"):
        size.load(tmp_path / "none.toml")


def test_missing_device_fails(tmp_path):
    text = DESIGN.read_text()
    start = text.index("[device.MN9]")
    end = text.index("[device.MN10]")
    path = tmp_path / "opamp_sky130.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(size.DesignError, match="MN9 is missing"):
        size.load(path)


def test_garbled_length_fails(tmp_path):
    path = edited(tmp_path, 'l       = 16', 'l       = "16um"')
    with pytest.raises(size.DesignError, match="MN1: l must be a positive number"):
        size.load(path)


def test_broken_toml_fails(tmp_path):
    path = edited(tmp_path, "[device.MN9]", "[device.MN9")
    with pytest.raises(size.DesignError):
        size.load(path)


def test_unknown_key_fails(tmp_path):
    path = edited(tmp_path, "ratio   = 100", "ratio   = 100\nwidth   = 3")
    with pytest.raises(size.DesignError, match="unknown keys width"):
        size.load(path)


def test_device_outside_the_topology_fails(tmp_path):
    path = edited(tmp_path, "[device.MN11]", "[device.MN12]\nl = 1\nfinger = 2.0\nic = 1\nid_na = 1\n\n[device.MN11]")
    with pytest.raises(size.DesignError, match="MN12 is not one the topology sizes"):
        size.load(path)


def test_upper_device_with_unknown_lower_fails(tmp_path):
    path = edited(tmp_path, 'lower   = "MP1"', 'lower   = "MP9"')
    with pytest.raises(size.DesignError, match="MP9"):
        size.load(path)


def test_wrong_kit_fails(tmp_path):
    path = edited(tmp_path, 'kit      = "sky130"', 'kit      = "nokit"')
    with pytest.raises(kits.KitError, match="nokit"):
        size.load(path)


def test_finger_just_under_the_kit_minimum_fails(tmp_path):
    kit = kits.get("sky130")
    table = tables.load(kit)
    path = edited(tmp_path, "finger  = 1.0", "finger  = 0.415")
    design = size.load(path)
    with pytest.raises(size.DesignError, match="under the minimum of sky130_fd_pr__pfet_01v8"):
        size.size_devices(kit, design["intents"], table)
    path = edited(tmp_path, "finger  = 1.0", "finger  = 0.42")
    size.size_devices(kit, size.load(path)["intents"], table)


def test_stack_just_over_26_units_fails(tmp_path):
    kit = kits.get("sky130")
    table = tables.load(kit)
    design = size.load(DESIGN)
    tail = design["intents"]["MP5"]
    parallel, series = ic.units(tail.current, tail.ic, table.i0(tables.Condition(
        kit.pmos, "tt", tail.length, tail.finger, tail.vds, tail.vsb)), tail.length, tail.finger)
    assert parallel == 1
    for units, fails in ((26, False), (27, True)):
        intents = dict(design["intents"], MP5=dataclasses.replace(tail, current=tail.current * series / units))
        if fails:
            with pytest.raises(size.DesignError, match="MP5: a stack of 27 units"):
                size.size_devices(kit, intents, table)
        else:
            sized, _ = size.size_devices(kit, intents, table)
            assert sized["MP5"].series == 26


def test_finger_off_grid_fails(tmp_path):
    kit = kits.get("sky130")
    table = tables.load(kit)
    design = size.load(edited(tmp_path, "finger  = 1.0", "finger  = 1.002"))
    with pytest.raises(size.DesignError, match="grid"):
        size.size_devices(kit, design["intents"], table)


def test_length_outside_the_tables_fails(tmp_path):
    kit = kits.get("sky130")
    table = tables.load(kit)
    design = size.load(edited(tmp_path, "l       = 16", "l       = 20"))
    with pytest.raises(size.DesignError, match="MN1: L 20 um lies outside the swept 0.15 to 16 um"):
        size.size_devices(kit, design["intents"], table)


def test_vds_outside_the_tables_fails(tmp_path):
    kit = kits.get("sky130")
    design = size.load(edited(tmp_path, "vds     = 0.317", "vds     = 0.15"))
    with pytest.raises(size.DesignError, match="MN2: VDS 0.15 V lies outside the swept 0.2 to 1.8 V at tt"):
        size.size_devices(kit, design["intents"], tables.load(kit))


@pytest.mark.parametrize("old, new, text", [
    ("vsb     = 0.525", "vsb     = -0.1", "vsb must be a voltage of 0 or more"),
    ("vsb     = 0.525\n", "", "vsb is missing"),
    ("vds     = 0.233", 'vds     = "half"', "vds must be a voltage of 0 or more"),
])
def test_garbled_bias_fails(tmp_path, old, new, text):
    with pytest.raises(size.DesignError, match=f"device MP1: {text}"):
        size.load(edited(tmp_path, old, new))


def test_devices_read_the_tables_at_their_own_bias():
    kit = kits.get("sky130")
    _, report = sized_design()
    i0 = {row[0]: row[11] for row in report}
    table = tables.load(kit)
    assert i0["MP1"] == pytest.approx(table.i0(tables.Condition(kit.pmos, "tt", 5.0, 2.0, 0.233, 0.525)))
    assert i0["MN10"] == pytest.approx(table.i0(tables.Condition(kit.nmos, "tt", 1.0, 2.0, 0.586, 0.0)))
    assert i0["MP1"] != pytest.approx(table.i0(tables.Condition(kit.pmos, "tt", 5.0, 2.0, 0.9, 0.0)), rel=1e-3)


# ----------------------------------------------------------------------
# Netlist writer
# ----------------------------------------------------------------------

def test_netlist_has_every_device_once_and_no_multiplier():
    sized, _ = sized_design()
    text = netlist.write("opamp", sized, ["test"], kits.get("sky130"))
    assert ".subckt opamp inp inn out ibias vdd vss" in text
    names = re.findall(r"^X(\w+)", text, re.M)
    stack = [name for name in names if name.startswith("MP5")]
    assert len(stack) == sized["MP5"].series
    for name, device in sized.items():
        if name != "MP5":
            count = sum(1 for found in names if found == name or found.rpartition("_")[0] == name)
            assert count == device.parallel, name
    assert not re.search(r"\b(m|nf)\s*=", text)


def test_fingers_are_written_apart():
    device = netlist.Sized("MN11", "n", "nmodel", 1.0, 2.0, 3, 1)
    assert netlist.instances(device, kits.get("sky130")) == [
        "XMN11_1 nb nb vss vss nmodel w=2 l=1",
        "XMN11_2 nb nb vss vss nmodel w=2 l=1",
        "XMN11_3 nb nb vss vss nmodel w=2 l=1",
    ]


def test_stack_runs_from_source_to_drain():
    device = netlist.Sized("MP5", "p", "pmodel", 0.5, 1.0, 1, 3)
    lines = netlist.instances(device, kits.get("sky130"))
    assert lines == [
        "XMP5A tail_1 ibias vdd vdd pmodel w=1 l=0.5",
        "XMP5B tail_2 ibias tail_1 vdd pmodel w=1 l=0.5",
        "XMP5C tail ibias tail_2 vdd pmodel w=1 l=0.5",
    ]


def test_committed_netlist_is_the_one_the_design_gives():
    sized, report = sized_design()
    committed = (kits.ROOT / "cells" / "opamp_sky130.spice").read_text()
    body = committed[committed.index(".subckt"):]
    fresh = netlist.write("opamp", sized, ["test"], kits.get("sky130"))
    assert fresh[fresh.index(".subckt"):] == body


# ----------------------------------------------------------------------
# Common-mode window
# ----------------------------------------------------------------------

def flat(vcm, low, high):
    """Margins that hold from low to high, set by device A below and B above."""
    return {"A": vcm - low, "B": high - vcm}


def test_window_edges_and_their_limiting_devices():
    vcm = np.round(np.arange(0, 1.0001, 0.01), 4)
    low, high, limit_low, limit_high = size.window(vcm, flat(vcm, 0.2, 0.6))
    assert (low, high) == pytest.approx((0.2, 0.6))
    assert (limit_low, limit_high) == ("A", "B")


@pytest.mark.parametrize("deeper", ["A", "C"])
def test_edge_names_the_device_furthest_out_in_either_order(deeper):
    vcm = np.round(np.arange(0, 1.0001, 0.01), 4)
    found = {"A": vcm - 0.2, "C": vcm - 0.2, "B": 0.6 - vcm}
    found[deeper] = found[deeper] - 0.001
    _, _, limit_low, _ = size.window(vcm, found)
    assert limit_low == deeper


def test_vcm_just_past_each_edge_fails():
    windows = {"tt": (0.2, 0.6, "A", "B")}
    size.check_vcm(0.25, windows)
    size.check_vcm(0.55, windows)
    with pytest.raises(size.DesignError, match="tt: VCM 0.249"):
        size.check_vcm(0.249, windows)
    with pytest.raises(size.DesignError, match="tt: VCM 0.551"):
        size.check_vcm(0.551, windows)


def test_empty_window_names_the_corner_and_device():
    vcm = np.linspace(0, 1, 11)
    found = {"A": np.full(11, -0.1), "B": np.ones(11)}
    windows = {"tt": (0.0, 1.0, "x", "y"), "ss_cold": size.window(vcm, found)}
    with pytest.raises(size.DesignError, match="ss_cold: the common-mode window is empty .A leaves"):
        size.check_vcm(0.5, windows)


@pytest.mark.parametrize("order", ["wide first", "wide last"])
def test_widest_run_is_taken_in_either_order(order):
    vcm = np.round(np.arange(0, 1.0001, 0.01), 4)
    good = ((vcm >= 0.1) & (vcm <= 0.4)) | ((vcm >= 0.6) & (vcm <= 0.7))
    if order == "wide last":
        good = good[::-1]
    low, high, _, _ = size.window(vcm, {"A": np.where(good, 1.0, -1.0)})
    expected = (0.1, 0.4) if order == "wide first" else (0.6, 0.9)
    assert (low, high) == pytest.approx(expected)


def test_garbled_margins_fail():
    vcm = np.linspace(0, 1, 5)
    with pytest.raises(size.DesignError, match="missing or unequal"):
        size.window(vcm, {"A": [1, 1, float("nan"), 1, 1]})
    with pytest.raises(size.DesignError, match="missing or unequal"):
        size.window(vcm, {"A": [1, 1, 1]})
    with pytest.raises(size.DesignError, match="no points"):
        size.window([], {"A": []})


def test_saturation_voltage_is_four_ut_in_weak_inversion():
    ut = 0.025852
    assert size.vdsat(0.0, ut) == pytest.approx(4 * ut)
    assert size.vdsat(100.0, ut) == pytest.approx(2 * ut * np.sqrt(100.25) + 3 * ut)


# ----------------------------------------------------------------------
# Mirrors and composites
# ----------------------------------------------------------------------

MIRRORS = {"MP6": ["MP5", "MP7", "MP8"], "MN11": ["MN10"]}


def test_every_current_source_matches_its_diode_in_length_and_finger():
    sized, _ = sized_design()
    for diode, sources in MIRRORS.items():
        for source in sources:
            assert (sized[source].length, sized[source].finger) == (sized[diode].length, sized[diode].finger)


def test_composite_vds_against_an_operating_point(tmp_path):
    from paperpad import ic, spice
    kit = kits.get("sky130")
    deck = "\n".join([
        "* composite at ratio 100",
        *kit.model_lines("tt"),
        ".temp 27",
        "iload 0 d 10n",
        f"xlower x d 0 0 {kit.nmos} w=2 l=16 nf=1",
        f"xupper d d x 0 {kit.nmos} w=200 l=1 nf=100",
        ".control", "op", "let vx = v(x)", "print vx", ".endc", ".end", ""])
    found = spice.values(spice.run(kit, deck, tmp_path, "composite"))
    table = tables.load(kit)
    i0_lower = table.i0(tables.Condition(kit.nmos, "tt", 16.0, 2.0, 0.2, 0.0))
    i0_upper = table.i0(tables.Condition(kit.nmos, "tt", 1.0, 2.0, 0.9, 0.0))
    lower = ic.inversion(10e-9, 2, 16, i0_lower)
    upper = ic.inversion(10e-9, 200, 1, i0_upper)
    predicted = ic.composite_vds(lower, upper, kits.thermal_voltage(27))
    assert found["vx"] == pytest.approx(predicted, rel=0.15)


def sweep_at(tmp_path, kit_name, corner_name):
    """The window sweeps of the committed design at one corner: (design, inversions, corner, voltages)."""
    from paperpad import spice
    kit = kits.get(kit_name)
    design = size.load(kits.ROOT / "designs" / f"opamp_{kit_name}.toml")
    _, report = size.size_devices(kit, design["intents"], tables.load(kit), design["form"])
    corner = kit.corner(corner_name)
    starts = size.read_nodesets(kits.ROOT / "benches" / f"kit_{kit_name}.sp")
    (deck, _, name, kit_mode), = size.window_jobs(kit, design, kits.ROOT / "cells" / f"opamp_{kit_name}.spice", report,
                                                  tmp_path, [corner], starts)
    spice.run(kit, deck, tmp_path, name, kit_mode)
    return design, size.inversions_of(report), corner, size.read_window(tmp_path, corner.vdd)


def test_lower_edge_at_tt_against_hand_calculation(tmp_path):
    # The follower sink's VDS is out, which follows VCM, so the lower edge lies where
    # VCM reaches MN10's EKV saturation voltage: 2 UT sqrt(IC + 0.25) + 3 UT.
    design, inversions, corner, voltages = sweep_at(tmp_path, "sky130", "tt")
    ut = kits.thermal_voltage(27)
    low, high, limit_low, _ = size.window(voltages["inp"], size.margins(voltages, inversions, ut))
    hand = 2 * ut * np.sqrt(inversions["MN10"] + 0.25) + 3 * ut
    assert limit_low == "MN10"
    assert hand <= low < hand + size.SWEEP_STEP + 0.002


def test_each_sweep_stops_one_step_past_its_first_failing_point(tmp_path):
    design, inversions, corner, voltages = sweep_at(tmp_path, "sky130", "tt")
    found = size.margins(voltages, inversions, kits.thermal_voltage(corner.temp))
    good = np.all([values >= 0 for values in found.values()], axis=0)
    vcm = voltages["inp"]
    centre = int(np.argmin(np.abs(vcm - design["vcm"])))
    assert np.allclose(np.diff(vcm), size.SWEEP_STEP, atol=1e-6)
    assert good[centre]
    below, above = good[:centre][::-1], good[centre + 1:]
    for side in (below, above):
        first = int(np.argmin(side))
        assert not side[first] and side[:first].all()
        assert len(side) == first + 2


def sweep_files(folder, up, down, nodes=size.NODES):
    """Raw files of two sweeps from hand-made VCM points, through a resistor divider deck."""
    from paperpad import spice
    kit = kits.get("sky130")
    lines = ["* sweeps by hand", "vp inp 0 0", "rp inp out 1k", "rq out 0 1k"]
    lines += [f"r{node} xdut.{node} 0 1k" for node in nodes]
    lines += [".control", f"dc vp {up[0]} {up[1]} {up[2]}",
              "write window_up.raw v(inp) v(out) " + " ".join(f"v(xdut.{node})" for node in nodes),
              f"dc vp {down[0]} {down[1]} {down[2]}",
              "write window_down.raw v(inp) v(out) " + " ".join(f"v(xdut.{node})" for node in nodes), ".endc", ".end", ""]
    spice.run(kit, "\n".join(lines), folder, "window")


def test_sweeps_are_joined_at_vcm_in_rising_order(tmp_path):
    sweep_files(tmp_path, (0.5, 0.8, 0.1), (0.5, 0.2, -0.1))
    voltages = size.read_window(tmp_path, 1.8)
    assert voltages["inp"] == pytest.approx([0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8])
    assert voltages["out"] == pytest.approx(voltages["inp"] / 2)


def test_sweeps_from_two_starting_points_fail(tmp_path):
    sweep_files(tmp_path, (0.5, 0.8, 0.1), (0.4, 0.2, -0.1))
    with pytest.raises(size.DesignError, match="do not run outward from one VCM"):
        size.read_window(tmp_path, 1.8)


def test_window_sweep_without_a_node_or_a_file_fails(tmp_path):
    from paperpad import spice
    sweep_files(tmp_path, (0.5, 0.8, 0.1), (0.5, 0.2, -0.1), nodes=size.NODES[1:])
    with pytest.raises(size.DesignError, match="holds no v\\(xdut.tail\\)"):
        size.read_window(tmp_path, 1.8)
    sweep_files(tmp_path, (0.5, 0.8, 0.1), (0.5, 0.2, -0.1))
    (tmp_path / "window_down.raw").unlink()
    with pytest.raises(spice.SpiceError, match="window_down.raw"):
        size.read_window(tmp_path, 1.8)


def edge_voltages(vcm, follower):
    """Nets of the PMOS-input form at the given VCM points, every margin wide but MN10's, whose VDS
    is out = follower."""
    vcm = np.asarray(vcm, dtype=float)
    nets = {"tail": 1.0, "xa": 1.0, "xb": 1.0, "d1": 0.5, "n1": 0.5, "ya": 0.1, "yb": 0.1, "n2": 1.0, "z": 0.1,
            "nb": 0.6}
    found = {name: np.full(len(vcm), value) for name, value in nets.items()}
    found.update(inp=vcm, out=np.asarray(follower, dtype=float))
    return found


EDGE_IC = {name: 0.0 for name in size.SATURATED}


def judge(found, swept=None):
    corner = kits.get("sky130").corner("tt")
    swept = swept or edge_voltages([0.0, 0.1, 0.2, 0.3], [0.0, 0.1, 0.2, 0.3])
    size.judge_edge(corner, "lower", 0.11, found, swept, EDGE_IC, "pmos-input")


def test_an_edge_that_holds_in_the_kit_mode_passes():
    vdsat = size.vdsat(0.0, kits.thermal_voltage(27))
    judge(edge_voltages([vdsat + 0.005, vdsat - 0.005], [vdsat + 0.005, vdsat - 0.005]))


@pytest.mark.parametrize("shift, text", [(-0.006, "does not hold"), (0.006, "does not hold")])
def test_an_edge_on_the_other_side_in_the_kit_mode_fails(shift, text):
    vdsat = size.vdsat(0.0, kits.thermal_voltage(27))
    points = [vdsat + 0.005, vdsat - 0.005]
    with pytest.raises(size.DesignError, match=f"tt: the lower edge at 0.110 V {text}"):
        judge(edge_voltages(points, [point + shift for point in points]))


def test_a_least_margin_just_past_the_agreement_fails():
    vdsat = size.vdsat(0.0, kits.thermal_voltage(27))
    points = np.array([vdsat + 0.005, vdsat - 0.005])
    judge(edge_voltages(points, points + 0.0009))
    with pytest.raises(size.DesignError, match="least margin at the lower edge lies 1.10 mV"):
        judge(edge_voltages(points, points + 0.0011))


def test_an_edge_run_of_one_point_fails():
    with pytest.raises(size.DesignError, match="holds 1 points, not 2"):
        judge(edge_voltages([0.1], [0.1]))


def test_an_edge_at_the_supply_is_not_run_again():
    assert size.edge_points((0.12, 0.83, "MN10", "MP5"), 1.8) == {"lower": (0.12, 0.11), "upper": (0.83, 0.84)}
    assert size.edge_points((0.0, 1.8, "sweep start", "sweep end"), 1.8) == {}
    assert size.edge_points((None, None, "MN10", "MN10"), 1.8) == {}


def test_vcm_outside_the_supply_is_refused():
    kit = kits.get("sky130")
    design = dict(size.load(DESIGN), vcm=1.9)
    _, report = sized_design()
    with pytest.raises(size.DesignError, match="outside the supply"):
        size.window_deck(kit, design, kits.ROOT / "cells" / "opamp_sky130.spice", kit.corner("tt"),
                         size.inversions_of(report))


# ----------------------------------------------------------------------
# Margins at VCM and the n1 bound
# ----------------------------------------------------------------------

def margins_at(values):
    names = list(size.SATURATED)
    return {corner: {name: value.get(name, 0.2) for name in names} for corner, value in values.items()}


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_least_margin_names_its_device_and_corner_in_either_order(order):
    values = {order[0]: {"MN4": -0.010}, order[1]: {"MN2": -0.030}}
    expected = order[1]
    with pytest.raises(size.DesignError, match=f"{expected}: MN2 leaves saturation at VCM by 30 mV"):
        size.check_margins(margins_at(values))


def test_margin_just_under_zero_fails():
    size.check_margins(margins_at({"ff_hot": {"MN4": 0.001}}))
    with pytest.raises(size.DesignError, match="ff_hot: MN4 leaves saturation"):
        size.check_margins(margins_at({"ff_hot": {"MN4": -0.001}}))


def test_n1_margin_from_the_tables_against_an_operating_point(tmp_path):
    # SG13G2, tt: the margin of MP4 under n1 is VSG of the driver less x of the load
    # and the saturation voltage of MP4. A factor of 2 in UT moves it by about 150 mV.
    from paperpad import spice
    kit = kits.get("sg13g2")
    design = size.load(kits.ROOT / "designs" / "opamp_sg13g2.toml")
    table = tables.load(kit)
    _, report = size.size_devices(kit, design["intents"], table, design["form"])
    predicted = size.n1_margin(table, kit, report, design["form"])
    deck = size.gain_deck(kit, design["cell"], kits.ROOT / "cells" / "opamp_sg13g2.spice", kit.corner("tt"),
                          design["vcm"], design["iref"])
    deck = deck.replace("ac dec 20 0.1 1g", "op\nlet vsd4 = v(xdut.yb) - v(xdut.n1)\nprint vsd4\nquit")
    found = spice.values(spice.run(kit, deck, tmp_path, "n1"))
    inversion = {row[0]: row[8] for row in report}["MP4"]
    simulated = found["vsd4"] - size.vdsat(inversion, kits.thermal_voltage(27))
    assert predicted == pytest.approx(simulated, abs=0.03)


def test_driver_gate_voltage_from_the_sweep_against_an_operating_point(tmp_path):
    # SG13G2, tt: VSG of the PMOS driver is VDD - n1, about 0.56 V, where n1 itself is
    # about 0.64 V, so reading n1 in place of VSG misses by some 80 mV.
    from paperpad import spice
    kit = kits.get("sg13g2")
    design = size.load(kits.ROOT / "designs" / "opamp_sg13g2.toml")
    corner = kit.corner("tt")
    netlist_path = kits.ROOT / "cells" / "opamp_sg13g2.spice"
    _, report = size.size_devices(kit, design["intents"], tables.load(kit), design["form"])
    starts = size.read_nodesets(kits.ROOT / "benches" / "kit_sg13g2.sp")
    spice.run(kit, size.window_deck(kit, design, netlist_path, corner, size.inversions_of(report), starts),
              tmp_path / "sweep", "window", False)
    voltages = size.read_window(tmp_path / "sweep", corner.vdd)
    swept = float(np.interp(design["vcm"], voltages["inp"], size.DRIVE[design["form"]](voltages)))
    deck = size.gain_deck(kit, design["cell"], netlist_path, corner, design["vcm"], design["iref"], starts)
    deck = deck.replace("ac dec 20 0.1 1g", "op\nlet vsg7 = v(vdd) - v(xdut.n1)\nprint vsg7\nquit")
    found = spice.values(spice.run(kit, deck, tmp_path / "op", "drive"))
    assert swept == pytest.approx(found["vsg7"], abs=0.01)


def test_n2_pole_of_a_known_stage(tmp_path):
    # R2 = 100 kOhm and C2 = 1.59 pF put the pole at 1 MHz; a factor of 2 pi or a swapped
    # stage would land a decade or more away.
    from paperpad import spice
    kit = kits.get("sky130")
    deck = size.gain_deck(kit, "opamp", kits.ROOT / "tests" / "cases" / "toy_stages.sp", kit.corner("tt"), 0.9, 1e-6)
    found = spice.values(spice.run(kit, deck, tmp_path, "gains"))
    assert found["a2_db"] == pytest.approx(40.0, abs=0.01)
    assert found["n2_pole_hz"] == pytest.approx(1e6, rel=0.02)


def test_n2_pole_missing_fails(tmp_path):
    # A2 that stays flat to the end of the sweep gives no pole, which must not pass as one.
    from paperpad import spice
    kit = kits.get("sky130")
    design = {"cell": "opamp", "vcm": 0.9, "iref": 1e-6}
    netlist_path = tmp_path / "flat.sp"
    netlist_path.write_text((kits.ROOT / "tests" / "cases" / "toy_stages.sp").read_text()
                            .replace("c2     n2   vss  1.5915494e-12", "c2     n2   vss  1e-21"))
    with pytest.raises(spice.SpiceError, match="n2_pole_hz"):
        corners = [kit.corner("tt")]
        size.read_gains(corners, spice.run_many(kit, size.gain_jobs(kit, design, netlist_path, tmp_path, corners)))


# ----------------------------------------------------------------------
# Device models
# ----------------------------------------------------------------------

SG13G2_DESIGN = kits.ROOT / "designs" / "opamp_sg13g2.toml"
SG13G2_MIRRORS = {"MP6": ["MP10", "MP11"], "MN11": ["MN5", "MN7"]}


def sg13g2_edited(tmp_path, old, new):
    return edited(tmp_path, old, new, SG13G2_DESIGN)


def test_every_sg13g2_current_source_shares_model_length_and_finger_with_its_diode():
    design = size.load(SG13G2_DESIGN)
    kit = kits.get("sg13g2")
    sized, _ = size.size_devices(kit, design["intents"], tables.load(kit), design["form"])
    for diode, sources in SG13G2_MIRRORS.items():
        for source in sources:
            assert (sized[source].model, sized[source].length, sized[source].finger) == \
                (sized[diode].model, sized[diode].length, sized[diode].finger)


def test_device_of_the_wrong_polarity_fails(tmp_path):
    path = sg13g2_edited(tmp_path, '[device.MP6]\n', '[device.MP6]\ndevice  = "sg13_hv_nmos"\n')
    with pytest.raises(size.DesignError, match="MP6: sg13_hv_nmos is no PMOS"):
        size.load(path)


@pytest.mark.parametrize("model", ['"nokit_nmos"', "3"])
def test_unknown_or_garbled_device_fails(tmp_path, model):
    path = sg13g2_edited(tmp_path, '[device.MP6]\n', f'[device.MP6]\ndevice  = {model}\n')
    with pytest.raises(size.DesignError, match="MP6"):
        size.load(path)


def test_device_key_defaults_to_the_core_model():
    design = size.load(DESIGN)
    kit = kits.get("sky130")
    assert {intent.model for intent in design["intents"].values()} == {kit.nmos, kit.pmos}


def test_thick_oxide_length_just_under_its_minimum_fails(tmp_path):
    kit = kits.get("sg13g2")
    table = tables.load(kit)
    block = '[device.MP6]\ndevice  = "sg13_hv_pmos"\n'
    path = sg13g2_edited(tmp_path, '[device.MP6]\n', block)
    text = path.read_text()
    start = text.index(block)
    end = text.index("\n[device.", start + 1)
    for length, fails in ((0.39, True), (0.4, False)):
        entry = re.sub(r"^l\s*=.*$", f"l       = {length}", text[start:end], flags=re.M)
        entry = re.sub(r"^finger\s*=.*$", "finger  = 1.0", entry, flags=re.M)
        path.write_text(text[:start] + entry + text[end:])
        design = size.load(path)
        if fails:
            with pytest.raises(size.DesignError, match="under the minimum of sg13_hv_pmos"):
                size.size_devices(kit, design["intents"], table, design["form"])
        else:
            try:
                size.size_devices(kit, design["intents"], table, design["form"])
            except size.DesignError as error:
                assert "minimum" not in str(error)
