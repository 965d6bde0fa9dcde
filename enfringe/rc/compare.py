# ---------------------------------------------------------------------------
# compare.py: Magic, field solver and OpenRCX rules side by side
# ---------------------------------------------------------------------------

import pandas as pd

from enfringe.rc import openrcx, settle, structures

AF_PER_FF = 1000.0
RULES_VARIANT = "nom"


class CompareError(Exception):
    pass


def _middle(series, key, count, extractor):
    if key not in series or count not in series[key]:
        family, width, spacing = key
        raise CompareError(f"{extractor}: no {count}-line bus of {family} at W {width:g} um, S {spacing:g} um")
    return AF_PER_FF * series[key][count]


def three_way(kit, extractors, family, rules=None):
    """Middle-line c_ground and c_couple_1 (aF/um) at min width and each fit spacing.

    Magic's values are the same for every N, so its 3-line bus stands for all.
    The solver gives the 3-line bus and its largest, and the rules give a line with
    a neighbour at S on both sides, read as OpenRCX reads them.
    """
    if family.upper:
        raise CompareError(f"{family.name}: the comparison reads OVER tables only")
    rules = rules or openrcx.read_rules(openrcx.rules_path(kit, RULES_VARIANT))
    layer = kit.layer(family.layer)
    width = layer.min_width
    narrow, wide = min(structures.SOLVER_COUNTS), max(structures.SOLVER_COUNTS)
    lower = "substrate" if family.lower == structures.SUBSTRATE else family.lower
    series = {(name, quantity): settle.middle_series(extractors[name], quantity)
              for name in ("magic", "solver") for quantity in ("c_ground", "c_couple_1")}
    rows = []
    for multiple in structures.FIT_SPACINGS:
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
