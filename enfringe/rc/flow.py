# ---------------------------------------------------------------------------
# flow.py: use case 1 from structures to the layer RC model
# ---------------------------------------------------------------------------

import shutil
import time
from pathlib import Path

import pandas as pd

from enfringe import report
from enfringe.rc import compare, extract, fit, settle, solver, structures
from enfringe.rc.fieldsolver import ACCURACY_LIMIT_PCT

# the specification's limit on held-out errors (percent)
UNSEEN_LIMIT_PCT = 5.0
CORNERS = ("tt",)

# spacings drawn in the plots, multiples of the min spacing
PLOT_SPACINGS = (1, 3, 8)


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------

def run_extract(kit, build, corner, families, workers=None):
    run_dir = Path(build) / "run" / "extract" / corner
    if run_dir.exists():
        shutil.rmtree(run_dir)
    table = extract.extract(structures.all_structures(families, kit), corner, kit, run_dir, workers)
    out = Path(build) / "extract" / corner
    table.write(out / "lines.csv")
    per_length = extract.per_length(table)
    per_length.to_csv(out / "per_length.csv", index=False, float_format="%.8g")
    return table, per_length


def run_solver(kit, build, corner, families, workers=None):
    """Per-line table of the settling series on the field solver."""
    run_dir = Path(build) / "run" / "solver" / corner
    if run_dir.exists():
        shutil.rmtree(run_dir)
    sets = [s for family in families for s in structures.solver_set(family, kit)]
    table, times = solver.solver_table(sets, corner, kit, run_dir, workers)
    out = Path(build) / "solver" / corner
    table.write(out / "lines.csv")
    times.to_csv(out / "times.csv", index=False, float_format="%.4g")
    per_length = extract.per_length(table)
    per_length.to_csv(out / "per_length.csv", index=False, float_format="%.8g")
    return per_length


def within_error(settling, accuracy):
    """Solver counts whose deciding buses lie closer to the threshold than the solver's error.

    The band is the worst grid change plus the worst box change of c_ground.
    """
    band = sum(accuracy[accuracy["check"] == check]["c_ground_pct"].abs().max() for check in ("pitch", "box"))
    return (settling["extractor"] == "solver") & (settling["margin_pct"].abs() < band)


def fit_families(kit, table, per_length, corner, families):
    """Fit each family on its fit set; errors on its fit and held-out sets."""
    style = kit.corner(corner).magic_style
    models, summary, heldout_rows, fit_rows = [], [], [], []
    for family in families:
        fit_buses = {s.bus for s in structures.fit_set(family, kit)}
        rows = per_length[per_length["bus"].isin(fit_buses) & (per_length["corner"] == corner)]
        sheet = kit.sheet_resistance(family.layer, style)
        model = fit.fit_family(rows, family.name, corner, kit.sidehalo, sheet)

        lines = table.frame[table.frame["corner"] == corner]
        unseen = fit.structure_errors(model, lines, structures.heldout_set(family, kit))
        seen = fit.structure_errors(model, lines, structures.fit_set(family, kit))
        unseen.insert(0, "family", family.name)
        seen.insert(0, "family", family.name)
        ground_pct, ground_row = fit.worst(unseen, ground=True)
        couple_pct, couple_row = fit.worst(unseen, ground=False)
        written = passes(ground_pct, couple_pct)
        summary.append({"family": family.name, "corner": corner,
                        "ground_unseen_worst_pct": ground_pct, "ground_worst_structure": ground_row["structure"],
                        "coupling_unseen_worst_pct": couple_pct,
                        "coupling_worst_structure": couple_row["structure"],
                        "ground_fit_worst_pct": fit.worst(seen, ground=True)[0],
                        "coupling_fit_worst_pct": fit.worst(seen, ground=False)[0],
                        "written": written})
        models.append(model)
        heldout_rows.append(unseen)
        fit_rows.append(seen)
    return models, pd.DataFrame(summary), pd.concat(heldout_rows), pd.concat(fit_rows)


def passes(ground_pct, coupling_pct):
    """Both held-out worst errors within the limit; NaN never passes."""
    return bool(ground_pct <= UNSEEN_LIMIT_PCT and coupling_pct <= UNSEEN_LIMIT_PCT)


def grid_values(kit, model, family):
    """Per-um values of a model on its fit grid of widths and spacings."""
    layer = kit.layer(family.layer)
    rows = []
    for width_mult in structures.WIDTHS:
        width = round(width_mult * layer.min_width, 4)
        for spacing_mult in structures.FIT_SPACINGS:
            spacing = round(spacing_mult * layer.min_spacing, 4)
            row = {"family": model.family, "corner": model.corner, "width": width, "spacing": spacing,
                   "c_ground_inner": model.ground(width, spacing, spacing),
                   "c_ground_edge": model.ground(width, spacing, None),
                   "c_ground_end": model.ground_end(width, 0)}
            for k in sorted(model.couple):
                row[f"c_couple_{k}"] = model.coupling(k, width, spacing)
            row["r_per_um"] = model.r_per_um_sq / width
            rows.append(row)
    return rows


def write_model(kit, build, corner, families, models, summary):
    out = Path(build) / "model" / corner
    out.mkdir(parents=True, exist_ok=True)
    written = set(summary[summary["written"]]["family"])
    keep = [m for m in models if m.family in written]
    fit.write_parameters(keep, out / "layer_rc_params.csv")
    rows = []
    by_name = {f.name: f for f in families}
    for model in keep:
        rows += grid_values(kit, model, by_name[model.family])
    pd.DataFrame(rows).to_csv(out / "layer_rc.csv", index=False, float_format="%.6g")
    # every family, written or not, so that a left-out one can be listed
    fit.write_parameters(models, out / "all_params.csv")
    return out


def misses(errors):
    """Held-out rows past the limit, worst first."""
    magnitude = errors["error"].abs() * 100.0
    out = errors[magnitude > UNSEEN_LIMIT_PCT].copy()
    out["error_pct"] = 100.0 * out["error"]
    return out.reindex(out["error_pct"].abs().sort_values(ascending=False).index)


# ---------------------------------------------------------------------------
# Whole flow
# ---------------------------------------------------------------------------

class StageClock:
    """Wall time of each stage of a run, written beside the report."""

    def __init__(self):
        self.rows = []
        self.start = time.monotonic()

    def mark(self, corner, stage):
        now = time.monotonic()
        self.rows.append({"corner": corner, "stage": stage, "wall_s": now - self.start})
        self.start = now

    def write(self, path):
        pd.DataFrame(self.rows).to_csv(path, index=False, float_format="%.1f")


def run(kit, build="build", workers=None):
    build = Path(build)
    families = structures.met2_families()
    results = {}
    clock = StageClock()
    for corner in CORNERS:
        table, per_length = run_extract(kit, build, corner, families, workers)
        clock.mark(corner, "Magic extraction")
        models, summary, heldout, fitted = fit_families(kit, table, per_length, corner, families)
        out = write_model(kit, build, corner, families, models, summary)
        summary.to_csv(out / "fit_summary.csv", index=False, float_format="%.6g")
        heldout.to_csv(out / "heldout_errors.csv", index=False, float_format="%.6g")
        fitted.to_csv(out / "fit_errors.csv", index=False, float_format="%.6g")
        clock.mark(corner, "layer RC fit and held-out errors")

        solver_per_length = run_solver(kit, build, corner, families, workers)
        clock.mark(corner, "field solver, settling series")
        endless = solver.infinite_table(families, kit, corner, workers)
        endless.to_csv(build / "solver" / corner / "endless_bus.csv", index=False, float_format="%.8g")
        clock.mark(corner, "field solver, endless bus")
        accuracy = solver.accuracy(families, kit, corner, workers)
        accuracy.to_csv(build / "solver" / corner / "accuracy.csv", index=False, float_format="%.6g")
        clock.mark(corner, "field solver, grid and box checks")

        extractors = {"magic": per_length[per_length["corner"] == corner], "solver": solver_per_length}
        limits = solver.infinite_limits(endless)
        settling = pd.concat([settle.settling_table(extractors["magic"], "magic"),
                              settle.settling_table(solver_per_length, "solver", limits)])
        settling.insert(1, "corner", corner)
        settling["within_solver_error"] = within_error(settling, accuracy)
        settling.to_csv(out / "settling.csv", index=False)
        three_way = compare.three_way(kit, extractors, structures.Family("met2", "met1"))
        three_way.to_csv(out / "three_way.csv", index=False, float_format="%.6g")
        plots = write_plots(kit, build, corner, families, extractors, limits, heldout)
        write_report(build, corner, summary, heldout, settling, accuracy, three_way, plots)
        clock.mark(corner, "settling, comparison, plots and report")
        results[corner] = summary
    clock.write(build / "run_times.csv")
    return results


def write_plots(kit, build, corner, families, extractors, endless, heldout):
    folder = Path(build) / "plots" / corner
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for family in families:
        layer = kit.layer(family.layer)
        spacings = [round(m * layer.min_spacing, 4) for m in PLOT_SPACINGS]
        for width_mult in structures.WIDTHS:
            width = round(width_mult * layer.min_width, 4)
            paths.append(report.plot_position(extractors, family.name, width, spacings,
                                              max(structures.FIT_COUNTS), folder))
            paths.append(report.plot_bus_width(extractors, family.name, width, spacings, folder, endless))
            paths.append(report.plot_couple_k(extractors, family.name, width, spacings, folder))
    paths.append(report.plot_error_histogram(heldout, f"held-out errors, {corner}", folder / "heldout_errors.png"))
    return paths


def write_report(build, corner, summary, heldout, settling, accuracy, three_way, plots):
    lines = [f"# Use case 1, corner {corner}", ""]
    lines += ["Held-out worst errors by family (percent of Magic):", "",
              report.markdown_table(summary[["family", "ground_unseen_worst_pct", "coupling_unseen_worst_pct",
                                             "ground_fit_worst_pct", "coupling_fit_worst_pct", "written"]]), ""]
    missed = misses(heldout)
    if missed.empty:
        lines += [f"No held-out line value misses the {UNSEEN_LIMIT_PCT:g}% limit.", ""]
    else:
        lines += ["Held-out misses:", "",
                  report.markdown_table(missed[["structure", "line", "quantity", "extracted", "model", "error_pct"]]),
                  ""]
    counts = settling.groupby(["family", "extractor", "settling"]).size().reset_index(name="cases")
    lines += ["Settling count of the middle line, cases per family and extractor. The solver's c_ground",
              "is judged against the endless bus, Magic's against its largest N:", "",
              report.markdown_table(counts), ""]
    close = settling[settling["within_solver_error"]]
    if close.empty:
        lines += ["No solver count turns on a change nearer the 1% threshold than the solver's own error.", ""]
    else:
        lines += ["Solver counts that turn on a change nearer the 1% threshold than the solver's own error:", "",
                  report.markdown_table(close[["family", "width", "spacing", "settling", "margin_pct"]]), ""]
    lines += [f"Field-solver accuracy, middle-line change in percent (limit {ACCURACY_LIMIT_PCT:g}%):", "",
              report.markdown_table(accuracy[["family", "check", "bus", "box_um", "c_ground_pct",
                                              "c_couple_1_pct", "passes"]]), ""]
    lines += ["Middle line of met2 over met1 at min width (aF/um), Magic, field solver and OpenRCX rules:", "",
              report.markdown_table(three_way), ""]
    lines += ["Plots: " + ", ".join(Path(p).name for p in plots), ""]
    (Path(build) / f"report_{corner}.md").write_text("\n".join(lines))


# ---------------------------------------------------------------------------
# Figures for the fit bench
# ---------------------------------------------------------------------------

def unseen_figures(kit, build, pending_text, corner="tt"):
    """Worst held-out errors over written families, recomputed from the built files.

    Every family that was fitted but not written must stand on the pending list
    under its own name; otherwise the figure cannot be given.
    """
    build = Path(build)
    table = extract.LineTable.read(build / "extract" / corner / "lines.csv")
    written = {m.family: m for m in fit.read_parameters(build / "model" / corner / "layer_rc_params.csv")}
    fitted = {m.family for m in fit.read_parameters(build / "model" / corner / "all_params.csv")}
    if not written:
        raise FlowError(f"{build}/model/{corner}: no family was written")
    pending_keys = [line.split(None, 1)[0] for line in pending_text.splitlines()
                    if line.strip() and not line.lstrip().startswith("#")]
    unlisted = [name for name in sorted(fitted - set(written))
                if not any(name in key for key in pending_keys)]
    if unlisted:
        raise FlowError(f"left out of layer_rc.csv but not on signoff/pending: {', '.join(unlisted)}")

    figures = {"ground": 0.0, "coupling": 0.0}
    lines = table.frame[table.frame["corner"] == corner]
    for name, model in sorted(written.items()):
        family = structures.Family.parse(name)
        errors = fit.structure_errors(model, lines, structures.heldout_set(family, kit))
        for kind in figures:
            value, _ = fit.worst(errors, ground=(kind == "ground"))
            figures[kind] = max(figures[kind], value)
    return figures["ground"], figures["coupling"], sorted(written)

