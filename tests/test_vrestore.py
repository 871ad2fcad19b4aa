"""grenlo.vrestore's simulating paths (design review W4): the Session (ngspice in pipe mode), the
generator's VBIAS, the target gain, the bisection and the sweep, on the stub cells of
tests/cases/vrestore, whose gain, VBIAS and I(LNA) are closed-form in the forced gate voltage, the
temperature, the supply and three parameters of the kit's model sections. The closed form and the
bisection are typed here from the stub's equations, apart from grenlo's own code; test_track.py
runs the track bench on the same stub through them."""

import math
import os
import re
from pathlib import Path

import pytest

from grenlo import vrestore
from grenlo.vrestore import VrestoreError

ROOT = Path(__file__).parent / "cases" / "vrestore"  # the test root: spice/grenlo.spice, cells.spice
CELLS = ROOT / "cells.spice"
# Parameters of the kit's sections that the stub reads (cornerMOSlv.lib, cornerRES.lib,
# cornerCAP.lib under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models, as installed here)
CTL = {"tt": 1.2080, "ss": 0.4939, "ff": 1.4310}  # sg13g2_lv_nmos_ctl
RPPD = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}  # rsh_rppd, ohm
CPARA = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}  # cap_cpara
W = 2 * math.pi * 2.45e9  # rad/s: the session's ac point
# The track bench's grid, its bracket and its count of halvings (grenlo/track.py, grenlo/vrestore.py),
# typed from their documentation
TEMPS = (-40.0, 27.0, 85.0)
VDDS = (1.08, 1.2, 1.32)
HALF_WIDTH = 0.05  # V
STEPS = 11


def stub():
    """The stub's values, from the .param line of tests/cases/vrestore/cells.spice."""
    line = next(line for line in CELLS.read_text().splitlines() if line.startswith(".param"))
    units = {"f": 1e-15, "": 1.0}
    return {name: float(number) * units[unit]
            for name, number, unit in re.findall(r"(\w+)=([-\d.e]+?)(f?)(?=\s|$)", line)}


P = stub()


def vbias(temp, vdd, mos):
    """The generator's VBIAS (V)."""
    return (P["st_vb0"] + P["st_vbt"] * (1 + P["st_tcb"] * (temp - 27)) + P["st_kvb"] * (vdd - 1.2)
            + P["st_kpb"] * (CTL[mos] - 1.208))


def vt(temp, vdd, mos):
    """The stage's threshold (V)."""
    return P["st_vt0"] * (1 + P["st_tct"] * (temp - 27)) - P["st_kvt"] * (vdd - 1.2) + P["st_kpt"] * (CTL[mos] - 1.208)


def load(temp, vdd, res, cap):
    """|1 / Y| of the load at 2.45 GHz (ohm), Y = 1 / RL + st_gv (VDD - 1.2) + j w CL."""
    rl = P["st_rl"] * (1 + P["st_tcl"] * (temp - 27)) * RPPD[res] / 260
    return 1 / abs(complex(1 / rl + P["st_gv"] * (vdd - 1.2), W * P["st_cl"] * CPARA[cap]))


def gain_db(temp, vdd, vgate, mos, res="typ", cap="typ"):
    """EMF to mixer gate at 2.45 GHz (dB): st_k (Vg - VT) |Z| / 2."""
    return 20 * math.log10(P["st_k"] * (vgate - vt(temp, vdd, mos)) * load(temp, vdd, res, cap) / 2)


def root(temp, vdd, mos, target_db, res="typ", cap="typ"):
    """The gate voltage whose gain is target_db, solved."""
    return vt(temp, vdd, mos) + 2 * 10 ** (target_db / 20) / (P["st_k"] * load(temp, vdd, res, cap))


def target_db():
    """The gain at tt, 27 C, 1.2 V with the gate at the generator's VBIAS there."""
    return gain_db(27.0, 1.2, vbias(27.0, 1.2, "tt"), "tt")


def bisection(f, target, lo, hi, steps=STEPS):
    """A fixed count of halvings of [lo, hi] around the crossing of target by the increasing f,
    the midpoint of the last interval."""
    assert f(lo) < target < f(hi)
    for _ in range(steps):
        mid = (lo + hi) / 2
        if f(mid) < target:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def restoring(temp, vdd, mos, target):
    """(restoring voltage as the bisection finds it, the generator's VBIAS) with typical passives."""
    vb = vbias(temp, vdd, mos)
    return bisection(lambda vg: gain_db(temp, vdd, vg, mos), target, vb - HALF_WIDTH, vb + HALF_WIDTH), vb


def kit_header(mos, res, cap, temp=27, vdd=1.2):
    """A header as signoff writes one (the kit's model lines for one corner, its options, the
    corner's temperature and supply), without the standard cells."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "$PDK_ROOT is not set"
    models = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([f"* {mos} {res} {cap}", f".lib {models}/cornerMOSlv.lib mos_{mos}",
                      f".lib {models}/cornerMOShv.lib mos_{mos}", f".lib {models}/cornerRES.lib res_{res}",
                      f".lib {models}/cornerCAP.lib cap_{cap}", ".option seed=1 method=gear reltol=1e-4 rshunt=1e12",
                      f".temp {temp:g}", f".param vdd={vdd:g}"]) + "\n"


CORNERS = [("tt", "typ", "typ"), ("ss", "wcs", "wcs"), ("ff", "bcs", "bcs")]


def session(folder, sections, **swaps):
    """A Session on the stub cells, its models the kit header of sections (mos, res, cap)
    retargeted with swaps (process, res, cap)."""
    return vrestore.Session(folder, vrestore.retarget(kit_header(*sections), **swaps), [CELLS], ROOT)


@pytest.mark.parametrize("mos, res, cap", CORNERS)
def test_session_evaluates_the_closed_form(tmp_path, mos, res, cap):
    """Each evaluation sets the temperature in deg C, the supplies and the forced gate, and reads the
    gain, the generator's VBIAS and I(LNA) of the sections it was given: all three as the stub's
    equations give them, at three points of temperature, supply and gate."""
    with session(tmp_path, (mos, res, cap)) as s:
        for temp, vdd, vgate in ((-40.0, 1.08, 0.46), (27.0, 1.2, 0.45), (85.0, 1.32, 0.43)):
            point = s.evaluate(temp, vdd, vgate)
            assert point.gain_db == pytest.approx(gain_db(temp, vdd, vgate, mos, res, cap), abs=1e-6)
            assert point.vbias_gen == pytest.approx(vbias(temp, vdd, mos), abs=1e-8)
            assert point.ilna == pytest.approx(vdd / P["st_rq"], rel=1e-6)
            # the generator's VBIAS does not depend on the forced gate
            assert s.generator_vbias(temp, vdd) == pytest.approx(vbias(temp, vdd, mos), abs=1e-8)


def test_target_gain_is_the_typical_point(tmp_path):
    """target_gain: the gain at 27 C, 1.2 V with the gate at the generator's own VBIAS there,
    from a session retargeted to tt with typical passives out of a slow, worst-case header."""
    with session(tmp_path, ("ss", "wcs", "wcs"), process="tt", res="typ", cap="typ") as s:
        target, vb = vrestore.target_gain(s)
    assert vb == pytest.approx(vbias(27.0, 1.2, "tt"), abs=1e-8)
    assert target == pytest.approx(target_db(), abs=1e-6)


@pytest.mark.parametrize("mos", ["ss", "ff"])
def test_restoring_is_the_bisection_around_the_generator(tmp_path, mos):
    """restoring(): the fixed bisection over the generator's VBIAS +/- 50 mV, 11 halvings, the last
    midpoint; the same as the bisection typed here on the closed form (to 1 nV), and within 24.4 uV
    (half the last interval) of the solved crossing."""
    target = target_db()
    with session(tmp_path, (mos, "wcs", "wcs"), res="typ", cap="typ") as s:
        for temp, vdd in ((-40.0, 1.32), (85.0, 1.08)):
            found, vb = s.restoring(temp, vdd, target)
            expected, expected_vb = restoring(temp, vdd, mos, target)
            assert vb == pytest.approx(expected_vb, abs=1e-8)
            assert found == pytest.approx(expected, abs=1e-9)
            assert abs(found - root(temp, vdd, mos, target)) <= 2 * HALF_WIDTH / 2**STEPS / 2 + 1e-9


def test_sweep_covers_the_grid_in_deg_c(tmp_path):
    """sweep() over -40/27/85 C x 1.08/1.2/1.32 V: each point the typed bisection's answer."""
    target = target_db()
    with session(tmp_path, ("ss", "typ", "typ")) as s:
        points = vrestore.sweep(s, target)
    assert sorted(points) == sorted((temp, vdd) for temp in TEMPS for vdd in VDDS)
    for (temp, vdd), (vr, vb) in points.items():
        expected, expected_vb = restoring(temp, vdd, "ss", target)
        assert vr == pytest.approx(expected, abs=1e-9), (temp, vdd)
        assert vb == pytest.approx(expected_vb, abs=1e-8), (temp, vdd)


def test_target_outside_the_bracket_fails(tmp_path):
    """A gain 3 dB above what the bracket reaches gives no restoring voltage, not an end of it."""
    with session(tmp_path, ("tt", "typ", "typ")) as s, pytest.raises(VrestoreError, match="no bracket"):
        s.restoring(27.0, 1.2, target_db() + 3)


def test_the_typed_bisection_never_meets_a_near_tie():
    """The typed bisection and grenlo's agree to 1 nV above only if no midpoint's gain lies within
    the simulator's error of the target: every decision at ss and ff has at least 1e-5 dB of
    margin. At tt the grid holds the reference point itself, where the first midpoint is the
    generator's VBIAS and its gain is the target: a tie that the simulator's last digits decide
    (either side is within 24.4 uV), so the exact comparisons here and in test_track.py run at ss
    and ff only."""
    target = target_db()
    for mos in ("tt", "ss", "ff"):
        for temp in TEMPS:
            for vdd in VDDS:
                vb = vbias(temp, vdd, mos)
                lo, hi = vb - HALF_WIDTH, vb + HALF_WIDTH
                for _ in range(STEPS):
                    mid = (lo + hi) / 2
                    value = gain_db(temp, vdd, mid, mos)
                    if (mos, temp, vdd) == ("tt", 27.0, 1.2) and mid == vb:
                        assert abs(value - target) < 1e-9  # the tie
                    else:
                        assert abs(value - target) > 1e-5, (mos, temp, vdd, mid)
                    lo, hi = (mid, hi) if value < target else (lo, mid)
