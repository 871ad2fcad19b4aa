"""The large_signal post (grenlo.largesignal) on known nonlinearities: a cubic whose compression
point is analytic, through ngspice and as written samples; and its failures."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from grenlo import CheckError, GrenloError, largesignal
from rawwrite import write_raw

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


def write_case(folder, a1, a3, levels=LEVELS, step=lambda i: 9e-12 + 2e-12 * (i % 3), ilna=3e-3, skew=0.0):
    """The deck's files written from the formula, on uneven time steps (as ngspice's)."""
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "ls_op.raw", "op", {"ilna": [ilna], "vmixg_dc": [0.0]})
    for p in levels:
        t, times = 90.204e-9, []
        while t < 109.796e-9:
            times.append(t)
            t += step(len(times))
        times.append(109.796e-9)
        t = np.array(times)
        emf = largesignal.emf_amplitude(p) * np.sin(2 * np.pi * largesignal.F0 * t)
        vin = emf / 2 * (1 + skew * (t - t[0]) / (t[-1] - t[0]))
        out = a1 * vin - a3 * vin**3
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


def test_compression_point_interpolates_and_fails_without_a_crossing():
    # ratios 10^(-0.5/20) and 10^(-2/20) at 0.01 and 0.1 mW: 1 dB, 10^(-1/20), is crossed at
    # 0.01 + (0.891251 - 0.944061) / (0.794328 - 0.944061) * 0.09 mW = 0.0417 mW, -13.80 dBm
    assert largesignal.compression_point([-40, -20, -10], [20.0, 19.5, 18.0]) == pytest.approx(-13.80, abs=0.01)
    with pytest.raises(CheckError, match="p1db"):
        largesignal.compression_point([-40, -20, -10], [20.0, 19.9, 19.5])
    with pytest.raises(GrenloError):
        largesignal.compression_point([-20, -40], [20.0, 19.0])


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
