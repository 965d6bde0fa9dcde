# ---------------------------------------------------------------------------
# test_flow.py: the fit bench figures from a built folder
# ---------------------------------------------------------------------------

import pandas as pd
import pytest

import synthetic
from enfringe import kit as kit_module
from enfringe.rc import extract, fit, flow, structures
from enfringe.rc.structures import Family

NEAR, FAR = Family("met2", "met1"), Family("met2", "sub")


@pytest.fixture(scope="module")
def kit():
    return kit_module.load()


def build_folder(path, kit, written, fitted, corner="tt"):
    models = {family: synthetic.known_model(family.name, corner) for family in fitted}
    rows = []
    for family, model in models.items():
        rows.append(synthetic.line_table(model, structures.heldout_set(family, kit), corner).frame)
    extract.LineTable(pd.concat(rows)).write(path / "extract" / corner / "lines.csv")
    fit.write_parameters([models[f] for f in written], path / "model" / corner / "layer_rc_params.csv")
    fit.write_parameters(list(models.values()), path / "model" / corner / "all_params.csv")
    return models


def test_figures_of_exact_models_are_zero(tmp_path, kit):
    build_folder(tmp_path, kit, [NEAR, FAR], [NEAR, FAR])
    ground, coupling, written = flow.unseen_figures(kit, tmp_path, "", ("tt",))
    # the table is written to 6 significant digits
    assert ground[0] < 0.01 and coupling[0] < 0.01
    assert written == ["met2_over_met1/tt", "met2_over_sub/tt"]


def test_family_left_out_must_be_listed(tmp_path, kit):
    build_folder(tmp_path, kit, [NEAR], [NEAR, FAR])
    with pytest.raises(flow.FlowError, match="met2_over_sub/tt"):
        flow.unseen_figures(kit, tmp_path, "open:use_case_1:corner_ss   not run yet at all\n", ("tt",))

    # the exact key, naming the corner, with a measured error in the reason
    for wrong in ("open:use_case_1:left_out:met2_over_sub/ss   c_ground worst 6.1%, left out",
                  "open:use_case_1:left_out:met2_over_sub/ttx   c_ground worst 6.1%, left out",
                  "open:use_case_1:left_out:met2_over_sub/tt   left out for now"):
        with pytest.raises(flow.FlowError, match="met2_over_sub/tt"):
            flow.unseen_figures(kit, tmp_path, wrong + "\n", ("tt",))
    ground, _, written = flow.unseen_figures(
        kit, tmp_path, "open:use_case_1:left_out:met2_over_sub/tt   held-out c_ground worst 6.1%, left out\n",
        ("tt",))
    assert written == ["met2_over_met1/tt"]


def test_worst_is_taken_over_written_families(tmp_path, kit):
    models = build_folder(tmp_path, kit, [NEAR, FAR], [NEAR, FAR])
    models[FAR].area_slope *= 1.2
    fit.write_parameters(list(models.values()), tmp_path / "model" / "tt" / "layer_rc_params.csv")
    ground, coupling, _ = flow.unseen_figures(kit, tmp_path, "", ("tt",))
    assert ground[0] > 5.0 and coupling[0] < 0.01
    assert ground[1].startswith("met2_over_sub_") and ground[1].endswith("c_ground at tt")


def test_missing_build_fails(tmp_path, kit):
    with pytest.raises(extract.ExtractionError, match="missing"):
        flow.unseen_figures(kit, tmp_path, "", ("tt",))


def test_unknown_corner_fails(tmp_path, kit):
    build_folder(tmp_path, kit, [NEAR], [NEAR])
    with pytest.raises(kit_module.KitError, match="no corner 'nocorner'.*tt, ss, ff"):
        flow.unseen_figures(kit, tmp_path, "", ("nocorner",))


@pytest.mark.parametrize("worse", ["tt", "ss"])
def test_worst_is_taken_over_corners(tmp_path, kit, worse):
    for corner in ("tt", "ss"):
        models = build_folder(tmp_path, kit, [NEAR], [NEAR], corner)
        models[NEAR].area_slope *= 1.10 if corner == worse else 1.02
        fit.write_parameters(list(models.values()), tmp_path / "model" / corner / "layer_rc_params.csv")
    ground, _, written = flow.unseen_figures(kit, tmp_path, "", ("tt", "ss"))
    assert ground[1].endswith(f"c_ground at {worse}")
    assert written == ["met2_over_met1/tt", "met2_over_met1/ss"]


def write_corner_models(folder, values):
    """values: corner -> area_slope of a met2_over_met1 model; coupling grows with it too."""
    for corner, slope in values.items():
        model = synthetic.known_model(NEAR.name, corner)
        model.area_slope = slope
        model.couple = {1: (0.05 * slope / 0.134, 0.3, 0.02)}
        fit.write_parameters([model], folder / "model" / corner / "all_params.csv")


@pytest.mark.parametrize("values, ordered", [
    ({"ff": 0.12, "tt": 0.134, "ss": 0.15}, True),
    ({"ff": 0.134, "tt": 0.134, "ss": 0.134}, True),
    ({"ff": 0.12, "tt": 0.15, "ss": 0.1499}, False),     # tt just past ss
    ({"ff": 0.1341, "tt": 0.134, "ss": 0.15}, False),    # ff just past tt
])
def test_corner_order(tmp_path, kit, values, ordered):
    write_corner_models(tmp_path, values)
    frame = flow.corner_order(kit, tmp_path, [NEAR])
    assert list(frame["ordered"]) == [ordered, ordered]


def test_corner_order_needs_every_corner(tmp_path, kit):
    write_corner_models(tmp_path, {"tt": 0.134, "ss": 0.15})
    with pytest.raises(fit.FitError, match="missing"):
        flow.corner_order(kit, tmp_path, [NEAR])


SCOPE = [structures.Family.parse(name) for name in ("li1_over_sub", "met2_over_met1", "met2_over_sub",
                                                    "met4_over_met3", "met5_over_li1", "met1_between_li1_met2",
                                                    "met2_between_met1_met3", "met3_between_met2_met4",
                                                    "met4_between_met3_met5")]


@pytest.mark.parametrize("scope", [None, SCOPE])
def test_report_says_when_the_solver_took_the_ci_list(tmp_path, scope):
    out = tmp_path / "model" / "tt"
    out.mkdir(parents=True)
    pd.DataFrame([{"family": "met2_over_met1", "ground_unseen_worst_pct": 0.4, "coupling_unseen_worst_pct": 1.0,
                   "coupling_worst": "c_couple_1", "written": True}]).to_csv(out / "solver_summary.csv", index=False)
    pd.DataFrame([{"family": "met2_over_met1", "position": "middle", "ground_worst_pct": 6.5,
                   "coupling_worst_pct": 20.0}]).to_csv(out / "nearest_by_position.csv", index=False)
    (tmp_path / "report_tt.md").write_text("# Use case 1, corner tt\n")
    flow.append_solver_report(tmp_path, "tt", out, pd.DataFrame({"agree": [True]}), scope)
    text = (tmp_path / "report_tt.md").read_text()
    assert ("9 of the 25 families" in text) is (scope is not None)


def test_solver_stage_leaves_its_files(tmp_path, kit):
    buses = [structures.Structure(NEAR, 0.14, 0.14, 3, length) for length in (100.0, 200.0)]
    run_dir = tmp_path / "run" / "solver" / "tt"
    run_dir.mkdir(parents=True)
    (run_dir / "stale.spice").write_text("")
    solved = {}
    per_length = flow.run_solver(kit, tmp_path, "tt", buses, workers=1, solved=solved)

    assert sorted(path.name for path in run_dir.iterdir()) == sorted(f"{bus.name}.spice" for bus in buses)
    out = tmp_path / "solver" / "tt"
    assert sorted(path.name for path in out.iterdir()) == ["lines.csv", "per_length.csv", "times.csv"]
    assert list(pd.read_csv(out / "times.csv")["bus"]) == [buses[0].bus]
    assert len(pd.read_csv(out / "lines.csv")) == 6
    written = pd.read_csv(out / "per_length.csv")
    assert list(written["line"]) == [0, 1, 2] and list(per_length["line"]) == [0, 1, 2]
    assert written["c_ground"].tolist() == pytest.approx(per_length["c_ground"].tolist(), rel=1e-7)
    assert len(solved) == 1


def plot_frame(kit, family, count=max(structures.FIT_COUNTS)):
    """Per-length rows of one bus per plotted spacing, couplings within a decade of c_couple_1."""
    layer = kit.layer(family.layer)
    rows = []
    for multiple in flow.PLOT_SPACINGS:
        spacing = round(multiple * layer.min_spacing, 4)
        bus = structures.Structure(family, layer.min_width, spacing, count, 0).bus
        for line in range(count):
            row = {"bus": bus, "corner": "tt", "line": line, "c_ground": 0.05 + 0.01 * spacing}
            for k in range(1, count):
                row[f"c_couple_{k}"] = 0.04 / spacing * 0.8 ** (k - 1) if line + k < count else float("nan")
            rows.append(row)
    return pd.DataFrame(rows)


@pytest.mark.parametrize("corner", ["ss", flow.REFERENCE_CORNER])
def test_plots_land_in_the_corner_folder(tmp_path, kit, corner):
    # li1 is outside the met2 families, so one width is plotted
    family = Family("li1", "sub")
    frame = plot_frame(kit, family)
    extractors = {"magic": frame}
    heldout = pd.DataFrame({"quantity": ["c_ground", "c_ground", "c_couple_1", "c_couple_2"],
                            "error":    [0.01, -0.02, 0.03, -0.06]})
    paths = flow.write_plots(kit, tmp_path, corner, [family], extractors, {}, heldout)

    names = {"heldout_errors.png"}
    if corner == flow.REFERENCE_CORNER:
        names |= {f"li1_over_sub_w0.17_{plot}.png" for plot in ("position", "bus_width", "couple_k")}
    assert {path.name for path in paths} == names
    for path in paths:
        assert path.parent == tmp_path / "plots" / corner and path.is_file()


def test_plots_of_one_family_ignore_the_others(tmp_path, kit):
    family, other = Family("li1", "sub"), Family("met1", "sub")
    heldout = pd.DataFrame({"quantity": ["c_ground", "c_couple_1"], "error": [0.01, -0.02]})
    alone = flow.write_plots(kit, tmp_path / "alone", "tt", [family], {"magic": plot_frame(kit, family)}, {},
                             heldout)
    mixed = pd.concat([plot_frame(kit, other), plot_frame(kit, family), plot_frame(kit, other, 7)])
    beside = flow.write_plots(kit, tmp_path / "beside", "tt", [family], {"magic": mixed}, {}, heldout)
    assert [path.name for path in alone] == [path.name for path in beside]
    for first, second in zip(alone, beside):
        assert first.read_bytes() == second.read_bytes(), first.name


def test_plot_of_a_family_not_in_the_table_fails(tmp_path, kit):
    heldout = pd.DataFrame({"quantity": ["c_ground", "c_couple_1"], "error": [0.01, -0.02]})
    frame = plot_frame(kit, Family("met1", "sub"))
    with pytest.raises(ValueError, match="magic: no bus li1_over_sub"):
        flow.write_plots(kit, tmp_path, "tt", [Family("li1", "sub")], {"magic": frame}, {}, heldout)
