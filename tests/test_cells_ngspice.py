# ---------------------------------------------------------------------------
# test_cells_ngspice.py: characterised figures against second decks
# ---------------------------------------------------------------------------

import dataclasses
import types
from pathlib import Path
from string import Template

import pandas as pd
import pytest

from enfringe import jobs
from enfringe.cells import characterise, final_grid, flow
from enfringe.cells import model as model_module
from enfringe.cells.characterise import Point

CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt"


# ---------------------------------------------------------------------------
# Shared characterisation
# ---------------------------------------------------------------------------

class Setup:
    def __init__(self, kit, folder, name):
        self.kit = kit
        self.folder = folder
        self.conditions = characterise.conditions(kit, CORNER)
        self.header = characterise.write_header(kit, self.conditions, folder / "models.spice")
        self.cell, _ = flow.load_cells(kit, CORNER, [name])[0]
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(kit.cell_subckt(name))
        self.statics = characterise.run_states(self.cell, self.conditions, self.header, self.netlist,
                                               folder / "states")

    def arc(self, pin, index):
        arc = [arc for arc in self.cell.arcs() if arc.pin == pin][0]
        return flow.characterise_arc(self.cell, arc, self.conditions, self.header, self.netlist,
                                     self.folder / pin, index, self.statics)

    def edge(self, pin, edge, slew, load, side=(), stop=3e-9):
        """One input edge in the second deck: delay, transition, supply and input charge."""
        vdd = self.conditions.vdd
        ramp = slew * 1e-9 * self.conditions.ramp_per_slew
        start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        function_after = self.cell.function({**dict(side), pin: int(edge == "rise")})
        output_edge = "rise" if function_after else "fall"
        low, high = self.conditions.slew_lower * vdd, self.conditions.slew_upper * vdd
        folder = self.folder / f"edge_{pin}_{edge}_{slew}_{load}"
        folder.mkdir(exist_ok=True)
        ports = " ".join({"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}.get(port, port)
                         for port in self.cell.ports)
        text = Template((CASES / "single_edge.sp").read_text()).substitute(
            cell=self.cell.name, pin=pin, edge=edge, header=self.header, netlist=self.netlist,
            temp=self.conditions.temp, vdd=vdd, start_level=start, end_level=end, ramp_end=100e-12 + ramp,
            side_sources="\n".join(f"vside_{name} {name} 0 {level * vdd}" for name, level in side),
            ports=ports, output=self.cell.output, load=load * 1e-12, stop=stop, middle=vdd / 2,
            output_edge=output_edge, slew_from=low if output_edge == "rise" else high,
            slew_to=high if output_edge == "rise" else low)
        (folder / "edge.sp").write_text(text)
        jobs.run_one(jobs.ngspice_job(folder, "edge.sp", "edge.log", self.conditions.spice_start))
        names = ("delay", "transition", "supply", "input", "settled")
        values = characterise.parse_blocks("point 0\n" + (folder / "edge.log").read_text(), "point", names,
                                           folder / "edge.log")[0]
        assert abs(values["settled"] - (vdd if output_edge == "rise" else 0.0)) < 1e-3 * vdd
        leakage = self.leakage({**dict(side), pin: int(edge == "rise")})
        energy = -vdd * values["supply"] - vdd * leakage * stop
        if output_edge == "rise":
            energy -= load * 1e-12 * vdd * vdd
        return {"delay": values["delay"] * 1e9, "transition": values["transition"] * 1e9,
                "energy": energy * 1e12, "charge": abs(values["input"]) * 1e12 / vdd, "output_edge": output_edge}

    def leakage(self, levels):
        return characterise.leakage_currents(self.statics)[tuple(sorted(levels.items()))]


@pytest.fixture(scope="module")
def inverter(sky130, tmp_path_factory):
    setup = Setup(sky130, tmp_path_factory.mktemp("inv_1"), "sky130_fd_sc_hd__inv_1")
    result = setup.arc("A", ([0.02, 0.6], [0.002, 0.05]))
    model = flow.cell_model(setup.cell, CORNER, {"A": result}, setup.statics)
    return setup, result, model


def table_value(model, name, slew, load, when=""):
    group = [g for g in model.timing + model.power if g.when == when and name in g.tables][0]
    table = group.tables[name]
    return table.values[table.index_1.index(slew)][table.index_2.index(load)]


def close(value, reference, share, floor):
    return abs(value - reference) <= max(share * abs(reference), floor)


# ---------------------------------------------------------------------------
# Refined grid point against a direct run
# ---------------------------------------------------------------------------

def test_refined_point_against_a_second_deck(inverter):
    setup, result, model = inverter
    added = [s for s in result.refinement.index_1 if s not in (0.02, 0.6)]
    assert added, "the wide grid must gain a slew value"
    slew, load = added[0], 0.05
    edge = setup.edge("A", "rise", slew, load)
    assert edge["output_edge"] == "fall"
    assert close(table_value(model, "cell_fall", slew, load), edge["delay"], 0.01, 0.001)
    assert close(table_value(model, "fall_transition", slew, load), edge["transition"], 0.01, 0.001)


# ---------------------------------------------------------------------------
# Energy, capacitance and leakage definitions
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("input_edge, table", [("rise", "fall_power"), ("fall", "rise_power")])
def test_internal_energy_of_each_edge(inverter, input_edge, table):
    setup, _, model = inverter
    edge = setup.edge("A", input_edge, 0.6, 0.05)
    own = table_value(model, table, 0.6, 0.05)
    # a swapped edge or a load energy counted twice moves the value by far more than this
    assert close(own, edge["energy"], 0.03, 0.0002), (own, edge["energy"])


def test_input_capacitance_is_charge_over_swing(inverter):
    setup, _, model = inverter
    pin = model.pin("A")
    rise = setup.edge("A", "rise", 0.6, 0.05)["charge"]
    fall = setup.edge("A", "fall", 0.6, 0.05)["charge"]
    assert close(pin.rise_capacitance, rise, 0.02, 1e-5)
    assert close(pin.fall_capacitance, fall, 0.02, 1e-5)


def lone_current(setup, model, width, gate, drain, bulk):
    folder = setup.folder / f"lone_{model}"
    folder.mkdir(exist_ok=True)
    text = Template((CASES / "lone_device.sp").read_text()).substitute(
        header=setup.header, temp=setup.conditions.temp, drain=drain, gate=gate, source=bulk, bulk=bulk,
        model=model, width=width)
    (folder / "lone.sp").write_text(text)
    jobs.run_one(jobs.ngspice_job(folder, "lone.sp", "lone.log", setup.conditions.spice_start))
    log = folder / "lone.log"
    return abs(characterise.parse_blocks("point 0\n" + log.read_text(), "point", ("current",), log)[0]["current"])


def test_leakage_states_follow_the_off_transistor(inverter):
    # A high: the pull-up is off with the full supply across it, and the reverse for A low
    setup, _, model = inverter
    vdd = setup.conditions.vdd
    leakage = dict(model.leakage)
    pull_up = lone_current(setup, "sky130_fd_pr__pfet_01v8_hvt", 1.0, vdd, 0.0, vdd) * vdd * 1e9
    pull_down = lone_current(setup, "sky130_fd_pr__nfet_01v8", 0.65, 0.0, vdd, 0.0) * vdd * 1e9
    assert leakage["A"] == pytest.approx(pull_up, rel=0.10)
    assert leakage["!A"] == pytest.approx(pull_down, rel=0.10)
    assert model.cell_leakage_power == pytest.approx((leakage["A"] + leakage["!A"]) / 2)


# ---------------------------------------------------------------------------
# Conditioned tables
# ---------------------------------------------------------------------------

def test_when_table_against_a_second_deck(sky130, tmp_path):
    setup = Setup(sky130, tmp_path, "sky130_fd_sc_hd__a21oi_2")
    result = setup.arc("B1", ([0.05, 0.06], [0.004, 0.005]))
    groups = flow.timing_groups(result)
    assert [group.when for group in groups] == ["", "!A1&!A2", "!A1&A2", "A1&!A2"]
    model = flow.cell_model(setup.cell, CORNER, {pin: result for pin in ("A1", "A2", "B1")}, setup.statics)

    # B1 falling lets Y rise through the pull-up stack that A2 alone leaves open
    edge = setup.edge("B1", "fall", 0.05, 0.004, side=(("A1", 0), ("A2", 1)))
    own = table_value(model, "cell_rise", 0.05, 0.004, when="!A1&A2")
    assert close(own, edge["delay"], 0.01, 0.001)

    # the unconditioned table is the slowest state at every point
    slowest = max(table_value(model, "cell_rise", 0.05, 0.004, when=when)
                  for when in ("!A1&!A2", "!A1&A2", "A1&!A2"))
    assert table_value(model, "cell_rise", 0.05, 0.004) == slowest


# ---------------------------------------------------------------------------
# Whole cell flow
# ---------------------------------------------------------------------------

INVERTER = "sky130_fd_sc_hd__inv_1"


@pytest.fixture(scope="module")
def whole_run(sky130, tmp_path_factory):
    """inv_1 at tt through the cell flow, refined whole, and its committed final grid."""
    build = tmp_path_factory.mktemp("whole")
    models = flow.run(sky130, build, corners=(CORNER,), names=(INVERTER,), workers=2)
    arcs, windows = build / "ci" / "cells_arcs.csv", build / "ci" / "cells_windows.csv.gz"
    final_grid.write(build, arcs, windows, (CORNER,))
    return build, models, final_grid.read(arcs, windows)


def test_cell_flow_leaves_its_files(sky130, whole_run):
    build, models, _ = whole_run
    folder = build / "cells" / CORNER

    assert (folder / "models.spice").is_file()
    assert (folder / "cells.spice").read_text() == sky130.cell_subckt(INVERTER)
    assert model_module.read(folder / f"{INVERTER}.json") == models[(CORNER, INVERTER)]
    grid = pd.read_csv(folder / "grid.csv")
    assert list(grid["cell"]) == [INVERTER] and list(grid["pin"]) == ["A"]
    assert list(grid["source"]) == ["refined"]
    centres = pd.read_csv(folder / "centres.csv")
    assert not centres.empty and set(centres["cell"]) == {INVERTER}


def test_committed_grid_writes_the_whole_run_byte_for_byte(sky130, whole_run, tmp_path):
    build, _, committed = whole_run
    flow.run(sky130, tmp_path, corners=(CORNER,), names=(INVERTER,), workers=2, final=committed)
    for name in (f"{INVERTER}.json", "centres.csv", "windows.csv"):
        assert (tmp_path / "cells" / CORNER / name).read_bytes() == (build / "cells" / CORNER / name).read_bytes()
    grid = pd.read_csv(tmp_path / "cells" / CORNER / "grid.csv")
    assert list(grid["source"]) == ["committed grid"]
    whole = pd.read_csv(build / "cells" / CORNER / "grid.csv")
    assert grid["points"].iloc[0] < whole["points"].iloc[0]


def test_changed_digest_refines_the_arc_whole(sky130, whole_run, tmp_path, monkeypatch):
    _, _, committed = whole_run
    stale = {key: dataclasses.replace(grid, digest="0" * 16) for key, grid in committed.items()}
    called = []

    def refined(*arguments):
        called.append(arguments[1].pin)
        raise RuntimeError("refinement reached")

    monkeypatch.setattr(flow, "characterise_arc", refined)
    with pytest.raises(flow.CellFlowError, match="refinement reached"):
        flow.run(sky130, tmp_path, corners=(CORNER,), names=(INVERTER,), workers=1, final=stale)
    assert called == ["A"]


def test_committed_cell_file_that_differs_fails(whole_run, tmp_path):
    build, _, committed = whole_run
    path = tmp_path / f"{INVERTER}.json"
    path.write_bytes((build / "cells" / CORNER / f"{INVERTER}.json").read_bytes() + b" ")
    result = types.SimpleNamespace(source="committed grid")
    with pytest.raises(flow.CellFlowError, match="differs from the file of the full run"):
        flow.check_committed(path, list(committed.values()), {"A": result})
