"""grenlo.vrestore's bisection and header handling, and the track bench's figures (F8); the track
bench run whole on stub cells of closed-form gain (W4)."""

import math

import pytest

from grenlo import corners, track, vrestore
from grenlo.vrestore import VrestoreError
from test_vrestore import CELLS, ROOT, TEMPS, VDDS, gain_db, kit_header, restoring, target_db, vbias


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


# Design review W4: the track bench run as signoff runs it, through a fake signoff environment on
# the stub cells of tests/cases/vrestore, whose gain, VBIAS and I(LNA) are closed-form
# (test_vrestore.py): its figures against the closed form and the typed bisection.


def track_env(folder, mos, res, cap, temp, vdd):
    """$SIGNOFF_* as signoff sets them for a command bench at one corner: a header of the kit's
    model lines for its sections, temperature and supply, and the stub cells as the netlist."""
    header = folder / "header.spice"
    header.write_text(kit_header(mos, res, cap, temp, vdd))
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(CELLS),
            "SIGNOFF_PROCESS": mos, "SIGNOFF_CORNER": f"{mos}_test", "SIGNOFF_TEMP": f"{temp:g}",
            "SIGNOFF_VDD": f"{vdd:g}"}


@pytest.mark.parametrize("mos, res, cap, temp, vdd", [("ss", "wcs", "wcs", -40, 1.08), ("ff", "bcs", "bcs", 85, 1.32)])
def test_track_run_reads_the_closed_form(tmp_path, capsys, mos, res, cap, temp, vdd):
    """At a slow and a fast corner: the target is the gain at tt, 27 C, 1.2 V with typical
    passives and the generator's VBIAS there; the restoring voltage is bisected at the corner's
    MOS section with typical passives, at -40/27/85 C (sent in deg C) x 1.08/1.2/1.32 V;
    track_mv is the largest |VBIAS - Vrestore| and track_offset_mv that value signed;
    passive_gain_db the gain with the corner's passives less the gain with typical ones at 27 C,
    1.2 V and the nominal restoring voltage. Figures are printed to 7 digits."""
    assert track.main(env=track_env(tmp_path, mos, res, cap, temp, vdd), root=ROOT) == 0, capsys.readouterr().err
    printed = {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    target = target_db()
    points = {(t, v): restoring(t, v, mos, target) for t in TEMPS for v in VDDS}
    offsets = {point: (vb - vr) * 1e3 for point, (vr, vb) in points.items()}
    worst = max(offsets, key=lambda point: abs(offsets[point]))
    vr_nominal, vb_nominal = points[(27.0, 1.2)]
    assert abs(offsets[worst]) > 5  # mV: a sign or a point wrong shows
    expected = {"track_mv": abs(offsets[worst]), "track_offset_mv": offsets[worst],
                "passive_gain_db": gain_db(27.0, 1.2, vr_nominal, mos, res, cap) - gain_db(27.0, 1.2, vr_nominal, mos),
                "vrestore_mv": vr_nominal * 1e3, "vbias_mv": vb_nominal * 1e3}
    assert list(printed) == list(expected)
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, abs=2e-4), name
    assert expected["vbias_mv"] == pytest.approx(vbias(27.0, 1.2, mos) * 1e3)
