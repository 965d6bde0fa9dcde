# ---------------------------------------------------------------------------
# test_wide_buses.py: the model against solved buses far wider than its fit
# ---------------------------------------------------------------------------

import numpy as np
import pandas as pd
import pytest

from enfringe.rc import fieldsolver, neighbourhood, solver_flow, structures
from enfringe.rc.fieldsolver import GridSpec
from enfringe.rc.structures import Family, Structure

FAMILY = Family("met2", "sub")
WIDTH = 0.14
SPACINGS = (0.14, 0.28)


def rows_of(structure, maxwell):
    ground = maxwell.sum(axis=1)
    rows = []
    for line in range(structure.count):
        row = {"bus": structure.bus, "corner": "tt", "line": line, "c_ground": ground[line]}
        for k in range(1, structure.count):
            row[f"c_couple_{k}"] = -maxwell[line, line + k] if line + k < structure.count else np.nan
        rows.append(row)
    return rows


@pytest.fixture(scope="module")
def solved(sky130):
    """The model fitted to N = 3 to 15 at two spacings, and the 61- and 101-line buses."""
    spec = GridSpec.production(fieldsolver.grid_base(FAMILY, sky130))
    fit_buses = [Structure(FAMILY, WIDTH, spacing, count, 0)
                 for spacing in SPACINGS for count in structures.SOLVER_FIT_COUNTS]
    wide = {count: Structure(FAMILY, WIDTH, SPACINGS[0], count, 0) for count in (61, 101)}
    rows, endless = [], {}
    for structure in fit_buses:
        rows += rows_of(structure, fieldsolver.solve(fieldsolver.cross_section(structure, sky130, "tt"), spec).maxwell)
    for spacing in SPACINGS:
        section = fieldsolver.infinite_bus(FAMILY, WIDTH, spacing, sky130, "tt")
        endless[(WIDTH, spacing)] = float(fieldsolver.solve(section, spec).maxwell[0, 0])
    lone = fieldsolver.solve(fieldsolver.cross_section(Structure(FAMILY, WIDTH, 8.0, 1, 0), sky130, "tt"), spec)
    height = solver_flow.interpolation_height(FAMILY, sky130)
    model = neighbourhood.fit_family(pd.DataFrame(rows), FAMILY.name, "tt", height,
                                     {WIDTH: float(lone.maxwell[0, 0])}, endless)
    maxwell = {count: fieldsolver.solve(fieldsolver.cross_section(structure, sky130, "tt"), spec).maxwell
               for count, structure in wide.items()}
    return model, maxwell


def test_middle_line_of_61_lines(solved):
    model, maxwell = solved
    middle = 30
    solver_value = maxwell[61].sum(axis=1)[middle]
    assert model.line_ground(WIDTH, SPACINGS[0], middle, middle) == pytest.approx(solver_value, rel=0.05)


@pytest.mark.xfail(strict=True, reason="listed miss (design review DR47): past k = 14 the far-coupling law "
                                       "is extrapolated in k and in position; c_couple_14 of the middle line "
                                       "of 101 lines over substrate is 7.3% high at 1.2% of c_ground")
def test_interior_far_coupling_of_101_lines(solved):
    model, maxwell = solved
    middle, k = 50, 14
    solver_value = -maxwell[101][middle, middle + k]
    assert model.coupling(WIDTH, SPACINGS[0], k, middle, 100 - middle - k) == pytest.approx(solver_value, rel=0.05)
