# ---------------------------------------------------------------------------
# cli.py: command line of the enfringe flow
# ---------------------------------------------------------------------------

import argparse
import os
import sys
import time
from pathlib import Path

import pandas as pd

from enfringe import kit as kit_module
from enfringe import pending, samples
from enfringe.cells import between, last_interval
from enfringe.cells import flow as cells_flow
from enfringe.cells import medians
from enfringe.prove import crosstalk, ladders, spef_read, stage
from enfringe.rc import compare, flow, solver, solver_flow

STAGES = ("rc", "ladders", "cells", "stages", "crosstalk")


def command_run(args):
    start = time.monotonic()
    kit = kit_module.load(args.kit)
    stages = args.stage or STAGES
    scope = samples.ci_scope(kit, args.samples) if args.scope == "ci" else samples.FULL
    for note in scope.notes:
        print(f"note: {note}", flush=True)
    if "rc" in stages:
        results = flow.run(kit, args.build, args.jobs, scope.solver_families, scope.accuracy_cases,
                           scope.solver_corners)
        samples.write_digests(kit, args.build, args.scope)
        for corner, summary in results.items():
            for _, row in summary.iterrows():
                state = "written" if row["written"] else "left out"
                print(f"{corner} {row['family']:<26} held-out worst ground {row['ground_unseen_worst_pct']:.4f}% "
                      f"coupling {row['coupling_unseen_worst_pct']:.4f}% ({state})")
    if "ladders" in stages:
        seconds = ladders.run(kit, args.build, args.jobs)
        append_times(Path(args.build) / "run_times.csv", [("all", "ladders, references and replays", seconds)])
    if "cells" in stages:
        # the leave-out rows are read first, so a bad list fails before the long stage
        leave_out = leave_out_rows(args.pending)
        began = time.monotonic()
        models = cells_flow.run(kit, args.build, workers=args.jobs, final=scope.cell_grids)
        characterised = time.monotonic()
        write_liberty(kit, args.build, models, leave_out)
        append_times(Path(args.build) / "run_times.csv",
                     [("all", "cell characterisation", characterised - began),
                      ("all", "Liberty writing", time.monotonic() - characterised)])
    if "stages" in stages:
        seconds = stage.run(kit, args.build, args.jobs, scope.stages)
        append_times(Path(args.build) / "run_times.csv", [("all", "stage timing", seconds)])
    if "crosstalk" in stages:
        seconds = crosstalk.run(kit, args.build, args.jobs)
        append_times(Path(args.build) / "run_times.csv", [("all", "crosstalk cases", seconds)])
    print(f"run took {time.monotonic() - start:.1f} s")
    return 0


def command_ci_samples(args):
    kit = kit_module.load(args.kit)
    path = samples.write_config(kit, args.build, made_from=args.made_from)
    print(f"wrote {path}, {samples.CELL_ARCS} and {samples.CELL_WINDOWS}")
    return 0


def command_samples_check(args):
    kit = kit_module.load(args.kit)
    problems, said = samples.check_run(kit, args.build, args.samples)
    for line in said:
        print(line)
    if problems:
        raise samples.SampleError(f"{len(problems)} of CI's samples differ from the full run: " + "; ".join(problems))
    print("every listed case of CI's samples ran")
    return 0


def append_times(path, rows):
    """Add stage wall times to run_times.csv, keeping the rows of the other stages."""
    fresh = pd.DataFrame(rows, columns=["corner", "stage", "wall_s"])
    if path.is_file():
        old = pd.read_csv(path)
        fresh = pd.concat([old[~old["stage"].isin(fresh["stage"])], fresh])
    path.parent.mkdir(parents=True, exist_ok=True)
    fresh.to_csv(path, index=False, float_format="%.1f")


def leave_out_rows(path):
    path = Path(path)
    if not path.is_file():
        raise pending.PendingError(f"{path}: the list of open items is missing")
    return cells_flow.left_out(pending.rows(path.read_text(), str(path)))


def write_liberty(kit, build, models, leave_out):
    for corner, path in cells_flow.write_libraries(kit, build, models, leave_out).items():
        print(f"{corner}: {path}")
    for (corner, cell), reason in sorted(leave_out.items()):
        print(f"{corner}: {cell} left out ({reason})")


def command_liberty(args):
    kit = kit_module.load(args.kit)
    leave_out = {} if args.every_cell else leave_out_rows(args.pending)
    write_liberty(kit, args.build, cells_flow.read_models(args.build), leave_out)
    return 0


def command_cell_medians(args):
    table = medians.cell_medians(Path(args.report))
    print(medians.format_table(table))
    return 0


def command_fit_figures(args):
    kit = kit_module.load(args.kit)
    pending_path = Path(args.pending)
    if not pending_path.is_file():
        raise flow.FlowError(f"{pending_path}: the list of open items is missing")
    text = pending_path.read_text()
    ground, coupling, written = flow.unseen_figures(kit, args.build, text)
    print(f"families = {len(written)}")
    print(f"ground_unseen_worst_pct = {ground[0]:.6g}")
    print(f"* worst held-out c_ground: {ground[1]}")
    print(f"coupling_unseen_worst_pct = {coupling[0]:.6g}")
    print(f"* worst held-out coupling: {coupling[1]}")
    listed = dict(pending.rows(text))
    ground, coupling, written = solver_flow.unseen_figures(kit, args.build, listed, flow.REFERENCE_CORNER,
                                                           flow.MEASURED)
    print(f"solver_families = {len(written)}")
    print(f"solver_ground_unseen_worst_pct = {ground[0]:.6g}")
    print(f"* worst held-out c_ground of the neighbourhood model: {ground[1]}")
    print(f"solver_coupling_unseen_worst_pct = {coupling[0]:.6g}")
    print(f"* worst held-out coupling of the neighbourhood model: {coupling[1]}")
    return 0


def command_kit_figures(args):
    medians = compare.kit_figures(args.build, flow.CORNERS)
    for corner, value in medians.items():
        print(f"median_{corner}_pct = {value:.6g}")
    return 0


def command_solver_figures(args):
    figures = solver.accuracy_figures(Path(args.build) / "solver" / args.corner / "accuracy.csv")
    for check, (value, bus) in figures.items():
        print(f"{check}_error_pct = {value:.6g}")
        print(f"* worst {check} change on {bus}")
    return 0


def command_pending(args):
    path = Path(args.path)
    entries = pending.rows(path.read_text(), str(path)) if path.is_file() else None
    print(f"--- {path} ---")
    print(path.read_text().rstrip() if path.is_file() else "(missing)")
    print(f"--- {len(entries) if entries is not None else 0} open rows ---")
    entries = pending.check(path)
    if args.verdict is not None:
        print(pending.judge_verdict(args.verdict, entries))
    if args.medians is not None:
        table = medians.cell_medians(Path(args.medians))
        print(medians.format_table(table))
        problems = medians.check_leave_outs(table, cells_flow.left_out(entries))
        if problems:
            raise pending.PendingError("leave-out rows disagree with the run of every cell: " + "; ".join(problems))
        print("every cell past the plain bound is left out, and every leave-out row states its measured median")
    return 0


def command_between_figures(args):
    kit = kit_module.load(args.kit)
    frame = between.errors(kit, args.build, leave_out_rows(args.pending))
    worst = frame.loc[frame["ratio"].idxmax()]
    print(f"tables = {frame.groupby(['corner', 'cell', 'pin', 'when', 'table']).ngroups}")
    print(f"centres = {len(frame)}")
    print(f"worst_ratio = {worst['ratio']:.6g}")
    print(f"* worst: {worst['cell']} {worst['pin']} {worst['when'] or 'any state'} {worst['table']} at "
          f"{worst['corner']}, {worst['slew']:.6g} ns, {worst['load']:.6g} pF: table {worst['own']:.6g} ns, "
          f"direct run {worst['direct']:.6g} ns")
    return 0


def command_last_interval_figures(args):
    kit = kit_module.load(args.kit)
    corners, work = bench_scope(args, last_interval.CORNERS)
    for line in last_interval.figures(kit, args.build, leave_out_rows(args.pending), corners or last_interval.CORNERS,
                                      work, args.jobs):
        print(line, flush=True)
    return 0


def bench_scope(args, known):
    """Corners a bench takes, and the folder it works in: signoff runs each bench once per
    corner in a folder of its own, so both come from its environment there."""
    corner = args.corner or os.environ.get("SIGNOFF_CORNER")
    corners = None
    if corner:
        if corner not in known:
            raise ValueError(f"corner {corner} is not one of {', '.join(known)}")
        corners = [corner]
    work = os.environ.get("SIGNOFF_DIR")
    return corners, (Path(work) / "runs" if work else None)


def command_replay_figures(args):
    kit = kit_module.load(args.kit)
    corners, work = bench_scope(args, ladders.MAGIC_CORNERS)
    if args.row == "paper":
        corners = None      # the paper's network has no corner
    values, _, top = ladders.figures(kit, args.build, args.row, corners=corners, work=work)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"* worst: {top['key']} case {top['case']} {top['quantity']}: reduced {top['reduced']:.6g}, "
          f"reference {top['reference']:.6g} ({top['k_ref']} sections)")
    return 0


def command_crosstalk_figures(args):
    kit = kit_module.load(args.kit)
    corners, work = bench_scope(args, crosstalk.MAGIC_CORNERS)
    if args.row == "paper":
        corners = None      # the paper's network has no corner
    elif args.row == "solver" and corners is not None and corners != list(crosstalk.SOLVER_CORNERS):
        raise crosstalk.CrosstalkError(f"the solver bus runs at {', '.join(crosstalk.SOLVER_CORNERS)} only, "
                                       f"not at {corners[0]}")
    values, _, top = crosstalk.figures(kit, args.build, args.row, corners=corners, work=work)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"* worst: {top['corner']} {top['bus']} {top['kind']} drivers, victim {top['victim']} {top['direction']}, "
          f"aggressors {top['aggressors']}: reduced {1e3 * top['reduced']:.4g} mV, reference "
          f"{1e3 * top['reference']:.4g} mV")
    return 0


def command_spef_figures(args):
    build = Path(args.build)
    corners, work = bench_scope(args, ladders.MAGIC_CORNERS)

    def liberty_of(corner):
        found = sorted((build / "lib" / corner).glob("*.lib"))
        if len(found) != 1:
            raise spef_read.SpefReadError(f"{build / 'lib' / corner}: {len(found)} Liberty files, not one")
        return found[0]

    corner = corners[0] if corners else None
    spef_read.print_figures(spef_read.check(build / ladders.SPEF, liberty_of, corner, work))
    return 0


def command_stage_figures(args):
    corner = args.corner or os.environ.get("SIGNOFF_CORNER")
    if corner not in stage.CORNERS:
        raise stage.StageError(f"corner {corner!r} is not one of {', '.join(stage.CORNERS)}; give --corner")
    values, top = stage.figures(args.build, args.cell, corner)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"* worst: {top['pin']} {top['family']} {top['line']} {top['length_um']:g} um {top['edge']}: "
          f"OpenSTA {top['sta_arrival_ns']:.6g} ns, replay {top['replay_arrival_ns']:.6g} ns")
    return 0


def command_every_cell_config(args):
    print(medians.every_cell_config(args.config, args.out))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="enfringe")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="extract, fit and report; characterise the cells and write Liberty")
    run.add_argument("--jobs", type=int, default=None, help="worker count (default: the cores)")
    run.add_argument("--stage", action="append", choices=STAGES, help="run only this stage (repeatable)")
    run.add_argument("--pending", default="signoff/pending", help="open items, whose leave-out rows are obeyed")
    run.add_argument("--scope", choices=("all", "ci"), default="all",
                     help="all the work, or CI's fixed samples named in --samples")
    run.add_argument("--samples", default=str(samples.CONFIG), help="CI's samples configuration")
    run.set_defaults(handler=command_run)

    sampler = commands.add_parser("ci-samples", help="write ci/samples.toml and the committed final grids "
                                                     "from the build of a full make run")
    sampler.add_argument("--made-from", default="", help="words naming the run the build came from")
    sampler.set_defaults(handler=command_ci_samples)

    sample_check = commands.add_parser("samples-check", help="every case of CI's samples ran, with the full "
                                                             "run's figures where its inputs are unchanged")
    sample_check.add_argument("--samples", default=str(samples.CONFIG))
    sample_check.set_defaults(handler=command_samples_check)

    writer = commands.add_parser("liberty", help="write the Liberty files again from build/cells")
    writer.add_argument("--pending", default="signoff/pending")
    writer.add_argument("--every-cell", action="store_true",
                        help="write every characterised cell, for measuring the left-out ones again")
    writer.set_defaults(handler=command_liberty)

    cell_medians = commands.add_parser("cell-medians",
                                       help="median error against the kit's tables per cell and corner, "
                                            "from a signoff run's reference tables")
    cell_medians.add_argument("report", nargs="?", default="build/signoff/enfringe",
                              help="signoff's output folder of the run")
    cell_medians.set_defaults(handler=command_cell_medians)

    centres = commands.add_parser("between-figures",
                                  help="worst error of the written tables at their cell centres, for signoff")
    centres.add_argument("--pending", default="signoff/pending")
    centres.set_defaults(handler=command_between_figures)

    slow_end = commands.add_parser("last-interval-figures",
                                   help="worst error of the written tables over the last slew interval of their "
                                        "grids against runs in the kit's ngspice mode, for signoff")
    slow_end.add_argument("--pending", default="signoff/pending")
    slow_end.add_argument("--corner", help="default: $SIGNOFF_CORNER, else every corner")
    slow_end.add_argument("--jobs", type=int, default=None, help="worker count (default: the cores)")
    slow_end.set_defaults(handler=command_last_interval_figures)

    replays = commands.add_parser("replay-figures",
                                  help="worst difference of the reduced ladders from their references, for signoff")
    replays.add_argument("--row", choices=ladders.ROWS, required=True)
    replays.add_argument("--corner", help="extraction corner of the bus rows (default: $SIGNOFF_CORNER, else all)")
    replays.set_defaults(handler=command_replay_figures)

    glitches = commands.add_parser("crosstalk-figures",
                                   help="worst glitch difference of the reduced ladders from their references, "
                                        "for signoff")
    glitches.add_argument("--row", choices=crosstalk.ROWS, required=True)
    glitches.add_argument("--corner", help="corner of the Magic and solver rows (default: $SIGNOFF_CORNER, else all)")
    glitches.set_defaults(handler=command_crosstalk_figures)

    spef_reads = commands.add_parser("spef-figures", help="OpenSTA reads every written SPEF, for signoff")
    spef_reads.add_argument("--corner", help="read the SPEF files of one corner (default: $SIGNOFF_CORNER, else all)")
    spef_reads.set_defaults(handler=command_spef_figures)

    stages = commands.add_parser("stage-figures", help="worst stage error of one driver cell, for signoff")
    stages.add_argument("--cell", required=True)
    stages.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    stages.set_defaults(handler=command_stage_figures)

    every = commands.add_parser("every-cell-config",
                                help="a signoff configuration whose corners read build/lib_all, every cell")
    every.add_argument("--config", default="signoff/enfringe.toml")
    every.add_argument("--out", default="build/enfringe_every_cell.toml")
    every.set_defaults(handler=command_every_cell_config)

    figures = commands.add_parser("fit-figures", help="held-out worst errors for signoff")
    figures.add_argument("--pending", default="signoff/pending")
    figures.set_defaults(handler=command_fit_figures)

    kit_rc = commands.add_parser("kit-figures", help="median error against the kit's OpenRCX rules per corner")
    kit_rc.set_defaults(handler=command_kit_figures)

    accuracy = commands.add_parser("solver-figures", help="field-solver grid and box changes for signoff")
    accuracy.add_argument("--corner", default="tt")
    accuracy.set_defaults(handler=command_solver_figures)

    listing = commands.add_parser("pending", help="print the open items; fail on an accuracy row")
    listing.add_argument("path", nargs="?", default="signoff/pending")
    listing.add_argument("--verdict", help="signoff's last line, judged against the list")
    listing.add_argument("--medians", help="signoff's output folder of a reference run with every cell, "
                                           "against which the leave-out rows are judged")
    listing.set_defaults(handler=command_pending)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except Exception as error:  # every failure ends the command with its message
        print(f"enfringe {args.command}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
