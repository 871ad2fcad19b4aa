"""The model's polynomial and its least-squares fit (model/grenlo_lna.va, grenlo/model.py).

Each figure of the model (gain and noise figure in dB, supply current in mA) is

    X(T, V) = sum_{i=0..2, j=0..1} x_ij * (T - 27 C)^i * (V - 1.2 V)^j

second order in temperature, first order in supply. The six x_ij are fitted by linear least
squares (numpy) to transistor results at points (T, V) that must span at least three temperatures
and two supplies, or the system has no unique solution and the fit fails.

Each fitted point also gets its leave-one-out residual: the point's value minus the prediction of
the fit made without it, r_k / (1 - h_kk) with h the hat matrix. A point that is off (a broken
simulation) reads its whole error there, since the clean points predict it, where its ordinary
residual is shared out among its neighbours. On the 3 x 3 grid the fit is a line in V at each
temperature, so the check finds the temperature whose points disagree, not which of its three
points moved: a step at the middle supply bends the line as a step twice as large at an end does.
"""

import math
from dataclasses import dataclass

import numpy as np

from . import GrenloError

T_NOM = 27.0  # deg C, the temperature of the expansion
V_NOM = 1.2  # V, the supply of the expansion
ORDERS = tuple((i, j) for i in range(3) for j in range(2))  # (power of T - 27, power of V - 1.2)
NAMES = tuple(f"{i}{j}" for i, j in ORDERS)  # x00 x01 x10 x11 x20 x21, the parameters' suffixes
MIN_TEMPS, MIN_VDDS = 3, 2


class FitError(GrenloError):
    """Points that cannot fix the six coefficients, or values that are not numbers."""


def terms(temp, vdd):
    """The six basis terms (T - 27)^i (V - 1.2)^j at one point, in the order of ORDERS."""
    dt, dv = temp - T_NOM, vdd - V_NOM
    return [dt**i * dv**j for i, j in ORDERS]


def evaluate(coefficients, temp, vdd):
    """X(T, V) from the six coefficients (in the order of ORDERS)."""
    return float(np.dot(coefficients, terms(temp, vdd)))


@dataclass(frozen=True)
class Fit:
    coefficients: tuple  # x_ij in the order of ORDERS
    points: tuple  # ((temp, vdd), ...) as fitted
    residuals: tuple  # value - fit, at each point
    loo: tuple  # leave-one-out residual at each point

    def __call__(self, temp, vdd):
        return evaluate(self.coefficients, temp, vdd)

    def named(self, prefix):
        """{prefix + '00': x00, ...}: the model's parameter names."""
        return {prefix + name: value for name, value in zip(NAMES, self.coefficients)}

    def worst_loo(self):
        """(max |leave-one-out residual|, the signed value, its point); a fit with no spare point
        (as many points as coefficients) has no leave-one-out check and fails."""
        if not all(math.isfinite(r) for r in self.loo):
            raise FitError("a point fixes a coefficient alone: no leave-one-out residual (too few points)")
        k = max(range(len(self.loo)), key=lambda n: (abs(self.loo[n]), self.loo[n], -n))
        return abs(self.loo[k]), self.loo[k], self.points[k]


def fit(values):
    """Least-squares fit of {(temp, vdd): value}. Raises FitError unless the points span at least
    three temperatures and two supplies (then the basis has full rank) and every value is finite."""
    points = tuple(sorted(values))
    temps = sorted({temp for temp, _ in points})
    vdds = sorted({vdd for _, vdd in points})
    if len(points) < len(ORDERS) or len(temps) < MIN_TEMPS or len(vdds) < MIN_VDDS:
        raise FitError(f"{len(points)} points at {len(temps)} temperatures and {len(vdds)} supplies: the fit needs at "
                       f"least {len(ORDERS)} points at {MIN_TEMPS} temperatures and {MIN_VDDS} supplies")
    y = np.array([values[point] for point in points], dtype=float)
    if not np.all(np.isfinite(y)):
        raise FitError(f"values that are not finite at {[p for p, v in zip(points, y) if not math.isfinite(v)]}")
    a = np.array([terms(*point) for point in points], dtype=float)
    if np.linalg.matrix_rank(a) < len(ORDERS):
        raise FitError("the points do not fix the six coefficients (rank-deficient basis)")
    coefficients, *_ = np.linalg.lstsq(a, y, rcond=None)
    residuals = y - a @ coefficients
    hat = np.einsum("ij,ji->i", a, np.linalg.pinv(a))  # diagonal of A (A^T A)^-1 A^T
    with np.errstate(divide="ignore", invalid="ignore"):
        # a point that alone fixes a coefficient (h = 1) has no leave-one-out prediction: nan
        loo = np.where(1 - hat > 1e-9, residuals / (1 - hat), math.nan)
    return Fit(tuple(float(c) for c in coefficients), points, tuple(float(r) for r in residuals),
               tuple(float(r) for r in loo))
