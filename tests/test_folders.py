# ----------------------------------------------------------------------
# test_folders.py     Every ngspice run in its test's own folder
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from paperpad import kits, spice

DECK = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"


@pytest.fixture(scope="module")
def module_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("module_run")
    return spice.values(spice.run(kits.get("sky130"), DECK, folder, "divider"))


def test_run_inside_the_test_folder_is_accepted(tmp_path):
    found = spice.values(spice.run(kits.get("sky130"), DECK, tmp_path / "divider", "divider"))
    assert found["vb"] == pytest.approx(0.5)
    assert (tmp_path / "divider" / "divider.log").exists()


@pytest.mark.parametrize("place", ["beside", "repository", "relative"])
def test_run_outside_the_test_folder_is_refused(tmp_path, root, place):
    folder = {"beside": tmp_path.parent / "shared", "repository": root / "build" / "shared",
              "relative": "shared"}[place]
    with pytest.raises(AssertionError, match="outside the test's own folder"):
        spice.run(kits.get("sky130"), DECK, folder, "divider")
    assert not Path(folder).exists()


def test_run_outside_from_a_pool_is_refused(tmp_path):
    jobs = [(DECK, tmp_path / "inside", "divider"), (DECK, tmp_path.parent / "shared", "divider")]
    with pytest.raises(AssertionError, match="outside the test's own folder"):
        spice.run_each(kits.get("sky130"), jobs, workers=2)
    assert spice.values(spice.run_each(kits.get("sky130"), jobs[:1], workers=2)[0])["vb"] == pytest.approx(0.5)


def test_fixture_of_module_scope_runs_in_a_folder_of_its_own(module_run):
    assert module_run["vb"] == pytest.approx(0.5)
