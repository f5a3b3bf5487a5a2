# ----------------------------------------------------------------------
# conftest.py     Shared test fixtures
# ----------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from paperpad import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES


# ----------------------------------------------------------------------
# One core an xdist worker
# ----------------------------------------------------------------------

def pytest_configure():
    # Each xdist worker is pinned to a core of its own, so that spice.cores() reads one
    # and every pool, ngspice and KLayout run under it stays there. Unpinned, each worker
    # would start a pool as wide as the machine.
    worker = os.environ.get("PYTEST_XDIST_WORKER")
    if worker:
        cores = sorted(os.sched_getaffinity(0))
        os.sched_setaffinity(0, {cores[int(worker.removeprefix("gw")) % len(cores)]})


# ----------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------

class Folders:
    current = None
    tests   = set()
    base    = None


def outside(folder):
    """Why a run folder is refused, or None where it belongs to the test or fixture running it."""
    folder = Path(folder).resolve()
    if Folders.current is not None:
        if not folder.is_relative_to(Folders.current):
            return f"ngspice run folder {folder} lies outside the test's own folder {Folders.current}"
        return None

    # Between tests, a fixture of module or session scope is being set up.
    if not folder.is_relative_to(Folders.base):
        return f"ngspice run folder {folder} of a fixture lies outside {Folders.base}"
    taken = next((path for path in Folders.tests if folder.is_relative_to(path)), None)
    if taken is not None:
        return f"ngspice run folder {folder} of a fixture lies inside the folder of a test, {taken}"
    return None


@pytest.fixture(scope="session", autouse=True)
def guarded_runs(tmp_path_factory):
    # Pool workers are forked from the test and inherit the wrapper. A refusal is raised
    # as AssertionError rather than SpiceError, because run_each hands a SpiceError back
    # in place of the text and the test could pass over it.
    real = spice.run
    Folders.base = tmp_path_factory.getbasetemp().resolve()

    def run(kit, deck, folder, *arguments, **options):
        reason = outside(folder)
        if reason:
            raise AssertionError(reason)
        return real(kit, deck, folder, *arguments, **options)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "run", run)
        yield


@pytest.fixture(autouse=True)
def own_folder(tmp_path):
    Folders.current = tmp_path.resolve()
    Folders.tests.add(Folders.current)
    yield
    Folders.current = None
