# ---------------------------------------------------------------------------
# test_doctables.py: heights and error bands of the results tables
# ---------------------------------------------------------------------------

import json

import pandas as pd
import pytest

from enfringe import doctables
from enfringe.rc.structures import Family


def test_heights_by_hand(sky130):
    # met2 bottom 2.0061 um; met1 bottom 1.3761 + 0.36 thick; met3 bottom 2.7861 um
    assert doctables.heights(sky130, Family("met2", "met1")) == "0.270"
    assert doctables.heights(sky130, Family("met2", "sub")) == "2.006"
    assert doctables.heights(sky130, Family("met2", "met1", "met3")) == "0.270 / 0.420"


def write_errors(folder, values):
    for corner in doctables.CORNERS:
        path = folder / "model" / corner / "heldout_errors.csv"
        path.parent.mkdir(parents=True, exist_ok=True)
        pd.DataFrame({"error": values}).to_csv(path, index=False)


def test_error_bands_hold_their_lower_edge(tmp_path):
    # 0.05 is exactly the 5% limit, so it belongs to the band past it; 0.0499 does not
    write_errors(tmp_path, [0.0499, 0.05, -0.05, 0.0])
    text = doctables.histogram_table(tmp_path)
    cells = [line.strip().removeprefix("* ").removeprefix("- ") for line in text.splitlines()
             if line.strip().startswith(("* - ", "- "))]
    rows = [cells[i:i + 4] for i in range(0, len(cells), 4)]
    bands = {row[0]: row[1] for row in rows[1:]}
    assert bands["1 to 5"] == "1" and bands["5 and above"] == "2" and bands["0 to 0.001"] == "1"
    assert bands["all"] == "4"


def test_garbled_or_missing_errors_fail(tmp_path):
    with pytest.raises(doctables.TableError, match="missing"):
        doctables.histogram_table(tmp_path)
    write_errors(tmp_path, ["x", 0.01])
    with pytest.raises((doctables.TableError, TypeError)):
        doctables.histogram_table(tmp_path)


def test_paper_table_needs_every_figure(tmp_path):
    path = tmp_path / "signoff" / "enfringe" / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    rows = [(f"{prefix}{figure}_{plane}", corner, 1.5)
            for prefix in ("", "solver_", "model_") for figure in ("caf_change", "delay_change", "bus_delay_change")
            for plane in ("near", "far") for corner in doctables.CORNERS]
    pd.DataFrame(rows, columns=["row", "where", "value"]).to_csv(path, index=False)
    assert "+1.50" in doctables.paper_table(tmp_path)
    pd.DataFrame(rows[1:], columns=["row", "where", "value"]).to_csv(path, index=False)
    with pytest.raises(doctables.TableError, match="caf_change_near"):
        doctables.paper_table(tmp_path)


def test_order_table_keeps_one_row_per_layer(tmp_path):
    path = tmp_path / "model" / "corner_order.csv"
    path.parent.mkdir(parents=True)
    frame = pd.DataFrame([("met2_over_sub", "c_couple_1", 0.13, 0.11, 0.14, False),
                          ("met2_over_met1", "c_couple_1", 0.13, 0.11, 0.14, False),
                          ("met2_over_met1", "c_ground", 0.01, 0.02, 0.03, True)],
                         columns=["family", "quantity", "ff", "tt", "ss", "ordered"])
    frame.to_csv(path, index=False)
    text = doctables.order_table(path.parent.parent)
    assert text.count("every family") == 1 and "c_ground" not in text


def test_three_way_table_needs_every_column(tmp_path):
    path = tmp_path / "model" / "tt" / "three_way.csv"
    path.parent.mkdir(parents=True)
    columns = ["spacing_um"] + [f"{source}_{quantity}" for quantity in ("c_ground", "c_couple_1")
                                for source in ("magic", "solver_n3", "solver_n15", "openrcx")]
    pd.DataFrame([[0.14] + [float(i) for i in range(1, 9)]], columns=columns).to_csv(path, index=False)
    text = doctables.three_way_table(tmp_path)
    assert "c_ground solver N = 15" in text and "8.00" in text
    pd.DataFrame([[0.14] + [float(i) for i in range(1, 8)]], columns=columns[:-1]).to_csv(path, index=False)
    with pytest.raises(doctables.TableError, match="openrcx_c_couple_1"):
        doctables.three_way_table(tmp_path)


def test_agreement_table_lists_only_differences(tmp_path):
    path = tmp_path / "model" / "tt" / "settling_agreement.csv"
    path.parent.mkdir(parents=True)
    pd.DataFrame([{"family": "met2_over_met1", "width": 0.14, "spacing": 0.14, "direct": "more than 7",
                   "model": "more than 15", "model_unbounded": 54, "agree": True},
                  {"family": "met2_over_met1", "width": 0.14, "spacing": 2.24, "direct": "7", "model": "8",
                   "model_unbounded": 8, "agree": False}]).to_csv(path, index=False)
    text = doctables.agreement_table(tmp_path)
    assert "W 0.14 S 2.24: 7 / 8 (8)" in text and "S 0.14:" not in text


def table_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line.removeprefix("   * - ")])
        elif line.startswith("     - "):
            rows[-1].append(line.removeprefix("     - "))
    return rows[1:]


def test_couple_ratio_table_sums_every_coupling_past_the_first(tmp_path):
    path = tmp_path / "model" / "tt" / "couple_ratio.csv"
    path.parent.mkdir(parents=True)
    shares = {"met2_over_met1, S = 0.14 um": (20.0, 4.0, 1.0, 0.3),
              "met2_over_sub, S = 0.28 um":  (10.0, 2.5, 0.5, 0.1)}
    frame = pd.DataFrame([{"k": k, "c_couple_k": share / 1000, "ratio": share / values[0], "share_pct": share,
                           "case": case}
                          for case, values in shares.items() for k, share in enumerate(values, start=1)])
    frame.to_csv(path, index=False)
    rows = table_rows(doctables.couple_ratio_table(tmp_path))

    # k = 2 holds the largest far share, so leaving it out moves the sum
    assert rows == [["met2_over_met1", "0.14", "20.00", "5.00", "5.3"],     # 4.0 + 1.0 + 0.3
                    ["met2_over_sub", "0.28", "25.00", "5.00", "3.1"]]      # 2.5 + 0.5 + 0.1


def test_missing_model_files_fail(tmp_path):
    for function in (doctables.solver_heldout_table, doctables.nearest_table, doctables.far_couplings_table,
                     doctables.couple_ratio_table):
        with pytest.raises(doctables.TableError, match="missing"):
            function(None, tmp_path) if function is doctables.solver_heldout_table else function(tmp_path)


# ---------------------------------------------------------------------------
# Cells table
# ---------------------------------------------------------------------------

def write_cells_build(folder, checks):
    report = folder / "signoff" / "enfringe"
    (report / "models").mkdir(parents=True)
    (report / "report.json").write_text(json.dumps({"checks": checks}))
    for corner in doctables.CORNERS:
        (report / "models" / f"reference.{corner}.csv").write_text(
            "cell,arc,timing_type,table,index,own_ps,kit_ps\nsky130_fd_sc_hd__inv_1,A-Y,c,cell_rise,0 0,110,100\n")
        grid = folder / "cells" / corner / "grid.csv"
        grid.parent.mkdir(parents=True)
        grid.write_text("corner,cell,pin,index_1,index_2,added_1,added_2,capped_1,capped_2,worst_left,checked,"
                        "between_added_1,between_added_2,between_checked,between_worst,between_at,"
                        f"runs,points,seconds\n{corner},sky130_fd_sc_hd__inv_1,A,12,11,4,4,False,True,1.6,84,"
                        "1,0,110,0.91,0.5 0.01,5,214,4.1\n")


def test_cells_table_counts_arcs_items(tmp_path):
    items = [{"name": "sky130_fd_sc_hd__inv_1/tt/delay/A-Y/rise", "status": "pass"},
             {"name": "sky130_fd_sc_hd__inv_1/tt/slew/A-Y/rise", "status": "fail"}]
    write_cells_build(tmp_path, {"arcs": {"items": items}})
    text = doctables.cells_table(tmp_path)
    assert "1 of 2" in text and "A 12 x 11 (cap) (+1, +0)" in text and "10.0" in text and "0.91" in text


def test_cells_table_without_arcs_check_fails(tmp_path):
    write_cells_build(tmp_path, {"liberty": {"items": []}})
    with pytest.raises(doctables.TableError, match="no arcs check"):
        doctables.cells_table(tmp_path)


# ---------------------------------------------------------------------------
# Stage table
# ---------------------------------------------------------------------------

def stage_rows(sense, edges=("rise", "fall")):
    names = ("sta_arrival_ns", "replay_arrival_ns", "error_pct", "dcalc_pct", "network_pct", "held_gap_pct",
             "sta_driver_slew_ns", "replay_driver_slew_ns", "sta_receiver_slew_ns", "replay_receiver_slew_ns")
    return [dict({"cell": "mux2_4", "pin": "S", "sense": sense, "corner": "tt", "family": "met3_over_sub",
                  "line": "middle", "length_um": 100.0, "edge": edge}, **{name: 1.0 for name in names})
            for edge in edges]


def write_stages(folder, rows):
    (folder / "stage").mkdir()
    pd.DataFrame(rows).to_csv(folder / "stage" / "stages.csv", index=False)


def test_stage_table_keeps_both_senses_of_a_pin(tmp_path):
    write_stages(tmp_path, stage_rows("positive_unate") + stage_rows("negative_unate"))
    text = doctables.stage_table(tmp_path)
    assert "mux2_4 S pos" in text and "mux2_4 S neg" in text


def test_stage_table_without_an_edge_fails(tmp_path):
    write_stages(tmp_path, stage_rows("positive_unate", ("rise",)))
    with pytest.raises(doctables.TableError, match="not one rise and one fall"):
        doctables.stage_table(tmp_path)


def test_cell_cost_is_seconds_a_point(tmp_path):
    for corner in doctables.CORNERS:
        folder = tmp_path / "cells" / corner
        folder.mkdir(parents=True)
        pd.DataFrame([{"cell": "sky130_fd_sc_hd__buf_8", "pin": "A", "index_1": 11, "index_2": 12, "points": 400,
                       "runs": 9, "seconds": 80.0, "source": "committed grid"}]).to_csv(folder / "grid.csv",
                                                                                        index=False)
    text = doctables.cell_cost_table(tmp_path)
    assert "buf_8 A" in text and " 0.200 " in text and "11 x 12" in text


def test_ci_profile_sums_the_steps(tmp_path):
    pd.DataFrame([{"step": "make test", "wall_s": 100, "busy_pct": 97, "cores": "0,1"},
                  {"step": "make run, rc", "wall_s": 50, "busy_pct": 88, "cores": "0,1"}]).to_csv(
        tmp_path / "ci_profile.csv", index=False)
    text = doctables.ci_profile_table(tmp_path)
    assert "cores 0,1" in text and "* - all\n     - 150" in text


def test_ci_profile_missing_fails(tmp_path):
    with pytest.raises(doctables.TableError, match="ci_profile.csv: missing"):
        doctables.ci_profile_table(tmp_path)
