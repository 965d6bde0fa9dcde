# ---------------------------------------------------------------------------
# test_neighbourhood.py: line-position model, fit and interpolation
# ---------------------------------------------------------------------------

import math
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from enfringe.rc import neighbourhood as nb
from enfringe.rc import solver_flow, structures
from enfringe.rc.structures import Family, Structure

FAMILY = Family("met2", "sub")
FIT_COUNTS = structures.SOLVER_FIT_COUNTS


def known_fit(width=0.14, spacing=0.14, falling=True):
    """Parameters in fF/um; a falling series keeps a 1/m tail, a settled one has none."""
    ground = {"g_inf": 0.005, "e_0": 0.02, "e_1": 0.004, "e_2": 0.002,
              "tail_a": 0.006 if falling else 0.0, "tail_b": 0.5 if falling else 1.0,
              "cross_0": 0.02, "cross_1": 0.002, "cross_2": 0.001, "cross_b": 3.0}
    couple = {k: (math.log(0.1 / k ** 2.2), 0.05 * k, 0.01 * k) for k in range(1, nb.STATED_DISTANCE + 1)}
    return nb.SpacingFit(width, spacing, ground, couple, (2.3, 0.3, 0.1, 0.05))


def per_length_rows(fitted, counts, corner="tt"):
    rows = []
    for count in counts:
        bus = Structure(FAMILY, fitted.width, fitted.spacing, count, 0).bus
        for line in range(count):
            row = {"bus": bus, "corner": corner, "line": line,
                   "c_ground": fitted.line_ground(line, count - 1 - line)}
            for k in range(1, max(counts)):
                row[f"c_couple_{k}"] = (fitted.coupling(k, line, count - 1 - line - k)
                                        if line + k < count else np.nan)
            rows.append(row)
    return pd.DataFrame(rows)


def fitted_from(known, counts=FIT_COUNTS):
    frame = nb._with_shape(per_length_rows(known, counts))
    return nb.fit_spacing(frame, known.width, known.spacing, known.ground["g_inf"], "synthetic")


# ---------------------------------------------------------------------------
# Recovery of known parameters
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("falling", [True, False])
def test_fit_recovers_the_series(falling):
    known = known_fit(falling=falling)
    fitted = fitted_from(known)
    for m in range(nb.FREE_EDGES):
        for other in (0, 5, 30):
            assert fitted.edge(m, other) == pytest.approx(known.edge(m, other), rel=1e-6, abs=1e-12)
    # the held-out widths lie past the fit's widest bus
    for count in (21, 31, 61):
        for line in range(count):
            assert fitted.line_ground(line, count - 1 - line) == pytest.approx(
                known.line_ground(line, count - 1 - line), rel=1e-6)
    for k in range(1, nb.STATED_DISTANCE + 1):
        for m_left, m_right in ((0, 0), (0, 9), (3, 20)):
            assert fitted.coupling(k, m_left, m_right) == pytest.approx(known.coupling(k, m_left, m_right),
                                                                        rel=1e-6)


def test_series_still_falling_at_31_lines():
    known = known_fit(falling=True)
    middle = [known.line_ground(k, k) for k in (7, 10, 15)]
    assert middle[2] / known.ground["g_inf"] - 1 > 0.05, "the synthetic series must still fall at N = 31"
    fitted = fitted_from(known)
    assert fitted.ground["tail_a"] == pytest.approx(0.006, rel=1e-6)
    assert fitted.ground["tail_b"] == pytest.approx(0.5, rel=1e-6)


def test_far_coupling_law_is_recovered():
    known = known_fit()
    fitted = fitted_from(known)
    for k in (8, 14, 20, 30):
        assert fitted.coupling(k, 0, 3) == pytest.approx(known.coupling(k, 0, 3), rel=1e-6)


# (N, line, k) of the four pairs past k = 7 in buses of 3 to 10 lines
FAR_PAIRS = [(10, 0, 9), (9, 0, 8), (10, 0, 8), (10, 1, 8)]


@pytest.mark.parametrize("pairs, has_law", [(nb.LAW_PAIRS, True), (nb.LAW_PAIRS - 1, False)])
def test_far_law_needs_law_pairs_past_the_stated_distance(pairs, has_law):
    rows = nb._with_shape(per_length_rows(known_fit(), range(3, 11)))
    for count, line, k in FAR_PAIRS[:len(FAR_PAIRS) - pairs]:
        rows.loc[(rows["count"] == count) & (rows["line"] == line), f"c_couple_{k}"] = np.nan
    assert (nb._pair_rows(rows)["k"] > nb.STATED_DISTANCE).sum() == pairs
    couple, law, _ = nb.fit_coupling(rows, "synthetic")
    assert nb.STATED_DISTANCE in couple
    assert (law is not None) is has_law


# ---------------------------------------------------------------------------
# Interpolation in W and S
# ---------------------------------------------------------------------------

HEIGHT = 1.0
WIDTHS = (0.14, 0.28)
SPACINGS = (0.25, 0.5, 1.0, 1.5)


def linear_fit(width, spacing):
    """Every parameter linear in u = S / (S + H), with its own slope and offset per width,
    so that the corners of the table all differ and PCHIP gives the line itself."""
    u = nb.interpolation_variable(spacing, HEIGHT)
    scale = 1.0 if width == WIDTHS[0] else 1.7
    ground = {name: scale * (0.01 * (number + 1) + 0.003 * (number + 2) * u)
              for number, name in enumerate(nb.GROUND_NAMES)}
    couple = {1: (scale * (-2.0 + u), 0.1 * scale + 0.2 * u, 0.02 * scale - 0.01 * u)}
    return nb.SpacingFit(width, spacing, ground, couple, None)


def interpolation_model(spacings=SPACINGS):
    fits = [linear_fit(w, s) for w in WIDTHS for s in spacings]
    return nb.NeighbourhoodModel("met2_over_sub", "tt", HEIGHT, fits, {0.14: 0.2, 0.28: 0.3})


def by_hand(width, spacing):
    share = (width - WIDTHS[0]) / (WIDTHS[1] - WIDTHS[0])
    low, high = linear_fit(WIDTHS[0], spacing), linear_fit(WIDTHS[1], spacing)
    ground = {name: (1 - share) * low.ground[name] + share * high.ground[name] for name in nb.GROUND_NAMES}
    couple = tuple((1 - share) * a + share * b for a, b in zip(low.couple[1], high.couple[1]))
    return ground, couple


# four spacings take the coupling's cubic spline, three its PCHIP; the last interval is 1.0 to 1.5
OFF_GRID = [(0.2, 0.3), (0.2, 0.8), (0.25, 0.999), (0.14, 0.7), (0.28, 0.3)]


@pytest.mark.parametrize("spacings, width, spacing",
                         [(SPACINGS, w, s) for w, s in OFF_GRID + [(0.2, 1.4)]] +
                         [(SPACINGS[:3], w, s) for w, s in OFF_GRID])
def test_interpolation_off_the_grid(spacings, width, spacing):
    model = interpolation_model(spacings)
    at = model.at(width, spacing)
    ground, couple = by_hand(width, spacing)
    for name in nb.GROUND_NAMES:
        assert at.ground[name] == pytest.approx(ground[name], rel=1e-9)
    assert at.couple[1] == pytest.approx(couple, rel=1e-9)


def test_past_the_widest_spacing_runs_to_the_lone_line():
    model = interpolation_model()
    widest, previous = linear_fit(0.28, 1.5), linear_fit(0.28, 1.0)
    u_w, u_p = nb.interpolation_variable(1.5, HEIGHT), nb.interpolation_variable(1.0, HEIGHT)
    spacing = 3.0
    u = nb.interpolation_variable(spacing, HEIGHT)

    def by_hand(value, before, lone):
        power = max(1.0, math.log((value - lone) / (before - lone)) / math.log((1 - u_w) / (1 - u_p)))
        return lone + (value - lone) * ((1 - u) / (1 - u_w)) ** power

    at = model.at(0.28, spacing)
    assert at.ground["g_inf"] == pytest.approx(by_hand(widest.ground["g_inf"], previous.ground["g_inf"], 0.3))
    assert at.ground["e_0"] == pytest.approx(by_hand(widest.ground["e_0"], previous.ground["e_0"], 0.0))
    assert at.ground["tail_b"] == pytest.approx(widest.ground["tail_b"])
    inner = by_hand(math.exp(widest.couple[1][0]), math.exp(previous.couple[1][0]), 0.0)
    edge1 = by_hand(widest.couple[1][2], previous.couple[1][2], 0.0)
    assert at.coupling(1, 5, 5) == pytest.approx(inner * math.exp(2 * edge1 * nb.shield_weight(5)))


@pytest.mark.parametrize("value, before, lone, power", [(2.0, 4.0, 0.0, 1.0), (1.0, 4.0, 0.0, 2.0),
                                                       (-1.0, 1.0, 0.0, 1.0), (3.0, 3.5, 3.5, 1.0)])
def test_power_towards_the_lone_line(value, before, lone, power):
    # u = 0.5 and 0.75 at the two widest spacings, so (1 - u) halves between them
    assert nb.toward_lone_line(value, before, lone, 0.75, 0.5, 0.875) == pytest.approx(
        lone + (value - lone) * 0.5 ** power)


@pytest.mark.parametrize("width, spacing, message", [(0.1, 0.5, "outside the fit widths"),
                                                      (0.3, 0.5, "outside the fit widths"),
                                                      (0.2, 0.2, "below the least fit spacing")])
def test_interpolation_refuses_to_extrapolate(width, spacing, message):
    with pytest.raises(nb.ModelError, match=message):
        interpolation_model().at(width, spacing)


def test_kept_fit_equals_a_fresh_one():
    model = interpolation_model()
    cases = OFF_GRID + [(0.28, 3.0)]
    kept = [model.at(width, spacing) for width, spacing in cases]
    for (width, spacing), fitted in zip(cases, kept):
        fresh = interpolation_model().at(width, spacing)
        assert model.at(width, spacing) is fitted
        assert fitted.ground == fresh.ground and fitted.couple == fresh.couple
        assert fitted.line_ground(2, 5) == fresh.line_ground(2, 5)


def test_refused_width_stays_refused():
    model = interpolation_model()
    for _ in range(2):
        with pytest.raises(nb.ModelError, match="outside the fit widths"):
            model.at(0.3, 0.5)
    assert model.at(0.28, 0.5).width == 0.28


# ---------------------------------------------------------------------------
# Garbled tables
# ---------------------------------------------------------------------------

def test_asymmetric_bus_fails():
    rows = per_length_rows(known_fit(), (5,))
    rows.loc[0, "c_ground"] *= 1.01
    with pytest.raises(nb.ModelError, match="not mirror-symmetric"):
        nb.check_table(rows, "test")


def test_missing_line_fails():
    rows = per_length_rows(known_fit(), (5,)).drop(index=2)
    with pytest.raises(nb.ModelError, match=r"holds lines \[0, 1, 3, 4\]"):
        nb.check_table(rows, "test")


@pytest.mark.parametrize("value", [math.nan, 0.0, -1e-3])
def test_bad_ground_fails(value):
    rows = per_length_rows(known_fit(), (3,))
    rows.loc[1, "c_ground"] = value
    with pytest.raises(nb.ModelError, match="not finite and positive"):
        nb.check_table(rows, "test")


def test_negative_coupling_fails():
    rows = nb._with_shape(per_length_rows(known_fit(), FIT_COUNTS))
    rows.loc[0, "c_couple_1"] = -1e-4
    with pytest.raises(nb.ModelError, match="negative coupling"):
        nb.fit_coupling(rows, "test")


def test_short_series_fails():
    rows = nb._with_shape(per_length_rows(known_fit(), (3, 4)))
    with pytest.raises(nb.ModelError, match="tail is not fixed"):
        nb.fit_ground(rows, 0.005, "test")


def test_missing_endless_bus_fails():
    rows = per_length_rows(known_fit(), FIT_COUNTS)
    with pytest.raises(nb.ModelError, match="no endless-bus c_ground"):
        nb.fit_family(rows, "met2_over_sub", "tt", 1.0, {0.14: 0.2}, {})


# ---------------------------------------------------------------------------
# Limit, settling and files
# ---------------------------------------------------------------------------

def test_limit_is_inclusive_and_nan_fails():
    assert solver_flow.passes(5.0, 4.9)
    assert not solver_flow.passes(5.0001, 0.0)
    assert not solver_flow.passes(0.0, 5.0001)
    assert not solver_flow.passes(math.nan, 0.0)


def single_spacing_model(fitted, lone=0.05):
    wider = nb.SpacingFit(fitted.width, fitted.spacing * 2, dict(fitted.ground), dict(fitted.couple), fitted.law)
    return nb.NeighbourhoodModel("met2_over_sub", "tt", 1.0, [fitted, wider], {fitted.width: lone})


def test_model_settling_counts_the_tail():
    # 2 e(K, K) < 1% of g_inf: 0.006 / (K + 0.5) < 0.000025 past K = 240, beyond N = 31
    falling = single_spacing_model(known_fit(falling=True))
    count, raw = solver_flow.model_settling(falling, 0.14, 0.14)
    assert count.more_than and count.neighbours == solver_flow.VALIDATED_NEIGHBOURS and raw > 200
    settled = known_fit(falling=False)
    settled.ground.update({"e_1": 0.0, "e_2": 0.0, "cross_1": 0.0, "cross_2": 0.0})
    settled.couple = {1: settled.couple[1]}
    count, raw = solver_flow.model_settling(single_spacing_model(settled), 0.14, 0.14)
    assert not count.more_than and count.neighbours == raw


def test_parameters_round_trip(tmp_path):
    model = interpolation_model()
    path = tmp_path / "solver_params.csv"
    nb.write_parameters([model], path)
    back = nb.read_parameters(path)[0]
    for width, spacing in ((0.2, 0.3), (0.28, 2.0)):
        assert back.at(width, spacing).line_ground(0, 4) == pytest.approx(model.at(width, spacing).line_ground(0, 4))


def test_missing_parameter_file_and_column_fail(tmp_path):
    with pytest.raises(nb.ModelError, match="parameters missing"):
        nb.read_parameters(tmp_path / "none.csv")
    path = tmp_path / "solver_params.csv"
    nb.write_parameters([interpolation_model()], path)
    frame = pd.read_csv(path).drop(columns=["tail_b"])
    frame.to_csv(path, index=False)
    with pytest.raises(nb.ModelError, match="no column tail_b"):
        nb.read_parameters(path)


def test_layer_rows_read_back_by_hand(sky130, tmp_path):
    fitted = known_fit()
    model = single_spacing_model(fitted)
    rows = pd.DataFrame(solver_flow.layer_rows(sky130, model, FAMILY, "tt", 100.0))
    path = tmp_path / "layer_rc.csv"
    rows.to_csv(path, index=False, float_format="%.6g")
    row = pd.read_csv(path).iloc[0]
    assert row["extractor"] == "solver" and row["spacing"] == 0.14
    # edge: g_inf + e_0 + cross_0 / (far + cross_b) + tail of the far side, which is negligible
    far = solver_flow.SEARCH_NEIGHBOURS
    edge = 0.005 + 0.02 + 0.02 / (far + 3.0) + 0.006 / (far + 0.5)
    assert row["c_ground_edge"] == pytest.approx(edge, rel=1e-5)
    # two lines in: g_inf + e_2 + cross_2 / (far + 3) + tail of the far side
    assert row["c_ground_2"] == pytest.approx(0.005 + 0.002 + 0.001 / (far + 3.0) + 0.006 / (far + 0.5), rel=1e-5)
    assert row["c_ground_5"] == pytest.approx(0.005 + 0.006 / 5.5 + 0.006 / (far + 0.5), rel=1e-5)
    assert row["c_ground_inf"] == pytest.approx(0.005)
    assert row["c_couple_1_inf"] == pytest.approx(0.1 * math.exp(2 * 0.01 * (2 / (far + 1)) ** 2), rel=1e-5)
    assert row["r_per_um"] == pytest.approx(100.0 / 0.14)


def test_predicted_bus_is_mirror_symmetric_with_its_edge_terms():
    fitted = known_fit()
    model = single_spacing_model(fitted)
    count, length = 7, 10.0
    ground, pairs = model.predict(Structure(FAMILY, 0.14, 0.14, count, length))
    assert ground == pytest.approx(ground[::-1], rel=1e-12)
    for (i, j), value in pairs.items():
        assert value == pytest.approx(pairs[(count - 1 - j, count - 1 - i)], rel=1e-12)

    # edge line: g_inf + e_0 + cross_0 / (6 + cross_b) + tail_a / (6 + tail_b)
    assert ground[0] == pytest.approx((0.005 + 0.02 + 0.02 / 9.0 + 0.006 / 6.5) * length, rel=1e-9)
    # middle line: g_inf + 2 tail_a / (3 + tail_b)
    assert ground[3] == pytest.approx((0.005 + 2 * 0.006 / 3.5) * length, rel=1e-9)
    for line in range(count):
        assert ground[line] == pytest.approx(fitted.line_ground(line, count - 1 - line) * length, rel=1e-9)
    assert pairs[(0, 1)] == pytest.approx(fitted.coupling(1, 0, 5) * length, rel=1e-9)
    assert pairs[(2, 4)] == pytest.approx(fitted.coupling(2, 2, 2) * length, rel=1e-9)


def test_per_length_frame_feeds_the_paper_figure():
    from enfringe.rc import recompute
    fitted = known_fit()
    model = single_spacing_model(fitted)
    buses = [Structure(FAMILY, 0.14, 0.14, count, 0) for count in (3, 15)]
    frame = nb.per_length_frame(model, buses, "tt", {bus.bus: 500.0 for bus in buses})
    narrow = fitted.line_ground(1, 1)
    wide = fitted.line_ground(7, 7)
    assert recompute.caf_change_pct(frame, "met2_over_sub", 0.14, 0.14) == pytest.approx(
        100 * (wide - narrow) / narrow)
    values = recompute.bus_values(frame, "met2_over_sub", 0.14, 0.14, 15)
    assert values["coupling"][0][14] == pytest.approx(fitted.coupling(14, 0, 0))
    with pytest.raises(nb.ModelError, match="no resistance per um"):
        nb.per_length_frame(model, buses, "tt", {})


# ---------------------------------------------------------------------------
# Figures for the fit bench
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_picks_the_largest_in_both_orders(order):
    candidates = [(4.9, "a"), (5.01, "b"), (0.2, "c")][::order]
    assert solver_flow.worst_of(candidates) == (5.01, "b")
    assert solver_flow.worst_of([(1.0, "a"), (math.inf, "missing coupling")][::order])[1] == "missing coupling"


def test_worst_of_refuses_nan_and_nothing():
    with pytest.raises(solver_flow.SolverFlowError, match="NaN"):
        solver_flow.worst_of([(1.0, "a"), (math.nan, "b")])
    with pytest.raises(solver_flow.SolverFlowError, match="no held-out error"):
        solver_flow.worst_of([])


@pytest.mark.parametrize("order", [1, -1])
def test_fit_set_worst_errors_in_both_orders(sky130, monkeypatch, order):
    errors = pd.DataFrame([("bus", 0, "c_ground", 0.01), ("bus", 1, "c_ground", -0.02),
                           ("bus", 0, "c_couple_1", -0.05), ("bus", 1, "c_couple_2", 0.03)][::order],
                          columns=["structure", "line", "quantity", "error"])
    monkeypatch.setattr(solver_flow, "_fit_one", lambda item: (None, errors.copy(), errors.copy()))
    family = Family("met5", "met4")
    name = structures.solver_fit_set(family, sky130)[0].name
    table = SimpleNamespace(frame=pd.DataFrame({"structure": [name], "corner": ["tt"]}))
    _, summary, _, _ = solver_flow.fit_models(sky130, table, pd.DataFrame(columns=["bus", "corner"]), {}, {},
                                              "tt", [family])
    row = summary.iloc[0]
    assert (row["ground_fit_worst_pct"], row["coupling_fit_worst_pct"]) == pytest.approx((2.0, 5.0))
    assert (row["ground_unseen_worst_pct"], row["coupling_unseen_worst_pct"]) == pytest.approx((2.0, 5.0))
    assert row["coupling_worst"] == "bus line 0 c_couple_1"


def test_left_out_family_needs_its_measured_error():
    from enfringe.rc import flow
    key = solver_flow.left_out_key("met2_over_sub", "tt")
    fitted, written = {"met2_over_sub", "met2_over_met1"}, {"met2_over_met1"}
    assert solver_flow.unlisted_left_out(fitted, written, {}, "tt", flow.MEASURED) == [key]
    assert solver_flow.unlisted_left_out(fitted, written, {key: "coupling misses"}, "tt", flow.MEASURED) == [key]
    assert solver_flow.unlisted_left_out(fitted, written, {key: "coupling worst 8.8% at N = 21"}, "tt",
                                         flow.MEASURED) == []


def test_settling_agreement_lists_a_difference():
    settled = known_fit(falling=False)
    settled.ground.update({"e_1": 0.0, "e_2": 0.0, "cross_1": 0.0, "cross_2": 0.0})
    settled.couple = {1: settled.couple[1]}
    model = single_spacing_model(settled)
    expected = str(solver_flow.model_settling(model, 0.14, 0.14)[0])
    direct = pd.DataFrame([{"family": "met2_over_sub", "width": 0.14, "spacing": 0.14, "largest_n": 15,
                            "settling": expected},
                           {"family": "met2_over_sub", "width": 0.14, "spacing": 0.14, "largest_n": 15,
                            "settling": "more than 7"},
                           {"family": "met1_over_sub", "width": 0.14, "spacing": 0.14, "largest_n": 15,
                            "settling": "1"}])
    table = solver_flow.settling_agreement([model], direct)
    assert list(table["agree"]) == [True, int(expected) > 7]
    assert list(table["direct"]) == [expected, "more than 7"]


@pytest.mark.parametrize("direct, model, agree", [("more than 7", 8, True), ("more than 7", 7, False),
                                                  ("3", 3, True), ("3", 4, False), ("4", 3, False)])
def test_consistent_counts(direct, model, agree):
    assert solver_flow.consistent(direct, model) is agree


def test_unreadable_count_fails():
    with pytest.raises(solver_flow.SolverFlowError, match="unreadable"):
        solver_flow.consistent("about 3", 3)


def test_beyond_share_by_hand():
    fitted = known_fit()
    model = single_spacing_model(fitted)
    largest = 200
    slope, grow0, grow1, bend = fitted.law
    log_inner, edge0, edge1 = fitted.couple[nb.STATED_DISTANCE]
    total = 0.0
    for k in range(nb.STATED_DISTANCE + 1, largest):
        scale = math.log(k / nb.STATED_DISTANCE)
        scale = min(scale, slope / (2 * bend))
        factors = 2 * (edge1 + grow1 * scale) * (2 / (largest + 1)) ** 2
        total += math.exp(log_inner - slope * scale + bend * scale ** 2 + factors)
    assert model.beyond_share(0.14, 0.14, largest) == pytest.approx(2 * total / 0.005, rel=1e-9)
    fitted.law = None
    assert single_spacing_model(fitted).beyond_share(0.14, 0.14, largest) == 0.0


# ---------------------------------------------------------------------------
# The held-out wall of the solver model
# ---------------------------------------------------------------------------

def test_no_solver_heldout_name_reaches_the_fit(sky130, monkeypatch):
    from enfringe.rc import extract
    family = Family("met5", "met4")
    fit_set = structures.solver_fit_set(family, sky130)
    heldout = structures.solver_heldout_set(family, sky130)
    per_length, lines = [], []
    for structure in fit_set + heldout:
        known = known_fit(structure.width, structure.spacing)
        count = structure.count
        for line in range(count):
            row = {"bus": structure.bus, "corner": "tt", "line": line,
                   "c_ground": known.line_ground(line, count - 1 - line)}
            for k in range(1, 31):
                row[f"c_couple_{k}"] = (known.coupling(k, line, count - 1 - line - k)
                                        if line + k < count else np.nan)
            if structure.length == 100:
                per_length.append(row)
            lines.append({**{key: (value * structure.length if key.startswith("c_") else value)
                             for key, value in row.items() if key != "bus"},
                          "structure": structure.name, "r_line": 1.0})
    per_length = pd.DataFrame(per_length)
    table = extract.LineTable.from_rows(lines)
    heldout_buses = {s.bus for s in heldout}
    assert heldout_buses & set(per_length["bus"])

    seen = []
    real = nb.fit_family

    def spy(rows, *args, **kwargs):
        seen.extend(rows["bus"].unique())
        return real(rows, *args, **kwargs)

    monkeypatch.setattr(nb, "fit_family", spy)
    width = structures.solver_widths(family, sky130)[0]
    endless = {(family.name, width, s): 0.005 for s in structures.solver_fit_spacings(family, sky130)}
    models, summary, unseen, _ = solver_flow.fit_models(sky130, table, per_length, endless,
                                                        {(family.name, width): 0.05}, "tt", [family])
    assert set(seen) == {s.bus for s in fit_set}
    assert not set(seen) & heldout_buses
    assert set(unseen["structure"]) == {s.name for s in heldout}
