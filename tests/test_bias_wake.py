"""The bias_wake post (python3 -m grenlo.post bias_wake): settle_us of the generator alone, on synthetic raw
files with known answers."""

import numpy as np
import pytest

from grenlo import post
from rawwrite import write_raw

EDGE = 0.5e-6  # s, EN rises from 0 to 1.2 V between 0.5 and 0.501 us: half level at 0.5005 us
IFINAL = 250e-6  # A


def run(tmp_path, capsys, stop=8e-6, igen=None, cut=None):
    """Write bias_wake.raw (EN edge, supply current, outputs) and run the post on it; returns
    (exit code, {figure: value}, stderr)."""
    t = np.unique(np.concatenate([np.linspace(0, stop, 3001), [EDGE, EDGE + 1e-9, 0.8e-6, 1.5e-6]]))
    t = t[t <= stop]
    en = np.interp(t, [0, EDGE, EDGE + 1e-9, 1], [0, 0, 1.2, 1.2])
    if igen is None:
        # off until the edge, up to +10 % at 0.8 us, back to the final value at 1.5 us
        igen = np.interp(t, [0, EDGE, 0.8e-6, 1.5e-6, 1], [0, 0, 1.1 * IFINAL, IFINAL, IFINAL])
    else:
        igen = igen(t)
    vectors = {"time": t, "igen": igen, "v(en)": en, "v(vbias)": np.full_like(t, 0.4694),
               "v(vcas)": np.full_like(t, 0.85), "v(vbp)": np.full_like(t, 0.674)}
    path = write_raw(tmp_path / "bias_wake.raw", "tran", vectors)
    if cut:
        path.write_bytes(path.read_bytes()[:-cut])
    code = post.main(["bias_wake"], {"SIGNOFF_DIR": str(tmp_path)})
    out = capsys.readouterr()
    found = dict(line.split(" = ") for line in out.out.splitlines())
    return code, {k: float(v) for k, v in found.items()}, out.err


def test_overshoot_settles_at_its_last_exit(tmp_path, capsys):
    """From 275 uA at 0.8 us down to 250 uA at 1.5 us: the band's edge, 255 uA, is crossed at
    0.8 + 0.7 * 20/25 = 1.36 us; from EN's half level at 0.5005 us that is 0.8595 us."""
    code, found, _ = run(tmp_path, capsys)
    assert code == 0
    assert found["settle_us"] == pytest.approx(0.8595, abs=1e-4)
    assert found["igen_ua"] == pytest.approx(250.0, rel=1e-6)
    assert found["vbias_mv"] == pytest.approx(469.4, rel=1e-6)


def test_short_run_fails(tmp_path, capsys):
    """The same waveform stopped at 6 us has no 8 us final value: no figure, exit 1."""
    code, found, err = run(tmp_path, capsys, stop=6e-6)
    assert code == 1 and found == {}
    assert "stop_time" in err


def test_truncated_file_fails(tmp_path, capsys):
    """A raw file cut inside its data block is refused, not read as a shorter run."""
    code, found, err = run(tmp_path, capsys, cut=100)
    assert code == 1 and found == {}
    assert "truncated" in err


def test_generator_that_never_starts_fails(tmp_path, capsys):
    """A flat, dead supply current sits in its own band at once: it must not read as settled."""
    code, found, err = run(tmp_path, capsys, igen=lambda t: np.full_like(t, 20e-9))
    assert code == 1 and found == {}
    assert "did not start" in err


def test_drifting_final_value_fails(tmp_path, capsys):
    """Still rising 3 % over the last 4 us: the final value is not trusted."""
    code, found, err = run(tmp_path, capsys,
                           igen=lambda t: np.interp(t, [0, EDGE, 1e-6, 4e-6, 8e-6], [0, 0, IFINAL, IFINAL, 1.03 * IFINAL]))
    assert code == 1 and found == {}
    assert "drift" in err
