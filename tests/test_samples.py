# ---------------------------------------------------------------------------
# test_samples.py: CI samples, their digests and picks
# ---------------------------------------------------------------------------

import math

import pandas as pd
import pytest

from enfringe import samples
from enfringe.rc import solver
from enfringe.rc.structures import Family


# ---------------------------------------------------------------------------
# Digests
# ---------------------------------------------------------------------------

def test_digest_frames_each_part():
    assert samples.digest([("a", "bc")]) != samples.digest([("ab", "c")])
    assert samples.digest([("a", "b"), ("c", "d")]) != samples.digest([("a", "bc"), ("", "d")])
    assert samples.digest([("a", "b")]) == samples.digest([("a", b"b")])


def test_digest_input_must_exist():
    with pytest.raises(samples.SampleError, match="nokit.py is missing"):
        samples.source_parts(["enfringe/rc/nokit.py"])


def test_digest_follows_a_function_body():
    def first():
        return 1

    def second():
        return 2

    assert samples.digest(samples.source_parts(functions=[first])) != \
        samples.digest(samples.source_parts(functions=[second]))


def test_solver_digest_follows_the_kit(sky130):
    before = samples.solver_digest(sky130)
    layer = sky130.layers["met2"]
    sky130.layers["met2"] = type(layer)(**{**layer.__dict__, "thickness": layer.thickness * 1.001})
    try:
        assert samples.solver_digest(sky130) != before
        assert samples.accuracy_digest(sky130) != before
    finally:
        sky130.layers["met2"] = layer
    assert samples.solver_digest(sky130) == before


# ---------------------------------------------------------------------------
# Solver families
# ---------------------------------------------------------------------------

def summary(rows):
    return pd.DataFrame([{"family": name, "ground_unseen_worst_pct": ground, "coupling_unseen_worst_pct": coupling,
                          "written": written} for name, ground, coupling, written in rows])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_written_family_of_each_figure_in_both_orders(order):
    rows = [("met2_over_met1", 0.4, 1.0, True), ("met5_over_li1", 1.1, 0.5, True), ("met4_over_sub", 9.0, 9.0, False)]
    picked = samples.pick_solver_families(summary(rows[::order]), 5.0, {})
    assert sorted(picked) == ["met2_over_met1", "met5_over_li1"]
    assert "solver_ground_unseen (1.1%)" in picked["met5_over_li1"][0]
    assert "solver_coupling_unseen (1%)" in picked["met2_over_met1"][0]


@pytest.mark.parametrize("coupling, kept", [(2.5, False), (2.5001, True)])
def test_family_just_past_half_the_limit_is_kept(coupling, kept):
    rows = [("met2_over_met1", 0.4, 4.0, True), ("met3_over_met1", 0.3, coupling, True)]
    picked = samples.pick_solver_families(summary(rows), 5.0, {})
    assert ("met3_over_met1" in picked) is kept


def test_required_family_is_kept_with_its_reason():
    picked = samples.pick_solver_families(summary([("met2_over_met1", 0.4, 1.0, True)]), 5.0,
                                          {"li1_over_sub": "the replay bus"})
    assert picked["li1_over_sub"] == ["the replay bus"]


@pytest.mark.parametrize("rows, message", [
    ([("met2_over_met1", math.nan, 1.0, True)], "no ground_unseen_worst_pct"),
    ([("met2_over_met1", 9.0, 9.0, False)], "wrote no neighbourhood model"),
], ids=["nan", "none written"])
def test_solver_pick_refuses_a_run_without_figures(rows, message):
    with pytest.raises(samples.SampleError, match=message):
        samples.pick_solver_families(summary(rows), 5.0, {})


# ---------------------------------------------------------------------------
# Grid and box cases
# ---------------------------------------------------------------------------

def accuracy(rows):
    return pd.DataFrame([{"family": "li1_over_sub", "check": check, "bus": bus, "worst_pct": worst,
                          "c_ground_pct": ground} for check, bus, worst, ground in rows])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_of_each_check_in_both_orders(order):
    rows = [("pitch", "a", 0.10, 0.10), ("pitch", "b", 0.20, -0.05), ("box", "c", 0.01, 0.01),
            ("box", "d", 0.02, -0.02)]
    picked = samples.pick_accuracy_cases(accuracy(rows[::order]), 0.5)
    assert sorted(bus for _, _, bus in picked) == ["a", "b", "d"]
    assert any("solver_pitch_error" in reason for reason in picked[("li1_over_sub", "pitch", "b")])
    assert any("settling band" in reason for reason in picked[("li1_over_sub", "pitch", "a")])


@pytest.mark.parametrize("worst, kept", [(0.25, False), (0.2501, True)])
def test_case_just_past_half_the_limit_is_kept(worst, kept):
    rows = [("pitch", "a", 0.40, 0.40), ("pitch", "b", worst, 0.01), ("box", "c", 0.30, 0.30)]
    picked = samples.pick_accuracy_cases(accuracy(rows), 0.5)
    assert (("li1_over_sub", "pitch", "b") in picked) is kept


@pytest.mark.parametrize("rows, message", [
    ([("pitch", "a", 0.1, 0.1)], "no box case"),
    ([("pitch", "a", math.nan, 0.1), ("box", "b", 0.1, 0.1)], "a pitch case has no change"),
], ids=["no box", "nan"])
def test_accuracy_pick_refuses_a_run_without_figures(rows, message):
    with pytest.raises(samples.SampleError, match=message):
        samples.pick_accuracy_cases(accuracy(rows), 0.5)


def test_accuracy_sample_naming_no_case_fails(sky130):
    with pytest.raises(solver.SolverError, match="no longer checks: li1_over_sub pitch li1_over_sub_w0p17_s9_n5"):
        solver.accuracy([], sky130, "tt", workers=1, sample={("li1_over_sub", "pitch", "li1_over_sub_w0p17_s9_n5")})


def test_accuracy_sample_naming_no_family_fails(sky130):
    with pytest.raises(solver.SolverError, match="nokit_over_sub"):
        solver.accuracy([], sky130, "tt", workers=1, sample={("nokit_over_sub", "pitch", "bus")})


# ---------------------------------------------------------------------------
# Configuration and CI scope
# ---------------------------------------------------------------------------

CONFIG = """
[solver]
digest = "{solver}"
corners = ["tt"]
[[solver.family]]
name = "li1_over_sub"
ground_unseen_worst_pct = 0.5
coupling_unseen_worst_pct = 3.0

[accuracy]
digest = "{accuracy}"
[[accuracy.case]]
family = "li1_over_sub"
check = "pitch"
bus = "li1_over_sub_w0p17_s0p17_n5"
worst_pct = 0.4
c_ground_pct = 0.3

[stages]
digest = "z"
fractions = [0.125, 1.0]
[[stages.case]]
cell = "a21oi_2"
pin = "B1"
sense = "negative_unate"
corner = "ss"
family = "met2_over_met1"
line = "middle"
fraction = 0.25
edge = "rise"
error_pct = -5.76

[cells]
arcs = "{arcs}"
windows = "{windows}"
"""

ARCS = """corner,cell,pin,digest,index_1,index_2,added_1,added_2,capped_1,capped_2,worst_left,checked,between_added_1,between_added_2,between_checked,between_worst,between_at,cell_json
tt,sky130_fd_sc_hd__inv_1,A,abc,0.01 0.5,0.001 0.1,0,0,False,False,0.0,12,0,0,1,0.5,0.255 0.0505,sha
"""
WINDOWS = """corner,cell,pin,slew,load,state,first,first_step,second,second_step
tt,sky130_fd_sc_hd__inv_1,A,0.01,0.001,always,1e-10,1e-13,2e-10,2e-13
"""


def write_config(tmp_path, solver_digest="x", accuracy_digest="y", text=CONFIG):
    (tmp_path / "arcs.csv").write_text(ARCS)
    (tmp_path / "windows.csv").write_text(WINDOWS)
    path = tmp_path / "samples.toml"
    path.write_text(text.format(solver=solver_digest, accuracy=accuracy_digest, arcs=tmp_path / "arcs.csv",
                                windows=tmp_path / "windows.csv"))
    return path


def test_scope_takes_the_lists_whose_digests_match(tmp_path, sky130):
    path = write_config(tmp_path, samples.solver_digest(sky130), samples.accuracy_digest(sky130))
    scope = samples.ci_scope(sky130, path)
    assert [family.name for family in scope.solver_families] == ["li1_over_sub"]
    assert scope.solver_corners == ("tt",)
    assert scope.accuracy_cases == {("li1_over_sub", "pitch", "li1_over_sub_w0p17_s0p17_n5")}
    assert list(scope.cell_grids) == [("tt", "sky130_fd_sc_hd__inv_1", "A")]
    assert scope.stages.digest == "z"
    assert scope.stages.holds(("buf_8", "A", "positive_unate", "tt", "met3_over_sub", "edge", 1.0))
    assert scope.stages.holds(("a21oi_2", "B1", "negative_unate", "ss", "met2_over_met1", "middle", 0.25))
    assert not scope.stages.holds(("a21oi_2", "B1", "negative_unate", "ss", "met2_over_met1", "edge", 0.25))
    assert not scope.stages.holds(("a21oi_2", "B1", "negative_unate", "tt", "met2_over_met1", "middle", 0.25))
    assert scope.notes == []


def test_scope_runs_the_whole_work_where_a_digest_differs(tmp_path, sky130):
    scope = samples.ci_scope(sky130, write_config(tmp_path))
    assert scope.solver_families is None
    assert scope.solver_corners == ("tt", "ss", "ff")
    families = {family for family, _, _ in scope.accuracy_cases}
    assert len(families) == 25
    assert len(scope.notes) == 2


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('name = "li1_over_sub"', 'name = "nokit_over_sub"'), "nokit_over_sub"),
    (lambda text: text.replace('corners = ["tt"]', 'corners = ["ss"]'), "must hold tt"),
    (lambda text: text.replace("[cells]", "[cell]"), r"no \[cells\] section"),
    (lambda text: text.replace('check = "pitch"\n', ""), "needs family, check and bus"),
    (lambda text: text.replace("[solver]", "[solver"), "samples.toml"),
    (lambda text: text.replace('line = "middle"\n', ""), "needs cell, pin, sense"),
    (lambda text: text.replace("fractions = [0.125, 1.0]\n", ""), "needs digest and fractions"),
], ids=["unknown family", "no tt", "no cells", "no check", "garbled", "no line", "no fractions"])
def test_scope_refuses_a_bad_configuration(tmp_path, sky130, change, message):
    path = write_config(tmp_path, text=change(CONFIG))
    with pytest.raises(samples.SampleError, match=message):
        samples.ci_scope(sky130, path)


def test_missing_configuration_fails(tmp_path, sky130):
    with pytest.raises(samples.SampleError, match="configuration is missing"):
        samples.ci_scope(sky130, tmp_path / "samples.toml")


# ---------------------------------------------------------------------------
# CI's run against the configuration
# ---------------------------------------------------------------------------

def ci_build(tmp_path, coupling=3.0, worst=0.4, source="committed grid", families=("li1_over_sub",),
             stage_error=-5.76, stage_digest="z"):
    build = tmp_path / "build"
    (build / "model" / "tt").mkdir(parents=True)
    (build / "solver" / "tt").mkdir(parents=True)
    pd.DataFrame([{"family": name, "ground_unseen_worst_pct": 0.5, "coupling_unseen_worst_pct": coupling}
                  for name in families]).to_csv(build / "model" / "tt" / "solver_summary.csv", index=False)
    pd.DataFrame([{"family": "li1_over_sub", "check": "pitch", "bus": "li1_over_sub_w0p17_s0p17_n5",
                   "worst_pct": worst, "c_ground_pct": 0.3}]).to_csv(build / "solver" / "tt" / "accuracy.csv",
                                                                      index=False)
    (build / "stage").mkdir()
    pd.DataFrame([{"cell": "a21oi_2", "pin": "B1", "sense": "negative_unate", "corner": "ss",
                   "family": "met2_over_met1", "line": "middle", "fraction": 0.25, "edge": edge,
                   "error_pct": stage_error if edge == "rise" else 1.0} for edge in ("rise", "fall")]).to_csv(
        build / "stage" / "stages.csv", index=False)
    pd.DataFrame([{"item": "stages", "digest": stage_digest, "scope": "ci"}]).to_csv(build / "sample_digests.csv",
                                                                                  index=False)
    for corner in ("tt", "ss", "ff"):
        (build / "cells" / corner).mkdir(parents=True)
        rows = [{"corner": "tt", "cell": "sky130_fd_sc_hd__inv_1", "pin": "A", "source": source,
                 "between_worst": 0.5}] if corner == "tt" else []
        pd.DataFrame(rows, columns=["corner", "cell", "pin", "source", "between_worst"]).to_csv(
            build / "cells" / corner / "grid.csv", index=False)
    return build


def test_run_holding_every_case_with_its_figures_passes(tmp_path, sky130):
    path = write_config(tmp_path, samples.solver_digest(sky130), samples.accuracy_digest(sky130))
    problems, said = samples.check_run(sky130, ci_build(tmp_path), path)
    assert problems == []
    assert said[0] == "solver family: 1 listed, each with the full run's figures"


@pytest.mark.parametrize("build_options, message", [
    ({"coupling": 3.0000001}, None),
    ({"coupling": 3.001}, "coupling_unseen_worst_pct 3.001, the full run's 3"),
    ({"worst": 0.41}, "worst_pct 0.41, the full run's 0.4"),
    ({"families": ("met2_over_met1",)}, "li1_over_sub was not solved"),
    ({"stage_error": -5.7}, "error_pct -5.7, the full run's -5.76"),
], ids=["same to six digits", "coupling", "grid change", "family missing", "stage error"])
def test_run_differing_from_the_full_run_is_a_problem(tmp_path, sky130, build_options, message):
    path = write_config(tmp_path, samples.solver_digest(sky130), samples.accuracy_digest(sky130))
    problems, _ = samples.check_run(sky130, ci_build(tmp_path, **build_options), path)
    assert (problems == []) is (message is None)
    if message:
        assert message in problems[0]


def test_changed_inputs_are_held_but_not_compared(tmp_path, sky130):
    build = ci_build(tmp_path, coupling=4.0, worst=0.1, source="refined", stage_error=-4.0, stage_digest="other")
    problems, said = samples.check_run(sky130, build, write_config(tmp_path))
    assert problems == []
    assert all("not compared" in line for line in said[:3])
    assert "0 of 1 arcs on their committed grids, 1 refined whole" in said[3]


def test_listed_stage_that_was_not_timed_is_a_problem(tmp_path, sky130):
    build = ci_build(tmp_path)
    frame = pd.read_csv(build / "stage" / "stages.csv")
    frame[frame["edge"] == "fall"].to_csv(build / "stage" / "stages.csv", index=False)
    problems, _ = samples.check_run(sky130, build, write_config(tmp_path))
    assert problems == ["stage a21oi_2 B1 negative_unate ss met2_over_met1 middle 0.25 rise was not timed"]


def test_run_without_its_tables_fails(tmp_path, sky130):
    build = ci_build(tmp_path)
    (build / "solver" / "tt" / "accuracy.csv").unlink()
    with pytest.raises(samples.SampleError, match="accuracy.csv is missing"):
        samples.check_run(sky130, build, write_config(tmp_path))


def test_family_list_with_unsolved_family_of_the_kit(tmp_path, sky130):
    assert Family.parse("li1_over_sub") in samples.ci_scope(
        sky130, write_config(tmp_path, samples.solver_digest(sky130))).solver_families


# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------

def stage_rows(rows):
    return pd.DataFrame([{"cell": cell, "pin": "A", "sense": "positive_unate", "corner": corner,
                          "family": "met2_over_met1", "line": "middle", "fraction": fraction, "edge": "rise",
                          "error_pct": error} for cell, corner, fraction, error in rows])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_stage_of_each_driver_and_corner_in_both_orders(order):
    rows = [("buf_8", "tt", 1.0, -3.0), ("buf_8", "tt", 0.5, 4.0), ("buf_8", "ff", 1.0, 1.0), ("inv_1", "tt", 1.0, 0.5)]
    picked = samples.pick_stage_cases(stage_rows(rows[::order]), 10.0)
    assert sorted((key[0], key[3], key[6]) for key in picked) == [("buf_8", "ff", 1.0), ("buf_8", "tt", 0.5),
                                                                   ("inv_1", "tt", 1.0)]


@pytest.mark.parametrize("error, kept", [(-5.0, False), (-5.0001, True)])
def test_stage_just_past_half_the_bound_is_kept(error, kept):
    rows = [("buf_8", "tt", 1.0, -8.0), ("buf_8", "tt", 0.25, error)]
    picked = samples.pick_stage_cases(stage_rows(rows), 10.0)
    assert (("buf_8", "A", "positive_unate", "tt", "met2_over_met1", "middle", 0.25, "rise") in picked) is kept


def test_stage_pick_refuses_a_missing_error():
    with pytest.raises(samples.SampleError, match="has no error"):
        samples.pick_stage_cases(stage_rows([("buf_8", "tt", 1.0, math.nan)]), 10.0)


def stage_build(tmp_path):
    build = tmp_path / "build"
    for corner in ("tt", "ss", "ff"):
        for folder, name in (("lib", "a.lib"), ("cells", "inv_1.json"), ("cells", "models.spice"),
                             ("model", "layer_rc_params.csv")):
            (build / folder / corner).mkdir(parents=True, exist_ok=True)
            (build / folder / corner / name).write_text(f"{corner} {name}\n")
    return build


def test_stage_digest_follows_the_built_liberty(tmp_path, sky130):
    build = stage_build(tmp_path)
    before = samples.stage_digest(sky130, build)
    (build / "lib" / "ss" / "a.lib").write_text("ss a.lib, rewritten\n")
    assert samples.stage_digest(sky130, build) != before


def test_stage_digest_needs_every_built_file(tmp_path, sky130):
    build = stage_build(tmp_path)
    (build / "model" / "ff" / "layer_rc_params.csv").unlink()
    with pytest.raises(samples.SampleError, match="layer_rc_params.csv is missing"):
        samples.stage_digest(sky130, build)


def test_recorded_digests_keep_the_other_items(tmp_path):
    samples.record_digest(tmp_path, "solver", "a", "all")
    samples.record_digest(tmp_path, "stages", "b", "ci")
    samples.record_digest(tmp_path, "solver", "c", "all")
    frame = pd.read_csv(tmp_path / samples.DIGESTS, dtype=str)
    assert dict(zip(frame["item"], frame["digest"])) == {"stages": "b", "solver": "c"}


@pytest.mark.parametrize("scope, digest, message", [
    ("ci", None, "with CI's samples, not a full one"),
    ("all", "0" * 16, "its solver inputs differ from the present ones"),
], ids=["ci build", "stale build"])
def test_configuration_needs_a_full_build_of_the_present_inputs(tmp_path, sky130, scope, digest, message):
    build = stage_build(tmp_path)
    for item, value in (("solver", digest or samples.solver_digest(sky130)),
                        ("accuracy", samples.accuracy_digest(sky130)),
                        ("stages", samples.stage_digest(sky130, build))):
        samples.record_digest(build, item, value, scope)
    with pytest.raises(samples.SampleError, match=message):
        samples.write_config(sky130, build, tmp_path / "out")


def test_configuration_needs_a_build(tmp_path, sky130):
    with pytest.raises(samples.SampleError, match="sample_digests.csv is missing"):
        samples.write_config(sky130, tmp_path, tmp_path / "out")
