..
   ---------------------------------------------------------------------------
   results.rst: figures of the models and the runs that made them
   ---------------------------------------------------------------------------

====================================================
Results: the sky130A routing stack and the cells
====================================================

1. Method
=========

Buses of every routing layer (li1 and met1 to met5) are drawn in Magic in 25 families: each
layer over bare substrate and over every lower routing layer (21 families), and met1 to met4
between their adjacent lower and upper layers (4 families). The plane sets the height H, given
with each family below from the Magic tech file's heights. Every bus is extracted at the three
corners' Magic styles, ``ngspice()`` (tt), ``ngspice(hrhc)`` (ss) and ``ngspice(lrlc)`` (ff), with
the sheet resistance of each style, and the per-length values of each line come from the 200 um
copy minus the 100 um copy. The layer RC model is fitted per family and corner on the fit set and
judged on the held-out set, whose bus widths (N = 6, 10, 14), spacings (2.5, 5 and 7 times the
minimum below the halo, and 7.9 and 8.0 um) and lengths (100 and 1000 um) the fit never reads. A
held-out value is compared as a whole line value, per-um value times length plus the line-end
term. Every plane is drawn 16 um, twice the fringe-shield halo, past the bus on every side,
because a narrower plane changes the edge lines' open-side fringe.

Buses of the same families are also solved by the project's 2D field solver (section 5), which
sees every neighbour, in sets of their own. The solver's fit set holds N = 3, 4, 5, 7, 9, 11, 13
and 15 at spacings that double from the minimum while inside the 8 um halo (met2: 0.14 to 4.48
um; met3 and met4: 0.3 to 4.8 um; met5: 1.6, 3.2 and 6.4 um), at both fit widths for the three
met2 families and at min width for the others. Its held-out set holds N = 6, 10, 14, 21 and 31 at
1.41 and 5.66 times the min spacing, N = 6, 10 and 14 at 22.6 times, one spacing in the last
interval of the fit spacings and one past the widest, and, for the met2 families, the width
1.5 times the minimum. It leaves out the 7.9 and 8.0 um cases, which test a Magic rule. Every
family is solved at tt, and the fit set of the four two-plane families at ss and ff too (section
5). The solver's per-line table goes through the same parser and per-length step as Magic's, so
the settling count, the plots and the paper's figures are taken from both extractors alike.

Every figure below was made by the commands named with it, on a clean clone of commit
``50eac16`` with an empty HOME, on 2 cores (``taskset -c 0,1``), by ``.ci/run``. Its ``make run``
wrote ``build/``, and ``signoff run signoff/enfringe.toml`` wrote
``build/signoff/enfringe/report.json``. The summary tables were printed from that build by
``python -m enfringe.doctables build``. Sections 14 and 15 name the later runs that made their
figures.

2. Held-out errors
==================

The table below gives the worst errors of the model against Magic on the held-out set of each
family and corner (``build/model/CORNER/fit_summary.csv``). Coupling terms are checked where they
exceed 1% of the smaller c_ground of the pair. The limit is 5%. H is the gap from the line's
bottom to the plane below (to the substrate for ``over_sub``) and, between two planes, from the
line's top to the plane above.

.. list-table::
   :header-rows: 1

   * - family
     - H (um)
     - tt c_ground (%)
     - tt coupling (%)
     - ss c_ground (%)
     - ss coupling (%)
     - ff c_ground (%)
     - ff coupling (%)
   * - li1_over_sub
     - 0.936
     - 0.0002
     - 0.0013
     - 0.0049
     - 0.0011
     - 0.0004
     - 0.0019
   * - met1_over_sub
     - 1.376
     - 0.0017
     - 0.0003
     - 0.0037
     - 0.0012
     - 0.0011
     - 0.0014
   * - met1_over_li1
     - 0.340
     - 0.0042
     - 0.0003
     - 0.0027
     - 0.0012
     - 0.0034
     - 0.0014
   * - met2_over_sub
     - 2.006
     - 0.0023
     - 0.0011
     - 0.0028
     - 0.0007
     - 0.0021
     - 0.0014
   * - met2_over_li1
     - 0.970
     - 0.0013
     - 0.0011
     - 0.0046
     - 0.0007
     - 0.0003
     - 0.0014
   * - met2_over_met1
     - 0.270
     - 0.0027
     - 0.0011
     - 0.0027
     - 0.0007
     - 0.0038
     - 0.0014
   * - met3_over_sub
     - 2.786
     - 0.0011
     - 0.0014
     - 0.0029
     - 0.0007
     - 0.0004
     - 0.0007
   * - met3_over_li1
     - 1.750
     - 0.0004
     - 0.0014
     - 0.0044
     - 0.0007
     - 0.0008
     - 0.0007
   * - met3_over_met1
     - 1.050
     - 0.0040
     - 0.0014
     - 0.0046
     - 0.0007
     - 0.0004
     - 0.0007
   * - met3_over_met2
     - 0.420
     - 0.0030
     - 0.0014
     - 0.0026
     - 0.0007
     - 0.0043
     - 0.0007
   * - met4_over_sub
     - 4.021
     - 0.0008
     - 0.0003
     - 0.0004
     - 0.0001
     - 0.0013
     - 0.0002
   * - met4_over_li1
     - 2.985
     - 0.0021
     - 0.0003
     - 0.0003
     - 0.0001
     - 0.0005
     - 0.0002
   * - met4_over_met1
     - 2.285
     - 0.0012
     - 0.0003
     - 0.0005
     - 0.0001
     - 0.0006
     - 0.0002
   * - met4_over_met2
     - 1.655
     - 0.0013
     - 0.0003
     - 0.0053
     - 0.0001
     - 0.0010
     - 0.0002
   * - met4_over_met3
     - 0.390
     - 0.0035
     - 0.0003
     - 0.0020
     - 0.0001
     - 0.0043
     - 0.0002
   * - met5_over_sub
     - 5.371
     - 0.0004
     - 0.0004
     - 0.0007
     - 0.0005
     - 0.0002
     - 0.0003
   * - met5_over_li1
     - 4.335
     - 0.0002
     - 0.0004
     - 0.0005
     - 0.0005
     - 0.0003
     - 0.0003
   * - met5_over_met1
     - 3.635
     - 0.0003
     - 0.0004
     - 0.0035
     - 0.0005
     - 0.0004
     - 0.0003
   * - met5_over_met2
     - 3.005
     - 0.0004
     - 0.0004
     - 0.0041
     - 0.0005
     - 0.0009
     - 0.0003
   * - met5_over_met3
     - 1.740
     - 0.0026
     - 0.0004
     - 0.0020
     - 0.0005
     - 0.0034
     - 0.0003
   * - met5_over_met4
     - 0.505
     - 0.0015
     - 0.0004
     - 0.0019
     - 0.0005
     - 0.0025
     - 0.0003
   * - met1_between_li1_met2
     - 0.340 / 0.270
     - 0.0017
     - 0.0003
     - 0.0024
     - 0.0012
     - 0.0028
     - 0.0014
   * - met2_between_met1_met3
     - 0.270 / 0.420
     - 0.0033
     - 0.0011
     - 0.0022
     - 0.0007
     - 0.0052
     - 0.0014
   * - met3_between_met2_met4
     - 0.420 / 0.390
     - 0.0033
     - 0.0014
     - 0.0027
     - 0.0007
     - 0.0025
     - 0.0007
   * - met4_between_met3_met5
     - 0.390 / 0.505
     - 0.0027
     - 0.0003
     - 0.0020
     - 0.0001
     - 0.0024
     - 0.0002

The signoff figures are ``fit.ground_unseen_worst_pct = 0.00541264`` and
``fit.coupling_unseen_worst_pct = 0.00185487`` (rows ``fit_ground_unseen`` and
``fit_coupling_unseen``, both met), the worst over every family at every corner. The ``fit``
bench names where each lies: c_ground of line 1 of ``met4_over_met2_w0p6_s7p9_n3_l1000`` at ss,
and c_couple_1 of line 0 of ``li1_over_sub_w0p17_s7p9_n3_l100`` at ff. No held-out line value
misses the 5% limit at any corner, so no family is left out of ``layer_rc.csv``, nothing stands on
``signoff/pending`` for one, and the ``set_layer_rc`` files hold every layer at every corner.

The error histogram of each corner is given below as counts per band of the absolute error
(``build/model/CORNER/heldout_errors.csv``; the same data are plotted in
``build/plots/CORNER/heldout_errors.png``).

.. list-table::
   :header-rows: 1

   * - abs error (%)
     - tt
     - ss
     - ff
   * - 0 to 0.001
     - 15481
     - 15560
     - 16006
   * - 0.001 to 0.01
     - 1383
     - 1304
     - 858
   * - 0.01 to 0.1
     - 0
     - 0
     - 0
   * - 0.1 to 1
     - 0
     - 0
     - 0
   * - 1 to 5
     - 0
     - 0
     - 0
   * - 5 and above
     - 0
     - 0
     - 0
   * - all
     - 16864
     - 16864
     - 16864

Every family is fitted to the rounding of Magic's printed values, because the model forms
are Magic's own rules. The signoff figure is recomputed from the written parameter file, whose
8 significant digits give the small difference from the table.

3. Fitted parameters
====================

The fitted parameters reproduce the Magic tech file's coefficients, which is a second check of
the extraction and the fit together. The table gives them for the three met2 families at tt, in
aF and um (``build/model/tt/layer_rc_params.csv``). A family between two planes has one shielded
term per plane.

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

4. Extraction corners
=====================

The kit's Magic styles carry their own area, fringe and sidewall coefficients, and they do not
order simply. At min width and min spacing, c_ground rises from ff through tt to ss in every
family, but the coupling to the first neighbour does not
(``build/model/corner_order.csv``, from the fitted models of each corner).

.. list-table::
   :header-rows: 1

   * - layer
     - families
     - quantity
     - ff (aF/um)
     - tt (aF/um)
     - ss (aF/um)
   * - met1
     - every family
     - c_couple_1
     - 127.14
     - 112.82
     - 134.28
   * - met2
     - every family
     - c_couple_1
     - 134.32
     - 113.64
     - 143.57
   * - met3
     - every family
     - c_couple_1
     - 86.67
     - 105.72
     - 101.00
   * - met5
     - every family
     - c_couple_1
     - 25.47
     - 73.81
     - 37.09

The coupling of a layer does not depend on its plane in Magic, so one row stands for every
family of the layer, and met4 and li1 order simply. On met1 and met2 the coupling is lowest at tt
and highest at ss, on met3 highest at tt, and on met5 the tt value is twice the ss value and
nearly three times the ff value. These are the tech file's own sidewall coefficients of each
style. They pass into the ss and ff models and into the ``set_layer_rc`` files of section 13,
whose ss values are therefore not a slow corner on every layer (design review DR34).

5. Field solver
===============

The solver takes the cross-section of a bus, with its lines as conductors, the lower plane's top
face (or the substrate at z = 0) as a grounded floor and, between two planes, the upper plane's
bottom face as a grounded ceiling. Both planes span the whole box. The bus sits in a grounded box
whose side walls, and lid where there is no upper plane, lie 40 um plus ten times the bus span
from the bus. Laplace's equation is solved by node-centred finite volumes on a graded tensor grid
(5-point stencil, ``scipy.sparse`` LU, one factorisation and one solve per line), and the charge
on each line gives the full N x N capacitance matrix per um. The free block of the matrix is
symmetric positive definite, so the LU takes diagonal pivots in the minimum-degree order of
A + A^T, which halves the factor time against the default column order, and every worker of the
pool runs its BLAS on one thread (design review DR38).

The grid is set by a base length per family, the least of the layer's min width, its thickness,
its gap to each plane and 0.5 um: 0.14 um on met1 and met2, 0.3 um on met3 and met4, 0.1 um on li1
(its thickness) and 0.5 um on met5. Cells are 1/32 of the base (4.4 nm on met2) at every
conductor face, growing by 1.2. Cells between two
lines are at most 1/5 of the base (28 nm on met2), and cells elsewhere at most 4 um or a tenth
of the box distance. The relative permittivity of each layer pair makes the solver's parallel
plates equal Magic's area capacitance of that pair at the corner's style. The values used for
met2 at tt are given below.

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

Over one plane the dielectric is a single permittivity, so a solve at ss or ff is the tt solve
times a constant, and its settling counts are those of tt (``tests/test_fieldsolver.py`` solves
met2 over met1 at both corners and finds one ratio to 1e-9). The one-plane families are
therefore solved at tt only. Between two planes the two gaps take different permittivities, so
the four two-plane families are solved at ss and ff as well. The permittivities of the hrhc and
lrlc styles differ much from tt (met2 over met1: 9.545 at ss and 2.452 at ff against 4.082), so the solver's ss and ff values serve the settling counts only and are not a wire
corner (design review DR33).

An endless bus is solved as one line in one pitch with periodic side walls and an insulating lid
40 um above the lines. Its c_ground is the value that the middle line of ever wider buses tends
to. It is the neighbourhood model's g_inf (section 8), and the direct settling count of c_ground
is judged against it. A lone line is solved at each solver width for the model's limit at wide
spacing (``build/solver/tt/lone_line.csv``).

A 2D solve has no line end, so each structure's file holds the per-um values times its length,
and the solver's end terms come out zero.

6. Solver accuracy
==================

Every figure of the solver is checked in two ways at tt (``build/solver/tt/accuracy.csv``), on the
middle line's c_ground and every c_couple_k above 1% of it. The grid check solves a 5-line bus
and the endless bus again with every cell split in four. The box check solves buses again with
the box four times as far out. The grid is checked at each solver width at the least and widest
fit spacing. The box is checked on the 3-, 9- and 15-line buses there, on every odd fit bus at
the widest width and spacing of the met2 families, and on the 31-line bus at the widest spacing
that holds it, where the bus span is largest. A check's production solve is the series' own
solve of that bus, taken from the run rather than solved again. The grid does not depend on the
corner, so the checks are not repeated at ss and ff. The specification's limit on both is 0.5%.
The worst changes per family are given below.

Field-solver grid and box changes per family at tt (limit 0.5%):

.. list-table::
   :header-rows: 1

   * - family
     - cases
     - grid worst (%)
     - at
     - box worst (%)
     - at
   * - li1_over_sub
     - 11
     - 0.499
     - li1_over_sub_w0p17_s5p44_n5
     - 0.102
     - li1_over_sub_w0p17_s5p44_n3
   * - met1_over_sub
     - 11
     - 0.375
     - met1_over_sub_w0p14_s4p48_n5
     - 0.115
     - met1_over_sub_w0p14_s0p14_n15
   * - met1_over_li1
     - 11
     - 0.450
     - met1_over_li1_w0p14_s4p48_n5
     - 0.096
     - met1_over_li1_w0p14_s4p48_n3
   * - met2_over_sub
     - 25
     - 0.346
     - met2_over_sub_w0p14_s4p48_n5
     - 0.166
     - met2_over_sub_w0p28_s4p48_n7
   * - met2_over_li1
     - 11
     - 0.382
     - met2_over_li1_w0p14_s4p48_n5
     - 0.109
     - met2_over_li1_w0p14_s0p14_n15
   * - met2_over_met1
     - 25
     - 0.266
     - met2_over_met1_w0p14_s0p14_n5
     - 0.082
     - met2_over_met1_w0p14_s0p14_n15
   * - met3_over_sub
     - 11
     - 0.285
     - met3_over_sub_w0p3_s4p8_n5
     - 0.208
     - met3_over_sub_w0p3_s0p3_n3
   * - met3_over_li1
     - 11
     - 0.320
     - met3_over_li1_w0p3_s4p8_n5
     - 0.190
     - met3_over_li1_w0p3_s0p3_n15
   * - met3_over_met1
     - 11
     - 0.349
     - met3_over_met1_w0p3_s4p8_n5
     - 0.167
     - met3_over_met1_w0p3_s0p3_n15
   * - met3_over_met2
     - 11
     - 0.394
     - met3_over_met2_w0p3_s4p8_n5
     - 0.108
     - met3_over_met2_w0p3_s0p3_n9
   * - met4_over_sub
     - 11
     - 0.270
     - met4_over_sub_w0p3_s4p8_n5
     - 0.343
     - met4_over_sub_w0p3_s0p3_n3
   * - met4_over_li1
     - 11
     - 0.280
     - met4_over_li1_w0p3_s4p8_n5
     - 0.228
     - met4_over_li1_w0p3_s0p3_n3
   * - met4_over_met1
     - 11
     - 0.301
     - met4_over_met1_w0p3_s4p8_n5
     - 0.200
     - met4_over_met1_w0p3_s0p3_n15
   * - met4_over_met2
     - 11
     - 0.323
     - met4_over_met2_w0p3_s4p8_n5
     - 0.187
     - met4_over_met2_w0p3_s0p3_n15
   * - met4_over_met3
     - 11
     - 0.397
     - met4_over_met3_w0p3_s4p8_n5
     - 0.106
     - met4_over_met3_w0p3_s0p3_n9
   * - met5_over_sub
     - 11
     - 0.250
     - met5_over_sub_w1p6_s1p6_n5
     - 0.248
     - met5_over_sub_w1p6_s1p6_n15
   * - met5_over_li1
     - 11
     - 0.253
     - met5_over_li1_w1p6_s1p6_n5
     - 0.235
     - met5_over_li1_w1p6_s1p6_n15
   * - met5_over_met1
     - 11
     - 0.258
     - met5_over_met1_w1p6_s6p4_n5
     - 0.226
     - met5_over_met1_w1p6_s1p6_n15
   * - met5_over_met2
     - 11
     - 0.268
     - met5_over_met2_w1p6_s6p4_n5
     - 0.207
     - met5_over_met2_w1p6_s1p6_n9
   * - met5_over_met3
     - 11
     - 0.293
     - met5_over_met3_w1p6_s6p4_n5
     - 0.184
     - met5_over_met3_w1p6_s1p6_n9
   * - met5_over_met4
     - 11
     - 0.355
     - met5_over_met4_w1p6_s6p4_n5
     - 0.092
     - met5_over_met4_w1p6_s6p4_n3
   * - met1_between_li1_met2
     - 11
     - 0.272
     - met1_between_li1_met2_w0p14_s0p14_n5
     - 0.000
     - met1_between_li1_met2_w0p14_s0p14_n3
   * - met2_between_met1_met3
     - 25
     - 0.274
     - met2_between_met1_met3_w0p14_s0p14_n5
     - 0.001
     - met2_between_met1_met3_w0p14_s0p14_n3
   * - met3_between_met2_met4
     - 11
     - 0.239
     - met3_between_met2_met4_w0p3_s0p3_n5
     - 0.000
     - met3_between_met2_met4_w0p3_s0p3_n3
   * - met4_between_met3_met5
     - 11
     - 0.239
     - met4_between_met3_met5_w0p3_s0p3_n5
     - 0.000
     - met4_between_met3_met5_w0p3_s0p3_n3

The signoff figures are ``solver.pitch_error_pct = 0.498556`` (li1_over_sub_w0p17_s5p44_n5) and
``solver.box_error_pct = 0.342633`` (met4_over_sub_w0p3_s0p3_n3), rows ``solver_pitch_error`` and
``solver_box_error``, both met. The grid change of li1 over substrate at its widest fit spacing
(5.44 um) lies within 0.002 points of the limit. The solver was also compared with parallel
plates, which it gives exactly, and the endless bus with the tail of the finite series
(``tests/test_fieldsolver.py``). Over met1 a fit of c + a / (N + b) through N = 9 to 21 must meet
the endless bus within 1%. Between planes the endless bus must equal the middle line of a 9-line
bus within 0.05%.

7. Neighbour settling
=====================

The settling count K is the smallest number of neighbours on each side beyond which the middle
line's c_ground and c_couple_1 both stay within 1% of their settled values
(``build/model/CORNER/settling.csv``). The solver's direct count takes its fit set's odd buses,
N = 3 to 15: c_ground is judged against the endless bus of section 5 and c_couple_1 against
N = 15. It reads "more than 7" where the 15-line bus is still 1% or more from the endless bus.
The model's count (section 8) is judged against the model's own endless bus, for any N, and
reads "more than 15" past N = 31, the widest bus its held-out set checks. Magic's values are
judged against its largest N (15). The table below gives every family's counts at min width.
The last column compares the two-plane families' ss and ff solves with tt; the one-plane
families take tt's counts at every corner (section 5).

Settling count of the middle line per family:

.. list-table::
   :header-rows: 1

   * - family
     - H (um)
     - Magic K, every corner
     - solver K at tt, min width, least and widest S (um), N = 15 against the endless bus
     - model K against its endless bus
     - solver, ss and ff solves
   * - li1_over_sub
     - 0.936
     - 1
     - 0.17: more than 7 (+18.83%); 5.44: 4 (+0.48%)
     - 0.17: more than 15; 5.44: 4
     - as tt
   * - met1_over_sub
     - 1.376
     - 1
     - 0.14: more than 7 (+29.43%); 4.48: more than 7 (+1.57%)
     - 0.14: more than 15; 4.48: 12
     - as tt
   * - met1_over_li1
     - 0.340
     - 1
     - 0.14: more than 7 (+8.48%); 4.48: 2 (+0.29%)
     - 0.14: more than 15; 4.48: 2
     - as tt
   * - met2_over_sub
     - 2.006
     - 1
     - 0.14: more than 7 (+42.32%); 4.48: more than 7 (+2.50%)
     - 0.14: more than 15; 4.48: more than 15
     - as tt
   * - met2_over_li1
     - 0.970
     - 1
     - 0.14: more than 7 (+21.46%); 4.48: more than 7 (+1.01%)
     - 0.14: more than 15; 4.48: 8
     - as tt
   * - met2_over_met1
     - 0.270
     - 1
     - 0.14: more than 7 (+6.90%); 4.48: 2 (+0.23%)
     - 0.14: more than 15; 4.48: 2
     - as tt
   * - met3_over_sub
     - 2.786
     - 1
     - 0.3: more than 7 (+27.78%); 4.8: more than 7 (+3.97%)
     - 0.3: more than 15; 4.8: more than 15
     - as tt
   * - met3_over_li1
     - 1.750
     - 1
     - 0.3: more than 7 (+18.33%); 4.8: more than 7 (+2.46%)
     - 0.3: more than 15; 4.8: more than 15
     - as tt
   * - met3_over_met1
     - 1.050
     - 1
     - 0.3: more than 7 (+11.67%); 4.8: more than 7 (+1.46%)
     - 0.3: more than 15; 4.8: 12
     - as tt
   * - met3_over_met2
     - 0.420
     - 1
     - 0.3: more than 7 (+5.13%); 4.8: 5 (+0.62%)
     - 0.3: more than 15; 4.8: 5
     - as tt
   * - met4_over_sub
     - 4.021
     - 1
     - 0.3: more than 7 (+39.43%); 4.8: more than 7 (+5.77%)
     - 0.3: more than 15; 4.8: more than 15
     - as tt
   * - met4_over_li1
     - 2.985
     - 1
     - 0.3: more than 7 (+29.61%); 4.8: more than 7 (+4.27%)
     - 0.3: more than 15; 4.8: more than 15
     - as tt
   * - met4_over_met1
     - 2.285
     - 1
     - 0.3: more than 7 (+23.21%); 4.8: more than 7 (+3.24%)
     - 0.3: more than 15; 4.8: more than 15
     - as tt
   * - met4_over_met2
     - 1.655
     - 1
     - 0.3: more than 7 (+17.45%); 4.8: more than 7 (+2.32%)
     - 0.3: more than 15; 4.8: more than 15
     - as tt
   * - met4_over_met3
     - 0.390
     - 1
     - 0.3: more than 7 (+4.80%); 4.8: 4 (+0.58%)
     - 0.3: more than 15; 4.8: 4
     - as tt
   * - met5_over_sub
     - 5.371
     - 1
     - 1.6: more than 7 (+12.17%); 6.4: more than 7 (+5.15%)
     - 1.6: more than 15; 6.4: more than 15
     - as tt
   * - met5_over_li1
     - 4.335
     - 1
     - 1.6: more than 7 (+10.06%); 6.4: more than 7 (+4.18%)
     - 1.6: more than 15; 6.4: more than 15
     - as tt
   * - met5_over_met1
     - 3.635
     - 1
     - 1.6: more than 7 (+8.60%); 6.4: more than 7 (+3.51%)
     - 1.6: more than 15; 6.4: more than 15
     - as tt
   * - met5_over_met2
     - 3.005
     - 1
     - 1.6: more than 7 (+7.26%); 6.4: more than 7 (+2.91%)
     - 1.6: more than 15; 6.4: more than 15
     - as tt
   * - met5_over_met3
     - 1.740
     - 1
     - 1.6: more than 7 (+4.45%); 6.4: more than 7 (+1.69%)
     - 1.6: more than 15; 6.4: 13
     - as tt
   * - met5_over_met4
     - 0.505
     - 1
     - 1.6: more than 7 (+1.51%); 6.4: 4 (+0.53%)
     - 1.6: 11; 6.4: 4
     - as tt
   * - met1_between_li1_met2
     - 0.340 / 0.270
     - 1
     - 0.14: 2 (+0.00%); 4.48: 1 (+0.00%)
     - 0.14: 2; 4.48: 1
     - ss: 0 of 6 differ; ff: 0 of 6 differ
   * - met2_between_met1_met3
     - 0.270 / 0.420
     - 1
     - 0.14: 2 (+0.00%); 4.48: 1 (+0.00%)
     - 0.14: 2; 4.48: 1
     - ss: 1 of 12 differ; ff: 0 of 12 differ
   * - met3_between_met2_met4
     - 0.420 / 0.390
     - 1
     - 0.3: 1 (+0.00%); 4.8: 1 (+0.00%)
     - 0.3: 1; 4.8: 1
     - ss: 0 of 5 differ; ff: 0 of 5 differ
   * - met4_between_met3_met5
     - 0.390 / 0.505
     - 1
     - 0.3: 1 (+0.00%); 4.8: 1 (+0.00%)
     - 0.3: 1; 4.8: 1
     - ss: 0 of 5 differ; ff: 0 of 5 differ

The plane decides whether the extra lines matter. Between two planes they do not: every
two-plane family settles at one or two neighbours each side. Over one plane they do at every
height in the stack. Every one-plane family reads "more than 7" directly and "more than 15" in
the model at min spacing, from the nearest plane (met2 over met1, H = 0.27 um, the 15-line bus
6.9% above the endless bus; met3 over met2, H = 0.42 um, 5.1%) to bare substrate (met2 over
substrate, H = 2.0 um, 42%). The distance falls as the spacing grows. Magic counts one neighbour
in every case at every corner, by construction.

The model's count and the direct count agree in 138 of 139 cases at tt
(``build/model/tt/settling_agreement.csv``): a direct "more than 7" agrees with any model count
past 7. The one case that differs is met1 over li1 at W 0.14 um, S 2.24 um, where the direct
count reads 7 and the model 8. Its deciding change lies 0.035 points from the 1% threshold,
inside the solver's own error (below). The counts come from every fitted model, written or left
out (section 8), because the c_ground of every family meets its limit.

Settling count of the middle line from the solver's direct series (N = 3 to 15 against the endless bus) and from the neighbourhood model's endless bus:

.. list-table::
   :header-rows: 1

   * - family
     - cases
     - differ
     - direct / model (model K without the N = 31 cap)
   * - li1_over_sub
     - 6
     - 0
     - none
   * - met1_between_li1_met2
     - 6
     - 0
     - none
   * - met1_over_li1
     - 6
     - 1
     - W 0.14 S 2.24: 7 / 8 (8)
   * - met1_over_sub
     - 6
     - 0
     - none
   * - met2_between_met1_met3
     - 12
     - 0
     - none
   * - met2_over_li1
     - 6
     - 0
     - none
   * - met2_over_met1
     - 12
     - 0
     - none
   * - met2_over_sub
     - 12
     - 0
     - none
   * - met3_between_met2_met4
     - 5
     - 0
     - none
   * - met3_over_li1
     - 5
     - 0
     - none
   * - met3_over_met1
     - 5
     - 0
     - none
   * - met3_over_met2
     - 5
     - 0
     - none
   * - met3_over_sub
     - 5
     - 0
     - none
   * - met4_between_met3_met5
     - 5
     - 0
     - none
   * - met4_over_li1
     - 5
     - 0
     - none
   * - met4_over_met1
     - 5
     - 0
     - none
   * - met4_over_met2
     - 5
     - 0
     - none
   * - met4_over_met3
     - 5
     - 0
     - none
   * - met4_over_sub
     - 5
     - 0
     - none
   * - met5_over_li1
     - 3
     - 0
     - none
   * - met5_over_met1
     - 3
     - 0
     - none
   * - met5_over_met2
     - 3
     - 0
     - none
   * - met5_over_met3
     - 3
     - 0
     - none
   * - met5_over_met4
     - 3
     - 0
     - none
   * - met5_over_sub
     - 3
     - 0
     - none

The two-plane solves at ss and ff give tt's count in every case but one, which is one of the
counts whose deciding change lies nearer the 1% threshold than the solver's own error.

The met2 families are solved at both widths and every fit spacing. The table gives both counts
and how far the solver's 15-line bus lies above the endless bus at tt. Magic gives K = 1 in
every case.

Settling counts of the met2 families at tt:

.. list-table::
   :header-rows: 1

   * - family
     - S (um)
     - K direct, W 0.14 um
     - N = 15 above the endless bus (%)
     - K model
     - K direct, W 0.28 um
     - N = 15 above the endless bus (%)
     - K model
   * - met2_over_sub
     - 0.14
     - more than 7
     - 42.32
     - more than 15
     - more than 7
     - 29.01
     - more than 15
   * - met2_over_sub
     - 0.28
     - more than 7
     - 30.00
     - more than 15
     - more than 7
     - 23.12
     - more than 15
   * - met2_over_sub
     - 0.56
     - more than 7
     - 19.89
     - more than 15
     - more than 7
     - 16.81
     - more than 15
   * - met2_over_sub
     - 1.12
     - more than 7
     - 11.93
     - more than 15
     - more than 7
     - 10.81
     - more than 15
   * - met2_over_sub
     - 2.24
     - more than 7
     - 6.09
     - more than 15
     - more than 7
     - 5.85
     - more than 15
   * - met2_over_sub
     - 4.48
     - more than 7
     - 2.50
     - more than 15
     - more than 7
     - 2.52
     - more than 15
   * - met2_over_met1
     - 0.14
     - more than 7
     - 6.90
     - more than 15
     - more than 7
     - 4.76
     - more than 15
   * - met2_over_met1
     - 0.28
     - more than 7
     - 5.27
     - more than 15
     - more than 7
     - 3.93
     - more than 15
   * - met2_over_met1
     - 0.56
     - more than 7
     - 3.65
     - more than 15
     - more than 7
     - 2.96
     - more than 15
   * - met2_over_met1
     - 1.12
     - more than 7
     - 1.99
     - more than 15
     - more than 7
     - 1.78
     - 14
   * - met2_over_met1
     - 2.24
     - 6
     - 0.77
     - 6
     - 6
     - 0.76
     - 6
   * - met2_over_met1
     - 4.48
     - 2
     - 0.23
     - 2
     - 2
     - 0.24
     - 2
   * - met2_between_met1_met3
     - 0.14
     - 2
     - 0.00
     - 2
     - 1
     - 0.00
     - 1
   * - met2_between_met1_met3
     - 0.28
     - 2
     - 0.00
     - 2
     - 1
     - 0.00
     - 1
   * - met2_between_met1_met3
     - 0.56
     - 1
     - 0.00
     - 1
     - 1
     - 0.00
     - 1
   * - met2_between_met1_met3
     - 1.12
     - 1
     - 0.00
     - 1
     - 1
     - 0.00
     - 1
   * - met2_between_met1_met3
     - 2.24
     - 1
     - 0.00
     - 1
     - 1
     - 0.00
     - 1
   * - met2_between_met1_met3
     - 4.48
     - 1
     - 0.00
     - 1
     - 1
     - 0.00
     - 1

The field solver answers the question, and Magic does not. Magic couples a line only to the
facing edge of its nearest neighbour and shields fringe with the nearest shape only, so its
middle line has exactly equal values in every bus and settles at one neighbour by construction.
The solver shows that the plane decides. Between met1 and met3 one or two neighbours each side
are enough. Over a single plane the middle line's c_ground is still falling at 15 lines, and
the model, whose tail was checked at 21 and 31 lines, puts the 1% count past 15 neighbours at
the narrower spacings.

Nineteen solver counts at tt turn on a change nearer the threshold than the solver's own error,
the worst grid change plus the worst box change of c_ground over every family, and
``build/report_tt.md`` lists them. Their counts may move by one with a finer solve.

The plots in ``build/plots/tt/`` show c_ground and c_couple_1 against line position (N = 15) and
against N, with the endless bus dotted, and c_couple_k / c_couple_1 against k, for both
extractors (solid: solver, dashed: Magic).

8. The neighbourhood model
==========================

The neighbourhood model reproduces the field solver at tt (``enfringe/rc/neighbourhood.py``). A
line with m_left and m_right lines between it and the two bus edges has

    c_ground = g_inf + E(m_left, m_right) + E(m_right, m_left)

where g_inf is the endless bus's c_ground (section 5). A side m lines from its edge adds
E(m, n) = e_m + cross_m / (n + cross_b) for m = 0, 1 and 2, where n counts the lines to the far
edge, and a / (m + b) for m of 3 or more, a tail that falls towards zero as the bus widens. A
pair of lines k apart has the coupling exp(log_inner_k) times an edge factor per side, one for a
side at the bus edge and a smaller one that falls as (2 / (m + 1))^2 with the lines m beyond
it, and a pair that spans the whole bus has one more term. Each k up to 7 has its own values;
past k = 7 a law in ln k carries them on. The share of c_ground past the 7th neighbour is written
as ``beyond_share``. The amplitudes are fitted per width and spacing by linear least squares, and
the offsets b and cross_b per width over every spacing. Between fit spacings each parameter is
interpolated in u = S / (S + H), where H is the gap to the plane below, or between two planes the
gap from plane to plane: ground parameters by PCHIP and coupling parameters by a cubic spline
where four or more spacings hold them. Past the widest fit spacing the values run as a power of
(1 - u) to the lone line at u = 1. Between the two fit widths the parameters are interpolated
linearly. The changes from the plan's form, and the findings that led to them, are DR38 to DR49
in section 6 of the design review.

The model is judged on the solver's held-out set (section 1), by the same definitions as the
Magic model: every line's c_ground and every coupling above 1% of the smaller c_ground of the
pair, within 5%. The held-out set's worst errors per family are given below
(``build/model/tt/solver_summary.csv``). A family that misses is left out of ``layer_rc.csv``.

Worst held-out errors of the neighbourhood model against the field solver at tt (limit 5%):

.. list-table::
   :header-rows: 1

   * - family
     - H (um)
     - c_ground (%)
     - coupling (%)
     - worst coupling at
     - model
   * - li1_over_sub
     - 0.936
     - 0.525
     - 1.443
     - li1_over_sub_w0p17_s3p8467_n14_l100 line 1 c_couple_1
     - written
   * - met1_over_sub
     - 1.376
     - 1.187
     - 6.018
     - met1_over_sub_w0p14_s5p9867_n10_l100 line 0 c_couple_2
     - left out
   * - met1_over_li1
     - 0.340
     - 0.464
     - 2.455
     - met1_over_li1_w0p14_s3p1678_n14_l100 line 1 c_couple_1
     - written
   * - met2_over_sub
     - 2.006
     - 1.301
     - 8.821
     - met2_over_sub_w0p14_s0p198_n21_l100 line 0 c_couple_20
     - left out
   * - met2_over_li1
     - 0.970
     - 0.871
     - 2.022
     - met2_over_li1_w0p14_s0p198_n31_l100 line 0 c_couple_14
     - written
   * - met2_over_met1
     - 0.270
     - 0.437
     - 2.687
     - met2_over_met1_w0p28_s3p1678_n14_l100 line 1 c_couple_1
     - written
   * - met3_over_sub
     - 2.786
     - 2.620
     - 9.229
     - met3_over_sub_w0p3_s6p7882_n6_l100 line 0 c_couple_3
     - left out
   * - met3_over_li1
     - 1.750
     - 1.645
     - 10.453
     - met3_over_li1_w0p3_s6p7882_n6_l100 line 0 c_couple_2
     - left out
   * - met3_over_met1
     - 1.050
     - 0.830
     - 3.092
     - met3_over_met1_w0p3_s6p7882_n6_l100 line 0 c_couple_1
     - written
   * - met3_over_met2
     - 0.420
     - 0.416
     - 3.360
     - met3_over_met2_w0p3_s6p7882_n6_l100 line 0 c_couple_1
     - written
   * - met4_over_sub
     - 4.021
     - 3.244
     - 10.370
     - met4_over_sub_w0p3_s0p4243_n21_l200 line 0 c_couple_20
     - left out
   * - met4_over_li1
     - 2.985
     - 2.756
     - 8.363
     - met4_over_li1_w0p3_s6p7882_n6_l100 line 0 c_couple_3
     - left out
   * - met4_over_met1
     - 2.285
     - 2.203
     - 11.191
     - met4_over_met1_w0p3_s6p7882_n10_l200 line 0 c_couple_3
     - left out
   * - met4_over_met2
     - 1.655
     - 1.534
     - 10.998
     - met4_over_met2_w0p3_s6p7882_n6_l200 line 0 c_couple_2
     - left out
   * - met4_over_met3
     - 0.390
     - 0.406
     - 3.393
     - met4_over_met3_w0p3_s6p7882_n6_l100 line 0 c_couple_1
     - written
   * - met5_over_sub
     - 5.371
     - 1.083
     - 1.491
     - met5_over_sub_w1p6_s4p5255_n14_l100 line 1 c_couple_1
     - written
   * - met5_over_li1
     - 4.335
     - 1.088
     - 1.542
     - met5_over_li1_w1p6_s4p5255_n14_l200 line 1 c_couple_1
     - written
   * - met5_over_met1
     - 3.635
     - 0.968
     - 1.610
     - met5_over_met1_w1p6_s4p5255_n14_l100 line 1 c_couple_1
     - written
   * - met5_over_met2
     - 3.005
     - 0.829
     - 1.712
     - met5_over_met2_w1p6_s4p5255_n14_l100 line 1 c_couple_1
     - written
   * - met5_over_met3
     - 1.740
     - 0.459
     - 2.271
     - met5_over_met3_w1p6_s7p1554_n6_l100 line 0 c_couple_2
     - written
   * - met5_over_met4
     - 0.505
     - 0.126
     - 3.319
     - met5_over_met4_w1p6_s2p2627_n6_l100 line 2 c_couple_1
     - written
   * - met1_between_li1_met2
     - 0.340 / 0.270
     - 0.327
     - 1.933
     - met1_between_li1_met2_w0p14_s0p198_n31_l100 line 14 c_couple_2
     - written
   * - met2_between_met1_met3
     - 0.270 / 0.420
     - 0.295
     - 0.773
     - met2_between_met1_met3_w0p14_s0p198_n6_l100 line 2 c_couple_1
     - written
   * - met3_between_met2_met4
     - 0.420 / 0.390
     - 0.411
     - 1.637
     - met3_between_met2_met4_w0p3_s1p6971_n6_l200 line 1 c_couple_1
     - written
   * - met4_between_met3_met5
     - 0.390 / 0.505
     - 0.385
     - 1.265
     - met4_between_met3_met5_w0p3_s1p6971_n6_l200 line 1 c_couple_1
     - written

Seventeen families are written. Their worst held-out errors are the ``fit`` bench's
``fit.solver_ground_unseen_worst_pct = 1.08831`` (met5_over_li1_w1p6_s7p1554_n6_l200 line 2) and
``fit.solver_coupling_unseen_worst_pct = 3.39337`` (met4_over_met3_w0p3_s6p7882_n6_l100 line 0 c_couple_1), rows
``solver_ground_unseen`` and ``solver_coupling_unseen``, both met. Every c_ground of every
family, written or not, lies within 3.3% of the solver, including the middle lines of 21 and 31
lines whose tail the fit never saw. Eight one-plane families miss on couplings and are left out,
each listed in ``signoff/pending`` with its error: met1, met2, met3 and met4 over substrate, met3
and met4 over li1, and met4 over met1 and met2. Two causes are seen. Over a far plane the edge
line of 21 or 31 lines keeps more than 1% of its c_ground in couplings to the 18th to 20th line,
past the 14 neighbours of the fit set, and the law in ln k misses them by 5.5% to 10.4%. Past the
widest fit spacing, on the way to the lone line, c_couple_2 and c_couple_3 of the edge line miss
by 6.0% to 11.2%. No two-plane family misses: the worst there is 1.9%.

In ``layer_rc.csv`` each written family has a row per width and fit spacing with
``extractor = solver``, holding c_ground at the edge, 1 to 7 lines in and in the endless bus, the
tail's a and b, c_couple_1 to c_couple_7 at the edge and inside, ``beyond_share`` and the
resistance per um. A test writes one such row and compares it with the model by hand
(``tests/test_neighbourhood.py``).

9. What nearest-neighbour forms miss
====================================

The rule model's forms, nearest neighbour only and with no dependence on the line's position,
were fitted to each family's solver fit set and judged on the solver's held-out set
(``build/model/tt/nearest_by_position.csv``). This is the claim about closed-form models in
the neighbourhood paper (Jarosz and Pfitzner, "Neighbourhood Problem in Interconnection
Capacitance Modeling", section 2), measured on sky130. The figures are reported, not gated. The
worst error of c_ground and of c_couple_1 by the line's position from the nearer edge is given
below, and the plot is ``build/plots/tt/nearest_by_position.png``.

Worst held-out error (c_ground / c_couple_1, percent) of the nearest-neighbour forms fitted to the field solver, by line position from the nearer edge:

.. list-table::
   :header-rows: 1

   * - family
     - edge
     - 1
     - 2
     - 4
     - 7
     - 14
     - middle
   * - li1_over_sub
     - 9.7 / 63.0
     - 15.7 / 63.5
     - 7.3 / 63.6
     - 12.1 / 63.6
     - 16.3 / 31.8
     - 19.0 / 31.8
     - 19.0 / 31.8
   * - met1_between_li1_met2
     - 0.4 / 43.9
     - 0.5 / 43.9
     - 0.5 / 43.7
     - 0.5 / 43.7
     - 0.3 / 43.7
     - 0.3 / 43.7
     - 0.3 / 43.7
   * - met1_over_li1
     - 5.2 / 91.1
     - 6.9 / 91.5
     - 3.5 / 91.5
     - 5.5 / 91.5
     - 7.4 / 42.7
     - 8.5 / 42.7
     - 8.5 / 42.7
   * - met1_over_sub
     - 12.1 / 43.4
     - 20.6 / 44.6
     - 11.2 / 44.7
     - 17.1 / 44.8
     - 23.7 / 8.9
     - 27.6 / 8.9
     - 27.7 / 8.9
   * - met2_between_met1_met3
     - 0.5 / 20371.6
     - 1.0 / 20371.6
     - 0.6 / 20371.1
     - 0.6 / 20371.1
     - 0.3 / 37.7
     - 0.3 / 37.7
     - 0.3 / 37.7
   * - met2_over_li1
     - 9.8 / 61.4
     - 16.4 / 62.4
     - 8.0 / 62.5
     - 13.3 / 62.5
     - 17.9 / 19.5
     - 20.7 / 19.5
     - 20.7 / 19.5
   * - met2_over_met1
     - 5.2 / 110.8
     - 6.2 / 111.1
     - 3.5 / 111.1
     - 4.0 / 111.1
     - 5.5 / 46.8
     - 6.5 / 46.8
     - 6.5 / 46.8
   * - met2_over_sub
     - 17.7 / 28.9
     - 25.6 / 30.7
     - 15.7 / 30.9
     - 21.0 / 30.9
     - 31.1 / 8.6
     - 36.9 / 8.6
     - 37.0 / 8.6
   * - met3_between_met2_met4
     - 0.3 / 66.9
     - 0.5 / 66.9
     - 0.5 / 66.9
     - 0.5 / 66.9
     - 0.1 / 66.9
     - 0.1 / 66.9
     - 0.1 / 66.9
   * - met3_over_li1
     - 8.1 / 32.3
     - 14.2 / 34.1
     - 6.7 / 34.3
     - 11.5 / 34.4
     - 15.4 / 7.7
     - 17.8 / 7.7
     - 17.8 / 7.7
   * - met3_over_met1
     - 5.9 / 51.0
     - 9.3 / 52.4
     - 4.4 / 52.5
     - 7.4 / 52.5
     - 9.9 / 14.5
     - 11.5 / 14.5
     - 11.5 / 14.5
   * - met3_over_met2
     - 3.3 / 70.4
     - 4.6 / 71.2
     - 2.6 / 71.3
     - 3.2 / 71.3
     - 4.4 / 22.3
     - 5.1 / 22.3
     - 5.1 / 22.3
   * - met3_over_sub
     - 10.7 / 12.9
     - 19.7 / 15.3
     - 10.5 / 15.5
     - 16.3 / 15.6
     - 22.5 / 4.0
     - 26.2 / 4.0
     - 26.2 / 4.0
   * - met4_between_met3_met5
     - 0.3 / 62.0
     - 0.5 / 62.0
     - 0.5 / 62.0
     - 0.5 / 62.0
     - 0.1 / 62.0
     - 0.1 / 62.0
     - 0.1 / 62.0
   * - met4_over_li1
     - 11.2 / 10.1
     - 20.6 / 12.6
     - 11.2 / 12.8
     - 17.1 / 12.9
     - 23.8 / 4.0
     - 27.7 / 4.0
     - 27.8 / 4.0
   * - met4_over_met1
     - 9.5 / 21.2
     - 17.3 / 23.3
     - 8.6 / 23.5
     - 14.2 / 23.6
     - 19.2 / 3.8
     - 22.2 / 3.8
     - 22.3 / 3.8
   * - met4_over_met2
     - 7.8 / 34.6
     - 13.6 / 36.3
     - 6.3 / 36.5
     - 11.0 / 36.5
     - 14.7 / 8.5
     - 17.0 / 8.5
     - 17.0 / 8.5
   * - met4_over_met3
     - 3.2 / 71.3
     - 4.4 / 72.1
     - 2.5 / 72.1
     - 3.0 / 72.1
     - 4.1 / 22.7
     - 4.7 / 22.7
     - 4.7 / 22.7
   * - met4_over_sub
     - 13.3 / 9.0
     - 24.3 / 9.0
     - 14.6 / 4.2
     - 20.6 / 3.8
     - 29.9 / 3.8
     - 35.3 / 3.8
     - 35.3 / 3.8
   * - met5_over_li1
     - 4.4 / 4.9
     - 8.5 / 4.9
     - 3.8 / 4.4
     - 7.1 / 4.4
     - 9.5 / 0.6
     - 10.9 / 0.6
     - 10.9 / 0.6
   * - met5_over_met1
     - 3.9 / 5.2
     - 7.3 / 5.3
     - 3.4 / 5.5
     - 6.2 / 5.6
     - 8.2 / 0.4
     - 9.4 / 0.4
     - 9.5 / 0.4
   * - met5_over_met2
     - 3.4 / 5.5
     - 6.3 / 6.6
     - 2.9 / 6.8
     - 5.3 / 6.9
     - 7.1 / 1.5
     - 8.1 / 1.5
     - 8.1 / 1.5
   * - met5_over_met3
     - 2.3 / 8.1
     - 4.1 / 9.8
     - 1.9 / 10.0
     - 3.5 / 10.0
     - 4.6 / 4.7
     - 5.2 / 4.7
     - 5.2 / 4.7
   * - met5_over_met4
     - 0.9 / 12.3
     - 1.5 / 13.2
     - 0.6 / 13.3
     - 1.3 / 13.4
     - 1.7 / 9.1
     - 2.0 / 9.1
     - 2.0 / 9.1
   * - met5_over_sub
     - 5.1 / 4.5
     - 10.1 / 4.5
     - 4.5 / 3.0
     - 8.5 / 3.0
     - 11.3 / 1.7
     - 13.0 / 1.7
     - 13.0 / 1.7

Over one plane the forms miss c_ground most at the middle line and least at the edge: up to 37%
over substrate (met2), 27.8% over li1 (met4) and 6.5% over the plane just below (met2 over met1).
Between two planes they miss by 1% at most. c_couple_1 misses by tens of percent in most
families at every position. The error of more than 20,000% on met2 between met1 and met3 is at
S = 3.17 um, where the solver's coupling is 8e-3 aF/um and the rational form in the gap gives
1.7 aF/um, just above 1% of c_ground.

A nearest-neighbour form also drops every farther coupling. The largest of them on a held-out
line, as a share of that line's c_ground, is given below
(``build/model/tt/nearest_far_couplings.csv``). Over substrate the coupling of the line two in from the
edge to the edge line reaches 97% of its c_ground (met2).

Largest coupling past the first neighbour of a held-out line, as a share of that line's c_ground, on the field solver at tt:

.. list-table::
   :header-rows: 1

   * - family
     - largest share (%)
     - at
   * - li1_over_sub
     - 33.6
     - li1_over_sub_w0p17_s0p2404_n31_l200 line 28 c_couple_2
   * - met1_over_sub
     - 69.7
     - met1_over_sub_w0p14_s0p198_n31_l100 line 28 c_couple_2
   * - met1_over_li1
     - 13.4
     - met1_over_li1_w0p14_s0p198_n31_l100 line 28 c_couple_2
   * - met2_over_sub
     - 96.9
     - met2_over_sub_w0p14_s0p198_n31_l100 line 28 c_couple_2
   * - met2_over_li1
     - 48.8
     - met2_over_li1_w0p14_s0p198_n31_l100 line 28 c_couple_2
   * - met2_over_met1
     - 10.2
     - met2_over_met1_w0p14_s0p198_n31_l100 line 28 c_couple_2
   * - met3_over_sub
     - 66.5
     - met3_over_sub_w0p3_s0p4243_n31_l100 line 28 c_couple_2
   * - met3_over_li1
     - 40.4
     - met3_over_li1_w0p3_s0p4243_n31_l100 line 28 c_couple_2
   * - met3_over_met1
     - 21.4
     - met3_over_met1_w0p3_s0p4243_n31_l200 line 28 c_couple_2
   * - met3_over_met2
     - 7.4
     - met3_over_met2_w0p3_s0p4243_n31_l200 line 28 c_couple_2
   * - met4_over_sub
     - 92.5
     - met4_over_sub_w0p3_s0p4243_n31_l200 line 28 c_couple_2
   * - met4_over_li1
     - 71.0
     - met4_over_li1_w0p3_s0p4243_n31_l200 line 28 c_couple_2
   * - met4_over_met1
     - 54.4
     - met4_over_met1_w0p3_s0p4243_n31_l100 line 28 c_couple_2
   * - met4_over_met2
     - 37.9
     - met4_over_met2_w0p3_s0p4243_n31_l200 line 28 c_couple_2
   * - met4_over_met3
     - 6.9
     - met4_over_met3_w0p3_s0p4243_n31_l100 line 28 c_couple_2
   * - met5_over_sub
     - 18.2
     - met5_over_sub_w1p6_s2p2627_n31_l200 line 28 c_couple_2
   * - met5_over_li1
     - 13.7
     - met5_over_li1_w1p6_s2p2627_n31_l100 line 28 c_couple_2
   * - met5_over_met1
     - 11.0
     - met5_over_met1_w1p6_s2p2627_n31_l100 line 28 c_couple_2
   * - met5_over_met2
     - 8.7
     - met5_over_met2_w1p6_s2p2627_n31_l200 line 28 c_couple_2
   * - met5_over_met3
     - 4.9
     - met5_over_met3_w1p6_s2p2627_n31_l200 line 28 c_couple_2
   * - met5_over_met4
     - 1.6
     - met5_over_met4_w1p6_s2p2627_n31_l100 line 28 c_couple_2
   * - met1_between_li1_met2
     - 1.1
     - met1_between_li1_met2_w0p14_s0p198_n21_l200 line 18 c_couple_2
   * - met2_between_met1_met3
     - 1.7
     - met2_between_met1_met3_w0p14_s0p198_n21_l100 line 18 c_couple_2
   * - met3_between_met2_met4
     - 0.1
     - met3_between_met2_met4_w0p3_s0p4243_n10_l200 line 7 c_couple_2
   * - met4_between_met3_met5
     - 0.2
     - met4_between_met3_met5_w0p3_s0p4243_n14_l200 line 11 c_couple_2

10. Couplings past the first neighbour
======================================

Magic gives no coupling past the first neighbour. The solver's are given below for the middle
line of 15 min-width lines of the met2 families at the three narrowest fit spacings
(``build/model/tt/couple_ratio.csv``), with the sum of the terms past the first neighbour on one
side as a share of c_ground. The plot is ``build/plots/tt/couple_ratio.png``.

Couplings of the middle line of 15 min-width lines on the field solver at tt:

.. list-table::
   :header-rows: 1

   * - family
     - S (um)
     - c_couple_2 / c_couple_1 (%)
     - c_couple_3 / c_couple_1 (%)
     - couplings past the first, one side / c_ground (%)
   * - met2_over_sub
     - 0.14
     - 5.16
     - 2.05
     - 177.3
   * - met2_over_sub
     - 0.28
     - 8.81
     - 3.37
     - 120.7
   * - met2_over_sub
     - 0.56
     - 13.43
     - 4.82
     - 68.8
   * - met2_over_met1
     - 0.14
     - 3.18
     - 1.16
     - 18.8
   * - met2_over_met1
     - 0.28
     - 5.54
     - 2.19
     - 12.8
   * - met2_over_met1
     - 0.56
     - 10.24
     - 4.20
     - 8.1
   * - met2_between_met1_met3
     - 0.14
     - 1.47
     - 0.15
     - 3.2
   * - met2_between_met1_met3
     - 0.28
     - 1.26
     - 0.06
     - 0.9
   * - met2_between_met1_met3
     - 0.56
     - 0.64
     - 0.01
     - 0.1

Over bare substrate the couplings past the first neighbour add up to 1.8 times the middle line's
own c_ground on each side at min pitch. A model that keeps only the nearest neighbour drops that
load, which is what the three-line delay figures of section 11 do.

11. The neighbourhood paper's figures on sky130
===============================================

The neighbourhood paper (Jarosz and Pfitzner, "Neighbourhood Problem in Interconnection
Capacitance Modeling", sections 2 and 3) found a middle-line Caf more than 13% lower with 15
lines than with 3, and delay differences over 15% (H = 0.6 um) and 23% (H = 1.6 um). They are
recomputed here for min-width, min-spacing met2 and reported, not used as pass marks.

The delay is the 50% delay from the buf_8 input to the far end of the middle line of a 10 mm bus
in 10 RC sections, driven by sky130_fd_sc_hd__buf_8 from its transistor netlist and loaded by
sky130_fd_sc_hd__inv_1, with every quiet line held low by its own buf_8. The input ramp is 100 ps
and the edge is rising. Two decks are used. The paper's three-line deck takes the middle three
lines with the values of the 3-line or of the 15-line bus and keeps only c_couple_1, as the paper
does. The bus deck simulates every line of the 3-line or 15-line bus with every coupling. Magic's
values are each corner's own extraction. The met2 families over one plane are solved at tt only
(section 5), so the solver's figures use the tt wire values with each corner's transistor
models. The figures are those of the ``recompute`` bench (``signoff run signoff/enfringe.toml``).

The figures come from three sources: Magic, the field solver and the neighbourhood model
(``model_`` rows, the model of section 8 taken by name, with the solver's resistance). The
model's figures use the fitted models of met2 over met1 and over substrate; met2 over substrate
is left out of ``layer_rc.csv`` for its couplings past 14 lines, which the 15-line bus does not
reach, and the bench says so in a note line.

Change of the middle line's c_ground and of the 10 mm line's delay, 15-line against 3-line values:

.. list-table::
   :header-rows: 1

   * - corner
     - source
     - c_ground, near (%)
     - c_ground, far (%)
     - three-line deck, near (%)
     - three-line deck, far (%)
     - bus deck, near (%)
     - bus deck, far (%)
   * - tt
     - Magic
     - +0.00
     - +0.00
     - +2.63
     - +10.86
     - +3.06
     - +3.71
   * - tt
     - field solver
     - -16.37
     - -54.20
     - -1.70
     - -3.68
     - +4.82
     - +3.56
   * - tt
     - neighbourhood model
     - -16.47
     - -54.31
     - -1.69
     - -3.55
     - +4.82
     - +3.69
   * - ss
     - Magic
     - +0.00
     - +0.00
     - -0.08
     - +10.09
     - +1.21
     - +3.30
   * - ss
     - field solver
     - -16.37
     - -54.20
     - -1.84
     - -4.00
     - +4.65
     - +3.48
   * - ss
     - neighbourhood model
     - -16.47
     - -54.31
     - -1.83
     - -3.87
     - +4.65
     - +3.61
   * - ff
     - Magic
     - +0.00
     - +0.00
     - +8.14
     - +7.58
     - +4.76
     - +0.37
   * - ff
     - field solver
     - -16.37
     - -54.20
     - -1.67
     - -3.62
     - +4.85
     - +3.56
   * - ff
     - neighbourhood model
     - -16.47
     - -54.31
     - -1.66
     - -3.48
     - +4.85
     - +3.69

The neighbourhood model gives every figure within 0.14 points of the solver's at every corner
(c_ground change -16.47% and -54.31% against -16.37% and -54.20%), so it carries the neighbourhood
effect of these buses into a later stage that takes it by name.

Magic's three-line figures move much with the corner (near: -0.08% at ss, +8.14% at ff),
because in the 3-line bus the neighbours are edge lines, and the gap between an edge line's open
fringe and an inner line's shielded fringe differs between the styles. The solver's figures,
with the same tt wire values at every corner, move by less than half a point.

The three-line deck gives the wrong sign with the solver's values, because the 15-line middle
line loses the couplings past its first neighbour (section 10) and its two neighbours lose their
coupling to the next lines out. With Magic's values the three-line deck overstates the far-plane
change, because its 3-line neighbours are edge lines, whose c_ground over substrate is 41.4 aF/um
against 4.8 aF/um for an inner line. The bus deck is the figure to use. On sky130 met2, counting
the whole bus moves the delay of a 10 mm line by 3.5% to 4.9% in the solver and by 0.4% to 4.8%
in Magic at the three corners, against the paper's 15% and 23%. The
bus deck equals the three-line deck to 1e-4 when the far coupling is zero
(``tests/test_recompute.py``).

12. Magic, field solver and OpenRCX rules
=========================================

The table gives the middle line of min-width met2 over met1 per um from Magic, from the solver
(3- and 15-line buses) and from the kit's OpenRCX rules at nom
(``rules.openrcx.sky130A.nom.calibre``, ``build/model/tt/three_way.csv``), at the spacings that
Magic's and the solver's fit sets share.

Middle line of min-width met2 over met1 at tt (aF/um):

.. list-table::
   :header-rows: 1

   * - S (um)
     - c_ground Magic
     - c_ground solver N = 3
     - c_ground solver N = 15
     - c_ground OpenRCX
     - c_couple_1 Magic
     - c_couple_1 solver N = 3
     - c_couple_1 solver N = 15
     - c_couple_1 OpenRCX
   * - 0.14
     - 49.35
     - 45.97
     - 38.45
     - 45.85
     - 113.64
     - 122.73
     - 119.52
     - 99.50
   * - 0.28
     - 73.65
     - 61.63
     - 52.91
     - 55.16
     - 86.21
     - 64.37
     - 62.19
     - 72.38
   * - 0.56
     - 102.62
     - 84.13
     - 74.57
     - 69.17
     - 58.14
     - 30.97
     - 29.86
     - 42.77
   * - 1.12
     - 125.36
     - 106.81
     - 99.36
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

The kit's rules files were compared in the same way over every family and corner
(``build/model/CORNER/kit_rules.csv``). Each corner is read against its own file: nom at tt,
max at ss and min at ff. Against the min file, the max file holds the higher resistance in every
row and the higher line capacitance (ground plus both couplings) at every fit spacing of the
compared blocks. Against nom it is lower at a few rows, so max is not a bound on nom. The three files share one layout.
After ``LayerCount 6`` each metal, numbered from li1, has RESOVER, OVER, UNDER, DIAGUNDER and
OVERUNDER sections, and each section holds one width table, at the layer's min width. A block
such as ``Metal 3 OVER 2`` (met2 over met1) or ``Metal 3 OVER 2 UNDER 4`` (met2 between met1 and
met3) holds 12 rows from 1 to 12 times the min spacing, each with the spacing, the coupling to
one neighbour, the ground of one side and the resistance. All 25 families have their block in all
three files. The rules hold no table at twice the min width, so only the min-width buses are
compared, at the seven fit spacings, for the middle line of the 15-line bus. One entry was
compared by hand: line 835 of the nom file, in ``Metal 3 OVER 2 UNDER 4``, reads ``0.28
6.79252e-05 3.80803e-05``, so min-width met2 between met1 and met3 at 0.28 um has 67.93 aF/um of
coupling per neighbour and 2 x 38.08 = 76.16 aF/um of ground, which the comparison returns
(``tests/test_compare.py``).

The table gives the median signed error of Magic against the rules per family, and the median
absolute error over every compared value of each corner. The last row is the ``kit_rc`` bench's
``median_CORNER_pct`` (stretch rows ``kit_rc_median_tt``, ``_ss`` and ``_ff``).

.. list-table::
   :header-rows: 1

   * - family
     - tt c_ground (%)
     - tt c_couple_1 (%)
     - ss c_ground (%)
     - ss c_couple_1 (%)
     - ff c_ground (%)
     - ff c_couple_1 (%)
   * - li1_over_sub
     - -27.8
     - +3.0
     - -5.7
     - +7.0
     - -42.1
     - +10.2
   * - met1_over_sub
     - -46.3
     - +3.7
     - -21.5
     - +0.8
     - -59.3
     - +11.7
   * - met1_over_li1
     - +34.1
     - +15.8
     - +98.0
     - +19.0
     - +2.0
     - +23.2
   * - met2_over_sub
     - -59.6
     - +10.8
     - -40.5
     - +7.8
     - -68.7
     - +17.8
   * - met2_over_li1
     - -28.5
     - +16.1
     - +5.3
     - +13.1
     - -46.9
     - +23.0
   * - met2_over_met1
     - +44.6
     - +27.5
     - +126.9
     - +29.8
     - +2.9
     - +32.7
   * - met3_over_sub
     - -44.8
     - -11.1
     - -27.6
     - -21.6
     - -55.8
     - -22.3
   * - met3_over_li1
     - -24.6
     - -4.2
     - -4.8
     - -14.7
     - -42.3
     - -17.4
   * - met3_over_met1
     - +6.3
     - -1.3
     - +37.2
     - -9.7
     - -18.7
     - -14.9
   * - met3_over_met2
     - +43.6
     - +4.3
     - +68.9
     - -6.2
     - +23.0
     - -8.6
   * - met4_over_sub
     - -57.9
     - -0.6
     - -45.4
     - -18.6
     - -64.8
     - -22.3
   * - met4_over_li1
     - -51.0
     - +3.2
     - -37.8
     - -16.4
     - -60.2
     - -19.1
   * - met4_over_met1
     - -41.2
     - +4.8
     - -16.9
     - -13.2
     - -51.7
     - -18.2
   * - met4_over_met2
     - -26.6
     - +6.6
     - -3.7
     - -6.3
     - -37.4
     - -16.9
   * - met4_over_met3
     - +48.6
     - +15.8
     - +109.3
     - +0.9
     - +28.5
     - -8.6
   * - met5_over_sub
     - -26.9
     - +7.1
     - -11.6
     - -42.8
     - -34.9
     - -54.4
   * - met5_over_li1
     - -12.4
     - +14.8
     - +8.3
     - -39.3
     - -25.7
     - -51.0
   * - met5_over_met1
     - -31.4
     - +18.0
     - -16.9
     - -37.6
     - -41.1
     - -49.6
   * - met5_over_met2
     - -30.7
     - +23.8
     - -15.8
     - -34.8
     - -39.4
     - -47.0
   * - met5_over_met3
     - +5.0
     - +44.3
     - +22.6
     - -23.2
     - -5.6
     - -37.7
   * - met5_over_met4
     - +29.0
     - +45.4
     - +52.1
     - -22.1
     - +17.3
     - -38.0
   * - met1_between_li1_met2
     - +45.1
     - +36.5
     - +113.5
     - +46.5
     - +11.4
     - +44.6
   * - met2_between_met1_met3
     - +57.5
     - +42.0
     - +125.5
     - +53.4
     - +18.2
     - +47.9
   * - met3_between_met2_met4
     - +44.3
     - +26.1
     - +74.3
     - +15.8
     - +22.3
     - +9.8
   * - met4_between_met3_met5
     - +68.1
     - +39.8
     - +120.6
     - +19.2
     - +41.2
     - +7.5
   * - median of |error|, all
     - 23.0
     - 23.0
     - 22.6
     - 22.6
     - 28.4
     - 28.4

At tt the median coupling error per family runs from -11% (met3 over substrate) to +45% (met5
over met4). It is largest between two planes (+26% to +42%) and near a plane, where Magic's
sidewall coupling, which does not see the plane, stays as it is while the rules' coupling
falls. Magic's c_ground lies 29% to 68% above the rules over the layer just below and between two
planes, and 12% to 60% below them over substrate and the farther planes, except over met1 for
met3 and over met3 for met5 (+6% and +5%). The rules come from another extractor and another
stack, and these differences are reported, not judged.

13. Layer RC for OpenROAD
=========================

``enfringe/write/layer_rc_tcl.py`` writes ``build/write/CORNER/set_layer_rc.tcl`` with one line
``set_layer_rc -layer L -capacitance C -resistance R`` per routing layer, C in pF/um and R in
kohm/um. The values come from the Magic model of the layer over bare substrate, at the layer's
min width and its most common routing spacing, which is the tech LEF routing pitch less the min
width (0.29 um on li1, 0.20 on met1, 0.32 on met2, 0.38 on met3, 0.62 on met4 and 1.8 on met5).
C is the c_ground of a line with a neighbour at that spacing on each side plus each coupling
counted to ground once. R is the corner's sheet resistance over the width. A test writes a file
and reads it in ``openroad`` after the tech LEF, and fails on any warning or error
(``tests/test_layer_rc_tcl.py``), and another compares one layer's line with a hand-worked value
to 1e-6.

The table puts the written values beside the flow's own ``setRC.tcl`` of the sky130hd platform
and the nom tech LEF, whose capacitance is CPERSQDIST x W + 2 x EDGECAPACITANCE with no coupling
(``build/model/CORNER/set_layer_rc_compare.csv``). The max and min tech LEFs hold the same
capacitance as nom. These comparisons are reported, not gated.

.. list-table::
   :header-rows: 1

   * - layer
     - W (um)
     - C tt (aF/um)
     - C ss (aF/um)
     - C ff (aF/um)
     - C setRC.tcl
     - C tech LEF
     - R tt (ohm/um)
     - R ss (ohm/um)
     - R ff (ohm/um)
     - R setRC.tcl
     - R tech LEF
   * - li1
     - 0.17
     - 135.8
     - 150.0
     - 128.7
     - 149.9
     - 87.7
     - 75.29
     - 100
     - 61.76
     - 71.76
     - 75.29
   * - met1
     - 0.14
     - 204.5
     - 235.1
     - 215.8
     - 172.4
     - 84.7
     - 0.8929
     - 1.036
     - 0.75
     - 0.8929
     - 0.8929
   * - met2
     - 0.14
     - 169.1
     - 186.8
     - 169.2
     - 136.2
     - 77.9
     - 0.8929
     - 1.036
     - 0.75
     - 0.8929
     - 0.8929
   * - met3
     - 0.3
     - 198.3
     - 190.6
     - 159.6
     - 215.0
     - 85.7
     - 0.1567
     - 0.1867
     - 0.1267
     - 0.1567
     - 0.1567
   * - met4
     - 0.3
     - 165.4
     - 152.5
     - 122.6
     - 148.1
     - 75.9
     - 0.1567
     - 0.1867
     - 0.1267
     - 0.1567
     - 0.1567
   * - met5
     - 1.6
     - 156.0
     - 97.8
     - 65.6
     - 154.1
     - 87.8
     - 0.01812
     - 0.0225
     - 0.01312
     - 0.01781
     - 0.01781

At tt the written capacitance lies within 0.91 and 1.24 times the flow's ``setRC.tcl`` on every
layer. The tech LEF's is half of it or less, because the LEF has no coupling and the model's
c_ground at the routing spacing is shielded by both neighbours (for a line with no neighbour the
model's fringe per side equals the LEF's EDGECAPACITANCE on met2). The resistance equals the
LEF's sheet resistance over the width on every layer but met5, where Magic's sheet resistance is
29 mohm/sq against the LEF's 28.5, and ``setRC.tcl`` holds a lower li1 value (71.76 against 75.29
ohm/um). The ss and ff files follow the kit's Magic styles, so they are not a slow and a fast
corner on every layer (section 4).

14. Run times
=============

The run times below were measured on 2 cores (``taskset -c 0,1``) on clean clones with an empty
HOME (``build/run_times.csv`` and the CI log). The first table is the full ``make run`` of use
case 1 on the clean clone of section 1, before the cells were added; a user's ``make run`` still
solves every family in the same way.

Stages of the full run of use case 1 on 2 cores (commit ``50eac16``):

.. list-table::
   :header-rows: 1

   * - corner
     - stage
     - wall time (s)
   * - tt
     - Magic extraction
     - 90
   * - tt
     - layer RC fit and held-out errors
     - 30
   * - tt
     - set_layer_rc and kit rules
     - 8
   * - tt
     - field solver, fit and held-out buses
     - 715
   * - tt
     - field solver, endless bus
     - 8
   * - tt
     - field solver, grid and box checks
     - 524
   * - tt
     - neighbourhood model, nearest-neighbour forms
     - 111
   * - tt
     - settling, comparison, plots and report
     - 93
   * - ss
     - Magic extraction
     - 95
   * - ss
     - layer RC fit and held-out errors
     - 20
   * - ss
     - set_layer_rc and kit rules
     - 8
   * - ss
     - field solver, fit and held-out buses
     - 42
   * - ss
     - field solver, endless bus
     - 1
   * - ss
     - settling, comparison, plots and report
     - 8
   * - ff
     - Magic extraction
     - 79
   * - ff
     - layer RC fit and held-out errors
     - 25
   * - ff
     - set_layer_rc and kit rules
     - 8
   * - ff
     - field solver, fit and held-out buses
     - 38
   * - ff
     - field solver, endless bus
     - 1
   * - ff
     - settling, comparison, plots and report
     - 6
   * - all
     - whole run
     - 1910

With the cells added, ``.ci/run`` on a clean clone of commit ``fbc5d26`` took 3,221 s (53.7
minutes), 2,556 s of it ``make run`` (1,958 s for use case 1 and about 600 s for the cells) and
485 s ``signoff run``. That passed the 50 minutes past which CI samples the tt sweep, so CI gives
the field solver a fixed list of families (``--solver-scope ci``), each solved, checked and
modelled as in a full run: the three met2 families, the four two-plane families, li1 over
substrate, and the two families that set the full run's worst held-out coupling and box change
(met4 over met3 and met4 over substrate), nine in all. With seven of them, commit ``16aad48``
took 2,355 s. The steps of the CI run of the present design, on a clean clone of commit
``8c30fd2``, are given below. The virtual environment was built by its first step.

.. list-table::
   :header-rows: 1

   * - step
     - work
     - time
   * - ``make test`` (with the venv build)
     - pip install, 677 tests and one listed miss
     - 160 s
   * - ``make run``, use case 1
     - 25 families at three corners: Magic, fit, ``set_layer_rc``, kit rules; field solver,
       neighbourhood model and nearest-neighbour forms of the nine CI families at tt; two-plane
       solver fit sets at ss and ff; plots
     - 1,202 s
   * - ``make run``, cells
     - characterisation of five cells at three corners with the cell centres, Liberty writing
     - 872 s
   * - ``signoff run signoff/enfringe.toml``
     - ``liberty``, ``logic``, ``arcs`` and ``reference`` on the written libraries; ``fit``,
       ``solver``, ``kit_rc``, ``between`` and ``yosys_map`` benches, ``recompute`` bench at
       three corners
     - 570 s
   * - ``signoff run build/enfringe_every_cell.toml --only reference``
     - the medians of every cell, against which the leave-out rows are checked
     - 16 s
   * - ``.ci/run``
     - all of the above and the open-items check
     - 2,827 s

The run stays 12.9 minutes under the specification's 60. In that CI run the solver gates judge
the written families of the nine: ``solver_ground_unseen`` 0.524524% against 1.08831% over the
17 written families of the full run, and ``solver_coupling_unseen`` 3.39337%,
``solver_pitch_error`` 0.498556% and ``solver_box_error`` 0.342633%, equal to the full run's.
The stage and crosstalk benches of later issues must fit in the remaining time. A mirror (even
and odd) split of each symmetric bus is not built.

The ladders of section 16 add a stage to ``make run``, four benches and the five fault reruns.
The times of two CI runs with them are given below. The run of commit ``1938572`` shared the
machine with a second CI run on two other cores for its first 18 minutes. The run of commit
``6b5df10``, which changed only the documents, ran alone and still took 10% longer, so the
machine's speed varies by about that much from run to run.

.. list-table::
   :header-rows: 1

   * - step
     - work
     - ``1938572``
     - ``6b5df10``
   * - ``make test``
     - pip install, 877 tests and one listed miss
     - 181 s
     - 174 s
   * - ``make run``, use case 1
     - as above
     - 1,236 s
     - 1,272 s
   * - ``make run``, ladders
     - Magic extraction of 27 buses at three corners, 180 reference runs to K_ref, 88 reduced
       replays, 88 SPEF files
     - 91 s
     - 98 s
   * - ``make run``, cells
     - as above
     - 820 s
     - 932 s
   * - ``signoff run signoff/enfringe.toml``
     - as above, with the benches ``replay``, ``solver_replay``, ``paper_replay`` and ``spef``
       and the five fault reruns (182 s and 226 s)
     - 731 s
     - 901 s
   * - ``.ci/run``
     - all of the above and the open-items check
     - 3,082 s
     - 3,402 s

The slower run stays 3.3 minutes under the specification's 60. The stage timing, the crosstalk
bound and the wire-load models still to come will not fit in that without a shorter run of use
case 1 or of the cells.

The stage timing of section 17 adds a stage to ``make run`` and five benches to signoff. Before it
was added, the held-out errors, fits, plots and the recompute bench were made faster without
changing one written byte (``fit-figures`` went from 132 s to 8 s, and signoff runs it three
times), and the cell jobs start longest first. The clean-clone CI run of commit ``3b6f935`` then
took the times below; it ran alone on its 2 cores, with one more stage run on two other cores.

.. list-table::
   :header-rows: 1

   * - step
     - work
     - ``3b6f935``
   * - ``make test``
     - pip install, 967 tests and one listed miss
     - 186 s
   * - ``make run``, use case 1
     - as above
     - 1,153 s
   * - ``make run``, ladders
     - as above
     - 110 s
   * - ``make run``, cells
     - as above
     - 963 s
   * - ``make run``, stages
     - CI's two lengths: 52 length searches in 10 OpenSTA rounds (51 s), Magic extraction and
       K_ref runs of 60 buses (23 s), 26 OpenSTA runs with their decks, 1,248 replays in 97
       ngspice processes
     - 167 s
   * - ``signoff run signoff/enfringe.toml``
     - as above, with the five stage benches and the five fault reruns (191 s)
     - 658 s
   * - ``signoff run build/enfringe_every_cell.toml --only reference``
     - the medians of every cell
     - 16 s
   * - ``.ci/run``
     - all of the above and the open-items check
     - 3,260 s

The run stays 5.7 minutes under the specification's 60. The full stage run of section 17, with all
four lengths, took 193 s on 2 cores. The crosstalk bound and the wire-load models still to come
must fit in the remaining time.

14.1 The CI cut
---------------

With the stage timing landed, CI took 3,225 s to 3,375 s of the specification's 3,600 s, and the
crosstalk bound, ebufn_2 and the wire-load models still have to land in it (about 635 s, DR90).
CI was therefore cut to run within 2,600 s on 2 cores without dropping a gate's bound, corner,
written cell or written family-corner, and without changing a byte that a full ``make run``
writes (DR95 to DR101 of the design review). ``.ci/run`` now times each of its steps and reads
the busy share of its cores from ``/proc/stat``, runs ``make run`` one stage a step, and keeps
the profile in ``build/ci_profile.csv`` (``python -m enfringe.doctables build ci_profile``).

Every run below is ``.ci/run`` on a clean clone with an empty HOME, on 2 cores
(``taskset -c 0,1``), with no other run on those cores. During the run of ``902e275`` short Magic
and solver timings ran on cores 4 and 5, and the later runs had the machine to themselves. The
first column is the profile of commit
``6ce8b27`` that the work item measured in the same way. ``902e275`` held every cut but the stage
sample, Magic's larger batches and the smaller build, which ``9c66e12`` adds. The steps are given
below.

.. list-table::
   :header-rows: 1

   * - step
     - ``6ce8b27`` (s)
     - ``902e275`` (s)
     - ``9c66e12`` (s)
     - cores busy, ``9c66e12`` (%)
   * - install (venv and pip)
     - in ``make test``
     - 62
     - 60
     - 49
   * - ``make test``
     - 191
     - 125
     - 109
     - 88
   * - ``make run``, use case 1
     - about 1,190
     - 971
     - 848
     - 93
   * - ``make run``, ladders
     - 85
     - 104
     - 106
     - 89
   * - ``make run``, cells
     - 923
     - 521
     - 441
     - 97
   * - ``make run``, stages
     - about 150
     - 253 (all four lengths)
     - 154
     - 86
   * - ``samples-check``
     - none
     - 4
     - 4
     - 52
   * - ``signoff run signoff/enfringe.toml``
     - 663
     - 641
     - 630
     - 96
   * - the reference run with every cell and the open items
     - about 23
     - 15
     - 15
     - 52
   * - ``.ci/run``
     - 3,225
     - 2,696
     - 2,367
     -

In ``9c66e12`` Magic took 75 s at tt, 68 s at ss and 70 s at ff (310 s at three corners before,
``build/run_times.csv``). The solver's fit and held-out buses of its eight families took 280 s at
tt (391 s for nine families before), and it solved nothing at ss and ff (93 s before). The grid
and box checks took 251 s (267 s), and the fits, ``set_layer_rc``, kit rules, neighbourhood model,
plots and reports 118 s. Inside sign-off, whose checks run side by side, the spec check took
489 s, the five fault reruns 139 s (195 s before), arcs 147 s and logic 76 s.

The cuts and what each saved are listed below. Each was measured on 2 cores before and after
it, as the last column says.

.. list-table::
   :header-rows: 1

   * - cut
     - before
     - after
     - measured
   * - tests in two processes, one test file a worker, one BLAS thread a worker (DR98)
     - 138 s, the suite of ``6ce8b27`` in one process, beside a full run on six other cores
     - 109 s to 125 s in the CI runs, with 109 more tests (about 16 s of them ngspice runs of the
       cell flow)
     - beside the same full run, one BLAS thread a worker took the suite's CPU time from 258 s
       to 180 s, since OpenBLAS threads spin while they wait
   * - the recompute bench's 24 decks a corner on the job pool, all three corners kept (DR95)
     - 182 s for the ff bench alone
     - 109 s, with the same printed figures
     - ``benches/recompute.py`` of ``6ce8b27`` and of ``902e275`` on the build of ``902e275``.
       In sign-off tt and ss still run together (206 s), and ff (100 s) now takes both cores
   * - cells on committed final grids: every grid point and cell centre, in the full run's
       windows (DR96, DR100)
     - 923 s, 19,960 points
     - 441 s to 521 s, 10,651 points, 852 CPU seconds (0.080 s a point)
     - the CI runs
   * - solver families: the list of ``ci/samples.toml`` (eight) and tt alone (DR97)
     - 391 s at tt, 93 s at ss and ff
     - 280 s at tt
     - the CI runs
   * - grid and box checks: every case above half the limit (38 of 317) (DR97)
     - 267 s over nine families
     - 251 s to 265 s
     - the CI runs. The wide-spacing cases on a grid four times finer dominate (54 s for
       li1 over substrate at 5.44 um), and 23 of the 38 cases lie outside CI's families
   * - Magic in batches of 256 structures, not 64, with the ``.ext`` files removed once
       converted
     - 102 s, 84 s and 92 s for the extraction jobs at tt, ss and ff
     - 65 s, 59 s and 61 s
     - the CI runs. Magic takes 0.8 s to start, and a batch of 64 small buses 1.3 s in all. A
       tt extraction in batches of 256 wrote the same ``lines.csv`` byte for byte
   * - a build of 24,000 files, not 45,000, which every fault rerun copies (11 s a copy
       before)
     - 198 s of fault reruns
     - 139 s
     - the CI runs
   * - stages: the longest length and 1/8 of it, with 23 listed stages
     - 253 s for all four lengths
     - 154 s
     - the CI runs

The cells' jobs in CI run one arc each, on one core, longest first. Their cost in the CI run of
``9c66e12`` is given below (``python -m enfringe.doctables build cell_cost``). A point is one side
state at one slew and load, both input edges. buf_8 costs 0.13 s to 0.18 s a point and inv_1
0.017 s to 0.026 s.

======  ==========  ==========  ======  ====  ============  =========  ==============
corner  arc         final grid  points  runs  job time (s)  s a point  grid
======  ==========  ==========  ======  ====  ============  =========  ==============
tt      inv_1 A     12 x 12     265     1     6.8           0.026      committed grid
tt      buf_8 A     13 x 15     363     1     59.4          0.164      committed grid
tt      a21oi_2 A1  11 x 10     200     1     11.4          0.057      committed grid
tt      a21oi_2 A2  11 x 10     200     1     14.7          0.073      committed grid
tt      a21oi_2 B1  12 x 12     795     1     62.1          0.078      committed grid
tt      mux2_4 A0   10 x 8      286     1     28.7          0.100      committed grid
tt      mux2_4 A1   10 x 8      286     1     29.8          0.104      committed grid
tt      mux2_4 S    9 x 7       222     1     26.1          0.118      committed grid
tt      nor3_1 A    11 x 9      179     1     5.9           0.033      committed grid
tt      nor3_1 B    11 x 10     200     1     6.5           0.033      committed grid
tt      nor3_1 C    11 x 11     221     1     8.3           0.038      committed grid
ss      inv_1 A     13 x 15     363     1     6.0           0.017      committed grid
ss      buf_8 A     11 x 11     221     1     28.8          0.130      committed grid
ss      a21oi_2 A1  11 x 11     221     1     14.2          0.064      committed grid
ss      a21oi_2 A2  11 x 11     221     1     14.4          0.065      committed grid
ss      a21oi_2 B1  13 x 14     1014    1     74.6          0.074      committed grid
ss      mux2_4 A0   10 x 10     362     1     42.0          0.116      committed grid
ss      mux2_4 A1   10 x 10     362     1     36.4          0.101      committed grid
ss      mux2_4 S    9 x 7       222     1     27.4          0.123      committed grid
ss      nor3_1 A    11 x 10     200     1     8.2           0.041      committed grid
ss      nor3_1 B    11 x 11     221     1     10.4          0.047      committed grid
ss      nor3_1 C    13 x 14     338     1     11.5          0.034      committed grid
ff      inv_1 A     14 x 13     338     1     7.9           0.023      committed grid
ff      buf_8 A     14 x 15     392     1     70.2          0.179      committed grid
ff      a21oi_2 A1  11 x 11     221     1     18.4          0.083      committed grid
ff      a21oi_2 A2  11 x 11     221     1     16.0          0.072      committed grid
ff      a21oi_2 B1  13 x 12     864     1     64.9          0.075      committed grid
ff      mux2_4 A0   10 x 10     362     1     42.1          0.116      committed grid
ff      mux2_4 A1   10 x 10     362     1     38.9          0.107      committed grid
ff      mux2_4 S    9 x 7       222     1     28.3          0.127      committed grid
ff      nor3_1 A    11 x 11     221     1     9.1           0.041      committed grid
ff      nor3_1 B    11 x 11     221     1     10.0          0.045      committed grid
ff      nor3_1 C    12 x 12     265     1     12.3          0.046      committed grid
======  ==========  ==========  ======  ====  ============  =========  ==============

CI takes fixed samples, each named in ``ci/samples.toml`` with the cases of the full run that it
holds and the digest of the inputs it rests on. ``ci/samples.toml`` and the committed final grids
were written by ``python -m enfringe.cli ci-samples`` from the full ``make run`` of commit
``67cc641`` (1,342 s on 6 cores). Its per-line, solver, accuracy, model, settling, Liberty, cell
centre, stage and replay tables equal those of the full run of ``66e3b1f`` byte for byte.
The samples are listed below.

.. list-table::
   :header-rows: 1

   * - sample
     - CI runs
     - full-run cases it names
   * - solver families
     - li1 over substrate, met2 over met1 and over substrate, met3 over met1 and over met2, met4
       over met3, met5 over li1 and over met4, at tt
     - the worst of ``solver_ground_unseen`` (met5 over li1, 1.08831%) and of
       ``solver_coupling_unseen`` (met4 over met3, 3.39337%), the five written families above
       2.5% (met4 over met3, met3 over met2, met5 over met4, met3 over met1, met2 over met1),
       and the three families that the solver replay row and the recompute bench read
   * - grid and box checks
     - 38 cases
     - every case above 0.25% (37, at most 0.498556%, li1 over substrate at 5.44 um), and the
       largest c_ground change of the grid check (met3 between met2 and met4, 0.207549%)
   * - cells
     - every grid point and cell centre of the 33 arc-corners
     - every centre of ``cells_between``. 26 arc-corners stand above half its bound, the worst
       nor3_1 C at ff (0.9718)
   * - stages
     - 438 of the 832 stage edges: the longest length and 1/8 of it, and the listed stages
     - each driver's worst stage at each corner and the 12 stage edges above 5% (a21oi_2 from B1
       at ss at 1/4 and 1/2, buf_8 at ff at 1/2 among them)

In both CI runs every arc took its committed grid, the cell flow found every cell file equal to
the full run's byte for byte, and ``samples-check`` found every listed case run with the full
run's figure. The CI figures of every gate are therefore the full run's. What differs is listed
below.

- the settling counts of the two-plane families at ss and ff are the tt counts in CI;
- the families outside the solver list are absent from CI's neighbourhood model, settling counts
  and plots, and from the fit bench's count of written solver families;
- of the stretch rows, ``stage_slew_inv_1`` at ff (2.14% in CI, 2.31% in the full run) and
  ``stage_slew_nor3_1`` at tt (3.42% and 3.45%) take their worst from stages that CI does not time,
  and each stage bench prints the count of its own points.

The budget below holds the measured steps of ``9c66e12``, those of ``cb16d53``, in which the
crosstalk bound of section 18 landed, and the parts still to come, whose times are the design
review's estimates (DR90).

.. list-table::
   :header-rows: 1

   * - step
     - ``9c66e12``, 2 cores
     - ``cb16d53``, 2 cores
   * - install and tests
     - 169 s
     - 154 s
   * - use case 1
     - 848 s
     - 814 s
   * - ladders
     - 106 s
     - 110 s
   * - cells
     - 441 s
     - 418 s
   * - stages
     - 154 s
     - 135 s
   * - crosstalk: linear cases and the cell replays
     - about 200 s (estimate)
     - 122 s
   * - samples check, sign-off, the run with every cell and the open items
     - 649 s
     - 706 s (sign-off 689 s: spec 478 s, seven fault reruns 208 s)
   * - total, measured
     - 2,367 s
     - 2,459 s
   * - ebufn_2: characterisation, stages, sign-off arcs
     - about 320 s
     - about 320 s
   * - wire-load: two designs from fixtures, OpenSTA twice each
     - about 40 s
     - about 40 s
   * - two fault reruns on the paper's glitch row
     - about 75 s
     - in sign-off above
   * - total with the parts to come
     - about 3,000 s
     - about 2,820 s

With ``9c66e12`` that left about 600 s of the specification's 3,600 s, and about 360 s on a run
10% slower; with ``cb16d53`` it leaves about 780 s, and about 500 s on a run 10% slower. The run
of ``cb16d53`` had cores 0 and 1 to itself; a full ``make run`` on cores 2 to 7 ran beside its
first 1,200 s, and a second ``.ci/run`` on cores 4 and 5 beside its last 1,070 s. A
third run, of commit ``d15a554`` with only the documents changed, took 2,416 s: use case 1 909 s,
cells 525 s, stages 168 s and sign-off 509 s (spec 387 s, fault reruns 119 s). The first two CI
runs of this section differed by 329 s. The stage sample, Magic's batches and the smaller
build account for about 280 s of it, and the machine for the rest: the cells, unchanged between
the runs, took 521 s and 441 s, and the spec check 440 s and 489 s.

15. Driver and receiver cells
=============================

15.1 Method
-----------

The five combinational cells sky130_fd_sc_hd__inv_1, __buf_8, __a21oi_2, __mux2_4 and __nor3_1
are characterised at tt, ss and ff on the kit's plain SPICE netlists, with the corner's device
models from ``libs.tech/combined/continuous`` (the fet files of the corner's process, and the
resistor and capacitor parameters of its RC setting). Thresholds, slew derating and the driver
waveform are read from the kit Liberty header of the same corner. The header declares a straight
ramp whose 20% to 80% time is the table's transition, so every input edge is a linear ramp of
full swing over the transition divided by 0.6.

Arcs and side states come from the Liberty function of each cell. An input's side states are the
vectors of the other inputs in which that input alone sets the output, and each state carries
the sense it gives. The arcs are listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - side states
   * - inv_1
     - A to Y, negative unate
     - none
   * - buf_8
     - A to X, positive unate
     - none
   * - a21oi_2
     - A1, A2 to Y, negative unate
     - one each (A2 & !B1, A1 & !B1)
   * - a21oi_2
     - B1 to Y, negative unate
     - !A1 & !A2, !A1 & A2, A1 & !A2
   * - mux2_4
     - A0 (A1) to X, positive unate
     - !S with the other data input low and high
   * - mux2_4
     - S to X, positive unate when !A0 & A1, negative unate when A0 & !A1
     - one per sense, written as that group's ``when``
   * - nor3_1
     - A, B, C to Y, negative unate
     - the other two low

One ngspice process runs a batch of points of one arc at one corner, with every side state,
changing the input ramp, the load and the side inputs with ``alter`` between points (design
review DR57). Every ngspice run of the cells, here and in sections 17 and 18, takes a start-up
file in its own folder, named by ``SPICE_USERINIT_DIR``: the set lines of the kit's own
``libs.tech/ngspice/spinit`` (``ngbehavior=hsa``, ngspice's BSIM compatibility mode, and
``ng_nomodcheck``) and one thread. signoff simulates in the same mode (DR107).

Each input edge is its own transient from the operating point. A first pass with a generous
window finds each point's delays and output transitions, and the pass whose values are kept
sizes each edge's window from them (the ramp, the delay and five output transitions). Its time
step is the input ramp over 1,000, but at most the edge's fastest output transition over 8 and
at least a floor: that transition over 16, shrunk in proportion to the ramp where the ramp is
longer than four transitions (DR56, DR108). Under a long ramp the delay is the few picoseconds
by which the output's half-way time differs from the input's, and the step's error on it falls
with the square of the step. Under a short ramp the output transition alone sets the step. A
window whose output is not within 0.2% of its rail at the end is run again twice as long.

The runs below are ``python -m enfringe.cells.convergence`` with the characterisation code of
commit ``8abf72d``. Each is the characterisation's own deck in the kit's mode, at the points of
the slow end where a coarser step erred, and each delay is given against the same window at a
0.5 ps step. The bench ``last_interval`` (section 15.2) runs at half the characterisation's step.

.. list-table::
   :header-rows: 1

   * - point
     - delay at 0.5 ps (ps)
     - characterisation's step (ps): error (ps)
     - bench's step (ps): error (ps)
     - 20 ps and 41.7 ps steps: error (ps)
   * - buf_8 A rising at ff, 5 ns, 232.079 fF
     - -22.200
     - 8.333: +0.011
     - 4.167: -0.006
     - +0.131, +0.648
   * - buf_8 A rising at ff, 4.60 ns, 209 fF
     - -9.077
     - 7.667: +0.009
     - 3.833: -0.009
     - +0.137, +0.598
   * - a21oi_2 B1 rising at ss, A1 high and A2 low, 5 ns, 2.0867 fF
     - -25.397
     - 8.333: +0.099
     - 4.167: +0.025
     - +0.540, +2.343

The delays of the other edge at these points, near 1 ns, lie within 0.14 ps of the 0.5 ps run at
the characterisation's step and at every fixed step from 10 ps to 1 ps.

The grid of each arc starts from the kit's 7 x 7 index values of that arc. A midpoint of an
interval is run on every value of the other axis, and where straight-line interpolation misses
it by more than 2% or 1 ps, whichever is larger, in any delay or transition of any side state,
the midpoint is added. Each axis gains at most four values, the worst intervals first, and the
halves of an added interval are checked in the next round while the axis has room. A second
stage then runs the centre of every cell of the grid, where a Liberty reader interpolates in
both axes at once. A cell whose centre misses the specification's 5% or 2 ps splits on both
axes, the worst cells first, with at most four more values per axis, and the new cells' centres
are run in turn. Every centre of the final grid has been run, and those runs are kept in
``build/cells/CORNER/centres.csv`` for the bench ``between``.

A delay table of a timing group holds, at each point, the slowest side state that its ``when``
allows, and its transition table the transition of that same state. Where some state lies
further from the slowest than the 2% or 1 ps limit, each state gets a conditioned group of its
own beside the unconditioned one. Internal energy is the supply's charge times vdd, less the
static leakage of the vector the window ends in, and on a rising output less the load's
C vdd^2. It is the mean over the side states, and where a state lies more than 10% from that
mean each state gets a conditioned group as well. Input capacitance is the charge drawn from the
input source over its swing, at the middle point of the kit grid. Leakage is the supply current
of every input vector from an operating point at a gmin of 1e-15 S, and ``cell_leakage_power``
is their mean. The same runs check each output level against the function within 10% of the
rail.

Every edge starts from the operating point of its input vector, so the tables hold a cell that
has been still for long. A cell toggled shortly before can be slower: after an A1 edge 15 ns
earlier, a21oi_2 at ss, 0.63 ns and 0.5 fF has a rise transition 5.7% above the table, through
an internal node of its stack (design review DR69).

15.2 Results
------------

The figures below come from ``.ci/run`` on a clean clone of commit ``8c30fd2`` with an empty
HOME, on 2 cores (section 14): ``build/cells/CORNER/grid.csv`` for the grids and job times,
signoff's ``build/signoff/enfringe/report.json`` for its ``arcs`` items, and the reference
tables of the same run's second sign-off with every cell
(``build/signoff/enfringe_every_cell``) for the medians, taken by
``python -m enfringe.cli cell-medians``. In the table, (cap) marks an arc whose first stage
reached four values on an axis, and (+m, +n) the values that the centre stage added.

Cells at each corner:

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - grid after refinement (slew x load; values added at centres)
     - worst cell centre (times 5% or 2 ps)
     - job time (s)
     - arcs items passed
     - median against the kit (%)
   * - tt
     - inv_1
     - A 12 x 12 (cap) (+1, +1)
     - 0.90
     - 7
     - 13 of 13
     - 11.0
   * - tt
     - buf_8
     - A 13 x 15 (cap) (+2, +4)
     - 0.72
     - 80
     - 13 of 13
     - 14.9
   * - tt
     - a21oi_2
     - A1 11 x 10 (cap), A2 11 x 10 (cap), B1 12 x 12 (cap) (+1, +1)
     - 0.86
     - 131
     - 56 of 56
     - 7.8
   * - tt
     - mux2_4
     - A0 10 x 8, A1 10 x 8, S 9 x 7
     - 0.40
     - 234
     - 71 of 71
     - 10.6
   * - tt
     - nor3_1
     - A 11 x 9 (cap), B 11 x 10 (cap), C 11 x 11 (cap)
     - 0.76
     - 37
     - 32 of 32
     - 9.8
   * - ss
     - inv_1
     - A 13 x 15 (cap) (+2, +4)
     - 0.74
     - 12
     - 13 of 13
     - 18.4
   * - ss
     - buf_8
     - A 11 x 11 (cap)
     - 0.54
     - 63
     - left out
     - left out
   * - ss
     - a21oi_2
     - A1 11 x 11 (cap), A2 11 x 11 (cap), B1 13 x 14 (cap) (+2, +3)
     - 0.84
     - 165
     - 68 of 68
     - 19.0
   * - ss
     - mux2_4
     - A0 10 x 10, A1 10 x 10, S 9 x 7
     - 0.53
     - 295
     - 72 of 72
     - 23.1
   * - ss
     - nor3_1
     - A 11 x 10 (cap), B 11 x 11 (cap), C 13 x 14 (cap) (+2, +3)
     - 0.78
     - 66
     - 32 of 32
     - 17.7
   * - ff
     - inv_1
     - A 14 x 13 (cap) (+3, +2)
     - 0.73
     - 14
     - 13 of 13
     - 15.1
   * - ff
     - buf_8
     - A 14 x 15 (cap) (+3, +4)
     - 0.97
     - 117
     - 13 of 13
     - 8.7
   * - ff
     - a21oi_2
     - A1 11 x 11 (cap), A2 11 x 11 (cap), B1 13 x 12 (cap) (+2, +1)
     - 0.83
     - 167
     - 56 of 56
     - 11.6
   * - ff
     - mux2_4
     - A0 10 x 10, A1 10 x 10, S 9 x 7
     - 0.43
     - 276
     - 72 of 72
     - 8.2
   * - ff
     - nor3_1
     - A 11 x 11 (cap), B 11 x 11 (cap), C 12 x 12 (cap) (+1, +1)
     - 0.97
     - 54
     - 32 of 32
     - 12.9

signoff read every written library in OpenSTA and Yosys with no warning (``liberty``, 54 of 55
items; the one open item is buf_8 at ss), simulated every cell's logic at every corner
(``logic``, 14 of 14) and passed every ``arcs`` item (556 of 556), which covers delay and
transition on a grid point and one point between grid points of each table, pin capacitance,
three leakage states and the rise plus fall energy of each pin. The bench ``between`` compared
every written delay and transition table with the runs at every centre of its final grid
(22,344 comparisons over 224 tables): the worst is 0.971782 times 5% or 2 ps, nor3_1 C cell_fall
at ff, 0.863 ns and 1.91 fF (-31.55 ps in the table, -29.61 ps in the run), against the row
``cells_between``'s bound of 1. signoff's ``reference`` check gives the corner medians below,
against the specification's 25% for plain netlists.

.. list-table::
   :header-rows: 1

   * - corner
     - median against the kit's tables (%), written cells
     - with every cell
   * - tt
     - 10.05
     - 10.05
   * - ss
     - 20.94
     - 21.40
   * - ff
     - 10.25
     - 10.25

buf_8 at ss is left out of the ss Liberty. Its own median is 26.80% over 484 delay and slew
points, because ngspice on the kit netlist is faster than the kit's ss_100C_1v60 tables. It
stands in ``signoff/pending`` under ``enfringe:liberty:sky130_fd_sc_hd__buf_8/ss/present`` with
that figure, which ``.ci/run`` checks against this measurement on every run. Every other cell is
within 25% at every corner, the largest being mux2_4 at ss (23.1%).

15.3 Second decks
-----------------

The figures that signoff compares only within a factor of 1.35 are compared more tightly by
``tests/test_cells_ngspice.py`` with decks of their own (``tests/cases/single_edge.sp``, one input
edge with a long window at a fixed 0.1 ps step, and ``tests/cases/lone_device.sp``), on inv_1 and
a21oi_2 at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - second deck
     - bound
   * - cell_fall and fall_transition at a refined slew of inv_1
     - one rising input edge
     - 1% or 1 ps
   * - rise_power and fall_power of inv_1 at 0.6 ns, 50 fF
     - one input edge each; supply energy less leakage and, on the rising output, C vdd^2
     - 3% or 0.2 fJ
   * - rise and fall capacitance of inv_1's A
     - charge of one input edge over vdd
     - 2%
   * - leakage of inv_1 with A high and with A low
     - the off pull-up and the off pull-down transistor alone, with the supply across it, at a
       gmin of 1e-15 S
     - 10%
   * - cell_rise of a21oi_2 from B1 when !A1 & A2
     - one falling B1 edge with A1 low and A2 high
     - 1% or 1 ps

The two energies of inv_1 have opposite signs at that point, and the two leakage states differ
by 70%, so a swapped edge or state fails these tests.

15.4 Mapping
------------

The bench ``yosys_map`` maps a small combinational design (two- and three-input functions, an
exclusive-or and a multiplexer) onto each corner's Liberty in Yosys, with a techmap that builds
Yosys's gates from the cells the library holds, and proves the mapped netlist equal to the design
through the Liberty's own functions. The design maps to 12 cells at tt and ff (5 mux2_4, 3 nor3_1,
2 a21oi_2, 1 inv_1, 1 buf_8) and to 13 at ss, where the buffer is built from two inv_1. No cell
is unmapped and the proof holds at every corner.

15.5 Run time
-------------

The characterisation runs as one pool of jobs for the three corners. In the run of section 15.2
the job times of one core add up to 490 s at tt, 601 s at ss and 628 s at ff (``grid.csv``), and
the stage took 872 s of wall time on 2 cores. mux2_4 takes 40% to 50% of each corner (234, 295
and 276 s), because its output edges are fast against its delay and so need many time steps.


16. Reduced ladders and SPEF
============================

16.1 Method
-----------

A line of length L is reduced to K pi sections, K = max(10, ceil(L / 100 um)). Each section holds
R = r L / K in series and puts half of c_g L / K and of each c_ij L / K on either end node, so the
far-end Elmore delay is R C / 2 for any K. The builder (``enfringe/write/ladder.py``) takes the
Magic model by default, the neighbourhood model by name, or a coupling matrix from the reader
(``enfringe/write/matrix.py``). It keeps one value per pair and drops only the couplings with
|i - j| greater than the stated neighbour distance. Each line's resistors form a networkx graph,
every node of which must reach the driver end, and the far-end Elmore delay is taken from that
graph. Each reduced ladder is also written as SPEF with the bus Verilog whose pins it names.

Each reduced ladder is compared with a reference written by ``enfringe/prove/reference.py``, which
imports neither the builder nor the reader. Its values come from a separate route for each row.

.. list-table::
   :header-rows: 1

   * - row
     - buses
     - reduced ladder
     - reference
   * - ``ladder_replay``
     - met2 over met1, met3 over substrate, met2 between met1 and met3; min width and spacing;
       N = 5, 7, 9; 0.5, 1 and 3 mm; tt, ss and ff
     - the corner's Magic model at distance N - 1
     - Magic's extraction of that very bus at the corner, with the corner's sheet resistance
   * - ``solver_ladder_replay``
     - li1 over substrate, min width and spacing, N = 5 and 7, the same lengths, tt
     - the neighbourhood model at distance N - 1, with the corner's sheet resistance
     - the field solver's solve of that bus, per um times L
   * - ``paper_ladder_replay``
     - the 7 lines of the crosstalk paper, 1300 um
     - Table I through the reader, at distance 2, 13 sections
     - Section III of the paper: Table I in fF, 78 ohm a line

A reference is spread over K_ref sections. Starting at 10 sections (15 for the paper, its own
count), K is doubled until the 50% delay and the peak glitch of every case change by less than
0.2%, and K_ref is the finer count of that pair. Every bus row drives one line, first the middle
one and then the edge one, with a 20 ps ramp through 100 ohm, and holds the other lines at 0 V
through 100 ohm. The paper row uses the paper's circuit: every input is 5 V through R_p = 1 kohm,
the switching lines rise from 0 to 5 V in 0.01 ns, and its inductance is not modelled. One
ngspice process runs the cases of one bus, setting the sources with ``alterparam``. The window is
12 time constants of the slowest line of the reference, with a step of 1/2000 of it, and the
reduced ladder is run in the reference's window. The driven line's far end must lie within 1% of
the supply when the window ends, or the run fails. ``make run`` stores the references in
``build/replay/references.csv``, so the benches and the planted faults rerun only the reduced
side.

16.2 Replay rows
----------------

The figures of this section come from the clean-clone CI runs of commits ``09358be`` and
``1938572``, which gave the same replay and fault figures (``build/replay/results.csv`` and
signoff's ``report.json``); the SPEF figures of section 16.5 come from the second. Every reference converged at its first doubling: K_ref is 20 on
every Magic bus, 40 on the solver buses and 30 on the paper's network, where the doubling moved
the figures by at most 0.18%, 0.058% and 0.0023%.

The worst |reduced - reference| / reference of the far-end 50% delay, over N and both driven
lines, is given below in percent.

.. list-table::
   :header-rows: 1

   * - row
     - family
     - corner
     - 0.5 mm
     - 1 mm
     - 3 mm
   * - ladder
     - met2 over met1
     - tt
     - 0.0195
     - 0.0522
     - 0.0148
   * - ladder
     - met2 over met1
     - ss
     - 0.0114
     - 0.0295
     - 0.0101
   * - ladder
     - met2 over met1
     - ff
     - 0.0201
     - 0.0598
     - 0.0220
   * - ladder
     - met3 over substrate
     - tt
     - 0.0116
     - 0.0231
     - 0.0085
   * - ladder
     - met3 over substrate
     - ss
     - 0.0104
     - 0.0128
     - 0.0091
   * - ladder
     - met3 over substrate
     - ff
     - 0.0102
     - 0.0211
     - 0.0044
   * - ladder
     - met2 between met1 and met3
     - tt
     - 0.0132
     - 0.0391
     - 0.0115
   * - ladder
     - met2 between met1 and met3
     - ss
     - 0.0078
     - 0.0226
     - 0.0083
   * - ladder
     - met2 between met1 and met3
     - ff
     - 0.0155
     - 0.0505
     - 0.0182
   * - solver
     - li1 over substrate
     - tt
     - 0.0726
     - 0.0734
     - 0.0648

``ladder_replay`` is 0.0598% (the middle line of 5 lines of met2 over met1 at ff, 1 mm: 83.7664
against 83.8165 ps) and ``solver_ladder_replay`` 0.0734% (the edge line of 5 lines of li1, 1 mm:
2.55919 against 2.56107 ns), each against a bound of 1%. What remains is the reduced ladder's
section count. At 0.5 and 1 mm the reduced ladder has 10 sections, as the reference's first
convergence run, and the two agree within 0.001%, so the figure is the change from 10 to 20
sections. It is largest at 1 mm, where 10 sections carry a line of 893 ohm (met2) behind the
100 ohm source. Magic couples facing edges only, so no Magic bus has a coupling past the first
neighbour. The solver's li1 bus has them, and they are kept at distance N - 1.

The paper row compares four figures.

.. list-table::
   :header-rows: 1

   * - figure
     - reduced
     - reference
     - difference (%)
   * - delay of line 4, line 4 rising
     - 136.134 ps
     - 136.132 ps
     - 0.0015
   * - peak glitch on line 5, line 4 rising
     - 179.16 mV
     - 179.15 mV
     - 0.0056
   * - peak glitch on line 6, line 4 rising
     - 38.70 mV
     - 38.70 mV
     - 0.0000
   * - peak glitch on line 4, lines 2, 3, 5 and 6 rising
     - 434.45 mV
     - 434.44 mV
     - 0.0023

``paper_ladder_replay`` is 0.0056%. The paper gives 700 mV, 110 mV and 1.9 V for the three
glitches from its circuit with inductance. As an RC network the glitches are 2.6 to 4.4 times
lower, and they stand as the stretch rows ``paper_glitch_line5``, ``paper_glitch_line6`` and
``paper_glitch_line4``.

16.3 Planted faults
-------------------

Each fault patches the reduced side only (``tests/faults/``), and signoff's ``faults`` check
reruns its row in a copy of the project at each corner. The figures with each fault, from the CI
runs' ``report.json``, are given below, with the lowest of the row's corners and the case that
sets the worst, read from ``python -m enfringe.cli replay-figures`` on a patched copy of the same
build. Each must reach three times the row's bound of 1%.

.. list-table::
   :header-rows: 1

   * - fault
     - row
     - figure with the fault (%)
     - lowest corner (%)
     - worst case
     - times the bound
   * - one section per line
     - ``ladder_replay``
     - 16.39
     - 10.48
     - middle of 5 lines of met2 over met1, 3 mm, ff
     - 16.4
   * - ground capacitance at the driver end of each section
     - ``ladder_replay``
     - 6.14
     - 4.84
     - edge of 5 lines of met2 between met1 and met3, 1 mm, ss
     - 6.1
   * - pF/m read as fF/m
     - ``paper_ladder_replay``
     - 99.85
     - 99.85
     - delay of line 4
     - 99.9
   * - second neighbour dropped
     - ``paper_ladder_replay``
     - 70.96
     - 70.96
     - glitch on line 6, 11.24 against 38.70 mV
     - 71.0
   * - second neighbour dropped
     - ``solver_ladder_replay``
     - 17.51
     - 17.51
     - middle of 7 lines of li1, 1 mm
     - 17.5

With one section a line keeps its Elmore delay, but its 50% delay behind 100 ohm is up to 16%
short. With the ground capacitance at the driver end of each section, each section's capacitance
moves half a section towards the driver, which shortens the wire delay by about one section's
share of it. That is largest at 1 mm, where 10 sections carry the most resistance against the
source; at 3 mm there are 30. Read as fF/m, every capacitance of the paper's network shrinks a
thousandfold.

16.4 Neighbour distance
-----------------------

``build/replay/ladders.csv`` gives each line's share of its total capacitance that a ladder drops
at distance 1 and 2. On the Magic buses it is zero at both. On li1 over substrate, 7 lines, the
edge line drops 12.4% at distance 1 and 5.8% at distance 2, and the middle line 12.2% and 4.0%.
On the paper's matrix distance 1 drops 3.1% of a line's total and distance 2 nothing, since
Table I holds no coupling past the second neighbour.

16.5 SPEF
---------

``make run`` writes 88 SPEF files: the 81 Magic ladders, the 6 solver ladders and the paper's.
The bench ``spef`` reads each in OpenSTA with its bus Verilog and the project's Liberty of its
corner (the paper's with tt). It compares each line's wire capacitance with the ladder's total,
and OpenSTA's wire delay to the receiver pin, rising and falling, with the ladder's Elmore delay.
OpenSTA's default calculator gives each load pin one pole at the net's Elmore delay, so that
wire delay lies between ln 2 (a fast driver) and 1 (a slow one) times the Elmore delay with the
pin's capacitance. Over the 88 files it read 0.7065 times (3 mm of li1, whose 226 kohm line is
far slower than its driver) to 0.9998 times; on the middle line of 1 mm of met2 over met1 at tt,
0.9945 rising and 0.9821 falling. A resistance written in the wrong unit or scaled by 2 falls outside, while
the capacitance check cannot see it.

The bench's figures in the run of commit ``1938572`` are given below.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - bound
   * - ``spef_warnings``
     - 0
     - 0
   * - ``spef_total``
     - 1.75e-5%
     - 0.01%
   * - ``spef_wire``
     - 0%
     - 1%

Because each coupling stands in the ``*CAP`` of both nets it joins, a line's wire capacitance
counts every coupling of that line. A test writes the same ladder with each coupling in one net
only, and OpenSTA then reads 72 fF for a line of 82 fF. Another divides every ``*RES`` value by
1000: the capacitance check still passes, and ``spef_wire`` reads more than 90%.

16.6 Hand checks
----------------

Each kind of figure that signoff does not simulate again was compared once with a hand value.

.. list-table::
   :header-rows: 1

   * - figure
     - check
     - agreement
   * - ladder totals and far-end Elmore delay
     - R and C summed by hand, and R C / 2 at 1, 10 and 13 sections (``tests/test_ladder.py``)
     - exact
   * - matrix reader
     - line 4 of Table I over 1300 um: (114 + 2 x 13.9 + 2 x 2.29) pF/m, 190.3 fF
       (``tests/test_matrix.py``, ``tests/test_reference.py``)
     - 0.1%
   * - replay delay
     - 100 ohm into 1 pF after a 20 ps ramp: 69.5 ps from the closed form
       (``tests/test_replay.py``)
     - 0.2%
   * - replay glitch
     - a floating victim: 1 V x 10 / (10 + 30) = 0.25 V, with the victim held low and held high
       (``tests/test_replay.py``)
     - 0.2%
   * - SPEF total
     - OpenSTA's wire capacitance of a 3-line SPEF against 60 + 10 + 12 fF (``tests/test_spef.py``)
     - 0.01%
   * - SPEF resistance
     - OpenSTA's wire delay against ln 2 to 1 times the ladder's Elmore delay with the receiver
       pin (``tests/test_spef.py``, and the row ``spef_wire`` on every written SPEF)
     - within the interval


17. Stage timing
================

17.1 Method
-----------

A stage is a driver from the corner's Liberty, one line of a 5-line bus and an inv_1 receiver
with 5 fF on its output. Each written combinational driver is timed from the pins below, into
min-width, min-spacing met2 over met1 and met3 over substrate, on the middle and on the edge
line, at every corner of its Liberty (buf_8 is left out at ss). The driver's other inputs are
tied to the slowest state in which the timed pin alone sets the output, and a pin that sets the
output both ways is timed once for each sense (DR82, DR83). Each quiet line is held by an
inverter whose input is low and read by an inverter.

.. list-table::
   :header-rows: 1

   * - driver
     - timed pin
     - other inputs tied, at every corner
   * - inv_1, buf_8
     - A
     - none
   * - a21oi_2
     - B1
     - A1 = 1, A2 = 0
   * - a21oi_2
     - A1
     - A2 = 1, B1 = 0
   * - mux2_4
     - S, positive sense
     - A0 = 0, A1 = 1
   * - mux2_4
     - S, negative sense
     - A0 = 1, A1 = 0
   * - mux2_4
     - A0
     - A1 = 1, S = 0
   * - nor3_1
     - A
     - B = C = 0
   * - nor3_1
     - C
     - A = B = 0

For each driver, layer and corner the longest length is fixed before any comparison, from the
slew limit alone (DR12). OpenSTA times the stage on a doubling grid from 20 um to 40,960 um and
then halves the interval to 10 um, and the longest length is the last 10 um step whose receiver
input slew, the larger of both lines and both edges, stays within the Liberty's
``default_max_transition`` of 1.5 ns. The stages take 1/8, 1/4, 1/2 and all of it. CI takes 1/8
and all of it, with the stages that ``ci/samples.toml`` lists: each driver's worst stage at each
corner and every stage above half the bound. In the full run below, a21oi_2's worst lies at 1/4
(-5.76%) and nor3_1's at 1/2 (-4.13%), which the list adds, so CI's stage rows are the full run's
(section 14.1).

OpenSTA reads the corner's Liberty, the stage Verilog and the SPEF of the Magic model's reduced
ladder, with its default delay calculator, a virtual clock with input and output delays, a 0.1 ns
input slew and the 5 fF load. ``report_checks -fields {slew cap input_pins}`` gives the arrival at
the receiver output, the wire delay and both slews; ``report_dcalc`` gives the cell arcs, and the
stage fails unless one of its timing groups has the path's delay. ``write_path_spice`` writes the
deck of each edge. ngspice replays each deck with the net's lines replaced three times, with the
receiver's 5 fF and the corner's temperature added (DR74, DR75) and the Liberty's driver waveform
as the input edge.

.. list-table::
   :header-rows: 1

   * - replay network
     - what it gives
   * - Magic's extraction of the very bus at the corner, K_ref pi sections, each coupling tied to
       ground at full value (DR50)
     - the stage error: OpenSTA's arrival against this replay
   * - the deck's own reduced ladder, as ``write_path_spice`` wrote it
     - the delay-calculation term: OpenSTA against the same network in ngspice (DR5)
   * - the whole bus from Magic's extraction, the quiet lines held by their inverters through
       their own lines
     - the held gap, a crosstalk figure of use case 3

The network term, the deck's ladder against the reference in ngspice, takes the layer RC fit
and the section count together. The stage error is (1 + delay calculation)(1 + network) - 1.
Every reference converged at its first doubling (K_ref 20 on all 116 buses). All runs of a
driver and corner whose decks differ only in values share one ngspice process, which alters
every element of each run.

17.2 Stage rows
---------------

The figures of this section come from the full stage run of commit ``37785d6`` (all four
lengths, 2 cores, 193 s), on the libraries and models of the clean-clone CI run of commit
``04902b5``, whose cells and models are unchanged since. Its 832 points (416 stages, both
edges) give the worst error below, the largest in size, in percent, with the bound of 10.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss
     - ff
     - worst point
   * - ``stage_delay_inv_1``
     - -2.12
     - -3.91
     - -1.01
     - A, ss, met2, middle line, 30 um, rising
   * - ``stage_delay_buf_8``
     - -6.26
     - left out
     - -8.77
     - A, ff, met2, middle line, 2,500 um, rising
   * - ``stage_delay_a21oi_2``
     - -3.57
     - -5.76
     - -1.53
     - B1, ss, met2, middle line, 55 um, rising
   * - ``stage_delay_mux2_4``
     - -3.55
     - -1.97
     - -4.59
     - A0, ff, met2, middle line, 1,840 um, rising
   * - ``stage_delay_nor3_1``
     - -2.34
     - -4.13
     - +1.38
     - C, ss, met2, middle line, 30 um, rising

No point is past 10%, so no class of drivers needed a wider bound. 12 of the 832 points lie past
5%, all of them rising: buf_8 at its longest lengths at tt and ff (and 1,250 um at ff), and
a21oi_2 from B1 at ss at 1/4 and 1/2 of its lengths. The
delay-calculation term is the whole of each error to within 0.031%: the network term lies between
-0.025% and +0.031%. buf_8 into 2,390 um of met2 at tt is 6.26% fast, and into 2,500 um at ff
8.77% fast, as DR5 found for 2.0 and 2.5 mm (7.5% and 8.7%). The plan's other budget terms
(Liberty interpolation under 1%, layer RC fit under 1% in delay, section count under 0.1%) are
within the network term here, which holds the fit and the sections together, and within the
``cells_between`` row for the tables.

Worst figures of each driver pin and corner:

.. list-table::
   :header-rows: 1

   * - driver
     - corner
     - longest length, met2 over met1 and met3 over substrate (um)
     - worst stage error (%)
     - worst delay calculation (%)
     - worst network (%)
     - largest held gap (%)
   * - inv_1 A
     - tt
     - 500, 640
     - -2.12 (met2 middle 62.5 um rise)
     - -2.13
     - -0.02
     - -30.1
   * - buf_8 A
     - tt
     - 2390, 4640
     - -6.26 (met2 middle 2390 um rise)
     - -6.26
     - +0.03
     - -52.1
   * - a21oi_2 B1
     - tt
     - 490, 630
     - -3.57 (met2 middle 122.5 um rise)
     - -3.57
     - +0.02
     - -37.3
   * - a21oi_2 A1
     - tt
     - 500, 630
     - -2.80 (met2 middle 62.5 um rise)
     - -2.80
     - -0.02
     - -31.5
   * - mux2_4 S
     - tt
     - 1790, 2550
     - -3.55 (met2 middle 1790 um rise)
     - -3.55
     - +0.02
     - -41.7
   * - mux2_4 A0
     - tt
     - 1790, 2550
     - -3.54 (met2 middle 1790 um rise)
     - -3.54
     - +0.02
     - -41.7
   * - nor3_1 A
     - tt
     - 150, 200
     - -1.96 (met2 edge 75 um rise)
     - -1.95
     - -0.02
     - -18.8
   * - nor3_1 C
     - tt
     - 160, 200
     - -2.34 (met2 edge 80 um rise)
     - -2.35
     - -0.02
     - -19.8
   * - inv_1 A
     - ss
     - 240, 480
     - -3.91 (met2 middle 30 um rise)
     - -3.90
     - +0.03
     - -24.1
   * - a21oi_2 B1
     - ss
     - 220, 450
     - -5.76 (met2 middle 55 um rise)
     - -5.76
     - +0.01
     - -29.6
   * - a21oi_2 A1
     - ss
     - 220, 450
     - -4.22 (met2 middle 27.5 um rise)
     - -4.22
     - +0.01
     - -23.5
   * - mux2_4 S
     - ss
     - 930, 1920
     - -1.97 (met2 edge 116.25 um rise)
     - -1.97
     - +0.02
     - -33.3
   * - mux2_4 A0
     - ss
     - 930, 1920
     - -0.90 (met2 middle 930 um fall)
     - -0.92
     - +0.02
     - -33.4
   * - nor3_1 A
     - ss
     - 60, 140
     - -3.55 (met3 edge 70 um rise)
     - -3.55
     - -0.01
     - -13.0
   * - nor3_1 C
     - ss
     - 60, 140
     - -4.13 (met2 middle 30 um rise)
     - -4.12
     - -0.02
     - -13.9
   * - inv_1 A
     - ff
     - 510, 850
     - -1.01 (met3 middle 850 um fall)
     - -0.99
     - -0.02
     - -35.8
   * - buf_8 A
     - ff
     - 2500, 5990
     - -8.77 (met2 middle 2500 um rise)
     - -8.77
     - +0.02
     - -54.6
   * - a21oi_2 B1
     - ff
     - 560, 920
     - -1.53 (met3 edge 460 um rise)
     - -1.53
     - +0.02
     - -40.6
   * - a21oi_2 A1
     - ff
     - 560, 930
     - -1.16 (met3 edge 232.5 um rise)
     - -1.16
     - +0.02
     - -38.3
   * - mux2_4 S
     - ff
     - 1840, 3370
     - -4.59 (met2 middle 1840 um rise)
     - -4.60
     - +0.02
     - -46.1
   * - mux2_4 A0
     - ff
     - 1840, 3370
     - -4.59 (met2 middle 1840 um rise)
     - -4.60
     - +0.02
     - -46.0
   * - nor3_1 A
     - ff
     - 180, 300
     - +1.38 (met3 edge 37.5 um rise)
     - +1.38
     - +0.02
     - -23.7
   * - nor3_1 C
     - ff
     - 180, 300
     - -1.20 (met3 middle 300 um fall)
     - -1.20
     - +0.02
     - -24.7


17.3 Held gap
-------------

With the quiet lines held by their inverters through their own lines, every stage reaches the
receiver earlier than with the couplings grounded, by 0.2% to 54.6% (buf_8, ff, 5,990 um of met3,
middle line, rising). For buf_8 into the middle line of met2 over met1 at tt, rising, the gap is
-15.4%, -20.9%, -25.8% and -29.3% at 299, 598, 1,195 and 2,390 um. DR50 gave 28.3% at 1 mm as
the grounded arrival over the held one; at 1,195 um that form reads 34.7% here. The gap is a
crosstalk figure of use case 3 and no stage error.

17.4 Slews and loads
--------------------

Slews are reported and gate nothing. OpenSTA's receiver input slew lies within 5.2% of the
replay's for inv_1, a21oi_2 and nor3_1, but up to 26.9% high for buf_8 (ff, 2,500 um of met2,
falling) and 23.7% for mux2_4, where the far end of a long line is slow while the driver is
strong (DR87). At 28 of the longest-length points the replayed receiver slew passes 1.5 ns, by up
to 1.530 ns, while OpenSTA's, which sets the length, stays within it.

With the other inputs tied, OpenSTA takes the delay of the conditional arc that they select but
merges the slew of the cell's default arc into the driven pin where that is larger: mux2_4 from
A0 carries up to 11.3% more slew at X than its own arc gives, and from S 0.57% (DR89). The
stage table holds both slews.

At their longest lengths a21oi_2 at tt (7.4% to 9.5%) and mux2_4 at tt on met3 over substrate
(4.5%) load their outputs past the Liberty's ``max_capacitance``, the last load index, so
OpenSTA extrapolates their tables there. Their stage errors are within 1.2%. Extending the load
axis is not built (``open:use_case_2:stage_load_axis``, DR88).

17.5 Hand checks
----------------

Each kind of stage figure was compared once with a second simulation.

.. list-table::
   :header-rows: 1

   * - figure
     - check
     - agreement
   * - replay arrival
     - inv_1 into 893 ohm and 200 fF in 20 pi sections and an inv_1 receiver, written by hand
       with a fixed 0.5 ps step (``tests/cases/stage_inv_1_hand.sp``), against the replay of
       OpenSTA's deck of the same stage: 1.04365 against 1.04341 ns rising, 1.65496 against
       1.65456 ns falling; rising and falling differ by 58%, so a swapped edge fails
     - 0.024%
   * - replay slews
     - the line's near and far 20% to 80% times in the same hand deck against the replay's
       driver and receiver slews
     - 0.008%
   * - time step
     - the replay's step halved twice, two groups of 16 runs; the reviewer's step ten times
       finer on four groups
     - 0.04%, 0.055%
   * - stage rows
     - the reviewer's own harness and a hand-built a21oi_2 stage (design review, section 13)
     - 0.1%, 0.05%

17.6 Every stage
----------------

Every stage, each pair rise/fall by the input edge (met2 over met1 is ``met2 m1``, met3 over substrate ``met3 sub``; mux2_4 from S is timed in its positive and negative sense):

============  ======  ========  ======  ======  =============  =============  ===========  ===========  ===========  ===========  ============  ==============  ============  ==============
driver        corner  layer     line    um      OpenSTA ns     replay ns      error %      dcalc %      network %    held %       drv slew STA  drv slew spice  rcv slew STA  rcv slew spice
============  ======  ========  ======  ======  =============  =============  ===========  ===========  ===========  ===========  ============  ==============  ============  ==============
inv_1 A       tt      met2 m1   middle  62.5    0.1933/0.2704  0.1975/0.2713  -2.12/-0.34  -2.12/-0.35  +0.00/+0.00  -7.4/-6.1    0.087/0.208   0.086/0.212     0.087/0.208   0.086/0.212
inv_1 A       tt      met2 m1   edge    62.5    0.1759/0.2394  0.1791/0.2408  -1.77/-0.58  -1.77/-0.57  -0.01/-0.01  -4.4/-4.0    0.075/0.172   0.073/0.175     0.075/0.172   0.073/0.175
inv_1 A       tt      met2 m1   middle  125     0.2807/0.4126  0.2853/0.4149  -1.61/-0.54  -1.61/-0.55  +0.00/+0.00  -12.1/-8.6   0.160/0.389   0.157/0.394     0.160/0.389   0.157/0.394
inv_1 A       tt      met2 m1   edge    125     0.2461/0.3569  0.2509/0.3586  -1.91/-0.48  -1.90/-0.47  -0.01/-0.01  -7.5/-5.8    0.130/0.316   0.127/0.321     0.130/0.316   0.128/0.321
inv_1 A       tt      met2 m1   middle  250     0.4471/0.6800  0.4498/0.6833  -0.60/-0.48  -0.61/-0.49  +0.00/+0.00  -16.3/-10.9  0.309/0.751   0.305/0.759     0.310/0.751   0.305/0.759
inv_1 A       tt      met2 m1   edge    250     0.3825/0.5753  0.3855/0.5778  -0.79/-0.43  -0.80/-0.43  +0.00/+0.00  -10.3/-7.5   0.249/0.606   0.245/0.612     0.250/0.606   0.246/0.612
inv_1 A       tt      met2 m1   middle  500     0.7607/1.1873  0.7610/1.1952  -0.05/-0.66  -0.03/-0.65  -0.01/-0.02  -19.7/-12.8  0.611/1.477   0.603/1.494     0.613/1.478   0.605/1.494
inv_1 A       tt      met2 m1   edge    500     0.6389/0.9874  0.6399/0.9937  -0.15/-0.63  -0.15/-0.63  -0.00/-0.01  -12.5/-9.0   0.490/1.186   0.484/1.199     0.492/1.186   0.485/1.199
inv_1 A       tt      met3 sub  middle  80      0.1942/0.2721  0.1984/0.2731  -2.11/-0.36  -2.13/-0.37  +0.01/+0.01  -10.7/-8.3   0.088/0.210   0.087/0.214     0.088/0.210   0.087/0.214
inv_1 A       tt      met3 sub  edge    80      0.1675/0.2247  0.1702/0.2261  -1.59/-0.64  -1.58/-0.63  -0.01/-0.01  -7.1/-6.4    0.068/0.155   0.067/0.157     0.068/0.155   0.067/0.157
inv_1 A       tt      met3 sub  middle  160     0.2821/0.4155  0.2866/0.4178  -1.58/-0.54  -1.58/-0.55  +0.01/+0.01  -17.8/-11.6  0.162/0.394   0.158/0.398     0.162/0.394   0.158/0.398
inv_1 A       tt      met3 sub  edge    160     0.2290/0.3302  0.2337/0.3312  -2.02/-0.29  -2.02/-0.29  -0.00/-0.00  -12.7/-9.6   0.116/0.282   0.114/0.286     0.116/0.282   0.114/0.286
inv_1 A       tt      met3 sub  middle  320     0.4482/0.6838  0.4509/0.6873  -0.59/-0.51  -0.59/-0.51  +0.00/+0.00  -24.6/-14.6  0.312/0.760   0.307/0.766     0.313/0.760   0.307/0.766
inv_1 A       tt      met3 sub  edge    320     0.3493/0.5232  0.3526/0.5255  -0.91/-0.45  -0.92/-0.46  +0.01/+0.01  -18.2/-12.7  0.221/0.537   0.217/0.542     0.221/0.537   0.217/0.542
inv_1 A       tt      met3 sub  middle  640     0.7570/1.1885  0.7574/1.1970  -0.06/-0.71  -0.06/-0.71  +0.01/+0.01  -30.1/-17.1  0.615/1.494   0.605/1.503     0.615/1.494   0.605/1.503
inv_1 A       tt      met3 sub  edge    640     0.5722/0.8852  0.5739/0.8903  -0.30/-0.57  -0.30/-0.58  +0.00/+0.00  -22.6/-15.2  0.431/1.047   0.424/1.055     0.431/1.047   0.424/1.055
buf_8 A       tt      met2 m1   middle  298.75  0.2207/0.2403  0.2236/0.2468  -1.31/-2.63  -1.31/-2.63  +0.00/+0.00  -15.4/-9.6   0.118/0.058   0.123/0.058     0.120/0.061   0.124/0.060
buf_8 A       tt      met2 m1   edge    298.75  0.1995/0.2277  0.2028/0.2333  -1.64/-2.38  -1.64/-2.38  +0.00/+0.00  -8.7/-5.2    0.096/0.048   0.100/0.049     0.097/0.051   0.101/0.051
buf_8 A       tt      met2 m1   middle  597.5   0.3280/0.3183  0.3325/0.3272  -1.36/-2.74  -1.37/-2.75  +0.01/+0.01  -20.9/-15.1  0.227/0.099   0.244/0.098     0.241/0.128   0.249/0.117
buf_8 A       tt      met2 m1   edge    597.5   0.2883/0.2923  0.2925/0.3000  -1.41/-2.58  -1.43/-2.61  +0.03/+0.02  -12.1/-8.4   0.184/0.085   0.197/0.082     0.195/0.107   0.201/0.096
buf_8 A       tt      met2 m1   middle  1195    0.5484/0.5312  0.5684/0.5271  -3.53/+0.76  -3.55/+0.74  +0.02/+0.02  -25.8/-21.3  0.439/0.161   0.481/0.147     0.543/0.360   0.542/0.295
buf_8 A       tt      met2 m1   edge    1195    0.4695/0.4665  0.4854/0.4652  -3.29/+0.29  -3.31/+0.27  +0.02/+0.02  -15.3/-12.2  0.352/0.131   0.386/0.122     0.436/0.288   0.435/0.237
buf_8 A       tt      met2 m1   middle  2390    1.0897/1.1696  1.1624/1.1318  -6.26/+3.34  -6.26/+3.35  -0.00/-0.01  -29.3/-27.2  0.766/0.141   0.851/0.159     1.497/1.203   1.361/0.957
buf_8 A       tt      met2 m1   edge    2390    0.9108/0.9902  0.9684/0.9601  -5.95/+3.13  -5.95/+3.13  +0.00/-0.00  -17.8/-16.2  0.614/0.115   0.681/0.131     1.200/0.963   1.089/0.767
buf_8 A       tt      met3 sub  middle  580     0.2679/0.2662  0.2706/0.2722  -1.01/-2.18  -0.99/-2.17  -0.02/-0.01  -30.2/-20.7  0.176/0.080   0.179/0.079     0.176/0.081   0.180/0.079
buf_8 A       tt      met3 sub  edge    580     0.2234/0.2388  0.2261/0.2446  -1.22/-2.36  -1.22/-2.37  +0.00/+0.00  -18.7/-11.8  0.125/0.059   0.128/0.059     0.125/0.060   0.128/0.060
buf_8 A       tt      met3 sub  middle  1160    0.4094/0.3568  0.4123/0.3639  -0.70/-1.94  -0.70/-1.94  -0.00/-0.00  -39.3/-30.8  0.343/0.147   0.353/0.147     0.346/0.152   0.354/0.150
buf_8 A       tt      met3 sub  edge    1160    0.3269/0.3047  0.3293/0.3117  -0.73/-2.26  -0.74/-2.27  +0.01/+0.00  -25.3/-18.5  0.242/0.106   0.249/0.106     0.243/0.110   0.249/0.108
buf_8 A       tt      met3 sub  middle  2320    0.6859/0.5445  0.6920/0.5519  -0.88/-1.34  -0.87/-1.33  -0.01/-0.01  -46.7/-40.9  0.682/0.286   0.714/0.285     0.701/0.331   0.719/0.311
buf_8 A       tt      met3 sub  edge    2320    0.5269/0.4413  0.5310/0.4489  -0.78/-1.68  -0.79/-1.68  +0.00/+0.00  -31.1/-25.9  0.477/0.201   0.500/0.201     0.490/0.232   0.503/0.219
buf_8 A       tt      met3 sub  middle  4640    1.2414/0.9969  1.2873/0.9863  -3.57/+1.08  -3.56/+1.09  -0.01/-0.01  -52.1/-49.3  1.345/0.537   1.465/0.503     1.498/0.865   1.530/0.740
buf_8 A       tt      met3 sub  edge    4640    0.9259/0.7683  0.9563/0.7637  -3.19/+0.60  -3.18/+0.61  -0.01/-0.01  -35.6/-32.5  0.938/0.374   1.023/0.352     1.045/0.603   1.068/0.517
a21oi_2 B1    tt      met2 m1   middle  61.25   0.1476/0.3002  0.1513/0.3005  -2.44/-0.08  -2.43/-0.07  -0.01/-0.01  -5.9/-5.1    0.056/0.229   0.056/0.237     0.056/0.229   0.056/0.237
a21oi_2 B1    tt      met2 m1   edge    61.25   0.1384/0.2700  0.1417/0.2701  -2.30/-0.01  -2.31/-0.02  +0.01/+0.01  -3.3/-3.2    0.050/0.194   0.051/0.202     0.050/0.194   0.051/0.202
a21oi_2 B1    tt      met2 m1   middle  122.5   0.1906/0.4431  0.1977/0.4445  -3.57/-0.31  -3.57/-0.31  +0.00/+0.00  -11.3/-7.7   0.086/0.406   0.086/0.414     0.086/0.406   0.086/0.414
a21oi_2 B1    tt      met2 m1   edge    122.5   0.1735/0.3867  0.1795/0.3879  -3.39/-0.31  -3.39/-0.31  -0.00/-0.00  -6.5/-5.1    0.073/0.335   0.074/0.343     0.073/0.335   0.074/0.343
a21oi_2 B1    tt      met2 m1   middle  245     0.2786/0.7120  0.2861/0.7146  -2.63/-0.36  -2.63/-0.36  +0.00/-0.00  -17.3/-10.3  0.158/0.761   0.156/0.768     0.158/0.761   0.157/0.768
a21oi_2 B1    tt      met2 m1   edge    245     0.2441/0.6066  0.2518/0.6083  -3.07/-0.27  -3.07/-0.26  -0.00/-0.00  -10.1/-7.0   0.128/0.618   0.128/0.626     0.129/0.618   0.128/0.626
a21oi_2 B1    tt      met2 m1   middle  490     0.4507/1.2237  0.4560/1.2297  -1.15/-0.49  -1.17/-0.51  +0.02/+0.02  -22.3/-12.5  0.306/1.472   0.305/1.480     0.311/1.473   0.307/1.480
a21oi_2 B1    tt      met2 m1   edge    490     0.3851/1.0220  0.3910/1.0267  -1.49/-0.46  -1.49/-0.46  +0.00/+0.00  -13.3/-8.7   0.247/1.186   0.246/1.194     0.250/1.187   0.248/1.194
a21oi_2 B1    tt      met3 sub  middle  78.75   0.1480/0.3027  0.1518/0.3029  -2.47/-0.09  -2.47/-0.09  -0.00/-0.00  -8.6/-7.0    0.056/0.233   0.056/0.241     0.056/0.233   0.056/0.241
a21oi_2 B1    tt      met3 sub  edge    78.75   0.1341/0.2557  0.1370/0.2559  -2.11/-0.11  -2.11/-0.10  -0.00/-0.01  -5.3/-5.1    0.047/0.178   0.048/0.185     0.047/0.178   0.048/0.185
a21oi_2 B1    tt      met3 sub  middle  157.5   0.1912/0.4473  0.1982/0.4488  -3.53/-0.33  -3.53/-0.33  +0.00/+0.00  -17.3/-10.6  0.087/0.412   0.087/0.420     0.087/0.412   0.087/0.420
a21oi_2 B1    tt      met3 sub  edge    157.5   0.1648/0.3606  0.1703/0.3613  -3.23/-0.20  -3.23/-0.20  +0.00/+0.00  -10.6/-8.4   0.067/0.303   0.068/0.311     0.067/0.303   0.068/0.311
a21oi_2 B1    tt      met3 sub  middle  315     0.2783/0.7183  0.2855/0.7213  -2.51/-0.42  -2.51/-0.42  +0.00/-0.00  -27.8/-14.0  0.159/0.772   0.158/0.778     0.159/0.773   0.158/0.778
a21oi_2 B1    tt      met3 sub  edge    315     0.2257/0.5558  0.2333/0.5576  -3.22/-0.32  -3.22/-0.32  -0.00/-0.00  -17.6/-11.8  0.114/0.553   0.114/0.560     0.114/0.553   0.114/0.560
a21oi_2 B1    tt      met3 sub  middle  630     0.4444/1.2304  0.4491/1.2376  -1.05/-0.59  -1.05/-0.59  +0.00/+0.00  -37.3/-16.8  0.308/1.494   0.305/1.496     0.309/1.494   0.305/1.496
a21oi_2 B1    tt      met3 sub  edge    630     0.3459/0.9226  0.3516/0.9269  -1.61/-0.46  -1.61/-0.46  -0.00/-0.00  -24.4/-14.7  0.218/1.055   0.216/1.060     0.218/1.055   0.216/1.060
a21oi_2 A1    tt      met2 m1   middle  62.5    0.1916/0.3011  0.1971/0.3016  -2.80/-0.17  -2.80/-0.18  +0.00/+0.00  -6.2/-5.5    0.083/0.221   0.084/0.227     0.083/0.221   0.084/0.227
a21oi_2 A1    tt      met2 m1   edge    62.5    0.1767/0.2697  0.1815/0.2704  -2.63/-0.27  -2.62/-0.27  -0.00/-0.01  -3.6/-3.5    0.072/0.185   0.073/0.190     0.072/0.185   0.073/0.190
a21oi_2 A1    tt      met2 m1   middle  125     0.2656/0.4475  0.2716/0.4489  -2.21/-0.31  -2.21/-0.31  +0.00/+0.00  -11.0/-8.2   0.144/0.402   0.144/0.407     0.144/0.402   0.145/0.407
a21oi_2 A1    tt      met2 m1   edge    125     0.2365/0.3898  0.2424/0.3910  -2.43/-0.32  -2.43/-0.31  -0.01/-0.01  -6.6/-5.5    0.120/0.329   0.120/0.335     0.120/0.330   0.120/0.335
a21oi_2 A1    tt      met2 m1   middle  250     0.4086/0.7222  0.4114/0.7247  -0.66/-0.35  -0.67/-0.35  +0.00/+0.00  -16.0/-10.6  0.270/0.764   0.270/0.768     0.270/0.764   0.271/0.768
a21oi_2 A1    tt      met2 m1   edge    250     0.3530/0.6147  0.3569/0.6162  -1.09/-0.25  -1.10/-0.25  +0.00/+0.00  -9.8/-7.3    0.219/0.618   0.220/0.623     0.220/0.618   0.220/0.623
a21oi_2 A1    tt      met2 m1   middle  500     0.6769/1.2450  0.6764/1.2503  +0.08/-0.43  +0.09/-0.41  -0.01/-0.02  -20.1/-12.7  0.524/1.491   0.525/1.494     0.527/1.492   0.527/1.494
a21oi_2 A1    tt      met2 m1   edge    500     0.5726/1.0388  0.5737/1.0433  -0.18/-0.43  -0.18/-0.43  -0.00/-0.01  -12.5/-8.8   0.422/1.199   0.424/1.203     0.425/1.200   0.425/1.203
a21oi_2 A1    tt      met3 sub  middle  78.75   0.1911/0.3005  0.1966/0.3010  -2.79/-0.18  -2.79/-0.18  -0.00/-0.00  -8.7/-7.5    0.083/0.221   0.084/0.226     0.083/0.221   0.084/0.226
a21oi_2 A1    tt      met3 sub  edge    78.75   0.1688/0.2527  0.1730/0.2537  -2.42/-0.40  -2.42/-0.40  -0.01/-0.01  -5.6/-5.6    0.066/0.166   0.067/0.171     0.066/0.166   0.067/0.171
a21oi_2 A1    tt      met3 sub  middle  157.5   0.2643/0.4460  0.2702/0.4475  -2.18/-0.34  -2.18/-0.34  +0.00/+0.00  -16.1/-11.1  0.143/0.401   0.144/0.405     0.144/0.401   0.144/0.405
a21oi_2 A1    tt      met3 sub  edge    157.5   0.2201/0.3591  0.2261/0.3597  -2.64/-0.18  -2.64/-0.18  +0.00/+0.00  -10.9/-8.9   0.107/0.291   0.107/0.296     0.107/0.291   0.107/0.296
a21oi_2 A1    tt      met3 sub  middle  315     0.4045/0.7179  0.4072/0.7208  -0.67/-0.40  -0.67/-0.40  -0.00/-0.00  -24.2/-14.4  0.269/0.761   0.268/0.764     0.269/0.761   0.268/0.764
a21oi_2 A1    tt      met3 sub  edge    315     0.3209/0.5551  0.3253/0.5567  -1.33/-0.28  -1.33/-0.28  -0.00/-0.00  -16.9/-12.2  0.192/0.542   0.192/0.546     0.192/0.542   0.192/0.545
a21oi_2 A1    tt      met3 sub  middle  630     0.6633/1.2311  0.6630/1.2377  +0.05/-0.53  +0.05/-0.54  +0.00/+0.00  -31.5/-17.1  0.520/1.483   0.517/1.482     0.520/1.483   0.517/1.482
a21oi_2 A1    tt      met3 sub  edge    630     0.5078/0.9226  0.5101/0.9267  -0.45/-0.43  -0.45/-0.43  -0.00/-0.00  -22.4/-14.9  0.367/1.044   0.366/1.045     0.367/1.044   0.366/1.045
mux2_4 S pos  tt      met2 m1   middle  223.75  0.3289/0.4462  0.3308/0.4504  -0.58/-0.93  -0.59/-0.93  +0.00/+0.00  -11.8/-6.8   0.177/0.105   0.183/0.108     0.178/0.106   0.183/0.109
mux2_4 S pos  tt      met2 m1   edge    223.75  0.3004/0.4289  0.3022/0.4297  -0.60/-0.20  -0.60/-0.20  +0.00/+0.00  -6.8/-3.8    0.147/0.098   0.150/0.096     0.147/0.099   0.150/0.096
mux2_4 S pos  tt      met2 m1   middle  447.5   0.4680/0.5441  0.4705/0.5486  -0.51/-0.83  -0.51/-0.83  +0.00/+0.00  -16.9/-11.0  0.342/0.175   0.352/0.171     0.344/0.180   0.352/0.174
mux2_4 S pos  tt      met2 m1   edge    447.5   0.4155/0.5070  0.4170/0.5128  -0.37/-1.14  -0.38/-1.14  +0.00/+0.00  -9.9/-6.1    0.276/0.147   0.284/0.146     0.278/0.151   0.285/0.149
mux2_4 S pos  tt      met2 m1   middle  895     0.7421/0.7364  0.7473/0.7406  -0.69/-0.56  -0.71/-0.58  +0.02/+0.01  -21.7/-16.2  0.670/0.298   0.705/0.296     0.693/0.348   0.712/0.328
mux2_4 S pos  tt      met2 m1   edge    895     0.6390/0.6685  0.6431/0.6726  -0.64/-0.62  -0.65/-0.63  +0.01/+0.01  -13.0/-9.1   0.538/0.244   0.566/0.245     0.557/0.284   0.572/0.270
mux2_4 S pos  tt      met2 m1   middle  1790    1.2950/1.2020  1.3426/1.1856  -3.55/+1.38  -3.55/+1.38  +0.00/+0.00  -25.5/-21.8  1.316/0.536   1.434/0.494     1.497/0.902   1.519/0.762
mux2_4 S pos  tt      met2 m1   edge    1790    1.0888/1.0496  1.1265/1.0379  -3.35/+1.13  -3.36/+1.12  +0.01/+0.01  -15.6/-12.6  1.054/0.433   1.149/0.404     1.199/0.723   1.217/0.614
mux2_4 S pos  tt      met3 sub  middle  318.75  0.3441/0.4538  0.3457/0.4590  -0.44/-1.12  -0.44/-1.12  -0.00/-0.00  -18.8/-11.9  0.198/0.112   0.201/0.115     0.198/0.112   0.202/0.115
mux2_4 S pos  tt      met3 sub  edge    318.75  0.2962/0.4251  0.2979/0.4252  -0.57/-0.04  -0.57/-0.04  +0.00/+0.00  -11.9/-6.9   0.145/0.097   0.146/0.094     0.145/0.097   0.146/0.094
mux2_4 S pos  tt      met3 sub  middle  637.5   0.4908/0.5541  0.4932/0.5571  -0.47/-0.54  -0.46/-0.53  -0.01/-0.01  -27.2/-19.3  0.381/0.187   0.386/0.183     0.381/0.187   0.386/0.184
mux2_4 S pos  tt      met3 sub  edge    637.5   0.4039/0.4938  0.4055/0.5001  -0.40/-1.25  -0.40/-1.25  +0.00/+0.00  -17.7/-11.2  0.270/0.141   0.274/0.142     0.270/0.141   0.274/0.142
mux2_4 S pos  tt      met3 sub  middle  1275    0.7689/0.7304  0.7716/0.7338  -0.36/-0.47  -0.35/-0.47  -0.00/-0.00  -35.2/-28.4  0.747/0.328   0.760/0.326     0.749/0.332   0.761/0.328
mux2_4 S pos  tt      met3 sub  edge    1275    0.6045/0.6285  0.6065/0.6312  -0.33/-0.43  -0.31/-0.42  -0.01/-0.01  -23.5/-16.9  0.524/0.238   0.534/0.239     0.525/0.240   0.534/0.241
mux2_4 S pos  tt      met3 sub  middle  2550    1.3098/1.0752  1.3166/1.0773  -0.51/-0.19  -0.51/-0.19  -0.00/+0.00  -41.7/-38.2  1.486/0.636   1.526/0.628     1.499/0.666   1.529/0.644
mux2_4 S pos  tt      met3 sub  edge    2550    0.9920/0.8780  0.9963/0.8805  -0.44/-0.28  -0.42/-0.27  -0.01/-0.01  -28.6/-23.8  1.038/0.451   1.067/0.445     1.047/0.471   1.069/0.457
mux2_4 S neg  tt      met2 m1   middle  223.75  0.4486/0.3775  0.4534/0.3799  -1.06/-0.65  -1.06/-0.65  +0.00/+0.00  -6.8/-10.2   0.105/0.177   0.108/0.183     0.106/0.178   0.109/0.183
mux2_4 S neg  tt      met2 m1   edge    223.75  0.4313/0.3489  0.4327/0.3513  -0.34/-0.67  -0.34/-0.67  +0.00/+0.00  -3.7/-5.8    0.098/0.147   0.096/0.150     0.099/0.147   0.096/0.150
mux2_4 S neg  tt      met2 m1   middle  447.5   0.5466/0.5168  0.5517/0.5196  -0.93/-0.53  -0.93/-0.53  +0.00/+0.00  -10.9/-15.3  0.175/0.342   0.171/0.352     0.180/0.344   0.174/0.352
mux2_4 S neg  tt      met2 m1   edge    447.5   0.5095/0.4642  0.5159/0.4661  -1.25/-0.41  -1.25/-0.42  +0.00/+0.00  -6.0/-8.8    0.147/0.276   0.146/0.284     0.151/0.278   0.149/0.285
mux2_4 S neg  tt      met2 m1   middle  895     0.7390/0.7899  0.7438/0.7962  -0.65/-0.80  -0.66/-0.81  +0.01/+0.01  -16.1/-20.3  0.298/0.670   0.296/0.705     0.348/0.693   0.328/0.712
mux2_4 S neg  tt      met2 m1   edge    895     0.6711/0.6872  0.6758/0.6922  -0.70/-0.71  -0.71/-0.73  +0.01/+0.01  -9.1/-12.0   0.244/0.538   0.245/0.566     0.284/0.557   0.270/0.572
mux2_4 S neg  tt      met2 m1   middle  1790    1.2046/1.3434  1.1889/1.3914  +1.33/-3.45  +1.32/-3.45  +0.00/+0.00  -21.7/-24.6  0.536/1.316   0.494/1.434     0.902/1.497   0.762/1.519
mux2_4 S neg  tt      met2 m1   edge    1790    1.0522/1.1373  1.0415/1.1752  +1.02/-3.23  +1.01/-3.24  +0.01/+0.01  -12.6/-14.9  0.433/1.054   0.404/1.149     0.723/1.199   0.614/1.217
mux2_4 S neg  tt      met3 sub  middle  318.75  0.4563/0.3928  0.4620/0.3948  -1.25/-0.53  -1.24/-0.53  -0.00/-0.00  -11.8/-16.5  0.112/0.198   0.115/0.201     0.112/0.198   0.115/0.202
mux2_4 S neg  tt      met3 sub  edge    318.75  0.4275/0.3448  0.4283/0.3471  -0.18/-0.65  -0.18/-0.65  +0.00/+0.00  -6.8/-10.2   0.097/0.145   0.094/0.146     0.097/0.145   0.094/0.146
mux2_4 S neg  tt      met3 sub  middle  637.5   0.5567/0.5395  0.5602/0.5423  -0.63/-0.51  -0.62/-0.50  -0.01/-0.01  -19.2/-24.8  0.187/0.381   0.183/0.386     0.187/0.381   0.184/0.386
mux2_4 S neg  tt      met3 sub  edge    637.5   0.4963/0.4525  0.5032/0.4546  -1.36/-0.47  -1.36/-0.47  +0.00/+0.00  -11.2/-15.8  0.141/0.270   0.142/0.274     0.141/0.270   0.142/0.274
mux2_4 S neg  tt      met3 sub  middle  1275    0.7331/0.8172  0.7371/0.8206  -0.54/-0.42  -0.54/-0.41  -0.00/-0.00  -28.3/-33.1  0.328/0.747   0.326/0.760     0.332/0.749   0.328/0.761
mux2_4 S neg  tt      met3 sub  edge    1275    0.6311/0.6531  0.6344/0.6555  -0.51/-0.37  -0.50/-0.35  -0.01/-0.01  -16.9/-21.8  0.238/0.524   0.239/0.534     0.240/0.525   0.241/0.534
mux2_4 S neg  tt      met3 sub  middle  2550    1.0781/1.3580  1.0809/1.3653  -0.26/-0.53  -0.26/-0.53  +0.00/-0.00  -38.0/-40.2  0.636/1.486   0.628/1.526     0.666/1.499   0.644/1.529
mux2_4 S neg  tt      met3 sub  edge    2550    0.8807/1.0404  0.8838/1.0450  -0.34/-0.44  -0.33/-0.43  -0.01/-0.01  -23.7/-27.2  0.451/1.038   0.445/1.067     0.471/1.047   0.457/1.069
mux2_4 A0     tt      met2 m1   middle  223.75  0.3291/0.4397  0.3309/0.4396  -0.54/+0.03  -0.55/+0.02  +0.00/+0.00  -11.7/-7.0   0.178/0.114   0.183/0.108     0.178/0.114   0.184/0.109
mux2_4 A0     tt      met2 m1   edge    223.75  0.3006/0.4221  0.3022/0.4190  -0.53/+0.75  -0.54/+0.74  +0.00/+0.00  -6.7/-3.9    0.147/0.105   0.151/0.096     0.147/0.105   0.151/0.096
mux2_4 A0     tt      met2 m1   middle  447.5   0.4681/0.5378  0.4705/0.5379  -0.51/-0.02  -0.51/-0.02  +0.00/+0.00  -16.8/-11.2  0.341/0.185   0.351/0.171     0.344/0.190   0.352/0.174
mux2_4 A0     tt      met2 m1   edge    447.5   0.4156/0.5004  0.4171/0.5021  -0.36/-0.34  -0.36/-0.34  +0.00/+0.00  -9.9/-6.2    0.276/0.156   0.284/0.146     0.278/0.160   0.285/0.149
mux2_4 A0     tt      met2 m1   middle  895     0.7420/0.7279  0.7471/0.7298  -0.68/-0.27  -0.70/-0.28  +0.02/+0.01  -21.7/-16.4  0.671/0.306   0.705/0.296     0.693/0.355   0.711/0.328
mux2_4 A0     tt      met2 m1   edge    895     0.6390/0.6604  0.6430/0.6619  -0.63/-0.24  -0.65/-0.25  +0.01/+0.01  -13.0/-9.3   0.538/0.253   0.566/0.245     0.557/0.291   0.572/0.270
mux2_4 A0     tt      met2 m1   middle  1790    1.2948/1.1925  1.3423/1.1748  -3.54/+1.51  -3.54/+1.50  +0.00/+0.00  -25.5/-22.0  1.317/0.546   1.434/0.494     1.497/0.907   1.519/0.762
mux2_4 A0     tt      met2 m1   edge    1790    1.0886/1.0402  1.1262/1.0271  -3.33/+1.28  -3.35/+1.27  +0.01/+0.01  -15.6/-12.7  1.054/0.443   1.148/0.404     1.199/0.728   1.217/0.614
mux2_4 A0     tt      met3 sub  middle  318.75  0.3443/0.4474  0.3457/0.4483  -0.42/-0.19  -0.42/-0.19  -0.00/-0.00  -18.8/-12.2  0.199/0.121   0.202/0.115     0.199/0.121   0.202/0.115
mux2_4 A0     tt      met3 sub  edge    318.75  0.2964/0.4180  0.2980/0.4145  -0.51/+0.85  -0.51/+0.85  +0.00/+0.00  -11.9/-7.1   0.145/0.103   0.147/0.094     0.145/0.103   0.147/0.094
mux2_4 A0     tt      met3 sub  middle  637.5   0.4908/0.5478  0.4932/0.5464  -0.47/+0.27  -0.46/+0.27  -0.01/-0.01  -27.2/-19.7  0.381/0.197   0.386/0.183     0.381/0.197   0.386/0.184
mux2_4 A0     tt      met3 sub  edge    637.5   0.4039/0.4872  0.4055/0.4894  -0.39/-0.45  -0.40/-0.45  +0.00/+0.00  -17.7/-11.5  0.270/0.150   0.274/0.142     0.270/0.150   0.274/0.142
mux2_4 A0     tt      met3 sub  middle  1275    0.7688/0.7219  0.7715/0.7231  -0.35/-0.17  -0.35/-0.17  -0.00/-0.00  -35.2/-28.8  0.743/0.335   0.760/0.326     0.745/0.339   0.760/0.328
mux2_4 A0     tt      met3 sub  edge    1275    0.6044/0.6204  0.6064/0.6205  -0.32/-0.02  -0.31/-0.01  -0.01/-0.01  -23.5/-17.2  0.524/0.244   0.534/0.239     0.525/0.247   0.534/0.241
mux2_4 A0     tt      met3 sub  middle  2550    1.3095/1.0659  1.3162/1.0665  -0.50/-0.05  -0.50/-0.05  -0.00/-0.00  -41.7/-38.5  1.487/0.642   1.526/0.628     1.499/0.672   1.529/0.644
mux2_4 A0     tt      met3 sub  edge    2550    0.9918/0.8691  0.9960/0.8697  -0.42/-0.07  -0.41/-0.06  -0.01/-0.01  -28.6/-24.1  1.038/0.457   1.067/0.445     1.047/0.477   1.069/0.457
nor3_1 A      tt      met2 m1   middle  18.75   0.1430/0.3602  0.1433/0.3591  -0.22/+0.30  -0.22/+0.30  -0.00/-0.00  -1.5/-1.1    0.049/0.275   0.049/0.283     0.049/0.275   0.049/0.283
nor3_1 A      tt      met2 m1   edge    18.75   0.1376/0.3324  0.1373/0.3313  +0.25/+0.33  +0.25/+0.33  +0.00/-0.00  -0.8/-0.7    0.045/0.242   0.046/0.250     0.045/0.242   0.046/0.250
nor3_1 A      tt      met2 m1   middle  37.5    0.1698/0.4911  0.1723/0.4919  -1.41/-0.15  -1.40/-0.13  -0.01/-0.02  -3.9/-2.1    0.067/0.431   0.067/0.444     0.067/0.431   0.067/0.444
nor3_1 A      tt      met2 m1   edge    37.5    0.1593/0.4385  0.1608/0.4393  -0.93/-0.18  -0.92/-0.18  -0.00/-0.00  -2.2/-1.4    0.059/0.366   0.060/0.379     0.059/0.366   0.060/0.379
nor3_1 A      tt      met2 m1   middle  75      0.2232/0.7406  0.2275/0.7428  -1.89/-0.29  -1.89/-0.29  +0.00/+0.00  -7.8/-3.1    0.108/0.758   0.108/0.767     0.108/0.758   0.108/0.767
nor3_1 A      tt      met2 m1   edge    75      0.2017/0.6421  0.2057/0.6435  -1.96/-0.21  -1.95/-0.19  -0.01/-0.02  -4.7/-2.2    0.091/0.627   0.091/0.637     0.091/0.627   0.091/0.637
nor3_1 A      tt      met2 m1   middle  150     0.3284/1.2129  0.3312/1.2191  -0.87/-0.51  -0.86/-0.50  -0.00/-0.01  -12.4/-4.1   0.197/1.413   0.195/1.414     0.197/1.413   0.196/1.414
nor3_1 A      tt      met2 m1   edge    150     0.2865/1.0255  0.2906/1.0303  -1.42/-0.46  -1.42/-0.46  +0.00/+0.00  -7.7/-3.0    0.161/1.149   0.160/1.153     0.161/1.149   0.160/1.153
nor3_1 A      tt      met3 sub  middle  25      0.1452/0.3678  0.1449/0.3667  +0.23/+0.29  +0.23/+0.29  +0.00/+0.00  -2.2/-1.6    0.051/0.284   0.050/0.292     0.051/0.284   0.050/0.292
nor3_1 A      tt      met3 sub  edge    25      0.1359/0.3236  0.1353/0.3224  +0.44/+0.36  +0.44/+0.37  -0.00/-0.00  -1.3/-1.1    0.044/0.232   0.045/0.240     0.044/0.232   0.045/0.240
nor3_1 A      tt      met3 sub  middle  50      0.1726/0.5060  0.1753/0.5062  -1.50/-0.04  -1.49/-0.02  -0.01/-0.02  -5.8/-2.9    0.069/0.455   0.069/0.462     0.069/0.455   0.069/0.462
nor3_1 A      tt      met3 sub  edge    50      0.1557/0.4220  0.1569/0.4223  -0.78/-0.06  -0.78/-0.06  +0.00/+0.00  -3.6/-2.3    0.057/0.351   0.057/0.358     0.057/0.351   0.057/0.358
nor3_1 A      tt      met3 sub  middle  100     0.2287/0.7676  0.2330/0.7698  -1.86/-0.28  -1.86/-0.29  +0.01/+0.01  -11.7/-4.4   0.113/0.796   0.112/0.802     0.113/0.796   0.112/0.802
nor3_1 A      tt      met3 sub  edge    100     0.1945/0.6098  0.1983/0.6111  -1.92/-0.21  -1.92/-0.21  +0.00/+0.00  -7.9/-3.8    0.085/0.589   0.086/0.595     0.085/0.589   0.086/0.595
nor3_1 A      tt      met3 sub  middle  200     0.3383/1.2644  0.3410/1.2700  -0.77/-0.45  -0.78/-0.45  +0.00/+0.01  -18.8/-5.8   0.206/1.479   0.205/1.485     0.206/1.479   0.205/1.485
nor3_1 A      tt      met3 sub  edge    200     0.2721/0.9646  0.2763/0.9684  -1.53/-0.39  -1.53/-0.39  -0.01/-0.01  -13.5/-5.2   0.149/1.064   0.148/1.069     0.149/1.064   0.148/1.069
nor3_1 C      tt      met2 m1   middle  20      0.1368/0.3272  0.1371/0.3260  -0.21/+0.36  -0.21/+0.36  +0.00/+0.00  -1.9/-1.4    0.046/0.286   0.046/0.293     0.046/0.286   0.046/0.293
nor3_1 C      tt      met2 m1   edge    20      0.1305/0.2976  0.1305/0.2965  +0.02/+0.39  +0.02/+0.39  -0.00/-0.00  -1.1/-0.8    0.043/0.251   0.043/0.259     0.043/0.251   0.043/0.259
nor3_1 C      tt      met2 m1   middle  40      0.1649/0.4666  0.1678/0.4671  -1.77/-0.12  -1.78/-0.14  +0.01/+0.02  -4.6/-2.4    0.065/0.453   0.064/0.465     0.065/0.453   0.064/0.465
nor3_1 C      tt      met2 m1   edge    40      0.1537/0.4105  0.1557/0.4113  -1.26/-0.20  -1.26/-0.20  +0.00/+0.00  -2.7/-1.6    0.056/0.383   0.057/0.396     0.056/0.383   0.057/0.396
nor3_1 C      tt      met2 m1   middle  80      0.2210/0.7308  0.2261/0.7336  -2.30/-0.39  -2.30/-0.39  +0.00/+0.00  -8.9/-3.5    0.108/0.801   0.107/0.810     0.108/0.801   0.107/0.810
nor3_1 C      tt      met2 m1   edge    80      0.1984/0.6266  0.2032/0.6282  -2.34/-0.27  -2.35/-0.27  +0.00/+0.00  -5.4/-2.4    0.090/0.661   0.089/0.671     0.090/0.661   0.089/0.671
nor3_1 C      tt      met2 m1   middle  160     0.3324/1.2313  0.3358/1.2399  -1.00/-0.70  -1.00/-0.70  +0.00/-0.00  -13.5/-4.4   0.204/1.498   0.200/1.500     0.204/1.498   0.200/1.500
nor3_1 C      tt      met2 m1   edge    160     0.2880/1.0322  0.2928/1.0392  -1.64/-0.67  -1.64/-0.68  +0.00/+0.00  -8.4/-3.2    0.165/1.218   0.162/1.222     0.165/1.218   0.163/1.222
nor3_1 C      tt      met3 sub  middle  25      0.1369/0.3258  0.1367/0.3246  +0.12/+0.37  +0.12/+0.37  +0.00/+0.00  -2.6/-1.8    0.047/0.284   0.046/0.292     0.047/0.284   0.046/0.292
nor3_1 C      tt      met3 sub  edge    25      0.1275/0.2814  0.1268/0.2801  +0.55/+0.45  +0.55/+0.45  -0.00/-0.00  -1.6/-1.3    0.042/0.232   0.041/0.240     0.042/0.232   0.041/0.240
nor3_1 C      tt      met3 sub  middle  50      0.1642/0.4640  0.1671/0.4643  -1.74/-0.06  -1.72/-0.03  -0.01/-0.02  -6.4/-3.2    0.064/0.455   0.064/0.462     0.064/0.455   0.064/0.462
nor3_1 C      tt      met3 sub  edge    50      0.1476/0.3800  0.1488/0.3802  -0.85/-0.06  -0.85/-0.06  +0.00/+0.00  -4.0/-2.6    0.053/0.351   0.053/0.358     0.053/0.351   0.053/0.358
nor3_1 C      tt      met3 sub  middle  100     0.2194/0.7253  0.2245/0.7281  -2.28/-0.37  -2.29/-0.39  +0.01/+0.01  -12.6/-4.7   0.107/0.796   0.106/0.802     0.107/0.796   0.106/0.802
nor3_1 C      tt      met3 sub  edge    100     0.1857/0.5679  0.1900/0.5693  -2.26/-0.25  -2.26/-0.25  +0.00/+0.00  -8.6/-4.1    0.080/0.589   0.080/0.595     0.080/0.589   0.080/0.595
nor3_1 C      tt      met3 sub  middle  200     0.3287/1.2204  0.3321/1.2287  -1.02/-0.67  -1.03/-0.68  +0.00/+0.01  -19.8/-6.0   0.201/1.479   0.198/1.485     0.201/1.479   0.198/1.485
nor3_1 C      tt      met3 sub  edge    200     0.2627/0.9218  0.2676/0.9269  -1.86/-0.55  -1.86/-0.54  -0.01/-0.01  -14.2/-5.5   0.144/1.063   0.141/1.069     0.144/1.063   0.141/1.069
inv_1 A       ss      met2 m1   middle  30      0.2391/0.3236  0.2488/0.3251  -3.91/-0.45  -3.90/-0.44  -0.01/-0.01  -3.5/-3.2    0.102/0.218   0.099/0.220     0.102/0.218   0.099/0.220
inv_1 A       ss      met2 m1   edge    30      0.2194/0.2894  0.2278/0.2915  -3.69/-0.73  -3.69/-0.73  +0.00/+0.00  -2.1/-2.0    0.086/0.183   0.084/0.184     0.086/0.183   0.084/0.184
inv_1 A       ss      met2 m1   middle  60      0.3426/0.4886  0.3532/0.4899  -2.99/-0.26  -3.00/-0.27  +0.01/+0.01  -6.2/-4.7    0.185/0.401   0.182/0.405     0.185/0.401   0.182/0.405
inv_1 A       ss      met2 m1   edge    60      0.3030/0.4253  0.3139/0.4280  -3.47/-0.64  -3.47/-0.64  +0.00/+0.00  -3.8/-3.1    0.153/0.330   0.150/0.334     0.153/0.330   0.150/0.334
inv_1 A       ss      met2 m1   middle  120     0.5387/0.7921  0.5471/0.7954  -1.53/-0.41  -1.53/-0.41  -0.00/-0.00  -8.7/-6.1    0.354/0.764   0.349/0.770     0.354/0.764   0.349/0.770
inv_1 A       ss      met2 m1   edge    120     0.4646/0.6802  0.4744/0.6804  -2.06/-0.04  -2.06/-0.04  +0.00/+0.00  -5.6/-4.2    0.289/0.624   0.284/0.630     0.289/0.624   0.285/0.630
inv_1 A       ss      met2 m1   middle  240     0.9034/1.3643  0.9073/1.3683  -0.43/-0.29  -0.46/-0.31  +0.02/+0.02  -10.8/-7.3   0.692/1.493   0.684/1.501     0.692/1.494   0.685/1.501
inv_1 A       ss      met2 m1   edge    240     0.7682/1.1510  0.7725/1.1522  -0.55/-0.11  -0.55/-0.11  -0.00/-0.00  -7.0/-5.1    0.562/1.213   0.555/1.220     0.562/1.213   0.556/1.220
inv_1 A       ss      met3 sub  middle  60      0.2392/0.3243  0.2489/0.3253  -3.90/-0.31  -3.89/-0.29  -0.01/-0.02  -7.1/-6.0    0.102/0.220   0.099/0.220     0.102/0.220   0.099/0.220
inv_1 A       ss      met3 sub  edge    60      0.2119/0.2769  0.2197/0.2786  -3.55/-0.62  -3.55/-0.62  +0.00/+0.00  -4.7/-4.3    0.081/0.172   0.078/0.171     0.081/0.172   0.078/0.171
inv_1 A       ss      met3 sub  middle  120     0.3426/0.4889  0.3532/0.4902  -2.98/-0.26  -2.97/-0.26  -0.00/-0.00  -12.9/-8.9   0.185/0.401   0.182/0.406     0.185/0.401   0.182/0.406
inv_1 A       ss      met3 sub  edge    120     0.2878/0.4014  0.2987/0.4042  -3.63/-0.70  -3.62/-0.69  -0.01/-0.01  -8.9/-6.8    0.141/0.304   0.137/0.307     0.141/0.304   0.137/0.307
inv_1 A       ss      met3 sub  middle  240     0.5382/0.7921  0.5465/0.7954  -1.52/-0.41  -1.52/-0.41  -0.00/-0.00  -18.9/-11.5  0.354/0.765   0.349/0.770     0.354/0.765   0.349/0.770
inv_1 A       ss      met3 sub  edge    240     0.4360/0.6350  0.4457/0.6360  -2.18/-0.16  -2.18/-0.16  +0.00/+0.00  -13.5/-9.2   0.264/0.572   0.260/0.577     0.264/0.572   0.260/0.577
inv_1 A       ss      met3 sub  middle  480     0.9004/1.3623  0.9044/1.3664  -0.44/-0.30  -0.47/-0.33  +0.03/+0.03  -24.1/-13.8  0.692/1.495   0.683/1.500     0.692/1.495   0.683/1.500
inv_1 A       ss      met3 sub  edge    480     0.7129/1.0646  0.7179/1.0674  -0.70/-0.26  -0.70/-0.26  +0.00/+0.00  -17.4/-11.3  0.512/1.107   0.506/1.113     0.512/1.107   0.506/1.112
a21oi_2 B1    ss      met2 m1   middle  27.5    0.1814/0.3696  0.1909/0.3691  -4.96/+0.11  -4.96/+0.12  -0.00/-0.00  -2.5/-2.4    0.060/0.247   0.060/0.254     0.060/0.247   0.060/0.254
a21oi_2 B1    ss      met2 m1   edge    27.5    0.1726/0.3375  0.1808/0.3365  -4.54/+0.31  -4.54/+0.31  -0.00/-0.00  -1.4/-1.5    0.054/0.214   0.054/0.221     0.054/0.214   0.054/0.221
a21oi_2 B1    ss      met2 m1   middle  55      0.2282/0.5323  0.2422/0.5307  -5.76/+0.31  -5.76/+0.31  -0.00/-0.00  -5.4/-3.9    0.095/0.420   0.095/0.430     0.095/0.420   0.095/0.430
a21oi_2 B1    ss      met2 m1   edge    55      0.2103/0.4699  0.2228/0.4698  -5.61/+0.01  -5.61/+0.02  -0.01/-0.01  -3.1/-2.5    0.082/0.354   0.081/0.363     0.082/0.354   0.081/0.363
a21oi_2 B1    ss      met2 m1   middle  110     0.3239/0.8305  0.3393/0.8319  -4.53/-0.16  -4.53/-0.16  -0.00/-0.00  -8.9/-5.4    0.171/0.768   0.171/0.775     0.171/0.768   0.171/0.775
a21oi_2 B1    ss      met2 m1   edge    110     0.2872/0.7201  0.3029/0.7184  -5.18/+0.24  -5.18/+0.23  +0.00/+0.00  -5.2/-3.6    0.141/0.634   0.141/0.643     0.142/0.634   0.141/0.643
a21oi_2 B1    ss      met2 m1   middle  220     0.5077/1.3958  0.5217/1.3973  -2.69/-0.11  -2.70/-0.12  +0.00/+0.00  -12.1/-6.8   0.324/1.466   0.325/1.467     0.325/1.466   0.326/1.467
a21oi_2 B1    ss      met2 m1   edge    220     0.4391/1.1848  0.4539/1.1838  -3.25/+0.09  -3.25/+0.09  -0.00/-0.00  -7.3/-4.6    0.265/1.197   0.266/1.201     0.265/1.197   0.267/1.201
a21oi_2 B1    ss      met3 sub  middle  56.25   0.1825/0.3748  0.1921/0.3732  -5.00/+0.43  -5.00/+0.42  +0.01/+0.01  -5.3/-4.7    0.061/0.258   0.061/0.259     0.061/0.258   0.061/0.259
a21oi_2 B1    ss      met3 sub  edge    56.25   0.1699/0.3294  0.1777/0.3269  -4.40/+0.77  -4.40/+0.77  -0.00/-0.00  -3.1/-3.2    0.052/0.211   0.053/0.211     0.052/0.211   0.053/0.211
a21oi_2 B1    ss      met3 sub  middle  112.5   0.2302/0.5399  0.2442/0.5381  -5.74/+0.33  -5.74/+0.32  +0.01/+0.01  -11.9/-7.7   0.097/0.429   0.096/0.438     0.097/0.429   0.096/0.438
a21oi_2 B1    ss      met3 sub  edge    112.5   0.2048/0.4516  0.2169/0.4519  -5.56/-0.06  -5.55/-0.05  -0.00/-0.01  -7.2/-5.6    0.078/0.334   0.077/0.343     0.078/0.334   0.077/0.343
a21oi_2 B1    ss      met3 sub  middle  225     0.3275/0.8436  0.3426/0.8453  -4.41/-0.20  -4.41/-0.20  -0.00/-0.00  -20.8/-10.6  0.175/0.785   0.174/0.792     0.175/0.785   0.174/0.792
a21oi_2 B1    ss      met3 sub  edge    225     0.2758/0.6860  0.2913/0.6847  -5.30/+0.19  -5.31/+0.18  +0.01/+0.01  -12.9/-8.1   0.133/0.595   0.132/0.604     0.133/0.595   0.132/0.604
a21oi_2 B1    ss      met3 sub  middle  450     0.5131/1.4192  0.5261/1.4214  -2.46/-0.15  -2.47/-0.16  +0.00/+0.00  -29.6/-13.1  0.333/1.499   0.331/1.499     0.333/1.499   0.331/1.499
a21oi_2 B1    ss      met3 sub  edge    450     0.4169/1.1189  0.4307/1.1196  -3.20/-0.07  -3.20/-0.06  -0.00/-0.00  -18.8/-10.5  0.249/1.119   0.248/1.123     0.249/1.119   0.248/1.123
a21oi_2 A1    ss      met2 m1   middle  27.5    0.2464/0.3676  0.2572/0.3687  -4.22/-0.30  -4.21/-0.30  -0.00/-0.00  -2.5/-2.6    0.102/0.231   0.102/0.236     0.102/0.231   0.102/0.236
a21oi_2 A1    ss      met2 m1   edge    27.5    0.2296/0.3343  0.2396/0.3360  -4.14/-0.48  -4.14/-0.48  -0.00/-0.00  -1.5/-1.6    0.089/0.198   0.089/0.202     0.089/0.198   0.089/0.202
a21oi_2 A1    ss      met2 m1   middle  55      0.3335/0.5306  0.3451/0.5306  -3.38/+0.00  -3.38/+0.01  -0.00/-0.00  -5.1/-4.1    0.171/0.405   0.172/0.411     0.171/0.405   0.172/0.411
a21oi_2 A1    ss      met2 m1   edge    55      0.3002/0.4682  0.3120/0.4696  -3.78/-0.32  -3.77/-0.31  -0.01/-0.01  -3.1/-2.7    0.144/0.338   0.145/0.344     0.144/0.338   0.145/0.344
a21oi_2 A1    ss      met2 m1   middle  110     0.4992/0.8305  0.5089/0.8319  -1.91/-0.17  -1.90/-0.16  -0.00/-0.00  -7.9/-5.6    0.311/0.753   0.312/0.756     0.311/0.753   0.312/0.756
a21oi_2 A1    ss      met2 m1   edge    110     0.4373/0.7194  0.4475/0.7184  -2.28/+0.15  -2.29/+0.14  +0.00/+0.00  -4.9/-3.8    0.257/0.619   0.258/0.623     0.257/0.619   0.258/0.623
a21oi_2 A1    ss      met2 m1   middle  220     0.8111/1.3958  0.8136/1.3976  -0.30/-0.13  -0.31/-0.13  +0.00/+0.00  -10.4/-6.9   0.593/1.451   0.592/1.447     0.594/1.451   0.593/1.447
a21oi_2 A1    ss      met2 m1   edge    220     0.6950/1.1847  0.6996/1.1841  -0.66/+0.05  -0.66/+0.05  -0.00/-0.00  -6.6/-4.7    0.485/1.181   0.485/1.181     0.485/1.182   0.485/1.181
a21oi_2 A1    ss      met3 sub  middle  56.25   0.2484/0.3723  0.2593/0.3728  -4.21/-0.12  -4.22/-0.14  +0.01/+0.01  -5.2/-5.0    0.104/0.239   0.104/0.240     0.104/0.239   0.104/0.240
a21oi_2 A1    ss      met3 sub  edge    56.25   0.2248/0.3256  0.2343/0.3264  -4.08/-0.24  -4.08/-0.24  -0.00/-0.00  -3.3/-3.4    0.085/0.192   0.085/0.192     0.085/0.192   0.085/0.192
a21oi_2 A1    ss      met3 sub  middle  112.5   0.3374/0.5383  0.3489/0.5380  -3.31/+0.05  -3.32/+0.04  +0.01/+0.01  -10.6/-7.9   0.174/0.413   0.175/0.419     0.174/0.413   0.175/0.419
a21oi_2 A1    ss      met3 sub  edge    112.5   0.2903/0.4499  0.3021/0.4517  -3.90/-0.40  -3.90/-0.39  -0.00/-0.01  -7.1/-5.9    0.137/0.319   0.137/0.324     0.137/0.319   0.137/0.324
a21oi_2 A1    ss      met3 sub  middle  225     0.5061/0.8437  0.5156/0.8454  -1.84/-0.20  -1.84/-0.20  -0.00/-0.00  -17.2/-10.8  0.318/0.770   0.318/0.772     0.318/0.770   0.318/0.772
a21oi_2 A1    ss      met3 sub  edge    225     0.4187/0.6851  0.4287/0.6847  -2.33/+0.06  -2.33/+0.05  +0.01/+0.01  -11.9/-8.4   0.241/0.580   0.242/0.585     0.241/0.580   0.242/0.585
a21oi_2 A1    ss      met3 sub  middle  450     0.8221/1.4195  0.8242/1.4217  -0.26/-0.16  -0.26/-0.16  +0.00/+0.00  -23.5/-13.2  0.606/1.484   0.604/1.478     0.606/1.484   0.604/1.478
a21oi_2 A1    ss      met3 sub  edge    450     0.6587/1.1189  0.6634/1.1199  -0.71/-0.09  -0.71/-0.08  -0.00/-0.00  -16.5/-10.6  0.453/1.103   0.452/1.103     0.453/1.103   0.452/1.103
mux2_4 S pos  ss      met2 m1   middle  116.25  0.4553/0.6128  0.4593/0.6243  -0.87/-1.84  -0.87/-1.85  +0.00/+0.00  -5.9/-3.6    0.205/0.137   0.207/0.140     0.205/0.137   0.207/0.140
mux2_4 S pos  ss      met2 m1   edge    116.25  0.4212/0.5879  0.4255/0.5990  -1.01/-1.85  -1.01/-1.85  -0.00/-0.00  -3.4/-2.0    0.171/0.121   0.174/0.125     0.171/0.121   0.174/0.125
mux2_4 S pos  ss      met2 m1   middle  232.5   0.6232/0.7349  0.6259/0.7436  -0.43/-1.18  -0.44/-1.18  +0.00/+0.00  -8.9/-5.8    0.375/0.210   0.384/0.216     0.375/0.211   0.384/0.216
mux2_4 S pos  ss      met2 m1   edge    232.5   0.5607/0.6962  0.5642/0.7011  -0.62/-0.69  -0.62/-0.69  +0.00/+0.00  -5.2/-3.3    0.310/0.193   0.315/0.187     0.311/0.194   0.316/0.187
mux2_4 S pos  ss      met2 m1   middle  465     0.9379/0.9474  0.9404/0.9582  -0.27/-1.13  -0.26/-1.12  -0.01/-0.00  -11.8/-8.8   0.733/0.374   0.749/0.372     0.738/0.384   0.751/0.378
mux2_4 S pos  ss      met2 m1   edge    465     0.8233/0.8693  0.8244/0.8819  -0.13/-1.43  -0.13/-1.43  +0.00/+0.00  -7.1/-4.9    0.596/0.311   0.610/0.312     0.600/0.319   0.611/0.317
mux2_4 S pos  ss      met2 m1   middle  930     1.5570/1.3684  1.5617/1.3829  -0.30/-1.05  -0.32/-1.07  +0.02/+0.02  -14.4/-12.1  1.451/0.692   1.509/0.702     1.490/0.772   1.519/0.750
mux2_4 S pos  ss      met2 m1   edge    930     1.3340/1.2233  1.3360/1.2354  -0.15/-0.98  -0.16/-1.00  +0.01/+0.01  -8.8/-7.0    1.176/0.567   1.223/0.576     1.207/0.631   1.232/0.614
mux2_4 S pos  ss      met3 sub  middle  240     0.4601/0.6158  0.4640/0.6271  -0.82/-1.79  -0.82/-1.79  -0.00/-0.00  -12.7/-8.6   0.210/0.139   0.212/0.142     0.210/0.139   0.212/0.142
mux2_4 S pos  ss      met3 sub  edge    240     0.4117/0.5806  0.4159/0.5910  -1.01/-1.77  -1.01/-1.77  +0.00/+0.00  -7.8/-4.9    0.163/0.117   0.165/0.121     0.163/0.117   0.165/0.121
mux2_4 S pos  ss      met3 sub  middle  480     0.6302/0.7363  0.6325/0.7455  -0.37/-1.23  -0.39/-1.24  +0.02/+0.01  -19.6/-14.7  0.388/0.214   0.393/0.219     0.388/0.214   0.393/0.219
mux2_4 S pos  ss      met3 sub  edge    480     0.5415/0.6798  0.5452/0.6857  -0.68/-0.86  -0.68/-0.86  +0.00/+0.00  -12.3/-8.4   0.294/0.182   0.296/0.178     0.294/0.182   0.296/0.178
mux2_4 S pos  ss      met3 sub  middle  960     0.9425/0.9419  0.9453/0.9523  -0.30/-1.09  -0.30/-1.09  +0.00/+0.00  -26.9/-22.5  0.754/0.379   0.762/0.377     0.755/0.381   0.762/0.378
mux2_4 S pos  ss      met3 sub  edge    960     0.7817/0.8348  0.7833/0.8473  -0.20/-1.48  -0.21/-1.48  +0.01/+0.00  -17.3/-13.0  0.560/0.291   0.566/0.293     0.560/0.293   0.567/0.293
mux2_4 S pos  ss      met3 sub  middle  1920    1.5405/1.3317  1.5416/1.3381  -0.07/-0.48  -0.08/-0.49  +0.01/+0.01  -33.3/-31.3  1.488/0.710   1.512/0.712     1.494/0.721   1.514/0.718
mux2_4 S pos  ss      met3 sub  edge    1920    1.2330/1.1376  1.2339/1.1430  -0.07/-0.47  -0.08/-0.47  +0.01/+0.01  -21.9/-18.6  1.100/0.541   1.117/0.534     1.104/0.549   1.118/0.539
mux2_4 S neg  ss      met2 m1   middle  116.25  0.6307/0.5176  0.6433/0.5223  -1.96/-0.90  -1.96/-0.90  +0.00/+0.00  -3.5/-5.2    0.137/0.205   0.140/0.207     0.137/0.205   0.140/0.207
mux2_4 S neg  ss      met2 m1   edge    116.25  0.6057/0.4834  0.6179/0.4885  -1.97/-1.03  -1.97/-1.03  -0.00/-0.00  -1.9/-3.0    0.121/0.171   0.125/0.174     0.121/0.171   0.125/0.174
mux2_4 S neg  ss      met2 m1   middle  232.5   0.7528/0.6856  0.7626/0.6889  -1.29/-0.48  -1.29/-0.49  +0.00/+0.00  -5.7/-8.1    0.210/0.375   0.216/0.384     0.211/0.375   0.217/0.384
mux2_4 S neg  ss      met2 m1   edge    232.5   0.7141/0.6231  0.7200/0.6272  -0.82/-0.66  -0.83/-0.66  +0.00/+0.00  -3.2/-4.7    0.193/0.310   0.187/0.315     0.194/0.311   0.188/0.316
mux2_4 S neg  ss      met2 m1   middle  465     0.9652/1.0002  0.9773/1.0037  -1.24/-0.34  -1.24/-0.34  -0.00/-0.01  -8.6/-11.1   0.374/0.733   0.373/0.749     0.384/0.738   0.378/0.751
mux2_4 S neg  ss      met2 m1   edge    465     0.8871/0.8858  0.9010/0.8877  -1.54/-0.21  -1.54/-0.21  +0.00/+0.00  -4.8/-6.6    0.311/0.596   0.313/0.610     0.319/0.600   0.317/0.611
mux2_4 S neg  ss      met2 m1   middle  930     1.3860/1.6196  1.4025/1.6251  -1.18/-0.34  -1.19/-0.36  +0.02/+0.02  -12.0/-13.8  0.692/1.451   0.703/1.509     0.772/1.490   0.750/1.519
mux2_4 S neg  ss      met2 m1   edge    930     1.2410/1.3966  1.2549/1.3993  -1.11/-0.19  -1.12/-0.21  +0.01/+0.01  -6.9/-8.4    0.567/1.176   0.576/1.223     0.631/1.207   0.614/1.232
mux2_4 S neg  ss      met3 sub  middle  240     0.6337/0.5225  0.6460/0.5270  -1.91/-0.86  -1.91/-0.86  -0.00/-0.00  -8.3/-11.2   0.139/0.210   0.142/0.212     0.139/0.210   0.142/0.212
mux2_4 S neg  ss      met3 sub  edge    240     0.5984/0.4739  0.6099/0.4789  -1.90/-1.03  -1.90/-1.03  +0.00/+0.00  -4.8/-6.8    0.117/0.163   0.121/0.165     0.117/0.163   0.121/0.165
mux2_4 S neg  ss      met3 sub  middle  480     0.7542/0.6926  0.7645/0.6956  -1.34/-0.43  -1.36/-0.44  +0.01/+0.02  -14.4/-17.8  0.214/0.388   0.219/0.393     0.214/0.388   0.219/0.393
mux2_4 S neg  ss      met3 sub  edge    480     0.6977/0.6039  0.7046/0.6083  -0.99/-0.71  -0.99/-0.71  +0.00/+0.00  -8.2/-11.0   0.182/0.294   0.178/0.296     0.182/0.294   0.179/0.296
mux2_4 S neg  ss      met3 sub  middle  960     0.9597/1.0050  0.9714/1.0086  -1.21/-0.36  -1.21/-0.36  +0.00/+0.00  -22.1/-25.2  0.379/0.754   0.377/0.762     0.381/0.755   0.378/0.762
mux2_4 S neg  ss      met3 sub  edge    960     0.8526/0.8442  0.8664/0.8465  -1.59/-0.27  -1.59/-0.28  +0.00/+0.00  -12.7/-16.0  0.291/0.560   0.293/0.566     0.293/0.560   0.294/0.567
mux2_4 S neg  ss      met3 sub  middle  1920    1.3493/1.6029  1.3576/1.6048  -0.61/-0.12  -0.62/-0.13  +0.01/+0.01  -30.9/-32.0  0.710/1.488   0.712/1.512     0.721/1.494   0.718/1.514
mux2_4 S neg  ss      met3 sub  edge    1920    1.1553/1.2956  1.1622/1.2972  -0.59/-0.13  -0.60/-0.14  +0.01/+0.01  -18.3/-20.8  0.541/1.100   0.534/1.117     0.549/1.104   0.539/1.118
mux2_4 A0     ss      met2 m1   middle  116.25  0.4543/0.6112  0.4563/0.6076  -0.43/+0.60  -0.43/+0.60  +0.00/+0.00  -6.0/-3.7    0.206/0.157   0.208/0.140     0.206/0.157   0.208/0.140
mux2_4 A0     ss      met2 m1   edge    116.25  0.4193/0.5830  0.4224/0.5822  -0.71/+0.14  -0.71/+0.14  -0.00/-0.00  -3.5/-2.1    0.173/0.137   0.176/0.125     0.173/0.137   0.176/0.125
mux2_4 A0     ss      met2 m1   middle  232.5   0.6204/0.7262  0.6229/0.7269  -0.40/-0.10  -0.41/-0.10  +0.00/+0.00  -8.9/-6.0    0.375/0.225   0.384/0.216     0.376/0.226   0.385/0.217
mux2_4 A0     ss      met2 m1   edge    232.5   0.5581/0.6866  0.5612/0.6843  -0.57/+0.34  -0.57/+0.33  +0.00/+0.00  -5.2/-3.4    0.309/0.203   0.316/0.187     0.310/0.203   0.317/0.188
mux2_4 A0     ss      met2 m1   middle  465     0.9349/0.9420  0.9372/0.9415  -0.25/+0.06  -0.24/+0.07  -0.01/-0.00  -11.9/-8.9   0.733/0.392   0.749/0.373     0.738/0.401   0.750/0.378
mux2_4 A0     ss      met2 m1   edge    465     0.8204/0.8621  0.8213/0.8652  -0.11/-0.36  -0.11/-0.36  +0.00/+0.00  -7.1/-5.0    0.596/0.328   0.610/0.313     0.600/0.335   0.611/0.317
mux2_4 A0     ss      met2 m1   middle  930     1.5523/1.3539  1.5581/1.3662  -0.38/-0.90  -0.40/-0.92  +0.02/+0.02  -14.4/-12.3  1.452/0.697   1.508/0.703     1.490/0.776   1.519/0.750
mux2_4 A0     ss      met2 m1   edge    930     1.3297/1.2112  1.3324/1.2187  -0.20/-0.62  -0.22/-0.63  +0.01/+0.01  -8.8/-7.1    1.176/0.573   1.222/0.576     1.207/0.636   1.231/0.614
mux2_4 A0     ss      met3 sub  middle  240     0.4594/0.6148  0.4610/0.6103  -0.36/+0.75  -0.36/+0.75  -0.00/-0.00  -12.7/-8.8   0.212/0.159   0.213/0.142     0.212/0.159   0.213/0.142
mux2_4 A0     ss      met3 sub  edge    240     0.4097/0.5748  0.4127/0.5742  -0.73/+0.10  -0.74/+0.10  +0.00/+0.00  -7.9/-5.1    0.165/0.132   0.167/0.121     0.165/0.132   0.167/0.121
mux2_4 A0     ss      met3 sub  middle  480     0.6274/0.7276  0.6296/0.7287  -0.35/-0.15  -0.37/-0.16  +0.02/+0.01  -19.7/-15.1  0.388/0.229   0.393/0.219     0.388/0.229   0.393/0.219
mux2_4 A0     ss      met3 sub  edge    480     0.5392/0.6708  0.5423/0.6689  -0.58/+0.28  -0.58/+0.28  +0.00/+0.00  -12.4/-8.6   0.293/0.192   0.297/0.178     0.293/0.193   0.297/0.179
mux2_4 A0     ss      met3 sub  middle  960     0.9394/0.9330  0.9420/0.9356  -0.28/-0.27  -0.28/-0.28  +0.00/+0.00  -27.0/-23.0  0.752/0.384   0.761/0.377     0.753/0.385   0.761/0.378
mux2_4 A0     ss      met3 sub  edge    960     0.7787/0.8272  0.7801/0.8306  -0.18/-0.40  -0.18/-0.41  +0.01/+0.00  -17.3/-13.3  0.559/0.306   0.566/0.293     0.560/0.308   0.566/0.294
mux2_4 A0     ss      met3 sub  middle  1920    1.5358/1.3169  1.5379/1.3214  -0.14/-0.34  -0.14/-0.35  +0.01/+0.01  -33.4/-31.7  1.488/0.715   1.512/0.712     1.494/0.726   1.513/0.718
mux2_4 A0     ss      met3 sub  edge    1920    1.2286/1.1245  1.2304/1.1263  -0.14/-0.16  -0.15/-0.16  +0.01/+0.01  -21.9/-18.9  1.098/0.543   1.116/0.534     1.102/0.551   1.117/0.539
nor3_1 A      ss      met2 m1   middle  7.5     0.1791/0.4602  0.1827/0.4579  -1.96/+0.50  -1.96/+0.50  -0.00/-0.00  -0.4/-0.4    0.054/0.304   0.053/0.311     0.054/0.304   0.053/0.311
nor3_1 A      ss      met2 m1   edge    7.5     0.1741/0.4337  0.1771/0.4312  -1.68/+0.59  -1.68/+0.58  +0.00/+0.00  -0.2/-0.2    0.050/0.276   0.049/0.282     0.050/0.276   0.049/0.282
nor3_1 A      ss      met2 m1   middle  15      0.2052/0.5961  0.2116/0.5921  -3.02/+0.69  -3.02/+0.69  +0.00/+0.00  -1.3/-0.8    0.072/0.447   0.072/0.458     0.072/0.447   0.072/0.458
nor3_1 A      ss      met2 m1   edge    15      0.1953/0.5447  0.2006/0.5411  -2.64/+0.66  -2.64/+0.66  -0.00/-0.00  -0.7/-0.5    0.065/0.392   0.064/0.402     0.065/0.392   0.064/0.402
nor3_1 A      ss      met2 m1   middle  30      0.2577/0.8478  0.2672/0.8463  -3.55/+0.17  -3.54/+0.18  -0.01/-0.01  -3.1/-1.4    0.113/0.734   0.112/0.743     0.113/0.734   0.112/0.743
nor3_1 A      ss      met2 m1   edge    30      0.2374/0.7544  0.2461/0.7501  -3.54/+0.58  -3.54/+0.57  +0.00/+0.00  -1.8/-1.0    0.097/0.623   0.096/0.633     0.097/0.623   0.096/0.633
nor3_1 A      ss      met2 m1   middle  60      0.3625/1.3264  0.3717/1.3263  -2.48/+0.00  -2.48/-0.01  +0.01/+0.01  -5.6/-2.0    0.196/1.309   0.195/1.315     0.196/1.309   0.195/1.315
nor3_1 A      ss      met2 m1   edge    60      0.3224/1.1444  0.3324/1.1446  -3.02/-0.02  -3.02/-0.02  +0.00/+0.00  -3.5/-1.4    0.164/1.085   0.163/1.095     0.164/1.085   0.163/1.095
nor3_1 A      ss      met3 sub  middle  17.5    0.1845/0.4833  0.1876/0.4809  -1.66/+0.49  -1.66/+0.49  +0.00/+0.00  -1.0/-0.9    0.059/0.328   0.056/0.337     0.059/0.328   0.056/0.337
nor3_1 A      ss      met3 sub  edge    17.5    0.1763/0.4406  0.1786/0.4382  -1.25/+0.55  -1.25/+0.56  -0.00/-0.00  -0.6/-0.6    0.053/0.283   0.050/0.289     0.053/0.283   0.050/0.289
nor3_1 A      ss      met3 sub  middle  35      0.2139/0.6394  0.2211/0.6359  -3.26/+0.55  -3.26/+0.55  -0.00/-0.00  -3.1/-1.9    0.079/0.496   0.078/0.506     0.079/0.496   0.078/0.506
nor3_1 A      ss      met3 sub  edge    35      0.1979/0.5584  0.2034/0.5545  -2.75/+0.70  -2.75/+0.70  +0.00/+0.00  -1.9/-1.3    0.066/0.406   0.066/0.417     0.066/0.406   0.066/0.417
nor3_1 A      ss      met3 sub  middle  70      0.2754/0.9291  0.2852/0.9293  -3.44/-0.02  -3.43/-0.01  -0.01/-0.01  -7.3/-3.1    0.127/0.830   0.126/0.839     0.127/0.830   0.126/0.839
nor3_1 A      ss      met3 sub  edge    70      0.2426/0.7790  0.2516/0.7754  -3.55/+0.47  -3.55/+0.48  -0.01/-0.01  -4.8/-2.3    0.101/0.652   0.100/0.662     0.101/0.652   0.100/0.662
nor3_1 A      ss      met3 sub  middle  140     0.3970/1.4817  0.4051/1.4830  -1.98/-0.09  -1.99/-0.10  +0.01/+0.01  -13.0/-4.2   0.224/1.499   0.223/1.507     0.224/1.499   0.223/1.507
nor3_1 A      ss      met3 sub  edge    140     0.3326/1.1932  0.3425/1.1925  -2.89/+0.05  -2.89/+0.05  +0.00/+0.01  -9.0/-3.4    0.172/1.144   0.172/1.152     0.172/1.144   0.172/1.152
nor3_1 C      ss      met2 m1   middle  7.5     0.1677/0.3960  0.1706/0.3932  -1.69/+0.72  -1.69/+0.72  -0.00/-0.00  -0.5/-0.5    0.047/0.304   0.046/0.311     0.047/0.304   0.046/0.311
nor3_1 C      ss      met2 m1   edge    7.5     0.1626/0.3694  0.1649/0.3664  -1.42/+0.81  -1.42/+0.81  +0.00/+0.00  -0.3/-0.3    0.044/0.276   0.043/0.282     0.044/0.276   0.043/0.282
nor3_1 C      ss      met2 m1   middle  15      0.1930/0.5320  0.1993/0.5277  -3.18/+0.81  -3.18/+0.81  +0.00/+0.00  -1.5/-1.0    0.065/0.447   0.063/0.458     0.065/0.447   0.063/0.458
nor3_1 C      ss      met2 m1   edge    15      0.1833/0.4806  0.1883/0.4767  -2.69/+0.81  -2.69/+0.81  -0.00/-0.00  -0.8/-0.6    0.057/0.392   0.056/0.402     0.057/0.392   0.056/0.402
nor3_1 C      ss      met2 m1   middle  30      0.2440/0.7840  0.2545/0.7825  -4.13/+0.20  -4.12/+0.21  -0.01/-0.01  -3.4/-1.6    0.104/0.734   0.102/0.743     0.104/0.734   0.102/0.743
nor3_1 C      ss      met2 m1   edge    30      0.2242/0.6903  0.2336/0.6861  -4.04/+0.61  -4.04/+0.61  +0.00/+0.00  -2.0/-1.0    0.089/0.623   0.087/0.633     0.089/0.623   0.087/0.633
nor3_1 C      ss      met2 m1   middle  60      0.3476/1.2626  0.3585/1.2627  -3.06/-0.01  -3.07/-0.02  +0.01/+0.01  -6.0/-2.2    0.188/1.309   0.185/1.315     0.188/1.309   0.185/1.315
nor3_1 C      ss      met2 m1   edge    60      0.3079/1.0809  0.3194/1.0809  -3.60/-0.00  -3.60/-0.00  +0.00/+0.00  -3.7/-1.5    0.155/1.085   0.153/1.095     0.155/1.085   0.153/1.095
nor3_1 C      ss      met3 sub  middle  17.5    0.1726/0.4191  0.1754/0.4163  -1.60/+0.68  -1.60/+0.68  +0.00/+0.00  -1.2/-1.1    0.051/0.328   0.049/0.337     0.051/0.328   0.049/0.337
nor3_1 C      ss      met3 sub  edge    17.5    0.1645/0.3763  0.1664/0.3734  -1.09/+0.78  -1.09/+0.78  -0.00/-0.00  -0.7/-0.7    0.046/0.283   0.044/0.289     0.046/0.283   0.044/0.289
nor3_1 C      ss      met3 sub  middle  35      0.2014/0.5753  0.2088/0.5717  -3.50/+0.62  -3.50/+0.63  -0.00/-0.00  -3.6/-2.1    0.071/0.495   0.069/0.506     0.071/0.495   0.069/0.506
nor3_1 C      ss      met3 sub  edge    35      0.1858/0.4943  0.1912/0.4901  -2.83/+0.86  -2.83/+0.86  +0.00/+0.00  -2.2/-1.5    0.059/0.406   0.058/0.417     0.059/0.406   0.058/0.417
nor3_1 C      ss      met3 sub  middle  70      0.2613/0.8656  0.2724/0.8655  -4.07/+0.02  -4.06/+0.03  -0.01/-0.01  -8.0/-3.3    0.118/0.830   0.116/0.839     0.118/0.830   0.116/0.839
nor3_1 C      ss      met3 sub  edge    70      0.2293/0.7150  0.2390/0.7115  -4.09/+0.49  -4.08/+0.51  -0.01/-0.02  -5.3/-2.6    0.093/0.652   0.091/0.662     0.093/0.652   0.091/0.662
nor3_1 C      ss      met3 sub  middle  140     0.3820/1.4178  0.3918/1.4195  -2.50/-0.12  -2.51/-0.13  +0.01/+0.01  -13.9/-4.4   0.216/1.499   0.213/1.507     0.216/1.499   0.213/1.507
nor3_1 C      ss      met3 sub  edge    140     0.3180/1.1296  0.3294/1.1288  -3.46/+0.07  -3.47/+0.06  +0.01/+0.01  -9.7/-3.6    0.164/1.144   0.161/1.152     0.164/1.144   0.161/1.152
inv_1 A       ff      met2 m1   middle  63.75   0.1556/0.2336  0.1562/0.2343  -0.38/-0.27  -0.38/-0.28  +0.00/+0.01  -10.2/-8.5   0.071/0.207   0.071/0.210     0.071/0.207   0.071/0.210
inv_1 A       ff      met2 m1   edge    63.75   0.1373/0.1960  0.1375/0.1968  -0.13/-0.43  -0.13/-0.43  +0.00/+0.00  -6.4/-6.3    0.059/0.156   0.059/0.160     0.059/0.156   0.059/0.160
inv_1 A       ff      met2 m1   middle  127.5   0.2198/0.3600  0.2208/0.3623  -0.45/-0.63  -0.45/-0.63  +0.00/+0.00  -17.4/-11.8  0.124/0.388   0.121/0.393     0.124/0.388   0.121/0.393
inv_1 A       ff      met2 m1   edge    127.5   0.1843/0.2912  0.1855/0.2923  -0.68/-0.37  -0.68/-0.36  -0.01/-0.01  -11.3/-9.2   0.094/0.287   0.092/0.291     0.094/0.287   0.092/0.291
inv_1 A       ff      met2 m1   middle  255     0.3421/0.6007  0.3428/0.6051  -0.20/-0.72  -0.20/-0.72  -0.00/-0.00  -24.2/-14.7  0.238/0.753   0.234/0.759     0.238/0.753   0.234/0.759
inv_1 A       ff      met2 m1   edge    255     0.2752/0.4695  0.2766/0.4722  -0.49/-0.56  -0.49/-0.56  +0.00/+0.00  -16.2/-11.9  0.174/0.550   0.171/0.556     0.174/0.551   0.171/0.556
inv_1 A       ff      met2 m1   middle  510     0.5769/1.0644  0.5761/1.0751  +0.14/-0.99  +0.14/-0.99  +0.00/-0.00  -29.5/-17.0  0.471/1.481   0.463/1.495     0.473/1.482   0.465/1.496
inv_1 A       ff      met2 m1   edge    510     0.4495/0.8112  0.4501/0.8179  -0.13/-0.82  -0.15/-0.83  +0.01/+0.01  -20.1/-14.2  0.342/1.077   0.337/1.088     0.344/1.077   0.338/1.088
inv_1 A       ff      met3 sub  middle  106.25  0.1561/0.2350  0.1568/0.2357  -0.41/-0.29  -0.40/-0.28  -0.00/-0.00  -11.9/-9.6   0.071/0.209   0.071/0.212     0.071/0.209   0.071/0.212
inv_1 A       ff      met3 sub  edge    106.25  0.1369/0.1954  0.1370/0.1962  -0.13/-0.43  -0.12/-0.41  -0.01/-0.01  -7.6/-7.3    0.059/0.156   0.058/0.159     0.059/0.156   0.058/0.159
inv_1 A       ff      met3 sub  middle  212.5   0.2205/0.3623  0.2215/0.3646  -0.46/-0.63  -0.46/-0.63  -0.00/-0.00  -20.7/-13.3  0.125/0.393   0.122/0.397     0.125/0.393   0.122/0.397
inv_1 A       ff      met3 sub  edge    212.5   0.1832/0.2898  0.1845/0.2908  -0.68/-0.35  -0.69/-0.36  +0.00/+0.00  -13.4/-10.7  0.093/0.286   0.092/0.290     0.093/0.286   0.092/0.290
inv_1 A       ff      met3 sub  middle  425     0.3424/0.6038  0.3430/0.6082  -0.18/-0.72  -0.18/-0.72  -0.00/-0.00  -29.1/-16.5  0.240/0.761   0.236/0.766     0.240/0.761   0.236/0.766
inv_1 A       ff      met3 sub  edge    425     0.2723/0.4658  0.2737/0.4685  -0.49/-0.56  -0.49/-0.56  -0.00/-0.00  -19.5/-13.9  0.173/0.547   0.169/0.551     0.173/0.547   0.169/0.551
inv_1 A       ff      met3 sub  middle  850     0.5724/1.0653  0.5716/1.0762  +0.14/-1.01  +0.16/-0.99  -0.02/-0.02  -35.8/-18.9  0.473/1.496   0.465/1.505     0.473/1.497   0.465/1.505
inv_1 A       ff      met3 sub  edge    850     0.4406/0.8004  0.4412/0.8072  -0.14/-0.85  -0.12/-0.83  -0.01/-0.02  -24.5/-16.4  0.338/1.069   0.332/1.076     0.338/1.069   0.332/1.076
buf_8 A       ff      met2 m1   middle  312.5   0.1820/0.2044  0.1834/0.2074  -0.80/-1.42  -0.81/-1.42  +0.00/+0.00  -23.7/-12.6  0.120/0.048   0.124/0.047     0.122/0.052   0.125/0.049
buf_8 A       ff      met2 m1   edge    312.5   0.1557/0.1906  0.1572/0.1928  -0.98/-1.15  -0.99/-1.15  +0.00/+0.00  -14.2/-6.9   0.089/0.039   0.092/0.038     0.090/0.041   0.093/0.039
buf_8 A       ff      met2 m1   middle  625     0.2781/0.2689  0.2824/0.2720  -1.55/-1.13  -1.56/-1.13  +0.00/+0.01  -31.6/-20.5  0.233/0.078   0.248/0.075     0.245/0.111   0.252/0.097
buf_8 A       ff      met2 m1   edge    625     0.2282/0.2389  0.2316/0.2422  -1.48/-1.37  -1.50/-1.38  +0.02/+0.02  -19.7/-11.7  0.170/0.061   0.181/0.059     0.179/0.084   0.184/0.073
buf_8 A       ff      met2 m1   middle  1250    0.4746/0.4525  0.4998/0.4417  -5.06/+2.45  -5.06/+2.44  +0.01/+0.02  -38.4/-30.4  0.450/0.113   0.490/0.100     0.549/0.331   0.545/0.262
buf_8 A       ff      met2 m1   edge    1250    0.3749/0.3766  0.3930/0.3703  -4.62/+1.71  -4.63/+1.69  +0.02/+0.02  -24.7/-18.3  0.327/0.084   0.356/0.078     0.398/0.240   0.396/0.191
buf_8 A       ff      met2 m1   middle  2500    0.9566/1.0284  1.0485/0.9892  -8.77/+3.96  -8.77/+3.97  -0.00/-0.01  -43.4/-40.2  0.801/0.090   0.867/0.102     1.495/1.137   1.348/0.896
buf_8 A       ff      met2 m1   edge    2500    0.7335/0.8044  0.7967/0.7760  -7.93/+3.65  -7.93/+3.65  +0.00/-0.00  -28.7/-25.5  0.584/0.069   0.628/0.080     1.084/0.823   0.976/0.649
buf_8 A       ff      met3 sub  middle  748.75  0.2178/0.2195  0.2195/0.2227  -0.78/-1.42  -0.79/-1.42  +0.00/+0.00  -32.6/-19.0  0.170/0.061   0.174/0.061     0.171/0.062   0.174/0.061
buf_8 A       ff      met3 sub  edge    748.75  0.1815/0.2008  0.1828/0.2036  -0.69/-1.34  -0.70/-1.34  +0.00/+0.00  -20.2/-10.7  0.123/0.047   0.126/0.047     0.123/0.047   0.126/0.048
buf_8 A       ff      met3 sub  middle  1497.5  0.3416/0.2886  0.3441/0.2920  -0.73/-1.16  -0.73/-1.16  +0.00/+0.00  -41.8/-28.9  0.334/0.111   0.343/0.110     0.337/0.120   0.344/0.115
buf_8 A       ff      met3 sub  edge    1497.5  0.2731/0.2514  0.2747/0.2552  -0.61/-1.50  -0.62/-1.51  +0.01/+0.01  -26.8/-17.1  0.239/0.082   0.246/0.081     0.241/0.088   0.247/0.085
buf_8 A       ff      met3 sub  middle  2995    0.5869/0.4411  0.5970/0.4412  -1.69/-0.02  -1.69/-0.02  -0.00/-0.00  -49.3/-39.6  0.663/0.211   0.697/0.202     0.688/0.281   0.703/0.249
buf_8 A       ff      met3 sub  edge    2995    0.4523/0.3646  0.4590/0.3658  -1.45/-0.33  -1.46/-0.34  +0.01/+0.01  -32.7/-24.7  0.473/0.152   0.497/0.146     0.490/0.201   0.501/0.179
buf_8 A       ff      met3 sub  middle  5990    1.0915/0.8521  1.1546/0.8241  -5.46/+3.39  -5.46/+3.40  -0.01/-0.00  -54.6/-50.1  1.306/0.357   1.418/0.303     1.496/0.824   1.507/0.656
buf_8 A       ff      met3 sub  edge    5990    0.8190/0.6665  0.8620/0.6463  -4.98/+3.12  -5.00/+3.11  +0.02/+0.01  -37.0/-32.4  0.929/0.255   1.009/0.218     1.064/0.586   1.072/0.467
a21oi_2 B1    ff      met2 m1   middle  70      0.1250/0.2562  0.1260/0.2568  -0.84/-0.21  -0.84/-0.21  -0.00/-0.00  -9.4/-7.9    0.052/0.226   0.053/0.233     0.052/0.226   0.053/0.233
a21oi_2 B1    ff      met2 m1   edge    70      0.1133/0.2186  0.1144/0.2191  -0.92/-0.22  -0.92/-0.21  -0.00/-0.01  -5.8/-5.6    0.045/0.176   0.047/0.183     0.045/0.176   0.047/0.183
a21oi_2 B1    ff      met2 m1   middle  140     0.1622/0.3847  0.1643/0.3866  -1.28/-0.49  -1.28/-0.50  +0.00/+0.00  -16.6/-11.8  0.077/0.407   0.076/0.414     0.077/0.407   0.077/0.414
a21oi_2 B1    ff      met2 m1   edge    140     0.1417/0.3145  0.1437/0.3156  -1.40/-0.35  -1.41/-0.35  +0.00/+0.00  -9.9/-8.9    0.062/0.306   0.063/0.314     0.062/0.306   0.063/0.314
a21oi_2 B1    ff      met2 m1   middle  280     0.2343/0.6299  0.2371/0.6340  -1.19/-0.66  -1.19/-0.66  +0.00/+0.00  -25.5/-15.4  0.136/0.771   0.134/0.779     0.137/0.771   0.134/0.779
a21oi_2 B1    ff      met2 m1   edge    280     0.1951/0.4963  0.1980/0.4986  -1.47/-0.45  -1.47/-0.46  +0.01/+0.00  -15.6/-12.0  0.102/0.569   0.101/0.577     0.102/0.569   0.102/0.577
a21oi_2 B1    ff      met2 m1   middle  560     0.3780/1.1059  0.3795/1.1141  -0.41/-0.74  -0.43/-0.76  +0.02/+0.02  -33.1/-18.2  0.264/1.492   0.262/1.512     0.271/1.493   0.265/1.512
a21oi_2 B1    ff      met2 m1   edge    560     0.3023/0.8468  0.3043/0.8516  -0.68/-0.56  -0.67/-0.54  -0.01/-0.02  -21.0/-14.7  0.193/1.089   0.190/1.106     0.198/1.090   0.194/1.106
a21oi_2 B1    ff      met3 sub  middle  115     0.1245/0.2557  0.1256/0.2563  -0.84/-0.21  -0.84/-0.21  -0.00/-0.00  -10.9/-8.9   0.052/0.225   0.052/0.233     0.052/0.225   0.052/0.233
a21oi_2 B1    ff      met3 sub  edge    115     0.1125/0.2165  0.1135/0.2170  -0.88/-0.23  -0.89/-0.24  +0.01/+0.01  -6.8/-6.4    0.045/0.173   0.046/0.180     0.045/0.173   0.046/0.180
a21oi_2 B1    ff      met3 sub  middle  230     0.1609/0.3833  0.1630/0.3852  -1.27/-0.51  -1.27/-0.51  +0.00/+0.00  -19.6/-13.2  0.077/0.406   0.076/0.413     0.077/0.406   0.076/0.413
a21oi_2 B1    ff      met3 sub  edge    230     0.1398/0.3103  0.1418/0.3113  -1.41/-0.33  -1.41/-0.33  -0.00/-0.00  -11.7/-10.2  0.061/0.301   0.062/0.308     0.061/0.301   0.062/0.308
a21oi_2 B1    ff      met3 sub  middle  460     0.2305/0.6256  0.2332/0.6300  -1.18/-0.70  -1.18/-0.69  -0.00/-0.00  -30.8/-17.2  0.134/0.768   0.132/0.775     0.134/0.768   0.132/0.775
a21oi_2 B1    ff      met3 sub  edge    460     0.1903/0.4872  0.1932/0.4895  -1.53/-0.47  -1.53/-0.47  -0.00/-0.00  -18.8/-13.9  0.099/0.558   0.099/0.565     0.099/0.558   0.099/0.565
a21oi_2 B1    ff      met3 sub  middle  920     0.3645/1.0900  0.3662/1.1009  -0.45/-0.99  -0.45/-1.00  +0.01/+0.01  -40.6/-20.3  0.260/1.492   0.257/1.499     0.260/1.492   0.257/1.499
a21oi_2 B1    ff      met3 sub  edge    920     0.2885/0.8237  0.2909/0.8302  -0.83/-0.79  -0.82/-0.78  -0.01/-0.02  -25.8/-17.0  0.186/1.072   0.184/1.079     0.187/1.072   0.185/1.079
a21oi_2 A1    ff      met2 m1   middle  70      0.1537/0.2553  0.1552/0.2558  -1.00/-0.21  -1.00/-0.21  -0.00/-0.00  -9.4/-8.6    0.068/0.216   0.069/0.221     0.068/0.216   0.069/0.221
a21oi_2 A1    ff      met2 m1   edge    70      0.1381/0.2170  0.1390/0.2176  -0.66/-0.30  -0.65/-0.29  -0.00/-0.00  -5.7/-6.2    0.056/0.165   0.058/0.170     0.057/0.165   0.058/0.170
a21oi_2 A1    ff      met2 m1   middle  140     0.2092/0.3846  0.2112/0.3867  -0.98/-0.55  -0.98/-0.55  +0.00/+0.00  -16.9/-12.4  0.113/0.397   0.113/0.402     0.113/0.397   0.113/0.402
a21oi_2 A1    ff      met2 m1   edge    140     0.1787/0.3140  0.1808/0.3151  -1.16/-0.35  -1.16/-0.35  +0.00/+0.00  -10.5/-9.4   0.087/0.296   0.088/0.301     0.087/0.296   0.088/0.301
a21oi_2 A1    ff      met2 m1   middle  280     0.3170/0.6307  0.3174/0.6350  -0.13/-0.67  -0.13/-0.67  +0.00/+0.00  -24.7/-15.7  0.211/0.761   0.211/0.766     0.212/0.761   0.211/0.766
a21oi_2 A1    ff      met2 m1   edge    280     0.2582/0.4967  0.2601/0.4991  -0.72/-0.49  -0.73/-0.49  +0.00/+0.01  -15.8/-12.4  0.156/0.559   0.156/0.564     0.156/0.559   0.156/0.564
a21oi_2 A1    ff      met2 m1   middle  560     0.5236/1.1060  0.5221/1.1155  +0.28/-0.85  +0.26/-0.87  +0.02/+0.02  -31.2/-18.4  0.412/1.489   0.414/1.499     0.417/1.491   0.416/1.499
a21oi_2 A1    ff      met2 m1   edge    560     0.4130/0.8471  0.4125/0.8527  +0.12/-0.66  +0.14/-0.64  -0.01/-0.02  -20.5/-14.9  0.301/1.085   0.303/1.094     0.304/1.086   0.304/1.094
a21oi_2 A1    ff      met3 sub  middle  116.25  0.1538/0.2562  0.1554/0.2568  -1.01/-0.23  -1.00/-0.22  -0.00/-0.01  -10.9/-9.8   0.068/0.217   0.069/0.222     0.068/0.217   0.069/0.222
a21oi_2 A1    ff      met3 sub  edge    116.25  0.1375/0.2159  0.1384/0.2166  -0.64/-0.30  -0.64/-0.31  +0.01/+0.01  -6.7/-7.2    0.056/0.164   0.058/0.169     0.056/0.164   0.058/0.169
a21oi_2 A1    ff      met3 sub  middle  232.5   0.2091/0.3859  0.2111/0.3881  -0.96/-0.56  -0.97/-0.57  +0.00/+0.01  -20.1/-14.0  0.113/0.400   0.113/0.404     0.113/0.400   0.113/0.404
a21oi_2 A1    ff      met3 sub  edge    232.5   0.1772/0.3118  0.1793/0.3129  -1.16/-0.35  -1.16/-0.35  +0.00/+0.00  -12.5/-10.9  0.087/0.294   0.087/0.298     0.087/0.294   0.087/0.298
a21oi_2 A1    ff      met3 sub  middle  465     0.3153/0.6317  0.3157/0.6363  -0.11/-0.72  -0.11/-0.72  +0.00/+0.00  -30.0/-17.7  0.212/0.766   0.211/0.770     0.212/0.766   0.211/0.770
a21oi_2 A1    ff      met3 sub  edge    465     0.2543/0.4913  0.2561/0.4940  -0.72/-0.53  -0.72/-0.53  +0.00/+0.00  -19.2/-14.4  0.154/0.554   0.154/0.558     0.154/0.554   0.154/0.558
a21oi_2 A1    ff      met3 sub  middle  930     0.5145/1.1020  0.5131/1.1127  +0.27/-0.95  +0.26/-0.97  +0.01/+0.01  -38.3/-20.5  0.412/1.498   0.410/1.502     0.413/1.498   0.410/1.502
a21oi_2 A1    ff      met3 sub  edge    930     0.4014/0.8326  0.4007/0.8389  +0.16/-0.76  +0.16/-0.76  +0.00/+0.00  -25.1/-17.3  0.296/1.073   0.295/1.077     0.296/1.073   0.295/1.077
mux2_4 S pos  ff      met2 m1   middle  230     0.2613/0.3596  0.2626/0.3606  -0.50/-0.28  -0.50/-0.28  +0.00/+0.00  -18.8/-9.5   0.176/0.085   0.180/0.088     0.176/0.086   0.180/0.089
mux2_4 S pos  ff      met2 m1   edge    230     0.2261/0.3370  0.2273/0.3385  -0.54/-0.44  -0.54/-0.43  -0.00/-0.00  -11.5/-5.4   0.131/0.076   0.134/0.075     0.131/0.076   0.134/0.075
mux2_4 S pos  ff      met2 m1   middle  460     0.3854/0.4339  0.3878/0.4364  -0.62/-0.57  -0.64/-0.59  +0.02/+0.01  -26.0/-15.2  0.342/0.139   0.351/0.136     0.344/0.145   0.351/0.140
mux2_4 S pos  ff      met2 m1   edge    460     0.3194/0.3960  0.3210/0.3983  -0.51/-0.57  -0.51/-0.57  +0.00/+0.00  -16.4/-8.7   0.250/0.109   0.257/0.110     0.252/0.113   0.257/0.112
mux2_4 S pos  ff      met2 m1   middle  920     0.6326/0.5870  0.6402/0.5869  -1.18/+0.02  -1.19/+0.01  +0.01/+0.01  -32.5/-22.8  0.676/0.232   0.706/0.227     0.696/0.288   0.711/0.263
mux2_4 S pos  ff      met2 m1   edge    920     0.5028/0.5146  0.5080/0.5138  -1.01/+0.16  -1.01/+0.16  -0.00/+0.00  -21.1/-13.3  0.492/0.190   0.513/0.176     0.506/0.227   0.517/0.200
mux2_4 S pos  ff      met2 m1   middle  1840    1.1362/0.9787  1.1908/0.9531  -4.59/+2.69  -4.60/+2.68  +0.01/+0.01  -37.2/-31.6  1.333/0.396   1.439/0.347     1.493/0.790   1.507/0.639
mux2_4 S pos  ff      met2 m1   edge    1840    0.8744/0.8031  0.9125/0.7873  -4.17/+2.01  -4.19/+1.99  +0.02/+0.01  -24.9/-19.3  0.965/0.293   1.042/0.264     1.081/0.573   1.092/0.468
mux2_4 S pos  ff      met3 sub  middle  421.25  0.2730/0.3637  0.2741/0.3658  -0.41/-0.59  -0.41/-0.59  +0.00/+0.00  -23.4/-12.2  0.194/0.090   0.197/0.093     0.194/0.090   0.197/0.093
mux2_4 S pos  ff      met3 sub  edge    421.25  0.2329/0.3413  0.2342/0.3416  -0.56/-0.09  -0.57/-0.09  +0.00/+0.00  -14.4/-6.9   0.142/0.079   0.144/0.078     0.142/0.079   0.144/0.078
mux2_4 S pos  ff      met3 sub  middle  842.5   0.4030/0.4376  0.4053/0.4401  -0.58/-0.58  -0.58/-0.59  +0.00/+0.00  -32.3/-19.4  0.377/0.146   0.382/0.145     0.377/0.147   0.382/0.145
mux2_4 S pos  ff      met3 sub  edge    842.5   0.3295/0.3961  0.3309/0.3994  -0.42/-0.81  -0.44/-0.82  +0.02/+0.01  -20.5/-11.2  0.271/0.113   0.275/0.115     0.271/0.114   0.275/0.115
mux2_4 S pos  ff      met3 sub  middle  1685    0.6539/0.5748  0.6580/0.5750  -0.62/-0.04  -0.61/-0.04  -0.01/-0.01  -40.2/-28.3  0.744/0.255   0.756/0.253     0.746/0.261   0.757/0.256
mux2_4 S pos  ff      met3 sub  edge    1685    0.5128/0.5007  0.5151/0.5013  -0.45/-0.13  -0.47/-0.13  +0.02/+0.01  -26.2/-16.8  0.531/0.188   0.540/0.190     0.533/0.193   0.541/0.192
mux2_4 S pos  ff      met3 sub  middle  3370    1.1519/0.8428  1.1645/0.8456  -1.09/-0.34  -1.07/-0.32  -0.02/-0.01  -46.1/-38.5  1.482/0.490   1.524/0.478     1.499/0.542   1.528/0.508
mux2_4 S pos  ff      met3 sub  edge    3370    0.8733/0.6981  0.8815/0.7006  -0.93/-0.35  -0.95/-0.36  +0.02/+0.01  -30.9/-23.7  1.055/0.354   1.085/0.347     1.067/0.391   1.088/0.368
mux2_4 S neg  ff      met2 m1   middle  230     0.3506/0.3032  0.3521/0.3048  -0.44/-0.53  -0.44/-0.53  +0.00/+0.00  -9.7/-16.2   0.085/0.176   0.088/0.180     0.086/0.176   0.089/0.180
mux2_4 S neg  ff      met2 m1   edge    230     0.3279/0.2678  0.3300/0.2695  -0.61/-0.61  -0.61/-0.61  -0.00/-0.00  -5.6/-9.7    0.076/0.131   0.075/0.134     0.076/0.131   0.075/0.134
mux2_4 S neg  ff      met2 m1   middle  460     0.4249/0.4273  0.4279/0.4300  -0.70/-0.64  -0.72/-0.66  +0.01/+0.02  -15.6/-23.5  0.139/0.342   0.136/0.351     0.145/0.344   0.140/0.351
mux2_4 S neg  ff      met2 m1   edge    460     0.3870/0.3614  0.3898/0.3632  -0.72/-0.51  -0.72/-0.51  +0.00/+0.00  -8.9/-14.5   0.109/0.250   0.110/0.257     0.113/0.252   0.112/0.257
mux2_4 S neg  ff      met2 m1   middle  920     0.5780/0.6749  0.5785/0.6825  -0.08/-1.12  -0.09/-1.13  +0.01/+0.01  -23.1/-30.5  0.232/0.676   0.227/0.706     0.288/0.696   0.263/0.711
mux2_4 S neg  ff      met2 m1   edge    920     0.5056/0.5449  0.5054/0.5502  +0.05/-0.97  +0.05/-0.97  +0.00/-0.00  -13.6/-19.5  0.190/0.492   0.176/0.513     0.227/0.506   0.200/0.517
mux2_4 S neg  ff      met2 m1   middle  1840    0.9698/1.1788  0.9451/1.2332  +2.61/-4.41  +2.61/-4.42  +0.01/+0.01  -31.9/-35.9  0.396/1.333   0.347/1.439     0.790/1.493   0.639/1.507
mux2_4 S neg  ff      met2 m1   edge    1840    0.7940/0.9168  0.7791/0.9549  +1.92/-3.99  +1.91/-4.01  +0.01/+0.02  -19.5/-23.8  0.293/0.965   0.264/1.042     0.573/1.081   0.468/1.092
mux2_4 S neg  ff      met3 sub  middle  421.25  0.3546/0.3148  0.3573/0.3164  -0.76/-0.48  -0.76/-0.48  +0.00/+0.00  -12.5/-20.3  0.090/0.194   0.093/0.197     0.090/0.194   0.093/0.197
mux2_4 S neg  ff      met3 sub  edge    421.25  0.3322/0.2747  0.3331/0.2764  -0.26/-0.63  -0.26/-0.63  +0.00/+0.00  -7.1/-12.2   0.079/0.142   0.078/0.144     0.079/0.142   0.078/0.144
mux2_4 S neg  ff      met3 sub  middle  842.5   0.4286/0.4450  0.4317/0.4476  -0.71/-0.58  -0.71/-0.58  +0.00/+0.00  -19.8/-29.3  0.146/0.377   0.145/0.382     0.147/0.377   0.145/0.382
mux2_4 S neg  ff      met3 sub  edge    842.5   0.3871/0.3714  0.3909/0.3731  -0.96/-0.46  -0.96/-0.47  +0.01/+0.01  -11.4/-18.2  0.113/0.271   0.115/0.275     0.114/0.271   0.115/0.275
mux2_4 S neg  ff      met3 sub  middle  1685    0.5660/0.6962  0.5666/0.7004  -0.11/-0.60  -0.11/-0.59  -0.01/-0.01  -28.8/-37.7  0.255/0.744   0.253/0.756     0.261/0.746   0.256/0.757
mux2_4 S neg  ff      met3 sub  edge    1685    0.4917/0.5550  0.4929/0.5575  -0.23/-0.44  -0.24/-0.46  +0.01/+0.02  -17.1/-24.2  0.188/0.531   0.190/0.540     0.193/0.533   0.192/0.541
mux2_4 S neg  ff      met3 sub  middle  3370    0.8344/1.1948  0.8375/1.2070  -0.37/-1.01  -0.36/-0.99  -0.01/-0.02  -38.8/-44.5  0.490/1.482   0.478/1.524     0.542/1.499   0.508/1.528
mux2_4 S neg  ff      met3 sub  edge    3370    0.6895/0.9158  0.6923/0.9240  -0.40/-0.88  -0.41/-0.90  +0.01/+0.02  -24.0/-29.5  0.354/1.055   0.347/1.085     0.391/1.067   0.368/1.088
mux2_4 A0     ff      met2 m1   middle  230     0.2618/0.3529  0.2633/0.3512  -0.57/+0.49  -0.57/+0.49  +0.00/+0.00  -18.6/-9.7   0.176/0.091   0.180/0.088     0.176/0.092   0.180/0.089
mux2_4 A0     ff      met2 m1   edge    230     0.2268/0.3315  0.2280/0.3291  -0.51/+0.72  -0.51/+0.72  -0.00/-0.00  -11.4/-5.6   0.131/0.080   0.135/0.075     0.131/0.080   0.135/0.075
mux2_4 A0     ff      met2 m1   middle  460     0.3857/0.4271  0.3884/0.4270  -0.69/+0.03  -0.71/+0.02  +0.02/+0.01  -26.0/-15.6  0.342/0.146   0.351/0.136     0.344/0.152   0.351/0.140
mux2_4 A0     ff      met2 m1   edge    460     0.3198/0.3894  0.3217/0.3889  -0.58/+0.14  -0.58/+0.14  +0.00/+0.00  -16.3/-9.0   0.250/0.116   0.257/0.110     0.252/0.120   0.257/0.112
mux2_4 A0     ff      met2 m1   middle  920     0.6329/0.5793  0.6407/0.5774  -1.23/+0.32  -1.24/+0.31  +0.01/+0.01  -32.4/-23.1  0.675/0.240   0.706/0.227     0.696/0.294   0.711/0.263
mux2_4 A0     ff      met2 m1   edge    920     0.5031/0.5080  0.5086/0.5044  -1.07/+0.71  -1.07/+0.71  -0.00/+0.00  -21.1/-13.6  0.491/0.201   0.513/0.176     0.506/0.236   0.517/0.200
mux2_4 A0     ff      met2 m1   middle  1840    1.1367/0.9677  1.1914/0.9436  -4.59/+2.55  -4.60/+2.55  +0.01/+0.01  -37.2/-31.9  1.330/0.395   1.438/0.347     1.491/0.787   1.507/0.639
mux2_4 A0     ff      met2 m1   edge    1840    0.8747/0.7952  0.9130/0.7779  -4.20/+2.23  -4.22/+2.22  +0.02/+0.01  -24.9/-19.5  0.965/0.304   1.042/0.264     1.081/0.578   1.092/0.468
mux2_4 A0     ff      met3 sub  middle  421.25  0.2734/0.3570  0.2748/0.3564  -0.49/+0.15  -0.49/+0.15  +0.00/+0.00  -23.3/-12.6  0.194/0.096   0.197/0.093     0.194/0.096   0.197/0.093
mux2_4 A0     ff      met3 sub  edge    421.25  0.2335/0.3349  0.2349/0.3322  -0.58/+0.81  -0.58/+0.81  +0.00/+0.00  -14.3/-7.1   0.142/0.083   0.144/0.078     0.142/0.083   0.144/0.078
mux2_4 A0     ff      met3 sub  middle  842.5   0.4033/0.4308  0.4059/0.4307  -0.65/+0.02  -0.65/+0.02  +0.00/+0.00  -32.2/-19.8  0.377/0.154   0.381/0.145     0.377/0.155   0.381/0.145
mux2_4 A0     ff      met3 sub  edge    842.5   0.3299/0.3894  0.3315/0.3900  -0.49/-0.15  -0.51/-0.16  +0.02/+0.01  -20.4/-11.4  0.271/0.120   0.275/0.115     0.271/0.120   0.275/0.115
mux2_4 A0     ff      met3 sub  middle  1685    0.6541/0.5675  0.6585/0.5656  -0.66/+0.34  -0.65/+0.35  -0.01/-0.01  -40.1/-28.8  0.744/0.261   0.756/0.253     0.746/0.267   0.756/0.256
mux2_4 A0     ff      met3 sub  edge    1685    0.5131/0.4936  0.5157/0.4919  -0.52/+0.35  -0.54/+0.34  +0.02/+0.01  -26.2/-17.1  0.531/0.195   0.540/0.190     0.532/0.199   0.541/0.192
mux2_4 A0     ff      met3 sub  middle  3370    1.1520/0.8340  1.1651/0.8362  -1.12/-0.26  -1.10/-0.25  -0.02/-0.01  -46.0/-38.9  1.481/0.488   1.523/0.478     1.498/0.540   1.528/0.508
mux2_4 A0     ff      met3 sub  edge    3370    0.8736/0.6909  0.8821/0.6912  -0.96/-0.04  -0.97/-0.05  +0.02/+0.01  -30.8/-24.1  1.055/0.361   1.085/0.347     1.067/0.397   1.088/0.368
nor3_1 A      ff      met2 m1   middle  22.5    0.1206/0.2979  0.1193/0.2986  +1.06/-0.22  +1.06/-0.22  -0.00/-0.00  -2.9/-2.0    0.046/0.263   0.047/0.268     0.046/0.263   0.047/0.268
nor3_1 A      ff      met2 m1   edge    22.5    0.1130/0.2631  0.1115/0.2633  +1.37/-0.06  +1.37/-0.06  +0.00/+0.00  -1.8/-1.4    0.042/0.216   0.043/0.222     0.042/0.216   0.043/0.222
nor3_1 A      ff      met2 m1   middle  45      0.1447/0.4185  0.1445/0.4208  +0.18/-0.56  +0.17/-0.58  +0.01/+0.02  -6.5/-3.5    0.061/0.427   0.062/0.437     0.061/0.427   0.062/0.437
nor3_1 A      ff      met2 m1   edge    45      0.1318/0.3520  0.1309/0.3537  +0.71/-0.49  +0.71/-0.49  +0.00/-0.00  -4.0/-2.6    0.053/0.332   0.054/0.343     0.053/0.332   0.054/0.343
nor3_1 A      ff      met2 m1   middle  90      0.1903/0.6492  0.1915/0.6542  -0.59/-0.76  -0.59/-0.75  -0.00/-0.01  -12.8/-5.0   0.096/0.768   0.096/0.776     0.096/0.768   0.096/0.776
nor3_1 A      ff      met2 m1   edge    90      0.1652/0.5226  0.1658/0.5258  -0.33/-0.62  -0.32/-0.61  -0.01/-0.01  -8.0/-4.1    0.076/0.578   0.077/0.588     0.076/0.578   0.077/0.588
nor3_1 A      ff      met2 m1   middle  180     0.2792/1.0910  0.2802/1.1027  -0.36/-1.06  -0.36/-1.06  +0.00/+0.00  -19.9/-6.4   0.175/1.450   0.173/1.454     0.175/1.450   0.173/1.454
nor3_1 A      ff      met2 m1   edge    180     0.2309/0.8482  0.2320/0.8557  -0.45/-0.87  -0.45/-0.87  +0.00/-0.00  -13.0/-5.5   0.131/1.070   0.130/1.078     0.131/1.070   0.130/1.078
nor3_1 A      ff      met3 sub  middle  37.5    0.1209/0.2995  0.1196/0.3002  +1.06/-0.24  +1.06/-0.24  +0.00/+0.00  -3.3/-2.3    0.046/0.265   0.048/0.271     0.046/0.265   0.048/0.271
nor3_1 A      ff      met3 sub  edge    37.5    0.1129/0.2627  0.1114/0.2629  +1.38/-0.07  +1.38/-0.07  +0.00/+0.00  -2.0/-1.6    0.042/0.215   0.043/0.221     0.042/0.215   0.043/0.221
nor3_1 A      ff      met3 sub  middle  75      0.1452/0.4213  0.1449/0.4237  +0.16/-0.58  +0.16/-0.58  -0.00/-0.01  -7.6/-3.9    0.061/0.437   0.062/0.442     0.061/0.437   0.062/0.442
nor3_1 A      ff      met3 sub  edge    75      0.1315/0.3509  0.1306/0.3528  +0.71/-0.52  +0.71/-0.52  +0.00/-0.00  -4.7/-3.1    0.052/0.337   0.054/0.342     0.052/0.337   0.054/0.342
nor3_1 A      ff      met3 sub  middle  150     0.1910/0.6544  0.1921/0.6595  -0.60/-0.77  -0.60/-0.77  -0.00/-0.00  -15.0/-5.7   0.097/0.780   0.097/0.784     0.097/0.780   0.097/0.784
nor3_1 A      ff      met3 sub  edge    150     0.1645/0.5206  0.1651/0.5240  -0.34/-0.65  -0.34/-0.65  +0.00/+0.00  -9.5/-4.8    0.076/0.580   0.076/0.585     0.076/0.580   0.076/0.585
nor3_1 A      ff      met3 sub  middle  300     0.2799/1.1004  0.2809/1.1123  -0.36/-1.07  -0.36/-1.07  -0.00/-0.00  -23.7/-7.2   0.177/1.466   0.175/1.470     0.177/1.466   0.175/1.470
nor3_1 A      ff      met3 sub  edge    300     0.2292/0.8440  0.2302/0.8515  -0.45/-0.88  -0.45/-0.89  +0.01/+0.01  -15.6/-6.4   0.130/1.065   0.129/1.072     0.130/1.065   0.129/1.072
nor3_1 C      ff      met2 m1   middle  22.5    0.1138/0.2654  0.1129/0.2660  +0.81/-0.24  +0.81/-0.24  +0.00/-0.00  -3.4/-2.2    0.043/0.263   0.044/0.268     0.043/0.263   0.044/0.268
nor3_1 C      ff      met2 m1   edge    22.5    0.1056/0.2306  0.1046/0.2307  +1.01/-0.05  +1.01/-0.05  +0.00/+0.00  -2.2/-1.6    0.039/0.215   0.040/0.221     0.039/0.215   0.040/0.221
nor3_1 C      ff      met2 m1   middle  45      0.1385/0.3859  0.1387/0.3883  -0.13/-0.62  -0.14/-0.64  +0.01/+0.02  -7.1/-3.7    0.058/0.427   0.058/0.437     0.058/0.427   0.058/0.437
nor3_1 C      ff      met2 m1   edge    45      0.1254/0.3194  0.1249/0.3211  +0.37/-0.54  +0.37/-0.54  +0.00/-0.00  -4.5/-2.9    0.050/0.332   0.050/0.343     0.050/0.332   0.050/0.343
nor3_1 C      ff      met2 m1   middle  90      0.1840/0.6163  0.1855/0.6217  -0.81/-0.88  -0.80/-0.87  -0.01/-0.01  -13.5/-5.3   0.092/0.768   0.092/0.776     0.093/0.768   0.092/0.776
nor3_1 C      ff      met2 m1   edge    90      0.1592/0.4899  0.1600/0.4933  -0.49/-0.69  -0.48/-0.68  -0.01/-0.01  -8.5/-4.4    0.073/0.578   0.072/0.588     0.073/0.578   0.073/0.588
nor3_1 C      ff      met2 m1   middle  180     0.2725/1.0577  0.2741/1.0703  -0.56/-1.18  -0.56/-1.18  +0.00/+0.00  -20.7/-6.6   0.171/1.449   0.168/1.454     0.171/1.449   0.168/1.454
nor3_1 C      ff      met2 m1   edge    180     0.2245/0.8149  0.2259/0.8232  -0.61/-1.01  -0.61/-1.01  +0.00/-0.00  -13.6/-5.8   0.127/1.070   0.125/1.078     0.127/1.070   0.125/1.078
nor3_1 C      ff      met3 sub  middle  37.5    0.1141/0.2669  0.1132/0.2676  +0.80/-0.26  +0.80/-0.26  +0.00/+0.00  -3.9/-2.5    0.044/0.265   0.044/0.270     0.044/0.265   0.044/0.270
nor3_1 C      ff      met3 sub  edge    37.5    0.1055/0.2302  0.1044/0.2303  +1.01/-0.06  +1.01/-0.06  +0.00/+0.00  -2.5/-1.8    0.039/0.215   0.039/0.221     0.039/0.215   0.039/0.221
nor3_1 C      ff      met3 sub  middle  75      0.1390/0.3887  0.1392/0.3912  -0.16/-0.65  -0.16/-0.65  -0.00/-0.01  -8.2/-4.2    0.058/0.437   0.059/0.442     0.058/0.437   0.059/0.442
nor3_1 C      ff      met3 sub  edge    75      0.1251/0.3184  0.1247/0.3202  +0.37/-0.58  +0.37/-0.58  +0.00/-0.00  -5.3/-3.4    0.050/0.337   0.050/0.342     0.050/0.337   0.050/0.342
nor3_1 C      ff      met3 sub  middle  150     0.1847/0.6214  0.1862/0.6271  -0.82/-0.91  -0.82/-0.90  -0.00/-0.00  -15.8/-6.0   0.093/0.779   0.092/0.784     0.093/0.779   0.092/0.784
nor3_1 C      ff      met3 sub  edge    150     0.1585/0.4879  0.1593/0.4914  -0.50/-0.72  -0.50/-0.73  +0.00/+0.00  -10.1/-5.1   0.073/0.580   0.072/0.585     0.073/0.580   0.072/0.585
nor3_1 C      ff      met3 sub  middle  300     0.2732/1.0670  0.2747/1.0800  -0.56/-1.20  -0.56/-1.20  -0.00/-0.00  -24.7/-7.4   0.173/1.465   0.170/1.470     0.173/1.465   0.170/1.470
nor3_1 C      ff      met3 sub  edge    300     0.2228/0.8107  0.2242/0.8191  -0.59/-1.02  -0.60/-1.03  +0.01/+0.01  -16.3/-6.7   0.126/1.065   0.124/1.072     0.126/1.065   0.124/1.072
============  ======  ========  ======  ======  =============  =============  ===========  ===========  ===========  ===========  ============  ==============  ============  ==============


18. Crosstalk bound
===================

18.1 Method
-----------

Use case 3 holds a victim line quiet by its own driver and switches every non-empty subset of
the other lines in one direction: rising with the victim held low, falling with it held high. A
line that does not switch is held at the victim's level by its own driver. Every line ends in an
inv_1 receiver with 5 fF on its output, and the glitch is the largest excursion of the victim's
receiver input from its held rail (``enfringe/prove/crosstalk.py``, deck template
``enfringe/prove/crosstalk.sp``). Each case runs on two networks with the same drivers: the
reduced ladder that the SPEF carries (the written model's values, ``section_count(L)`` sections,
couplings to the neighbour distance) and the reference netlist of the same bus from section 16,
with every coupling kept, at its K_ref from ``build/replay/references.csv``. The figure of a
case is |reduced - reference| / max(20 mV, 0.05 x reference), and a row's figure is the worst
over its cases; the bound is 1.

.. list-table::
   :header-rows: 1

   * - row
     - bus
     - victims
     - distance of the reduced ladder
     - corners
     - linear cases a corner
     - cases replayed with cells a corner
   * - ``xtalk_glitch``
     - 5 lines of met2 over met1, min width and spacing, 1 mm
     - every line
     - 4
     - tt, ss, ff
     - 150
     - 10
   * - ``xtalk_glitch``
     - 7 lines of met3 over substrate, min width and spacing, 1 mm
     - line 3
     - 6
     - tt, ss, ff
     - 126
     - 2
   * - ``xtalk_solver_glitch``
     - 7 lines of li1 over substrate, min width and spacing, 1 mm
     - line 3
     - 6
     - tt
     - 126
     - 2
   * - ``xtalk_paper_glitch``
     - the crosstalk paper's 7 lines, 1300 um
     - line 4
     - 2
     - none
     - 126
     - none

Every case runs with linear drivers (DR90). The rule reads the project's Liberty of the corner:
for each output edge, the transition table at the stage input slew of section 17 (0.1 ns,
linear between its two rows around it), its slope over the load between the two table loads
around the line's load (its total capacitance of the reference netlist plus inv_1's input pin)
divided by ln 4, since an RC step takes ln 4 x RC from 20% to 80%, is the resistance; the
table's value at zero load on the same line, divided by the thresholds' span of 0.6, is the full
time of the source ramp. An aggressor takes buf_8's rising or falling driver, a line at rest
buf_8's driver towards the victim's rail, the victim inv_1's driver towards its held rail, and
each far end inv_1's pin capacitance. buf_8 is left out of the ss Liberty (its pending row), so
at ss its drivers come from ``build/lib_all/ss``, the same writer's library of every
characterised cell. ``build/crosstalk/drivers.csv`` holds every line's drivers; their
ranges are given below.

.. table crosstalk_drivers, printed by python -m enfringe.doctables

.. list-table::
   :header-rows: 1

   * - bus
     - corner
     - aggressor rising: ohm, ramp ps
     - aggressor falling
     - holder, victim low
     - holder, victim high
   * - met2 over met1, N = 5
     - tt
     - 946 to 946, 12.5
     - 367 to 378, 20.1
     - 3048 to 3048, 3.9
     - 7566 to 7566, 10.3
   * - met3 over sub, N = 7
     - tt
     - 946 to 946, 12.4
     - 367 to 367, 20.1
     - 3048 to 3048, 3.9
     - 7566 to 7566, 10.3
   * - met2 over met1, N = 5
     - ss
     - 1287 to 1287, 18.9
     - 584 to 584, 19.1
     - 4698 to 4698, 6.3
     - 10300 to 10300, 14.6
   * - met3 over sub, N = 7
     - ss
     - 1288 to 1288, 18.8
     - 570 to 570, 26.6
     - 4698 to 4698, 6.3
     - 10300 to 10300, 14.6
   * - met2 over met1, N = 5
     - ff
     - 872 to 873, 10.2
     - 256 to 265, 18.6
     - 2154 to 2154, 2.7
     - 6982 to 6982, 9.0
   * - met3 over sub, N = 7
     - ff
     - 872 to 873, 10.1
     - 245 to 251, 22.7
     - 2154 to 2154, 2.7
     - 6982 to 6983, 9.0
   * - li1 over sub, N = 7
     - tt
     - 943 to 943, 13.3
     - 354 to 354, 24.3
     - 3048 to 3048, 3.9
     - 7566 to 7566, 10.3
   * - paper
     - none
     - 1000 to 1000, 10.0
     - 1000 to 1000, 10.0
     - 1000 to 1000, 10.0
     - 1000 to 1000, 10.0

The cells then replay, on both networks, the all-aggressor case of every victim in both
directions and the case of each direction with the largest reference glitch of the linear runs,
where it is another: buf_8 aggressors from the stage input ramp, an inv_1 holding the victim, inv_1
receivers with 5 fF, the indented subcircuits and corner header of section 17. Each line's
near end joins its buf_8 and its inv_1 through two resistors, one of 1 mohm and one of 1 Tohm,
which each case sets by ``alter`` with the sources, so one ngspice process runs every case of a
bus, network, corner and driver kind (DR90). The paper's row keeps its Section III drivers
(5 V through R_p = 1 kohm, 0.01 ns ramps) and no cells.

A window runs 50 ps, the slowest ramp, then 3 time constants of the slowest line (its largest
driver resistance plus its own, times its total capacitance and the receiver pin). A linear
window takes 500 steps and a cell window 250. A run whose victim ends more than half its peak
(or 1 mV) from its held rail fails, so no peak can lie past a window's end. On the tt met2
reference, 2,000 linear steps moved no glitch by more than 0.67 mV of the 150 cases; on the tt
li1 and ss met2 references a cell step of the smaller of a tenth of the input ramp and a 250th
of the window moved none by more than 0.91 mV of 12 cases. Each is under 5% of the 20 mV floor,
and both networks run with the same window and step.

The figures below come from the full ``make run`` of ``cb16d53`` on 6 cores (1,147 s, of which the
crosstalk stage took 50 s), in its ``build/crosstalk/`` tables ``results.csv``, ``references.csv``,
``picks.csv``, ``sweep.csv`` and ``drivers.csv``. The same stage run on a copy of the full build of
``67cc641`` (section 14.1) wrote the same tables byte for byte, but for the Liberty paths that
``drivers.csv`` names, and that full run's reference, replay and stage tables equal ``cb16d53``'s.

18.2 Rows
---------

Every row is met with room. The worst case of each row and corner is given below.

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - cases
     - figure
     - worst case
     - reduced / reference (mV)
   * - ``xtalk_glitch``
     - tt
     - 288
     - 0.0055
     - met2, victim 0 rising, lines 1, 3, 4, linear
     - 488.40 / 488.26
   * - ``xtalk_glitch``
     - ss
     - 288
     - 0.0117
     - met2, victim 0 rising, every other line, cells
     - 417.30 / 417.06
   * - ``xtalk_glitch``
     - ff
     - 288
     - 0.0389
     - met2, victim 2 falling, every other line, cells
     - 1754.56 / 1751.15
   * - ``xtalk_solver_glitch``
     - tt
     - 128
     - 0.0420
     - li1, victim 3 rising, lines 2 and 4, linear
     - 690.44 / 691.89
   * - ``xtalk_paper_glitch``
     - none
     - 126
     - 0.0010
     - victim 4 (position 3) falling, positions 0, 2 and 4, linear
     - 361.56 / 361.54

Magic couples facing edges only, so on its buses the two networks differ by the layer RC fit and
the section count, and the figures stay under 0.04 of the bound. The largest glitches are large:
with min spacing at 1 mm the victim's total capacitance is mostly coupling, and an inv_1 holding it
against four buf_8 aggressors lets it move by 1,751 mV of 1,950 mV at ff (met2, victim 2 falling),
1,399 mV of 1,800 mV at tt and 978 mV of 1,600 mV at ss. The inv_1 receivers of such victims
switch; the row judges the models, not the bus.

.. table crosstalk, printed by python -m enfringe.doctables
Largest peak glitch of each victim on both networks at the gating distance, and the worst case against the bound:

.. list-table::
   :header-rows: 1

   * - row
     - bus
     - corner
     - victim
     - largest glitch, linear: reference / reduced (mV)
     - its case
     - largest glitch, cells: reference / reduced (mV)
     - its case
     - worst ratio to the bound (case)
   * - magic
     - met2 over met1, N = 5
     - tt
     - 0
     - 794.5 / 794.6
     - fall, lines 1,2,3
     - 798.7 / 798.8
     - fall, every other
     - 0.0055 (linear, rise, lines 1,3,4)
   * - magic
     - met2 over met1, N = 5
     - tt
     - 1
     - 1299.2 / 1299.3
     - fall, every other
     - 1340.0 / 1340.1
     - fall, every other
     - 0.0054 (linear, rise, lines 2,4)
   * - magic
     - met2 over met1, N = 5
     - tt
     - 2
     - 1359.2 / 1359.3
     - fall, every other
     - 1399.1 / 1399.2
     - fall, every other
     - 0.0047 (linear, rise, lines 1,3)
   * - magic
     - met2 over met1, N = 5
     - tt
     - 3
     - 1299.2 / 1299.3
     - fall, every other
     - 1340.0 / 1340.1
     - fall, every other
     - 0.0054 (linear, rise, lines 0,2)
   * - magic
     - met2 over met1, N = 5
     - tt
     - 4
     - 794.5 / 794.6
     - fall, lines 1,2,3
     - 798.7 / 798.8
     - fall, every other
     - 0.0055 (linear, rise, lines 0,1,3)
   * - magic
     - met3 over sub, N = 7
     - tt
     - 3
     - 1727.1 / 1727.2
     - fall, every other
     - 1743.6 / 1743.6
     - fall, every other
     - 0.0018 (linear, fall, lines 0,6)
   * - magic
     - met2 over met1, N = 5
     - ss
     - 0
     - 560.1 / 560.2
     - fall, lines 1,2
     - 559.0 / 559.0
     - fall, every other
     - 0.0117 (cells, rise, lines 1,2,3,4)
   * - magic
     - met2 over met1, N = 5
     - ss
     - 1
     - 928.7 / 928.8
     - fall, lines 0,2,3
     - 955.9 / 956.0
     - fall, every other
     - 0.0038 (linear, rise, lines 0,2,3,4)
   * - magic
     - met2 over met1, N = 5
     - ss
     - 2
     - 948.2 / 948.3
     - fall, every other
     - 977.5 / 977.5
     - fall, every other
     - 0.0102 (cells, rise, lines 0,1,3,4)
   * - magic
     - met2 over met1, N = 5
     - ss
     - 3
     - 928.7 / 928.8
     - fall, lines 1,2,4
     - 955.9 / 956.0
     - fall, every other
     - 0.0038 (linear, rise, lines 0,1,2,4)
   * - magic
     - met2 over met1, N = 5
     - ss
     - 4
     - 560.1 / 560.2
     - fall, lines 2,3
     - 559.0 / 559.0
     - fall, every other
     - 0.0117 (cells, rise, lines 0,1,2,3)
   * - magic
     - met3 over sub, N = 7
     - ss
     - 3
     - 1490.1 / 1490.1
     - fall, every other
     - 1516.1 / 1516.1
     - fall, every other
     - 0.0011 (linear, rise, lines 0,1,5,6)
   * - magic
     - met2 over met1, N = 5
     - ff
     - 0
     - 1089.2 / 1089.4
     - fall, lines 1,2,3
     - 1097.4 / 1099.1
     - fall, every other
     - 0.0317 (cells, fall, lines 1,2,3,4)
   * - magic
     - met2 over met1, N = 5
     - ff
     - 1
     - 1630.1 / 1630.3
     - fall, every other
     - 1671.8 / 1672.6
     - fall, every other
     - 0.0093 (cells, fall, lines 0,2,3,4)
   * - magic
     - met2 over met1, N = 5
     - ff
     - 2
     - 1714.1 / 1714.3
     - fall, every other
     - 1751.1 / 1754.6
     - fall, every other
     - 0.0389 (cells, fall, lines 0,1,3,4)
   * - magic
     - met2 over met1, N = 5
     - ff
     - 3
     - 1630.1 / 1630.3
     - fall, every other
     - 1671.8 / 1672.6
     - fall, every other
     - 0.0093 (cells, fall, lines 0,1,2,4)
   * - magic
     - met2 over met1, N = 5
     - ff
     - 4
     - 1089.2 / 1089.4
     - fall, lines 1,2,3
     - 1097.4 / 1099.1
     - fall, every other
     - 0.0317 (cells, fall, lines 0,1,2,3)
   * - magic
     - met3 over sub, N = 7
     - ff
     - 3
     - 1883.1 / 1883.1
     - fall, every other
     - 1900.8 / 1900.8
     - fall, every other
     - 0.0023 (linear, rise, lines 0,1,5,6)
   * - solver
     - li1 over sub, N = 7
     - tt
     - 3
     - 1189.3 / 1187.5
     - fall, every other
     - 1149.6 / 1148.1
     - fall, every other
     - 0.0420 (linear, rise, lines 2,4)
   * - paper
     - paper
     - none
     - 3
     - 441.2 / 441.2
     - rise, every other
     - none
     - none
     - 0.0010 (linear, fall, lines 0,2,4)


18.3 Worst victim and combination
---------------------------------

``pick`` in ``crosstalk.py`` finds the largest glitch of a set of cases and says whether every
other line switching together gives it; ``build/crosstalk/picks.csv`` holds its answer for each
bus, corner and driver kind, over all cases and for each victim and direction. On every bus and
corner the worst victim is the middle line (line 2 of the met2 bus, line 3 of the others) with
every other line falling: falling aggressors are stronger (buf_8's falling driver has 40% of
the rising one's resistance) and the victim held high is held by inv_1's weaker pull-up. The
paper's worst is line 4 held low with the six others rising (441.2 mV).

The crosstalk paper assumes that all aggressors together give the worst glitch. With linear
drivers that holds for 30 of the 40 victim and direction pairs of the reference runs:
every pair of the met3, li1 and paper buses, 8 of 10 of the met2 bus at tt and at ff, and 4 of 10
at ss. Where it fails, on the met2 bus's edge lines and at ss its lines 1 and 3, a line at rest
and held by buf_8 gives a larger glitch than the same line falling with the others, by 0.2% to
0.7% (victim 0 falling at ss: 560.1 mV with lines 1 and 2 against 556.4 mV with all four). Magic
couples facing edges only, so a line past the first neighbour acts on the victim only through the
lines between, and a line at rest through buf_8's stronger falling or rising driver damps those
lines less than one that switches. The largest glitch of each direction over all victims was an
all-aggressor case on every bus and corner, so the cells replay those cases alone. The share is
printed by the stretch row
``xtalk_all_together`` (0.83 at tt and ff, 0.5 at ss on the Magic buses).

18.4 Linear drivers against cells
---------------------------------

Each case replayed with cells is also a linear case, so the two drivers meet on the same
reference network below. The linear drivers read from 6.5% low to 6.3% high; the cells give the
larger glitch in 30 of the 38 cases. A linear holder keeps one resistance while the inv_1 holding
the victim starts in its linear region and weakens as the glitch grows, and the buf_8 aggressor's
edge is not a ramp through a resistor. The stretch rows ``xtalk_linear_gap`` (-4.9%, -6.3% and
+6.5% at tt, ss and ff, the largest of each corner) and ``xtalk_solver_linear_gap`` (-3.5%)
print it. Both kinds of case are judged by the rows.

.. table crosstalk_gap, printed by python -m enfringe.doctables
Reference glitch of each case replayed with cells, linear drivers against cells (gap = (cells - linear) / cells):

=====================  ======  ======  =========  ===========  =========  ========  =====
bus                    corner  victim  direction  aggressors   linear mV  cells mV  gap %
=====================  ======  ======  =========  ===========  =========  ========  =====
met2 over met1, N = 5  tt      0       rise       1,2,3,4      636.0      606.2     -4.9
met2 over met1, N = 5  tt      0       fall       1,2,3,4      789.1      798.7     +1.2
met2 over met1, N = 5  tt      1       rise       0,2,3,4      1042.9     1073.5    +2.9
met2 over met1, N = 5  tt      1       fall       0,2,3,4      1299.2     1340.0    +3.0
met2 over met1, N = 5  tt      2       rise       0,1,3,4      1111.3     1161.1    +4.3
met2 over met1, N = 5  tt      2       fall       0,1,3,4      1359.2     1399.1    +2.9
met2 over met1, N = 5  tt      3       rise       0,1,2,4      1042.9     1073.5    +2.9
met2 over met1, N = 5  tt      3       fall       0,1,2,4      1299.2     1340.0    +3.0
met2 over met1, N = 5  tt      4       rise       0,1,2,3      636.0      606.2     -4.9
met2 over met1, N = 5  tt      4       fall       0,1,2,3      789.1      798.7     +1.2
met3 over sub, N = 7   tt      3       rise       0,1,2,4,5,6  1519.9     1593.4    +4.6
met3 over sub, N = 7   tt      3       fall       0,1,2,4,5,6  1727.1     1743.6    +0.9
met2 over met1, N = 5  ss      0       rise       1,2,3,4      443.2      417.1     -6.3
met2 over met1, N = 5  ss      0       fall       1,2,3,4      556.4      559.0     +0.5
met2 over met1, N = 5  ss      1       rise       0,2,3,4      745.9      750.9     +0.7
met2 over met1, N = 5  ss      1       fall       0,2,3,4      926.3      955.9     +3.1
met2 over met1, N = 5  ss      2       rise       0,1,3,4      774.7      788.5     +1.8
met2 over met1, N = 5  ss      2       fall       0,1,3,4      948.2      977.5     +3.0
met2 over met1, N = 5  ss      3       rise       0,1,2,4      745.9      750.9     +0.7
met2 over met1, N = 5  ss      3       fall       0,1,2,4      926.3      955.9     +3.1
met2 over met1, N = 5  ss      4       rise       0,1,2,3      443.2      417.1     -6.3
met2 over met1, N = 5  ss      4       fall       0,1,2,3      556.4      559.0     +0.5
met3 over sub, N = 7   ss      3       rise       0,1,2,4,5,6  1322.0     1392.0    +5.0
met3 over sub, N = 7   ss      3       fall       0,1,2,4,5,6  1490.1     1516.1    +1.7
met2 over met1, N = 5  ff      0       rise       1,2,3,4      849.5      823.7     -3.1
met2 over met1, N = 5  ff      0       fall       1,2,3,4      1084.9     1097.4    +1.1
met2 over met1, N = 5  ff      1       rise       0,2,3,4      1278.1     1343.3    +4.8
met2 over met1, N = 5  ff      1       fall       0,2,3,4      1630.1     1671.8    +2.5
met2 over met1, N = 5  ff      2       rise       0,1,3,4      1368.7     1463.9    +6.5
met2 over met1, N = 5  ff      2       fall       0,1,3,4      1714.1     1751.1    +2.1
met2 over met1, N = 5  ff      3       rise       0,1,2,4      1278.1     1343.3    +4.8
met2 over met1, N = 5  ff      3       fall       0,1,2,4      1630.1     1671.8    +2.5
met2 over met1, N = 5  ff      4       rise       0,1,2,3      849.5      823.7     -3.1
met2 over met1, N = 5  ff      4       fall       0,1,2,3      1084.9     1097.4    +1.1
met3 over sub, N = 7   ff      3       rise       0,1,2,4,5,6  1584.9     1669.7    +5.1
met3 over sub, N = 7   ff      3       fall       0,1,2,4,5,6  1883.1     1900.8    +0.9
li1 over sub, N = 7    tt      3       rise       0,1,2,4,5,6  1141.0     1121.6    -1.7
li1 over sub, N = 7    tt      3       fall       0,1,2,4,5,6  1189.3     1149.6    -3.5
=====================  ======  ======  =========  ===========  =========  ========  =====


18.5 Neighbour distance
-----------------------

The Magic and solver rows gate at N - 1 and the paper's at 2 (DR93). On the li1 bus, whose
family settles past 7 lines in both the solver and the neighbourhood model (section 7), the
reduced ladder was also run at every distance from 1 to N - 1 on every case, linear and
cells; ``build/crosstalk/sweep.csv`` holds the worst of each distance. From distance 3 on every
case meets the bound (stretch row ``xtalk_solver_distance``): the neighbourhood question asked
of the glitch is answered at three neighbours a side for the middle line of 7. At distances 1
and 2 the worst case is the victim held high with lines 0, 1 and 6 falling, whose couplings past
the first neighbour carry most of the glitch.

.. table crosstalk_sweep, printed by python -m enfringe.doctables
The li1 bus's reduced ladder at each neighbour distance, every case:

.. list-table::
   :header-rows: 1

   * - neighbour distance
     - worst ratio to the bound
     - worst case
     - reduced / reference (mV)
   * - 1
     - 5.3275
     - linear, victim 3 fall, lines 0,1,6
     - 263.8 / 370.4
   * - 2
     - 1.8545
     - linear, victim 3 fall, lines 0,1,6
     - 333.3 / 370.4
   * - 3
     - 0.2930
     - linear, victim 3 fall, lines 0,1,6
     - 364.5 / 370.4
   * - 4
     - 0.0555
     - linear, victim 3 fall, lines 0,1,6
     - 369.3 / 370.4
   * - 5
     - 0.0420
     - linear, victim 3 rise, lines 2,4
     - 690.4 / 691.9
   * - 6
     - 0.0420
     - linear, victim 3 rise, lines 2,4
     - 690.4 / 691.9


18.6 The crosstalk paper's figures
----------------------------------

The paper's Section III gives 700 mV on line 5 and 110 mV on line 6 with line 4 switching, and
1.9 V on line 4 with lines 2, 3, 5 and 6 switching, from a circuit with inductance. The reduced RC
ladder at distance 2 gives, beside them:

.. list-table::
   :header-rows: 1

   * - glitch
     - the paper (mV)
     - reduced ladder (mV)
     - from
   * - line 5, line 4 switching
     - 700
     - 179.2
     - ``paper_glitch_line5``, section 16
   * - line 6, line 4 switching
     - 110
     - 38.7
     - ``paper_glitch_line6``, section 16
   * - line 4 held low, lines 2, 3, 5 and 6 rising
     - 1,900
     - 434.5
     - ``xtalk_paper_glitch_line4``, this section
   * - line 4 held low, every other line rising
     - none
     - 441.2
     - the largest of the row's reference cases

The RC network reaches about a quarter of each of the paper's figures; with the paper's 1 kohm
sources and 0.01 ns edges the lines' own 78 ohm and 190 fF set the glitch, and the paper's
inductance, which this network leaves out, adds the ringing that its figures include.
``xtalk_paper_glitch`` judges the reduced ladder against the same RC network's reference only.

18.7 Planted faults
-------------------

Two more fault entries stand against ``xtalk_paper_glitch``, each a patch already planted against
``paper_ladder_replay`` (section 16.3): ``pf_as_ff_glitch`` reads the paper's pF/m as fF/m, and
``second_neighbour_glitch`` keeps only first neighbours whatever distance is stated. Their figures
below come from signoff's ``faults`` check of ``signoff run signoff/enfringe.toml --only
spec,faults`` on the build of this section. Each must move the row by three times its bound.

.. list-table::
   :header-rows: 1

   * - fault
     - row
     - figure with the fault
     - times the bound
   * - pF/m read as fF/m
     - ``xtalk_paper_glitch``
     - 18.97
     - 19.0
   * - second neighbour dropped
     - ``xtalk_paper_glitch``
     - 3.063
     - 3.06

Read as fF/m, every coupling of the reduced network shrinks a thousandfold and its glitches
nearly vanish, so the figure is the reference glitch over its bound, 441 mV over 22 mV at most.
With the second neighbours dropped the largest miss is a victim whose glitch comes through lines
two away: 3.06 times the bound, as the design review's RC replay found with lines 1, 2, 6 and 7
switching. The margin is 2% above the three times that the specification asks.

18.8 Hand checks
----------------

``tests/test_crosstalk.py`` holds each figure of this section that signoff does not simulate again
against a second calculation:

- the glitch, through the project's own deck and parser: three lumped lines, the middle one held
  through 1 Mohm with c_ground equal to each coupling, both outer lines stepped in 1 ps through
  1 ohm. By charge sharing the glitch is Vdd 2 Cc / (2 Cc + Cg) = 1.2 V at 1.8 V; the run gives
  1.2002 V rising and 1.2001 V falling. A coupling counted once gives 0.9 V and a swapped rail
  0.6 V;
- the linear driver: inv_1 of the committed tt Liberty, its cell in ngspice and its linear driver
  each into 50 fF give 213.6 and 211.2 ps falling and 530.5 and 524.7 ps rising (20% to 80%),
  within 1.1%; a resistance off by 2 would move the linear one by about 100%;
- the driver rule's reading of a transition table, off the grid in the slew and the load, in the
  last interval and past the table, on a synthetic table whose corners all differ, against its
  closed form;
- the case count (2^(N-1) - 1 per victim and direction), the pick, the linear gap and the sweep's
  worst in both orders, and cases just past 20 mV and just past 5% of an 800 mV glitch, which fail
  the row.

18.9 The held gap beside the rows
---------------------------------

The stage timing of section 17 grounds every coupling at full value, as OpenSTA does without
crosstalk analysis, and reports as a stretch figure how much earlier the receiver switches when
the quiet lines are held by their inverters through their own lines: 0.2% to 54.6% (section 17.3,
rows ``stage_held_gap_*``). Those figures and the glitches here are two sides of the same
couplings: a quiet neighbour held through a weak driver moves, which speeds the victim's own
edge and sets the glitch of this section.

18.10 Run time
--------------

The crosstalk stage of ``make run`` runs 1,080 linear cases on each network and the li1 bus's
reduced ladder at five more distances (21 ngspice processes), then 86 replays with cells
(19 processes). In CI's run of ``cb16d53`` on 2 cores it took 122 s, and on cores 2 and 3 alone
116 s: 88 s of linear runs and 27 s of cell replays. Before the windows and steps of section 18.1
were set it took 205 s on 6 cores, with 2,000 linear steps and a cell step of at most a tenth of
the input ramp. In the same CI run the three crosstalk benches ran inside sign-off's spec check
(478 s with every other bench), and the two new fault reruns raised the fault check from 139 s to
208 s, 69 s against the 75 s that DR90 estimated (section 14.1).
