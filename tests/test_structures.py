# ---------------------------------------------------------------------------
# test_structures.py: names, sets and the held-out wall
# ---------------------------------------------------------------------------

import pandas as pd
import pytest

import synthetic
from enfringe import kit as kit_module
from enfringe.rc import extract, fit, flow, structures
from enfringe.rc.structures import Family, Structure


@pytest.fixture(scope="module")
def kit():
    return kit_module.load()


def test_name_states_every_parameter():
    structure = Structure(Family("met2", "met1", "met3"), 0.28, 0.35, 6, 1000)
    assert structure.name == "met2_between_met1_met3_w0p28_s0p35_n6_l1000"
    assert Structure.parse(structure.name) == structure
    assert Structure.parse("met2_over_sub_w0p14_s7p9_n3_l100").family.planes == ()
    with pytest.raises(ValueError):
        Structure.parse("met2_over_met1_w0p14_n3_l100")


def test_sets_are_disjoint_and_below_the_halo(kit):
    for family in structures.met2_families():
        fit_set = structures.fit_set(family, kit)
        heldout = structures.heldout_set(family, kit)
        assert len(fit_set) == 8 * 7 * 2 * 2
        assert not {s.bus for s in fit_set} & {s.bus for s in heldout}
        assert max(s.spacing for s in fit_set) < kit.sidehalo
        assert {s.spacing for s in heldout} >= {7.9, 8.0}


def test_no_heldout_name_reaches_the_fit(kit, monkeypatch):
    family = Family("met2", "met1")
    model = synthetic.known_model(family.name)
    heldout = structures.heldout_set(family, kit)
    heldout_buses = {s.bus for s in heldout}

    # held-out buses also get 200 um rows here, so only the filter keeps them out
    extra = {Structure(family, s.width, s.spacing, s.count, 200) for s in heldout}
    table = synthetic.line_table(model, structures.fit_set(family, kit) + heldout + sorted(extra))
    per_length = extract.per_length(table)
    assert heldout_buses & set(per_length["bus"])

    seen = []
    real_fit = fit.fit_family

    def spy(rows, *args, **kwargs):
        seen.extend(rows["bus"].unique())
        return real_fit(rows, *args, **kwargs)

    monkeypatch.setattr(fit, "fit_family", spy)
    flow.fit_families(kit, table, per_length, "tt", [family])
    assert seen and not set(seen) & heldout_buses


def test_each_family_is_fitted_alone(kit, monkeypatch):
    families = [Family("met2", "met1"), Family("met2", "sub")]
    every = []
    for family in families:
        model = synthetic.known_model(family.name)
        every.append(synthetic.line_table(model, structures.fit_set(family, kit) +
                                          structures.heldout_set(family, kit)).frame)
    table = extract.LineTable(pd.concat(every, ignore_index=True))
    per_length = extract.per_length(table)

    calls = []
    real_fit = fit.fit_family

    def spy(rows, name, *args, **kwargs):
        calls.append((name, {Structure.parse(bus + "_l0").family.name for bus in rows["bus"]}))
        return real_fit(rows, name, *args, **kwargs)

    monkeypatch.setattr(fit, "fit_family", spy)
    flow.fit_families(kit, table, per_length, "tt", families)
    assert calls == [(family.name, {family.name}) for family in families]


def test_kit_families():
    families = structures.kit_families()
    names = [family.name for family in families]
    assert len(names) == len(set(names)) == 25
    assert sum(1 for family in families if family.upper is None) == 21
    assert [family.name for family in families if family.upper] == [
        "met1_between_li1_met2", "met2_between_met1_met3", "met3_between_met2_met4", "met4_between_met3_met5"]
    assert Family("met5", "met4") in families and Family("li1", "sub") in families
    assert Family("li1", "met1") not in families


def test_solver_spacings_stay_inside_the_halo(kit):
    for family in structures.kit_families():
        every = structures.solver_fit_set(family, kit) + structures.solver_heldout_set(family, kit)
        assert max(s.spacing for s in every) < kit.sidehalo
    met2, met5 = kit.layer("met2"), kit.layer("met5")
    assert structures.solver_fit_spacings(Family("met2", "sub"), kit) == (0.14, 0.28, 0.56, 1.12, 2.24, 4.48)
    assert structures.solver_fit_spacings(Family("met3", "sub"), kit) == (0.3, 0.6, 1.2, 2.4, 4.8)
    assert [s for s, _ in structures.solver_heldout_spacings(Family("met3", "sub"), kit)] == [
        0.4243, 1.6971, 3.3941, 6.7882]
    assert [s for s, _ in structures.solver_heldout_spacings(Family("met2", "sub"), kit)] == [
        0.198, 0.792, 3.1678, 5.9867]
    assert structures.solver_fit_spacings(Family("met5", "sub"), kit) == (1.6, 3.2, 6.4)
    assert [s for s, _ in structures.solver_heldout_spacings(Family("met5", "sub"), kit)] == [
        2.2627, 4.5255, 7.1554]
    assert {s.width for s in structures.solver_fit_set(Family("met5", "sub"), kit)} == {met5.min_width}
    assert {s.width for s in structures.solver_fit_set(Family("met2", "sub"), kit)} == {met2.min_width,
                                                                                        2 * met2.min_width}


def test_solver_sets_are_disjoint(kit):
    for family in structures.kit_families():
        fit_set = structures.solver_fit_set(family, kit)
        heldout = structures.solver_heldout_set(family, kit)
        assert not {s.bus for s in fit_set} & {s.bus for s in heldout}
        assert not {s.count for s in fit_set} & {s.count for s in heldout}
        assert not {s.width for s in heldout} - {s.width for s in fit_set} or family in structures.met2_families()
        assert not {s.spacing for s in fit_set} & {s.spacing for s in heldout}
        assert {21, 31} <= {s.count for s in heldout}
        fit_spacings = sorted({s.spacing for s in fit_set})
        held = {s.spacing for s in heldout}
        assert all(fit_spacings[0] < spacing < kit.sidehalo for spacing in held)
        assert any(fit_spacings[-2] < spacing < fit_spacings[-1] for spacing in held)
        assert any(spacing > fit_spacings[-1] for spacing in held)
        # the halo cases test a Magic rule, not the field
        assert not {s.spacing for s in heldout} & set(structures.HALO_SPACINGS)


def test_families_and_structures_sort(kit):
    families = structures.kit_families()
    assert [f.name for f in sorted(families)] == sorted(f.name for f in families)
    keys = [(Family("met2", "met1", "met3"), 0.14, 0.14), (Family("met2", "met1"), 0.14, 0.14)]
    assert sorted(keys)[0][0] == Family("met2", "met1", "met3")
    every = [s for family in families for s in structures.solver_fit_set(family, kit)]
    assert len(sorted(every)) == len(every)


def test_solver_families_per_corner():
    families = structures.kit_families()
    assert flow.solver_families(families, "tt") == families
    for corner in ("ss", "ff"):
        assert [f.name for f in flow.solver_families(families, corner)] == [
            "met1_between_li1_met2", "met2_between_met1_met3", "met3_between_met2_met4", "met4_between_met3_met5"]


