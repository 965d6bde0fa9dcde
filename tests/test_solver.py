# ---------------------------------------------------------------------------
# test_solver.py: solver capacitor files, per-line table, accuracy figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from enfringe.rc import extract, fieldsolver, settle, solver
from enfringe.rc.fieldsolver import GridSpec, SolverError
from enfringe.rc.settle import Settling
from enfringe.rc.structures import Family, Structure

MIN_WIDTH = 0.14                # um, met2
OVER_MET1 = Family("met2", "met1")
OVER_SUBSTRATE = Family("met2", "sub")
STRUCTURE = Structure(OVER_MET1, MIN_WIDTH, MIN_WIDTH, 3, 100.0)

# Maxwell matrix of a 3-line bus in fF/um, close to the solver's over met1
MAXWELL = np.array([[ 0.170, -0.120, -0.004],
                    [-0.120,  0.285, -0.120],
                    [-0.004, -0.120,  0.170]])


# ---------------------------------------------------------------------------
# Capacitor files
# ---------------------------------------------------------------------------

def test_written_file_reads_back(tmp_path):
    path = solver.write_capacitors(tmp_path / f"{STRUCTURE.name}.spice", STRUCTURE, MAXWELL)
    ground, matrix = extract.parse_spice(path, 3)

    assert ground == pytest.approx(MAXWELL.sum(axis=1) * 100.0, rel=1e-9)
    expected = -MAXWELL * 100.0
    np.fill_diagonal(expected, 0.0)
    assert np.allclose(matrix, expected, rtol=1e-9, atol=0.0)


def planted(changes):
    maxwell = MAXWELL.copy()
    for (i, j), value in changes.items():
        maxwell[i, j] = value
    return maxwell


@pytest.mark.parametrize("maxwell, reason", [
    (planted({(0, 1): -0.121}),               r"not symmetric, \[0,1\]"),
    (MAXWELL[:2, :2],                         "2 lines solved, the structure has 3"),
    (np.ones((3, 2)),                         "not square"),
    (planted({(0, 2): 0.004, (2, 0): 0.004}), "negative coupling .* between l0 and l2"),
    (planted({(1, 1): 0.240}),                "line l1 has c_ground 0 fF"),
    (planted({(1, 1): 0.200}),                "line l1 has c_ground -4 fF"),
], ids=["asymmetric", "wrong_size", "not_square", "negative_coupling", "zero_ground", "negative_ground"])
def test_refused_matrix(tmp_path, maxwell, reason):
    path = tmp_path / f"{STRUCTURE.name}.spice"
    with pytest.raises(SolverError, match=reason) as caught:
        solver.write_capacitors(path, STRUCTURE, maxwell)
    assert STRUCTURE.name in str(caught.value)
    assert not path.exists()


# ---------------------------------------------------------------------------
# Per-line table
# ---------------------------------------------------------------------------

def test_table_matches_direct_solve(sky130, tmp_path):
    structures = [Structure(OVER_MET1, MIN_WIDTH, MIN_WIDTH, count, length)
                  for count in (3, 5) for length in (100.0, 200.0)]
    table, times = solver.solver_table(structures, "tt", sky130, tmp_path, workers=2)
    per_length = extract.per_length(table)

    production = GridSpec.production(MIN_WIDTH)
    direct = {}
    for structure in structures[::2]:
        section = fieldsolver.cross_section(structure, sky130, "tt")
        direct[structure.bus] = fieldsolver.solve(section, production)

    assert sorted(per_length["bus"].unique()) == sorted(direct)
    assert sorted(times["bus"]) == sorted(direct)
    assert (times["cpu_s"] > 0).all() and list(times.set_index("bus").loc[sorted(direct), "lines"]) == [3, 5]
    for bus, solution in direct.items():
        count = len(solution.maxwell)
        rows = per_length[per_length["bus"] == bus].set_index("line")
        assert list(rows.index) == list(range(count))
        for line in range(count):
            assert rows.loc[line, "c_ground"] == pytest.approx(solution.ground[line], rel=1e-5)
            assert abs(rows.loc[line, "c_ground_end"]) <= 1e-6 * 100.0 * solution.ground[line]
            for k in range(1, count - line):
                value = solution.coupling[line, line + k]
                assert rows.loc[line, f"c_couple_{k}"] == pytest.approx(value, rel=1e-5)
                assert abs(rows.loc[line, f"c_couple_{k}_end"]) <= 1e-6 * 100.0 * value

    for structure in structures:
        ground, matrix = extract.parse_spice(tmp_path / f"{structure.name}.spice", structure.count)
        solution = direct[structure.bus]
        assert ground == pytest.approx(solution.ground * structure.length, rel=1e-8)
        assert np.allclose(matrix, solution.coupling * structure.length, rtol=1e-8, atol=0.0)


# ---------------------------------------------------------------------------
# Settling on the solver
# ---------------------------------------------------------------------------

def test_no_knee_inside_fifteen_lines(sky130):
    production = GridSpec.production(MIN_WIDTH)
    series = {}
    for count in range(3, 16, 2):
        structure = Structure(OVER_SUBSTRATE, MIN_WIDTH, MIN_WIDTH, count, 1.0)
        section = fieldsolver.cross_section(structure, sky130, "tt")
        series[count] = fieldsolver.solve(section, production).middle()["c_ground"]

    result = settle.settling_count(series)
    assert result == Settling(7, True)
    assert str(result) == "more than 7"


# ---------------------------------------------------------------------------
# Accuracy figures
# ---------------------------------------------------------------------------

HEADER = "check,bus,worst_pct"
GOOD_ROWS = ["pitch,met2_over_met1_w0p14_s0p14_n5,0.2623",
             "pitch,met2_over_met1_w0p28_s1p12_n5,0.5001",
             "box,met2_over_sub_w0p14_s0p14_n3,0.1293",
             "box,met2_over_sub_w0p28_s1p12_n21,0.4999"]


def write_accuracy(path, rows, header=HEADER):
    path.write_text("\n".join([header] + list(rows)) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_figures_as_they_are_in_both_orders(tmp_path, order):
    path = write_accuracy(tmp_path / "accuracy.csv", GOOD_ROWS[::order])
    figures = solver.accuracy_figures(path)

    assert figures == {"pitch": (0.5001, "met2_over_met1_w0p28_s1p12_n5"),
                       "box":   (0.4999, "met2_over_sub_w0p28_s1p12_n21")}


def test_missing_table(tmp_path):
    with pytest.raises(SolverError, match="absent.csv: solver accuracy table missing"):
        solver.accuracy_figures(tmp_path / "absent.csv")


NO_WORST_HEADER = HEADER.rsplit(",", 1)[0]
NO_WORST_ROWS = [row.rsplit(",", 1)[0] for row in GOOD_ROWS]
EMPTY_CELL = "box,met2_over_sub_w0p14_s0p14_n21,"
GARBLED = "box,met2_over_sub_w0p14_s0p14_n21,0.1x"
NEGATIVE = "box,met2_over_sub_w0p14_s0p14_n21,-0.1"
UNKNOWN = "grid,met2_over_sub_w0p14_s0p14_n3,0.1"


@pytest.mark.parametrize("rows, header, reason", [
    (GOOD_ROWS[:2],                HEADER,           "no box rows"),
    (GOOD_ROWS[2:],                HEADER,           "no pitch rows"),
    (NO_WORST_ROWS,                NO_WORST_HEADER,  "no column worst_pct"),
    (GOOD_ROWS[:3] + [EMPTY_CELL], HEADER,           "a box row holds no magnitude"),
    (GOOD_ROWS[:3] + [GARBLED],    HEADER,           "a box row holds no magnitude"),
    (GOOD_ROWS[:3] + [NEGATIVE],   HEADER,           "a box row holds no magnitude"),
    (GOOD_ROWS + [UNKNOWN],        HEADER,           "unknown check grid"),
], ids=["no_box", "no_pitch", "no_column", "empty_cell", "garbled", "negative", "unknown_check"])
def test_refused_table(tmp_path, rows, header, reason):
    path = write_accuracy(tmp_path / "accuracy.csv", rows, header)
    with pytest.raises(SolverError, match=reason) as caught:
        solver.accuracy_figures(path)
    assert str(path) in str(caught.value)


# ---------------------------------------------------------------------------
# Production solves taken from the series
# ---------------------------------------------------------------------------

def test_a_bus_of_any_length_has_one_cross_section(sky130):
    family = Family("met3", "met2")
    short = fieldsolver.cross_section(Structure(family, 0.3, 0.6, 5, 100), sky130, "tt")
    unit = fieldsolver.cross_section(Structure(family, 0.3, 0.6, 5, 1.0), sky130, "tt")
    assert short == unit and hash(short) == hash(unit)


def test_accuracy_reuses_the_series_solves(sky130, monkeypatch):
    family = Family("met5", "met4")
    solved_names = []

    def maxwell(count):
        return np.eye(count) * 2.01 - 0.01

    def fake(tasks, workers=None):
        solved_names.extend(task.name for task in tasks)
        return [fieldsolver.Solution(maxwell(len(task.section.lines)), 0) for task in tasks]

    monkeypatch.setattr(solver, "solve_all", fake)
    spec = GridSpec.production(fieldsolver.grid_base(family, sky130))
    cases = solver.accuracy_cases(family, sky130, "tt")
    known = {(section, spec): fieldsolver.Solution(maxwell(len(section.lines)), 0)
             for check, name, section in cases if check == "box"}
    table = solver.accuracy([family], sky130, "tt", solved=known)
    assert len(table) == len(cases)
    box_cases = sum(1 for check, _, _ in cases if check == "box")
    assert not [name for name in solved_names if name.endswith("box production")]
    assert sum(1 for name in solved_names if name.endswith("box reference")) == box_cases
    assert sum(1 for name in solved_names if name.endswith("pitch production")) == len(cases) - box_cases
