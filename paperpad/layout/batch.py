# ----------------------------------------------------------------------
# batch.py     KLayout in batch, one temporary folder a run
# ----------------------------------------------------------------------

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from .place import LayoutError


def run_klayout(arguments, environment=None, timeout=None, scratch=None):
    """Run klayout with arguments and return the finished process, output captured.

    The SG13G2 PCell library preprocesses some of its modules into files of fixed names
    in the temporary folder and deletes them after loading, so two runs that share /tmp
    can delete each other's file and lose the library. Each run therefore gets a folder
    of its own as TMPDIR. It is made before KLayout starts, because Python falls back to
    /tmp without a word when TMPDIR names no folder, and it is removed afterwards.
    """
    program = shutil.which("klayout")
    if program is None:
        raise LayoutError("klayout is not on PATH")
    if scratch is not None:
        Path(scratch).mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory(prefix="klayout-", dir=scratch) as folder:
        settings = dict(os.environ if environment is None else environment, TMPDIR=folder)
        try:
            return subprocess.run([program, *arguments], env=settings, capture_output=True, text=True,
                                  timeout=timeout)
        except subprocess.TimeoutExpired:
            raise LayoutError(f"KLayout did not end within {timeout} s") from None
