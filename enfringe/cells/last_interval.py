# ---------------------------------------------------------------------------
# last_interval.py: the written tables over the last slew interval against direct runs
# ---------------------------------------------------------------------------
#
# The slow end of the slew axis is where a long input ramp leaves a delay of a few
# picoseconds, so a small shift of a cell's switching threshold, or a coarse step,
# moves it past 2 ps. For every written cell, arc and side state of a corner, this
# bench runs the last two slew values of the final grid and their midpoint, at every
# grid load and every load midpoint, each point with both input edges, in the kit's
# ngspice mode and at the bench's step (characterise.BENCH_STEPS), and judges each
# timing table of the written model there by between.errors.

import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import pandas as pd

from enfringe import jobs
from enfringe.cells import between, characterise, flow
from enfringe.cells.characterise import BENCH_STEPS, QUANTITIES, Point

CORNERS = ("tt", "ss", "ff")
RESULTS = "last_interval.csv"
ERRORS = "last_interval_errors.csv"


class LastIntervalError(Exception):
    pass


def last_slews(index_1):
    """The last two slew values of a grid and their midpoint."""
    if len(index_1) < 2:
        raise LastIntervalError(f"a slew index of {len(index_1)} values has no last interval")
    low, high = index_1[-2:]
    return [low, (low + high) / 2, high]


def points(index_1, index_2):
    """The last two slew values and their midpoint, at every load and load midpoint."""
    if len(index_2) < 2:
        raise LastIntervalError(f"a load index of {len(index_2)} values has no midpoint")
    loads = sorted(list(index_2) + [(a + b) / 2 for a, b in zip(index_2, index_2[1:])])
    return [Point(slew, load) for slew in last_slews(index_1) for load in loads]


def grid_of(model, pin):
    """Final grid of one arc: the indices of its timing tables, which must agree."""
    grids = {(tuple(table.index_1), tuple(table.index_2))
             for group in model.timing if group.related_pin == pin for table in group.tables.values()}
    if len(grids) != 1:
        raise LastIntervalError(f"{model.name} at {model.corner}: {len(grids)} different grids from {pin}")
    index_1, index_2 = grids.pop()
    return list(index_1), list(index_2)


def run_arc(cell, arc, conditions, header, netlist, folder, model, statics, slew):
    """Rows of the direct runs of one arc at one slew value of its last interval."""
    index_1, index_2 = grid_of(model, arc.pin)
    wanted = [point for point in points(index_1, index_2) if point.slew == slew]
    runner = characterise.ArcRunner(cell, arc, conditions, header, netlist, folder, max(index_2),
                                    characterise.leakage_currents(statics), steps=BENCH_STEPS)
    found = runner.measure(wanted)
    return flow.centre_table(conditions.corner, cell.name, arc.pin, found)


def run_corner(kit, build, corner, leave_out, work, workers=None):
    """Direct runs of every written cell's last interval at one corner; a DataFrame with
    the columns of between.COLUMNS."""
    began = time.monotonic()
    conditions = characterise.conditions(kit, corner)
    folder = (Path(work) / corner).resolve()
    header = characterise.write_header(kit, conditions, folder / "models.spice")
    loaded = [cell for cell, _ in flow.load_cells(kit, corner) if (corner, cell.name) not in leave_out]
    if not loaded:
        raise LastIntervalError(f"every cell is left out at {corner}")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(kit.cell_subckt(cell.name) for cell in loaded))
    models = flow.read_models(build, [corner], [cell.name for cell in loaded])
    workers = workers or jobs.worker_count()

    statics = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(characterise.run_states, cell, conditions, header, netlist,
                               folder / cell.name / "states"): cell.name for cell in loaded}
        for future in as_completed(futures):
            statics[futures[future]] = future.result()

    tasks = []
    for cell in loaded:
        model = models[(corner, cell.name)]
        for arc in cell.arcs():
            index_1, _ = grid_of(model, arc.pin)
            for number, slew in enumerate(last_slews(index_1)):
                tasks.append(((cell.name, arc.pin, slew), (cell, arc, conditions, header, netlist,
                                                          folder / cell.name / f"{arc.pin}_{number}", model,
                                                          statics[cell.name], slew)))
    rows, errors = [], []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_arc, *arguments): key for key, arguments in tasks}
        for count, future in enumerate(as_completed(futures), 1):
            name, pin, slew = futures[future]
            try:
                rows += future.result()
            except Exception as error:  # every job runs; the first error is raised after
                errors.append(f"{name} {pin} at {slew:g} ns: {error}")
            print(f"last interval {corner}: {count} of {len(tasks)} jobs done, {time.monotonic() - began:.0f} s "
                  f"({name.removeprefix('sky130_fd_sc_hd__')} {pin}, {slew:g} ns)", flush=True)
    if errors:
        raise LastIntervalError(f"{len(errors)} of {len(tasks)} last-interval jobs at {corner} failed; "
                                f"first: {errors[0]}")
    return pd.DataFrame(rows, columns=list(between.COLUMNS))


def figures(kit, build, leave_out, corners=CORNERS, work=None, workers=None):
    """Lines for signoff from the direct runs of every corner, which stay in `work`."""
    work = Path(work) if work else Path(build) / "last_interval"
    runs = pd.concat([run_corner(kit, build, corner, leave_out, work, workers) for corner in corners],
                     ignore_index=True)
    runs.to_csv(work / RESULTS, index=False, float_format="%.9g")
    frame = between.errors(kit, build, leave_out, corners, runs)
    frame.to_csv(work / ERRORS, index=False, float_format="%.9g")
    return summary(frame, leave_out, corners)


def summary(frame, leave_out, corners):
    """The count of tables and comparisons, the worst ratio and where it lies."""
    if frame.empty or frame["ratio"].isna().any():
        raise LastIntervalError("no comparison, or one without a ratio")
    worst = frame.loc[frame["ratio"].idxmax()]
    lines = [f"tables = {frame.groupby(['corner', 'cell', 'pin', 'when', 'table']).ngroups}",
             f"comparisons = {len(frame)}",
             f"worst_ratio = {worst['ratio']:.6g}",
             f"* worst: {worst['cell']} {worst['pin']} {worst['when'] or 'any state'} {worst['table']} at "
             f"{worst['corner']}, {worst['slew']:.6g} ns, {worst['load']:.6g} pF: table {worst['own']:.6g} ns, "
             f"direct run {worst['direct']:.6g} ns"]
    return lines + [f"* left out: {cell} at {corner}, by its open-items row" for corner, cell in sorted(leave_out)
                    if corner in corners]
