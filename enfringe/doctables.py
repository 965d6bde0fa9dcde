# ---------------------------------------------------------------------------
# doctables.py: results tables in reStructuredText from a build
# ---------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

import pandas as pd

from enfringe import kit as kit_module
from enfringe.cells import medians
from enfringe.rc import settle, structures
from enfringe.rc.fieldsolver import plane_gaps
from enfringe.rc.flow import CORNERS, REFERENCE_CORNER

# bins of |held-out error| in percent; the last is past the specification's 5% limit
ERROR_BINS = (0.0, 0.001, 0.01, 0.1, 1.0, 5.0, math.inf)


class TableError(Exception):
    pass


def read_csv(path, dtype=None):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    return pd.read_csv(path, dtype=dtype)


def list_table(header, rows, intro):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def heights(kit, family):
    """Gap in um from the line bottom to the lower plane, and from the line top to the upper."""
    below, above = plane_gaps(family, kit)
    return f"{below:.3f}" if above is None else f"{below:.3f} / {above:.3f}"


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def heldout_table(kit, build):
    frames = {corner: read_csv(Path(build) / "model" / corner / "fit_summary.csv").set_index("family")
              for corner in CORNERS}
    rows = []
    for family in structures.kit_families():
        row = [family.name, heights(kit, family)]
        for corner in CORNERS:
            entry = frames[corner].loc[family.name]
            mark = "" if bool(entry["written"]) else " (left out)"
            row += [f"{entry['ground_unseen_worst_pct']:.4f}{mark}", f"{entry['coupling_unseen_worst_pct']:.4f}"]
        rows.append(row)
    header = ["family", "H (um)"] + [f"{c} {q} (%)" for c in CORNERS for q in ("c_ground", "coupling")]
    return list_table(header, rows, "Worst held-out errors per family and corner (limit 5%):")


def histogram_table(build):
    counts = {}
    for corner in CORNERS:
        errors = read_csv(Path(build) / "model" / corner / "heldout_errors.csv")
        magnitude = 100.0 * errors["error"].abs()
        if magnitude.isna().any():
            raise TableError(f"{build}/model/{corner}/heldout_errors.csv: an error is not a number")
        binned = pd.cut(magnitude, ERROR_BINS, right=False)
        counts[corner] = binned.value_counts(sort=False).to_list()
    rows = []
    for index, (low, high) in enumerate(zip(ERROR_BINS, ERROR_BINS[1:])):
        label = f"{low:g} to {high:g}" if math.isfinite(high) else f"{low:g} and above"
        rows.append([label] + [str(counts[corner][index]) for corner in CORNERS])
    rows.append(["all"] + [str(sum(counts[corner])) for corner in CORNERS])
    return list_table(["abs error (%)"] + list(CORNERS), rows,
                      "Held-out line values per band of absolute error, per corner:")


def order_table(build):
    """Values that do not rise from ff through tt to ss, one row per layer where every
    family of the layer has the same values (Magic's sidewall coupling does not see the plane)."""
    frame = read_csv(Path(build) / "model" / "corner_order.csv")
    missed = frame[~frame["ordered"].astype(bool)].copy()
    missed["layer"] = missed["family"].map(lambda name: structures.Family.parse(name).layer)
    rows = []
    for (layer, quantity), group in missed.groupby(["layer", "quantity"], sort=False):
        values = group[["ff", "tt", "ss"]].round(9).drop_duplicates()
        names = "every family" if len(values) == 1 else ", ".join(group["family"])
        for value in values.itertuples():
            rows.append([layer, names, quantity, f"{1000 * value.ff:.2f}", f"{1000 * value.tt:.2f}",
                         f"{1000 * value.ss:.2f}"])
    return list_table(["layer", "families", "quantity", "ff (aF/um)", "tt (aF/um)", "ss (aF/um)"], rows,
                      "Values at min width and min spacing that do not rise from ff through tt to ss:")


# sources of the paper's figures: figure prefix and name
PAPER_SOURCES = (("", "Magic"), ("solver_", "field solver"), ("model_", "neighbourhood model"))


def paper_table(build):
    """The recompute bench's c_ground and delay figures per corner and source, from
    signoff's values table."""
    frame = read_csv(Path(build) / "signoff" / "enfringe" / "spec" / "values.csv")
    values = {(row.row, row.where): float(row.value) for row in frame.itertuples()}
    rows = []
    for corner in CORNERS:
        for prefix, name in PAPER_SOURCES:
            cells = []
            for figure in ("caf_change", "delay_change", "bus_delay_change"):
                for plane in ("near", "far"):
                    key = (f"{prefix}{figure}_{plane}", corner)
                    if key not in values:
                        raise TableError(f"{build}: no figure {key[0]} at {corner} in signoff's values")
                    cells.append(f"{values[key]:+.2f}")
            rows.append([corner, name] + cells)
    return list_table(["corner", "source", "c_ground, near (%)", "c_ground, far (%)",
                       "three-line deck, near (%)", "three-line deck, far (%)",
                       "bus deck, near (%)", "bus deck, far (%)"], rows,
                      "Change of the middle line's c_ground and of the 10 mm line's delay, "
                      "15-line against 3-line values:")


def above_endless(build, corner=REFERENCE_CORNER):
    """{(family, width, spacing): percent} of the widest solved bus's middle line above the endless bus."""
    endless = read_csv(Path(build) / "solver" / corner / "endless_bus.csv")
    fit_spacings = {(f.name, s) for f in structures.kit_families()
                    for s in structures.solver_fit_spacings(f, kit_module.load())}
    endless = endless[[(row.family, row.spacing) in fit_spacings for row in endless.itertuples()]]
    series = settle.middle_series(read_csv(Path(build) / "solver" / corner / "per_length.csv"), "c_ground")
    widest = max(structures.SOLVER_FIT_COUNTS)
    out = {}
    for row in endless.itertuples():
        key = (row.family, row.width, row.spacing)
        if widest not in series.get(key, {}):
            raise TableError(f"{build}: no {widest}-line bus of {row.family} W {row.width:g} S {row.spacing:g} "
                             f"at {corner}")
        out[key] = 100.0 * (series[key][widest] / row.c_ground - 1.0)
    return out


def settling_table(kit, build):
    frames = {corner: read_csv(Path(build) / "model" / corner / "settling.csv") for corner in CORNERS}
    agreement = read_csv(Path(build) / "model" / REFERENCE_CORNER / "settling_agreement.csv")
    above = above_endless(build)
    rows = []
    for family in structures.kit_families():
        layer = kit.layer(family.layer)
        width = layer.min_width
        magic = set()
        for corner in CORNERS:
            frame = frames[corner]
            magic |= set(frame[(frame["family"] == family.name) & (frame["extractor"] == "magic")]["settling"])
        reference = frames[REFERENCE_CORNER]
        solver = reference[(reference["family"] == family.name) & (reference["extractor"] == "solver") &
                           (reference["width"] == width)]
        fit_spacings = structures.solver_fit_spacings(family, kit)
        spacings = {fit_spacings[0], fit_spacings[-1]}
        cells = [f"{row.spacing:g}: {row.settling} ({above[family.name, width, row.spacing]:+.2f}%)"
                 for row in solver.sort_values("spacing").itertuples() if round(row.spacing, 4) in spacings]
        chosen = agreement[(agreement["family"] == family.name) & (agreement["width"] == width)]
        modelled = [f"{row.spacing:g}: {row.model}" for row in chosen.sort_values("spacing").itertuples()
                    if round(row.spacing, 4) in spacings]
        others = []
        for corner in CORNERS:
            if corner == REFERENCE_CORNER:
                continue
            frame = frames[corner]
            theirs = frame[(frame["family"] == family.name) & (frame["extractor"] == "solver") &
                           (frame["solver_corner"] == corner)]
            if theirs.empty:
                continue
            merged = theirs.merge(reference[reference["extractor"] == "solver"],
                                  on=["family", "width", "spacing"], suffixes=("", "_reference"))
            differ = merged[merged["settling"] != merged["settling_reference"]]
            others.append(f"{corner}: {len(differ)} of {len(theirs)} differ")
        rows.append([family.name, heights(kit, family), ", ".join(sorted(magic)), "; ".join(cells),
                     "; ".join(modelled), "; ".join(others) or f"as {REFERENCE_CORNER}"])
    return list_table(["family", "H (um)", "Magic K, every corner",
                       f"solver K at {REFERENCE_CORNER}, min width, least and widest S (um), "
                       "N = 15 against the endless bus",
                       "model K against its endless bus", "solver, ss and ff solves"], rows,
                      "Settling count of the middle line per family:")


def solver_heldout_table(kit, build):
    frame = read_csv(Path(build) / "model" / REFERENCE_CORNER / "solver_summary.csv").set_index("family")
    rows = []
    for family in structures.kit_families():
        entry = frame.loc[family.name]
        mark = "written" if bool(entry["written"]) else "left out"
        rows.append([family.name, heights(kit, family), f"{entry['ground_unseen_worst_pct']:.3f}",
                     f"{entry['coupling_unseen_worst_pct']:.3f}", str(entry["coupling_worst"]), mark])
    return list_table(["family", "H (um)", "c_ground (%)", "coupling (%)", "worst coupling at", "model"], rows,
                      f"Worst held-out errors of the neighbourhood model against the field solver at "
                      f"{REFERENCE_CORNER} (limit 5%):")


def agreement_table(build):
    frame = read_csv(Path(build) / "model" / REFERENCE_CORNER / "settling_agreement.csv")
    rows = []
    for family, group in frame.groupby("family", sort=False):
        differ = group[~group["agree"].astype(bool)]
        cells = "; ".join(f"W {r.width:g} S {r.spacing:g}: {r.direct} / {r.model} ({r.model_unbounded})"
                          for r in differ.itertuples())
        rows.append([family, str(len(group)), str(len(differ)), cells or "none"])
    return list_table(["family", "cases", "differ", "direct / model (model K without the N = 31 cap)"], rows,
                      "Settling count of the middle line from the solver's direct series (N = 3 to 15 against "
                      "the endless bus) and from the neighbourhood model's endless bus:")


# line positions shown in the results; nearest_by_position.csv holds every one
NEAREST_LABELS = ("edge", "1", "2", "4", "7", "14", "middle")


def nearest_table(build):
    frame = read_csv(Path(build) / "model" / REFERENCE_CORNER / "nearest_by_position.csv")
    labels = list(NEAREST_LABELS)
    rows = []
    for family, group in frame.groupby("family", sort=False):
        by_label = group.set_index(group["position"].astype(str))
        row = [family]
        for label in labels:
            if label in by_label.index:
                entry = by_label.loc[label]
                row.append(f"{entry['ground_worst_pct']:.1f} / {entry['coupling_worst_pct']:.1f}")
            else:
                row.append("")
        rows.append(row)
    return list_table(["family"] + labels, rows,
                      "Worst held-out error (c_ground / c_couple_1, percent) of the nearest-neighbour forms "
                      "fitted to the field solver, by line position from the nearer edge:")


def met2_settling_table(build):
    """Direct and model counts of the met2 families at every fit spacing and both widths."""
    reference = read_csv(Path(build) / "model" / REFERENCE_CORNER / "settling.csv")
    solver = reference[reference["extractor"] == "solver"]
    agreement = read_csv(Path(build) / "model" / REFERENCE_CORNER / "settling_agreement.csv")
    above = above_endless(build)
    kit = kit_module.load()
    rows = []
    for family in structures.met2_families():
        widths = structures.solver_widths(family, kit)
        for spacing in structures.solver_fit_spacings(family, kit):
            row = [family.name, f"{spacing:g}"]
            for width in widths:
                direct = solver[(solver["family"] == family.name) & (solver["width"] == width) &
                                (solver["spacing"] == spacing)]
                model = agreement[(agreement["family"] == family.name) & (agreement["width"] == width) &
                                  (agreement["spacing"] == spacing)]
                if len(direct) != 1 or len(model) != 1:
                    raise TableError(f"{build}: no single count of {family.name} W {width:g} S {spacing:g}")
                row += [str(direct["settling"].iloc[0]), f"{above[family.name, width, spacing]:.2f}",
                        str(model["model"].iloc[0])]
            rows.append(row)
    header = ["family", "S (um)"]
    for width in (0.14, 0.28):
        header += [f"K direct, W {width:g} um", "N = 15 above the endless bus (%)", "K model"]
    return list_table(header, rows, "Settling counts of the met2 families at tt:")


def couple_ratio_table(build):
    frame = read_csv(Path(build) / "model" / REFERENCE_CORNER / "couple_ratio.csv")
    rows = []
    for case, group in frame.groupby("case", sort=False):
        by_k = group.set_index("k")
        far = group[group["k"] >= 2]["share_pct"].sum()
        family, spacing = case.split(", S = ")
        rows.append([family, spacing.replace(" um", ""), f"{100 * by_k.loc[2, 'ratio']:.2f}",
                     f"{100 * by_k.loc[3, 'ratio']:.2f}", f"{far:.1f}"])
    return list_table(["family", "S (um)", "c_couple_2 / c_couple_1 (%)", "c_couple_3 / c_couple_1 (%)",
                       "couplings past the first, one side / c_ground (%)"], rows,
                      "Couplings of the middle line of 15 min-width lines on the field solver at tt:")


def three_way_table(build):
    frame = read_csv(Path(build) / "model" / REFERENCE_CORNER / "three_way.csv")
    narrow, wide = min(structures.SOLVER_FIT_COUNTS), max(structures.SOLVER_FIT_COUNTS)
    columns = ["spacing_um"]
    header = ["S (um)"]
    for quantity in ("c_ground", "c_couple_1"):
        columns += [f"magic_{quantity}", f"solver_n{narrow}_{quantity}", f"solver_n{wide}_{quantity}",
                    f"openrcx_{quantity}"]
        header += [f"{quantity} Magic", f"{quantity} solver N = {narrow}", f"{quantity} solver N = {wide}",
                   f"{quantity} OpenRCX"]
    absent = [column for column in columns if column not in frame.columns]
    if absent:
        raise TableError(f"{build}: three_way.csv has no column {', '.join(absent)}")
    rows = [[f"{row[columns[0]]:g}"] + [f"{row[c]:.2f}" for c in columns[1:]] for _, row in frame.iterrows()]
    return list_table(header, rows, "Middle line of min-width met2 over met1 at tt (aF/um):")


def far_couplings_table(build):
    frame = read_csv(Path(build) / "model" / REFERENCE_CORNER / "nearest_far_couplings.csv")
    rows = [[row.family, f"{row.far_share_pct:.1f}", str(row.at)] for row in frame.itertuples()]
    return list_table(["family", "largest share (%)", "at"], rows,
                      "Largest coupling past the first neighbour of a held-out line, as a share of that line's "
                      "c_ground, on the field solver at tt:")


def layer_rc_table(build):
    frames = [read_csv(Path(build) / "model" / corner / "set_layer_rc_compare.csv") for corner in CORNERS]
    frame = pd.concat(frames)
    rows = []
    for layer, group in frame.groupby("layer", sort=False):
        by_corner = group.set_index("corner")
        reference = by_corner.loc[REFERENCE_CORNER]
        row = [layer, f"{reference['width_um']:g}"]
        row += [f"{by_corner.loc[c, 'c_total_ff_um'] * 1000:.1f}" if c in by_corner.index else "left out"
                for c in CORNERS]
        row += [f"{reference['c_set_rc_ff_um'] * 1000:.1f}", f"{reference['c_lef_ff_um'] * 1000:.1f}"]
        row += [f"{by_corner.loc[c, 'r_ohm_um']:.4g}" if c in by_corner.index else "left out" for c in CORNERS]
        row += [f"{reference['r_set_rc_ohm_um']:.4g}", f"{reference['r_lef_ohm_um']:.4g}"]
        rows.append(row)
    header = (["layer", "W (um)"] + [f"C {c} (aF/um)" for c in CORNERS] + ["C setRC.tcl", "C tech LEF"] +
              [f"R {c} (ohm/um)" for c in CORNERS] + ["R setRC.tcl", "R tech LEF"])
    return list_table(header, rows, "set_layer_rc values beside the flow's setRC.tcl and the nom tech LEF:")


def kit_rules_table(build):
    rows, medians = [], {}
    frames = {corner: read_csv(Path(build) / "model" / corner / "kit_rules.csv") for corner in CORNERS}
    for family in structures.kit_families():
        row = [family.name]
        for corner in CORNERS:
            frame = frames[corner]
            chosen = frame[(frame["family"] == family.name) & (frame["state"] == "compared")]
            for quantity in ("c_ground", "c_couple_1"):
                values = chosen[chosen["quantity"] == quantity]["error_pct"]
                row.append(f"{values.median():+.1f}" if len(values) else "not compared")
        rows.append(row)
    for corner, frame in frames.items():
        chosen = frame[frame["state"] == "compared"]
        medians[corner] = chosen["error_pct"].abs().median()
    rows.append(["median of |error|, all"] + [f"{medians[c]:.1f}" for c in CORNERS for _ in (0, 1)])
    header = ["family"] + [f"{c} {q} (%)" for c in CORNERS for q in ("c_ground", "c_couple_1")]
    return list_table(header, rows, "Median signed error of Magic against the kit's OpenRCX rules, "
                                    "(Magic - rules) / rules, compared rows only:")


def accuracy_table(build):
    frame = read_csv(Path(build) / "solver" / REFERENCE_CORNER / "accuracy.csv")
    rows = []
    for family in structures.kit_families():
        chosen = frame[frame["family"] == family.name]
        if chosen.empty:
            raise TableError(f"{build}: no solver accuracy case of {family.name}")
        row = [family.name, str(len(chosen))]
        for check in ("pitch", "box"):
            part = chosen[chosen["check"] == check]
            worst = part.loc[part["worst_pct"].idxmax()]
            row += [f"{worst['worst_pct']:.3f}", str(worst["bus"])]
        rows.append(row)
    return list_table(["family", "cases", "grid worst (%)", "at", "box worst (%)", "at"], rows,
                      f"Field-solver grid and box changes per family at {REFERENCE_CORNER} (limit 0.5%):")


def times_table(build):
    frame = read_csv(Path(build) / "run_times.csv")
    rows = [[r.corner, r.stage, f"{r.wall_s:.0f}"] for r in frame.itertuples()]
    rows.append(["all", "whole run", f"{frame['wall_s'].sum():.0f}"])
    return list_table(["corner", "stage", "wall time (s)"], rows, "Stages of the run on 2 cores:")


def cells_table(build):
    """Per cell and corner: refined grid sizes, job time, signoff's arcs items and the
    median against the kit's tables, from the build and its signoff report."""
    report = Path(build) / "signoff" / "enfringe"
    checks = _report(report)["checks"]
    if "arcs" not in checks:
        raise TableError(f"{report}/report.json: no arcs check")
    medians_table = medians.cell_medians(report)
    rows = []
    for corner in CORNERS:
        grid = read_csv(Path(build) / "cells" / corner / "grid.csv")
        for cell, group in grid.groupby("cell", sort=False):
            sizes = ", ".join(f"{r.pin} {r.index_1} x {r.index_2}" + (" (cap)" if r.capped_1 or r.capped_2 else "")
                              + (f" (+{r.between_added_1}, +{r.between_added_2})"
                                 if r.between_added_1 or r.between_added_2 else "")
                              for r in group.itertuples())
            items = [item for item in checks["arcs"]["items"] if item["name"].startswith(f"{cell}/{corner}/")]
            passed = sum(item["status"] == "pass" for item in items)
            median = medians_table[(medians_table["corner"] == corner) & (medians_table["cell"] == cell)]
            rows.append([corner, cell.removeprefix("sky130_fd_sc_hd__"), sizes, f"{group['between_worst'].max():.2f}",
                         f"{group['seconds'].sum():.0f}",
                         f"{passed} of {len(items)}" if items else "left out",
                         f"{median['median_pct'].iloc[0]:.1f}" if len(median) else "left out"])
    return list_table(["corner", "cell", "grid after refinement (slew x load; values added at centres)",
                       "worst cell centre (times 5% or 2 ps)", "job time (s)", "arcs items passed",
                       "median against the kit (%)"],
                      rows, "Cells at each corner:")


def simple_table(header, rows, intro):
    """A reStructuredText simple table, one line a row, for long tables."""
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([intro, "", rule, line(header), rule] + [line(row) for row in rows] + [rule]) + "\n"


def stage_table(build):
    """Every stage, rise and fall input edge: OpenSTA against the replay, the
    delay-calculation and network terms, the held-neighbour gap and both tools' slews."""
    frame = read_csv(Path(build) / "stage" / "stages.csv")
    keys = ["cell", "pin", "sense", "corner", "family", "line", "length_um"]
    both = frame.groupby(["cell", "pin"])["sense"].nunique()
    rows = []
    for key, group in frame.groupby(keys, sort=False):
        edges = {row.edge: row for row in group.itertuples()}
        if len(group) != 2 or set(edges) != {"rise", "fall"}:
            raise TableError(f"stage {key} has not one rise and one fall row")
        rise, fall = edges["rise"], edges["fall"]
        driver = f"{rise.cell} {rise.pin}"
        if both[(rise.cell, rise.pin)] > 1:
            driver += " pos" if rise.sense == "positive_unate" else " neg"

        def pair(name, form):
            return f"{format(getattr(rise, name), form)}/{format(getattr(fall, name), form)}"
        rows.append([driver, rise.corner, rise.family.split("_")[0]
                     + (" sub" if rise.family.endswith("sub") else " m1"), rise.line, f"{rise.length_um:g}",
                     pair("sta_arrival_ns", ".4f"), pair("replay_arrival_ns", ".4f"), pair("error_pct", "+.2f"),
                     pair("dcalc_pct", "+.2f"), pair("network_pct", "+.2f"), pair("held_gap_pct", "+.1f"),
                     pair("sta_driver_slew_ns", ".3f"), pair("replay_driver_slew_ns", ".3f"),
                     pair("sta_receiver_slew_ns", ".3f"), pair("replay_receiver_slew_ns", ".3f")])
    header = ["driver", "corner", "layer", "line", "um", "OpenSTA ns", "replay ns", "error %", "dcalc %",
              "network %", "held %", "drv slew STA", "drv slew spice", "rcv slew STA", "rcv slew spice"]
    return simple_table(header, rows, "Every stage, each pair rise/fall by the input edge (met2 over met1 is "
                                      "``met2 m1``, met3 over substrate ``met3 sub``; mux2_4 from S is timed "
                                      "in its positive and negative sense):")


def stage_summary_table(build):
    """Per driver pin and corner: the worst stage error and delay-calculation term, and
    the longest length of each layer."""
    frame = read_csv(Path(build) / "stage" / "stages.csv")
    rows = []
    for (cell, pin, corner), group in frame.groupby(["cell", "pin", "corner"], sort=False):
        worst = group.loc[group["error_pct"].abs().idxmax()]
        term = group.loc[group["dcalc_pct"].abs().idxmax()]
        network = group.loc[group["network_pct"].abs().idxmax()]
        longest = group.groupby("family")["length_um"].max()
        rows.append([f"{cell} {pin}", corner,
                     ", ".join(f"{length:g}" for length in (longest.get("met2_over_met1"), longest.get("met3_over_sub"))),
                     f"{worst['error_pct']:+.2f} ({worst['family'].split('_')[0]} {worst['line']} "
                     f"{worst['length_um']:g} um {worst['edge']})",
                     f"{term['dcalc_pct']:+.2f}", f"{network['network_pct']:+.2f}",
                     f"{group['held_gap_pct'].min():+.1f}"])
    return list_table(["driver", "corner", "longest length, met2 over met1 and met3 over substrate (um)",
                       "worst stage error (%)", "worst delay calculation (%)", "worst network (%)",
                       "largest held gap (%)"],
                      rows, "Worst figures of each driver pin and corner:")


def _report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise TableError(f"{path}: missing")
    return json.loads(path.read_text())


def cell_cost_table(build):
    """Per arc and corner: side states, points run, ngspice processes and job time, the
    cost of a point, and whether the arc was refined or took a committed grid."""
    rows = []
    for corner in CORNERS:
        grid = read_csv(Path(build) / "cells" / corner / "grid.csv")
        for row in grid.itertuples():
            rows.append([corner, f"{row.cell.removeprefix('sky130_fd_sc_hd__')} {row.pin}",
                         f"{row.index_1} x {row.index_2}", str(row.points), str(row.runs), f"{row.seconds:.1f}",
                         f"{row.seconds / row.points:.3f}", row.source])
    return simple_table(["corner", "arc", "final grid", "points", "runs", "job time (s)", "s a point", "grid"],
                        rows, "Cost of each arc's job on one core:")


def ci_profile_table(build):
    """Steps of a .ci/run with their wall time and the busy share of its cores."""
    frame = read_csv(Path(build) / "ci_profile.csv")
    rows = [[r.step, f"{r.wall_s:.0f}", f"{r.busy_pct:.0f}"] for r in frame.itertuples()]
    rows.append(["all", f"{frame['wall_s'].sum():.0f}", ""])
    return list_table(["step", "wall time (s)", "cores busy (%)"], rows,
                      f"Steps of .ci/run on cores {frame['cores'].iloc[0]}:")


def _lines(aggressors):
    return ",".join(str(aggressors))


def _bus(name):
    return name.replace("_over_", " over ").replace("_n", ", N = ")


def crosstalk_table(build):
    """Per row, bus, corner and victim: the largest glitch of each network with linear
    drivers and with cells, the worst combination, and the worst ratio to the bound."""
    frame = read_csv(Path(build) / "crosstalk" / "results.csv", {"aggressors": str})
    frame = frame[frame["distance"] == frame["gate_distance"]]
    rows = []
    for (row, bus, corner, victim), group in frame.groupby(["row", "bus", "corner", "victim"], sort=False):
        count = int(group["lines"].iloc[0])
        everyone = "".join(str(line) for line in range(count) if line != victim)
        out = [row, _bus(bus), corner, str(victim)]
        for kind in ("linear", "cells"):
            mine = group[group["kind"] == kind]
            if mine.empty:
                out += ["none", "none"]
                continue
            top = mine.loc[mine["reference"].idxmax()]
            together = "every other" if top["aggressors"] == everyone else f"lines {_lines(top['aggressors'])}"
            out += [f"{1e3 * top['reference']:.1f} / {1e3 * top['reduced']:.1f}", f"{top['direction']}, {together}"]
        worst = group.loc[group["ratio"].idxmax()]
        out.append(f"{worst['ratio']:.4f} ({worst['kind']}, {worst['direction']}, lines {_lines(worst['aggressors'])})")
        rows.append(out)
    return list_table(["row", "bus", "corner", "victim", "largest glitch, linear: reference / reduced (mV)",
                       "its case", "largest glitch, cells: reference / reduced (mV)", "its case",
                       "worst ratio to the bound (case)"], rows,
                      "Largest peak glitch of each victim on both networks at the gating distance, and the "
                      "worst case against the bound:")


def crosstalk_gap_table(build):
    """The cases replayed with cells: reference glitch with linear drivers and with
    cells, and their gap."""
    frame = read_csv(Path(build) / "crosstalk" / "references.csv", {"aggressors": str})
    keys = ["row", "bus", "corner", "victim", "direction", "aggressors"]
    both = frame[frame["kind"] == "cells"].merge(frame[frame["kind"] == "linear"], on=keys,
                                                 suffixes=("_cells", "_linear"))
    rows = [[_bus(r.bus), r.corner, str(r.victim), r.direction,
             _lines(r.aggressors), f"{1e3 * r.glitch_linear:.1f}", f"{1e3 * r.glitch_cells:.1f}",
             f"{100.0 * (r.glitch_cells - r.glitch_linear) / r.glitch_cells:+.1f}"] for r in both.itertuples()]
    return simple_table(["bus", "corner", "victim", "direction", "aggressors", "linear mV", "cells mV", "gap %"],
                        rows, "Reference glitch of each case replayed with cells, linear drivers against cells "
                              "(gap = (cells - linear) / cells):")


def crosstalk_sweep_table(build):
    frame = read_csv(Path(build) / "crosstalk" / "sweep.csv", {"aggressors": str})
    rows = [[str(r.distance), f"{r.worst_ratio:.4f}",
             f"{r.kind}, victim {r.victim} {r.direction}, lines {_lines(r.aggressors)}",
             f"{1e3 * r.reduced:.1f} / {1e3 * r.reference:.1f}"] for r in frame.itertuples()]
    return list_table(["neighbour distance", "worst ratio to the bound", "worst case",
                       "reduced / reference (mV)"], rows,
                      "The li1 bus's reduced ladder at each neighbour distance, every case:")


def crosstalk_drivers_table(build):
    frame = read_csv(Path(build) / "crosstalk" / "drivers.csv")
    rows = []
    for (row, bus, corner), group in frame.groupby(["row", "bus", "corner"], sort=False):
        cells = []
        for kind, side in (("aggressor", "rise"), ("aggressor", "fall"), ("holder", "low"), ("holder", "high")):
            mine = group[(group["kind"] == kind) & (group["side"] == side)]
            cells.append(f"{mine['r_ohm'].min():.0f} to {mine['r_ohm'].max():.0f}, "
                         f"{1e12 * mine['ramp_s'].max():.1f}")
        rows.append([_bus(bus), corner] + cells)
    return list_table(["bus", "corner", "aggressor rising: ohm, ramp ps", "aggressor falling",
                       "holder, victim low", "holder, victim high"], rows,
                      "Linear drivers of each bus, over its lines:")


TABLES = {"heldout": heldout_table, "histogram": histogram_table, "order": order_table,
          "settling": settling_table, "layer_rc": layer_rc_table, "kit_rules": kit_rules_table,
          "accuracy": accuracy_table, "times": times_table, "paper": paper_table,
          "solver_heldout": solver_heldout_table, "agreement": agreement_table, "nearest": nearest_table,
          "met2_settling": met2_settling_table, "couple_ratio": couple_ratio_table, "three_way": three_way_table,
          "far_couplings": far_couplings_table, "cells": cells_table, "stages": stage_table,
          "stage_summary": stage_summary_table, "cell_cost": cell_cost_table, "ci_profile": ci_profile_table,
          "crosstalk": crosstalk_table, "crosstalk_gap": crosstalk_gap_table,
          "crosstalk_sweep": crosstalk_sweep_table, "crosstalk_drivers": crosstalk_drivers_table}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m enfringe.doctables")
    parser.add_argument("build")
    parser.add_argument("tables", nargs="*", default=list(TABLES))
    args = parser.parse_args(argv)
    kit = kit_module.load()
    for name in args.tables:
        if name not in TABLES:
            raise TableError(f"no table {name!r} (known: {', '.join(TABLES)})")
        function = TABLES[name]
        needs_kit = function in (heldout_table, settling_table, solver_heldout_table)
        print(f".. table {name}, printed by python -m enfringe.doctables")
        print(function(kit, args.build) if needs_kit else function(args.build))
    return 0


if __name__ == "__main__":
    sys.exit(main())
