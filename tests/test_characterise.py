# ----------------------------------------------------------------------
# test_characterise.py     Sweep extraction and the summary figures
# ----------------------------------------------------------------------

import re

import numpy as np
import pytest

from paperpad import characterise, kits, spice, tables


def ekv_sweep(n, i0, width, length, vt=0.45, temp=27.0):
    """Drain current of the EKV interpolation, whose gm/ID is the fitted form exactly."""
    ut = kits.thermal_voltage(temp)
    gate = np.arange(0, 1.8001, 0.005)
    level = np.log1p(np.exp((gate - vt) / (2 * n * ut))) ** 2
    return gate, i0 * width / length * level


@pytest.mark.parametrize("n, i0", [(1.5, 5e-7), (1.9, 2e-7)])
def test_fit_recovers_the_ekv_parameters(n, i0):
    gate, drain = ekv_sweep(n, i0, 2.0, 1.0)
    found_n, found_i0, rms = characterise.fit(gate, drain, 2.0, 1.0, kits.thermal_voltage(27))
    assert found_n == pytest.approx(n, rel=0.02)
    assert found_i0 == pytest.approx(i0, rel=0.05)
    assert rms < 0.02


def test_fit_fails_on_a_sweep_that_never_reaches_moderate_inversion():
    gate = np.linspace(0, 0.1, 50)
    drain = 1e-15 * np.exp(gate / 0.04)
    with pytest.raises(characterise.CharacteriseError, match="does not reach"):
        characterise.fit(gate, drain, 2.0, 1.0, kits.thermal_voltage(27))


def test_usable_part_leaves_out_the_leakage_floor_and_a_falling_tail():
    gate, drain = ekv_sweep(1.4, 7e-7, 2.0, 1.0)
    floor = drain + 1e-10
    floor[-5:] = floor[-6] * np.linspace(0.99, 0.95, 5)
    mask = characterise.usable(gate, floor)
    level = floor / (7e-7 * 2.0)
    assert not mask[0] and not mask[-1] and not mask[-5:].any()
    assert mask[int(np.argmin(np.abs(level - 1.0)))]
    first = int(np.argmax(mask))
    # The floor halves the slope of log ID where the device's own current equals it.
    assert 5e-11 < drain[first] < 2e-10


def test_extract_fails_on_a_sweep_without_current():
    gate = np.arange(0, 1.8001, 0.005)
    curve = {name: np.zeros(len(gate)) for name in ("id", "gm", "gds", "cgg")}
    with pytest.raises(characterise.CharacteriseError, match="only 0 usable points"):
        characterise.extract(gate, curve, 2.0, 1.0, kits.thermal_voltage(27))


def test_extract_gives_the_table_of_an_ekv_device():
    ut = kits.thermal_voltage(27)
    gate, drain = ekv_sweep(1.4, 7e-7, 2.0, 1.0)
    gm = np.gradient(drain, gate)
    curve = {"id": drain, "gm": gm, "gds": drain * 0.05, "cgg": np.full(len(gate), 2e-15)}
    summary, table = characterise.extract(gate, curve, 2.0, 1.0, ut)
    assert summary["n"] == pytest.approx(1.4, rel=0.03)
    assert summary["i0_a"] == pytest.approx(7e-7, rel=0.05)
    # The EKV VT is the VGS where IC = ln(2)^2, 0.45 V in ekv_sweep.
    assert summary["vt"] == pytest.approx(0.45, abs=0.01)
    assert table["cgg_ff_um2"][0] == pytest.approx(1.0)
    assert table["gm_id"][0] > table["gm_id"][-1]


def test_missing_sweep_file_fails(tmp_path):
    kit = kits.get("sky130")
    with pytest.raises(characterise.CharacteriseError, match="the sweep wrote no waveform"):
        characterise.read_sweep(kit, "n", tmp_path, 1)


def test_empty_sweep_fails(tmp_path):
    kit = kits.get("sky130")
    corner = kit.corner("tt")
    deck = characterise.sweep_deck(kit, "n", 1.0, corner).replace(
        f"dc vg {characterise.GATE_START:g} {corner.vdd:g}", f"dc vg 0 0.01")
    spice.run(kit, deck, tmp_path, "sweep")
    with pytest.raises(characterise.CharacteriseError, match="the sweep holds 3 points"):
        characterise.read_sweep(kit, "n", tmp_path, len(characterise.conditions(kit, corner)))


def test_vds_follows_the_corner_supply_and_vsb_is_one_grid_at_every_width():
    kit = kits.get("sg13g2")
    for corner in characterise.CORNERS:
        supply = kit.corner(corner).vdd
        grid = characterise.conditions(kit, kit.corner(corner)) + characterise.conditions(kit, kit.corner(corner), [10.0])
        assert len(grid) == 24
        for width in (kit.min_width, 1.0, 2.0, 10.0):
            assert {vds for found, vds, vsb in grid if found == width and vsb == 0} == {0.2, supply / 2, supply}
            assert [vsb for found, vds, vsb in grid if found == width and vsb > 0] == [0.15, 0.3, 0.6]
            assert {vds for found, vds, vsb in grid if found == width and vsb > 0} == {supply / 2}


@pytest.mark.parametrize("name, model, length", [("sky130", "sky130_fd_pr__nfet_01v8", 0.15), ("sg13g2", "sg13_hv_pmos", 0.4)])
def test_wide_finger_is_swept_at_the_driver_length_only(name, model, length):
    kit = kits.get(name)
    corner = kit.corner("tt")
    narrow = [kit.min_width, 1.0, 2.0]
    assert characterise.sweep_widths(kit, model, length) == [narrow, [10.0]]
    assert all(characterise.sweep_widths(kit, model, known) == [narrow]
               for known in characterise.LENGTHS[model] if known != length)
    other = kit.pmos if model == kit.nmos else kit.nmos
    assert characterise.sweep_widths(kit, other, length) == [narrow]

    # The wide finger has a deck of its own, and the deck of the others is the one without it.
    wide = characterise.sweep_deck(kit, model, length, corner, [10.0])
    assert [line.split()[0] for line in wide.splitlines() if line.startswith("x")] == [f"x{index}" for index in range(1, 7)]
    assert all(line.endswith(kit.size_text(10.0, length)) for line in wide.splitlines() if line.startswith("x"))
    assert characterise.sweep_deck(kit, model, length, corner, narrow) == characterise.sweep_deck(kit, model, length, corner)


def test_thick_oxide_lengths_start_at_the_model_minimum():
    kit = kits.get("sg13g2")
    for model, shortest in (("sg13_hv_nmos", 0.45), ("sg13_hv_pmos", 0.4)):
        assert characterise.LENGTHS[model][0] == kit.device(model).min_length == shortest
        assert characterise.LENGTHS[model][-1] == 8
    deck = characterise.sweep_deck(kit, "sg13_hv_pmos", 0.4, kit.corner("ss_cold"))
    assert "cornerMOShv.lib mos_ss" in deck and "cornerMOSlv.lib" not in deck
    assert "@n.x1.nsg13_hv_pmos[gm]" in deck and "vb4 b4 0 0.15" in deck


# ----------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------

def raw_file(path, flags="real", points=3, cut=0):
    names = ["v(v-sweep)", "i(vd1)"]
    header = ["Title: * test", "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    values = np.array([[0.1 * row, -1e-9 * (row + 1)] for row in range(points)], dtype="<f8")
    data = ("\n".join(header) + "\nBinary:\n").encode() + values.tobytes()
    path.write_bytes(data[:len(data) - cut])
    return values


def test_raw_reader_gives_each_vector(tmp_path):
    values = raw_file(tmp_path / "a.raw")
    found = spice.read_raw(tmp_path / "a.raw")
    assert list(found) == ["v(v-sweep)", "i(vd1)"]
    assert np.array_equal(found["i(vd1)"], values[:, 1])


def test_raw_reader_agrees_with_spicelib_on_a_sweep(tmp_path):
    from spicelib import RawRead
    kit = kits.get("sky130")
    corner = kit.corner("tt")
    spice.run(kit, characterise.sweep_deck(kit, "n", 1.0, corner), tmp_path, "sweep")
    found = spice.read_raw(tmp_path / "sweep.raw")
    raw = RawRead(str(tmp_path / "sweep.raw"))
    assert len(found) == len(raw.get_trace_names())
    for name in raw.get_trace_names():
        assert np.array_equal(found[name.lower()], np.asarray(raw.get_trace(name).get_wave()).real)


@pytest.mark.parametrize("flags, cut, text", [("real", 8, "40 bytes of data against 48"),
                                              ("complex", 0, "only a real plot"),
                                              ("real", 60, "no binary data block")])
def test_garbled_raw_file_fails(tmp_path, flags, cut, text):
    raw_file(tmp_path / "a.raw", flags=flags, cut=cut)
    with pytest.raises(spice.SpiceError, match=text):
        spice.read_raw(tmp_path / "a.raw")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="waveform file is missing"):
        spice.read_raw(tmp_path / "none.raw")


def test_pelgrom_coefficient_by_hand():
    # ln ID of two samples 0.02 apart: std 0.01414; over gm/ID 20 that is 0.707 mV,
    # times sqrt(2 um x 1 um) is 1.0 mV um.
    currents = np.exp(np.array([-0.01, 0.01]))
    assert characterise.pelgrom(currents, 20.0, 2.0, 1.0) == pytest.approx(1.0, rel=1e-3)


def test_wrong_kit_fails():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.get("nokit")


# ----------------------------------------------------------------------
# Summary figures against a second simulation
# ----------------------------------------------------------------------

def summary_row(kit, device, length=1.0, width=2.0):
    loaded = tables.load(kit)
    rows = loaded.summary
    vds = round(kit.corner("tt").vdd / 2, 4)
    pick = rows[(rows["device"] == device) & (rows["corner"] == "tt") & (rows["l_um"] == length)
                & (rows["w_um"] == width) & (rows["vds"] == vds) & (rows["vsb"] == 0)]
    assert len(pick) == 1
    return pick.iloc[0]


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_slope_factor_against_the_weak_inversion_slope(name, tmp_path):
    # n_peak is 1 / (UT max gm/ID); a second run reads the subthreshold slope from two
    # operating points 20 mV apart around the peak, where ID grows as exp(VGS / (n UT)).
    kit = kits.get(name)
    row = summary_row(kit, kit.nmos, 16.0)
    vds = round(kit.corner("tt").vdd / 2, 4)
    rows = tables.load(kit).groups[(kit.nmos, "tt", 16.0, 2.0, vds, 0.0)]
    low = float(rows["vgs"].iloc[int(np.argmax(rows["gm_id"].to_numpy()))]) - 0.01
    deck = "\n".join([
        "* subthreshold slope", *kit.model_lines("tt"), f"vd d 0 {vds}", f"vg1 g1 0 {low:.4f}", f"vg2 g2 0 {low + 0.02:.4f}",
        kit.instance("x1", "d", "g1", "0", "0", "n", 2.0, 16.0), kit.instance("x2", "d", "g2", "0", "0", "n", 2.0, 16.0),
        ".control", "op", "let ratio = @m.x2.msky130_fd_pr__nfet_01v8[id] / @m.x1.msky130_fd_pr__nfet_01v8[id]"
        if name == "sky130" else "let ratio = @n.x2.nsg13_lv_nmos[ids] / @n.x1.nsg13_lv_nmos[ids]",
        "print ratio", ".endc", ".end", ""])
    found = spice.values(spice.run(kit, deck, tmp_path, "slope"))
    slope = 0.02 / np.log(spice.need(found, ["ratio"], "slope")[0]) / kits.thermal_voltage(27)
    print(f"\n{name}: n_peak {row['n_peak']:.3f}, slope {slope:.3f}, fitted n {row['n']:.3f}")
    assert row["n_peak"] == pytest.approx(slope, rel=0.05)


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_threshold_against_an_operating_point(name, tmp_path):
    # At VGS = VT the drain current is ln(2)^2 I0 W/L by the definition of the summary.
    kit = kits.get(name)
    row = summary_row(kit, kit.nmos)
    vds = round(kit.corner("tt").vdd / 2, 4)
    deck = "\n".join([
        "* current at VT", *kit.model_lines("tt"), f"vd d 0 {vds}", f"vg g 0 {row['vt']:.5f}",
        kit.instance("x1", "d", "g", "0", "0", "n", 2.0, 1.0),
        ".control", "op", "let id = -i(vd)", "print id", ".endc", ".end", ""])
    found = spice.values(spice.run(kit, deck, tmp_path, "vt"))
    expected = np.log(2) ** 2 * row["i0_a"] * 2.0
    assert spice.need(found, ["id"], "vt")[0] == pytest.approx(expected, rel=0.03)


def test_pelgrom_coefficient_against_diode_offsets(tmp_path):
    # A second method on 200 samples: diodes forced with the current of IC 1, whose
    # gate voltages spread directly, with no gm/ID in between.
    kit = kits.get("sky130")
    row = summary_row(kit, kit.nmos)
    current = row["i0_a"] * 2.0
    lines = ["* diode offsets", *kit.model_lines("tt", mismatch=True), f".option seed={characterise.MISMATCH_SEED + 1}"]
    for index in range(1, 201):
        lines += [f"i{index} 0 g{index} {current:.5g}", kit.instance(f"x{index}", f"g{index}", f"g{index}", "0", "0", "n", 2.0, 1.0)]
    lines += [".control", "op"] + [f"print v(g{index})" for index in range(1, 201)] + [".endc", ".end", ""]
    text = spice.run(kit, "\n".join(lines), tmp_path, "diodes")
    gates = np.array([float(value) for value in re.findall(r"^v\(g\d+\) = (\S+)", text, re.M)])
    assert len(gates) == 200
    avt = np.std(gates, ddof=1) * np.sqrt(2.0) * 1000
    print(f"\nAVT {row['avt_mv_um']:.3f} mV um from the tables, {avt:.3f} from diode offsets")
    assert row["avt_mv_um"] == pytest.approx(avt, rel=0.2)


# ----------------------------------------------------------------------
# Intrinsic gain of the SG13G2 devices
# ----------------------------------------------------------------------

SG13G2_DEVICES = ["sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos"]


def intrinsic_gain(loaded, model, length):
    """gm/gds at IC 0.1, tt, a 2 um finger, VDS 0.6 V and VSB 0."""
    found = loaded.at_ic(tables.Condition(model, "tt", length, 2.0, 0.6, 0.0), 0.1)
    return found["gm_id"] / found["gds_id"], found["vgs"]


def test_weak_inversion_gain_of_the_sg13g2_devices(tmp_path, capsys):
    kit = kits.get("sg13g2")
    loaded = tables.load(kit)
    gains = {(model, length): intrinsic_gain(loaded, model, length)[0]
             for model in SG13G2_DEVICES for length in (1.0, 4.0)}
    with capsys.disabled():
        print("\nsg13g2 gm/gds at IC 0.1, tt, W 2 um, VDS 0.6 V")
        for model in SG13G2_DEVICES:
            print(f"{model:14s}{gains[(model, 1.0)]:8.0f} at L 1 um{gains[(model, 4.0)]:8.0f} at L 4 um")
    for length in (1.0, 4.0):
        assert gains[("sg13_hv_nmos", length)] > 3 * gains[("sg13_lv_nmos", length)]
    for model in SG13G2_DEVICES:
        assert gains[(model, 4.0)] > gains[(model, 1.0)]

    # A second simulation at one point: the operating point of sg13_hv_nmos at L 4 um.
    gain, vgs = intrinsic_gain(loaded, "sg13_hv_nmos", 4.0)
    deck = "\n".join([
        "* intrinsic gain of sg13_hv_nmos", *kit.model_lines("tt", models=("sg13_hv_nmos",)),
        "vd d 0 0.6", f"vg g 0 {vgs:.5f}", kit.instance("x1", "d", "g", "0", "0", "sg13_hv_nmos", 2.0, 4.0),
        ".control", "op", f"let gain = {kit.operating_point('x1', 'sg13_hv_nmos', 'gm')}"
        f" / {kit.operating_point('x1', 'sg13_hv_nmos', 'gds')}", "print gain", ".endc", ".end", ""])
    found = spice.values(spice.run(kit, deck, tmp_path, "gain"))
    assert gain == pytest.approx(spice.need(found, ["gain"], "gain")[0], rel=0.1)
