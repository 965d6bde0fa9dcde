# ---------------------------------------------------------------------------
# convergence.py: step convergence of the characterisation deck at the slow end
# ---------------------------------------------------------------------------
#
#     python -m enfringe.cells.convergence [--work DIR] [--out FILE]
#
# Runs the characterisation's own deck, in the kit's ngspice mode, at the points
# of the slew axis's slow end where a coarse step erred: each point at the step
# that characterise.STEPS picks, at the bench's BENCH_STEPS, and at fixed steps
# down to 0.5 ps in the same window. Prints one line a run and writes the table.

import argparse
import time
from pathlib import Path

import pandas as pd

from enfringe import kit as kit_module
from enfringe.cells import characterise, flow
from enfringe.cells.characterise import BENCH_STEPS, STEPS, Point, Window

# corner, cell, pin, side state, slew (ns), load (pF)
POINTS = (("ff", "sky130_fd_sc_hd__buf_8", "A", "always", 5.0, 0.232079),
          ("ff", "sky130_fd_sc_hd__buf_8", "A", "always", 4.60, 0.209),
          ("ss", "sky130_fd_sc_hd__a21oi_2", "B1", "A1&!A2", 5.0, 0.0020867))
FIXED_PS = (41.7, 20.0, 10.0, 5.0, 2.0, 1.0, 0.5)


def point_runs(kit, work, corner, name, pin, label, slew, load):
    conditions = characterise.conditions(kit, corner)
    folder = Path(work).resolve() / f"{corner}_{name.removeprefix('sky130_fd_sc_hd__')}_{pin}_{slew:g}_{load:g}"
    header = characterise.write_header(kit, conditions, folder / "models.spice")
    (cell, grids), = flow.load_cells(kit, corner, [name])
    netlist = folder / "cells.spice"
    netlist.write_text(kit.cell_subckt(name))
    statics = characterise.run_states(cell, conditions, header, netlist, folder / "states")
    arc, = [arc for arc in cell.arcs() if arc.pin == pin]
    state, = [state for state in arc.states if state.label == label]
    point = Point(slew, load)
    rows = []

    def row(rule, window, measured):
        rows.append({"corner": corner, "cell": name, "pin": pin, "state": label, "slew": slew, "load": load,
                     "rule": rule, "step_first_ps": window.first_step * 1e12,
                     "step_second_ps": window.second_step * 1e12, "delay_rise_ps": measured.delay_rise * 1e3,
                     "delay_fall_ps": measured.delay_fall * 1e3})

    kept = None
    for rule, steps in (("characterisation", STEPS), ("bench", BENCH_STEPS)):
        runner = characterise.ArcRunner(cell, arc, conditions, header, netlist, folder / rule, max(grids[pin][1]),
                                        characterise.leakage_currents(statics), steps=steps)
        found = runner.measure([point])[point][label]
        window = runner.windows[(point, label)]
        kept = kept or (runner, window)
        row(rule, window, found)
    runner, window = kept
    for step_ps in FIXED_PS:
        fixed = Window(window.first, step_ps * 1e-12, window.second, step_ps * 1e-12)
        found = runner.sweep([(point, state)], lambda *_: fixed)[point][label]
        row(f"{step_ps:g} ps", fixed, found)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m enfringe.cells.convergence")
    parser.add_argument("--work", default="build/convergence")
    parser.add_argument("--out", default="build/convergence/convergence.csv")
    args = parser.parse_args(argv)
    kit = kit_module.load()
    began = time.monotonic()
    rows = []
    for number, point in enumerate(POINTS, 1):
        rows += point_runs(kit, args.work, *point)
        print(f"convergence: {number} of {len(POINTS)} points done, {time.monotonic() - began:.0f} s", flush=True)
    frame = pd.DataFrame(rows)
    for key, mine in frame.groupby(["corner", "cell", "slew", "load"], sort=False):
        finest = mine[mine["rule"] == f"{FIXED_PS[-1]:g} ps"].iloc[0]
        for _, run in mine.iterrows():
            print(f"{key[0]} {key[1].removeprefix('sky130_fd_sc_hd__')} {key[2]:g} ns {key[3]:g} pF "
                  f"{run['rule']:>16}: step {run['step_first_ps']:7.3f}/{run['step_second_ps']:7.3f} ps, "
                  f"delay rise {run['delay_rise_ps']:9.3f} ps ({run['delay_rise_ps'] - finest['delay_rise_ps']:+.3f}), "
                  f"fall {run['delay_fall_ps']:9.3f} ps ({run['delay_fall_ps'] - finest['delay_fall_ps']:+.3f})")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    frame.to_csv(args.out, index=False, float_format="%.6f")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
