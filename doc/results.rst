Results of release 1
====================

Release 1 writes NLDM Liberty for lpflow_clkinvkapwr and lpflow_isobufsrc, drives 1 to 16, at
tt_025C_1v80, and release 2a the predicted corners tt_100C_1v80, tt_085C_1v62 and
tt_000C_1v71. Every figure on this page comes from runs at commit caaebf4, except where another
commit is named, made in this order:
``make lib validate``, ``bin/ostic validate -all``, ``make paths``, then at
each predicted corner ``bin/ostic lib``, ``bin/ostic validate`` and ``bin/ostic validate -all``,
then ``make other-corner``, ``signoff run signoff/ostic.toml``, ``bin/ostic report`` and
``bin/ostic corners``, on a machine with 8 cores. reports/tt_025C_1v80.md and
reports/tt.corners.md hold the full tables of those runs, and ``bin/ostic sensitivity``,
``bin/ostic bench`` and ``bin/ostic study`` made reports/tt.sensitivity.md and the bench and
study reports at the same commit afterwards. This page gives the figures that a user of the
library needs first.

The library
-----------

The library holds eight cells: clkinvkapwr 1, 2, 4, 8 and 16 and isobufsrc 1, 2 and 4, each
with all its arcs. ``bin/ostic lib`` runs the fixed sample of the corner and leaves out
every cell with an arc that misses there, so isobufsrc 8 and 16 are left out whole. Their
errors are in build/lib/tt_025C_1v80/ostic__tt_025C_1v80.left_out after a run and in
signoff/pending.

Accuracy against direct ngspice runs
------------------------------------

The error of a written table is its lookup, as STA does it, against a direct ngspice run at a
point that is not a calibration point of its arc, over the bound of 5% or 2 ps, whichever is
larger. The sweep sizes and the cells that are written were also chosen on the fixed sample
and the release points below, so these are a selection set (doc/method.rst, Validation
points). No figure on this page is from a proof set, because none has been run yet.

.. list-table::
   :header-rows: 1

   * - run
     - points
     - written arcs
     - worst written arc (ratio to the bound)
   * - ``bin/ostic validate`` (the fixed list that CI runs)
     - 254
     - all pass
     - isobufsrc_1 A-X, 0.90
   * - ``bin/ostic validate -all`` (every kit grid point and interval midpoint)
     - 5059
     - all within the bound (not a gate)
     - isobufsrc_1 A-X fall slew, 0.92

Over the release run the median table error of the eight written cells is 0.06 to 0.89% by arc
class, and their worst point is 0.92 of the bound. The only misses, in the two left-out cells,
are the SLEEP-X rising slews of isobufsrc 8 and 16 at inputs of 87.8 to 122.5 ps into the
smallest loads, 9 of 346 and 8 of 345 points and up to 1.63 times the bound. Seven of the 17 missed
points come from the brackets of other corners and their known-miss regions (87.8 ps into
1.55 and 3.47 fF, and 92.1, 96.5 and 105.1 ps), up to 1.41 times the bound, and the release
lattice alone does not hold them. The slew bends sharply
there, and neither our model nor bilinear lookup between the kit's grid points follows the bend
(doc/method.rst, Known misses). The error histograms per arc class of the written cells, for
the written table, the model alone and the linear baseline, are in reports/tt_025C_1v80.md and
its three PNG plots. Over the written cells the linear baseline's median error is 0.8 to 34% by
class.

Against the kit's own tables the median error of delays and slews of the eight written cells is
10.7%, from signoff's reference check, within the 25% bound for plain netlists.

Calibration runs
----------------

Each family of curves is swept once, on the largest drive of its reference configuration.
Every other configuration gets a short column of its own and ten screening points, and a
sweep of its own only when those miss by more than 0.8 of the bound (doc/method.rst). Screening
kept clkinvkapwr_1 and the SLEEP arc of isobufsrc_2 on their family's curves, and gave sweeps of
their own to the A arcs of isobufsrc 1 and 2 (screening at 1.53 and 0.90 of the bound) and to
the SLEEP arc of isobufsrc_1 (its column at 0.85).

.. list-table::
   :header-rows: 1

   * - family
     - fast-ramp
     - sweeps
     - columns and screening
     - own sweeps
     - model calibration
     - direct 7 x 7 tables
     - ratio
   * - clkinvkapwr
     - 20
     - 32
     - 18
     - 0
     - 70
     - 490
     - 0.143
   * - isobufsrc
     - 70
     - 220
     - 80
     - 120
     - 490
     - 980
     - 0.500

clkinvkapwr meets the target of a third of its direct tables, and isobufsrc does not. Its five
drives fall into four families of curves, and three of its five shared configurations miss
their screening. The linear baseline keeps its own 150 runs, counted apart. Every count is of
distinct deck keys: an own sweep's first level is the configuration's column, so isobufsrc's
own sweeps add 120 runs and not the 150 that were counted before 49bed35.

The sweep sizes come from the study in reports/tt_025C_1v80.study.md, which calibrates with 3
to 5 load levels and 4 to 7 slews and scores the model alone at the fixed sample and the release
points. The smallest sweep that held the bound on both was 4 x 4 for clkinvkapwr (70 runs,
release worst 0.89 of the bound) and 5 x 5 for isobufsrc. The isobufsrc family SLEEP/near keeps
7 slews, because with 5 the listed misses of drives 8 and 16 grow: the study's 5 x 5 row has a
sample worst of 1.68 for isobufsrc, against 1.63 in its chosen row. Sweeps of 3 levels miss the
sample, and sweeps of 4 slews cannot fit a two-stage arc's column (isobufsrc worst 333 and 354
times the bound at 4 x 4 and 5 x 4).

In wall time the calibration took 0.711 of the direct tables (60.7 s against 85.4 s on 7
workers, from ``bin/ostic bench`` at caaebf4), because it runs in three stages of small decks, each of which pays the model load of
ngspice. Earlier bench runs of the same calibration, at bd2ee32 (in five stages), 4c1efcd,
5016e67, 4822646, 61ff1cc, 0d48183 and a54e109 on 8 workers and at 4e4c730 on 6, gave 1.002,
0.938, 0.799, 0.785, 0.774, 0.788, 0.964 and 0.812, and 0.738 at 920f1c5 on 6. Wall times vary with the machine's load and
are a score, not a gate. The bench counts 560 model calibration runs against 1470 (0.381),
where a54e109 counted 590, because an own sweep's first level is now counted once with the
column it repeats.

Timed paths
-----------

Yosys maps tests/cases/iso_boundary.v onto the library: eight isolation cells on an 8-bit bus,
an OR of the isolated bits (``active``) built from isobufsrc and inverters, and a gated clock
through hand-placed clkinvkapwr 2, 4, 8 and 16. OpenSTA times it with a lumped wire on every net
(1 fF and 1 fF per sink pin, written as SPEF), an 80 ps input slew and 5 fF on every output
(100 fF on ``clk_iso``). It reads the SPEF and its own SDF with no error or warning, and the
arrivals with SDF read back equal those without it to 1 fs a stage. The worst path from every
input at each edge (20 paths, 4 to 8 cells deep) is played back in ngspice on the cells'
transistor netlists with the same wires, loads and input ramp.

Every path agrees with ngspice within 10%. The largest errors are +4.34% (``sleep`` fall to
``active``, 804.9 ps in STA against 771.4 ps), +4.33% (``data_in[3]`` rise) and +4.29%
(``data_in[2]`` rise). They come from STA pessimism rather than table error. OpenSTA carries at
each pin the worst slew of all arcs into it, so an isobufsrc output in the OR chain takes the
slow slew of its SLEEP arc while its own A arc is much faster, and the next stage is timed at
that slower slew. The stage figures that show this were taken at 50c5ab7, on the tables of that
commit: 55.7 ps from the SLEEP arc against 26.2 ps from the A arc, and the next stage 109.3 ps
in the table where ngspice plays it back in 96.6 ps. They come from OpenSTA's ``report_dcalc``
on the design and SPEF of the ``bin/ostic paths`` run at 50c5ab7 and two direct arc runs at the
same commit, and were not taken again at a54e109 or caaebf4. The 20 paths at caaebf4 give the
same figures as at a54e109.

Predicted corners
-----------------

Steps 6 and 7 run on the reference inverter, clkinvkapwr_1, on a grid of 1.60, 1.80 and 1.95 V
and -40, 25 and 125 C. Its fast slopes and tST follow the alpha-power form to 1.06% or better at
every grid point, and at the specification's three corners, which are not grid points, within
0.61% (reports/tt.sensitivity.md). The libraries of those corners come from the
nominal model with the columns and fast ramps that each corner runs (doc/method.rst, Predicted
corners). The columns were chosen on each corner's release run over every grid point and
interval midpoint, and that run also decides which cells are written. reports/tt.corners.md
holds the full tables.

.. list-table::
   :header-rows: 1

   * - corner
     - written cells
     - fixed sample: points, worst written
     - release run: points, worst written
   * - tt_100C_1v80
     - clkinvkapwr 1, 2 and 4
     - 254, 0.96
     - 5105, 0.97
   * - tt_085C_1v62
     - clkinvkapwr 1 to 16, isobufsrc_1
     - 254, 0.76
     - 5105, 0.86
   * - tt_000C_1v71
     - all but isobufsrc_4
     - 254, 0.99
     - 5109, 0.99
   * - tt_050C_1v70 (no release run)
     - all but isobufsrc 2, 8 and 16
     - 254, 0.99
     - not run

The left-out cells and their worst points are in signoff/pending, each row naming the release
run at caaebf4 that wrote it. At tt_100C_1v80 clkinvkapwr_8 and _16 miss by 1.10 and 1.05 on
the rising slew of slow inputs into the smallest load. Most isobufsrc misses are on the A-X
falling delay of fast inputs (up to 1.25), and on the SLEEP-X rising slew of drives 8 and 16
near its bend (up to 2.25). Every corner's sample and release run now hold the known-miss
regions of every corner's brackets. At tt_085C_1v62 they found isobufsrc_8's SLEEP-X rising
slew at 96.5 ps and 0.5 fF at 1.32 of the bound, where the release lattice alone had found 1.04
at a54e109, and clkinvkapwr_8 at tt_100C_1v80 at 374.4 ps (1.10, against 1.01). At
tt_050C_1v70, which has no release run, ``bin/ostic lib`` left out isobufsrc_8 and _16 on those
regions (1.42 and 1.45 at 96.5 ps) and isobufsrc_2 on its A-X falling delay at 19.8 ps (1.00).
signoff's arcs check passes at all four corners of the specification, and its reference check
finds a median error of 9.2% against the kit's own tables at tt_100C_1v80, the only predicted
corner that the kit ships.

Liberty k-factors fitted on the same grid runs, each run paired with the nominal run of equal
slew and load, applied to the nominal library, miss the delays at the three corners by up to
42 times the bound and the slews by up to 3.5 times. The linear baseline of the nominal point,
scaled by the same factors, misses by up to 41 times.

Every run made at a corner of the specification, counted once by its deck key, is about 3.8
times a direct 7 x 7 table of the ten cells there (5578 to 5621 runs against 1470), and the
release run is most of it (4717 to 4857). The calibration alone is 472 runs at a predicted
corner (80 for clkinvkapwr, 392 for isobufsrc) and 710 at tt_025C_1v80 with the baseline. All
three kinds of run decided the library (reports/tt.corners.md, Runs at each corner). Over the
nine grid points, counting the nominal calibration, the grid and three corners, clkinvkapwr
takes 406 runs against 4410 for direct tables (0.092, within a tenth) and isobufsrc 1666
against 8820 (0.189). Fitted over the grid alone, without runs at the corner, the curves' drift
misses clkinvkapwr by up to 3.86 times the bound at tt_100C_1v80 and 3.64 at tt_000C_1v71,
and holds it within 0.86 at tt_085C_1v62.

What was not run
----------------

- The timed paths, the study and the benchmark at the predicted corners. They run at
  tt_025C_1v80 only.
- A release run at tt_050C_1v70, which stands for a corner that a user asks for.
- The benchmark, the study and the release run on two cores, the size of a CI machine.
- OpenSTA path-based analysis, which would time each path at its own slews. The 20 paths carry
  the graph-based pessimism described above.
- Paths through cells of other drives than those the design maps to. ``bin/ostic paths`` asks
  OpenSTA for a path through every input of every written cell, but plays back in ngspice only
  the paths of the mapped design, which uses isobufsrc_1 and no other isobufsrc drive.
