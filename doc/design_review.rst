..
   ---------------------------------------------------------------------------
   design_review.rst: review findings and what covers each
   ---------------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The plan was reviewed before any design work, by reviewers who had only the specification and
the plan and who worked concrete cases on this machine's tools. A second review of the plan
read it against the specification without simulating. Both sets of findings are kept here with
the fix and the test or run that covers each in the project. A finding whose part is not built
yet names the part that will carry it, and that part stands in ``signoff/pending``.

The first review's findings are listed below, most severe first.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - high
     - References built by the same ladder builder and matrix reader as the model cancel a
       planted fault: with the pF-as-fF patch, line 4 of the crosstalk paper's matrix drops
       from 18.1 fF to 18 aF per neighbour and the glitch difference stays under 1 mV.
     - References are written from the per-line table by ``prove/reference.py``, the paper
       case has its own reference netlist in fF, and faults patch the model path only.
     - ``tests/test_reference.py`` (walking every import of ``prove/reference.py`` and
       ``prove/replay.py`` reaches nothing in ``write/``); the five ``[[fault]]`` entries, each a
       patch of ``write/ladder.py`` or ``write/matrix.py`` replayed against the references stored
       by ``make run`` (results, section 16).
   * - DR2
     - high
     - Magic's ``sidehalo`` and ``fringeshieldhalo`` are 8 um. Spacings at or past the halo
       make c_ground jump and coupling vanish, and the smooth forms miss by -27% to +23%.
     - Halos are read from the Magic tech file, spacings are swept below the halo, a side at
       or past it is open, and halo cases at 7.9 and 8.0 um are part of the held-out set.
     - ``tests/test_fit.py`` (side and coupling at 7.9 and 8.0 um, a coupling kept past the
       halo reads as an infinite miss); the 7.9 and 8.0 um held-out structures in
       ``fit_ground_unseen`` and ``fit_coupling_unseen``.
   * - DR3
     - medium
     - Magic adds a line-end capacitance that does not scale with L, so 1000 um held-out
       structures miss 5% even with a perfect per-length fit.
     - Per-length values come from the 200 um minus 100 um difference, and the end term is its
       own column and model parameter.
     - ``tests/test_extract.py`` (slope and end term of a hand-made table); the 100 um and
       1000 um held-out structures in ``fit_ground_unseen``.
   * - DR4
     - high
     - The CI budget left out signoff's three corners and the fault reruns. Crosstalk alone
       would have taken 66 to 191 minutes.
     - One ngspice process per bus and corner, the matrix faults aim at a small row, and each
       issue measures its steps on 2 cores.
     - The run-time table of ``doc/results.rst``, measured again with the ladders, the replay
       benches and the five fault reruns (section 14). Crosstalk is not built yet.
   * - DR5
     - high
     - OpenSTA's delay calculation alone was 7.5% and 8.7% fast for buf_8 into 2.0 and 2.5 mm
       of min-width met2, leaving little of the 10% stage bound.
     - The delay calculator is named, its share is measured first, and the rest is shared out.
     - The delay-calculation column of the stage table (results, section 17): OpenSTA against
       the replay of its own deck, the reduced ladder in both tools, at every stage point. It
       is the whole of every stage error to within 0.031%, at most 8.77% (buf_8 into 2,500 um of met2
       at ff), and the rows ``stage_dcalc_CELL`` print it per driver.
   * - DR6
     - medium
     - A wire-load model gives every fanout-1 net one length, so a median of per-net wire delay
       cannot reach 25%.
     - The figure is the median stage delay error from driver input to load pin.
     - Not built yet. Carried by use case 4 (``open:use_case_4:wire_load``).
   * - DR7
     - medium
     - Settling compared every N with N = 15, so a series still falling 1% a step past 15 and
       a flat one both read K = 7.
     - The count reads "more than K" when the two largest N differ by 1% or more, and the
       field solver runs to N = 21.
     - ``tests/test_settle.py`` (a knee, no knee inside N = 15, a change just inside and just
       past 1%); ``tests/test_solver.py`` (the solver's own series over bare substrate, N = 3 to
       15, reads "more than 7"). The field solver's series runs to N = 21 in ``make run``
       (``build/model/tt/settling.csv``).
   * - DR8
     - medium
     - signoff's Liberty checks read the Liberty before the benches run, and a clean clone has
       no ``build/``.
     - ``.ci/run`` runs ``make run`` before ``signoff run``.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - DR9
     - medium
     - inv_1 cell_fall crosses zero at 1.5 ns input slew, so a 2% midpoint rule never stops.
     - Refine against 2% or 1 ps, at most 4 values added per axis, caps reported.
     - ``tests/test_characterise.py`` (a table crossing zero stops at the 1 ps floor and keeps
       refining without it, a curved table reaches the cap, each limit just past);
       ``build/cells/CORNER/grid.csv``.
   * - DR10
     - medium
     - One arc's 7 x 7 grid took 13.1 s at a tstop / 1000 step against 3 s budgeted.
     - Work is budgeted in points and the deck fixes the step at tstop / 200.
     - Replaced by DR56 and DR57: a step of tstop / 200 missed signoff's runs by up to 7.7%.
   * - DR11
     - low
     - A round conductor on a 5-point grid errs by 6.2% at radius / 8, so a 1% coaxial check
       could not pass.
     - The solver is checked against parallel plates and the same bus at a finer pitch.
     - ``tests/test_fieldsolver.py`` (parallel plates exact, the kit's plates equal to Magic's
       area capacitance, a 3-line bus within 0.5% of the grid four times finer, a coarser grid
       just past 0.5%); the ``solver_pitch_error`` row.

2. Second review of the plan
============================

The second review found the three cases below by reading the plan and the specification. Each
held for the plan as written. None of the parts it concerns is built yet, so each rule is
written into the part's open item in ``signoff/pending``, where it stands until the part lands.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR12
     - high
     - The plan pairs a driver only with lengths whose delay-calculation error leaves room in
       the 10% budget. buf_8 into 2.5 mm of met2 is already 8.7% fast in OpenSTA, so that
       length and every longer one would be dropped, and a user's 2.5 mm net would carry an
       unreported error over 10%.
     - Stage lengths are fixed beforehand from the 1.5 ns slew limit alone and all are run.
       Each miss is listed by name with its error, or the driver class gets one wider bound
       (at most 20%) with its measured reason.
     - ``LengthSearch`` in ``enfringe/prove/stage.py`` and ``tests/test_stage.py`` (limit just
       inside and just past 1.5 ns on a synthetic curve). Every stage of the four lengths is run
       and judged; none is dropped, and no wider bound was needed (results, section 17).
   * - DR13
     - high
     - The one-section fault aims at the stage row, but with pi sections the far-end Elmore
       delay is R C / 2 for any section count and the total C is unchanged. OpenSTA's
       dmp_ceff_elmore then moves only slightly, the fault can even reduce the stage error,
       and the row cannot fail.
     - A row replays the reduced ladder and the reference netlist in ngspice and bounds their
       50% wire delay difference at 1%. The one-section fault aims at that row.
     - The row ``ladder_replay`` and the ``[[fault]]`` entry ``one_section``, which moves the row
       from 0.0598% to 16.39% (results, section 16.3).
   * - DR14
     - high
     - No row maps a design with the written Liberty in Yosys. The six cells hold no two-input
       gate, so even y = a & b has no direct match, and an unmappable library would pass
       every row.
     - A gating bench maps a small combinational design with each written Liberty, fails on
       any unmapped cell and proves equivalence, with a techmap that builds two-input gates
       from the three-input cells.
     - ``benches/yosys_map.py`` and the rows ``yosys_unmapped`` and ``yosys_equivalent`` at every
       corner; ``tests/test_mapping.py`` (a design with a cell the library lacks fails, a wrong
       function fails the proof, every library with one cell removed still maps).

3. Findings while building
==========================

The first structures showed a change to the model forms, found by fitting Magic's own
extraction. The change then went through the same kind of review as the plan, which had only the
specification, the plan and the change, and worked cases in Magic. Both are kept here with their
measured cases.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR15
     - low
     - The planned ground form has one fringe amplitude, reached by a shielded side as S
       grows and used whole by an open side, with d equal to the halo. Magic's fringe length
       is 1 / (0.02 x area capacitance), 0.374 um over met1 and 2.86 um over substrate, and an
       open side over met1 gives 73.3 aF/um against a shielded limit of 67.0 aF/um, because
       the open edge also reaches the substrate beyond the plane. With one amplitude the fit
       set of met2 over met1 misses by 2.45% and between met1 and met3 by 1.18%.
     - d is fitted, and the open side has its own parameter (``fringe_open``) beside the
       shielded amplitude.
     - ``tests/test_fit.py`` (recovery of the amplitudes and d); ``fit_ground_unseen``.
   * - DR16
     - high
     - Review of DR15. Magic shields each plane's fringe with that plane's own length, so one
       arctangent cannot stand for two planes far apart. In the review's runs (Magic's rules
       in Python, which matched Magic 8.3 to 0.003%), one shared length fitted on met2 between
       met1 and met4 (lengths 0.374 and 2.46 um) missed the 7.9 um halo case by -9.7% on
       the middle line (-7.7% at ``ngspice(hrhc)``, -9.6% at ``ngspice(lrlc)``), and met4
       between met1 and met5 by -9.4%. Close planes passed (met2 between met1 and met3,
       -0.83%).
     - A two-plane family carries one shielded term per plane, each with its own fitted
       length, seeded on the ordered pairs of the fixed length grid. The met2 between met1 and
       met3 worst held-out error fell from 0.83% to 0.0033%.
     - ``tests/test_fit.py`` (a two-plane model with lengths 0.374 and 2.46 um is recovered,
       and one shared length misses its 7.9 um case by more than 5%);
       ``fit_ground_unseen``. Families between planes farther apart come with the other
       layers (``open:use_case_1:other_planes``).
   * - DR17
     - low
     - Review of DR15. The open side depends on how far the plane reaches past the bus. For
       met2 over met1 (W 0.14 um, S 0.28 um) the edge line is 119.50 aF/um with a margin of 8
       or 10 um, 124.18 aF/um (+3.9%) at 4 um and 127.65 aF/um (+6.8%) at 1 um.
     - Every plane is drawn twice the fringe-shield halo (16 um) past the bus on every side,
       which the deck template takes from the Magic tech file.
     - ``enfringe/rc/extract.py`` (``write_deck``); the margin is stated in ``doc/results.rst``.
   * - DR18
     - medium
     - Review of DR15. The model was to be fitted per family and corner in one place of the
       plan and per layer, family, plane and corner in another. Pooling met2 over met1, met3 over
       met1, met2 over substrate and met4 over met3 into one fit missed by -94%.
     - A family's name states its layer and its plane or planes, and each family is fitted
       alone at each corner.
     - ``enfringe/rc/flow.py`` (``fit_families``); ``tests/test_structures.py``.

4. Findings while building the field solver
===========================================

The plan's grid and box for the field solver were measured before the settling study was run,
and both were changed. The solver as built then went through the same kind of review, by a
reviewer who had only the specification, the plan and a description of the change, and who
worked cases with the project's solver, an own finite-difference solver and own ngspice decks.
Both sets are kept here. The plan's own second round (DR19 to DR23) concerns the neighbourhood
model, which is not built yet (``open:use_case_1:neighbourhood_model``).

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR24
     - high
     - The plan's grid of W / 8 at conductor faces changed the middle line of a 5-line met2 bus
       by 1.0% to 2.4% (c_couple_1) against the same bus with every cell split in four, past
       the 0.5% that the settling study needs. A pitch tied to W made the 0.28 um buses worse,
       because the plane gaps (0.27 and 0.42 um) do not scale with W.
     - Cells of 1/32 of the layer's min width at every face (4.4 nm on met2), growing by 1.2,
       no cell wider than 1/5 of the min width between two lines, and 4 um elsewhere.
     - ``tests/test_fieldsolver.py`` (a 3-line bus within 0.5%, a coarser growth just past
       it); the ``solver_pitch_error`` row.
   * - DR25
     - high
     - With the box 20 um from the bus, moving it out changed the middle line's c_ground of a
       21-line met2 bus over bare substrate (W 0.28, S 1.12 um) by 3.5%, because the lid and
       walls take a share of a line that has almost no ground capacitance of its own.
     - The box lies 40 um plus ten times the bus span from the bus (DR28), and cells far from
       the bus may grow to a tenth of that distance.
     - ``tests/test_fieldsolver.py`` (a box just past and just inside 0.5%); the
       ``solver_box_error`` row.
   * - DR26
     - high
     - Review of the solver. The paper's three-line delay deck keeps only c_couple_1. With the
       solver's 15-line values the middle line of min-pitch met2 over substrate loses 8.9% of
       its load (c_couple_2 and beyond), and its neighbours lose their coupling to lines m - 2
       and m + 2. The solver's delay change then reads -1.7% (near) and -3.7% (far), where the
       whole bus gives +4.8% and +3.6%. Magic's far figure moves from +10.9% to +3.7%.
     - The paper's three-line figures stay as the paper defines them, and a second deck
       simulates every line of the bus with every coupling, each quiet line held by its own
       buf_8. Both are reported.
     - ``tests/test_recompute.py`` (the bus deck equals the three-line deck when the far
       coupling is zero); the ``bus_delay_change_*`` and ``solver_bus_delay_change_*`` rows.
   * - DR27
     - high
     - Review of the solver. The settling count was judged against N = 21, but the series
       keeps falling. Min-pitch met2 over met1 read K = 8, yet in the review's runs N = 21 lay
       5.1% above the endless bus and N = 81 still 1.5% above it; met2 over substrate at
       S = 1.12 um read K = 9, with N = 81 still 2% above the endless bus.
     - c_ground is judged against an endless bus, solved directly as one line in one pitch
       with periodic walls and an insulating lid. A count reads "more than 10" while N = 21 is
       still 1% or more away from it. c_couple_1 is judged against the largest N.
     - ``tests/test_fieldsolver.py`` (the endless bus meets the tail of the finite series
       over met1 within 1%, equals a wide bus between planes, and does not move with its
       lid); ``tests/test_settle.py`` (series judged against a limit).
   * - DR28
     - medium
     - Review of the solver. The box was checked on the 3-line and the 21-line bus only, with
       the box moved twice as far out. In the review's runs the 11-line met2 bus over substrate
       (W 0.14, S 1.12 um, box 40 um) changed by 0.43% at twice and 0.55% at four times the
       distance, and far couplings were not checked (c_couple_10 of a 21-line bus moved
       0.86%).
     - With every c_couple_k above 1% of c_ground checked, the coupling from the middle line to
       the edge lines moved most, up to 0.96% at 40 um plus three times the span. The box now
       lies 40 um plus ten times the span from the bus. It is checked at four times that
       distance on the 3-, 13- and 21-line buses at the four corners of the width and spacing
       sweep, and on every bus of the widest pitch.
     - ``tests/test_fieldsolver.py`` (couplings just past and inside the 1% share are
       checked); the ``solver_box_error`` row.
   * - DR29
     - medium
     - Review of the solver. In the review's runs several counts turned on a change within
       0.01% of the 1% threshold, and a box four times as far out moved one from "more than
       10" to K = 9.
     - Each count carries its margin (how far its deciding buses lie from the threshold), and
       the report lists every solver count whose margin is below the solver's measured grid
       plus box error of c_ground.
     - ``tests/test_settle.py`` (the nearer of the two deciding buses, in both orders);
       ``build/model/tt/settling.csv``.

5. Findings while extending use case 1 over the kit
===================================================

Use case 1 was extended from the three met2 families at tt to the 25 families of the routing
stack at tt, ss and ff, with the field solver on every family and the ``set_layer_rc`` writer.
One finding came from building. The change then went through the same kind of review, by a
reviewer who had only the specification, the plan and the change (commit ``bb27eac``), and who
worked cases with the project's solver, Magic 8.3 and OpenROAD. The reviewer found eight faults,
listed here as DR31 to DR37 with the one from building.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR30
     - medium
     - The ground fit of met3 between met2 and met4 stopped at scipy's evaluation limit for
       seven parameters (700), because one of the two shield terms nearly vanishes
       (amplitude 3 aF/um, length 2.5 nm). It met its tolerances after 1,753 evaluations.
     - The ground fit is limited to 5,000 evaluations, and a fit that does not meet its
       tolerances within them still fails.
     - ``fit_ground_unseen`` (the family is written at every corner).
   * - DR31
     - high
     - Review. ``make run`` stopped after 1,133 s of the full run: the endless-bus keys were
       sorted by family, and a family over one plane has no upper layer to compare with
       that of a family between two planes of the same layer and lower plane. A smoke run of
       four families had no such pair.
     - Families sort by name.
     - ``tests/test_structures.py`` (every family and solver structure of the kit sorts);
       the full run of section 6.
   * - DR32
     - high
     - Review. A grid of min width / 32 at every face missed the 0.5% grid check on every
       li1 and met5 family, 14 of 44 cases: 0.818% on met5 over met4 at S 6.4 um and 0.615% on
       li1 over substrate (c_couple_1, N = 5). li1 is 0.1 um thick, and met5 lies 0.505 um
       over met4, both less than their min width.
     - The grid is set by the least of the layer's min width, its thickness, its gap to each
       plane and 0.5 um. The reviewer measured met5 over met4 at 0.355% and li1 at 0.412%
       without the 0.5 um bound. The full run then found met5 over met3 at its thickness
       (1.26 um) 0.540% off (S 6.4 um, N = 5), and 0.293% with a base of 0.5 um. met2's grid
       does not change.
     - ``tests/test_fieldsolver.py`` (grid base by hand); the ``solver_pitch_error`` row over
       every family.
   * - DR33
     - medium
     - Review. Over one plane the solver's dielectric is one permittivity, so a solve at ss or
       ff is the tt solve times a constant (1.342857 and 0.800000 for met2 over met1, constant
       to seven digits) and its settling counts cannot differ. Only the four two-plane
       families change, and a CI sample of every fourth series left one of them out. The
       corner's permittivity, taken from the ``ngspice(hrhc)`` and ``ngspice(lrlc)`` area
       capacitance (9.54 and 2.45 for met2 over met1, against 4.08 at tt), also makes the
       solver's ss coupling 2.34 times its tt value, where Magic's is 1.03 to 1.26 times.
     - One-plane families are solved at tt, and their counts stand for every corner
       (``solver_corner`` in ``settling.csv``). The two-plane families are solved whole at ss
       and ff. Nothing is sampled. The solver's ss and ff values serve the settling counts
       only, and are not a wire corner.
     - ``tests/test_fieldsolver.py`` (an ss solve over one plane is the tt solve times one
       constant, and between two planes is not).
   * - DR34
     - medium
     - Review. The ss and ff ``set_layer_rc`` files are not a slow and a fast corner. Against
       tt the ss capacitance is 0.961 times on met3, 0.922 on met4 and 0.627 on met5, and the
       ff capacitance is 1.055 times on met1, because the kit's Magic styles carry their own
       coefficients. The lines carry no ``-corner``, so in OpenROAD with two corners defined
       the file sourced last sets both.
     - Each file states that its values hold at its corner only and that the styles are not
       ordered, and the results give C at every corner side by side. The line keeps the form
       ``set_layer_rc -layer L -capacitance C -resistance R``.
     - ``build/write/CORNER/set_layer_rc.tcl`` (header); ``doc/results.rst`` section 13.
   * - DR35
     - low
     - Review. The box of the non-met2 families was checked on the 3- and 21-line buses only.
       On met5 over substrate at S 6.4 um the change peaks in between (0.102% at N = 3,
       0.209% at N = 9, 0.030% at N = 21).
     - The middle bus (N = 13) is checked too, at the widest spacing, where the span is
       largest. Every N there, as for met2, is not checked, because the CPU time is not in
       the budget. The peak measured is 2.4 times below the limit.
     - The ``solver_box_error`` row.
   * - DR36
     - low
     - Review. A family left out at a corner passed the open-items check with any key that
       held its name and corner (``met5_over_sub/ssx``) and with a reason that gave no error.
     - The key must be exactly ``open:use_case_1:left_out:FAMILY/CORNER`` and its reason
       must give the error in percent.
     - ``tests/test_flow.py`` (a wrong corner, a longer key and a reason without an error
       fail).
   * - DR37
     - low
     - Review. The CI time of the extended run was not measured, and the plan's budget for the
       solver (780 solves in 3.5 minutes) was stale: the tt series alone is 1,080 buses and
       1,221 CPU seconds.
     - ``.ci/run`` was timed on 2 cores on a clean clone, and the budget is given below.
     - The run-time table of ``doc/results.rst`` (section 14).

The reviewer also found no fault in the following: the held-out gates over all 25 families at
tt and over the four families of a partial build at ss and ff (the Magic styles take effect, and
no error is a NaN; the fits of every family at ss and ff were not run there, because the full
build had stopped on DR31), the units of the written file as OpenROAD reads them
with the sky130 Liberty (met2 1.691e-10 F/m and 892,857 ohm/m), the tech LEF routing pitch and
direction against the flow's ``make_tracks.tcl``, the rules variant per corner (min never above
nom over 163 compared points) and the tt solver values in the recompute bench at every corner.
A sampled report that did not say it was sampled (the reviewer's R5) no longer applies, since
nothing is sampled.

The CI budget of DR4 was measured again for this change, on a clean clone of ``f587270`` on 2
cores (``taskset -c 0,1``). ``.ci/run`` took 44.7 minutes: 1.9 for the tests with
the venv build, 36.6 for ``make run`` and 6.1 for ``signoff run``. The field
solver takes 28.6 minutes of ``make run`` (the tt settling series and the grid and box
checks), against 3.5 minutes in the plan's budget, and Magic 4.6 minutes for all three
corners, against 13 minutes for tt and a quarter of ss and ff. The run stays under the 50
minutes past which the plan samples the tt sweep, so nothing is sampled (results, section 14).

6. The neighbourhood model
==========================

The plan's second round (DR19 to DR23) concerns the neighbourhood model, which is now built. Each
is listed below with what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR19
     - high
     - Halo cases at 7.9 and 8.0 um lie far past met2's widest fit spacing; extrapolated, every
       solver family would be left out.
     - The solver model has its own spacings, doubling from the minimum while inside the halo
       (met2 0.14 to 4.48 um), interpolates in S / (S + H) and runs past the widest fit spacing to
       the lone line. The solver's held-out spacings lie between fit spacings and leave out the
       halo cases.
     - ``tests/test_neighbourhood.py`` (interpolation off the grid in W and S, in the last
       interval and towards the lone line, on tables whose corners all differ; no held-out name
       reaches the fit); ``tests/test_structures.py`` (held-out spacings inside the halo, one in
       the last interval and one past the widest, no halo case);
       ``solver_ground_unseen``, ``solver_coupling_unseen``.
   * - DR20
     - high
     - Over substrate the middle line still falls past N = 21, and a tabulated e(m) misses N = 21
       and 61.
     - e(m) carries a tail a / (m + b), g_inf is the endless bus, N = 21 and 31 are held out,
       and settling is judged against the model's endless bus.
     - ``tests/test_neighbourhood.py`` (recovery of a settled series and of one still falling
       at N = 31, 61); the N = 21 and 31 held-out buses in ``solver_ground_unseen``;
       ``build/model/tt/settling_agreement.csv``.
   * - DR21
     - high
     - buf_8 at ss is fast against the kit's tables past the plain bound.
     - Left-out rows ``enfringe:liberty:CELL/CORNER/present`` with the measured median.
     - ``tests/test_pending.py`` (open through leave-out and 'tool:' rows only);
       ``tests/test_medians.py``; the leave-out row of buf_8 at ss (section 7).
   * - DR22
     - medium
     - Which model feeds the later stages was not stated.
     - ``layer_rc.csv`` holds both models under ``extractor``. Later stages read the Magic model
       by default and take the solver model by name.
     - The recompute bench's ``model_`` figures, which take the neighbourhood model by name.
       The ladder rows read the Magic model (``ladder_replay``) and take the solver model by name
       (``solver_ladder_replay``). The stage and crosstalk benches are not built
       (``open:use_case_2:*``, ``open:use_case_3:*``).
   * - DR23
     - low
     - The accuracy rule matched gate rows by prefix, and the solver rows were not in its list.
     - Gate rows match by exact name, or as a signoff pattern that covers one. The solver rows
       are in the list.
     - ``tests/test_pending.py`` (every gate row refused, near names passed, patterns that
       cover a gate refused).

Building the model on the solver's data showed the changes below to the plan's form and
method. Each was found by fitting the 25 families at tt and reading the held-out errors.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR38
     - high
     - Every solver worker ran OpenBLAS with one thread per core on top of the pool's process
       per core. On 2 cores the same 21 met2 buses took 18.6 s against 11.4 s with one BLAS
       thread per worker, and on 8 cores the CPU time of one solve was 4.7 to 7.4 times that with one
       thread.
     - Each pool worker limits BLAS to one thread (``threadpoolctl``). The LU takes the
       minimum-degree order of A + A^T with diagonal pivots, since the free block is symmetric
       positive definite, which halves the factor time of the grid checks (853,077 nodes: 21 s
       to 9 s).
     - The run-time table of ``doc/results.rst``; ``solver_pitch_error`` and
       ``solver_box_error`` on the new order.
   * - DR39
     - high
     - With g_inf fitted beside the tail, the fit put g_inf of met2 over substrate at min
       spacing 20% below the endless bus (3.88 against 4.87 aF/um), and the middle line of N = 31
       came out 8.6% low.
     - g_inf is the endless bus's c_ground from the periodic solve, and only the edge terms are
       fitted.
     - The N = 31 held-out buses in ``solver_ground_unseen``.
   * - DR40
     - high
     - The edge line's own open-side term keeps falling as the bus widens: over substrate at
       min spacing it is 539% of g_inf with 2 lines beyond and 469% with 14. With one e(0)
       the edge line of N = 31 was 6.7% off.
     - The three terms nearest an edge carry a cross term in the far side's line count,
       e_m + cross_m / (n + cross_b). The offsets b and cross_b are shared by every spacing of
       one width, because an offset fitted per spacing drifted to its bound where the edge terms
       vanish and made the amplitudes jump between spacings.
     - ``tests/test_neighbourhood.py`` (recovery with the cross term); the edge lines of the
       held-out buses in ``solver_ground_unseen``.
   * - DR41
     - high
     - Over a far plane a coupling keeps more than 1% of c_ground out to k = 20 and beyond.
       Per-k values fitted to N = 15 cannot reach the k = 16 to 30 of N = 21 and 31.
     - Couplings carry free values up to the stated distance k = 7 and a law in ln k past it
       (slope, bend and edge factors growing with ln k), with a term for a pair that spans the
       whole bus. The share past k = 7 is reported (``beyond_share``).
     - ``tests/test_neighbourhood.py`` (far-coupling law recovered);
       ``solver_coupling_unseen``. The law still misses over a far plane at the narrowest
       held-out spacing (DR43, DR47).
   * - DR42
     - high
     - Between two planes the log of a coupling bends sharply in u = S / (S + H) with H the gap
       to the lower plane. PCHIP missed c_couple_1 halfway between two fit spacings by 7.8% to
       11.5%, and the lone-line run past the widest fit spacing missed it by 21% to 36% at
       16 sqrt(2) times the min spacing.
     - H between two planes is the plane-to-plane gap, coupling parameters take a cubic spline
       where four or more fit spacings hold them (ground parameters keep PCHIP), a held-out
       spacing is kept only between fit spacings, and the fit spacings run to 32 times the
       minimum where that lies inside the halo.
     - ``tests/test_neighbourhood.py`` (spline and PCHIP paths on linear tables);
       ``solver_coupling_unseen`` (two-plane families 0.8% to 1.9%). The run past the widest
       fit spacing is not judged by any held-out bus.
   * - DR43
     - medium
     - Eight one-plane families miss the coupling limit. The far-coupling law misses at 1.41
       times the min spacing, at c_couple_18 to c_couple_20 of the edge line of N = 21 and 31
       (met1, met2, met3 and met4 over substrate and met4 over li1, 5.5% to 10.4%). The run past
       the widest fit spacing misses c_couple_1 to c_couple_3 of the edge line (met1, met3 and
       met4 over substrate, met3 and met4 over li1, met4 over met1 and met2, 6.0% to 11.2%). In
       a trial with N = 19 added to the fit two of the first five came inside the limit, but
       N = 21 would then no longer test the tail, so it was not done.
     - The eight families are left out of ``layer_rc.csv`` and stand in ``signoff/pending``
       with their errors.
     - ``open:use_case_1:solver_left_out:*``.
   * - DR44
     - low
     - Fitting the rule model's coupling form to solver data divided by zero where every value
       of one neighbour distance shares one gap, because the seed fixed q from the two extreme
       gaps.
     - With one gap the seed takes q = 0.
     - The nearest-neighbour fits of all 25 families (``nearest_by_position.csv``).

The model then went through the project's design review, by one reviewer who had only the
specification, the plan and the change (the form, the sets and the code of the working tree
before commit ``8ee5d57``), and who worked cases on the solver's data of a full build and on 84
extra solves of the project's solver. The reviewer found five faults, listed here as
DR45 to DR49.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR45
     - high
     - Review. With an offset fitted per spacing, the ground fit of met2 over met1 at W 0.14 um,
       S 4.48 um stopped at its evaluation limit. With the limit raised, cross_b ran to 10,952
       and e_0 went negative, and the interpolation put the edge line at the held-out
       S = 3.168 um 2.8% off, though every fit spacing was within 0.05%.
     - The two offsets are shared by every spacing of one width and bounded at 1,000 (DR40).
     - The full build (every family and width fitted); the held-out S = 3.168 um buses in
       ``solver_ground_unseen`` (met2 over met1 0.44%).
   * - DR46
     - high
     - Review. Past the widest fit spacing the model ran linearly in u to the lone line:
       c_couple_1 of met2 over substrate was 26% high at S = 6.0 um and 60% at 7.9 um, and the
       held-out spacing 6.788 um of met3 and met4 had been dropped, where c_couple_1 missed by
       26% to 36%.
     - A value past the widest fit spacing runs to the lone line as a power of (1 - u) taken
       from the two widest fit spacings. Every family holds out one spacing past its widest fit
       spacing (6.788 um on met3 and met4, the geometric mean of the widest fit spacing and the
       halo elsewhere). On the reviewer's cases the error fell to 0.03% to 3.7% near a plane
       and to 5.6% to 13.7% over substrate.
     - ``tests/test_neighbourhood.py`` (the power by hand in four cases, and the run past the
       widest spacing); ``tests/test_structures.py``; ``solver_ground_unseen`` and
       ``solver_coupling_unseen`` on the spacings past the widest.
   * - DR47
     - high
     - Review. The far-coupling law misses in five families (DR43), and inside a wide bus too:
       c_couple_14 of the middle line of 101 lines of met2 over substrate at min spacing is
       6.674e-5 fF/um against the solver's 6.221e-5 (+7.3%, 1.2% of c_ground).
     - Not fixed. The fit never sees k past 14 nor a far pair more than 6 lines from both
       edges. Wider fit buses (N = 25, 41) would fix the law but take the tail test of N = 21
       and 31 away, and cost more solver time than CI has.
     - ``tests/test_wide_buses.py`` (the 101-line case, a listed miss); the five families in
       ``signoff/pending``.
   * - DR48
     - medium
     - Review. The settling comparison matched the counts as text, so "more than 7" against
       "more than 15" read as a disagreement (90 rows), and at held-out spacings the direct
       series held only N = 21 and 31, so the two-plane families read K = 10 where N = 5 is
       already within 0.32%.
     - A direct "more than K" agrees with any model count past K, an exact count only with the
       same count, and the direct series is the fit set's odd buses (N = 3 to 15) only. The
       model's count past N = 31 is printed as "more than 15"; its extrapolated K is kept in
       the file as a column and is not a result.
     - ``tests/test_neighbourhood.py`` (consistent counts in five cases, an unreadable count
       fails); ``build/model/tt/settling_agreement.csv``.
   * - DR49
     - medium
     - Review. No width was held out, and the last fit interval of met3, met4 and met5 held
       no held-out spacing. Solved by the reviewer, W = 0.21 um was within 1.35% on c_ground,
       and the last intervals within 3.2% on c_couple_1.
     - The met2 families hold out W = 1.5 times the min width at their two narrowest held-out
       spacings (N = 6, 14, 31), and every family holds out a spacing in its last interval.
     - ``tests/test_structures.py``; ``solver_ground_unseen`` and ``solver_coupling_unseen``.

The reviewer found no fault in the following: the new LU order gives a Maxwell matrix equal to
the default one to 5e-15 (met2 over met1, N = 15) and the same endless bus; every one of the 317
grid and box cases lies within 0.5%; the held-out c_ground of N = 21 and 31 is within 1.47%,
and the middle line of 61 and 101 lines of met2 over substrate within 1.75% (the 61-line case is
a test in ``tests/test_wide_buses.py``); the share past k = 7 of the 101-line middle line is
59.8% of c_ground in the model against 57.0% in the solver; the two-plane families are within
1.9% on every held-out case; and no held-out bus reaches the fit.

The CI budget of DR4 was measured again for this change, on a clean clone of ``50eac16`` on 2
cores (``taskset -c 0,1``). ``.ci/run`` took 39.6 minutes: 1.8 for the tests with the venv
build, 31.9 for ``make run`` and 5.9 for ``signoff run``. At tt the field solver takes 11.9
minutes for the model's fit and held-out buses, 8.7 for the grid and box checks and 1.9 for the
model fits and the nearest-neighbour forms, against 28.6 minutes for the smaller settling series
and its checks before DR38. The run stays 10.4 minutes under the 50 past which the plan samples
the tt sweep (results, section 14).

7. The driver and receiver cells
================================

Characterising the five combinational cells showed the following. Each was found by comparing
the project's tables with signoff's own ngspice runs (``signoff run --only arcs``) or by timing
the decks, and each fix was measured again the same way.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR56
     - high
     - With the maximum step at tstop / 200 (DR10), seven of 185 arcs items missed signoff's
       runs at tt, among them the buf_8 fall transition at 1.77 ns input transition and 2.3 fF
       (+7.7%) and the a21oi_2 B1 fall transition at 23 ps and 35.5 fF (+6.9%). The stop time
       is set by the input ramp and the settle time, while the output edge is fast, so the
       step spanned half of the edge.
     - Each batch of points runs twice. The first pass (tstop / 200) finds each point's delay
       and output transitions, and the second sizes its window from them (ramp, delay and five
       transitions) and bounds its step by the faster output transition and the input ramp
       (the rule is in results, section 15.1). An eighth of the transition alone missed the
       a21oi_2 B1 fall delay at ss, 1.77 ns and 0.5 fF by 1.45 ps (40.6 ps in signoff's run,
       40.9 ps at a 0.1 ps step).
     - signoff ``arcs`` at every corner; ``tests/test_cells_ngspice.py`` (a refined point
       against a second deck at a 0.1 ps step, within 1% or 1 ps).
   * - DR57
     - medium
     - A sweep by ``alterparam`` and ``reset`` re-reads the whole model file at every point:
       98 points of mux2_4 took 10.5 s, and 7.9 s of it stayed when every transient was cut
       to 20 ps.
     - Points change the devices with ``alter`` (the input's PWL vector, the load capacitor and
       the side inputs' sources), which needs no reset. A point gave the same delay as a fresh
       deck to every printed digit.
     - The characterisation time in the budget (results, sections 14 and 15.5).
   * - DR58
     - medium
     - The first energy took leakage off as the supply current at each window's end times the
       window. Where internal nodes had not settled there, that current was far above leakage:
       mux2_4 from A1 gave 28.5 fJ of rise plus fall energy at 10 ps and 0.5 fF, against 44.6
       to 46.3 fJ in signoff's run.
     - Leakage is the static supply current of the vector each window ends in, from the states
       run. On the rising edge the charge still owed to the load at the window's end is added
       back before the load's C vdd^2 is taken off. The same point then gave 45.3 fJ.
     - ``tests/test_cells_ngspice.py`` (each edge's energy against a one-edge deck with a long
       window, within 3%); signoff ``arcs`` energy items.
   * - DR59
     - medium
     - signoff's ``reference`` item is one median per corner. With every cell in the library
       the ss median was 21.5%, under the 25% for plain netlists, while buf_8 alone was at
       26.7%.
     - The median is measured per cell from signoff's reference tables
       (``python -m enfringe.cli cell-medians``), and a cell past 25% at a corner is left out of
       that corner's Liberty under signoff's key with its median (DR21).
     - ``tests/test_medians.py`` (a median just past 25% in both orders, a garbled or missing
       table fails); the leave-out row of buf_8 at ss.
   * - DR60
     - medium
     - With buf_8 left out at ss, the first techmap, which built every buffer from buf_8, could
       not map the sample design there. Synthesis also left a three-input NOR as two ORs and
       an inverter, so nor3_1 always had one input repeated, and a Liberty function of nor3_1
       that ignored B passed the proof.
     - Each gate of the techmap has fallbacks built from the other cells, chosen by the cells
       the Liberty holds. Yosys's ``extract`` gathers the three-input NOR and AOI patterns
       first, so nor3_1 and a21oi_2 get three distinct inputs.
     - ``tests/test_mapping.py`` (every library with one cell removed maps and proves, a
       nor3_1 function that ignores any one pin fails the proof).
   * - DR61
     - medium
     - With the cells added, ``.ci/run`` on a clean clone of ``fbc5d26`` took 53.7 minutes on 2
       cores, past the 50 at which the plan has CI sample the solver's tt sweep.
     - CI gives the field solver its fixed list of seven families (met2 over substrate and over
       met1, the four two-plane families, li1 over substrate), each solved, checked and modelled
       as in a full run. A user's ``make run`` solves all 25. The run report of such a run
       names the families the solver took, so a sampled report says so (the reviewer's R5 of
       section 5).
     - ``tests/test_structures.py`` (the list, and the families solved per corner with it);
       ``tests/test_flow.py`` (the report's line with and without the list);
       ``.ci/run`` on a clean clone of ``16aad48``: 39.3 minutes (results, section 14).

8. Review of the cells
======================

The characterisation, the Liberty writer, the mapping bench, the verdict rule and the CI family
list then went through the project's design review, by one reviewer who had only the
specification, the plan and the change (``git diff 6e3031f 3da90e8``) with its built tree. The
reviewer wrote decks and measurement code of their own (each input edge from the operating point,
a fixed 0.25 ps step, the kit's ``sky130.lib.spice`` corner), which agreed with the written
tables within 0.04 to 0.2 ps at 20 grid points, and found nine faults, listed here as DR62 to
DR70.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR62
     - high
     - Review. Between grid points the tables missed 5% or 2 ps, which nothing gated and
       signoff's one sample per table did not find: inv_1 cell_fall at ff, 0.863 ns and
       2.648 fF, -23.11 ps against -20.16 ps; nor3_1 C cell_fall at ff, 1.288 ns and 8.18 fF,
       -8.4%; past 1.5 ns up to -21.4% (a21oi_2 B1 when !A1&A2 at ss, 2.581 ns). The corners of
       each cell agreed within 0.04 ps, so bilinear interpolation, not the runs, was off.
     - A second stage runs every cell centre of each arc's grid and splits a cell whose centre
       misses 5% or 2 ps on both axes (at most 4 more values per axis). The bench ``between``
       compares every written table with those runs at every centre of its final grid, and the
       row ``cells_between`` holds the worst to 1 (an accuracy gate).
     - ``tests/test_characterise.py`` (a cross term is exact, a bump splits its cell, the cap
       leaves the miss recorded, each limit just past); ``tests/test_between.py``;
       ``tests/test_cell_model.py`` (lookup off the grid in both axes and the last intervals);
       the ``cells_between`` row.
   * - DR63
     - medium
     - Review. Once an axis reached its four values, the halves of the intervals added in that
       round were never checked, so ``capped`` and the error left were understated: a table of
       x cubed reached no cap, yet the final grid's midpoint between 0.63 and 1.2025 erred 14.6
       times the limit.
     - ``capped`` now records that the cap was reached, and the cell centres of DR62 cover what
       the first stage leaves unchecked; the worst centre of the final grid is reported.
     - ``tests/test_characterise.py`` (the cap is recorded); ``build/cells/CORNER/grid.csv``
       (``between_worst``).
   * - DR64
     - high
     - Review. The verdict rule took only rows whose NAME part was exactly ``enfringe``, while
       signoff also applies rows whose NAME is a pattern: ``enfringe*:spec:yosys_equivalent``
       would have let CI pass with a failed proof.
     - Every row whose NAME part matches the configuration's name as a pattern, or names one of
       its variants, is the configuration's own and must be a leave-out or 'tool:' row.
     - ``tests/test_pending.py`` (six pattern forms refused, four other names not counted).
   * - DR65
     - medium
     - Review. A leave-out row passed with any number and a percent sign in its reason, such as
       "left out before any measurement; the bound is 25%".
     - After the main sign-off, CI measures every cell again (``signoff run
       build/enfringe_every_cell.toml --only reference`` on ``build/lib_all``) and fails unless
       every cell past 25% at a corner is left out there and each leave-out row states that
       median to two decimals.
     - ``tests/test_medians.py`` (five disagreeing rows fail, the matching row passes);
       ``.ci/run``.
   * - DR66
     - medium
     - Review. Leakage was mostly ngspice's default gmin current: inv_1 with A low at tt gave
       3.462 pW, against 0.225 pW at a gmin of 1e-15 S (the kit's table gives 0.196 pW), and
       a21oi_2 with every input low at ff 15.31 against 0.116 pW.
     - The states deck sets gmin to 1e-15 S, and so does the second deck of the leakage test.
     - ``tests/test_cells_ngspice.py`` (each state against the off transistor alone, within 10%:
       the default gmin fails it); signoff ``arcs`` leakage items, which print both values.
   * - DR67
     - medium
     - Review. A cell file with the B1 groups of a21oi_2 removed was read and written without
       error, and signoff only noted the missing arc.
     - A cell file must hold a timing group from every input, one unconditioned energy group
       per input, no group from a pin that is no input, and each input vector's leakage once.
     - ``tests/test_cell_model.py``.
   * - DR68
     - low
     - Review. Internal energy was the mean over side states that behave differently: mux2_4
       from S at tt, 10 ps and 0.5 fF, 26.43 fJ of rise energy from states of 20.17 and
       33.01 fJ.
     - Where a state lies more than 10% (or 0.5 fJ) from the mean, each state gets a
       conditioned ``internal_power`` group beside the mean.
     - ``tests/test_between.py`` (a state 15% apart gets groups, one 5% apart does not).
   * - DR69
     - low
     - Review. Each edge starts from the operating point of its vector. After an A1 edge 15 ns
       earlier, a21oi_2 at ss, 0.63 ns and 0.5 fF gave a rise transition of 96.35 ps against the
       table's 91.18 ps (+5.7%), through an internal node of the stack.
     - Not changed. The convention is stated in the results (section 15.1); a toggled history is
       not characterised.
     - Results, section 15.1.
   * - DR70
     - low
     - Review. CI's solver gates judged 7 of the 25 families, without the two that set the full
       run's worst held-out coupling (met4 over met3) and box change (met4 over substrate).
     - Both are added to CI's fixed list, which now holds nine families.
     - ``tests/test_structures.py``; results, section 14.

The reviewer found no fault in the following: the header copied at tt, ss and ff (thresholds,
units, load unit, operating conditions, voltage maps and the ramp driver waveform equal the
kit's); the straight ramp against every row of the kit's waveform; the slowest-state rule (the
unconditioned tables equal the slowest state at 100 off-grid points of a21oi_2 B1 at ss and at
five of mux2_4 S at ff); the sense of each edge's energy (inv_1 at ss: 3.846 against 3.848 fJ
rising and -1.296 against -1.295 fJ falling); the pin capacitance; the mapping bench, its
fallbacks and its proof through the Liberty's functions; and the verdict rule with exact names.

9. Third review of the plan: use case 2
=======================================

Before the ladders and the stage timing were built, the plan's sections on them went through a
third review by one reviewer who had only the specification, the plan and the two work items,
and worked cases with ngspice-45, OpenSTA 3.1.0 and the landed build's Magic and solver tables.
Its six findings are kept here with the part that carries each. The stage timing is not built
yet then, and DR50 and DR52 are now covered by its parts.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR50
     - high
     - OpenSTA and its ``write_path_spice`` deck count every coupling as grounded at full value,
       while the planned replay held the neighbours by their drivers: buf_8 into the middle of
       5 lines of met2 over met1 arrived 28.3% later with grounded couplings at 1 mm.
     - The stage replay grounds each coupling at full value; the held-neighbour gap is a
       stretch figure beside use case 3.
     - The reference network of every stage replay (``grounded_network``) and the held gap
       column of the stage table, with the stretch rows ``stage_held_gap_CELL``: -0.2% to -54.6%,
       and for buf_8 at 1,195 um of met2 -25.8%, or 34.7% in DR50's form (results, section 17.3).
   * - DR51
     - high
     - The replay's source resistance and ramp were open. With one section the Elmore delay
       stays exact, so at 1 kohm and 1 ns the one-section fault moved the row by 1.06% at most.
     - The driven line takes a 20 ps ramp through 100 ohm, the other lines are held through
       100 ohm, and each fault must move its row by three times the bound.
     - ``enfringe/prove/ladders.py`` (``BUS_STIMULUS``); the fault margins of results section
       16.3: one section 16.39%, ground at the driver end 6.14%, against 1%.
   * - DR52
     - medium
     - ``report_dcalc`` prints nothing for a wire arc, the deck holds the net's R and C inside
       the driver's stage subcircuit, and without clock and I/O delays ``write_path_spice``
       finds no path.
     - Wire delay and receiver slew from ``report_checks -fields {slew cap}``, the net lines cut
       from ``* Net NAME`` to ``.ends``, a virtual clock with I/O delays.
     - ``enfringe/prove/stage.tcl`` and ``stage_sta.py``; ``tests/test_stage.py`` fails on a
       garbled or missing ``report_checks``, ``report_dcalc`` or deck, and on a deck whose net
       lines cannot be found.
   * - DR53
     - medium
     - The neighbourhood model carries couplings to k = 7. On li1 over substrate the N = 9
       edge line's c_couple_8 alone moves the far-end delay by -0.91%, and at distance 2 the
       row missed by 6.6% to 8.7%.
     - The solver row takes N = 5 and 7 at distance N - 1, the paper row distance 2.
     - ``solver_ladder_replay`` (0.0734% worst) and its fault entry ``second_neighbour_solver``
       (17.51%); ``build/replay/ladders.csv`` gives each line's dropped share at distances 1
       and 2 (li1 over substrate: up to 12.4% and 5.8% of a line's total).
   * - DR54
     - low
     - A coupling listed once in SPEF counts for one net only in OpenSTA: the middle line read
       0.16 pF against 0.28 pF.
     - Each coupling stands in the ``*CAP`` of both nets it joins.
     - ``tests/test_spef.py`` (a SPEF with each coupling in one net reads 72 against 82 fF);
       the rows ``spef_warnings`` and ``spef_total`` on every written SPEF.
   * - DR55
     - medium
     - The plan's remaining rows, the K_ref runs and the fault reruns would have put CI past
       60 minutes while the budget still showed 3.5 minutes for the solver.
     - The budget is measured on each change, references are stored in ``build/replay`` so
       that a fault reruns only the reduced ladders, and CI solves a fixed family list.
     - Results, section 14.

The reviewer also rebuilt the crosstalk paper's circuit as an RC network and found 179 mV,
38.7 mV and 434 mV against the paper's 700 mV, 110 mV and 1.9 V. The paper's circuit has
inductance. The project's reduced model gives 179.16 mV, 38.70 mV and 434.45 mV (stretch rows
``paper_glitch_line5``, ``paper_glitch_line6``, ``paper_glitch_line4``).


10. Review of the ladders
=========================

The ladders, the matrix reader, the SPEF writer and reader, the references, the replay rows and
the planted faults then went through the project's design review, by one reviewer who had only
the specification, the plan, the work item and the change (``git diff 2d8e06c 09358be``) with
its built tree. The reviewer wrote decks of their own (an ngspice LTRA line, a coupled pair at
400 sections) and reran the five faults on copies, and found the three faults below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR71
     - medium
     - Review. Nothing checked the SPEF's resistances: with every ``*RES`` value divided by
       1000, every test and row passed, and OpenSTA read a wire delay of 0.0001 ns for a line
       whose ladder has an Elmore delay of 123.5 ps.
     - The bench ``spef`` also reads OpenSTA's wire delay to each receiver pin, rising and
       falling, which must lie between ln 2 and 1 times the ladder's Elmore delay with that
       pin (row ``spef_wire``, 1%).
     - ``tests/test_spef.py`` (the 1000 times slip fails; twice and half the resistance fall
       outside; each end of the interval just past); the row ``spef_wire``.
   * - DR72
     - low
     - Review. The test of DR1 followed absolute imports only: ``from ..write.ladder import
       section_count`` in ``prove/reference.py`` loaded the builder and the test still passed.
     - The import walk resolves relative imports, and a second test imports the reference path
       in a fresh interpreter and finds no ``enfringe.write`` module loaded.
     - ``tests/test_reference.py`` (a probe package with a relative import; both tests fail on
       the reviewer's line).
   * - DR73
     - low
     - Review. The design review cited results that were not committed yet, and figures of an
       earlier build, and a draft gave a false reason for the worst length (the section count
       is 10 at 0.5 and 1 mm alike).
     - Both documents take their figures from one named run, and the worst length is explained
       by the reference's step from 10 to 20 sections.
     - Results, sections 16.2 and 16.5.

The reviewer found no fault in the following: the five planted faults, each caught for its
stated reason (one section 16.39%, ground at the driver end 6.14%, pF as fF 99.85%, second
neighbour 70.96% on the paper and 17.51% on li1, where dropping c_couple_2 alone gives 13.98%);
the pi ladder against an LTRA line (-0.004% at 10 sections); the convergence rule, which is of
second order, so a reference's own error is about a third of its last change; a 20 times finer
step (0.008% in delay); the echo precision; a delay measured at the wrong node, which fails the
clean row; Magic's line resistance against the sheet resistance; the Elmore delay against R C / 2
on all 610 ladder lines; the reader's units and its refusals; and OpenSTA's reading of the pins,
directions and name map.

11. Findings for the stage timing
=================================

Before the stage timing is built, a prototype outside the project read this build's tt Liberty
and the SPEF of 5 lines of met2 over met1, 1 mm, in OpenSTA 3.1.0, wrote the path deck with
``write_path_spice`` and replayed it in ngspice. It found the three faults below in the plan's
account of the deck, which the stage timing carries.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR74
     - high
     - The deck drops the receiver's output load: ``set_load 0.005`` on the output port became
       a 1e-4 ohm resistor and no capacitor. buf_8 rising into the middle line then arrived at
       0.3988 ns in ngspice against 0.4878 ns with the 5 fF and the corner's 25 C restored, 18%
       early; the temperature alone moves it by about 0.1%.
     - The stage code adds the receiver's load to the deck.
     - ``enfringe/prove/stage_replay.py`` (``Cload`` on the path's end) and the hand-built deck
       of ``tests/test_stage.py``, which carries the same 5 fF.
   * - DR75
     - medium
     - The deck sets no temperature, so ngspice runs the corner's devices at 27 C, and it
       measures nothing (``.print`` only).
     - The stage code sets the corner's temperature and replaces the print with 50%
       measurements from the driver input to the receiver output, failing on an unset one.
     - ``enfringe/prove/stage_replay.py``; ``tests/test_stage.py`` (an unset, negative or
       garbled measurement fails).
   * - DR76
     - low
     - OpenSTA 3.1.0 has no ``-spice_directory`` option: ``write_path_spice`` takes
       ``-spice_file PREFIX`` and writes ``PREFIX_1.sp`` and ``PREFIX_1.subckt``, with
       ``-path_args``, ``-lib_subckt_file``, ``-model_file``, ``-power`` and ``-ground``.
     - The stage Tcl uses these options; the indented copy of the cell subcircuits works as
       planned (the kit netlist fails with error 1605).
     - ``enfringe/prove/stage.tcl``; each deck's cells are checked word for word against the
       corner's indented copy (``tests/test_stage.py``).

With the load and temperature restored and the net's lines replaced by a 40-section ladder of
Magic's extraction with each coupling grounded, the prototype's arrivals at the receiver output
were, in OpenSTA and ngspice: buf_8 rising 0.4732 and 0.4877 ns (-3.0%), falling 0.4541 and
0.4550 ns; inv_1 rising 1.3684 and 1.3675 ns, falling 2.2101 and 2.1973 ns. At 1 mm inv_1 is past
its 1.5 ns slew limit, so that length lies outside its stage lengths. These runs are not part of
the project's results.

12. Findings while building the stage timing
============================================

Building the stage timing found the faults below. Each came from a run of the stage, whose
numbers are given, and each is covered as stated.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR77
     - high
     - The first stage run left the driver's other inputs as unconstrained ports. OpenSTA then
       merged the slews of their own arcs into the driven pin: a21oi_2 from B1 rising at ss,
       into 220 um of met2 over met1, had 0.594 ns at Y, the slew of the A1 arc, against
       0.325 ns in ngspice, and arrived 15.6% late against the replay of its own deck. Eight
       a21oi_2 points were past 10%.
     - The stage Verilog ties the other inputs to a state in which the timed pin alone sets
       the output (DR82 chose which). OpenSTA then times the conditional arc of that state, and
       ``write_path_spice`` holds the same levels, which the replay checks.
     - ``tests/test_stage.py`` (the tied pins in the stage Verilog); the a21oi_2 rows of the
       stage table (results, section 17).
   * - DR78
     - medium
     - Magic keeps its grid as a single-precision float (0.004999999888 um). The drawing check
       of ``enfringe/rc/bus.tcl`` allowed 0.1 nm, so a 5,990 um line (buf_8 on met3 over
       substrate at ff) read 0.13 nm off the grid and its extraction failed.
     - The grid is rounded to the picometre before the check.
     - ``tests/test_extract.py`` (a 5,990 um bus, which fails with the old check).
   * - DR79
     - medium
     - ``write_path_spice`` writes ``.tran 1e-13 STOP``, and ngspice then caps its step at
       0.1 ps: one buf_8 deck at 1 mm took 4.7 s, against 0.43 s at a 5 ps step, with 0.001%
       change in the arrival.
     - Each replay takes the smaller of a tenth of the input ramp and 1/250 of OpenSTA's window
       as its step. Halving that step twice moved no arrival of a buf_8 and an inv_1 group
       (32 runs) by more than 0.04%.
     - ``enfringe/prove/stage_replay.py``; the hand-built deck of ``tests/test_stage.py``,
       which runs at a fixed 0.5 ps and agrees within 0.2%.
   * - DR80
     - low
     - ``report_dcalc`` prints one block for each timing group without its ``when``, so a cell
       with conditional arcs lists the same arc several times (a21oi_2 from B1: four), and
       a parser that expects one arc stops.
     - Every group is read, and the cell arc is the group whose delay equals the path's; no
       match is an error.
     - ``tests/test_stage.py`` (two groups, a match and a miss).
   * - DR81
     - low
     - ``write_path_spice`` prints element values with four significant digits, so the deck's
       own ladder differs from the SPEF by up to 0.05% an element.
     - The delay-calculation term is measured on the deck as written, so the rounding is part
       of it; the network column (deck ladder against reference, both in ngspice) shows its
       size.
     - The network column of the stage table.

Two choices differ from the work item's text. The replays of a driver and corner loop by
``alter`` on every element of the net, not by ``alterparam``, which needs a ``reset`` that reads
the model files again (80 ms a run, DR57); runs share a process only where their decks match
apart from values, so a driver and corner takes one process for the reference, one for the held
bus and one for each section count of its decks' own ladders. The input slew is 0.1 ns at every
stage, inside every driver's table; the reviewer found every row within 10% at 0.5 and 1.5 ns too.

13. Review of the stage timing
==============================

The stage timing then went through the project's design review, by one reviewer who had only
the specification, the plan, the work item and the change (``git diff 5083567 04902b5``) with
the build of a run with two lengths. The reviewer wrote a harness and decks of their own (a
hand-built a21oi_2 stage, other input slews and loads, other side states, a step ten times
finer, mutated decks) and found the faults DR82 to DR88 below. DR82 to DR87 are mended, and DR88
is reported and stays open. DR89 was found while mending DR82.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR82
     - medium
     - Review. The first sensitizing state of a21oi_2 from B1 (A1 = A2 = 0) is its fastest.
       With the pins tied there, OpenSTA took that state's delay (0.8089 ns) but merged the
       slowest arc's slew (1.472 ns, against 1.091 ns in ngspice) into Y, so the receiver was
       timed at the wrong slew (1% of the arrival), and the arc that a design is timed on was
       never compared.
     - The other inputs are tied to the slowest state: the one whose conditional arc has the
       largest mean cell delay in the corner's characterised tables, or the first state where
       the tables hold no conditional arc because the states lie together.
     - ``tests/test_stage.py`` (the slowest state in either order, and the first state
       without conditional arcs).
   * - DR83
     - medium
     - Review. mux2_4 from S sets X both ways, but only its positive arc was timed. Its negative
       arc has the larger arrival for a falling S: OpenSTA 1.3434 ns against 1.3913 ns in
       ngspice (-3.44%) at 1,790 um of met2.
     - A pin that sets the output both ways is timed once for each sense, with the other
       inputs tied to the slowest state of that sense (``mux2_4_S_pos``, ``mux2_4_S_neg``).
     - ``tests/test_stage.py``; the mux2_4 S rows of the stage table.
   * - DR84
     - medium
     - Review. A failed ``alter`` in a grouped ngspice process leaves the element at its last
       value and the run goes on: a misnamed capacitor printed ``Error: no such device`` and
       its arrival was accepted.
     - Any error line in a group's log fails the group.
     - ``tests/test_stage.py`` (a misnamed alter in a two-run group, run in ngspice).
   * - DR85
     - low
     - Review. Nothing tied the replay's temperature and supply to the Liberty's. The deck sets
       no temperature, and 27 C in place of 100 C moved an ss arrival by 17%.
     - The stage fails when the Liberty's ``nom_temperature`` or ``nom_voltage`` differs from
       the corner's replay temperature or the deck's supply.
     - ``tests/test_stage.py`` (a Liberty at 27 C and one at 1.6 V fail at tt).
   * - DR86
     - low
     - Review. The deck reader accepted a net capacitor to another net's node and a net whose
       resistors did not reach the receiver.
     - Every net capacitor must go to ground, as OpenSTA's deck grounds each coupling, and the
       net's resistors must join the driver's output to the receiver's input (networkx).
     - ``tests/test_stage.py`` (both mutations fail).
   * - DR87
     - low
     - Review. Slews were not judged. OpenSTA's receiver input slew was up to 25% off
       ngspice's (buf_8 at ff on met3, falling), and at some longest lengths ngspice's slew
       passed 1.5 ns (up to 1.530 ns) while OpenSTA's stayed within it.
     - The stage table holds the receiver slew error, the benches print its worst per driver
       (stretch rows ``stage_slew_CELL``), and ``make run`` names every longest length whose
       replayed slew passes the limit. The length rule stays on OpenSTA's slew, which a
       design's ``max_transition`` check reads and which is fixed before any comparison.
     - Results, section 17.
   * - DR88
     - medium
     - Review. At their longest lengths a21oi_2 at tt (7.4% to 9.5%) and mux2_4 at tt on met3
       over substrate (4.5%) load their outputs past the Liberty's ``max_capacitance``, the last
       load index, so OpenSTA extrapolates their tables. The stage errors there are small
       (within 3%), but the plan's budget has no term for it.
     - The stage table holds each point's load against ``max_capacitance``, and ``make run``
       names every stage past it. Extending the characterised load axis to the slew-limit
       load is not built.
     - ``signoff/pending`` (``open:use_case_2:stage_load_axis``); results, section 17.
   * - DR89
     - low
     - Found while mending DR82. With the other inputs tied, OpenSTA takes the delay of the
       conditional arc they select but merges the slew of the cell's default arc into the
       driven pin where that is larger: mux2_4 from A0 carried 11.3% more slew at X than its own
       arc gives (ss, 240 um of met3).
     - The stage table holds the path's slew and the selected arc's driver waveform slew side by
       side; this is OpenSTA's way with a default arc beside conditional ones, and the stage
       error includes its effect on the receiver.
     - Results, section 17.4 (mux2_4 from S at most 0.57%; the other drivers 0).

The reviewer also found that the held gap is (held - grounded) / grounded, while DR50's 28.3% is
grounded over held: the same case reads -22% in the project's form. Results section 17 gives
both. The reviewer found no fault in the following, each by runs: the stage rows against an
independent harness (within 0.1%); a hand-built a21oi_2 stage without ``write_path_spice``
(+0.05%); a step ten times finer (0.055% at most in arrival); grouping runs of different
circuits into one process, in both orders, against one process a run (identical to every
printed digit); input slews of 0.1, 0.5 and 1.5 ns and loads of 5 and 20 fF (every error within
10%, the worst buf_8 at ff, -8.83%); the delay-calculation term, which with the line lumped is
within 1%, so buf_8's -6.3% at 2,390 um is the delay calculator; the terms, whose product
(1 + delay calculation)(1 + network) - 1 is the stage error; the deck's four-digit values and the
Liberty ramp (under 0.02% each); the corners' temperatures, supplies and models; the length rule
(inv_1 at tt keeps 500 um at 1.478 ns, 510 um gives 1.508 ns); and the held network's quiet lines
and the gap's sign.

14. Review of the CI cut
========================

Before CI was cut, one reviewer read the work item, the budget of results section 14, the
landed code and a clean-clone CI build, and computed the savings. The first five findings below
are the review's, and DR100 to DR102 were found while building the cut.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR95
     - high
     - Review. Running the recompute bench at tt alone would drop the ss and ff figures that
       results section 11 documents (Magic, near plane: -0.08% at ss, +8.14% at ff), and the
       bench is their only source. The saving was also overstated: tt and ss ran together, ff
       alone with one core idle, about 163 s in all.
     - All three corners stay. The bench writes its 24 decks a corner first and runs them on
       the job pool, so the ff run takes both cores.
     - ``tests/test_recompute.py`` (pooled runs return in deck order, one failed run fails the
       figure, the figures keep plane and line count apart); the recompute rows at three
       corners in CI's sign-off (results, section 14).
   * - DR96
     - high
     - Review. A fixed sample of cell centres misses where the worst centre moves between
       corners (inv_1 A at 1.288 ns and 0.92 fF at tt, 4.597 ns and 271.8 fF at ss), 8 of 33
       arc-corners stand above 0.83 of the bound, and a committed grid goes stale when a deck,
       tolerance, window rule or model file changes.
     - CI runs every grid point and every cell centre of each arc's committed final grid. The
       grid carries a digest of the arc's inputs (deck templates, characterisation code,
       corner header and every model file it includes, cell netlist, kit grid, ngspice binary),
       and an arc whose digest differs is refined whole. A cell whose arcs all kept their
       digests must write the full run's file byte for byte, or the cell flow fails.
     - ``tests/test_cells_ngspice.py`` (the committed grid writes the whole run's files byte
       for byte, a changed digest refines the arc whole, a differing cell file fails);
       ``tests/test_final_grid.py``; ``cells_between`` and ``samples-check`` in CI.
   * - DR97
     - medium
     - Review. The solver's CI list left out met5 over li1, which sets the full run's
       ``solver_ground_unseen`` (1.08831% against 0.524524% in CI), and a grid and box check of
       the worst structure alone (li1 over substrate, 0.4986% of 0.5%) misses the next ones at
       0.4115% and 0.3972%.
     - The family list holds the worst family of each held-out figure, every written family
       above half the limit and the families that other parts of CI read, each with its
       reason. The grid and box checks keep every case above half the limit (38 of the full
       run's 317 with the largest c_ground change of each check). Either list gives way to the
       whole work when the digest of its inputs changes.
     - ``tests/test_samples.py`` (picks in both orders and just past half the limit, a changed
       digest gives the whole work, a listed case that no longer exists fails);
       ``solver_ground_unseen``, ``solver_coupling_unseen``, ``solver_pitch_error`` and
       ``solver_box_error`` in CI, which ``samples-check`` holds to the full run's figures.
   * - DR98
     - low
     - Review. pytest-xdist's default distribution builds each module fixture (the wide-bus
       solves, the stage timing, the inverter runs) once per worker, and each worker's job pool
       takes both cores.
     - ``--dist loadfile``, one job pool worker a test worker, pytest-xdist in the test extra.
     - ``make test``'s time (results, section 14).
   * - DR99
     - medium-high
     - Review. A cut to 2,700 s measured on a fast run is about 2,970 s on a slow one, and with
       the 635 s still to come reaches 3,605 to 3,670 s.
     - The target is 2,600 s on 2 cores on today's content.
     - CI's measured time (results, section 14).
   * - DR100
     - high
     - Building. A committed grid alone does not give the full run's tables. The window and
       step of each point's transient are sized from the points measured around it before it
       ran, and a cell centre's from refinement midpoints that are not on the final grid, so a
       run of the final grid with fresh windows differs in the last digits.
     - The committed grid carries the window of every grid point and centre as the full run
       kept it (``ci/cells_windows.csv.gz``). Runs of the same points in one batch, in reverse
       and one a process gave the same values to every printed digit (inv_1 A at tt, a21oi_2
       B1 at ss, mux2_4 S at ff), so a point's value does not depend on its batch.
     - ``tests/test_cells_ngspice.py`` (byte for byte); the cell flow's own check of every
       cell file.
   * - DR101
     - medium
     - Building. The samples' digests include the numpy, scipy and pandas versions, and the
       Makefile installed the newest ones, so a package release would have made CI solve and
       check every family whole (over 20 minutes more) on the day it appeared.
     - ``ci/constraints.txt`` holds the versions of the full run behind the samples, and the
       Makefile installs with it.
     - ``.ci/run`` on a clean clone.
   * - DR102
     - medium
     - Building. CI timed the stages at the longest length and 1/8 of it. In the full run 6 of
       the 12 stage edges above half the 10% bound lie at 1/4 or 1/2, among them a21oi_2 from B1
       at ss at 1/4 (-5.76%), which sets that driver's row at ss, so CI's row read -5.00%.
       Timing all four lengths in CI took 253 s against 154 s.
     - CI keeps the two lengths and adds the stages that ``ci/samples.toml`` lists: each
       driver's worst stage at each corner and every stage above half the bound. Their digest
       covers the stage code, OpenSTA, ngspice, Magic and the Liberty, cell files, model header
       and Magic model that CI has just built, and a changed digest times every stage.
     - ``tests/test_samples.py`` and ``tests/test_stage.py`` (the picks, the digest, the
       sample's stages); the stage rows in CI, which ``samples-check`` holds to the full run's.

15. The crosstalk bound
=======================

The third review of the plan (DR90 to DR94) measured use case 3's cost and the neighbour distance
of its solver row before it was built. DR103 to DR106 were found while building it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR90
     - high
     - Review. With buf_8 and inv_1 cells every case costs 0.55 s (5 lines) to 0.83 s (7 lines),
       and the li1 line a 25 ns window: 2,286 runs, about 1,140 s of CI on 2 cores.
     - Every combination runs with linear drivers read from the corner's Liberty (buf_8's output
       resistance and ramp for the aggressors, inv_1's for the holder, by the rule of results
       section 18.1); the cells replay every victim's all-aggressor cases and each direction's
       worst. One ngspice process runs every case of a bus, network, corner and driver kind,
       changing sources and switch resistors with ``alter``.
     - ``tests/test_crosstalk.py`` (the linear driver against inv_1's own run into 50 fF, within
       1.1%; the replayed cases in both orders); the rows ``xtalk_glitch``,
       ``xtalk_solver_glitch`` and ``xtalk_paper_glitch`` and CI's measured time (results,
       sections 18.4 and 18.10).
   * - DR93
     - medium
     - Review. The solver row took the family's settling count as its neighbour distance, but li1
       over substrate settles past 7 lines, so on N = 7 both planned distances keep every
       coupling.
     - The Magic and solver rows gate at N - 1 and the paper's at 2. The li1 bus's reduced ladder
       also runs at every distance from 1 to N - 1 on every case, linear and cells, and the
       smallest distance from which on every case meets the bound is a stretch row.
     - ``tests/test_crosstalk.py`` (the smallest distance with a later miss and with none);
       ``xtalk_solver_distance``, 3 in the crosstalk run of results section 18.5.
   * - DR103
     - medium
     - Building. With windows of 3 time constants, 2,000 linear steps and a cell step of a tenth
       of the input ramp, the stage took 205 s on 6 cores (0.17 s a linear case on 5 lines, 1.7 s
       a cell case), about 450 s of CI.
     - 500 linear steps and 250 cell steps a window. Against the finer steps no glitch moved by
       more than 0.67 mV (150 linear cases) or 0.91 mV (12 cell cases), under 5% of the 20 mV
       floor, with the same step on both networks. A run fails where the victim has not come back
       within half its peak of its rail by the window's end. A shorter window of 1.5 time
       constants failed that check on the paper's bus and was not taken.
     - ``tests/test_crosstalk.py`` (a window that ends too soon fails); the stage's time, 116 s on
       2 cores (results, section 18.10).
   * - DR104
     - low
     - Building. buf_8 is left out of the ss Liberty (pending row
       ``enfringe:liberty:sky130_fd_sc_hd__buf_8/ss/present``), so the ss aggressors have no
       driver in the Liberty that the rule reads.
     - A cell left out of a corner's Liberty takes its tables from ``build/lib_all``, which the
       same writer fills with every characterised cell; the cells replay buf_8's kit netlist at
       ss as at the other corners, and ``drivers.csv`` names the Liberty of each driver.
     - ``xtalk_glitch`` at ss (0.0117); results, section 18.1.
   * - DR105
     - low
     - Building. The crosstalk paper assumes that every aggressor together gives the worst
       glitch. On the met2 bus's edge lines, and at ss on lines 1 and 3, a line held by buf_8 at
       rest gives a glitch 0.2% to 0.7% larger than the same line switching with the others.
     - ``pick`` reports for each bus, corner, victim and direction whether all together is the
       worst; the cells replay each direction's worst case beside the all-aggressor ones.
     - ``tests/test_crosstalk.py`` (the pick with the all-aggressor case second, in both orders);
       ``xtalk_all_together``; results, section 18.3.
   * - DR106
     - medium
     - Building. The stage sample's digest covers every source file of ``enfringe/prove``, so
       adding the crosstalk files there would have made CI time every stage whole (about 100 s
       more) until a new full run rewrote the samples.
     - The digest leaves out ``crosstalk.py`` and ``crosstalk.sp``, which stage timing does not
       import; its value over the remaining files is the committed one.
     - ``samples-check`` in CI (every listed stage with the full run's figure).
   * - DR107
     - medium
     - Building. signoff runs its benches with a start-up file of its own
       (``SPICE_USERINIT_DIR``), which sets ``ngbehavior=hsa`` as the kit's own ngspice
       start-up file does, while ``make run`` runs ngspice in its default mode, in which the cells
       were characterised. The bench's cell reruns of the reduced ladder then differed from
       ``make run``'s references by up to 4.1 mV (828.0 against 823.9 mV, met2 at ff, victim 0
       rising), and ``xtalk_glitch`` at ff read 0.1028 instead of 0.0389.
     - Every ngspice run of the cells (the characterisation, the stage replays, the crosstalk runs
       and the bench ``last_interval``) takes a start-up file in its own folder and names it by
       ``SPICE_USERINIT_DIR``: the set lines of the kit's own start-up file
       (``ngbehavior=hsa``, ``ng_nomodcheck``) and one thread. ``make run`` and signoff's
       benches then read the cells in one mode; the decks include the corner header and cells by
       absolute path.
     - The crosstalk rows in CI's sign-off, whose bench reruns the cells from signoff's
       environment and gives the figures of ``make run``; ``tests/test_kit.py`` (the start-up
       text); ``tests/test_crosstalk.py`` (a run's own start-up file); ``cells_last_interval``.

16. The slow end of the slew axis
=================================

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR108
     - high
     - ngspice's default mode and a step of the ramp over 200 put buf_8 at ff, 5 ns, 3.4 times
       2 ps off a converged run in the kit's mode.
     - The kit's mode (DR107); the step rule of results, section 15.1.
     - ``cells_last_interval``
