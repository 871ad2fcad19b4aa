"""Transient measurements: time-weighted means, final values with a drift check, settling times.

The final value is the mean of the last 2 us of the run (trapezoid in time: the step is not
uniform); a run that stopped short, or whose mean over the 2 us before differs from the final by
more than 0.5 %, gives no final value (design review F7). Settling is the last exit from the
+/-2 % band around the final value.
"""

import numpy as np

from . import CheckError, GrenloError

WINDOW = 2e-6  # s, the final-value window
DRIFT = 0.005  # largest relative change of the mean between the last two windows
BAND = 0.02  # settling band, relative to the final value
STOP = 8e-6  # s, the benches' usual transient stop time


def mean_between(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1], trapezoid rule, y interpolated at the window's ends."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum((yw[1:] + yw[:-1]) / 2 * np.diff(tw)) / (t1 - t0))


def check_run(t, stop=STOP, window=WINDOW):
    """The time vector increases and reaches stop, and holds two final-value windows."""
    t = np.asarray(t, float)
    if len(t) < 2 or np.any(np.diff(t) < 0) or not np.all(np.isfinite(t)):
        raise GrenloError("the time vector is too short, not increasing, or not finite")
    if t[-1] < stop * (1 - 1e-6):
        raise CheckError("stop_time", f"the run ends at {t[-1] * 1e6:.4g} us, before its stop time {stop * 1e6:.4g} us (short file)")
    if t[-1] - t[0] < 2 * window:
        raise CheckError("stop_time", f"the run spans {(t[-1] - t[0]) * 1e6:.4g} us, less than two {window * 1e6:g} us windows")


def final_value(t, y, stop=STOP, window=WINDOW, drift=DRIFT, name="value"):
    """Mean of y over the last window of a run that reached stop; fails when the mean over the
    window before differs from it by more than drift of |final|."""
    check_run(t, stop, window)
    if not np.all(np.isfinite(y)):
        raise GrenloError(f"{name} has values that are not finite")
    end = float(np.asarray(t)[-1])
    final = mean_between(t, y, end - window, end)
    before = mean_between(t, y, end - 2 * window, end - window)
    if abs(before - final) > drift * abs(final):
        raise CheckError("drift", f"{name}: mean {before:.6g} over the window before the last, {final:.6g} over the last: "
                                  f"{abs(before - final) / abs(final) * 100 if final else float('inf'):.3g} % apart (limit {drift * 100:g} %)")
    return final


def settling_time(t, y, start, final, band=BAND):
    """Time from start to the last exit of y from the band final +/- band*|final| (linear between
    samples); zero if y stays in the band from start on. Fails if y ends outside the band."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    half = band * abs(final)
    outside = np.flatnonzero(np.abs(y - final) > half)
    if len(outside) == 0:
        return 0.0
    i = outside[-1]
    if i == len(y) - 1:
        raise CheckError("settled", f"the last sample, {y[-1]:.6g}, is outside {final:.6g} +/- {band * 100:g} %")
    edge = final + half if y[i] > final else final - half
    exit_time = t[i] + (edge - y[i]) / (y[i + 1] - y[i]) * (t[i + 1] - t[i])
    return max(0.0, float(exit_time - start))


def rising_edge(t, y, level):
    """Time of the first rising crossing of level by y (linear between samples)."""
    return crossing(t, y, level)


def last_crossing(t, y, level, rising=True):
    """Time of the last rising (or, with rising=False, falling) crossing of level by y."""
    return crossing(t, y, level, rising, last=True)


def crossing(t, y, level, rising=True, last=False):
    """Time of the first (or last) rising (or falling) crossing of level by y, linear between samples."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if rising:
        found = np.flatnonzero((y[:-1] < level) & (y[1:] >= level))
    else:
        found = np.flatnonzero((y[:-1] > level) & (y[1:] <= level))
    if len(found) == 0:
        raise CheckError("edge", f"the signal never {'rises' if rising else 'falls'} through {level:.6g}")
    i = found[-1] if last else found[0]
    return float(t[i] + (level - y[i]) / (y[i + 1] - y[i]) * (t[i + 1] - t[i]))
