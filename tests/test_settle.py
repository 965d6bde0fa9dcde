# ---------------------------------------------------------------------------
# test_settle.py: settling count with and without a knee
# ---------------------------------------------------------------------------

import pandas as pd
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


# 1 in 100 is the threshold exactly in floating point, where 0.01 in 1 is not
@pytest.mark.parametrize("largest_judged, expected", [(100.9, Settling(1, False)),
                                                      (101.0, Settling(7, True)),
                                                      (101.1, Settling(7, True))])
def test_change_of_exactly_the_threshold_at_the_largest_judged_bus_is_not_settled(largest_judged, expected):
    series = {n: 100.0 for n in COUNTS}
    series[13] = largest_judged
    assert settle.settling_count(series) == expected


@pytest.mark.parametrize("value, expected", [(100.9, Settling(1, False)),
                                             (101.0, Settling(3, False)),
                                             (101.1, Settling(3, False))])
def test_change_of_exactly_the_threshold_inside_the_series_is_not_settled(value, expected):
    series = {n: 100.0 for n in COUNTS}
    series[5] = value
    assert settle.settling_count(series) == expected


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


# ---------------------------------------------------------------------------
# Against an endless bus
# ---------------------------------------------------------------------------

FALLING = {3: 1.30, 5: 1.12, 7: 1.05, 9: 1.012, 11: 1.009, 13: 1.006, 15: 1.004}


def test_series_judged_against_its_limit():
    # against its own N = 15 this series settles at K = 4
    assert settle.settling_count(FALLING) == Settling(4, False)
    assert settle.settling_count(FALLING, limit=1.0) == Settling(5, False)
    assert settle.settling_count(FALLING, limit=0.99) == Settling(7, True)


@pytest.mark.parametrize("largest, more_than", [(1.0099, False), (1.0101, True)])
def test_largest_bus_just_inside_and_past_the_limit(largest, more_than):
    series = dict(FALLING)
    series[15] = largest
    series[13] = max(series[13], largest)
    assert settle.settling_count(series, limit=1.0).more_than is more_than


@pytest.mark.parametrize("inside, outside, expected", [
    (1.0095, 1.0150, 0.0005),       # the settled N lies closer to the threshold
    (1.0020, 1.0103, 0.0003),       # the N below it lies closer
])
def test_margin_is_the_nearer_deciding_bus(inside, outside, expected):
    series = {3: 1.3, 5: 1.1, 7: outside, 9: inside, 11: 1.004, 13: 1.002, 15: 1.001}
    assert settle.settling_count(series, limit=1.0) == Settling(4, False)
    assert settle.margin(series, limit=1.0) == pytest.approx(expected, abs=1e-12)


def test_margin_of_an_unsettled_series():
    assert settle.margin(FALLING, limit=0.99) == pytest.approx(1.004 / 0.99 - 1.01, rel=1e-9)


def test_endless_value_missing_fails():
    per_length = pd.DataFrame([{"bus": f"met2_over_sub_w0p14_s0p14_n{n}", "line": n // 2,
                                "c_ground": 0.01, "c_couple_1": 0.1} for n in (3, 5)])
    with pytest.raises(settle.SettleError, match="no endless-bus value"):
        settle.settling_table(per_length, "solver", ground_limits={})
    table = settle.settling_table(per_length, "solver", ground_limits={("met2_over_sub", 0.14, 0.14): 0.01})
    assert list(table["settling"]) == ["1"] and list(table["ground_reference"]) == ["endless bus"]


@pytest.mark.parametrize("ground, couple, settling, margin_pct", [
    ({3: 1.5, 5: 1.2, 7: 1.009}, {3: 1.3, 5: 1.0, 7: 1.0}, "3", 0.1),      # c_ground decides
    ({3: 1.3, 5: 1.0, 7: 1.0}, {3: 1.5, 5: 1.2, 7: 1.0}, "more than 3", 19.0),   # c_couple_1 decides
], ids=["ground_decides", "couple_decides"])
def test_margin_of_the_deciding_quantity(ground, couple, settling, margin_pct):
    per_length = pd.DataFrame([{"bus": f"met2_over_met1_w0p14_s0p14_n{n}", "line": n // 2,
                                "c_ground": ground[n], "c_couple_1": couple[n]} for n in ground])
    table = settle.settling_table(per_length, "solver", ground_limits={("met2_over_met1", 0.14, 0.14): 1.0})
    assert list(table["settling"]) == [settling]
    assert table["margin_pct"].iloc[0] == pytest.approx(margin_pct, rel=1e-9)
