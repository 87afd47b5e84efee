Results of release 1 and 2
==========================

Release 1 writes NLDM Liberty for lpflow_clkinvkapwr and lpflow_isobufsrc, drives 1 to 16, at
tt_025C_1v80, and release 2 the predicted corners tt_100C_1v80, tt_085C_1v62 and
tt_000C_1v71, carried from the calibration grid. The time step of DR-22 (doc/method.rst, Time
step) changed every run at 938ba3d. The runs made again with it are given in the next section,
at commit b55e8d3. The pin capacitance of bab15ca changed what the library writes for input
pins, and its runs are given in the section after that and under Timed paths. Every other figure on this page comes from runs at commit cebfed7 with the
step of release 2a, except where another commit is named, and has not been made again with the
new step. Those runs were made in this order: at each corner of
the specification ``bin/ostic lib``, ``bin/ostic validate -all``, ``bin/ostic validate -proof``
and ``bin/ostic validate``, then ``bin/ostic paths``, ``bin/ostic lib`` and ``validate`` at
tt_050C_1v70, ``signoff run signoff/ostic.toml``, ``bin/ostic report``, ``bin/ostic corners``,
``bin/ostic study -grid``, ``bin/ostic bend`` at tt_025C_1v80 and tt_100C_1v80,
``bin/ostic study`` and ``bin/ostic sensitivity``, on a machine with 8 cores, 4 of them given
to the runs, and ``bin/ostic bench`` with 6. reports/tt_025C_1v80.md and reports/tt.corners.md hold the full tables of those runs.
This page gives the figures that a user of the library needs first.

Runs with the step of DR-22
---------------------------

At commit b55e8d3, on a machine with 8 cores and 7 workers: ``bin/ostic lib``,
``validate``, ``validate -proof``, ``validate -all``, ``paths`` and ``report`` at tt_025C_1v80
with every cell, then ``lib``, ``validate``, ``validate -all`` and ``validate -proof`` with
CI's sample (``-cells`` of the clkinvkapwr drives) at each predicted corner, and ``lib`` and
``validate`` of the sample at tt_050C_1v75. isobufsrc was not carried to the predicted corners
with the new step, and ``bin/ostic corners``, ``bench``, ``study``, ``study -grid``, ``bend`` and
``sensitivity`` were not run again, so their reports still give the runs at cebfed7.

.. list-table:: Worst ratio to the bound of a written arc, and the cells left out
   :header-rows: 1

   * - corner and cells
     - fixed sample
     - release run
     - proof run
     - left out (worst)
   * - tt_025C_1v80, every cell
     - 0.81 (222 points)
     - 0.90 (5031)
     - 0.88 (1080)
     - none
   * - tt_100C_1v80, clkinvkapwr
     - 0.76 (82)
     - 0.92 (1701)
     - 0.90 (360)
     - drives 8 (1.04) and 16 (1.12)
   * - tt_085C_1v62, clkinvkapwr
     - 0.90 (82)
     - 0.90 (1701)
     - 0.89 (360)
     - drive 16 (1.01)
   * - tt_000C_1v71, clkinvkapwr
     - 0.64 (82)
     - 0.74 (1701)
     - 0.59 (360)
     - none
   * - tt_050C_1v75, clkinvkapwr
     - 0.69 (82)
     - no release run
     - no proof run
     - none

The worst written arcs are clkinvkapwr_16 A-Y at tt_025C_1v80 in the sample and the proof run,
clkinvkapwr_2 in its release run, clkinvkapwr_4 at tt_100C_1v80 and clkinvkapwr_8 at
tt_085C_1v62. The left-out cells and their points are those of the old step, with figures
within 0.02 ps of theirs, and signoff/pending now names these runs. The timed paths at
tt_025C_1v80 agree with ngspice within 10% on all 20 paths. reports/tt_025C_1v80.md is now the
report of the runs at bab15ca below.

Runs with the pin capacitance
-----------------------------

At commit bab15ca the library writes each input pin's capacitance as the greater of two input
charges, up to the far slew threshold at the kit's second slew and up to the delay threshold at
its fifth (doc/method.rst, Pin capacitance). On a machine with 8 cores, 6 of them given to the
runs: ``bin/ostic lib``, ``validate``, ``paths``, ``validate -all``, ``validate -proof`` and
``report`` at tt_025C_1v80 with every cell. The tables of every arc are those of b55e8d3,
because the model's Cin and curves did not change. At tt_025C_1v80 the fixed sample's worst
written arc is 0.81 of the bound (222 points), the release run's 0.90 (4972 points, 30 fewer
than at f8e6b5f because the fifth-slew pin runs at the smallest load are calibration points) and
the proof run's 0.88 (1080 points). At the predicted corners and at tt_050C_1v75 the runs are
those of CI at bab15ca (``lib`` and ``validate`` of CI's sample on 2 cores, with no release or
proof run): the same cells are left out with the same points and ratios as in the table above
(1.04 and 1.12 at tt_100C_1v80, 1.01 at tt_085C_1v62), and the fixed samples' worst written arcs
are those of the table (0.76, 0.90, 0.64 and 0.69).

Cpin over Cin, from the same runs:

.. list-table::
   :header-rows: 1

   * - pin
     - rising input
     - falling input
   * - clkinvkapwr A, drives 1 to 16
     - 1.085 to 1.090
     - 0.801 to 0.812
   * - isobufsrc SLEEP, drives 1 to 4
     - 0.986 to 0.992
     - 0.819 to 0.822
   * - isobufsrc SLEEP, drives 8 and 16
     - 1.012 and 1.014
     - 0.793 and 0.793
   * - isobufsrc A, drives 1 to 16
     - 0.898 to 0.957
     - 0.824 to 0.839

The rising values come from the delay-threshold runs and the falling clkinvkapwr values from the
far-threshold runs. A ``bin/ostic lib`` made before bab15ca with the delay-threshold run alone
wrote clkinvkapwr 1 to 16 A falling at 0.73 of Cin, and ``signoff run`` of its arcs check at
tt_025C_1v80 failed those five pins (fall_capacitance 1.78 fF against a charge over swing of
2.449 to 2.453 fF on clkinvkapwr_1). The pin runs add four runs per input pin: clkinvkapwr's
model calibration is 90 runs (0.184 of its direct tables) and isobufsrc's 571 (0.583), against
80 and 551 at f8e6b5f.

``signoff run signoff/ci.toml`` in CI at bab15ca passed arcs (243 of 243 items, among them the
pin capacitance), the reference check and all five faults, among them
pin_capacitance_whole_swing, which missed 32 of the 80 one-stage paths, up to +23.62%. It ended
in SIGNOFF OPEN, with liberty open on the rows of signoff/pending alone. That CI took 64
minutes, because the faults ran the 80 stages again; from the next commit the stage runs are
cached.

The library
-----------

The library holds all ten cells: clkinvkapwr 1, 2, 4, 8 and 16 and isobufsrc 1, 2, 4, 8 and 16,
each with all its arcs. ``bin/ostic lib`` runs the fixed sample of the corner and leaves out
every cell with an arc that misses there, and at tt_025C_1v80 it left out none. Until commit
8c10539 isobufsrc 8 and 16 were left out on the SLEEP-X rising slew near its bend (1.63 of the
bound at caaebf4). The bend now has a form of its own (doc/method.rst, step 4).

Accuracy against direct ngspice runs
------------------------------------

The error of a written table is its lookup, as STA does it, against a direct ngspice run at a
point that is not a calibration point of its arc, over the bound of 5% or 2 ps, whichever is
larger. The fixed sample and the release points are a selection set, because the sweep sizes,
the forms of release 2 and the cells that are written were chosen on them. The proof set was
fixed at 8c10539, before the forms changed, and no choice read it (doc/method.rst, Validation
points). The direct runs use the same plain netlists. Against the kit's layouts, extracted, the
tables are fast and miss the bound; release 3 extracts two layouts.

.. list-table::
   :header-rows: 1

   * - run
     - points
     - written arcs
     - worst written arc (ratio to the bound)
   * - ``bin/ostic validate`` (the fixed list that CI runs)
     - 222
     - all pass
     - clkinvkapwr_16 A-Y fall delay, 0.81
   * - ``bin/ostic validate -all`` (every kit grid point and interval midpoint)
     - 5031
     - all within the bound (not a gate)
     - clkinvkapwr_4 A-Y fall delay, 0.90
   * - ``bin/ostic validate -proof`` (one third and two thirds of every slew interval at the
       smallest, middle and largest loads)
     - 1080
     - all within the bound (not a gate)
     - clkinvkapwr_16 A-Y fall delay, 0.88

Over the release run the median table error is 0.27 to 0.40% per arc (both figures and edges)
and 0.07 to 0.80% by arc class, and the worst point of isobufsrc is 0.75 of the bound, on A-X.
SLEEP-X of isobufsrc 8 and 16 is within 0.71 of the bound, where it was 1.63 at caaebf4. The
error histograms per arc class of the written cells, for the written table, the model alone and
the linear baseline, are in reports/tt_025C_1v80.md and its three PNG plots. Over the release
run the linear baseline's median error is 0.98 to 36% by class.

Against the kit's own tables the median error of delays and slews of the ten written cells is
13.1%, from signoff's reference check, within the 25% bound for plain netlists. It was 10.7% on
the eight cells written at caaebf4.

The proof set
-------------

The proof set holds 36 points per arc and edge on each corner's 7 x 7 grid, 1080 points at each
of the four corners of the specification. Every point is a direct ngspice run scored like the
release run. The table gives the median table error and the worst ratio to the bound per arc,
over both figures and edges, beside the release run of the same corner. A worst that belongs to
a cell left out of the library is given in parentheses.

.. list-table::
   :header-rows: 1

   * - corner
     - arc
     - proof median %
     - proof worst
     - release median %
     - release worst
   * - tt_025C_1v80
     - clkinvkapwr A-Y
     - 0.38
     - 0.88
     - 0.39
     - 0.90
   * - tt_025C_1v80
     - isobufsrc SLEEP-X
     - 0.39
     - 0.61
     - 0.40
     - 0.71
   * - tt_025C_1v80
     - isobufsrc A-X
     - 0.22
     - 0.62
     - 0.27
     - 0.75
   * - tt_100C_1v80
     - clkinvkapwr A-Y
     - 0.81
     - 0.90 (1.12)
     - 0.79
     - 0.92 (1.12)
   * - tt_100C_1v80
     - isobufsrc SLEEP-X
     - 0.80
     - 0.88
     - 0.82
     - 0.86
   * - tt_100C_1v80
     - isobufsrc A-X
     - 0.55
     - 0.71
     - 0.53
     - 0.75
   * - tt_085C_1v62
     - clkinvkapwr A-Y
     - 0.57
     - 0.89 (1.01)
     - 0.53
     - 0.90 (1.01)
   * - tt_085C_1v62
     - isobufsrc SLEEP-X
     - 0.60
     - 0.80
     - 0.54
     - 0.77
   * - tt_085C_1v62
     - isobufsrc A-X
     - 0.33
     - 0.58
     - 0.35
     - 0.94
   * - tt_000C_1v71
     - clkinvkapwr A-Y
     - 0.69
     - 0.60
     - 0.71
     - 0.74
   * - tt_000C_1v71
     - isobufsrc SLEEP-X
     - 0.76
     - 0.88
     - 0.76
     - 0.82
   * - tt_000C_1v71
     - isobufsrc A-X
     - 0.43
     - 0.66
     - 0.39
     - 0.81

The proof set finds every isobufsrc drive within the bound at all four corners. It finds
clkinvkapwr_8 and _16 outside it at tt_100C_1v80, by 1.03 and 1.12 on the rising slew of a
405 ps input into 0.5 fF, and clkinvkapwr_16 at tt_085C_1v62, by 1.01 on the falling delay of a
1217 ps input into 0.5 fF, the cells and the kinds of miss that the release runs found there,
so they stay left out. The proof run's misses are rows of signoff/pending like the release
run's.

Which set chose what:

- The fine bend sweeps of ``bin/ostic bend`` (a selection set) chose the bend's form, its
  break points and where its runs go.
- The fixed sample and the release points at tt_025C_1v80 chose seven slews for the A
  families and the first stage scale ladder, and those of all four corners chose the two-stage
  slew's m and the corner shifts of p and m.
- The grid study's test corners chose the calibration grid, and the predicted corners'
  release sets chose columns of each configuration's own and the corner shifts of n1 and rho1.
  The trial runs behind the last choice also printed the predicted corners' proof runs, so at
  the specification's corners the proof set is not unseen by that choice. The proof corners
  of doc/method.rst are, and the next release runs them.
- The proof set chose nothing else. A first proof run was made at 399b327 (with edits to tests
  and documents not yet committed), and found clkinvkapwr_8 and _16 at tt_100C_1v80 and nothing
  else. The figures above are from the proof runs at cebfed7.

Calibration runs
----------------

Each family of curves is swept once, on the largest drive of its reference configuration.
Every other configuration gets a short column of its own and ten screening points, and a
sweep of its own only when those miss by more than 0.8 of the bound (doc/method.rst). Screening
kept clkinvkapwr_1 and the SLEEP arcs of isobufsrc_2 on their family's curves, and gave sweeps
of their own to the A arc of isobufsrc_1 and to the SLEEP arc of isobufsrc_1.

.. list-table::
   :header-rows: 1

   * - family
     - fast-ramp
     - sweeps
     - bend
     - columns and screening
     - own sweeps
     - model calibration
     - direct 7 x 7 tables
     - ratio
     - at caaebf4
   * - clkinvkapwr
     - 20
     - 32
     - 0
     - 18
     - 0
     - 70
     - 490
     - 0.143
     - 70, 0.143
   * - isobufsrc
     - 70
     - 260
     - 17
     - 88
     - 96
     - 531
     - 980
     - 0.542
     - 490, 0.500

Per isobufsrc cell (model calibration against the cell's own direct tables of 196 runs):
isobufsrc_1 154 (0.786), _2 58 (0.296), _4 134 (0.684), _8 14 (0.071) and _16 171 (0.872),
where caaebf4 counted 134, 94, 114, 14 and 134. The two A families' sweeps grew from five slews
to seven (+40 runs), the SLEEP/near sweep gained 17 bend runs, the own sweep of isobufsrc_1's A
arc and the columns grew with the slews (+16 and +8), and the A arc of isobufsrc_2 no longer
misses its screening, so its own sweep of 40 runs is gone. clkinvkapwr meets the target
of a third of its direct tables, and isobufsrc does not (0.542 against 0.333). The linear
baseline keeps its own 150 runs, counted apart.

The sweep sizes come from the study in reports/tt_025C_1v80.study.md, which calibrates with 3
to 5 load levels and 4 to 7 slews and scores the model alone at the fixed sample and the release
points. The smallest sweep that held the bound on both was 4 x 4 for clkinvkapwr (70 runs,
release worst 0.89 of the bound). For isobufsrc the study's 5 x 5 design passes only 3 of its 5
cells on the sample (worst 1.16), and 5 x 7 in every family passes all five (575 runs, release
worst 0.82). The chosen design, 5 x 5 with seven slews for SLEEP/near and both A families,
passes all five with 531 runs. Sweeps of 3 levels miss the sample, and sweeps of 4 slews cannot
fit a two-stage arc (isobufsrc worst 1803 and 11019 times the bound at 4 x 4 and 5 x 4).

In wall time the model calibration took 0.937 of the direct tables and the calibration with its
baseline 1.214 (86.9 s and 112.6 s against 92.7 s on 6 workers, from ``bin/ostic bench`` at
cebfed7). The same calibration code gave 0.792 and 1.021 at e815081 and 0.927 and 1.222 at
a69d7da, where its small stages ran about three decks per worker instead of one; with the
spread between e815081 and cebfed7, whose calibration is the same, the deck sizes' effect is
not shown by these runs. The stages run one after another in small decks, each paying the model
load of ngspice. Wall times vary with the machine's load and are a score, not a gate. At
e27f486 the calibration with its baseline took 1.021, and at caaebf4 0.711 on 7 workers.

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

At bab15ca every path agrees with ngspice within 10%, from -2.60% (``clk`` fall to ``clk_iso``,
339.2 ps in STA against 348.2 ps) to +3.70% (``sleep`` fall, 799.9 ps against 771.4 ps), with
``clk`` rise at -1.11%. With the pin capacitance of f8e6b5f (bf1d49b) the same paths ran from
-5.22% to +2.75%, with ``clk`` at -5.22% and -5.13%, and with the whole-swing pin capacitance of
b55e8d3 from -1.54% to +4.44%.

One-stage paths
~~~~~~~~~~~~~~~

``bin/ostic paths`` also times the 80 one-stage paths of tests/cases/fanout_stages and
fanout_stages_eight. The edge of a kit cell, sky130_fd_sc_hd__buf_4 from a 30 ps ramp or
sky130_fd_sc_hd__inv_1 from a 0.6 ns ramp into 30 fF, reaches one written cell (clkinvkapwr at
A, isobufsrc at SLEEP with A held high). Its output is a port with 2 fF and also drives the same
pin of four copies of that cell (fanout_stages) or eight (fanout_stages_eight), each with 1 fF on
its output. ngspice runs the driver, the cell and the receivers on their netlists, OpenSTA takes
the slew that ngspice shows at the cell's input, and the stage delay of STA is held to ngspice's
within 10%. The table gives the range of errors per group of five or ten cases, from
``bin/ostic paths`` at bab15ca, on its own library and on that of bf1d49b (pin capacitance up to
the far slew threshold at the kit's second slew alone, as at f8e6b5f).

.. list-table::
   :header-rows: 1

   * - cases
     - receivers
     - library of bf1d49b
     - library of bab15ca
   * - clkinvkapwr A rising (the receivers' inputs fall), both drivers, 10
     - 4
     - -0.41 to +6.27%
     - -0.41 to +6.27%
   * -
     - 8
     - -0.13 to +4.63%
     - -0.13 to +4.63%
   * - clkinvkapwr A falling (the receivers' inputs rise), both drivers, 10
     - 4
     - -9.46 to +3.12%
     - -2.64 to +8.01%
   * -
     - 8
     - -11.41 to -1.34%, 1 misses
     - -2.84 to +4.16%
   * - isobufsrc SLEEP rising from inv_1, 5
     - 4
     - -4.73 to +4.08%
     - -2.24 to +4.08%
   * -
     - 8
     - -2.76 to +3.34%
     - -0.60 to +3.34%
   * - isobufsrc SLEEP rising from buf_4, 5
     - 4
     - -8.06 to -4.35%
     - -6.54 to -3.88%
   * -
     - 8
     - -9.35 to -2.28%
     - -7.33 to -2.28%
   * - isobufsrc SLEEP falling, both drivers, 10
     - 4
     - -7.02 to -0.08%
     - -0.97 to +3.42%
   * -
     - 8
     - -14.37 to -4.22%, 4 miss
     - -7.92 to +0.46%

On the library of bf1d49b five of the eight-receiver cases miss, the worst isobufsrc_16 SLEEP
falling from buf_4, 278.57 ps in STA against 325.31 ps (-14.37%). On the library of bab15ca every
case holds. The closest to the bound is clkinvkapwr_2 A falling from inv_1 into four receivers,
171.51 ps against 158.80 ps (+8.01%), where the rising receivers count with their
delay-threshold charge of a 282 ps ramp; the most negative is
isobufsrc_16 SLEEP falling from buf_4 into eight, 299.53 ps against 325.31 ps (-7.92%). The
clkinvkapwr cases whose receivers fall keep their figures, because its falling pin capacitance
did not change. These 80 cases chose the thresholds, the slews and the greater of
the two runs, so they are a selection set. reports/tt_025C_1v80.md lists every case.

Predicted corners
-----------------

The predicted corners are carried from the calibration grid alone: 1.60, 1.70, 1.80 and
1.95 V and -40, -5, 25, 75 and 125 C, chosen by the grid study (reports/tt.grid.md). At a
predicted corner ``bin/ostic lib`` runs nothing but the corner's fixed sample. Steps 6 and 7
run on the reference inverter, clkinvkapwr_1, at the 20 grid points, where its fast slopes and
tST follow the alpha-power form to 1.32% or better, and at the specification's three
predicted corners within 0.42% (reports/tt.sensitivity.md). reports/tt.corners.md
holds the full tables.

.. list-table::
   :header-rows: 1

   * - corner
     - written cells
     - fixed sample: points, worst written
     - release run: points, worst written
     - proof run: points, worst written
   * - tt_100C_1v80
     - all but clkinvkapwr 8 and 16
     - 222, 0.79
     - 5081, 0.92
     - 1080, 0.90
   * - tt_085C_1v62
     - all but clkinvkapwr 16
     - 222, 0.90
     - 5081, 0.94
     - 1080, 0.89
   * - tt_000C_1v71
     - all ten
     - 222, 0.72
     - 5081, 0.82
     - 1080, 0.88
   * - tt_050C_1v70 (no release or proof run)
     - all ten
     - 222, 0.77
     - not run
     - not run
   * - tt_050C_1v75 (no release or proof run; ``make other-corner`` at 245d70a)
     - all ten
     - 222, 0.69
     - not run
     - not run

tt_050C_1v75 replaced tt_050C_1v70 as CI's corner outside the specification, because it lies
between grid points in supply as well as temperature. At 245d70a, whose model code is that of
cebfed7, ``bin/ostic corners`` and the release and proof runs at the specification's corners
gave every figure of reports/tt.corners.md again unchanged.

Every isobufsrc drive is written at every corner. The cells that miss are clkinvkapwr_8 and _16
at tt_100C_1v80, on the rising slew of slow inputs into the smallest load (1.04 of the bound at
374.4 ps and 1.12 at 405.1 ps in the release run, 1.03 and 1.12 at 405.1 ps in the proof run),
and clkinvkapwr_16 at tt_085C_1v62, on the falling delay of a 1217 ps input into 0.5 fF (1.01
in both runs). They stand in signoff/pending with those figures. With columns run at each
corner (release 2a, e27f486), tt_100C_1v80 left out the same two cells and tt_085C_1v62 none.
signoff's arcs check passes at all four corners of the specification, and its reference check
finds a median error of 12.3% against the kit's own tables at tt_100C_1v80, the only predicted
corner that the kit ships (12.5% at e27f486).

Liberty k-factors fitted on the grid's fast runs, each paired with the nominal run of equal
slew and load, applied to the nominal library, miss the delays at the three corners by up to 42
times the bound and the slews by up to 4.5 times. The linear baseline of the nominal point,
scaled by the same factors, misses by up to 41 times.

A predicted corner's own calibration is now no run at all, where release 2a ran 552 (80 for
clkinvkapwr and 472 for isobufsrc). Its fixed sample is 222 runs, 82 for clkinvkapwr and 140
for isobufsrc, 0.167 and 0.143 of the corner's direct tables. At the specification's corners
the release and proof runs still decide which cells are written, and with them a corner takes
about 4.2 times its direct tables (6159 runs against 1470, reports/tt.corners.md, Runs at each
corner). The grid is the fixed cost: over its 20 points, with the nominal calibration,
clkinvkapwr takes 2066 runs against 9800 for direct tables there (0.211) and isobufsrc 10130
against 19600 (0.517), because every configuration runs its own columns at every point. Its
cost against a sweep of many corners is the next release's.

What was not run
----------------

- The timed paths, the study and the benchmark at the predicted corners. They run at
  tt_025C_1v80 only.
- A release run and a proof run at tt_050C_1v70 or tt_050C_1v75, which stand for a corner that
  a user asks for, and any run at the four proof corners, which the next release makes.
- The benchmark, the study, the release runs and the proof runs on two cores, the size of a CI
  machine.
- OpenSTA path-based analysis, which would time each path at its own slews. The 20 paths carry
  the graph-based pessimism described above.
- Paths through cells of other drives than those the design maps to. ``bin/ostic paths`` asks
  OpenSTA for a path through every input of every written cell, but plays back in ngspice only
  the paths of the mapped design, which uses isobufsrc_1 and no other isobufsrc drive.
