"""grenlo.twoport and the stab post against two-ports whose mu-factor is known analytically."""

import numpy as np
import pytest

from grenlo import GrenloError, post, twoport


def y_from_s(s, z0=50.0):
    """Y = (1 - S)(1 + S)^-1 / z0, the inverse of the conversion under test."""
    one = np.eye(2)
    return np.linalg.solve((one + s).transpose(0, 2, 1), (one - s).transpose(0, 2, 1)).transpose(0, 2, 1) / z0


def test_matched_attenuator():
    """S11 = S22 = 0, S21 = S12 = 0.5: mu = 1 / 0.25 = 4."""
    s = np.array([[[0, 0.5], [0.5, 0]]], complex)
    assert twoport.mu(s)[0] == pytest.approx(4.0)


def test_unilateral_amplifier():
    """S12 = 0: D = S11 S22, so mu = (1 - |S11|^2) / (|S22| (1 - |S11|^2)) = 1 / |S22| whatever
    S11 and S21: 2 for |S22| = 0.5, 1.25 for |S22| = 0.8."""
    s = np.array([[[0.6j, 0], [4, -0.5]], [[-0.6, 0], [4, 0.8j]]], complex)
    assert twoport.mu(s) == pytest.approx([2.0, 1.25])


def test_potentially_unstable_amplifier():
    """S11 = S22 = 0, S12 = 0.5, S21 = 4: mu = 1 / |S12 S21| = 0.5 (below 1)."""
    assert twoport.mu(np.array([[[0, 0.5], [4, 0]]], complex))[0] == pytest.approx(0.5)


def test_series_resistor_s_parameters():
    """A series 50 ohm resistor between 50 ohm ports: S11 = R / (R + 100) = 1/3, S21 = 2/3."""
    y = np.array([[[1 / 50, -1 / 50], [-1 / 50, 1 / 50]]], complex)
    s = twoport.s_from_y(y)
    assert s[0] == pytest.approx(np.array([[1 / 3, 2 / 3], [2 / 3, 1 / 3]]))


def test_s_from_y_inverts():
    s = np.array([[[0.2 + 0.1j, 0.05j], [3 - 1j, -0.3 + 0.2j]]], complex)
    assert twoport.s_from_y(y_from_s(s)) == pytest.approx(s)


def test_undriven_port_fails():
    with pytest.raises(GrenloError, match="ac drive is zero"):
        twoport.y_from_runs([1], [0.01], [0.0], [0], [0.0], [0.01])


def test_stab_post_on_a_pad(ngspice, capsys):
    """A 6.0 dB matched T pad simulated as the stab bench drives the macro: mu = 10^0.6 = 3.981
    at every frequency, so mu_min reads 3.981 within 0.1 %."""
    folder = ngspice("stab_pad.sp")
    assert post.main(["stab"], {"SIGNOFF_DIR": str(folder)}) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mu_min"]) == pytest.approx(3.981, rel=1e-3)
    assert float(printed["mu_2g45"]) == pytest.approx(3.981, rel=1e-3)


def test_stab_post_fails_on_a_short_sweep(ngspice, capsys):
    """ac runs that stop at 10 GHz do not cover the 0.1-20 GHz of the row: the post fails."""
    folder = ngspice((post.Path(__file__).parent / "cases" / "stab_pad.sp").read_text().replace("0.1g 20g", "0.1g 10g"))
    assert post.main(["stab"], {"SIGNOFF_DIR": str(folder)}) == 1
    assert "range" in capsys.readouterr().err
