"""Shared helpers: the folder of test inputs, and an ngspice runner that fails when ngspice is missing."""

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases():
    """The folder of input files that the project writes itself (see tests/cases/make_cases.cir)."""
    return CASES


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck with ``ngspice -b`` in this test's own temp folder; return that folder.

    A missing ngspice, a non-zero exit or an error line in the log fails the test: it never skips.
    """
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH; this test needs it"

    def run(deck):
        (tmp_path / "deck.cir").write_text(deck)
        proc = subprocess.run([exe, "-b", "deck.cir"], cwd=tmp_path, capture_output=True,
                              text=True, timeout=60, stdin=subprocess.DEVNULL)
        log = proc.stdout + proc.stderr
        assert proc.returncode == 0, log
        errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
        assert not errors, log
        return tmp_path

    return run
