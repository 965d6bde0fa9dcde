# ---------------------------------------------------------------------------
# compare.py: Magic, field solver and OpenRCX rules side by side
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pandas as pd

from enfringe.kit import CORNER_VARIANTS
from enfringe.rc import openrcx, settle, structures

AF_PER_FF = 1000.0
RULES_VARIANT = "nom"

# settle copies every column of each bus it groups, so it gets only the ones it reads
MIDDLE_COLUMNS = ["bus", "line", "c_ground", "c_couple_1"]


class CompareError(Exception):
    pass


def _middle(series, key, count, extractor):
    if key not in series or count not in series[key]:
        family, width, spacing = key
        raise CompareError(f"{extractor}: no {count}-line bus of {family} at W {width:g} um, S {spacing:g} um")
    return AF_PER_FF * series[key][count]


def three_way(kit, extractors, family, rules=None):
    """Middle-line c_ground and c_couple_1 (aF/um) at min width and each spacing that
    Magic's and the solver's fit sets share.

    Magic's values are the same for every N, so its 3-line bus stands for all.
    The solver gives the 3-line bus and its largest, and the rules give a line with
    a neighbour at S on both sides, read as OpenRCX reads them.
    """
    if family.upper:
        raise CompareError(f"{family.name}: the comparison reads OVER tables only")
    rules = rules or openrcx.read_rules(openrcx.rules_path(kit, RULES_VARIANT))
    layer = kit.layer(family.layer)
    width = layer.min_width
    narrow, wide = min(structures.SOLVER_FIT_COUNTS), max(structures.SOLVER_FIT_COUNTS)
    lower = "substrate" if family.lower == structures.SUBSTRATE else family.lower
    series = {(name, quantity): settle.middle_series(extractors[name][MIDDLE_COLUMNS], quantity)
              for name in ("magic", "solver") for quantity in ("c_ground", "c_couple_1")}
    rows = []
    shared = [m for m in structures.FIT_SPACINGS if m in structures.SOLVER_FIT_MULTIPLES]
    for multiple in shared:
        spacing = round(multiple * layer.min_spacing, 4)
        key = (family.name, width, spacing)
        row = {"spacing_um": spacing}
        for quantity in ("c_ground", "c_couple_1"):
            row[f"magic_{quantity}"] = _middle(series["magic", quantity], key, narrow, "magic")
            for count in (narrow, wide):
                row[f"solver_n{count}_{quantity}"] = _middle(series["solver", quantity], key, count, "solver")
        values = rules.line_values(family.layer, "OVER", lower, width, spacing)
        row["openrcx_c_ground"] = AF_PER_FF * values.ground
        row["openrcx_c_couple_1"] = AF_PER_FF * values.coupling
        rows.append(row)
    return pd.DataFrame(rows)


# ---------------------------------------------------------------------------
# Magic against the kit rules, every family
# ---------------------------------------------------------------------------

# Kit OpenRCX variant of each corner (CORNER_VARIANTS). The max file holds the higher
# resistance in every row and the higher line capacitance (ground plus both couplings)
# at every fit spacing of the compared blocks, so max goes with the high-RC ss corner
# and min with ff. Coupling alone is lower in max at many rows, and nom lies above max
# at a few, so max is not a bound on nom.

QUANTITIES = ("c_ground", "c_couple_1")

COMPARED           = "compared"
NOT_IN_RULES       = "not in rules"
WIDTH_NOT_IN_RULES = "width not in rules"
STATES             = (COMPARED, NOT_IN_RULES, WIDTH_NOT_IN_RULES)

KIT_COLUMNS = ("corner", "variant", "family", "width_um", "spacing_um", "quantity", "count",
               "block", "magic_ff_per_um", "rules_ff_per_um", "error_pct", "state")
PER_LENGTH_COLUMNS = ("bus", "corner", "line") + QUANTITIES


def rules_variant(corner):
    """Kit rules variant (min, nom or max) of a corner."""
    if corner not in CORNER_VARIANTS:
        raise CompareError(f"no corner {corner!r} (known: {', '.join(CORNER_VARIANTS)})")
    return CORNER_VARIANTS[corner]


def rules_lookup(family):
    """Rules lookup kind and plane of a family."""
    lower = "substrate" if family.lower == structures.SUBSTRATE else family.lower
    if family.upper:
        return "OVERUNDER", (lower, family.upper)
    return "OVER", lower


def kit_rules(kit, per_length, corner, families, rules=None):
    """Middle-line c_ground and c_couple_1 (fF/um) of Magic and the kit rules, per fit bus.

    Magic gives the middle line of the largest odd N of each width and fit spacing.
    The rules give a line with a neighbour at S on both sides from the corner's
    variant. Rows that the rules cannot answer keep their state and carry no error.
    """
    variant = rules_variant(corner)
    _check_per_length(per_length, corner)
    if rules is None:
        rules = openrcx.read_rules(openrcx.rules_path(kit, variant))
    series = {quantity: settle.middle_series(per_length[MIDDLE_COLUMNS], quantity) for quantity in QUANTITIES}
    present = {key[0] for key in series["c_ground"]}

    rows = []
    for family in families:
        if family.name not in present:
            raise CompareError(f"per-length table of {corner}: no bus of {family.name}")
        kind, plane = rules_lookup(family)
        block = rules.find_block(family.layer, kind, plane)
        title = rules.title(family.layer, kind, plane)

        for width, spacing in sorted({(s.width, s.spacing) for s in structures.fit_set(family, kit)}):
            key = (family.name, width, spacing)
            if key not in series["c_ground"]:
                raise CompareError(f"per-length table of {corner}: no bus of {family.name} "
                                   f"at W {width:g} um, S {spacing:g} um")
            count = max(series["c_ground"][key])
            if count < 3:
                raise CompareError(f"per-length table of {corner}: {family.name} at W {width:g} um, "
                                   f"S {spacing:g} um has no bus with a middle line between neighbours")

            if block is None:
                state, values = NOT_IN_RULES, None
            elif not block.covers(width):
                state, values = WIDTH_NOT_IN_RULES, None
            else:
                state = COMPARED
                found = rules.line_values(family.layer, kind, plane, width, spacing)
                values = {"c_ground": found.ground, "c_couple_1": found.coupling}

            for quantity in QUANTITIES:
                magic = series[quantity][key][count]
                if not math.isfinite(magic):
                    raise CompareError(f"per-length table of {corner}: {quantity} of the middle line of "
                                       f"{family.name} W {width:g} S {spacing:g} N {count} is not a number")
                reference = values[quantity] if values else math.nan
                error = math.nan
                if values:
                    # a zero rules value leaves no percent error to take
                    if reference == 0:
                        raise CompareError(f"{rules.path}: '{title}' gives zero {quantity} at W {width:g} um, "
                                           f"S {spacing:g} um")
                    error = 100.0 * (magic - reference) / reference
                rows.append({"corner": corner, "variant": variant, "family": family.name,
                             "width_um": width, "spacing_um": spacing, "quantity": quantity,
                             "count": count, "block": title, "magic_ff_per_um": magic,
                             "rules_ff_per_um": reference, "error_pct": error, "state": state})
    return pd.DataFrame(rows, columns=list(KIT_COLUMNS))


def _check_per_length(per_length, corner):
    missing = [column for column in PER_LENGTH_COLUMNS if column not in per_length.columns]
    if missing:
        raise CompareError(f"per-length table of {corner}: no column {', '.join(missing)}")
    others = sorted(set(per_length["corner"].astype(str)) - {corner})
    if others:
        raise CompareError(f"per-length table of {corner}: rows of corner {', '.join(others)}")


def kit_median(frame):
    """Median of the absolute percent errors of the compared rows of one corner."""
    for column in ("corner", "state", "error_pct"):
        if column not in frame.columns:
            raise CompareError(f"kit rules table: no column {column}")
    if frame.empty:
        raise CompareError("kit rules table: no rows")
    corners = sorted(set(frame["corner"].astype(str)))
    if len(corners) != 1:
        raise CompareError(f"kit rules table: the median is taken per corner, rows hold "
                           f"{', '.join(corners)}")
    unknown = sorted(set(frame["state"].astype(str)) - set(STATES))
    if unknown:
        raise CompareError(f"kit rules table of {corners[0]}: unknown state {', '.join(unknown)} "
                           f"(known: {', '.join(STATES)})")

    compared = frame[frame["state"] == COMPARED]
    if compared.empty:
        raise CompareError(f"kit rules table of {corners[0]}: no compared row")
    errors = pd.to_numeric(compared["error_pct"], errors="coerce").abs()
    if not errors.lt(math.inf).all():
        raise CompareError(f"kit rules table of {corners[0]}: compared row without a finite percent error")
    return float(errors.median())


def kit_figures(build, corners):
    """{corner: median absolute percent error} from each corner's kit_rules.csv."""
    for corner in corners:
        rules_variant(corner)

    figures = {}
    for corner in corners:
        path = Path(build) / "model" / corner / "kit_rules.csv"
        try:
            frame = pd.read_csv(path, dtype=str, keep_default_na=False)
        except FileNotFoundError:
            raise CompareError(f"{path}: missing, so the kit comparison of {corner} cannot be read") from None
        except (OSError, pd.errors.ParserError, pd.errors.EmptyDataError) as error:
            raise CompareError(f"{path}: unreadable ({error})") from None

        missing = [column for column in KIT_COLUMNS if column not in frame.columns]
        if missing:
            raise CompareError(f"{path}: no column {', '.join(missing)}")
        wrong = frame[frame["corner"] != corner]
        if not wrong.empty:
            raise CompareError(f"{path}:{wrong.index[0] + 2}: corner {wrong['corner'].iloc[0]!r} "
                               f"in the table of {corner}")

        # compared rows carry numbers, the others leave the rules value and error empty
        for index, row in frame.iterrows():
            line = index + 2
            if row["state"] not in STATES:
                raise CompareError(f"{path}:{line}: unknown state {row['state']!r}")
            numbers = ("magic_ff_per_um", "rules_ff_per_um", "error_pct")
            if row["state"] != COMPARED:
                if row["rules_ff_per_um"] or row["error_pct"]:
                    raise CompareError(f"{path}:{line}: a row in state {row['state']!r} carries a rules value")
                numbers = ("magic_ff_per_um",)
            for column in numbers:
                try:
                    value = float(row[column])
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise CompareError(f"{path}:{line}: {column} {row[column]!r} is not a number")
        frame["error_pct"] = [float(value) if state == COMPARED else math.nan
                              for value, state in zip(frame["error_pct"], frame["state"])]

        try:
            figures[corner] = kit_median(frame)
        except CompareError as error:
            raise CompareError(f"{path}: {error}") from None
    return figures
