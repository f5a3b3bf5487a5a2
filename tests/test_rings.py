# ----------------------------------------------------------------------
# test_rings.py     Guard rings and pair centroids of built layouts
# ----------------------------------------------------------------------

import importlib.util
import math

import klayout.db as db
import pytest

from paperpad import cli, kits, rings
from paperpad.layout import place, top

spec = importlib.util.spec_from_file_location("make_ring_cases", kits.ROOT / "tests" / "cases" / "make_ring_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """(netlist, GDS) of a kit, built once from a copy of its netlist, so that a resize during the run
    cannot split the tests."""
    found = {}

    def build(kit):
        if kit not in found:
            folder = tmp_path_factory.mktemp(f"rings_{kit}")
            path = folder / f"opamp_{kit}.spice"
            path.write_text((kits.ROOT / "cells" / f"opamp_{kit}.spice").read_text())
            found[kit] = path, top.run(kit, folder, netlist_path=path)
        return found[kit]
    return build


# ----------------------------------------------------------------------
# Built layouts
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_built_layout_passes(built, kit):
    _, gds = built(kit)
    result = rings.check(kit, gds)
    assert [ring.group for ring in result.rings] == ["input pair", "composite load", "stage-2 driver"]
    assert all(ring.nets == (ring.rail,) and ring.contacts > 0 for ring in result.rings)
    assert len(result.pairs) == 5
    assert all(pair.distance < pair.pitch for pair in result.pairs)


@pytest.mark.parametrize("kit, first, second", [("sky130", "MP2", "MP4"), ("sg13g2", "MN2", "MN4")])
def test_centroid_distance_agrees_with_the_placed_fingers(built, kit, first, second):
    netlist_path, gds = built(kit)
    devices = place.read_netlist(netlist_path, kits.get(kit))
    shapes, _ = top.draw(devices, top.TECHS[kit])

    def mean(device):
        points = [(x, y) for name, x, y in shapes.fingers if name == device]
        return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)

    (x0, y0), (x1, y1) = mean(first), mean(second)
    pair = rings.check(kit, gds).pair(first, second)
    assert pair.distance * 1000 == pytest.approx(math.hypot(x1 - x0, y1 - y0), abs=1)


# ----------------------------------------------------------------------
# Edited rings
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kit, group", [("sky130", "composite load"), ("sg13g2", "input pair")])
def test_ring_with_a_gap_fails(built, tmp_path, kit, group):
    path = cases.gap(kit, built(kit)[1], tmp_path / "opamp.gds", group)
    with pytest.raises(rings.RingError, match=f"ring of {group} has a gap"):
        rings.check(kit, path)


def test_missing_ring_fails(built, tmp_path):
    path = cases.missing("sky130", built("sky130")[1], tmp_path / "opamp.gds", "stage-2 driver")
    with pytest.raises(rings.RingError, match="stage-2 driver has no ring of p-tap"):
        rings.check("sky130", path)


def test_ring_without_contacts_fails(built, tmp_path):
    path = cases.uncontacted("sky130", built("sky130")[1], tmp_path / "opamp.gds", "input pair")
    with pytest.raises(rings.RingError, match="ring of input pair has no contacts"):
        rings.check("sky130", path)


@pytest.mark.parametrize("group, rail, other", [("input pair", "vdd", "vss"), ("composite load", "vss", "vdd")])
def test_ring_on_the_wrong_rail_fails(built, tmp_path, group, rail, other):
    path = cases.wrong_rail("sky130", built("sky130")[1], tmp_path / "opamp.gds", group, rail, other)
    with pytest.raises(rings.RingError, match=f"ring of {group} is tied to {other}, not {rail}"):
        rings.check("sky130", path)


def test_ring_on_an_unlabelled_net_fails(built, tmp_path):
    path = cases.unlabelled("sky130", built("sky130")[1], tmp_path / "opamp.gds", "vdd")
    with pytest.raises(rings.RingError, match="ring of input pair is not joined to a rail"):
        rings.check("sky130", path)


# ----------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------

@pytest.mark.parametrize("margin, passes", [(-0.005, True), (0.005, False)])
def test_pair_just_inside_and_just_past_one_pitch(built, tmp_path, margin, passes):
    """MP4 is moved in x until its centroid lies the pitch plus the margin from MP2's. The pitch is
    set by two gates of one device side by side, so the move leaves it as it was."""
    _, gds = built("sky130")
    before = rings.check("sky130", gds).pair("MP2", "MP4")
    across, up = before.offset
    target = before.pitch + margin
    move = round((math.sqrt(target ** 2 - up ** 2) - across) * 1000)
    path = cases.shift("sky130", gds, tmp_path / "opamp.gds", "MP4", move)

    after = rings.measure("sky130", path).pair("MP2", "MP4")
    assert after.pitch == pytest.approx(before.pitch, abs=1e-9)
    assert after.distance == pytest.approx(target, abs=0.002)
    if passes:
        rings.check("sky130", path)
    else:
        with pytest.raises(rings.RingError, match="input pair: the centroids of MP2 and MP4"):
            rings.check("sky130", path)


@pytest.mark.parametrize("distance, pitch, fails", [(0.779, 0.78, False), (0.78, 0.78, True), (0.1, None, True)])
def test_pair_fails_at_one_pitch_or_without_one(distance, pitch, fails):
    pair = rings.Pair("input pair", "MP2", "MP4", (1.0, 2.0), (1.0 + distance, 2.0), pitch)
    assert (pair.problem is not None) == fails


@pytest.mark.parametrize("rows, least", [
    ([[0, 780, 2000], [0, 500]], 500),
    ([[0, 500], [0, 780, 2000]], 500),
    ([[0, 1220, 2000]], 780),
    ([[0, 780, 2000]], 780),
])
def test_pitch_is_the_least_space_of_a_row(rows, least):
    centres = [(x, 5000 * count) for count, row in enumerate(rows) for x in row]
    assert rings.pitch(centres) == least


@pytest.mark.parametrize("step, least", [(0.001, 400), (0.002, None)])
def test_gates_share_a_row_within_one_nanometre(step, least):
    assert rings.pitch([(0, 10.0), (400, 10.0 + step)]) == least


@pytest.mark.parametrize("order", [1, -1])
def test_innermost_ring_is_taken(order):
    frames = []
    for grow in (0, 2000):
        outer = db.Region(db.Box(-3000 - grow, -3000 - grow, 3000 + grow, 3000 + grow))
        frames.append(outer - db.Region(db.Box(-2500 - grow, -2500 - grow, 2500 + grow, 2500 + grow)))
    region = db.Region()
    for frame in frames[::order]:
        region += frame
    assert rings.enclosing(region, db.Box(-1000, -1000, 1000, 1000)).bbox().width() == 6000


def test_device_of_both_polarities_is_unclear():
    flat = {"nwell": db.Region(db.Box(0, 0, 1000, 1000)), "psdm": db.Region(db.Box(0, 0, 1000, 1000))}
    device = rings.Device("MP2", [db.Polygon(db.Box(100, 100, 200, 200)), db.Polygon(db.Box(2000, 100, 2100, 200))])
    assert rings.polarity(device, flat, rings.TECHS["sky130"]) is None
    device.gates.pop()
    assert rings.polarity(device, flat, rings.TECHS["sky130"]) == "p"


# ----------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------

def test_matched_device_that_the_layout_lacks_fails(built, tmp_path):
    path = cases.drop("sky130", built("sky130")[1], tmp_path / "opamp.gds", "MN3")
    with pytest.raises(rings.RingError, match="composite load needs MN3"):
        rings.check("sky130", path)


def test_group_of_both_polarities_fails(built, tmp_path):
    path = cases.shift("sky130", built("sky130")[1], tmp_path / "opamp.gds", "MP4", -200000)
    with pytest.raises(rings.RingError, match="input pair holds both NMOS and PMOS"):
        rings.check("sky130", path)


@pytest.mark.parametrize("make, message", [
    (lambda path: path, "missing"),
    (cases.garbled, "cannot read"),
    (lambda path: cases.small(path, "other"), "no top cell opamp"),
    (lambda path: cases.small(path, "opamp"), "names its device"),
])
def test_broken_file_fails(tmp_path, make, message):
    with pytest.raises(rings.RingError, match=message):
        rings.check("sky130", make(tmp_path / "opamp.gds"))


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(kits.KitError, match="nokit"):
        rings.check("nokit", cases.small(tmp_path / "opamp.gds", "opamp"))


def test_cli_returns_0_on_the_built_layout_and_1_on_a_gap(built, tmp_path, capsys):
    _, gds = built("sky130")
    assert cli.main(["check-rings", "--kit", "sky130", "--gds", str(gds)]) == 0
    assert "3 matched groups of sky130 passed" in capsys.readouterr().out

    path = cases.gap("sky130", gds, tmp_path / "opamp.gds", "input pair")
    assert cli.main(["check-rings", "--kit", "sky130", "--gds", str(path)]) == 1
    assert "ring of input pair has a gap" in capsys.readouterr().err
    assert cli.main(["check-rings", "--kit", "nokit", "--gds", str(path)]) == 1
