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
``855996c`` (673 s on 6 cores). Its per-line, solver, accuracy, model, settling and replay tables
equal those of the full run of ``2d3e830`` byte for byte; its cell, stage and crosstalk tables
come from the characterisation of section 15.1.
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
     - every centre of ``cells_between``. 24 arc-corners stand above half its bound, the worst
       inv_1 A at tt (0.9984)
   * - stages
     - 436 of the 832 stage edges: the longest length and 1/8 of it, and the listed stages
     - each driver's worst stage at each corner and the 12 stage edges above 5% (buf_8 at tt and
       ff at the longest length, a21oi_2 from B1 at ss at 1/4 and 1/2)

In the CI run of commit ``4bdfe12`` every arc took its committed grid, the cell flow found every
cell file equal to the full run's byte for byte, its three Liberty files equal the full run's,
and ``samples-check`` found every listed case run with the full run's figure. Every gate's figure
in its sign-off equals that of the sign-off on the full run's build. What differs is listed
below.

- the settling counts of the two-plane families at ss and ff are the tt counts in CI;
- the families outside the solver list are absent from CI's neighbourhood model, settling counts
  and plots, and from the fit bench's count of written solver families;
- of the stretch rows, ``stage_slew_inv_1`` at ff (2.13% in CI, 2.34% in the full run) and
  ``stage_slew_nor3_1`` at tt (3.42% and 3.45%) take their worst from stages that CI does not time,
  and each stage bench prints the count of its own points.

The budget below holds the measured steps of ``9c66e12``, those of ``cb16d53``, in which the
crosstalk bound of section 18 landed, those of ``4bdfe12``, in which the cells are
characterised in the kit's ngspice mode with the step of section 15.1 and signoff runs the bench
``last_interval``, and the parts still to come, whose times are the design review's estimates
(DR90).

.. list-table::
   :header-rows: 1

   * - step
     - ``9c66e12``, 2 cores
     - ``cb16d53``, 2 cores
     - ``4bdfe12``, 2 cores
   * - install and tests
     - 169 s
     - 154 s
     - 68 s
   * - use case 1
     - 848 s
     - 814 s
     - 388 s
   * - ladders
     - 106 s
     - 110 s
     - 47 s
   * - cells
     - 441 s
     - 418 s
     - 404 s
   * - stages
     - 154 s
     - 135 s
     - 82 s
   * - crosstalk: linear cases and the cell replays
     - about 200 s (estimate)
     - 122 s
     - 85 s
   * - samples check, sign-off, the run with every cell and the open items
     - 649 s
     - 706 s (sign-off 689 s: spec 478 s, seven fault reruns 208 s)
     - 717 s (sign-off 706 s: spec 606 s, seven fault reruns 98 s)
   * - total, measured
     - 2,367 s
     - 2,459 s
     - 1,791 s
   * - ebufn_2: characterisation, stages, sign-off arcs
     - about 320 s
     - about 320 s
     - about 320 s
   * - wire-load: two designs from fixtures, OpenSTA twice each
     - about 40 s
     - about 40 s
     - about 40 s
   * - two fault reruns on the paper's glitch row
     - about 75 s
     - in sign-off above
     - in sign-off above
   * - total with the parts to come
     - about 3,000 s
     - about 2,820 s
     - about 2,150 s

With ``9c66e12`` that left about 600 s of the specification's 3,600 s, and about 360 s on a run
10% slower; with ``cb16d53`` it leaves about 780 s, and about 500 s on a run 10% slower. The run
of ``cb16d53`` had cores 0 and 1 to itself; a full ``make run`` on cores 2 to 7 ran beside its
first 1,200 s, and a second ``.ci/run`` on cores 4 and 5 beside its last 1,070 s. A
third run, of commit ``d15a554`` with only the documents changed, took 2,416 s: use case 1 909 s,
cells 525 s, stages 168 s and sign-off 509 s (spec 387 s, fault reruns 119 s). The first two CI
runs of this section differed by 329 s. The stage sample, Magic's batches and the smaller
build account for about 280 s of it, and the machine for the rest: the cells, unchanged between
the runs, took 521 s and 441 s, and the spec check 440 s and 489 s.

The run of ``4bdfe12`` had cores 0 and 1 to itself, with short test and doctables runs on other
cores. It leaves about 1,800 s of the 3,600 s, or about 1,450 s with the parts to come. Its use
case 1, whose work is the same as in the run of ``cb16d53``, took 388 s against 814 s there, so the
machine accounts for much of the difference between the two columns; the cells, whose work per
point grew with the step of section 15.1 (1,410 s against 841 s of job time in the full runs of
``855996c`` and ``2d3e830``), took 404 s. In its sign-off the bench ``last_interval`` took 231 s to
262 s a corner, the three corners beside each other and beside signoff's other benches.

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
commit ``855996c``. Each is the characterisation's own deck in the kit's mode, at the points of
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

The figures below come from the full ``make run`` of commit ``855996c`` on 6 cores and
``signoff run signoff/enfringe.toml`` on its build: ``build/cells/CORNER/grid.csv`` for the grids
and job times, signoff's ``build/signoff/enfringe/report.json`` for its ``arcs`` items and the
benches' figures, and the reference tables of the same build's second sign-off with every cell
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
     - A 11 x 11 (cap)
     - 1.00
     - 4
     - 13 of 13
     - 11.1
   * - tt
     - buf_8
     - A 13 x 15 (cap) (+2, +4)
     - 0.72
     - 85
     - 13 of 13
     - 15.0
   * - tt
     - a21oi_2
     - A1 11 x 10 (cap), A2 11 x 10 (cap), B1 12 x 12 (cap) (+1, +1)
     - 0.86
     - 91
     - 56 of 56
     - 7.8
   * - tt
     - mux2_4
     - A0 10 x 8, A1 10 x 8, S 9 x 7
     - 0.40
     - 211
     - 71 of 71
     - 10.6
   * - tt
     - nor3_1
     - A 11 x 8 (cap), B 11 x 11 (cap), C 11 x 11 (cap)
     - 0.76
     - 23
     - 32 of 32
     - 9.8
   * - ss
     - inv_1
     - A 13 x 15 (cap) (+2, +4)
     - 0.74
     - 10
     - 13 of 13
     - 18.6
   * - ss
     - buf_8
     - A 11 x 11 (cap)
     - 0.54
     - 54
     - left out
     - left out
   * - ss
     - a21oi_2
     - A1 11 x 11 (cap), A2 11 x 11 (cap), B1 13 x 15 (cap) (+2, +4)
     - 0.80
     - 135
     - 68 of 68
     - 19.0
   * - ss
     - mux2_4
     - A0 10 x 10, A1 10 x 10, S 9 x 7
     - 0.46
     - 272
     - 72 of 72
     - 23.0
   * - ss
     - nor3_1
     - A 11 x 10 (cap), B 11 x 11 (cap), C 13 x 14 (cap) (+2, +3)
     - 0.79
     - 38
     - 32 of 32
     - 17.7
   * - ff
     - inv_1
     - A 14 x 13 (cap) (+3, +2)
     - 0.73
     - 9
     - 13 of 13
     - 14.5
   * - ff
     - buf_8
     - A 14 x 15 (cap) (+3, +4)
     - 0.97
     - 86
     - 13 of 13
     - 8.7
   * - ff
     - a21oi_2
     - A1 11 x 11 (cap), A2 11 x 11 (cap), B1 13 x 12 (cap) (+2, +1)
     - 0.84
     - 102
     - 56 of 56
     - 11.5
   * - ff
     - mux2_4
     - A0 10 x 10, A1 10 x 10, S 9 x 8
     - 0.43
     - 262
     - 72 of 72
     - 7.8
   * - ff
     - nor3_1
     - A 11 x 11 (cap), B 11 x 11 (cap), C 12 x 12 (cap) (+1, +1)
     - 0.97
     - 28
     - 32 of 32
     - 12.8

The medians of the last column are taken at the points of the written grid, with the kit's
tables interpolated there.

signoff read every written library in OpenSTA and Yosys with no warning (``liberty``, 54 of 55
items; the one open item is buf_8 at ss), simulated every cell's logic at every corner
(``logic``, 14 of 14) and passed every ``arcs`` item (556 of 556), which covers delay and
transition on a grid point and one point between grid points of each table, pin capacitance,
three leakage states and the rise plus fall energy of each pin. The bench ``between`` compared
every written delay and transition table with the runs at every centre of its final grid
(22,516 comparisons over 224 tables): the worst is 0.998387 times 5% or 2 ps, inv_1 A cell_fall
at tt, 0.863 ns and 1.89 fF (30.09 ps in the table, 32.09 ps in the run), against the row
``cells_between``'s bound of 1. The centre stage stops adding values once every centre is within
the bound, so this arc's last split left its worst centre just inside it.

The bench ``last_interval`` ran each corner again in signoff, over the last slew interval of every
written table: the last two slew values of the final grid and their midpoint, at every grid load
and load midpoint, every side state and both input edges, in the kit's ngspice mode at half the
characterisation's step. Its worst figures against the row ``cells_last_interval``'s bound of 1
are given below. Each corner took 159 s to 171 s on 6 cores, beside signoff's other benches.

.. list-table::
   :header-rows: 1

   * - corner
     - tables, comparisons
     - worst (times 5% or 2 ps)
     - where
   * - tt
     - 76, 4,236
     - 0.898106
     - inv_1 A cell_fall, 1.288 ns and 0.918 fF: -27.83 ps in the table, -26.03 ps in the run
   * - ss
     - 72, 4,728
     - 0.803789
     - inv_1 A cell_fall, 5 ns and 1.92 fF: 39.67 ps in the table, 41.33 ps in the run
   * - ff
     - 76, 4,764
     - 0.883979
     - nor3_1 B cell_fall, 1.288 ns and 8.18 fF: 46.08 ps in the table, 48.21 ps in the run

Each worst lies between grid points, where the table interpolates: at a cell centre at tt and ff,
and at the last slew value between two grid loads at ss. buf_8 at ss is left out of the ss
Liberty and so of the bench.

signoff's ``reference`` check gives the corner medians below, taken at the points of the written
grid, with the kit's tables interpolated there, against the specification's 25% for plain
netlists.

.. list-table::
   :header-rows: 1

   * - corner
     - median against the kit's tables (%), written cells
     - with every cell
   * - tt
     - 10.10
     - 10.10
   * - ss
     - 20.95
     - 21.42
   * - ff
     - 9.92
     - 9.92

buf_8 at ss is left out of the ss Liberty. Its own median is 26.69% over 484 delay and slew
points, because ngspice on the kit netlist is faster than the kit's ss_100C_1v60 tables. It
stands in ``signoff/pending`` under ``enfringe:liberty:sky130_fd_sc_hd__buf_8/ss/present`` with
that figure, which ``.ci/run`` checks against this measurement on every run. Every other cell is
within 25% at every corner, the largest being mux2_4 at ss (23.0%).

15.3 Second decks
-----------------

The figures that signoff compares only within a factor of 1.35 are compared more tightly by
``tests/test_cells_ngspice.py`` with decks of their own (``tests/cases/single_edge.sp``, one input
edge with a long window at a fixed 0.1 ps step, and ``tests/cases/lone_device.sp``), on inv_1 and
a21oi_2 at tt, in the kit's ngspice mode as the characterisation runs.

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

The characterisation runs as one pool of jobs for the three corners. In the full ``make run`` of
commit ``855996c`` the job times of one core add up to 415 s at tt, 508 s at ss and 487 s at ff
(``grid.csv``), and the stage took 253 s of wall time on 6 cores. mux2_4 takes 51% to 54% of
each corner (211, 272 and 262 s), because its output edges are fast against its delay and so
need many time steps. CI's time for the stage on 2 cores is in section 14.1.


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
(-5.78%) and nor3_1's at 1/2 (-4.15%), which the list adds, so CI's stage rows are the full run's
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

The figures of this section come from the full ``make run`` of commit ``855996c`` on 6 cores
(673 s, of which stage timing took 44 s), at all four lengths. Its 832 points (416 stages,
both edges) give the worst error below, the largest in size, in percent, with the bound of 10.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss
     - ff
     - worst point
   * - ``stage_delay_inv_1``
     - -2.12
     - -3.93
     - -1.03
     - A, ss, met2, middle line, 30 um, rising
   * - ``stage_delay_buf_8``
     - -6.26
     - left out
     - -8.74
     - A, ff, met2, middle line, 2,520 um, rising
   * - ``stage_delay_a21oi_2``
     - -3.57
     - -5.78
     - -1.53
     - B1, ss, met2, middle line, 55 um, rising
   * - ``stage_delay_mux2_4``
     - -3.55
     - -1.97
     - -4.85
     - S (positive sense), ff, met2, middle line, 1,880 um, rising
   * - ``stage_delay_nor3_1``
     - -2.34
     - -4.15
     - +1.43
     - C, ss, met2, middle line, 30 um, rising

No point is past 10%, so no class of drivers needed a wider bound. 12 of the 832 points lie past
5%, all of them rising: buf_8 at its longest lengths at tt and ff, and a21oi_2 from B1 at ss
at 1/4 and 1/2 of its lengths. The
delay-calculation term is the whole of each error to within 0.031%: the network term lies between
-0.027% and +0.031%. buf_8 into 2,390 um of met2 at tt is 6.26% fast, and into 2,520 um at ff
8.74% fast, as DR5 found for 2.0 and 2.5 mm (7.5% and 8.7%). The plan's other budget terms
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
     - -6.25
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
     - -3.53 (met2 middle 1790 um rise)
     - -3.54
     - +0.02
     - -41.7
   * - nor3_1 A
     - tt
     - 150, 200
     - -1.86 (met2 edge 75 um rise)
     - -1.86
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
     - -3.93 (met2 middle 30 um rise)
     - -3.92
     - +0.03
     - -24.1
   * - a21oi_2 B1
     - ss
     - 220, 440
     - -5.78 (met2 middle 55 um rise)
     - -5.78
     - -0.01
     - -29.4
   * - a21oi_2 A1
     - ss
     - 220, 450
     - -4.24 (met2 middle 27.5 um rise)
     - -4.24
     - +0.01
     - -23.6
   * - mux2_4 S
     - ss
     - 930, 1920
     - -1.97 (met2 edge 116.25 um rise)
     - -1.97
     - +0.02
     - -33.4
   * - mux2_4 A0
     - ss
     - 930, 1920
     - -0.90 (met2 middle 930 um fall)
     - -0.92
     - +0.02
     - -33.4
   * - nor3_1 A
     - ss
     - 60, 130
     - -3.57 (met2 middle 30 um rise)
     - -3.56
     - +0.01
     - -12.4
   * - nor3_1 C
     - ss
     - 60, 130
     - -4.15 (met2 middle 30 um rise)
     - -4.14
     - +0.01
     - -13.2
   * - inv_1 A
     - ff
     - 530, 870
     - -1.03 (met3 middle 870 um fall)
     - -1.02
     - -0.03
     - -35.6
   * - buf_8 A
     - ff
     - 2520, 6090
     - -8.74 (met2 middle 2520 um rise)
     - -8.73
     - +0.03
     - -54.7
   * - a21oi_2 B1
     - ff
     - 570, 940
     - -1.53 (met3 edge 470 um rise)
     - -1.53
     - +0.02
     - -40.8
   * - a21oi_2 A1
     - ff
     - 570, 940
     - -1.14 (met2 edge 142.5 um rise)
     - -1.14
     - +0.02
     - -38.1
   * - mux2_4 S
     - ff
     - 1880, 3460
     - -4.85 (met2 middle 1880 um rise)
     - -4.86
     - +0.02
     - -46.3
   * - mux2_4 A0
     - ff
     - 1880, 3460
     - -4.79 (met2 middle 1880 um rise)
     - -4.79
     - -0.02
     - -46.3
   * - nor3_1 A
     - ff
     - 180, 310
     - +1.43 (met2 edge 22.5 um rise)
     - +1.43
     - +0.02
     - -23.9
   * - nor3_1 C
     - ff
     - 180, 310
     - -1.22 (met3 middle 310 um fall)
     - -1.21
     - +0.02
     - -24.9


17.3 Held gap
-------------

With the quiet lines held by their inverters through their own lines, every stage reaches the
receiver earlier than with the couplings grounded, by 0.2% to 54.7% (buf_8, ff, 6,090 um of met3,
middle line, rising). For buf_8 into the middle line of met2 over met1 at tt, rising, the gap is
-15.4%, -20.9%, -25.8% and -29.3% at 299, 598, 1,195 and 2,390 um. DR50 gave 28.3% at 1 mm as
the grounded arrival over the held one; at 1,195 um that form reads 34.7% here. The gap is a
crosstalk figure of use case 3 and no stage error.

17.4 Slews and loads
--------------------

Slews are reported and gate nothing. OpenSTA's receiver input slew lies within 5.2% of the
replay's for inv_1, a21oi_2 and nor3_1, but up to 26.9% high for buf_8 (ff, 2,520 um of met2,
falling) and 24.1% for mux2_4, where the far end of a long line is slow while the driver is
strong (DR87). At 27 of the longest-length points the replayed receiver slew passes 1.5 ns, by up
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

The replay arrival and slews are tests of every ``make test``. The time-step and stage-row
checks were made on the cells of the characterisation before section 15.1's ngspice mode and
step, and were not made again.

17.6 Every stage
----------------

Every stage, each pair rise/fall by the input edge (met2 over met1 is ``met2 m1``, met3 over substrate ``met3 sub``; mux2_4 from S is timed in its positive and negative sense):

============  ======  ========  ======  ======  =============  =============  ===========  ===========  ===========  ===========  ============  ==============  ============  ==============
driver        corner  layer     line    um      OpenSTA ns     replay ns      error %      dcalc %      network %    held %       drv slew STA  drv slew spice  rcv slew STA  rcv slew spice
============  ======  ========  ======  ======  =============  =============  ===========  ===========  ===========  ===========  ============  ==============  ============  ==============
inv_1 A       tt      met2 m1   middle  62.5    0.1933/0.2704  0.1975/0.2713  -2.12/-0.34  -2.12/-0.34  +0.00/+0.00  -7.4/-6.1    0.087/0.208   0.086/0.212     0.087/0.208   0.086/0.212
inv_1 A       tt      met2 m1   edge    62.5    0.1759/0.2394  0.1791/0.2408  -1.77/-0.57  -1.77/-0.57  -0.01/-0.01  -4.4/-4.0    0.075/0.172   0.073/0.175     0.075/0.172   0.073/0.175
inv_1 A       tt      met2 m1   middle  125     0.2807/0.4127  0.2853/0.4149  -1.61/-0.54  -1.61/-0.54  +0.00/+0.00  -12.1/-8.6   0.160/0.389   0.157/0.394     0.160/0.389   0.157/0.394
inv_1 A       tt      met2 m1   edge    125     0.2461/0.3569  0.2509/0.3586  -1.91/-0.47  -1.90/-0.47  -0.01/-0.01  -7.5/-5.8    0.130/0.316   0.127/0.321     0.130/0.316   0.128/0.321
inv_1 A       tt      met2 m1   middle  250     0.4471/0.6793  0.4498/0.6833  -0.60/-0.59  -0.60/-0.60  +0.00/+0.00  -16.3/-10.9  0.309/0.751   0.305/0.759     0.310/0.751   0.305/0.759
inv_1 A       tt      met2 m1   edge    250     0.3825/0.5753  0.3855/0.5778  -0.79/-0.43  -0.80/-0.43  +0.00/+0.00  -10.3/-7.5   0.249/0.606   0.245/0.612     0.250/0.606   0.246/0.612
inv_1 A       tt      met2 m1   middle  500     0.7607/1.1873  0.7610/1.1952  -0.04/-0.66  -0.03/-0.65  -0.01/-0.02  -19.7/-12.8  0.611/1.477   0.603/1.494     0.613/1.478   0.605/1.494
inv_1 A       tt      met2 m1   edge    500     0.6390/0.9875  0.6399/0.9937  -0.15/-0.63  -0.14/-0.62  -0.00/-0.01  -12.5/-9.0   0.490/1.186   0.484/1.199     0.492/1.186   0.485/1.199
inv_1 A       tt      met3 sub  middle  80      0.1942/0.2722  0.1984/0.2731  -2.11/-0.35  -2.13/-0.37  +0.01/+0.01  -10.7/-8.3   0.088/0.210   0.087/0.214     0.088/0.210   0.087/0.214
inv_1 A       tt      met3 sub  edge    80      0.1675/0.2247  0.1702/0.2261  -1.59/-0.63  -1.58/-0.62  -0.01/-0.01  -7.1/-6.4    0.068/0.155   0.067/0.157     0.068/0.155   0.067/0.157
inv_1 A       tt      met3 sub  middle  160     0.2821/0.4156  0.2866/0.4178  -1.58/-0.54  -1.58/-0.54  +0.01/+0.01  -17.8/-11.6  0.162/0.394   0.158/0.398     0.162/0.394   0.158/0.398
inv_1 A       tt      met3 sub  edge    160     0.2290/0.3302  0.2337/0.3312  -2.02/-0.28  -2.02/-0.28  -0.00/-0.00  -12.7/-9.6   0.116/0.282   0.114/0.286     0.116/0.282   0.114/0.286
inv_1 A       tt      met3 sub  middle  320     0.4482/0.6830  0.4509/0.6873  -0.58/-0.62  -0.59/-0.62  +0.00/+0.00  -24.6/-14.6  0.312/0.760   0.307/0.766     0.313/0.760   0.307/0.766
inv_1 A       tt      met3 sub  edge    320     0.3493/0.5232  0.3526/0.5255  -0.91/-0.45  -0.92/-0.45  +0.01/+0.01  -18.2/-12.7  0.221/0.537   0.217/0.542     0.221/0.537   0.217/0.542
inv_1 A       tt      met3 sub  middle  640     0.7570/1.1886  0.7574/1.1970  -0.05/-0.70  -0.06/-0.71  +0.01/+0.01  -30.1/-17.1  0.615/1.494   0.605/1.503     0.615/1.494   0.605/1.503
inv_1 A       tt      met3 sub  edge    640     0.5722/0.8850  0.5739/0.8903  -0.30/-0.59  -0.30/-0.60  +0.00/+0.00  -22.6/-15.2  0.431/1.047   0.424/1.055     0.431/1.047   0.424/1.055
buf_8 A       tt      met2 m1   middle  298.75  0.2207/0.2403  0.2236/0.2468  -1.31/-2.63  -1.31/-2.63  +0.00/+0.00  -15.4/-9.6   0.118/0.058   0.123/0.058     0.120/0.061   0.124/0.060
buf_8 A       tt      met2 m1   edge    298.75  0.1995/0.2277  0.2028/0.2333  -1.64/-2.38  -1.64/-2.38  +0.00/+0.00  -8.7/-5.2    0.096/0.048   0.100/0.049     0.097/0.051   0.101/0.051
buf_8 A       tt      met2 m1   middle  597.5   0.3280/0.3183  0.3325/0.3272  -1.36/-2.74  -1.37/-2.75  +0.01/+0.01  -20.9/-15.1  0.227/0.099   0.244/0.098     0.241/0.128   0.249/0.117
buf_8 A       tt      met2 m1   edge    597.5   0.2884/0.2923  0.2925/0.3000  -1.41/-2.59  -1.43/-2.61  +0.03/+0.02  -12.1/-8.4   0.184/0.085   0.197/0.082     0.195/0.107   0.201/0.096
buf_8 A       tt      met2 m1   middle  1195    0.5484/0.5312  0.5684/0.5271  -3.52/+0.76  -3.54/+0.74  +0.02/+0.02  -25.8/-21.3  0.439/0.161   0.481/0.147     0.543/0.360   0.542/0.295
buf_8 A       tt      met2 m1   edge    1195    0.4695/0.4665  0.4854/0.4652  -3.29/+0.29  -3.30/+0.27  +0.02/+0.02  -15.3/-12.2  0.352/0.131   0.386/0.122     0.436/0.288   0.435/0.237
buf_8 A       tt      met2 m1   middle  2390    1.0897/1.1697  1.1624/1.1318  -6.26/+3.34  -6.25/+3.35  -0.00/-0.01  -29.3/-27.2  0.766/0.141   0.851/0.159     1.497/1.203   1.361/0.957
buf_8 A       tt      met2 m1   edge    2390    0.9108/0.9891  0.9684/0.9601  -5.95/+3.02  -5.95/+3.02  +0.00/-0.00  -17.8/-16.2  0.614/0.115   0.681/0.131     1.200/0.963   1.089/0.767
buf_8 A       tt      met3 sub  middle  580     0.2679/0.2662  0.2706/0.2722  -1.00/-2.18  -0.99/-2.17  -0.02/-0.01  -30.2/-20.7  0.176/0.080   0.179/0.079     0.176/0.081   0.180/0.079
buf_8 A       tt      met3 sub  edge    580     0.2234/0.2388  0.2261/0.2446  -1.22/-2.37  -1.22/-2.37  +0.00/+0.00  -18.7/-11.8  0.125/0.059   0.128/0.059     0.125/0.060   0.128/0.060
buf_8 A       tt      met3 sub  middle  1160    0.4094/0.3568  0.4123/0.3639  -0.70/-1.94  -0.69/-1.94  -0.00/-0.00  -39.3/-30.8  0.343/0.147   0.353/0.147     0.346/0.152   0.354/0.150
buf_8 A       tt      met3 sub  edge    1160    0.3269/0.3047  0.3293/0.3117  -0.73/-2.26  -0.73/-2.27  +0.01/+0.00  -25.3/-18.5  0.242/0.106   0.249/0.106     0.243/0.110   0.249/0.108
buf_8 A       tt      met3 sub  middle  2320    0.6856/0.5445  0.6920/0.5519  -0.93/-1.34  -0.92/-1.33  -0.01/-0.01  -46.7/-40.9  0.682/0.286   0.714/0.285     0.701/0.331   0.719/0.311
buf_8 A       tt      met3 sub  edge    2320    0.5269/0.4413  0.5310/0.4489  -0.78/-1.68  -0.78/-1.68  +0.00/+0.00  -31.1/-25.9  0.477/0.201   0.500/0.201     0.490/0.232   0.503/0.219
buf_8 A       tt      met3 sub  middle  4640    1.2415/0.9949  1.2873/0.9863  -3.56/+0.87  -3.55/+0.88  -0.01/-0.01  -52.1/-49.3  1.345/0.537   1.465/0.503     1.498/0.865   1.530/0.740
buf_8 A       tt      met3 sub  edge    4640    0.9257/0.7683  0.9563/0.7637  -3.21/+0.60  -3.20/+0.61  -0.01/-0.01  -35.6/-32.5  0.938/0.374   1.023/0.352     1.045/0.603   1.068/0.517
a21oi_2 B1    tt      met2 m1   middle  61.25   0.1476/0.3002  0.1513/0.3005  -2.44/-0.07  -2.43/-0.06  -0.01/-0.01  -5.9/-5.1    0.056/0.229   0.056/0.237     0.056/0.229   0.056/0.237
a21oi_2 B1    tt      met2 m1   edge    61.25   0.1384/0.2700  0.1417/0.2701  -2.31/-0.00  -2.31/-0.02  +0.01/+0.01  -3.3/-3.2    0.050/0.194   0.051/0.202     0.050/0.194   0.051/0.202
a21oi_2 B1    tt      met2 m1   middle  122.5   0.1906/0.4431  0.1977/0.4445  -3.57/-0.30  -3.57/-0.31  +0.00/+0.00  -11.3/-7.7   0.086/0.406   0.086/0.414     0.086/0.406   0.086/0.414
a21oi_2 B1    tt      met2 m1   edge    122.5   0.1735/0.3867  0.1795/0.3879  -3.39/-0.30  -3.39/-0.30  -0.00/-0.00  -6.5/-5.1    0.073/0.335   0.074/0.343     0.073/0.335   0.074/0.343
a21oi_2 B1    tt      met2 m1   middle  245     0.2786/0.7112  0.2861/0.7146  -2.63/-0.47  -2.63/-0.47  +0.00/-0.00  -17.3/-10.3  0.158/0.761   0.156/0.768     0.158/0.761   0.157/0.768
a21oi_2 B1    tt      met2 m1   edge    245     0.2441/0.6067  0.2518/0.6083  -3.07/-0.26  -3.07/-0.26  -0.00/-0.00  -10.1/-7.0   0.128/0.618   0.128/0.626     0.129/0.618   0.128/0.626
a21oi_2 B1    tt      met2 m1   middle  490     0.4507/1.2238  0.4560/1.2297  -1.15/-0.48  -1.17/-0.50  +0.02/+0.02  -22.3/-12.5  0.306/1.472   0.305/1.480     0.311/1.473   0.307/1.480
a21oi_2 B1    tt      met2 m1   edge    490     0.3851/1.0221  0.3910/1.0267  -1.49/-0.46  -1.49/-0.46  +0.00/+0.00  -13.3/-8.7   0.247/1.186   0.246/1.194     0.250/1.187   0.248/1.194
a21oi_2 B1    tt      met3 sub  middle  78.75   0.1480/0.3027  0.1518/0.3029  -2.47/-0.09  -2.47/-0.09  -0.00/-0.00  -8.6/-7.0    0.056/0.233   0.056/0.241     0.056/0.233   0.056/0.241
a21oi_2 B1    tt      met3 sub  edge    78.75   0.1341/0.2557  0.1370/0.2559  -2.11/-0.10  -2.11/-0.10  -0.00/-0.01  -5.3/-5.1    0.047/0.178   0.048/0.185     0.047/0.178   0.048/0.185
a21oi_2 B1    tt      met3 sub  middle  157.5   0.1912/0.4473  0.1982/0.4488  -3.53/-0.32  -3.53/-0.33  +0.00/+0.00  -17.3/-10.6  0.087/0.412   0.087/0.420     0.087/0.412   0.087/0.420
a21oi_2 B1    tt      met3 sub  edge    157.5   0.1648/0.3606  0.1703/0.3613  -3.23/-0.19  -3.23/-0.19  +0.00/+0.00  -10.6/-8.4   0.067/0.303   0.068/0.311     0.067/0.303   0.068/0.311
a21oi_2 B1    tt      met3 sub  middle  315     0.2783/0.7174  0.2855/0.7213  -2.51/-0.54  -2.51/-0.54  +0.00/-0.00  -27.8/-14.0  0.159/0.772   0.158/0.778     0.159/0.773   0.158/0.778
a21oi_2 B1    tt      met3 sub  edge    315     0.2257/0.5559  0.2333/0.5576  -3.22/-0.32  -3.22/-0.31  -0.00/-0.00  -17.6/-11.8  0.114/0.553   0.114/0.560     0.114/0.553   0.114/0.560
a21oi_2 B1    tt      met3 sub  middle  630     0.4444/1.2304  0.4491/1.2376  -1.05/-0.58  -1.05/-0.58  +0.00/+0.00  -37.3/-16.8  0.308/1.494   0.305/1.496     0.309/1.494   0.305/1.496
a21oi_2 B1    tt      met3 sub  edge    630     0.3459/0.9225  0.3516/0.9269  -1.61/-0.47  -1.61/-0.47  -0.00/-0.00  -24.4/-14.7  0.218/1.055   0.216/1.060     0.218/1.055   0.216/1.060
a21oi_2 A1    tt      met2 m1   middle  62.5    0.1916/0.3011  0.1971/0.3016  -2.80/-0.17  -2.80/-0.17  +0.00/+0.00  -6.2/-5.5    0.083/0.221   0.084/0.227     0.083/0.221   0.084/0.227
a21oi_2 A1    tt      met2 m1   edge    62.5    0.1767/0.2697  0.1815/0.2704  -2.63/-0.27  -2.62/-0.26  -0.00/-0.01  -3.6/-3.5    0.072/0.185   0.073/0.190     0.072/0.185   0.073/0.190
a21oi_2 A1    tt      met2 m1   middle  125     0.2656/0.4475  0.2716/0.4489  -2.21/-0.31  -2.21/-0.31  +0.00/+0.00  -11.0/-8.2   0.144/0.402   0.144/0.407     0.144/0.402   0.145/0.407
a21oi_2 A1    tt      met2 m1   edge    125     0.2365/0.3898  0.2424/0.3910  -2.43/-0.31  -2.43/-0.31  -0.01/-0.01  -6.6/-5.5    0.120/0.329   0.120/0.335     0.120/0.330   0.120/0.335
a21oi_2 A1    tt      met2 m1   middle  250     0.4086/0.7214  0.4114/0.7247  -0.67/-0.46  -0.67/-0.46  +0.00/+0.00  -16.0/-10.6  0.270/0.764   0.270/0.768     0.270/0.764   0.271/0.768
a21oi_2 A1    tt      met2 m1   edge    250     0.3530/0.6147  0.3569/0.6162  -1.09/-0.24  -1.10/-0.25  +0.00/+0.00  -9.8/-7.3    0.219/0.618   0.220/0.623     0.220/0.618   0.220/0.623
a21oi_2 A1    tt      met2 m1   middle  500     0.6769/1.2450  0.6764/1.2503  +0.08/-0.43  +0.10/-0.41  -0.01/-0.02  -20.1/-12.7  0.524/1.491   0.525/1.494     0.527/1.492   0.527/1.494
a21oi_2 A1    tt      met2 m1   edge    500     0.5726/1.0388  0.5737/1.0433  -0.18/-0.43  -0.17/-0.42  -0.00/-0.01  -12.5/-8.8   0.422/1.199   0.424/1.203     0.425/1.200   0.425/1.203
a21oi_2 A1    tt      met3 sub  middle  78.75   0.1911/0.3005  0.1966/0.3010  -2.79/-0.18  -2.79/-0.17  -0.00/-0.00  -8.7/-7.5    0.083/0.221   0.084/0.226     0.083/0.221   0.084/0.226
a21oi_2 A1    tt      met3 sub  edge    78.75   0.1688/0.2527  0.1730/0.2537  -2.42/-0.40  -2.42/-0.39  -0.01/-0.01  -5.6/-5.6    0.066/0.166   0.067/0.171     0.066/0.166   0.067/0.171
a21oi_2 A1    tt      met3 sub  middle  157.5   0.2643/0.4460  0.2702/0.4475  -2.18/-0.33  -2.18/-0.34  +0.00/+0.00  -16.1/-11.1  0.143/0.401   0.144/0.405     0.144/0.401   0.144/0.405
a21oi_2 A1    tt      met3 sub  edge    157.5   0.2201/0.3591  0.2261/0.3597  -2.64/-0.17  -2.64/-0.17  +0.00/+0.00  -10.9/-8.9   0.107/0.291   0.107/0.296     0.107/0.291   0.107/0.296
a21oi_2 A1    tt      met3 sub  middle  315     0.4045/0.7171  0.4072/0.7208  -0.67/-0.51  -0.67/-0.51  -0.00/-0.00  -24.2/-14.4  0.269/0.761   0.268/0.764     0.269/0.761   0.268/0.764
a21oi_2 A1    tt      met3 sub  edge    315     0.3209/0.5551  0.3253/0.5567  -1.33/-0.28  -1.33/-0.27  -0.00/-0.00  -16.9/-12.2  0.192/0.542   0.192/0.546     0.192/0.542   0.192/0.545
a21oi_2 A1    tt      met3 sub  middle  630     0.6633/1.2311  0.6630/1.2377  +0.05/-0.53  +0.05/-0.53  +0.00/+0.00  -31.5/-17.1  0.520/1.483   0.517/1.482     0.520/1.483   0.517/1.482
a21oi_2 A1    tt      met3 sub  edge    630     0.5078/0.9224  0.5101/0.9267  -0.45/-0.46  -0.45/-0.45  -0.00/-0.00  -22.4/-14.9  0.367/1.044   0.366/1.045     0.367/1.044   0.366/1.045
mux2_4 S pos  tt      met2 m1   middle  223.75  0.3289/0.4462  0.3308/0.4504  -0.58/-0.93  -0.59/-0.93  +0.00/+0.00  -11.8/-6.8   0.177/0.105   0.183/0.108     0.178/0.106   0.183/0.109
mux2_4 S pos  tt      met2 m1   edge    223.75  0.3004/0.4289  0.3022/0.4297  -0.59/-0.20  -0.60/-0.20  +0.00/+0.00  -6.8/-3.8    0.147/0.098   0.150/0.096     0.147/0.099   0.150/0.096
mux2_4 S pos  tt      met2 m1   middle  447.5   0.4681/0.5441  0.4705/0.5486  -0.51/-0.83  -0.51/-0.83  +0.00/+0.00  -16.9/-11.0  0.342/0.175   0.352/0.171     0.344/0.180   0.352/0.174
mux2_4 S pos  tt      met2 m1   edge    447.5   0.4155/0.5070  0.4170/0.5128  -0.37/-1.14  -0.37/-1.14  +0.00/+0.00  -9.9/-6.1    0.276/0.147   0.284/0.146     0.278/0.151   0.285/0.149
mux2_4 S pos  tt      met2 m1   middle  895     0.7418/0.7364  0.7473/0.7406  -0.73/-0.56  -0.75/-0.58  +0.02/+0.01  -21.7/-16.2  0.670/0.298   0.705/0.296     0.693/0.348   0.712/0.328
mux2_4 S pos  tt      met2 m1   edge    895     0.6390/0.6685  0.6431/0.6726  -0.64/-0.62  -0.65/-0.63  +0.01/+0.01  -13.0/-9.1   0.538/0.244   0.566/0.245     0.557/0.284   0.572/0.270
mux2_4 S pos  tt      met2 m1   middle  1790    1.2950/1.2003  1.3426/1.1856  -3.55/+1.24  -3.55/+1.24  +0.00/+0.00  -25.5/-21.8  1.316/0.536   1.434/0.494     1.497/0.902   1.519/0.762
mux2_4 S pos  tt      met2 m1   edge    1790    1.0888/1.0489  1.1265/1.0379  -3.35/+1.06  -3.36/+1.05  +0.01/+0.01  -15.6/-12.6  1.054/0.433   1.149/0.404     1.199/0.723   1.217/0.614
mux2_4 S pos  tt      met3 sub  middle  318.75  0.3442/0.4538  0.3457/0.4590  -0.44/-1.12  -0.44/-1.12  -0.00/-0.00  -18.8/-11.9  0.198/0.112   0.201/0.115     0.198/0.112   0.202/0.115
mux2_4 S pos  tt      met3 sub  edge    318.75  0.2962/0.4251  0.2979/0.4252  -0.57/-0.04  -0.57/-0.04  +0.00/+0.00  -11.9/-6.9   0.145/0.097   0.146/0.094     0.145/0.097   0.146/0.094
mux2_4 S pos  tt      met3 sub  middle  637.5   0.4908/0.5541  0.4932/0.5571  -0.47/-0.54  -0.46/-0.53  -0.01/-0.01  -27.2/-19.3  0.381/0.187   0.386/0.183     0.381/0.187   0.386/0.184
mux2_4 S pos  tt      met3 sub  edge    637.5   0.4039/0.4938  0.4055/0.5001  -0.39/-1.25  -0.40/-1.25  +0.00/+0.00  -17.7/-11.2  0.270/0.141   0.274/0.142     0.270/0.141   0.274/0.142
mux2_4 S pos  tt      met3 sub  middle  1275    0.7682/0.7304  0.7716/0.7338  -0.45/-0.47  -0.44/-0.47  -0.00/-0.00  -35.2/-28.4  0.747/0.328   0.760/0.326     0.749/0.332   0.761/0.328
mux2_4 S pos  tt      met3 sub  edge    1275    0.6045/0.6285  0.6065/0.6312  -0.32/-0.43  -0.31/-0.42  -0.01/-0.01  -23.5/-16.9  0.524/0.238   0.534/0.239     0.525/0.240   0.534/0.241
mux2_4 S pos  tt      met3 sub  middle  2550    1.3098/1.0751  1.3166/1.0773  -0.51/-0.20  -0.51/-0.20  -0.00/+0.00  -41.7/-38.2  1.486/0.636   1.526/0.628     1.499/0.666   1.529/0.644
mux2_4 S pos  tt      met3 sub  edge    2550    0.9918/0.8780  0.9963/0.8805  -0.45/-0.28  -0.44/-0.27  -0.01/-0.01  -28.6/-23.8  1.038/0.451   1.067/0.445     1.047/0.471   1.069/0.457
mux2_4 S neg  tt      met2 m1   middle  223.75  0.4486/0.3775  0.4534/0.3799  -1.06/-0.65  -1.06/-0.65  +0.00/+0.00  -6.8/-10.2   0.105/0.177   0.108/0.183     0.106/0.178   0.109/0.183
mux2_4 S neg  tt      met2 m1   edge    223.75  0.4313/0.3489  0.4327/0.3513  -0.34/-0.67  -0.34/-0.67  +0.00/+0.00  -3.7/-5.8    0.098/0.147   0.096/0.150     0.099/0.147   0.096/0.150
mux2_4 S neg  tt      met2 m1   middle  447.5   0.5466/0.5168  0.5517/0.5196  -0.93/-0.53  -0.93/-0.53  +0.00/+0.00  -10.9/-15.3  0.175/0.342   0.171/0.352     0.180/0.344   0.174/0.352
mux2_4 S neg  tt      met2 m1   edge    447.5   0.5095/0.4642  0.5159/0.4661  -1.25/-0.41  -1.25/-0.41  +0.00/+0.00  -6.0/-8.8    0.147/0.276   0.146/0.284     0.151/0.278   0.149/0.285
mux2_4 S neg  tt      met2 m1   middle  895     0.7390/0.7896  0.7438/0.7962  -0.65/-0.84  -0.66/-0.85  +0.01/+0.01  -16.1/-20.3  0.298/0.670   0.296/0.705     0.348/0.693   0.328/0.712
mux2_4 S neg  tt      met2 m1   edge    895     0.6711/0.6873  0.6758/0.6922  -0.70/-0.71  -0.71/-0.72  +0.01/+0.01  -9.1/-12.0   0.244/0.538   0.245/0.566     0.284/0.557   0.270/0.572
mux2_4 S neg  tt      met2 m1   middle  1790    1.2030/1.3435  1.1889/1.3914  +1.19/-3.44  +1.18/-3.45  +0.00/+0.00  -21.7/-24.6  0.536/1.316   0.494/1.434     0.902/1.497   0.762/1.519
mux2_4 S neg  tt      met2 m1   edge    1790    1.0515/1.1373  1.0415/1.1752  +0.96/-3.22  +0.95/-3.24  +0.01/+0.01  -12.6/-14.9  0.433/1.054   0.404/1.149     0.723/1.199   0.614/1.217
mux2_4 S neg  tt      met3 sub  middle  318.75  0.4563/0.3928  0.4620/0.3948  -1.25/-0.53  -1.24/-0.53  -0.00/-0.00  -11.8/-16.5  0.112/0.198   0.115/0.201     0.112/0.198   0.115/0.202
mux2_4 S neg  tt      met3 sub  edge    318.75  0.4275/0.3448  0.4283/0.3471  -0.18/-0.65  -0.18/-0.65  +0.00/+0.00  -6.8/-10.2   0.097/0.145   0.094/0.146     0.097/0.145   0.094/0.146
mux2_4 S neg  tt      met3 sub  middle  637.5   0.5567/0.5395  0.5602/0.5423  -0.63/-0.51  -0.62/-0.50  -0.01/-0.01  -19.2/-24.8  0.187/0.381   0.183/0.386     0.187/0.381   0.184/0.386
mux2_4 S neg  tt      met3 sub  edge    637.5   0.4963/0.4525  0.5032/0.4546  -1.36/-0.46  -1.36/-0.47  +0.00/+0.00  -11.2/-15.8  0.141/0.270   0.142/0.274     0.141/0.270   0.142/0.274
mux2_4 S neg  tt      met3 sub  middle  1275    0.7331/0.8165  0.7371/0.8206  -0.54/-0.51  -0.54/-0.50  -0.00/-0.00  -28.3/-33.1  0.328/0.747   0.326/0.760     0.332/0.749   0.328/0.761
mux2_4 S neg  tt      met3 sub  edge    1275    0.6311/0.6531  0.6344/0.6555  -0.51/-0.36  -0.50/-0.35  -0.01/-0.01  -16.9/-21.8  0.238/0.524   0.239/0.534     0.240/0.525   0.241/0.534
mux2_4 S neg  tt      met3 sub  middle  2550    1.0779/1.3580  1.0809/1.3653  -0.27/-0.53  -0.27/-0.53  +0.00/-0.00  -38.0/-40.2  0.636/1.486   0.628/1.526     0.666/1.499   0.644/1.529
mux2_4 S neg  tt      met3 sub  edge    2550    0.8808/1.0402  0.8838/1.0450  -0.34/-0.46  -0.33/-0.45  -0.01/-0.01  -23.7/-27.2  0.451/1.038   0.445/1.067     0.471/1.047   0.457/1.069
mux2_4 A0     tt      met2 m1   middle  223.75  0.3291/0.4397  0.3309/0.4396  -0.54/+0.03  -0.54/+0.02  +0.00/+0.00  -11.7/-7.0   0.178/0.114   0.183/0.108     0.178/0.114   0.184/0.109
mux2_4 A0     tt      met2 m1   edge    223.75  0.3006/0.4221  0.3022/0.4190  -0.53/+0.75  -0.53/+0.74  +0.00/+0.00  -6.7/-3.9    0.147/0.105   0.151/0.096     0.147/0.105   0.151/0.096
mux2_4 A0     tt      met2 m1   middle  447.5   0.4681/0.5378  0.4705/0.5379  -0.51/-0.02  -0.51/-0.02  +0.00/+0.00  -16.8/-11.2  0.341/0.185   0.351/0.171     0.344/0.190   0.352/0.174
mux2_4 A0     tt      met2 m1   edge    447.5   0.4156/0.5004  0.4171/0.5021  -0.36/-0.34  -0.36/-0.34  +0.00/+0.00  -9.9/-6.2    0.276/0.156   0.284/0.146     0.278/0.160   0.285/0.149
mux2_4 A0     tt      met2 m1   middle  895     0.7417/0.7279  0.7471/0.7298  -0.72/-0.27  -0.74/-0.28  +0.02/+0.01  -21.7/-16.4  0.671/0.306   0.705/0.296     0.693/0.355   0.711/0.328
mux2_4 A0     tt      met2 m1   edge    895     0.6390/0.6604  0.6430/0.6619  -0.63/-0.24  -0.64/-0.25  +0.01/+0.01  -13.0/-9.3   0.538/0.253   0.566/0.245     0.557/0.291   0.572/0.270
mux2_4 A0     tt      met2 m1   middle  1790    1.2948/1.1909  1.3423/1.1748  -3.53/+1.37  -3.54/+1.36  +0.00/+0.00  -25.5/-22.0  1.317/0.546   1.434/0.494     1.497/0.907   1.519/0.762
mux2_4 A0     tt      met2 m1   edge    1790    1.0886/1.0395  1.1262/1.0271  -3.33/+1.21  -3.34/+1.19  +0.01/+0.01  -15.6/-12.7  1.054/0.443   1.148/0.404     1.199/0.728   1.217/0.614
mux2_4 A0     tt      met3 sub  middle  318.75  0.3443/0.4474  0.3457/0.4483  -0.41/-0.19  -0.41/-0.19  -0.00/-0.00  -18.8/-12.2  0.199/0.121   0.202/0.115     0.199/0.121   0.202/0.115
mux2_4 A0     tt      met3 sub  edge    318.75  0.2964/0.4180  0.2980/0.4145  -0.51/+0.85  -0.51/+0.85  +0.00/+0.00  -11.9/-7.1   0.145/0.103   0.147/0.094     0.145/0.103   0.147/0.094
mux2_4 A0     tt      met3 sub  middle  637.5   0.4908/0.5478  0.4932/0.5464  -0.47/+0.27  -0.46/+0.27  -0.01/-0.01  -27.2/-19.7  0.381/0.197   0.386/0.183     0.381/0.197   0.386/0.184
mux2_4 A0     tt      met3 sub  edge    637.5   0.4040/0.4872  0.4055/0.4894  -0.39/-0.45  -0.39/-0.45  +0.00/+0.00  -17.7/-11.5  0.270/0.150   0.274/0.142     0.270/0.150   0.274/0.142
mux2_4 A0     tt      met3 sub  middle  1275    0.7681/0.7219  0.7715/0.7231  -0.44/-0.17  -0.43/-0.17  -0.00/-0.00  -35.2/-28.8  0.743/0.335   0.760/0.326     0.745/0.339   0.760/0.328
mux2_4 A0     tt      met3 sub  edge    1275    0.6044/0.6204  0.6064/0.6205  -0.32/-0.02  -0.31/-0.01  -0.01/-0.01  -23.5/-17.2  0.524/0.244   0.534/0.239     0.525/0.247   0.534/0.241
mux2_4 A0     tt      met3 sub  middle  2550    1.3096/1.0657  1.3162/1.0665  -0.50/-0.07  -0.50/-0.07  -0.00/-0.00  -41.7/-38.5  1.487/0.642   1.526/0.628     1.499/0.672   1.529/0.644
mux2_4 A0     tt      met3 sub  edge    2550    0.9916/0.8691  0.9960/0.8697  -0.44/-0.07  -0.42/-0.06  -0.01/-0.01  -28.6/-24.1  1.038/0.457   1.067/0.445     1.047/0.477   1.069/0.457
nor3_1 A      tt      met2 m1   middle  18.75   0.1430/0.3602  0.1433/0.3591  -0.21/+0.31  -0.21/+0.31  -0.00/-0.00  -1.5/-1.1    0.049/0.275   0.049/0.283     0.049/0.275   0.049/0.283
nor3_1 A      tt      met2 m1   edge    18.75   0.1376/0.3325  0.1373/0.3313  +0.25/+0.34  +0.25/+0.34  +0.00/-0.00  -0.8/-0.7    0.045/0.242   0.046/0.250     0.045/0.242   0.046/0.250
nor3_1 A      tt      met2 m1   middle  37.5    0.1699/0.4911  0.1723/0.4919  -1.40/-0.15  -1.38/-0.13  -0.01/-0.02  -3.9/-2.1    0.067/0.431   0.067/0.444     0.067/0.431   0.067/0.444
nor3_1 A      tt      met2 m1   edge    37.5    0.1593/0.4385  0.1608/0.4393  -0.93/-0.18  -0.93/-0.17  -0.00/-0.00  -2.2/-1.4    0.059/0.366   0.060/0.379     0.059/0.366   0.060/0.379
nor3_1 A      tt      met2 m1   middle  75      0.2233/0.7399  0.2275/0.7428  -1.84/-0.39  -1.85/-0.40  +0.00/+0.00  -7.8/-3.1    0.109/0.758   0.108/0.767     0.109/0.758   0.108/0.767
nor3_1 A      tt      met2 m1   edge    75      0.2019/0.6422  0.2057/0.6435  -1.86/-0.20  -1.85/-0.19  -0.01/-0.02  -4.7/-2.2    0.092/0.627   0.091/0.637     0.092/0.627   0.091/0.637
nor3_1 A      tt      met2 m1   middle  150     0.3284/1.2130  0.3312/1.2191  -0.87/-0.51  -0.86/-0.50  -0.00/-0.01  -12.4/-4.1   0.197/1.413   0.195/1.414     0.197/1.413   0.196/1.414
nor3_1 A      tt      met2 m1   edge    150     0.2865/1.0255  0.2906/1.0303  -1.42/-0.46  -1.42/-0.46  +0.00/+0.00  -7.7/-3.0    0.161/1.149   0.160/1.153     0.161/1.149   0.160/1.153
nor3_1 A      tt      met3 sub  middle  25      0.1452/0.3678  0.1449/0.3667  +0.23/+0.30  +0.23/+0.29  +0.00/+0.00  -2.2/-1.6    0.051/0.284   0.050/0.292     0.051/0.284   0.050/0.292
nor3_1 A      tt      met3 sub  edge    25      0.1359/0.3236  0.1353/0.3224  +0.44/+0.37  +0.44/+0.37  -0.00/-0.00  -1.3/-1.1    0.044/0.232   0.045/0.240     0.044/0.232   0.045/0.240
nor3_1 A      tt      met3 sub  middle  50      0.1727/0.5060  0.1753/0.5062  -1.47/-0.03  -1.46/-0.01  -0.01/-0.02  -5.8/-2.9    0.069/0.455   0.069/0.462     0.069/0.455   0.069/0.462
nor3_1 A      tt      met3 sub  edge    50      0.1557/0.4220  0.1569/0.4223  -0.78/-0.06  -0.78/-0.06  +0.00/+0.00  -3.6/-2.3    0.057/0.351   0.057/0.358     0.057/0.351   0.057/0.358
nor3_1 A      tt      met3 sub  middle  100     0.2287/0.7666  0.2330/0.7698  -1.85/-0.42  -1.86/-0.43  +0.01/+0.01  -11.7/-4.4   0.113/0.796   0.112/0.802     0.113/0.796   0.112/0.802
nor3_1 A      tt      met3 sub  edge    100     0.1947/0.6099  0.1983/0.6111  -1.81/-0.20  -1.82/-0.21  +0.00/+0.00  -7.9/-3.8    0.086/0.589   0.086/0.595     0.086/0.589   0.086/0.595
nor3_1 A      tt      met3 sub  middle  200     0.3383/1.2644  0.3410/1.2700  -0.77/-0.44  -0.78/-0.45  +0.00/+0.01  -18.8/-5.8   0.206/1.479   0.205/1.485     0.206/1.479   0.205/1.485
nor3_1 A      tt      met3 sub  edge    200     0.2721/0.9645  0.2763/0.9684  -1.53/-0.40  -1.53/-0.39  -0.01/-0.01  -13.5/-5.2   0.149/1.064   0.148/1.069     0.149/1.064   0.148/1.069
nor3_1 C      tt      met2 m1   middle  20      0.1368/0.3272  0.1371/0.3260  -0.21/+0.37  -0.21/+0.37  +0.00/+0.00  -1.9/-1.4    0.046/0.286   0.046/0.293     0.046/0.286   0.046/0.293
nor3_1 C      tt      met2 m1   edge    20      0.1305/0.2976  0.1305/0.2965  +0.02/+0.39  +0.02/+0.40  -0.00/-0.00  -1.1/-0.8    0.043/0.251   0.043/0.259     0.043/0.251   0.043/0.259
nor3_1 C      tt      met2 m1   middle  40      0.1649/0.4666  0.1678/0.4671  -1.77/-0.11  -1.78/-0.14  +0.01/+0.02  -4.6/-2.4    0.065/0.453   0.064/0.465     0.065/0.453   0.064/0.465
nor3_1 C      tt      met2 m1   edge    40      0.1537/0.4105  0.1557/0.4113  -1.26/-0.19  -1.26/-0.19  +0.00/+0.00  -2.7/-1.6    0.056/0.383   0.057/0.396     0.056/0.383   0.057/0.396
nor3_1 C      tt      met2 m1   middle  80      0.2210/0.7297  0.2261/0.7336  -2.30/-0.54  -2.30/-0.54  +0.00/+0.00  -8.9/-3.5    0.108/0.801   0.107/0.810     0.108/0.801   0.107/0.810
nor3_1 C      tt      met2 m1   edge    80      0.1984/0.6265  0.2032/0.6282  -2.34/-0.28  -2.35/-0.28  +0.00/+0.00  -5.4/-2.4    0.090/0.661   0.089/0.671     0.090/0.661   0.089/0.671
nor3_1 C      tt      met2 m1   middle  160     0.3324/1.2313  0.3358/1.2399  -1.00/-0.69  -1.00/-0.69  +0.00/-0.00  -13.5/-4.4   0.204/1.498   0.200/1.500     0.204/1.498   0.200/1.500
nor3_1 C      tt      met2 m1   edge    160     0.2880/1.0322  0.2928/1.0392  -1.64/-0.67  -1.64/-0.67  +0.00/+0.00  -8.4/-3.2    0.165/1.218   0.162/1.222     0.165/1.218   0.163/1.222
nor3_1 C      tt      met3 sub  middle  25      0.1368/0.3258  0.1367/0.3246  +0.12/+0.37  +0.11/+0.37  +0.00/+0.00  -2.6/-1.8    0.047/0.284   0.046/0.292     0.047/0.284   0.046/0.292
nor3_1 C      tt      met3 sub  edge    25      0.1275/0.2814  0.1268/0.2801  +0.55/+0.45  +0.55/+0.45  -0.00/-0.00  -1.6/-1.3    0.042/0.232   0.041/0.240     0.042/0.232   0.041/0.240
nor3_1 C      tt      met3 sub  middle  50      0.1642/0.4641  0.1671/0.4643  -1.74/-0.05  -1.72/-0.03  -0.01/-0.02  -6.4/-3.2    0.064/0.455   0.064/0.462     0.064/0.455   0.064/0.462
nor3_1 C      tt      met3 sub  edge    50      0.1476/0.3800  0.1488/0.3802  -0.85/-0.05  -0.85/-0.05  +0.00/+0.00  -4.0/-2.6    0.053/0.351   0.053/0.358     0.053/0.351   0.053/0.358
nor3_1 C      tt      met3 sub  middle  100     0.2194/0.7243  0.2245/0.7281  -2.28/-0.52  -2.29/-0.53  +0.01/+0.01  -12.6/-4.7   0.107/0.796   0.106/0.802     0.107/0.796   0.106/0.802
nor3_1 C      tt      met3 sub  edge    100     0.1857/0.5679  0.1900/0.5693  -2.26/-0.24  -2.26/-0.25  +0.00/+0.00  -8.6/-4.1    0.080/0.589   0.080/0.595     0.080/0.589   0.080/0.595
nor3_1 C      tt      met3 sub  middle  200     0.3287/1.2205  0.3321/1.2287  -1.02/-0.67  -1.03/-0.67  +0.00/+0.01  -19.8/-6.0   0.201/1.479   0.198/1.485     0.201/1.479   0.198/1.485
nor3_1 C      tt      met3 sub  edge    200     0.2627/0.9218  0.2676/0.9269  -1.86/-0.55  -1.86/-0.54  -0.01/-0.01  -14.2/-5.5   0.144/1.063   0.141/1.069     0.144/1.063   0.141/1.069
inv_1 A       ss      met2 m1   middle  30      0.2394/0.3244  0.2491/0.3259  -3.93/-0.44  -3.92/-0.43  -0.01/-0.01  -3.5/-3.2    0.102/0.219   0.099/0.221     0.102/0.219   0.099/0.221
inv_1 A       ss      met2 m1   edge    30      0.2197/0.2901  0.2281/0.2922  -3.70/-0.72  -3.70/-0.72  +0.00/+0.00  -2.1/-2.0    0.086/0.184   0.084/0.185     0.086/0.184   0.084/0.185
inv_1 A       ss      met2 m1   middle  60      0.3429/0.4900  0.3536/0.4912  -3.02/-0.24  -3.03/-0.25  +0.01/+0.01  -6.2/-4.7    0.185/0.402   0.182/0.407     0.185/0.402   0.182/0.407
inv_1 A       ss      met2 m1   edge    60      0.3033/0.4264  0.3143/0.4291  -3.49/-0.63  -3.49/-0.63  +0.00/+0.00  -3.8/-3.1    0.153/0.331   0.150/0.335     0.153/0.331   0.150/0.335
inv_1 A       ss      met2 m1   middle  120     0.5392/0.7943  0.5477/0.7976  -1.55/-0.41  -1.55/-0.41  -0.00/-0.00  -8.7/-6.1    0.354/0.767   0.349/0.773     0.354/0.767   0.349/0.773
inv_1 A       ss      met2 m1   edge    120     0.4651/0.6821  0.4749/0.6823  -2.07/-0.03  -2.08/-0.03  +0.00/+0.00  -5.6/-4.2    0.289/0.626   0.284/0.632     0.289/0.626   0.285/0.632
inv_1 A       ss      met2 m1   middle  240     0.9044/1.3684  0.9083/1.3723  -0.44/-0.29  -0.46/-0.31  +0.02/+0.02  -10.8/-7.4   0.692/1.499   0.684/1.506     0.692/1.499   0.685/1.506
inv_1 A       ss      met2 m1   edge    240     0.7690/1.1543  0.7733/1.1556  -0.56/-0.12  -0.55/-0.11  -0.00/-0.00  -7.0/-5.1    0.562/1.217   0.555/1.224     0.562/1.217   0.556/1.224
inv_1 A       ss      met3 sub  middle  60      0.2394/0.3251  0.2492/0.3261  -3.92/-0.30  -3.90/-0.28  -0.01/-0.02  -7.1/-6.0    0.102/0.221   0.099/0.221     0.102/0.221   0.099/0.221
inv_1 A       ss      met3 sub  edge    60      0.2122/0.2775  0.2200/0.2792  -3.56/-0.62  -3.56/-0.62  +0.00/+0.00  -4.7/-4.4    0.081/0.172   0.078/0.172     0.081/0.172   0.078/0.172
inv_1 A       ss      met3 sub  middle  120     0.3430/0.4903  0.3536/0.4915  -3.00/-0.24  -3.00/-0.24  -0.00/-0.00  -12.9/-8.9   0.185/0.402   0.182/0.407     0.185/0.402   0.182/0.407
inv_1 A       ss      met3 sub  edge    120     0.2881/0.4024  0.2990/0.4052  -3.65/-0.70  -3.64/-0.69  -0.01/-0.01  -8.9/-6.8    0.141/0.305   0.137/0.308     0.141/0.305   0.137/0.308
inv_1 A       ss      met3 sub  middle  240     0.5387/0.7943  0.5471/0.7976  -1.54/-0.41  -1.53/-0.41  -0.00/-0.00  -18.9/-11.6  0.354/0.768   0.349/0.773     0.354/0.768   0.349/0.773
inv_1 A       ss      met3 sub  edge    240     0.4365/0.6368  0.4462/0.6377  -2.20/-0.15  -2.20/-0.15  +0.00/+0.00  -13.5/-9.2   0.264/0.574   0.260/0.579     0.264/0.574   0.260/0.579
inv_1 A       ss      met3 sub  middle  480     0.9014/1.3663  0.9054/1.3704  -0.44/-0.30  -0.47/-0.33  +0.03/+0.03  -24.1/-13.9  0.692/1.500   0.683/1.505     0.692/1.500   0.683/1.505
inv_1 A       ss      met3 sub  edge    480     0.7137/1.0678  0.7187/1.0705  -0.70/-0.26  -0.70/-0.26  +0.00/+0.00  -17.5/-11.3  0.512/1.111   0.506/1.116     0.512/1.111   0.506/1.116
a21oi_2 B1    ss      met2 m1   middle  27.5    0.1817/0.3708  0.1912/0.3704  -4.97/+0.11  -4.97/+0.11  -0.00/-0.00  -2.5/-2.4    0.060/0.248   0.060/0.255     0.060/0.248   0.060/0.256
a21oi_2 B1    ss      met2 m1   edge    27.5    0.1728/0.3387  0.1810/0.3376  -4.55/+0.32  -4.54/+0.32  -0.00/-0.00  -1.4/-1.5    0.054/0.215   0.054/0.221     0.054/0.215   0.054/0.222
a21oi_2 B1    ss      met2 m1   middle  55      0.2285/0.5344  0.2425/0.5326  -5.78/+0.33  -5.78/+0.33  -0.00/-0.00  -5.4/-3.9    0.095/0.422   0.095/0.432     0.095/0.422   0.095/0.432
a21oi_2 B1    ss      met2 m1   edge    55      0.2106/0.4716  0.2232/0.4715  -5.63/+0.03  -5.62/+0.04  -0.01/-0.01  -3.1/-2.5    0.082/0.355   0.081/0.364     0.082/0.355   0.081/0.364
a21oi_2 B1    ss      met2 m1   middle  110     0.3242/0.8337  0.3397/0.8350  -4.56/-0.16  -4.56/-0.16  -0.00/-0.00  -8.9/-5.4    0.171/0.772   0.171/0.779     0.171/0.772   0.171/0.779
a21oi_2 B1    ss      met2 m1   edge    110     0.2875/0.7228  0.3033/0.7211  -5.20/+0.23  -5.21/+0.23  +0.00/+0.00  -5.2/-3.7    0.141/0.637   0.141/0.645     0.142/0.637   0.141/0.645
a21oi_2 B1    ss      met2 m1   middle  220     0.5082/1.4013  0.5223/1.4029  -2.71/-0.11  -2.71/-0.11  +0.00/+0.00  -12.1/-6.8   0.324/1.472   0.325/1.473     0.325/1.472   0.326/1.473
a21oi_2 B1    ss      met2 m1   edge    220     0.4395/1.1896  0.4544/1.1885  -3.27/+0.09  -3.27/+0.10  -0.00/-0.00  -7.3/-4.6    0.265/1.203   0.266/1.206     0.265/1.203   0.267/1.206
a21oi_2 B1    ss      met3 sub  middle  55      0.1817/0.3723  0.1912/0.3706  -4.96/+0.46  -4.96/+0.46  -0.00/-0.00  -5.1/-4.6    0.060/0.255   0.060/0.256     0.060/0.255   0.060/0.256
a21oi_2 B1    ss      met3 sub  edge    55      0.1694/0.3276  0.1771/0.3251  -4.36/+0.76  -4.36/+0.76  +0.00/+0.00  -3.0/-3.1    0.052/0.209   0.052/0.209     0.052/0.209   0.052/0.209
a21oi_2 B1    ss      met3 sub  middle  110     0.2284/0.5347  0.2423/0.5329  -5.76/+0.32  -5.75/+0.33  -0.00/-0.01  -11.6/-7.6   0.095/0.423   0.095/0.432     0.095/0.423   0.095/0.432
a21oi_2 B1    ss      met3 sub  edge    110     0.2035/0.4478  0.2155/0.4481  -5.54/-0.06  -5.54/-0.06  -0.00/-0.00  -7.0/-5.5    0.077/0.330   0.076/0.339     0.077/0.330   0.076/0.339
a21oi_2 B1    ss      met3 sub  middle  220     0.3235/0.8338  0.3388/0.8353  -4.51/-0.18  -4.52/-0.18  +0.00/+0.00  -20.5/-10.5  0.171/0.772   0.171/0.779     0.171/0.772   0.171/0.779
a21oi_2 B1    ss      met3 sub  edge    220     0.2729/0.6785  0.2884/0.6772  -5.37/+0.18  -5.37/+0.19  -0.01/-0.01  -12.7/-8.1   0.130/0.586   0.130/0.595     0.130/0.586   0.130/0.595
a21oi_2 B1    ss      met3 sub  middle  440     0.5055/1.4000  0.5188/1.4020  -2.55/-0.14  -2.55/-0.14  +0.00/+0.00  -29.4/-13.0  0.326/1.473   0.324/1.474     0.326/1.473   0.324/1.474
a21oi_2 B1    ss      met3 sub  edge    440     0.4114/1.1042  0.4252/1.1051  -3.25/-0.09  -3.25/-0.09  -0.00/-0.00  -18.6/-10.4  0.243/1.101   0.243/1.105     0.243/1.101   0.243/1.105
a21oi_2 A1    ss      met2 m1   middle  27.5    0.2466/0.3688  0.2575/0.3699  -4.24/-0.31  -4.23/-0.30  -0.00/-0.00  -2.5/-2.6    0.102/0.232   0.102/0.237     0.102/0.232   0.102/0.237
a21oi_2 A1    ss      met2 m1   edge    27.5    0.2299/0.3355  0.2399/0.3371  -4.16/-0.47  -4.16/-0.47  -0.00/-0.00  -1.5/-1.6    0.089/0.198   0.089/0.203     0.089/0.198   0.089/0.203
a21oi_2 A1    ss      met2 m1   middle  55      0.3338/0.5326  0.3455/0.5325  -3.41/+0.02  -3.41/+0.02  -0.00/-0.00  -5.1/-4.1    0.171/0.407   0.172/0.412     0.171/0.407   0.172/0.413
a21oi_2 A1    ss      met2 m1   edge    55      0.3005/0.4698  0.3124/0.4713  -3.81/-0.31  -3.80/-0.30  -0.01/-0.01  -3.1/-2.7    0.144/0.340   0.145/0.345     0.144/0.340   0.145/0.345
a21oi_2 A1    ss      met2 m1   middle  110     0.4997/0.8336  0.5095/0.8350  -1.93/-0.17  -1.92/-0.16  -0.00/-0.00  -7.9/-5.6    0.311/0.756   0.312/0.759     0.311/0.756   0.312/0.759
a21oi_2 A1    ss      met2 m1   edge    110     0.4377/0.7222  0.4480/0.7210  -2.31/+0.16  -2.31/+0.16  +0.00/+0.00  -4.9/-3.8    0.257/0.622   0.258/0.626     0.257/0.622   0.258/0.626
a21oi_2 A1    ss      met2 m1   middle  220     0.8120/1.4014  0.8145/1.4032  -0.31/-0.13  -0.31/-0.13  +0.00/+0.00  -10.4/-6.9   0.593/1.458   0.592/1.453     0.594/1.458   0.593/1.453
a21oi_2 A1    ss      met2 m1   edge    220     0.6957/1.1894  0.7004/1.1887  -0.67/+0.06  -0.67/+0.06  -0.00/-0.00  -6.6/-4.7    0.485/1.187   0.485/1.186     0.485/1.187   0.485/1.186
a21oi_2 A1    ss      met3 sub  middle  56.25   0.2487/0.3735  0.2596/0.3740  -4.23/-0.13  -4.24/-0.14  +0.01/+0.01  -5.2/-5.0    0.104/0.240   0.104/0.241     0.104/0.240   0.104/0.241
a21oi_2 A1    ss      met3 sub  edge    56.25   0.2250/0.3267  0.2346/0.3274  -4.10/-0.22  -4.09/-0.22  -0.00/-0.00  -3.3/-3.4    0.085/0.193   0.085/0.193     0.085/0.193   0.085/0.193
a21oi_2 A1    ss      met3 sub  middle  112.5   0.3377/0.5403  0.3493/0.5399  -3.34/+0.07  -3.34/+0.06  +0.01/+0.01  -10.7/-8.0   0.174/0.415   0.175/0.421     0.174/0.415   0.175/0.421
a21oi_2 A1    ss      met3 sub  edge    112.5   0.2905/0.4515  0.3024/0.4532  -3.93/-0.39  -3.93/-0.39  -0.00/-0.01  -7.1/-5.9    0.137/0.320   0.137/0.325     0.137/0.320   0.137/0.325
a21oi_2 A1    ss      met3 sub  middle  225     0.5066/0.8469  0.5161/0.8486  -1.86/-0.20  -1.86/-0.19  -0.00/-0.00  -17.2/-10.8  0.318/0.773   0.318/0.775     0.318/0.773   0.318/0.775
a21oi_2 A1    ss      met3 sub  edge    225     0.4191/0.6878  0.4292/0.6873  -2.35/+0.07  -2.36/+0.06  +0.01/+0.01  -11.9/-8.4   0.241/0.583   0.242/0.587     0.241/0.583   0.242/0.587
a21oi_2 A1    ss      met3 sub  middle  450     0.8230/1.4252  0.8251/1.4274  -0.26/-0.16  -0.27/-0.16  +0.00/+0.00  -23.6/-13.2  0.606/1.490   0.604/1.485     0.606/1.490   0.604/1.485
a21oi_2 A1    ss      met3 sub  edge    450     0.6594/1.1234  0.6642/1.1243  -0.72/-0.08  -0.72/-0.08  -0.00/-0.00  -16.5/-10.6  0.453/1.108   0.452/1.108     0.453/1.108   0.452/1.108
mux2_4 S pos  ss      met2 m1   middle  116.25  0.4560/0.6148  0.4600/0.6264  -0.86/-1.85  -0.86/-1.85  +0.00/+0.00  -6.0/-3.6    0.205/0.137   0.207/0.140     0.205/0.137   0.207/0.140
mux2_4 S pos  ss      met2 m1   edge    116.25  0.4218/0.5898  0.4261/0.6009  -1.01/-1.85  -1.01/-1.85  -0.00/-0.00  -3.4/-2.0    0.172/0.121   0.174/0.125     0.172/0.121   0.174/0.125
mux2_4 S pos  ss      met2 m1   middle  232.5   0.6244/0.7370  0.6271/0.7459  -0.42/-1.18  -0.43/-1.18  +0.00/+0.00  -8.9/-5.8    0.376/0.210   0.385/0.216     0.377/0.211   0.385/0.217
mux2_4 S pos  ss      met2 m1   edge    232.5   0.5617/0.6983  0.5652/0.7032  -0.62/-0.70  -0.62/-0.70  +0.00/+0.00  -5.2/-3.3    0.311/0.193   0.316/0.187     0.312/0.194   0.317/0.188
mux2_4 S pos  ss      met2 m1   middle  465     0.9401/0.9498  0.9426/0.9607  -0.26/-1.13  -0.26/-1.13  -0.01/-0.00  -11.9/-8.8   0.736/0.374   0.752/0.373     0.740/0.384   0.753/0.378
mux2_4 S pos  ss      met2 m1   edge    465     0.8252/0.8716  0.8262/0.8843  -0.12/-1.44  -0.12/-1.44  +0.00/+0.00  -7.1/-4.9    0.598/0.311   0.612/0.313     0.602/0.319   0.613/0.317
mux2_4 S pos  ss      met2 m1   middle  930     1.5610/1.3713  1.5655/1.3859  -0.29/-1.05  -0.31/-1.07  +0.02/+0.02  -14.4/-12.1  1.456/0.692   1.513/0.703     1.494/0.772   1.524/0.750
mux2_4 S pos  ss      met2 m1   edge    930     1.3372/1.2260  1.3392/1.2383  -0.15/-0.99  -0.16/-1.00  +0.01/+0.01  -8.8/-7.0    1.180/0.567   1.227/0.576     1.211/0.631   1.236/0.614
mux2_4 S pos  ss      met3 sub  middle  240     0.4609/0.6178  0.4647/0.6291  -0.82/-1.79  -0.82/-1.79  -0.00/-0.00  -12.7/-8.6   0.211/0.140   0.212/0.142     0.211/0.140   0.212/0.142
mux2_4 S pos  ss      met3 sub  edge    240     0.4123/0.5825  0.4165/0.5930  -1.00/-1.77  -1.01/-1.77  +0.00/+0.00  -7.8/-4.9    0.163/0.117   0.165/0.121     0.163/0.117   0.165/0.121
mux2_4 S pos  ss      met3 sub  middle  480     0.6315/0.7385  0.6338/0.7477  -0.36/-1.23  -0.38/-1.25  +0.02/+0.01  -19.7/-14.7  0.389/0.214   0.394/0.219     0.389/0.214   0.394/0.219
mux2_4 S pos  ss      met3 sub  edge    480     0.5425/0.6819  0.5462/0.6878  -0.68/-0.86  -0.68/-0.86  +0.00/+0.00  -12.3/-8.4   0.295/0.183   0.297/0.179     0.295/0.183   0.297/0.179
mux2_4 S pos  ss      met3 sub  middle  960     0.9447/0.9443  0.9475/0.9548  -0.29/-1.09  -0.29/-1.09  +0.00/+0.00  -26.9/-22.5  0.757/0.380   0.764/0.377     0.757/0.381   0.765/0.378
mux2_4 S pos  ss      met3 sub  edge    960     0.7835/0.8370  0.7850/0.8496  -0.19/-1.49  -0.20/-1.49  +0.01/+0.00  -17.3/-13.0  0.561/0.292   0.568/0.293     0.562/0.293   0.568/0.294
mux2_4 S pos  ss      met3 sub  middle  1920    1.5445/1.3345  1.5455/1.3410  -0.06/-0.48  -0.07/-0.49  +0.01/+0.01  -33.4/-31.3  1.493/0.710   1.517/0.712     1.498/0.721   1.518/0.718
mux2_4 S pos  ss      met3 sub  edge    1920    1.2362/1.1403  1.2369/1.1457  -0.06/-0.47  -0.07/-0.48  +0.01/+0.01  -21.9/-18.6  1.104/0.541   1.121/0.534     1.108/0.549   1.122/0.539
mux2_4 S neg  ss      met2 m1   middle  116.25  0.6326/0.5186  0.6453/0.5232  -1.96/-0.89  -1.96/-0.89  +0.00/+0.00  -3.5/-5.2    0.137/0.205   0.140/0.207     0.137/0.205   0.140/0.207
mux2_4 S neg  ss      met2 m1   edge    116.25  0.6076/0.4843  0.6198/0.4893  -1.97/-1.03  -1.97/-1.03  -0.00/-0.00  -1.9/-3.0    0.121/0.172   0.125/0.174     0.121/0.172   0.125/0.174
mux2_4 S neg  ss      met2 m1   middle  232.5   0.7549/0.6871  0.7648/0.6904  -1.29/-0.48  -1.30/-0.48  +0.00/+0.00  -5.7/-8.1    0.210/0.376   0.216/0.385     0.211/0.377   0.217/0.385
mux2_4 S neg  ss      met2 m1   edge    232.5   0.7162/0.6243  0.7222/0.6285  -0.83/-0.66  -0.83/-0.66  +0.00/+0.00  -3.2/-4.7    0.193/0.311   0.187/0.316     0.194/0.312   0.188/0.317
mux2_4 S neg  ss      met2 m1   middle  465     0.9676/1.0026  0.9798/1.0060  -1.25/-0.34  -1.24/-0.33  -0.00/-0.01  -8.6/-11.1   0.374/0.736   0.373/0.752     0.384/0.740   0.379/0.753
mux2_4 S neg  ss      met2 m1   edge    465     0.8894/0.8879  0.9034/0.8896  -1.54/-0.20  -1.55/-0.20  +0.00/+0.00  -4.8/-6.6    0.311/0.598   0.313/0.612     0.319/0.602   0.317/0.613
mux2_4 S neg  ss      met2 m1   middle  930     1.3889/1.6237  1.4054/1.6291  -1.18/-0.33  -1.19/-0.35  +0.02/+0.02  -12.0/-13.8  0.692/1.456   0.703/1.513     0.772/1.494   0.750/1.524
mux2_4 S neg  ss      met2 m1   edge    930     1.2437/1.4000  1.2577/1.4027  -1.11/-0.19  -1.13/-0.20  +0.01/+0.01  -6.9/-8.4    0.567/1.180   0.576/1.227     0.631/1.211   0.614/1.236
mux2_4 S neg  ss      met3 sub  middle  240     0.6356/0.5235  0.6480/0.5280  -1.91/-0.85  -1.91/-0.85  -0.00/-0.00  -8.3/-11.2   0.140/0.211   0.142/0.212     0.140/0.211   0.142/0.212
mux2_4 S neg  ss      met3 sub  edge    240     0.6003/0.4748  0.6119/0.4797  -1.90/-1.02  -1.90/-1.02  +0.00/+0.00  -4.8/-6.8    0.117/0.163   0.121/0.165     0.117/0.163   0.121/0.165
mux2_4 S neg  ss      met3 sub  middle  480     0.7563/0.6942  0.7667/0.6970  -1.35/-0.41  -1.36/-0.43  +0.01/+0.02  -14.4/-17.9  0.214/0.389   0.219/0.394     0.214/0.389   0.220/0.394
mux2_4 S neg  ss      met3 sub  edge    480     0.6997/0.6052  0.7067/0.6095  -0.99/-0.71  -0.99/-0.71  +0.00/+0.00  -8.1/-11.1   0.183/0.295   0.179/0.297     0.183/0.295   0.179/0.297
mux2_4 S neg  ss      met3 sub  middle  960     0.9621/1.0074  0.9739/1.0110  -1.21/-0.35  -1.21/-0.35  +0.00/+0.00  -22.1/-25.2  0.380/0.757   0.377/0.764     0.381/0.757   0.378/0.764
mux2_4 S neg  ss      met3 sub  edge    960     0.8548/0.8461  0.8687/0.8484  -1.60/-0.26  -1.60/-0.27  +0.00/+0.00  -12.7/-16.0  0.292/0.561   0.293/0.568     0.293/0.562   0.294/0.568
mux2_4 S neg  ss      met3 sub  middle  1920    1.3522/1.6072  1.3605/1.6091  -0.61/-0.11  -0.62/-0.12  +0.01/+0.01  -30.8/-32.0  0.710/1.493   0.712/1.517     0.721/1.498   0.718/1.518
mux2_4 S neg  ss      met3 sub  edge    1920    1.1580/1.2990  1.1649/1.3005  -0.59/-0.11  -0.60/-0.13  +0.01/+0.01  -18.3/-20.8  0.541/1.104   0.535/1.121     0.549/1.108   0.539/1.122
mux2_4 A0     ss      met2 m1   middle  116.25  0.4551/0.6132  0.4570/0.6095  -0.42/+0.60  -0.43/+0.60  +0.00/+0.00  -6.0/-3.7    0.207/0.157   0.209/0.140     0.207/0.157   0.209/0.140
mux2_4 A0     ss      met2 m1   edge    116.25  0.4200/0.5849  0.4230/0.5841  -0.71/+0.14  -0.71/+0.14  -0.00/-0.00  -3.5/-2.1    0.174/0.137   0.176/0.125     0.174/0.137   0.176/0.125
mux2_4 A0     ss      met2 m1   middle  232.5   0.6217/0.7283  0.6242/0.7291  -0.39/-0.10  -0.40/-0.10  +0.00/+0.00  -8.9/-6.0    0.376/0.225   0.385/0.216     0.377/0.226   0.386/0.217
mux2_4 A0     ss      met2 m1   edge    232.5   0.5592/0.6887  0.5623/0.6864  -0.56/+0.34  -0.56/+0.34  +0.00/+0.00  -5.2/-3.3    0.310/0.203   0.317/0.187     0.311/0.204   0.318/0.188
mux2_4 A0     ss      met2 m1   middle  465     0.9371/0.9445  0.9393/0.9439  -0.24/+0.06  -0.24/+0.07  -0.01/-0.00  -11.9/-8.9   0.735/0.392   0.751/0.373     0.740/0.401   0.752/0.379
mux2_4 A0     ss      met2 m1   edge    465     0.8223/0.8645  0.8231/0.8676  -0.10/-0.36  -0.10/-0.36  +0.00/+0.00  -7.1/-5.0    0.598/0.328   0.612/0.313     0.602/0.335   0.613/0.317
mux2_4 A0     ss      met2 m1   middle  930     1.5562/1.3568  1.5619/1.3691  -0.37/-0.90  -0.38/-0.92  +0.02/+0.02  -14.4/-12.3  1.456/0.697   1.513/0.703     1.495/0.777   1.524/0.750
mux2_4 A0     ss      met2 m1   edge    930     1.3329/1.2140  1.3356/1.2215  -0.20/-0.62  -0.21/-0.63  +0.01/+0.01  -8.8/-7.1    1.180/0.573   1.226/0.576     1.211/0.636   1.235/0.614
mux2_4 A0     ss      met3 sub  middle  240     0.4602/0.6168  0.4618/0.6123  -0.35/+0.75  -0.35/+0.75  -0.00/-0.00  -12.8/-8.8   0.212/0.160   0.214/0.142     0.212/0.160   0.214/0.142
mux2_4 A0     ss      met3 sub  edge    240     0.4103/0.5767  0.4134/0.5761  -0.73/+0.10  -0.73/+0.10  +0.00/+0.00  -7.9/-5.0    0.165/0.132   0.167/0.121     0.165/0.132   0.167/0.121
mux2_4 A0     ss      met3 sub  middle  480     0.6287/0.7298  0.6309/0.7309  -0.34/-0.15  -0.36/-0.16  +0.02/+0.01  -19.7/-15.1  0.389/0.229   0.394/0.219     0.390/0.229   0.395/0.220
mux2_4 A0     ss      met3 sub  edge    480     0.5402/0.6728  0.5433/0.6710  -0.58/+0.28  -0.58/+0.28  +0.00/+0.00  -12.4/-8.6   0.294/0.193   0.298/0.179     0.294/0.193   0.298/0.179
mux2_4 A0     ss      met3 sub  middle  960     0.9416/0.9355  0.9442/0.9380  -0.28/-0.27  -0.28/-0.27  +0.00/+0.00  -27.0/-22.9  0.755/0.384   0.764/0.377     0.756/0.386   0.764/0.378
mux2_4 A0     ss      met3 sub  edge    960     0.7805/0.8295  0.7819/0.8329  -0.17/-0.41  -0.17/-0.41  +0.01/+0.00  -17.3/-13.3  0.561/0.307   0.568/0.293     0.562/0.308   0.568/0.294
mux2_4 A0     ss      met3 sub  middle  1920    1.5398/1.3197  1.5419/1.3242  -0.14/-0.34  -0.14/-0.35  +0.01/+0.01  -33.4/-31.7  1.493/0.715   1.516/0.712     1.499/0.726   1.518/0.718
mux2_4 A0     ss      met3 sub  edge    1920    1.2318/1.1272  1.2334/1.1289  -0.13/-0.15  -0.14/-0.16  +0.01/+0.01  -21.9/-18.9  1.102/0.543   1.120/0.535     1.106/0.551   1.121/0.539
nor3_1 A      ss      met2 m1   middle  7.5     0.1794/0.4619  0.1830/0.4596  -1.97/+0.51  -1.97/+0.51  -0.00/-0.00  -0.4/-0.4    0.054/0.305   0.053/0.313     0.054/0.305   0.053/0.313
nor3_1 A      ss      met2 m1   edge    7.5     0.1744/0.4353  0.1774/0.4328  -1.69/+0.59  -1.69/+0.59  +0.00/+0.00  -0.2/-0.2    0.050/0.277   0.049/0.283     0.050/0.277   0.049/0.283
nor3_1 A      ss      met2 m1   middle  15      0.2055/0.5984  0.2119/0.5943  -3.03/+0.69  -3.03/+0.69  +0.00/+0.00  -1.3/-0.8    0.072/0.449   0.072/0.460     0.072/0.449   0.072/0.460
nor3_1 A      ss      met2 m1   edge    15      0.1955/0.5468  0.2008/0.5432  -2.65/+0.67  -2.65/+0.67  -0.00/-0.00  -0.7/-0.5    0.065/0.394   0.064/0.404     0.065/0.394   0.064/0.404
nor3_1 A      ss      met2 m1   middle  30      0.2580/0.8512  0.2675/0.8498  -3.57/+0.16  -3.56/+0.18  -0.01/-0.01  -3.1/-1.4    0.113/0.737   0.112/0.747     0.113/0.737   0.112/0.747
nor3_1 A      ss      met2 m1   edge    30      0.2377/0.7575  0.2464/0.7531  -3.55/+0.58  -3.55/+0.58  +0.00/+0.00  -1.8/-1.0    0.097/0.626   0.096/0.636     0.097/0.626   0.096/0.636
nor3_1 A      ss      met2 m1   middle  60      0.3628/1.3320  0.3721/1.3319  -2.50/+0.01  -2.51/-0.00  +0.01/+0.01  -5.6/-2.0    0.196/1.316   0.195/1.321     0.196/1.316   0.195/1.321
nor3_1 A      ss      met2 m1   edge    60      0.3226/1.1493  0.3328/1.1494  -3.04/-0.01  -3.04/-0.01  +0.00/+0.00  -3.5/-1.4    0.164/1.091   0.163/1.100     0.164/1.091   0.163/1.100
nor3_1 A      ss      met3 sub  middle  16.25   0.1825/0.4736  0.1854/0.4712  -1.56/+0.50  -1.56/+0.50  +0.00/+0.00  -0.9/-0.8    0.057/0.317   0.054/0.326     0.057/0.317   0.054/0.326
nor3_1 A      ss      met3 sub  edge    16.25   0.1749/0.4338  0.1770/0.4312  -1.17/+0.60  -1.17/+0.60  +0.00/+0.00  -0.5/-0.5    0.052/0.276   0.049/0.281     0.052/0.276   0.049/0.281
nor3_1 A      ss      met3 sub  middle  32.5    0.2098/0.6204  0.2167/0.6166  -3.16/+0.60  -3.16/+0.60  -0.00/-0.00  -2.8/-1.8    0.075/0.474   0.075/0.484     0.075/0.474   0.075/0.484
nor3_1 A      ss      met3 sub  edge    32.5    0.1949/0.5438  0.2002/0.5402  -2.63/+0.66  -2.63/+0.66  -0.00/-0.00  -1.7/-1.2    0.064/0.391   0.064/0.401     0.064/0.391   0.064/0.401
nor3_1 A      ss      met3 sub  middle  65      0.2668/0.8924  0.2766/0.8920  -3.51/+0.04  -3.52/+0.04  +0.00/+0.01  -6.7/-2.9    0.120/0.786   0.119/0.795     0.120/0.786   0.119/0.795
nor3_1 A      ss      met3 sub  edge    65      0.2365/0.7518  0.2451/0.7475  -3.53/+0.56  -3.53/+0.57  -0.01/-0.01  -4.4/-2.2    0.096/0.620   0.095/0.630     0.096/0.620   0.095/0.630
nor3_1 A      ss      met3 sub  middle  130     0.3802/1.4107  0.3889/1.4116  -2.22/-0.06  -2.23/-0.06  +0.00/+0.00  -12.4/-4.1   0.210/1.410   0.210/1.419     0.210/1.410   0.210/1.419
nor3_1 A      ss      met3 sub  edge    130     0.3201/1.1389  0.3302/1.1390  -3.06/-0.01  -3.07/-0.02  +0.01/+0.01  -8.5/-3.3    0.162/1.078   0.161/1.087     0.162/1.078   0.161/1.087
nor3_1 C      ss      met2 m1   middle  7.5     0.1679/0.3975  0.1708/0.3946  -1.69/+0.73  -1.69/+0.73  -0.00/-0.00  -0.5/-0.5    0.047/0.305   0.046/0.313     0.047/0.305   0.046/0.313
nor3_1 C      ss      met2 m1   edge    7.5     0.1628/0.3707  0.1652/0.3677  -1.43/+0.82  -1.43/+0.82  +0.00/+0.00  -0.3/-0.3    0.044/0.277   0.043/0.283     0.044/0.277   0.043/0.283
nor3_1 C      ss      met2 m1   middle  15      0.1932/0.5341  0.1996/0.5298  -3.19/+0.81  -3.19/+0.81  +0.00/+0.00  -1.4/-1.0    0.065/0.449   0.063/0.460     0.065/0.449   0.063/0.460
nor3_1 C      ss      met2 m1   edge    15      0.1835/0.4825  0.1886/0.4785  -2.70/+0.83  -2.69/+0.83  -0.00/-0.00  -0.8/-0.6    0.057/0.394   0.056/0.404     0.057/0.394   0.056/0.404
nor3_1 C      ss      met2 m1   middle  30      0.2443/0.7872  0.2548/0.7857  -4.15/+0.19  -4.14/+0.21  -0.01/-0.01  -3.4/-1.6    0.104/0.737   0.102/0.747     0.104/0.737   0.102/0.747
nor3_1 C      ss      met2 m1   edge    30      0.2244/0.6931  0.2339/0.6888  -4.05/+0.62  -4.05/+0.62  +0.00/+0.00  -2.0/-1.0    0.089/0.626   0.087/0.636     0.089/0.626   0.087/0.636
nor3_1 C      ss      met2 m1   middle  60      0.3479/1.2680  0.3590/1.2681  -3.09/-0.01  -3.10/-0.02  +0.01/+0.01  -6.0/-2.1    0.188/1.315   0.185/1.321     0.188/1.315   0.185/1.321
nor3_1 C      ss      met2 m1   edge    60      0.3082/1.0855  0.3198/1.0854  -3.63/+0.01  -3.63/+0.01  +0.00/+0.00  -3.7/-1.5    0.155/1.090   0.153/1.100     0.155/1.090   0.153/1.100
nor3_1 C      ss      met3 sub  middle  16.25   0.1707/0.4091  0.1733/0.4063  -1.45/+0.70  -1.45/+0.70  +0.00/+0.00  -1.1/-1.0    0.050/0.317   0.047/0.326     0.050/0.317   0.047/0.326
nor3_1 C      ss      met3 sub  edge    16.25   0.1631/0.3691  0.1648/0.3661  -1.03/+0.83  -1.03/+0.82  +0.00/+0.00  -0.6/-0.6    0.045/0.276   0.043/0.281     0.045/0.276   0.043/0.281
nor3_1 C      ss      met3 sub  middle  32.5    0.1975/0.5560  0.2043/0.5521  -3.36/+0.70  -3.35/+0.70  -0.00/-0.00  -3.2/-2.0    0.068/0.474   0.066/0.484     0.068/0.474   0.066/0.484
nor3_1 C      ss      met3 sub  edge    32.5    0.1830/0.4794  0.1880/0.4755  -2.66/+0.81  -2.65/+0.82  -0.00/-0.00  -2.0/-1.4    0.057/0.391   0.056/0.401     0.057/0.391   0.056/0.401
nor3_1 C      ss      met3 sub  middle  65      0.2530/0.8285  0.2639/0.8278  -4.12/+0.08  -4.13/+0.08  +0.00/+0.01  -7.4/-3.2    0.111/0.786   0.109/0.795     0.111/0.786   0.109/0.795
nor3_1 C      ss      met3 sub  edge    65      0.2233/0.6874  0.2326/0.6833  -4.02/+0.60  -4.01/+0.61  -0.01/-0.01  -4.9/-2.4    0.088/0.620   0.086/0.630     0.088/0.620   0.086/0.630
nor3_1 C      ss      met3 sub  middle  130     0.3651/1.3467  0.3757/1.3478  -2.80/-0.08  -2.80/-0.09  +0.00/+0.00  -13.2/-4.3   0.202/1.410   0.199/1.418     0.202/1.410   0.199/1.418
nor3_1 C      ss      met3 sub  edge    130     0.3057/1.0751  0.3172/1.0751  -3.64/+0.01  -3.65/-0.01  +0.01/+0.01  -9.2/-3.5    0.154/1.078   0.151/1.087     0.154/1.078   0.151/1.087
inv_1 A       ff      met2 m1   middle  66.25   0.1574/0.2350  0.1580/0.2357  -0.41/-0.28  -0.42/-0.29  +0.01/+0.01  -10.6/-8.7   0.073/0.208   0.073/0.212     0.073/0.208   0.073/0.212
inv_1 A       ff      met2 m1   edge    66.25   0.1385/0.1971  0.1386/0.1979  -0.09/-0.42  -0.08/-0.42  -0.01/-0.01  -6.6/-6.4    0.061/0.157   0.060/0.161     0.061/0.157   0.060/0.161
inv_1 A       ff      met2 m1   middle  132.5   0.2241/0.3626  0.2252/0.3650  -0.49/-0.64  -0.49/-0.63  -0.00/-0.01  -17.7/-12.1  0.128/0.392   0.126/0.396     0.128/0.392   0.126/0.396
inv_1 A       ff      met2 m1   edge    132.5   0.1872/0.2932  0.1886/0.2943  -0.73/-0.38  -0.73/-0.38  +0.00/+0.00  -11.5/-9.4   0.096/0.290   0.095/0.294     0.096/0.290   0.095/0.294
inv_1 A       ff      met2 m1   middle  265     0.3514/0.6058  0.3520/0.6103  -0.18/-0.73  -0.18/-0.73  +0.00/-0.00  -24.3/-15.0  0.247/0.760   0.243/0.767     0.247/0.760   0.243/0.766
inv_1 A       ff      met2 m1   edge    265     0.2820/0.4734  0.2832/0.4760  -0.45/-0.56  -0.45/-0.56  +0.00/+0.00  -16.4/-12.2  0.181/0.555   0.177/0.561     0.181/0.555   0.178/0.561
inv_1 A       ff      met2 m1   middle  530     0.5957/1.0748  0.5948/1.0856  +0.14/-1.00  +0.14/-1.00  +0.00/-0.00  -29.5/-17.3  0.489/1.497   0.482/1.512     0.492/1.498   0.483/1.512
inv_1 A       ff      met2 m1   edge    530     0.4632/0.8187  0.4638/0.8257  -0.13/-0.85  -0.11/-0.82  -0.02/-0.03  -20.2/-14.4  0.355/1.088   0.350/1.099     0.357/1.088   0.351/1.099
inv_1 A       ff      met3 sub  middle  108.75  0.1569/0.2344  0.1576/0.2351  -0.42/-0.27  -0.42/-0.28  +0.00/+0.00  -12.2/-9.8   0.072/0.207   0.072/0.211     0.072/0.207   0.072/0.211
inv_1 A       ff      met3 sub  edge    108.75  0.1372/0.1949  0.1374/0.1957  -0.10/-0.42  -0.09/-0.41  -0.01/-0.01  -7.7/-7.4    0.060/0.155   0.059/0.158     0.060/0.155   0.059/0.158
inv_1 A       ff      met3 sub  middle  217.5   0.2229/0.3611  0.2240/0.3635  -0.48/-0.64  -0.48/-0.64  +0.00/+0.00  -20.8/-13.5  0.128/0.390   0.125/0.394     0.128/0.390   0.125/0.394
inv_1 A       ff      met3 sub  edge    217.5   0.1847/0.2890  0.1860/0.2900  -0.70/-0.35  -0.69/-0.34  -0.01/-0.01  -13.6/-10.9  0.095/0.284   0.093/0.288     0.095/0.284   0.094/0.288
inv_1 A       ff      met3 sub  middle  435     0.3479/0.6016  0.3484/0.6061  -0.17/-0.74  -0.17/-0.74  -0.00/-0.00  -29.1/-16.7  0.245/0.757   0.241/0.762     0.245/0.757   0.241/0.762
inv_1 A       ff      met3 sub  edge    435     0.2761/0.4643  0.2774/0.4669  -0.47/-0.56  -0.46/-0.56  -0.00/-0.01  -19.6/-14.1  0.176/0.544   0.173/0.549     0.176/0.544   0.173/0.549
inv_1 A       ff      met3 sub  middle  870     0.5836/1.0610  0.5828/1.0721  +0.14/-1.03  +0.15/-1.02  -0.01/-0.01  -35.6/-19.2  0.484/1.490   0.476/1.498     0.484/1.490   0.476/1.498
inv_1 A       ff      met3 sub  edge    870     0.4485/0.7973  0.4491/0.8042  -0.14/-0.86  -0.16/-0.88  +0.02/+0.02  -24.5/-16.6  0.346/1.064   0.340/1.071     0.346/1.064   0.340/1.071
buf_8 A       ff      met2 m1   middle  315     0.1802/0.2028  0.1817/0.2060  -0.82/-1.54  -0.82/-1.55  +0.01/+0.00  -23.6/-12.8  0.118/0.047   0.122/0.047     0.119/0.051   0.123/0.049
buf_8 A       ff      met2 m1   edge    315     0.1544/0.1889  0.1559/0.1913  -0.96/-1.20  -0.96/-1.20  +0.00/+0.00  -14.2/-7.1   0.087/0.039   0.091/0.038     0.088/0.041   0.091/0.039
buf_8 A       ff      met2 m1   middle  630     0.2752/0.2684  0.2795/0.2714  -1.54/-1.11  -1.55/-1.12  +0.01/+0.01  -31.6/-20.7  0.228/0.078   0.244/0.075     0.241/0.112   0.248/0.098
buf_8 A       ff      met2 m1   edge    630     0.2259/0.2380  0.2294/0.2413  -1.53/-1.36  -1.56/-1.38  +0.03/+0.02  -19.6/-11.9  0.167/0.062   0.178/0.059     0.177/0.085   0.182/0.074
buf_8 A       ff      met2 m1   middle  1260    0.4709/0.4551  0.4951/0.4440  -4.89/+2.51  -4.90/+2.49  +0.01/+0.02  -38.4/-30.6  0.441/0.113   0.480/0.100     0.545/0.335   0.540/0.265
buf_8 A       ff      met2 m1   edge    1260    0.3723/0.3781  0.3895/0.3715  -4.42/+1.77  -4.42/+1.76  +0.00/+0.01  -24.7/-18.5  0.322/0.084   0.349/0.077     0.396/0.243   0.392/0.193
buf_8 A       ff      met2 m1   middle  2520    0.9528/1.0410  1.0440/1.0011  -8.74/+3.98  -8.73/+4.00  -0.01/-0.01  -43.5/-40.1  0.778/0.090   0.846/0.101     1.500/1.154   1.349/0.909
buf_8 A       ff      met2 m1   edge    2520    0.7286/0.8134  0.7935/0.7844  -8.17/+3.69  -8.16/+3.71  -0.01/-0.02  -28.7/-25.6  0.564/0.069   0.612/0.079     1.087/0.835   0.977/0.659
buf_8 A       ff      met3 sub  middle  761.25  0.2164/0.2188  0.2181/0.2220  -0.77/-1.45  -0.76/-1.45  -0.01/-0.01  -32.6/-19.4  0.168/0.062   0.172/0.061     0.169/0.063   0.172/0.062
buf_8 A       ff      met3 sub  edge    761.25  0.1805/0.1997  0.1818/0.2025  -0.68/-1.40  -0.68/-1.40  +0.00/+0.00  -20.2/-10.9  0.122/0.047   0.124/0.048     0.122/0.048   0.125/0.048
buf_8 A       ff      met3 sub  middle  1522.5  0.3394/0.2894  0.3418/0.2927  -0.70/-1.15  -0.69/-1.14  -0.01/-0.01  -41.9/-29.3  0.330/0.113   0.340/0.112     0.334/0.122   0.341/0.117
buf_8 A       ff      met3 sub  edge    1522.5  0.2713/0.2514  0.2730/0.2552  -0.64/-1.52  -0.63/-1.51  -0.02/-0.01  -26.9/-17.4  0.237/0.083   0.244/0.082     0.239/0.090   0.245/0.086
buf_8 A       ff      met3 sub  middle  3045    0.5835/0.4455  0.5936/0.4455  -1.69/+0.00  -1.68/+0.02  -0.02/-0.02  -49.4/-40.0  0.657/0.214   0.691/0.204     0.683/0.288   0.698/0.254
buf_8 A       ff      met3 sub  edge    3045    0.4497/0.3674  0.4565/0.3685  -1.48/-0.29  -1.46/-0.27  -0.02/-0.02  -32.7/-25.0  0.468/0.154   0.493/0.148     0.487/0.206   0.498/0.182
buf_8 A       ff      met3 sub  middle  6090    1.0866/0.8688  1.1513/0.8397  -5.62/+3.47  -5.61/+3.48  -0.01/-0.01  -54.7/-50.4  1.293/0.359   1.405/0.304     1.498/0.846   1.505/0.674
buf_8 A       ff      met3 sub  edge    6090    0.8154/0.6784  0.8596/0.6571  -5.15/+3.24  -5.16/+3.23  +0.01/+0.01  -37.0/-32.7  0.918/0.257   0.999/0.219     1.064/0.602   1.071/0.480
a21oi_2 B1    ff      met2 m1   middle  71.25   0.1249/0.2562  0.1259/0.2567  -0.80/-0.20  -0.80/-0.20  -0.00/-0.00  -9.5/-8.0    0.053/0.225   0.053/0.232     0.053/0.225   0.053/0.232
a21oi_2 B1    ff      met2 m1   edge    71.25   0.1130/0.2185  0.1141/0.2189  -0.93/-0.22  -0.93/-0.22  +0.00/+0.01  -5.9/-5.7    0.046/0.175   0.047/0.182     0.046/0.175   0.047/0.182
a21oi_2 B1    ff      met2 m1   middle  142.5   0.1628/0.3848  0.1649/0.3867  -1.25/-0.49  -1.25/-0.50  +0.00/+0.01  -16.8/-11.9  0.078/0.407   0.077/0.414     0.078/0.407   0.078/0.414
a21oi_2 B1    ff      met2 m1   edge    142.5   0.1419/0.3145  0.1439/0.3156  -1.41/-0.35  -1.41/-0.35  +0.00/+0.00  -10.0/-8.9   0.063/0.306   0.063/0.313     0.063/0.306   0.063/0.313
a21oi_2 B1    ff      met2 m1   middle  285     0.2364/0.6302  0.2392/0.6344  -1.19/-0.66  -1.19/-0.66  +0.00/-0.00  -25.7/-15.5  0.138/0.770   0.136/0.778     0.139/0.771   0.137/0.778
a21oi_2 B1    ff      met2 m1   edge    285     0.1964/0.4965  0.1994/0.4988  -1.46/-0.46  -1.46/-0.46  +0.00/-0.00  -15.7/-12.1  0.103/0.569   0.103/0.576     0.104/0.569   0.103/0.576
a21oi_2 B1    ff      met2 m1   middle  570     0.3832/1.1070  0.3846/1.1153  -0.38/-0.74  -0.38/-0.74  +0.00/-0.00  -33.1/-18.3  0.269/1.492   0.266/1.513     0.276/1.493   0.270/1.513
a21oi_2 B1    ff      met2 m1   edge    570     0.3059/0.8476  0.3079/0.8524  -0.64/-0.57  -0.66/-0.59  +0.02/+0.02  -21.1/-14.8  0.196/1.089   0.193/1.107     0.202/1.090   0.197/1.107
a21oi_2 B1    ff      met3 sub  middle  117.5   0.1246/0.2561  0.1256/0.2567  -0.79/-0.21  -0.79/-0.22  +0.00/+0.01  -11.1/-9.0   0.053/0.226   0.053/0.233     0.053/0.226   0.053/0.233
a21oi_2 B1    ff      met3 sub  edge    117.5   0.1123/0.2167  0.1133/0.2172  -0.91/-0.23  -0.92/-0.24  +0.01/+0.01  -7.0/-6.5    0.045/0.173   0.047/0.180     0.045/0.173   0.047/0.180
a21oi_2 B1    ff      met3 sub  middle  235     0.1618/0.3843  0.1639/0.3862  -1.24/-0.51  -1.23/-0.51  -0.00/-0.00  -19.9/-13.4  0.078/0.407   0.077/0.414     0.078/0.407   0.077/0.414
a21oi_2 B1    ff      met3 sub  edge    235     0.1401/0.3109  0.1422/0.3120  -1.42/-0.34  -1.42/-0.34  +0.00/+0.00  -11.9/-10.3  0.062/0.302   0.062/0.309     0.062/0.302   0.062/0.309
a21oi_2 B1    ff      met3 sub  middle  470     0.2329/0.6277  0.2357/0.6321  -1.18/-0.71  -1.19/-0.71  +0.00/+0.00  -31.1/-17.3  0.137/0.770   0.135/0.777     0.137/0.770   0.135/0.777
a21oi_2 B1    ff      met3 sub  edge    470     0.1918/0.4886  0.1948/0.4910  -1.53/-0.48  -1.53/-0.49  +0.00/+0.01  -19.0/-14.1  0.101/0.560   0.101/0.566     0.101/0.560   0.101/0.566
a21oi_2 B1    ff      met3 sub  middle  940     0.3703/1.0942  0.3718/1.1053  -0.42/-1.01  -0.43/-1.03  +0.01/+0.02  -40.8/-20.4  0.265/1.498   0.262/1.505     0.266/1.498   0.262/1.505
a21oi_2 B1    ff      met3 sub  edge    940     0.2924/0.8267  0.2948/0.8333  -0.79/-0.79  -0.81/-0.81  +0.02/+0.02  -26.0/-17.1  0.190/1.076   0.188/1.083     0.191/1.076   0.188/1.083
a21oi_2 A1    ff      met2 m1   middle  71.25   0.1540/0.2547  0.1555/0.2553  -0.99/-0.21  -0.99/-0.20  -0.00/-0.00  -9.5/-8.7    0.069/0.215   0.070/0.220     0.069/0.215   0.070/0.220
a21oi_2 A1    ff      met2 m1   edge    71.25   0.1381/0.2164  0.1390/0.2170  -0.65/-0.29  -0.65/-0.30  +0.00/+0.01  -5.8/-6.3    0.057/0.165   0.058/0.170     0.057/0.165   0.058/0.170
a21oi_2 A1    ff      met2 m1   middle  142.5   0.2106/0.3842  0.2126/0.3863  -0.95/-0.55  -0.96/-0.55  +0.01/+0.01  -17.0/-12.5  0.115/0.397   0.115/0.401     0.115/0.397   0.115/0.401
a21oi_2 A1    ff      met2 m1   edge    142.5   0.1795/0.3136  0.1816/0.3147  -1.14/-0.35  -1.14/-0.35  +0.00/+0.00  -10.6/-9.5   0.089/0.296   0.089/0.301     0.089/0.296   0.089/0.301
a21oi_2 A1    ff      met2 m1   middle  285     0.3205/0.6306  0.3209/0.6349  -0.13/-0.67  -0.13/-0.67  +0.00/-0.00  -24.8/-15.9  0.215/0.761   0.215/0.766     0.215/0.761   0.215/0.766
a21oi_2 A1    ff      met2 m1   edge    285     0.2606/0.4965  0.2625/0.4989  -0.70/-0.49  -0.71/-0.49  +0.00/-0.00  -15.9/-12.5  0.159/0.559   0.159/0.564     0.159/0.559   0.159/0.564
a21oi_2 A1    ff      met2 m1   middle  570     0.5315/1.1083  0.5299/1.1162  +0.31/-0.71  +0.30/-0.71  +0.00/-0.00  -31.1/-18.5  0.420/1.482   0.421/1.500     0.424/1.484   0.424/1.500
a21oi_2 A1    ff      met2 m1   edge    570     0.4185/0.8487  0.4180/0.8531  +0.11/-0.51  +0.09/-0.53  +0.02/+0.02  -20.5/-15.0  0.306/1.079   0.308/1.094     0.310/1.080   0.310/1.094
a21oi_2 A1    ff      met3 sub  middle  117.5   0.1537/0.2547  0.1553/0.2553  -0.99/-0.22  -1.00/-0.22  +0.00/+0.01  -11.0/-9.8   0.069/0.215   0.070/0.220     0.069/0.215   0.070/0.220
a21oi_2 A1    ff      met3 sub  edge    117.5   0.1372/0.2147  0.1381/0.2153  -0.63/-0.30  -0.64/-0.31  +0.01/+0.01  -6.8/-7.2    0.056/0.163   0.058/0.168     0.056/0.163   0.058/0.168
a21oi_2 A1    ff      met3 sub  middle  235     0.2098/0.3837  0.2118/0.3859  -0.94/-0.56  -0.94/-0.56  -0.00/-0.00  -20.1/-14.1  0.114/0.397   0.114/0.401     0.114/0.397   0.114/0.401
a21oi_2 A1    ff      met3 sub  edge    235     0.1775/0.3101  0.1795/0.3112  -1.14/-0.34  -1.14/-0.34  +0.00/+0.00  -12.5/-11.0  0.087/0.292   0.088/0.296     0.087/0.292   0.088/0.296
a21oi_2 A1    ff      met3 sub  middle  470     0.3174/0.6282  0.3177/0.6328  -0.12/-0.72  -0.12/-0.73  +0.00/+0.00  -29.9/-17.8  0.214/0.761   0.213/0.764     0.214/0.761   0.213/0.764
a21oi_2 A1    ff      met3 sub  edge    470     0.2555/0.4886  0.2573/0.4912  -0.71/-0.54  -0.71/-0.55  +0.00/+0.01  -19.2/-14.5  0.156/0.550   0.155/0.554     0.156/0.550   0.155/0.554
a21oi_2 A1    ff      met3 sub  middle  940     0.5192/1.0956  0.5178/1.1065  +0.28/-0.98  +0.27/-1.00  +0.01/+0.01  -38.1/-20.7  0.417/1.488   0.414/1.492     0.417/1.488   0.415/1.492
a21oi_2 A1    ff      met3 sub  edge    940     0.4045/0.8279  0.4039/0.8342  +0.16/-0.76  +0.14/-0.78  +0.02/+0.02  -25.0/-17.3  0.299/1.066   0.298/1.070     0.299/1.066   0.298/1.070
mux2_4 S pos  ff      met2 m1   middle  235     0.2607/0.3575  0.2620/0.3587  -0.49/-0.33  -0.49/-0.33  +0.00/+0.00  -18.8/-9.7   0.175/0.086   0.179/0.089     0.175/0.087   0.179/0.089
mux2_4 S pos  ff      met2 m1   edge    235     0.2259/0.3360  0.2268/0.3362  -0.42/-0.07  -0.42/-0.07  +0.00/+0.00  -11.5/-5.5   0.129/0.074   0.133/0.075     0.130/0.075   0.134/0.076
mux2_4 S pos  ff      met2 m1   middle  470     0.3843/0.4336  0.3868/0.4360  -0.65/-0.55  -0.65/-0.55  +0.00/+0.00  -26.2/-15.5  0.339/0.141   0.349/0.137     0.342/0.147   0.350/0.141
mux2_4 S pos  ff      met2 m1   edge    470     0.3187/0.3949  0.3203/0.3971  -0.50/-0.56  -0.53/-0.57  +0.02/+0.01  -16.4/-8.9   0.248/0.110   0.256/0.111     0.251/0.115   0.256/0.113
mux2_4 S pos  ff      met2 m1   middle  940     0.6315/0.5908  0.6392/0.5905  -1.21/+0.05  -1.23/+0.03  +0.02/+0.02  -32.6/-23.1  0.671/0.236   0.704/0.231     0.693/0.295   0.709/0.269
mux2_4 S pos  ff      met2 m1   edge    940     0.5020/0.5168  0.5073/0.5156  -1.03/+0.23  -1.05/+0.22  +0.02/+0.01  -21.2/-13.6  0.489/0.193   0.512/0.178     0.505/0.233   0.516/0.204
mux2_4 S pos  ff      met2 m1   middle  1880    1.1350/0.9975  1.1929/0.9698  -4.85/+2.85  -4.86/+2.84  +0.01/+0.01  -37.4/-31.9  1.321/0.400   1.433/0.350     1.497/0.818   1.512/0.660
mux2_4 S pos  ff      met2 m1   edge    1880    0.8737/0.8161  0.9140/0.7987  -4.41/+2.18  -4.40/+2.18  -0.01/-0.01  -25.0/-19.5  0.957/0.296   1.038/0.266     1.084/0.593   1.096/0.483
mux2_4 S pos  ff      met3 sub  middle  432.5   0.2728/0.3620  0.2740/0.3643  -0.41/-0.64  -0.41/-0.65  +0.00/+0.00  -23.6/-12.5  0.194/0.091   0.197/0.094     0.194/0.091   0.197/0.094
mux2_4 S pos  ff      met3 sub  edge    432.5   0.2330/0.3396  0.2341/0.3396  -0.49/-0.00  -0.49/-0.00  +0.00/+0.00  -14.5/-7.1   0.141/0.077   0.144/0.078     0.141/0.077   0.144/0.078
mux2_4 S pos  ff      met3 sub  middle  865     0.4031/0.4379  0.4051/0.4403  -0.51/-0.54  -0.51/-0.54  -0.01/-0.00  -32.6/-19.8  0.376/0.149   0.381/0.147     0.377/0.150   0.381/0.147
mux2_4 S pos  ff      met3 sub  edge    865     0.3294/0.3954  0.3308/0.3986  -0.42/-0.79  -0.40/-0.79  -0.01/-0.01  -20.6/-11.4  0.270/0.115   0.274/0.116     0.271/0.116   0.274/0.116
mux2_4 S pos  ff      met3 sub  middle  1730    0.6538/0.5787  0.6580/0.5789  -0.64/-0.03  -0.62/-0.02  -0.02/-0.01  -40.4/-28.9  0.742/0.261   0.756/0.258     0.745/0.268   0.757/0.262
mux2_4 S pos  ff      met3 sub  edge    1730    0.5128/0.5029  0.5151/0.5032  -0.45/-0.05  -0.43/-0.03  -0.02/-0.01  -26.3/-17.1  0.530/0.192   0.540/0.194     0.532/0.197   0.541/0.196
mux2_4 S pos  ff      met3 sub  middle  3460    1.1528/0.8553  1.1661/0.8582  -1.14/-0.34  -1.16/-0.35  +0.01/+0.01  -46.3/-39.0  1.480/0.502   1.525/0.490     1.499/0.558   1.530/0.522
mux2_4 S pos  ff      met3 sub  edge    3460    0.8740/0.7062  0.8826/0.7087  -0.98/-0.35  -0.95/-0.33  -0.02/-0.02  -31.0/-24.1  1.054/0.363   1.086/0.355     1.067/0.402   1.090/0.378
mux2_4 S neg  ff      met2 m1   middle  235     0.3484/0.3022  0.3501/0.3038  -0.49/-0.53  -0.49/-0.53  +0.00/+0.00  -9.9/-16.3   0.086/0.175   0.089/0.179     0.087/0.175   0.089/0.179
mux2_4 S neg  ff      met2 m1   edge    235     0.3268/0.2673  0.3276/0.2687  -0.24/-0.52  -0.24/-0.52  +0.00/+0.00  -5.7/-9.7    0.074/0.129   0.075/0.133     0.075/0.130   0.076/0.134
mux2_4 S neg  ff      met2 m1   middle  470     0.4245/0.4260  0.4274/0.4287  -0.68/-0.63  -0.69/-0.63  +0.00/+0.00  -15.9/-23.6  0.141/0.339   0.137/0.349     0.147/0.342   0.141/0.350
mux2_4 S neg  ff      met2 m1   edge    470     0.3858/0.3604  0.3885/0.3622  -0.71/-0.50  -0.72/-0.52  +0.01/+0.02  -9.1/-14.5   0.110/0.248   0.111/0.256     0.115/0.251   0.113/0.256
mux2_4 S neg  ff      met2 m1   middle  940     0.5817/0.6734  0.5820/0.6813  -0.05/-1.15  -0.07/-1.17  +0.02/+0.02  -23.5/-30.6  0.236/0.671   0.231/0.704     0.295/0.693   0.269/0.709
mux2_4 S neg  ff      met2 m1   edge    940     0.5077/0.5439  0.5071/0.5492  +0.12/-0.98  +0.11/-0.99  +0.01/+0.02  -13.8/-19.6  0.193/0.489   0.178/0.512     0.233/0.505   0.204/0.516
mux2_4 S neg  ff      met2 m1   middle  1880    0.9884/1.1770  0.9619/1.2349  +2.76/-4.70  +2.76/-4.70  +0.01/+0.01  -32.2/-36.1  0.400/1.321   0.350/1.433     0.818/1.497   0.660/1.512
mux2_4 S neg  ff      met2 m1   edge    1880    0.8069/0.9156  0.7907/0.9561  +2.05/-4.23  +2.06/-4.22  -0.01/-0.01  -19.7/-23.9  0.296/0.957   0.266/1.038     0.593/1.084   0.483/1.096
mux2_4 S neg  ff      met3 sub  middle  432.5   0.3529/0.3144  0.3557/0.3159  -0.81/-0.48  -0.81/-0.48  +0.00/+0.00  -12.8/-20.5  0.091/0.194   0.094/0.197     0.091/0.194   0.094/0.197
mux2_4 S neg  ff      met3 sub  edge    432.5   0.3305/0.2744  0.3310/0.2760  -0.17/-0.57  -0.17/-0.57  +0.00/+0.00  -7.3/-12.3   0.077/0.141   0.078/0.144     0.077/0.141   0.078/0.144
mux2_4 S neg  ff      met3 sub  middle  865     0.4288/0.4445  0.4317/0.4471  -0.67/-0.56  -0.66/-0.56  -0.00/-0.01  -20.2/-29.5  0.149/0.376   0.147/0.381     0.150/0.377   0.147/0.381
mux2_4 S neg  ff      met3 sub  edge    865     0.3863/0.3710  0.3900/0.3727  -0.94/-0.45  -0.94/-0.44  -0.01/-0.01  -11.7/-18.3  0.115/0.270   0.116/0.274     0.116/0.271   0.116/0.274
mux2_4 S neg  ff      met3 sub  middle  1730    0.5698/0.6957  0.5704/0.7001  -0.10/-0.63  -0.09/-0.62  -0.01/-0.01  -29.3/-38.0  0.261/0.742   0.258/0.756     0.268/0.745   0.262/0.757
mux2_4 S neg  ff      met3 sub  edge    1730    0.4939/0.5548  0.4946/0.5571  -0.15/-0.42  -0.13/-0.40  -0.01/-0.02  -17.4/-24.4  0.192/0.530   0.194/0.540     0.197/0.532   0.196/0.541
mux2_4 S neg  ff      met3 sub  middle  3460    0.8468/1.1947  0.8498/1.2083  -0.35/-1.13  -0.36/-1.14  +0.01/+0.01  -39.4/-44.7  0.502/1.480   0.490/1.525     0.558/1.499   0.522/1.530
mux2_4 S neg  ff      met3 sub  edge    3460    0.6974/0.9159  0.7003/0.9248  -0.41/-0.96  -0.40/-0.94  -0.02/-0.02  -24.4/-29.6  0.363/1.054   0.355/1.086     0.402/1.067   0.378/1.090
mux2_4 A0     ff      met2 m1   middle  235     0.2612/0.3515  0.2627/0.3499  -0.56/+0.44  -0.56/+0.44  +0.00/+0.00  -18.7/-9.9   0.175/0.092   0.179/0.089     0.175/0.093   0.179/0.089
mux2_4 A0     ff      met2 m1   edge    235     0.2264/0.3299  0.2275/0.3274  -0.49/+0.74  -0.49/+0.74  +0.00/+0.00  -11.4/-5.7   0.130/0.080   0.134/0.075     0.130/0.081   0.134/0.076
mux2_4 A0     ff      met2 m1   middle  470     0.3848/0.4275  0.3875/0.4272  -0.70/+0.06  -0.71/+0.06  +0.00/+0.00  -26.1/-15.9  0.339/0.148   0.349/0.137     0.342/0.155   0.350/0.141
mux2_4 A0     ff      met2 m1   edge    470     0.3192/0.3889  0.3210/0.3884  -0.57/+0.15  -0.59/+0.14  +0.02/+0.01  -16.4/-9.1   0.248/0.117   0.256/0.111     0.250/0.121   0.256/0.113
mux2_4 A0     ff      met2 m1   middle  940     0.6319/0.5838  0.6398/0.5817  -1.24/+0.35  -1.25/+0.33  +0.02/+0.02  -32.6/-23.5  0.672/0.244   0.704/0.231     0.694/0.302   0.709/0.269
mux2_4 A0     ff      met2 m1   edge    940     0.5024/0.5108  0.5079/0.5068  -1.08/+0.78  -1.09/+0.77  +0.02/+0.01  -21.2/-13.8  0.489/0.204   0.511/0.178     0.505/0.241   0.516/0.204
mux2_4 A0     ff      met2 m1   middle  1880    1.1364/0.9870  1.1935/0.9610  -4.79/+2.70  -4.79/+2.70  +0.01/+0.01  -37.3/-32.2  1.318/0.399   1.433/0.350     1.494/0.815   1.512/0.660
mux2_4 A0     ff      met2 m1   edge    1880    0.8743/0.8089  0.9146/0.7899  -4.40/+2.40  -4.39/+2.41  -0.01/-0.01  -25.0/-19.7  0.958/0.308   1.037/0.266     1.085/0.598   1.096/0.483
mux2_4 A0     ff      met3 sub  middle  432.5   0.2734/0.3559  0.2747/0.3556  -0.48/+0.10  -0.48/+0.10  +0.00/+0.00  -23.5/-12.9  0.194/0.097   0.197/0.094     0.194/0.097   0.197/0.094
mux2_4 A0     ff      met3 sub  edge    432.5   0.2335/0.3337  0.2348/0.3309  -0.56/+0.86  -0.56/+0.85  +0.00/+0.00  -14.4/-7.3   0.141/0.084   0.144/0.078     0.141/0.084   0.144/0.078
mux2_4 A0     ff      met3 sub  middle  865     0.4035/0.4318  0.4058/0.4315  -0.56/+0.07  -0.55/+0.07  -0.01/-0.00  -32.5/-20.2  0.375/0.157   0.381/0.147     0.375/0.157   0.381/0.147
mux2_4 A0     ff      met3 sub  edge    865     0.3299/0.3893  0.3314/0.3898  -0.48/-0.14  -0.47/-0.13  -0.01/-0.01  -20.5/-11.7  0.270/0.121   0.274/0.116     0.271/0.122   0.274/0.116
mux2_4 A0     ff      met3 sub  middle  1730    0.6544/0.5721  0.6586/0.5701  -0.63/+0.35  -0.62/+0.36  -0.02/-0.01  -40.4/-29.3  0.743/0.267   0.756/0.258     0.745/0.273   0.756/0.262
mux2_4 A0     ff      met3 sub  edge    1730    0.5132/0.4964  0.5158/0.4944  -0.51/+0.42  -0.48/+0.43  -0.02/-0.01  -26.3/-17.4  0.530/0.199   0.540/0.194     0.532/0.204   0.541/0.196
mux2_4 A0     ff      met3 sub  middle  3460    1.1533/0.8470  1.1667/0.8494  -1.14/-0.28  -1.16/-0.29  +0.02/+0.01  -46.3/-39.4  1.478/0.500   1.525/0.490     1.497/0.556   1.530/0.522
mux2_4 A0     ff      met3 sub  edge    3460    0.8750/0.6995  0.8832/0.6999  -0.94/-0.05  -0.91/-0.03  -0.02/-0.02  -31.0/-24.4  1.054/0.370   1.086/0.355     1.068/0.408   1.090/0.378
nor3_1 A      ff      met2 m1   middle  22.5    0.1197/0.2952  0.1184/0.2958  +1.11/-0.23  +1.11/-0.22  -0.00/-0.00  -2.9/-2.0    0.046/0.259   0.047/0.265     0.046/0.259   0.047/0.265
nor3_1 A      ff      met2 m1   edge    22.5    0.1122/0.2608  0.1106/0.2609  +1.43/-0.04  +1.43/-0.04  +0.00/+0.00  -1.8/-1.4    0.042/0.213   0.043/0.219     0.042/0.213   0.043/0.219
nor3_1 A      ff      met2 m1   middle  45      0.1440/0.4143  0.1437/0.4166  +0.22/-0.57  +0.21/-0.59  +0.01/+0.02  -6.5/-3.5    0.061/0.421   0.062/0.432     0.061/0.421   0.062/0.432
nor3_1 A      ff      met2 m1   edge    45      0.1310/0.3486  0.1300/0.3503  +0.75/-0.47  +0.75/-0.47  -0.00/-0.00  -4.0/-2.6    0.053/0.328   0.054/0.339     0.053/0.328   0.054/0.339
nor3_1 A      ff      met2 m1   middle  90      0.1897/0.6423  0.1908/0.6472  -0.57/-0.76  -0.57/-0.75  -0.00/-0.01  -12.7/-5.0   0.096/0.758   0.096/0.766     0.096/0.758   0.096/0.766
nor3_1 A      ff      met2 m1   edge    90      0.1646/0.5172  0.1651/0.5204  -0.30/-0.60  -0.30/-0.59  -0.01/-0.01  -8.0/-4.1    0.076/0.571   0.077/0.580     0.076/0.571   0.077/0.580
nor3_1 A      ff      met2 m1   middle  180     0.2789/1.0785  0.2799/1.0902  -0.36/-1.07  -0.36/-1.07  +0.00/-0.00  -19.7/-6.4   0.175/1.430   0.173/1.435     0.175/1.430   0.174/1.435
nor3_1 A      ff      met2 m1   edge    180     0.2305/0.8387  0.2315/0.8461  -0.45/-0.88  -0.45/-0.88  +0.00/-0.00  -13.0/-5.5   0.131/1.056   0.130/1.063     0.131/1.056   0.130/1.063
nor3_1 A      ff      met3 sub  middle  38.75   0.1210/0.3009  0.1196/0.3016  +1.13/-0.24  +1.13/-0.24  +0.00/+0.00  -3.5/-2.3    0.047/0.267   0.048/0.273     0.047/0.267   0.048/0.273
nor3_1 A      ff      met3 sub  edge    38.75   0.1127/0.2633  0.1112/0.2635  +1.38/-0.08  +1.38/-0.08  +0.00/+0.00  -2.1/-1.7    0.042/0.216   0.044/0.222     0.042/0.216   0.044/0.222
nor3_1 A      ff      met3 sub  middle  77.5    0.1460/0.4250  0.1458/0.4274  +0.12/-0.58  +0.12/-0.58  +0.00/+0.00  -7.8/-4.0    0.062/0.442   0.063/0.447     0.062/0.442   0.063/0.447
nor3_1 A      ff      met3 sub  edge    77.5    0.1319/0.3532  0.1309/0.3551  +0.72/-0.53  +0.72/-0.53  +0.00/-0.00  -4.8/-3.1    0.053/0.341   0.054/0.346     0.053/0.341   0.054/0.346
nor3_1 A      ff      met3 sub  middle  155     0.1934/0.6625  0.1946/0.6676  -0.59/-0.77  -0.60/-0.78  +0.00/+0.01  -15.3/-5.8   0.100/0.792   0.099/0.796     0.100/0.792   0.099/0.796
nor3_1 A      ff      met3 sub  edge    155     0.1661/0.5261  0.1666/0.5295  -0.34/-0.65  -0.33/-0.63  -0.01/-0.01  -9.8/-4.9    0.078/0.589   0.078/0.593     0.078/0.589   0.078/0.593
nor3_1 A      ff      met3 sub  middle  310     0.2854/1.1168  0.2863/1.1290  -0.31/-1.08  -0.31/-1.08  -0.00/-0.00  -23.9/-7.2   0.182/1.492   0.180/1.495     0.182/1.492   0.180/1.495
nor3_1 A      ff      met3 sub  edge    310     0.2329/0.8555  0.2340/0.8632  -0.46/-0.90  -0.47/-0.90  +0.00/+0.00  -15.9/-6.5   0.134/1.083   0.132/1.089     0.134/1.083   0.132/1.089
nor3_1 C      ff      met2 m1   middle  22.5    0.1129/0.2634  0.1120/0.2641  +0.83/-0.24  +0.83/-0.24  +0.00/-0.00  -3.4/-2.2    0.043/0.259   0.044/0.265     0.043/0.259   0.044/0.265
nor3_1 C      ff      met2 m1   edge    22.5    0.1047/0.2291  0.1036/0.2292  +1.03/-0.03  +1.03/-0.03  +0.00/+0.00  -2.2/-1.6    0.039/0.213   0.040/0.218     0.039/0.213   0.040/0.218
nor3_1 C      ff      met2 m1   middle  45      0.1378/0.3825  0.1379/0.3849  -0.11/-0.63  -0.12/-0.65  +0.01/+0.02  -7.1/-3.8    0.058/0.421   0.058/0.432     0.058/0.421   0.058/0.432
nor3_1 C      ff      met2 m1   edge    45      0.1246/0.3168  0.1241/0.3185  +0.39/-0.52  +0.39/-0.52  +0.00/-0.00  -4.5/-2.9    0.050/0.328   0.050/0.339     0.050/0.328   0.050/0.339
nor3_1 C      ff      met2 m1   middle  90      0.1834/0.6101  0.1849/0.6155  -0.80/-0.88  -0.79/-0.87  -0.01/-0.01  -13.4/-5.3   0.092/0.757   0.092/0.766     0.093/0.757   0.092/0.766
nor3_1 C      ff      met2 m1   edge    90      0.1585/0.4854  0.1592/0.4887  -0.47/-0.68  -0.47/-0.67  -0.01/-0.01  -8.5/-4.4    0.073/0.571   0.072/0.580     0.073/0.571   0.073/0.580
nor3_1 C      ff      met2 m1   middle  180     0.2722/1.0461  0.2737/1.0587  -0.57/-1.19  -0.57/-1.19  +0.00/+0.00  -20.5/-6.6   0.171/1.429   0.168/1.435     0.171/1.429   0.168/1.435
nor3_1 C      ff      met2 m1   edge    180     0.2240/0.8063  0.2254/0.8145  -0.61/-1.01  -0.61/-1.01  +0.00/-0.00  -13.6/-5.8   0.127/1.056   0.125/1.063     0.127/1.056   0.125/1.063
nor3_1 C      ff      met3 sub  middle  38.75   0.1142/0.2691  0.1133/0.2698  +0.82/-0.25  +0.82/-0.26  +0.00/+0.00  -4.1/-2.6    0.044/0.267   0.045/0.273     0.044/0.267   0.045/0.273
nor3_1 C      ff      met3 sub  edge    38.75   0.1053/0.2316  0.1043/0.2318  +1.03/-0.07  +1.03/-0.07  +0.00/+0.00  -2.6/-1.9    0.039/0.216   0.040/0.222     0.039/0.216   0.040/0.222
nor3_1 C      ff      met3 sub  middle  77.5    0.1397/0.3932  0.1400/0.3957  -0.20/-0.64  -0.20/-0.65  +0.00/+0.00  -8.5/-4.3    0.059/0.442   0.060/0.447     0.059/0.442   0.060/0.447
nor3_1 C      ff      met3 sub  edge    77.5    0.1255/0.3215  0.1250/0.3234  +0.39/-0.59  +0.39/-0.59  +0.00/+0.00  -5.4/-3.4    0.051/0.341   0.051/0.346     0.051/0.341   0.051/0.346
nor3_1 C      ff      met3 sub  middle  155     0.1871/0.6302  0.1886/0.6360  -0.82/-0.91  -0.83/-0.92  +0.00/+0.01  -16.2/-6.1   0.096/0.792   0.095/0.796     0.096/0.792   0.095/0.796
nor3_1 C      ff      met3 sub  edge    155     0.1600/0.4942  0.1608/0.4978  -0.48/-0.73  -0.47/-0.72  -0.01/-0.01  -10.3/-5.2   0.075/0.589   0.074/0.593     0.075/0.589   0.074/0.593
nor3_1 C      ff      met3 sub  middle  310     0.2787/1.0842  0.2801/1.0975  -0.51/-1.22  -0.51/-1.21  -0.00/-0.00  -24.9/-7.5   0.178/1.491   0.175/1.495     0.178/1.491   0.175/1.495
nor3_1 C      ff      met3 sub  edge    310     0.2264/0.8230  0.2279/0.8316  -0.62/-1.04  -0.62/-1.04  +0.00/+0.00  -16.6/-6.7   0.130/1.082   0.128/1.089     0.130/1.082   0.128/1.089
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
     - 1292 to 1292, 19.0
     - 584 to 584, 19.2
     - 4698 to 4698, 6.3
     - 10334 to 10334, 14.6
   * - met3 over sub, N = 7
     - ss
     - 1292 to 1292, 18.8
     - 570 to 570, 26.8
     - 4698 to 4698, 6.3
     - 10334 to 10334, 14.6
   * - met2 over met1, N = 5
     - ff
     - 849 to 849, 10.1
     - 257 to 265, 18.1
     - 2154 to 2154, 2.7
     - 6793 to 6793, 8.8
   * - met3 over sub, N = 7
     - ff
     - 849 to 850, 9.9
     - 246 to 252, 22.1
     - 2154 to 2154, 2.7
     - 6793 to 6794, 8.8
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
and both networks run with the same window and step. These step runs were made on the cells of
the characterisation before section 15.1's ngspice mode and step, and were not made again.

The figures below come from the full ``make run`` of commit ``855996c`` on 6 cores (673 s, of which
the crosstalk stage took 28 s), in its ``build/crosstalk/`` tables ``results.csv``,
``references.csv``, ``picks.csv``, ``sweep.csv`` and ``drivers.csv``.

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
     - 0.0110
     - met2, victim 2 rising, every other line, cells
     - 787.45 / 787.89
   * - ``xtalk_glitch``
     - ff
     - 288
     - 0.0310
     - met2, victim 0 falling, every other line, cells
     - 1097.85 / 1096.15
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
against four buf_8 aggressors lets it move by 1,750 mV of 1,950 mV at ff (met2, victim 2 falling),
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
     - 560.3 / 560.3
     - fall, lines 1,2
     - 559.2 / 559.2
     - fall, every other
     - 0.0106 (cells, rise, lines 1,2,3,4)
   * - magic
     - met2 over met1, N = 5
     - ss
     - 1
     - 929.0 / 929.1
     - fall, lines 0,2,3
     - 956.2 / 956.2
     - fall, every other
     - 0.0038 (linear, rise, lines 0,2,3,4)
   * - magic
     - met2 over met1, N = 5
     - ss
     - 2
     - 948.5 / 948.6
     - fall, every other
     - 977.7 / 977.8
     - fall, every other
     - 0.0110 (cells, rise, lines 0,1,3,4)
   * - magic
     - met2 over met1, N = 5
     - ss
     - 3
     - 929.0 / 929.1
     - fall, lines 1,2,4
     - 956.2 / 956.2
     - fall, every other
     - 0.0038 (linear, rise, lines 0,1,2,4)
   * - magic
     - met2 over met1, N = 5
     - ss
     - 4
     - 560.3 / 560.3
     - fall, lines 2,3
     - 559.2 / 559.2
     - fall, every other
     - 0.0106 (cells, rise, lines 0,1,2,3)
   * - magic
     - met3 over sub, N = 7
     - ss
     - 3
     - 1490.3 / 1490.3
     - fall, every other
     - 1516.2 / 1516.2
     - fall, every other
     - 0.0012 (linear, rise, lines 0,1,5,6)
   * - magic
     - met2 over met1, N = 5
     - ff
     - 0
     - 1087.4 / 1087.4
     - fall, lines 1,2,3
     - 1096.1 / 1097.8
     - fall, every other
     - 0.0310 (cells, fall, lines 1,2,3,4)
   * - magic
     - met2 over met1, N = 5
     - ff
     - 1
     - 1627.4 / 1627.7
     - fall, every other
     - 1670.4 / 1670.9
     - fall, every other
     - 0.0075 (linear, fall, lines 3)
   * - magic
     - met2 over met1, N = 5
     - ff
     - 2
     - 1711.8 / 1712.1
     - fall, every other
     - 1750.3 / 1752.8
     - fall, every other
     - 0.0282 (cells, fall, lines 0,1,3,4)
   * - magic
     - met2 over met1, N = 5
     - ff
     - 3
     - 1627.4 / 1627.7
     - fall, every other
     - 1670.4 / 1670.9
     - fall, every other
     - 0.0075 (linear, fall, lines 1)
   * - magic
     - met2 over met1, N = 5
     - ff
     - 4
     - 1087.4 / 1087.4
     - fall, lines 1,2,3
     - 1096.1 / 1097.8
     - fall, every other
     - 0.0310 (cells, fall, lines 0,1,2,3)
   * - magic
     - met3 over sub, N = 7
     - ff
     - 3
     - 1883.5 / 1883.5
     - fall, every other
     - 1898.6 / 1898.6
     - fall, every other
     - 0.0024 (linear, rise, lines 0,1,5,6)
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
0.7% (victim 0 falling at ss: 560.3 mV with lines 1 and 2 against 556.6 mV with all four). Magic
couples facing edges only, so a line past the first neighbour acts on the victim only through the
lines between, and a line at rest through buf_8's stronger falling or rising driver damps those
lines less than one that switches. The largest glitch of each direction over all victims was an
all-aggressor case on every bus and corner, so the cells replay those cases alone. The share is
printed by the stretch row
``xtalk_all_together`` (0.83 at tt and ff, 0.5 at ss on the Magic buses).

18.4 Linear drivers against cells
---------------------------------

Each case replayed with cells is also a linear case, so the two drivers meet on the same
reference network below. The linear drivers read from 6.3% low to 6.3% high; the cells give the
larger glitch in 30 of the 38 cases. A linear holder keeps one resistance while the inv_1 holding
the victim starts in its linear region and weakens as the glitch grows, and the buf_8 aggressor's
edge is not a ramp through a resistor. The stretch rows ``xtalk_linear_gap`` (-4.9%, -6.3% and
+6.3% at tt, ss and ff, the largest of each corner) and ``xtalk_solver_linear_gap`` (-3.5%)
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
met2 over met1, N = 5  ss      0       rise       1,2,3,4      442.9      416.7     -6.3
met2 over met1, N = 5  ss      0       fall       1,2,3,4      556.6      559.2     +0.5
met2 over met1, N = 5  ss      1       rise       0,2,3,4      745.4      750.3     +0.7
met2 over met1, N = 5  ss      1       fall       0,2,3,4      926.6      956.2     +3.1
met2 over met1, N = 5  ss      2       rise       0,1,3,4      774.2      787.9     +1.7
met2 over met1, N = 5  ss      2       fall       0,1,3,4      948.5      977.7     +3.0
met2 over met1, N = 5  ss      3       rise       0,1,2,4      745.4      750.3     +0.7
met2 over met1, N = 5  ss      3       fall       0,1,2,4      926.6      956.2     +3.1
met2 over met1, N = 5  ss      4       rise       0,1,2,3      442.9      416.7     -6.3
met2 over met1, N = 5  ss      4       fall       0,1,2,3      556.6      559.2     +0.5
met3 over sub, N = 7   ss      3       rise       0,1,2,4,5,6  1321.4     1391.5    +5.0
met3 over sub, N = 7   ss      3       fall       0,1,2,4,5,6  1490.3     1516.2    +1.7
met2 over met1, N = 5  ff      0       rise       1,2,3,4      853.8      829.2     -3.0
met2 over met1, N = 5  ff      0       fall       1,2,3,4      1083.1     1096.1    +1.2
met2 over met1, N = 5  ff      1       rise       0,2,3,4      1284.7     1350.4    +4.9
met2 over met1, N = 5  ff      1       fall       0,2,3,4      1627.4     1670.4    +2.6
met2 over met1, N = 5  ff      2       rise       0,1,3,4      1376.0     1469.3    +6.3
met2 over met1, N = 5  ff      2       fall       0,1,3,4      1711.8     1750.3    +2.2
met2 over met1, N = 5  ff      3       rise       0,1,2,4      1284.7     1350.4    +4.9
met2 over met1, N = 5  ff      3       fall       0,1,2,4      1627.4     1670.4    +2.6
met2 over met1, N = 5  ff      4       rise       0,1,2,3      853.8      829.2     -3.0
met2 over met1, N = 5  ff      4       fall       0,1,2,3      1083.1     1096.1    +1.2
met3 over sub, N = 7   ff      3       rise       0,1,2,4,5,6  1590.3     1671.9    +4.9
met3 over sub, N = 7   ff      3       fall       0,1,2,4,5,6  1883.5     1898.6    +0.8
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
     - 0.0552
     - linear, victim 3 rise, lines 0,2,6
     - 496.9 / 498.2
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
below come from the ``faults`` check of ``signoff run signoff/enfringe.toml`` on the build of
this section. Each must move the row by three times its bound.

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
the quiet lines are held by their inverters through their own lines: 0.2% to 54.7% (section 17.3,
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
208 s, 69 s against the 75 s that DR90 estimated (section 14.1). In CI's run of ``4bdfe12``, in the kit's ngspice
mode, the stage took 85 s on 2 cores.
