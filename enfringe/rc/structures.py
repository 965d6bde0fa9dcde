# ---------------------------------------------------------------------------
# structures.py: bus structures, their names, fit and held-out sets
# ---------------------------------------------------------------------------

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

# Field-solver series: odd N only, so every bus has a middle line
SOLVER_COUNTS = tuple(range(3, 22, 2))

# Halo cases, in um: just inside and at Magic's sidehalo
HALO_SPACINGS = (7.9, 8.0)
HALO_COUNTS = (3, 6)

# The three met2 families of the first structures, whose solver series is the full sweep
MET2_FAMILIES = (("met2", SUBSTRATE, None), ("met2", "met1", None), ("met2", "met1", "met3"))

# Solver series of every other family: min width at 1, 3 and 8 times the min spacing,
# the last replaced by the widest fit spacing below the halo where it reaches the halo
SOLVER_SPACINGS = (1, 3, 8)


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


def solver_spacings(family, kit):
    """Spacing multiples of a family's solver series at min width."""
    if family in met2_families():
        return FIT_SPACINGS
    layer = kit.layer(family.layer)
    inside = [m for m in FIT_SPACINGS if m * layer.min_spacing < kit.sidehalo]
    return tuple(sorted({m if m in inside else max(inside) for m in SOLVER_SPACINGS}))


def solver_set(family, kit):
    """Buses of the settling study on the field solver.

    The met2 families take every fit spacing and width; the others take min width
    and SOLVER_SPACINGS, with the widest replaced by the widest fit spacing below
    the halo where it reaches the halo.
    """
    if family in met2_families():
        return _sweep(family, kit, SOLVER_COUNTS, FIT_SPACINGS, FIT_LENGTHS)
    layer = kit.layer(family.layer)
    out = []
    for multiple in solver_spacings(family, kit):
        spacing = round(multiple * layer.min_spacing, 4)
        out += [Structure(family, layer.min_width, spacing, count, length)
                for count in SOLVER_COUNTS for length in FIT_LENGTHS]
    return out



def all_structures(families, kit):
    out = []
    for family in families:
        out += fit_set(family, kit) + heldout_set(family, kit)
    return sorted(set(out), key=lambda s: s.name)
