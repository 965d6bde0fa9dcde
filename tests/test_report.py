# ---------------------------------------------------------------------------
# test_report.py: plots of a synthetic bus family
# ---------------------------------------------------------------------------

import pandas as pd
import pytest
from matplotlib.axes import Axes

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


# ---------------------------------------------------------------------------
# Plotted values
# ---------------------------------------------------------------------------

SMALL, WIDE = "met2_over_met1_w0p14_s0p14_n3", "met2_over_met1_w0p14_s0p14_n5"


@pytest.fixture
def two_buses():
    """Two buses of one family and grid point whose values differ at every line (fF/um)."""
    nan = float("nan")
    return pd.DataFrame({
        "bus":        [SMALL] * 3 + [WIDE] * 5,
        "line":       [0, 1, 2, 0, 1, 2, 3, 4],
        "c_ground":   [0.110, 0.050, 0.111, 0.120, 0.070, 0.060, 0.071, 0.121],
        "c_couple_1": [0.120, 0.121, nan, 0.130, 0.125, 0.124, 0.131, nan],
        "c_couple_2": [0.002, nan, nan, 0.003, 0.004, 0.005, nan, nan],
    })


@pytest.fixture
def figures(monkeypatch):
    """Figures the plot functions would close, kept open for reading."""
    close = report.plt.close
    kept = []
    monkeypatch.setattr(report.plt, "close", kept.append)
    yield kept
    for figure in kept:
        close(figure)


def test_position_plot_reads_its_own_bus(two_buses, figures, tmp_path):
    report.plot_position({"magic": two_buses}, "met2_over_met1", 0.14, (0.14,), 3, tmp_path)
    ground = figures[0].axes[0].lines[0]
    assert list(ground.get_xdata()) == [0, 1, 2]
    assert list(ground.get_ydata()) == pytest.approx([110.0, 50.0, 111.0])


def test_bus_width_plot_reads_each_middle_line(two_buses, figures, tmp_path):
    report.plot_bus_width({"magic": two_buses}, "met2_over_met1", 0.14, (0.14,), tmp_path)
    ground, couple = (axis.lines[0] for axis in figures[0].axes)
    assert list(ground.get_xdata()) == [3, 5]
    assert list(ground.get_ydata()) == pytest.approx([50.0, 60.0])
    assert list(couple.get_ydata()) == pytest.approx([121.0, 124.0])


def test_couple_k_plot_reads_the_widest_bus(two_buses, figures, tmp_path):
    report.plot_couple_k({"magic": two_buses}, "met2_over_met1", 0.14, (0.14,), tmp_path)
    ratios = figures[0].axes[0].lines[0]
    assert list(ratios.get_xdata()) == [1, 2]
    assert list(ratios.get_ydata()) == pytest.approx([1.0, 0.005 / 0.124])


# ---------------------------------------------------------------------------
# Error histogram
# ---------------------------------------------------------------------------

def test_histogram_bins_errors_in_percent(monkeypatch, tmp_path):
    drawn = []
    hist = Axes.hist

    def recording_hist(axis, *args, **kwargs):
        drawn.append(hist(axis, *args, **kwargs))
        return drawn[-1]

    monkeypatch.setattr(Axes, "hist", recording_hist)
    errors = pd.DataFrame({"quantity": ["c_ground", "c_couple_1"], "error": [0.02, -0.01]})
    report.plot_error_histogram(errors, "small", tmp_path / "errors.png")

    # bins are 0.25% wide from -5% to 5%, and a stacked count is cumulative
    counts, edges, _ = drawn[0]
    assert edges[0] == pytest.approx(-5.0) and edges[-1] == pytest.approx(5.0) and len(edges) == 41
    ground, both = counts[0], counts[1]
    assert edges[:-1][ground > 0] == pytest.approx([2.0])
    assert edges[:-1][(both - ground) > 0] == pytest.approx([-1.0])
    assert ground.sum() == 1 and both.sum() == 2
