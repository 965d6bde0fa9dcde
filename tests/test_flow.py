# ---------------------------------------------------------------------------
# test_flow.py: the fit bench figures from a built folder
# ---------------------------------------------------------------------------

import pandas as pd
import pytest

import synthetic
from enfringe import kit as kit_module
from enfringe.rc import extract, fit, flow, structures
from enfringe.rc.structures import Family

NEAR, FAR = Family("met2", "met1"), Family("met2", "sub")


@pytest.fixture(scope="module")
def kit():
    return kit_module.load()


def build_folder(path, kit, written, fitted):
    models = {family: synthetic.known_model(family.name) for family in fitted}
    rows = []
    for family, model in models.items():
        rows.append(synthetic.line_table(model, structures.heldout_set(family, kit)).frame)
    extract.LineTable(pd.concat(rows)).write(path / "extract" / "tt" / "lines.csv")
    fit.write_parameters([models[f] for f in written], path / "model" / "tt" / "layer_rc_params.csv")
    fit.write_parameters(list(models.values()), path / "model" / "tt" / "all_params.csv")
    return models


def test_figures_of_exact_models_are_zero(tmp_path, kit):
    build_folder(tmp_path, kit, [NEAR, FAR], [NEAR, FAR])
    ground, coupling, families = flow.unseen_figures(kit, tmp_path, "")
    # the table is written to 6 significant digits
    assert ground < 0.01 and coupling < 0.01
    assert families == ["met2_over_met1", "met2_over_sub"]


def test_family_left_out_must_be_listed(tmp_path, kit):
    build_folder(tmp_path, kit, [NEAR], [NEAR, FAR])
    with pytest.raises(flow.FlowError, match="met2_over_sub"):
        flow.unseen_figures(kit, tmp_path, "open:use_case_1:corner_ss   not run yet at all\n")
    ground, _, families = flow.unseen_figures(
        kit, tmp_path, "open:model:met2_over_sub/tt   held-out c_ground worst 6.1%, left out\n")
    assert families == ["met2_over_met1"]


def test_worst_is_taken_over_written_families(tmp_path, kit):
    models = build_folder(tmp_path, kit, [NEAR, FAR], [NEAR, FAR])
    models[FAR].area_slope *= 1.2
    fit.write_parameters(list(models.values()), tmp_path / "model" / "tt" / "layer_rc_params.csv")
    ground, coupling, _ = flow.unseen_figures(kit, tmp_path, "")
    assert ground > 5.0 and coupling < 0.01


def test_missing_build_fails(tmp_path, kit):
    with pytest.raises(extract.ExtractionError, match="missing"):
        flow.unseen_figures(kit, tmp_path, "")
