# ---------------------------------------------------------------------------
# flow.py: use case 1 from structures to the layer RC model
# ---------------------------------------------------------------------------

import re
import shutil
import time
from pathlib import Path

import pandas as pd

from enfringe import jobs, pending, report
from enfringe.rc import compare, extract, fit, nearest, neighbourhood, settle, solver, solver_flow, structures
from enfringe.rc.fieldsolver import ACCURACY_LIMIT_PCT
from enfringe.rc.structures import Structure
from enfringe.write import layer_rc_tcl

# the specification's limit on held-out errors (percent)
UNSEEN_LIMIT_PCT = 5.0
CORNERS = ("tt", "ss", "ff")

# the corner whose field-solver grid and box are checked, and whose plots are drawn
REFERENCE_CORNER = "tt"

# spacings drawn in the plots, multiples of the min spacing that Magic and the solver share
PLOT_SPACINGS = (1, 2, 4)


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


def solver_families(families, corner, scope=None):
    """Families solved at a corner: every one at the reference corner, two-plane ones elsewhere.

    Over one plane the dielectric is one permittivity, so another corner's solve is
    the reference solve times a constant and its settling counts are the same. A scope
    (a list of families) keeps only those, as CI does.
    """
    chosen = [family for family in families if scope is None or family in scope]
    if corner == REFERENCE_CORNER:
        return chosen
    return [family for family in chosen if family.upper]


def solver_structures(kit, families, corner):
    """The neighbourhood model's fit and held-out sets at the reference corner; the
    fit set alone elsewhere, whose odd buses give the settling series."""
    if corner == REFERENCE_CORNER:
        return solver_flow.model_structures(kit, families)
    return [s for family in families for s in structures.solver_fit_set(family, kit)]


def solver_limit_keys(kit, families, corner):
    keys = solver_flow.limit_keys(kit, families)
    if corner == REFERENCE_CORNER:
        return keys
    fit_spacings = {(f.name, s) for f in families for s in structures.solver_fit_spacings(f, kit)}
    return [key for key in keys if (key[0].name, key[2]) in fit_spacings]


def run_solver(kit, build, corner, sets, workers=None, solved=None):
    """Per-line table of the solver's buses; solved collects the solutions."""
    run_dir = Path(build) / "run" / "solver" / corner
    if run_dir.exists():
        shutil.rmtree(run_dir)
    table, times = solver.solver_table(sets, corner, kit, run_dir, workers, solved)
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


def _fit_one(item):
    """Model and held-out and fit-set errors of one family at one corner."""
    family, corner, fit_rows, lines, heldout, seen, halo, sheet = item
    model = fit.fit_family(fit_rows, family.name, corner, halo, sheet)
    unseen = fit.structure_errors(model, lines, heldout)
    fitted = fit.structure_errors(model, lines, seen)
    return model, unseen, fitted


def fit_families(kit, table, per_length, corner, families, workers=1):
    """Fit each family on its fit set; errors on its fit and held-out sets."""
    style = kit.corner(corner).magic_style
    lines = table.frame[table.frame["corner"] == corner]
    family_of = {name: Structure.parse(name).family.name for name in lines["structure"].unique()}
    lines_by_family = {name: group for name, group in lines.groupby(lines["structure"].map(family_of))}
    items = []
    for family in families:
        fit_buses = {s.bus for s in structures.fit_set(family, kit)}
        rows = per_length[per_length["bus"].isin(fit_buses) & (per_length["corner"] == corner)]
        heldout, seen = structures.heldout_set(family, kit), structures.fit_set(family, kit)
        family_lines = lines_by_family.get(family.name, lines.iloc[0:0])
        items.append((family, corner, rows, family_lines, heldout, seen, kit.sidehalo,
                      kit.sheet_resistance(family.layer, style)))
    results = jobs.map_calls(_fit_one, items, workers, f"layer RC fit at {corner}")

    models, summary, heldout_rows, fit_rows = [], [], [], []
    for family, (model, unseen, seen) in zip(families, results):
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
            row = {"extractor": "magic", "family": model.family, "corner": model.corner, "width": width, "spacing": spacing,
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


def write_solver_model(kit, build, corner, families, models, summary):
    """Neighbourhood parameters and the solver rows of layer_rc.csv, beside Magic's."""
    out = Path(build) / "model" / corner
    written = set(summary[summary["written"]]["family"])
    keep = [m for m in models if m.family in written]
    neighbourhood.write_parameters(keep, out / "solver_params.csv")
    neighbourhood.write_parameters(models, out / "solver_all_params.csv")
    style = kit.corner(corner).magic_style
    by_name = {f.name: f for f in families}
    rows = []
    for model in keep:
        family = by_name[model.family]
        rows += solver_flow.layer_rows(kit, model, family, corner, kit.sheet_resistance(family.layer, style))
    magic = pd.read_csv(out / "layer_rc.csv")
    pd.concat([magic, pd.DataFrame(rows)], ignore_index=True).to_csv(out / "layer_rc.csv", index=False,
                                                                     float_format="%.6g")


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
        print(f"rc: {corner} {stage} done in {now - self.start:.0f} s, stage {len(self.rows)}", flush=True)
        self.start = now

    def write(self, path):
        pd.DataFrame(self.rows).to_csv(path, index=False, float_format="%.1f")


def run(kit, build="build", workers=None, solver_scope=None, accuracy_cases=None, solver_corners=CORNERS):
    """Every family at every corner, and the field solver as solver_families says.

    CI narrows the solver: solver_scope, a list of families, its model and its
    checks; accuracy_cases, a set of (family, check, bus), the grid and box checks, which
    then take those cases alone; solver_corners, the corners at which it solves.
    """
    build = Path(build)
    if CORNERS[0] != REFERENCE_CORNER:
        raise FlowError(f"the solver checks run at {REFERENCE_CORNER}, which must come first")
    families = structures.kit_families()
    results = {}
    clock = StageClock()
    for corner in CORNERS:
        table, per_length = run_extract(kit, build, corner, families, workers)
        clock.mark(corner, "Magic extraction")
        models, summary, heldout, fitted = fit_families(kit, table, per_length, corner, families, workers)
        out = write_model(kit, build, corner, families, models, summary)
        summary.to_csv(out / "fit_summary.csv", index=False, float_format="%.6g")
        heldout.to_csv(out / "heldout_errors.csv", index=False, float_format="%.6g")
        fitted.to_csv(out / "fit_errors.csv", index=False, float_format="%.6g")
        clock.mark(corner, "layer RC fit and held-out errors")

        layer_rows, left_out = layer_rc_tcl.write_corner(kit, corner, out / "layer_rc_params.csv",
                                                         build / "write" / corner / "set_layer_rc.tcl")
        layer_rows.to_csv(out / "set_layer_rc.csv", index=False, float_format="%.6g")
        layer_rc_tcl.compare_with_flow(kit, layer_rows).to_csv(out / "set_layer_rc_compare.csv", index=False,
                                                                float_format="%.6g")
        kit_rules = compare.kit_rules(kit, per_length[per_length["corner"] == corner], corner, families)
        kit_rules.to_csv(out / "kit_rules.csv", index=False, float_format="%.6g")
        clock.mark(corner, "set_layer_rc and kit rules")

        if corner not in solver_corners and corner == REFERENCE_CORNER:
            raise FlowError(f"the solver checks run at {REFERENCE_CORNER}, so it must be solved there")
        solved_families = solver_families(families, corner, solver_scope) if corner in solver_corners else []
        solved = {}
        if solved_families:
            solver_per_length = run_solver(kit, build, corner, solver_structures(kit, solved_families, corner),
                                           workers, solved)
            clock.mark(corner, "field solver, fit and held-out buses")
            endless = solver.infinite_table(solver_limit_keys(kit, solved_families, corner), kit, corner, workers,
                                            solved)
            endless.to_csv(build / "solver" / corner / "endless_bus.csv", index=False, float_format="%.8g")
            clock.mark(corner, "field solver, endless bus")
        else:
            # another corner's solver counts come from the reference corner, as over one plane
            solver_per_length = pd.DataFrame(columns=compare.MIDDLE_COLUMNS)
            endless = pd.DataFrame(columns=["family", "width", "spacing", "c_ground"])
        if corner == REFERENCE_CORNER:
            accuracy = solver.accuracy(solved_families, kit, corner, workers, solved, accuracy_cases)
            accuracy.to_csv(build / "solver" / corner / "accuracy.csv", index=False, float_format="%.6g")
            clock.mark(corner, "field solver, grid and box checks")
            solver_models = run_solver_model(kit, build, corner, solved_families, solver_per_length, endless, out,
                                             workers)
            clock.mark(corner, "neighbourhood model, nearest-neighbour forms")

        extractors = {"magic": per_length[per_length["corner"] == corner], "solver": solver_per_length}
        limits = solver.infinite_limits(endless)
        # the direct series is the fit set's odd buses, N = 3 to 15; the held-out spacings hold only 21 and 31
        series_buses = {st.bus for f in solved_families for st in structures.solver_fit_set(f, kit)}
        series = solver_per_length[solver_per_length["bus"].isin(series_buses)]
        solved = settle.settling_table(series[compare.MIDDLE_COLUMNS], "solver", limits) if solved_families else None
        if solved is not None:
            solved["solver_corner"] = corner
        if corner == REFERENCE_CORNER:
            reference_settling = solved
        else:
            solved_names = {f.name for f in solved_families}
            solved = pd.concat([frame for frame in (solved, reference_settling[~reference_settling["family"].isin(
                solved_names)]) if frame is not None])
        settling = pd.concat([settle.settling_table(extractors["magic"][compare.MIDDLE_COLUMNS], "magic"), solved])
        settling.insert(1, "corner", corner)
        settling["within_solver_error"] = within_error(settling, accuracy)
        settling.to_csv(out / "settling.csv", index=False)
        if corner == REFERENCE_CORNER:
            agreement = solver_flow.settling_agreement(solver_models, reference_settling)
            agreement.to_csv(out / "settling_agreement.csv", index=False, float_format="%.6g")
        three_way = None
        if corner == REFERENCE_CORNER:
            three_way = compare.three_way(kit, extractors, structures.Family("met2", "met1"))
            three_way.to_csv(out / "three_way.csv", index=False, float_format="%.6g")
        plots = write_plots(kit, build, corner, solved_families if corner == REFERENCE_CORNER else families,
                            extractors, limits, heldout)
        write_report(build, corner, summary, heldout, settling, accuracy, three_way, plots, left_out)
        if corner == REFERENCE_CORNER:
            append_solver_report(build, corner, out, agreement, solver_scope)
        clock.mark(corner, "settling, comparison, plots and report")
        results[corner] = summary
    corner_order(kit, build, families).to_csv(build / "model" / "corner_order.csv", index=False,
                                              float_format="%.6g")
    clock.write(build / "run_times.csv")
    return results


def run_solver_model(kit, build, corner, families, per_length, endless, out, workers):
    """Neighbourhood model per family, its held-out errors, and the nearest-neighbour
    forms fitted to the same solver data."""
    table = extract.LineTable.read(Path(build) / "solver" / corner / "lines.csv")
    limits = {(row.family, float(row.width), float(row.spacing)): float(row.c_ground)
              for row in endless.itertuples()}
    lone = solver_flow.lone_lines(kit, families, corner, workers)
    pd.DataFrame([{"family": f, "width": w, "c_ground": v} for (f, w), v in lone.items()]).to_csv(
        Path(build) / "solver" / corner / "lone_line.csv", index=False, float_format="%.8g")
    models, summary, unseen, seen = solver_flow.fit_models(kit, table, per_length, limits, lone, corner,
                                                           families, workers)
    summary.to_csv(out / "solver_summary.csv", index=False, float_format="%.6g")
    unseen.to_csv(out / "solver_heldout_errors.csv", index=False, float_format="%.6g")
    seen.to_csv(out / "solver_fit_errors.csv", index=False, float_format="%.6g")
    write_solver_model(kit, build, corner, families, models, summary)

    by_position, nearest_errors = solver_flow.nearest_forms(kit, table, per_length, corner, families, workers)
    nearest_errors.to_csv(out / "nearest_heldout_errors.csv", index=False, float_format="%.6g")
    by_position.to_csv(out / "nearest_by_position.csv", index=False, float_format="%.6g")
    solver_flow.far_couplings(kit, table, corner, families).to_csv(out / "nearest_far_couplings.csv", index=False,
                                                                   float_format="%.6g")
    folder = Path(build) / "plots" / corner
    folder.mkdir(parents=True, exist_ok=True)
    nearest.plot_by_position(by_position, folder / "nearest_by_position.png")
    frames = {}
    for family in families:
        if family not in structures.met2_families():
            continue
        layer = kit.layer(family.layer)
        for spacing in structures.solver_fit_spacings(family, kit)[:3]:
            frames[f"{family.name}, S = {spacing:g} um"] = nearest.couple_ratio(
                per_length, family, layer.min_width, spacing, max(structures.SOLVER_FIT_COUNTS), corner)
    nearest.plot_couple_ratio(frames, folder / "couple_ratio.png")
    pd.concat([frame.assign(case=label) for label, frame in frames.items()]).to_csv(
        out / "couple_ratio.csv", index=False, float_format="%.6g")
    return models


def write_plots(kit, build, corner, families, extractors, endless, heldout):
    """Line position, bus width and c_couple_k plots at the reference corner; a histogram at each."""
    folder = Path(build) / "plots" / corner
    folder.mkdir(parents=True, exist_ok=True)
    paths = [report.plot_error_histogram(heldout, f"held-out errors, {corner}", folder / "heldout_errors.png")]
    if corner != REFERENCE_CORNER:
        return paths

    # each plot reads one family, so it gets that family's rows only
    split = {name: _by_family(frame) for name, frame in extractors.items()}
    for family in families:
        layer = kit.layer(family.layer)
        full = family in structures.met2_families()
        spacings = [round(m * layer.min_spacing, 4) for m in PLOT_SPACINGS]
        own = {name: frame[frame["bus"].isin(split[name].get(family.name, ()))]
               for name, frame in extractors.items()}
        for width_mult in structures.WIDTHS if full else structures.WIDTHS[:1]:
            width = round(width_mult * layer.min_width, 4)
            paths.append(report.plot_position(own, family.name, width, spacings,
                                              max(structures.FIT_COUNTS), folder))
            paths.append(report.plot_bus_width(own, family.name, width, spacings, folder, endless))
            paths.append(report.plot_couple_k(own, family.name, width, spacings, folder))
    return paths


def _by_family(per_length):
    """{family name: set of buses} of a per-length table."""
    buses = {}
    for bus in per_length["bus"].unique():
        buses.setdefault(Structure.parse(bus + "_l0").family.name, set()).add(bus)
    return buses


def corner_order(kit, build, families):
    """Inner c_ground and c_couple_1 of each family at min width and spacing, per corner.

    The kit's Magic variants carry their own sidewall offsets, so a value need not
    rise from ff to tt to ss; the column ordered says where it does.
    """
    models = {}
    for corner in CORNERS:
        for model in fit.read_parameters(Path(build) / "model" / corner / "all_params.csv"):
            models[model.family, corner] = model
    rows = []
    for family in families:
        layer = kit.layer(family.layer)
        width, spacing = layer.min_width, layer.min_spacing
        for quantity in ("c_ground", "c_couple_1"):
            row = {"family": family.name, "quantity": quantity, "width": width, "spacing": spacing}
            for corner in CORNERS:
                model = models[family.name, corner]
                row[corner] = (model.ground(width, spacing, spacing) if quantity == "c_ground"
                               else model.coupling(1, width, spacing))
            row["ordered"] = bool(row["ff"] <= row["tt"] <= row["ss"])
            rows.append(row)
    return pd.DataFrame(rows)


def write_report(build, corner, summary, heldout, settling, accuracy, three_way, plots, left_out):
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
    if left_out:
        lines += [f"set_layer_rc leaves out {', '.join(left_out)}: no written model over bare substrate.", ""]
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
    lines += [f"Field-solver accuracy at {REFERENCE_CORNER}, middle-line change in percent "
              f"(limit {ACCURACY_LIMIT_PCT:g}%):", "",
              report.markdown_table(accuracy[["family", "check", "bus", "box_um", "c_ground_pct",
                                              "c_couple_1_pct", "passes"]]), ""]
    if three_way is not None:
        lines += ["Middle line of met2 over met1 at min width (aF/um), Magic, field solver and OpenRCX rules:", "",
                  report.markdown_table(three_way), ""]
    lines += ["Plots: " + ", ".join(Path(p).name for p in plots), ""]
    (Path(build) / f"report_{corner}.md").write_text("\n".join(lines))


def append_solver_report(build, corner, out, agreement, scope=None):
    """Neighbourhood model section of the report, from the files the stage wrote."""
    summary = pd.read_csv(out / "solver_summary.csv")
    nearest_table = pd.read_csv(out / "nearest_by_position.csv")
    lines = ["", f"## Neighbourhood model against the field solver, {corner}", ""]
    if scope is not None:
        lines += [f"This run gave the field solver {len(scope)} of the {len(structures.kit_families())} families "
                  f"({', '.join(family.name for family in scope)}). The others are absent from its neighbourhood "
                  "model, its solver figures and its solver settling counts.", ""]
    lines += [f"Held-out worst errors by family (percent of the solver; limit {solver_flow.UNSEEN_LIMIT_PCT:g}%):", "",
              report.markdown_table(summary[["family", "ground_unseen_worst_pct", "coupling_unseen_worst_pct",
                                             "coupling_worst", "written"]]), ""]
    differ = agreement[~agreement["agree"]]
    if differ.empty:
        lines += ["The model's settling count equals the solver's direct count everywhere.", ""]
    else:
        lines += ["Settling counts where the model's endless bus and the solver's direct count differ:", "",
                  report.markdown_table(differ[["family", "width", "spacing", "largest_n", "direct", "model",
                                                "model_unbounded"]]), ""]
    lines += ["Worst held-out error of the nearest-neighbour forms fitted to the solver, by line position:", "",
              report.markdown_table(nearest_table[["family", "position", "ground_worst_pct", "coupling_worst_pct"]]),
              ""]
    with open(Path(build) / f"report_{corner}.md", "a") as handle:
        handle.write("\n".join(lines))


# ---------------------------------------------------------------------------
# Figures for the fit bench
# ---------------------------------------------------------------------------

# a left-out family's row gives its measured error, for example "c_ground worst 6.1%"
MEASURED = re.compile(r"[0-9.]+ ?%")


def left_out_key(family, corner):
    return f"open:use_case_1:left_out:{family}/{corner}"


def unseen_figures(kit, build, pending_text, corners=CORNERS):
    """Worst held-out errors over written families and corners, recomputed from the built files.

    Every family that was fitted but not written at a corner must stand on the
    pending list under left_out_key with its error in percent; otherwise the
    figure cannot be given.
    """
    build = Path(build)
    listed = dict(pending.rows(pending_text))
    figures = {"ground": (0.0, ""), "coupling": (0.0, "")}
    written_names = []
    for corner in corners:
        kit.corner(corner)
        table = extract.LineTable.read(build / "extract" / corner / "lines.csv")
        written = {m.family: m for m in fit.read_parameters(build / "model" / corner / "layer_rc_params.csv")}
        fitted = {m.family for m in fit.read_parameters(build / "model" / corner / "all_params.csv")}
        if not written:
            raise FlowError(f"{build}/model/{corner}: no family was written")
        unlisted = [left_out_key(name, corner) for name in sorted(fitted - set(written))
                    if not MEASURED.search(listed.get(left_out_key(name, corner), ""))]
        if unlisted:
            raise FlowError(f"left out of layer_rc.csv but not on signoff/pending with its measured error: "
                            f"{', '.join(unlisted)}")

        lines = table.frame[table.frame["corner"] == corner]
        for name, model in sorted(written.items()):
            family = structures.Family.parse(name)
            errors = fit.structure_errors(model, lines, structures.heldout_set(family, kit))
            for kind in figures:
                value, row = fit.worst(errors, ground=(kind == "ground"))
                if value > figures[kind][0]:
                    figures[kind] = (value, f"{row['structure']} line {row['line']} {row['quantity']} at {corner}")
            written_names.append(f"{name}/{corner}")
    return figures["ground"], figures["coupling"], written_names
