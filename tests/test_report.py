# ---------------------------------------------------------------------------
# test_report.py: plots of a synthetic bus family
# ---------------------------------------------------------------------------

import pytest

import synthetic
from enfringe import report
from enfringe.rc import extract
from enfringe.rc.structures import Family, Structure

FAMILY = Family("met2", "met1")
SPACINGS = (0.14, 0.42)


@pytest.fixture(scope="module")
def extractors():
    model = synthetic.known_model(FAMILY.name)
    buses = [Structure(FAMILY, 0.14, spacing, count, length) for spacing in SPACINGS
             for count in (3, 5, 15) for length in (100, 200)]
    per_length = extract.per_length(synthetic.line_table(model, buses))
    return {"magic": per_length}


def test_plots_are_written(extractors, tmp_path):
    paths = [report.plot_position(extractors, FAMILY.name, 0.14, SPACINGS, 15, tmp_path),
             report.plot_bus_width(extractors, FAMILY.name, 0.14, SPACINGS, tmp_path,
                                   {(FAMILY.name, 0.14, 0.14): 0.05}),
             report.plot_couple_k(extractors, FAMILY.name, 0.14, SPACINGS, tmp_path)]
    for path in paths:
        assert path.is_file() and path.read_bytes()[:4] == b"\x89PNG"


def test_missing_bus_fails(extractors, tmp_path):
    with pytest.raises(ValueError, match="no bus"):
        report.plot_position(extractors, FAMILY.name, 0.14, (0.28,), 15, tmp_path)
    with pytest.raises(ValueError, match="no bus"):
        report.plot_bus_width(extractors, FAMILY.name, 0.28, SPACINGS, tmp_path)
    with pytest.raises(ValueError, match="no bus"):
        report.plot_couple_k(extractors, "met3_over_sub", 0.14, SPACINGS, tmp_path)
