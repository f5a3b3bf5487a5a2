# ----------------------------------------------------------------------
# test_pools.py     Pool width from cores and memory
# ----------------------------------------------------------------------

import math
import re

import pytest

from paperpad import kits, spice

CASE = kits.ROOT / "tests" / "cases" / "transistors_small.spice"
KINDS = ["sweep", "mismatch", "points", "window", "gains", "regions", "loop", "ac", "op", "smallstep", "noise",
         "nodes"]


def meminfo(tmp_path, available_kb):
    path = tmp_path / "meminfo"
    path.write_text("MemTotal:       25165824 kB\n"
                    "MemFree:         1048576 kB\n"
                    f"MemAvailable:   {available_kb:>8d} kB\n"
                    "Buffers:          102400 kB\n")
    return path


@pytest.fixture
def four_cores(monkeypatch):
    monkeypatch.setattr(spice, "cores", lambda: 4)


@pytest.fixture
def room(tmp_path):
    """A meminfo file of 4000 MiB available, so the pool may use 3000 MiB."""
    return meminfo(tmp_path, 4000 * 1024)


# ----------------------------------------------------------------------
# Width
# ----------------------------------------------------------------------

@pytest.mark.parametrize("figure, width", [(5000.0, 1), (3000.0, 1), (2999.0, 1), (1500.0, 2)])
def test_a_run_near_or_over_the_memory_runs_alone(four_cores, room, figure, width):
    assert spice.pool_width(figure, 8, meminfo=room) == width


@pytest.mark.parametrize("figures", [[600.0, 1500.0, 600.0, 600.0, 600.0, 600.0],
                                     [1500.0, 600.0, 600.0, 600.0, 600.0, 600.0],
                                     [600.0, 600.0, 600.0, 600.0, 600.0, 1500.0]])
def test_unequal_figures_take_the_largest_in_any_order(monkeypatch, room, figures):
    monkeypatch.setattr(spice, "cores", lambda: 8)
    assert spice.pool_width(figures, len(figures), meminfo=room) == 2
    assert spice.pool_width(list(reversed(figures)), len(figures), meminfo=room) == 2


@pytest.mark.parametrize("cores, runs, width", [
    (4, 3, 3), (4, 3.01, 3), (4, 2.99, 2), (4, 4, 4), (4, 4.01, 4), (4, 5, 4),
    (3, 4, 3), (3, 3.01, 3), (3, 2.99, 2),
])
def test_width_is_the_fewer_of_cores_and_runs_that_fit(monkeypatch, room, cores, runs, width):
    # The pool may use 3000 MiB, so a run of 3000 / runs MiB fits exactly that many times.
    monkeypatch.setattr(spice, "cores", lambda: cores)
    assert spice.pool_width(3000.0 / runs, 8, meminfo=room) == width


def test_workers_and_runs_bound_the_width(four_cores, room):
    assert spice.pool_width(1000.0, 8, workers=2, meminfo=room) == 2
    assert spice.pool_width(1000.0, 8, workers=6, meminfo=room) == 3
    assert spice.pool_width(100.0, 2, meminfo=room) == 2
    for workers in (0, -1, 1.5, True):
        with pytest.raises(spice.SpiceError, match="workers"):
            spice.pool_width(1000.0, 8, workers=workers, meminfo=room)


def test_a_pool_without_a_figure_runs_one_at_a_time(four_cores, room):
    assert spice.pool_width(None, 8, meminfo=room) == 1


@pytest.mark.parametrize("figures", [0, -100.0, math.nan, math.inf, "100", True, [100.0, None], [100.0]])
def test_garbled_figures_fail(four_cores, room, figures):
    with pytest.raises(spice.SpiceError, match="peak memory"):
        spice.pool_width(figures, 2, meminfo=room)


def test_side_by_side_opens_the_pool_at_its_width(monkeypatch, four_cores, room):
    widths = []

    class Recorder:
        def __init__(self, max_workers):
            widths.append(max_workers)

        def __enter__(self):
            return self

        def __exit__(self, *error):
            return False

        def map(self, function, arguments):
            return map(function, arguments)

    monkeypatch.setattr(spice, "ProcessPoolExecutor", Recorder)
    assert spice.side_by_side(abs, [-3, 2, -1, 5], peaks=[900.0, 1400.0, 900.0, 900.0], meminfo=room) == [3, 2, 1, 5]
    assert widths == [2]


def test_side_by_side_keeps_the_order_in_a_real_pool(four_cores, room):
    assert spice.side_by_side(abs, [-3, 2, -1], peaks=[10.0, 20.0, 30.0], meminfo=room) == [3, 2, 1]


# ----------------------------------------------------------------------
# meminfo
# ----------------------------------------------------------------------

def test_memavailable_is_read_in_mib(room):
    assert spice.available_mib(room) == 4000.0


@pytest.mark.parametrize("text", [
    "",
    "MemTotal:       25165824 kB\nMemFree:         1048576 kB\n",
    "MemAvailable:       lots kB\n",
    "MemAvailable:    4096000 MB\n",
    "MemAvailable:    4096000\n",
    "MemAvailable:   -4096000 kB\n",
    "MemAvailable:    4096000 kB\nMemAvailable:    4096000 kB\n",
])
def test_meminfo_without_a_clean_memavailable_line_fails(four_cores, tmp_path, text):
    path = tmp_path / "meminfo"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=re.escape(str(path))):
        spice.pool_width(100.0, 2, meminfo=path)


def test_missing_meminfo_fails_before_any_run(four_cores, tmp_path):
    path = tmp_path / "no_meminfo"
    with pytest.raises(spice.SpiceError, match=re.escape(str(path))):
        spice.side_by_side(abs, [-1, -2], peaks=100.0, meminfo=path)


# ----------------------------------------------------------------------
# Peak model and instance count
# ----------------------------------------------------------------------

def test_small_netlist_holds_six_transistors():
    assert spice.transistors(CASE) == 6


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no_cell.spice"):
        spice.transistors(tmp_path / "no_cell.spice")
    short = tmp_path / "short.spice"
    short.write_text("* cell\nM1 a b nmos_toy w=1u l=1u\n")
    with pytest.raises(spice.SpiceError, match="M1 gives 2 nodes"):
        spice.transistors(short)
    opening = tmp_path / "opening.spice"
    opening.write_text("+ w=1u\nM1 a b c d nmos_toy\n")
    with pytest.raises(spice.SpiceError, match="continuation"):
        spice.transistors(opening)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_every_kind_has_a_figure_that_grows_with_the_instances(kit_name):
    kit = kits.get(kit_name)
    for kind in KINDS:
        assert 0 < spice.peak(kit, kind, 0) < spice.peak(kit, kind, 1000)
    with pytest.raises(spice.SpiceError, match="psrr"):
        spice.peak(kit, "psrr", 100)


def test_sky130_study_points_at_100_na_share_24_gib_five_at_most(tmp_path, monkeypatch):
    # Eight of these runs at once used up a 24 GiB machine.
    monkeypatch.setattr(spice, "cores", lambda: 8)
    figure = spice.peak(kits.get("sky130"), "op", 4215)
    assert figure > 3000
    assert spice.pool_width(figure, 56, meminfo=meminfo(tmp_path, 24 * 1024 * 1024)) <= 5


def test_runs_with_their_own_figures_in_ngspice(four_cores, room, tmp_path):
    kit = kits.get("sky130")
    deck = "* divider {}\nv1 a 0 1\nr1 a b 1k\nr2 b 0 {}\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    jobs = [(deck.format(index, resistance), tmp_path / f"divider{index}", "divider")
            for index, resistance in enumerate(["1k", "3k"])]
    texts = spice.run_many(kit, jobs, peaks=[50.0, 80.0], meminfo=room)
    assert [spice.values(text)["vb"] for text in texts] == pytest.approx([0.5, 0.75])
