"""Aggregation of one figure over corners and runs: worst, best, spread, and the worst |x| of a
signed figure (design review F8). No result depends on the order in which results are given:
ties go to the label that sorts first.
"""

import math
from dataclasses import dataclass

from . import GrenloError

DIRECTIONS = ("min", "max")  # the row's limit: "min" is a lower bound (low is worst), "max" an upper bound


@dataclass(frozen=True)
class Spread:
    worst: float
    worst_at: str
    best: float
    best_at: str
    spread: float  # highest - lowest


def _pairs(results):
    pairs = sorted((str(label), float(value)) for label, value in dict(results).items())
    if not pairs:
        raise GrenloError("no results to aggregate")
    bad = [label for label, value in pairs if not math.isfinite(value)]
    if bad:
        raise GrenloError(f"results that are not finite numbers at: {', '.join(bad)}")
    return pairs


def aggregate(results, direction):
    """Worst and best of {label: value} for a row with a min or max limit, and the spread."""
    if direction not in DIRECTIONS:
        raise GrenloError(f"direction {direction!r} is not one of {DIRECTIONS}")
    pairs = _pairs(results)
    sign = 1 if direction == "min" else -1  # margin grows with sign * value
    worst_at, worst = min(pairs, key=lambda pair: (sign * pair[1], pair[0]))
    best_at, best = min(pairs, key=lambda pair: (-sign * pair[1], pair[0]))
    values = [value for _, value in pairs]
    return Spread(worst, worst_at, best, best_at, max(values) - min(values))


def abs_worst(values):
    """(max |x|, the signed x there, its label) of signed values, a {label: x} or a list;
    of two equal |x| the positive one counts."""
    pairs = _pairs(values if isinstance(values, dict) else dict(enumerate(values)))
    label, value = min(pairs, key=lambda pair: (-abs(pair[1]), -pair[1], pair[0]))
    return abs(value), value, label


def within(value, minimum=None, maximum=None):
    """Whether value meets the limits that are given."""
    return (minimum is None or value >= minimum) and (maximum is None or value <= maximum)
