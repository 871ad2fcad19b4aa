"""Design review F7 cases in tests/cases/f7/: each is read by the post script as a bench run."""

import filecmp
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from grenlo import post
from grenlo.rawfile import RawFileError, read_plot

CASES = Path(__file__).parent / "cases"
F7 = CASES / "f7"
ENV = {"SIGNOFF_TEMP": "85", "SIGNOFF_VDD": "1.32", "SIGNOFF_CORNER": "ff_hot"}


def run(case, bench, capsys):
    code = post.main([bench], ENV | {"SIGNOFF_DIR": str(F7 / case)})
    out = capsys.readouterr()
    return code, out.out, out.err


def test_committed_cases_are_what_the_generator_writes(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_f7.py"), str(tmp_path)], check=True)
    for raw in F7.rglob("*.raw"):
        assert filecmp.cmp(raw, tmp_path / raw.relative_to(F7), shallow=False), raw


def test_overshoot_reads_the_last_exit(capsys):
    """The ringing 3 mA * (1 - exp(-x/0.4us) cos(2 pi 2MHz x)) last leaves the 2 % band where
    exp(-x/tau) |cos| last reaches 0.02; found here on a dense grid of the same formula."""
    x = np.linspace(0, 7.5e-6, 3_000_001)
    outside = np.exp(-x / 0.4e-6) * np.abs(np.cos(2 * np.pi * 2e6 * x)) > 0.02
    expected_us = x[np.nonzero(outside)[0][-1]] * 1e6 - 0.0005  # from the EN edge's half swing
    code, out, err = run("overshoot", "wake", capsys)
    assert code == 0, err
    wake = float(dict(line.split(" = ") for line in out.splitlines())["wake_us"])
    assert wake == pytest.approx(expected_us, abs=0.003)  # the file's step after the edge is 2.5 ns
    assert wake > 1.0  # the first entry into the band (about 0.3 us) would read short


def test_drifting_final_value_fails(capsys):
    code, out, err = run("drift", "pd", capsys)
    assert code == 1 and out == "" and "check drift failed" in err


def test_reversed_current_sign_fails(capsys):
    code, out, err = run("reversed_sign", "pd", capsys)
    assert code == 1 and out == "" and "check sign failed" in err


def test_truncated_raw_file_fails(capsys):
    with pytest.raises(RawFileError):
        read_plot(F7 / "truncated" / "pd.raw", "tran")
    code, out, err = run("truncated", "pd", capsys)
    assert code == 1 and out == ""
