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

The same buses, at the fit widths and spacings and N = 3, 5, ..., 21, are also solved by the
project's 2D field solver (section 4), which sees every neighbour. Its per-line table goes
through the same parser and per-length step as Magic's, so the settling count, the plots and the
paper's figures are taken from both extractors alike.

Every figure below was made by the commands named with it, on a clean clone of commit
``c700f07`` with an empty HOME, on 2 cores (``taskset -c 0,1``). ``make run`` wrote
``build/model/tt/*.csv`` and ``build/solver/tt/*.csv``, and ``signoff run signoff/enfringe.toml``
wrote ``build/signoff/enfringe/report.json``.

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

4. Field solver
===============

The solver takes the cross-section of a bus, with its lines as conductors, the lower plane's top
face (or the substrate at z = 0) as a grounded floor and, between two planes, the upper plane's
bottom face as a grounded ceiling. Both planes span the whole box. The bus sits in a grounded box
whose side walls, and lid where there is no upper plane, lie 40 um plus ten times the bus span
from the bus. Laplace's equation is solved by node-centred finite volumes on a graded tensor grid
(5-point stencil, ``scipy.sparse`` LU, one factorisation and one solve per line), and the charge
on each line gives the full N x N capacitance matrix per um.

The grid has cells of 1/32 of the layer's min width (4.4 nm on met2) at every conductor face,
growing by 1.2. Cells between two lines are at most 1/5 of the min width (28 nm), and cells
elsewhere at most 4 um or a tenth of the box distance. The relative permittivity of each layer
pair makes the solver's parallel plates equal Magic's area capacitance of that pair at the
corner's style. The values used are given below.

.. list-table::
   :header-rows: 1

   * - layer pair
     - Magic area capacitance (aF/um^2)
     - gap (um)
     - relative permittivity
   * - met2 over met1
     - 133.86
     - 0.27
     - 4.082
   * - met2 over substrate
     - 17.5
     - 2.0061
     - 3.965
   * - met3 over met2
     - 86.19
     - 0.42
     - 4.088

Between two planes the lower pair's value fills the space below the line bottom, the upper
pair's the space above the line top, and their mean the line level. The uniform dielectric is
the stack that Magic's rules describe, not the kit's real stack of oxides and nitrides, so the
solver answers the neighbourhood question for Magic's stack data.

An endless bus is solved as one line in one pitch with periodic side walls and an insulating lid
40 um above the lines. Its c_ground is the value that the middle line of ever wider buses tends
to, and the settling count of c_ground is judged against it.

A 2D solve has no line end, so each structure's file holds the per-um values times its length,
and the solver's end terms come out zero.

5. Solver accuracy
==================

Every figure of the solver is checked in two ways (``build/solver/tt/accuracy.csv``), on the
middle line's c_ground and every c_couple_k above 1% of it. The grid check solves a 5-line bus
and the endless bus at the four corners of the width and spacing sweep (W = 0.14 and 0.28 um, S
= 0.14 and 1.12 um) again with every cell split in four. The box check solves the 3-, 13- and
21-line buses at the same corners, and every bus of the widest pitch, again with the box four
times as far out. The specification's limit on both is 0.5%. The worst changes per family are
given below.

.. list-table::
   :header-rows: 1

   * - family
     - grid, worst change (%)
     - at
     - box, worst change (%)
     - at
   * - met2_over_met1
     - 0.321
     - c_couple_1, W 0.14, S 1.12 um, N = 5
     - 0.074
     - c_couple_2, W 0.28, S 1.12 um, N = 5
   * - met2_over_sub
     - 0.269
     - c_couple_1, W 0.14, S 1.12 um, N = 5
     - 0.193
     - c_couple_8, W 0.28, S 1.12 um, N = 17
   * - met2_between_met1_met3
     - 0.382
     - c_couple_1, W 0.14, S 1.12 um, N = 5
     - 0.0005
     - c_ground, W 0.14, S 0.14 um, N = 3

The signoff figures are ``solver.pitch_error_pct = 0.381566`` and
``solver.box_error_pct = 0.19335`` (rows ``solver_pitch_error`` and ``solver_box_error``, both
met). The solver was also compared with parallel plates, which it gives exactly, and the
endless bus with the tail of the finite series (``tests/test_fieldsolver.py``). Over met1 a fit
of c + a / (N + b) through N = 9 to 21 must meet the endless bus within 1%, and a separate run of
the same fit gave 0.29%. Between planes the endless bus must equal the middle line of a 9-line
bus within 0.05%.

6. Neighbour settling
=====================

The settling count K is the smallest number of neighbours on each side beyond which the middle
line's c_ground and c_couple_1 both stay within 1% of their settled values
(``build/model/tt/settling.csv``). The solver's c_ground is judged against the endless bus of
section 4 and its c_couple_1 against N = 21. Magic's values are judged against its largest N
(15). A count reads "more than 10" where the 21-line bus is still 1% or more from the endless
bus. The table gives the solver's count and how far its 21-line bus lies above the endless bus.
Magic gives K = 1 in all 42 cases.

.. list-table::
   :header-rows: 1

   * - family
     - S (um)
     - K, W 0.14 um
     - N = 21 above the endless bus (%)
     - K, W 0.28 um
     - N = 21 above the endless bus (%)
   * - met2_over_met1
     - 0.14
     - more than 10
     - 5.13
     - more than 10
     - 3.52
   * - met2_over_met1
     - 0.28
     - more than 10
     - 3.87
     - more than 10
     - 2.88
   * - met2_over_met1
     - 0.56
     - more than 10
     - 2.65
     - more than 10
     - 2.15
   * - met2_over_met1
     - 1.12
     - more than 10
     - 1.43
     - more than 10
     - 1.28
   * - met2_over_sub
     - 0.14
     - more than 10
     - 30.92
     - more than 10
     - 21.67
   * - met2_over_sub
     - 0.28
     - more than 10
     - 22.26
     - more than 10
     - 17.28
   * - met2_over_sub
     - 0.56
     - more than 10
     - 14.76
     - more than 10
     - 12.46
   * - met2_over_sub
     - 1.12
     - more than 10
     - 8.73
     - more than 10
     - 7.91
   * - met2_between_met1_met3
     - 0.14
     - 2
     - 0.00
     - 1
     - 0.00
   * - met2_between_met1_met3
     - 0.28
     - 2
     - 0.00
     - 1
     - 0.00
   * - met2_between_met1_met3
     - 0.56
     - 1
     - 0.00
     - 1
     - 0.00
   * - met2_between_met1_met3
     - 1.12
     - 1
     - 0.00
     - 1
     - 0.00

The spacings 0.21, 0.42 and 0.84 um, left out of the table, give counts that lie between those
of their neighbours. The solver's c_couple_1 settles at K = 1 between the planes and K = 2 over
one plane, in every case.

The field solver answers the question, and Magic does not. Magic couples a line only to the
facing edge of its nearest neighbour and shields fringe with the nearest shape only, so its
middle line has exactly equal values in every bus and settles at one neighbour by construction.
The solver shows that the plane decides. Between met1 and met3 one or two neighbours each side
are enough. Over a single plane the middle line's c_ground is still falling at 21 lines, 1.3% to
5.1% above the endless bus over met1 and 7.9% to 31% over bare substrate, so more than ten
neighbours each side would have to be counted for 1%. Judged against N = 21 instead, the same
series would read K = 6 to 9 over one plane in 18 of 28 cases, which is why the endless bus is the
reference (design review DR27).

Two solver counts turn on a change nearer the threshold than the solver's own error (grid plus
box, 0.283% of c_ground): met2 between met1 and met3 at W 0.14, S 0.28 um (K = 2, margin 0.14%)
and met2 over met1 at W 0.28, S 1.12 um (more than 10, margin 0.280%). Their counts may move by
one with a finer solve.

The plots in ``build/plots/tt/`` show c_ground and c_couple_1 against line position (N = 15) and
against N, with the endless bus dotted, and c_couple_k / c_couple_1 against k, for both
extractors (solid: solver, dashed: Magic).

7. Couplings past the first neighbour
=====================================

Magic gives no coupling past the first neighbour. The solver's are given below for the middle
line of min-width met2 (N = 21), with the sum of all terms past the first neighbour as a share
of c_ground.

.. list-table::
   :header-rows: 1

   * - family
     - S (um)
     - c_couple_2 / c_couple_1 (%)
     - c_couple_3 / c_couple_1 (%)
     - couplings past the first / c_ground (%)
   * - met2_over_met1
     - 0.14
     - 3.17
     - 1.16
     - 20.0
   * - met2_over_met1
     - 1.12
     - 16.87
     - 7.13
     - 4.4
   * - met2_over_sub
     - 0.14
     - 5.15
     - 2.04
     - 197
   * - met2_over_sub
     - 1.12
     - 16.92
     - 5.91
     - 35.2
   * - met2_between_met1_met3
     - 0.14
     - 1.47
     - 0.15
     - 3.2
   * - met2_between_met1_met3
     - 1.12
     - 0.13
     - 0.00
     - 0.0

Over bare substrate the couplings past the first neighbour add up to twice the middle line's own
c_ground at min pitch. A model that keeps only the nearest neighbour drops that load, which is
what the three-line delay figures of section 8 do.

8. The neighbourhood paper's figures on sky130
==============================================

The neighbourhood paper (Jarosz and Pfitzner, "Neighbourhood Problem in Interconnection
Capacitance Modeling", sections 2 and 3) found a middle-line Caf more than 13% lower with 15
lines than with 3, and delay differences over 15% (H = 0.6 um) and 23% (H = 1.6 um). They are
recomputed here for min-width, min-spacing met2 and reported, not used as pass marks.

The delay is the 50% delay from the buf_8 input to the far end of the middle line of a 10 mm bus
in 10 RC sections, driven by sky130_fd_sc_hd__buf_8 from its transistor netlist and loaded by
sky130_fd_sc_hd__inv_1, with every quiet line held low by its own buf_8. The input ramp is 100 ps
and the edge is rising. Two decks are used. The paper's three-line deck takes the middle three
lines with the values of the 3-line or of the 15-line bus and keeps only c_couple_1, as the paper
does. The bus deck simulates every line of the 3-line or 15-line bus with every coupling. Only tt
is extracted, so every corner uses the tt wire values with its own transistor models. The figures
are those of the ``recompute`` bench (``signoff run signoff/enfringe.toml``).

The c_ground change of the middle line from 3 to 15 lines is 0% over both planes in Magic, and
-16.37% over met1 and -54.20% over bare substrate in the solver, at every corner. The delays are
given below.

.. list-table::
   :header-rows: 1

   * - corner
     - extractor
     - three-line deck, near (%)
     - three-line deck, far (%)
     - bus deck, near (%)
     - bus deck, far (%)
   * - tt
     - Magic
     - +2.63
     - +10.86
     - +3.06
     - +3.71
   * - tt
     - solver
     - -1.70
     - -3.68
     - +4.82
     - +3.56
   * - ss
     - Magic
     - +2.55
     - +10.16
     - +2.95
     - +3.45
   * - ss
     - solver
     - -1.84
     - -4.00
     - +4.65
     - +3.48
   * - ff
     - Magic
     - +2.66
     - +11.02
     - +3.08
     - +3.75
   * - ff
     - solver
     - -1.67
     - -3.62
     - +4.85
     - +3.56

The three-line deck gives the wrong sign with the solver's values, because the 15-line middle
line loses the couplings past its first neighbour (section 7) and its two neighbours lose their
coupling to the next lines out. With Magic's values the three-line deck overstates the far-plane
change, because its 3-line neighbours are edge lines, whose c_ground over substrate is 41.4 aF/um
against 4.8 aF/um for an inner line. The bus deck is the figure to use. On sky130 met2, counting
the whole bus moves the delay of a 10 mm line by 3% to 5%, against the paper's 15% and 23%. The
bus deck equals the three-line deck to 1e-4 when the far coupling is zero
(``tests/test_recompute.py``).

9. Magic, field solver and OpenRCX rules
========================================

The table gives the middle line of min-width met2 over met1 per um from Magic, from the solver
(3- and 21-line buses) and from the kit's OpenRCX rules at nom
(``rules.openrcx.sky130A.nom.calibre``, ``build/model/tt/three_way.csv``), in aF/um.

.. list-table::
   :header-rows: 1

   * - S (um)
     - c_ground Magic
     - c_ground solver N = 3
     - c_ground solver N = 21
     - c_ground OpenRCX
     - c_couple_1 Magic
     - c_couple_1 solver N = 3
     - c_couple_1 solver N = 21
     - c_couple_1 OpenRCX
   * - 0.14
     - 49.35
     - 45.97
     - 37.81
     - 45.85
     - 113.64
     - 122.73
     - 119.51
     - 99.50
   * - 0.21
     - 62.46
     - 54.21
     - 45.36
     - 50.37
     - 98.04
     - 84.63
     - 82.01
     - 86.33
   * - 0.28
     - 73.65
     - 61.63
     - 52.21
     - 55.16
     - 86.21
     - 64.37
     - 62.19
     - 72.38
   * - 0.42
     - 90.78
     - 74.21
     - 64.06
     - 62.78
     - 69.44
     - 42.64
     - 41.09
     - 54.48
   * - 0.56
     - 102.62
     - 84.13
     - 73.85
     - 69.17
     - 58.14
     - 30.97
     - 29.85
     - 42.77
   * - 0.84
     - 117.12
     - 98.06
     - 88.65
     - 78.93
     - 43.86
     - 18.71
     - 18.12
     - 29.65
   * - 1.12
     - 125.36
     - 106.82
     - 98.82
     - 86.05
     - 35.21
     - 12.52
     - 12.19
     - 21.78

The rules file numbers its metals from li1 (Metal 1 is li1, Metal 2 met1, Metal 3 met2), so met2
over met1 is the block ``Metal 3 OVER 2``. ``Metal 2 OVER 1`` is met1 over li1. Each row of a
block is one spacing of a line with a neighbour at that spacing on both sides. The second column
is the coupling to one neighbour and the third the ground capacitance of one side of the line,
both in fF per nm of length. The third column already holds the line's share of area
capacitance, so a line's c_ground is twice that column. The last row (coupling 0) is a side with
no neighbour in range. Between rows OpenRCX interpolates linearly at spacings snapped to a 4 nm
grid, so 0.21 um reads the value at 0.208 um. This reading was compared with OpenRCX itself:
``extract_parasitics`` on generated met2 buses over met1, over substrate, under met3 and between
met1 and met3 gave the reader's middle-line and edge-line values to six digits
(``tests/test_openrcx.py``). One entry was also compared with the kit file as read.

Magic's sidewall coupling falls as 1 / (S + 0.3 um) and does not see the plane, so at 1.12 um it
is 2.8 to 2.9 times the solver's, where the plane 0.27 um below takes most of the field. From
0.21 um up the rules' coupling lies between the two, and at 0.14 um it is below both. The
solver's c_ground is 7% to 18% below Magic's for the 3-line bus and 21% to 29% below for the
21-line bus. The rules' c_ground lies between the solver's 3-line and 21-line values up to 0.28 um
and below both from 0.42 um. The rules come from another extractor and another stack, and these
differences are reported, not judged.

10. Run times
=============

The run times below were measured on 2 cores (``taskset -c 0,1``) on the clean clone of section 1
(``build/run_times.csv`` and the CI log).
The steps of the CI run are given below. The virtual environment was built by its first step.

.. list-table::
   :header-rows: 1

   * - step
     - work
     - time
   * - ``make test`` (with the venv build)
     - pip install, 185 tests
     - 121 s
   * - ``make run``, Magic extraction
     - 828 structures in 13 batches
     - 17 s
   * - ``make run``, layer RC fit
     - fit and held-out errors of three families
     - 7 s
   * - ``make run``, field solver, settling series
     - 420 buses, N = 3 to 21
     - 259 s
   * - ``make run``, field solver, endless bus
     - 42 periodic solves
     - 1 s
   * - ``make run``, field solver, grid and box checks
     - 81 cases, two solves each
     - 169 s
   * - ``make run``, settling, comparison, plots, report
     -
     - 41 s
   * - ``signoff run signoff/enfringe.toml``
     - ``fit`` and ``solver`` benches, ``recompute`` bench at three corners (8 three-line and 8 bus
       decks each)
     - 217 s
   * - ``.ci/run``
     - all of the above and the open-items check
     - 839 s

One solve takes the CPU times below on one core (``build/solver/tt/times.csv``), each worker of
the pool holding one core of the two.

.. list-table::
   :header-rows: 1

   * - lines
     - grid nodes, largest
     - CPU time, mean (s)
     - CPU time, least to most (s)
   * - 15
     - 142,130
     - 1.49
     - 0.53 to 3.62
   * - 21
     - 198,153
     - 2.66
     - 1.37 to 6.40

The largest solves are those over bare substrate at the widest pitch, whose box is the largest.
