"""grenlo.settle: time-weighted means, final values with the drift check, last exit from the band (F7)."""

import numpy as np
import pytest

from grenlo import CheckError, settle


def pwl(corners, extra=400, seed=1):
    """A piecewise-linear waveform through corners [(t, y)], sampled at the corners and at
    `extra` random (fixed-seed) times, so that the step is not uniform."""
    t_c, y_c = np.array(corners, float).T
    t = np.unique(np.concatenate([t_c, np.random.default_rng(seed).uniform(t_c[0], t_c[-1], extra)]))
    return t, np.interp(t, t_c, y_c)


def test_mean_is_time_weighted():
    """Dense samples where the value is high must not raise the mean: the trapezoid is exact on a PWL."""
    t = np.concatenate([np.linspace(0, 0.1e-6, 1000), [0.2e-6, 2e-6]])
    y = np.concatenate([np.full(1000, 3.0), [2.0, 2.0]])  # 3 for 0.1 us, down to 2 by 0.2 us, then 2
    exact = (3 * 0.1 + 2.5 * 0.1 + 2 * 1.8) / 2
    assert settle.mean_between(t, y, 0, 2e-6) == pytest.approx(exact, rel=1e-9)
    assert np.mean(y) > 2.9  # the plain mean of the samples would read high
    assert settle.mean_between(t, y, 0.05e-6, 0.15e-6) == pytest.approx((3 * 0.05 + 2.75 * 0.05) / 0.1, rel=1e-9)


def test_overshoot_reads_the_last_exit():
    """Rises to 1.3 at 1 us, undershoots to 0.9 at 2 us, settles to 1.0 at 3 us: it last leaves the
    2 % band (0.98) at 2.8 us; the first entry (0.754 us) would read short."""
    t, y = pwl([(0, 0), (1e-6, 1.3), (2e-6, 0.9), (3e-6, 1.0), (8e-6, 1.0)])
    final = settle.final_value(t, y)
    assert final == pytest.approx(1.0, rel=1e-12)
    assert settle.settling_time(t, y, 0.5e-6, final) == pytest.approx(2.3e-6, rel=1e-9)


def test_overshoot_from_above_reads_its_exit_through_the_upper_edge():
    t, y = pwl([(0, 0), (1e-6, 1.1), (4e-6, 1.0), (8e-6, 1.0)])
    assert settle.settling_time(t, y, 0.0, 1.0) == pytest.approx(1e-6 + 0.08 / 0.1 * 3e-6, rel=1e-9)


def test_drifting_final_value_fails():
    """3 % over the run: the last two 2 us windows differ by 0.75 %, above the 0.5 % limit."""
    t, y = pwl([(0, 3e-3), (8e-6, 3.09e-3)])
    with pytest.raises(CheckError, match="check drift failed"):
        settle.final_value(t, y)


def test_slow_but_steady_final_value_passes():
    t, y = pwl([(0, 3e-3), (8e-6, 3.03e-3)])  # windows 0.25 % apart
    assert settle.final_value(t, y) == pytest.approx(3.0e-3 * (1 + 0.01 * 7 / 8), rel=1e-9)


def test_short_run_fails():
    t, y = pwl([(0, 1.0), (6e-6, 1.0)])
    with pytest.raises(CheckError, match="check stop_time failed"):
        settle.final_value(t, y)


def test_unsettled_end_fails():
    t, y = pwl([(0, 1.0), (7.9e-6, 1.0), (8e-6, 1.5)])
    with pytest.raises(CheckError, match="check settled failed"):
        settle.settling_time(t, y, 0, 1.0)


def test_rising_edge():
    t, y = pwl([(0, 0), (1e-6, 0), (1.001e-6, 1.2), (8e-6, 1.2)])
    assert settle.rising_edge(t, y, 0.6) == pytest.approx(1.0005e-6, rel=1e-9)
