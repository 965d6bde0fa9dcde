# ---------------------------------------------------------------------------
# test_reference.py: reference netlists and their convergence
# ---------------------------------------------------------------------------

import ast
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pandas as pd
import pytest

from enfringe.prove import paper, reference, replay
from enfringe.rc.structures import Family, Structure

ROOT = Path(__file__).resolve().parents[1]
PAPER_TEXT = ROOT / "tests" / "fixtures" / "crosstalk_paper.txt"


# ---------------------------------------------------------------------------
# Separate route
# ---------------------------------------------------------------------------

def enfringe_imports(module):
    """Every enfringe module that a module imports, directly or through others."""
    seen, queue = set(), [module]
    while queue:
        name = queue.pop()
        if name in seen:
            continue
        seen.add(name)
        try:
            spec = importlib.util.find_spec(name)
        except ModuleNotFoundError:
            continue
        if spec is None or spec.origin is None or not spec.origin.endswith(".py"):
            continue
        tree = ast.parse(Path(spec.origin).read_text())
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    package = name if spec.submodule_search_locations else name.rpartition(".")[0]
                    base = importlib.util.resolve_name("." * node.level + base, package)
                names = [base] + [f"{base}.{alias.name}" for alias in node.names]
            else:
                continue
            queue += [n for n in names if n.startswith("enfringe")]
    return seen


@pytest.mark.parametrize("module", ["enfringe.prove.reference", "enfringe.prove.replay"])
def test_reference_path_imports_nothing_from_write(module):
    reached = enfringe_imports(module)
    assert "enfringe.prove.paper" in reached or module.endswith("replay")
    assert not [name for name in reached if name.startswith("enfringe.write")]


def test_the_import_walk_sees_write_where_it_is_imported():
    assert "enfringe.write.ladder" in enfringe_imports("enfringe.prove.ladders")


def test_the_import_walk_follows_relative_imports(tmp_path, monkeypatch):
    package = tmp_path / "enfringe_walk_probe"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "first.py").write_text("from .second import value\n")
    (package / "second.py").write_text("from enfringe.write import ladder\nvalue = 1\n")
    monkeypatch.syspath_prepend(str(tmp_path))
    reached = enfringe_imports("enfringe_walk_probe.first")
    assert "enfringe_walk_probe.second" in reached
    assert "enfringe.write.ladder" in reached


def test_a_fresh_interpreter_loads_nothing_from_write():
    code = ("import sys, enfringe.prove.reference, enfringe.prove.replay; "
            "print(' '.join(m for m in sys.modules if m.startswith('enfringe.write')))")
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True, cwd=ROOT)
    assert result.stdout.strip() == ""


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

def magic_frame(structure, corner="tt", lines=None):
    rows = []
    for line in (range(structure.count) if lines is None else lines):
        row = {"structure": structure.name, "corner": corner, "line": line, "c_ground": 10.0 + line}
        for k in range(1, structure.count):
            row[f"c_couple_{k}"] = 3.0 / k if line + k < structure.count else float("nan")
        rows.append(row)
    return pd.DataFrame(rows)


STRUCTURE = Structure(Family("met2", "met1"), 0.14, 0.14, 3, 1000.0)


def test_magic_values_hold_every_pair_and_sheet_resistance():
    values = reference.magic_values(magic_frame(STRUCTURE), STRUCTURE, "tt", 0.125)
    assert values.ground == [10.0, 11.0, 12.0]
    assert values.coupling == {(0, 1): 3.0, (0, 2): 1.5, (1, 2): 3.0}
    assert values.resistance[0] == pytest.approx(0.125 * 1000.0 / 0.14)
    assert values.totals()[1] == pytest.approx(17.0)


def test_magic_values_missing_line_fails():
    with pytest.raises(reference.ReferenceError, match="holds lines"):
        reference.magic_values(magic_frame(STRUCTURE, lines=[0, 2]), STRUCTURE, "tt", 0.125)
    with pytest.raises(reference.ReferenceError, match="holds lines"):
        reference.magic_values(magic_frame(STRUCTURE), STRUCTURE, "ss", 0.125)


def test_negative_value_fails():
    frame = magic_frame(STRUCTURE)
    frame.loc[1, "c_couple_1"] = -0.1
    with pytest.raises(reference.ReferenceError, match="negative"):
        reference.magic_values(frame, STRUCTURE, "tt", 0.125)


def test_solver_values_scale_per_um_by_length():
    frame = magic_frame(STRUCTURE).rename(columns={"structure": "bus"})
    frame["bus"] = STRUCTURE.bus
    values = reference.solver_values(frame, STRUCTURE, "tt", 12.8)
    assert values.ground[2] == pytest.approx(12000.0)
    assert values.coupling[(0, 2)] == pytest.approx(1500.0)


def test_paper_values_by_hand():
    values = reference.paper_values(PAPER_TEXT)
    # line 4: (114 + 2 x 13.9 + 2 x 2.29) pF/m over 1300 um
    assert values.totals()[3] == pytest.approx(146.38 * 1.3, rel=1e-9)
    assert values.totals()[3] == pytest.approx(190.3, rel=1e-3)
    assert values.resistance == [15 * 5.2] * 7
    assert values.coupling[(2, 4)] == pytest.approx(2.29 * 1.3)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def element_sum(text, pattern):
    return sum(float(line.split()[3].rstrip("f")) for line in text.splitlines() if re.match(pattern, line))


@pytest.mark.parametrize("sections", [1, 6])
def test_netlist_sums_to_the_values(sections):
    values = reference.magic_values(magic_frame(STRUCTURE), STRUCTURE, "tt", 0.125)
    text = reference.netlist(values, sections)
    assert re.search(rf"^\.subckt network n0_0 n1_0 n2_0 n0_{sections} n1_{sections} n2_{sections}$", text, re.M)
    assert element_sum(text, r"Rw1_") == pytest.approx(values.resistance[1])
    assert element_sum(text, r"Cg2_") == pytest.approx(12.0)
    assert element_sum(text, r"Cc0_2_") == pytest.approx(1.5)
    assert element_sum(text, rf"Cg0_{sections} ") == pytest.approx(10.0 / sections / 2)


# ---------------------------------------------------------------------------
# Convergence
# ---------------------------------------------------------------------------

def outcome(delay, glitch):
    return replay.Outcome(delay, {0: glitch})


def test_largest_change_in_both_orders():
    coarse = {"a": outcome(100.0, 1.0), "b": outcome(100.0, 1.0)}
    fine = {"a": outcome(100.3, 1.0), "b": outcome(100.0, 0.99)}
    assert reference.largest_change(coarse, fine) == pytest.approx(0.01)
    fine = {"a": outcome(100.0, 0.99), "b": outcome(100.3, 1.0)}
    assert reference.largest_change(coarse, fine) == pytest.approx(0.01)


def fake_runs(monkeypatch, delays):
    """replay.run stand-in: the delay of each section count from a table."""
    calls = []

    def run(items, workers=None, label=""):
        calls.append([item[0].name for item in items])
        return [{"rise": outcome(delays[int(item[0].name[1:])], 1.0)} for item in items]

    monkeypatch.setattr(reference.replay, "run", run)
    return calls


def one_bus():
    values = reference.magic_values(magic_frame(STRUCTURE), STRUCTURE, "tt", 0.125)
    return [("bus", values, [replay.Case("rise", (0,), 0)], replay.Stimulus(1.0, 100.0, 20e-12, 0.0))]


def test_convergence_stops_at_the_first_small_doubling(monkeypatch):
    fake_runs(monkeypatch, {10: 1.0, 20: 1.005, 40: 1.0075, 80: 1.0085})
    found, = reference.converge(one_bus(), Path("/nonexistent"), 1)
    assert found.sections == 80
    assert found.outcomes["rise"].delay == 1.0085


def test_convergence_limit_just_past_doubles_again(monkeypatch):
    fake_runs(monkeypatch, {10: 1.0, 20: 1.0020001, 40: 1.0020002})
    found, = reference.converge(one_bus(), Path("/nonexistent"), 1)
    assert found.sections == 40
    fake_runs(monkeypatch, {10: 1.0, 20: 1.0019999})
    found, = reference.converge(one_bus(), Path("/nonexistent"), 1)
    assert found.sections == 20


def test_no_convergence_fails(monkeypatch):
    delays = {10 * 2 ** n: 1.0 + 0.01 * n for n in range(reference.MOST_DOUBLINGS + 2)}
    fake_runs(monkeypatch, delays)
    with pytest.raises(reference.ReferenceError, match="did not converge"):
        reference.converge(one_bus(), Path("/nonexistent"), 1)


def test_paper_reference_converges_in_ngspice(tmp_path):
    values = reference.paper_values(PAPER_TEXT)
    stimulus = replay.Stimulus(paper.SUPPLY_V, paper.SOURCE_OHM, paper.EDGE_S, paper.SUPPLY_V)
    found, = reference.converge([("paper", values, [replay.Case("line4", (3,), 3)], stimulus)], tmp_path, 2,
                                start=paper.SECTIONS)
    assert found.change < reference.CONVERGENCE_LIMIT
    # line 4 is mostly its source resistor into 190 fF: the delay lies near 0.69 R_p C
    assert found.outcomes["line4"].delay == pytest.approx(0.693 * 1000.0 * 190.3e-15, rel=0.15)
    assert found.outcomes["line4"].glitch[4] > found.outcomes["line4"].glitch[5] > 0


# ---------------------------------------------------------------------------
# Stage forms of a bus
# ---------------------------------------------------------------------------

def three_lines():
    return reference.BusValues("three", 1000.0, [100.0, 110.0, 120.0], [10.0, 11.0, 12.0],
                               {(0, 1): 3.0, (0, 2): 0.5, (1, 2): 2.0})


def test_grounded_puts_each_coupling_on_both_lines():
    grounded = three_lines().grounded()
    assert grounded.ground == [13.5, 16.0, 14.5] and grounded.coupling == {}


def test_reordered_moves_lines_and_their_couplings():
    moved = three_lines().reordered([2, 0, 1])
    assert moved.ground == [12.0, 10.0, 11.0] and moved.resistance == [120.0, 100.0, 110.0]
    assert moved.coupling == {(0, 1): 0.5, (0, 2): 2.0, (1, 2): 3.0}


def test_reordered_with_a_lost_line_fails():
    with pytest.raises(reference.ReferenceError, match="not an order"):
        three_lines().reordered([0, 0, 1])


def test_elements_keep_a_zero_coupling_only_when_asked():
    bus = reference.BusValues("two", 100.0, [10.0, 10.0], [1.0, 1.0], {(0, 1): 0.0})
    node = lambda line, index: f"n{line}_{index}"
    assert not [e for e in reference.elements(bus, 2, node) if e[0].startswith("Cc")]
    kept = [e for e in reference.elements(bus, 2, node, keep_zero=True) if e[0].startswith("Cc")]
    assert [value for _, _, _, value, _ in kept] == [0.0, 0.0, 0.0]
