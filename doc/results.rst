..
   ---------------------------------------------------------------------------
   results.rst: use case 1 figures and the runs that made them
   ---------------------------------------------------------------------------

=====================================
Use case 1: the sky130A routing stack
=====================================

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

The same buses are also solved by the project's 2D field solver (section 5), which sees every
neighbour, at N = 3, 5, ..., 21. The three met2 families are solved at both fit widths and every
fit spacing, and the other 22 at min width and three spacings: 1, 3 and 8 times the minimum, the
widest replaced on met5 by 4 times, its widest fit spacing below the 8 um halo. Every family is
solved at tt, and the four two-plane families at ss and ff too (section 5). The solver's per-line
table goes through the same parser and per-length step as Magic's, so the settling count, the
plots and the paper's figures are taken from both extractors alike.

Every figure below was made by the commands named with it, on a clean clone of commit
``f587270`` with an empty HOME, on 2 cores (``taskset -c 0,1``), by ``.ci/run``. Its ``make run``
wrote ``build/``, and ``signoff run signoff/enfringe.toml`` wrote
``build/signoff/enfringe/report.json``. The summary tables were printed from that build by
``python -m enfringe.doctables build``.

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
style. They pass into the ss and ff models and into the ``set_layer_rc`` files of section 11,
whose ss values are therefore not a slow corner on every layer (design review DR34).

5. Field solver
===============

The solver takes the cross-section of a bus, with its lines as conductors, the lower plane's top
face (or the substrate at z = 0) as a grounded floor and, between two planes, the upper plane's
bottom face as a grounded ceiling. Both planes span the whole box. The bus sits in a grounded box
whose side walls, and lid where there is no upper plane, lie 40 um plus ten times the bus span
from the bus. Laplace's equation is solved by node-centred finite volumes on a graded tensor grid
(5-point stencil, ``scipy.sparse`` LU, one factorisation and one solve per line), and the charge
on each line gives the full N x N capacitance matrix per um.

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
to, and the settling count of c_ground is judged against it.

A 2D solve has no line end, so each structure's file holds the per-um values times its length,
and the solver's end terms come out zero.

6. Solver accuracy
==================

Every figure of the solver is checked in two ways at tt (``build/solver/tt/accuracy.csv``), on the
middle line's c_ground and every c_couple_k above 1% of it. The grid check solves a 5-line bus
and the endless bus again with every cell split in four. The box check solves buses again with
the box four times as far out. For the met2 families the grid is checked at the four corners of
the width and spacing sweep (W = 0.14 and 0.28 um, S = 0.14 and 1.12 um), and the box on the 3-,
13- and 21-line buses there and on every bus of the widest pitch. For the other families the grid
is checked at min width at the least and widest solver spacing, and the box on the 3-, 13- and
21-line buses of the widest spacing, where the bus span is largest. The grid does not depend on
the corner, so the checks are not repeated at ss and ff. The specification's limit on both is
0.5%. The worst changes per family are given below.

.. list-table::
   :header-rows: 1

   * - family
     - cases
     - grid worst (%)
     - at
     - box worst (%)
     - at
   * - li1_over_sub
     - 7
     - 0.412
     - li1_over_sub_w0p17_s0p17_n5
     - 0.035
     - li1_over_sub_w0p17_s1p36_n3
   * - met1_over_sub
     - 7
     - 0.273
     - met1_over_sub_w0p14_s1p12_n5
     - 0.169
     - met1_over_sub_w0p14_s1p12_n13
   * - met1_over_li1
     - 7
     - 0.310
     - met1_over_li1_w0p14_s1p12_n5
     - 0.033
     - met1_over_li1_w0p14_s1p12_n13
   * - met2_over_sub
     - 27
     - 0.269
     - met2_over_sub_w0p14_s1p12_n5
     - 0.193
     - met2_over_sub_w0p28_s1p12_n17
   * - met2_over_li1
     - 7
     - 0.276
     - met2_over_li1_w0p14_s1p12_n5
     - 0.100
     - met2_over_li1_w0p14_s1p12_n13
   * - met2_over_met1
     - 27
     - 0.321
     - met2_over_met1_w0p14_s1p12_n5
     - 0.074
     - met2_over_met1_w0p28_s1p12_n5
   * - met3_over_sub
     - 7
     - 0.260
     - met3_over_sub_w0p3_s2p4_n5
     - 0.211
     - met3_over_sub_w0p3_s2p4_n13
   * - met3_over_li1
     - 7
     - 0.264
     - met3_over_li1_w0p3_s2p4_n5
     - 0.077
     - met3_over_li1_w0p3_s2p4_n13
   * - met3_over_met1
     - 7
     - 0.273
     - met3_over_met1_w0p3_s2p4_n5
     - 0.055
     - met3_over_met1_w0p3_s2p4_n3
   * - met3_over_met2
     - 7
     - 0.312
     - met3_over_met2_w0p3_s2p4_n5
     - 0.055
     - met3_over_met2_w0p3_s2p4_n3
   * - met4_over_sub
     - 7
     - 0.258
     - met4_over_sub_w0p3_s2p4_n5
     - 0.231
     - met4_over_sub_w0p3_s2p4_n13
   * - met4_over_li1
     - 7
     - 0.260
     - met4_over_li1_w0p3_s2p4_n5
     - 0.215
     - met4_over_li1_w0p3_s2p4_n13
   * - met4_over_met1
     - 7
     - 0.260
     - met4_over_met1_w0p3_s2p4_n5
     - 0.128
     - met4_over_met1_w0p3_s2p4_n13
   * - met4_over_met2
     - 7
     - 0.263
     - met4_over_met2_w0p3_s2p4_n5
     - 0.077
     - met4_over_met2_w0p3_s2p4_n13
   * - met4_over_met3
     - 7
     - 0.314
     - met4_over_met3_w0p3_s2p4_n5
     - 0.056
     - met4_over_met3_w0p3_s2p4_n3
   * - met5_over_sub
     - 7
     - 0.250
     - met5_over_sub_w1p6_s1p6_n5
     - 0.096
     - met5_over_sub_w1p6_s6p4_n3
   * - met5_over_li1
     - 7
     - 0.253
     - met5_over_li1_w1p6_s1p6_n5
     - 0.092
     - met5_over_li1_w1p6_s6p4_n3
   * - met5_over_met1
     - 7
     - 0.258
     - met5_over_met1_w1p6_s6p4_n5
     - 0.090
     - met5_over_met1_w1p6_s6p4_n3
   * - met5_over_met2
     - 7
     - 0.268
     - met5_over_met2_w1p6_s6p4_n5
     - 0.089
     - met5_over_met2_w1p6_s6p4_n3
   * - met5_over_met3
     - 7
     - 0.293
     - met5_over_met3_w1p6_s6p4_n5
     - 0.088
     - met5_over_met3_w1p6_s6p4_n3
   * - met5_over_met4
     - 7
     - 0.355
     - met5_over_met4_w1p6_s6p4_n5
     - 0.092
     - met5_over_met4_w1p6_s6p4_n3
   * - met1_between_li1_met2
     - 7
     - 0.395
     - met1_between_li1_met2_w0p14_s1p12_n5
     - 0.000
     - met1_between_li1_met2_w0p14_s1p12_n3
   * - met2_between_met1_met3
     - 27
     - 0.382
     - met2_between_met1_met3_w0p14_s1p12_n5
     - 0.001
     - met2_between_met1_met3_w0p14_s0p14_n3
   * - met3_between_met2_met4
     - 7
     - 0.239
     - met3_between_met2_met4_w0p3_s0p3_n5
     - 0.000
     - met3_between_met2_met4_w0p3_s2p4_n3
   * - met4_between_met3_met5
     - 7
     - 0.239
     - met4_between_met3_met5_w0p3_s0p3_n5
     - 0.000
     - met4_between_met3_met5_w0p3_s2p4_n3

The signoff figures are ``solver.pitch_error_pct = 0.411505`` and
``solver.box_error_pct = 0.23082`` (rows ``solver_pitch_error`` and ``solver_box_error``, both
met). The solver was also compared with parallel plates, which it gives exactly, and the
endless bus with the tail of the finite series (``tests/test_fieldsolver.py``). Over met1 a fit
of c + a / (N + b) through N = 9 to 21 must meet the endless bus within 1%, and a separate run of
the same fit gave 0.29%. Between planes the endless bus must equal the middle line of a 9-line
bus within 0.05%.

7. Neighbour settling
=====================

The settling count K is the smallest number of neighbours on each side beyond which the middle
line's c_ground and c_couple_1 both stay within 1% of their settled values
(``build/model/CORNER/settling.csv``). The solver's c_ground is judged against the endless bus of
section 5 and its c_couple_1 against N = 21. Magic's values are judged against its largest N
(15). A count reads "more than 10" where the 21-line bus is still 1% or more from the endless
bus. The table below gives every family's counts at min width. The last column compares the
two-plane families' ss and ff solves with tt; the one-plane families take tt's counts at every
corner (section 5).

.. list-table::
   :header-rows: 1

   * - family
     - H (um)
     - Magic K, every corner
     - solver K at tt, min width, least and widest S (um), N = 21 against the endless bus
     - solver, ss and ff solves
   * - li1_over_sub
     - 0.936
     - 1
     - 0.17: more than 10 (+13.99%); 1.36: more than 10 (+2.91%)
     - as tt
   * - met1_over_sub
     - 1.376
     - 1
     - 0.14: more than 10 (+21.99%); 1.12: more than 10 (+6.19%)
     - as tt
   * - met1_over_li1
     - 0.340
     - 1
     - 0.14: more than 10 (+6.33%); 1.12: more than 10 (+1.75%)
     - as tt
   * - met2_over_sub
     - 2.006
     - 1
     - 0.14: more than 10 (+30.92%); 1.12: more than 10 (+8.73%)
     - as tt
   * - met2_over_li1
     - 0.970
     - 1
     - 0.14: more than 10 (+16.17%); 1.12: more than 10 (+4.49%)
     - as tt
   * - met2_over_met1
     - 0.270
     - 1
     - 0.14: more than 10 (+5.13%); 1.12: more than 10 (+1.43%)
     - as tt
   * - met3_over_sub
     - 2.786
     - 1
     - 0.3: more than 10 (+20.82%); 2.4: more than 10 (+5.93%)
     - as tt
   * - met3_over_li1
     - 1.750
     - 1
     - 0.3: more than 10 (+13.82%); 2.4: more than 10 (+3.89%)
     - as tt
   * - met3_over_met1
     - 1.050
     - 1
     - 0.3: more than 10 (+8.75%); 2.4: more than 10 (+2.47%)
     - as tt
   * - met3_over_met2
     - 0.420
     - 1
     - 0.3: more than 10 (+3.81%); 2.4: more than 10 (+1.15%)
     - as tt
   * - met4_over_sub
     - 4.021
     - 1
     - 0.3: more than 10 (+28.95%); 2.4: more than 10 (+8.26%)
     - as tt
   * - met4_over_li1
     - 2.985
     - 1
     - 0.3: more than 10 (+22.13%); 2.4: more than 10 (+6.31%)
     - as tt
   * - met4_over_met1
     - 2.285
     - 1
     - 0.3: more than 10 (+17.49%); 2.4: more than 10 (+4.95%)
     - as tt
   * - met4_over_met2
     - 1.655
     - 1
     - 0.3: more than 10 (+13.16%); 2.4: more than 10 (+3.70%)
     - as tt
   * - met4_over_met3
     - 0.390
     - 1
     - 0.3: more than 10 (+3.56%); 2.4: more than 10 (+1.09%)
     - as tt
   * - met5_over_sub
     - 5.371
     - 1
     - 1.6: more than 10 (+8.99%); 6.4: more than 10 (+3.73%)
     - as tt
   * - met5_over_li1
     - 4.335
     - 1
     - 1.6: more than 10 (+7.41%); 6.4: more than 10 (+3.02%)
     - as tt
   * - met5_over_met1
     - 3.635
     - 1
     - 1.6: more than 10 (+6.32%); 6.4: more than 10 (+2.53%)
     - as tt
   * - met5_over_met2
     - 3.005
     - 1
     - 1.6: more than 10 (+5.32%); 6.4: more than 10 (+2.10%)
     - as tt
   * - met5_over_met3
     - 1.740
     - 1
     - 1.6: more than 10 (+3.24%); 6.4: more than 10 (+1.22%)
     - as tt
   * - met5_over_met4
     - 0.505
     - 1
     - 1.6: more than 10 (+1.09%); 6.4: 4 (+0.38%)
     - as tt
   * - met1_between_li1_met2
     - 0.340 / 0.270
     - 1
     - 0.14: 2 (-0.00%); 1.12: 1 (+0.00%)
     - ss: 0 of 3 differ; ff: 0 of 3 differ
   * - met2_between_met1_met3
     - 0.270 / 0.420
     - 1
     - 0.14: 2 (+0.00%); 1.12: 1 (+0.00%)
     - ss: 1 of 14 differ; ff: 0 of 14 differ
   * - met3_between_met2_met4
     - 0.420 / 0.390
     - 1
     - 0.3: 1 (+0.00%); 2.4: 1 (+0.00%)
     - ss: 0 of 3 differ; ff: 0 of 3 differ
   * - met4_between_met3_met5
     - 0.390 / 0.505
     - 1
     - 0.3: 1 (+0.00%); 2.4: 1 (+0.00%)
     - ss: 0 of 3 differ; ff: 0 of 3 differ

The plane decides whether the extra lines matter. Between two planes they do not: every
two-plane family settles at one or two neighbours each side, and its 21-line bus lies within
0.01% of the endless bus. Over one plane they do at every height in the stack. Every one-plane
family reads "more than 10" at min spacing, from the nearest plane (met2 over met1, H = 0.27 um,
5.1% above the endless bus; met3 over met2, H = 0.42 um, 3.8%) to bare substrate (met2 over
substrate, H = 2.0 um, 31%). The distance falls as the spacing grows, and only met5 over met4,
whose 1.6 um lines lie 0.5 um over their plane, settles inside the series, at six and four
neighbours at its two wider spacings, both counts within the solver's own error (below). Magic
counts one neighbour in every case at every corner, by construction.

The two-plane solves at ss and ff give tt's count in every case but one: met2 between met1 and
met3 at W 0.14, S 0.28 um reads K = 2 at tt and K = 1 at ss. It is one of the counts
whose deciding change lies nearer the 1% threshold than the solver's own error.

The met2 families are solved at both widths and every fit spacing. The table gives the solver's
count and how far its 21-line bus lies above the endless bus at tt. Magic gives K = 1 in all 42
cases.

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
of their neighbours. The solver's c_couple_1 settles at K = 1 between two planes and K = 2 over
one plane, in every case of every family.

The field solver answers the question, and Magic does not. Magic couples a line only to the
facing edge of its nearest neighbour and shields fringe with the nearest shape only, so its
middle line has exactly equal values in every bus and settles at one neighbour by construction.
The solver shows that the plane decides. Between met1 and met3 one or two neighbours each side
are enough. Over a single plane the middle line's c_ground is still falling at 21 lines, 1.3% to
5.1% above the endless bus over met1 and 7.9% to 31% over bare substrate, so more than ten
neighbours each side would have to be counted for 1%. Judged against N = 21 instead, the same
series would read K = 6 to 9 over one plane in 18 of 28 cases, which is why the endless bus is the
reference (design review DR27).

Nine solver counts at tt turn on a change nearer the threshold than the solver's own error, the
worst grid change plus the worst box change of c_ground over every family (0.374%), and
``build/report_tt.md`` lists them. Three are of met2 (between met1 and met3 at W 0.14, S 0.28 um
and at W 0.28, S 0.14 um, and over met1 at W 0.28, S 1.12 um), two are at the widest spacing of
met3 over met2 and met4 over met3, one is met5 over met3 at 6.4 um, and three are the counts of
met5 over met4, including its six and four. Their counts may move by one with a finer solve.

The plots in ``build/plots/tt/`` show c_ground and c_couple_1 against line position (N = 15) and
against N, with the endless bus dotted, and c_couple_k / c_couple_1 against k, for both
extractors (solid: solver, dashed: Magic).

8. Couplings past the first neighbour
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
what the three-line delay figures of section 9 do.

9. The neighbourhood paper's figures on sky130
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
does. The bus deck simulates every line of the 3-line or 15-line bus with every coupling. Magic's
values are each corner's own extraction. The met2 families over one plane are solved at tt only
(section 5), so the solver's figures use the tt wire values with each corner's transistor
models. The figures are those of the ``recompute`` bench (``signoff run signoff/enfringe.toml``).

The c_ground change of the middle line from 3 to 15 lines is 0% over both planes in Magic at
every corner, and -16.37% over met1 and -54.20% over bare substrate in the solver. The delays
are given below.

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
     - -0.08
     - +10.09
     - +1.21
     - +3.30
   * - ss
     - solver
     - -1.84
     - -4.00
     - +4.65
     - +3.48
   * - ff
     - Magic
     - +8.14
     - +7.58
     - +4.76
     - +0.37
   * - ff
     - solver
     - -1.67
     - -3.62
     - +4.85
     - +3.56

Magic's three-line figures move much with the corner (near: -0.08% at ss, +8.14% at ff),
because in the 3-line bus the neighbours are edge lines, and the gap between an edge line's open
fringe and an inner line's shielded fringe differs between the styles. The solver's figures,
with the same tt wire values at every corner, move by less than half a point.

The three-line deck gives the wrong sign with the solver's values, because the 15-line middle
line loses the couplings past its first neighbour (section 8) and its two neighbours lose their
coupling to the next lines out. With Magic's values the three-line deck overstates the far-plane
change, because its 3-line neighbours are edge lines, whose c_ground over substrate is 41.4 aF/um
against 4.8 aF/um for an inner line. The bus deck is the figure to use. On sky130 met2, counting
the whole bus moves the delay of a 10 mm line by 3.5% to 4.9% in the solver and by 0.4% to 4.8%
in Magic at the three corners, against the paper's 15% and 23%. The
bus deck equals the three-line deck to 1e-4 when the far coupling is zero
(``tests/test_recompute.py``).

10. Magic, field solver and OpenRCX rules
=========================================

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

11. Layer RC for OpenROAD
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

12. Run times
=============

The run times below were measured on 2 cores (``taskset -c 0,1``) on the clean clone of section 1
(``build/run_times.csv`` and the CI log). The budget of the plan held 780 field solves of 0.5 s
and a sampled Magic sweep at ss and ff. Magic is not sampled at any corner, because its whole
sweep of three corners takes 4.6 minutes, and the field solver is not sampled either, because
at ss and ff it solves the four two-plane families only (section 5). CI therefore runs
the same full ``make run`` as a user does.

.. list-table::
   :header-rows: 1

   * - corner
     - stage
     - wall time (s)
   * - tt
     - Magic extraction
     - 112
   * - tt
     - layer RC fit and held-out errors
     - 36
   * - tt
     - set_layer_rc and kit rules
     - 9
   * - tt
     - field solver, settling series
     - 840
   * - tt
     - field solver, endless bus
     - 2
   * - tt
     - field solver, grid and box checks
     - 704
   * - tt
     - settling, comparison, plots and report
     - 97
   * - ss
     - Magic extraction
     - 86
   * - ss
     - layer RC fit and held-out errors
     - 17
   * - ss
     - set_layer_rc and kit rules
     - 7
   * - ss
     - field solver, settling series
     - 80
   * - ss
     - field solver, endless bus
     - 0
   * - ss
     - settling, comparison, plots and report
     - 7
   * - ff
     - Magic extraction
     - 76
   * - ff
     - layer RC fit and held-out errors
     - 19
   * - ff
     - set_layer_rc and kit rules
     - 6
   * - ff
     - field solver, settling series
     - 88
   * - ff
     - field solver, endless bus
     - 0
   * - ff
     - settling, comparison, plots and report
     - 10
   * - all
     - whole run
     - 2195

The steps of the CI run are given below. The virtual environment was built by its first step.

.. list-table::
   :header-rows: 1

   * - step
     - work
     - time
   * - ``make test`` (with the venv build)
     - pip install, 297 tests
     - 114 s
   * - ``make run``
     - 25 families at three corners: Magic, fit, ``set_layer_rc``, kit rules, field solver, plots
     - 2,198 s
   * - ``signoff run signoff/enfringe.toml``
     - ``fit``, ``solver`` and ``kit_rc`` benches, ``recompute`` bench at three corners
     - 367 s
   * - ``.ci/run``
     - all of the above and the open-items check
     - 2,681 s

The field solver takes most of the run: the tt settling series (1,080 buses) and the grid and box
checks (235 cases, two solves each). The specification's limit on a CI run is 60 minutes, and
the project samples the tt sweep too once a run takes more than 50. The run stays under that
with 5.3 minutes to spare. The characterisation, stage and crosstalk benches of later issues
will not fit in that margin, so the solver's time must come down first, or CI must sample the tt
sweep. A mirror (even and odd) split of each
symmetric bus, which would roughly halve the solver's time, is not built.
