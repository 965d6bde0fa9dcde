# ---------------------------------------------------------------------------
# test_pending.py: the open-items list and the verdict rule
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from enfringe import pending

ROOT = Path(__file__).resolve().parents[1]


def test_committed_list_reads_and_holds_no_accuracy_row():
    entries = pending.check(ROOT / "signoff" / "pending")
    keys = [key for key, _ in entries]
    for part in ("neighbourhood_model", "sky130_fd_sc_hd__ebufn_2", "one_section",
                 "pf_as_ff", "second_neighbour", "ground_wrong_end", "klayout_pex"):
        assert any(part in key for key in keys), part


@pytest.mark.parametrize("key", ["enfringe:spec:fit_ground_unseen", "enfringe:spec:fit_coupling_unseen",
                                 "enfringe:arcs:sky130_fd_sc_hd__inv_1/tt", "enfringe:reference",
                                 "enfringe:spec:solver_pitch_error", "enfringe:spec:solver_box_error",
                                 "open:use_case_2:stage_delay_buf_8", "open:use_case_3:xtalk_glitch",
                                 "open:use_case_4:wireload_median"])
def test_accuracy_rows_are_refused(key, tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"open:use_case_1:corner_ss   not run yet here\n{key}   waiting for a later issue\n")
    with pytest.raises(pending.PendingError, match="accuracy rows"):
        pending.check(path)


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
