"""The model's fit (grenlo/fit.py) and the model bench's figures (grenlo/model.py, F8, F10)."""

import re
from pathlib import Path

import pytest

from grenlo import GrenloError, corners, fit, model
from grenlo.fit import FitError

GRID = [(t, v) for t in (-40.0, 27.0, 85.0) for v in (1.08, 1.2, 1.32)]
# a gain polynomial of the size the bench fits at tt (signoff sim signoff/grenlo.toml model --corner tt,
# card grenlo_lna_tt.lib): x00 .. x21 in the order of fit.ORDERS
TRUE = (17.25, 1.64, 7.1e-4, 1.9e-3, -2.5e-5, 7.2e-6)
VA = Path(__file__).resolve().parents[1] / "model" / "grenlo_lna.va"


def synthetic(points=GRID, coefficients=TRUE):
    return {point: fit.evaluate(coefficients, *point) for point in points}


def test_a_synthetic_polynomial_is_recovered_exactly():
    found = fit.fit(synthetic())
    assert found.coefficients == pytest.approx(TRUE, rel=1e-9, abs=1e-12)
    assert max(abs(r) for r in found.residuals) < 1e-9 and max(abs(r) for r in found.loo) < 1e-9
    # and it predicts points it never saw (the held-out ones) to the same precision
    assert found(-10, 1.14) == pytest.approx(fit.evaluate(TRUE, -10, 1.14), abs=1e-9)


# dB: a leave-one-out residual above this flags a point; the clean fits read 0.02-0.06 dB
# (fit_loo_gain_db of signoff sim signoff/grenlo.toml model --corner tt,ss_cold,ff_hot,sf,fs)
FLAG_DB = 0.25


@pytest.mark.parametrize("off", GRID)
def test_one_point_off_by_1_db_is_found_by_its_leave_one_out_residual(off):
    """Whichever point is off by 1 dB, its leave-one-out residual reads the error exactly (the
    others, clean, predict it), so the worst leave-one-out residual (fit_loo_gain_db, printed by
    the bench) reads at least 1 dB and the point is among the flagged ones. The fit is a line in V
    at each temperature, so the flag finds the temperature: every point at another temperature
    reads nothing, and which of that temperature's three points moved is not told apart (a 1 dB
    step at 1.2 V bends the line as a 2 dB step at an end does)."""
    values = synthetic()
    values[off] += 1.0
    found = fit.fit(values)
    loo = dict(zip(found.points, found.loo))
    assert loo[off] == pytest.approx(1.0, abs=1e-9)
    assert found.worst_loo()[0] >= 1.0 - 1e-9
    flagged = {point for point, r in loo.items() if abs(r) > FLAG_DB}
    assert off in flagged and {point[0] for point in flagged} == {off[0]}
    # the ordinary residual alone would not show it: it is shared out among the row's points
    assert abs(dict(zip(found.points, found.residuals))[off]) <= 2 / 3 + 1e-9


@pytest.mark.parametrize("points, why", [
    (GRID[:5], "too few points"),
    ([(t, v) for t in (-40.0, 85.0) for v in (1.08, 1.2, 1.32)], "two temperatures"),
    ([(t, 1.2) for t in (-40.0, -10.0, 27.0, 55.0, 70.0, 85.0)], "one supply"),
])
def test_a_fit_that_cannot_fix_the_coefficients_fails(points, why):
    with pytest.raises(FitError, match="at least"):
        fit.fit(synthetic(points))


def test_six_points_fit_but_give_no_leave_one_out_check():
    found = fit.fit(synthetic([(t, v) for t in (-40.0, 27.0, 85.0) for v in (1.08, 1.32)]))
    assert found.coefficients == pytest.approx(TRUE, rel=1e-9, abs=1e-12)
    with pytest.raises(FitError, match="leave-one-out"):
        found.worst_loo()


def test_a_value_that_is_not_a_number_fails():
    values = synthetic()
    values[(27.0, 1.2)] = float("nan")
    with pytest.raises(FitError, match="not finite"):
        fit.fit(values)


@pytest.mark.parametrize("error_db, ok", [(-0.7, False), (-0.3, True), (0.3, True), (0.7, False)])
def test_f8_the_worst_absolute_gain_error_is_judged_and_its_sign_kept(error_db, ok):
    """gain_error_db is max |G_model - G_transistor| over the judged points: +-0.3 dB pass the
    0.5 dB row, +-0.7 dB fail it, whatever the sign; the signed value is printed beside it."""
    signed = {"gain": {"temp=-10 vdd=1.14": 0.1, "temp=55 vdd=1.26": error_db, "temp=27 vdd=1.2": -0.2},
              "nf": {"temp=27 vdd=1.2": 0.0}, "idd": {"temp=27 vdd=1.2": 0.0}}
    figures, where = model.error_figures(signed)
    assert where["gain"] == "temp=55 vdd=1.26"
    assert figures["gain_error_db"] == abs(error_db) and figures["gain_error_signed_db"] == error_db
    assert corners.within(figures["gain_error_db"], maximum=0.5) is ok


def test_errors_are_model_minus_transistors_and_idd_in_percent():
    point = (55.0, 1.14)
    found = model.errors({point: {"gain_db": 17.0, "nf_db": 2.5, "idd_ma": 3.03}},
                         {point: {"gain_db": 17.2, "nf_db": 2.4, "idd_ma": 3.0}})
    assert found["gain"]["temp=55 vdd=1.14"] == pytest.approx(-0.2)
    assert found["nf"]["temp=55 vdd=1.14"] == pytest.approx(0.1)
    assert found["idd"]["temp=55 vdd=1.14"] == pytest.approx(1.0)


def test_judged_points_are_held_out_plus_the_corners_own():
    assert set(model.judged_points((-40.0, 1.08))) == {(-10.0, 1.14), (-10.0, 1.26), (55.0, 1.14), (55.0, 1.26),
                                                       (-40.0, 1.08)}
    assert not set(model.judged_points((27.0, 1.2))[:4]) & set(GRID)


BIAS = model.BiasSlope(temp=-40.0, vdd=1.08, vbias=0.4512, gb1=120.0, gb2=-900.0, rms_db=0.0)


def test_the_card_names_exactly_the_parameters_of_the_verilog_a_model():
    text = VA.read_text()
    declared = set(re.findall(r"\b((?:g|nf|idd)\d\d|gb\d)\s*=", text))
    fits = {key: fit.fit(synthetic()) for key in ("gain_db", "nf_db", "idd_ma")}
    card = model.model_card("ss_cold", fits, BIAS)
    assert card.startswith("* grenlo_lna_ss_cold: generated by python3 -m grenlo.model")
    assert ".model grenlo_lna_ss_cold grenlo_lna_model" in card
    named = set(re.findall(r"\b((?:g|nf|idd)\d\d|gb\d)=", card))
    assert named == declared and len(named) == 20
    # the gate offset is each instance's own, never the card's
    assert re.search(r'type="instance"\s*\*\)\s*parameter real dvb\b', text) and "dvb=" not in card.split("\n.model ")[1]


# --- the simulating steps, on stand-ins with an analytic answer (design review W4) -------------

def macro_gain(temp, vdd):
    """A gain that no fit polynomial holds exactly (a cube in T and a square in V): a fit that took
    any point beyond the grid would give other coefficients."""
    dt, dv = temp - 27.0, vdd - 1.2
    return 17.2 + 1.5 * dv + 4e-3 * dt - 3e-5 * dt * dt + 2e-7 * dt ** 3 + 0.8 * dv * dv


class FakeMacro:
    """Stands in for model.Bench on the macro: point(temp, vdd, transistors) in deg C and V."""

    def __init__(self):
        self.calls = []

    def point(self, temp, vdd, transistors):
        assert transistors
        self.calls.append((temp, vdd))
        return {"gain_db": macro_gain(temp, vdd), "nf_db": 2.0 + 0.01 * (temp - 27.0) + 0.3 * (vdd - 1.2) ** 2,
                "idd_ma": 3.0 + 0.002 * temp + (vdd - 1.2)}


@pytest.mark.parametrize("own", [(27.0, 1.2), (-40.0, 1.08), (85.0, 1.32)])
def test_the_fit_takes_the_grid_alone_and_the_held_out_points_are_run(own):
    bench = FakeMacro()
    fits, measured, grid = model.transistor_fit(bench, own)
    expected = fit.fit({point: macro_gain(*point) for point in GRID})
    assert fits["gain_db"].coefficients == pytest.approx(expected.coefficients, rel=1e-12, abs=1e-12)
    assert set(fits["gain_db"].points) == set(GRID) == set(grid)
    assert set(measured) == set(model.judged_points(own))
    for point, values in measured.items():
        assert values["gain_db"] == pytest.approx(macro_gain(*point), abs=1e-12)
    # every held-out point was simulated, each grid point once
    assert {(-10.0, 1.14), (-10.0, 1.26), (55.0, 1.14), (55.0, 1.26)} <= set(bench.calls)
    assert len(bench.calls) == len(set(bench.calls)) == 13
    # the held-out points are off the fit (the cube and the square), so a fit through them would differ
    assert abs(fits["gain_db"](55.0, 1.26) - macro_gain(55.0, 1.26)) > 1e-4


class FakeForced:
    """Stands in for vrestore.Session: the gain is a known quadratic in the gate's offset from a
    VBIAS that moves with temperature (deg C) and supply, so a point sent in kelvin or a bracket about
    another voltage reads wrong."""

    G0, B, C = 17.0, 95.0, -1200.0  # dB, dB/V, dB/V^2

    def __init__(self):
        self.gates = []

    def vbias(self, temp, vdd):
        return 0.45 + 2e-4 * (temp - 27.0) + 0.01 * (vdd - 1.2)

    def generator_vbias(self, temp, vdd):
        return self.vbias(temp, vdd)

    def evaluate(self, temp, vdd, vgate):
        from grenlo.vrestore import Point
        self.gates.append(vgate)
        x = vgate - self.vbias(temp, vdd)
        return Point(self.G0 + self.B * x + self.C * x * x, self.vbias(temp, vdd), 2.5e-3)


def test_the_gate_bias_slope_is_fitted_about_the_generators_vbias():
    forced = FakeForced()
    bias = model.bias_slope(forced, 85.0, 1.32)
    assert bias.vbias == pytest.approx(forced.vbias(85.0, 1.32), abs=1e-15)
    assert bias.gb1 == pytest.approx(FakeForced.B, rel=1e-9) and bias.gb2 == pytest.approx(FakeForced.C, rel=1e-9)
    assert bias.rms_db < 1e-9
    assert sorted(g - bias.vbias for g in forced.gates) == pytest.approx(sorted(model.BIAS_OFFSETS), abs=1e-15)


def test_a_gain_that_is_no_quadratic_in_the_gate_offset_fails():
    class Kinked(FakeForced):
        def evaluate(self, temp, vdd, vgate):
            point = super().evaluate(temp, vdd, vgate)
            return type(point)(point.gain_db + (0.1 if vgate > self.vbias(temp, vdd) + 5e-3 else 0.0), point.vbias_gen, point.ilna)
    with pytest.raises(GrenloError, match="no quadratic"):
        model.bias_slope(Kinked(), 27.0, 1.2)


def test_the_mismatch_deck_gives_each_draw_its_own_instance_and_offset():
    deck = model.mismatch_deck("tt", Path("/run/grenlo_lna_tt.lib"), [-1e-3, 0.0, 2.5e-3], 1.2)
    instances = [line for line in deck if line.startswith("NDUT")]
    assert instances == ["NDUT0 rfin0 mixg0 vdd 0 grenlo_lna_tt dvb=-0.001", "NDUT1 rfin1 mixg1 vdd 0 grenlo_lna_tt dvb=0",
                         "NDUT2 rfin2 mixg2 vdd 0 grenlo_lna_tt dvb=0.0025"]
    assert "VDD vdd 0 dc 1.2" in deck and deck[-1] == ".end"


HEADER = """\
* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.option seed=7 method=gear reltol=1e-4 rshunt=1e12
.temp 27
.param vdd=1.2
"""


def test_the_mismatch_header_draws_from_the_mismatch_sections_at_a_fixed_seed():
    text = model.mismatch_header(HEADER)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text and "res_typ_mismatch" in text and "cap_typ_mismatch" in text
    assert f".option method=gear reltol=1e-4 rshunt=1e12 seed={model.MC_SEED}" in text and "seed=7" not in text
    assert ".temp" not in text and ".param vdd" not in text


def test_a_header_with_no_resistor_section_gives_no_mismatch():
    with pytest.raises(GrenloError, match="res"):
        model.mismatch_header(HEADER.replace(".lib /kit/models/cornerRES.lib res_typ\n", ""))


def test_the_bench_without_its_environment_fails(capsys):
    assert model.main(env={}) == 1
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_DIR" in err


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    """The model compiled by openvaf (a missing openvaf fails these tests, as it fails the bench)."""
    return model.compile_model(Path(__file__).resolve().parents[1], tmp_path_factory.mktemp("osdi"))


def spread_of(folder, osdi, gb1, offsets):
    """The model's gains over offsets, run as the bench runs the draws (card, deck, one ac run)."""
    fits = {key: fit.fit(synthetic()) for key in ("gain_db", "nf_db", "idd_ma")}
    folder.mkdir()
    card = folder / "grenlo_lna_tt.lib"
    card.write_text(model.model_card("tt", fits, model.BiasSlope(27.0, 1.2, 0.47, gb1, -800.0, 0.0)))
    with model.Bench(folder, model.mismatch_deck("tt", card, offsets, 1.2), "model_mc", folder, osdi=[osdi]) as session:
        return model.model_gains(session, 27.0, len(offsets)), fits["gain_db"](27.0, 1.2)


def test_the_model_runs_each_draw_and_a_slope_that_moves_moves_the_spread(tmp_path, osdi):
    """W3: the spread comes from the compiled model's runs; doubling gb1 (a slip in the slope) moves
    it by the analytic amount."""
    offsets = [k * 1e-3 for k in (-6.0, -3.5, -1.0, 0.0, 0.5, 2.0, 4.0, 7.5)]
    gains, g0 = spread_of(tmp_path / "one", osdi, 90.0, offsets)
    assert gains == pytest.approx([g0 + 90.0 * d - 800.0 * d * d for d in offsets], abs=1e-6)
    doubled, _ = spread_of(tmp_path / "two", osdi, 180.0, offsets)
    assert doubled == pytest.approx([g0 + 180.0 * d - 800.0 * d * d for d in offsets], abs=1e-6)
    import numpy as np
    assert np.std(doubled, ddof=1) / np.std(gains, ddof=1) == pytest.approx(2.0, rel=0.05)
