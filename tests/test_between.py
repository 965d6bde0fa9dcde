# ---------------------------------------------------------------------------
# test_between.py: written tables against runs at cell centres
# ---------------------------------------------------------------------------

import pandas as pd
import pytest

from enfringe.cells import between, flow
from enfringe.cells.cells import Cell, Function
from enfringe.cells.characterise import Measured, Point, Refinement
from enfringe.cells.model import CellModel, Pin, Table, TimingGroup


def b1_arc():
    cell = Cell("nokit_cell", ("A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A1", "A2", "B1"), "Y",
                Function("(!A1&!B1) | (!A2&!B1)"), 1.0)
    return {arc.pin: arc for arc in cell.arcs()}


def flat(value):
    return Table([0.1, 0.3], [0.01, 0.03], [[value, value], [value, value]])


def model_of(delay, when=""):
    tables = {"cell_rise": flat(delay), "cell_fall": flat(0.05), "rise_transition": flat(0.2),
              "fall_transition": flat(0.1)}
    return CellModel("nokit_cell", "tt", 1.0, [Pin("B1", "input", 0.002, 0.002), Pin("Y", "output", "x")],
                     [TimingGroup("B1", "negative_unate", when, tables)], [], [])


def centres(rise_delays, rise_slews=(0.2, 0.2, 0.2)):
    labels = ("!A1&!A2", "!A1&A2", "A1&!A2")
    return pd.DataFrame([{"corner": "tt", "cell": "nokit_cell", "pin": "B1", "slew": 0.2, "load": 0.02,
                          "state": label, "delay_rise": delay, "delay_fall": 0.05, "slew_rise": slew,
                          "slew_fall": 0.1} for label, delay, slew in zip(labels, rise_delays, rise_slews)])


def ratio(rows, table):
    return [row for row in rows if row["table"] == table][0]["ratio"]


@pytest.mark.parametrize("delays", [(0.30, 0.25, 0.20), (0.20, 0.25, 0.30)])
def test_unconditioned_table_against_the_slowest_state_in_both_orders(delays):
    rows = between.table_errors(model_of(0.30), b1_arc(), centres(delays))
    assert ratio(rows, "cell_rise") == pytest.approx(0.0)


def test_transition_is_the_slowest_delay_s():
    rows = between.table_errors(model_of(0.30), b1_arc(), centres((0.30, 0.25, 0.20), (0.2, 0.5, 0.5)))
    assert ratio(rows, "rise_transition") == pytest.approx(0.0)


def test_conditioned_table_against_its_own_state():
    rows = between.table_errors(model_of(0.25, "!A1&A2"), b1_arc(), centres((0.30, 0.25, 0.20)))
    assert ratio(rows, "cell_rise") == pytest.approx(0.0)


@pytest.mark.parametrize("table_delay, past", [(0.3151, True), (0.3149, False)])
def test_centre_just_past_the_bound(table_delay, past):
    # 5% of 0.30 ns is 15 ps
    rows = between.table_errors(model_of(table_delay), b1_arc(), centres((0.30, 0.25, 0.20)))
    assert (ratio(rows, "cell_rise") > 1.0) is past


def test_missing_state_run_fails():
    with pytest.raises(between.BetweenError, match="no run of state"):
        between.table_errors(model_of(0.30), b1_arc(), centres((0.30, 0.25, 0.20)).iloc[:2])


def test_missing_pin_runs_fail():
    with pytest.raises(between.BetweenError, match="no direct runs"):
        between.table_errors(model_of(0.30), b1_arc(), centres((0.30, 0.25, 0.20)).iloc[:0])


@pytest.mark.parametrize("text", ["", "corner,cell\ntt,x\n",
                                  "corner,cell,pin,slew,load,state,delay_rise,delay_fall,slew_rise,slew_fall\n"
                                  "tt,x,B1,0.2,0.02,s,0.3x,0.05,0.2,0.1\n"])
def test_garbled_centre_file_fails(tmp_path, text):
    path = tmp_path / "centres.csv"
    path.write_text(text)
    with pytest.raises(between.BetweenError):
        between.read_centres(path)


def test_missing_centre_file_fails(tmp_path):
    with pytest.raises(between.BetweenError, match="no centre runs"):
        between.read_centres(tmp_path / "centres.csv")


# ---------------------------------------------------------------------------
# Conditioned energy
# ---------------------------------------------------------------------------

def energy_result(energies):
    arc = b1_arc()["B1"]
    by_state = {state.label: Measured(0.3, 0.05, 0.2, 0.1, energy, 0.001, 0.002, 0.002)
                for state, energy in zip(arc.states, energies)}
    grid = {Point(s, c): by_state for s in (0.1, 0.3) for c in (0.01, 0.03)}
    return flow.ArcResult(arc, Refinement([0.1, 0.3], [0.01, 0.03]), grid, ([0.1, 0.3], [0.01, 0.03]), 1, 1)


@pytest.mark.parametrize("energies, groups", [((0.010, 0.010, 0.0125), 4), ((0.010, 0.010, 0.0115), 1)])
def test_energy_groups_per_state_only_where_states_lie_apart(energies, groups):
    # the mean of 10, 10 and 12.5 fJ is 10.83 fJ, from which 12.5 lies 15%; 11.5 lies 5%
    result = flow.power_groups(energy_result(energies))
    assert len(result) == groups
    assert result[0].when == "" and result[0].tables["rise_power"].values[0][0] == pytest.approx(
        sum(energies) / 3)
