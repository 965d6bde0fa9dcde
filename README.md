# enfringe

enfringe derives sky130A layer RC data from its own Magic extractions and ngspice runs, and
asks the neighbourhood question of interconnect capacitance modelling: how many neighbours of a
bus line must be counted before its ground and coupling capacitance settle, and what that does
to delay and crosstalk.

Parallel buses of 3 to 15 lines are drawn in Magic, over one plane or between two metal planes,
with widths and spacings taken from the kit's tech LEF. Each bus is extracted at the corner's
Magic style, and every line's ground and coupling capacitance goes into a per-line table. The
per-length values come from the difference of a 200 um and a 100 um copy of each bus, so the
line-end capacitance is kept as its own term. A layer RC model (area, shielded fringe, open-side
fringe and coupling per neighbour distance) is then fitted per family and corner on a fixed fit
set, and judged on a held-out set of bus widths, spacings and lengths that the fit never reads.
A family whose held-out worst error exceeds 5% is left out of the written model and listed as an
open item.

Magic couples a line only to its nearest neighbour, so its buses settle at one neighbour by
construction. The same buses are therefore also solved by the project's own 2D field solver
(`enfringe/rc/fieldsolver.py`), which sees every neighbour. It solves Laplace's equation on the
cross-section by finite volumes on a graded grid inside a grounded box, with the relative
permittivity of each layer pair chosen so that its parallel plates give Magic's area capacitance.
Its per-line table has the same format as Magic's and is read by the same parser, so the settling
count, the plots and the recomputed paper figures take either extractor.

The structures cover the kit's routing stack: li1 and met1 to met5, each over bare substrate and
over every lower routing layer (21 families), and met1 to met4 between their adjacent lower and
upper layers (4 families). Every family is extracted and fitted at the three corners, tt, ss and
ff, whose Magic styles are `ngspice()`, `ngspice(hrhc)` and `ngspice(lrlc)`. From the fit,
`enfringe/write/layer_rc_tcl.py` writes OpenROAD `set_layer_rc` files per corner. The results, with
the run that made each figure, are in `doc/results.rst`. Findings of the design review and where
each is covered are in `doc/design_review.rst`.

The drivers and receivers of the later stage timing (sky130_fd_sc_hd__inv_1, __buf_8, __a21oi_2,
__mux2_4 and __nor3_1) are characterised by the project itself, because the kit's own tables do
not match ngspice on the kit's netlists closely enough to time a wire against. Each cell is run on
the kit's plain SPICE netlist with the corner's model files from `libs.tech/combined/continuous`,
in the kit's ngspice mode (the set lines of its `libs.tech/ngspice/spinit`, `ngbehavior=hsa`),
one ngspice process per arc and batch of points, over a grid that starts from the kit's 7 x 7
index values and gains a midpoint where straight-line interpolation errs by more than 2% or 1 ps
(at most 4 values per axis). Every cell centre of the grid is then run too, and a cell whose
centre misses the specification's 5% or 2 ps between points is split on both axes (at most 4
more values per axis). A delay table holds the slowest side-input state that its `when` allows,
and where the states differ by more than the 2% or 1 ps limit each state gets its own
conditioned table as well; internal energy is written per state where the states lie more than
10% apart. Leakage is taken at a gmin of 1e-15 S, since the default gmin current is larger than
the cells' own leakage. One Liberty per corner is written under the kit header of the same
corner. The tri-state sky130_fd_sc_hd__ebufn_2 is not characterised yet.

## Set-up and use

On a fresh machine with the tools below, these two commands are the whole set-up. Each builds
the virtual environment `.venv` first if it is missing.

    make run     # extract, fit and report at tt, ss and ff; writes build/
    make test    # the pytest tests, one test file a worker on every core

`make run` runs five stages, `rc` (use case 1), `ladders` (reduced ladders, their references and
SPEF), `cells` (characterisation and Liberty), `stages` (stage timing in OpenSTA against
ngspice) and `crosstalk` (use case 3), and `python -m enfringe.cli run --stage cells` runs one
alone. The `ladders` stage reads the models that `rc` writes, `stages` reads those models and the
Liberty that `cells` writes, and `crosstalk` reads all of these and the references of `ladders`.
Each prints its progress as jobs done of the total with the elapsed time.

The field solver solves every family at tt and the four two-plane families at ss and ff. Over one
plane the solver's dielectric is a single permittivity, so a solve at ss or ff is the tt solve
times a constant, and the settling counts of those families are taken from tt
(`solver_corner` in `settling.csv`).

CI runs `make run RUN_ARGS="--scope ci"`, which takes the fixed samples that `ci/samples.toml`
names. That file is written by `python -m enfringe.cli ci-samples` from the build of a full
`make run`, and each of its lists carries a digest of the inputs that made it: the source files,
the kit's layer data and the numpy, scipy, pandas and networkx versions for the solver lists, and per arc
the deck templates, characterisation code, corner model files, cell netlist, kit grid and ngspice
binary for the cells. Where a digest no longer matches, CI does that work whole and says so. The
samples are these:

| sample | CI runs | full-run cases it holds |
|--------|---------|-------------------------|
| solver families | the written families above half the 5% held-out limit, the worst of `solver_ground_unseen` and of `solver_coupling_unseen`, and the families that other parts of CI read (li1 over substrate for the solver replay row, met2 over met1 and over substrate for the recompute bench), at tt only | every family's held-out figures, in `[[solver.family]]` |
| grid and box checks | every case above half the 0.5% limit, the worst of each check and the largest c_ground change of each check | each case's change, in `[[accuracy.case]]` |
| cells | every grid point and every cell centre of each arc's committed final grid (`ci/cells_arcs.csv`), each in the window that the full run kept (`ci/cells_windows.csv.gz`) | every case of `cells_between`; the arcs above half its bound are named in `[[cells.case]]` |
| stages | every stage at the longest length and at 1/8 of it, and the listed stages: each driver's worst stage at each corner and every stage above half the 10% bound | each listed stage's error, in `[[stages.case]]` |

The solver's ss and ff runs give only the settling counts of the two-plane families at those
corners, which no row judges, so CI solves at tt alone. The stage sample's digest covers the stage
code, OpenSTA, ngspice and Magic, and the Liberty, cell files, model header and Magic layer model
that CI has just built, so the sample holds only while those equal the full run's; it leaves out
`crosstalk.py` and `crosstalk.sp`, which stage timing does not import. Every other part of
`make run`, the crosstalk stage among them, runs whole in CI. A point's window depends on the neighbours measured before it during
refinement, so the committed grid carries each point's window; with it, CI's cell files equal the
full run's byte for byte, and the cell flow fails where a cell file whose arcs all matched their
digests does not. `python -m enfringe.cli samples-check` then fails unless every listed case ran
and, where its inputs kept their digest, gave the full run's figure. The solver figures of CI are
therefore the full run's (`solver_ground_unseen`, `solver_coupling_unseen`, `solver_pitch_error` and
`solver_box_error`), as are its stage rows, and the families outside the list are absent from CI's
neighbourhood model, its settling counts and its plots. A full `make run` solves all 25 families at
every corner, checks every grid and box case and times every stage, and the documented results come
from full runs.
`ci/constraints.txt` holds the package versions of the full run behind the samples, which the
Makefile installs.

Two layer RC models are fitted. The rule model reproduces Magic at every corner. The
neighbourhood model reproduces the field solver at tt: a line's c_ground is the endless bus's
value plus one term per side that depends on how many lines lie between the line and each bus
edge, with a tail that falls as 1 / (m + b), and each coupling has an inner value and edge factors.
Later stages read the Magic model by default, because their references are Magic's netlists,
and take the solver model by name: `enfringe.rc.models.load(build, corner, extractor)` returns the
written families of either model (`extractor` is `magic` or, at tt, `solver`), each with
`predict(structure)`, and `layer_rc.csv` holds both under its `extractor` column.

`make run` writes the following files, one set per corner (tt, ss, ff) where the path says CORNER.

| path | contents |
|------|----------|
| `build/extract/CORNER/lines.csv` | per-line table: c_ground and c_couple_k (fF), r_line (ohm) per structure and line |
| `build/extract/CORNER/per_length.csv` | per-um values (fF/um) and line-end terms (fF) per bus and line |
| `build/model/CORNER/layer_rc.csv` | fitted per-um values of every written family; column `extractor` is `magic` (rule model on Magic's fit grid) or, at tt, `solver` (neighbourhood model per width and fit spacing: c_ground at the edge, 1 to 7 lines in and in the endless bus, the tail's `tail_a` and `tail_b`, c_couple_k at the edge and inside for k = 1 to 7, and `beyond_share`, the coupling past the 7th neighbour as a share of c_ground) |
| `build/model/CORNER/layer_rc_params.csv` | model parameters of every written family (`all_params.csv`: every fitted one) |
| `build/model/CORNER/heldout_errors.csv`, `fit_summary.csv` | held-out errors per line value, worst per family |
| `build/model/CORNER/settling.csv` | settling count of the middle line per family, width, spacing and extractor, with its margin |
| `build/model/tt/solver_params.csv`, `solver_all_params.csv` | neighbourhood model per family, width and fit spacing: written families, and every fitted one |
| `build/model/tt/solver_summary.csv`, `solver_heldout_errors.csv` | held-out errors of the neighbourhood model against the solver, worst per family |
| `build/model/tt/settling_agreement.csv` | settling count from the model's endless bus beside the solver's direct count |
| `build/model/tt/nearest_by_position.csv`, `nearest_heldout_errors.csv` | the rule model's nearest-neighbour forms fitted to the solver: worst held-out c_ground and c_couple_1 error by line position, and every held-out error (a farther coupling reads -100%) |
| `build/model/tt/nearest_far_couplings.csv`, `couple_ratio.csv` | the largest c_couple_k (k >= 2) of a held-out line as a share of its c_ground; c_couple_k / c_couple_1 of the middle line against k |
| `build/model/CORNER/kit_rules.csv` | middle-line values of Magic against the kit's OpenRCX rules of the corner |
| `build/model/CORNER/set_layer_rc.csv`, `set_layer_rc_compare.csv` | the written layer values, and beside them the flow's setRC.tcl and the tech LEF |
| `build/write/CORNER/set_layer_rc.tcl` | `set_layer_rc -layer L -capacitance C -resistance R` per layer, pF/um and kohm/um |
| `build/model/corner_order.csv` | min-width, min-spacing values of every family at the three corners |
| `build/model/tt/three_way.csv` | met2 over met1 at min width: Magic, field solver and the kit's OpenRCX rules |
| `build/solver/CORNER/lines.csv`, `per_length.csv` | the same two tables from the field solver: the neighbourhood model's fit and held-out buses at tt, the fit buses elsewhere |
| `build/solver/tt/lone_line.csv` | c_ground of a single line at each solver width |
| `build/solver/CORNER/endless_bus.csv` | c_ground of a line in an endless bus (one line in one pitch, periodic walls) |
| `build/solver/tt/accuracy.csv` | middle-line change against a grid four times finer and a box four times as far out |
| `build/solver/CORNER/times.csv` | grid size and CPU time of each solve |
| `build/plots/tt/` | c_ground and c_couple_1 against line position and bus width, c_couple_k against k |
| `build/plots/CORNER/heldout_errors.png` | held-out error histogram |
| `build/report_CORNER.md` | short run report with the misses by structure name |
| `build/cells/CORNER/CELL.json` | characterised tables of one cell (ns, pF, pJ, nW), read by the Liberty writer |
| `build/cells/CORNER/grid.csv` | grid size and index values of each arc after refinement, values added per axis by each stage, any cap reached, the worst cell centre, job time, the digest of its inputs and whether it was refined or took a committed grid |
| `build/cells/CORNER/windows.csv` | the transient window and largest step of each edge of every grid point and cell centre, as run |
| `build/cells/CORNER/centres.csv` | direct runs at every cell centre of each arc's final grid, per side state |
| `build/cells/CORNER/run/` | decks and logs of every ngspice run, one folder per arc and batch |
| `build/lib/CORNER/enfringe_sky130_fd_sc_hd__CORNER.lib` | Liberty of the corner, without the cells left out in `signoff/pending` |
| `build/lib_all/CORNER/` | the same library with every characterised cell, for measuring a left-out cell again |
| `build/sample/sky130_fd_sc_hd__inv_1__tt.lib` | the library of inv_1 at tt, twin of the committed `lib/` sample |
| `build/run_times.csv` | wall time of each stage of the run |
| `build/sample_digests.csv` | digests of the solver's inputs in this run, and whether it was full or took CI's samples |
| `build/ci_profile.csv` | written by `.ci/run`: wall time and busy share of the cores of each step |

The `ladders` stage builds K-section pi ladders (`enfringe/write/ladder.py`, K = max(10, ceil(L /
100 um))) from the Magic model, from the neighbourhood model, or from a coupling matrix read by
`enfringe/write/matrix.py` (a CSV whose header cell states pF/m, fF/um or F/m). A stated neighbour
distance d keeps the couplings with |i - j| <= d. Each ladder is written as SPEF
(`enfringe/write/spef.py`) with the bus Verilog whose pins it names. The references
(`enfringe/prove/reference.py`) are written from Magic's extraction of the very bus, from the field
solver's solve, or from the crosstalk paper's Table I, and import nothing from `enfringe/write/`.

| path | contents |
|------|----------|
| `build/replay/magic_lines.csv` | Magic's per-line table of every replay bus at tt, ss and ff |
| `build/replay/references.csv` | each reference's delays and glitches, its section count K_ref and the change when K_ref doubles, and the time window the reduced ladders reuse |
| `build/replay/results.csv` | each compared quantity: reduced ladder, reference, error (%) |
| `build/replay/ladders.csv` | each reduced ladder's line: sections, resistance, total capacitance, dropped share at the stated distance, far-end Elmore delay |
| `build/spef/` | KEY.spef and KEY.v of every reduced ladder, and `spef_manifest.csv` with each line's ladder total |

The `stages` stage times a driver, one line of a 5-line bus and an inv_1 receiver. Every written
combinational driver takes part (inv_1, buf_8, a21oi_2 from B1 and from A1, mux2_4 from S and from
A0, nor3_1 from A and from C) at each corner of its Liberty, into min-width, min-spacing met2 over
met1 and met3 over substrate, on the middle and the edge line. The driver's other inputs are tied
to the slowest state in which the timed pin alone sets the output (the largest mean delay of its
conditional arc in the corner's tables, else the first state), a pin that sets the output both
ways (mux2_4 from S) is timed once for each sense, and each quiet line is held by an inverter. For each driver, layer and corner a search in OpenSTA fixes the longest length, in
10 um steps, whose receiver input slew stays within the Liberty's `default_max_transition`
(1.5 ns), and the stages take 1/8, 1/4, 1/2 and all of it. OpenSTA reads the corner's Liberty, the
stage Verilog and the reduced ladder's SPEF with its default delay calculator, a 0.1 ns input slew
and 5 fF on the receiver output, reports the path with `report_checks` and the cell arcs with
`report_dcalc`, and writes each edge's deck with `write_path_spice`. ngspice replays every deck
three times with the net's lines replaced: by Magic's extraction of the very bus with each coupling
tied to ground (the stage error), by the deck's own reduced ladder (OpenSTA's delay calculation
alone) and by the whole bus with the quiet lines held by their inverters (the crosstalk gap of use
case 3). The replays add the receiver's load and the corner's temperature, which the decks lack,
and take the Liberty's driver waveform as the input edge. CI times the longest length and 1/8 of it,
with the stages that `ci/samples.toml` lists, so its stage rows are the full run's.

| path | contents |
|------|----------|
| `build/stage/lengths.csv` | every length timed by the length search, its largest receiver input slew, and the longest within the limit |
| `build/stage/stages.csv` | per stage and input edge: OpenSTA's and the replays' arrivals at the receiver output, the stage error, the delay-calculation and network terms and the held-neighbour gap (%), the driver output and receiver input slews and the wire delay in both tools, the receiver slew error, the load against the driver's max_capacitance, the side state, K_ref and the sections used |
| `build/stage/run/` | stage Verilog, SPEF, OpenSTA logs, decks and the grouped replay decks and logs |

The `crosstalk` stage holds a victim line quiet and switches every non-empty subset of the other
lines, rising with the victim held low and falling with it held high, on 5 lines of met2 over met1
(every victim) and 7 lines of met3 over substrate (the middle one) at tt, ss and ff, 7 lines of li1
over substrate at tt, and the crosstalk paper's 7 lines (line 4). Each case runs on the reduced
ladder and on the reference netlist of `ladders`, with linear drivers read from the corner's
Liberty (buf_8 aggressors, an inv_1 holder, inv_1 receiver pins); buf_8, inv_1 and inv_1
receivers with 5 fF then replay each victim's all-aggressor cases and each direction's worst.
The li1 bus's reduced ladder also runs at every neighbour distance from 1 to N - 1. The glitch is
the largest excursion of the victim's far end from its held rail.

| path | contents |
|------|----------|
| `build/crosstalk/references.csv` | every case's reference glitch, linear and cells, with its window and step |
| `build/crosstalk/results.csv` | every reduced case at each distance: reduced and reference glitch and the ratio to max(20 mV, 5% of the reference) |
| `build/crosstalk/drivers.csv` | each line's linear drivers: resistance and full ramp time, and the Liberty they came from |
| `build/crosstalk/picks.csv` | worst victim and combination of each bus, corner and driver kind, and whether every aggressor together is the worst |
| `build/crosstalk/sweep.csv` | the li1 bus's worst case at each neighbour distance |
| `build/crosstalk/run/` | the decks and logs, one ngspice process per bus, network, distance, corner and driver kind |

`python -m enfringe.doctables build` prints the summary tables of `doc/results.rst` from a build.

In `lines.csv`, c_couple_k of line i is its coupling to line i + k, so every pair is held once.
A 2D solve has no line end, so the solver's end terms are zero.

## Sign-off

`signoff` is the project's sign-off, and `signoff run signoff/enfringe.toml` is run whole in CI
after `make run`. Its last line decides, and only SIGNOFF PASS is signed off. What is not met
or not built yet is listed in `signoff/pending`, which CI prints.

signoff reads each corner's Liberty in OpenSTA and Yosys, simulates the cells' logic, arcs,
capacitance, leakage and energy again in ngspice, and compares the tables with the kit's. A cell
whose median error against the kit's tables of a corner exceeds the specification's 25% for plain
netlists is left out of that corner's Liberty and listed in `signoff/pending` under signoff's
own key, `enfringe:liberty:CELL/CORNER/present`, with its measured median. `make run` reads these
rows and leaves the cell out. CI accepts SIGNOFF OPEN only where every row of the project's
signoff keys is such a leave-out row with its measured error or starts with 'tool:'. The median
of each cell is measured on the library of every cell:

    python -m enfringe.cli every-cell-config
    signoff run build/enfringe_every_cell.toml --only reference
    python -m enfringe.cli cell-medians build/signoff/enfringe_every_cell

`.ci/run` makes the same run after the main sign-off and fails unless every cell past 25% at a
corner is left out there and every leave-out row states the median just measured.

The bench `between` judges the written tables between grid points, which signoff samples once
per table: at every cell centre of every written table it compares the bilinear value with the
direct run of `make run`, and the row `cells_between` holds the worst error to 5% or 2 ps.
The bench `last_interval` runs the cells again at each corner over the last slew interval of
every written table (the last two slew values and their midpoint, at every grid load and load
midpoint, every side state and edge), in the kit's ngspice mode at half the characterisation's
step, and the row `cells_last_interval` holds the worst error of the written tables there to 5%
or 2 ps. `python -m enfringe.cells.convergence` runs the characterisation's deck at the slow-end
points of results section 15.1 over steps from 41.7 ps to 0.5 ps.

The bench `yosys_map` maps a small combinational design onto each corner's Liberty with a techmap
built from the cells at hand (`enfringe/prove/`), and proves the mapped netlist equal to the
design through the Liberty's own functions.

The benches `replay`, `solver_replay` and `paper_replay` build the reduced ladders afresh and
replay them in ngspice against the references that `make run` stored, so a fault planted in the
ladder builder or the matrix reader reruns only the reduced side. The rows `ladder_replay`,
`solver_ladder_replay` and `paper_ladder_replay` hold the worst difference to 1%. The bench `spef`
reads every written SPEF in OpenSTA with its bus Verilog and the project's Liberty of its corner;
its rows hold the warnings to zero, each line's wire capacitance to the ladder's total within
0.01%, and OpenSTA's wire delay to each receiver pin between ln 2 and 1 times the ladder's Elmore
delay with that pin, within 1%, which tests the resistances as OpenSTA reads them. The benches
`stage_CELL` read each driver cell's rows of `build/stage/stages.csv` at the corner; the rows
`stage_delay_CELL` hold its worst stage error to 10%, and `stage_dcalc_CELL`, `stage_slew_CELL`
and `stage_held_gap_CELL` report the delay-calculation term, the receiver slew error and the
held-neighbour gap. The benches `xtalk`, `xtalk_solver` and `xtalk_paper` run the reduced ladders
of every crosstalk case again, at the corner, with the cases, drivers and windows of the
references that `make run` stored; the rows `xtalk_glitch`, `xtalk_solver_glitch` and
`xtalk_paper_glitch` hold each case's |reduced - reference| / max(20 mV, 5% of the reference) to 1.
The planted faults of the specification are `[[fault]]` entries with their patches in
`tests/faults/`: `pf_as_ff` and `second_neighbour` stand against `paper_ladder_replay` and
`xtalk_paper_glitch`, `second_neighbour` against `solver_ladder_replay` too, and `one_section` and
`ground_wrong_end` against `ladder_replay`.

## Tools

The project needs the following tools on PATH, with the sky130A PDK under `$PDK_ROOT`.

| tool | use |
|------|-----|
| Magic 8.3 | drawing and extracting the buses |
| ngspice (45) | characterisation of the cells, delay runs of the recomputed figures, ladder and stage replays, crosstalk cases |
| OpenROAD (`openroad`) | an OpenRCX run that shows how the kit's rules tables are read, and reading the written `set_layer_rc` files (tests) |
| OpenROAD-flow-scripts (`$FLOW_HOME`) | the sky130hd platform's `setRC.tcl`, which the written layer RC is compared with |
| OpenSTA (`sta`) | reading every written SPEF; stage timing, its length search and its `write_path_spice` decks |
| Yosys | mapping the sample design onto each written Liberty, and its equivalence proof |
| `signoff` | the project's sign-off |
| Python 3.11 or newer | numpy, scipy, pandas, matplotlib, networkx, threadpoolctl, pytest and pytest-xdist, installed by the Makefile at the versions of `ci/constraints.txt` |

Every Python package named by the project is installed from PyPI under its own name, so no
package is substituted.
