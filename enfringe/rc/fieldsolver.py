# ---------------------------------------------------------------------------
# fieldsolver.py: 2D finite-difference capacitance of a bus cross-section
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.linalg import splu

from enfringe.rc.structures import SUBSTRATE

# vacuum permittivity (fF/um)
EPSILON_0 = 8.8541878128e-3

# production grid, in units of the layer's min width
PITCH_PER_MIN_WIDTH = 1.0 / 32.0
GAP_CELL_PER_MIN_WIDTH = 1.0 / 5.0
GROWTH = 1.2
LARGEST_CELL = 4.0              # um, or a tenth of the box where that is larger
BOX_SHARE_CELL = 0.1

# grounded box: walls and lid this far from the bus, plus a multiple of its span
BOX_LEAST = 40.0                # um
BOX_PER_SPAN = 10.0

# solver accuracy limit (percent) on the middle line's c_ground and every
# c_couple_k above a share of it
ACCURACY_LIMIT_PCT = 0.5

# heights do not change with the extraction style, so any corner gives the grid base
REFERENCE_STYLE_CORNER = "tt"

# largest grid base (um); met5 erred by 0.29% at most on a 5-line bus with it
GRID_BASE_LARGEST = 0.5
CHECKED_SHARE = 0.01

# the grid check splits every cell this many ways, the box check moves the box this many times out
FINER = 4
BOX_FACTOR = 4

# relative asymmetry of a Maxwell matrix that still counts as rounding
SYMMETRY_TOLERANCE = 1e-6


class SolverError(Exception):
    pass


# ---------------------------------------------------------------------------
# Cross-section
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Dielectric:
    bottom: float           # um; the layer reaches up to the next one's bottom
    permittivity: float     # relative


@dataclass(frozen=True)
class CrossSection:
    """Lines of a bus between a grounded floor and, optionally, a grounded ceiling.

    The floor is the top face of the lower plane, or the substrate at z = 0, and
    the ceiling is the bottom face of the upper plane. Both span the whole box.
    The side walls lie box_distance from the outer lines, and with no upper plane
    a lid lies lid_distance (default box_distance) above them. Walls and lid are
    grounded. Insulating walls serve the parallel-plate check. Periodic walls
    repeat the lines without end, with an insulating lid, for the infinite bus.
    """
    lines: tuple                        # (x_left, x_right) per line, um
    line_bottom: float
    line_top: float
    floor: float
    ceiling: float | None
    dielectrics: tuple                  # Dielectric, ordered by bottom
    box_distance: float
    walls: str = "grounded"
    lid_distance: float | None = None

    @property
    def span(self):
        return max(x1 for _, x1 in self.lines) - min(x0 for x0, _ in self.lines)

    def extent(self):
        left = min(x0 for x0, _ in self.lines) - self.box_distance
        right = max(x1 for _, x1 in self.lines) + self.box_distance
        lid = self.box_distance if self.lid_distance is None else self.lid_distance
        top = self.ceiling if self.ceiling is not None else self.line_top + lid
        return left, right, self.floor, top

    def check(self):
        if not self.lines:
            raise SolverError("a cross-section needs one line or more")
        ordered = sorted(self.lines)
        for (x0, x1), (next_left, _) in zip(ordered, ordered[1:] + [(math.inf, None)]):
            if not x1 > x0:
                raise SolverError(f"line ({x0}, {x1}) has no width")
            if next_left <= x1:
                raise SolverError(f"line ({x0}, {x1}) touches or overlaps its neighbour")
        if not self.floor < self.line_bottom < self.line_top:
            raise SolverError("the lines must lie above the floor and have a thickness")
        if self.ceiling is not None and not self.ceiling > self.line_top:
            raise SolverError("the ceiling must lie above the lines")
        if self.walls not in ("grounded", "insulating", "periodic"):
            raise SolverError(f"unknown wall kind {self.walls!r}")
        if self.box_distance < 0 or (self.box_distance == 0 and self.walls != "insulating"):
            raise SolverError(f"box distance {self.box_distance} um leaves no room inside {self.walls} walls")
        if self.lid_distance is not None and not self.lid_distance > 0:
            raise SolverError(f"lid distance {self.lid_distance} um is not positive")
        if not self.dielectrics or self.dielectrics[0].bottom > self.floor:
            raise SolverError("the dielectric stack must start at or below the floor")
        for layer in self.dielectrics:
            if not layer.permittivity > 0:
                raise SolverError(f"relative permittivity {layer.permittivity} is not positive")

    def with_box(self, distance):
        return replace(self, box_distance=distance)


def box_distance(span):
    return BOX_LEAST + BOX_PER_SPAN * span


def permittivity(area_cap, gap):
    """Relative permittivity whose parallel plates give Magic's area capacitance (aF/um^2)."""
    if not area_cap > 0 or not gap > 0:
        raise SolverError(f"area capacitance {area_cap} aF/um^2 over {gap} um gives no permittivity")
    return area_cap * 1e-3 * gap / EPSILON_0


def _stack(family, kit, corner):
    """Line bottom and top, floor, ceiling and dielectrics of a family at a corner."""
    layer = kit.layer(family.layer)
    caps = kit.caps(kit.corner(corner).magic_style)
    bottom, top = layer.bottom, layer.bottom + layer.thickness

    if family.lower == SUBSTRATE:
        floor = 0.0
        lower_eps = permittivity(_cap(caps.area, layer.name, kit), bottom)
    else:
        lower = kit.layer(family.lower)
        floor = lower.bottom + lower.thickness
        lower_eps = permittivity(_cap(caps.overlap, (layer.name, lower.name), kit), bottom - floor)
    dielectrics = [Dielectric(0.0, lower_eps)]

    ceiling = None
    if family.upper:
        upper = kit.layer(family.upper)
        ceiling = upper.bottom
        upper_eps = permittivity(_cap(caps.overlap, (upper.name, layer.name), kit), ceiling - top)
        # the line level takes the mean, so each plane's parallel plates stay exact
        dielectrics += [Dielectric(bottom, 0.5 * (lower_eps + upper_eps)), Dielectric(top, upper_eps)]
    return dict(line_bottom=bottom, line_top=top, floor=floor, ceiling=ceiling, dielectrics=tuple(dielectrics))


def cross_section(structure, kit, corner):
    """Cross-section of a bus structure, with the permittivities of a corner's Magic style."""
    pitch = structure.width + structure.spacing
    lines = tuple((i * pitch, i * pitch + structure.width) for i in range(structure.count))
    section = CrossSection(lines, box_distance=0.0, **_stack(structure.family, kit, corner))
    return section.with_box(box_distance(section.span))


def infinite_bus(family, width, spacing, kit, corner):
    """One line in one pitch with periodic walls: the middle line of an endless bus.

    The insulating lid lies BOX_LEAST above the lines, where the potential over an
    endless bus has long been uniform.
    """
    return CrossSection(((0.0, width),), box_distance=0.5 * spacing, walls="periodic",
                        lid_distance=BOX_LEAST, **_stack(family, kit, corner))


def grid_base(family, kit):
    """Length that sets the production grid of a family: the least of the layer's min
    width, its thickness, its gap to each plane and GRID_BASE_LARGEST.

    li1 is thinner (0.1 um) and met5 over met4 closer to its plane (0.505 um) than
    they are wide, and a grid of min width / 32 alone erred by up to 0.8% there. met5
    at its thickness (1.26 um) still erred by 0.54% over met3.
    """
    layer = kit.layer(family.layer)
    below, above = plane_gaps(family, kit)
    lengths = [layer.min_width, layer.thickness, below, GRID_BASE_LARGEST]
    if above is not None:
        lengths.append(above)
    return min(lengths)


def plane_gaps(family, kit):
    """Gap (um) from the line bottom to the plane or substrate below, and from the line
    top to the plane above (None with no upper plane)."""
    stack = _stack(family, kit, REFERENCE_STYLE_CORNER)
    above = None if stack["ceiling"] is None else stack["ceiling"] - stack["line_top"]
    return stack["line_bottom"] - stack["floor"], above


def _cap(table, key, kit):
    if key not in table:
        raise SolverError(f"kit {kit.name}: no Magic area capacitance for {key}")
    return table[key]


# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class GridSpec:
    pitch: float                # um, cells at every conductor face
    gap_cell: float             # um, largest cell between two lines
    growth: float = GROWTH
    largest: float = LARGEST_CELL
    refinement: int = 1         # every cell split into this many

    @classmethod
    def production(cls, base):
        """Grid of a family whose grid_base is `base` (um)."""
        return cls(PITCH_PER_MIN_WIDTH * base, GAP_CELL_PER_MIN_WIDTH * base)

    def finer(self, factor=4):
        return replace(self, refinement=self.refinement * factor)


def graded(start, stop, pitch, growth, largest, fine=(True, True)):
    """Points from start to stop, cells of about `pitch` at each fine end growing by `growth`."""
    length = stop - start
    if not length > 0:
        raise SolverError(f"empty interval {start} to {stop}")
    ends = sum(fine)
    if ends == 0:
        raise SolverError(f"interval {start} to {stop} has no conductor at either end")
    steps = []
    step = pitch
    while ends * sum(steps) < length:
        steps.append(step)
        step = min(step * growth, largest)
    if ends == 2:
        cells = steps + steps[::-1]
        if len(steps) > 1 and 2 * sum(steps) - steps[-1] >= length:
            cells = steps + steps[-2::-1]
    else:
        cells = steps if fine[0] else steps[::-1]
    cells = np.array(cells) * (length / sum(cells))
    return start + np.concatenate([[0.0], np.cumsum(cells)])


def axis(keys, spec, walls, gaps=()):
    """Graded points through key coordinates; `walls` marks outer ends with no conductor."""
    keys = sorted(set(round(k, 9) for k in keys))
    gaps = {(round(a, 9), round(b, 9)) for a, b in gaps}
    points = [np.array([keys[0]])]
    for index, (a, b) in enumerate(zip(keys, keys[1:])):
        fine = (not (index == 0 and walls[0]), not (index == len(keys) - 2 and walls[1]))
        largest = spec.gap_cell if (a, b) in gaps else spec.largest
        points.append(graded(a, b, spec.pitch, spec.growth, largest, fine)[1:])
    return refine(np.concatenate(points), spec.refinement)


def refine(points, factor):
    if factor == 1:
        return points
    fractions = np.arange(factor) / factor
    inner = points[:-1, None] + np.diff(points)[:, None] * fractions[None, :]
    return np.concatenate([inner.ravel(), points[-1:]])


def make_grid(section, spec):
    left, right, bottom, top = section.extent()
    spec = replace(spec, largest=max(spec.largest, BOX_SHARE_CELL * section.box_distance))
    ordered = sorted(section.lines)
    x_keys = [left, right] + [x for line in ordered for x in line]
    gaps = [(first[1], second[0]) for first, second in zip(ordered, ordered[1:])]
    if section.walls == "periodic":
        gaps += [(left, ordered[0][0]), (ordered[-1][1], right)]
    z_keys = [bottom, top, section.line_bottom, section.line_top]
    z_keys += [layer.bottom for layer in section.dielectrics if bottom < layer.bottom < top]
    # a wall at no distance is the line's own face, so it is graded as one
    boxed = section.box_distance > 0
    x = axis(x_keys, spec, (boxed, boxed), gaps)
    z = axis(z_keys, spec, (False, boxed and section.ceiling is None))
    return x, z


# ---------------------------------------------------------------------------
# Solve
# ---------------------------------------------------------------------------

@dataclass
class Solution:
    maxwell: np.ndarray         # fF/um, Maxwell capacitance matrix of the lines
    nodes: int
    seconds: float = 0.0        # CPU time, where the caller measured it

    @property
    def ground(self):
        """Capacitance of each line to every grounded conductor (fF/um)."""
        return self.maxwell.sum(axis=1)

    @property
    def coupling(self):
        """Line-to-line capacitance (fF/um), zero on the diagonal."""
        out = -self.maxwell.copy()
        np.fill_diagonal(out, 0.0)
        return out

    def middle(self):
        """c_ground and each c_couple_k of the middle line (fF/um)."""
        count = len(self.maxwell)
        if count % 2 == 0:
            raise SolverError(f"a bus of {count} lines has no middle line")
        middle = count // 2
        values = {"c_ground": float(self.ground[middle])}
        for k in range(1, count - middle):
            values[f"c_couple_{k}"] = float(self.coupling[middle, middle + k])
        return values


def _cell_permittivity(section, z):
    bottoms = [layer.bottom for layer in section.dielectrics]
    centres = 0.5 * (z[:-1] + z[1:])
    index = np.searchsorted(bottoms, centres, side="right") - 1
    return np.array([section.dielectrics[i].permittivity for i in index])


def solve(section, spec):
    """Maxwell capacitance matrix per unit length of the lines of a cross-section.

    Node-centred finite volumes on the graded grid give the 5-point stencil with
    the permittivity of each cell, and a line's charge is the net flux leaving
    its nodes, so the matrix is that of a resistor network and symmetric.
    """
    section.check()
    x, z = make_grid(section, spec)
    nx, nz = len(x), len(z)
    dx, dz = np.diff(x), np.diff(z)
    eps = _cell_permittivity(section, z)

    def node(i, j):
        return i * nz + j

    # conductor of every node: 0 ground, k + 1 line k, -1 free, -2 unused
    owner = np.full((nx, nz), -1, dtype=int)
    owner[:, 0] = 0
    if section.walls != "periodic" or section.ceiling is not None:
        owner[:, -1] = 0
    if section.walls == "grounded":
        owner[0, :] = 0
        owner[-1, :] = 0
    snap = 1e-9
    inside_z = (z >= section.line_bottom - snap) & (z <= section.line_top + snap)
    for number, (x0, x1) in enumerate(section.lines, 1):
        inside_x = (x >= x0 - snap) & (x <= x1 + snap)
        owner[np.ix_(inside_x, inside_z)] = number

    # edge conductances: permittivity times dual face over edge length
    face_z = np.concatenate([[0.0], 0.5 * dz * eps]) + np.concatenate([0.5 * dz * eps, [0.0]])
    i, j = np.meshgrid(np.arange(nx - 1), np.arange(nz), indexing="ij")
    horizontal = (node(i, j).ravel(), node(i + 1, j).ravel(), (face_z[j] / dx[i]).ravel())
    face_x = np.concatenate([[0.0], 0.5 * dx]) + np.concatenate([0.5 * dx, [0.0]])
    i, j = np.meshgrid(np.arange(nx), np.arange(nz - 1), indexing="ij")
    vertical = (node(i, j).ravel(), node(i, j + 1).ravel(), (face_x[i] * eps[j] / dz[j]).ravel())
    a, b, g = (np.concatenate(pair) for pair in zip(horizontal, vertical))

    # periodic walls: the last column of nodes is the first one again
    if section.walls == "periodic":
        alias = np.arange(nx * nz)
        last = node(nx - 1, np.arange(nz))
        alias[last] = node(0, np.arange(nz))
        a, b = alias[a], alias[b]
        owner[-1, :] = -2

    count = nx * nz
    laplacian = sparse.coo_matrix((np.concatenate([g, g, -g, -g]),
                                   (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
                                  shape=(count, count)).tocsr()

    # one factorisation, one right-hand side per line
    flat = owner.ravel()
    free = np.flatnonzero(flat == -1)
    fixed = np.flatnonzero(flat >= 0)
    lines = len(section.lines)
    potentials = np.zeros((len(fixed), lines))
    for number in range(1, lines + 1):
        potentials[flat[fixed] == number, number - 1] = 1.0
    rows = laplacian[free]
    # the free block is symmetric positive definite, so the diagonal pivots serve and
    # the minimum-degree order of A + A^T halves the fill against the default
    factor = splu(rows[:, free].tocsc(), permc_spec="MMD_AT_PLUS_A", diag_pivot_thresh=0.0,
                  options=dict(SymmetricMode=True))
    inner = factor.solve(-(rows[:, fixed] @ potentials))

    full = np.zeros((count, lines))
    full[free] = inner
    full[fixed] = potentials
    charge = laplacian @ full
    maxwell = np.array([charge[flat == number].sum(axis=0) for number in range(1, lines + 1)])
    return Solution(EPSILON_0 * maxwell, count)


def check_symmetric(matrix, source):
    matrix = np.asarray(matrix, dtype=float)
    if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1]:
        raise SolverError(f"{source}: capacitance matrix is not square")
    scale = np.abs(matrix).max()
    if not np.all(np.isfinite(matrix)) or scale == 0:
        raise SolverError(f"{source}: capacitance matrix is empty or not finite")
    worst = np.abs(matrix - matrix.T).max() / scale
    if worst > SYMMETRY_TOLERANCE:
        i, j = (int(v) for v in np.unravel_index(np.argmax(np.abs(matrix - matrix.T)), matrix.shape))
        raise SolverError(f"{source}: capacitance matrix is not symmetric, "
                          f"[{i},{j}] = {matrix[i, j]:.6g} and [{j},{i}] = {matrix[j, i]:.6g}")


# ---------------------------------------------------------------------------
# Accuracy
# ---------------------------------------------------------------------------

def checked(values, share=CHECKED_SHARE):
    """c_ground and every c_couple_k above `share` of it."""
    if "c_ground" not in values:
        raise SolverError("no c_ground of the middle line to check")
    return ["c_ground"] + [name for name, value in values.items()
                           if name.startswith("c_couple_") and value > share * values["c_ground"]]


def changes_pct(reference, other, quantities=None):
    """Percent change of each middle-line value from reference to other.

    By default the checked values are those of the reference above the share.
    """
    quantities = checked(reference) if quantities is None else quantities
    out = {}
    for name in quantities:
        if name not in reference or name not in other:
            raise SolverError(f"no {name} of the middle line to compare")
        if not reference[name] > 0:
            raise SolverError(f"{name} of the middle line is {reference[name]:g}, nothing to compare against")
        out[name] = 100.0 * (other[name] - reference[name]) / reference[name]
    return out


def check_pair(check, section, spec):
    """(reference, production) pairs of cross-section and grid for a grid or box check.

    The grid check splits every cell FINER ways. The box check moves the walls and
    lid, or the lid alone of an endless bus, BOX_FACTOR times as far out.
    """
    production = (section, spec)
    if check == "pitch":
        return (section, spec.finer(FINER)), production
    if check == "box" and section.walls == "periodic":
        return (replace(section, lid_distance=BOX_FACTOR * section.lid_distance), spec), production
    if check == "box":
        return (section.with_box(BOX_FACTOR * section.box_distance), spec), production
    raise SolverError(f"unknown check {check!r}")


def check_error(check, section, spec):
    """Middle-line change (percent) of the production solve against the check's reference."""
    reference, production = (solve(*pair).middle() for pair in check_pair(check, section, spec))
    return changes_pct(reference, production)


def pitch_error(section, spec):
    return check_error("pitch", section, spec)


def box_error(section, spec):
    return check_error("box", section, spec)


def worst_change(changes):
    """Largest |change| of a {quantity: percent} record, with its quantity."""
    if not changes:
        raise SolverError("no change to judge")
    for name, value in changes.items():
        if not math.isfinite(value):
            raise SolverError(f"{name} change is {value}")
    name = max(changes, key=lambda key: abs(changes[key]))
    return abs(changes[name]), name
