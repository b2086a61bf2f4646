"""Test fixtures"""

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases():
    """Folder of the test inputs, written by the decks in it or by hand"""
    return CASES


@pytest.fixture
def ngspice(tmp_path):
    """Runner of a deck in the test's temp folder, which fails and never skips without ngspice"""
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
