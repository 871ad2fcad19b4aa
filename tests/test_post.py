"""The transient posts (wake, ramp, pd, power) on written raw files: figures, and every check that must fail."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from grenlo import post
from rawwrite import place_nan, write_raw

ROOT = Path(__file__).parents[1]
TAU = 0.1e-6  # s, time constant of the synthetic wake


def times(stop=8e-6, edge=1e-6):
    """Non-uniform steps: fine after the edge, coarse elsewhere."""
    return np.unique(np.concatenate([np.linspace(0, stop, 801), np.linspace(edge, edge + 2e-6, 4001)]))


def wake_files(folder, final=3e-3, op=3e-3, leakage=1e-9, stop=8e-6, binary=True, glitch=False):
    """A wake run: EN rises at 1 us (with glitch, it also falls at 1.2 us and rises again at
    1.25 us, where I(LNA) restarts); PCHG is high for 0.5 us from the (last) EN edge; the gate
    sits 5 mV below VBIAS at the release of PCHG."""
    t = times(stop)
    start = 1.25e-6 if glitch else 1e-6
    if glitch:
        en = np.interp(t, [0, 1e-6, 1.001e-6, 1.2e-6, 1.201e-6, 1.25e-6, 1.251e-6, stop], [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    else:
        en = np.interp(t, [0, 1e-6, 1.001e-6, stop], [0, 0, 1.2, 1.2])
    pchg = np.where(t < start + 0.5e-6, en, 0.0)
    on = t > start
    ilna = np.where(on, leakage + (final - leakage) * (1 - np.exp(-(t - start) / TAU)), leakage)
    vbias = np.full(t.shape, 0.469)
    vgate = np.where(t < start + 0.5e-6, 0.464, 0.464 + 0.005 * (1 - np.exp(-(t - start - 0.5e-6) / TAU)))
    write_raw(folder / "wake.raw", "tran", {"time": t, "i(ilna)": ilna, "en": en, "pchg": pchg,
                                            "vgate": vgate, "vbias": vbias}, binary)
    write_raw(folder / "wake_op.raw", "op", {"v(vdd)": 1.2, "i(ilna)": op}, binary)
    return folder


def run(folder, bench, capsys):
    code = post.main([bench], {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt"})
    out = capsys.readouterr()
    return code, dict(line.split(" = ") for line in out.out.splitlines()), out.err


@pytest.mark.parametrize("binary", [True, False])
def test_wake_reads_the_2_percent_settling(tmp_path, capsys, binary):
    code, printed, err = run(wake_files(tmp_path, binary=binary), "wake", capsys)
    assert code == 0, err
    # From the EN edge at half swing (1.0005 us) to 98 % of 3 mA: tau ln(50) after 1 us.
    assert float(printed["wake_us"]) == pytest.approx((TAU * np.log(50) - 0.0005e-6) * 1e6, abs=0.002)
    assert float(printed["ilna_ma"]) == pytest.approx(3.0, rel=1e-4)
    # design review F5: |V(gate) - VBIAS| at the release of PCHG, and its sign under another name (F8)
    assert float(printed["clamp_error_mv"]) == pytest.approx(5.0, abs=0.01)
    assert float(printed["clamp_offset_mv"]) == pytest.approx(-5.0, abs=0.01)


def test_wake_glitch_counts_from_the_last_en_edge(tmp_path, capsys):
    code, printed, err = run(wake_files(tmp_path, glitch=True), "wake_glitch", capsys)
    assert code == 0, err
    assert float(printed["wake_us"]) == pytest.approx((TAU * np.log(50) - 0.0005e-6) * 1e6, abs=0.002)
    code, printed, err = run(tmp_path, "wake", capsys)  # the plain wake post counts from the first edge
    assert code == 0 and float(printed["wake_us"]) > 0.25


def test_generator_never_started_reads_as_not_awake(tmp_path, capsys):
    """ilna stays at leakage: a flat run is 'settled' at once in its own band, and must not read as
    a fast wake. It never reaches the operating point's band, so it reads as the whole 7 us observed
    after the EN edge, which fails the 2 us row by its value."""
    code, printed, err = run(wake_files(tmp_path, final=1e-9), "wake", capsys)
    assert code == 0, err
    assert float(printed["wake_us"]) == pytest.approx(8 - 1.0005, abs=1e-6)
    assert float(printed["wake_us"]) > 2
    assert "not awake" in err


def test_final_disagreeing_with_op_reads_as_not_awake(tmp_path, capsys):
    code, printed, err = run(wake_files(tmp_path, final=3e-3, op=3.1e-3), "wake", capsys)
    assert code == 0 and float(printed["wake_us"]) == pytest.approx(8 - 1.0005, abs=1e-6)
    code, printed, err = run(wake_files(tmp_path, final=3e-3, op=3.05e-3), "wake", capsys)
    assert code == 0, err
    # within 1.7 % of the op: the later exit is from the op's band, 3 mA * (1 - e^(-x/tau)) = 0.98 * 3.05 mA
    x = -TAU * np.log(1 - 0.98 * 3.05 / 3.0)
    assert float(printed["wake_us"]) == pytest.approx((x - 0.0005e-6) * 1e6, abs=0.002)


def test_wake_operating_point_outside_1_to_5_ma_fails(tmp_path, capsys):
    """The deck's own operating point (EN high, as the RF benches bias it) must be a biased macro."""
    code, printed, err = run(wake_files(tmp_path, final=0.5e-3, op=0.5e-3), "wake", capsys)
    assert code == 1 and not printed and "check ilna_range failed" in err


def test_wake_short_file_fails(tmp_path, capsys):
    code, printed, err = run(wake_files(tmp_path, stop=6e-6), "wake", capsys)
    assert code == 1 and "check stop_time failed" in err


def test_wake_missing_vector_and_file_fail(tmp_path, capsys):
    wake_files(tmp_path)
    write_raw(tmp_path / "wake.raw", "tran", {"time": times(), "i(ilna)": np.full(len(times()), 3e-3)})
    code, printed, err = run(tmp_path, "wake", capsys)
    assert code == 1 and "no vector named 'en'" in err
    (tmp_path / "wake_op.raw").unlink()
    wake_files(tmp_path)
    (tmp_path / "wake_op.raw").unlink()
    code, printed, err = run(tmp_path, "wake", capsys)
    assert code == 1 and "wake_op.raw: cannot read" in err


def test_ramp(tmp_path, capsys):
    t = np.unique(np.concatenate([np.linspace(0, 20e-6, 2001), np.linspace(10e-6, 12e-6, 2001)]))
    vdd = np.interp(t, [0, 10e-6, 20e-6], [0, 1.2, 1.2])
    ilna = np.interp(t, [0, 6e-6, 11e-6, 14e-6, 20e-6], [0, 0, 3.3e-3, 3e-3, 3e-3])  # overshoots 10 %, recovers by 14 us
    write_raw(tmp_path / "ramp.raw", "tran", {"time": t, "ilna": ilna, "v(vdd)": vdd})
    write_raw(tmp_path / "ramp_op.raw", "op", {"v(vdd)": 1.2, "ilna": 3e-3})
    code, printed, err = run(tmp_path, "ramp", capsys)
    assert code == 0, err
    assert float(printed["startup_us"]) == pytest.approx(11 + 3 * (0.3 - 0.06) / 0.3, rel=1e-6)
    # V(VDD) reaches 1.2 V - 1 mV at 10 us * (1 - 1 mV / 1.2 V); the start-up counts again from there
    assert float(printed["ramp_us"]) == pytest.approx(10 * (1 - 0.001 / 1.2), rel=1e-6)
    assert float(printed["startup_after_ramp_us"]) == pytest.approx(13.4 - 10 * (1 - 0.001 / 1.2), rel=1e-6)


def flat_ramp_files(folder, stop, level):
    """A ramp run whose supply reaches level at 10 us and whose I(LNA) sits at 3 mA throughout."""
    t = np.linspace(0, stop, 3001)
    write_raw(folder / "ramp.raw", "tran", {"time": t, "ilna": np.full(t.shape, 3e-3),
                                            "v(vdd)": np.interp(t, [0, 10e-6, stop], [0, level, level])})
    write_raw(folder / "ramp_op.raw", "op", {"v(vdd)": 1.2, "ilna": 3e-3})
    return folder


def test_ramp_that_stops_short_of_10_us_after_the_supply_fails(tmp_path, capsys):
    """The supply arrives at 10 us and the run ends at 15 us: a short file (the run must last
    10 us past the ramp's end); the same run to 20 us passes."""
    code, printed, err = run(flat_ramp_files(tmp_path, 15e-6, 1.2), "ramp", capsys)
    assert code == 1 and "check stop_time failed" in err
    code, printed, err = run(flat_ramp_files(tmp_path, 20e-6, 1.2), "ramp", capsys)
    assert code == 0, err


def test_ramp_whose_supply_never_arrives_fails(tmp_path, capsys):
    """A supply that stops at 1.1 V when the corner's is 1.2 V gives no ramp end: the post fails."""
    code, printed, err = run(flat_ramp_files(tmp_path, 20e-6, 1.1), "ramp", capsys)
    assert code == 1 and "check ramp failed" in err


def supply_files(folder, name, i_vdd, t=None, ilna=3e-3):
    t = np.linspace(0, 8e-6, 801) if t is None else t
    write_raw(folder / name, "tran", {"time": t, "i(vdd)": np.broadcast_to(i_vdd, t.shape), "v(vdd)": np.full(t.shape, 1.2),
                                      "ilna": np.full(t.shape, ilna)})
    return folder


def test_pd_reads_the_mean_supply_current(tmp_path, capsys):
    code, printed, err = run(supply_files(tmp_path, "pd.raw", -0.3e-6), "pd", capsys)
    assert code == 0, err
    assert float(printed["ipd_ua"]) == pytest.approx(0.3, rel=1e-9)


def test_pd_reversed_sign_fails(tmp_path, capsys):
    """F7: i(vdd) is negative when the source delivers; a positive i(vdd) is a reversed sign."""
    code, printed, err = run(supply_files(tmp_path, "pd.raw", +0.3e-6), "pd", capsys)
    assert code == 1 and not printed and "check sign failed" in err


def test_pd_leaky_node_still_charging_fails(tmp_path, capsys):
    """F7: a failed operating point turned into a transient start leaves the current falling."""
    t = np.linspace(0, 8e-6, 801)
    code, printed, err = run(supply_files(tmp_path, "pd.raw", -0.3e-6 * (1 + np.exp(-t / 3e-6)), t), "pd", capsys)
    assert code == 1 and "check drift failed" in err


def test_power(tmp_path, capsys):
    code, printed, err = run(supply_files(tmp_path, "power.raw", -3.5e-3), "power", capsys)
    assert code == 0, err
    assert float(printed["pdc_mw"]) == pytest.approx(4.2, rel=1e-9)
    assert float(printed["ilna_ma"]) == pytest.approx(3.0, rel=1e-9)
    code, printed, err = run(supply_files(tmp_path, "power.raw", -3.5e-3, ilna=0.0), "power", capsys)
    assert code == 1 and "check ilna_range failed" in err
    code, printed, err = run(supply_files(tmp_path, "power.raw", 3.5e-3), "power", capsys)
    assert code == 1 and "check sign failed" in err


def test_command_line(tmp_path):
    """python3 -m grenlo.post: figures on stdout and exit 0, or a message on stderr, nothing on stdout, exit 1."""
    supply_files(tmp_path, "pd.raw", -0.3e-6)
    env = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "85", "SIGNOFF_VDD": "1.32", "SIGNOFF_CORNER": "ff_hot"}
    done = subprocess.run([sys.executable, "-m", "grenlo.post", "pd"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout == "ipd_ua = 0.3\n"
    done = subprocess.run([sys.executable, "-m", "grenlo.post", "power"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == "" and "power.raw: cannot read" in done.stderr
    done = subprocess.run([sys.executable, "-m", "grenlo.post", "nonsense"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == ""


def clamp_files(folder, at_rise, at_fall, kick=0.0, kick_at=100e-9):
    """A wake run whose gate error V(gate) - VBIAS is at_rise while PCHG rises (1 us) and at_fall
    when it falls (through half its level at 1.5005 us), then decays with TAU; kick adds a step of
    that size kick_at after the fall, which decays with TAU too."""
    t = times()
    en = np.interp(t, [0, 1e-6, 1.001e-6, 8e-6], [0, 0, 1.2, 1.2])
    pchg = np.interp(t, [0, 1e-6, 1.001e-6, 1.5e-6, 1.501e-6, 8e-6], [0, 0, 1.2, 1.2, 0, 0])
    fall = 1.5005e-6
    during = np.interp(t, [0, 1e-6, fall], [at_rise, at_rise, at_fall])
    after = at_fall * np.exp(-np.clip(t - fall, 0, None) / TAU)
    late = np.where(t > fall + kick_at, kick * np.exp(-np.clip(t - fall - kick_at, 0, None) / TAU), 0.0)
    error = np.where(t < fall, during, after) + late
    ilna = np.where(t > 1e-6, 3e-3 * (1 - np.exp(-(t - 1e-6) / TAU)), 1e-9)
    write_raw(folder / "wake.raw", "tran", {"time": t, "i(ilna)": ilna, "en": en, "pchg": pchg,
                                            "vgate": 0.469 + error, "vbias": np.full(t.shape, 0.469)})
    write_raw(folder / "wake_op.raw", "op", {"v(vdd)": 1.2, "i(ilna)": 3e-3})
    return folder


def test_clamp_is_read_at_the_fall_of_pchg_not_its_rise(tmp_path, capsys):
    """Design review R5: the gate is 50 mV off when PCHG rises and 4 mV off when it falls: the
    clamp's error reads 4 mV (a post that read the rising edge would print 50)."""
    code, printed, err = run(clamp_files(tmp_path, at_rise=-0.05, at_fall=-0.004), "wake", capsys)
    assert code == 0, err
    assert float(printed["clamp_error_mv"]) == pytest.approx(4.0, abs=0.01)
    assert float(printed["clamp_offset_mv"]) == pytest.approx(-4.0, abs=0.01)
    assert float(printed["release_error_mv"]) == pytest.approx(4.0, abs=0.01)


def test_release_error_finds_a_kick_after_the_edge(tmp_path, capsys):
    """Design review R1: 4 mV at the edge, then a +19 mV kick 100 ns later (the generator kicked
    by the clamp's release): the largest error in the 300 ns after the fall reads about 19 mV,
    while the error at the edge still reads 4 mV. The same kick 400 ns after the fall lies outside
    the window."""
    code, printed, err = run(clamp_files(tmp_path, at_rise=0.0, at_fall=-0.004, kick=0.019), "wake", capsys)
    assert code == 0, err
    assert float(printed["clamp_error_mv"]) == pytest.approx(4.0, abs=0.01)
    expected = abs(-0.004 * np.exp(-1) + 0.019) * 1e3  # the sum just after the kick
    # the first sample after the kick comes up to 0.5 ns late: the kick has decayed by up to 0.5 %
    assert float(printed["release_error_mv"]) == pytest.approx(expected, abs=0.15)
    code, printed, err = run(clamp_files(tmp_path, at_rise=0.0, at_fall=-0.004, kick=0.019, kick_at=400e-9), "wake", capsys)
    assert code == 0, err
    assert float(printed["release_error_mv"]) == pytest.approx(4.0, abs=0.01)


def test_overshoot_reads_the_peak_above_final(tmp_path, capsys):
    """Design review R1: a 0.39 mA bump on I(LNA) 0.3 us after the edge, on its way to 3 mA, reads
    as its peak above the final value; the plain first-order wake has none (0 %)."""
    code, printed, err = run(wake_files(tmp_path), "wake", capsys)
    assert code == 0 and float(printed["overshoot_pct"]) == pytest.approx(0.0, abs=1e-9)
    t = times()
    en = np.interp(t, [0, 1e-6, 1.001e-6, 8e-6], [0, 0, 1.2, 1.2])
    bump = 0.39e-3 * np.exp(-np.clip(t - 1.3e-6, 0, None) / 0.05e-6) * (t > 1.3e-6)
    ilna = np.where(t > 1e-6, 3e-3 * (1 - np.exp(-(t - 1e-6) / TAU)), 1e-9) + bump
    tran = {"time": t, "ilna": ilna, "en": en}
    # at 1.3 us the rise has reached 3 mA (1 - e^-3) and the bump adds 0.39 mA (13 %): the peak is
    # 8.0 % above 3 mA; samples 0.5 ns apart see the bump up to 1 % decayed (0.13 % of 3 mA)
    assert post.overshoot_pct(t, ilna, 1e-6, 3e-3) == pytest.approx(13.0 - 100 * np.exp(-3), abs=0.15)
    figures = post.wake_figures(tran, write_raw(tmp_path / "op.raw", "op", {"ilna": 3e-3}))
    assert figures["overshoot_pct"] == pytest.approx(13.0 - 100 * np.exp(-3), abs=0.15)


def test_wake_nopchg_ratio(tmp_path, capsys):
    """Design review P3: the wake with PCHG (tau 0.1 us) over the wake with PCHG held low (tau
    0.2 us, written to wake_nopchg.raw) is 0.5; a nopchg run whose PCHG rises fails."""
    wake_files(tmp_path)
    t = times()
    en = np.interp(t, [0, 1e-6, 1.001e-6, 8e-6], [0, 0, 1.2, 1.2])
    ilna = np.where(t > 1e-6, 3e-3 * (1 - np.exp(-(t - 1e-6) / (2 * TAU))), 1e-9)
    write_raw(tmp_path / "wake_nopchg.raw", "tran", {"time": t, "ilna": ilna, "en": en, "pchg": np.zeros(t.shape)})
    code, printed, err = run(tmp_path, "wake_nopchg", capsys)
    assert code == 0, err
    fast, slow = TAU * np.log(50) - 0.0005e-6, 2 * TAU * np.log(50) - 0.0005e-6
    assert float(printed["wake_us"]) == pytest.approx(slow * 1e6, abs=0.002)
    assert float(printed["wake_pchg_us"]) == pytest.approx(fast * 1e6, abs=0.002)
    assert float(printed["ratio"]) == pytest.approx(fast / slow, abs=0.01)
    write_raw(tmp_path / "wake_nopchg.raw", "tran", {"time": t, "ilna": ilna, "en": en, "pchg": en})
    code, printed, err = run(tmp_path, "wake_nopchg", capsys)
    assert code == 1 and "check pchg_low failed" in err


# Design review W1, W2: every vector a post reads is checked finite first. A NaN placed in each of
# them, inside the window that its figure reads (1.6 us: after PCHG's fall at 1.5 us, inside the
# 300 ns release window and the settling of I(LNA)), fails the post with the vector's name and
# its raw file; before the check, a NaN in I(LNA), EN, PCHG or the gate left the figures clean.
WAKE_READS = [("wake.raw", "time"), ("wake.raw", "ilna"), ("wake.raw", "en"), ("wake.raw", "pchg"),
              ("wake.raw", "vgate"), ("wake.raw", "vbias"), ("wake_op.raw", "ilna")]


def nan_fails(folder, bench, capsys, raw, name, at=None):
    """Place a NaN in vector name of raw (in folder) and run the post: it must fail, print no
    figure, and name the vector and the file."""
    spelt = place_nan(folder / raw, name, at)
    code, printed, err = run(folder, bench, capsys)
    assert code == 1 and not printed, err
    assert raw in err and spelt in err and "not finite" in err, err


@pytest.mark.parametrize("raw, name", WAKE_READS)
@pytest.mark.parametrize("bench", ["wake", "wake_glitch"])
def test_nan_in_each_wake_vector_fails(tmp_path, capsys, bench, raw, name):
    folder = wake_files(tmp_path, glitch=bench == "wake_glitch")
    code, printed, err = run(folder, bench, capsys)
    assert code == 0, err  # the same files, clean, pass
    nan_fails(folder, bench, capsys, raw, name, 1.6e-6 if raw == "wake.raw" else None)


def nopchg_files(folder):
    wake_files(folder)
    t = times()
    en = np.interp(t, [0, 1e-6, 1.001e-6, 8e-6], [0, 0, 1.2, 1.2])
    ilna = np.where(t > 1e-6, 3e-3 * (1 - np.exp(-(t - 1e-6) / (2 * TAU))), 1e-9)
    write_raw(folder / "wake_nopchg.raw", "tran", {"time": t, "ilna": ilna, "en": en, "pchg": np.zeros(t.shape)})
    return folder


@pytest.mark.parametrize("raw, name", [("wake_nopchg.raw", "time"), ("wake_nopchg.raw", "ilna"), ("wake_nopchg.raw", "en"),
                                       ("wake_nopchg.raw", "pchg"), ("wake.raw", "time"), ("wake.raw", "ilna"),
                                       ("wake.raw", "en"), ("wake_op.raw", "ilna")])
def test_nan_in_each_wake_nopchg_vector_fails(tmp_path, capsys, raw, name):
    folder = nopchg_files(tmp_path)
    code, printed, err = run(folder, "wake_nopchg", capsys)
    assert code == 0, err
    nan_fails(folder, "wake_nopchg", capsys, raw, name, 1.2e-6 if raw != "wake_op.raw" else None)


@pytest.mark.parametrize("raw, name", [("ramp.raw", "time"), ("ramp.raw", "v(vdd)"), ("ramp.raw", "ilna"),
                                       ("ramp_op.raw", "ilna")])
def test_nan_in_each_ramp_vector_fails(tmp_path, capsys, raw, name):
    folder = flat_ramp_files(tmp_path, 20e-6, 1.2)
    code, printed, err = run(folder, "ramp", capsys)
    assert code == 0, err
    nan_fails(folder, "ramp", capsys, raw, name, 12e-6 if raw == "ramp.raw" else None)


@pytest.mark.parametrize("bench, name", [("pd", "time"), ("pd", "i(vdd)"), ("power", "time"), ("power", "v(vdd)"),
                                         ("power", "i(vdd)"), ("power", "ilna")])
def test_nan_in_each_supply_vector_fails(tmp_path, capsys, bench, name):
    """pd and power: a NaN at 7 us, inside the final 2 us window, and one at 1 us, outside it."""
    for at in (7e-6, 1e-6):
        folder = supply_files(tmp_path, f"{bench}.raw", -0.3e-6 if bench == "pd" else -3.5e-3)
        code, printed, err = run(folder, bench, capsys)
        assert code == 0, err
        nan_fails(folder, bench, capsys, f"{bench}.raw", name, at)


def bias_wake_files(folder):
    """A generator wake: EN rises at 0.5 us, the supply current reaches 250 uA by 1 us."""
    t = np.linspace(0, 8e-6, 3001)
    write_raw(folder / "bias_wake.raw", "tran", {
        "time": t, "igen": np.interp(t, [0, 0.5e-6, 1e-6, 8e-6], [0, 0, 250e-6, 250e-6]),
        "v(en)": np.interp(t, [0, 0.5e-6, 0.501e-6, 8e-6], [0, 0, 1.2, 1.2]), "v(vbias)": np.full_like(t, 0.4694),
        "v(vcas)": np.full_like(t, 0.85), "v(vbp)": np.full_like(t, 0.674)})
    return folder


@pytest.mark.parametrize("name", ["time", "igen", "en", "vbias", "vcas", "vbp"])
def test_nan_in_each_bias_wake_vector_fails(tmp_path, capsys, name):
    folder = bias_wake_files(tmp_path)
    code, printed, err = run(folder, "bias_wake", capsys)
    assert code == 0, err
    nan_fails(folder, "bias_wake", capsys, "bias_wake.raw", name, 7e-6)


@pytest.mark.parametrize("raw, name", [("stab_op.raw", "ilna"), ("stab1.raw", "frequency"), ("stab1.raw", "v(rfin)"),
                                       ("stab1.raw", "i(v1)"), ("stab1.raw", "i(v2)"), ("stab2.raw", "frequency"),
                                       ("stab2.raw", "v(out)"), ("stab2.raw", "i(v1)"), ("stab2.raw", "i(v2)")])
def test_nan_in_each_stab_vector_fails(ngspice, capsys, raw, name):
    """The stab post on the 6 dB pad of tests/cases/stab_pad.sp, with a NaN placed in one vector."""
    folder = ngspice("stab_pad.sp")
    code, printed, err = run(folder, "stab", capsys)
    assert code == 0, err
    nan_fails(folder, "stab", capsys, raw, name)
