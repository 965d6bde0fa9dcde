# ---------------------------------------------------------------------------
# synthetic.py: per-line tables made from known model parameters
# ---------------------------------------------------------------------------

import numpy as np

from enfringe.rc import extract
from enfringe.rc.fit import LayerModel

HALO = 8.0


def known_model(family="met2_over_met1", corner="tt"):
    """Parameters of the order Magic gives for met2 over met1 (fF/um, um, fF)."""
    model = LayerModel(family, corner, HALO, area_slope=0.134, area_offset=0.002, shields=[(0.067, 0.37)],
                       fringe_open=0.073, end_width=0.147, end_offset=0.001, end_open=0.0004)
    model.couple = {1: (0.05, 0.3, 0.02)}
    model.r_per_um_sq = 0.125
    return model


def line_table(model, structures, corner="tt"):
    """Per-line table whose values are the model's own prediction."""
    rows = []
    for structure in structures:
        ground, pairs = model.predict(structure)
        matrix = np.zeros((structure.count, structure.count))
        for (i, j), value in pairs.items():
            matrix[i, j] = matrix[j, i] = value
        r_line = model.r_per_um_sq * structure.length / structure.width
        rows += extract.line_rows(structure, corner, ground, matrix, r_line)
    return extract.LineTable.from_rows(rows)


def two_plane_model(family="met2_between_met1_met4", corner="tt"):
    """Two planes whose fringe lengths differ sevenfold, as met1 and met4 under and over met2."""
    model = known_model(family, corner)
    model.area_slope = 0.154
    model.shields = [(0.067, 0.374), (0.022, 2.46)]
    model.fringe_open = 0.098
    return model
