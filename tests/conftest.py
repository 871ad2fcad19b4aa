"""Shared test helpers: run a deck from tests/cases in a temporary folder with ngspice."""

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def ngspice(tmp_path):
    """run(deck text or case name, folder=tmp_path) -> folder: runs ngspice -b there; fails, not skips, without ngspice."""
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"

    def run(deck, folder=tmp_path, name="deck.sp"):
        text = (CASES / deck).read_text() if deck.endswith(".sp") and "\n" not in deck else deck
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
        done = subprocess.run([program, "-b", name], cwd=folder, capture_output=True, text=True, timeout=60)
        assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout + done.stderr
        return folder

    return run
