"""grenlo.rf and the rf post against networks of known gain, reflection and noise figure."""

import math
import re

import numpy as np
import pytest

from conftest import CASES
from grenlo import GrenloError, post, rf
from grenlo.rawfile import read_plot
from rawwrite import place_nan, write_raw

K = 1.380649e-23


def rlc_params():
    line = next(line for line in (CASES / "rlc.sp").read_text().splitlines() if line.startswith(".param"))
    units = {"n": 1e-9, "p": 1e-12, "": 1.0}
    return {name: float(number) * units[unit] for name, number, unit in re.findall(r"(\w+)=([\d.]+)([np]?)", line)}


def run_post(folder, bench, temp):
    return post.main([bench], {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": str(temp), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt"})


def test_rlc_gain_s11_nf(ngspice, capsys):
    """Series R-L-C behind 50 ohm: gain, S11 and NF at 2.45 GHz equal the analytic values within 0.01 dB."""
    folder = ngspice("rlc.sp")
    p = rlc_params()
    w = 2 * math.pi * 2.45e9  # the analytic answer at 2.45 GHz behind 50 ohm, typed, not taken from grenlo.rf
    z = p["rser"] + 1j * w * p["lser"] + 1 / (1j * w * p["cser"])  # RFIN to ground
    loop = z + 50.0
    gain = 20 * math.log10(abs(p["rser"] / loop))
    s11 = 20 * math.log10(abs((z - 50.0) / (z + 50.0)))
    # Output noise of Rs and R at 300.15 K; F counts Rs at 290 K.
    t = 300.15
    h2 = abs(p["rser"] / loop) ** 2
    sout = 4 * K * t * 50.0 * h2 + 4 * K * t * p["rser"] * abs((loop - p["rser"]) / loop) ** 2
    nf = 10 * math.log10((sout - 4 * K * t * 50.0 * h2 + 4 * K * 290 * 50.0 * h2) / (4 * K * 290 * 50.0 * h2))
    found = rf.figures(read_plot(folder / "rf_ac.raw", "ac"), read_plot(folder / "rf_noise.raw", "noise"), 27)
    assert found["gain_db"] == pytest.approx(gain, abs=0.01)
    assert found["s11_db"] == pytest.approx(s11, abs=0.01)
    assert found["nf_db"] == pytest.approx(nf, abs=0.01)
    assert run_post(folder, "rf", 27) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["gain_db", "s11_db", "nf_db", "ilna_ma"]
    assert float(printed["gain_db"]) == pytest.approx(gain, abs=0.01)
    assert float(printed["ilna_ma"]) == pytest.approx(1.2 / p["rbias"] * 1e3, rel=1e-6)


def test_pad_noise_figure_is_its_loss(ngspice):
    """A matched 3.0 dB resistive pad at 290 K, noiseless load: NF = 3.0 dB within 0.05 dB."""
    folder = ngspice("pad.sp")
    found = rf.figures(read_plot(folder / "rf_ac.raw", "ac"), read_plot(folder / "rf_noise.raw", "noise"), 16.85)
    assert found["nf_db"] == pytest.approx(3.0, abs=0.05)
    assert found["s11_db"] < -40  # matched
    assert found["gain_db"] == pytest.approx(-3.0 - 6.0206, abs=0.01)  # loss, and EMF to a matched load


def test_f9_rf_post_fails_at_zero_lna_current(ngspice, capsys):
    """Design review F9: I(LNA) = 0 in rf_op (a macro biased powered down) fails the rf post, printing nothing."""
    deck = (CASES / "rlc.sp").read_text().replace("vsup=1.2", "vsup=0")
    folder = ngspice(deck)
    assert run_post(folder, "rf", 27) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "ilna_range" in out.err


def test_rf_fixed_post_takes_a_low_current_but_not_a_powered_down_macro(ngspice, capsys):
    """rf_fixed holds VBIAS constant, so 0.6 mA at a slow cold corner is a result, not a fault;
    I(LNA) = 0 still fails it (F9). The same 0.6 mA fails the rf post."""
    low = ngspice((CASES / "rlc.sp").read_text().replace("rbias=400", "rbias=2000"))
    assert run_post(low, "rf_fixed", 27) == 0
    assert float(dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())["ilna_ma"]) == pytest.approx(0.6)
    assert run_post(low, "rf", 27) == 1
    assert "ilna_range" in capsys.readouterr().err
    off = ngspice((CASES / "rlc.sp").read_text().replace("vsup=1.2", "vsup=0"), folder=low.parent / "off")
    assert run_post(off, "rf_fixed", 27) == 1
    out = capsys.readouterr()
    assert out.out == "" and "ilna_powered" in out.err


def test_rf_post_fails_without_temperature(ngspice, capsys):
    folder = ngspice("rlc.sp")
    assert post.main(["rf_fixed"], {"SIGNOFF_DIR": str(folder)}) == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err


def test_f0_outside_sweep_fails():
    with pytest.raises(GrenloError, match="outside the swept range"):
        rf.at_f0(np.array([1e9, 2e9, 2.4e9]), np.array([1.0, 2.0, 3.0]))


def test_linear_interpolation_between_points():
    assert rf.at_f0([2.4e9, 2.5e9], np.array([1.0, 3.0])) == pytest.approx(2.0)
    assert rf.at_f0([2.4e9, 2.5e9], np.array([1 + 1j, 3 - 1j])) == pytest.approx(2 + 0j)


def test_temperature_in_kelvin_fails(ngspice):
    """Design review R5: a matched 1.5 dB pad at 290 K (16.85 C) reads NF 1.5 dB; the same run with
    the temperature given as 290 (kelvin read as deg C) would read NF -3.3 dB: a noise factor below 1
    fails instead."""
    folder = ngspice((CASES / "pad.sp").read_text().replace("k=1.4125375446227544", "k=1.1885022274370185"))
    ac, noise = read_plot(folder / "rf_ac.raw", "ac"), read_plot(folder / "rf_noise.raw", "noise")
    assert rf.figures(ac, noise, 16.85)["nf_db"] == pytest.approx(1.5, abs=0.05)
    with pytest.raises(GrenloError, match="below 1"):
        rf.figures(ac, noise, 290.0)


def test_lna_current_upper_bound(ngspice, capsys):
    """Design review R5: I(LNA) = 6 mA (1.2 V over 200 ohm) is outside 1-5 mA and fails; 4.8 mA passes."""
    high = ngspice((CASES / "rlc.sp").read_text().replace("rbias=400", "rbias=200"))
    assert run_post(high, "rf", 27) == 1
    assert "ilna_range" in capsys.readouterr().err
    inside = ngspice((CASES / "rlc.sp").read_text().replace("rbias=400", "rbias=250"), folder=high.parent / "inside")
    assert run_post(inside, "rf", 27) == 0


def test_exact_match_reads_the_floor():
    """Design review R6: Zin = 50 ohm exactly (V(rfin) = EMF / 2) reads as the -100 dB floor, not a crash;
    a 1 % mismatch reads its own value, -46.0 dB."""
    assert rf.s11_db(1.0, 0.5) == rf.S11_FLOOR_DB == -100.0
    zin = 50.5  # ohm
    assert rf.s11_db(1.0, zin / (zin + 50)) == pytest.approx(20 * math.log10(0.5 / 100.5), abs=1e-9)


def test_garbage_operating_point_fails(ngspice, capsys):
    """An operating point with the mixer gate 0.5 V off its common mode (here a 0.5 V source put in
    series with R1's ground) fails the rf post, whatever the gain: ngspice can converge to a
    solution with a node at -1e14 V, and the small-signal figures around it are not the circuit's."""
    folder = ngspice((CASES / "rlc.sp").read_text().replace("R1 mixg 0 {rser}", "R1 mixg off {rser}\nVoff off 0 0.5"))
    assert run_post(folder, "rf", 27) == 1
    out = capsys.readouterr()
    assert out.out == "" and "check op failed" in out.err


FREQUENCIES = np.linspace(2.35e9, 2.55e9, 5)  # Hz: 2.45 GHz is point 2


def rf_files(folder):
    """An rf run written from known values: EMF 1 V, V(rfin) 0.4 V (Zin = 0.4 / (0.6 / 50) = 33.3 ohm,
    Gamma = -0.2, S11 = -13.98 dB), V(mixg) = 3 + 1j V (gain 10 dB), and an output noise that puts
    F at 2 (3.01 dB) at 27 C: Sout = 4k 290 Rs |H|^2 + 4k 300.15 Rs |H|^2; I(LNA) 3 mA."""
    h2 = 10.0
    sout = 4 * K * 290 * 50 * h2 + 4 * K * 300.15 * 50 * h2
    write_raw(folder / "rf_op.raw", "op", {"ilna": [3e-3], "vmixg_dc": [0.0]})
    write_raw(folder / "rf_ac.raw", "ac", {"frequency": FREQUENCIES + 0j, "v(emf)": np.ones(5) + 0j,
                                           "v(rfin)": np.full(5, 0.4 + 0j), "v(mixg)": np.full(5, 3 + 1j)})
    write_raw(folder / "rf_noise.raw", "noise", {"frequency": FREQUENCIES, "onoise_spectrum": np.full(5, math.sqrt(sout))})
    return folder


RF_READS = [("rf_op.raw", "ilna"), ("rf_op.raw", "vmixg_dc"), ("rf_ac.raw", "frequency"), ("rf_ac.raw", "v(emf)"),
            ("rf_ac.raw", "v(rfin)"), ("rf_ac.raw", "v(mixg)"), ("rf_noise.raw", "frequency"),
            ("rf_noise.raw", "onoise_spectrum")]


def test_written_rf_run_reads_its_values(tmp_path, capsys):
    assert run_post(rf_files(tmp_path), "rf", 27) == 0
    printed = {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["gain_db"] == pytest.approx(10.0, abs=1e-5)
    assert printed["s11_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-5)
    assert printed["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-5)
    assert printed["ilna_ma"] == pytest.approx(3.0, abs=1e-5)


@pytest.mark.parametrize("at", [2, 0], ids=["at_f0", "away_from_f0"])
@pytest.mark.parametrize("raw, name", RF_READS)
@pytest.mark.parametrize("bench", ["rf", "rf_fixed"])
def test_nan_in_each_rf_vector_fails(tmp_path, capsys, bench, raw, name, at):
    """Design review W1: a NaN in any vector the rf post reads fails it with that vector's name
    and raw file, at 2.45 GHz or at a point away from it; before the check, a NaN in v(rfin) or
    v(emf) read as the -100 dB floor of a perfect match, and one in v(mixg) as a temperature unit."""
    folder = rf_files(tmp_path)
    spelt = place_nan(folder / raw, name, 0 if raw == "rf_op.raw" else at)
    assert run_post(folder, bench, 27) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert raw in out.err and spelt in out.err and "not finite" in out.err, out.err


@pytest.mark.parametrize("v_emf, v_rfin", [(math.nan, 0.5), (1.0, math.nan), (complex(1, math.nan), 0.5), (math.inf, 0.5)])
def test_s11_of_a_value_that_is_not_finite_fails(v_emf, v_rfin):
    """Design review W1: no NaN falls into the exact-match floor."""
    with pytest.raises(GrenloError, match="not finite"):
        rf.s11_db(v_emf, v_rfin)


def test_gain_and_nf_of_values_that_are_not_finite_fail():
    with pytest.raises(GrenloError, match="not finite"):
        rf.gain_db(1.0, complex(math.nan, 0))
    with pytest.raises(GrenloError, match="not finite"):
        rf.nf_db(math.nan, 3.0, 27.0)
    with pytest.raises(GrenloError, match="not finite"):
        rf.at_f0([2.4e9, 2.5e9], np.array([1.0, math.nan]))
