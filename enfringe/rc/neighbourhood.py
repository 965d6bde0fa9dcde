# ---------------------------------------------------------------------------
# neighbourhood.py: line-position model fitted to the field solver
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.interpolate import CubicSpline, PchipInterpolator
from scipy.optimize import least_squares

from enfringe.rc.structures import Structure

# edge terms e(0) .. e(FREE_EDGES - 1) are free, a / (m + b) carries the rest
FREE_EDGES = 3

# couplings up to this neighbour distance have their own inner value and edge factors
STATED_DISTANCE = 7

# a coupling enters the fit where it is at least this share of the pair's c_ground
FIT_SHARE = 1e-3

# fixed seeds of the tail offset b; b > -FREE_EDGES keeps m + b positive
TAIL_SEEDS = np.concatenate([np.linspace(-FREE_EDGES + 0.1, 0.0, 15)[:-1], np.geomspace(0.01, 1000.0, 71)])
TAIL_LEAST = -FREE_EDGES + 1e-3

# largest tail and cross offset. Where the edge terms are a fraction of a percent of
# c_ground, a / (m + b) with b past this is a constant to the data's rounding, and an
# unbounded b drifts off with a along that direction without end.
OFFSET_MOST = 1000.0

# evaluation limit of the ground fit; where the edge terms nearly vanish at wide
# spacing the two offsets are weakly fixed and the fit takes over 1,000 evaluations
GROUND_EVALUATIONS = 5000

# fewest pairs past the stated distance that fix the far-coupling law
LAW_PAIRS = 3

GROUND_NAMES = (["g_inf"] + [f"e_{m}" for m in range(FREE_EDGES)] + ["tail_a", "tail_b"]
                + [f"cross_{m}" for m in range(FREE_EDGES)] + ["cross_b"])

# fixed seeds of the cross offset, and the seed grid of both offsets together
CROSS_SEEDS = np.geomspace(0.05, 200.0, 25)


class ModelError(Exception):
    pass


# ---------------------------------------------------------------------------
# Edge weights
# ---------------------------------------------------------------------------

def tail(m, a, b):
    """Edge term of a side m lines from the bus edge, for m >= FREE_EDGES."""
    return a / (m + b)


def shield_weight(m):
    """Share of the first inner edge factor left m lines from the edge (m >= 1)."""
    return (2.0 / (m + 1.0)) ** 2


# ---------------------------------------------------------------------------
# Parameters at one width and spacing
# ---------------------------------------------------------------------------

@dataclass
class SpacingFit:
    """Per-um parameters of one family at one width and spacing (fF/um).

    c_ground of a line with m_left and m_right lines to the bus edges is
    g_inf + e(m_left, m_right) + e(m_right, m_left). Below FREE_EDGES a side's
    term is e_m + cross_m / (other + cross_b), where other counts the lines to the
    far edge, and above it tail_a / (m + tail_b). The coupling of a pair k apart, with m_left and
    m_right lines outside it, is exp(log_inner_k) times (1 + f_k(m)) for each
    side, where ln(1 + f_k(0)) = edge0_k and ln(1 + f_k(m)) = edge1_k
    shield_weight(m) for m >= 1. Past STATED_DISTANCE the inner value falls as
    (k / K)^-law_slope (bent by law_bend ln^2(k / K)) and edge0 and edge1 grow by
    law_edge0 and law_edge1 times ln(k / K). A pair with both lines at the bus edges
    gets both_0 + both_1 ln k more, because its two edge factors do not multiply.
    """
    width: float
    spacing: float
    ground: dict                                    # GROUND_NAMES -> value
    couple: dict = field(default_factory=dict)      # k -> (log_inner, edge0, edge1)
    law: tuple | None = None                        # (law_slope, law_edge0, law_edge1, law_bend)
    both: tuple | None = None                       # (both_0, both_1)

    def edge(self, m, other):
        """Term of a side m lines from its edge, with `other` lines to the far edge."""
        if m < 0 or other < 0:
            raise ModelError(f"negative line count {min(m, other)} to the bus edge")
        if m < FREE_EDGES:
            return self.ground[f"e_{m}"] + self.ground[f"cross_{m}"] / (other + self.ground["cross_b"])
        return tail(m, self.ground["tail_a"], self.ground["tail_b"])

    def line_ground(self, m_left, m_right):
        return self.ground["g_inf"] + self.edge(m_left, m_right) + self.edge(m_right, m_left)

    def _factors(self, edge0, edge1, m_left, m_right):
        total = 0.0
        for m in (m_left, m_right):
            total += edge0 if m == 0 else edge1 * shield_weight(m)
        return total

    def coupling(self, k, m_left, m_right):
        log_value = self.log_coupling(k, m_left, m_right)
        return 0.0 if log_value is None else math.exp(log_value)

    def log_coupling(self, k, m_left, m_right):
        """ln of the pair's coupling, or None where the model holds none."""
        if k < 1:
            raise ModelError(f"neighbour distance {k} is not positive")
        both = 0.0
        if m_left == 0 and m_right == 0 and self.both is not None:
            both = self.both[0] + self.both[1] * math.log(k)
        if k in self.couple:
            log_inner, edge0, edge1 = self.couple[k]
            return log_inner + self._factors(edge0, edge1, m_left, m_right) + both
        if k <= STATED_DISTANCE or self.law is None or STATED_DISTANCE not in self.couple:
            return None
        log_inner, edge0, edge1 = self.couple[STATED_DISTANCE]
        slope, grow0, grow1, bend = self.law
        scale = math.log(k / STATED_DISTANCE)
        # past the turning point of the bend the law would rise with k, so it is held there
        if bend > 0:
            scale = min(scale, slope / (2.0 * bend))
        return (log_inner - slope * scale + bend * scale ** 2
                + self._factors(edge0 + grow0 * scale, edge1 + grow1 * scale, m_left, m_right) + both)


# ---------------------------------------------------------------------------
# Fit at one width and spacing
# ---------------------------------------------------------------------------

def _sides(count, line):
    return line, count - 1 - line


def _ground_basis(m_left, m_right, b, cross_b):
    """Columns of e_m, tail_a and cross_m for given offsets."""
    columns = []
    for m in range(FREE_EDGES):
        columns.append((m_left == m).astype(float) + (m_right == m).astype(float))
    far = np.zeros(len(m_left))
    for sides in (m_left, m_right):
        inside = sides >= FREE_EDGES
        far[inside] += 1.0 / (sides[inside] + b)
    columns.append(far)
    for m in range(FREE_EDGES):
        columns.append((m_left == m) / (m_right + cross_b) + (m_right == m) / (m_left + cross_b))
    return np.column_stack(columns)


def _ground_data(rows, g_inf, label):
    """(m_left, m_right, c_ground, c_ground - g_inf) of per-line rows, checked."""
    count = rows["count"].to_numpy()
    m_left, m_right = _sides(count, rows["line"].to_numpy())
    target = rows["c_ground"].to_numpy(dtype=float)
    if len(target) == 0 or not np.all(np.isfinite(target)) or np.any(target <= 0):
        raise ModelError(f"{label}: c_ground data missing, not finite or not positive")
    far = set(m_left[m_left >= FREE_EDGES]) | set(m_right[m_right >= FREE_EDGES])
    if len(far) < 2:
        raise ModelError(f"{label}: fewer than two line counts of {FREE_EDGES} or more to an edge, "
                         "so the tail is not fixed")
    if not g_inf > 0:
        raise ModelError(f"{label}: endless-bus c_ground {g_inf} is not positive")
    return m_left, m_right, target, target - g_inf


def _linear(data, offsets):
    """Amplitudes of e_m, tail_a and cross_m for given offsets, and the relative residuals."""
    m_left, m_right, target, excess = data
    basis = _ground_basis(m_left, m_right, *offsets) / target[:, None]
    coef, *_ = np.linalg.lstsq(basis, excess / target, rcond=None)
    return coef, basis @ coef - excess / target


def fit_offsets(datasets, label):
    """tail_b and cross_b shared by every spacing of one width.

    The amplitudes are linear once the offsets are fixed, so the offsets are seeded on
    a grid and refined with the amplitudes solved inside the residual. One pair for
    all spacings keeps the amplitudes smooth in S for the interpolation."""
    def residual(offsets):
        return np.concatenate([_linear(data, offsets)[1] for data in datasets])

    seeds = [(b, cross) for b in TAIL_SEEDS[::3] for cross in CROSS_SEEDS]
    best = min(seeds, key=lambda offsets: float(np.sum(residual(offsets) ** 2)))
    result = least_squares(residual, np.array(best), x_scale="jac", xtol=1e-12, ftol=1e-12,
                           bounds=([TAIL_LEAST, 1e-3], [OFFSET_MOST, OFFSET_MOST]), max_nfev=GROUND_EVALUATIONS)
    if not result.success:
        raise ModelError(f"{label}: edge offset fit did not converge ({result.message})")
    return tuple(float(v) for v in result.x)


def fit_ground(rows, g_inf, label, offsets=None):
    """GROUND_NAMES of one width and spacing from per-line rows (count, line, c_ground
    per um) and the endless bus's c_ground g_inf, which the edge terms fall towards.
    Without offsets they are fitted to this spacing alone."""
    data = _ground_data(rows, g_inf, label)
    if offsets is None:
        offsets = fit_offsets([data], label)
    coef, _ = _linear(data, offsets)
    x = [float(v) for v in coef]
    values = [float(g_inf)] + x[:FREE_EDGES] + [x[FREE_EDGES], offsets[0]] + x[FREE_EDGES + 1:] + [offsets[1]]
    return dict(zip(GROUND_NAMES, values))


def _pair_rows(rows):
    """(k, m_left, m_right, value, floor) of every pair of per-line rows with couplings."""
    out = []
    ground = {(bus, line): value for bus, line, value in zip(rows["bus"], rows["line"], rows["c_ground"])}
    columns = [c for c in rows.columns if c.startswith("c_couple_") and not c.endswith("_end")]
    for column in columns:
        k = int(column.rsplit("_", 1)[1])
        for bus, count, line, value in zip(rows["bus"], rows["count"], rows["line"], rows[column]):
            if line + k >= count or not np.isfinite(value):
                continue
            floor = min(ground[bus, line], ground[bus, line + k])
            out.append((k, line, count - 1 - line - k, float(value), floor))
    return pd.DataFrame(out, columns=["k", "m_left", "m_right", "value", "floor"])


def _coupling_basis(pairs):
    n0 = (pairs["m_left"] == 0).astype(float) + (pairs["m_right"] == 0).astype(float)
    inner = np.zeros(len(pairs))
    for side in ("m_left", "m_right"):
        m = pairs[side].to_numpy()
        inner[m > 0] += shield_weight(m[m > 0])
    return n0.to_numpy(), inner


def fit_coupling(rows, label):
    """couple and law of one width and spacing; a distance whose pairs all lie
    below FIT_SHARE of c_ground is absent."""
    pairs = _pair_rows(rows)
    if pairs.empty:
        raise ModelError(f"{label}: no coupling data")
    if np.any(pairs["value"] < 0):
        raise ModelError(f"{label}: a negative coupling in the data")
    pairs = pairs[pairs["value"] >= FIT_SHARE * pairs["floor"]]
    ends = (pairs["m_left"] == 0) & (pairs["m_right"] == 0)
    pairs, end_pairs = pairs[~ends], pairs[ends]
    couple = {}
    for k in range(1, STATED_DISTANCE + 1):
        chosen = pairs[pairs["k"] == k]
        if len(chosen) < 3:
            continue
        n0, inner = _coupling_basis(chosen)
        basis = np.column_stack([np.ones(len(chosen)), n0, inner])
        coef, *_ = np.linalg.lstsq(basis, np.log(chosen["value"].to_numpy()), rcond=None)
        couple[k] = tuple(float(v) for v in coef)

    # the far law and the whole-bus term together, linear once the stated distances are fixed
    law = both = None
    far = pairs[pairs["k"] > STATED_DISTANCE]
    near_ends = end_pairs[end_pairs["k"].isin(list(couple))]
    far_ends = end_pairs[end_pairs["k"] > STATED_DISTANCE]
    if STATED_DISTANCE in couple and len(far) + len(far_ends) >= LAW_PAIRS:
        chosen = pd.concat([far, far_ends, near_ends])
        k = chosen["k"].to_numpy()
        n0, inner = _coupling_basis(chosen)
        beyond = k > STATED_DISTANCE
        scale = np.where(beyond, np.log(k / STATED_DISTANCE), 0.0)
        known = np.zeros(len(chosen))
        for index, (distance, zeros, weight) in enumerate(zip(k, n0, inner)):
            log_inner, edge0, edge1 = couple[min(distance, STATED_DISTANCE)]
            known[index] = log_inner + edge0 * zeros + edge1 * weight
        whole = ((chosen["m_left"] == 0) & (chosen["m_right"] == 0)).to_numpy().astype(float)
        basis = np.column_stack([-scale, scale * n0, scale * inner, scale ** 2, whole, whole * np.log(k)])
        coef, *_ = np.linalg.lstsq(basis, np.log(chosen["value"].to_numpy()) - known, rcond=None)
        law = tuple(float(v) for v in coef[:4])
        if len(set(k[whole > 0])) >= 2:
            both = (float(coef[4]), float(coef[5]))
        else:
            law = None
            basis = basis[:, :4]
            coef, *_ = np.linalg.lstsq(basis, np.log(chosen["value"].to_numpy()) - known, rcond=None)
            law = tuple(float(v) for v in coef)
    return couple, law, both


def fit_spacing(rows, width, spacing, g_inf, label, offsets=None):
    couple, law, both = fit_coupling(rows, label)
    return SpacingFit(width, spacing, fit_ground(rows, g_inf, label, offsets), couple, law, both)


# ---------------------------------------------------------------------------
# Model over widths and spacings
# ---------------------------------------------------------------------------

def interpolation_variable(spacing, height):
    return spacing / (spacing + height)


@dataclass
class NeighbourhoodModel:
    """Fits per width and spacing, interpolated in u = S / (S + H) and linearly in W.

    H is the gap to the plane below, or between two planes the gap from plane to plane.

    Past the widest fit spacing the value-like parameters run as a power of (1 - u)
    to the lone line at u = 1 (g_inf to its c_ground; edge terms, couplings and their
    edge factors to zero), and the offsets and the far-coupling law keep their widest
    values.
    """
    family: str
    corner: str
    height: float                                   # um, line bottom to the plane below
    fits: list                                      # SpacingFit
    isolated: dict                                  # width -> c_ground of a lone line
    cache: dict = field(default_factory=dict, init=False, repr=False, compare=False)

    def widths(self):
        return sorted({f.width for f in self.fits})

    def _at_width(self, width):
        chosen = sorted((f for f in self.fits if f.width == width), key=lambda f: f.spacing)
        if len(chosen) < 2:
            raise ModelError(f"{self.family}: fewer than two fit spacings at W = {width:g} um")
        return chosen

    def at(self, width, spacing):
        """SpacingFit of the model at any width between the fit widths and any spacing
        at or above the least fit spacing."""
        # Every bus of one width and spacing shares one interpolated fit, so each is kept.
        # The fits must not change after the first call, and callers must not edit the result.
        key = (width, spacing)
        if key not in self.cache:
            self.cache[key] = self._interpolated(width, spacing)
        return self.cache[key]

    def _interpolated(self, width, spacing):
        widths = self.widths()
        if not widths[0] - 1e-9 <= width <= widths[-1] + 1e-9:
            raise ModelError(f"{self.family}: W = {width:g} um lies outside the fit widths "
                             f"{widths[0]:g} to {widths[-1]:g} um")
        upper = next((i for i, w in enumerate(widths) if w >= width - 1e-9), len(widths) - 1)
        if abs(widths[upper] - width) < 1e-9 or upper == 0:
            return self._at_spacing(widths[upper], spacing)
        low, high = widths[upper - 1], widths[upper]
        share = (width - low) / (high - low)
        return _blend(self._at_spacing(low, spacing), self._at_spacing(high, spacing), share, width, spacing)

    def _at_spacing(self, width, spacing):
        fits = self._at_width(width)
        u = interpolation_variable(spacing, self.height)
        grid = np.array([interpolation_variable(f.spacing, self.height) for f in fits])
        if u < grid[0] - 1e-12:
            raise ModelError(f"{self.family}: S = {spacing:g} um lies below the least fit spacing "
                             f"{fits[0].spacing:g} um")
        if u <= grid[-1] + 1e-12:
            return _interpolate(fits, grid, min(u, grid[-1]), width, spacing)
        return _toward_lone_line(fits, grid, u, self.isolated[width], width, spacing)

    # per-um values

    def line_ground(self, width, spacing, m_left, m_right):
        return self.at(width, spacing).line_ground(m_left, m_right)

    def coupling(self, width, spacing, k, m_left, m_right):
        return self.at(width, spacing).coupling(k, m_left, m_right)

    def predict(self, structure):
        """Per-line c_ground (fF) and pair couplings {(i, i+k): fF} of a structure;
        a 2D model has no line end, so each value is the per-um value times L."""
        fit = self.at(structure.width, structure.spacing)
        count, length = structure.count, structure.length
        ground = np.array([fit.line_ground(line, count - 1 - line) for line in range(count)]) * length
        pairs = {}
        for line in range(count):
            for k in range(1, count - line):
                pairs[(line, line + k)] = fit.coupling(k, line, count - 1 - (line + k)) * length
        return ground, pairs

    def infinite_bus(self, width, spacing):
        return self.at(width, spacing).ground["g_inf"]

    def beyond_share(self, width, spacing, largest=10000):
        """Coupling of the middle line of an endless bus to neighbours past
        STATED_DISTANCE on both sides, as a share of its c_ground."""
        fit = self.at(width, spacing)
        far = sum(fit.coupling(k, largest, largest) for k in range(STATED_DISTANCE + 1, largest))
        return 2.0 * far / fit.ground["g_inf"]


def _values(fit):
    """Flat parameter vector of a SpacingFit with NaN for an absent coupling."""
    values = [fit.ground[name] for name in GROUND_NAMES]
    for k in range(1, STATED_DISTANCE + 1):
        values += list(fit.couple.get(k, (math.nan,) * 3))
    values += list(fit.law) if fit.law is not None else [math.nan] * 4
    values += list(fit.both) if fit.both is not None else [math.nan] * 2
    return np.array(values, dtype=float)


def _from_values(values, width, spacing):
    ground = dict(zip(GROUND_NAMES, (float(v) for v in values[:len(GROUND_NAMES)])))
    couple = {}
    offset = len(GROUND_NAMES)
    for k in range(1, STATED_DISTANCE + 1):
        triple = values[offset:offset + 3]
        offset += 3
        if np.all(np.isfinite(triple)):
            couple[k] = tuple(float(v) for v in triple)
    law, both = values[offset:offset + 4], values[offset + 4:offset + 6]
    return SpacingFit(width, spacing, ground, couple, _optional(law), _optional(both))


def _optional(values):
    return tuple(float(v) for v in values) if np.all(np.isfinite(values)) else None


# a coupling parameter takes a cubic spline through this many fit spacings or more
SPLINE_POINTS = 4


def _interpolate(fits, grid, u, width, spacing):
    """Each parameter through the fit spacings. Ground parameters take a monotone
    cubic (PCHIP), which can't overshoot between two spacings. Coupling parameters
    take a cubic spline where four or more spacings hold them: between two planes
    the log of a coupling bends too sharply in u for PCHIP (up to 11% off halfway
    between two spacings, against 1.6% for the spline). A coupling is interpolated
    over the spacings from the least up to its first absence, and is absent past them."""
    table = np.array([_values(f) for f in fits])
    out = np.full(table.shape[1], math.nan)
    for column in range(table.shape[1]):
        values = table[:, column]
        present = np.isfinite(values)
        run = len(values) if present.all() else int(np.argmin(present))
        if run == 0 or u > grid[run - 1] + 1e-12:
            continue
        if run == 1:
            out[column] = values[0] if abs(u - grid[0]) < 1e-12 else math.nan
            continue
        if column >= len(GROUND_NAMES) and run >= SPLINE_POINTS:
            out[column] = float(CubicSpline(grid[:run], values[:run])(u))
        else:
            out[column] = float(PchipInterpolator(grid[:run], values[:run])(u))
    return _from_values(out, width, spacing)


def toward_lone_line(value, previous, lone, u_widest, u_previous, u):
    """A value past the widest fit spacing: lone + (value - lone) ((1 - u) / (1 - u_widest))^p.

    p comes from the two widest fit spacings, so the value keeps the rate at which it
    was closing on the lone line there, and is at least 1. Where the two values lie on
    either side of the lone line's value, p is 1."""
    gap, gap_before = value - lone, previous - lone
    if gap == 0.0:
        return lone
    power = 1.0
    if gap_before != 0.0 and gap / gap_before > 0.0:
        power = max(1.0, math.log(gap / gap_before) / math.log((1.0 - u_widest) / (1.0 - u_previous)))
    return lone + gap * ((1.0 - u) / (1.0 - u_widest)) ** power


def _toward_lone_line(fits, grid, u, lone, width, spacing):
    widest, previous = fits[-1], fits[-2]
    ends = (grid[-1], grid[-2], u)
    ground = dict(widest.ground)
    ground["g_inf"] = toward_lone_line(widest.ground["g_inf"], previous.ground["g_inf"], lone, *ends)
    for name in GROUND_NAMES:
        if name != "g_inf" and not name.endswith("_b"):
            ground[name] = toward_lone_line(widest.ground[name], previous.ground[name], 0.0, *ends)
    couple = {}
    for k, (log_inner, edge0, edge1) in widest.couple.items():
        before = previous.couple.get(k, (-math.inf, 0.0, 0.0))
        value = toward_lone_line(math.exp(log_inner), math.exp(before[0]), 0.0, *ends)
        if value > 0.0:
            couple[k] = (math.log(value), toward_lone_line(edge0, before[1], 0.0, *ends),
                         toward_lone_line(edge1, before[2], 0.0, *ends))
    return SpacingFit(width, spacing, ground, couple, widest.law, widest.both)


def _blend(low, high, share, width, spacing):
    a, b = _values(low), _values(high)
    return _from_values((1.0 - share) * a + share * b, width, spacing)


# ---------------------------------------------------------------------------
# Family fit
# ---------------------------------------------------------------------------

def _with_shape(per_length):
    frame = per_length.copy()
    parsed = {bus: Structure.parse(bus + "_l0") for bus in frame["bus"].unique()}
    for name in ("width", "spacing", "count"):
        frame[name] = frame["bus"].map(lambda b, n=name: getattr(parsed[b], n))
    return frame


def check_table(per_length, label):
    """Refuse a per-length solver table with a missing line or an asymmetric bus."""
    frame = _with_shape(per_length)
    for bus, group in frame.groupby("bus"):
        count = int(group["count"].iloc[0])
        lines = sorted(group["line"].astype(int))
        if lines != list(range(count)):
            raise ModelError(f"{label}: bus {bus} holds lines {lines}, expected 0 to {count - 1}")
        ground = group.sort_values("line")["c_ground"].to_numpy(dtype=float)
        if not np.all(np.isfinite(ground)) or np.any(ground <= 0):
            raise ModelError(f"{label}: bus {bus} has a c_ground that is not finite and positive")
        mirror = np.abs(ground - ground[::-1]).max() / ground.max()
        if mirror > MIRROR_TOLERANCE:
            raise ModelError(f"{label}: bus {bus} is not mirror-symmetric, c_ground differs by "
                             f"{100 * mirror:.3g}% between a line and its mirror")
    return frame


# a symmetric bus solved on a symmetric grid; the FD solution mirrors to rounding
MIRROR_TOLERANCE = 1e-4


def fit_family(per_length, family, corner, height, isolated, endless):
    """Neighbourhood model of one family from its per-length solver rows, the lone
    line's c_ground per width and the endless bus's per (width, spacing)."""
    if per_length is None or per_length.empty:
        raise ModelError(f"{family} {corner}: no fit data")
    frame = check_table(per_length, f"{family} {corner}")
    fits = []
    for width, at_width in frame.groupby("width", sort=True):
        groups = []
        for spacing, rows in at_width.groupby("spacing", sort=True):
            label = f"{family} {corner} W {width:g} S {spacing:g}"
            key = (float(width), float(spacing))
            if key not in endless:
                raise ModelError(f"{label}: no endless-bus c_ground")
            groups.append((key, rows, label))
        offsets = fit_offsets([_ground_data(rows, endless[key], label) for key, rows, label in groups],
                              f"{family} {corner} W {width:g}")
        for key, rows, label in groups:
            fits.append(fit_spacing(rows, key[0], key[1], endless[key], label, offsets))
    missing = sorted({f.width for f in fits} - set(isolated))
    if missing:
        raise ModelError(f"{family} {corner}: no lone-line c_ground at W = {missing}")
    return NeighbourhoodModel(family, corner, height, fits, dict(isolated))


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def write_parameters(models, path):
    rows = []
    for model in models:
        for fit in model.fits:
            row = {"family": model.family, "corner": model.corner, "height": model.height,
                   "width": fit.width, "spacing": fit.spacing, "isolated": model.isolated[fit.width]}
            for name, value in zip(_value_names(), _values(fit)):
                row[name] = value
            rows.append(row)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    pd.DataFrame(rows).to_csv(path, index=False, float_format="%.10g")


def _value_names():
    names = list(GROUND_NAMES)
    for k in range(1, STATED_DISTANCE + 1):
        names += [f"log_inner_{k}", f"edge0_{k}", f"edge1_{k}"]
    return names + ["law_slope", "law_edge0", "law_edge1", "law_bend", "both_0", "both_1"]


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: neighbourhood model parameters missing")
    frame = pd.read_csv(path)
    needed = ["family", "corner", "height", "width", "spacing", "isolated"] + GROUND_NAMES
    absent = [name for name in needed if name not in frame.columns]
    if absent:
        raise ModelError(f"{path}: no column {', '.join(absent)}")
    models = []
    for (family, corner), group in frame.groupby(["family", "corner"], sort=True):
        fits, isolated = [], {}
        for row in group.itertuples(index=False):
            values = np.array([getattr(row, name) if name in group.columns else math.nan
                               for name in _value_names()], dtype=float)
            if not np.all(np.isfinite(values[:len(GROUND_NAMES)])):
                raise ModelError(f"{path}: {family} W {row.width:g} S {row.spacing:g} lacks a ground parameter")
            fits.append(_from_values(values, float(row.width), float(row.spacing)))
            isolated[float(row.width)] = float(row.isolated)
        models.append(NeighbourhoodModel(family, corner, float(group["height"].iloc[0]), fits, isolated))
    return models


# ---------------------------------------------------------------------------
# Per-length rows for later stages
# ---------------------------------------------------------------------------

def per_length_frame(model, buses, corner, r_per_um):
    """Per-length rows (as extract.per_length writes them, line ends zero) of the
    given buses from the model; r_per_um is {bus: ohm/um}."""
    rows = []
    for structure in buses:
        fitted = model.at(structure.width, structure.spacing)
        count = structure.count
        if structure.bus not in r_per_um:
            raise ModelError(f"{structure.bus}: no resistance per um")
        for line in range(count):
            row = {"bus": structure.bus, "corner": corner, "line": line,
                   "c_ground": fitted.line_ground(line, count - 1 - line), "c_ground_end": 0.0}
            for k in range(1, count):
                value = fitted.coupling(k, line, count - 1 - line - k) if line + k < count else math.nan
                row[f"c_couple_{k}"], row[f"c_couple_{k}_end"] = value, 0.0 if line + k < count else math.nan
            row["r_per_um"] = r_per_um[structure.bus]
            rows.append(row)
    return pd.DataFrame(rows)
