# OSTIC

OSTIC writes NLDM Liberty for the sky130_fd_sc_hd lpflow cells at supplies and temperatures
that the kit's own corners do not cover. Instead of a full table per arc, edge and corner, it
calibrates a continuous model of each cell family on a small set of ngspice runs and evaluates
the model on the kit's index grid. The method is the continuous representation of Low-Power
Electronics Design, chapter 6, section 6.4. doc/method.rst gives the forms we fit and their
derivation.

Every number in a written library comes from our own ngspice runs through the model. Every run
simulates the kit's plain cell netlists, which carry no layout parasitics. Direct
ngspice runs at points that are not calibration points of their arcs score the written tables,
and the sign-off command `signoff` judges the libraries. The sweep sizes, the corner columns
and the cells that are written were also chosen on those points, so they are a selection set
and not a proof of the model. A proof set, fixed before the forms of release 2 were changed and
scored for no design choice, is run apart (`make proof`, doc/method.rst, Validation points).

## Use

```
make lib      # calibrate and write build/lib/tt_025C_1v80/ostic__tt_025C_1v80.lib
make test     # CI's sample: unit tests, validation, timed paths, clkinvkapwr at the other corners, signoff/ci.toml
make release  # every cell at every corner, judged by signoff/ostic.toml
```

`make test` is what CI runs, and it must end within an hour on two cores. It builds every cell
at tt_025C_1v80, but carries only the lpflow_clkinvkapwr family to the predicted corners and to
the other corner (`bin/ostic sample` prints the sample and, on stderr, the cells it leaves out).
isobufsrc is built at those corners by `make release` alone, which runs the same stages with every
cell and ends with `signoff run signoff/ostic.toml`. CI's signoff configuration,
signoff/ci.toml (name `ci`), reads the sample's libraries and holds its own rows in
signoff/pending, and every cell with a row of the release configuration must be in the sample,
or `bin/ostic sample` fails. doc/method.rst (CI and its sample) gives the time of each stage.

`make lib` covers lpflow_clkinvkapwr and lpflow_isobufsrc, drives 1, 2, 4, 8 and 16, at
tt_025C_1v80 by default. It runs the fixed sample of the corner it writes, and a cell with
any arc that misses there is left out whole, because STA would find no path through the pin of a
missing arc and say nothing. The left-out cells and their errors are written beside the library
(ostic__CORNER.left_out) and printed. At a corner of the specification `bin/ostic validate`
fails unless signoff/pending lists exactly those cells, each with its measured error.
`make paths` maps a small isolation boundary (tests/cases/iso_boundary.v) onto the library with
Yosys, reading the written library alone. ABC cannot map onto a library of two cell classes (an
inverter and an AND-NOT), so synth/map.ys maps the logic to Yosys's NOT and ANDNOT gates
(`abc -g ANDNOT`) and synth/cells_map.v puts clkinvkapwr_1 and isobufsrc_1 in their place. The
run then times it in OpenSTA with lumped wires written as SPEF, writes SDF and reads it back, and
plays the worst path from every input at each edge back in ngspice on the cells' transistor
netlists. It also asks OpenSTA for a path through every input of every written cell, and times
the one-stage paths of tests/cases/fanout_stages and fanout_stages_eight: the edge of a kit cell
(buf_4 or inv_1) drives one written cell, whose output is a port and also drives the same input
of four or eight copies of that cell, so that the written pin capacitances load the stage as in
a design (sta/stages.tcl). A
path must agree with ngspice within 10%. Paths that miss would stand in sta/listed_misses with their
error, and today none does.
`make validate-all` is the release run over every kit grid point and interval midpoint, and
`make proof` runs the proof set (one third and two thirds of every slew interval at the outer
and middle loads). Both write rows for signoff/pending like the release run below.
`make report` writes reports/CORNER.md, with error histograms and run counts, from the last runs.
`make bench` runs the calibration and a direct full-table characterisation of the same cells,
each from a cold cache of its own, and writes reports/CORNER.bench.md. `make study` calibrates
with sweeps of 3 to 5 load levels and 4 to 7 input slews, with and without sharing between
configurations, scores each design against the last validate and validate-all runs, and writes
reports/CORNER.study.md with a plot. `make grid-study` (`bin/ostic study -grid`) runs a superset calibration grid
and test corners and writes reports/tt.grid.md, which compares grid designs (supplies,
temperatures and interpolation forms) with the runs and errors of each. `make sensitivity`
runs the reference inverter on the calibration grid, fits its fast slopes over supply and
temperature (steps 6
and 7), and writes reports/tt.sensitivity.md. `make bend` sweeps the SLEEP to X rising slew of
every isobufsrc drive finely at two loads and writes reports/CORNER.bend.md, with where the slew
bends against where the input ramp ends at the output's upper threshold.

`make corners` writes and validates the libraries of the predicted corners, which it takes from
signoff/ostic.limits.toml (`bin/ostic predicted` lists them: tt_100C_1v80, tt_085C_1v62 and
tt_000C_1v71). `bin/ostic lib -corner NAME` does so for any tt corner strictly inside the
calibration grid (1.60 to 1.95 V, -40 to 125 C), and refuses any other process or a corner
outside the grid before it runs anything. It needs the nominal model of tt_025C_1v80, runs the
grid calibration (fast ramps and columns of every configuration at each grid point, saved after
the first corner and taken whole by later corners while its inputs are unchanged), and at the
corner itself runs nothing but the corner's fixed sample and the fast ramps that set its step. The
corner's curves are fitted to the grid's columns interpolated to the corner (doc/method.rst,
Predicted corners). The grid runs in two stages, each batched across grid points into decks
that change supply and temperature with `alter` and `option temp`, and `make test` prints the
time of each of its stages and of each grid stage.

Every corner's fixed sample holds the known-miss regions of every corner's pending rows, so a
corner that the specification does not name, which has no release run and no pending rows of its
own, still meets the points where the model is weakest. Such a library says in its header
comment and in the `lib:` output that no release run was made at its corner, and how many cells
its sample left out. `make other-corner` writes and validates one such corner, tt_050C_1v75
(`bin/ostic other`), which lies between grid points in supply and in temperature, and `make
test` runs it. A corner outside the specification has no pending rows of its own, so there
`bin/ostic validate` fails on a left-out cell unless signoff/pending lists that cell at one of
the specification's corners.
`bin/ostic validate -all -corner NAME` is the release run of a corner. It writes
build/validate/NAME.pending, the signoff/pending row of every cell that misses, each naming the
command and commit of that run, and those rows are copied into signoff/pending as they are.

`make corners-report` writes reports/tt.corners.md, with the grid fits, each corner's errors
per arc class beside Liberty k-factors and the linear baseline, every run made at each corner
of the specification by purpose against direct tables there, and the runs per cell over the
grid points. It needs the release run of every corner, and fails unless each predicted
corner's model was carried from the nominal model and the grid calibration that are there now,
the grid calibration was run with that nominal model, and each validation run scored the
corner's model that is there now. Each file is named by its SHA-256, because a `bin/ostic lib
-corner` that finds the grid's inputs changed writes the grid calibration again. Every run count counts distinct deck keys, so a
point that two stages share is one run.
`CORNER=...` selects another corner for every target, and `OSTIC_WORKERS=N` sets the number of
parallel ngspice processes (the core count by default). It must be a whole number of at least 1,
and every command checks it before it does anything else.

`bin/ostic lib -cells {CELL ...}` writes a library of those cells alone. Its model, tables,
library and runs go to build/subsets/cells-DIGEST (the first eight hex digits of the SHA-256 of
the sorted names), so a subset never replaces the nominal model of every cell that the corners
are carried from. At the nominal corner the subset is calibrated on its own, and at any other
corner it is carried from that full nominal model. `validate` and `paths` take the same
`-cells` to find it. A `bin/ostic lib` that fails leaves ostic__CORNER.failed beside the
library, with its commit and message, and `validate` and `paths` at that corner then report that
the library run failed there rather than a missing file. The earlier library, if any, stays as
it was.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/ostic.toml` is signed off. Today
the run ends in `SIGNOFF OPEN`, because some cells are left out at some corners. Every open
item stands in signoff/pending with its reason, and CI prints that list.

## Tools

| tool | use |
|---|---|
| tclsh 8.6 with tcllib (sha256, math::linearalgebra, tcltest) | the flow and its tests |
| ngspice 45 | every simulation, one thread per process |
| the sky130A PDK in `$PDK_ROOT` | models (libs.tech/combined), cell netlists, Liberty headers and grids, LEF sizes |
| signoff | the project's sign-off (`signoff help`) |
| Yosys | maps the test design onto each written library (synth/map.ys) |
| OpenSTA (`sta`) | times the mapped design, reads our SPEF and its own SDF (sta/paths.tcl), and times the one-stage paths (sta/stages.tcl) |
| gnuplot | the error histograms of the report |

.ci/run installs the Debian packages it needs (tcl, tcllib, make, gnuplot-nox), checks the rest
and their versions, and runs `make test`. It fails with a message when a tool is missing.

## Layout

| path | contents |
|---|---|
| bin/ostic | command line: `calibrate`, `lib`, `validate` (`-all`, `-proof`), `paths`, `report`, `corners`, `predicted`, `other`, `sample`, `bench`, `study` (`-grid`, `-step`), `bend`, `sensitivity` |
| lib/ostic/ | the Tcl package, one file per stage |
| decks/ | SPICE deck templates |
| synth/ | the Yosys mapping script and its cell map |
| sta/ | the OpenSTA scripts of the design paths, the one-stage paths and the pin coverage, and the list of path misses |
| signoff/ | ostic.toml (the release), ci.toml (CI's sample), the locked ostic.limits.toml, pending |
| doc/ | method.rst, design_review.rst, results.rst |
| tests/ | tcltest files, cases/ for inputs we write, faults/ for deliberate-bug patches |
| reports/ | short reports of runs, each naming the command and commit that made it |

Everything generated goes to build/, which is not committed. Results are cached in build/cache
under the SHA-256 of each point's own single-point deck, and each one-stage path's run under that
of its stage deck, so a changed kit, netlist, simulator or time step misses the cache and an
added point costs one run. The time step of every run follows
the tOUTFast of its arc at its load (doc/method.rst, Time step), so a cell's fast ramps at a
corner run before any other point of that cell there. `make step-study` (`bin/ostic study
-step`) scores step rules against runs ten times finer than the rule of release 2a and writes
reports/tt.step.md.

## State

Release 1 is built at tt_025C_1v80: calibration steps 1 to 5, tables, Liberty and validation for
clkinvkapwr and isobufsrc, the linear baseline beside the model, the inverted-sense fault, the
mapped design with its timed paths, SPEF and SDF, error histograms, run counts and the benchmark.
doc/results.rst gives the figures with the runs that made them. Of release 2, steps 6 and 7,
the calibration grid (four supplies and five temperatures) from which every predicted corner is
carried with no run at the corner but its fixed sample, the three predicted corners with their
libraries, the Liberty k-factor comparison and the fall-slew fault are built. Cells that miss a
corner's sample, which holds the known misses of every corner, are left out there and stand in
signoff/pending with their figures. The other cells and release 3 are not built yet. Each of
these has its row in signoff/pending.
