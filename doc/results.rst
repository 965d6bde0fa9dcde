..
   ---------------------------------------------------------------------------
   results.rst: use case 1 figures and the runs that made them
   ---------------------------------------------------------------------------

=======================
Use case 1: met2 buses
=======================

1. Method
=========

Buses of met2 are drawn in Magic in three families: over a met1 plane (near plane, H = 0.27 um),
over bare substrate (far plane, H = 2.01 um) and between met1 and met3 planes. Every bus is
extracted at the tt style ``ngspice()``, and the per-length values of each line come from the
200 um copy minus the 100 um copy. The layer RC model is fitted per family on the fit set and
judged on the held-out set, whose bus widths (N = 6, 10, 14), spacings (2.5, 5 and 7 times the
minimum, and 7.9 and 8.0 um) and lengths (100 and 1000 um) the fit never reads. A held-out
value is compared as a whole line value, per-um value times length plus the line-end term.
Every plane is drawn 16 um, twice the fringe-shield halo, past the bus on every side, because
a narrower plane changes the edge lines' open-side fringe.

Every figure below was made by the commands named with it, on a clean clone of commit
``6ef99ae`` with an empty HOME, on 2 cores (``taskset -c 0,1``). ``make run`` wrote
``build/model/tt/*.csv`` and ``signoff run signoff/enfringe.toml`` wrote
``build/signoff/enfringe/report.json``.

2. Held-out errors
==================

The table below gives the worst errors of the model against Magic on the held-out set
(``make run``, ``build/model/tt/fit_summary.csv``). Coupling terms are checked where they exceed
1% of the smaller c_ground of the pair. The limit is 5%.

.. list-table::
   :header-rows: 1

   * - family
     - c_ground worst (%)
     - at
     - coupling worst (%)
     - fit set c_ground worst (%)
     - written
   * - met2_over_met1
     - 0.0027
     - met2_over_met1_w0p28_s0p98_n6_l1000
     - 0.0011
     - 0.0004
     - yes
   * - met2_over_sub
     - 0.0023
     - met2_over_sub_w0p14_s7p9_n3_l100
     - 0.0011
     - 0.0016
     - yes
   * - met2_between_met1_met3
     - 0.0033
     - met2_between_met1_met3_w0p28_s7p9_n3_l1000
     - 0.0011
     - 0.0003
     - yes

The signoff figures are ``fit.ground_unseen_worst_pct = 0.00343005`` and
``fit.coupling_unseen_worst_pct = 0.00109337`` (rows ``fit_ground_unseen`` and
``fit_coupling_unseen``, both met). No held-out structure misses, so no family is left out of
``layer_rc.csv``. The error histogram is ``build/plots/tt/heldout_errors.png``. It holds 2352
line values, 784 per family.

Every family is fitted to the rounding of Magic's printed values, because the model forms
are Magic's own rules. The signoff figure is recomputed from the written parameter file, whose
8 significant digits give the small difference from the table.

3. Fitted parameters
====================

The fitted parameters reproduce the Magic tech file's coefficients, which is a second check of
the extraction and the fit together. The table gives them in aF and um
(``build/model/tt/layer_rc_params.csv``). A family between two planes has one shielded term
per plane.

.. list-table::
   :header-rows: 1

   * - family
     - area (aF/um^2)
     - shield, d (aF/um, um)
     - open side (aF/um)
     - p_1 (aF)
     - q_1 (um)
     - end (aF/um of W)
   * - met2_over_met1
     - 133.86
     - 67.05, 0.3735
     - 73.30
     - 50.00
     - 0.300
     - 146.7
   * - met2_over_sub
     - 17.50
     - 37.76, 2.857
     - 37.76
     - 50.00
     - 0.300
     - 75.5
   * - met2_between_met1_met3
     - 220.05
     - 67.08, 0.3735 and 44.40, 0.5803
     - 115.69
     - 50.00
     - 0.300
     - 231.3

The tech file gives met2 an area capacitance of 133.86 aF/um^2 to met1, 86.19 to met3 (220.05
together) and 17.5 to substrate, a fringe (sideoverlap) of 67.05 aF/um to met1 and 44.43 to
met3, a perimeter fringe of 37.76 aF/um to substrate, and a sidewall coupling of 50 aF/um over
(S + 0.3 um). Each fitted d equals 1 / (0.02 x area capacitance) of its plane (0.3735 um for
met1, 0.5801 um for met3, 2.857 um for substrate), not the 8 um halo. The open side over met1
(73.30 aF/um) exceeds the shielded limit because the open edge also reaches the substrate
beyond the plane. No second-neighbour coupling appears, so only p_1 and q_1 are fitted.

4. Neighbour settling
=====================

The settling count of the middle line (c_ground and c_couple_1 together, 1% threshold, N = 3 to
15) is given below per family (``make run``, ``build/model/tt/settling.csv``). Each family has 14
cases, two widths times seven spacings.

.. list-table::
   :header-rows: 1

   * - family
     - extractor
     - settling count K
     - cases
   * - met2_over_met1
     - Magic
     - 1
     - 14 of 14
   * - met2_over_sub
     - Magic
     - 1
     - 14 of 14
   * - met2_between_met1_met3
     - Magic
     - 1
     - 14 of 14

Magic settles at one neighbour in every case by construction. It couples a line only to the
facing edge of its nearest neighbour and shields fringe with the nearest shape only, so the
middle line of a 3-line bus and of a 15-line bus have exactly equal values, and every
second-neighbour coupling is zero. This answers how Magic's rules behave, not how the wires do.
The neighbourhood question needs the reference field solver, which is not built yet and stands
in ``signoff/pending`` as ``brief:use_case_1:field_solver``.

5. The neighbourhood paper's figures on sky130
==============================================

The neighbourhood paper (Jarosz and Pfitzner, "Neighbourhood Problem in Interconnection
Capacitance Modeling", sections 2 and 3) found a middle-line Caf more than 13% lower with 15
lines than with 3, and delay differences over 15% (H = 0.6 um) and 23% (H = 1.6 um). They are
recomputed here for min-width, min-spacing met2 and reported, not used as pass marks.

The delay is the 50% delay from the buf_8 input to the far end of the middle line of a 10 mm,
three-line model in 10 RC sections, driven by sky130_fd_sc_hd__buf_8 from its transistor
netlist and loaded by sky130_fd_sc_hd__inv_1, with the neighbours held low by their own buf_8.
The three lines take the values of the middle three lines of the 3-line or of the 15-line bus.
The input ramp is 100 ps and the edge is rising. Only tt is extracted, so every corner uses the
tt wire values with its own transistor models. The table gives the figures of the ``recompute``
bench (``signoff run signoff/enfringe.toml``).

.. list-table::
   :header-rows: 1

   * - corner
     - Caf change near (%)
     - Caf change far (%)
     - delay near, 3 / 15 lines (ns)
     - delay change near (%)
     - delay far, 3 / 15 lines (ns)
     - delay change far (%)
   * - tt
     - 0
     - 0
     - 9.341 / 9.587
     - +2.63
     - 7.400 / 8.204
     - +10.86
   * - ss
     - 0
     - 0
     - 9.847 / 10.098
     - +2.55
     - 7.814 / 8.608
     - +10.16
   * - ff
     - 0
     - 0
     - 9.170 / 9.414
     - +2.66
     - 7.262 / 8.062
     - +11.02

The Caf change is zero over both planes for the reason given in section 4. The delay still
changes, and the change does not come from the middle line, whose values are equal in both
buses. It comes from the neighbours. In the 3-line bus they are edge lines, with an open side
whose fringe raises c_ground from 49.4 to 107.4 aF/um over met1 and from 4.8 to 41.4 aF/um over
substrate, while the coupling of 113.6 aF/um per side is the same in both. The effect is largest
over the far plane, where the inner lines have almost no ground capacitance of their own. How
the neighbours' ground capacitance acts on the middle line's delay was not separated further.
The deck's ladder was compared with a separate solution of the same coupled network and with
0.69 R C of a lumped RC (``tests/test_recompute.py``).

6. Run times
============

The run times below were measured on 2 cores (``taskset -c 0,1``) on a clean clone of commit
``6ef99ae`` with an empty HOME. The virtual environment was built by the first step.

.. list-table::
   :header-rows: 1

   * - step
     - work
     - time
   * - ``make test`` (with the first venv build)
     - pip install, 91 tests
     - 74 s
   * - ``make test`` (venv present)
     - 91 tests
     - 16 s
   * - ``make run``
     - 828 Magic structures in 13 batches, fit, errors, plots
     - 27 s
   * - ``signoff run signoff/enfringe.toml``
     - ``fit`` bench, ``recompute`` bench at three corners (4 ngspice runs each)
     - 24 s
   * - ``.ci/run``
     - the three above and the open-items check
     - 132 s
