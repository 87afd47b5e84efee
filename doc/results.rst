Results of release 1
====================

Release 1 writes NLDM Liberty for lpflow_clkinvkapwr and lpflow_isobufsrc, drives 1 to 16, at
tt_025C_1v80, and release 2a the predicted corners tt_100C_1v80, tt_085C_1v62 and
tt_000C_1v71. Every figure on this page comes from runs at commit a54e109, except where another
commit is named, made in this order:
``make lib``, ``bin/ostic validate``, ``bin/ostic validate -all``, ``bin/ostic paths``, then at
each predicted corner ``bin/ostic lib``, ``bin/ostic validate`` and ``bin/ostic validate -all``,
then ``signoff run signoff/ostic.toml``, ``bin/ostic report``, ``bin/ostic corners``,
``bin/ostic sensitivity``, ``bin/ostic study`` and ``bin/ostic bench``, on a machine with 8
cores. reports/tt_025C_1v80.md, reports/tt_025C_1v80.bench.md and
reports/tt_025C_1v80.study.md hold the full tables of those runs, and this page gives the
figures that a user of the library needs first.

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
     - 212
     - all pass
     - clkinvkapwr_16 A-Y, 0.81
   * - ``bin/ostic validate -all`` (every kit grid point and interval midpoint)
     - 5022
     - all within the bound (not a gate)
     - isobufsrc A-X fall slew, 0.92

Over the release run the median table error of the eight written cells is 0.06 to 0.89% by arc
class, and their worst point is 0.92 of the bound. The only misses, in the two left-out cells,
are the SLEEP-X rising slews of isobufsrc 8 and 16 at 87.8 and 122.5 ps inputs into the
smallest loads, 5 of 339 points each and up to 1.63 times the bound. The slew bends sharply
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
     - 150
     - 520
     - 980
     - 0.531

clkinvkapwr meets the target of a third of its direct tables, and isobufsrc does not. Its five
drives fall into four families of curves, and three of its five shared configurations miss
their screening. The linear baseline keeps its own 150 runs, counted apart.

The sweep sizes come from the study in reports/tt_025C_1v80.study.md, which calibrates with 3
to 5 load levels and 4 to 7 slews and scores the model alone at the fixed sample and the release
points. The smallest sweep that held the bound on both was 4 x 4 for clkinvkapwr (70 runs,
release worst 0.89 of the bound) and 5 x 5 for isobufsrc. The isobufsrc family SLEEP/near keeps
7 slews, because with 5 the listed misses of drives 8 and 16 grow: the study's 5 x 5 row has a
sample worst of 1.68 for isobufsrc, against 1.63 in its chosen row. Sweeps of 3 levels miss the
sample, and sweeps of 4 slews cannot fit a two-stage arc's column (isobufsrc worst 333 and 354
times the bound at 4 x 4 and 5 x 4).

In wall time the calibration takes 0.964 of the direct tables (157.6 s against 163.5 s on 8
workers, from ``bin/ostic bench``), because it runs in three stages of small decks, each of which
pays the model load of ngspice. Earlier bench runs of the same calibration, at bd2ee32 (in five
stages), 4c1efcd, 5016e67, 4822646, 61ff1cc and 0d48183 on 8 workers and at 4e4c730 on 6, gave
1.002, 0.938, 0.799, 0.785, 0.774, 0.788 and 0.812. Wall times vary with the machine's load and are a score, not a
gate.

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
same commit, and were not taken again at a54e109.

Predicted corners
-----------------

Steps 6 and 7 run on the reference inverter, clkinvkapwr_1, on a grid of 1.60, 1.80 and 1.95 V
and -40, 25 and 125 C. Its fast slopes and tST follow the alpha-power form to 1.06% or better at
every grid point, and at the specification's three corners, which are not grid points, within
0.61% (reports/tt.sensitivity.md). The libraries of those corners come from the nominal model
with the columns and fast ramps that each corner runs (doc/method.rst, Predicted corners). The
columns were chosen on each corner's release run over every grid point and interval midpoint,
and that run also decides which cells are written. reports/tt.corners.md holds the full tables.

.. list-table::
   :header-rows: 1

   * - corner
     - written cells
     - fixed sample: points, worst written
     - release run: points, worst written
   * - tt_100C_1v80
     - clkinvkapwr 1, 2 and 4
     - 219, 0.96
     - 5079, 0.97
   * - tt_085C_1v62
     - clkinvkapwr 1 to 16, isobufsrc_1
     - 216, 0.69
     - 5076, 0.86
   * - tt_000C_1v71
     - all but isobufsrc_4
     - 211, 0.59
     - 5071, 0.99

The left-out cells and their worst points are in signoff/pending. At tt_100C_1v80 clkinvkapwr_8
and _16 miss by 1.01 and 1.05 on the rising slew of slow inputs into the smallest load. Most
isobufsrc misses are on the A-X falling delay of fast inputs (up to 1.25), and on the SLEEP-X
rising slew of drives 8 and 16 near its bend (up to 2.25). signoff's arcs check passes at all
four corners, and its reference check finds a median error of 9.2% against the kit's own
tables at tt_100C_1v80, the only predicted corner that the kit ships.

Liberty k-factors fitted on the same grid runs, applied to the nominal library, miss the
delays at the three corners by up to 40 times the bound and the slews by up to 4.2 times. The
linear baseline of the nominal point, scaled by the same factors, misses by up to 39 times.

The corners cost runs of their own: 80 for clkinvkapwr and 392 for isobufsrc at each. Over the
nine grid points, counting the nominal calibration, the grid and three corners, clkinvkapwr
takes 414 runs against 4410 for direct tables (0.094, within a tenth) and isobufsrc 1696
against 8820 (0.192). Fitted over the grid alone, without runs at the corner, the curves' drift
misses clkinvkapwr by up to 3.86 times the bound at tt_100C_1v80 and 3.64 at tt_000C_1v71,
and holds it within 0.86 at tt_085C_1v62.

What was not run
----------------

- The timed paths, the study and the benchmark at the predicted corners. They run at
  tt_025C_1v80 only.
- The benchmark, the study and the release run on two cores, the size of a CI machine.
- OpenSTA path-based analysis, which would time each path at its own slews. The 20 paths carry
  the graph-based pessimism described above.
- Paths through cells of other drives than those the design maps to. ``bin/ostic paths`` asks
  OpenSTA for a path through every input of every written cell, but plays back in ngspice only
  the paths of the mapped design, which uses isobufsrc_1 and no other isobufsrc drive.
