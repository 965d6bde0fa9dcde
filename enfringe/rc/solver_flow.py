# ---------------------------------------------------------------------------
# solver_flow.py: neighbourhood model stage at the reference corner
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pandas as pd

from enfringe import jobs
from enfringe.rc import extract, fieldsolver, fit, nearest, neighbourhood, settle, solver, structures
from enfringe.rc.neighbourhood import STATED_DISTANCE
from enfringe.rc.structures import Structure

# the specification's limit on held-out errors (percent)
UNSEEN_LIMIT_PCT = 5.0

# largest neighbour count the held-out set checks: N = 31
VALIDATED_NEIGHBOURS = (max(structures.SOLVER_HELDOUT_COUNTS) - 1) // 2

# the model's settling search stops here; a count past VALIDATED_NEIGHBOURS reads "more than"
SEARCH_NEIGHBOURS = 1000

# per-position columns of layer_rc.csv: edge, 1 to POSITIONS, then the endless bus
POSITIONS = 7


class SolverFlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Sets and solves
# ---------------------------------------------------------------------------

def model_structures(kit, families):
    return [s for family in families
            for s in structures.solver_fit_set(family, kit) + structures.solver_heldout_set(family, kit)]


def limit_keys(kit, families):
    """(family, width, spacing) of every fit and held-out spacing."""
    keys = []
    for family in families:
        spacings = list(structures.solver_fit_spacings(family, kit))
        spacings += [spacing for spacing, _ in structures.solver_heldout_spacings(family, kit)]
        for width in structures.solver_widths(family, kit):
            keys += [(family, width, spacing) for spacing in sorted(spacings)]
    return keys


def lone_lines(kit, families, corner, workers=None):
    """{(family name, width): c_ground} of a single line of each solver width."""
    keys = [(family, width) for family in families for width in structures.solver_widths(family, kit)]
    tasks = []
    for family, width in keys:
        structure = Structure(family, width, kit.sidehalo, 1, 1.0)
        spec = fieldsolver.GridSpec.production(fieldsolver.grid_base(family, kit))
        tasks.append(solver.Task(f"{family.name} W {width:g} lone line",
                                 fieldsolver.cross_section(structure, kit, corner), spec))
    solutions = solver.solve_all(tasks, workers)
    return {(family.name, width): float(solution.maxwell[0, 0]) for (family, width), solution in zip(keys, solutions)}


# ---------------------------------------------------------------------------
# Fit and held-out errors
# ---------------------------------------------------------------------------

def interpolation_height(family, kit):
    """H of u = S / (S + H): the gap to the plane below, or between two planes the
    gap from plane to plane, over which a coupling dies out."""
    below, above = fieldsolver.plane_gaps(family, kit)
    if above is None:
        return below
    return below + kit.layer(family.layer).thickness + above


def _fit_one(item):
    family, corner, rows, lines, heldout, seen, height, endless, isolated = item
    model = neighbourhood.fit_family(rows, family.name, corner, height, isolated, endless)
    return model, fit.structure_errors(model, lines, heldout), fit.structure_errors(model, lines, seen)


def _family_lines(table, corner):
    lines = table.frame[table.frame["corner"] == corner]
    family_of = {name: Structure.parse(name).family.name for name in lines["structure"].unique()}
    return {name: group for name, group in lines.groupby(lines["structure"].map(family_of))}


def fit_models(kit, table, per_length, endless, isolated, corner, families, workers=1):
    """Neighbourhood model of each family; errors on its held-out and fit sets."""
    lines_by_family = _family_lines(table, corner)
    items = []
    for family in families:
        fit_buses = {s.bus for s in structures.solver_fit_set(family, kit)}
        rows = per_length[per_length["bus"].isin(fit_buses) & (per_length["corner"] == corner)]
        height = interpolation_height(family, kit)
        limits = {(w, s): v for (name, w, s), v in endless.items() if name == family.name}
        lone = {w: v for (name, w), v in isolated.items() if name == family.name}
        items.append((family, corner, rows, lines_by_family.get(family.name),
                      structures.solver_heldout_set(family, kit), structures.solver_fit_set(family, kit),
                      height, limits, lone))
    for item in items:
        if item[3] is None:
            raise SolverFlowError(f"{item[0].name}: no solver lines at {corner}")
    results = jobs.map_calls(_fit_one, items, workers, "neighbourhood model fit")

    models, summary, unseen_rows, seen_rows = [], [], [], []
    for family, (model, unseen, seen) in zip(families, results):
        unseen.insert(0, "family", family.name)
        seen.insert(0, "family", family.name)
        ground_pct, ground_row = fit.worst(unseen, ground=True)
        couple_pct, couple_row = fit.worst(unseen, ground=False)
        summary.append({"family": family.name, "corner": corner,
                        "ground_unseen_worst_pct": ground_pct,
                        "ground_worst": f"{ground_row['structure']} line {ground_row['line']}",
                        "coupling_unseen_worst_pct": couple_pct,
                        "coupling_worst": f"{couple_row['structure']} line {couple_row['line']} "
                                          f"{couple_row['quantity']}",
                        "ground_fit_worst_pct": fit.worst(seen, ground=True)[0],
                        "coupling_fit_worst_pct": fit.worst(seen, ground=False)[0],
                        "written": passes(ground_pct, couple_pct)})
        models.append(model)
        unseen_rows.append(unseen)
        seen_rows.append(seen)
    return models, pd.DataFrame(summary), pd.concat(unseen_rows), pd.concat(seen_rows)


def passes(ground_pct, coupling_pct):
    """Both held-out worst errors within the limit; NaN never passes."""
    return bool(ground_pct <= UNSEEN_LIMIT_PCT and coupling_pct <= UNSEEN_LIMIT_PCT)


# ---------------------------------------------------------------------------
# Nearest-neighbour forms on the solver's data
# ---------------------------------------------------------------------------

# couplings below this share of the line's c_ground stay out of the nearest-neighbour fit
NEAREST_FIT_SHARE = 1e-3


def _nearest_one(item):
    family, corner, rows, lines, heldout, halo, sheet = item
    rows = rows.copy()
    for column in [c for c in rows.columns if c.startswith("c_couple_") and not c.endswith("_end")]:
        if column != "c_couple_1":
            rows[column] = np.nan
        rows.loc[rows[column] < NEAREST_FIT_SHARE * rows["c_ground"], column] = np.nan
    try:
        model = fit.fit_family(rows, family.name, corner, halo, sheet)
    except (fit.FitError, ValueError) as error:
        raise SolverFlowError(f"{family.name}: nearest-neighbour forms do not fit the solver data: {error}") from None
    return fit.structure_errors(model, lines, heldout)


def nearest_forms(kit, table, per_length, corner, families, workers=1):
    """The rule model's forms, nearest neighbour only, fitted to each family's solver
    fit set, and their worst held-out error by line position.

    Returns the table by position of c_ground and c_couple_1, and every error row; a
    farther coupling above 1% of c_ground is a miss of -100% in those rows, and
    far_couplings gives the largest such share. c_couple_1 below NEAREST_FIT_SHARE of
    the line's c_ground is left out of the fit, because a rational form in the gap
    can't follow a coupling that falls by orders of magnitude between two planes."""
    style = kit.corner(corner).magic_style
    lines_by_family = _family_lines(table, corner)
    items = []
    for family in families:
        fit_buses = {s.bus for s in structures.solver_fit_set(family, kit)}
        rows = per_length[per_length["bus"].isin(fit_buses) & (per_length["corner"] == corner)]
        items.append((family, corner, rows, lines_by_family[family.name], structures.solver_heldout_set(family, kit),
                      kit.sidehalo, kit.sheet_resistance(family.layer, style)))
    results = jobs.map_calls(_nearest_one, items, workers, "nearest-neighbour forms")
    errors = []
    for family, frame in zip(families, results):
        frame.insert(0, "family", family.name)
        errors.append(frame)
    errors = pd.concat(errors, ignore_index=True)
    near = errors[errors["quantity"].isin(["c_ground", "c_couple_1"])]
    return nearest.by_position(near), errors


def far_couplings(kit, table, corner, families):
    """Largest c_couple_k (k >= 2) of a held-out line as a share of that line's
    c_ground, per family: what a nearest-neighbour form drops."""
    lines_by_family = _family_lines(table, corner)
    rows = []
    for family in families:
        names = {s.name for s in structures.solver_heldout_set(family, kit)}
        lines = lines_by_family[family.name]
        lines = lines[lines["structure"].isin(names)]
        far = [c for c in lines.columns if c.startswith("c_couple_") and c != "c_couple_1"]
        share = lines[far].div(lines["c_ground"], axis=0).max(axis=1, skipna=True)
        worst = share.idxmax()
        column = lines.loc[worst, far].astype(float).idxmax()
        rows.append({"family": family.name, "far_share_pct": 100.0 * float(share.loc[worst]),
                     "at": f"{lines.loc[worst, 'structure']} line {lines.loc[worst, 'line']} {column}"})
    return pd.DataFrame(rows)


# ---------------------------------------------------------------------------
# Settling against the model's endless bus
# ---------------------------------------------------------------------------

def model_settling(model, width, spacing, threshold=settle.THRESHOLD):
    """Settling count of the middle line from the model: the smallest K past which
    c_ground and c_couple_1 of every wider odd bus stay within the threshold of the
    model's endless bus. Past VALIDATED_NEIGHBOURS it reads 'more than' that."""
    fitted = model.at(width, spacing)
    g_inf = fitted.ground["g_inf"]
    c_inf = fitted.coupling(1, SEARCH_NEIGHBOURS, SEARCH_NEIGHBOURS)
    last_out = 0
    for k in range(1, SEARCH_NEIGHBOURS + 1):
        change = abs(fitted.line_ground(k, k) - g_inf) / g_inf
        if c_inf > 0:
            change = max(change, abs(fitted.coupling(1, k, k - 1) - c_inf) / c_inf)
        if change >= threshold:
            last_out = k
    if last_out >= SEARCH_NEIGHBOURS:
        raise SolverFlowError(f"{model.family} W {width:g} S {spacing:g}: the model does not settle "
                              f"within {SEARCH_NEIGHBOURS} neighbours")
    count = last_out + 1 if last_out else 1
    if count > VALIDATED_NEIGHBOURS:
        return settle.Settling(VALIDATED_NEIGHBOURS, True), count
    return settle.Settling(count, False), count


def settling_agreement(models, direct):
    """Model count beside the solver's direct count per family, width and spacing;
    agree says whether the two can both hold (consistent)."""
    by_name = {model.family: model for model in models}
    rows = []
    for row in direct.itertuples(index=False):
        model = by_name.get(row.family)
        if model is None:
            continue
        counted, raw = model_settling(model, row.width, row.spacing)
        rows.append({"family": row.family, "width": row.width, "spacing": row.spacing,
                     "largest_n": row.largest_n, "direct": row.settling, "model": str(counted),
                     "model_unbounded": raw, "agree": consistent(row.settling, raw)})
    return pd.DataFrame(rows)


def consistent(direct, model_count):
    """A direct count 'more than K' agrees with any model count past K, an exact one
    only with the same count."""
    text = str(direct)
    if text.startswith("more than "):
        return model_count > int(text.removeprefix("more than "))
    if not text.isdigit():
        raise SolverFlowError(f"unreadable settling count {direct!r}")
    return model_count == int(text)


# ---------------------------------------------------------------------------
# layer_rc.csv rows
# ---------------------------------------------------------------------------

def layer_rows(kit, model, family, corner, r_sheet):
    """Per-position per-um values of a written family at each width and fit spacing."""
    rows = []
    for fitted in sorted(model.fits, key=lambda f: (f.width, f.spacing)):
        row = {"extractor": "solver", "family": model.family, "corner": corner,
               "width": fitted.width, "spacing": fitted.spacing,
               "c_ground_edge": fitted.line_ground(0, SEARCH_NEIGHBOURS)}
        for m in range(1, POSITIONS + 1):
            row[f"c_ground_{m}"] = fitted.line_ground(m, SEARCH_NEIGHBOURS)
        row["c_ground_inf"] = fitted.ground["g_inf"]
        row["tail_a"], row["tail_b"] = fitted.ground["tail_a"], fitted.ground["tail_b"]
        for k in range(1, STATED_DISTANCE + 1):
            row[f"c_couple_{k}_edge"] = fitted.coupling(k, 0, SEARCH_NEIGHBOURS)
            row[f"c_couple_{k}_inf"] = fitted.coupling(k, SEARCH_NEIGHBOURS, SEARCH_NEIGHBOURS)
        row["beyond_share"] = model.beyond_share(fitted.width, fitted.spacing)
        row["r_per_um"] = r_sheet / fitted.width
        rows.append(row)
    return rows


# ---------------------------------------------------------------------------
# Figures for the fit bench
# ---------------------------------------------------------------------------

def left_out_key(family, corner):
    return f"open:use_case_1:solver_left_out:{family}/{corner}"


def unlisted_left_out(fitted, written, listed, corner, measured):
    """Keys of fitted families not written whose pending row lacks a measured error."""
    return [left_out_key(name, corner) for name in sorted(set(fitted) - set(written))
            if not measured.search(listed.get(left_out_key(name, corner), ""))]


def worst_of(candidates):
    """(value, where) with the largest value; an infinite miss counts, NaN fails."""
    if not candidates:
        raise SolverFlowError("no held-out error to judge")
    for value, where in candidates:
        if math.isnan(value):
            raise SolverFlowError(f"held-out error of {where} is NaN")
    return max(candidates, key=lambda candidate: candidate[0])


def unseen_figures(kit, build, listed, corner, measured):
    """Worst held-out errors of every written neighbourhood model, recomputed from
    the built files; a fitted family not written must stand on the list with its error."""
    build = Path(build)
    folder = build / "model" / corner
    written = {m.family: m for m in neighbourhood.read_parameters(folder / "solver_params.csv")}
    fitted = {m.family for m in neighbourhood.read_parameters(folder / "solver_all_params.csv")}
    if not written:
        raise SolverFlowError(f"{folder}: no neighbourhood model was written")
    unlisted = unlisted_left_out(fitted, written, listed, corner, measured)
    if unlisted:
        raise SolverFlowError(f"left out of the solver model but not on signoff/pending with its measured error: "
                              f"{', '.join(unlisted)}")
    table = extract.LineTable.read(build / "solver" / corner / "lines.csv")
    lines = table.frame[table.frame["corner"] == corner]
    candidates = {"ground": [], "coupling": []}
    for name, model in sorted(written.items()):
        family = structures.Family.parse(name)
        errors = fit.structure_errors(model, lines, structures.solver_heldout_set(family, kit))
        for kind in candidates:
            value, row = fit.worst(errors, ground=(kind == "ground"))
            candidates[kind].append((value, f"{row['structure']} line {row['line']} {row['quantity']} at {corner}"))
    return worst_of(candidates["ground"]), worst_of(candidates["coupling"]), sorted(written)
