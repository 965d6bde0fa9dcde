# ---------------------------------------------------------------------------
# test_grid_values.py: widths and spacings of layer_rc.csv rows
# ---------------------------------------------------------------------------

import pytest

import synthetic
from enfringe.rc import flow, structures
from enfringe.rc.structures import Family


@pytest.mark.parametrize("family", [Family("met2", "met1"), Family("met5", "met4")], ids=lambda f: f.name)
def test_grid_follows_min_width_and_spacing(sky130, family):
    layer = sky130.layer(family.layer)
    model = synthetic.known_model(family.name)
    rows = flow.grid_values(sky130, model, family)

    expected = [(width_mult * layer.min_width, spacing_mult * layer.min_spacing)
                for width_mult in structures.WIDTHS for spacing_mult in structures.FIT_SPACINGS]
    assert len(rows) == len(expected)
    for row, (width, spacing) in zip(rows, expected):
        assert row["family"] == family.name
        assert row["width"] == pytest.approx(width, abs=1e-4)
        assert row["spacing"] == pytest.approx(spacing, abs=1e-4)


def test_grid_values_are_the_model_at_the_grid_point(sky130):
    family = Family("met2", "met1")
    model = synthetic.known_model(family.name)
    row = flow.grid_values(sky130, model, family)[0]

    # first row is one min width at one min spacing (0.14 um each on met2)
    assert (row["width"], row["spacing"]) == pytest.approx((0.14, 0.14))
    assert row["c_ground_inner"] == pytest.approx(model.ground(0.14, 0.14, 0.14))
    assert row["c_ground_edge"] == pytest.approx(model.ground(0.14, 0.14, None))
    assert row["c_couple_1"] == pytest.approx(model.coupling(1, 0.14, 0.14))
    assert row["r_per_um"] == pytest.approx(model.r_per_um_sq / 0.14)
