"""Two-port stability from two ac runs: Y parameters, S parameters and Edwards and Sinsky's mu-factor.

Each run drives one port with a 1 V ac source while the other port's source holds it at ac
ground: run 1 gives Y11 = I1/V1 and Y21 = I2/V1, run 2 gives Y12 = I1/V2 and Y22 = I2/V2, where
I is the current into the two-port (ngspice's source current with its sign turned). S follows
with the reference impedance Z0 = 50 ohm: S = (1 - Z0 Y)(1 + Z0 Y)^-1. The mu-factor

    mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|),   D = S11 S22 - S12 S21,

is the distance from the centre of the Smith chart to the nearest unstable source reflection
seen at the output; mu > 1 at a frequency is unconditional stability there (Edwards and
Sinsky, "A new criterion for linear 2-port stability using geometrically derived parameters",
IEEE Transactions on Microwave Theory and Techniques, 1992, Section II).
"""

import numpy as np

from . import GrenloError

Z0 = 50.0  # ohm, the reference impedance of both ports


def y_from_runs(v1_run1, i1_run1, i2_run1, v2_run2, i1_run2, i2_run2):
    """Y[f, 2, 2] from the port voltages and the currents INTO the two-port of the two runs."""
    v1, v2 = np.asarray(v1_run1, complex), np.asarray(v2_run2, complex)
    if np.any(v1 == 0) or np.any(v2 == 0):
        raise GrenloError("a port's ac drive is zero: the two runs did not drive one port each")
    y = np.empty((len(v1), 2, 2), complex)
    y[:, 0, 0], y[:, 1, 0] = np.asarray(i1_run1) / v1, np.asarray(i2_run1) / v1
    y[:, 0, 1], y[:, 1, 1] = np.asarray(i1_run2) / v2, np.asarray(i2_run2) / v2
    return y


def s_from_y(y, z0=Z0):
    """S[f, 2, 2] = (1 - z0 Y)(1 + z0 Y)^-1."""
    one = np.eye(2)
    return np.linalg.solve((one + z0 * y).transpose(0, 2, 1), (one - z0 * y).transpose(0, 2, 1)).transpose(0, 2, 1)


def mu(s):
    """The mu-factor at each frequency of S[f, 2, 2]."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
