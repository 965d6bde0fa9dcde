# ---------------------------------------------------------------------------
# test_compare.py: Magic, solver and OpenRCX table picks
# ---------------------------------------------------------------------------

import pandas as pd
import pytest

from enfringe.rc import compare, openrcx, structures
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
    solver = middle_rows(OVER_MET1, structures.SOLVER_FIT_COUNTS,
                         lambda s, n: 0.04 + s - 0.001 * n, lambda s, n: 0.12 / (s + 0.1) - 0.0001 * n)
    return {"magic": magic, "solver": solver}


def test_columns_take_each_source(sky130, nom):
    table = compare.three_way(sky130, extractors(), OVER_MET1, nom)
    row = table[table["spacing_um"] == 0.28].iloc[0]

    assert row["magic_c_ground"] == pytest.approx(1000 * (0.05 + 0.28))
    assert row["solver_n3_c_ground"] == pytest.approx(1000 * (0.04 + 0.28 - 0.003))
    assert row["solver_n15_c_ground"] == pytest.approx(1000 * (0.04 + 0.28 - 0.015))
    assert row["solver_n15_c_couple_1"] == pytest.approx(1000 * (0.12 / 0.38 - 0.0015))
    rules = nom.line_values("met2", "OVER", "met1", 0.14, 0.28)
    assert row["openrcx_c_ground"] == pytest.approx(1000 * rules.ground)
    assert row["openrcx_c_couple_1"] == pytest.approx(1000 * rules.coupling)
    assert list(table["spacing_um"]) == [round(0.14 * m, 4) for m in (1, 2, 4, 8)]


def test_missing_bus_fails(sky130, nom):
    sources = extractors()
    solver = sources["solver"]
    sources["solver"] = solver[~solver["bus"].str.endswith("_s0p56_n15")]
    with pytest.raises(compare.CompareError, match="solver: no 15-line bus of met2_over_met1 at W 0.14 um, S 0.56"):
        compare.three_way(sky130, sources, OVER_MET1, nom)


def test_two_plane_family_is_refused(sky130, nom):
    with pytest.raises(compare.CompareError, match="OVER tables only"):
        compare.three_way(sky130, extractors(), Family("met2", "met1", "met3"), nom)


# ---------------------------------------------------------------------------
# Magic against the kit rules
# ---------------------------------------------------------------------------

BETWEEN = Family("met2", "met1", "met3")
OVER_SUB = Family("met2", structures.SUBSTRATE)


def per_length(sky130, families, corner="tt", counts=(3, 15)):
    """Middle lines of every fit bus; values carry width, spacing and N."""
    rows = []
    for family in families:
        for width, spacing in sorted({(s.width, s.spacing) for s in structures.fit_set(family, sky130)}):
            for count in counts:
                bus = Structure(family, width, spacing, count, 0).bus
                rows.append({"bus": bus, "corner": corner, "line": count // 2,
                             "c_ground": 0.05 + width + 0.001 * count, "c_couple_1": 0.02 / spacing + 0.0001 * count})
    return pd.DataFrame(rows)


def pick(table, family, width, spacing, quantity):
    rows = table[(table["family"] == family.name) & (table["width_um"] == width)
                 & (table["spacing_um"] == spacing) & (table["quantity"] == quantity)]
    assert len(rows) == 1
    return rows.iloc[0]


def test_kit_rules_entry_by_hand(sky130, nom):
    # nom file, "Metal 3 OVER 2 UNDER 4" on line 832, row on line 835:
    # "0.28 6.79252e-05 3.80803e-05 0.000618813"; columns 2 and 3 are the coupling to one
    # neighbour and the ground of one side, in fF per nm (x 1000 for fF/um)
    table = compare.kit_rules(sky130, per_length(sky130, [BETWEEN]), "tt", [BETWEEN], nom)
    ground = pick(table, BETWEEN, 0.14, 0.28, "c_ground")
    couple = pick(table, BETWEEN, 0.14, 0.28, "c_couple_1")

    assert ground["block"] == couple["block"] == "Metal 3 OVER 2 UNDER 4"
    assert ground["state"] == couple["state"] == "compared"
    assert ground["count"] == 15
    assert ground["rules_ff_per_um"] == pytest.approx(2 * 0.0380803, rel=1e-9)
    assert couple["rules_ff_per_um"] == pytest.approx(0.0679252, rel=1e-9)
    magic_ground, magic_couple = 0.05 + 0.14 + 0.015, 0.02 / 0.28 + 0.0015
    assert ground["magic_ff_per_um"] == pytest.approx(magic_ground)
    assert ground["error_pct"] == pytest.approx(100 * (magic_ground / 0.0761606 - 1), rel=1e-6)
    assert couple["error_pct"] == pytest.approx(100 * (magic_couple / 0.0679252 - 1), rel=1e-6)


@pytest.mark.parametrize("corner, variant, coupling, fringe", [
    # "Metal 3 OVER 2" on line 660, row on line 663 of each file
    ("ss", "max", 0.0789221, 0.0380116),    # "0.28 7.89221e-05 3.80116e-05 0.000832338"
    ("ff", "min", 0.0653841, 0.0221511),    # "0.28 6.53841e-05 2.21511e-05 0.000468355"
])
def test_kit_rules_corner_variant(sky130, corner, variant, coupling, fringe):
    table = compare.kit_rules(sky130, per_length(sky130, [OVER_MET1], corner), corner, [OVER_MET1])
    assert set(table["variant"]) == {variant}
    assert pick(table, OVER_MET1, 0.14, 0.28, "c_couple_1")["rules_ff_per_um"] == pytest.approx(coupling, rel=1e-9)
    assert pick(table, OVER_MET1, 0.14, 0.28, "c_ground")["rules_ff_per_um"] == pytest.approx(2 * fringe, rel=1e-9)


def test_kit_rules_rows(sky130, nom):
    families = [OVER_SUB, OVER_MET1, BETWEEN]
    table = compare.kit_rules(sky130, per_length(sky130, families), "tt", families, nom)
    spacings = [round(0.14 * m, 4) for m in structures.FIT_SPACINGS]
    assert len(table) == 3 * 2 * len(spacings) * 2
    assert list(table.columns) == list(compare.KIT_COLUMNS)

    # the kit tables hold min width only
    wide = table[table["width_um"] == 0.28]
    assert set(wide["state"]) == {"width not in rules"}
    assert wide["rules_ff_per_um"].isna().all() and wide["error_pct"].isna().all()
    assert set(table[table["width_um"] == 0.14]["state"]) == {"compared"}
    assert set(table[table["family"] == "met2_over_sub"]["block"]) == {"Metal 3 OVER 0"}


# LayerCount 6 file with one met2 block, Metal 3 OVER 2, and no OVERUNDER section
ONE_BLOCK = """Extraction Rules for OpenRCX
LayerCount 6
DensityModel 0
Metal 3 OVER
WIDTH Table 1 entries:  0.14
Metal 3 OVER 2
DIST count 2 width 0.14
0.14 0.0001 2e-05 0.0006
1.68 0 4e-05 0.0006
END DIST
END DensityModel 0
"""


def test_block_not_in_rules(sky130):
    rules = openrcx.parse_rules(ONE_BLOCK, "one_block.calibre")
    families = [OVER_SUB, OVER_MET1, BETWEEN]
    table = compare.kit_rules(sky130, per_length(sky130, families), "tt", families, rules)

    for family, block in ((OVER_SUB, "Metal 3 OVER 0"), (BETWEEN, "Metal 3 OVER 2 UNDER 4")):
        rows = table[table["family"] == family.name]
        assert len(rows) == 2 * len(structures.FIT_SPACINGS) * 2
        assert set(rows["state"]) == {"not in rules"} and set(rows["block"]) == {block}
        assert rows["error_pct"].isna().all()
    assert pick(table, OVER_MET1, 0.14, 0.14, "c_couple_1")["rules_ff_per_um"] == pytest.approx(0.1)


@pytest.mark.parametrize("drop, reason", [
    (lambda frame: frame[~frame["bus"].str.startswith("met2_over_met1_")], "no bus of met2_over_met1$"),
    (lambda frame: frame[~frame["bus"].str.startswith("met2_over_met1_w0p28_")],
     "no bus of met2_over_met1 at W 0.28 um, S 0.14 um"),
    (lambda frame: frame[~frame["bus"].str.contains("_w0p14_s0p84_")],
     "no bus of met2_over_met1 at W 0.14 um, S 0.84 um"),
])
def test_kit_rules_missing_bus(sky130, nom, drop, reason):
    frame = drop(per_length(sky130, [OVER_MET1]))
    with pytest.raises(compare.CompareError, match="per-length table of tt: " + reason):
        compare.kit_rules(sky130, frame, "tt", [OVER_MET1], nom)


def test_kit_rules_bad_per_length(sky130, nom):
    frame = per_length(sky130, [OVER_MET1])
    with pytest.raises(compare.CompareError, match="no column c_couple_1"):
        compare.kit_rules(sky130, frame.drop(columns="c_couple_1"), "tt", [OVER_MET1], nom)
    with pytest.raises(compare.CompareError, match="per-length table of tt: rows of corner ss"):
        compare.kit_rules(sky130, frame.assign(corner=["tt"] * (len(frame) - 1) + ["ss"]), "tt", [OVER_MET1], nom)
    frame.loc[frame["bus"] == "met2_over_met1_w0p14_s0p42_n15", "c_ground"] = float("nan")
    with pytest.raises(compare.CompareError, match="c_ground of the middle line of met2_over_met1 W 0.14 S 0.42 N 15"):
        compare.kit_rules(sky130, frame, "tt", [OVER_MET1], nom)
    only_three = per_length(sky130, [OVER_MET1], counts=(1,))
    with pytest.raises(compare.CompareError, match="no bus with a middle line between neighbours"):
        compare.kit_rules(sky130, only_three, "tt", [OVER_MET1], nom)


def test_unknown_corner(sky130, nom, tmp_path):
    with pytest.raises(compare.CompareError, match=r"no corner 'xx' \(known: tt, ss, ff\)"):
        compare.kit_rules(sky130, per_length(sky130, [OVER_MET1]), "xx", [OVER_MET1], nom)
    with pytest.raises(compare.CompareError, match=r"no corner 'xx' \(known: tt, ss, ff\)"):
        compare.kit_figures(tmp_path, ["tt", "xx"])


# ---------------------------------------------------------------------------
# Median and figures
# ---------------------------------------------------------------------------

def errors_frame(errors, states=None, corner="tt"):
    states = states or ["compared"] * len(errors)
    return pd.DataFrame({"corner": corner, "state": states, "error_pct": errors})


@pytest.mark.parametrize("errors, median", [
    ([-30.0, 10.0, 20.0], 20.0),
    ([20.0, 10.0, -30.0], 20.0),
    ([5.0, -1.0, 3.0, -10.0], 4.0),
    ([-10.0, 3.0, -1.0, 5.0], 4.0),
])
def test_kit_median(errors, median):
    assert compare.kit_median(errors_frame(errors)) == pytest.approx(median)


def test_kit_median_takes_compared_rows_only():
    nan = float("nan")
    frame = errors_frame([2.0, nan, 4.0, nan], ["compared", "not in rules", "compared", "width not in rules"])
    assert compare.kit_median(frame) == pytest.approx(3.0)
    frame = errors_frame([2.0, 400.0], ["compared", "compared "])
    with pytest.raises(compare.CompareError, match="unknown state compared "):
        compare.kit_median(frame)


@pytest.mark.parametrize("frame, reason", [
    (errors_frame([]), "kit rules table: no rows"),
    (errors_frame([float("nan")], ["not in rules"]), "kit rules table of tt: no compared row"),
    (errors_frame([1.0, float("nan")]), "compared row without a finite percent error"),
    (errors_frame([1.0, float("-inf")]), "compared row without a finite percent error"),
    (pd.concat([errors_frame([1.0]), errors_frame([2.0], corner="ss")]), "per corner, rows hold ss, tt"),
    (errors_frame([1.0]).drop(columns="error_pct"), "no column error_pct"),
])
def test_kit_median_fails(frame, reason):
    with pytest.raises(compare.CompareError, match=reason):
        compare.kit_median(frame)


def write_tables(sky130, nom, build, corners=("tt", "ss")):
    paths = {}
    for corner in corners:
        table = compare.kit_rules(sky130, per_length(sky130, [OVER_MET1], corner), corner, [OVER_MET1], nom)
        paths[corner] = build / "model" / corner / "kit_rules.csv"
        paths[corner].parent.mkdir(parents=True)
        table.to_csv(paths[corner], index=False, float_format="%.6g")
    return paths


def test_kit_figures(sky130, nom, tmp_path):
    paths = write_tables(sky130, nom, tmp_path)
    figures = compare.kit_figures(tmp_path, ["tt", "ss"])
    for corner, path in paths.items():
        table = pd.read_csv(path)
        assert figures[corner] == pytest.approx(table[table["state"] == "compared"]["error_pct"].abs().median())
    assert set(figures) == {"tt", "ss"}


def _edit(path, column, row, value):
    table = pd.read_csv(path, dtype=str, keep_default_na=False)
    table.loc[row, column] = value
    table.to_csv(path, index=False)


@pytest.mark.parametrize("damage, reason", [
    (lambda path: path.unlink(), "kit_rules.csv: missing"),
    (lambda path: path.write_text(""), "kit_rules.csv: unreadable"),
    (lambda path: pd.read_csv(path).drop(columns="state").to_csv(path, index=False), "no column state"),
    (lambda path: _edit(path, "error_pct", 0, "1O.5"), r"kit_rules.csv:2: error_pct '1O.5' is not a number"),
    (lambda path: _edit(path, "error_pct", 3, ""), r"kit_rules.csv:5: error_pct '' is not a number"),
    (lambda path: _edit(path, "rules_ff_per_um", 1, "inf"), r"kit_rules.csv:3: rules_ff_per_um 'inf' is not a number"),
    (lambda path: _edit(path, "state", 2, "compard"), r"kit_rules.csv:4: unknown state 'compard'"),
    (lambda path: _edit(path, "corner", 0, "ff"), r"kit_rules.csv:2: corner 'ff' in the table of ss"),
    (lambda path: _edit(path, "error_pct", 20, "12.0"), r"kit_rules.csv:22: a row in state 'width not in rules' carries"),
    (lambda path: _edit(path, "magic_ff_per_um", 20, "x"), r"kit_rules.csv:22: magic_ff_per_um 'x' is not a number"),
])
def test_kit_figures_fails(sky130, nom, tmp_path, damage, reason):
    damage(write_tables(sky130, nom, tmp_path)["ss"])
    with pytest.raises(compare.CompareError, match=reason) as caught:
        compare.kit_figures(tmp_path, ["tt", "ss"])
    assert "model/ss/kit_rules.csv" in str(caught.value)
