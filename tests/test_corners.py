"""grenlo.corners: order-independent aggregation, and signed figures judged as max |x| (F8)."""

import itertools

import pytest

from grenlo import corners

GAINS = {"tt": 17.9, "ss_cold": 16.2, "ff_hot": 18.8, "sf": 17.4, "fs": 17.6}


@pytest.mark.parametrize("direction, worst_at, best_at", [("min", "ss_cold", "ff_hot"), ("max", "ff_hot", "ss_cold")])
def test_same_result_in_any_order(direction, worst_at, best_at):
    """Unequal corner results fed in both orders (and every other) give the same worst, where and spread."""
    results = [corners.aggregate(dict(order), direction) for order in itertools.permutations(GAINS.items())]
    assert results[0] == corners.aggregate(dict(reversed(list(GAINS.items()))), direction)
    assert all(result == results[0] for result in results)
    assert results[0].worst_at == worst_at and results[0].best_at == best_at
    assert results[0].spread == pytest.approx(18.8 - 16.2)


def test_ties_do_not_depend_on_order():
    a = corners.aggregate({"sf": 1.0, "fs": 1.0, "tt": 2.0}, "min")
    b = corners.aggregate({"tt": 2.0, "fs": 1.0, "sf": 1.0}, "min")
    assert a == b and a.worst_at == "fs"
    assert corners.abs_worst({"x": -5.0, "y": 5.0}) == corners.abs_worst({"y": 5.0, "x": -5.0}) == (5.0, 5.0, "y")


@pytest.mark.parametrize("offset_mv, ok", [(-15, False), (-5, True), (5, True), (15, False)])
def test_f8_track_offsets_against_8_mv(offset_mv, ok):
    """VBIAS - Vrestore is judged as max |x| <= 8 mV; a large negative offset must not read as met."""
    magnitude, signed, _ = corners.abs_worst({"tt temp=27 vdd=1.2": offset_mv})
    assert signed == offset_mv and magnitude == abs(offset_mv)
    assert corners.within(magnitude, maximum=8) is ok


@pytest.mark.parametrize("error_db, ok", [(0.3, True), (-0.3, True), (0.7, False), (-0.7, False)])
def test_f8_model_error_against_half_db(error_db, ok):
    magnitude, signed, _ = corners.abs_worst([0.1, error_db, -0.05])
    assert signed == error_db
    assert corners.within(magnitude, maximum=0.5) is ok


def test_abs_worst_of_mixed_signs():
    assert corners.abs_worst({"a": -15.0, "b": 5.0, "c": 12.0}) == (15.0, -15.0, "a")


def test_nan_fails():
    with pytest.raises(corners.GrenloError):
        corners.aggregate({"tt": float("nan"), "ss_cold": 1.0}, "min")
