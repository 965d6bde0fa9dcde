# ---------------------------------------------------------------------------
# test_fit.py: model forms, fit recovery, halo and worst-error pick
# ---------------------------------------------------------------------------

import math

import numpy as np
import pandas as pd
import pytest

import synthetic
from enfringe.rc import extract, fit, flow
from enfringe.rc.structures import Family, Structure

FAMILY = Family("met2", "met1")


def fit_structures():
    out = []
    for count in (3, 4, 5, 7, 9):
        for spacing in (0.14, 0.21, 0.28, 0.42, 0.56, 0.84, 1.12):
            for width in (0.14, 0.28):
                for length in (100, 200):
                    out.append(Structure(FAMILY, width, spacing, count, length))
    return out


# ---------------------------------------------------------------------------
# Recovery
# ---------------------------------------------------------------------------

def test_fit_recovers_known_parameters():
    truth = synthetic.known_model()
    table = synthetic.line_table(truth, fit_structures())
    model = fit.fit_family(extract.per_length(table), FAMILY.name, "tt", synthetic.HALO, 0.125)

    for name in ("area_slope", "fringe_open", "end_width"):
        assert getattr(model, name) == pytest.approx(getattr(truth, name), rel=1e-3), name
    assert np.allclose(model.shields, truth.shields, rtol=1e-3)
    assert model.area_offset == pytest.approx(truth.area_offset, abs=1e-6)
    p, q, end_length = model.couple[1]
    assert (p, q) == pytest.approx(truth.couple[1][:2], rel=1e-3)
    assert end_length == pytest.approx(truth.couple[1][2], rel=1e-3)
    assert 2 not in model.couple


def test_two_planes_need_two_fringe_lengths():
    # met2 between met1 and met4: one shared length missed the 7.9 um halo case by almost 10%
    family = Family("met2", "met1", "met4")
    truth = synthetic.two_plane_model(family.name)
    structures = [Structure(family, s.width, s.spacing, s.count, s.length) for s in fit_structures()]
    per_length = extract.per_length(synthetic.line_table(truth, structures))
    halo_case = Structure(family, 0.14, 7.9, 3, 100)
    table = synthetic.line_table(truth, [halo_case]).frame

    two = fit.fit_family(per_length, family.name, "tt", synthetic.HALO, 0.125)
    assert len(two.shields) == 2
    assert np.allclose(sorted(two.shields, key=lambda t: t[1]), truth.shields, rtol=1e-3)
    assert fit.worst(fit.structure_errors(two, table, [halo_case]), ground=True)[0] < 0.01

    one = fit.fit_family(per_length, family.name, "tt", synthetic.HALO, 0.125, terms=1)
    assert fit.worst(fit.structure_errors(one, table, [halo_case]), ground=True)[0] > 5.0


def test_fit_rejects_empty_and_negative_data():
    truth = synthetic.known_model()
    per_length = extract.per_length(synthetic.line_table(truth, fit_structures()))
    with pytest.raises(fit.FitError):
        fit.fit_family(per_length.iloc[0:0], FAMILY.name, "tt", synthetic.HALO, 0.125)
    broken = per_length.copy()
    broken.loc[3, "c_ground"] = -0.01
    with pytest.raises(fit.FitError, match="non-positive"):
        fit.fit_family(broken, FAMILY.name, "tt", synthetic.HALO, 0.125)


# ---------------------------------------------------------------------------
# Halo
# ---------------------------------------------------------------------------

def test_side_inside_and_at_the_halo():
    model = synthetic.known_model()
    inside = model.side(7.9)
    shield, d = model.shields[0]
    assert inside == pytest.approx(shield * (2 / math.pi) * math.atan(7.9 / d))
    assert model.side(8.0) == model.fringe_open
    assert model.side(None) == model.fringe_open
    assert model.coupling(1, 0.14, 7.9) == pytest.approx(0.05 / (7.9 + 0.3))
    assert model.coupling(1, 0.14, 8.0) == 0.0


def test_halo_structures_predict_open_sides():
    model = synthetic.known_model()
    at_halo, _ = model.predict(Structure(FAMILY, 0.14, 8.0, 3, 100))
    inside, pairs = model.predict(Structure(FAMILY, 0.14, 7.9, 3, 100))
    assert at_halo[0] == pytest.approx(at_halo[1])
    assert inside[1] < inside[0]
    assert pairs[(0, 1)] > 0 and pairs[(0, 2)] == 0


def test_coupling_appearing_past_the_halo_is_a_miss():
    # Magic reports no coupling at 8.0 um; a model that kept one must not pass
    model = synthetic.known_model()
    structure = Structure(FAMILY, 0.14, 8.0, 3, 100)
    table = synthetic.line_table(model, [structure]).frame
    model.halo = 8.5
    errors = fit.structure_errors(model, table, [structure])
    worst_pct, row = fit.worst(errors, ground=False)
    assert math.isinf(worst_pct) and row["quantity"] == "c_couple_1"


# ---------------------------------------------------------------------------
# Errors and the worst pick
# ---------------------------------------------------------------------------

def error_frame(values):
    return pd.DataFrame({"structure": [f"s{i}" for i in range(len(values))], "line": 0,
                         "quantity": "c_ground", "extracted": 1.0, "model": 1.0, "error": values})


@pytest.mark.parametrize("values", [[0.01, -0.03, 0.02], [0.02, -0.03, 0.01], [-0.03, 0.02, 0.01]])
def test_worst_picks_the_largest_magnitude_in_any_order(values):
    worst_pct, row = fit.worst(error_frame(values), ground=True)
    assert worst_pct == pytest.approx(3.0)
    assert row["error"] == -0.03


def test_worst_of_missing_rows_fails():
    with pytest.raises(fit.FitError):
        fit.worst(error_frame([]), ground=True)
    with pytest.raises(fit.FitError):
        fit.worst(error_frame([0.01]), ground=False)


def test_limit_is_inclusive_and_just_past_it_fails():
    assert flow.passes(5.0, 0.0)
    assert flow.passes(4.999, 4.999)
    assert not flow.passes(5.001, 0.0)
    assert not flow.passes(0.0, 5.001)
    assert not flow.passes(float("inf"), 0.0)
    assert not flow.passes(float("nan"), 0.0)


def test_structure_errors_flag_a_missing_structure():
    model = synthetic.known_model()
    table = synthetic.line_table(model, [Structure(FAMILY, 0.14, 0.14, 3, 100)]).frame
    with pytest.raises(fit.FitError, match="not in the per-line table"):
        fit.structure_errors(model, table, [Structure(FAMILY, 0.14, 0.14, 5, 100)])


def test_structure_errors_flag_a_missing_coupling_column():
    model = synthetic.known_model()
    structure = Structure(FAMILY, 0.14, 0.14, 3, 100)
    table = synthetic.line_table(model, [structure]).frame.drop(columns="c_couple_2")
    with pytest.raises(fit.FitError, match=f"{structure.name}: no c_couple_2 column"):
        fit.structure_errors(model, table, [structure])


def test_structure_errors_flag_a_missing_line():
    model = synthetic.known_model()
    structure = Structure(FAMILY, 0.14, 0.14, 3, 100)
    table = synthetic.line_table(model, [structure]).frame
    with pytest.raises(fit.FitError, match="2 lines in the table, expected 3"):
        fit.structure_errors(model, table[table["line"] != 1], [structure])


def test_structure_errors_follow_line_order_of_a_shuffled_table():
    # rows of other structures and a shuffled order must not change one row of the result
    model = synthetic.known_model()
    wanted = [Structure(FAMILY, 0.14, 0.14, 5, 100), Structure(FAMILY, 0.28, 0.21, 4, 200)]
    other = Structure(FAMILY, 0.14, 0.42, 7, 100)
    table = synthetic.line_table(model, wanted + [other]).frame.copy()
    table.loc[table["line"] == 2, "c_ground"] *= 1.02
    table.loc[table["line"] == 1, "c_couple_1"] *= 0.97
    ordered = fit.structure_errors(model, table, wanted)
    shuffled = fit.structure_errors(model, table.sample(frac=1.0, random_state=3), wanted)
    pd.testing.assert_frame_equal(ordered, shuffled, check_exact=True)
    assert list(ordered["structure"].unique()) == [s.name for s in wanted]
    ground = ordered[ordered["quantity"] == "c_ground"]
    assert list(ground["line"]) == [0, 1, 2, 3, 4, 0, 1, 2, 3]
    assert ground[ground["line"] == 2]["error"].to_numpy() == pytest.approx(1 / 1.02 - 1, rel=1e-9)


def test_coupling_error_is_against_magic():
    model = synthetic.known_model()
    structure = Structure(FAMILY, 0.14, 0.14, 3, 100)
    table = synthetic.line_table(model, [structure]).frame.copy()
    table.loc[table["line"] == 0, "c_couple_1"] *= 1.06
    worst_pct, row = fit.worst(fit.structure_errors(model, table, [structure]), ground=False)
    assert worst_pct == pytest.approx(100 * (1 - 1 / 1.06), rel=1e-6)
    assert row["line"] == 0


@pytest.mark.parametrize("share, checked", [(0.0099, False), (0.0101, True)])
def test_coupling_share_limit(share, checked):
    # a second-neighbour term sized as a share of the smaller c_ground, then doubled in the table
    model = synthetic.known_model()
    structure = Structure(FAMILY, 0.14, 0.14, 3, 100)
    ground, _ = model.predict(structure)
    value = share * min(ground[0], ground[2])
    gap = 2 * 0.14 + 0.14
    model.couple[2] = (value * gap / 100.0, 0.0, 0.0)
    table = synthetic.line_table(model, [structure]).frame.copy()
    table.loc[table["line"] == 0, "c_couple_2"] = value * 0.5
    errors = fit.structure_errors(model, table, [structure])
    assert ("c_couple_2" in set(errors["quantity"])) == checked
# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    model = synthetic.known_model()
    fit.write_parameters([model], tmp_path / "params.csv")
    back = fit.read_parameters(tmp_path / "params.csv")[0]
    structure = Structure(FAMILY, 0.28, 0.35, 6, 1000)
    ground, pairs = model.predict(structure)
    ground_back, pairs_back = back.predict(structure)
    assert np.allclose(ground, ground_back, rtol=1e-7)
    assert pairs.keys() == pairs_back.keys()


def test_parameter_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(fit.FitError, match="missing"):
        fit.read_parameters(tmp_path / "none.csv")
    path = tmp_path / "params.csv"
    fit.write_parameters([synthetic.known_model()], path)
    frame = pd.read_csv(path)
    for dropped in ("d_1", "shield_1"):
        frame[frame["parameter"] != dropped].to_csv(path, index=False)
        with pytest.raises(fit.FitError, match="lacks parameter"):
            fit.read_parameters(path)
