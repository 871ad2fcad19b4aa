"""grenlo.vrestore's bisection and header handling, and the track bench's figures (F8)."""

import math

import pytest

from grenlo import corners, track, vrestore
from grenlo.vrestore import VrestoreError


def test_bisection_finds_the_root_within_0_1_mv():
    """A known increasing function: the root of x**3 + x - c within 0.05 mV (half the 0.1 mV width),
    in a fixed count of evaluations."""
    root = 0.47321
    calls = []

    def f(x):
        calls.append(x)
        return x**3 + x

    found = vrestore.bisect(f, root**3 + root, root - 0.043, root + 0.05)
    assert abs(found - root) <= 0.05e-3
    assert len(calls) == vrestore.ITERATIONS + 2  # the two ends, then the fixed count of halvings
    assert 2 * vrestore.HALF_WIDTH / 2**vrestore.ITERATIONS <= 0.1e-3


@pytest.mark.parametrize("target", [0.1, 2.0])
def test_no_bracket_fails(target):
    """A target outside f(lo)..f(hi) is an error, not an end of the bracket."""
    with pytest.raises(VrestoreError, match="no bracket"):
        vrestore.bisect(lambda x: x, target, 0.4, 0.5)


def test_decreasing_or_nan_function_fails():
    with pytest.raises(VrestoreError, match="no bracket"):
        vrestore.bisect(lambda x: -x, -0.45, 0.4, 0.5)
    with pytest.raises(VrestoreError):
        vrestore.bisect(lambda x: math.nan, 0.45, 0.4, 0.5)


@pytest.mark.parametrize("offset_mv, ok", [(-15, False), (-5, True), (5, True), (15, False)])
def test_f8_offsets_against_8_mv(offset_mv, ok):
    """track_mv is max |VBIAS - Vrestore|: -15 and +15 mV fail 8 mV, -5 and +5 pass; the signed
    value is kept as track_offset_mv."""
    found, where = track.figures({"temp=27 vdd=1.2": 1.0, "temp=85 vdd=1.08": offset_mv, "temp=-40 vdd=1.32": -0.5})
    assert where == "temp=85 vdd=1.08"
    assert found["track_mv"] == abs(offset_mv) and found["track_offset_mv"] == offset_mv
    assert corners.within(found["track_mv"], maximum=8) is ok


HEADER = """\
* ss_cold
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.option seed=1 method=gear reltol=1e-4
.temp -40
.param vdd=1.08
"""


def test_retarget_sets_sections_and_drops_the_point():
    text = vrestore.retarget(HEADER, process="tt", res="typ", cap="typ")
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt" in text and ".lib /kit/models/cornerMOShv.lib mos_tt" in text
    assert "res_typ" in text and "cap_typ" in text and "wcs" not in text
    assert ".temp" not in text and ".param vdd" not in text and ".option seed=1" in text
    assert "mos_ss" in vrestore.retarget(HEADER, res="typ") and "cap_wcs" in vrestore.retarget(HEADER, res="typ")


def test_retarget_without_a_section_fails():
    with pytest.raises(VrestoreError, match="res"):
        vrestore.retarget(HEADER.replace(".lib /kit/models/cornerRES.lib res_wcs\n", ""), res="typ")


def test_track_without_its_environment_fails(capsys):
    """Outside signoff (no $SIGNOFF_* variables) the bench prints no figure and exits 1."""
    assert track.main(env={}) == 1
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_DIR" in err


def test_track_with_a_broken_header_fails(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* no model sections\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
           "SIGNOFF_PROCESS": "tt", "SIGNOFF_CORNER": "tt"}
    assert track.main(env=env, root=tmp_path) == 1
    out, err = capsys.readouterr()
    assert out == "" and "model section" in err
