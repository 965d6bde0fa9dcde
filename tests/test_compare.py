# ---------------------------------------------------------------------------
# test_compare.py: Magic, solver and OpenRCX table picks
# ---------------------------------------------------------------------------

import pandas as pd
import pytest

from enfringe.rc import compare, structures
from enfringe.rc.structures import Family, Structure

OVER_MET1 = Family("met2", "met1")


def middle_rows(family, counts, ground, couple):
    """Per-length rows of the middle line of each bus; values carry the spacing and N."""
    rows = []
    for multiple in structures.FIT_SPACINGS:
        spacing = round(0.14 * multiple, 4)
        for count in counts:
            bus = Structure(family, 0.14, spacing, count, 0).bus
            rows.append({"bus": bus, "corner": "tt", "line": count // 2,
                         "c_ground": ground(spacing, count), "c_couple_1": couple(spacing, count)})
    return pd.DataFrame(rows)


def extractors():
    magic = middle_rows(OVER_MET1, (3, 15), lambda s, n: 0.05 + s, lambda s, n: 0.1 / (s + 0.3))
    solver = middle_rows(OVER_MET1, structures.SOLVER_COUNTS,
                         lambda s, n: 0.04 + s - 0.001 * n, lambda s, n: 0.12 / (s + 0.1) - 0.0001 * n)
    return {"magic": magic, "solver": solver}


def test_columns_take_each_source(sky130, nom):
    table = compare.three_way(sky130, extractors(), OVER_MET1, nom)
    row = table[table["spacing_um"] == 0.28].iloc[0]

    assert row["magic_c_ground"] == pytest.approx(1000 * (0.05 + 0.28))
    assert row["solver_n3_c_ground"] == pytest.approx(1000 * (0.04 + 0.28 - 0.003))
    assert row["solver_n21_c_ground"] == pytest.approx(1000 * (0.04 + 0.28 - 0.021))
    assert row["solver_n21_c_couple_1"] == pytest.approx(1000 * (0.12 / 0.38 - 0.0021))
    rules = nom.line_values("met2", "OVER", "met1", 0.14, 0.28)
    assert row["openrcx_c_ground"] == pytest.approx(1000 * rules.ground)
    assert row["openrcx_c_couple_1"] == pytest.approx(1000 * rules.coupling)
    assert list(table["spacing_um"]) == [round(0.14 * m, 4) for m in structures.FIT_SPACINGS]


def test_missing_bus_fails(sky130, nom):
    sources = extractors()
    solver = sources["solver"]
    sources["solver"] = solver[~solver["bus"].str.endswith("_s0p42_n21")]
    with pytest.raises(compare.CompareError, match="solver: no 21-line bus of met2_over_met1 at W 0.14 um, S 0.42"):
        compare.three_way(sky130, sources, OVER_MET1, nom)


def test_two_plane_family_is_refused(sky130, nom):
    with pytest.raises(compare.CompareError, match="OVER tables only"):
        compare.three_way(sky130, extractors(), Family("met2", "met1", "met3"), nom)
