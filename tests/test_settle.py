# ---------------------------------------------------------------------------
# test_settle.py: settling count with and without a knee
# ---------------------------------------------------------------------------

import pytest

from enfringe.rc import settle
from enfringe.rc.settle import Settling

COUNTS = (3, 5, 7, 9, 11, 13, 15)


def test_knee_inside_the_series():
    series = {3: 1.20, 5: 1.05, 7: 1.008, 9: 1.004, 11: 1.002, 13: 1.001, 15: 1.000}
    assert settle.settling_count(series) == Settling(3, False)


def test_no_knee_inside_fifteen_lines():
    series = {n: 1.0 - 0.02 * n for n in COUNTS}
    result = settle.settling_count(series)
    assert result == Settling(7, True)
    assert str(result) == "more than 7"


def test_flat_series_settles_at_one_neighbour():
    assert settle.settling_count({n: 0.05 for n in COUNTS}) == Settling(1, False)


@pytest.mark.parametrize("change, more_than", [(0.0099, False), (0.0101, True)])
def test_threshold_just_inside_and_past(change, more_than):
    series = {n: 1.0 for n in COUNTS}
    series[13] = 1.0 + change
    assert settle.settling_count(series).more_than is more_than


def test_rising_series_counts_too():
    series = {3: 0.80, 5: 0.95, 7: 0.995, 9: 1.0, 11: 1.0, 13: 1.0, 15: 1.0}
    assert settle.settling_count(series) == Settling(3, False)


def test_later_of_two_counts_in_both_orders():
    early, late = Settling(1, False), Settling(4, False)
    assert settle.combined(early, late) == late
    assert settle.combined(late, early) == late
    assert settle.combined(Settling(7, True), early) == Settling(7, True)
    assert settle.combined(early, Settling(7, True)) == Settling(7, True)


@pytest.mark.parametrize("series", [{15: 1.0}, {4: 1.0, 15: 1.0}, {1: 1.0, 15: 1.0}, {3: 1.0, 15: 0.0}])
def test_unusable_series_fail(series):
    with pytest.raises(settle.SettleError):
        settle.settling_count(series)
