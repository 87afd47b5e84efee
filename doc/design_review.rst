Design review
=============

Before design work the architecture went through three independent readings that had only the
statement of work and the architecture (DR-1 to DR-11). A later reading of the architecture and
the specification, in which nothing was simulated, added three cases (SR-1 to SR-3). The change for two-stage arcs (CH-1) went through one more
independent reading, which had the statement of work, the method and the code, and worked three
cases through it with one ngspice run of its own (R-1 to R-3). A review of releases 1a and 1b
that used the library as a new user would added RV-1 to RV-15. The change to one sweep per
family of curves, with columns, screening and a curved tOUTFast for two-stage arcs, went
through one more independent reading that had only the statement of work and the new method,
and ran nothing (MR-1 to MR-12). Its cases were then worked with our own runs. The predicted
corners (supply and temperature, steps 6 and 7) went through one more independent reading that
had only the statement of work and the method's sections on them, and worked its cases with
ngspice runs of its own (PC-1 to PC-9). A review of release 2a that ran the flow as a new user
would added RV-16 to RV-26, and DR-17 of the architecture's third review round stands with them.
The forms of release 2 for isobufsrc (the bend of the SLEEP-X rising slew, the inner net's slew
of a two-stage arc and the first stage's scale) went through one more independent reading that
had only the statement of work and the changed sections of the method, and worked its cases
with 13 ngspice runs of its own on the kit's netlists (RV-27 to RV-29). It found the bend at the
ramp's end at 25 C, 100 C and 1.62 V and 85 C within 1 ps of where the measured G, F and l put
it, the falling SLEEP-X edge and the far configurations within 0.4 of the bound under a smooth
curve, and the A-X delay straight in tIN from 10 to 38 ps. It noted a smaller slope drop of the
delay itself where the ramp ends at the output's midpoint (0.445 to 0.36 ps/ps at 49 ps on
isobufsrc_16 at 0.5 fF), and did not show it breaking the bound.
The corners carried from the calibration grid (DR-18 to DR-21 of the architecture's third review round, with their fixes) went through one more independent reading that had only the statement of work and the changed sections of the method, and worked its cases with about 290 transient analyses of its own on the kit's netlists, none at a proof corner (RV-30 to RV-33). It reproduced the grid study's figures at the corners it shared with it, found the spanned decks equal to fresh ones to the printed digit from -40 C at 1.95 V to 125 C at 1.60 V and back, and the interpolated tOUTFast within 0.16% at the corners it ran.
A review of the grid and corner code at b7a20c7 that used the flow as a new user would added
RV-34 to RV-42. The architecture's fourth review round (DR-22 to DR-25) found the time step,
CI's hour and its signoff configuration wanting; DR-22 to DR-24 stand below with their fixes.
Each row gives the failing case,
its severity, the fix or the reason for none, and what covers it. A row whose part is not built
yet names the release that builds it and its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - Exact ngspice values on the kit's 7 x 7 grid of clkinvkapwr_1 miss by 5.1% between grid
       points (1075 ps, 48.7 fF), so model error and lookup error would each take the whole
       bound.
     - high
     - Tables gain midpoints until the lookup is within 1% or 0.4 ps of the model at every
       interval midpoint and cell centre. Validation scores the written table's lookup, read
       back from the Liberty file, not the model.
     - tests table-1 to table-8; ``bin/ostic validate`` and ``validate -all``
   * - DR-2
     - The published delay form cannot follow the delay's turnover at small loads and slow
       inputs, nor a large-load ratio of 0.70 to 0.76.
     - high
     - The delay has its own normalised curve with a slow-range slope that may be negative
       (doc/method.rst). Every drive's fixed sample holds (650 ps, 0.5 fF) and (1.5 ns, 0.5 fF).
     - test validate-12; ``bin/ostic validate``
   * - DR-3
     - clkinvkapwr_1 has a P/N ratio of 4.0 against 3.57, so one shared curve puts it 27% off.
     - high
     - Curves are keyed by configuration and edge: family, input pin, P/N ratio of the output
       stage's input pair, its place in the pull-up, and for isobufsrc the first stage's sizing.
       The report gives the error that the other configurations' curves would have had.
     - tests cells-1, cells-5 and cells-6; report section "Shared curves"
   * - DR-4
     - A non-kit corner with the kit's 1.8 V voltage_map under 1.62 V operating conditions.
     - high
     - Only units, thresholds and derate come from the kit; voltage_map, nominal values and
       operating_conditions come from the corner.
     - test liberty-1 (tt_085C_1v62)
   * - DR-5
     - The isolation latch cannot start from a DC operating point.
     - high
     - Not built yet (release 2). The rule is in doc/method.rst, cells not built yet.
     - signoff/pending ``spec:cell:lpflow_inputisolatch_1``
   * - DR-6
     - Full-grid validation of every arc and corner takes CI past 60 minutes.
     - high
     - CI validates a fixed list of seven points per arc and edge; ``make validate-all`` runs
       every grid point and midpoint as a release run.
     - ``bin/ostic validate``; ``make validate-all``
   * - DR-7
     - The linear baseline is singular on the calibration points alone.
     - medium
     - The baseline has its own five points per arc and edge (grid corners and middle point),
       counted apart, and the solver fails on a rank-deficient or badly conditioned system.
     - tests numeric-2 to numeric-4, calibrate-9 and calibrate-10; report tables
   * - DR-8
     - One model load per corner dominates CI time.
     - medium
     - The points of a stage that miss the cache share decks across the corners of one model
       section, batched by cell and arc, up to 240 points each; before a point at another
       corner the deck sets the supplies and held side inputs with ``alter`` and the temperature
       with ``option temp``. Each point keeps its single-corner cache key.
     - tests run-12 (a spanned deck gives each point what a fresh deck at its own corner
       gives, both ways), run-13 and run-14
   * - DR-9
     - Setup and hold searches had no budget.
     - medium
     - Not built yet (release 2, with the latch).
     - signoff/pending ``spec:cell:lpflow_inputisolatch_1``
   * - DR-10
     - A cache keyed by whole decks reruns everything when one point is added.
     - medium
     - Each result is cached under the hash of its own single-point deck; misses are batched.
     - tests run-1 to run-4
   * - DR-11
     - The slew derate was multiplied instead of divided.
     - low
     - The measured threshold time is divided by the derate, and the input ramp is built from
       the index slew through the derate.
     - tests measure-3 and measure-6 (derate 0.6 in tests/cases)
   * - SR-1
     - A level shifter run with LOWLVPWR equal to VPWR passes every check without shifting any
       level.
     - high
     - Not built yet (release 2). The rule, an explicit low supply carried through deck, model,
       cache key and Liberty, is in doc/method.rst.
     - signoff/pending ``spec:cell:lpflow_lsbuf_lh_isowell_tap_1``
   * - SR-2
     - Latch setup and hold bisected on the stored value alone settle on the metastable
       boundary.
     - high
     - Not built yet (release 2). The pass criterion (right value and D to Q delay near its
       relaxed value) is in doc/method.rst.
     - signoff/pending ``spec:cell:lpflow_inputisolatch_1``
   * - SR-3
     - A voided validation point did not fail CI, so an arc could ship with its hardest point
       unproved.
     - high
     - A void point fails its cell, and each cell must have exactly its listed count of
       measured points; a void calibration point stops calibration.
     - tests validate-7, validate-8, calibrate-6 and run-5
   * - CH-1
     - The chain of stages planned for two-stage arcs (first stage at its internal load, its
       slew fed to the output stage) missed on every isobufsrc A arc, by up to 2.5 times the
       bound, because the internal net's waveform depends on the output load through the
       NOR2 input's Miller capacitance (reports/tt_025C_1v80.chain.md).
     - high
     - A two-stage arc is one stage measured through its input pin, with two first-stage delay
       terms in the delay curve, and the first stage's sizing in every arc's configuration key.
       Arcs that still miss are left out and listed with their point and error.
     - ``bin/ostic validate``, ``validate -all``; tests model-5 and cells-5
   * - R-1
     - The tOUTFast line of a two-stage arc, fitted through A at the smallest and largest load,
       is not straight in CL. For isobufsrc_16 A-X fall it runs low by 4% at 5.2 fF, 9.7% at
       36 fF and 3.9% at 178 fF (the reading's own ngspice run with a 1 ps ramp), and with x
       that small F is 1, so no curve coefficient can
       correct it. It accounts for the fast-input misses of drives 2, 8 and 16.
     - high
     - A two-stage arc gets fast-ramp runs at five grid loads, and its tOUTFast is the output
       stage's line joined to a slow-input term by a power mean (doc/method.rst). At 36 fF,
       which is not one of the five loads, the curve is within 0.13% (fall) and 0.09% (rise).
     - test calibrate-11; ``bin/ostic validate -all``
   * - R-2
     - One bracketed point per pending row cannot show that an arc passes: isobufsrc_16 A-X
       misses in three separate regions, and clearing one would let CI ask for the row's
       removal while the others still miss.
     - high
     - Each row now carries the worst point of every region that misses, and a row may be
       removed only after a release run finds no miss. The method gives the miss counts.
     - ``bin/ostic validate`` (the brackets, each held to its recorded ratio); the rule for
       removing a row is in doc/method.rst, known misses
   * - R-3
     - With the first stage in every key, drives 1, 2, 4 and 16 of isobufsrc are each a
       configuration of their own, so each costs 148 calibration and 20 baseline runs,
       against 196 for a direct 7 x 7 table of both arcs (reports/tt_025C_1v80.md). Only
       drive 8 is cheap.
     - medium
     - Not fixed in this release. Swapping the SLEEP curves of drives 2 and 4 gives 0.99 and
       0.95 of the bound (the reading's own scoring of the release run), too close to merge
       them. The report states the run counts per cell.
     - report section "Runs"
   * - RV-1
     - isobufsrc_2 and isobufsrc_4 were written with function ``(A&!SLEEP)`` but without their
       A-X arc, so OpenSTA found no path from a driver through their A pins to the output and
       said nothing.
     - high
     - A cell with any arc that misses is left out whole. The writer needs the table of every
       arc of a cell it writes, and a pending row that leaves out one arc fails. ``bin/ostic
       paths`` asks OpenSTA for a path through every input of every written cell.
     - tests liberty-7, liberty-7b and paths-23; ``bin/ostic paths``
   * - RV-2
     - Left-out cells were a hand-kept list for tt_025C_1v80 alone: ``make lib
       CORNER=tt_100C_1v80`` wrote all ten cells, and validation at that corner then failed on
       four arcs.
     - high
     - ``bin/ostic lib`` runs the fixed sample of the corner it writes, leaves out every
       cell with an arc that misses, and writes the left-out cells with their errors beside the
       library. ``bin/ostic validate`` fails unless signoff/pending lists exactly those cells.
     - tests liberty-7b, validate-9 and validate-9b; ``make lib CORNER=tt_100C_1v80``
   * - RV-3
     - ``-corner tt_25C_1v80`` ran 910 new points and wrote a library named for a corner that
       does not exist.
     - medium
     - A corner name must have the kit's form (three digits of temperature or n and two, two
       decimals of supply); any other fails before a run, naming the form.
     - tests kit-11 and kit-11b
   * - RV-4
     - doc/method.rst gave R = S_rise / S_fall where the code computes k S_rise / S_fall, and
       the report gave a CM of 320 fF and a Cpar of 72 fF for isobufsrc_16 A-X, whose pin
       capacitance is 8.2 fF.
     - medium
     - The document now gives R = k S_rise / S_fall. The intercept of a two-stage arc's line
       includes the first stage's edge, so the report calls its Cpar apparent and gives no CM
       for two-stage configurations.
     - test calibrate-8b; report section "Calibrated figures"
   * - RV-5
     - lib/ostic/liberty.tcl.orig, a byte-identical copy of liberty.tcl, was committed.
     - low
     - Removed.
     - none needed
   * - RV-6
     - The well pins VPB and VNB had no ``physical_connection``.
     - low
     - pg pins of type nwell and pwell carry ``physical_connection : "device_layer"``, as in the
       kit's Liberty.
     - test liberty-5b
   * - RV-7
     - Yosys ``abc -liberty`` stops on the written library alone with "Library with only 2 cell
       classes cannot be used".
     - medium
     - synth/map.ys maps the logic to Yosys's NOT and ANDNOT gates and synth/cells_map.v puts
       clkinvkapwr_1 and isobufsrc_1 in their place. Only the written library is read.
     - test paths-21; ``bin/ostic paths``
   * - RV-8
     - The cache held delay and slew, not the raw measures: with the slew doubled in
       measure.tcl a warm build simulated nothing and wrote a byte-identical library. The key
       left out the sky130_fd_pr files that the corner's section includes, and held only the
       major version of ngspice.
     - high
     - An entry holds the crossing times and the input charge, and every figure is derived on
       reading. The key covers every file that the model section reads, followed through each
       ``.include`` and ``.lib`` (119 files for tt), and the whole version text of ngspice.
     - tests run-8 and run-9
   * - RV-9
     - A cache entry edited to a plausible wrong value was used, and a run that then failed had
       already replaced build/model.
     - high
     - Each entry carries a digest of its contents and is run again when the digest fails.
       ``bin/ostic lib`` saves the model and tables only after it has written the library.
     - test run-7
   * - RV-10
     - A listed miss held no figure: calibrate-11 and the pending rows stayed green however far
       their miss grew, or with every point void.
     - high
     - A listed miss returns its figure and is held to its record (calibrate-11 held 9.72%
       against 1% until MR-1 and R-1 were fixed). Each bracket of a pending row carries its ratio to the bound, and
       ``bin/ostic validate`` fails when one grows past it or goes void.
     - tests calibrate-11, validate-9d and paths-15; ``bin/ostic validate``
   * - RV-11
     - A pending row with a misspelt bracket lost that point, and a row keyed ``A_X`` was
       ignored.
     - medium
     - The pending reader fails with the line on any row that is not signoff's or ours, has no
       reason, is a liberty row of another form, or holds a bracket that does not read.
     - tests validate-9c and liberty-7
   * - RV-12
     - The lookup tests used a bilinear function, so a lookup that always took the last
       interval passed them.
     - medium
     - The lookups run on a 4 x 4 table that is not bilinear and whose values all differ,
       inside, in the last interval and beyond the grid, with values worked out by hand. Both
       "always the last interval" and "always the first" now fail them.
     - tests table-1 to table-5
   * - RV-13
     - Four tests could not catch what they named: swapped capacitance edges, a non-positive
       slope or Cpar, a derate just past 1 (tested at 1.2), and the largest-drive reference
       picked in one order only.
     - medium
     - Each edge's capacitance is held exactly to its own first run, the slope and Cpar errors
       have hand-made cases on both sides, the derate is tested at 1.0001 and at 1.0, and the
       reference pick is tested with the largest drive in the middle of the list in two orders.
     - tests calibrate-1b, calibrate-2b, calibrate-2c, calibrate-4, kit-6 and kit-6b
   * - RV-14
     - The pending row ``spec:fault:inverted_sleep_sense_arcs`` blamed signoff for what its
       help page gives to the project (whatever a note lists as not simulated).
     - low
     - The row is removed. The fault stands as caught by signoff's liberty check and by
       ``bin/ostic validate`` on value.
     - faults inverted_sleep_sense and inverted_sleep_sense_value
   * - RV-15
     - The reports named runs of older code, their arc classes mixed written and left-out
       cells, they never listed the left-out cells, and ``make report`` dropped the full-grid
       section when the release run was of another commit.
     - medium
     - The report gives the written library's classes apart from the left-out cells', lists
       the left-out cells with their errors, and keeps the last full-grid section with its
       commit. The reports are made again on the code that lands, and the chain-of-stages
       report is marked as the superseded two-stage design.
     - tests report-17 to report-30; reports/tt_025C_1v80.md

   * - MR-1
     - The method had no accuracy result of its own, and the known misses it named were those of
       the straight two-stage line it replaces.
     - high
     - The release run was made again on the new method: every written cell is within the
       bound at all its grid points and midpoints, and isobufsrc_8 and _16 miss only on the
       SLEEP-X rising slew (MR-12). The figures are in doc/results.rst with their run.
     - ``bin/ostic validate -all``; reports/tt_025C_1v80.md
   * - MR-2
     - The screening set may not be apart from the fixed sample, and a sample point on one
       drive could sit at the same (x, c) as a sweep point on a scaled copy.
     - medium
     - The fixed sample is seven points per arc and edge, and the screening points are chosen
       off it. The validator fails when a sample point is a calibration point of its arc. The
       screening points are in the release set, which skips them as calibration points. No
       check in (x, c) across drives is made. The sweep levels sit off the grid loads, so for
       today's grids no sample point lands on a sweep point in (x, c), but nothing enforces it.
     - tests calibrate-17 and validate-13
   * - MR-3
     - A two-stage arc's slow-range slope is set by its first stage's Vm at every load, which
       sits in beta, while the column shifted gamma, which fades at large loads.
     - high
     - A two-stage column shifts beta and h1 to h3 instead of gamma and kappa0. With the old
       terms, isobufsrc_2 A-X on the A/near curves missed by 10.0 times the bound at
       1.5 ns and 15 fF. With the new terms it misses by 1.06 at its worst release point, which
       screening catches. Both are model-alone figures from calibrations with every
       configuration shared.
     - tests model-13 and calibrate-20; reports/tt_025C_1v80.md, Shared curves
   * - MR-4
     - At one load the column cannot separate the terms it shifts, and its own residual had no
       limit.
     - medium
     - A configuration whose column points miss by more than 0.8 of the bound gets a sweep of
       its own, as for screening. The correlation of the shifts is not reported.
     - tests calibrate-21 and calibrate-21b; report "column fit worst ratio"
   * - MR-5
     - Three of four screening points sat next to the column, with none at a slow input into a
       large load.
     - high
     - Five points per edge now include the slowest input into the second largest load and a
       fast input at a middle load. With every configuration forced onto its family's curves,
       screening sent both configurations that would miss at release (isobufsrc_1 and _2 A-X,
       1.64 and 1.06 of the bound) to sweeps of their own, and kept the two that pass
       (clkinvkapwr_1 at 0.59, isobufsrc_2 SLEEP-X at 0.52). It also sent isobufsrc_1 SLEEP-X
       to its own sweep on its column figure of 0.85, where sharing would have held (0.85 at
       release).
     - tests calibrate-17 and calibrate-18; the runs named in doc/results.rst
   * - MR-6
     - Cpar of the curved tOUTFast may be weakly identified, a straight edge may leave n
       arbitrary, and which five loads are used was not stated.
     - medium
     - n is held between 0.2 and 1, so a straight edge is fitted by a small B. The loads are
       indices 0, 2, 3, 5 and 6 of a 7-point grid. Cpar of A-X is 6.98 and 15.33 fF (fall),
       8.40 and 17.15 fF (rise) on drives 8 and 16, nearly double, and 15.33 fF against
       12.77 fF for SLEEP-X on the same node. tOUTFast at the sweep's outer loads is not
       measured directly.
     - tests calibrate-11, calibrate-12, model-11 and model-12
   * - MR-7
     - Table points of other drives could fall outside the (x, c) box that the sweep spans.
     - medium
     - Not checked by code. The sweep spans the c of every cell in its family (test
       calibrate-15) and the slews of every cell, and the release run scores every grid point
       and midpoint of every drive.
     - ``bin/ostic validate -all``
   * - MR-8
     - The bound was never given in the method, nor how the errors stack.
     - low
     - The method states the bound once, with the parts that add up inside it.
     - doc/method.rst, Conventions
   * - MR-9
     - The run budget and the required run tables were missing.
     - medium
     - The report gives runs per cell and per family by stage against direct 7 x 7 tables.
       clkinvkapwr meets a third of direct tables, isobufsrc does not (doc/results.rst).
     - tests report-26 and bench-3; reports/tt_025C_1v80.md, Runs
   * - MR-10
     - The conditioning limit was not defined against a matrix or solver.
     - low
     - The method now says that the solver is an SVD of the column-scaled weighted system and
       the limit is on the ratio of its singular values. Coefficient spreads are not reported.
     - tests numeric-2 to numeric-4
   * - MR-11
     - Several sentences overclaimed: an exact tOUTFast below x of 1, exact copies, a
       second-order expansion near c of 1, CM as the excerpt's CM, and every output starting
       at the other rail.
     - low
     - Reworded in doc/method.rst.
     - doc/method.rst
   * - MR-12
     - The SLEEP-X rising slew of drives 8 and 16 was called not smooth on three points.
     - medium
     - A finer run at 0.5 fF (40 to 140 ps in 10 ps steps, the arc deck of both drives) shows a
       sharp bend near 90 ps: the slew grows by 1.6 to 2.5 ps per 10 ps below it and by 0.7 to
       1.1 ps above it, on both drives, with the delay smooth throughout. It is a change of regime, not a
       measurement fault. A slew exponent that depends on c was tried and made it worse. The
       two cells stay out, listed with their points.
     - test validate-14; signoff/pending rows of isobufsrc_8 and _16
   * - PC-1
     - Three temperatures are too few to fit the curves' drift. clkinvkapwr_4, falling output,
       1.5 ns into 0.5 fF at 1.80 V: a quadratic in T through -40, 25 and 125 C misses 0, 85 and
       100 C by 1.32, 2.15 and 1.77 times the bound. A fourth temperature (75 C) and a cubic hold
       them within 0.39.
     - high
     - No grid point is added. Every predicted corner runs its own columns, and fast ramps
       outside the reference family, counted against it, and the grid-only shifts are reported
       beside them. A fourth temperature would serve that clkinvkapwr point, but predicting the
       other configurations from the grid alone would need their columns at every grid point,
       at more runs than three corners of columns. The unmet part stands as
       spec:method:corner_without_runs.
     - reports/tt.corners.md, grid-only columns; signoff/pending
   * - PC-2
     - At tt_100C_1v80 the method's "within 1.09" was a miss: clkinvkapwr_4 rising slew at
       122.5 ps into 18.7 fF, 53.08 ps against 50.20 ps in the model.
     - high
     - The corner's columns went to four loads and five slews with rho0 shifted, and every
       corner now has a release run over all grid points and midpoints, whose misses are left
       out and listed. clkinvkapwr_8 and _16 still miss at tt_100C_1v80 and are left out there.
     - ``bin/ostic validate -all -corner NAME``; signoff/pending
   * - PC-3
     - The smallest column (0.4 fF) and the sample's 0.5 fF points of the reference drive are
       the same point in effect: on clkinvkapwr_16 at 100 C they differ by 0.04 to 0.19 of the
       bound, so three of its seven sample points per arc test little there.
     - medium
     - None. The smaller drives sit at other c and test the columns fairly (0.1 fF moves
       clkinvkapwr_1 by 1.5 times the bound), and the release run covers every grid point. No
       distance in (x, c) between sample and calibration points is checked, as in MR-2.
     - MR-2; the corners' release runs
   * - PC-4
     - The budget compared runs over the nine grid points with direct tables there, none of
       which is a written corner. Per corner the cost is a larger share of a direct table.
     - medium
     - The corners report gives both: the runs over the nine points against direct tables
       there, and one more corner's own runs against a direct table at that corner.
     - test corner-13; reports/tt.corners.md, Runs
   * - PC-5
     - The k-factor fit was set by slow-input delays near zero. clkinvkapwr_1, rising output,
       1.075 ns into 116.8 fF: 1019.8 ps at 25 C and 926.9 ps at 100 C, while the fitted
       cell_rise factor gave 603 ps.
     - medium
     - k-factors are fitted on the log error of runs whose figure is at least 40 ps at both
       points, as a user would take them from table points of that size. The surrogate still
       runs at the corner and the k-factors do not, which the report says.
     - tests corner-4 and corner-5; reports/tt.corners.md
   * - PC-6
     - XT and d are not separately determined on three temperatures (their correlation in
       the fits is about 0.98), so they are not the excerpt's mobility exponent and threshold
       drift.
     - medium
     - The method calls them fit coefficients, as it does VT0 and alpha.
     - doc/method.rst, steps 6 and 7
   * - PC-7
     - The form's residual at the nominal point (+0.65% on S_fall) carried into every corner,
       because slopes were scaled by the form's ratio to its own nominal value.
     - low
     - Slopes are scaled by the form at the corner over the slope measured at the nominal
       point.
     - test corner-19
   * - PC-8
     - The run counts could not be derived from the method.
     - low
     - The method gives the breakdown per grid point and per corner.
     - doc/method.rst, Predicted corners
   * - PC-9
     - The specification names clkinvkapwr drives 1 to 8, and the direct-table figures count
       drive 16 too.
     - low
     - None. The kit ships drive 16 and the library writes it, so the run figures count all
       five drives.
     - reports/tt.corners.md, Runs
   * - RV-16
     - The k-factor fit paired every grid run with the nominal run at the same list position.
       A 125 C grid point takes the index grid of tt_100C_1v80, so on clkinvkapwr_1 a fall run
       at 169.4 fF was paired with the nominal run at 191.4 fF, and the load change entered the
       fit as temperature drift.
     - medium-high
     - Each grid run is paired with the nominal run of the same cell, pins, edge, slew and load,
       and a run without a partner is left out. A table needs three pairs, one off the nominal
       supply and one off the nominal temperature, or the fit fails. cell_rise went from
       -1.236 /V and -0.00475 /K to -1.574 /V and -0.00704 /K (reports/tt.corners.md at
       a54e109 and caaebf4).
     - tests corner-20 and corner-21; ``bin/ostic corners``
   * - RV-17
     - Runs were counted per point and stage, so a point that two stages share counted twice:
       the nominal point's grid column on clkinvkapwr_16 is the first level of the nominal
       sweep, and an own sweep's first level is the configuration's column.
     - medium
     - Every count is of distinct deck keys, and a key that two stages share counts in the
       first. Over the grid, clkinvkapwr went from 414 to 406 runs and isobufsrc from 1696 to
       1666, and isobufsrc's nominal calibration from 520 to 490 (runs at caaebf4). The fixed
       sample is seven points per arc and edge in the method, as in the code.
     - tests run-10, run-11, calibrate-21b, corner-11 and report-13i
   * - RV-18
     - The corners report counted a corner's fast ramps and columns, while at the
       specification's corners a release run of about 5,070 points decides which cells are
       written.
     - medium
     - The report gives every run made at each corner of the specification by purpose
       (calibration, fixed sample, release run), each deck key once, against direct tables
       there, and says that all three decided the library. A corner costs about 3.8 times its
       direct tables, most of it in the release run (runs at caaebf4).
     - test corner-26; reports/tt.corners.md, Runs at each corner
   * - RV-19
     - 14 of the 16 corner rows of signoff/pending said "of 338" where the release run they cite
       measured 339 points per arc, so the counts came from an earlier run.
     - medium
     - ``bin/ostic validate -all`` writes build/validate/CORNER.pending, the row of every cell
       that misses, with each arc's count of distinct points, its worst point and the command
       and commit of the run. signoff/pending holds those rows as they are written.
     - tests pending-1 to pending-3; signoff/pending
   * - RV-20
     - ``bin/ostic corners`` said that every corner's library came from the nominal model at
       the current commit, and read neither the nominal model that each corner model names nor
       the model that each validation run scored.
     - medium
     - A corner model keeps the digest of the nominal model it was carried from, and every
       validation run the digest of the model it scored. The report fails unless both are the
       files there now.
     - test corner-25; ``bin/ostic corners``
   * - RV-21
     - At a tt corner inside the grid that the specification does not name,
       ``bin/ostic lib`` wrote isobufsrc_8 and _16, which miss at every corner with a release
       run, because that corner's sample held none of the listed brackets.
     - high
     - Every corner's sample holds every corner's pending brackets, each with the slews halfway
       to its neighbours in the release lattice. At tt_085C_1v62 this found isobufsrc_8's
       SLEEP-X rising slew at 96.5 ps and 0.5 fF at 1.32 of the bound, where the release
       lattice had found 1.04, and at tt_050C_1v70, with no release run, ``bin/ostic lib``
       left out isobufsrc_8 and _16 at 1.42 and 1.45 (runs at caaebf4). A library at a corner
       with no release run says so. ``make other-corner`` writes tt_050C_1v70 in CI.
     - tests pending-4 to pending-7 and liberty-12; ``make other-corner``
   * - DR-17
     - A corner that a user asks for is written with arcs that miss (the architecture's third
       review round).
     - high
     - As RV-21.
     - as RV-21
   * - RV-22
     - ``bin/ostic lib -corner ss_100C_1v60`` started a grid calibration at ss and carried the
       tt model there.
     - medium
     - The corner is admitted (same process as the nominal model, strictly inside the grid)
       before anything runs.
     - tests corner-18 and corner-24
   * - RV-23
     - liberty-4 matched any error, and validate::compare, corner::alternative_rows,
       corner::class_rows and corner::grid_shifts with grid_model had no direct tests.
     - medium
     - liberty-4 matches the reader's own message. The lookup by written sense, the ratio to
       the bound, the worst picks in both orders and a planted grid shift have tests of their
       own.
     - tests liberty-4, validate-15, validate-16 and scores-1 to scores-5
   * - RV-24
     - README, method, results and reports called the fixed sample and the release points
       unseen, although the study, the corner columns and the written cells were chosen on them.
     - medium
     - They are called a selection set, and the method says which choice was scored on which
       set. No proof set has been run yet.
     - doc/method.rst, Validation points; reports/tt_025C_1v80.md
   * - RV-25
     - The method and corner.tcl gave figures of trial runs whose scripts are gone (11% on
       isobufsrc's lines, about twice the bound, up to 24 misses).
     - low
     - The figures are dropped and the reasons kept.
     - doc/method.rst, Predicted corners
   * - RV-26
     - The predicted corners were listed in the Makefile, in ``ostic::sensitivity::predicted``
       and in signoff/ostic.toml, the prediction step sat in bin/ostic, and
       ``ostic::report::write`` was about 200 lines.
     - low
     - The corners are read from the locked limits file (``bin/ostic predicted``), and a test
       holds signoff/ostic.toml to them. ``ostic::corner::predict`` holds the prediction step,
       and the report has one builder per section.
     - test corner-22 and corner-23; report-1 to report-42
   * - RV-27
     - The method said that the inner net's slew of a two-stage arc does not depend on the output
       load. Measured on the inner net of isobufsrc_1 and _16 (A-X fall, tt_025C_1v80), it falls
       by 12 to 19% from the smallest to the largest load (273.5 to 235.6 ps at a 1.5 ns input on
       drive 1), through the NOR2 input's Miller capacitance.
     - medium
     - The method says how large the load's part is and that the slew's load terms a1 and n1 take
       it up. The form keeps the inner net's drive in tIN alone, and the release and proof runs
       find every A-X arc within the bound at the four corners.
     - test model-18; ``bin/ostic validate -all`` and ``-proof`` at e27f486
   * - RV-28
     - The lower break xa took the late share l of the upper one. Near xa the share is 0.66 and
       at xb 0.57 (isobufsrc_16, SLEEP-X rise, 0.5 fF, tt_025C_1v80), so the trapezoid started
       about 20% early in x, in a flat stretch of the slew. At 100 C l at the corner is 0.60.
     - low
     - xa takes the late share of the edge's two fast-ramp runs, a line in c, measured again at
       each corner.
     - tests model-16, model-17 and calibrate-30
   * - RV-29
     - The method said that past the corner the slew goes on at about a third of its slope. That
       holds at 0.5 fF. At 17 fF on isobufsrc_16 (25 C) and 4.7 fF on isobufsrc_8 (0 C, 1.71 V)
       the slope falls to about 0.6 of its value.
     - low
     - Reworded. The bend's amplitude b = b0 + b1 c carries the load.
     - doc/method.rst, step 4
   * - DR-18
     - Three supplies cannot carry the slow-input delay near 1.66 to 1.70 V (the architecture's
       third review round).
     - high
     - The grid has a fourth supply at 1.70 V and a cubic in V. The grid study scores designs
       with three and four supplies at test corners that include tt_025C_1v66 and tt_025C_1v74.
       Three supplies with four temperatures miss most at tt_025C_1v66 (0.90 of the bound),
       and the chosen grid of four supplies and five temperatures holds every test figure
       within 0.28. A proof corner sits at tt_025C_1v68; the droop sweep from 1.62 to 1.78 V is
       the next release's.
     - reports/tt.grid.md (``bin/ostic study -grid`` at cebfed7); test corner-27
   * - DR-19
     - The 1/100 sweep target fails by the plan's own counts.
     - medium
     - A corner's own calibration runs are none: it runs its fixed sample and nothing else.
       The grid costs 11,600 runs (580 per point), against 29,400 for direct tables at its
       20 points, and its runs per cell stand in reports/tt.corners.md. The sweep's cost
       against direct tables over 272 corners is the next release's.
     - reports/tt.corners.md (Runs over the grid)
   * - DR-20
     - CI runs past 60 minutes with a grid of every configuration, and a sampled grid breaks
       the pending check.
     - high
     - A stage's points at every grid point share decks, batched by cell and arc, up to 240
       points and one model load each (DR-8). Every configuration is gridded, and CI builds every cell: ``.ci/run`` on a clean clone
       at a69d7da, on two cores with an empty HOME and a cold cache, took 2571 s (unit tests
       203 s, the nominal library 273 s, paths 14 s, the predicted corners 1863 s with the
       grid's fast runs 335 s and columns 1246 s, the other corner 108 s, signoff 108 s), so no
       sample of cells stands in for the release.
     - CI's ``make: stage`` and ``stage:`` lines; closing note of the run
   * - DR-21
     - Columns at fixed slew cannot be interpolated at fixed x.
     - high
     - Each grid column slew is x times that grid point's own tOUTFast at that load, from a
       fast run at that load, so every grid point holds the same x. The corner interpolates G,
       F, tOUTFast and the late share at fixed x and load. k-factors pair the grid's fast runs,
       which are at equal slew and load at every grid point, and fail with fewer than three
       pairs.
     - tests grid-1 to grid-5, corner-4 and corner-5
   * - DR-22
     - The step of release 2a, a hundredth of a guessed output edge that a slow ramp stretches,
       misses the level shifter: falling at 1.5 ns into 0.5 fF it steps 2.5 ps against a
       9.3 ps output slew, 0.13 of the bound off a run ten times finer.
     - high
     - The maximum internal step is 0.02 of the tOUTFast of the run's arc at its load, from the
       cell's fast ramps at that corner, which run first; fast ramps step at 1/400 of the
       guessed edge. ``bin/ostic study -step`` chose it over 396 points, the level shifter at
       LOWLVPWR 1.62 V and 1.2 V among them, as the cheapest rule within 0.1 of the bound on
       every measure of a reference converged to 0.007. It costs about four times the old rule
       per point there. The latch is not in the study, because its decks do not exist yet.
     - reports/tt.step.md; tests step-1 to step-12 (step-7 against a deck written by hand)
   * - DR-23
     - A sample of configurations does not bring CI under the hour, because each family's
       reference configuration holds most of its cost.
     - high
     - CI's sample names families and corners: every cell at tt_025C_1v80, and the
       clkinvkapwr family alone carried to the predicted corners and the other corner, so the
       grid in CI runs 2,000 of its 11,600 points. doc/method.rst (CI and its sample) keeps the
       time table per release from measured point costs. ``make release`` builds every cell at
       every corner.
     - ``make: stage`` lines of CI; test sample-3 and sample-4
   * - DR-24
     - A CI signoff configuration named as a variant of ostic fails on the release row of a
       cell that it did not build, and one named apart never measures a release row again.
     - high
     - signoff/ci.toml is named ``ci``, reads the sample's libraries and holds its own
       ``ci:`` rows. ``bin/ostic sample``, which ``make test`` runs first, fails when a cell
       with a row of the release configuration is not in the sample, so every listed cell is
       measured in CI, and it prints the cells that CI does not build, as the README does.
     - tests sample-1, sample-2, sample-5 and sample-6
   * - RV-30
     - The 16-point grid (-40, 25, 75 and 125 C) held the grid study's nine test corners within
       0.66, but cold droop lies in its longest interval: clkinvkapwr_16's falling delay at
       x = 368.7 into 0.4 fF is 36.81 ps interpolated against 38.63 ps by ngspice at
       tt_n10C_1v62 (0.91 of the bound), and 0.87 to 0.90 at tt_n10C_1v61, tt_n15C_1v61 and
       tt_n20C_1v63 (the reader's runs).
     - medium
     - tt_n10C_1v62 and tt_n20C_1v63 joined the grid study's test corners, where the study
       gives the 16-point grid 0.90, and the grid takes a fifth temperature at -5 C (0.28 at
       every test figure). The reader's runs gave the 20-point grid 0.16 at tt_n10C_1v62 and at
       most 0.43 over its 26 corners off the grid.
     - reports/tt.grid.md (``bin/ostic study -grid`` at cebfed7)
   * - RV-31
     - The fourth supply moved the worst point rather than removing it: on the reader's 26
       corners the 12-point grid of three supplies is worst at tt_025C_1v66 (0.90) and the
       16-point grid at tt_n10C_1v62 (0.91), so the claim held only on the nine test corners.
     - medium
     - As RV-30. The method gives the worst over the eleven test corners and names the review's
       corners.
     - as RV-30
   * - RV-32
     - Test run-12 held SLEEP at 0 V, so no held-high side input was altered. With A's source
       left at 1.80 V in a deck moved to 1.60 V and 125 C, isobufsrc_1's SLEEP-X delays were
       41.61 and 92.87 ps against 41.59 and 93.07 ps in a fresh deck.
     - low
     - run-12 runs isobufsrc_1's SLEEP-X arc with A held at the supply across the corner change
       and checks that the deck alters A's source.
     - test run-12
   * - RV-33
     - The grid costs 580 runs per point before any corner is predicted, and the method gave
       no count against direct tables, nor the departure from the specification's three
       supplies and three temperatures as such.
     - low
     - The method states the departure with its measured reasons, and the grid's cost against
       direct tables at its points; reports/tt.corners.md gives the runs per cell.
     - doc/method.rst, Predicted corners
   * - RV-34
     - At a corner outside the specification, ``bin/ostic validate`` took the cells that
       ``bin/ostic lib`` had left out as the cells allowed to be left out, so ``make
       other-corner`` passed however many cells the library lost.
     - high
     - There the gate takes every cell that signoff/pending lists at any corner of the
       specification, and fails on any other left-out cell and on a cell that is neither written
       nor in the left-out list (``ostic::validate::gate`` with scope specification).
     - tests validate-9e, validate-9f and liberty-14; ``make other-corner``
   * - RV-35
     - CI's other corner, tt_050C_1v70, sits on the grid supply 1.70 V, so no corner that CI
       writes outside the specification is interpolated in supply.
     - medium
     - The other corner is tt_050C_1v75 (``bin/ostic other``), the middle of a grid cell in both
       axes, and ``ostic::corner::check_other`` refuses one on a grid supply or temperature, on
       or past the grid's edge, a proof corner or a corner of the specification.
     - test corner-29; ``make other-corner``
   * - RV-36
     - ``bin/ostic corners`` checked the corner models and the validation runs, but not the grid
       calibration, which every ``bin/ostic lib -corner`` writes again. A grid run with another
       nominal model, or a corner model made before the grid changed, went into the report.
     - medium
     - The grid calibration keeps the digest of the nominal model that it was run with, each
       corner model the digest of the grid file, and the report fails when either differs from
       the file there now.
     - test corner-28
   * - RV-37
     - ``bin/ostic lib -cells sky130_fd_sc_hd__lpflow_isobufsrc_1`` at the nominal corner
       replaced the ten-cell nominal model and library with a one-cell one, after which every
       corner failed with "sky130_fd_sc_hd__lpflow_clkinvkapwr_1 is not in the model of
       tt_025C_1v80".
     - medium
     - A subset's files go to build/subsets/cells-DIGEST, and a subset at another corner is
       carried from the full nominal model.
     - test command-5
   * - RV-38
     - ``bin/ostic validate -corner tt_110C_1v62`` after a failed ``bin/ostic lib`` there said
       "run the earlier stage first".
     - low
     - A failed library run leaves a note with its commit and message beside the library, and
       ``validate`` and ``paths`` report that lib failed at that corner. A garbled note fails.
     - tests command-3 and command-4
   * - RV-39
     - OSTIC_WORKERS of 0, abc, -2, 1.5 or empty was accepted when every point was cached.
     - low
     - Every command checks it before anything else and exits with the usage.
     - test command-2
   * - RV-40
     - Every library at a corner outside the specification said that cells were left out on its
       fixed sample, also when none was.
     - low
     - The remark gives the count of cells left out, or says that every cell passed.
     - test liberty-13
   * - RV-41
     - An unknown option (``lib -corners``), an option without its value or an unknown command
       printed the usage alone.
     - low
     - Each is named in a line before the usage.
     - test command-1
   * - RV-42
     - 25 of the 400 comment blocks in lib/ostic and bin/ostic were bare labels, against about
       three in four that the team writes.
     - low
     - A step has a label of two to five words, a comment that restated its proc is gone, and a
       reason stays as one or two sentences or stands in doc/method.rst. At ceae232, 332 of 393
       blocks are one-line labels of two to five words without a period.
     - not checked in CI, because style is not
   * - RV-43
     - A stage into four receivers whose inputs fell was timed up to 19.5% slow, because the
       written pin capacitance was the whole-swing charge.
     - high
     - Pin capacitance is an input charge up to a threshold of the input's edge (doc/method.rst,
       Pin capacitance).
     - one-stage paths of bin/ostic paths, fault pin_capacitance_whole_swing, test calibrate-43
   * - RV-44
     - Stages into eight receivers whose inputs rose were timed up to 14.4% fast: the pin
       capacitance came from a fast ramp.
     - high
     - The greater of the far-threshold and delay-threshold charges (doc/method.rst, Pin
       capacitance).
     - tests/cases/fanout_stages_eight, tests calibrate-41 and -43
