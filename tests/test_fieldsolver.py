# ---------------------------------------------------------------------------
# test_fieldsolver.py: field solver against plates, finer grids, bigger boxes
# ---------------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np
import pytest
from scipy.optimize import curve_fit

from enfringe.rc import fieldsolver, solver
from enfringe.rc.fieldsolver import (ACCURACY_LIMIT_PCT, EPSILON_0, CrossSection, Dielectric, GridSpec,
                                     SolverError, solve)
from enfringe.rc.structures import Family, Structure

MIN_WIDTH = 0.14                # um, met2
OVER_MET1 = Family("met2", "met1")
OVER_SUBSTRATE = Family("met2", "sub")

# Magic's met2-over-met1 area capacitance in the kit, aF/um^2
AREA_CAP_MET2_MET1 = 133.86


@pytest.fixture(scope="module")
def production():
    return GridSpec.production(MIN_WIDTH)


def bus(family, count, spacing=MIN_WIDTH):
    return Structure(family, MIN_WIDTH, spacing, count, 1.0)


@pytest.fixture(scope="module")
def five_over_met1(sky130, production):
    return solve(fieldsolver.cross_section(bus(OVER_MET1, 5), sky130, "tt"), production)


# ---------------------------------------------------------------------------
# Parallel plates
# ---------------------------------------------------------------------------

def test_plates_between_two_dielectrics(production):
    width = 2.0
    below, thickness, above = 0.5, 0.36, 0.8
    eps_low, eps_up = 3.9, 7.0
    section = CrossSection(lines=((0.0, width),),
                           line_bottom=below,
                           line_top=below + thickness,
                           floor=0.0,
                           ceiling=below + thickness + above,
                           dielectrics=(Dielectric(0.0, eps_low), Dielectric(below + thickness, eps_up)),
                           box_distance=0.0,
                           walls="insulating")

    maxwell = solve(section, production).maxwell
    expected = EPSILON_0 * (eps_low * width / below + eps_up * width / above)
    assert maxwell.shape == (1, 1)
    assert maxwell[0, 0] == pytest.approx(expected, rel=1e-12)


def test_plates_on_the_kit_stack_give_magic_area_cap(sky130, production):
    met1, met2 = sky130.layer("met1"), sky130.layer("met2")
    floor = met1.bottom + met1.thickness
    area_cap = sky130.caps("ngspice()").overlap[("met2", "met1")]
    assert (floor, met2.bottom, met2.thickness, area_cap) == pytest.approx((1.7361, 2.0061, 0.36,
                                                                            AREA_CAP_MET2_MET1))

    eps = fieldsolver.permittivity(area_cap, met2.bottom - floor)
    assert fieldsolver.cross_section(bus(OVER_MET1, 3), sky130, "tt").dielectrics[0].permittivity == eps

    width = 1.0
    section = CrossSection(lines=((0.0, width),),
                           line_bottom=met2.bottom,
                           line_top=met2.bottom + met2.thickness,
                           floor=floor,
                           ceiling=None,
                           dielectrics=(Dielectric(0.0, eps),),
                           box_distance=0.0,
                           walls="insulating")
    maxwell = solve(section, production).maxwell
    assert maxwell[0, 0] == pytest.approx(AREA_CAP_MET2_MET1 * 1e-3 * width, rel=1e-9)


# ---------------------------------------------------------------------------
# Grid and box
# ---------------------------------------------------------------------------

def test_production_grid_within_limit_of_finer(sky130, production):
    section = fieldsolver.cross_section(bus(OVER_MET1, 3), sky130, "tt")
    changes = fieldsolver.pitch_error(section, production)

    assert set(changes) == {"c_ground", "c_couple_1"}
    worst, _ = fieldsolver.worst_change(changes)
    assert worst < ACCURACY_LIMIT_PCT


# Found by raising the growth from the production 1.2 in steps of 0.05 on the
# 3-line met2-over-met1 bus at the production pitch: 1.40 gave 0.474% and 1.45
# gave 0.523%, both on c_couple_1.
@pytest.mark.parametrize("growth, passes", [(1.45, False), (1.40, True)])
def test_coarse_grid_just_past_and_inside_limit(sky130, growth, passes):
    section = fieldsolver.cross_section(bus(OVER_MET1, 3), sky130, "tt")
    coarse = replace(GridSpec.production(MIN_WIDTH), growth=growth)
    worst, quantity = fieldsolver.worst_change(fieldsolver.pitch_error(section, coarse))

    assert quantity == "c_couple_1"
    assert abs(worst - ACCURACY_LIMIT_PCT) < 0.05
    assert (worst < ACCURACY_LIMIT_PCT) is passes


# Found by stepping the box of the 3-line met2-over-substrate bus from 20 to
# 26 um in 1 um steps against a box four times as far out: 21 um gave 0.543%
# and 22 um 0.496%, both on c_ground. The graded grid moves with the box, so
# only these two distances are held.
@pytest.mark.parametrize("distance, passes", [(21.0, False), (22.0, True)])
def test_box_just_past_and_inside_limit(sky130, production, distance, passes):
    section = fieldsolver.cross_section(bus(OVER_SUBSTRATE, 3), sky130, "tt").with_box(distance)
    worst, quantity = fieldsolver.worst_change(fieldsolver.box_error(section, production))

    assert quantity == "c_ground"
    assert abs(worst - ACCURACY_LIMIT_PCT) < 0.05
    assert (worst < ACCURACY_LIMIT_PCT) is passes


def test_production_box_within_limit(sky130, production):
    section = fieldsolver.cross_section(bus(OVER_SUBSTRATE, 3), sky130, "tt")
    assert section.box_distance == pytest.approx(fieldsolver.BOX_LEAST + fieldsolver.BOX_PER_SPAN * section.span)
    worst, _ = fieldsolver.worst_change(fieldsolver.box_error(section, production))
    assert worst < ACCURACY_LIMIT_PCT


# ---------------------------------------------------------------------------
# Symmetry
# ---------------------------------------------------------------------------

def test_solved_matrix_is_symmetric(five_over_met1):
    maxwell = five_over_met1.maxwell
    fieldsolver.check_symmetric(maxwell, "five lines")

    planted = maxwell.copy()
    planted[1, 2] *= 1.001
    with pytest.raises(SolverError, match=r"five lines: .*not symmetric, \[1,2\]"):
        fieldsolver.check_symmetric(planted, "five lines")


def test_bus_is_mirror_symmetric(five_over_met1):
    ground = five_over_met1.ground
    maxwell = five_over_met1.maxwell
    scale = np.abs(maxwell).max()

    assert np.allclose(ground, ground[::-1], rtol=1e-9, atol=0.0)
    assert np.allclose(maxwell, maxwell[::-1, ::-1], rtol=1e-9, atol=1e-12 * scale)


# ---------------------------------------------------------------------------
# Changes and their worst
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("changes, worst", [
    ({"c_ground":   0.2,  "c_couple_1": -0.6}, (0.6, "c_couple_1")),
    ({"c_couple_1": -0.6, "c_ground":   0.2},  (0.6, "c_couple_1")),
    ({"c_ground":   -0.7, "c_couple_1": 0.3},  (0.7, "c_ground")),
    ({"c_couple_1": 0.3,  "c_ground":   -0.7}, (0.7, "c_ground")),
], ids=["couple_worst_last", "couple_worst_first", "ground_worst_first", "ground_worst_last"])
def test_worst_change_in_both_orders(changes, worst):
    assert fieldsolver.worst_change(changes) == worst


@pytest.mark.parametrize("changes", [
    {},
    {"c_ground": math.nan, "c_couple_1": 0.1},
    {"c_ground": 0.1,      "c_couple_1": math.nan},
    {"c_ground": math.inf, "c_couple_1": 0.1},
], ids=["empty", "nan_first", "nan_second", "infinite"])
def test_worst_change_of_no_number_fails(changes):
    with pytest.raises(SolverError):
        fieldsolver.worst_change(changes)


@pytest.mark.parametrize("share, checked", [
    (0.0101, ["c_ground", "c_couple_1", "c_couple_2"]),
    (0.0099, ["c_ground", "c_couple_1"]),
], ids=["just_past_share", "just_inside_share"])
def test_far_couplings_above_the_share_are_checked(share, checked):
    values = {"c_ground": 1.0, "c_couple_1": 0.5, "c_couple_2": share, "c_couple_3": 0.001}
    assert fieldsolver.checked(values) == checked
    assert sorted(fieldsolver.changes_pct(values, values)) == sorted(checked)


@pytest.mark.parametrize("reference, reason", [
    ({"c_ground": 0.0,  "c_couple_1": 0.1}, "c_ground .* is 0"),
    ({"c_ground": -0.1, "c_couple_1": 0.1}, "c_ground .* is -0.1"),
    ({"c_couple_1": 0.1},                   "no c_ground"),
], ids=["zero", "negative", "missing"])
def test_changes_need_a_reference(reference, reason):
    with pytest.raises(SolverError, match=reason):
        fieldsolver.changes_pct(reference, {"c_ground": 0.1, "c_couple_1": 0.1})


def test_changes_need_the_other_value():
    with pytest.raises(SolverError, match="no c_couple_1"):
        fieldsolver.changes_pct({"c_ground": 0.1, "c_couple_1": 0.1}, {"c_ground": 0.1})


def test_changes_are_percent_of_reference():
    reference = {"c_ground": 0.2,   "c_couple_1": 0.5}
    other     = {"c_ground": 0.201, "c_couple_1": 0.49}
    changes = fieldsolver.changes_pct(reference, other)
    assert changes == pytest.approx({"c_ground": 0.5, "c_couple_1": -2.0}, rel=1e-9)


# ---------------------------------------------------------------------------
# Unusable inputs
# ---------------------------------------------------------------------------

def test_interval_without_fine_end_fails():
    with pytest.raises(SolverError, match="no conductor at either end"):
        fieldsolver.graded(0.0, 1.0, 0.01, 1.2, 4.0, fine=(False, False))
    with pytest.raises(SolverError, match="empty interval"):
        fieldsolver.graded(1.0, 1.0, 0.01, 1.2, 4.0)


@pytest.mark.parametrize("change, reason", [
    ({"lines": ((0.0, 0.14), (0.14, 0.28), (0.42, 0.56))}, "touches or overlaps"),
    ({"lines": ((0.0, 0.14), (0.1, 0.24), (0.42, 0.56))},  "touches or overlaps"),
    ({"lines": ((0.0, 0.0),)},                             "no width"),
    ({"floor": 2.5},                                       "above the floor"),
    ({"line_top": 2.0061},                                 "thickness"),
    ({"ceiling": 2.0},                                     "ceiling must lie above"),
    ({"walls": "floating"},                                "unknown wall kind"),
    ({"box_distance": 0.0},                                "no room inside grounded walls"),
    ({"dielectrics": (Dielectric(1.8, 4.0),)},             "start at or below the floor"),
    ({"dielectrics": (Dielectric(0.0, 0.0),)},             "not positive"),
], ids=["touching", "overlapping", "no_width", "below_floor", "no_thickness", "low_ceiling",
        "wall_kind", "no_box", "stack_above_floor", "no_permittivity"])
def test_bad_cross_section_fails(sky130, production, change, reason):
    section = replace(fieldsolver.cross_section(bus(OVER_MET1, 3), sky130, "tt"), **change)
    with pytest.raises(SolverError, match=reason):
        solve(section, production)


# ---------------------------------------------------------------------------
# Physics
# ---------------------------------------------------------------------------

def test_coupling_falls_with_spacing(sky130, production):
    couple = []
    for multiple in (1, 2, 4):
        section = fieldsolver.cross_section(bus(OVER_MET1, 3, multiple * MIN_WIDTH), sky130, "tt")
        couple.append(solve(section, production).middle()["c_couple_1"])
    assert couple[0] > couple[1] > couple[2] > 0


def test_second_neighbour_a_few_percent(five_over_met1):
    middle = five_over_met1.middle()
    assert set(middle) == {"c_ground", "c_couple_1", "c_couple_2"}
    assert middle["c_couple_2"] > 0
    assert 0.01 < middle["c_couple_2"] / middle["c_couple_1"] < 0.10


# ---------------------------------------------------------------------------
# Endless bus
# ---------------------------------------------------------------------------

def endless(sky130, family, production):
    return solve(fieldsolver.infinite_bus(family, MIN_WIDTH, MIN_WIDTH, sky130, "tt"), production)


def test_endless_bus_is_the_tail_of_the_series(sky130, production):
    # c + a / (N + b) through N = 9 to 21 of the finite buses, 0.29% above the
    # periodic solve over met1 at commit c700f07
    counts = np.array([9.0, 13.0, 17.0, 21.0])
    values = np.array([solve(fieldsolver.cross_section(bus(OVER_MET1, int(n)), sky130, "tt"), production)
                       .middle()["c_ground"] for n in counts])
    tail, *_ = curve_fit(lambda n, c, a, b: c + a / (n + b), counts, values,
                         p0=(values[-1], values[0] - values[-1], 0.0))
    limit = endless(sky130, OVER_MET1, production).maxwell[0, 0]
    assert limit < values[-1]
    assert tail[0] == pytest.approx(limit, rel=0.01)


def test_endless_bus_between_planes_is_a_wide_bus(sky130, production):
    between = Family("met2", "met1", "met3")
    wide = solve(fieldsolver.cross_section(bus(between, 9), sky130, "tt"), production).middle()["c_ground"]
    assert endless(sky130, between, production).maxwell[0, 0] == pytest.approx(wide, rel=5e-4)


def test_endless_bus_lid_is_far_enough(sky130, production):
    section = fieldsolver.infinite_bus(OVER_SUBSTRATE, MIN_WIDTH, MIN_WIDTH, sky130, "tt")
    near = solve(section, production).maxwell[0, 0]
    far = solve(replace(section, lid_distance=4 * section.lid_distance), production).maxwell[0, 0]
    assert far == pytest.approx(near, rel=1e-4)


# ---------------------------------------------------------------------------
# Corners and grid base
# ---------------------------------------------------------------------------

COARSE = GridSpec(pitch=0.02, gap_cell=0.05)


def test_one_plane_corner_is_a_scaled_solve(sky130):
    """Over one plane the ss solve is the tt solve times one constant, so settling
    counts carry over; between two planes it is not."""
    structure = Structure(OVER_MET1, MIN_WIDTH, MIN_WIDTH, 3, 1.0)
    tt = solve(fieldsolver.cross_section(structure, sky130, "tt"), COARSE).maxwell
    ss = solve(fieldsolver.cross_section(structure, sky130, "ss"), COARSE).maxwell
    ratio = ss / tt
    assert np.allclose(ratio, ratio[0, 0], rtol=1e-9)
    assert abs(ratio[0, 0] - 1.0) > 0.1

    between = Structure(Family("met2", "met1", "met3"), MIN_WIDTH, MIN_WIDTH, 3, 1.0)
    tt = solve(fieldsolver.cross_section(between, sky130, "tt"), COARSE).maxwell
    ss = solve(fieldsolver.cross_section(between, sky130, "ss"), COARSE).maxwell
    ratio = ss / tt
    assert np.ptp(ratio) > 1e-3 * ratio[0, 0]


def test_grid_base_by_hand(sky130):
    # li1 is 0.1 um thick; met5 lies 5.3711 - (4.0211 + 0.845) = 0.505 um over met4 and
    # is 1.26 um thick, both past the 0.5 um largest base; met2 keeps its min width of 0.14 um
    assert fieldsolver.grid_base(Family("li1", "sub"), sky130) == pytest.approx(0.10)
    assert fieldsolver.grid_base(Family("met5", "met4"), sky130) == pytest.approx(0.5)
    assert fieldsolver.grid_base(Family("met5", "sub"), sky130) == pytest.approx(0.5)
    assert fieldsolver.grid_base(Family("met3", "met2"), sky130) == pytest.approx(0.3)
    for family in (OVER_MET1, OVER_SUBSTRATE, Family("met2", "met1", "met3")):
        assert fieldsolver.grid_base(family, sky130) == pytest.approx(MIN_WIDTH)
