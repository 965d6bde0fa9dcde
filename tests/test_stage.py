# ---------------------------------------------------------------------------
# test_stage.py: stage lengths, OpenSTA reports, decks and replays
# ---------------------------------------------------------------------------

import json
import re
import shutil
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from enfringe import jobs, samples
from enfringe.cells import characterise
from enfringe.cells.cells import SideState
from enfringe.prove import reference, stage
from enfringe.prove import stage_replay as replay
from enfringe.prove import stage_sta as sta
from enfringe.write.ladder import Ladder

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "sky130_fd_sc_hd__inv_1__tt.lib"
HAND = ROOT / "tests" / "cases" / "stage_inv_1_hand.sp"
INVERTER = "sky130_fd_sc_hd__inv_1"
START = "kit.spiceinit"        # the kit's ngspice start-up file, kept in the stage folder

# the hand deck's line: 893 ohm, 150 fF ground and 25 fF to each neighbour
LINE_OHM = 893.0
GROUND_FF = 150.0
COUPLING_FF = 25.0


@pytest.fixture(autouse=True)
def tools_on_path():
    for tool in ("sta", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so no stage can be timed")


# ---------------------------------------------------------------------------
# Length rule
# ---------------------------------------------------------------------------

def search(slew, limit=1.5, grid=stage.GRID):
    found = stage.LengthSearch("synthetic", limit, grid)
    for _ in range(64):
        wanted = found.wanted()
        if not wanted:
            return found.longest
        for length in wanted:
            found.give(length, slew(length))
    raise AssertionError("the search did not end")


def curve(at, value):
    """A rising quadratic slew through `value` at `at` um."""
    return lambda length: value * (length / at) ** 2


def test_limit_just_inside_keeps_the_length():
    assert search(curve(1230.0, 1.5 - 1e-9)) == 1230.0


def test_limit_just_past_drops_to_the_step_below():
    assert search(curve(1230.0, 1.5 + 1e-9)) == 1220.0


def test_limit_at_a_grid_length():
    assert search(curve(640.0, 1.5)) == 640.0


def test_first_grid_length_past_the_limit_fails():
    with pytest.raises(stage.StageError, match="past the 1.5 ns limit already"):
        search(lambda length: 2.0)


def test_last_grid_length_within_the_limit_fails():
    with pytest.raises(stage.StageError, match="grid is too short"):
        search(lambda length: 1.0)


def test_slew_that_falls_with_length_fails():
    with pytest.raises(stage.StageError, match="does not rise"):
        search(lambda length: {640.0: 1.0, 1280.0: 0.9}.get(length, length / 1000.0))


def test_missing_slew_fails():
    found = stage.LengthSearch("synthetic", 1.5)
    with pytest.raises(stage.StageError, match="not a positive number"):
        found.give(20.0, float("nan"))


def test_grid_off_the_resolution_fails():
    with pytest.raises(stage.StageError, match="multiples"):
        stage.LengthSearch("synthetic", 1.5, grid=(20.0, 45.0))


# ---------------------------------------------------------------------------
# Worst pick
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("errors", [(5.0, -7.0, 6.5), (-7.0, 6.5, 5.0)])
def test_worst_is_the_largest_size_in_either_order(errors):
    frame = pd.DataFrame({"error_pct": errors})
    assert stage.worst(frame)["error_pct"] == -7.0


def test_worst_of_nothing_fails():
    with pytest.raises(stage.StageError, match="no stage result"):
        stage.worst(pd.DataFrame({"error_pct": []}))


def test_worst_with_a_missing_error_fails():
    with pytest.raises(stage.StageError, match="not a number"):
        stage.worst(pd.DataFrame({"error_pct": [1.0, float("nan")]}))


def stage_rows(errors):
    return pd.DataFrame({"cell": ["inv_1"] * len(errors), "pin": "A", "corner": "tt", "family": "met2_over_met1",
                         "line": "middle", "length_um": 100.0, "edge": "rise", "sta_arrival_ns": 1.0,
                         "replay_arrival_ns": 1.0, "error_pct": errors, "dcalc_pct": errors,
                         "held_gap_pct": [-10.0] * len(errors), "receiver_slew_pct": [2.0] * len(errors)})


def test_figures_read_one_cell_at_one_corner(tmp_path):
    (tmp_path / "stage").mkdir()
    frame = pd.concat([stage_rows([3.0, -9.5]), stage_rows([12.0]).assign(corner="ss")])
    frame.to_csv(tmp_path / "stage" / stage.RESULTS, index=False)
    values, _ = stage.figures(tmp_path, "sky130_fd_sc_hd__inv_1", "tt")
    assert values["delay_worst_pct"] == 9.5
    assert values["points"] == 2


def test_figures_of_a_cell_without_stages_fail(tmp_path):
    (tmp_path / "stage").mkdir()
    stage_rows([3.0]).to_csv(tmp_path / "stage" / stage.RESULTS, index=False)
    with pytest.raises(stage.StageError, match="no stage of buf_8 at tt"):
        stage.figures(tmp_path, "sky130_fd_sc_hd__buf_8", "tt")


def test_figures_without_the_table_fail(tmp_path):
    with pytest.raises(stage.StageError, match="missing"):
        stage.figures(tmp_path, "sky130_fd_sc_hd__inv_1", "tt")


# ---------------------------------------------------------------------------
# Stage table
# ---------------------------------------------------------------------------

def timed_path(edge, arrival):
    """An inv_1 to inv_1 path for one input edge; the driven line takes the other edge."""
    driven = "fall" if edge == "rise" else "rise"
    pins = [sta.Pin("drive/Y", driven, 0.02, 0.05, 0.07, 0.07),
            sta.Pin("load/A", driven, None, 0.06, 0.001, 0.071),
            sta.Pin("load/Y", edge, 0.005, 0.04, 0.03, 0.101),
            sta.Pin("out_v", edge, None, 0.04, 0.0, arrival)]
    return sta.TimedPath({pin.name: pin for pin in pins})


def test_stage_table_gives_the_replay_in_ns(sky130):
    driver = inverter_driver()
    one = stage.Stage(driver, "tt", "met2_over_sub", "middle", 100.0, 0.125)
    found = {one.key: {"rise": timed_path("rise", 0.101), "fall": timed_path("fall", 0.101),
                       "drive": [{("rise", "fall"): (0.07, 0.05, 0.05), ("fall", "rise"): (0.07, 0.05, 0.05)}],
                       "load": [{("fall", "rise"): (0.03, 0.04, None), ("rise", "fall"): (0.03, 0.04, None)}]}}
    runs = [(one, edge, network, None) for edge in ("rise", "fall") for network in stage.NETWORKS]
    measured = [{"arrival": 0.1e-9, "driver_slew": 0.045e-9, "wire": 0.002e-9, "receiver_slew": 0.05e-9}
                for _ in runs]
    buses = {stage.bus_key("tt", stage.structure_of(sky130, one.family, one.length)): (None, 3)}
    library = stage.Library(LIBERTY, (INVERTER,), 1.5, 1 / 0.6, 25.0, 1.8, {INVERTER: 0.04})
    frame = stage.table([one], found, runs, measured, buses, {(driver.name, "tt"): 10}, sky130, {"tt": library})

    assert list(frame["edge"]) == ["rise", "fall"]
    row = frame.iloc[0]
    assert row["replay_receiver_slew_ns"] == pytest.approx(0.05)
    assert row["receiver_slew_pct"] == pytest.approx(20.0)
    assert (row["replay_arrival_ns"], row["error_pct"]) == pytest.approx((0.1, 1.0))
    assert (row["replay_driver_slew_ns"], row["replay_wire_ns"]) == pytest.approx((0.045, 0.002))
    assert row["past_max_capacitance_pct"] == pytest.approx(-50.0)
    assert (row["k_ref"], row["sections"]) == (3, 10)


# ---------------------------------------------------------------------------
# OpenSTA reports
# ---------------------------------------------------------------------------

CHECKS = """Startpoint: in_v (input port clocked by virtual)
Endpoint: out_v (output port clocked by virtual)
Path Group: virtual
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
               0.000000    0.000000    0.000000   clock virtual (rise edge)
                           0.000000    0.000000   clock network delay (ideal)
                           0.000000    0.000000 ^ input external delay
   0.004113    0.100000    0.000000    0.000000 ^ in_v (in)
               0.100000    0.000000    0.000000 ^ drive/B1 (sky130_fd_sc_hd__a21oi_2)
   0.019020    0.055605    0.074105    0.074105 v drive/Y (sky130_fd_sc_hd__a21oi_2)
               0.055633    0.000576    0.074680 v load/A (sky130_fd_sc_hd__inv_1)
   0.005000    0.058931    0.072360    0.147041 ^ load/Y (sky130_fd_sc_hd__inv_1)
               0.058931    0.000000    0.147041 ^ out_v (out)
                                       0.147041   data arrival time

               0.000000 1000.000000 1000.000000   clock virtual (rise edge)
"""

DCALC = """Library: enfringe_sky130_fd_sc_hd__tt
Cell: sky130_fd_sc_hd__a21oi_2
B1 ^ -> Y v
Delay = 0.074669
Slew = 0.056199
Driver waveform slew = 0.055605
B1 v -> Y ^
Delay = 0.227020
Slew = 0.234341
Library: enfringe_sky130_fd_sc_hd__tt
Cell: sky130_fd_sc_hd__a21oi_2
B1 ^ -> Y v
Delay = 0.074105
Slew = 0.055605
B1 v -> Y ^
Delay = 0.231000
Slew = 0.240000
"""


def test_checks_give_each_pin_by_its_column():
    path = sta.parse_checks(CHECKS, "report")
    driven, received = path.pin("drive/Y"), path.pin("load/A")
    assert (driven.edge, driven.cap, driven.slew, driven.delay) == ("fall", 0.019020, 0.055605, 0.074105)
    assert (received.cap, received.slew, received.delay) == (None, 0.055633, 0.000576)
    assert list(path.pins)[-1] == "out_v" and path.pins["out_v"].time == 0.147041


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("        Cap        Slew       Delay        Time   Description\n", ""), "header"),
    (lambda text: text.replace("0.147041   data arrival time", "data arrival time"), "arrival"),
    (lambda text: text.replace("   0.004113    0.100000    0.000000", "   0.004113    0.100000  0.000000  "),
     "outside the columns"),
    (lambda text: text.replace("0.074105 v drive/Y", "0.070000 v drive/Y").replace(
        "0.147041 ^ out_v", "0.140000 ^ out_v"), "not the last pin"),
    (lambda text: "No paths found.\n", "no path"),
])
def test_garbled_checks_fail(change, message):
    with pytest.raises(sta.StageStaError, match=message):
        sta.parse_checks(change(CHECKS), "report")


def test_dcalc_gives_every_timing_group():
    groups = sta.parse_dcalc(DCALC, "report")
    assert len(groups) == 2
    assert groups[1][("rise", "fall")] == (0.074105, 0.055605, None)


def test_dcalc_reads_the_driver_waveform_slew_apart_from_the_slew():
    groups = sta.parse_dcalc(DCALC, "report")
    assert groups[0][("rise", "fall")] == (0.074669, 0.056199, 0.055605)


def test_the_path_takes_the_group_with_its_delay():
    groups = sta.parse_dcalc(DCALC, "report")
    assert sta.arc_delay(groups, ("rise", "fall"), 0.074105, "report") == (0.074105, 0.055605, None)
    with pytest.raises(sta.StageStaError, match="has the path's delay"):
        sta.arc_delay(groups, ("rise", "fall"), 0.0700, "report")
    with pytest.raises(sta.StageStaError, match="has no fall to fall arc"):
        sta.arc_delay(groups, ("fall", "fall"), 0.0700, "report")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Delay = 0.074669", "Delay = 0.0746x9"), "unparsed value"),
    (lambda text: text.replace("Slew = 0.056199\n", ""), "lacks a delay or a slew"),
    (lambda text: "Library: x\n", "no arc"),
    (lambda text: text.split("Library", 2)[1].join(["", ""]), "before any Library"),
])
def test_garbled_dcalc_fails(change, message):
    with pytest.raises(sta.StageStaError, match=message):
        sta.parse_dcalc(change(DCALC), "report")


def write_log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / sta.LOG).write_text(text)


def full_log(key="one"):
    return (f"STAGE-CHECKS-BEGIN {key} rise\n{CHECKS}STAGE-CHECKS-END\n"
            f"STAGE-CHECKS-BEGIN {key} fall\n{CHECKS}STAGE-CHECKS-END\n"
            f"STAGE-DCALC-BEGIN {key} drive\n{DCALC}STAGE-DCALC-END\n"
            f"STAGE-DCALC-BEGIN {key} load\n{DCALC}STAGE-DCALC-END\n")


def test_log_with_every_report_reads(tmp_path):
    write_log(tmp_path, full_log())
    found = sta.read_log(tmp_path, ["one"], decks=True)
    assert set(found["one"]) == {"rise", "fall", "drive", "load"}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("STAGE-CHECKS-BEGIN one fall", "STAGE-CHECKS-BEGIN one rise", 1).replace(
        "STAGE-CHECKS-BEGIN one rise", "x", 1), "no fall report"),
    (lambda text: text.split("STAGE-DCALC-BEGIN one load")[0], "no load report"),
    (lambda text: "Warning: stage.v line 3, module foo not found.\n" + text, "complained"),
    (lambda text: text.replace("one", "two"), "unknown stage two"),
    (lambda text: text.replace("STAGE-CHECKS-BEGIN one fall", "STAGE-CHECKS-BEGIN one rise"), "two rise reports"),
])
def test_log_missing_a_report_fails(tmp_path, change, message):
    write_log(tmp_path, change(full_log()))
    with pytest.raises(sta.StageStaError, match=message):
        sta.read_log(tmp_path, ["one"], decks=True)


def test_missing_log_fails(tmp_path):
    with pytest.raises(sta.StageStaError, match="no OpenSTA log"):
        sta.read_log(tmp_path, ["one"], decks=False)


# ---------------------------------------------------------------------------
# Stage Verilog
# ---------------------------------------------------------------------------

def test_side_pins_are_tied_and_quiet_lines_held():
    lines = sta.line_names(5, 2)
    text, pins = sta.stage_verilog("k", "sky130_fd_sc_hd__a21oi_2", "B1", "Y", {"A1": 0, "A2": 1}, lines)
    assert ".B1(in_v), .A1(1'b0), .A2(1'b1), .Y(victim)" in text
    assert text.count("hold_") == 4 and "side_" not in text
    assert pins["victim"] == ("drive:Y", "load:A") and pins["quiet_0"] == ("hold_0:Y", "load_0:A")


@pytest.mark.parametrize("arguments, message", [
    (("bad key", "c", "A", "Y", {}), "key"),
    (("k", "c", "A", "Y", {"B": 2}), "not 0 or 1"),
    (("k", "c", "A-1", "Y", {}), "plain identifier"),
])
def test_bad_stage_names_fail(arguments, message):
    with pytest.raises(sta.StageStaError, match=message):
        sta.stage_verilog(*arguments, sta.line_names(5, 0))


def test_victim_outside_the_bus_fails():
    with pytest.raises(sta.StageStaError, match="not inside"):
        sta.line_names(5, 5)


# ---------------------------------------------------------------------------
# One inv_1 stage through OpenSTA and ngspice
# ---------------------------------------------------------------------------

def inverter_driver():
    return stage.Driver(INVERTER, "A", "Y", (), SideState((), "negative_unate"))


def bus_values():
    coupling = {(line, line + 1): COUPLING_FF for line in range(4)}
    return reference.BusValues("hand", 1000.0, [LINE_OHM] * 5, [GROUND_FF] * 5, coupling)


@pytest.fixture(scope="module")
def timed(sky130, tmp_path_factory):
    """The inv_1 stage of the hand deck's line, timed by OpenSTA with its decks."""
    folder = tmp_path_factory.mktemp("stage")
    header = characterise.write_header(sky130, characterise.conditions(sky130, "tt"), folder / "models.spice")
    (folder / START).write_text(sky130.spice_start())
    cells = folder / "cells_indented.spice"
    cells.write_text(re.sub(r"^([XxMm])", r" \1", sky130.cell_subckt(INVERTER), flags=re.M))
    values = bus_values()
    built = Ladder(sta.line_names(5, 2), 1000.0, 10, np.full(5, LINE_OHM), np.full(5, GROUND_FF),
                   dict(values.coupling), 4, np.zeros(5), source="hand")
    verilog, spef_path = sta.write_stage(folder, "hand", INVERTER, "A", "Y", {}, built)
    settings = sta.Settings(LIBERTY, stage.INPUT_SLEW, stage.LOAD, cells, header)
    job = sta.job(folder, settings, [("hand", verilog, spef_path, "A", "Y")], decks=True)
    jobs.run_one(job)
    return folder, header, cells, sta.read_log(folder, ["hand"], decks=True)["hand"]


def hand_run(folder, header, cells, edge):
    """arrival, near_slew and far_slew (s) of the hand deck for one input edge."""
    first, last = ("0", "1.8") if edge == "rise" else ("1.8", "0")
    line_edge, start, stop = ("fall", "1.44", "0.36") if edge == "rise" else ("rise", "0.36", "1.44")
    text = HAND.read_text()
    for name, value in (("models", header), ("cells", cells), ("first", first), ("last", last),
                        ("edge", line_edge), ("from", start), ("to", stop)):
        text = text.replace(f"@{name}", str(value))
    run = folder / f"hand_{edge}"
    run.mkdir(exist_ok=True)
    (run / "hand.sp").write_text(text)
    # the kit's ngspice mode, in which the cells were characterised
    jobs.run_one(jobs.ngspice_job(run, "hand.sp", "hand.log", (folder / START).read_text()))
    log = (run / "hand.log").read_text()
    found = dict(re.findall(r"^(arrival|near_slew|far_slew) = (\S+)$", log, re.M))
    assert len(found) == 3, log[-2000:]
    return {name: float(value) for name, value in found.items()}


def hand_arrival(folder, header, cells, edge):
    return hand_run(folder, header, cells, edge)["arrival"]


def product_run(folder, cells, edge, network_name="reference"):
    deck = stage.same_cells(replay.read_deck(folder / f"hand_{edge}_1.sp", sta.VICTIM, "drive"), cells)
    library = stage.Library(LIBERTY, (INVERTER,), 1.5, 1.0 / (replay.SLEW_HIGH - replay.SLEW_LOW), 25.0, 1.8,
                            {INVERTER: 0.181284})
    the_stage = stage.Stage(inverter_driver(), "tt", "met2_over_met1", "middle", 1000.0, 1.0)
    if network_name == "reference":
        network = stage.grounded_network(deck, bus_values(), 2, 20)
    else:
        network = replay.Network(list(deck.elements))
    run = stage.replay_run(the_stage, edge, deck, network_name, network, library)
    measured, = replay.replay([(folder / f"product_{edge}_{network_name}", [run], 25.0, stage.LOAD * 1e-12,
                                (folder / START).read_text())], workers=1)
    return measured[0]


def product_arrival(folder, cells, edge, network_name="reference"):
    return product_run(folder, cells, edge, network_name)["arrival"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_replay_matches_the_hand_deck(timed, edge):
    folder, header, cells, _ = timed
    hand = hand_arrival(folder, header, cells, edge)
    assert product_arrival(folder, cells, edge) == pytest.approx(hand, rel=2e-3)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_replay_slews_match_the_hand_deck(timed, edge):
    folder, header, cells, _ = timed
    hand, product = hand_run(folder, header, cells, edge), product_run(folder, cells, edge)
    assert product["driver_slew"] == pytest.approx(hand["near_slew"], rel=5e-3)
    assert product["receiver_slew"] == pytest.approx(hand["far_slew"], rel=5e-3)


def test_hand_deck_tells_the_edges_apart(timed):
    folder, header, cells, _ = timed
    rise, fall = (hand_arrival(folder, header, cells, edge) for edge in ("rise", "fall"))
    assert abs(rise - fall) / min(rise, fall) > 0.1


def test_deck_net_replay_is_near_opensta(timed):
    """The deck's own reduced ladder: OpenSTA's delay calculation alone, within 10%."""
    folder, _, cells, reports = timed
    opensta = reports["rise"].pin("out_v").time * 1e-9
    assert product_arrival(folder, cells, "rise", "deck") == pytest.approx(opensta, rel=0.1)


def test_deck_parts(timed):
    folder, header, _, _ = timed
    deck = replay.read_deck(folder / "hand_rise_1.sp", sta.VICTIM, "drive")
    assert deck.edges == ("rise", "rise") and deck.pins == ("A", "Y")
    assert deck.models == str(header.resolve())
    resistance = sum(value for name, _, _, value in deck.elements if name.upper().startswith("R"))
    capacitance = sum(value for name, _, _, value in deck.elements if name.upper().startswith("C"))
    assert resistance == pytest.approx(LINE_OHM, rel=1e-3)
    assert capacitance == pytest.approx((GROUND_FF + 2 * COUPLING_FF) * 1e-15, rel=1e-3)


def edited_deck(timed, tmp_path, change):
    folder = timed[0]
    text = change((folder / "hand_rise_1.sp").read_text())
    shutil.copy(folder / "hand_rise_1.subckt", tmp_path / "hand_rise_1.subckt")
    (tmp_path / "deck.sp").write_text(text)
    return tmp_path / "deck.sp"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("* Net victim", "* Net other"), "net lines can't be found"),
    (lambda text: re.sub(r"^(R1 \S+ \S+) \S+$", r"\1 12ohmx", text, flags=re.M), "not a number"),
    (lambda text: re.sub(r"^(R1 \S+ \S+ \S+)$", r"\1 extra", text, flags=re.M), "unparsed net line"),
    (lambda text: text.replace("* Gate drive", "* Gate other"), "Gate drive"),
    (lambda text: text.replace("* Path from", "* Paths from"), "title line"),
    (lambda text: re.sub(r"^(C2) (\S+) 0 ", r"\1 \2 quiet_1:3 ", text, flags=re.M), "not a node and ground"),
    (lambda text: re.sub(r"^R1 .*\n", "", text, flags=re.M), "do not join"),
])
def test_garbled_deck_fails(timed, tmp_path, change, message):
    with pytest.raises(replay.StageReplayError, match=message):
        replay.read_deck(edited_deck(timed, tmp_path, change), sta.VICTIM, "drive")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(replay.StageReplayError, match="no write_path_spice deck"):
        replay.read_deck(tmp_path / "none.sp", sta.VICTIM, "drive")


def test_deck_cells_must_be_the_corners(timed, tmp_path):
    folder, _, cells, _ = timed
    deck = replay.read_deck(folder / "hand_rise_1.sp", sta.VICTIM, "drive")
    other = tmp_path / "cells.spice"
    other.write_text(cells.read_text().replace("w=650000u", "w=420000u"))
    with pytest.raises(stage.StageError, match="is not the one in"):
        stage.same_cells(deck, other)


# ---------------------------------------------------------------------------
# Replay logs
# ---------------------------------------------------------------------------

def replay_log(values):
    return "".join(f"r0_{name} = {value}\n" for name, value in values.items())


def test_replay_log_reads_every_measure():
    values = {"arrival": "1e-10", "driver_slew": "2e-11", "receiver_slew": "3e-11", "wire": "4e-12"}
    assert replay.parse(replay_log(values), 1, "log") == [{name: float(v) for name, v in values.items()}]


@pytest.mark.parametrize("value, message", [("", "left arrival unset"), ("-1e-10", "not positive"),
                                            ("1e-1o", "not a number")])
def test_unset_or_bad_measure_fails(value, message):
    values = {"arrival": value, "driver_slew": "2e-11", "receiver_slew": "3e-11", "wire": "4e-12"}
    with pytest.raises(replay.StageReplayError, match=message):
        replay.parse(replay_log(values), 1, "log")


def test_an_error_line_fails_the_group():
    values = {"arrival": "1e-10", "driver_slew": "2e-11", "receiver_slew": "3e-11", "wire": "4e-12"}
    text = "Error: no such device or model name c.xstage2.cg9_0\n" + replay_log(values)
    with pytest.raises(replay.StageReplayError, match="no such device"):
        replay.parse(text, 1, "log")


def test_a_misnamed_alter_fails_in_ngspice(timed, tmp_path):
    """ngspice keeps the old value after a failed alter and measures on; the log's error
    line must fail the group."""
    folder, _, cells, _ = timed
    deck = stage.same_cells(replay.read_deck(folder / "hand_rise_1.sp", sta.VICTIM, "drive"), cells)
    library = stage.Library(LIBERTY, (INVERTER,), 1.5, 1.0 / 0.6, 25.0, 1.8, {INVERTER: 0.181284})
    the_stage = stage.Stage(inverter_driver(), "tt", "met2_over_met1", "middle", 1000.0, 1.0)
    run = stage.replay_run(the_stage, "rise", deck, "deck", replay.Network(list(deck.elements)), library)
    job = replay.write_group(tmp_path, [run, run], 25.0, stage.LOAD * 1e-12, (folder / START).read_text())
    text = (tmp_path / replay.DECK).read_text()
    first = next(line for line in text.splitlines() if line.startswith("alter c."))
    (tmp_path / replay.DECK).write_text(text.replace(first, first.replace("alter c.xstage2.", "alter c.xstage2.no"), 1))
    jobs.run_one(job)
    with pytest.raises(replay.StageReplayError, match="no such device"):
        replay.parse((tmp_path / replay.LOG).read_text(), 2, "group")


def test_input_edge_is_the_liberty_ramp():
    library = stage.Library(LIBERTY, (INVERTER,), 1.5, 1.0 / 0.6, 25.0, 1.8, {INVERTER: 0.181284})
    assert stage.input_pwl(library, 1.8, "fall") == [(0.0, 1.8), (pytest.approx(0.1e-9 / 0.6), 0.0)]


# ---------------------------------------------------------------------------
# Replay networks
# ---------------------------------------------------------------------------

def test_grounded_network_holds_the_victims_totals(timed):
    deck = replay.read_deck(timed[0] / "hand_rise_1.sp", sta.VICTIM, "drive")
    elements = stage.grounded_network(deck, bus_values(), 2, 20).elements
    resistors = [element for element in elements if element[0].startswith("R")]
    capacitance = sum(value for name, _, _, value in elements if name.startswith("C"))
    assert sum(value for _, _, _, value in resistors) == pytest.approx(LINE_OHM)
    assert capacitance == pytest.approx((GROUND_FF + 2 * COUPLING_FF) * 1e-15)
    assert resistors[0][1] == "drive/Y" and resistors[-1][2] == "load/A"


def test_held_networks_of_both_lines_share_a_shape(timed):
    deck = replay.read_deck(timed[0] / "hand_rise_1.sp", sta.VICTIM, "drive")
    ports = stage.cell_ports(timed[2])
    middle, edge = (stage.held_network(deck, bus_values(), victim, 20, ports, 1.8) for victim in (2, 0))
    assert [element[:3] for element in middle.elements] == [element[:3] for element in edge.elements]
    assert middle.fixed == edge.fixed

    def victim_coupling(network):
        return sum(value for name, a, b, value in network.elements if name.startswith("Cc0_"))
    assert victim_coupling(middle) == pytest.approx(2 * COUPLING_FF * 1e-15)
    assert victim_coupling(edge) == pytest.approx(COUPLING_FF * 1e-15)


# ---------------------------------------------------------------------------
# Side states and the written Liberty
# ---------------------------------------------------------------------------

def timing_group(pin, when, delay):
    table = {"index_1": [0.1], "index_2": [0.01], "values": [[delay]]}
    return {"related_pin": pin, "timing_sense": "negative_unate", "when": when,
            "tables": {"cell_rise": table, "cell_fall": table, "rise_transition": table, "fall_transition": table}}


@pytest.fixture
def characterised(tmp_path):
    """Cells of the tt corner with conditional B1 arcs of a21oi_2 and none elsewhere."""
    folder = tmp_path / "cells" / "tt"
    folder.mkdir(parents=True)
    for cell, _ in stage.DRIVERS:
        (folder / f"{cell}.json").write_text('{"timing": []}')
    return tmp_path, folder


@pytest.mark.parametrize("delays, chosen", [((0.3, 0.5, 0.4), "!A1&A2"), ((0.5, 0.3, 0.4), "!A1&!A2")])
def test_ties_the_slowest_conditional_state(sky130, characterised, delays, chosen):
    build, folder = characterised
    groups = [timing_group("B1", when, delay) for when, delay in zip(("!A1&!A2", "!A1&A2", "A1&!A2"), delays)]
    (folder / "sky130_fd_sc_hd__a21oi_2.json").write_text(json.dumps({"timing": groups}))
    found = {driver.name: driver for driver in stage.drivers(sky130, build, "tt")}
    assert found["a21oi_2_B1"].state.when == chosen


def test_a_pin_without_conditional_arcs_takes_the_first_state(sky130, characterised):
    found = {driver.name: driver for driver in stage.drivers(sky130, characterised[0], "tt")}
    assert found["a21oi_2_B1"].state.when == "!A1&!A2"
    assert found["nor3_1_C"].state.when == "!A&!B"


def test_a_pin_of_both_senses_is_timed_in_each(sky130, characterised):
    found = {driver.name: driver for driver in stage.drivers(sky130, characterised[0], "tt")}
    assert found["mux2_4_S_pos"].state.sense == "positive_unate"
    assert found["mux2_4_S_neg"].state.sense == "negative_unate"
    assert "mux2_4_S" not in found and "mux2_4_A0" in found


def test_unreadable_characterised_cell_fails(sky130, characterised):
    build, folder = characterised
    (folder / "sky130_fd_sc_hd__inv_1.json").write_text('{"timing": [{"related_pin": "A", "when": "x"}]}')
    with pytest.raises(stage.StageError, match="unreadable timing"):
        stage.drivers(sky130, build, "tt")


def written_library(tmp_path, change=lambda text: text):
    folder = tmp_path / "lib" / "tt"
    folder.mkdir(parents=True)
    (folder / LIBERTY.name).write_text(change(LIBERTY.read_text()))
    return tmp_path


def test_library_reads_its_limits(sky130, tmp_path):
    library = stage.read_library(sky130, written_library(tmp_path), "tt")
    assert (library.max_transition, library.temp, library.vdd) == (1.5, 25.0, 1.8)
    assert library.max_capacitance == {INVERTER: 0.181284}
    assert library.ramp_per_slew == pytest.approx(1.0 / 0.6)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("nom_temperature               : 25.000000000;",
                               "nom_temperature               : 27.000000000;"), "runs at 25 C"),
    (lambda text: text.replace("nom_voltage                   : 1.8000000000;",
                               "nom_voltage                   : 1.6000000000;"), "1.8 V"),
    (lambda text: text.replace("default_max_transition", "default_max_slew"), "no default_max_transition"),
    (lambda text: text.replace("max_capacitance     : 0.181284;", ""), "no max_capacitance"),
])
def test_library_unlike_its_corner_fails(sky130, tmp_path, change, message):
    with pytest.raises(stage.StageError, match=message):
        stage.read_library(sky130, written_library(tmp_path, change), "tt")


# ---------------------------------------------------------------------------
# CI's stage sample
# ---------------------------------------------------------------------------

def test_sample_holds_its_shares_and_its_listed_stages():
    driver = stage.Driver(INVERTER, "A", "Y", (), SideState((), "negative_unate"))
    longest = {(driver, "ss", "met2_over_met1"): 400.0}
    listed = ("inv_1", "A", "negative_unate", "ss", "met2_over_met1", "edge", 0.5)
    sample = samples.StageSample("digest", (0.125, 1.0), {listed})
    kept = [(one.line, one.fraction) for one in stage.stages_of(longest, stage.FRACTIONS)
            if sample.holds(stage.sample_key(one))]
    assert sorted(kept) == [("edge", 0.125), ("edge", 0.5), ("edge", 1.0), ("middle", 0.125), ("middle", 1.0)]
