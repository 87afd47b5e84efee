Results of release 1
====================

Release 1 writes NLDM Liberty for lpflow_clkinvkapwr and lpflow_isobufsrc, drives 1 to 16, at
tt_025C_1v80. Every figure on this page comes from runs at commit 50c5ab7, made in this order:
``make lib``, ``bin/ostic validate``, ``bin/ostic validate -all``, ``bin/ostic paths``,
``signoff run signoff/ostic.toml``, ``bin/ostic report`` and ``make bench``, on a machine with 8
cores. reports/tt_025C_1v80.md and reports/tt_025C_1v80.bench.md hold the full tables of those
runs, and this page gives the figures that a user of the library needs first.

The library
-----------

The library holds six cells: clkinvkapwr 1, 2, 4, 8 and 16 and isobufsrc 1, each with all its
arcs. ``bin/ostic lib`` runs the fixed unseen sample of the corner and leaves out every cell with
an arc that misses there, so isobufsrc 2, 4, 8 and 16 are left out whole. Their errors are in
build/lib/tt_025C_1v80/ostic__tt_025C_1v80.left_out after a run and in signoff/pending.

Accuracy against direct ngspice runs
------------------------------------

The error of a written table is its lookup, as STA does it, against a direct ngspice run at a
point that calibration did not use, over the bound of 5% or 2 ps, whichever is larger.

.. list-table::
   :header-rows: 1

   * - run
     - points
     - written arcs
     - worst written arc (ratio to the bound)
   * - ``bin/ostic validate`` (the fixed list that CI runs)
     - 223
     - all pass
     - clkinvkapwr_2 A-Y, 0.65
   * - ``bin/ostic validate -all`` (every kit grid point and interval midpoint)
     - 5083
     - all within the bound (not a gate)
     - isobufsrc_1 A-X, 0.94

Over the release run the median table error of the six written cells is 0.2 to 1.5% by arc
class, and their worst point is 0.94 of the bound (isobufsrc_1 A-X fall slew). The misses, all
in the four left-out cells, are isobufsrc A-X fall slews (up to 1.64 times the bound) and the
SLEEP-X rise slews of drives 8 and 16 (up to 1.63 times). The error histograms per arc class of
the written cells, for the written table, the model alone and the linear baseline, are in
reports/tt_025C_1v80.md and its three PNG plots. Over the written cells the linear baseline's
median error is 0.6 to 31% by class.

Against the kit's own tables the median error of delays and slews of the six written cells is
11.6%, from signoff's reference check, within the 25% bound for plain netlists.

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

Every path agrees with ngspice within 10%. The largest errors are +5.01% (``data_in[2]`` rise to
``active``, 811.2 ps in STA against 772.5 ps) and +4.97% (``sleep`` fall to ``active``). Both
come from STA pessimism rather than table error. OpenSTA carries at each pin the worst slew of all
arcs into it, so the falling output of an isobufsrc in the OR chain takes 55.7 ps from its SLEEP
arc (driven by a slow 231 ps edge) while its own A arc gives 26.2 ps, and the next stage is
timed at that slower slew: 109.3 ps in the table, where ngspice plays the stage back in
96.6 ps. At the path's own 26.2 ps and the stage's 3.09 fF the table gives 93.9 ps against
95.7 ps from a direct run of the arc. These stage figures come from OpenSTA's ``report_dcalc``
on the design and SPEF of the ``bin/ostic paths`` run at 50c5ab7, the stage arrivals of that
run, and two direct arc runs through the project's runner at the same commit.

Runs
----

.. list-table::
   :header-rows: 1

   * - part
     - runs
     - wall time on 8 workers (s)
     - runs over direct
     - wall time over direct
   * - model calibration
     - 760
     - 165.8
     - 0.517
     - 0.797
   * - linear baseline
     - 150
     - 46.1
     - 0.102
     - 0.221
   * - direct full tables of the same ten cells
     - 1470
     - 208.2
     - 1
     - 1

The calibration takes half the runs of direct tables but most of their time, because its
fast-ramp points come in small decks that each pay a model load of about 9 s, and its stages
run one after another. Per cell, a configuration's reference cell costs 0.755 of its direct
tables (74 runs against 98 for an inverter) and a cell that shares another's curves costs 0.041
(its four fast-ramp runs). Earlier bench runs of the same bench code, at cabcbf2, 6089b87,
5ab6be6, ec1c99d and a8c270c, gave 0.915, 0.856, 0.821, 0.823 and 0.777 for the model's wall
time. Wall times vary with the machine's load
and are a score, not a gate.

What was not run
----------------

- Nothing at another corner: steps 6 and 7 are not built, so no library is written for
  tt_100C_1v80, tt_085C_1v62 or tt_000C_1v71.
- The benchmark and the release run on two cores, the size of a CI machine.
- OpenSTA path-based analysis, which would time each path at its own slews. The 20 paths carry
  the graph-based pessimism described above.
- Paths through cells of other drives than those the design maps to. ``bin/ostic paths`` asks
  OpenSTA for a path through every input of every written cell, but plays back in ngspice only
  the paths of the mapped design.
