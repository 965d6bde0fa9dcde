# ---------------------------------------------------------------------------
# test_recompute.py: paper delay figure, table picks and measurement
# ---------------------------------------------------------------------------

import math
import string
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from scipy.optimize import brentq

from enfringe import kit as kit_module
from enfringe.rc import recompute

CASES = Path(__file__).parent / "cases"
PER_LENGTH = CASES / "per_length_small.csv"
LUMPED = CASES / "lumped_rc.sp"

VDD = 1.8

# tt model files, as the signoff header lists them
HEADER_PARAMS = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
                 "mismatch_factor=1")
HEADER_FILES = (
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)


class _Deck(string.Template):
    delimiter = "@"


@pytest.fixture(scope="module")
def per_length():
    return pd.read_csv(PER_LENGTH)


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """tt header, buf_8 netlist and inv_1 text built from the installed kit."""
    kit = kit_module.load()
    combined = kit.root / "libs.tech" / "combined"
    folder = tmp_path_factory.mktemp("cells")
    lines = ["* tt"] + [f".param {param}" for param in HEADER_PARAMS]
    lines += [f".include {combined / name}" for name in HEADER_FILES]
    lines += [".option seed=1", ".temp 25", f".param vdd={VDD}"]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text(kit.cell_subckt("sky130_fd_sc_hd__buf_8"))
    return header, netlist, kit.cell_subckt("sky130_fd_sc_hd__inv_1")


def ladder_delay(values, sections=10, length_um=10000.0):
    """50% far-end delay of the middle line for an ideal step, neighbours held at 0 V."""
    section_um = length_um / sections
    resistance = values["r_per_um"] * section_um
    ground = [values[key] * section_um * 1e-15 for key in ("c_ground_lower", "c_ground_middle", "c_ground_upper")]
    couple = [values[key] * section_um * 1e-15 for key in ("c_couple_lower", "c_couple_upper")]

    # rows hold nodes 1 to 10 of each line, and node 0 is the source
    size = 3 * sections
    conductance, capacitance, source = np.zeros((size, size)), np.zeros((size, size)), np.zeros(size)
    for line in range(3):
        for k in range(sections):
            i = line * sections + k
            conductance[i, i] += 1 / resistance
            if k > 0:
                conductance[i - 1, i - 1] += 1 / resistance
                conductance[i, i - 1] -= 1 / resistance
                conductance[i - 1, i] -= 1 / resistance
            capacitance[i, i] += ground[line]
            if line < 2:
                j = i + sections
                capacitance[i, i] += couple[line]
                capacitance[j, j] += couple[line]
                capacitance[i, j] -= couple[line]
                capacitance[j, i] -= couple[line]
    source[sections] = 1 / resistance

    final = np.linalg.solve(conductance, source)
    rates, vectors = np.linalg.eig(np.linalg.solve(capacitance, conductance))
    weights = np.linalg.solve(vectors, final)
    far = 2 * sections - 1

    def far_end(time):
        return (final - vectors @ (np.exp(-rates * time) * weights))[far].real - 0.5

    return brentq(far_end, 0.0, 1.0)


# ---------------------------------------------------------------------------
# Table picks
# ---------------------------------------------------------------------------

def test_caf_change_against_hand_values(per_length):
    near = recompute.caf_change_pct(per_length, "met2_over_met1", 0.14, 0.14)
    far = recompute.caf_change_pct(per_length, "met2_over_sub", 0.14, 0.14)
    assert near == pytest.approx(100 * (0.067 - 0.050) / 0.050, rel=1e-9)
    assert far == pytest.approx(100 * (0.0047 - 0.0050) / 0.0050, rel=1e-9)


def test_caf_change_missing_bus_raises(per_length):
    with pytest.raises(recompute.DelayError, match="met2_over_met1_w0p14_s0p28_n15"):
        recompute.caf_change_pct(per_length, "met2_over_met1", 0.14, 0.28)


def test_row_of_a_present_bus(per_length):
    row = recompute._row(per_length, "met2_over_met1_w0p14_s0p14_n3", 1)
    assert (row["bus"], row["line"]) == ("met2_over_met1_w0p14_s0p14_n3", 1)
    assert row["c_ground"] == pytest.approx(0.05)


def test_row_of_a_missing_bus_raises(per_length):
    with pytest.raises(recompute.DelayError, match="has no bus met2_over_met1_w0p14_s0p28_n15$"):
        recompute._row(per_length, "met2_over_met1_w0p14_s0p28_n15", 1)


def test_row_of_a_missing_line_names_the_line(per_length):
    with pytest.raises(recompute.DelayError, match="has no line 7 of bus met2_over_met1_w0p14_s0p14_n3$"):
        recompute._row(per_length, "met2_over_met1_w0p14_s0p14_n3", 7)


def test_caf_change_missing_middle_line_raises(per_length):
    bus = "met2_over_sub_w0p14_s0p14_n3"
    trimmed = per_length[~((per_length["bus"] == bus) & (per_length["line"] == 1))]
    with pytest.raises(recompute.DelayError, match=f"line 1 of bus {bus}"):
        recompute.caf_change_pct(trimmed, "met2_over_sub", 0.14, 0.14)


@pytest.mark.parametrize("count, middle", [(3, 1), (15, 7)])
def test_middle_line_of_an_odd_bus(count, middle):
    assert recompute.middle_line(count) == middle


# an even bus has no single middle line, and one line has no neighbours
@pytest.mark.parametrize("count", [1, 2, 4, 14])
def test_middle_line_of_an_even_or_short_bus_raises(count):
    with pytest.raises(recompute.DelayError, match=f"a bus of {count} lines"):
        recompute.middle_line(count)


def test_three_line_values_of_15_lines(per_length):
    values = recompute.three_line_values(per_length, "met2_over_met1", 0.14, 0.14, 15)
    assert values == pytest.approx({
        "r_per_um":        0.87,
        "c_ground_lower":  0.066,
        "c_ground_middle": 0.067,
        "c_ground_upper":  0.068,
        "c_couple_lower":  0.136,
        "c_couple_upper":  0.137,
    })


def test_three_line_values_of_3_lines(per_length):
    values = recompute.three_line_values(per_length, "met2_over_sub", 0.14, 0.14, 3)
    assert values == pytest.approx({
        "r_per_um":        0.94,
        "c_ground_lower":  0.041,
        "c_ground_middle": 0.005,
        "c_ground_upper":  0.042,
        "c_couple_lower":  0.122,
        "c_couple_upper":  0.123,
    })


# ---------------------------------------------------------------------------
# Delay measurement
# ---------------------------------------------------------------------------

def test_lumped_rc_delay_is_0p69_rc(tmp_path):
    deck = tmp_path / "lumped_rc.sp"
    deck.write_text(_Deck(LUMPED.read_text()).substitute(resistance="10k", capacitance="1p"))
    delays = recompute.simulate(deck, VDD)
    expected = math.log(2) * 10e3 * 1e-12
    assert delays.rise == pytest.approx(expected, rel=0.02)
    assert delays.fall == pytest.approx(expected, rel=0.02)


def test_ladder_delay_matches_model(tmp_path, cells):
    # The line resistance is far above the buf_8 output resistance, so the
    # drivers act as ideal steps and the ladder alone sets the delay.
    values = {"r_per_um": 100.0, "c_ground_lower": 0.03, "c_ground_middle": 0.05, "c_ground_upper": 0.07,
              "c_couple_lower": 0.02, "c_couple_upper": 0.04}
    delays = recompute.paper_delay(values, *cells, tmp_path, VDD)
    expected = ladder_delay(values)
    assert delays.rise == pytest.approx(expected, rel=0.02)
    assert delays.fall == pytest.approx(expected, rel=0.02)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_nan_capacitance_raises(tmp_path, cells):
    values = {"r_per_um": 1.0, "c_ground_lower": 0.03, "c_ground_middle": math.nan, "c_ground_upper": 0.07,
              "c_couple_lower": 0.02, "c_couple_upper": 0.04}
    with pytest.raises(recompute.DelayError, match="c_ground_middle"):
        recompute.paper_delay(values, *cells, tmp_path, VDD)


def test_negative_capacitance_in_deck_raises(tmp_path):
    deck = tmp_path / "lumped_rc.sp"
    deck.write_text(_Deck(LUMPED.read_text()).substitute(resistance="10k", capacitance="-1p"))
    with pytest.raises(recompute.DelayError, match=str(tmp_path)):
        recompute.simulate(deck, VDD)


def test_supply_other_than_vdd_raises(tmp_path):
    deck = tmp_path / "lumped_rc.sp"
    deck.write_text(_Deck(LUMPED.read_text()).substitute(resistance="10k", capacitance="1p"))
    with pytest.raises(recompute.DelayError, match="supply"):
        recompute.simulate(deck, 1.6)


# ---------------------------------------------------------------------------
# Whole bus
# ---------------------------------------------------------------------------

def three_line_bus(values, far_coupling=0.0):
    """The same three lines as the paper deck's values, in the whole-bus form."""
    lower, middle, upper = values["c_couple_lower"], values["c_couple_upper"], far_coupling
    return {"r_per_um": values["r_per_um"],
            "c_ground": [values["c_ground_lower"], values["c_ground_middle"], values["c_ground_upper"]],
            "coupling": [[0.0, lower, upper], [lower, 0.0, middle], [upper, middle, 0.0]]}


def test_bus_deck_matches_the_three_line_deck(tmp_path, cells):
    values = recompute.three_line_values(pd.read_csv(PER_LENGTH), "met2_over_met1", 0.14, 0.14, 15)
    paper = recompute.paper_delay(values, *cells, tmp_path / "paper", VDD)
    deck = recompute.write_bus_deck(three_line_bus(values), *cells, tmp_path / "bus")
    bus = recompute.simulate(deck, VDD)
    assert bus.rise == pytest.approx(paper.rise, rel=1e-4)
    assert bus.fall == pytest.approx(paper.fall, rel=1e-4)


def test_bus_values_of_a_whole_bus(per_length):
    values = recompute.bus_values(per_length, "met2_over_met1", 0.14, 0.14, 3)
    assert values["r_per_um"] == pytest.approx(0.91)
    assert values["c_ground"] == pytest.approx([0.11, 0.05, 0.111])
    assert np.allclose(values["coupling"], [[0.0, 0.12, 0.002], [0.12, 0.0, 0.121], [0.002, 0.121, 0.0]])


def test_bus_values_need_every_line(per_length):
    bus = "met2_over_met1_w0p14_s0p14_n3"
    trimmed = per_length[~((per_length["bus"] == bus) & (per_length["line"] == 2))]
    with pytest.raises(recompute.DelayError, match=f"line 2 of bus {bus}"):
        recompute.bus_values(trimmed, "met2_over_met1", 0.14, 0.14, 3)


@pytest.mark.parametrize("change, reason", [
    (lambda v: v["coupling"][0].__setitem__(1, 0.5), "not symmetric"),
    (lambda v: v["c_ground"].__setitem__(1, -0.01), "negative or missing"),
    (lambda v: v["c_ground"].__setitem__(1, math.nan), "negative or missing"),
], ids=["asymmetric", "negative", "nan"])
def test_bus_deck_refuses_bad_values(tmp_path, cells, change, reason):
    values = three_line_bus({"r_per_um": 1.0, "c_ground_lower": 0.03, "c_ground_middle": 0.05,
                             "c_ground_upper": 0.07, "c_couple_lower": 0.02, "c_couple_upper": 0.04})
    change(values)
    with pytest.raises(recompute.DelayError, match=reason):
        recompute.write_bus_deck(values, *cells, tmp_path)


# ---------------------------------------------------------------------------
# Figures from the pooled runs
# ---------------------------------------------------------------------------

def test_figures_keep_plane_and_count_apart(per_length):
    delays = {("paper", "near", 3): recompute.Delays(1.0e-9, 9.0), ("paper", "near", 15): recompute.Delays(1.1e-9, 9.0),
              ("paper", "far", 3): recompute.Delays(2.0e-9, 9.0), ("paper", "far", 15): recompute.Delays(1.5e-9, 9.0),
              ("bus", "near", 3): recompute.Delays(4.0e-9, 9.0), ("bus", "near", 15): recompute.Delays(5.0e-9, 9.0),
              ("bus", "far", 3): recompute.Delays(8.0e-9, 9.0), ("bus", "far", 15): recompute.Delays(6.0e-9, 9.0)}
    figures = recompute.figures(per_length, delays, 0.14, 0.14)
    assert figures["delay_change_near_pct"] == pytest.approx(10.0)
    assert figures["delay_change_far_pct"] == pytest.approx(-25.0)
    assert figures["bus_delay_change_near_pct"] == pytest.approx(25.0)
    assert figures["bus_delay_change_far_pct"] == pytest.approx(-25.0)
    assert figures["delay_15_far_s"] == 1.5e-9
    assert figures["bus_delay_3_near_s"] == 4.0e-9


def test_pooled_runs_come_back_in_deck_order(tmp_path):
    decks = []
    for name, resistance in (("slow", "20k"), ("fast", "5k")):
        deck = tmp_path / name / "lumped_rc.sp"
        deck.parent.mkdir()
        deck.write_text(_Deck(LUMPED.read_text()).substitute(resistance=resistance, capacitance="1p"))
        decks.append(deck)
    slow, fast = recompute.simulate_all(decks, VDD, workers=2)
    assert slow.rise == pytest.approx(math.log(2) * 20e3 * 1e-12, rel=0.02)
    assert fast.rise == pytest.approx(math.log(2) * 5e3 * 1e-12, rel=0.02)


def test_one_failed_run_of_the_pool_fails_the_figure(tmp_path):
    good, bad = tmp_path / "good" / "lumped_rc.sp", tmp_path / "bad" / "lumped_rc.sp"
    for deck, capacitance in ((good, "1p"), (bad, "-1p")):
        deck.parent.mkdir()
        deck.write_text(_Deck(LUMPED.read_text()).substitute(resistance="10k", capacitance=capacitance))
    with pytest.raises(recompute.DelayError, match="bad"):
        recompute.simulate_all([good, bad], VDD, workers=2)
