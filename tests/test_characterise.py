# ---------------------------------------------------------------------------
# test_characterise.py: functions, arcs, parsing, refinement, state pick, job order
# ---------------------------------------------------------------------------

import math

import pytest

from enfringe.cells import cells, characterise, flow
from enfringe.cells.characterise import Measured, Point, Refinement
from enfringe.cells.cells import Function

# ---------------------------------------------------------------------------
# Functions and arcs
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("text, levels, value", [
    ("(!A)", {"A": 0}, 1),
    ("(!A1&!B1) | (!A2&!B1)", {"A1": 1, "A2": 0, "B1": 0}, 1),
    ("(!A1&!B1) | (!A2&!B1)", {"A1": 1, "A2": 1, "B1": 0}, 0),
    ("(A0&!S) | (A1&S)", {"A0": 0, "A1": 1, "S": 1}, 1),
    ("A B'", {"A": 1, "B": 0}, 1),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("A + B * C", {"A": 0, "B": 1, "C": 0}, 0),
])
def test_liberty_functions(text, levels, value):
    assert Function(text)(levels) == value


@pytest.mark.parametrize("text", ["(A & B", "A &", "A ) B", "A $ B", ""])
def test_garbled_functions_fail(text):
    with pytest.raises(cells.CellError):
        Function(text)


def test_function_of_an_unknown_pin_fails():
    with pytest.raises(cells.CellError, match="C"):
        Function("A & C")({"A": 1})


def make_cell(inputs, text):
    return cells.Cell("nokit_cell", tuple(inputs) + ("VGND", "VNB", "VPB", "VPWR", "Y"), tuple(inputs), "Y",
                      Function(text), 1.0)


def test_a21oi_side_states():
    arcs = {arc.pin: arc for arc in make_cell(("A1", "A2", "B1"), "(!A1&!B1) | (!A2&!B1)").arcs()}
    assert [state.when for state in arcs["A1"].states] == ["A2&!B1"]
    assert [state.when for state in arcs["B1"].states] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert all(state.sense == "negative_unate" for arc in arcs.values() for state in arc.states)


def test_mux_select_has_both_senses():
    arcs = {arc.pin: arc for arc in make_cell(("A0", "A1", "S"), "(A0&!S) | (A1&S)").arcs()}
    senses = {state.when: state.sense for state in arcs["S"].states}
    assert senses == {"!A0&A1": "positive_unate", "A0&!A1": "negative_unate"}
    assert arcs["S"].senses() == ("positive_unate", "negative_unate")


def test_input_that_never_sets_the_output_fails():
    with pytest.raises(cells.CellError, match="B never sets"):
        make_cell(("A", "B"), "!A").arcs()


def test_kit_views_of_a_cell(sky130):
    text = sky130.corner("tt").liberty.read_text()
    cell = cells.load_cell(sky130, "sky130_fd_sc_hd__a21oi_2", text, "kit")
    assert cell.inputs == ("A1", "A2", "B1") and cell.output == "Y"
    assert cell.area == pytest.approx(8.7584)


def test_missing_cell_in_a_kit_liberty_fails():
    with pytest.raises(cells.CellError, match="nokit_cell"):
        cells.liberty_cell_block('library (x) {\n  cell ("a") {\n  }\n}\n', "nokit_cell", "x.lib")


# ---------------------------------------------------------------------------
# Driver waveform and thresholds
# ---------------------------------------------------------------------------

WAVEFORM = """
normalized_driver_waveform ("driver_waveform_template") {
    index_1("0.01, 0.5, 1.5");
    index_2("0.0, 0.5, 1.0");
    driver_waveform_name : "ramp";
    values("0.0, %s, 0.016666667", "0.0, 0.41666667, 0.83333333", "0.0, 1.25, 2.5");
}
"""


def test_straight_driver_waveform():
    assert characterise.ramp_ratio(WAVEFORM % "0.0083333333", 0.2, 0.8, "x") == pytest.approx(1 / 0.6, rel=1e-6)


def test_bent_driver_waveform_fails():
    with pytest.raises(characterise.CharacteriseError, match="straight ramp"):
        characterise.ramp_ratio(WAVEFORM % "0.0060", 0.2, 0.8, "x")


def test_no_driver_waveform_is_the_default_ramp():
    assert characterise.ramp_ratio("library (x) {}", 0.1, 0.9, "x") == pytest.approx(1.25)


def test_header_without_thresholds_fails(tmp_path, sky130):
    liberty = tmp_path / "nokit.lib"
    liberty.write_text('library (nokit) {\n  nom_voltage : 1.8;\n  cell ("x") {\n  }\n}\n')
    corner = sky130.corner("tt")
    broken = type(sky130)(**{**sky130.__dict__,
                             "corners": {"tt": type(corner)(**{**corner.__dict__, "liberty": liberty})}})
    with pytest.raises(characterise.CharacteriseError, match="input_threshold_pct_rise"):
        characterise.conditions(broken, "tt")


# ---------------------------------------------------------------------------
# Measurement parsing
# ---------------------------------------------------------------------------

LOG = """
point 0
delay               =  4.173621e-11 targ=  1.050070e-09 trig=  1.008333e-09
level               =  1.8
point 1
delay               =  5.0e-11 targ=  1.050070e-09 trig=  1.008333e-09
level               =  1.79
"""


def test_blocks_parse():
    blocks = characterise.parse_blocks(LOG, "point", ("delay", "level"), "x.log")
    assert blocks[1] == {"delay": 5.0e-11, "level": 1.79}


def test_unset_measurement_fails():
    failed = LOG.replace("level               =  1.79\n", "Error: measure  level  find(AT) : out of interval\n")
    with pytest.raises(characterise.CharacteriseError, match="point 1: no value of level"):
        characterise.parse_blocks(failed, "point", ("delay", "level"), "x.log")


def test_optional_measurement_may_be_missing():
    cut = LOG.replace("delay               =  5.0e-11 targ=  1.050070e-09 trig=  1.008333e-09\n", "")
    blocks = characterise.parse_blocks(cut, "point", ("delay", "level"), "x.log", optional=("delay",))
    assert blocks[1] == {"level": 1.79}
    with pytest.raises(characterise.CharacteriseError, match="no value of delay"):
        characterise.parse_blocks(cut, "point", ("delay", "level"), "x.log")


@pytest.mark.parametrize("value", ["4.1x7e-11", "nan", "inf"])
def test_garbled_measurement_fails(value):
    with pytest.raises(characterise.CharacteriseError, match="point 0"):
        characterise.parse_blocks(LOG.replace("4.173621e-11", value), "point", ("delay", "level"), "x.log")


def test_measurement_printed_twice_fails():
    twice = LOG.replace("level               =  1.8\n", "level = 1.8\nlevel = 1.7\n")
    with pytest.raises(characterise.CharacteriseError, match="twice"):
        characterise.parse_blocks(twice, "point", ("delay", "level"), "x.log")


# ---------------------------------------------------------------------------
# Refinement
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("middle, past", [(1.0205, True), (1.0195, False), (0.9803, True), (0.9808, False)])
def test_relative_limit_just_past(middle, past):
    # the line gives 1.0 at the midpoint; the limit is 2% of the direct value
    assert (characterise.interpolation_ratio(0.9, 1.1, middle) > 1.0) is past


@pytest.mark.parametrize("error, past", [(0.00099, False), (0.00101, True)])
def test_absolute_floor_just_past(error, past):
    # 1 ps is the larger limit for values near zero
    assert (characterise.interpolation_ratio(0.0, 0.0, error) > 1.0) is past


def grid_function(function):
    def evaluate(points):
        return {point: [function(*point)] for point in points}
    return evaluate


def test_straight_table_gains_nothing():
    result, grid = characterise.refine(grid_function(lambda s, c: 0.01 + 2 * s + 30 * c), [0.01, 0.1, 1.0],
                                       [0.001, 0.01, 0.1])
    assert (result.added_1, result.added_2) == (0, 0)
    assert len(grid) == 9


def test_zero_crossing_stops_at_the_floor():
    # cell_fall of a slow input at a small load crosses zero; the curvature gives at most
    # 0.5 ps error at a midpoint, inside the 1 ps floor, while its relative error is huge
    def delay(slew, load):
        return 0.02 - 0.04 * slew + 0.008 * slew * slew + 5 * load

    slews, loads = [0.01, 0.3, 0.65, 1.0, 1.5], [0.0005, 0.002]
    result, _ = characterise.refine(grid_function(delay), slews, loads)
    assert result.added_1 == 0 and not result.capped_1
    assert any(abs(delay(s, 0.0005)) < 0.002 for s in [0.65, 1.0])
    strict, _ = characterise.refine(grid_function(delay), slews, loads, floor=0.0)
    assert strict.added_1 > 0


def test_curved_table_reaches_the_cap():
    result, grid = characterise.refine(grid_function(lambda s, c: math.exp(4 * s) + 100 * c * c),
                                       [0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0], [0.0, 0.05, 0.1])
    assert result.added_1 == characterise.MAX_ADDED and result.capped_1
    assert result.worst_left > 1.0
    assert len(result.index_1) == 7 + characterise.MAX_ADDED
    assert set(grid) == {(s, c) for s in result.index_1 for c in result.index_2}


@pytest.mark.parametrize("bend_first", [True, False])
def test_worst_interval_is_added_first_in_both_orders(bend_first):
    # two intervals fail, room for one: the one with the larger error is split
    first, second = (0.5, 0.3) if bend_first else (0.3, 0.5)

    def value(slew, load):
        return (1.0 + first * max(0.0, 1.0 - abs(slew - 0.5) * 4)
                + second * max(0.0, 1.0 - abs(slew - 1.5) * 4))

    result, _ = characterise.refine(grid_function(value), [0.0, 1.0, 2.0], [0.0, 1.0], cap=1)
    assert result.added_1 == 1 and result.capped_1
    split = [s for s in result.index_1 if s not in (0.0, 1.0, 2.0)][0]
    assert split == (0.5 if bend_first else 1.5)


# ---------------------------------------------------------------------------
# Side states
# ---------------------------------------------------------------------------

def measured(delay_rise, slew_rise=0.05, delay_fall=0.02, slew_fall=0.03):
    return Measured(delay_rise, delay_fall, slew_rise, slew_fall, 0.01, 0.01, 0.002, 0.002)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_slowest_state_in_both_orders(order):
    by_state = {"a": measured(0.10), "b": measured(0.12)}
    assert flow.slowest(by_state, list(order), "rise") == "b"


def test_tie_keeps_the_first_state():
    by_state = {"a": measured(0.10), "b": measured(0.10)}
    assert flow.slowest(by_state, ["b", "a"], "rise") == "b"


def one_point_result(by_state, arc):
    refinement = Refinement([0.1], [0.01])
    return flow.ArcResult(arc, refinement, {Point(0.1, 0.01): by_state}, ([0.1], [0.01]), 1, 1)


def b1_arc():
    cell = make_cell(("A1", "A2", "B1"), "(!A1&!B1) | (!A2&!B1)")
    return [arc for arc in cell.arcs() if arc.pin == "B1"][0]


@pytest.mark.parametrize("slow", ["!A1&!A2", "A1&!A2"])
def test_transition_comes_from_the_slowest_delay(slow):
    arc = b1_arc()
    by_state = {state.label: measured(0.10, slew_rise=0.30) for state in arc.states}
    by_state[slow] = measured(0.15, slew_rise=0.20)
    tables = flow.timing_tables(one_point_result(by_state, arc), [state.label for state in arc.states])
    assert tables["cell_rise"].values == [[0.15]]
    assert tables["rise_transition"].values == [[0.20]]


@pytest.mark.parametrize("other, conditioned", [(0.1021, True), (0.1025, False)])
def test_when_tables_only_where_states_differ(other, conditioned):
    # 2% of the slowest delay 0.1045 is 2.09 ps: 0.1021 lies 2.4 ps away and 0.1025 2.0 ps
    arc = b1_arc()
    values = {"!A1&!A2": 0.1045, "!A1&A2": 0.1045, "A1&!A2": other}
    by_state = {label: measured(value) for label, value in values.items()}
    groups = flow.timing_groups(one_point_result(by_state, arc))
    assert groups[0].when == ""
    assert [group.when for group in groups[1:]] == (["!A1&!A2", "!A1&A2", "A1&!A2"] if conditioned else [])
    if conditioned:
        assert groups[3].tables["cell_rise"].values == [[other]]


# ---------------------------------------------------------------------------
# Measures of one point
# ---------------------------------------------------------------------------

def test_positive_unate_rise_energy_takes_off_the_load_energy():
    # 2 V and 0.01 pF: C vdd^2 is 0.04 pJ, 0.1 V still owed to the load is 0.002 pJ
    conditions = characterise.Conditions("tt", "tt", "typ", 2.0, 25.0, 0.5, 0.5, 0.2, 0.8, 1 / 0.6, "")
    state = cells.SideState((), "positive_unate")
    values = {"delay_first": 0.3e-9, "delay_second": 0.2e-9, "slew_first": 0.15e-9, "slew_second": 0.1e-9,
              "supply_first": -1e-13, "supply_second": -5e-14, "window_first": 1e-9, "window_second": 1e-9,
              "level_first": 1.9, "level_second": 0.0, "input_first": -4e-15, "input_second": 3e-15}
    result = characterise.measured(values, state, conditions, 0.01, 1e-6, 2e-6)
    # rise: 0.2 supply - 0.002 leakage + 0.002 owed - 0.04 load; fall: 0.1 supply - 0.004 leakage
    assert result.energy_rise == pytest.approx(0.16, rel=1e-9)
    assert result.energy_fall == pytest.approx(0.096, rel=1e-9)
    assert (result.delay_rise, result.delay_fall) == pytest.approx((0.3, 0.2))
    assert (result.input_rise, result.input_fall) == pytest.approx((0.002, 0.0015))


# ---------------------------------------------------------------------------
# Window sizing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_rough_bounds_take_the_largest_and_least_in_both_orders(order):
    values = [measured(0.10, slew_rise=0.30, delay_fall=0.04, slew_fall=0.02),
              measured(0.20, slew_rise=0.10, delay_fall=0.03, slew_fall=0.05)]
    rough = characterise.Rough.of(values if order == 0 else values[::-1])
    assert rough.delay == {"rise": 0.20, "fall": 0.04}
    assert rough.slowest == {"rise": 0.30, "fall": 0.05}
    assert rough.fastest == {"rise": 0.10, "fall": 0.02}


def test_new_points_are_bounded_by_their_neighbours():
    store = {Point(s, c): {"always": measured(s + c)} for s in (0.1, 0.3) for c in (0.01, 0.03)}
    middle = flow.bounds(store, [Point(0.2, 0.02), Point(0.1, 0.02), Point(0.5, 0.05)])
    assert middle[Point(0.2, 0.02)]["always"].delay["rise"] == pytest.approx(0.33)
    assert middle[Point(0.1, 0.02)]["always"].delay["rise"] == pytest.approx(0.13)
    assert middle[Point(0.5, 0.05)]["always"].delay["rise"] == pytest.approx(0.33)


def runner(ramp_per_slew=1 / 0.6):
    conditions = characterise.Conditions("tt", "tt", "typ", 1.8, 25.0, 0.5, 0.5, 0.2, 0.8, ramp_per_slew, "")
    arc = make_cell(("A",), "!A").arcs()[0]
    return characterise.ArcRunner(None, arc, conditions, None, None, None, 0.1, {}), arc.states[0]


@pytest.mark.parametrize("slew, step", [(0.03, 0.1e-9 / 16), (0.6, 0.1e-9 / 16 * 0.4), (3.0, 5e-12),
                                        (30.0, 0.1e-9 / 8)])
def test_step_is_the_ramps_share_between_the_edge_and_its_floor(slew, step):
    # a 0.1 ns output edge: under a 50 ps ramp the floor is the transition over 16; a 1 ns
    # ramp is 10 transitions, so the floor shrinks by 4 / 10 and lies above the ramp over
    # 1000; at 5 ns the ramp's share lies between floor and edge, and above the edge at 50 ns
    run, state = runner()
    rough = characterise.Rough({"rise": 1.2, "fall": 1.0}, {"rise": 0.1, "fall": 0.1}, {"rise": 0.1, "fall": 0.1})
    window = run.second_window(Point(slew, 0.01), rough, state, 0)
    ramp = slew / 0.6 * 1e-9
    assert window.first == pytest.approx(ramp + 1.0e-9 + 5 * 0.1e-9 + characterise.MARGIN)
    assert window.second == pytest.approx(ramp + 1.2e-9 + 5 * 0.1e-9 + characterise.MARGIN)
    assert window.first_step == pytest.approx(step, rel=1e-9, abs=0)
    assert run.second_window(Point(slew, 0.01), rough, state, 1).first == pytest.approx(2 * window.first)


@pytest.mark.parametrize("fastest, ramp, step", [(0.5186e-9, 8.3333e-9, 8.3333e-12),
                                                 (0.5186e-9, 3e-9, 0.5186e-9 / 16 * 4 * 0.5186 / 3),
                                                 (0.5186e-9, 0.8e-9, 0.5186e-9 / 16), (0.02e-9, 8.3333e-9, 0.02e-9 / 8)])
def test_step_rule_under_a_long_ramp(fastest, ramp, step):
    """a21oi_2 B1 at ss, 5 ns into 2.09 fF: a 519 ps output under an 8.33 ns ramp takes the
    ramp over 1000, above the shrunk floor; at 3 ns of ramp the shrunk floor holds, under
    four transitions the whole floor, and a fast output takes its eighth."""
    assert characterise.STEPS.step(fastest, ramp) == pytest.approx(step, rel=1e-9, abs=0)


def test_bench_steps_are_finer_than_the_characterisations():
    for fastest, ramp in ((0.5e-9, 8e-9), (0.5e-9, 0.1e-9), (0.01e-9, 8e-9)):
        assert characterise.BENCH_STEPS.step(fastest, ramp) == pytest.approx(
            characterise.STEPS.step(fastest, ramp) / 2, rel=1e-9, abs=0)


# ---------------------------------------------------------------------------
# Cell centres
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("centre, past", [(1.0527, True), (1.0524, False), (0.9523, True), (0.9525, False)])
def test_centre_limit_just_past(centre, past):
    # the four corners give 1.0 at the centre; the bound is 5% of the direct value
    assert (characterise.centre_ratio([0.9, 1.1, 0.95, 1.05], centre) > 1.0) is past


@pytest.mark.parametrize("error, past", [(0.00199, False), (0.00201, True)])
def test_centre_floor_just_past(error, past):
    assert (characterise.centre_ratio([0.0, 0.0, 0.0, 0.0], error) > 1.0) is past


def start(function, index_1, index_2):
    result, values = characterise.refine(grid_function(function), index_1, index_2, cap=0)
    return result, values


def test_cross_term_is_exact_between_points():
    result, values = start(lambda s, c: 0.1 + s * c, [0.0, 1.0, 2.0], [0.0, 1.0])
    record = characterise.refine_between(grid_function(lambda s, c: 0.1 + s * c), result, values)
    assert (record.added_1, record.added_2) == (0, 0) and record.worst < 1e-9
    assert record.centres == [(0.5, 0.5), (1.5, 0.5)]


def test_failing_cell_splits_both_axes():
    # a bump at (1.5, 0.5), the centre of the second cell only
    def bump(s, c):
        return 1.0 + 0.5 * max(0.0, 1 - 4 * abs(s - 1.5)) * max(0.0, 1 - 4 * abs(c - 0.5))

    result, values = start(bump, [0.0, 1.0, 2.0], [0.0, 1.0])
    record = characterise.refine_between(grid_function(bump), result, values, cap=1)
    assert result.index_1 == [0.0, 1.0, 1.5, 2.0] and result.index_2 == [0.0, 0.5, 1.0]
    assert (record.added_1, record.added_2) == (1, 1)
    assert set(record.centres) == set(characterise.cell_centres(result.index_1, result.index_2))
    assert record.worst > 1.0 and record.worst_at[0] > 1.0


def test_cap_leaves_the_miss_recorded():
    function = lambda s, c: math.exp(6 * s) + c
    result, values = start(function, [0.0, 1.0, 2.0, 3.0], [0.0, 1.0])
    record = characterise.refine_between(grid_function(function), result, values, cap=2)
    assert (record.added_1, record.added_2) == (2, 2)
    # the three starting cells share one load interval, whose midpoint goes in once
    assert result.index_1 == [0.0, 1.0, 1.5, 2.0, 2.5, 3.0]
    assert result.index_2 == [0.0, 0.25, 0.5, 1.0]
    assert record.worst > 1.0
    assert len(record.centres) == (len(result.index_1) - 1) * (len(result.index_2) - 1)


# ---------------------------------------------------------------------------
# Job order
# ---------------------------------------------------------------------------

def test_devices_of_a_kit_cell(sky130):
    assert flow.device_count(sky130.cell_subckt("sky130_fd_sc_hd__inv_1"), sky130.cell_spice) == 2


def test_subckt_without_devices_fails():
    with pytest.raises(flow.CellFlowError, match="cells.spice: subckt nokit_empty holds no devices"):
        flow.device_count(".subckt nokit_empty A Y\n* no devices\n.ends\n", "cells.spice")


def test_arcs_of_large_cells_come_first(sky130):
    weights = {}
    for cell, _ in flow.load_cells(sky130, "tt"):
        devices = flow.device_count(sky130.cell_subckt(cell.name), sky130.cell_spice)
        weights.update({(cell.name, arc.pin): flow.job_weight(arc, devices) for arc in cell.arcs()})
    mux = min(weights[("sky130_fd_sc_hd__mux2_4", pin)] for pin in ("A0", "A1", "S"))
    assert mux > weights[("sky130_fd_sc_hd__buf_8", "A")] > weights[("sky130_fd_sc_hd__a21oi_2", "A1")]
    assert weights[("sky130_fd_sc_hd__nor3_1", "A")] > weights[("sky130_fd_sc_hd__inv_1", "A")]


@pytest.mark.parametrize("order", [1, -1])
def test_longest_first_in_both_orders(order):
    tasks = [(("tt", "buf", "A"), None, ()), (("ff", "mux", "S"), None, ())]
    weights = {("tt", "buf", "A"): 26, ("ff", "mux", "S"): 44}
    assert [task[0] for task in flow.longest_first(tasks[::order], weights)] == [("ff", "mux", "S"),
                                                                                 ("tt", "buf", "A")]


def test_equal_weights_keep_their_order():
    tasks = [(("ss", "nor", pin), None, ()) for pin in ("C", "A", "B")]
    weights = {task[0]: 10 for task in tasks}
    assert flow.longest_first(tasks, weights) == tasks
