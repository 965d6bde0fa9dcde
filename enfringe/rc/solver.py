# ---------------------------------------------------------------------------
# solver.py: field-solver runs and their per-line table
# ---------------------------------------------------------------------------

import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from enfringe import jobs
from enfringe.rc import extract, fieldsolver, structures
from enfringe.rc.fieldsolver import GridSpec, SolverError
from enfringe.rc.structures import Structure


@dataclass(frozen=True)
class Task:
    name: str
    section: fieldsolver.CrossSection
    spec: GridSpec


def _solve(task):
    start = time.process_time()
    try:
        solution = fieldsolver.solve(task.section, task.spec)
    except Exception as error:
        raise SolverError(f"{task.name}: {error}") from None
    solution.seconds = time.process_time() - start
    return solution


def grid_nodes(task):
    x, z = fieldsolver.make_grid(task.section, task.spec)
    return len(x) * len(z)


def solve_all(tasks, workers=None):
    """Solution of every task, largest grids first on the pool: a four times finer grid
    of a wide bus took 54 s where most solves take under 2 s."""
    order = sorted(range(len(tasks)), key=lambda i: -grid_nodes(tasks[i]))
    results = jobs.map_calls(_solve, [tasks[i] for i in order], workers, "field solver")
    out = [None] * len(tasks)
    for index, solution in zip(order, results):
        out[index] = solution
    return out


# ---------------------------------------------------------------------------
# Capacitor files
# ---------------------------------------------------------------------------

def write_capacitors(path, structure, maxwell_per_um):
    """Line capacitances of one structure as a SPICE file that Magic's parser reads.

    A 2D solve has no line end, so each value is the per-um value times the
    structure's length.
    """
    name = structure.name
    fieldsolver.check_symmetric(maxwell_per_um, name)
    count = structure.count
    if maxwell_per_um.shape != (count, count):
        raise SolverError(f"{name}: {maxwell_per_um.shape[0]} lines solved, the structure has {count}")
    total = np.asarray(maxwell_per_um) * structure.length
    ground = total.sum(axis=1)

    lines = [f"* field solver: {name}", ""]
    number = 0
    for i in range(count):
        if not ground[i] > 0:
            raise SolverError(f"{name}: line l{i} has c_ground {ground[i]:.6g} fF")
        lines.append(f"C{number} l{i} VSUBS {ground[i]:.9g}f")
        number += 1
        for j in range(i + 1, count):
            coupling = -0.5 * (total[i, j] + total[j, i])
            if coupling < 0:
                raise SolverError(f"{name}: negative coupling {coupling:.6g} fF between l{i} and l{j}")
            lines.append(f"C{number} l{i} l{j} {coupling:.9g}f")
            number += 1
    lines.append(".end")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# Per-line table
# ---------------------------------------------------------------------------

def solver_table(structures, corner, kit, run_dir, workers=None, solved=None):
    """Solve every bus once, write each structure's file and read it back as Magic's are.

    Returns the per-line table and the grid size and CPU time of each solve. A dict
    given as solved collects each solution under its (cross-section, grid).
    """
    buses = {}
    for structure in sorted(structures, key=lambda s: s.name):
        buses.setdefault(structure.bus, []).append(structure)

    tasks = []
    for bus, members in buses.items():
        section = fieldsolver.cross_section(members[0], kit, corner)
        spec = GridSpec.production(fieldsolver.grid_base(members[0].family, kit))
        tasks.append(Task(bus, section, spec))
    solutions = solve_all(tasks, workers)
    if solved is not None:
        solved.update({(task.section, task.spec): solution for task, solution in zip(tasks, solutions)})

    run_dir = Path(run_dir)
    style = kit.corner(corner).magic_style
    rows, times = [], []
    for (bus, members), solution in zip(buses.items(), solutions):
        times.append({"bus": bus, "lines": members[0].count, "nodes": solution.nodes,
                      "cpu_s": solution.seconds})
        for structure in members:
            path = write_capacitors(run_dir / f"{structure.name}.spice", structure, solution.maxwell)
            ground, matrix = extract.parse_spice(path, structure.count)
            r_line = kit.sheet_resistance(structure.family.layer, style) * structure.length / structure.width
            rows += extract.line_rows(structure, corner, ground, matrix, r_line)
    return extract.LineTable.from_rows(rows), pd.DataFrame(times)


# ---------------------------------------------------------------------------
# Endless bus
# ---------------------------------------------------------------------------

def infinite_table(keys, kit, corner, workers=None, solved=None):
    """Middle-line c_ground (fF/um) of an endless bus at each (family, width, spacing);
    solved collects the solutions as solver_table does."""
    tasks = []
    for family, width, spacing in keys:
        spec = GridSpec.production(fieldsolver.grid_base(family, kit))
        section = fieldsolver.infinite_bus(family, width, spacing, kit, corner)
        tasks.append(Task(f"{family.name} W {width:g} S {spacing:g} endless", section, spec))
    solutions = solve_all(tasks, workers)
    if solved is not None:
        solved.update({(task.section, task.spec): solution for task, solution in zip(tasks, solutions)})
    rows = [{"family": family.name, "width": width, "spacing": spacing, "c_ground": float(solution.maxwell[0, 0])}
            for (family, width, spacing), solution in zip(keys, solutions)]
    return pd.DataFrame(rows)


def infinite_limits(frame):
    """{(family, width, spacing): c_ground} of an endless-bus table."""
    return {(row.family, float(row.width), float(row.spacing)): float(row.c_ground) for row in frame.itertuples()}


# ---------------------------------------------------------------------------
# Solver accuracy
# ---------------------------------------------------------------------------

PITCH_COUNT = 5                 # lines of the bus whose grid is checked


def accuracy_cases(family, kit, corner):
    """(check, name, section) triples of one family.

    The grid is checked on a 5-line bus and on the endless bus at each solver width
    and at the least and widest fit spacing. The box is checked on the narrowest, a
    middle and the widest odd fit bus at those corners, on every odd fit bus at the widest
    width and spacing of the met2 families, where the coupling to the edge lines
    moves most with the box, and on the 31-line bus at the widest spacing that holds it.
    """
    fit_counts = [count for count in structures.SOLVER_FIT_COUNTS if count % 2]
    spacings = structures.solver_fit_spacings(family, kit)
    spacings = (spacings[0], spacings[-1])
    widths = structures.solver_widths(family, kit)
    full = family in structures.met2_families()
    cases = []
    for width in widths:
        for spacing in spacings:
            structure = Structure(family, width, spacing, PITCH_COUNT, 1.0)
            cases.append(("pitch", structure.bus, fieldsolver.cross_section(structure, kit, corner)))
            cases.append(("pitch", f"{family.name}_w{structures.format_um(width)}_s{structures.format_um(spacing)}"
                                   "_endless", fieldsolver.infinite_bus(family, width, spacing, kit, corner)))
            widest = width == widths[-1] and spacing == spacings[-1]
            box_counts = fit_counts if (widest and full) else (fit_counts[0], fit_counts[len(fit_counts) // 2],
                                                               fit_counts[-1])
            for count in box_counts:
                structure = Structure(family, width, spacing, count, 1.0)
                cases.append(("box", structure.bus, fieldsolver.cross_section(structure, kit, corner)))
    largest = max(structures.SOLVER_HELDOUT_COUNTS)
    holding = [spacing for spacing, counts in structures.solver_heldout_spacings(family, kit) if largest in counts]
    if holding:
        structure = Structure(family, widths[-1], max(holding), largest, 1.0)
        cases.append(("box", structure.bus, fieldsolver.cross_section(structure, kit, corner)))
    return cases


def accuracy(families, kit, corner, workers=None, solved=None, sample=None):
    """Middle-line change (percent) of every accuracy case; one row per case.

    A production solve already in solved {(cross-section, grid): solution}, from the
    series or the endless buses, is taken from there rather than solved again. A
    sample, a set of (family name, check, bus), takes those cases alone, of any
    family, and every one of them must still exist."""
    if sample is not None:
        names = {name for name, _, _ in sample}
        families = [family for family in structures.kit_families() if family.name in names]
        unknown = names - {family.name for family in families}
        if unknown:
            raise SolverError(f"accuracy sample names no family of the kit: {', '.join(sorted(unknown))}")
    cases, tasks = [], []
    for family in families:
        spec = GridSpec.production(fieldsolver.grid_base(family, kit))
        for check, name, section in accuracy_cases(family, kit, corner):
            if sample is not None and (family.name, check, name) not in sample:
                continue
            pair = fieldsolver.check_pair(check, section, spec)
            for role, part in zip(("reference", "production"), pair):
                tasks.append(Task(f"{name} {check} {role}", *part))
            cases.append((family, check, name, section))
    if sample is not None:
        stale = sample - {(family.name, check, name) for family, check, name, _ in cases}
        if stale:
            raise SolverError("accuracy sample names cases the solver no longer checks: "
                              + ", ".join(" ".join(case) for case in sorted(stale)))
    solved = solved or {}
    missing = [task for task in tasks if (task.section, task.spec) not in solved]
    fresh = dict(zip(((task.section, task.spec) for task in missing), solve_all(missing, workers)))
    solutions = [solved.get((task.section, task.spec)) or fresh[(task.section, task.spec)] for task in tasks]

    rows = []
    for number, (family, check, name, section) in enumerate(cases):
        reference = solutions[2 * number].middle()
        production = solutions[2 * number + 1].middle()
        changes = fieldsolver.changes_pct(reference, production)
        worst, quantity = fieldsolver.worst_change(changes)
        rows.append({"family": family.name, "check": check, "bus": name,
                     "box_um": section.box_distance if section.walls != "periodic" else section.lid_distance,
                     "c_ground_pct": changes["c_ground"],
                     "c_couple_1_pct": changes.get("c_couple_1", float("nan")),
                     "values": len(changes), "worst_pct": worst, "worst_of": quantity,
                     "passes": worst < fieldsolver.ACCURACY_LIMIT_PCT})
    return pd.DataFrame(rows)


def accuracy_figures(path):
    """Worst grid and box change (percent) of a written accuracy table, with their buses."""
    path = Path(path)
    if not path.is_file():
        raise SolverError(f"{path}: solver accuracy table missing")
    frame = pd.read_csv(path)
    for column in ("check", "bus", "worst_pct"):
        if column not in frame.columns:
            raise SolverError(f"{path}: no column {column}")
    unknown = sorted(set(frame["check"].astype(str)) - {"pitch", "box"})
    if unknown:
        raise SolverError(f"{path}: unknown check {', '.join(unknown)}")
    figures = {}
    for check in ("pitch", "box"):
        rows = frame[frame["check"] == check]
        if rows.empty:
            raise SolverError(f"{path}: no {check} rows")
        values = pd.to_numeric(rows["worst_pct"], errors="coerce").to_numpy(dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise SolverError(f"{path}: a {check} row holds no magnitude")
        worst = int(np.argmax(values))
        figures[check] = (float(values[worst]), rows["bus"].iloc[worst])
    return figures
