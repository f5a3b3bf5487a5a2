# ----------------------------------------------------------------------
# test_layout.py     Device primitives and op-amp layouts of both kits
# ----------------------------------------------------------------------

import re
from pathlib import Path

import gdstk
import pytest

from paperpad import cli, kits, netlist
from paperpad.layout import batch, place, sg13g2, sky130, top
from paperpad.layout.place import LayoutError
from paperpad.layout.shapes import OWNER
from paperpad.layout.sky130 import RULES, nm


def gates(shapes):
    """Gate rectangles: poly clipped to the diffusion."""
    x0, y0, x1, y1 = shapes.marks["diff"]
    found = []
    for a, b, c, d in shapes.rects["poly"]:
        if b < y1 and d > y0 and a < x1 and c > x0:
            found.append((max(a, x0), max(b, y0), min(c, x1), min(d, y1)))
    return sorted(found)


def closed(shapes, layer):
    """True where the layer's outline and the area it surrounds are two apart."""
    x0, y0, x1, y1 = shapes.box(layer)
    frame = gdstk.rectangle(((x0 - 1000) / 1000, (y0 - 1000) / 1000), ((x1 + 1000) / 1000, (y1 + 1000) / 1000))
    body = gdstk.boolean(shapes.polygons(layer), [], "or")
    return len(gdstk.boolean(frame, body, "not")) == 2


# ----------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------

@pytest.mark.parametrize("polarity, finger, length, fingers", [
    ("n", 1.0, 0.5, 4),
    ("p", 2.0, 0.15, 7),
    ("n", 2.0, 16.0, 3),
])
def test_fingers_and_gate_length_are_drawn_as_asked(polarity, finger, length, fingers):
    shapes = sky130.mosfet(polarity, finger, length, fingers)
    drawn = gates(shapes)
    assert len(drawn) == fingers
    assert all(c - a == nm(length) and d - b == nm(finger) for a, b, c, d in drawn)


@pytest.mark.parametrize("series", [1, 6])
def test_poly_space_and_extensions_meet_the_rules(series):
    fingers = 1 if series > 1 else 9
    shapes = sky130.mosfet("p", 1.0, 0.15, fingers, series)
    drawn = gates(shapes)
    assert len(drawn) == max(fingers, series)
    spaces = [right[0] - left[2] for left, right in zip(drawn, drawn[1:])]
    assert min(spaces) >= nm(RULES["poly_space"])
    diff = shapes.marks["diff"]
    assert drawn[0][0] - diff[0] >= nm(RULES["diff_past_gate"])
    assert diff[2] - drawn[-1][2] >= nm(RULES["diff_past_gate"])
    below = min(rect[1] for rect in shapes.rects["poly"])
    assert diff[1] - below >= nm(RULES["poly_past_diff"])


def test_stack_has_contacts_only_at_its_ends():
    shapes = sky130.mosfet("p", 1.0, 0.5, 1, series=6)
    diff = shapes.marks["diff"]
    on_diff = {rect[0] for rect in shapes.rects["licon"] if rect[3] <= diff[3]}
    assert len(on_diff) == 2


def test_nwell_encloses_pfet_diffusion():
    shapes = sky130.mosfet("p", 2.0, 0.5, 5)
    x0, y0, x1, y1 = shapes.marks["diff"]
    well = nm(RULES["nwell_over_pdiff"])
    assert any(a <= x0 - well and b <= y0 - well and c >= x1 + well and d >= y1 + well
               for a, b, c, d in shapes.rects["nwell"])
    assert "nwell" not in sky130.mosfet("n", 2.0, 0.5, 5).rects


def test_finger_just_under_the_minimum_width_is_refused():
    sky130.mosfet("n", RULES["gate_width"], 0.5, 1)
    with pytest.raises(LayoutError, match="under the 0.42 um minimum"):
        sky130.mosfet("n", RULES["gate_width"] - 0.005, 0.5, 1)


def test_gate_off_the_grid_is_refused():
    with pytest.raises(LayoutError, match="grid"):
        sky130.mosfet("n", 1.0, 0.5025, 1)


# ----------------------------------------------------------------------
# Taps and rings
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["n", "p"])
def test_tap_ring_is_closed(kind):
    ring = sky130.ring(kind, 0, 0, 20000, 8000)
    assert closed(ring, "tap")
    assert closed(ring, "li")


def test_ring_with_a_side_taken_away_is_open():
    ring = sky130.ring("p", 0, 0, 20000, 8000)
    ring.rects["tap"] = [rect for rect in ring.rects["tap"] if rect[0] != 0 or rect[2] != sky130.DRAWN_NM["tap_width"]]
    assert not closed(ring, "tap")


def test_n_well_tap_sits_inside_its_well():
    bar = sky130.tap("n", 0, 0, 5000, 410)
    well = nm(RULES["nwell_over_ntap"])
    (a, b, c, d), = bar.rects["nwell"]
    assert (a, b, c, d) == (-well, -well, 5000 + well, 410 + well)


# ----------------------------------------------------------------------
# Netlist and kit
# ----------------------------------------------------------------------

def test_netlist_stack_is_read_as_one_device(root):
    read = place.read_netlist(root / "cells" / "opamp_sky130.spice", kits.get("sky130"))
    devices = {device.name: device for device in read}
    assert devices["MP5"].series == 6
    assert (devices["MP5"].source, devices["MP5"].drain) == ("vdd", "tail")


def test_missing_netlist_fails_clearly(tmp_path):
    with pytest.raises(LayoutError, match="netlist is missing"):
        top.run("sky130", tmp_path, netlist_path=tmp_path / "opamp_sky130.spice")


HEAD = ".subckt opamp inp inn out ibias vdd vss\n"
MP1 = "XMP1 xa inn tail vdd sky130_fd_pr__pfet_01v8 "


@pytest.mark.parametrize("text, message", [
    ("* no subcircuit here\n", "no subcircuit opamp"),
    (HEAD + MP1 + "w=6 l=5 nf=3\n", "no .ends"),
    (HEAD + MP1 + "w=six l=5 nf=3\n.ends\n", "not a number"),
    (HEAD + MP1 + "l=5\n.ends\n", "has no w"),
    (HEAD + "XMP1_1 xa inn tail vdd sky130_fd_pr__pfet_01v8 w=2 l=5\n"
     "XMP1_2 xa inn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5\n.ends\n", "MP1_2 differs from MP1_1"),
    (HEAD + "XMP1 xa inn tail vdd pmos_typo w=6 l=5 nf=3\n.ends\n", "is not a transistor of"),
    (".subckt opamp inp inn out vdd vss\n.ends\n", "expected inp inn out ibias vdd vss"),
])
def test_garbled_netlist_fails_clearly(tmp_path, text, message):
    path = tmp_path / "opamp_sky130.spice"
    path.write_text(text)
    with pytest.raises(LayoutError, match=message):
        top.run("sky130", tmp_path, netlist_path=path)


def test_finger_under_the_minimum_in_the_netlist_names_the_device(tmp_path, root):
    text = re.sub(r"^(XMP6_\d+ .*) w=1 ", r"\1 w=0.4 ", (root / "cells" / "opamp_sky130.spice").read_text(), flags=re.M)
    path = tmp_path / "opamp_sky130.spice"
    path.write_text(text)
    with pytest.raises(LayoutError, match="MP6: finger width 0.4 um"):
        top.run("sky130", tmp_path, netlist_path=path)


def test_nokit_fails(tmp_path, capsys):
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        top.run("nokit", tmp_path)
    assert cli.main(["layout", "--kit", "nokit", "--build", str(tmp_path)]) == 1


# ----------------------------------------------------------------------
# Op-amp
# ----------------------------------------------------------------------

def test_opamp_gds_has_every_finger_and_port(tmp_path, root):
    target = top.run("sky130", tmp_path)
    assert target == tmp_path / "layout" / "sky130" / "opamp.gds"
    library = gdstk.read_gds(target)
    cell, = library.top_level()
    assert cell.name == "opamp"

    asked = sum(line.startswith("X") for line in (root / "cells" / "opamp_sky130.spice").read_text().splitlines())
    poly = cell.get_polygons(layer=66, datatype=20)
    diff = [polygon for polygon in cell.get_polygons(layer=65, datatype=20) if owner(polygon) != "dummy"]
    assert len(gdstk.boolean(poly, diff, "and")) == asked
    assert len(owned(cell.get_polygons(layer=65, datatype=20), "dummy")) == 2 * matched_rows("sky130", root)

    labels = {label.text for label in cell.labels if (label.layer, label.texttype) == (69, 16)}
    assert labels == {"inp", "inn", "out", "ibias", "vdd", "vss"}
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x1 - x0) * (y1 - y0) < 20000


def owner(item):
    """The device that owns a shape or cell; GDS pads an odd-length string with a NUL."""
    return (item.get_gds_property(OWNER) or "").rstrip("\0")


def owned(items, name):
    return [item for item in items if owner(item) == name]


def matched_rows(kit, root, path=None):
    """Rows of the common-centroid groups as the placer plans them."""
    devices = place.read_netlist(path or root / "cells" / f"opamp_{kit}.spice", kits.get(kit))
    groups, _ = top.plan(devices, top.TECHS[kit])
    return sum(len(group.rows) for group in groups if group.pairs)


# ----------------------------------------------------------------------
# Common-centroid groups
# ----------------------------------------------------------------------

def unit(name, fingers, length=1.0, drain="xa", gate="inn", source="tail"):
    return place.Device(name, "p", drain, gate, source, "vdd", "sky130_fd_pr__pfet_01v8", 2.0 * fingers, length, fingers)


def order_of(row):
    return "".join("D" if section.device.dummy else section.device.name[-1] * section.fingers for section, _ in row)


def plan(devices, pairs, row_length=50000):
    group = place.Group("input pair", "p", devices, pairs=pairs)
    return place.plan_centroid(group, lambda section: top.measure(section, sky130), row_length,
                               sky130.FLOORPLAN_NM["section_gap"], "vdd")


def test_pair_rows_are_abba_and_baab_with_a_dummy_at_each_end():
    group = plan([unit("MP1", 8), unit("MP3", 8, drain="xb", gate="inp")], (("MP1", "MP3"),), row_length=20000)
    orders = [order_of(row) for row in group.rows]
    assert orders == ["D1331D", "D3113D", "D3113D", "D1331D"]
    assert group.interleaved == frozenset(range(4))
    for row in group.rows:
        assert all(section.device.dummy == (index in (0, len(row) - 1)) for index, (section, _) in enumerate(row))
        first, last = row[0][0].device, row[-1][0].device
        assert (first.drain, first.gate, first.source, first.bulk) == ("vdd",) * 4
        assert (last.finger, last.length) == (row[-2][0].device.finger, row[-2][0].device.length)


def test_pair_of_odd_count_alternates_which_row_starts():
    group = plan([unit("MP1", 5), unit("MP3", 5, drain="xb", gate="inp")], (("MP1", "MP3"),), row_length=15000)
    assert [order_of(row) for row in group.rows] == ["D13311D", "D31133D"]


def test_pair_that_fits_one_row_takes_it_in_abba_order():
    group = plan([unit("MP1", 5), unit("MP3", 5, drain="xb", gate="inp")], (("MP1", "MP3"),))
    assert [order_of(row) for row in group.rows] == ["D1331133113D"]
    assert not group.inner


def test_composite_in_one_row_a_pair_faces_its_inner_nodes():
    devices = [unit("MP1", 2, length=2.0), unit("MP3", 2, length=2.0, drain="xb", gate="inp"),
               unit("MP2", 4, drain="d1", source="xa"), unit("MP4", 4, drain="n1", gate="inp", source="xb")]
    group = plan(devices, (("MP1", "MP3"), ("MP2", "MP4")))
    assert [order_of(row) for row in group.rows] == ["D1331D", "D24422442D"]
    assert group.inner and group.flips is None
    top.orient(group, sky130)
    lower, upper = (top.bus_nets(device, sky130) for device in (devices[0], devices[2]))
    facing_up = lower[1] == "xa" if not group.flips[0] else lower[0] == "xa"
    facing_down = upper[0] == "xa" if not group.flips[1] else upper[1] == "xa"
    assert facing_up and facing_down


def test_pairs_of_unequal_count_are_refused():
    with pytest.raises(LayoutError, match="same number"):
        plan([unit("MP1", 4), unit("MP3", 6, drain="xb", gate="inp")], (("MP1", "MP3"),))


def test_devices_of_two_sizes_are_stacked_outer_inner_outer():
    lower, upper = unit("MP1", 2, length=5.0), unit("MP2", 40, length=0.5, drain="d1", source="xa")
    group = plan([lower, upper], (("MP1", "MP2"),), row_length=15000)
    names = [{section.device.name for section, _ in row} - {"dummy"} for row in group.rows]
    counts = [sum(section.fingers for section, _ in row if not section.device.dummy) for row in group.rows]
    assert names == [{"MP2"}, {"MP2"}, {"MP1"}, {"MP1"}, {"MP2"}, {"MP2"}]
    assert counts == [10, 10, 1, 1, 10, 10]
    assert group.interleaved == frozenset()


def test_spread_is_mirrored_about_the_middle_row():
    assert place.spread(10, 4) == [2, 3, 3, 2]
    assert place.spread(11, 3) == [4, 4, 3] or place.spread(11, 3)[1] == 4
    assert sum(place.spread(184, 9)) == 184


def test_pair_split_over_two_groups_is_refused():
    first = place.Group("input pair", "p", [unit("MP1", 2)])
    second = place.Group("other pmos", "p", [unit("MP3", 2, drain="xb", gate="inp")])
    with pytest.raises(LayoutError, match="inside one ring"):
        place.matched([first, second])


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_matched_pairs_share_their_centroid_in_the_placement(kit, root):
    devices = place.read_netlist(root / "cells" / f"opamp_{kit}.spice", kits.get(kit))
    shapes, _ = top.draw(devices, top.TECHS[kit])
    centres = {}
    for name, x, y in shapes.fingers:
        centres.setdefault(name, []).append((x, y))
    form = place.form_name([device.name for device in devices])
    for pairs in netlist.MATCHED[form].values():
        for first, second in pairs:
            (ax, ay), (bx, by) = [[sum(values) / len(values) for values in zip(*centres[name])] for name in (first, second)]
            assert abs(ax - bx) < 100 and abs(ay - by) < 400, (first, second)


def test_gate_stubs_of_two_nets_under_the_pitch_are_refused():
    channel = top.Channel("input pair", stubs=[top.Stub("inp", 1000, 1000, 0), top.Stub("inn", 1300, 1300, 0)])
    with pytest.raises(LayoutError, match="inp and inn"):
        top.assign(channel, 400)
    channel = top.Channel("input pair", stubs=[top.Stub("n1", 1000, 1000, 0), top.Stub("n1", 1300, 1300, 0)])
    top.assign(channel, 400)
    assert channel.bridges == [(1000, 1300, "n1")]


def test_turned_section_keeps_its_boxes_and_reflects_its_cells():
    piece = sg13g2.mosfet("sg13_hv_pmos", 2.0, 2.0, 2)
    piece.own("MP2")
    width = 6000
    turned = piece.turned(width, 4000)
    for key in ("source", "drain", "diff"):
        x0, y0, x1, y1 = turned.marks[key]
        assert x0 < x1 and y0 < y1
    assert turned.turned(width, 4000).places == piece.places
    assert all(turned.reflected[place_] == (True, True) for place_ in turned.places)
    assert all(turned.owners[place_] == "MP2" for place_ in turned.places)


def test_dummy_is_tied_to_the_ring_at_both_buses_and_its_gate():
    piece = sky130.mosfet("n", 2.0, 1.0, 1, pad_via=False).moved(5000, 1000)
    assert "via" not in piece.rects
    shapes = sky130.Shapes()
    top.tie_dummy(piece, 200, shapes, sky130)
    source, drain = piece.marks["source"], piece.marks["drain"]
    metal = shapes.rects["met1"]
    assert any(rect[0] == 200 and rect[1] == source[1] and rect[2] == source[2] for rect in metal)
    assert any(rect[0] == 200 and rect[1] == drain[1] for rect in metal)
    pad_x, _ = piece.marks["gate"]
    assert any(rect[0] <= pad_x - sky130.DRAWN_NM["pad"] // 2 and rect[2] == drain[0] for rect in metal)


# ----------------------------------------------------------------------
# SG13G2
# ----------------------------------------------------------------------

def instance_count(path):
    return sum(line.startswith("X") for line in path.read_text().splitlines())


@pytest.fixture(scope="module")
def sg13g2_build(tmp_path_factory):
    """The layout of a copy of the netlist, so that a resize during the run cannot split the tests."""
    build = tmp_path_factory.mktemp("sg13g2")
    path = build / "opamp_sg13g2.spice"
    path.write_text((kits.ROOT / "cells" / "opamp_sg13g2.spice").read_text())
    return build, path, top.run("sg13g2", build, netlist_path=path)


def test_sg13g2_netlist_is_read_with_units_and_gates(tmp_path, root):
    path = tmp_path / "opamp_sg13g2.spice"
    path.write_text(HEAD + "XMN1_1 xa inn tail vss sg13_lv_nmos w=2u l=0.5u ng=1\n"
                           "XMN1_2 xa inn tail vss sg13_lv_nmos w=4u l=0.5u ng=2\n.ends\n")
    device, = place.read_netlist(path, kits.get("sg13g2"))
    assert (device.name, device.fingers, device.finger, device.length) == ("MN1", 3, 2.0, 0.5)

    path = root / "cells" / "opamp_sg13g2.spice"
    devices = place.read_netlist(path, kits.get("sg13g2"))
    assert sum(device.fingers * device.series for device in devices) == instance_count(path)


def test_sg13g2_device_library_holds_every_size(sg13g2_build):
    build, path, _ = sg13g2_build
    devices = place.read_netlist(path, kits.get("sg13g2"))
    library = gdstk.read_gds(build / "layout" / sg13g2.LIBRARY)
    wanted = {sg13g2.unit_name(*size) for size in top.unit_sizes(devices)}
    assert {cell.name for cell in library.cells} == wanted


def test_sg13g2_opamp_gds_has_every_finger_and_port(sg13g2_build):
    _, path, target = sg13g2_build
    assert target.name == "opamp.gds" and target.parent.name == "sg13g2"
    cell = next(cell for cell in gdstk.read_gds(target).top_level() if cell.name == "opamp")
    units = [reference for reference in cell.references if owner(reference) != "dummy"]
    assert len(units) == instance_count(path)
    assert len(owned(cell.references, "dummy")) == 2 * matched_rows("sg13g2", kits.ROOT, path)

    labels = {label.text for label in cell.labels if (label.layer, label.texttype) == sg13g2.LABEL}
    assert labels == {"inp", "inn", "out", "ibias", "vdd", "vss"}


def test_sg13g2_stack_reaches_the_buses_only_at_its_ends():
    shapes = sg13g2.mosfet("sg13_lv_nmos", 2.0, 2.0, 1, series=4)
    assert len(shapes.places) == 4
    source, drain = shapes.marks["source"], shapes.marks["drain"]
    down = [rect for rect in shapes.rects["met1"] if rect[1] <= source[3] and rect[3] > source[3]]
    up = [rect for rect in shapes.rects["met1"] if rect[0] >= 0 and rect[3] >= drain[1] and rect[1] < drain[1]]
    assert len(down) == 1 and len(up) == 1


@pytest.mark.parametrize("model, length, rule", [
    ("sg13_lv_pmos", 0.13, "poly_space"),
    ("sg13_hv_nmos", 0.45, "hv_gate_space"),
    ("sg13_hv_pmos", 0.40, "hv_gate_space"),
])
def test_sg13g2_gates_keep_the_poly_space(model, length, rule):
    shapes = sg13g2.mosfet(model, 1.0, length, 5)
    xs = sorted(x for _, x, _ in shapes.places)
    spaces = [right - left - nm(length) for left, right in zip(xs, xs[1:])]
    assert min(spaces) >= nm(sg13g2.RULES[rule])


def test_sg13g2_finger_under_the_contact_row_is_refused():
    with pytest.raises(LayoutError, match="under the 0.3 um"):
        sg13g2.mosfet("sg13_lv_nmos", 0.25, 0.5, 1)


def test_sg13g2_missing_netlist_fails_clearly(tmp_path):
    with pytest.raises(LayoutError, match="netlist is missing"):
        top.run("sg13g2", tmp_path, netlist_path=tmp_path / "opamp_sg13g2.spice")


def test_sg13g2_missing_device_library_fails_clearly(tmp_path):
    with pytest.raises(LayoutError, match="device library is missing"):
        sg13g2.read_library(tmp_path / sg13g2.LIBRARY, [("sg13_lv_nmos", 2.0, 0.5)])


def test_sg13g2_library_without_a_size_fails_clearly(tmp_path):
    library = gdstk.Library()
    library.add(gdstk.Cell(sg13g2.unit_name("sg13_lv_pmos", 1.0, 0.5)))
    library.write_gds(tmp_path / sg13g2.LIBRARY)
    with pytest.raises(LayoutError, match="has no cell nmos_w2000_l500"):
        sg13g2.read_library(tmp_path / sg13g2.LIBRARY, [("sg13_lv_nmos", 2.0, 0.5)])


def test_sg13g2_pcell_of_the_wrong_size_is_refused(tmp_path):
    cell = gdstk.Cell(sg13g2.unit_name("sg13_lv_nmos", 2.0, 0.5))
    cell.add(gdstk.rectangle((0, 0), (1.18, 1.0), *sg13g2.LAYERS["activ"]))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(tmp_path / sg13g2.LIBRARY)
    with pytest.raises(LayoutError, match="activ spans"):
        sg13g2.read_library(tmp_path / sg13g2.LIBRARY, [("sg13_lv_nmos", 2.0, 0.5)])


def test_sg13g2_without_the_kit_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LayoutError, match="KLayout folder with the SG13_dev PCells is missing"):
        top.run("sg13g2", tmp_path)


TEMPORARY_PROBE = """
import os, tempfile
folder = tempfile.gettempdir()
with open(out, "w") as handle:
    handle.write(f"{folder}\\n{os.path.isdir(folder)}\\n{os.environ.get('TMPDIR', '')}\\n")
"""


def test_every_klayout_run_gets_a_temporary_folder_of_its_own(tmp_path):
    script = tmp_path / "probe.py"
    script.write_text(TEMPORARY_PROBE)
    seen = []
    for run in ("first", "second"):
        out = tmp_path / f"{run}.txt"
        done = batch.run_klayout(["-zz", "-r", str(script), "-rd", f"out={out}"], scratch=tmp_path / "scratch")
        assert done.returncode == 0, done.stderr
        folder, existed, named = out.read_text().splitlines()
        assert existed == "True" and folder == named
        seen.append(Path(folder))

    assert seen[0] != seen[1]
    assert all(folder.parent == tmp_path / "scratch" and not folder.exists() for folder in seen)


def test_klayout_run_past_its_time_fails(tmp_path):
    script = tmp_path / "wait.py"
    script.write_text("import time\ntime.sleep(30)\n")
    with pytest.raises(LayoutError, match="did not end within 1 s"):
        batch.run_klayout(["-zz", "-r", str(script)], timeout=1, scratch=tmp_path)
    assert list(tmp_path.glob("klayout-*")) == []


def test_sg13g2_without_klayout_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LayoutError, match="klayout is not on PATH"):
        top.run("sg13g2", tmp_path)


# ----------------------------------------------------------------------
# SG13G2 thick oxide
# ----------------------------------------------------------------------

def sg13g2_device(name, model, drain="xa", gate="inn", source="tail", bulk="vss"):
    polarity = sg13g2.MODELS[model].polarity
    return place.Device(name, polarity, drain, gate, source, bulk, model, 4.0, 1.0, 2)


MIXED = HEAD + """\
XMP6 ibias ibias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMP10 out ibias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMP11 nb ibias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMN11 nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1
XMN5 tail nb vss vss sg13_lv_nmos w=2u l=1u ng=1
XMN7 n2 nb vss vss sg13_lv_nmos w=2u l=1u ng=1
XMN1 xa inn tail vss sg13_hv_nmos w=2u l=1u ng=1
XMN2 d1 inn xa vss sg13_hv_nmos w=2u l=0.5u ng=1
XMN3 xb inp tail vss sg13_hv_nmos w=2u l=1u ng=1
XMN4 n1 inp xb vss sg13_hv_nmos w=2u l=0.5u ng=1
XMP1 ya d1 vdd vdd sg13_hv_pmos w=2u l=1u ng=1
XMP2 d1 d1 ya vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMP3 yb d1 vdd vdd sg13_hv_pmos w=2u l=1u ng=1
XMP4 n1 d1 yb vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMP7 z n1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
XMP8 n2 n1 z vdd sg13_hv_pmos w=1u l=0.4u ng=1
XMP9 vss n2 out out sg13_lv_pmos w=2u l=0.5u ng=1
.ends
"""


@pytest.fixture
def mixed(tmp_path):
    path = tmp_path / "opamp_sg13g2.spice"
    path.write_text(MIXED)
    return path


def test_sg13g2_hv_unit_is_named_and_drawn_by_its_model(tmp_path, mixed):
    thin, thick = sg13g2.unit_name("sg13_lv_nmos", 2.0, 1.0), sg13g2.unit_name("sg13_hv_nmos", 2.0, 1.0)
    assert thin == "nmos_w2000_l1000" and thick == "nmoshv_w2000_l1000"

    top.run("sg13g2", tmp_path, netlist_path=mixed)
    models = {sg13g2.unit_name(*size): size[0] for size in top.unit_sizes(place.read_netlist(mixed, kits.get("sg13g2")))}
    cells = gdstk.read_gds(tmp_path / "layout" / sg13g2.LIBRARY).cells
    assert {cell.name for cell in cells} == set(models)
    for cell in cells:
        marked = bool(cell.get_polygons(layer=sg13g2.LAYERS["thickox"][0], datatype=sg13g2.LAYERS["thickox"][1]))
        assert marked == sg13g2.MODELS[models[cell.name]].thick, cell.name


@pytest.mark.parametrize("model, length, rule", [("sg13_hv_nmos", 0.40, "Gat.a3"), ("sg13_hv_pmos", 0.35, "Gat.a4")])
def test_sg13g2_hv_gate_under_its_minimum_is_refused(model, length, rule):
    sg13g2.mosfet(model, 1.0, length + 0.05, 1)
    with pytest.raises(LayoutError, match=rule):
        sg13g2.mosfet(model, 1.0, length, 1)


def test_sg13g2_group_that_mixes_oxides_is_split_by_model():
    devices = [sg13g2_device("MN1", "sg13_hv_nmos"), sg13g2_device("MN2", "sg13_hv_nmos", "d1", source="xa"),
               sg13g2_device("MN3", "sg13_lv_nmos", "xb", "inp"), sg13g2_device("MN5", "sg13_lv_nmos", "tail", "nb", "vss")]
    found = {group.name: [device.name for device in group.devices] for group in place.groups(devices)}
    assert found == {"input pair": ["MN1", "MN2"], "input pair, model sg13_lv_nmos": ["MN3"], "nmos bias": ["MN5"]}


def test_sg13g2_marker_over_mixed_oxides_is_refused():
    thick = sg13g2.mosfet("sg13_hv_nmos", 1.0, 1.0, 2).moved(2000, 2000)
    thin = sg13g2.mosfet("sg13_lv_nmos", 1.0, 1.0, 2).moved(6000, 2000)
    with pytest.raises(LayoutError, match="thick- and thin-oxide"):
        sg13g2.oxide("input pair", (0, 0, 20000, 8000), [thick, thin])


def test_sg13g2_thick_device_too_near_its_ring_is_refused():
    thick = sg13g2.mosfet("sg13_hv_pmos", 1.0, 1.0, 2).moved(700, 2000)
    with pytest.raises(LayoutError, match="TGO.b"):
        sg13g2.oxide("composite load", (0, 0, 20000, 8000), [thick])


def test_sg13g2_marker_covers_each_hv_device_and_no_thin_one(mixed):
    devices = place.read_netlist(mixed, kits.get("sg13g2"))
    shapes, _ = top.draw(devices, sg13g2)
    markers = shapes.rects["thickox"]
    thick_groups = [group for group in place.groups(devices) if sg13g2.MODELS[group.devices[0].model].thick]
    assert len(thick_groups) == 3 and len(markers) == len(thick_groups)

    sizes = {sg13g2.unit_name(*size): size for size in top.unit_sizes(devices)}
    reach = nm(sg13g2.RULES["oxide_activ_space"])
    for name, x, y in shapes.places:
        model, finger, length = sizes[name]
        flip_x, flip_y = shapes.reflected.get((name, x, y), (False, False))
        across, up = sg13g2.unit_length(model, nm(length)), nm(finger)
        left, bottom = x - across if flip_x else x, y - up if flip_y else y
        activ = (left, bottom, left + across, bottom + up)
        margin = sg13g2.oxide_margin(model)
        if margin:
            pcell = (activ[0] - margin[0], activ[1] - margin[1], activ[2] + margin[0], activ[3] + margin[1])
            covering = [m for m in markers if m[0] <= pcell[0] and m[1] <= pcell[1] and m[2] >= pcell[2] and m[3] >= pcell[3]]
            assert len(covering) == 1, name
        else:
            assert all(m[2] + reach <= activ[0] or activ[2] + reach <= m[0] or
                       m[3] + reach <= activ[1] or activ[3] + reach <= m[1] for m in markers), name


def test_group_order_keeps_the_named_nets_together():
    groups = [place.Group(name, "n", []) for name in "abcd"]
    spans = {"a": {"n1": (0, 0)}, "b": {}, "c": {}, "d": {"n1": (0, 0)}}
    extent = lambda group: (10, spans[group.name])
    assert [group.name for group in place.order(groups, (), extent, 1)] == list("abcd")
    ordered = "".join(group.name for group in place.order(groups, ("n1",), extent, 1))
    assert "ad" in ordered or "da" in ordered


def test_lanes_part_the_nets_the_kit_keeps_apart():
    assert top.lanes({"n1", "n2", "z"}, {"n2"}, {"z"}, sky130) == ["n1", "n2", "z"]
    assert top.lanes({"n1", "n2", "z"}, {"n2"}, {"z"}, sg13g2) == ["n2", "z", "n1"]
    assert top.lanes({"n1", "n2"}, set(), set(), sg13g2) == ["n1", None, "n2"]


def test_sg13g2_nets_kept_apart_are_never_on_neighbouring_tracks(monkeypatch):
    devices = place.read_netlist(kits.ROOT / "cells" / "opamp_sg13g2.spice", kits.get("sg13g2"))
    seen = []
    route = top.route
    monkeypatch.setattr(top, "route", lambda shapes, channels, *rest: seen.extend(channels) or route(shapes, channels, *rest))
    top.draw(devices, sg13g2)

    pitch = sg13g2.FLOORPLAN_NM["track_pitch"]
    met = set()
    for first, second in sg13g2.APART:
        shared = [channel for channel in seen if {first, second} <= set(channel.tracks)]
        met |= {(first, second)} if shared else set()
        assert all(abs(channel.tracks[first] - channel.tracks[second]) > pitch for channel in shared)
    assert {("n1", "inp"), ("n1", "inn")} <= met

    by_name = {device.name: device for device in devices}
    assert top.bus_nets(by_name["MP8"], sg13g2) == ("n2", "z")
    assert top.bus_nets(by_name["MN4"], sg13g2) == ("xb", "n1")
    assert top.bus_nets(by_name["MN3"], sg13g2) == ("xb", "tail")
    assert top.bus_nets(by_name["MN2"], sg13g2) == ("xa", "d1")
    assert top.bus_nets(by_name["MP10"], sg13g2) == ("out", "vdd")
