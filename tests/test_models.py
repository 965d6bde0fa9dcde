# ---------------------------------------------------------------------------
# test_models.py: written models by extractor name
# ---------------------------------------------------------------------------

import pytest

from enfringe.rc import fit, models, neighbourhood
from enfringe.rc.structures import Structure, Family
import synthetic
from test_neighbourhood import interpolation_model


def write_build(root):
    folder = root / "model" / "tt"
    folder.mkdir(parents=True)
    fit.write_parameters([synthetic.known_model("met2_over_met1")], folder / "layer_rc_params.csv")
    neighbourhood.write_parameters([interpolation_model()], folder / "solver_params.csv")


def test_magic_by_default_and_solver_by_name(tmp_path):
    write_build(tmp_path)
    magic = models.load(tmp_path, "tt")
    solver = models.load(tmp_path, "tt", "solver")
    assert list(magic) == ["met2_over_met1"] and list(solver) == ["met2_over_sub"]
    structure = Structure(Family("met2", "sub"), 0.2, 0.3, 5, 100)
    ground, pairs = solver["met2_over_sub"].predict(structure)
    assert len(ground) == 5 and (0, 4) in pairs


@pytest.mark.parametrize("corner, extractor, message", [("tt", "openrcx", "unknown extractor"),
                                                       ("ss", "solver", "at tt only"),
                                                       ("ff", "magic", "parameters missing")])
def test_wrong_name_corner_or_missing_file_fails(tmp_path, corner, extractor, message):
    write_build(tmp_path)
    with pytest.raises((models.ModelsError, fit.FitError), match=message):
        models.load(tmp_path, corner, extractor)
