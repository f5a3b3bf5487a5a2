# ----------------------------------------------------------------------
# test_nodesets.py     Starting point of every bench
# ----------------------------------------------------------------------

import math

import pytest

from paperpad import check, kits, size, spice

KITS = ["sky130", "sg13g2"]
BENCHES = ["op", "ac", "loop", "offset", "cmrr", "psrr", "noise", "smallstep"]

# Largest difference allowed between a bench figure with and without the nodesets, by the
# unit in its name: (absolute, relative). A figure passes where it meets either. The op
# converges to within ngspice's tolerance of the true point from either start, so the
# figures agree to that tolerance and not to the last printed digit. The common-mode gain
# behind cmrr_db at 100 dB or more, the open-loop 3 dB point near 2 Hz and the last
# crossing of the settling band move most.
TOLERANCE = {
    "db":  (0.2, 0.0),
    "khz": (0.0, 1e-3),
    "hz":  (0.0, 2e-3),
    "deg": (0.05, 0.0),
    "ua":  (0.0, 1e-4),
    "mv":  (1e-3, 0.0),
    "uv":  (1.0, 0.0),
    "nv":  (0.0, 1e-3),
    "pct": (0.1, 0.0),
    "us":  (0.0, 0.03),
    "s":   (0.0, 0.03),
    "v":   (1e-4, 0.0),
}


def unit(name):
    return name.rsplit("_", 1)[-1]


def agree(name, first, second):
    if unit(name) not in TOLERANCE:
        raise AssertionError(f"{name}: no tolerance for its unit")
    absolute, relative = TOLERANCE[unit(name)]
    return abs(first - second) <= max(absolute, relative * max(abs(first), abs(second)))


def differences(with_nodesets, without):
    """Figures that either run lacks or that differ by more than their tolerance."""
    found = []
    for name in sorted(set(with_nodesets) | set(without)):
        if name not in with_nodesets or name not in without:
            found.append(f"{name} printed by one run only")
        elif not agree(name, with_nodesets[name], without[name]):
            found.append(f"{name} {with_nodesets[name]:.7g} against {without[name]:.7g}")
    return found


def design_of(kit):
    return (size.load(kits.ROOT / "designs" / f"opamp_{kit.name}.toml"), kits.ROOT / "cells" / f"opamp_{kit.name}.spice",
            size.read_nodesets(kits.ROOT / "benches" / f"kit_{kit.name}.sp"))


# ----------------------------------------------------------------------
# Nodesets from the ss_cold run
# ----------------------------------------------------------------------

def printed(supply_low=1.08, **nets):
    values = {"supply_high": 1.2, "supply_low": supply_low}
    for net in size.NODESET:
        high, low = nets.get(net, (0.5, 0.5))
        values[f"high_{net}"], values[f"low_{net}"] = high, low
    return values


def test_a_net_that_follows_the_supply_is_given_from_vdd():
    lines = size.nodesets(printed(n1=(0.7, 0.58), d1=(0.7, 0.64)))
    assert ".nodeset v(xdut.n1)={vdd-0.50000}" in lines
    assert ".nodeset v(xdut.d1)=0.70000" in lines
    assert ".nodeset v(out)=0.50000" in lines
    assert len(lines) == len(size.NODESET)


@pytest.mark.parametrize("share, from_vdd", [(0.49, False), (0.51, True)])
def test_share_of_the_supply_step_just_either_side_of_half(share, from_vdd):
    lines = size.nodesets(printed(n2=(0.6, 0.6 - share * 0.12)))
    line = next(line for line in lines if "xdut.n2" in line)
    assert ("{vdd-" in line) == from_vdd


def test_missing_net_or_a_supply_that_did_not_fall_fails():
    values = printed()
    del values["low_tail"]
    with pytest.raises(spice.SpiceError, match="low_tail"):
        size.nodesets(values)
    with pytest.raises(size.DesignError, match="not downward"):
        size.nodesets(printed(supply_low=1.2))


def test_bench_parameters_without_a_nodeset_fail(tmp_path):
    path = tmp_path / "kit_sky130.sp"
    path.write_text("* kit_sky130.sp\n.param vcm=0.3 iref=1e-06\n")
    with pytest.raises(size.DesignError, match="no .nodeset"):
        size.read_nodesets(path)
    with pytest.raises(size.DesignError, match="missing"):
        size.read_nodesets(tmp_path / "none.sp")


# ----------------------------------------------------------------------
# Bench figures with and without the nodesets
# ----------------------------------------------------------------------

def test_tolerance_just_past_each_side():
    assert agree("pm_deg", 60.0, 60.049) and not agree("pm_deg", 60.0, 60.051)
    assert agree("ugb_khz", 1000.0, 1000.9) and not agree("ugb_khz", 1000.0, 1001.1)
    assert agree("vos_mv", -0.1, -0.1009) and not agree("vos_mv", -0.1, -0.1011)
    assert not agree("ugb_khz", 1001.1, 1000.0)
    with pytest.raises(AssertionError, match="no tolerance"):
        agree("gain_nokit", 1.0, 1.0)


def test_a_figure_printed_by_one_run_only_is_a_difference():
    assert differences({"idd_ua": 13.5}, {"idd_ua": 13.5}) == []
    assert differences({"idd_ua": 13.5, "vos_mv": 0.1}, {"idd_ua": 13.5}) == ["vos_mv printed by one run only"]
    assert differences({"idd_ua": 13.5}, {"idd_ua": 13.6}) == ["idd_ua 13.5 against 13.6"]


def compare(tmp_path, kit, benches, corners, extra=None):
    design, netlist_path, starts = design_of(kit)
    figures = {bench: [] for bench in benches}
    jobs, keys = [], []
    for variant, nodesets in (("with", starts), ("without", ())):
        found, names = check.bench_jobs(kit, design, netlist_path, tmp_path / variant, corners, figures, extra,
                                        nodesets=nodesets)
        jobs += found
        keys += [(variant, corner, bench) for corner, bench in names]
    runs = {}
    for key, text in zip(keys, spice.run_many(kit, jobs, peaks=spice.netlist_peak(kit, "ac", netlist_path))):
        runs[key] = spice.values(text)
    found = []
    for corner in corners:
        for bench in benches:
            found += [f"{corner.name} {bench}: {text}"
                      for text in differences(runs["with", corner.name, bench], runs["without", corner.name, bench])]
    return found, runs


def nodeset_value(line, vdd):
    """The voltage that a .nodeset line of the bench parameters sets at a supply of vdd."""
    text = line.split("=", 1)[1]
    return vdd - float(text[5:-1]) if text.startswith("{vdd-") else float(text)


# The op bench with the offset and every named net printed as well, which is the operating point
# that every bench starts from.
OPERATING_POINT = ["let vos_mv = (v(out) - v(inp)) * 1000", "print vos_mv",
                   *[f"let net_{net}_v = {size.net_vector(net)}" for net in size.NODESET],
                   "print " + " ".join(f"net_{net}_v" for net in size.NODESET)]


@pytest.mark.parametrize("corner_name", ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold", "sf_hot", "fs_cold"])
@pytest.mark.parametrize("kit_name", KITS)
def test_operating_point_with_and_without_the_nodesets(tmp_path, kit_name, corner_name):
    kit = kits.get(kit_name)
    corner = kit.corner(corner_name)
    found, runs = compare(tmp_path, kit, ["op"], [corner], {"op": OPERATING_POINT})
    assert found == []

    # At the corner of the nodesets the run without them is a second simulation of the point that
    # they were taken from. A nodeset given from vdd is read at the corner's supply, so a lost vdd
    # term or a swapped sign puts it a supply away.
    if corner_name == size.NODESET_CORNER:
        _, _, starts = design_of(kit)
        assert len(starts) == len(size.NODESET)
        for line, net in zip(starts, size.NODESET):
            assert line.startswith(f".nodeset {size.net_vector(net)}=")
            assert nodeset_value(line, corner.vdd) == pytest.approx(runs["without", corner_name, "op"][f"net_{net}_v"],
                                                                    abs=2e-4)


@pytest.mark.slow
@pytest.mark.parametrize("kit_name", KITS)
def test_every_bench_figure_with_and_without_the_nodesets_at_every_corner(tmp_path, kit_name):
    kit = kits.get(kit_name)
    assert compare(tmp_path, kit, BENCHES, kit.corners())[0] == []
