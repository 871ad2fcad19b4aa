"""The large_signal post (grenlo.largesignal) on known nonlinearities: a cubic whose compression
point is analytic, and a quintic whose gain rises before it falls (design review W7), through
ngspice and as written samples; and its failures, a NaN in each vector it reads among them (W1)."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from grenlo import CheckError, GrenloError, largesignal
from rawwrite import place_nan, write_raw

CASES = Path(__file__).parent / "cases"
LEVELS = (-40, -20, -17, -15, -13, -11, -9, -7)  # dBm, as benches/large_signal.sp


def cubic_params():
    line = next(line for line in (CASES / "cubic.sp").read_text().splitlines() if line.startswith(".param"))
    values = dict(re.findall(r"(\w+)=([\d.e+-]+)", line))
    return float(values["a1"]), float(values["a3"])


def analytic_p1db(a1, a3):
    """Input P1dB (dBm) of v(out) = a1 v(in) - a3 v(in)^3 with v(in) = EMF/2 behind 50 ohm:
    (E/2)^2 = (4/3)(a1/a3)(1 - 10^(-1/20)), P = E^2 / 400 ohm."""
    half_sq = 4.0 / 3.0 * a1 / a3 * (1.0 - 10.0 ** (-1.0 / 20.0))
    return 10 * math.log10(4.0 * half_sq / 400.0 / 1e-3)


def analytic_gain_db(a1, a3, p_dbm):
    """Fundamental gain, EMF to output, of the same cubic: (a1 - (3/4) a3 (E/2)^2) / 2."""
    half = largesignal.emf_amplitude(p_dbm) / 2
    return 20 * math.log10((a1 - 0.75 * a3 * half**2) / 2)


def write_case(folder, a1, a3, levels=LEVELS, step=lambda i: 9e-12 + 2e-12 * (i % 3), ilna=3e-3, skew=0.0, a5=0.0):
    """The deck's files written from the formula a1 x - a3 x^3 - a5 x^5, on uneven time steps (as ngspice's)."""
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "ls_op.raw", "op", {"ilna": [ilna], "vmixg_dc": [0.0]})
    for p in levels:
        t, times = 15.204e-9, []
        while t < 34.796e-9:
            times.append(t)
            t += step(len(times))
        times.append(34.796e-9)
        t = np.array(times)
        emf = largesignal.emf_amplitude(p) * np.sin(2 * np.pi * largesignal.F0 * t)
        vin = emf / 2 * (1 + skew * (t - t[0]) / (t[-1] - t[0]))
        out = a1 * vin - a3 * vin**3 - a5 * vin**5
        write_raw(folder / f"ls_{p}.raw", "tran", {"time": t, "v(emf)": emf, "v(mixg)": out,
                                                   "vds2": 1 + out, "ilna": np.full(len(t), ilna)})
    return folder


def test_dft_over_whole_periods_reads_amplitude_and_rejects_harmonics():
    t = np.sort(np.concatenate([np.linspace(0, 10e-9, 3001), np.linspace(1e-9, 9e-9, 777)]))
    x = 0.3 + 0.7 * np.cos(2 * np.pi * 2.45e9 * t + 0.4) + 0.2 * np.cos(2 * np.pi * 3 * 2.45e9 * t)
    value = largesignal.fundamental(t, x, 0.0, 24)
    assert abs(value) == pytest.approx(0.7, rel=2e-3)
    assert np.angle(value) == pytest.approx(0.4, abs=3e-3)


def test_emf_amplitude_of_minus_20_dbm():
    # 10 uW available from 50 ohm: Vpk = sqrt(8 * 50 * 1e-5) = 63.25 mV
    assert largesignal.emf_amplitude(-20) == pytest.approx(0.0632456, rel=1e-5)


def test_cubic_through_ngspice_reads_its_analytic_compression_point(ngspice):
    a1, a3 = cubic_params()
    folder = ngspice("cubic.sp")
    found = largesignal.figures(folder)
    assert found["gain_ss_db"] == pytest.approx(analytic_gain_db(a1, a3, -40), abs=0.01)
    assert found["gain_drop_db"] == pytest.approx(analytic_gain_db(a1, a3, -40) - analytic_gain_db(a1, a3, -20), abs=0.01)
    # the analytic point is -15.96 dBm; the gain ratio is linear in the power for a cubic, so the
    # interpolation adds nothing to the transient's own error
    assert found["p1db_dbm"] == pytest.approx(analytic_p1db(a1, a3), abs=0.02)


def test_cubic_written_samples_read_the_same(tmp_path):
    a1, a3 = cubic_params()
    found = largesignal.figures(write_case(tmp_path / "run", a1, a3))
    assert found["p1db_dbm"] == pytest.approx(analytic_p1db(a1, a3), abs=0.02)
    e = largesignal.emf_amplitude(-20) / 2  # the output's extremes at -20 dBm: +-(a1 e - a3 e^3)
    assert found["mixg_swing_vpp"] == pytest.approx(2 * (a1 * e - a3 * e**3), rel=1e-3)
    assert found["vds2_peak_v"] == pytest.approx(1 + a1 * e - a3 * e**3, rel=1e-3)


def quadratic_crossing(powers, ratios, target):
    """The power (mW) between powers[1] and powers[2] at which the quadratic through the three
    (power, ratio) points equals target: the coefficients from the 3 x 3 Vandermonde system, the
    root from the quadratic formula (typed here, apart from grenlo.largesignal's own)."""
    c2, c1, c0 = np.linalg.solve(np.vander(np.asarray(powers, float), 3), np.asarray(ratios, float))
    roots = np.roots([c2, c1, c0 - target])
    (root,) = [r.real for r in roots if abs(r.imag) < 1e-12 and powers[1] <= r.real <= powers[2]]
    return root


def test_compression_point_interpolates_and_fails_without_a_crossing():
    # ratios 1, 10^(-0.5/20) and 10^(-2/20) at 1e-4, 0.01 and 0.1 mW: 1 dB, 10^(-1/20), is crossed
    # between 0.01 and 0.1 mW, on the quadratic in the power through the three levels (W7). The
    # line through the two enclosing levels, as first used, read 0.0417 mW (-13.80 dBm); the
    # quadratic bends down toward the lowest level and crosses at 0.0210 mW (-16.79 dBm).
    expected = quadratic_crossing([1e-4, 0.01, 0.1], [1.0, 10 ** (-0.5 / 20), 10 ** (-2 / 20)], 10 ** (-1 / 20))
    assert 10 * math.log10(expected) == pytest.approx(-16.79, abs=0.01)
    assert largesignal.compression_point([-40, -20, -10], [20.0, 19.5, 18.0]) == pytest.approx(10 * math.log10(expected), abs=1e-9)
    # two levels alone: the line, 1e-4 + (0.891251 - 1) / (0.794328 - 1) * (0.1 - 1e-4) mW = 0.052920 mW
    line = 1e-4 + (10 ** (-1 / 20) - 1) / (10 ** (-2 / 20) - 1) * (0.1 - 1e-4)
    assert largesignal.compression_point([-40, -10], [20.0, 18.0]) == pytest.approx(10 * math.log10(line), abs=1e-9)
    with pytest.raises(CheckError, match="p1db"):
        largesignal.compression_point([-40, -20, -10], [20.0, 19.9, 19.5])
    with pytest.raises(GrenloError):
        largesignal.compression_point([-20, -40], [20.0, 19.0])


def test_compression_is_measured_from_the_small_signal_gain_not_the_highest():
    """Design review W7, on written gains: up 0.30 dB at -20 dBm, then down. The gain falls 1 dB
    below the lowest level's between -17 and -15 dBm, which the quadratic places exactly (the ratio
    is a quadratic in the power here); 1 dB below the highest gain is crossed 0.35 dB lower."""
    levels = np.array([-40.0, -20, -17, -15, -13])
    power = 10 ** (levels / 10)  # mW
    ratio = 1 + 7 * power - 350 * power**2  # peaks at 0.01 mW (-20 dBm), 1.035 (+0.30 dB)
    gains = 20 + 20 * np.log10(ratio)
    found = largesignal.compression_point(levels, gains)
    # 350 p^2 - 7 p - (1 - 10^(-1/20) ratio(-40 dBm)) = 0, its positive root by hand
    target = 10 ** (-1 / 20) * ratio[0]
    p = (7 + math.sqrt(7**2 + 4 * 350 * (1 - target))) / (2 * 350)
    assert 10 * math.log10(p) == pytest.approx(-15.19, abs=0.01)
    assert found == pytest.approx(10 * math.log10(p), abs=1e-6)
    top = 10 ** (-1 / 20) * ratio.max()
    from_top = (7 + math.sqrt(7**2 + 4 * 350 * (1 - top))) / (2 * 350)
    assert found - 10 * math.log10(from_top) > 0.3  # what the slip would read is far off


def expand_params(text=None):
    line = next(line for line in (text or (CASES / "expand.sp").read_text()).splitlines() if line.startswith(".param"))
    values = dict(re.findall(r"(\w+)=([\d.e+-]+)", line))
    return float(values["a1"]), float(values["a3"]), float(values["a5"])


def expand_ratio(a1, a3, a5, p_dbm):
    """The fundamental gain of a1 x + a3 x^3 - a5 x^5 over a1, at amplitude A = E/2 of the level:
    1 + c A^2 - d A^4, c = (3/4) a3 / a1, d = (5/8) a5 / a1."""
    u = (largesignal.emf_amplitude(p_dbm) / 2) ** 2
    return 1 + 0.75 * a3 / a1 * u - 0.625 * a5 / a1 * u**2


def expand_p1db(a1, a3, a5, reference):
    """Input power (dBm) where the ratio falls to 10^(-1/20) times reference (the ratio at the
    lowest level: the small-signal gain; or the highest ratio, for the slip): the larger root u of
    d u^2 - c u - (1 - r) = 0, with P = E^2 / 400 ohm = 4 u / 400 ohm."""
    c, d = 0.75 * a3 / a1, 0.625 * a5 / a1
    r = 10 ** (-1 / 20) * reference
    u = (c + math.sqrt(c * c + 4 * d * (1 - r))) / (2 * d)
    return 10 * math.log10(4 * u / 400 / 1e-3)


EXPAND_SETS = {
    # a rise of 0.29 dB (0.20 dB at -20 dBm): the expand.sp deck as written
    "rise_0.29_db": None,
    # as the macro: up 0.04 dB at -20 dBm before it compresses
    "rise_0.04_db": (14.0, 150.0, 8e4),
}


@pytest.mark.parametrize("case", list(EXPAND_SETS))
def test_expanding_gain_through_ngspice_reads_its_analytic_compression_point(ngspice, case):
    """Design review W7: a gain that rises before it falls. The P1dB is taken 1 dB below the
    lowest level's gain; taken below the highest gain it would read 0.34 dB (0.064 dB for the
    macro-like set) lower, outside the 0.02 dB allowed here."""
    text = (CASES / "expand.sp").read_text()
    if EXPAND_SETS[case]:
        a1, a3, a5 = EXPAND_SETS[case]
        text = re.sub(r"^\.param .*$", f".param a1={a1:g} a3={a3:g} a5={a5:g}", text, count=1, flags=re.M)
    a1, a3, a5 = expand_params(text)
    levels = (-40, -20, -17, -15, -13, -11, -9)
    ratios = [expand_ratio(a1, a3, a5, p) for p in levels]
    assert max(ratios) > ratios[0] * 10 ** (0.03 / 20)  # the gain does rise before it falls
    expected = expand_p1db(a1, a3, a5, ratios[0])
    slip = expand_p1db(a1, a3, a5, max(ratios))  # 1 dB below the highest level's gain
    assert expected - slip > 0.06
    folder = ngspice(text)
    found = largesignal.figures(folder)
    assert found["gain_ss_db"] == pytest.approx(20 * math.log10(a1 / 2 * ratios[0]), abs=0.01)
    assert found["gain_drop_db"] == pytest.approx(-20 * math.log10(ratios[1] / ratios[0]), abs=0.005)
    assert found["p1db_dbm"] == pytest.approx(expected, abs=0.02)


def test_expanding_gain_written_samples_read_the_same(tmp_path):
    a1, a3, a5 = expand_params()
    levels = (-40, -20, -17, -15, -13, -11, -9)
    found = largesignal.figures(write_case(tmp_path / "run", a1, -a3, levels=levels, a5=a5))
    assert found["p1db_dbm"] == pytest.approx(expand_p1db(a1, a3, a5, expand_ratio(a1, a3, a5, -40)), abs=0.02)


LS_READS = [("ls_op.raw", "ilna"), ("ls_op.raw", "vmixg_dc"), ("ls_-40.raw", "time"), ("ls_-40.raw", "v(emf)"),
            ("ls_-40.raw", "v(mixg)"), ("ls_-13.raw", "time"), ("ls_-13.raw", "v(emf)"), ("ls_-13.raw", "v(mixg)"),
            ("ls_-20.raw", "time"), ("ls_-20.raw", "v(emf)"), ("ls_-20.raw", "v(mixg)"), ("ls_-20.raw", "vds2")]


@pytest.mark.parametrize("raw, name", LS_READS)
def test_nan_in_each_vector_read_fails(tmp_path, capsys, raw, name):
    """Design review W1: a NaN in any vector the post reads, inside the kept stretch, fails it with
    the vector's name and its raw file (a NaN in the probe's vds2 would otherwise vanish in max())."""
    a1, a3 = cubic_params()
    folder = write_case(tmp_path / "run", a1, a3)
    spelt = place_nan(folder / raw, name, 0 if raw == "ls_op.raw" else 30e-9)
    assert largesignal.main({"SIGNOFF_DIR": str(folder)}) == 1
    out = capsys.readouterr()
    assert out.out == "" and raw in out.err and spelt in out.err and "not finite" in out.err, out.err


def test_unsettled_envelope_fails(tmp_path):
    # the input's amplitude grows 5 % over the kept stretch: the early and late gains differ
    a1, a3 = cubic_params()
    with pytest.raises(CheckError, match="settled"):
        largesignal.figures(write_case(tmp_path / "run", a1, a3, skew=0.05))


def test_missing_probe_level_and_unpowered_macro_fail(tmp_path):
    a1, a3 = cubic_params()
    with pytest.raises(GrenloError, match="-20 dBm"):
        largesignal.figures(write_case(tmp_path / "a", a1, a3, levels=(-40, -30, -10)))
    with pytest.raises(CheckError, match="ilna_range"):
        largesignal.figures(write_case(tmp_path / "b", a1, a3, ilna=0.0))


def test_truncated_run_fails(tmp_path):
    a1, a3 = cubic_params()
    folder = write_case(tmp_path / "run", a1, a3)
    path = folder / "ls_-20.raw"
    path.write_bytes(path.read_bytes()[:-4000])
    with pytest.raises(GrenloError):
        largesignal.figures(folder)
