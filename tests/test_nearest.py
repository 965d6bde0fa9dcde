# ---------------------------------------------------------------------------
# test_nearest.py: line position, worst misses and far couplings
# ---------------------------------------------------------------------------

import math

import pandas as pd
import pytest

from enfringe.rc import nearest
from enfringe.rc.structures import Family, Structure

OVER_SUB = Family("met2", "sub")
OVER_MET1 = Family("met2", "met1")

N5 = Structure(OVER_SUB, 0.14, 0.14, 5, 100).name
N6 = Structure(OVER_SUB, 0.14, 0.35, 6, 100).name
MET1_N6 = Structure(OVER_MET1, 0.14, 0.35, 6, 100).name


def error_frame(rows, family=OVER_SUB.name):
    """structure_errors rows (structure, line, quantity, error) with the family in front."""
    frame = pd.DataFrame([{"structure": s, "line": line, "quantity": q, "extracted": 1.0, "model": 1.0 + e,
                           "error": e} for s, line, q, e in rows],
                         columns=["structure", "line", "quantity", "extracted", "model", "error"])
    frame.insert(0, "family", family)
    return frame


def row_at(table, label, family=OVER_SUB.name):
    rows = table[(table["family"] == family) & (table["position"] == label)]
    assert len(rows) == 1
    return rows.iloc[0]


# ---------------------------------------------------------------------------
# Line position
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("count, positions, labels", [
    (1, [0], ["edge"]),
    (2, [0, 0], ["edge", "edge"]),
    (3, [0, 1, 0], ["edge", "middle", "edge"]),
    (4, [0, 1, 1, 0], ["edge", "1", "1", "edge"]),
])
def test_small_buses(count, positions, labels):
    assert [nearest.position(line, count) for line in range(count)] == positions
    assert [nearest.position_label(line, count) for line in range(count)] == labels


def test_thirty_one_lines():
    labels = [nearest.position_label(line, 31) for line in range(31)]
    numbered = [str(n) for n in range(1, 15)]
    assert labels == ["edge"] + numbered + ["middle"] + numbered[::-1] + ["edge"]
    assert nearest.position(15, 31) == 15
    assert nearest.position(29, 31) == 1


@pytest.mark.parametrize("line, count", [(-1, 3), (3, 3), (5, 4), (0, 0), (0, -2)])
def test_line_outside_the_bus_fails(line, count):
    with pytest.raises(ValueError):
        nearest.position(line, count)
    with pytest.raises(ValueError):
        nearest.position_label(line, count)


# ---------------------------------------------------------------------------
# Worst error by position
# ---------------------------------------------------------------------------

def test_positions_and_their_order():
    rows = [(N5, line, "c_ground", 0.01) for line in range(5)] + \
           [(N6, line, "c_ground", 0.01) for line in range(6)]
    table = nearest.by_position(error_frame(rows))
    assert list(table["position"]) == ["edge", "1", "2", "middle"]
    assert list(table["order"]) == [0, 1, 2, 3]
    assert list(table["rows"]) == [4, 4, 2, 1]
    assert list(table.columns) == list(nearest.TABLE_COLUMNS)


@pytest.mark.parametrize("first, second, expected, structure", [
    (0.02, -0.03, 3.0, N6),
    (-0.03, 0.02, 3.0, N5),
])
def test_worst_ground_in_both_orders(first, second, expected, structure):
    rows = [(N5, 0, "c_ground", first), (N6, 5, "c_ground", second), (N5, 2, "c_ground", 0.5)]
    edge = row_at(nearest.by_position(error_frame(rows)), "edge")
    assert edge["ground_worst_pct"] == pytest.approx(expected)
    assert edge["ground_worst_structure"] == structure


@pytest.mark.parametrize("first, second, expected, structure", [
    (0.04, 0.01, 4.0, N5),
    (0.01, -0.04, 4.0, N6),
])
def test_worst_coupling_in_both_orders(first, second, expected, structure):
    # pair (3, 4) of five lines counts at line 3, one line in from the edge
    rows = [(N5, 3, "c_couple_1", first), (N6, 4, "c_couple_2", second), (N5, 0, "c_couple_1", 0.9)]
    one = row_at(nearest.by_position(error_frame(rows)), "1")
    assert one["coupling_worst_pct"] == pytest.approx(expected)
    assert one["coupling_worst_structure"] == structure
    assert math.isnan(one["ground_worst_pct"])
    assert one["ground_worst_structure"] is None


@pytest.mark.parametrize("values", [(0.0501, 0.0499), (0.0499, 0.0501), (-0.0501, 0.0499)])
def test_just_past_five_percent_beats_just_inside(values):
    rows = [(N5, 2, "c_ground", values[0]), (N5, 2, "c_ground", values[1])]
    middle = row_at(nearest.by_position(error_frame(rows)), "middle")
    assert middle["ground_worst_pct"] == pytest.approx(5.01)


def test_missing_coupling_stays_inf():
    rows = [(N6, 2, "c_couple_3", math.inf), (N6, 3, "c_couple_1", 0.2), (N6, 2, "c_ground", -0.01)]
    two = row_at(nearest.by_position(error_frame(rows)), "2")
    assert two["coupling_worst_pct"] == math.inf
    assert two["coupling_worst_structure"] == N6
    assert two["ground_worst_pct"] == pytest.approx(1.0)


def test_families_kept_apart_under_a_shared_index():
    # concatenated per-family frames repeat their index
    over_sub = error_frame([(N6, 0, "c_ground", 0.01), (N6, 1, "c_ground", 0.02)])
    over_met1 = error_frame([(MET1_N6, 0, "c_ground", 0.07), (MET1_N6, 1, "c_ground", 0.03)], OVER_MET1.name)
    table = nearest.by_position(pd.concat([over_sub, over_met1]))
    assert list(table["family"]) == [OVER_MET1.name] * 2 + [OVER_SUB.name] * 2
    assert row_at(table, "edge", OVER_MET1.name)["ground_worst_pct"] == pytest.approx(7.0)
    assert row_at(table, "1", OVER_MET1.name)["ground_worst_pct"] == pytest.approx(3.0)
    assert row_at(table, "edge")["ground_worst_pct"] == pytest.approx(1.0)
    assert row_at(table, "1")["ground_worst_pct"] == pytest.approx(2.0)


def test_nan_error_fails():
    rows = [(N5, 0, "c_ground", 0.01), (N5, 1, "c_couple_1", math.nan)]
    with pytest.raises(nearest.NearestError, match="NaN"):
        nearest.by_position(error_frame(rows))


@pytest.mark.parametrize("column", ["family", "structure", "line", "quantity", "error"])
def test_missing_column_fails(column):
    frame = error_frame([(N5, 0, "c_ground", 0.01)]).drop(columns=column)
    with pytest.raises(nearest.NearestError, match=column):
        nearest.by_position(frame)


def test_empty_frame_fails():
    with pytest.raises(nearest.NearestError, match="no error rows"):
        nearest.by_position(error_frame([]))


@pytest.mark.parametrize("name", ["met2_over_sub_w0p14_s0p14_l100", "met2_sideways_sub_w0p14_s0p14_n5_l100",
                                  "", None])
def test_garbled_structure_name_fails(name):
    rows = [(N5, 0, "c_ground", 0.01), (name, 1, "c_ground", 0.01)]
    with pytest.raises(nearest.NearestError, match="not a"):
        nearest.by_position(error_frame(rows))


@pytest.mark.parametrize("line", [5, -1, 1.5, math.nan, "two"])
def test_garbled_line_fails(line):
    with pytest.raises(nearest.NearestError, match="line"):
        nearest.by_position(error_frame([(N5, line, "c_ground", 0.01)]))


def test_structure_under_another_family_fails():
    with pytest.raises(nearest.NearestError, match="family"):
        nearest.by_position(error_frame([(N5, 0, "c_ground", 0.01)], OVER_MET1.name))


# ---------------------------------------------------------------------------
# Far couplings of the middle line
# ---------------------------------------------------------------------------

def bus_rows(count, spacing, values, corner="tt"):
    """Per-length rows of one bus; values[line] = (c_ground, c_couple_1, ...) in fF/um."""
    bus = Structure(OVER_SUB, 0.14, spacing, count, 0).bus
    rows = []
    for line, (ground, *couple) in enumerate(values):
        row = {"bus": bus, "corner": corner, "line": line, "c_ground": ground}
        row.update({f"c_couple_{k}": value for k, value in enumerate(couple, 1)})
        rows.append(row)
    return rows


# five lines at S = 0.14 um; the middle line's right-hand couplings are 0.040 and 0.004
FIVE = [(0.090, 0.030, 0.005, 0.001, 0.0002),
        (0.070, 0.035, 0.006, 0.002),
        (0.080, 0.040, 0.004),
        (0.070, 0.031),
        (0.090,)]
THREE = [(0.100, 0.050, 0.010), (0.090, 0.055), (0.100,)]
FOUR = [(0.090, 0.030, 0.005, 0.001), (0.070, 0.035, 0.006), (0.070, 0.031), (0.090,)]


@pytest.fixture
def per_length():
    rows = bus_rows(5, 0.14, FIVE) + bus_rows(3, 0.14, THREE) + bus_rows(4, 0.14, FOUR)
    return pd.DataFrame(rows)


def test_middle_line_ratios_by_hand(per_length):
    frame = nearest.couple_ratio(per_length, OVER_SUB.name, 0.14, 0.14, 5)
    assert list(frame.columns) == ["k", "c_couple_k", "ratio", "share_pct"]
    assert list(frame["k"]) == [1, 2]
    assert list(frame["c_couple_k"]) == pytest.approx([0.040, 0.004])
    assert list(frame["ratio"]) == pytest.approx([1.0, 0.1])
    assert list(frame["share_pct"]) == pytest.approx([50.0, 5.0])


def test_three_lines_have_one_neighbour(per_length):
    frame = nearest.couple_ratio(per_length, OVER_SUB, 0.14, 0.14, 3)
    assert list(frame["k"]) == [1]
    assert list(frame["share_pct"]) == pytest.approx([0.055 / 0.090 * 100])


def test_corner_picks_one_of_several(per_length):
    slow = pd.DataFrame(bus_rows(5, 0.14, [(2 * g, *(2 * c for c in cs)) for g, *cs in FIVE], corner="ss"))
    both = pd.concat([per_length, slow], ignore_index=True)
    with pytest.raises(nearest.NearestError, match="one corner"):
        nearest.couple_ratio(both, OVER_SUB.name, 0.14, 0.14, 5)
    frame = nearest.couple_ratio(both, OVER_SUB.name, 0.14, 0.14, 5, corner="ss")
    assert list(frame["c_couple_k"]) == pytest.approx([0.080, 0.008])
    assert list(frame["share_pct"]) == pytest.approx([50.0, 5.0])


def test_missing_bus_fails(per_length):
    with pytest.raises(nearest.NearestError, match="no bus"):
        nearest.couple_ratio(per_length, OVER_SUB.name, 0.14, 0.28, 5)
    with pytest.raises(nearest.NearestError, match="no bus"):
        nearest.couple_ratio(per_length, OVER_MET1.name, 0.14, 0.14, 5)


@pytest.mark.parametrize("count", [4, 2, 1])
def test_bus_without_a_middle_line_fails(per_length, count):
    with pytest.raises(nearest.NearestError, match="middle line"):
        nearest.couple_ratio(per_length, OVER_SUB.name, 0.14, 0.14, count)


@pytest.mark.parametrize("value", [0.0, -0.01])
def test_non_positive_nearest_coupling_fails(per_length, value):
    per_length.loc[(per_length["bus"].str.endswith("_n5")) & (per_length["line"] == 2), "c_couple_1"] = value
    with pytest.raises(nearest.NearestError, match="c_couple_1"):
        nearest.couple_ratio(per_length, OVER_SUB.name, 0.14, 0.14, 5)


@pytest.mark.parametrize("value, fails", [(0.0, True), (-0.01, True), (1e-6, False)])
def test_middle_line_ground_must_be_above_zero(per_length, value, fails):
    per_length.loc[(per_length["bus"].str.endswith("_n5")) & (per_length["line"] == 2), "c_ground"] = value
    if fails:
        with pytest.raises(nearest.NearestError, match="c_ground of the middle line"):
            nearest.couple_ratio(per_length, OVER_SUB.name, 0.14, 0.14, 5)
    else:
        frame = nearest.couple_ratio(per_length, OVER_SUB.name, 0.14, 0.14, 5)
        assert list(frame["share_pct"]) == pytest.approx([100 * 0.040 / 1e-6, 100 * 0.004 / 1e-6])


def test_missing_far_coupling_fails(per_length):
    per_length.loc[(per_length["bus"].str.endswith("_n5")) & (per_length["line"] == 2), "c_couple_2"] = math.nan
    with pytest.raises(nearest.NearestError, match="c_couple_2"):
        nearest.couple_ratio(per_length, OVER_SUB.name, 0.14, 0.14, 5)


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def test_position_plot_is_written(tmp_path):
    over_sub = error_frame([(N5, 0, "c_ground", 0.01), (N5, 2, "c_ground", 0.0), (N5, 1, "c_couple_1", 0.2),
                            (N6, 2, "c_couple_3", math.inf), (N6, 1, "c_ground", -0.04)])
    over_met1 = error_frame([(MET1_N6, 0, "c_ground", 0.07), (MET1_N6, 0, "c_couple_1", 0.05)], OVER_MET1.name)
    table = nearest.by_position(pd.concat([over_sub, over_met1]))
    path = nearest.plot_by_position(table, tmp_path / "position_errors.png")
    assert path.is_file() and path.read_bytes()[:4] == b"\x89PNG"


def test_ratio_plot_is_written(per_length, tmp_path):
    frames = {f"{OVER_SUB.name}, N = {count}": nearest.couple_ratio(per_length, OVER_SUB.name, 0.14, 0.14, count)
              for count in (3, 5)}
    path = nearest.plot_couple_ratio(frames, tmp_path / "couple_ratio.png")
    assert path.is_file() and path.read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("dropped", ["k", "ratio"])
def test_ratio_plot_without_k_or_ratio_fails(per_length, tmp_path, dropped):
    frame = nearest.couple_ratio(per_length, OVER_SUB.name, 0.14, 0.14, 5)
    with pytest.raises(nearest.NearestError, match="no k and ratio"):
        nearest.plot_couple_ratio({"N = 5": frame.drop(columns=[dropped])}, tmp_path / "couple_ratio.png")


def test_ratio_plot_of_an_empty_table_fails(per_length, tmp_path):
    frame = nearest.couple_ratio(per_length, OVER_SUB.name, 0.14, 0.14, 5).iloc[0:0]
    with pytest.raises(nearest.NearestError, match="no k and ratio"):
        nearest.plot_couple_ratio({"N = 5": frame}, tmp_path / "couple_ratio.png")


def test_empty_plots_fail(tmp_path):
    with pytest.raises(nearest.NearestError):
        nearest.plot_by_position(pd.DataFrame(columns=list(nearest.TABLE_COLUMNS)), tmp_path / "a.png")
    with pytest.raises(nearest.NearestError):
        nearest.plot_couple_ratio({}, tmp_path / "b.png")
