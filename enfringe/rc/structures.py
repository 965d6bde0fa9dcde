# ---------------------------------------------------------------------------
# structures.py: bus structures, their names, fit and held-out sets
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

from enfringe.kit import ROUTING_LAYERS

SUBSTRATE = "sub"

# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

# The fit set and the held-out set share no line count and no spacing.
FIT_COUNTS = (3, 4, 5, 7, 9, 11, 13, 15)
FIT_SPACINGS = (1, 1.5, 2, 3, 4, 6, 8)          # multiples of min spacing
FIT_LENGTHS = (100, 200)                        # um

HELDOUT_COUNTS = (6, 10, 14)
HELDOUT_SPACINGS = (2.5, 5, 7)
HELDOUT_LENGTHS = (100, 1000)

WIDTHS = (1, 2)                                  # multiples of min width

# Halo cases, in um: just inside and at Magic's sidehalo
HALO_SPACINGS = (7.9, 8.0)
HALO_COUNTS = (3, 6)

# The three met2 families of the first structures, solved at both widths
MET2_FAMILIES = (("met2", SUBSTRATE, None), ("met2", "met1", None), ("met2", "met1", "met3"))

# Field-solver sets. Fit spacings double from the min spacing while inside the halo.
# Held-out spacings lie halfway between two fit spacings on a log scale, one of them
# in the last interval, or past the widest fit spacing towards the lone line; the met2
# families also hold out a width between their two fit widths. N = 21 and 31 test the
# tail of the edge terms, so they stay out of the fit.
SOLVER_FIT_COUNTS = FIT_COUNTS
SOLVER_FIT_MULTIPLES = (1, 2, 4, 8, 16, 32)
SOLVER_HELDOUT_COUNTS = (6, 10, 14, 21, 31)
SOLVER_HELDOUT_MULTIPLES = (
    (math.sqrt(2.0),        SOLVER_HELDOUT_COUNTS),
    (4.0 * math.sqrt(2.0),  SOLVER_HELDOUT_COUNTS),
    (16.0 * math.sqrt(2.0), (6, 10, 14)),
)
SOLVER_LAST_INTERVAL_COUNTS = (6, 10, 14)
SOLVER_HELDOUT_WIDTH = 1.5                      # multiple of min width, met2 families only
SOLVER_HELDOUT_WIDTH_COUNTS = (6, 14, 31)


# ---------------------------------------------------------------------------
# Names
# ---------------------------------------------------------------------------

def format_um(value):
    """0.14 -> '0p14', 100 -> '100'."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def parse_um(text):
    return float(text.replace("p", "."))


@dataclass(frozen=True)
class Family:
    layer: str
    lower: str              # plane layer under the bus, or 'sub' for bare substrate
    upper: str | None = None

    # families sort by name, because a one-plane family has no upper layer to compare
    def __lt__(self, other):
        return self.name < other.name

    @property
    def name(self):
        if self.upper:
            return f"{self.layer}_between_{self.lower}_{self.upper}"
        return f"{self.layer}_over_{self.lower}"

    @property
    def planes(self):
        planes = [] if self.lower == SUBSTRATE else [self.lower]
        if self.upper:
            planes.append(self.upper)
        return tuple(planes)

    @classmethod
    def parse(cls, name):
        match = re.fullmatch(r"([a-z0-9]+)_between_([a-z0-9]+)_([a-z0-9]+)", name)
        if match:
            return cls(match.group(1), match.group(2), match.group(3))
        match = re.fullmatch(r"([a-z0-9]+)_over_([a-z0-9]+)", name)
        if match:
            return cls(match.group(1), match.group(2))
        raise ValueError(f"not a family name: {name!r}")


@dataclass(frozen=True, order=True)
class Structure:
    family: Family
    width: float            # um
    spacing: float          # um
    count: int
    length: float           # um

    @property
    def name(self):
        return (f"{self.family.name}_w{format_um(self.width)}_s{format_um(self.spacing)}"
                f"_n{self.count}_l{format_um(self.length)}")

    @property
    def bus(self):
        """Name without the length: the key of the per-length table."""
        return self.name.rsplit("_l", 1)[0]

    @classmethod
    def parse(cls, name):
        match = re.fullmatch(r"(.+)_w([0-9p]+)_s([0-9p]+)_n([0-9]+)_l([0-9p]+)", name)
        if not match:
            raise ValueError(f"not a structure name: {name!r}")
        return cls(Family.parse(match.group(1)), parse_um(match.group(2)), parse_um(match.group(3)),
                   int(match.group(4)), parse_um(match.group(5)))


# ---------------------------------------------------------------------------
# Sets
# ---------------------------------------------------------------------------

def met2_families():
    return [Family(*spec) for spec in MET2_FAMILIES]


def kit_families():
    """Every routing layer over bare substrate and over each lower layer, then each
    metal between its adjacent lower and upper layers."""
    over = []
    for index, layer in enumerate(ROUTING_LAYERS):
        over.append(Family(layer, SUBSTRATE))
        over += [Family(layer, lower) for lower in ROUTING_LAYERS[:index]]
    between = [Family(ROUTING_LAYERS[index], ROUTING_LAYERS[index - 1], ROUTING_LAYERS[index + 1])
               for index in range(1, len(ROUTING_LAYERS) - 1)]
    return over + between


def _sweep(family, kit, counts, spacings, lengths):
    layer = kit.layer(family.layer)
    out = []
    for count in counts:
        for spacing_mult in spacings:
            spacing = round(spacing_mult * layer.min_spacing, 4)
            if spacing >= kit.sidehalo:
                continue
            for width_mult in WIDTHS:
                width = round(width_mult * layer.min_width, 4)
                for length in lengths:
                    out.append(Structure(family, width, spacing, count, length))
    return out


def fit_set(family, kit):
    return _sweep(family, kit, FIT_COUNTS, FIT_SPACINGS, FIT_LENGTHS)


def heldout_set(family, kit):
    unseen = _sweep(family, kit, HELDOUT_COUNTS, HELDOUT_SPACINGS, HELDOUT_LENGTHS)
    layer = kit.layer(family.layer)
    for count in HALO_COUNTS:
        for spacing in HALO_SPACINGS:
            for width_mult in WIDTHS:
                for length in HELDOUT_LENGTHS:
                    width = round(width_mult * layer.min_width, 4)
                    unseen.append(Structure(family, width, spacing, count, length))
    return unseen


def solver_widths(family, kit):
    layer = kit.layer(family.layer)
    multiples = WIDTHS if family in met2_families() else WIDTHS[:1]
    return tuple(round(m * layer.min_width, 4) for m in multiples)


def solver_fit_spacings(family, kit):
    """Fit spacings (um) of a family's field-solver model, inside the halo."""
    layer = kit.layer(family.layer)
    spacings = [round(m * layer.min_spacing, 4) for m in SOLVER_FIT_MULTIPLES]
    return tuple(s for s in spacings if s < kit.sidehalo)


def solver_heldout_spacings(family, kit):
    """(spacing in um, counts) of the held-out set inside the halo, with one spacing in
    the last interval of the fit spacings and one past the widest."""
    layer = kit.layer(family.layer)
    fit_spacings = solver_fit_spacings(family, kit)
    out = []
    for multiple, counts in SOLVER_HELDOUT_MULTIPLES:
        spacing = round(multiple * layer.min_spacing, 4)
        if spacing < kit.sidehalo:
            out.append((spacing, counts))
    if not any(fit_spacings[-2] < spacing < fit_spacings[-1] for spacing, _ in out):
        out.append((round(math.sqrt(fit_spacings[-2] * fit_spacings[-1]), 4), SOLVER_LAST_INTERVAL_COUNTS))
    if not any(spacing > fit_spacings[-1] for spacing, _ in out):
        out.append((round(math.sqrt(fit_spacings[-1] * kit.sidehalo), 4), SOLVER_LAST_INTERVAL_COUNTS))
    return tuple(sorted(out))


def solver_fit_set(family, kit):
    return [Structure(family, width, spacing, count, length)
            for width in solver_widths(family, kit)
            for spacing in solver_fit_spacings(family, kit)
            for count in SOLVER_FIT_COUNTS
            for length in FIT_LENGTHS]


def solver_heldout_set(family, kit):
    """Held-out buses of the field-solver model. Both lengths are drawn, so the
    per-length table reads them as it reads the fit set; a 2D solve has no line end."""
    out = [Structure(family, width, spacing, count, length)
           for width in solver_widths(family, kit)
           for spacing, counts in solver_heldout_spacings(family, kit)
           for count in counts
           for length in FIT_LENGTHS]
    if family in met2_families():
        width = round(SOLVER_HELDOUT_WIDTH * kit.layer(family.layer).min_width, 4)
        narrow = solver_heldout_spacings(family, kit)[:2]
        out += [Structure(family, width, spacing, count, length)
                for spacing, _ in narrow for count in SOLVER_HELDOUT_WIDTH_COUNTS for length in FIT_LENGTHS]
    return out


def all_structures(families, kit):
    out = []
    for family in families:
        out += fit_set(family, kit) + heldout_set(family, kit)
    return sorted(set(out), key=lambda s: s.name)
