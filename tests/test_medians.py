# ---------------------------------------------------------------------------
# test_medians.py: per-cell medians and the leave-out rows
# ---------------------------------------------------------------------------

import pandas as pd
import pytest

from enfringe.cells import flow, medians

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def write_reference(folder, corner, rows):
    path = folder / "models" / f"reference.{corner}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER + "".join(f"{cell},A-Y,combinational,cell_rise,0 0,{own},{kit}\n"
                                     for cell, own, kit in rows))
    return path


def three_corners(folder, rows):
    for corner in medians.CORNERS:
        write_reference(folder, corner, rows)


def test_medians_by_hand(tmp_path):
    # inv: errors 10, 20, 30% (median 20); buf: 24.9 and 25.1% (median 25.0, not past 25)
    three_corners(tmp_path, [("inv", 110, 100), ("inv", 80, 100), ("inv", 130, 100),
                             ("buf", 124.9, 100), ("buf", 74.9, 100)])
    table = medians.cell_medians(tmp_path).set_index(["corner", "cell"])
    assert table.loc[("tt", "inv"), "median_pct"] == pytest.approx(20.0)
    assert table.loc[("tt", "buf"), "median_pct"] == pytest.approx(25.0)
    assert table.loc[("ss", "all"), "median_pct"] == pytest.approx(24.9)
    assert not table["over_bound"].any()


@pytest.mark.parametrize("rows", [[("buf", 125.1, 100), ("buf", 74.8, 100)],
                                  [("buf", 74.8, 100), ("buf", 125.1, 100)]])
def test_just_past_the_plain_bound_in_both_orders(tmp_path, rows):
    three_corners(tmp_path, rows)
    table = medians.cell_medians(tmp_path)
    assert table[table["cell"] == "buf"]["over_bound"].all()
    assert table[table["cell"] == "buf"]["median_pct"].iloc[0] == pytest.approx(25.15)


def test_zero_kit_value_counts_against_the_cell(tmp_path):
    three_corners(tmp_path, [("inv", 5, 0), ("inv", 5, 0), ("inv", 100, 100)])
    assert medians.cell_medians(tmp_path)["over_bound"].iloc[0]


def test_missing_corner_fails(tmp_path):
    write_reference(tmp_path, "tt", [("inv", 1, 1)])
    with pytest.raises(medians.MediansError, match="reference.ss.csv"):
        medians.cell_medians(tmp_path)


@pytest.mark.parametrize("text", [HEADER + "inv,A-Y,combinational,cell_rise,0 0,12x,10\n",
                                  HEADER.replace("kit_ps", "kit") + "inv,A-Y,c,cell_rise,0 0,1,1\n",
                                  HEADER, ""])
def test_garbled_reference_fails(tmp_path, text):
    three_corners(tmp_path, [("inv", 1, 1)])
    (tmp_path / "models" / "reference.tt.csv").write_text(text)
    with pytest.raises(medians.MediansError):
        medians.cell_medians(tmp_path)


# ---------------------------------------------------------------------------
# Leave-out rows
# ---------------------------------------------------------------------------

def test_leave_out_rows_are_read():
    entries = [("open:cells:sky130_fd_sc_hd__ebufn_2", "not built yet here"),
               ("enfringe:liberty:sky130_fd_sc_hd__buf_8/ss/present", "median 26.7%, past 25%")]
    assert flow.left_out(entries) == {("ss", "sky130_fd_sc_hd__buf_8"): "median 26.7%, past 25%"}


@pytest.mark.parametrize("key", ["enfringe:liberty:sky130_fd_sc_hd__nokit_1/ss/present",
                                 "enfringe:liberty:sky130_fd_sc_hd__buf_8/sf/present"])
def test_leave_out_of_an_unknown_cell_or_corner_fails(key):
    with pytest.raises(flow.CellFlowError):
        flow.left_out([(key, "median 30%, past 25%")])


def test_format_marks_the_misses():
    table = pd.DataFrame([{"corner": "ss", "cell": "buf", "points": 4, "median_pct": 26.7, "over_bound": True}])
    assert "over 25%" in medians.format_table(table)


# ---------------------------------------------------------------------------
# Leave-out rows against the run of every cell
# ---------------------------------------------------------------------------

def measured_table(median):
    return pd.DataFrame([{"corner": "ss", "cell": "buf", "points": 4, "median_pct": median,
                          "over_bound": median > 25},
                         {"corner": "ss", "cell": "all", "points": 8, "median_pct": 20.0, "over_bound": False}])


def test_leave_out_matching_its_measured_median():
    assert medians.check_leave_outs(measured_table(26.80), {("ss", "buf"): "its median error is 26.80%"}) == []


@pytest.mark.parametrize("median, leave_out, problem", [
    (25.01, {}, "not left out"),
    (25.00, {("ss", "buf"): "median 25.00%"}, "within 25%"),
    (26.80, {("ss", "buf"): "median 26.70%, past the 25% bound"}, "states"),
    (26.80, {("ss", "buf"): "left out before any measurement; the bound is 25%"}, "no median"),
    (26.80, {("ss", "buf"): "median 26.80%", ("tt", "buf"): "median 26.80%"}, "did not measure"),
])
def test_leave_out_rows_that_disagree_fail(median, leave_out, problem):
    problems = medians.check_leave_outs(measured_table(median), leave_out)
    assert problems and any(problem in text for text in problems)


def test_every_cell_config_reads_build_lib_all(tmp_path):
    config = tmp_path / "enfringe.toml"
    config.write_text('kind = "models"\nkit = "sky130hd"\n[library]\ncells = ["inv"]\n'
                      '[[corner]]\nname = "ss"\nlib = ["build/lib/ss/*.lib"]\nprocess = "ss"\n'
                      'vdd = 1.6\ntemp = 100\nres = "high"\ncap = "high"\n')
    text = medians.every_cell_config(config, tmp_path / "every.toml").read_text()
    assert 'lib = ["build/lib_all/ss/*.lib"]' in text and "build/lib/" not in text


@pytest.mark.parametrize("text", ["", 'kind = "models"\n', "kind = [\n"])
def test_unreadable_config_fails(tmp_path, text):
    config = tmp_path / "enfringe.toml"
    config.write_text(text)
    with pytest.raises(medians.MediansError):
        medians.every_cell_config(config, tmp_path / "every.toml")
