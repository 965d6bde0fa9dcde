# ---------------------------------------------------------------------------
# test_pending.py: the open-items list and the verdict rule
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from enfringe import pending

ROOT = Path(__file__).resolve().parents[1]


def test_committed_list_reads_and_holds_no_accuracy_row():
    entries = pending.check(ROOT / "signoff" / "pending")
    keys = [key for key, _ in entries]
    for part in ("sky130_fd_sc_hd__ebufn_2", "wire_load", "klayout_pex"):
        assert any(part in key for key in keys), part
    assert not any("crosstalk" in key or "use_case_3" in key for key in keys)
    assert not any("stage_timing" in key or "stage_lengths" in key for key in keys)


def test_every_written_driver_has_its_stage_row():
    config = tomllib.loads((ROOT / "signoff" / "enfringe.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    for cell in ("inv_1", "buf_8", "a21oi_2", "mux2_4", "nor3_1"):
        row = rows[f"stage_delay_{cell}"]
        assert row["max"] == 10 and row["figure"] == f"stage_{cell}.delay_worst_pct"
    assert rows["stage_delay_buf_8"]["corners"] == ["tt", "ff"]


def test_every_planted_fault_is_an_entry_with_its_patch():
    config = tomllib.loads((ROOT / "signoff" / "enfringe.toml").read_text())
    faults = {fault["name"]: fault for fault in config["fault"]}
    expected = {"one_section": "spec:ladder_replay", "ground_wrong_end": "spec:ladder_replay",
                "pf_as_ff": "spec:paper_ladder_replay", "second_neighbour_paper": "spec:paper_ladder_replay",
                "second_neighbour_solver": "spec:solver_ladder_replay", "pf_as_ff_glitch": "spec:xtalk_paper_glitch",
                "second_neighbour_glitch": "spec:xtalk_paper_glitch"}
    assert {name: fault["fails"] for name, fault in faults.items()} == expected
    for fault in faults.values():
        patch = ROOT / fault["patch"]
        assert patch.read_text().lower().startswith("deliberate test bug"), patch


# ---------------------------------------------------------------------------
# Accuracy rows
# ---------------------------------------------------------------------------

CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__a21oi_2",
         "sky130_fd_sc_hd__mux2_4", "sky130_fd_sc_hd__nor3_1", "sky130_fd_sc_hd__ebufn_2")

GATE_ROWS = (("fit_ground_unseen", "fit_coupling_unseen", "solver_ground_unseen", "solver_coupling_unseen",
              "xtalk_glitch", "xtalk_solver_glitch", "xtalk_paper_glitch", "wireload_median", "cells_between",
              "solver_pitch_error",
              "solver_box_error", "kit_median", "ladder_replay", "solver_ladder_replay", "paper_ladder_replay",
              "spef_warnings", "spef_total", "spef_wire")
             + tuple(f"stage_delay_{cell}" for cell in CELLS)
             + tuple(f"stage_delay_{cell.split('__')[1]}" for cell in CELLS))

NEAR_NAMES = ("stage_timing", "ladder_replays", "paper_ladder", "stage_delay", "stage_delay_nokit_cell", "fit_ground",
              "solver_ground_unseen_plot", "xtalk_glitches", "wireload_median_table")

KEY_FORMS = ("enfringe:spec:{}", "open:use_case_1:{}")


def write_list(folder, key):
    path = folder / "pending"
    path.write_text(f"open:use_case_1:corner_ss   not run yet here\n{key}   waiting for a later issue\n")
    return path


def test_gate_rows_are_the_listed_ones():
    assert sorted(pending.ACCURACY_ROWS) == sorted(GATE_ROWS)


@pytest.mark.parametrize("form", KEY_FORMS)
@pytest.mark.parametrize("name", GATE_ROWS)
def test_gate_row_is_refused(name, form, tmp_path):
    key = form.format(name)
    with pytest.raises(pending.PendingError, match=f"accuracy rows.*{key}"):
        pending.check(write_list(tmp_path, key))


@pytest.mark.parametrize("key", ["enfringe:arcs:sky130_fd_sc_hd__inv_1/tt", "enfringe:reference",
                                 "enfringe:reference:sky130_fd_sc_hd__buf_8"])
def test_accuracy_check_is_refused(key, tmp_path):
    with pytest.raises(pending.PendingError, match="accuracy rows"):
        pending.check(write_list(tmp_path, key))


@pytest.mark.parametrize("form", KEY_FORMS)
@pytest.mark.parametrize("name", NEAR_NAMES)
def test_near_name_is_an_ordinary_row(name, form, tmp_path):
    key = form.format(name)
    assert [k for k, _ in pending.check(write_list(tmp_path, key))] == ["open:use_case_1:corner_ss", key]


def test_ordinary_rows_pass(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\n\nenfringe:spec:caf_change_near   tool: the row cannot be run here\n")
    assert pending.check(path) == [("enfringe:spec:caf_change_near", "tool: the row cannot be run here")]


@pytest.mark.parametrize("text", ["open:use_case_1   two words\n", "nokey   a reason of words\n",
                                  "open:use_case_1\n"])
def test_garbled_rows_fail(text, tmp_path):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(pending.PendingError):
        pending.check(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.check(tmp_path / "pending")


def test_verdicts():
    tool_row = [("enfringe:spec:caf_change_near", "tool: signoff cannot read the figure")]
    own_row = [("enfringe:spec:caf_change_near", "the figure is not built yet")]
    assert pending.judge_verdict("x\nSIGNOFF PASS enfringe\n", []).startswith("SIGNOFF PASS")
    assert "tool:" in pending.judge_verdict("SIGNOFF OPEN enfringe", tool_row)
    for output, entries in (("SIGNOFF OPEN enfringe", own_row), ("SIGNOFF OPEN enfringe", []),
                            ("SIGNOFF FAIL enfringe", tool_row), ("", []), ("SIGNOFF PARTIAL x", [])):
        with pytest.raises(pending.PendingError):
            pending.judge_verdict(output, entries)


LEAVE_OUT = ("enfringe:liberty:sky130_fd_sc_hd__buf_8/ss/present",
             "median 26.7% against the kit's ss_100C_1v60 tables, past the 25% plain bound")
CORNER_OUT = ("enfringe:liberty:ff/present", "median 25.2% against the kit's tables")


@pytest.mark.parametrize("entries", [[LEAVE_OUT], [CORNER_OUT], [LEAVE_OUT, CORNER_OUT],
                                     [LEAVE_OUT, ("enfringe:spec:x", "tool: the figure is not printed")],
                                     [("enfringe:spec:x", "tool: the figure is not printed"), LEAVE_OUT]])
def test_open_through_leave_out_and_tool_rows(entries):
    assert "leave-out" in pending.judge_verdict("SIGNOFF OPEN enfringe", entries)


OTHER = ("enfringe:spec:yosys_unmapped", "the mapping bench is not run yet")


@pytest.mark.parametrize("name", ["enfringe*", "enf*", "*", "enfringe-dense", "enfringe-*", "[e]nfringe"])
def test_patterns_in_the_name_part_count_as_this_configuration(name):
    with pytest.raises(pending.PendingError, match="may not stand"):
        pending.judge_verdict("SIGNOFF OPEN enfringe", [LEAVE_OUT, (f"{name}:spec:yosys_equivalent", OTHER[1])])
    assert "leave-out" in pending.judge_verdict("SIGNOFF OPEN enfringe",
                                                [(f"{name}:liberty:sky130_fd_sc_hd__buf_8/ss/present", LEAVE_OUT[1])])


@pytest.mark.parametrize("name", ["open", "other", "enfringer", "x*"])
def test_other_names_are_not_this_configuration(name):
    assert not pending.names_this_config(f"{name}:spec:yosys_equivalent")


@pytest.mark.parametrize("entries", [[OTHER], [LEAVE_OUT, OTHER], [OTHER, LEAVE_OUT],
                                     [(LEAVE_OUT[0], "left out until it is measured again")],
                                     [("enfringe:liberty:sky130_fd_sc_hd__buf_8/ss", LEAVE_OUT[1])],
                                     [("enfringe:arcs:sky130_fd_sc_hd__buf_8/ss/present", LEAVE_OUT[1])]])
def test_open_through_any_other_row_fails(entries):
    with pytest.raises(pending.PendingError):
        pending.judge_verdict("SIGNOFF OPEN enfringe", entries)


@pytest.mark.parametrize("key", ["enfringe:spec:stage_delay_*", "enfringe:spec:wireload_median*",
                                 "enfringe:spec:solver_*_unseen", "enfringe:arc*:x", "enfringe:spec:xtalk_[gp]*", "enfringe:spec:*"])
def test_patterns_that_cover_a_gate_are_refused(key):
    assert pending.accuracy_rows([(key, "a pattern row here")]) == [key]


@pytest.mark.parametrize("key", ["enfringe:spec:stage_timing*", "open:cells:inv_*", "enfringe:liberty:*/ss/present"])
def test_patterns_that_cover_no_gate_pass(key):
    assert pending.accuracy_rows([(key, "a pattern row here")]) == []
