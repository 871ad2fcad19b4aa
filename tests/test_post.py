"""The transient posts (wake, ramp, pd, power) on written raw files: figures, and every check that must fail."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from grenlo import post
from rawwrite import write_raw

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


def test_issue4_generator_never_started_reads_as_not_awake(tmp_path, capsys):
    """ilna stays at leakage: a flat run is 'settled' at once in its own band, and must not read as
    a fast wake. It never reaches the operating point's band, so it reads as the whole 7 us observed
    after the EN edge, which fails the 2 us row by its value."""
    code, printed, err = run(wake_files(tmp_path, final=1e-9), "wake", capsys)
    assert code == 0, err
    assert float(printed["wake_us"]) == pytest.approx(8 - 1.0005, abs=1e-6)
    assert float(printed["wake_us"]) > 2
    assert "not awake" in err


def test_issue4_final_disagreeing_with_op_reads_as_not_awake(tmp_path, capsys):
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
