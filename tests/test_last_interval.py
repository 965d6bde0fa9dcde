# ---------------------------------------------------------------------------
# test_last_interval.py: the last-interval bench of the written tables
# ---------------------------------------------------------------------------

import pandas as pd
import pytest

from enfringe.cells import between, characterise, flow
from enfringe.cells import model as model_module
from enfringe.cells import last_interval as li
from enfringe.cells.characterise import Point
from enfringe.cells.model import CellModel, Pin, PowerGroup, Table, TimingGroup

INVERTER = "sky130_fd_sc_hd__inv_1"


def test_points_are_the_last_two_slews_and_their_midpoint_at_every_load_and_midpoint():
    found = li.points([0.1, 0.5, 1.5], [0.001, 0.01, 0.1])
    assert sorted({point.slew for point in found}) == [0.5, 1.0, 1.5]
    assert sorted({point.load for point in found}) == pytest.approx([0.001, 0.0055, 0.01, 0.055, 0.1])
    assert len(found) == 15


@pytest.mark.parametrize("index_1, index_2", [([1.5], [0.001, 0.1]), ([0.1, 1.5], [0.1])])
def test_a_grid_without_a_last_interval_fails(index_1, index_2):
    with pytest.raises(li.LastIntervalError, match="has no"):
        li.points(index_1, index_2)


def flat(index_1, index_2, value=0.1):
    return Table(list(index_1), list(index_2), [[value] * len(index_2) for _ in index_1])


def inverter_model(index_1, index_2, other_2=None):
    tables = {name: flat(index_1, index_2) for name in ("cell_rise", "cell_fall", "rise_transition")}
    tables["fall_transition"] = flat(index_1, other_2 or index_2)
    return CellModel(INVERTER, "tt", 1.0, [Pin("A", "input", 0.002, 0.002), Pin("Y", "output", "!A")],
                     [TimingGroup("A", "negative_unate", "", tables)], [], [])


def test_grid_is_the_one_of_every_table():
    assert li.grid_of(inverter_model([0.1, 1.5], [0.001, 0.1]), "A") == ([0.1, 1.5], [0.001, 0.1])


def test_tables_on_different_grids_fail():
    with pytest.raises(li.LastIntervalError, match="2 different grids"):
        li.grid_of(inverter_model([0.1, 1.5], [0.001, 0.1], [0.001, 0.2]), "A")


def errors_frame(ratios):
    return pd.DataFrame([{"corner": "tt", "cell": INVERTER, "pin": "A", "when": "", "table": "cell_rise",
                          "slew": 1.5, "load": load, "own": 0.1, "direct": 0.1, "ratio": ratio}
                         for load, ratio in zip((0.001, 0.01), ratios)])


@pytest.mark.parametrize("ratios, load", [((0.4, 1.2), "0.01 pF"), ((1.2, 0.4), "0.001 pF")])
def test_summary_takes_the_worst_in_both_orders(ratios, load):
    lines = li.summary(errors_frame(ratios), {("ss", "nokit_cell"): "left out"}, ("tt", "ss"))
    assert "worst_ratio = 1.2" in lines
    assert load in lines[3]
    assert lines[-1] == "* left out: nokit_cell at ss, by its open-items row"


@pytest.mark.parametrize("ratios", [(), (0.4, float("nan"))])
def test_summary_of_nothing_or_of_a_missing_ratio_fails(ratios):
    with pytest.raises(li.LastIntervalError, match="no comparison"):
        li.summary(errors_frame(ratios) if ratios else pd.DataFrame(columns=["ratio"]), {}, ("tt",))


@pytest.fixture(scope="module")
def inverter(sky130, tmp_path_factory):
    folder = tmp_path_factory.mktemp("last_interval")
    conditions = characterise.conditions(sky130, "tt")
    header = characterise.write_header(sky130, conditions, folder / "models.spice")
    (cell, _), = flow.load_cells(sky130, "tt", [INVERTER])
    netlist = folder / "cells.spice"
    netlist.write_text(sky130.cell_subckt(INVERTER))
    statics = characterise.run_states(cell, conditions, header, netlist, folder / "states")
    return folder, cell, conditions, header, netlist, statics


def test_bench_runs_in_the_kits_mode_and_agrees_with_the_characterisations_step(inverter):
    """inv_1 at tt under a 2.5 ns ramp into 0.5 fF, where the delay is a few picoseconds:
    the bench's step and the characterisation's give the same delays within 0.1 ps."""
    folder, cell, conditions, header, netlist, statics = inverter
    arc = cell.arcs()[0]
    model = inverter_model([0.1, 1.5], [0.0005, 0.0015])
    rows = li.run_arc(cell, arc, conditions, header, netlist, folder / "bench", model, statics, 1.5)
    assert [row["load"] for row in rows] == pytest.approx([0.0005, 0.001, 0.0015])
    assert "set ngbehavior=hsa" in (folder / "bench" / "run02" / ".spiceinit").read_text()
    runner = characterise.ArcRunner(cell, arc, conditions, header, netlist, folder / "own", 0.0015,
                                    characterise.leakage_currents(statics))
    own = runner.measure([Point(1.5, 0.0005)])[Point(1.5, 0.0005)]["always"]
    assert abs(own.delay_fall) < 0.1, "the point must be one where the delay is a small remainder"
    assert rows[0]["delay_fall"] == pytest.approx(own.delay_fall, abs=1e-4)
    assert rows[0]["delay_rise"] == pytest.approx(own.delay_rise, abs=1e-4)


def test_a_failed_run_fails_the_bench(inverter, tmp_path):
    folder, cell, conditions, header, _, statics = inverter
    broken = tmp_path / "cells.spice"
    broken.write_text("* no subcircuit\n")
    with pytest.raises(Exception, match="exited|no result|no value"):
        li.run_arc(cell, cell.arcs()[0], conditions, header, broken, tmp_path / "bench",
                   inverter_model([0.1, 1.5], [0.0005, 0.0015]), statics, 1.5)


def test_a_written_cell_without_direct_runs_fails(sky130, tmp_path):
    model = inverter_model([0.1, 1.5], [0.0005, 0.0015])
    model.power = [PowerGroup("A", "", {name: flat([0.1, 1.5], [0.0005, 0.0015]) for name in ("rise_power", "fall_power")})]
    model.leakage = [("A", 1.0), ("!A", 2.0)]
    model_module.write(model, tmp_path / "cells" / "tt" / f"{INVERTER}.json")
    runs = pd.DataFrame(columns=["corner", "cell", "pin", "slew", "load", "state"])
    with pytest.raises(between.BetweenError, match="no direct runs from A"):
        between.errors(sky130, tmp_path, {}, ("tt",), runs)
