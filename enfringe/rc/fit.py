# ---------------------------------------------------------------------------
# fit.py: layer RC model forms, fit and held-out errors
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.optimize import least_squares

from enfringe.rc.structures import Family, Structure

# relative share of c_ground above which a coupling term is checked
COUPLING_SHARE = 0.01

# fixed grid of fringe lengths d (um) that seeds the nonlinear fit
D_SEEDS = np.geomspace(0.02, 20.0, 61)

# couplings below this (fF/um) count as absent
ZERO_COUPLING = 1e-9

# evaluation limit of the ground fit; between two planes one shield term nearly
# vanishes, and the fit then takes about 1,800 evaluations to meet its tolerances
GROUND_EVALUATIONS = 5000


class FitError(Exception):
    pass


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

@dataclass
class LayerModel:
    """Per-um ground and coupling of one family at one corner (fF/um, um, fF).

    ground = area_slope W + area_offset + side(left) + side(right), where a side
    whose neighbour lies within the halo gives the sum over planes of
    shield (2/pi) atan(S / d) and an open side gives fringe_open. Coupling to the
    k-th neighbour is p_k / (k S + (k - 1) W + q_k) while that gap is inside the halo.
    """
    family: str
    corner: str
    halo: float
    area_slope: float = 0.0
    area_offset: float = 0.0
    shields: list = field(default_factory=list)      # (shield, d) per plane
    fringe_open: float = 0.0
    end_width: float = 0.0
    end_offset: float = 0.0
    end_open: float = 0.0
    couple: dict = field(default_factory=dict)       # k -> (p, q, end_length)
    r_per_um_sq: float = 0.0                          # ohm/um times um of width

    # per-um values

    def side(self, spacing):
        if spacing is None or spacing >= self.halo:
            return self.fringe_open
        return sum(shield * (2.0 / math.pi) * math.atan(spacing / d) for shield, d in self.shields)

    def ground(self, width, left, right):
        return self.area_slope * width + self.area_offset + self.side(left) + self.side(right)

    def coupling(self, k, width, spacing):
        if k not in self.couple:
            return 0.0
        gap = k * spacing + (k - 1) * width
        if gap >= self.halo:
            return 0.0
        p, q, _ = self.couple[k]
        return p / (gap + q)

    # line-end terms, both ends together

    def ground_end(self, width, open_sides):
        return self.end_width * width + self.end_offset + self.end_open * open_sides

    def coupling_end(self, k, width, spacing):
        if k not in self.couple:
            return 0.0
        return self.couple[k][2] * self.coupling(k, width, spacing)

    # whole structure

    def predict(self, structure):
        """Per-line c_ground (fF) and pair couplings {(i, i+k): fF} of a structure."""
        count, width, spacing, length = structure.count, structure.width, structure.spacing, structure.length
        ground = np.zeros(count)
        for line in range(count):
            left = spacing if line > 0 else None
            right = spacing if line < count - 1 else None
            open_sides = sum(1 for s in (left, right) if s is None or s >= self.halo)
            ground[line] = self.ground(width, left, right) * length + self.ground_end(width, open_sides)
        pairs = {}
        for line in range(count):
            for k in range(1, count - line):
                per_um = self.coupling(k, width, spacing)
                pairs[(line, line + k)] = per_um * length + self.coupling_end(k, width, spacing)
        return ground, pairs

    # files

    def parameters(self):
        values = {"halo": self.halo, "area_slope": self.area_slope, "area_offset": self.area_offset,
                  "fringe_open": self.fringe_open, "end_width": self.end_width,
                  "end_offset": self.end_offset, "end_open": self.end_open, "r_per_um_sq": self.r_per_um_sq}
        for number, (shield, d) in enumerate(self.shields, 1):
            values[f"shield_{number}"], values[f"d_{number}"] = shield, d
        for k, (p, q, end_length) in sorted(self.couple.items()):
            values[f"p_{k}"], values[f"q_{k}"], values[f"end_length_{k}"] = p, q, end_length
        return values

    @classmethod
    def from_parameters(cls, family, corner, values):
        model = cls(family, corner, values["halo"])
        for name in ("area_slope", "area_offset", "fringe_open", "end_width", "end_offset", "end_open",
                     "r_per_um_sq"):
            setattr(model, name, values[name])
        terms = max(1, sum(name.startswith("shield_") for name in values))
        model.shields = [(values[f"shield_{n}"], values[f"d_{n}"]) for n in range(1, terms + 1)]
        for name in values:
            if name.startswith("p_"):
                k = int(name[2:])
                model.couple[k] = (values[f"p_{k}"], values[f"q_{k}"], values[f"end_length_{k}"])
        return model


def write_parameters(models, path):
    rows = [{"family": m.family, "corner": m.corner, "parameter": name, "value": value}
            for m in models for name, value in m.parameters().items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    pd.DataFrame(rows).to_csv(path, index=False, float_format="%.8g")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: model parameters missing")
    frame = pd.read_csv(path)
    models = []
    for (family, corner), group in frame.groupby(["family", "corner"], sort=True):
        values = dict(zip(group["parameter"], group["value"].astype(float)))
        try:
            models.append(LayerModel.from_parameters(family, corner, values))
        except KeyError as error:
            raise FitError(f"{path}: {family} {corner} lacks parameter {error}") from None
    return models


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def _line_frame(per_length):
    """Per-length rows with width, spacing, count and the open sides of each line."""
    frame = per_length.copy()
    parsed = {bus: Structure.parse(bus + "_l0") for bus in frame["bus"].unique()}
    frame["width"] = frame["bus"].map(lambda b: parsed[b].width)
    frame["spacing"] = frame["bus"].map(lambda b: parsed[b].spacing)
    frame["count"] = frame["bus"].map(lambda b: parsed[b].count)
    return frame


def _geometry(frame):
    """Width, spacing, line and count columns of a line frame as arrays."""
    return {name: frame[name].to_numpy() for name in ("width", "spacing", "line", "count")}


def _ground_basis(geometry, halo, lengths):
    """Columns multiplying (area_slope, area_offset, shield per length, fringe_open)."""
    width, spacing = geometry["width"], geometry["spacing"]
    line, count = geometry["line"], geometry["count"]
    inside = spacing < halo
    sides_inside = ((line > 0) & inside).astype(float) + ((line < count - 1) & inside).astype(float)
    sides_open = 2.0 - sides_inside
    shapes = [sides_inside * (2.0 / np.pi) * np.arctan(spacing / d) for d in lengths]
    return np.column_stack([width, np.ones_like(width)] + shapes + [sides_open]), sides_open


def _seed_lengths(terms):
    """Fixed seeds of the fringe lengths: the grid, or its ordered pairs for two planes."""
    if terms == 1:
        return [(d,) for d in D_SEEDS]
    if terms == 2:
        return [(near, far) for i, near in enumerate(D_SEEDS) for far in D_SEEDS[i + 1:]]
    raise FitError(f"no seeding for {terms} shielded fringe terms")


def fit_family(per_length, family, corner, halo, sheet_res, terms=None):
    """Fit one family at one corner from its per-length fit rows.

    Each plane shields the fringe with its own length, so by default a family
    carries one shielded term per plane (one over bare substrate).
    """
    if terms is None:
        terms = max(1, len(Family.parse(family).planes))
    frame = _line_frame(per_length)
    if frame.empty:
        raise FitError(f"{family} {corner}: no fit data")
    target = frame["c_ground"].to_numpy()
    if np.any(target <= 0):
        raise FitError(f"{family} {corner}: non-positive per-um c_ground in the fit data")
    geometry = _geometry(frame)

    # ground: linear in the amplitudes for given lengths, so seed the lengths on a fixed grid
    def solve_linear(lengths):
        basis, _ = _ground_basis(geometry, halo, lengths)
        weighted = basis / target[:, None]
        coef, *_ = np.linalg.lstsq(weighted, np.ones_like(target), rcond=None)
        return coef, np.sum((weighted @ coef - 1.0) ** 2)

    best_lengths = min(_seed_lengths(terms), key=lambda lengths: solve_linear(lengths)[1])
    coef0, _ = solve_linear(best_lengths)

    def residual(x):
        basis, _ = _ground_basis(geometry, halo, x[3 + terms:])
        return basis @ x[:3 + terms] / target - 1.0

    x0 = np.concatenate([coef0, best_lengths])
    lower = [-np.inf] * (3 + terms) + [1e-4] * terms
    result = least_squares(residual, x0, bounds=(lower, np.inf), x_scale="jac", xtol=1e-14, ftol=1e-14,
                           max_nfev=GROUND_EVALUATIONS)
    if not result.success:
        raise FitError(f"{family} {corner}: ground fit did not converge ({result.message})")
    values = [float(v) for v in result.x]
    area_slope, area_offset = values[0], values[1]
    amplitudes, fringe_open, lengths = values[2:2 + terms], values[2 + terms], values[3 + terms:]

    model = LayerModel(family, corner, halo, area_slope, area_offset, list(zip(amplitudes, lengths)),
                       fringe_open)
    model.r_per_um_sq = sheet_res

    # ground end term, linear in width and open sides
    _, sides_open = _ground_basis(geometry, halo, lengths)
    end_basis = np.column_stack([frame["width"], np.ones(len(frame)), sides_open])
    end_coef, *_ = np.linalg.lstsq(end_basis, frame["c_ground_end"].to_numpy(), rcond=None)
    model.end_width, model.end_offset, model.end_open = (float(v) for v in end_coef)

    # coupling, one (p, q) per neighbour distance that carries any
    for column in sorted((c for c in frame.columns if c.startswith("c_couple_") and not c.endswith("_end")),
                         key=lambda c: int(c.rsplit("_", 1)[1])):
        k = int(column.rsplit("_", 1)[1])
        rows = frame[frame[column].notna()]
        gap = k * rows["spacing"] + (k - 1) * rows["width"]
        rows, gap = rows[gap < halo], gap[gap < halo]
        values = rows[column].to_numpy()
        if len(values) == 0 or np.max(np.abs(values)) < ZERO_COUPLING:
            continue
        if np.any(values <= 0):
            raise FitError(f"{family} {corner}: {column} is not positive everywhere inside the halo")
        model.couple[k] = _fit_coupling(gap.to_numpy(), values, rows[f"{column}_end"].to_numpy(),
                                        f"{family} {corner} {column}")
    return model


def _fit_coupling(gap, values, ends, label):
    # seed q from the two extreme gaps, which fixes p / (gap + q) exactly there
    order = np.argsort(gap)
    g0, g1 = gap[order[0]], gap[order[-1]]
    v0, v1 = values[order[0]], values[order[-1]]
    q0 = (v1 * g1 - v0 * g0) / (v0 - v1) if v0 != v1 and g1 > g0 else 0.0
    p0 = v0 * (g0 + q0)

    def residual(x):
        return x[0] / (gap + x[1]) / values - 1.0

    result = least_squares(residual, [p0, q0], x_scale="jac", xtol=1e-14, ftol=1e-14)
    if not result.success:
        raise FitError(f"{label}: coupling fit did not converge ({result.message})")
    p, q = (float(v) for v in result.x)
    shape = p / (gap + q)
    end_length = float(np.dot(shape, ends) / np.dot(shape, shape))
    return p, q, end_length


# ---------------------------------------------------------------------------
# Errors against extracted totals
# ---------------------------------------------------------------------------

def structure_errors(model, table_frame, structures):
    """Relative errors of every checked quantity of each structure's lines.

    Returns rows: structure, line, quantity (c_ground or c_couple_k), extracted,
    model, error (relative; inf where the extraction is zero and the model is not).
    """
    wanted = {structure.name for structure in structures}
    chosen = table_frame[table_frame["structure"].isin(wanted)]
    positions = chosen.groupby("structure", sort=False).indices
    line_numbers = chosen["line"].to_numpy()
    columns = {column: chosen[column].to_numpy() for column in chosen.columns
               if column == "c_ground" or column.startswith("c_couple_")}

    rows = []
    for structure in structures:
        if structure.name not in positions:
            raise FitError(f"{structure.name}: not in the per-line table")
        found = positions[structure.name]
        if len(found) != structure.count:
            raise FitError(f"{structure.name}: {len(found)} lines in the table, expected {structure.count}")

        # line order, ties kept as pandas sort_values("line") keeps them
        order = found[line_numbers[found].argsort(kind="quicksort")]
        ground, pairs = model.predict(structure)
        extracted_ground = columns["c_ground"][order]
        for line in range(structure.count):
            rows.append(_error_row(structure.name, line, "c_ground", extracted_ground[line], ground[line]))

        for (i, j), predicted in pairs.items():
            k = j - i
            column = f"c_couple_{k}"
            if column not in columns:
                raise FitError(f"{structure.name}: no {column} column in the per-line table")
            extracted = columns[column][order[i]]
            floor = COUPLING_SHARE * min(extracted_ground[i], extracted_ground[j])
            if extracted > floor or predicted > floor:
                rows.append(_error_row(structure.name, i, column, extracted, predicted))
    return pd.DataFrame(rows, columns=["structure", "line", "quantity", "extracted", "model", "error"])


def _error_row(name, line, quantity, extracted, predicted):
    if extracted == 0:
        error = 0.0 if predicted == 0 else math.inf
    else:
        error = (predicted - extracted) / extracted
    return name, line, quantity, extracted, predicted, error


def worst(errors, ground):
    """Worst |error| (percent) of the ground or the coupling rows, with its row."""
    if errors.empty:
        raise FitError("no error rows to judge")
    mask = errors["quantity"] == "c_ground" if ground else errors["quantity"] != "c_ground"
    chosen = errors[mask]
    if chosen.empty:
        raise FitError(f"no {'ground' if ground else 'coupling'} rows to judge")
    magnitude = chosen["error"].abs()
    index = magnitude.idxmax()
    return 100.0 * float(magnitude.loc[index]), chosen.loc[index]
