Method
======

We follow the continuous representation of Low-Power Electronics Design, chapter 6,
section 6.4. Each cell's fast-input output transition, tOUTFast, is its internal time
reference. Output slew and delay are divided by it, and so is the input slew, so that the
drives of one configuration share one normalised curve per output edge. A cell then needs only
its own tOUTFast line, and a configuration needs a handful of curve parameters.

The excerpt in the reference documents gives the procedure of section 6.4.2 but none of its
equations (6.6 to 6.22), so the forms below are our own derivation. Where we completed or
changed the procedure, the section says so.

Conventions
-----------

All figures follow the kit's Liberty header, read by ``lib/ostic/kit.tcl``: delay from the
input's to the output's 50% point of each pin's own supply, and slew as the time between the
slew thresholds (20% and 80% in the kit) divided by ``slew_derate_from_library``. An index slew
``s`` becomes a straight input ramp from rail to rail of duration
``s * derate / (upper - lower)``, which is ``s / 0.6`` in the kit. Every run starts from the DC
operating point with the input at its starting rail, so the output starts settled at the rail
that the arc's sense gives (the other rail for clkinvkapwr and for SLEEP to X, the same rail
for A to X).

The bound on every written figure is the specification's: 5% or 2 ps, whichever is larger,
taken from the locked limits file. A ratio to the bound of 1 is the limit. The model's own
error, the bilinear lookup between written points (held within 1% or 0.4 ps of the model) and,
for a two-stage arc, the fit of its tOUTFast curve (1%) all add up inside it, and only their
sum is checked, against direct runs at points that are not calibration points of the arc
(Validation points below). The fits minimise a weighted sum of squares, while the gate
is a worst case, so a fit's own worst point is reported beside it.

Time step
---------

The time step sets most of what a run costs, and a step too coarse for the output edge moves
its slew. Each run caps ngspice's internal step (``tran`` TMAX) at 0.02 of the tOUTFast of its
arc and output edge at its load, rounded down to a ladder of 1 ps times powers of 2^(1/4) so
that a small change in a fitted line seldom changes a deck. tOUTFast comes from the fast ramps
of the cell at that corner, which run first (the grid's columns take the tOUTFast of their own
grid point at their load). A fast ramp has no tOUTFast yet, so its step is 1/400 of the RC
guess of its output edge, 10 kOhm over the drive into the load plus 2 fF per drive. The rule
is written into every deck's second line, so it is part of every cache key, and trtol stays at
ngspice's 7. The playback of a timed path, a transient of several cells held to 10% of the
path's delay, keeps its own step of at most 2 ps and a fiftieth of its input ramp.

The share was chosen by ``bin/ostic study -step`` (reports/tt.step.md). It runs 396 points:
the reference drive of every configuration on both edges, at the fast ramp and the kit's fastest
and slowest slews, into the smallest and largest loads, at the nominal point and at the grid's
hot low-supply (tt_125C_1v60) and cold high-supply (tt_n40C_1v95) corners. The level shifter
lsbuf_lh_isowell_tap_1 joins them from a hand-written cell entry, with LOWLVPWR at 1.62 V and at
1.2 V at 25 C and at 1.2 V at -40 C, because its output snaps behind its cross-coupled pair
while its input ramps slowly (DR-22). The reference is a step of a thousandth of the guessed
output edge, ten times finer than the rule of release 2a, and halving it moves no measure by
more than 0.007 of the bound. Each rule is scored on delay and slew at every point and on the
input charge at the fast ramps into the smallest load, the only runs that the flow reads Cin
from. The criterion is 0.1 of the bound on every measure.

.. list-table:: Step rules against the reference (reports/tt.step.md, the run at the commit it names)
   :header-rows: 1

   * - rule
     - worst delay
     - worst slew
     - worst charge
     - CPU per point
   * - 1/100 of the guessed edge (release 2a)
     - 0.059
     - 0.135
     - 0.150
     - 0.53 s
   * - 0.05 of tOUTFast, fast ramps 1/100
     - 0.557
     - 0.020
     - 0.150
     - 0.83 s
   * - 0.02 of tOUTFast, fast ramps 1/100
     - 0.045
     - 0.009
     - 0.150
     - 1.34 s
   * - 0.02 of tOUTFast, fast ramps 1/400 (chosen)
     - 0.045
     - 0.009
     - 0.002
     - 2.08 s

The rule of release 2a misses on the level shifter's slew (2.5 ps steps against a 9.7 ps edge)
and on Cin at the fast ramps, as DR-22 found. Larger shares of tOUTFast miss on the level
shifter's delay from a slow input into the largest load, where the cross-coupled pair switches
much faster than the output, and a tighter trtol (1 and 0.5) with shares of 0.1 to 0.5 missed
as well. The chosen rule therefore costs about four times the old one per point on the study's
points, which lean on slow inputs into small loads, where 0.02 of a 5 ps tOUTFast is a 0.1 ps
step over a 2.5 ns ramp. The points, rules and shares were scored on these 396 points alone, so
they are a selection set. The isolation latch is not in the study, because its decks do not
exist yet.

Step 1 to 3: the tOUTFast line
------------------------------

With an input step, the output node (load CL plus the cell's own capacitance Cpar) is
discharged by a fixed device characteristic, so the time between two fixed fractions of the
swing is proportional to the charge to move. The junction part of Cpar is not linear, so Cpar
is an effective value over the swing::

    tOUTFast = S (CL + Cpar)

We measure it with a ramp of a tenth of the grid's smallest slew (1 ps), which acts as a step
for every load of the grids: test calibrate-7 holds the slew at 1 ps and at 2 ps to 0.1% where
tOUTFast is smallest, on clkinvkapwr_16 at 0.5 fF. Each
cell and output edge gets two such runs, at the smallest and the largest load of its kit grid,
which give S and Cpar (step 3). A third load checks the line to 1% in the tests.

A two-stage arc (isobufsrc A to X) is driven through its first stage, so even a step at A
reaches the output stage as the finite edge of the inner net. At large loads the output
stage's own line holds, and at small loads the output follows that inner edge, as a stage
with a slow input does (step 4 below): its slew tends to ``B^n L^(1-n)``, with L the line and
B a time set by the inner edge. We join the two with a power mean of order 2::

    tOUTFast = L (1 + (B / L)^(2 n))^(1/2)        L = S (CL + Cpar)

and fit S, Cpar, B and n on the log error at five grid loads, the two outer ones and three
spread evenly in index between them, rounded (indices 0, 2, 3, 5 and 6 of a 7-point grid). n is held between 0.2 and 1, so that an edge whose line
is straight is fitted by a small B. The fit fails when it misses one of its own five points by
more than 1%. On isobufsrc_16 A to X fall the straight line through the outer loads ran 9.7%
low at 36 fF, which is not one of the five loads, and the curve is within 1% there
(test calibrate-11). Cpar is now the output node's
capacitance as the output stage sees it, close to the Cpar of the SLEEP arc on the same node
(reports/tt_025C_1v80.md), and no longer the intercept of a chord.

The excerpt defines tST by the heavily loaded inverter (step 1). Writing the inverter's input
capacitance as Cin = CN (1 + k), with k the P/N width ratio of the devices on the output, the
fall slope is ``S_fall = tST (1 + k) / Cin``, so::

    tST = S_fall Cin / (1 + k)        R = k S_rise / S_fall       (step 2)

Cin is the input charge over swing from the same runs, for a rising and a falling input. The
rising edge goes through the P device, k times wider, so ``S_rise = R tST (1 + k) / (k Cin)``
and R is the N device's current over the P device's at equal width. For clkinvkapwr_1
(k = 4.0, S_rise = 6.213 ps/fF, S_fall = 6.765 ps/fF in reports/tt_025C_1v80.md) that is
R = 4.0 x 6.213 / 6.765 = 3.674. In reports/tt_025C_1v80.md tST and R come
out the same for all five clkinvkapwr drives to 0.2% and 0.6%. Drives 2 to 16 are scaled
copies, so this is one independent comparison, drive 1 at k = 4.0 against the others at 3.57,
and it agrees with the excerpt's claim that both are constants of the process.

Pin capacitance
---------------

The library's ``rise_capacitance`` and ``fall_capacitance`` are not Cin. STA loads a driver with
the sum of its receivers' pin capacitances and reads the driver's delay at its 50% crossing, so
a receiver should count with the charge that it draws while the driver's edge is still moving.
An inverter's input draws its gate charge first and its Miller charge as its own output swings.
With a rising input the output falls while the input still rises, and the slower the input edge,
the more of the Miller charge comes before the input's delay threshold. The receivers of a
loaded stage see slow edges, so a value taken from a fast ramp loads their driver too little.
With a falling input most of the Miller charge comes after the delay threshold, whatever the
slew.

Each input pin and input edge gets two runs on the pin's first arc into the smallest load: one
at the kit's second slew (23.05 ps at tt_025C_1v80), whose input charge is taken up to the
moment the input crosses its far slew threshold (80% of the swing rising, 20% falling), and one
at the kit's fifth slew (282.3 ps), whose charge is taken up to the input's delay threshold
(50%). Each charge is divided by the share of the swing that it spans, and the written value is
the greater of the two::

    Cpin = max( Q_far(2nd slew) / (0.8 VDD), Q_delay(5th slew) / (0.5 VDD) )

and ``capacitance`` is the mean of the two edges. For a rising input the delay-threshold run
gives the value, 1.09 of Cin on clkinvkapwr and 0.99 to 1.01 on isobufsrc SLEEP; for a falling
clkinvkapwr input the far-threshold run gives it, 0.80 to 0.81 of Cin (reports/tt_025C_1v80.md,
calibrated figures). The falling clkinvkapwr input's delay-threshold charge alone, 0.73 of Cin,
is below the 0.741 that signoff's check of pin capacitance allows (a factor of 1.35 from the
charge over swing), and the far-threshold charge of a fast ramp is the least that a receiver
draws over its driver's slew window. The fifth slew, the far threshold of the second slew and
the greater of the two were chosen on the one-stage paths of ``bin/ostic paths`` into four and
eight receivers (Timed paths in doc/results.rst), so those paths are a selection set for this
choice. The kit's sixth slew was not taken, because its run at the smallest load is a point of
the fixed sample. At a predicted corner the pin runs are made at the corner itself, four per input pin,
with the fast ramps that set their step, and they count among the corner's runs. Test
calibrate-43 holds the flow's value of clkinvkapwr_1 to a deck written for the test within
0.2% on both edges.

Step 5: gates
-------------

A gate stage has the same line, with a factor DW for the devices in series on the switching
path: its fast slope is DW times that of an inverter with the same input pair (width ratio k,
input capacitance Cin), ``tST (1 + k) / Cin`` for a falling output and ``R tST (1 + k) / (k Cin)``
for a rising one. tST and R are the reference inverters' of the same corner. For the NOR2 output
stage of isobufsrc, driven from SLEEP, DW comes out near 1.0 for the falling edge (one N device)
and near 2.1 for the rising edge (two P devices in series), in the report. The model itself uses
each arc's measured line, so DW is a figure of the method and a check on it.

Steps 6 and 7: supply and temperature
-------------------------------------

With the alpha-power law, the saturation current of a device of width W is
``W B (V - VT)^alpha``, where B follows the mobility, ``B ~ T^(-XT)`` with T in kelvin, and the
threshold drifts as ``VT(T) = VT0 - d (T - T0)``. A fast edge moves a charge proportional to
V through that current, so each fast slope of a cell goes as::

    S(V, T) = K V (T / T0)^XT / (V - VT0 + d (T - T0))^alpha

with K, VT0, alpha, XT and d of the device that switches: the N device for S_fall, the P device
for S_rise. tST = S_fall Cin / (1 + k) takes the same form, with Cin's own small drift folded
into the fit, and R = k S_rise / S_fall follows from the two slopes. XT and d stand for the
excerpt's mobility exponent and threshold drift (step 7), and the supply form is step 6.

We measure the reference inverter (clkinvkapwr_1) on the calibration grid of the next section
(four supplies and five temperatures), four fast-ramp runs at each of its 20 points, and fit
each of S_fall, S_rise and tST on the log error over all of them. The grid holds the nominal
corner, where the full sweep runs, and every corner of the specification lies inside it. Over this range VT0 and alpha trade off against each other, so the fitted values
are a fit and not the devices' own threshold and exponent, but the form holds each point to
about 1%. The same fits predict the reference inverter at the specification's corners, which
are not grid points, and the fast slopes of every other clkinvkapwr drive there, from that
drive's nominal slopes scaled by the fitted S_fall and S_rise at the corner over the
reference inverter's slopes measured at the nominal point (reports/tt.sensitivity.md).
The slopes scale with S and not with tST, because Cin also drifts (by 4% from 25 to 100 C).
XT and d trade off as well, so they too are fit coefficients rather than the devices' mobility
exponent and threshold drift.

The normalised curves do move with V and T. With its own fast lines at each grid point and
the nominal curves, clkinvkapwr_16 misses runs at seven slews into its smallest and middle
loads by up to 3.92 times the bound in slew and 55 times in delay, at the slowest inputs into
the smallest load (reports/tt.sensitivity.md, drift section, at cebfed7). The next section carries the
curves to a corner.

Predicted corners
-----------------

``bin/ostic lib -corner NAME`` writes a library at any tt corner strictly inside the
calibration grid from the nominal model, and runs nothing at that corner but its fixed sample.
It refuses another process or a corner outside the grid before it runs anything. The
specification's corners are read from the locked limits file, whose first corner is the
nominal point.

**Calibration grid.** The grid is every pair of the supplies 1.60, 1.70, 1.80 and 1.95 V and
the temperatures -40, -5, 25, 75 and 125 C, 20 points with the nominal point among them. The
specification names three supplies and three temperatures; we calibrate on more, for the
measured reasons below, and still predict its corners between grid points. At every grid point,
with the slews and loads of the nominal point's index grid:

- the reference inverter runs its four fast ramps (steps 6 and 7);
- every configuration's largest drive runs a fast ramp (a tenth of the kit's smallest slew) at
  each of its column loads, 0.8 of its first, third, fifth and last grid loads, both edges:
  its tOUTFast at that load and grid point;
- then its columns. A nominal column slew s_i (five over the sweep's range, seven for SLEEP/near
  and the A families) at load L_j is x_ij = s_i / tOUTFast(L_j) at the nominal point, and every
  grid point runs it at x_ij times its own tOUTFast(L_j), so that every grid point holds the same
  normalised slews (design review, DR-21). An edge with a bend adds its bend runs, placed about
  the nominal curves' breaks and run at the same x at every grid point.

That is 580 runs per grid point: the inverter's four fast ramps, 80 tOUTFast runs (eight for
each of the ten configurations) and 496 column and bend runs (20 column points per edge for a
configuration of five slews, 28 for seven, and 16 bend runs).

**Carrying the grid to a corner.** Every fast run's delay, slew and late share, and every column
entry's tOUTFast, G = delay/tOUTFast, F = slew/tOUTFast and late share, are interpolated over
the grid point by point at fixed x and load, with weights that are products of Lagrange
polynomials through every node, the cubic through the four supplies and the quartic through
the five temperatures. A column entry
then stands at the corner as a run would, at tIN = x tOUTFast, with delay G tOUTFast and slew
F tOUTFast, all with the interpolated tOUTFast of its load, so a two-stage arc's tOUTFast is
interpolated per load and not through its line. The corner's model is then fitted as it was
to columns run at the corner:

- **Fast lines.** In the reference family each cell's slope goes with the fitted slope form of
  its output edge, the N device's S_fall for a falling output and the P device's S_rise for a
  rising one, taken against the slope measured at the nominal point, so that the form's own
  residual there does not carry into every corner. Cpar of each edge and Cin go with quadratic
  ratio forms in V and T fitted on the reference inverter over the grid, because Cpar of the
  rising edge moves by -8% to +13% over it. A gate's DW moves with V and T as well, so outside
  the reference family each configuration's drives follow its largest drive's interpolated
  tOUTFast at the column loads. A single-stage drive's nominal slope and Cpar take the ratios of
  the least-squares line through those points at the corner to the line through them at the
  nominal point. A two-stage line keeps its carried Cpar and exponent, which trade off in its
  fit and set the first stage's time, and its slope and floor take two factors fitted to the
  corner's points, over the two fitted the same way at the nominal point.
- **Curves.** Every configuration's nominal curves are shifted to fit its interpolated columns.
  The slew curve shifts a0, a1, n0 and n1, and the delay rho0 and rho1 with its
  switching-voltage terms and their load terms (gamma, kappa0, kappa1, mu). A two-stage arc shifts rho0, beta, h1 and h2,
  and the inner net's exponent m of its slew. An edge with a bend takes its interpolated bend
  runs with its columns, shifts the slew's join p as well, and measures its late share l on
  the upper bend runs and the fast edge's share on its tOUTFast runs, because the rising
  edge's tail grows with temperature and l moves the upper break (at tt_100C_1v80 the ramp's
  end meets the upper threshold at x = 3.32 on isobufsrc_16 at 0.5 fF, against 3.74 at
  tt_025C_1v80, reports/CORNER.bend.md).
- **The linear baseline** is the nominal one scaled by the k-factors below.

**Why four supplies and five temperatures.** The grid study (``bin/ostic study -grid``,
reports/tt.grid.md, at cebfed7) ran a superset grid of the four supplies and -40, -5,
25, 60, 75 and 125 C, and the same runs at eleven test corners: the three predicted corners,
tt_050C_1v70, two droop corners at 25 C (1.66 and 1.74 V), three more (tt_n20C_1v65,
tt_110C_1v90, tt_010C_1v85) and two cold droop corners (tt_n10C_1v62 and tt_n20C_1v63), which
joined after the independent review found the 16-point grid's worst there (RV-30). Each design
interpolates the test corners' fast runs and columns from its subset of the superset, and each
figure (G and F times the test corner's own tOUTFast) is scored against the run as its error
over the bound:

.. list-table::
   :header-rows: 1

   * - supplies (V)
     - temperatures (C)
     - grid points
     - worst, clkinvkapwr
     - worst, isobufsrc
   * - 1.60, 1.80, 1.95
     - -40, 25, 125
     - 9
     - 3.47
     - 2.89
   * - 1.60, 1.70, 1.80, 1.95
     - -40, 25, 125
     - 12
     - 3.97
     - 3.22
   * - 1.60, 1.80, 1.95
     - -40, 25, 75, 125
     - 12
     - 0.90
     - 0.78
   * - 1.60, 1.70, 1.80, 1.95
     - -40, 25, 75, 125
     - 16
     - 0.90
     - 0.53
   * - 1.60, 1.70, 1.80, 1.95
     - -40, 25, 60, 125
     - 16
     - 0.87
     - 0.51
   * - 1.60, 1.70, 1.80, 1.95
     - -40, -5, 25, 125
     - 16
     - 1.69
     - 0.94
   * - 1.60, 1.70, 1.80, 1.95
     - -40, -5, 25, 75, 125
     - 20
     - 0.28
     - 0.20

Every worst point is a slow input into the smallest load, where the delay is within tens of
picoseconds of zero and the 2 ps floor is the bound. Three temperatures cannot follow the
slow-input delay in T: with -40, 25 and 125 C, clkinvkapwr_16's falling delay at 1861 ps into
0.40 fF at tt_085C_1v62 is 30.1 ps against 37.0 ps by ngspice (3.47 of the bound), and a
fourth supply does not help it. With three supplies and four temperatures the droop corner
tt_025C_1v66 misses most (7.07 against 5.26 ps, 0.90), as the architecture's third review
round found (DR-18), and the fourth supply at 1.70 V brings it inside. Four temperatures leave
the 65 K interval from -40 to 25 C to one cubic, and at tt_n10C_1v62 the same edge at 1634 ps is
36.8 ps against 38.6 ps (0.90). A fifth temperature at -5 C holds every test figure within 0.28
of the bound for 25% more runs than four, so the grid takes it. Placed alone, -5 C instead of
75 C leaves the hot side to one interval (1.69).

Every configuration runs its own columns on the grid. With the other configurations of each
family on their family reference's shifts, the grid would run 192 fewer columns per point, but
the same study's second part, on the predicted corners' release runs, finds isobufsrc 5.14
times the bound off at tt_100C_1v80 and past it at all three corners (64, 9 and 31 release
points), against 0.86, 0.94 and 0.82 on columns of their own, and clkinvkapwr 2.01 off at
tt_000C_1v71, against 0.74.

The grid costs 11,600 runs, 580 per point, paid once for every corner that is ever predicted.
Direct tables of the ten cells at its 20 points would take 29,400 runs (1470 per point), and at
the one corner that a user asks for, 1470. reports/tt.corners.md gives the runs per cell.

**The saved grid.** Every point of the grid is a cache hit after the first corner, but keying
its 11,600 points again takes 70 to 90 s, so later corners take the saved grid calibration
(build/model/tt.grid.tcl) whole while its inputs are unchanged. We keep a SHA-256 digest of
those inputs in the file, with the digest of each input by name. The inputs are the nominal
model, the SPICE model files of the process section, the ngspice version text, the kit netlist
of every cell that the grid runs, the step rule, the grid's supplies and temperatures, the
kit's Liberty files of the grid points and every file under lib/ostic and decks, so any change
to the code or the deck templates runs the grid again. When the digest differs, or the file is
missing, does not read or has no digest, the grid runs again and says why on stderr before it
starts, naming the inputs that changed::

    grid: running 11,600 points at 20 corners (1,680 fast ramps, 9,920 column points), because the saved grid's inputs differ: nominal model

A reused grid gives the line ``grid: reusing FILE, inputs unchanged (digest HEX)``, with the
first 12 hex digits of the digest. It is not written again, so it keeps its commit, and the
corner models already carried from it keep their grid provenance.

**One deck per stage.** The grid runs in two stages, the fast runs of every grid point and then
the columns of every grid point. The points of a stage that miss the cache are batched by
cell and arc across grid points, about three decks per worker and at most 240 points each,
one model load per deck. Before a point at another corner than the one before it, the deck
sets every supply source and held side input with ``alter`` and the temperature with
``option temp``. Test run-12 runs such decks, from 25 C and 1.80 V to 85 C and 1.62 V on
isobufsrc_1's A-X arc (with its held SLEEP input) and back on clkinvkapwr_2, and each point
gives to the printed digit what a fresh deck at its own corner gives. A point's cache key is
still its own single-corner deck, so a spanned run and a single run find each other's results.
CI's log gives each stage's time (``stage:`` lines of the grid, ``make: stage`` lines).

The fixed sample is too thin to choose a corner's design on. It holds seven points per arc and
edge, and a corner can pass it while the curves miss at bends between grid points. The
specification's corners therefore each have a release run over every grid point and interval
midpoint (``bin/ostic validate -all -corner NAME``). The release run writes the
signoff/pending row of every cell with an arc that misses, with the arc's count of missed
points, its worst point and the run's command and commit, and the rows are copied into
signoff/pending as written.

The worst point of every row, at every corner, joins the fixed sample of every corner, with the
slews halfway to its neighbours in the release lattice at the same load (the known-miss
region). The misses found so far lie along bends in slew, where the release lattice is
coarsest, so the halfway points are where a bend between lattice points shows. A corner that
the specification does not name has no release run and no rows of its own, and its sample
still meets every known miss, so ``bin/ostic lib`` leaves such a cell out there while it
misses, and says in the library's header that no release run was made. The release runs hold
the regions too, so a row's worst point can move into a region and the next run's region moves
with it.

Liberty's own answer is k-factors, which scale the nominal library by
``(1 + k_volt dV) (1 + k_temp dT)`` per table. We fit them on the log error of the grid's fast
runs against the nominal point's run of the same cell, pins, edge, slew and load, as Liberty
scales a table point, where both figures are at least 40 ps, as a user would take them from
table points of that size. The grid's columns are not at equal slew (DR-21), so they do not
enter. A table needs three pairs, one off the nominal supply and one off the nominal
temperature, and the fit fails with fewer. The k-factors' errors per arc class stand beside
the model's in reports/tt.corners.md.

Step 4: the normalised curves
-----------------------------

We use two coordinates::

    x = tIN / tOUTFast            c = Cpar / (Cpar + CL)

x is the excerpt's normalised input slew. c is the share of the output node's capacitance that
belongs to the cell. Drives that are scaled copies (clkinvkapwr 2 to 16 are the same devices
with more fingers) have S proportional to 1/N and Cpar to N, so the same (x, c) means nearly
the same circuit state, and one curve per configuration and edge serves them. Fingers share
diffusion, so the copies are not exact, and only validation shows how close they are. Curves are keyed by
configuration (``cells.tcl``): the family, the input pin, the P/N ratio of the output stage's
input pair and where its P device sits in the pull-up (alone, next to the output or next to the
rail). A cell with a first stage inside it adds that stage's P/N ratio and its width against the
output stage, because the first stage also holds its net while the other input switches. So
clkinvkapwr_1 at k = 4.0 is a configuration of its own, and isobufsrc falls into four per arc:
drive 1, drive 2, drive 4, and drives 8 and 16, whose NOR2 pull-up has its inputs in the other
order. How configurations share curves is set out under families below.

**Output slew.** Below x of about 1 the input has finished before the output passes its upper
slew threshold, and the output slew stays within a few percent of tOUTFast. For a slow ramp, the output current
follows the rising gate drive. With the alpha-power law, ``I ~ (Vin(t) - Vt)^alpha``, the time to
move a fixed charge grows as ``tIN^(alpha/(1+alpha)) tOUTFast^(1/(1+alpha))``, so the normalised
slew tends to ``A x^n`` with ``n = alpha/(1 + alpha)``. The fitted n0 (the exponent at large
loads, in reports/tt_025C_1v80.md) of about 0.6 fits alpha of about 1.5. We join the two ranges
with a power mean::

    F(x, c) = tOUT / tOUTFast = (1 + (A x^n)^p)^(1/p)
    A = exp(a0 + a1 c)        n = n0 + n1 c        p = exp(q)

The c terms carry the small-load behaviour. When CL is small against Cpar, the input-to-output
coupling inside the cell holds the output back while the input moves, and the exponent rises
by n1 (0.06 to 0.15 in the report).

**The bend of the SLEEP to X rising slew.** On isobufsrc_8 and _16 the rising slew of SLEEP
to X stays near tOUTFast for fast inputs, climbs steeply over a range of slews and then, at a
sharp corner, goes on at a smaller slope, about a third of it at the smallest load and about
0.6 of it at middle loads (design review, RV-29). On drive 16 at 0.5 fF it grows by 2.5 ps from
a 70 to an 80 ps input and by 0.9 ps from 100 to 110 ps (test validate-14). A fine sweep of
every drive at two loads (``bin/ostic bend``, reports/tt_025C_1v80.bend.md and
reports/tt_100C_1v80.bend.md) puts the corner where the input ramp ends as the output passes
its upper slew threshold, within one step of the sweep (at most 7.2 ps) on drives 1 to 16 at
both corners, except drive 2 at its third load at 25 C, where the slope hardly drops and the
sweep's steepest drop lies elsewhere. The climb starts where the ramp ends as the output
passes its lower threshold. The reason is the drive. While the input still moves, the output
is pulled by a device whose gate drive grows with time. Once the ramp has ended the drive is
constant, and the rest of the edge runs at the speed the output had then. So a ramp that ends
inside the output's slew window stretches the upper part of the edge by less than a ramp that
runs on past it, and the two cases meet at a corner.

Both break points follow from quantities that the model already has. The ramp ends
``x d / (2 w)`` tOUTFast after the input's midpoint (d the slew derate and w the span of the
slew thresholds, so ``x / 1.2`` in the kit). The output passes its upper threshold ``G + l F``
after the same midpoint, with l the share of the slew time that lies after the output's delay
threshold, and its lower threshold at ``G - (1 - l) F``. So the breaks xa and xb are the roots of::

    x d / (2 w) = G(x, c) - (1 - l) F(x, c)          (xa, lower threshold)
    x d / (2 w) = G(x, c) + l F(x, c)                (xb, upper threshold)

solved by bisection in ln x. l is not 1/2, as a straight edge would give, because the rising
edge has a long tail. It is 0.45 + 0.105 c at tt_025C_1v80 (0.55 at the smallest load,
reports/tt_025C_1v80.md), it falls with the load and it grows with temperature, so it is
measured: each run returns it with its delay and slew, and l is a line in c fitted through the
runs about the upper break. At the lower break the edge is still the step's, whose share is
larger (0.66 against 0.57 at 0.5 fF, design review, RV-28), so xa takes the line in c through
the two fast-ramp runs of the edge instead. We add to the smooth slew a trapezoid in x
that is 0 below xa, rises linearly to ``b = b0 + b1 c`` at xb and falls back to 0 over a width
w in ln x above it::

    F = Fs(x, c) + b T(x; xa, xb, w)

The breaks are taken with the smooth slew Fs plus b at xb, since T is 1 there, and the delay
curve G takes Fs alone, so that the delay does not inherit the slew's corner. b0, b1 and w are
fitted with the smooth terms on the log error. On isobufsrc_16 at 0.5 fF the computed xb is 3.73
against 3.74 where the ramp's end meets the upper threshold in the runs, and 3.19 against 3.32
at tt_100C_1v80 (reports/tt_025C_1v80.bend.md and reports/tt_100C_1v80.bend.md).

Only the edges that bend take the term, the rising output of the SLEEP/near family today. The
falling output of SLEEP and the far configurations show the same two breaks, but the change of
slope there is small enough that a smooth curve holds them within 0.4 of the bound (design
review, the reading of release 2's forms). The
sweep of a bending edge is followed by bend runs placed with the first, smooth fit: at every
load level one run midway between xa and xb and four at 0.9, 1, 1.15 and 1.4 times xb, less
any run past the family's slowest input, since the bend of the largest loads lies beyond the
tables. The reference is then fitted again with the bend. The bend runs count as calibration.

**Delay.** In the fast range the delay is a fixed share of tOUTFast plus a share of the input
ramp, the time the input takes to reach the threshold of the device that switches. In the slow
range the output switches near the moment the input crosses the inverter's switching voltage
Vm. The delay then grows with tIN at a rate set by how far Vm lies from 50% of the supply, and
this rate is negative for the edge whose input passes Vm first: at small loads the delay turns
over and can go negative. We write::

    G(x, c) = delay / tOUTFast
            = rho0 + rho1 c + rho2 c^2            large-load ratio and coupling
              + beta x                              input ramp share, fast range
              - gamma x (1 - 1/F)                   slow range, the Vm term
              + (kappa0 + kappa1 c) (F - 1)         share of the stretched output edge
              + mu c x

**Two-stage arcs.** The A arc of isobufsrc is an inverter into the NOR2. Its delay is close to
the sum of a first-stage part that depends on tIN alone and an output-stage part that depends
on the load: on isobufsrc_16 A to X fall, the delay grows by 452.7 ps from a 10 ps to a
1.5 ns input at 0.4 fF and by 495.9 ps at 1153 fF, in the sweep of the calibration run. We
write the first stage's delay as ``t1 h(tIN / t1)``, with a time t1 of the configuration, so
that drives whose first stage is scaled with their output stage share it. In units of
tOUTFast that is ``r h(u)`` with ``r = t1 / tOUTFast`` and ``u = x / r``, and::

    h(u) = h1 u / (1 + u) + h2 ln(1 + u) + h3 ((1 + u)^0.6 - 1)

The last term is the first stage's lag behind a slow input, which grows as
``tIN^(alpha/(1+alpha))``, the same law as the slew above with alpha near 1.5. t1 is a fixed
time of the configuration, S Cpar of its largest drive times a scale, because S falls and Cpar
grows with the drive. S Cpar is the output stage's own time, and the first stage's knee lies
elsewhere. With the scale at 1, h bent between the sweep's 10 and 35 ps inputs, where the
delay of isobufsrc_8 A to X fall is straight in tIN (101.2, 103.6, 106.0 and 111.8 ps at 10,
16.5, 23 and 38 ps inputs into 0.5 fF in the release run at tt_100C_1v80), and the model ran
up to 1.25 of the bound high at 23 ps into middle loads at the predicted corners (release runs
at caaebf4). So the scale is taken from a fixed ladder of powers of the square root of 2 from
1/4 to 8, as the one whose least-squares fit of G leaves the least weighted residual. The
report gives the scale of every configuration and edge.

The output stage of a two-stage arc is driven by the inner net, not by the input. The inner
net's slew at a slow input goes as ``t1^(1 - m) tIN^m``, set mostly by the input and not by the
output load, so in units of tOUTFast the output stage sees ``r^(1 - m) x^m``, and the slew curve
of a two-stage arc takes that in place of x::

    F(x, c) = (1 + (A (r^(1 - m) x^m)^n)^p)^(1/p)      r = t1 / tOUTFast

with t1 here S Cpar without the delay's scale (a constant factor goes into A). The output load
does reach the inner net through the NOR2 input's Miller capacitance and lowers its slew by 12
to 19% from the smallest to the largest load (design review, RV-27), and that part is left to
the load terms a1 and n1. At m = 1 it is the single-stage form, whose slew grew too fast at slow inputs into middle loads: isobufsrc_1
A to X fall missed by 1.26 of the bound at 559 ps and 2.8 fF in the release run at
tt_100C_1v80 at caaebf4, and isobufsrc_4 by 1.06 at 1.5 ns and 94 fF. The report gives m of
every configuration and edge. CM is not derived for two-stage arcs, because their
delay at large loads also holds the first stage's share. The first stage's part is not quite
a function of tIN alone, because the inner net also sees the output through the NOR2 input's
Miller capacitance. What is left of that goes to the output-stage terms.

The weight ``1 - 1/F`` is 0 in the fast range and tends to 1 in the slow one, so the slope in x
moves from beta to ``beta - gamma``, which may be below zero. rho0 is the large-load delay to
slew ratio, 0.76 fall and 0.70 rise on clkinvkapwr in the report, where the published form
has 0.5. The
published form's coupling factor ``1 + 2 CM / (CM + CL)`` is a function of c alone when CM and
Cpar both scale with the drive, and rho1 c + rho2 c^2 is a second-order fit to it (not an
expansion, since c comes close to 1 at the smallest loads). From rho1 we report the equivalent
coupling capacitance ``CM = rho1 Cpar / (2 rho0)``. It is a figure for comparison with the
excerpt's CM, not that CM itself, because kappa1 and mu also carry terms in c. On clkinvkapwr it comes out at 0.2 to 0.3 times the input
capacitance in reports/tt_025C_1v80.md (0.72 fF against 2.45 fF on clkinvkapwr_1 fall), about
the gate-drain share of an inverter's input.

**Families and configurations.** The curves of scaled copies are exactly shared, so we fit
them once per configuration. Configurations that differ in sizing but not in topology form a
family of curves: the cell family, the input pin and the place of the switching P device in the
stack (alone, next to the output or next to the rail). clkinvkapwr has one family, A/single,
with two configurations (k = 3.57 for drives 2 to 16, k = 4.0 for drive 1). isobufsrc has four:
SLEEP/far, SLEEP/near, A/near and A/far, since the NOR2 of drives 8 and 16 has its inputs in
the other order.

Within a family the curves differ where the stage's switching voltage Vm enters, at slow
inputs and small loads. With the alpha-power law, the pull-down current of a stage is
``W_N (Vin - Vtn)^alpha`` and the pull-up current ``(W_P / R) (V - Vin - Vtp)^alpha`` in the same
units. A gate's series devices weaken each side by its DW, so the two are equal at::

    Vm = (Vtn + m (V - Vtp)) / (1 + m)        m = (k DW_fall / (R DW_rise))^(1/alpha)

In the slow range the output switches when the input passes Vm. The input ramp runs from rail
to rail in ``T = tIN d / w`` (d the slew derate and w the span of the slew thresholds, so
``tIN / 0.6`` in the kit), so the delay moves by ``T dVm / V`` when Vm moves by dVm. In units of
tOUTFast, a configuration whose Vm lies dVm above its family reference's has::

    gamma_fall = gamma_ref,fall - (d / w) dVm / V
    gamma_rise = gamma_ref,rise + (d / w) dVm / V

since the slow-range term of G is ``-gamma x (1 - 1/F)``, with gamma fitted per edge. The law
gives the size of the shift, ``dVm / d ln k = m (V - Vtn - Vtp) / (alpha (1 + m)^2)``, about
``(V - Vtn - Vtp) / (4 alpha)`` near ``m = 1``. The step from k = 3.57 to 4.0 is 0.11 in ln k.
But 2 ps at a 1.5 ns input needs Vm to 1.4 mV, which the law's thresholds and alpha do not
give. So each configuration measures its own shift.

A two-stage arc is switched by its first stage, so the first inverter's own Vm sets its
slow-range slope, at every load and not only where the output's F is large. That slope sits in
beta, and a column of a two-stage configuration shifts beta and h1 to h3 rather than gamma and
kappa0. A to X is positive unate: X falls when the inner net rises, so a shift of the first
stage's Vm enters X fall with the sign of gamma_rise above.

**Calibration plan.** Each family is swept once, on the largest drive of its reference
configuration (the configuration that holds the family's largest drive). Per output edge we
sweep tIN at load levels spread geometrically in c, from just above the family's largest c
(0.8 times the smallest grid load of the reference) to just below its smallest (1.25 times the
largest grid load, mapped to the reference by c), and at slews spread geometrically over the
family's slew range. The outer levels lie just off the grid, so no calibration point is a grid
point. Levels and slews are set by the sweep study (reports/tt_025C_1v80.study.md), except
that the two A families take seven slews instead of five. Seven put a run at 23 ps, inside the
range where the first stage's term had bent. With five in every family the study's 5 x 5 design
passes three of the five isobufsrc cells on the fixed sample (worst 1.16 of the bound), and
with seven in the A families and SLEEP/near all five (reports/tt_025C_1v80.study.md). This was
chosen on the fixed sample and the release points.

Every other configuration of the family gets a column of its own on its largest drive: the
sweep's slews at 0.8 times that cell's smallest grid load, for both edges. Its curves are the
reference's with a few terms shifted to fit the column: a0 of the slew, and gamma and kappa0
of the delay (beta and h1 to h3 for a two-stage arc). gamma carries the Vm shift above, and
the column is where it is largest, at the slowest inputs into the smallest load. At one load
c is fixed, so a column cannot tell a0 from a1, nor the delay terms' behaviour in c. The
screening below looks for that.

A shared configuration is then screened at ten points of its largest drive, five per edge:
the slowest input between the two smallest loads and into the second largest load, a slow
input at the smallest load, a fast input at a middle load and a cell centre. None of them is a
point of the fixed sample. When the model misses a
screening point or a point of its own column by more than 0.8 of the bound, the
configuration gets a full sweep of its own and its own curves. The screening runs count as
calibration, because they pick the design. The validator fails when a point of the fixed
sample is among the calibration points of its arc. The screening points are grid points and
midpoints, so they are also in the release run's set, which then skips them as calibration
points.

**Fits.** F is fitted by Levenberg-Marquardt on the log of the normalised slew, with each point
weighted by ``min(1, slew / 40 ps)``, because below 40 ps the 2 ps absolute bound governs. A
bend is fitted in three passes, each holding the break points of the last one.
G is linear in its eight coefficients (eleven for a two-stage arc) once F is known, and is
fitted by least squares with each point weighted by ``tOUTFast / max(|delay|, 40 ps)``. A
column fits its shifts the same way, the slew shift on the log error and the delay shifts by
least squares on what the reference's G leaves. The solver takes the
singular value decomposition of the weighted system with its columns scaled to unit length,
not the normal equations, and fails on a rank-deficient or badly conditioned system (ratio of
largest to smallest singular value above 1e8) rather than return an arbitrary answer. So a
sweep needs more points per edge than G has terms.

Linear baseline
---------------

The excerpt's tabular method interpolates ``f(tIN, CL) = A tIN + B CL + C tIN CL + D``. We fit it
per arc, edge and figure on five points of its own: the four corners of the arc's kit grid and
its middle grid point, ten runs per arc, counted apart in the report. Calibration points alone
cannot fix it, because they lie on two lines (a fast ramp over load, a slew sweep at one load)
on which ``tIN CL`` is a combination of the other terms, and the solver fails there (test
calibrate-10). The baseline is scored on the same validation points as the model, less its own five.

What the excerpt left to us
---------------------------

- The equations themselves, derived above.
- A second coordinate, c. The excerpt's single curve in x holds only at large loads.
- Families of curves by topology, calibrated on one configuration, with a column and a
  screening set for every other configuration and a sweep of its own where screening misses.
- A delay curve of its own, because the published delay form does not follow the tables
  (design review, DR-2).
- DW as a figure computed from each gate's own measured line, rather than a predictor of it.
  It enters the switching voltage above, but the column measures the shift itself.
- Two-stage arcs as one stage with a curved tOUTFast and a first-stage delay term. A chain of
  stages, with the internal slew measured at the internal net and fed to the output stage's
  curve, missed by up to 2.5 times the bound (reports/tt_025C_1v80.chain.md), because the first
  stage's waveform depends on the output load through the NOR2 input's Miller capacitance.
- Steps 6 and 7 as forms of the fast slopes, fitted on a 3 x 3 grid of supply and temperature,
  with ratio forms for Cpar and Cin, and the curves' drift measured by columns at each corner.

Tables
------

The written tables start from the kit's index grid of the cell at that corner. A corner that
the kit does not ship uses the grid of the nearest shipped corner of the same process, with
0.1 V counted as much as 25 C (tt_100C_1v80 for tt_085C_1v62). Because bilinear lookup between
grid points adds its own error to the model's, we add interval midpoints until the lookup is
within 1% or 0.4 ps, whichever is larger, of the model at every interval midpoint in both axes
and at every cell centre. The model is continuous, so added points cost no simulation. The
report gives the grown grid of every cell.

Validation points
-----------------

A written table is scored by its lookup, as STA does it, against direct ngspice runs at two
sets of points. The fixed sample (``bin/ostic validate``, the list that CI runs) holds seven
points per arc and edge, 14 per arc over both edges:

- the midpoint of the last slew interval at the smallest load and at the midpoint of the last
  load interval,
- the smallest slew at the midpoint of the last load interval,
- the middle point of the kit grid,
- the centre of the second interval in both axes,
- the two slowest slews at the smallest load, where the delay turns over.

The points named in the corner's rows of signoff/pending join it. The release set
(``bin/ostic validate -all``) holds every kit grid point and every interval midpoint in both
axes. Neither set holds a calibration point of its arc (Step 4, calibration plan). Both are
still selection sets, because design choices were scored on them, as they were on the
screening points:

.. list-table::
   :header-rows: 1

   * - design choice
     - scored on
   * - sweep levels and slews of each family
     - the study (``bin/ostic study``), on the fixed sample and the release points at
       tt_025C_1v80
   * - shared curves or curves of its own, per configuration
     - the screening points, which count as calibration
   * - corner column loads, column slews and shifted terms, with the corner shifts of p on a
       bending edge and of m on a two-stage arc
     - the release sets of tt_100C_1v80, tt_085C_1v62 and tt_000C_1v71, when the columns ran at
       each corner (release 2a)
   * - the grid's supplies and temperatures and the interpolation's form
     - the runs at the grid study's eleven test corners (``bin/ostic study -grid``)
   * - each configuration on its own grid columns, rather than its family reference's shifts
     - the release sets of tt_100C_1v80, tt_085C_1v62 and tt_000C_1v71, scored by the model
   * - the slew's n1 and the delay's rho1 among the corner shifts, with the grid
     - the release sets of the same three corners, scored by the model in trial runs whose
       script is not kept. The first trial printed those corners' proof runs too, so for this
       choice the proof set at the specification's corners is not unseen; the proof corners
       are
   * - the bend's form, its break points and its runs
     - the fine sweeps of ``bin/ostic bend`` at tt_025C_1v80 and tt_100C_1v80, and the release
       sets of the four corners
   * - the first stage scale ladder, seven slews for the A families and the inner net's m
     - the fixed sample and the release sets of the four corners
   * - the cells written at a corner
     - the fixed sample of the corner with the points of its pending rows, which the
       release and proof runs found

Only a proof set, fixed before any tuning and scored for no design choice, can be called unseen
by the design. Ours (``bin/ostic validate -proof``) holds, per arc and edge, the slews at one
third and two thirds of every slew interval of the kit grid, at the smallest, middle and largest
grid loads: 36 points per arc and edge on a 7 x 7 grid, none of them a point of the fixed sample
or the release set. It was fixed in the commit that added it, before the changes to the
isobufsrc forms, and no choice reads it. A cell with a proof point past the bound is left out
like any other, and its row names the proof run. Figures from it are given in the results with
the run that made them. A pending row's points join the fixed sample of every corner, so a proof
point that has missed is read by every later library run and is no longer unseen. The proof set
is then the 36 points per arc and edge less those named in signoff/pending, which today are
clkinvkapwr_8's and clkinvkapwr_16's rising slew at 405.1 ps into 0.5 fF at tt_100C_1v80 and
clkinvkapwr_16's falling delay at 1216.9 ps into 0.5 fF at tt_085C_1v62.

Proof corners
~~~~~~~~~~~~~

Four tt corners prove the corners carried from the calibration grid: tt_025C_1v68,
tt_n25C_1v90, tt_040C_1v64 and tt_115C_1v76 (``ostic::corner::proof``). They were fixed in the
commit that named them, before any choice of the grid's supplies, temperatures, columns or
interpolation was made. Each lies inside 1.60 to 1.95 V and -40 to 125 C, at a supply that is
none of the grid's (1.60, 1.70, 1.80 and 1.95 V), so none is a grid point, and none is a corner
of the specification. tt_025C_1v68 is the droop near room temperature where three supplies
fail (design review, DR-18). No design choice is scored on them; the proof run at these corners
is the next release's.

Corners outside the specification
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A corner that a user asks for has no release run and no pending rows of its own, so its fixed
sample holds every corner's known-miss regions, and ``bin/ostic validate`` there takes every
cell that signoff/pending lists at any corner of the specification as the cells that may be
left out. Any other left-out cell fails, because nothing would then record its error. CI writes
and validates tt_050C_1v75 (``ostic::corner::other``), the middle of a grid cell in both axes
(1.70 to 1.80 V, 25 to 75 C), so that its columns are interpolated in supply and in temperature
at once. It is none of the proof corners, the specification's corners or the grid study's test
corners, and no design choice was scored on it.

CI and its sample
-----------------

CI runs ``make test``, which must end within an hour on two cores with a cold cache. The step
of DR-22 costs about four times the old one per point, and the grid of every configuration
would then take most of a day of one core, so CI builds a fixed sample (DR-23). Every cell is
built and validated at tt_025C_1v80, where the faults and the timed paths run. At the three
predicted corners and at tt_050C_1v75 CI carries the lpflow_clkinvkapwr family alone
(``bin/ostic sample``). That family is the reference of steps 6 and 7, and it holds every cell
with a row in signoff/pending, so every listed miss is measured again on every CI run, and
``bin/ostic sample`` fails when a listed cell falls outside the sample. Its grid is 2,000 of the
11,600 points (400 fast ramps and 1,600 column points over the 20 grid points). ``make
release`` runs the same stages with every cell and signoff/ostic.toml, and its release and
proof runs are the ones that signoff/pending and the results cite. CI's libraries are judged by
signoff/ci.toml, named ``ci`` so that no release row can cover a cell that CI did not build, with
rows of its own for the isobufsrc drives at the three corners (DR-24).

The table gives ngspice's time per stage, the sum of deck wall times with one process per core
and the model load included, from the dev runs of the chosen step (``bin/ostic lib`` at
tt_025C_1v80 and ``bin/ostic lib -corner tt_100C_1v80`` with the sample, the ``cost:`` lines
on stderr), halved for two cores. Later releases are projected from the same point costs: a
family that no pending row names stays at the nominal corner in CI.

.. list-table:: CI time on two cores, in minutes (projected from the measured point costs)
   :header-rows: 1

   * - stage
     - 2a (today)
     - 2b
     - 2c
     - 2d
   * - unit tests
     - 8
     - 8
     - 9
     - 9
   * - nominal calibration and sample (913 runs, 2,001 s of ngspice)
     - 17
     - 26
     - 27
     - 37
   * - grid of the sample (2,000 runs, 3,290 s with the first corner's sample)
     - 27
     - 27
     - 27
     - 27
   * - later corners and the other corner (their samples)
     - 6
     - 6
     - 6
     - 6
   * - validate, paths and signoff
     - 5
     - 6
     - 6
     - 7
   * - total
     - 63
     - 73
     - 75
     - 86

2b adds clkbufkapwr (five drives of a two-stage arc, about half of isobufsrc's 1,526 s) and
inputiso1p_1 (two arcs, about 280 s), 2c the level shifter's nominal calibration (about 100
runs at about 1.5 s), and 2d the latch's nominal calibration with 216 constraint runs at the
assumed 2 s a point. On the two cores of the machine that these figures come from, no sample
that still measures every listed miss closes within 50 minutes, because the clkinvkapwr grid
alone takes 27. The landing runner ran the same CI at bd09d4f in 2,210 s against 5,289 s here,
0.42 of the time, which would put release 2a at about 27 minutes there. The closing note of
each CI run gives its measured stages.

Known misses
------------

With the step of DR-22, the release runs and the proof runs at b55e8d3 find every cell within
the bound at tt_025C_1v80 and every clkinvkapwr drive within it at tt_000C_1v71, and miss
clkinvkapwr_8 and _16 at tt_100C_1v80 and clkinvkapwr_16 at tt_085C_1v62, as the runs at
cebfed7 with the old step did. At tt_100C_1v80 the shifted curves miss the rising slew of slow
inputs into the smallest load, by up to 1.04 (clkinvkapwr_8, 374.4 ps) and 1.12
(clkinvkapwr_16, 405.1 ps) of the bound in the release run and 1.03 and 1.12 at 405.1 ps in
the proof run. At tt_085C_1v62 clkinvkapwr_16's falling delay of a 1217 ps input into 0.5 fF is
48.01 ps in the table against 45.71 ps (1.01) in both runs. Those cells are left out of those
libraries whole and stand in signoff/pending with those points and ratios. isobufsrc at the
predicted corners has not been run with the new step (its release runs at cebfed7 found no
miss), because its grid of 9,600 more points did not fit in the time of this change. Every run measures the points again and fails
when one grows past its record or goes void. Because CI sees only those points, a row is
removed only after a release run and a proof run find no miss in the cell.

The closest written points are clkinvkapwr_4's at tt_100C_1v80 (0.92 of the bound in the
release run at b55e8d3), the miss of drives 8 and 16 at a smaller size, and, at cebfed7,
isobufsrc_2's A-X falling delay of a 10 ps input into 1.3 fF at tt_085C_1v62 (0.94).

The surrogate's savings depend on how much the configurations of a family share. clkinvkapwr
costs 70 model-calibration runs against 490 for direct tables, and isobufsrc 531 against 980,
because its four families have few configurations each, two configurations miss their
screening, and the SLEEP/near bend and the A families' seven slews cost 57 more runs (runs
section of reports/tt_025C_1v80.md, from ``bin/ostic lib`` at e27f486). isobufsrc does not
meet a third of the direct tables.

Cells not built yet
-------------------

These rules hold for the parts of the specification that later releases build.

- **lsbuf_lh_isowell_tap_1.** Every corner names a low supply (LOWLVPWR) below VPWR. Both
  supplies are carried through the deck, the model, the cache key and the Liberty
  voltage_map, the cell is calibrated over both, and it is validated at a supply pair that
  its calibration does not run.
  A run with LOWLVPWR equal to VPWR does not count as level shifting.
- **inputisolatch_1.** The decks write the stored state before the measured edge (open
  SLEEP_B with D at the opposite value, close it, set D, raise SLEEP_B), and a point is void
  unless Q is within 10% of the other rail just before the edge. A setup or hold value passes
  only if the stored value is right and the D to Q delay is within a stated share of its
  relaxed value, so that bisection does not settle on the metastable boundary. Direct runs just
  inside and just outside each written and interpolated constraint check it.
