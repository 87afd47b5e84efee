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
operating point with the input at its starting rail, so the output starts at the other rail.

Step 1 to 3: the tOUTFast line
------------------------------

With an input step, the output node (load CL plus the cell's own capacitance Cpar) is
discharged by a transistor already in saturation, so the time between two fixed fractions of
the swing is proportional to the charge to move::

    tOUTFast = S (CL + Cpar)

We measure it with a ramp of a tenth of the grid's smallest slew (1 ps), which acts as a step
for every load of the grids: test calibrate-7 holds the slew at 1 ps and at 2 ps to 0.1% where
tOUTFast is smallest, on clkinvkapwr_16 at 0.5 fF. Each
cell and output edge gets two such runs, at the smallest and the largest load of its kit grid,
which give S and Cpar (step 3). A third load checks the line to 1% in the tests.

The excerpt defines tST by the heavily loaded inverter (step 1). Writing the inverter's input
capacitance as Cin = CN (1 + k), with k the P/N width ratio of the devices on the output, the
fall slope is ``S_fall = tST (1 + k) / Cin``, so::

    tST = S_fall Cin / (1 + k)        R = k S_rise / S_fall       (step 2)

Cin is the input charge over swing from the same runs, for a rising and a falling input. The
rising edge goes through the P device, k times wider, so ``S_rise = R tST (1 + k) / (k Cin)``
and R is the N device's current over the P device's at equal width. For clkinvkapwr_1
(k = 4.0, S_rise = 6.212 ps/fF, S_fall = 6.766 ps/fF in reports/tt_025C_1v80.md) that is
R = 4.0 x 6.212 / 6.766 = 3.673. In reports/tt_025C_1v80.md tST and R come
out the same for all five clkinvkapwr drives to 0.2% and 0.6%, although drive 1 has k = 4.0 and
the others 3.57, which bears out the excerpt's claim that both are constants of the process.

Step 5: gates
-------------

A gate stage has the same line, with a factor DW for the devices in series on the switching
path: its fast slope is DW times that of an inverter with the same input pair (width ratio k,
input capacitance Cin), ``tST (1 + k) / Cin`` for a falling output and ``R tST (1 + k) / (k Cin)``
for a rising one. tST and R are the reference inverters' of the same corner. For the NOR2 output
stage of isobufsrc, driven from SLEEP, DW comes out near 1.0 for the falling edge (one N device)
and near 2.1 for the rising edge (two P devices in series), in the report. The model itself uses
each arc's measured line, so DW is a figure of the method and a check on it.

Step 4: the normalised curves
-----------------------------

We use two coordinates::

    x = tIN / tOUTFast            c = Cpar / (Cpar + CL)

x is the excerpt's normalised input slew. c is the share of the output node's capacitance that
belongs to the cell. Drives that are scaled copies (clkinvkapwr 2 to 16 are exact copies with
more fingers) have S proportional to 1/N and Cpar to N, so the same (x, c) means the same
circuit state, and one curve per configuration and edge is exact for them. Curves are keyed by
configuration (``cells.tcl``): the family, the input pin, the P/N ratio of the output stage's
input pair and where its P device sits in the pull-up (alone, next to the output or next to the
rail). A cell with a first stage inside it adds that stage's P/N ratio and its width against the
output stage, because the first stage also holds its net while the other input switches. So
clkinvkapwr_1 at k = 4.0 gets curves of its own, and isobufsrc falls into four groups per arc:
drive 1, drive 2, drive 4, and drives 8 and 16, whose NOR2 pull-up has its inputs in the other
order.

**Output slew.** Below x of about 1 the input has finished before the output passes its upper
slew threshold, and the output slew is exactly tOUTFast. For a slow ramp, the output current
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

**Two-stage arcs.** The A arc of isobufsrc is an inverter into the NOR2. Its line is measured
through A like any arc, so the first stage's fixed delay and slew are inside tOUTFast. The
line's intercept is then not the output node's capacitance: at zero load the output stage is
still driven by the slow edge of the inner net, and Cpar of the A arc comes out at 72 fF on
isobufsrc_16 against 12.8 fF for its SLEEP arc on the same node. We keep it as the coordinate
that scales the curves, call it the apparent Cpar in the report, and derive no CM from it. The first
stage's delay is a function of tIN alone, which in units of tOUTFast is ``c h(u)`` with
``u = tIN / (S Cpar) = x / c``. We add ``c u / (1 + u)`` and ``c ln(1 + u)`` to G for such arcs.

The weight ``1 - 1/F`` is 0 in the fast range and tends to 1 in the slow one, so the slope in x
moves from beta to ``beta - gamma``, which may be below zero. rho0 is the large-load delay to
slew ratio, 0.76 fall and 0.70 rise on clkinvkapwr in the report, where the published form
has 0.5. The
published form's coupling factor ``1 + 2 CM / (CM + CL)`` is a function of c alone when CM and
Cpar both scale with the drive, and rho1 c + rho2 c^2 is its expansion to second order. From
rho1 we report the equivalent coupling capacitance ``CM = rho1 Cpar / (2 rho0)``, which is how
the excerpt's CM enters our model. On clkinvkapwr it comes out at 0.2 to 0.3 times the input
capacitance in reports/tt_025C_1v80.md (0.72 fF against 2.45 fF on clkinvkapwr_1 fall), about
the gate-drain share of an inverter's input.

**Calibration plan.** Each configuration is calibrated on its largest drive, which spans the
widest range of c. Per output edge we sweep tIN at five load levels spread geometrically in c,
from just above the family's largest c (0.8 times the smallest grid load of the reference) to
just below its smallest (1.25 times the largest grid load, mapped to the reference by c), and at
seven slews spread geometrically over the grid's slew range. The outer levels lie just off the
grid, so no calibration point is a grid point. That is 70 runs per configuration, besides the
four fast-ramp runs of every arc.

**Fits.** F is fitted by Levenberg-Marquardt on the log of the normalised slew, with each point
weighted by ``min(1, slew / 40 ps)``, because below 40 ps the 2 ps absolute bound governs.
G is linear in its eight coefficients once F is known, and is fitted by least squares with each
point weighted by ``tOUTFast / max(|delay|, 40 ps)``. The solver fails on a rank-deficient or
badly conditioned system (condition number above 1e8 after column scaling) rather than return
an arbitrary answer.

Linear baseline
---------------

The excerpt's tabular method interpolates ``f(tIN, CL) = A tIN + B CL + C tIN CL + D``. We fit it
per arc, edge and figure on five points of its own: the four corners of the arc's kit grid and
its middle grid point, ten runs per arc, counted apart in the report. Calibration points alone
cannot fix it, because they lie on two lines (a fast ramp over load, a slew sweep at one load)
on which ``tIN CL`` is a combination of the other terms, and the solver fails there (test
calibrate-10). The baseline is scored on the same unseen points as the model, less its own five.

What the excerpt left to us
---------------------------

- The equations themselves, derived above.
- A second coordinate, c. The excerpt's single curve in x holds only at large loads.
- Curves per configuration and edge rather than per family.
- A delay curve of its own, because the published delay form does not follow the tables
  (design review, DR-2).
- DW as a figure computed from each gate's own measured line, rather than a predictor of it.
- Two-stage arcs as one stage with a first-stage delay term. A chain of stages, with the
  internal slew measured at the internal net and fed to the output stage's curve, missed by up
  to 2.5 times the bound (reports/tt_025C_1v80.chain.md), because the first stage's waveform
  depends on the output load through the NOR2 input's Miller capacitance.
- Steps 6 and 7 are not built yet (supply and temperature).

Tables
------

The written tables start from the kit's index grid of the cell at that corner. A corner that
the kit does not ship uses the grid of the nearest shipped corner of the same process, with
0.1 V counted as much as 25 C (tt_100C_1v80 for tt_085C_1v62). Because bilinear lookup between
grid points adds its own error to the model's, we add interval midpoints until the lookup is
within 1% or 0.4 ps, whichever is larger, of the model at every interval midpoint in both axes
and at every cell centre. The model is continuous, so added points cost no simulation. The
report gives the grown grid of every cell.

Known misses
------------

The release run (``make validate-all`` at 7cdd2e2) finds the isobufsrc A arcs of drives 2, 4,
8 and 16 outside the bound at 22, 8, 34 and 36 of their 338 points, and the SLEEP arcs of
drives 8 and 16 at 6 points each, by up to 1.64 times the bound. Those four cells are left out
of the library whole and stand in signoff/pending with the worst point of each region of
misses and its ratio to the bound. Every run measures those points again and fails when one
grows past its record or goes void. Because CI sees only those points, a row is removed only
after a release run finds no miss in the cell. Most A-arc misses are fall slews at fast inputs
and middle loads, where the tOUTFast line through A, fitted at two loads, is not straight in CL
(design review, R-1).

For isobufsrc the configurations are nearly one per drive, so the surrogate saves few runs
there: drives 1, 2, 4 and 16 cost 148 calibration runs each, against 196 for direct tables of
both arcs, in the runs section of reports/tt_025C_1v80.md.
The SLEEP arc of drives 8 and 16 has a rising slew that is not smooth in tIN: at 0.5 fF on
drive 16 it is 25.3, 33.2 and 36.1 ps for 53, 88 and 122 ps inputs in the release run at
7cdd2e2, and neither a smooth model nor linear interpolation between the kit's grid points
follows it.

Cells not built yet
-------------------

These rules hold for the parts of the specification that later releases build.

- **lsbuf_lh_isowell_tap_1.** Every corner names a low supply (LOWLVPWR) below VPWR. Both
  supplies are carried through the deck, the model, the cache key and the Liberty
  voltage_map, the cell is calibrated over both, and it is validated at an unseen supply pair.
  A run with LOWLVPWR equal to VPWR does not count as level shifting.
- **inputisolatch_1.** The decks write the stored state before the measured edge (open
  SLEEP_B with D at the opposite value, close it, set D, raise SLEEP_B), and a point is void
  unless Q is within 10% of the other rail just before the edge. A setup or hold value passes
  only if the stored value is right and the D to Q delay is within a stated share of its
  relaxed value, so that bisection does not settle on the metastable boundary. Direct runs just
  inside and just outside each written and interpolated constraint check it.
