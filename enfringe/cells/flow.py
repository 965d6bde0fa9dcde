# ---------------------------------------------------------------------------
# flow.py: characterisation stage of the cells at every corner
# ---------------------------------------------------------------------------

import re
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from enfringe import jobs
from enfringe.cells import cells as cells_module
from enfringe.cells import characterise, final_grid
from enfringe.cells.characterise import TOLERANCE, FLOOR_NS, Point
from enfringe.cells.model import CellModel, Pin, PowerGroup, Table, TimingGroup
from enfringe.cells import model as model_module
from enfringe.write import liberty

CORNERS = ("tt", "ss", "ff")

POWER_SPREAD   = 0.10     # a state this far from the mean energy gets its own group
POWER_FLOOR_PJ = 0.0005

# sources and load of a point, in devices, for ordering the arc jobs
POINT_DEVICES  = 4

# rough points of an arc refined whole, in the same order
REFINED_POINTS = 300


class CellFlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Per-arc results
# ---------------------------------------------------------------------------

@dataclass
class ArcResult:
    arc: object
    refinement: object
    grid: dict              # Point -> {state label: Measured}
    kit_index: tuple        # kit index_1, index_2
    runs: int
    simulated: int
    seconds: float = 0.0    # wall time of the job on its one core
    between: object = None  # characterise.Between of the centre stage
    centres: dict = None    # Point -> {state label: Measured} at every centre of the final grid
    windows: dict = None    # (Point, state label) -> Window of every grid point and centre
    digest: str = ""        # of the arc's inputs, final_grid.arc_digest
    source: str = "refined"     # or "committed grid", where the run took a committed final grid


def characterise_arc(cell, arc, conditions, header, netlist, folder, kit_index, statics):
    began = time.monotonic()
    index_1, index_2 = kit_index
    leakage = characterise.leakage_currents(statics)
    runner = characterise.ArcRunner(cell, arc, conditions, header, netlist, folder, max(index_2), leakage)
    store = {}

    def evaluate(pairs):
        fresh = [Point(*pair) for pair in pairs if Point(*pair) not in store]
        store.update(runner.measure(fresh, bounds(store, fresh)))
        return {pair: vector(store[Point(*pair)], arc) for pair in pairs}

    refinement, values = characterise.refine(evaluate, index_1, index_2)
    between = characterise.refine_between(evaluate, refinement, dict(values))
    grid = {Point(x1, x2): store[Point(x1, x2)] for x1 in refinement.index_1 for x2 in refinement.index_2}
    centres = {Point(*point): store[Point(*point)] for point in between.centres}
    windows = {key: window for key, window in runner.windows.items() if key[0] in grid or key[0] in centres}
    return ArcResult(arc, refinement, grid, kit_index, runner.runs, runner.simulated, time.monotonic() - began,
                     between, centres, windows)


def characterise_final(cell, arc, conditions, header, netlist, folder, kit_index, final, statics):
    """An arc on a committed final grid: every grid point and cell centre run once in the
    window that the full run kept, with the grid record of that run."""
    began = time.monotonic()
    leakage = characterise.leakage_currents(statics)
    runner = characterise.ArcRunner(cell, arc, conditions, header, netlist, folder, max(kit_index[1]), leakage)
    points = [Point(x1, x2) for x1 in final.index_1 for x2 in final.index_2]
    cells = characterise.cell_centres(final.index_1, final.index_2)
    centres = [Point(*point) for point in sorted(cells)]
    store = runner.measure_in(points + centres, final.windows)

    refinement = characterise.Refinement(list(final.index_1), list(final.index_2), **final.refinement)
    values = {(point.slew, point.load): vector(by_state, arc) for point, by_state in store.items()}
    ratios = characterise.centre_ratios(values, cells)
    worst, worst_at = max((ratio, point) for point, ratio in ratios.items())
    between = characterise.Between(final.between["added_1"], final.between["added_2"], final.between["checked"],
                                   worst, worst_at, sorted(cells))
    if round(worst, 4) != final.between["worst"]:
        raise CellFlowError(f"{folder}: {arc.name} at {conditions.corner}: worst centre {worst:.4f} of its limit, "
                            f"the full run found {final.between['worst']:.4f} on the same grid")
    return ArcResult(arc, refinement, {point: store[point] for point in points}, kit_index, runner.runs,
                     runner.simulated, time.monotonic() - began, between, {point: store[point] for point in centres},
                     dict(runner.windows), source="committed grid")


def bounds(store, points):
    """Rough values of new points from the measured points around them."""
    slews = sorted({point.slew for point in store})
    loads = sorted({point.load for point in store})
    out = {}
    for point in points:
        around = [store[Point(x1, x2)] for x1 in _bracket(slews, point.slew) for x2 in _bracket(loads, point.load)
                  if Point(x1, x2) in store]
        if around:
            out[point] = {label: characterise.Rough.of([by_state[label] for by_state in around])
                          for label in around[0]}
    return out


def _bracket(values, x):
    if x in values:
        return [x]
    below = [v for v in values if v < x]
    above = [v for v in values if v > x]
    return ([below[-1]] if below else []) + ([above[0]] if above else [])


def vector(by_state, arc):
    """Timing values of every state at a point, the quantities refinement judges."""
    return [getattr(by_state[state.label], name) for state in arc.states for name in characterise.QUANTITIES]


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def slowest(by_state, labels, edge):
    """Label of the state with the largest delay of one output edge; ties keep the first."""
    return max(labels, key=lambda label: getattr(by_state[label], f"delay_{edge}"))


def timing_tables(result, labels):
    """cell_rise, cell_fall and the transitions of the slowest of `labels` at each point,
    each transition taken from the state whose delay was picked."""
    index_1, index_2 = result.refinement.index_1, result.refinement.index_2
    tables = {}
    for edge in ("rise", "fall"):
        delays, slews = [], []
        for x1 in index_1:
            delay_row, slew_row = [], []
            for x2 in index_2:
                by_state = result.grid[Point(x1, x2)]
                label = slowest(by_state, labels, edge)
                delay_row.append(getattr(by_state[label], f"delay_{edge}"))
                slew_row.append(getattr(by_state[label], f"slew_{edge}"))
            delays.append(delay_row)
            slews.append(slew_row)
        tables[f"cell_{edge}"] = Table(list(index_1), list(index_2), delays)
        tables[f"{edge}_transition"] = Table(list(index_1), list(index_2), slews)
    return tables


def states_differ(result, labels, tolerance=TOLERANCE, floor=FLOOR_NS):
    """True where some state lies further from the slowest than the interpolation limit."""
    for by_state in result.grid.values():
        for edge in ("rise", "fall"):
            worst = by_state[slowest(by_state, labels, edge)]
            for label in labels:
                for name in (f"delay_{edge}", f"slew_{edge}"):
                    picked, other = getattr(worst, name), getattr(by_state[label], name)
                    if abs(picked - other) > max(tolerance * abs(picked), floor):
                        return True
    return False


def timing_groups(result):
    arc = result.arc
    senses = arc.senses()
    groups = []
    for sense in senses:
        states = [state for state in arc.states if state.sense == sense]
        labels = [state.label for state in states]
        when = "" if len(senses) == 1 else " | ".join(f"({state.when})" if len(states) > 1 else state.when
                                                        for state in states)
        groups.append(TimingGroup(arc.pin, sense, when, timing_tables(result, labels)))
        if len(states) > 1 and states_differ(result, labels):
            for state in states:
                groups.append(TimingGroup(arc.pin, sense, state.when, timing_tables(result, [state.label])))
    return groups


def power_groups(result, spread=POWER_SPREAD, floor=POWER_FLOOR_PJ):
    """Internal energy of each output edge: the mean over the arc's side states, and a
    conditioned group per state where some state lies further than `spread` from it."""
    index_1, index_2 = result.refinement.index_1, result.refinement.index_2
    labels = [state.label for state in result.arc.states]

    def tables(chosen):
        out = {}
        for edge in ("rise", "fall"):
            rows = [[sum(getattr(result.grid[Point(x1, x2)][label], f"energy_{edge}") for label in chosen)
                     / len(chosen) for x2 in index_2] for x1 in index_1]
            out[f"{edge}_power"] = Table(list(index_1), list(index_2), rows)
        return out

    mean = tables(labels)
    groups = [PowerGroup(result.arc.pin, "", mean)]
    if len(labels) > 1 and _energies_apart(result, mean, labels, spread, floor):
        groups += [PowerGroup(result.arc.pin, state.when, tables([state.label])) for state in result.arc.states]
    return groups


def _energies_apart(result, mean, labels, spread, floor):
    for i, x1 in enumerate(result.refinement.index_1):
        for j, x2 in enumerate(result.refinement.index_2):
            by_state = result.grid[Point(x1, x2)]
            for edge in ("rise", "fall"):
                middle = mean[f"{edge}_power"].values[i][j]
                for label in labels:
                    if abs(getattr(by_state[label], f"energy_{edge}") - middle) > max(spread * abs(middle), floor):
                        return True
    return False


def input_capacitance(result):
    """Charge over swing at the middle of the kit grid, the mean over the side states."""
    index_1, index_2 = result.kit_index
    by_state = result.grid[Point(index_1[len(index_1) // 2], index_2[len(index_2) // 2])]
    rise = sum(m.input_rise for m in by_state.values()) / len(by_state)
    fall = sum(m.input_fall for m in by_state.values()) / len(by_state)
    return rise, fall


def cell_model(cell, corner, results, statics):
    pins = []
    for pin in cell.inputs:
        rise, fall = input_capacitance(results[pin])
        pins.append(Pin(pin, "input", rise_capacitance=rise, fall_capacitance=fall))
    largest = max(max(result.refinement.index_2) for result in results.values())
    pins.append(Pin(cell.output, "output", function=cell.function.text, max_capacitance=largest))
    timing = [group for pin in cell.inputs for group in timing_groups(results[pin])]
    power = [group for pin in cell.inputs for group in power_groups(results[pin])]
    leakage = [(cells_module.state_when(state.levels), state.leakage) for state in statics]
    grid = {pin: results[pin].refinement.record() for pin in cell.inputs}
    return CellModel(cell.name, corner, cell.area, pins, timing, power, leakage, grid)


def centre_table(corner, cell, pin, centres):
    """Rows of the direct runs at every cell centre of an arc's final grid, per side state."""
    return [{"corner": corner, "cell": cell, "pin": pin, "slew": point.slew, "load": point.load, "state": label,
             **{name: getattr(measured, name) for name in characterise.QUANTITIES}}
            for point, by_state in sorted(centres.items(), key=lambda item: (item[0].slew, item[0].load))
            for label, measured in by_state.items()]


# ---------------------------------------------------------------------------
# Stage
# ---------------------------------------------------------------------------

def _run_jobs(tasks, workers, start, total, before):
    """Run (key, function, arguments) tasks on threads; raise after all when any failed."""
    done, errors = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(function, *arguments): key for key, function, arguments in tasks}
        for count, future in enumerate(as_completed(futures), before + 1):
            key = futures[future]
            try:
                done[key] = future.result()
            except Exception as error:  # every job runs; the first error is raised after
                errors.append(f"{key}: {error}")
            print(f"cells: {count} of {total} jobs done, {time.monotonic() - start:.0f} s "
                  f"({key[0]} {key[1].removeprefix('sky130_fd_sc_hd__')} {key[2] or 'states'})", flush=True)
    if errors:
        raise CellFlowError(f"{len(errors)} of {len(tasks)} characterisation jobs failed; first: {errors[0]}")
    return done


def device_count(subckt, source):
    """Devices of a subcircuit's text, every X or M line inside .subckt and .ends."""
    count = sum(1 for line in subckt.splitlines() if line[:1].upper() in ("X", "M"))
    if not count:
        name = subckt.split(maxsplit=2)[1] if len(subckt.split()) > 1 else "without a name"
        raise CellFlowError(f"{source}: subckt {name} holds no devices")
    return count


def job_weight(arc, devices):
    """Rough cost of an arc job, used to start the longest first: every side state
    runs the same points, each as costly as the cell's devices and the sources."""
    return len(arc.states) * (devices + POINT_DEVICES)


def longest_first(tasks, weights):
    """(key, function, arguments) tasks by falling weight; equal weights keep their order."""
    return sorted(tasks, key=lambda task: -weights[task[0]])


def load_cells(kit, corner, names=cells_module.CELLS):
    liberty = Path(kit.corner(corner).liberty)
    text = liberty.read_text()
    out = []
    for name in names:
        cell = cells_module.load_cell(kit, name, text, liberty)
        block = cells_module.liberty_cell_block(text, name, liberty)
        grids = {pin: cells_module.liberty_grid(block, pin, liberty) for pin in cell.inputs}
        out.append((cell, grids))
    return out


def run(kit, build="build", corners=CORNERS, names=cells_module.CELLS, workers=None, final=None):
    """Characterise every cell at every corner; writes build/cells/CORNER/CELL.json.

    final, {(corner, cell, pin): FinalGrid} of committed final grids, lets an arc whose
    inputs still have the committed digest run its final grid and centres alone; every
    other arc is refined whole.
    """
    # decks run in their own folders, so every path they name is absolute
    build = Path(build).resolve()
    start = time.monotonic()
    final = final or {}
    code = final_grid.code_parts()
    tasks = []
    weights = {}
    prepared = {}
    digests = {}
    for corner in corners:
        conditions = characterise.conditions(kit, corner)
        folder = build / "cells" / corner
        header = characterise.write_header(kit, conditions, folder / "models.spice")
        corner_parts = final_grid.corner_parts(conditions, header)
        loaded = load_cells(kit, corner, names)
        subckts = {cell.name: kit.cell_subckt(cell.name) for cell, _ in loaded}
        netlist = folder / "cells.spice"
        netlist.write_text("".join(subckts.values()))
        prepared[corner] = (conditions, loaded)
        for cell, grids in loaded:
            run_folder = folder / "run" / cell.name
            tasks.append(((corner, cell.name, None), characterise.run_states,
                          (cell, conditions, header, netlist, run_folder / "states")))
            devices = device_count(subckts[cell.name], kit.cell_spice)
            for arc in cell.arcs():
                key = (corner, cell.name, arc.pin)
                digests[key] = final_grid.arc_digest(code, corner_parts, cell, arc, subckts[cell.name],
                                                     grids[arc.pin])
                arguments = (cell, arc, conditions, header, netlist, run_folder / arc.pin, grids[arc.pin])
                committed = final.get(key)
                if committed is not None and committed.digest == digests[key]:
                    weights[key] = len(committed.windows) * (devices + POINT_DEVICES)
                    tasks.append((key, characterise_final, arguments + (committed,)))
                else:
                    if committed is not None:
                        print(f"cells: {' '.join(key)} has changed inputs (digest {digests[key]}, committed "
                              f"{committed.digest}), so it is refined whole", flush=True)
                    weights[key] = REFINED_POINTS * job_weight(arc, devices)
                    tasks.append((key, characterise_arc, arguments))

    workers = workers or jobs.worker_count()
    print(f"cells: {len(tasks)} jobs ({len(names)} cells at {', '.join(corners)}) on {workers} workers", flush=True)
    done = {}
    statics = [task for task in tasks if task[0][2] is None]
    done.update(_run_jobs(statics, workers, start, len(tasks), 0))
    # Every kit grid is 7 by 7, so side states alone ranked buf_8 with inv_1, and its
    # two-minute job at ff started among the last.
    arcs = longest_first([(key, function, arguments + (done[(key[0], key[1], None)],))
                          for key, function, arguments in tasks if key[2] is not None], weights)
    done.update(_run_jobs(arcs, workers, start, len(tasks), len(statics)))

    models = {}
    rows, centre_rows, window_rows = [], [], []
    for corner, (conditions, loaded) in prepared.items():
        for cell, _ in loaded:
            results = {pin: done[(corner, cell.name, pin)] for pin in cell.inputs}
            for pin, result in results.items():
                result.digest = digests[(corner, cell.name, pin)]
            model = cell_model(cell, corner, results, done[(corner, cell.name, None)])
            path = build / "cells" / corner / f"{cell.name}.json"
            model_module.write(model, path)
            models[(corner, cell.name)] = model
            check_committed(path, [final.get((corner, cell.name, pin)) for pin in cell.inputs], results)
            for pin, result in results.items():
                rows.append({"corner": corner, "cell": cell.name, "pin": pin, **result.refinement.record(),
                             **result.between.record(), "runs": result.runs, "points": result.simulated,
                             "seconds": round(result.seconds, 1), "source": result.source, "digest": result.digest,
                             "index_1_values": " ".join(map(repr, result.refinement.index_1)),
                             "index_2_values": " ".join(map(repr, result.refinement.index_2))})
                centre_rows += centre_table(corner, cell.name, pin, result.centres)
                window_rows += final_grid.window_rows(corner, cell.name, pin, result.windows)
    grid = pd.DataFrame(rows)
    centres = pd.DataFrame(centre_rows)
    windows = pd.DataFrame(window_rows)
    for corner in corners:
        grid[grid["corner"] == corner].to_csv(build / "cells" / corner / "grid.csv", index=False)
        centres[centres["corner"] == corner].to_csv(build / "cells" / corner / "centres.csv", index=False,
                                                    float_format="%.9g")
        windows[windows["corner"] == corner].to_csv(build / "cells" / corner / "windows.csv", index=False)
    committed = int((grid["source"] == "committed grid").sum())
    print(f"cells: characterised in {time.monotonic() - start:.0f} s, {committed} of {len(grid)} arcs on "
          "committed final grids", flush=True)
    return models


def check_committed(path, committed, results):
    """A cell whose every arc took its committed grid must write the full run's file, byte for byte."""
    if any(result.source != "committed grid" for result in results.values()):
        return
    wanted = {grid.cell_json for grid in committed}
    if len(wanted) != 1:
        raise CellFlowError(f"{path}: the committed arcs of this cell name {len(wanted)} different files")
    if final_grid.file_sha(path) != wanted.pop():
        raise CellFlowError(f"{path} differs from the file of the full run that committed its grids, "
                            "though every input digest matches")


# ---------------------------------------------------------------------------
# Libraries
# ---------------------------------------------------------------------------

LIBRARY = "enfringe_sky130_fd_sc_hd__{corner}"
SAMPLE_CELL, SAMPLE_CORNER = "sky130_fd_sc_hd__inv_1", "tt"
LEAVE_OUT = re.compile(r"enfringe:liberty:(?P<cell>[A-Za-z0-9_]+)/(?P<corner>[a-z]+)/present")


def left_out(entries, corners=CORNERS, names=cells_module.CELLS):
    """{(corner, cell): reason} of the leave-out rows of the open-items list."""
    out = {}
    for key, reason in entries:
        match = LEAVE_OUT.fullmatch(key)
        if not match:
            continue
        cell, corner = match["cell"], match["corner"]
        if corner not in corners or cell not in names:
            raise CellFlowError(f"open-items row {key}: no characterised cell {cell} at corner {corner}")
        out[(corner, cell)] = reason
    return out


def read_models(build, corners=CORNERS, names=cells_module.CELLS):
    return {(corner, name): model_module.read(Path(build) / "cells" / corner / f"{name}.json")
            for corner in corners for name in names}


def write_libraries(kit, build, models, leave_out, corners=CORNERS):
    """build/lib/CORNER holds the cells not left out; build/lib_all/CORNER every cell,
    for measuring a left-out cell again; build/sample the committed sample's twin."""
    build = Path(build)
    written = {}
    for corner in corners:
        header = liberty.read_header(kit.corner(corner).liberty)
        name = LIBRARY.format(corner=corner)
        every = [model for (at, _), model in models.items() if at == corner]
        kept = [model for model in every if (corner, model.name) not in leave_out]
        if not kept:
            raise CellFlowError(f"every cell is left out at {corner}, so no Liberty can be written")
        command = "make run, and again by python -m enfringe.cli liberty from build/cells"
        written[corner] = liberty.write_library(kept, header, build / "lib" / corner / f"{name}.lib", name, command)
        liberty.write_library(every, header, build / "lib_all" / corner / f"{name}.lib", name, command)
        if corner == SAMPLE_CORNER:
            sample = models[(corner, SAMPLE_CELL)]
            liberty.write_sample(sample, header, build / "sample" / f"{SAMPLE_CELL}__{corner}.lib",
                                 f"enfringe_{SAMPLE_CELL}__{corner}", command)
    return written
