# ---------------------------------------------------------------------------
# test_crosstalk.py: cases, bound, picks, parsing and two second simulations
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path
from string import Template

import pandas as pd
import pytest

from enfringe import jobs
from enfringe.cells import characterise
from enfringe.prove import crosstalk as xt
from enfringe.prove import reference
from enfringe.prove.replay import printed

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = ROOT / "lib" / "sky130_fd_sc_hd__inv_1__tt.lib"
START = "* a start-up file of the test\nset num_threads=1\n"


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("count", [3, 5, 7])
def test_every_victim_has_two_to_the_n_minus_one_less_one_combinations(count):
    for victim in range(count):
        found = xt.combinations(count, victim)
        assert len(found) == 2 ** (count - 1) - 1
        assert len(set(found)) == len(found)
        assert all(victim not in subset for subset in found)
        assert xt.every_other(count, victim) in found
    listed = xt.cases(count, range(count))
    assert len(listed) == count * 2 * (2 ** (count - 1) - 1)
    for victim in range(count):
        for direction in xt.DIRECTIONS:
            mine = [case for case in listed if case.victim == victim and case.direction == direction]
            assert len(mine) == 2 ** (count - 1) - 1


def test_the_sections_buses_have_their_case_counts():
    assert len(xt.cases(5, range(5))) == 150
    assert len(xt.cases(7, (3,))) == 126


def test_a_case_label_reads_back():
    case = xt.Case(2, "fall", (0, 1, 4))
    assert case.label == "v2_fall_014"
    assert xt.Case.of(2, "fall", "014") == case
    assert case.held == "high"
    assert xt.Case(2, "rise", (0,)).held == "low"


@pytest.mark.parametrize("victim, direction, aggressors", [
    (1, "rise", ()), (1, "rise", (1, 2)), (1, "up", (0,)), (1, "rise", (2, 0))])
def test_a_malformed_case_fails(victim, direction, aggressors):
    with pytest.raises(xt.CrosstalkError):
        xt.Case(victim, direction, aggressors)


def test_a_victim_outside_the_bus_fails():
    with pytest.raises(xt.CrosstalkError, match="not a line"):
        xt.combinations(5, 5)


# ---------------------------------------------------------------------------
# Bound
# ---------------------------------------------------------------------------

def test_twenty_millivolts_is_the_bound_of_a_small_glitch():
    assert xt.case_ratio(0.1 + 0.0201, 0.1) > 1
    assert xt.case_ratio(0.1 - 0.0201, 0.1) > 1
    assert xt.case_ratio(0.1 + 0.0199, 0.1) < 1


def test_five_percent_is_the_bound_of_a_glitch_above_400_mv():
    reference_v = 0.5
    assert xt.case_ratio(reference_v * 1.051, reference_v) > 1
    assert xt.case_ratio(reference_v * 0.949, reference_v) > 1
    assert xt.case_ratio(reference_v * 1.049, reference_v) < 1
    # 20 mV alone would pass it
    assert reference_v * 0.051 > xt.FLOOR_V


@pytest.mark.parametrize("reduced, reference_v", [(float("nan"), 0.1), (0.1, None), (-0.01, 0.1)])
def test_a_glitch_that_is_not_a_number_fails_the_bound(reduced, reference_v):
    with pytest.raises(xt.CrosstalkError):
        xt.case_ratio(reduced, reference_v)


def _runs(glitches, network, kind="linear"):
    rows = []
    for (victim, direction, aggressors), glitch in glitches.items():
        rows.append({"row": "magic", "bus": "met2_over_met1_n3", "corner": "tt", "lines": 3, "kind": kind,
                     "network": network, "distance": 2 if network == "reduced" else None, "victim": victim,
                     "direction": direction, "aggressors": aggressors, "switching": len(aggressors),
                     "glitch": glitch, "stop": 1e-9, "step": 1e-12})
    return pd.DataFrame(rows)


def test_a_row_fails_on_one_case_just_past_20_mv_in_either_order():
    references_ = {(1, "rise", "0"): 0.100, (1, "rise", "2"): 0.100, (1, "rise", "02"): 0.300}
    reduced = {(1, "rise", "0"): 0.100, (1, "rise", "2"): 0.1201, (1, "rise", "02"): 0.300}
    for order in (slice(None), slice(None, None, -1)):
        frame = xt.compare(_runs(reduced, "reduced").iloc[order], _runs(references_, "reference").iloc[order])
        top = xt.worst(frame)
        assert top["ratio"] > xt.LIMIT
        assert top["aggressors"] == "2"


def test_a_row_fails_on_one_case_just_past_5_percent_of_a_glitch_above_400_mv():
    references_ = {(1, "fall", "0"): 0.450, (1, "fall", "2"): 0.450, (1, "fall", "02"): 0.800}
    reduced = {(1, "fall", "0"): 0.450, (1, "fall", "2"): 0.450, (1, "fall", "02"): 0.800 * 1.0505}
    frame = xt.compare(_runs(reduced, "reduced"), _runs(references_, "reference"))
    top = xt.worst(frame)
    assert top["ratio"] > xt.LIMIT and top["aggressors"] == "02"
    # within both bounds the row passes
    reduced[(1, "fall", "02")] = 0.800 * 1.0495
    assert xt.worst(xt.compare(_runs(reduced, "reduced"), _runs(references_, "reference")))["ratio"] < xt.LIMIT


def test_a_reduced_case_without_its_reference_fails():
    references_ = {(1, "rise", "0"): 0.1}
    reduced = {(1, "rise", "0"): 0.1, (1, "rise", "2"): 0.1}
    with pytest.raises(xt.CrosstalkError, match="no reference"):
        xt.compare(_runs(reduced, "reduced"), _runs(references_, "reference"))


def test_a_reference_listed_twice_fails():
    references_ = pd.concat([_runs({(1, "rise", "0"): 0.1}, "reference")] * 2)
    with pytest.raises(xt.CrosstalkError, match="twice"):
        xt.compare(_runs({(1, "rise", "0"): 0.1}, "reduced"), references_)


# ---------------------------------------------------------------------------
# Worst victim and combination
# ---------------------------------------------------------------------------

def _glitches(values):
    return pd.DataFrame([{"victim": v, "direction": d, "aggressors": a, "glitch": g}
                         for (v, d, a), g in values.items()])


def test_the_worst_pick_is_the_largest_glitch_in_both_orders():
    values = {(0, "rise", "1"): 0.30, (0, "rise", "2"): 0.05, (0, "rise", "12"): 0.33,
              (1, "rise", "0"): 0.25, (1, "rise", "2"): 0.26, (1, "rise", "02"): 0.52,
              (1, "fall", "0"): 0.21, (1, "fall", "2"): 0.22, (1, "fall", "02"): 0.41}
    frame = _glitches(values)
    for ordered in (frame, frame.iloc[::-1]):
        found = xt.pick(ordered, 3)
        assert (found.victim, found.direction, found.aggressors) == (1, "rise", "02")
        assert found.glitch == 0.52 and found.all_is_worst


def test_the_pick_says_when_every_aggressor_together_is_not_the_worst():
    values = {(0, "fall", "1"): 0.61, (0, "fall", "2"): 0.02, (0, "fall", "12"): 0.60}
    frame = _glitches(values)
    for ordered in (frame, frame.iloc[::-1]):
        found = xt.pick(ordered, 3)
        assert found.aggressors == "1" and not found.all_is_worst
        assert found.all_glitch == 0.60


def test_the_pick_needs_the_every_aggressor_case():
    with pytest.raises(xt.CrosstalkError, match="every other line"):
        xt.pick(_glitches({(0, "rise", "1"): 0.3, (0, "rise", "2"): 0.1}), 3)


def test_the_replayed_cases_are_every_victims_all_aggressor_case_and_each_directions_worst():
    values = {(1, "rise", "0"): 0.30, (1, "rise", "2"): 0.05, (1, "rise", "02"): 0.20,
              (1, "fall", "0"): 0.10, (1, "fall", "2"): 0.10, (1, "fall", "02"): 0.40}
    chosen = xt.replayed(_glitches(values), 3, (1,))
    assert chosen == [xt.Case(1, "rise", (0, 2)), xt.Case(1, "fall", (0, 2)), xt.Case(1, "rise", (0,))]


def test_the_smallest_distance_is_the_first_from_which_every_larger_one_passes():
    frame = pd.DataFrame({"distance": [3, 1, 2, 4], "worst_ratio": [0.5, 3.0, 0.9, 0.4]})
    assert xt.smallest_distance(frame) == 2
    frame = pd.DataFrame({"distance": [1, 2, 3], "worst_ratio": [0.5, 1.2, 0.4]})
    assert xt.smallest_distance(frame) == 3
    with pytest.raises(xt.CrosstalkError, match="no distance"):
        xt.smallest_distance(pd.DataFrame({"distance": [1, 2], "worst_ratio": [1.5, 1.01]}))


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

CASES_TWO = [xt.Case(1, "rise", (0,)), xt.Case(1, "fall", (0, 2))]
LOG = """c0_high = 0.3
c0_low = -0.001
c0_end = 0.01
c1_high = 1.8
c1_low = 1.2
c1_end = 1.79
"""


def test_a_log_gives_each_cases_excursion_from_its_held_rail():
    glitches = xt.parse(LOG, CASES_TWO, 1.8, "log")
    assert glitches == pytest.approx([0.3, 0.6])


@pytest.mark.parametrize("broken, match", [
    (LOG.replace("c1_low = 1.2", "c1_low = abc"), "not a number"),
    (LOG.replace("c1_low = 1.2", "c1_low = "), "unset"),
    (LOG.replace("c0_end = 0.01\n", ""), "unset"),
    (LOG.replace("c0_high = 0.3", "c0_high = nan"), "nan"),
    (LOG + "Error: no such vector far1\n", "reported"),
    (LOG + "c0_high = 0.3\n", "twice"),
    (LOG.replace("c0_end = 0.01", "c0_end = 0.2"), "too soon"),
])
def test_a_garbled_or_unset_measurement_fails(broken, match):
    with pytest.raises(xt.CrosstalkError, match=match):
        xt.parse(broken, CASES_TWO, 1.8, "log")


def test_a_missing_reference_table_fails(tmp_path):
    with pytest.raises(xt.CrosstalkError, match="missing"):
        xt.read_table(tmp_path, xt.REFERENCES, xt.REFERENCE_COLUMNS)
    (tmp_path / xt.CROSSTALK).mkdir()
    (tmp_path / xt.CROSSTALK / xt.REFERENCES).write_text("row,bus\nmagic,x\n")
    with pytest.raises(xt.CrosstalkError, match="no column"):
        xt.read_table(tmp_path, xt.REFERENCES, xt.REFERENCE_COLUMNS)


# ---------------------------------------------------------------------------
# Second simulation: a floating victim and ideal steps, by hand
# ---------------------------------------------------------------------------

def _floating_glitch(tmp_path, direction, supply=1.8):
    """Three lumped lines, the middle one held through 1 Mohm, both outer ones stepped
    through 1 ohm; c_ground of the victim equal to each coupling."""
    coupling = 100.0
    values = reference.BusValues("hand", 1.0, [1.0] * 3, [50.0, coupling, 50.0],
                                 {(0, 1): coupling, (1, 2): coupling, (0, 2): 0.0})
    ideal = xt.LinearDriver(1.0, 1e-12)
    holder = xt.LinearDriver(1e6, 1e-12)
    drivers = xt.Drivers(supply, {"rise": [ideal] * 3, "fall": [ideal] * 3},
                         {"low": [holder] * 3, "high": [holder] * 3}, 0.0, "by hand")
    case = xt.Case(1, direction, (0, 2))
    # the victim decays through 1 Mohm x 300 fF = 300 ns; the window takes five of them
    window = xt.Window(1.5e-6, 1.5e-6 / xt.LINEAR_STEPS)
    job = xt.write_deck(tmp_path / direction, reference.netlist(values, 1), 3, [case], drivers, window, "hand",
                        start=START)
    jobs.run_one(job)
    return xt.parse((Path(job.folder) / job.log).read_text(), [case], supply, "hand")[0]


@pytest.mark.parametrize("direction", xt.DIRECTIONS)
def test_the_glitch_of_a_floating_victim_is_the_charge_share_by_hand(tmp_path, direction):
    supply = 1.8
    # both neighbours couple to the victim: 2 Cc / (2 Cc + Cg), here 2/3 of the supply
    by_hand = supply * 2 * 100.0 / (2 * 100.0 + 100.0)
    glitch = _floating_glitch(tmp_path, direction, supply)
    assert glitch == pytest.approx(by_hand, rel=0.01)
    # a coupling counted once gives half the supply, a swapped rail a third of it
    assert abs(glitch - supply / 2) > 0.1 and abs(glitch - supply / 3) > 0.1


# ---------------------------------------------------------------------------
# Linear drivers from the Liberty
# ---------------------------------------------------------------------------

def test_the_linear_driver_is_the_transition_slope_over_ln_4():
    text = LIBERTY.read_text()
    low = xt.linear_driver(text, "sky130_fd_sc_hd__inv_1", "A", "fall", 0.05, LIBERTY)
    high = xt.linear_driver(text, "sky130_fd_sc_hd__inv_1", "A", "rise", 0.05, LIBERTY)
    assert 500 < low.r_ohm < high.r_ohm < 20000
    assert 0 < low.ramp_s < 1e-10 and 0 < high.ramp_s < 1e-10


def test_a_cell_missing_from_the_liberty_or_a_slew_off_its_table_fails():
    text = LIBERTY.read_text()
    with pytest.raises(Exception, match="no cell"):
        xt.linear_driver(text, "sky130_fd_sc_hd__buf_8", "A", "rise", 0.05, LIBERTY)
    with pytest.raises(xt.CrosstalkError, match="outside"):
        xt.linear_driver(text, "sky130_fd_sc_hd__inv_1", "A", "rise", 0.05, LIBERTY, slew_ns=50.0)
    with pytest.raises(xt.CrosstalkError, match="no rise_power table|no nothing_transition"):
        xt.linear_driver(text, "sky130_fd_sc_hd__inv_1", "A", "nothing", 0.05, LIBERTY)


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_the_linear_drivers_transition_matches_the_cells_own_run_at_one_load(sky130, tmp_path, edge):
    """inv_1 of the committed tt Liberty: its cell in ngspice and its linear driver, each
    into 50 fF. A resistance off by 2 moves the linear transition by far more than 15%."""
    load_pf = 0.05
    text = LIBERTY.read_text()
    driver = xt.linear_driver(text, "sky130_fd_sc_hd__inv_1", "A", edge, load_pf, LIBERTY)
    conditions = characterise.conditions(sky130, "tt")
    header = characterise.write_header(sky130, conditions, tmp_path / "models.spice")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(sky130.cell_subckt("sky130_fd_sc_hd__inv_1"))
    vdd = conditions.vdd
    in_ramp = xt.INPUT_SLEW_NS * 1e-9 * conditions.ramp_per_slew
    rising = edge == "rise"
    ports = re.search(r"^\.subckt sky130_fd_sc_hd__inv_1 (.*)$", netlist.read_text(), re.M | re.I).group(1).split()
    nodes = {"A": "in", "Y": "out", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
    deck = Template((CASES / "linear_driver.sp").read_text()).substitute(
        cell="sky130_fd_sc_hd__inv_1", edge=edge, load=f"{load_pf}p", header=header, netlist=netlist,
        temp=conditions.temp, vdd=vdd, in_start=vdd if rising else 0, in_end=0 if rising else vdd,
        in_end_time=100e-12 + in_ramp, ports=" ".join(nodes[port] for port in ports),
        out_start=0 if rising else vdd, out_end=vdd if rising else 0, lin_end_time=100e-12 + driver.ramp_s,
        r_ohm=driver.r_ohm, stop=3e-9, **{"from": (0.2 if rising else 0.8) * vdd, "to": (0.8 if rising else 0.2) * vdd})
    (tmp_path / "deck.sp").write_text(deck)
    jobs.run_one(jobs.ngspice_job(tmp_path, "deck.sp", "deck.log", conditions.spice_start))
    found = printed((tmp_path / "deck.log").read_text(), re.compile(r"^(\w+_transition) = (\S+)", re.M), "deck")
    cell, linear = float(found["cell_transition"]), float(found["linear_transition"])
    assert math.isfinite(cell) and cell > 0
    assert linear == pytest.approx(cell, rel=0.15)
    # the same load through twice the resistance is plainly apart
    assert abs(linear * 2 - cell) > 0.5 * cell


def test_every_run_takes_the_start_up_file_of_its_own_folder(tmp_path):
    """The references of make run and a sign-off bench's reruns must read the cells in
    one ngspice mode, whatever start-up file the caller's environment names."""
    values = reference.BusValues("hand", 1.0, [1.0] * 3, [50.0] * 3, {(0, 1): 10.0, (1, 2): 10.0})
    one = xt.LinearDriver(100.0, 1e-11)
    drivers = xt.Drivers(1.8, {"rise": [one] * 3, "fall": [one] * 3}, {"low": [one] * 3, "high": [one] * 3},
                         0.0, "by hand")
    job = xt.write_deck(tmp_path / "run", reference.netlist(values, 1), 3, [xt.Case(1, "rise", (0,))], drivers,
                        xt.Window(1e-9, 1e-12), "start-up", start=START)
    assert job.command[:2] == ["env", f"SPICE_USERINIT_DIR={(tmp_path / 'run').resolve()}"]
    assert (tmp_path / "run" / ".spiceinit").read_text() == START


# ---------------------------------------------------------------------------
# The driver rule's interpolation, off the grid
# ---------------------------------------------------------------------------

SLEWS = (0.01, 0.1, 1.0)
LOADS = (0.001, 0.01, 0.1)
# t = a + b s + c C + d s C, ns: linear in each axis, so the rule's answer is exact, and the
# four corners of every grid cell differ
TABLES = {"rise_transition": (0.02, 0.3, 4.0, 2.0), "fall_transition": (0.03, 0.2, 1.5, 1.0)}


def _transition(name, slew, load):
    a, b, c, d = TABLES[name]
    return a + b * slew + c * load + d * slew * load


def _liberty():
    def table(name):
        rows = ", ".join('"' + ", ".join(f"{_transition(name, s, c):.12g}" for c in LOADS) + '"' for s in SLEWS)
        return (f'{name} ("t3x3") {{ index_1("{", ".join(map(str, SLEWS))}"); '
                f'index_2("{", ".join(map(str, LOADS))}"); values({rows}); }}')
    return ('library (x) {\n lu_table_template ("t3x3") { variable_1 : input_net_transition; '
            'variable_2 : total_output_net_capacitance; }\n'
            ' cell ("cellx") {\n  pin ("A") { direction : input; capacitance : 0.002; }\n'
            '  pin ("Y") { direction : output; function : "(!A)";\n'
            '   timing () { related_pin : "A"; timing_sense : negative_unate;\n'
            f'    {table("rise_transition")}\n    {table("fall_transition")}\n   }}\n  }}\n }}\n}}\n')


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("slew, load", [(0.05, 0.005), (0.5, 0.05), (0.05, 0.05), (0.5, 0.005), (0.3, 0.5),
                                        (0.02, 0.0005)])
def test_the_driver_rule_is_exact_off_the_grid_in_both_axes_and_the_last_interval(edge, slew, load):
    """Between rows along the slew, between loads (the last interval past the table),
    the slope over the load gives c + d s and the zero-load value a + b s."""
    a, b, c, d = TABLES[f"{edge}_transition"]
    found = xt.linear_driver(_liberty(), "cellx", "A", edge, load, "synthetic", slew_ns=slew)
    assert found.r_ohm == pytest.approx(1e3 * (c + d * slew) / math.log(4.0), rel=1e-9)
    assert found.ramp_s == pytest.approx(1e-9 * (a + b * slew) / 0.6, rel=1e-9)


def test_the_driver_rule_reads_the_edges_own_table():
    rise = xt.linear_driver(_liberty(), "cellx", "A", "rise", 0.005, "synthetic", slew_ns=0.05)
    fall = xt.linear_driver(_liberty(), "cellx", "A", "fall", 0.005, "synthetic", slew_ns=0.05)
    assert rise.r_ohm == pytest.approx(1e3 * (4.0 + 2.0 * 0.05) / math.log(4.0))
    assert fall.r_ohm == pytest.approx(1e3 * (1.5 + 1.0 * 0.05) / math.log(4.0))
    assert xt.pin_capacitance(_liberty(), "cellx", "A", "synthetic") == 0.002


def test_a_table_whose_axes_are_load_then_slew_fails():
    text = _liberty().replace("variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;",
                              "variable_1 : total_output_net_capacitance; variable_2 : input_net_transition;")
    with pytest.raises(xt.CrosstalkError, match="not input slew then load"):
        xt.linear_driver(text, "cellx", "A", "rise", 0.005, "synthetic", slew_ns=0.05)


def _references(rows):
    return pd.DataFrame([{"bus": "b_n3", "corner": "tt", "victim": 1, "direction": d, "aggressors": a, "kind": k,
                          "glitch": g} for k, d, a, g in rows])


def test_the_linear_gap_is_the_largest_in_both_orders():
    frame = _references([("linear", "rise", "02", 0.50), ("cells", "rise", "02", 0.52),
                         ("linear", "fall", "02", 0.60), ("cells", "fall", "02", 0.55),
                         ("linear", "rise", "0", 0.30)])
    for ordered in (frame, frame.iloc[::-1]):
        top = xt.linear_gap(ordered)
        assert top["direction"] == "fall"
        assert top["gap_pct"] == pytest.approx(100.0 * (0.55 - 0.60) / 0.55)


def test_a_cell_case_without_its_linear_run_fails():
    frame = _references([("linear", "rise", "02", 0.50), ("cells", "fall", "02", 0.55)])
    with pytest.raises(xt.CrosstalkError, match="no linear run"):
        xt.linear_gap(frame)


def test_the_sweep_keeps_each_distances_worst_in_both_orders():
    rows = []
    for distance, ratios in ((1, (3.0, 0.2)), (2, (0.4, 0.9))):
        for aggressors, ratio in zip(("0", "2"), ratios):
            rows.append({"bus": "b_n3", "corner": "tt", "distance": distance, "ratio": ratio, "kind": "linear",
                         "victim": 1, "direction": "rise", "aggressors": aggressors, "reduced": 0.1,
                         "reference": 0.1})
    frame = pd.DataFrame(rows)
    for ordered in (frame, frame.iloc[::-1]):
        found = xt.sweep(ordered).sort_values("distance")
        assert list(found["worst_ratio"]) == [3.0, 0.9]
        assert list(found["aggressors"]) == ["0", "2"]
        assert xt.smallest_distance(found) == 2


def test_the_cell_replays_need_the_stage_timings_indented_cells(sky130, tmp_path, monkeypatch):
    monkeypatch.setattr(xt.stage_module, "read_library", lambda kit, build, corner: None)
    with pytest.raises(xt.CrosstalkError, match="cells_indented.spice: missing"):
        xt.cells_of(sky130, tmp_path, "tt")
