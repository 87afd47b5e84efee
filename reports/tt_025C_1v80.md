# OSTIC results at tt_025C_1v80

Written by `bin/ostic report -corner tt_025C_1v80`. Every figure below comes from these runs: calibration and tables by `bin/ostic lib` at commit bab15ca, and the fixed sample by `bin/ostic validate` at commit bab15ca.
The library ostic__tt_025C_1v80.lib holds 10 cells, and `bin/ostic lib` left no cell out of it.

The fixed sample holds the points that `bin/ostic validate` runs, and the release set holds those of `bin/ostic validate -all`. Neither holds a calibration point of its arc, but design choices were scored on both, so both are selection sets. The study chose the sweep sizes on the fixed sample and the release points. The screening points chose which configurations get sweeps of their own. The corners' column loads and slews were chosen on the corners' release runs. The fixed sample and the pending rows from release and proof runs decide which cells are written. The proof set (`bin/ostic validate -proof`) was fixed before the forms of release 2 changed, and no choice reads it, but a proof point that misses joins every fixed sample through its pending row.

## Errors at the fixed sample

The written table's lookup and the model alone, against direct ngspice runs on the cells of the library at the points of the fixed sample (222 points). A ratio is the error over its bound (5% or 2 ps, whichever is larger), so 1.00 is the limit.
The linear baseline is scored on the same points less the five it was fitted to.

| arc class | points | model median % | model worst ratio | table median % | table worst ratio | baseline points | baseline median % | baseline worst ratio |
|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 38 | 2.24 | 0.81 | 2.24 | 0.81 | 28 | 28.73 | 5.93 |
| lpflow_clkinvkapwr A-Y delay rise | 44 | 0.61 | 0.39 | 0.61 | 0.39 | 34 | 9.04 | 4.49 |
| lpflow_clkinvkapwr A-Y slew fall | 38 | 0.91 | 0.59 | 0.90 | 0.59 | 28 | 3.01 | 3.61 |
| lpflow_clkinvkapwr A-Y slew rise | 44 | 1.17 | 0.54 | 1.17 | 0.54 | 34 | 7.99 | 4.09 |
| lpflow_isobufsrc A-X delay fall | 35 | 0.24 | 0.77 | 0.24 | 0.63 | 25 | 6.85 | 2.82 |
| lpflow_isobufsrc A-X delay rise | 35 | 0.13 | 0.42 | 0.13 | 0.42 | 25 | 7.18 | 5.64 |
| lpflow_isobufsrc A-X slew fall | 35 | 0.49 | 0.36 | 0.43 | 0.36 | 25 | 1.07 | 1.31 |
| lpflow_isobufsrc A-X slew rise | 35 | 0.11 | 0.15 | 0.16 | 0.15 | 25 | 0.60 | 0.65 |
| lpflow_isobufsrc SLEEP-X delay fall | 35 | 0.30 | 0.25 | 0.30 | 0.25 | 25 | 23.30 | 11.59 |
| lpflow_isobufsrc SLEEP-X delay rise | 35 | 0.35 | 0.51 | 0.35 | 0.51 | 25 | 5.73 | 3.47 |
| lpflow_isobufsrc SLEEP-X slew fall | 35 | 0.74 | 0.38 | 0.74 | 0.38 | 25 | 9.40 | 2.98 |
| lpflow_isobufsrc SLEEP-X slew rise | 35 | 0.65 | 0.38 | 0.65 | 0.38 | 25 | 3.67 | 2.94 |

| cell | arc | points | worst ratio | verdict |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A-Y | 14 | 0.50 | passes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | 14 | 0.79 | passes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A-Y | 14 | 0.69 | passes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A-Y | 20 | 0.76 | passes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | A-Y | 20 | 0.81 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP-X | 14 | 0.26 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A-X | 14 | 0.24 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | SLEEP-X | 14 | 0.38 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | A-X | 14 | 0.42 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | 14 | 0.38 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X | 14 | 0.63 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP-X | 14 | 0.51 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | A-X | 14 | 0.28 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP-X | 14 | 0.37 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | A-X | 14 | 0.27 | passes |

No cell is left out of the library.

## Errors over every grid point and interval midpoint

From `bin/ostic validate -all` at commit bab15ca (4972 points, calibration points excluded). This release run is not part of CI.

| arc class | points | model median % | model worst ratio | table median % | table worst ratio | baseline points | baseline median % | baseline worst ratio |
|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 833 | 0.63 | 0.90 | 0.62 | 0.90 | 808 | 27.92 | 25.13 |
| lpflow_clkinvkapwr A-Y delay rise | 839 | 0.28 | 0.39 | 0.28 | 0.39 | 814 | 17.29 | 10.06 |
| lpflow_clkinvkapwr A-Y slew fall | 833 | 0.45 | 0.59 | 0.46 | 0.59 | 808 | 10.35 | 8.74 |
| lpflow_clkinvkapwr A-Y slew rise | 839 | 0.29 | 0.54 | 0.31 | 0.54 | 814 | 9.46 | 8.26 |
| lpflow_isobufsrc A-X delay fall | 825 | 0.49 | 0.82 | 0.48 | 0.75 | 800 | 7.11 | 4.04 |
| lpflow_isobufsrc A-X delay rise | 825 | 0.23 | 0.71 | 0.24 | 0.70 | 800 | 7.86 | 5.66 |
| lpflow_isobufsrc A-X slew fall | 825 | 0.35 | 0.71 | 0.39 | 0.71 | 800 | 2.93 | 3.49 |
| lpflow_isobufsrc A-X slew rise | 825 | 0.07 | 0.43 | 0.07 | 0.44 | 800 | 0.96 | 2.28 |
| lpflow_isobufsrc SLEEP-X delay fall | 825 | 0.27 | 0.33 | 0.26 | 0.33 | 800 | 35.61 | 32.09 |
| lpflow_isobufsrc SLEEP-X delay rise | 825 | 0.33 | 0.57 | 0.33 | 0.57 | 800 | 9.92 | 6.87 |
| lpflow_isobufsrc SLEEP-X slew fall | 825 | 0.79 | 0.71 | 0.79 | 0.71 | 800 | 15.42 | 6.62 |
| lpflow_isobufsrc SLEEP-X slew rise | 825 | 0.47 | 0.46 | 0.47 | 0.46 | 800 | 3.50 | 5.90 |

No cell is left out of the library.

## Error histograms

From `bin/ostic validate -all` at commit bab15ca, 4972 points of the cells in the library, each with a delay and a slew. The baseline is scored on 4822 of them, the points it was not fitted to.
The error is taken over the bound that validation gates, (predicted - ngspice) / max(5% of |ngspice|, 2 ps), so a point within -1 to 1 passes. A positive error is a late or slow prediction. Each column is headed by the lower edge of its bin, which holds its lower edge but not its upper one.

### Written table's lookup

![Written table's lookup](tt_025C_1v80.histogram.table.png)

| arc class | points | < -2 | -2 | -1.75 | -1.5 | -1.25 | -1 | -0.75 | -0.5 | -0.25 | 0 | 0.25 | 0.5 | 0.75 | 1 | 1.25 | 1.5 | 1.75 | >= 2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 833 | 0 | 0 | 0 | 0 | 0 | 9 | 14 | 42 | 330 | 310 | 107 | 18 | 3 | 0 | 0 | 0 | 0 | 0 |
| lpflow_clkinvkapwr A-Y delay rise | 839 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 21 | 416 | 383 | 19 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_clkinvkapwr A-Y slew fall | 833 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 112 | 343 | 356 | 20 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_clkinvkapwr A-Y slew rise | 839 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 49 | 489 | 269 | 31 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X delay fall | 825 | 0 | 0 | 0 | 0 | 0 | 0 | 18 | 78 | 407 | 277 | 41 | 4 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X delay rise | 825 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 10 | 516 | 281 | 13 | 5 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X slew fall | 825 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 35 | 377 | 343 | 59 | 8 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X slew rise | 825 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 6 | 377 | 441 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X delay fall | 825 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 7 | 414 | 398 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X delay rise | 825 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 19 | 296 | 445 | 58 | 7 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X slew fall | 825 | 0 | 0 | 0 | 0 | 0 | 0 | 8 | 91 | 304 | 384 | 38 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X slew rise | 825 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 27 | 442 | 281 | 75 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

### Model alone

![Model alone](tt_025C_1v80.histogram.model.png)

| arc class | points | < -2 | -2 | -1.75 | -1.5 | -1.25 | -1 | -0.75 | -0.5 | -0.25 | 0 | 0.25 | 0.5 | 0.75 | 1 | 1.25 | 1.5 | 1.75 | >= 2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 833 | 0 | 0 | 0 | 0 | 0 | 9 | 14 | 42 | 327 | 307 | 112 | 19 | 3 | 0 | 0 | 0 | 0 | 0 |
| lpflow_clkinvkapwr A-Y delay rise | 839 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 21 | 409 | 390 | 19 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_clkinvkapwr A-Y slew fall | 833 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 112 | 348 | 351 | 20 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_clkinvkapwr A-Y slew rise | 839 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 49 | 497 | 261 | 31 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X delay fall | 825 | 0 | 0 | 0 | 0 | 0 | 3 | 20 | 77 | 388 | 294 | 39 | 4 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X delay rise | 825 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 12 | 476 | 317 | 15 | 5 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X slew fall | 825 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 34 | 323 | 396 | 59 | 10 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X slew rise | 825 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 6 | 391 | 425 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X delay fall | 825 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 7 | 408 | 404 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X delay rise | 825 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 19 | 296 | 444 | 59 | 7 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X slew fall | 825 | 0 | 0 | 0 | 0 | 0 | 0 | 8 | 91 | 308 | 384 | 34 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X slew rise | 825 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 27 | 443 | 279 | 76 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

### Linear baseline

![Linear baseline](tt_025C_1v80.histogram.baseline.png)

| arc class | points | < -2 | -2 | -1.75 | -1.5 | -1.25 | -1 | -0.75 | -0.5 | -0.25 | 0 | 0.25 | 0.5 | 0.75 | 1 | 1.25 | 1.5 | 1.75 | >= 2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 808 | 369 | 10 | 7 | 10 | 8 | 12 | 10 | 15 | 15 | 96 | 10 | 16 | 15 | 11 | 12 | 5 | 7 | 180 |
| lpflow_clkinvkapwr A-Y delay rise | 814 | 343 | 19 | 18 | 9 | 13 | 13 | 15 | 12 | 16 | 93 | 14 | 16 | 13 | 19 | 5 | 11 | 6 | 179 |
| lpflow_clkinvkapwr A-Y slew fall | 808 | 275 | 12 | 7 | 8 | 15 | 14 | 15 | 16 | 28 | 127 | 61 | 48 | 43 | 26 | 12 | 19 | 19 | 63 |
| lpflow_clkinvkapwr A-Y slew rise | 814 | 292 | 8 | 12 | 11 | 12 | 16 | 11 | 19 | 34 | 138 | 72 | 36 | 35 | 31 | 20 | 8 | 11 | 48 |
| lpflow_isobufsrc A-X delay fall | 800 | 256 | 34 | 29 | 53 | 46 | 50 | 48 | 59 | 47 | 35 | 14 | 18 | 18 | 20 | 15 | 21 | 14 | 23 |
| lpflow_isobufsrc A-X delay rise | 800 | 271 | 17 | 23 | 34 | 36 | 37 | 39 | 42 | 64 | 43 | 28 | 25 | 15 | 10 | 13 | 16 | 11 | 76 |
| lpflow_isobufsrc A-X slew fall | 800 | 32 | 13 | 17 | 28 | 37 | 45 | 70 | 66 | 87 | 161 | 106 | 49 | 44 | 21 | 10 | 9 | 4 | 1 |
| lpflow_isobufsrc A-X slew rise | 800 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 58 | 223 | 244 | 106 | 60 | 33 | 33 | 16 | 11 | 10 | 4 |
| lpflow_isobufsrc SLEEP-X delay fall | 800 | 441 | 5 | 13 | 9 | 15 | 12 | 15 | 16 | 22 | 13 | 14 | 12 | 4 | 14 | 6 | 9 | 11 | 169 |
| lpflow_isobufsrc SLEEP-X delay rise | 800 | 304 | 12 | 15 | 29 | 26 | 21 | 18 | 17 | 68 | 82 | 32 | 21 | 14 | 11 | 14 | 9 | 13 | 94 |
| lpflow_isobufsrc SLEEP-X slew fall | 800 | 295 | 15 | 9 | 14 | 19 | 15 | 10 | 9 | 7 | 23 | 33 | 36 | 28 | 33 | 35 | 31 | 37 | 151 |
| lpflow_isobufsrc SLEEP-X slew rise | 800 | 130 | 23 | 42 | 25 | 31 | 31 | 28 | 46 | 112 | 125 | 62 | 46 | 49 | 32 | 9 | 4 | 5 | 0 |

## Left-out cells

ostic__tt_025C_1v80.left_out, which bin/ostic lib at commit bab15ca wrote beside the library, lists no cell.

## Shared curves

A family of curves is one cell family's arcs from one input pin with the switching device at one place in the stack. Its reference configuration, the one holding the family's largest drive, is swept in full. Every other configuration gets a short column at the smallest load on its largest drive, and its curves are the reference's with a few terms shifted to fit that column. It is then screened on its largest drive at points kept apart from the fixed sample, and if its worst error there or on its own column is above 0.8 of the bound, it gets a sweep and curves of its own.
The shifts are in the coefficients of the forms in doc/method.rst: a0 of the slew curve, gamma and kappa0 of the delay, and for a two-stage arc beta and h1 to h3 in place of gamma and kappa0. The screening worst is the larger of the delay and slew errors over the bound, at the point given.

| configuration | family | family reference | drives | curves | screening worst ratio | screening worst at | column fit worst ratio | fall shifts | rise shifts |
|---|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr/A/pn3.57/single | lpflow_clkinvkapwr/A/single | lpflow_clkinvkapwr/A/pn3.57/single | 2, 4, 8, 16 | family reference sweep | - | - | - | - | - |
| lpflow_clkinvkapwr/A/pn4.00/single | lpflow_clkinvkapwr/A/single | lpflow_clkinvkapwr/A/pn3.57/single | 1 | column on the family's curves | 0.47 | delay fall, 1500.00 ps, 71.017 fF, of 10 points | 0.34 | a0 -0.0000, gamma -0.0147, kappa0 -0.0946 | a0 +0.0031, gamma +0.0068, kappa0 -0.0006 |
| lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25 | lpflow_isobufsrc/A/far | lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25 | 8, 16 | family reference sweep | - | - | - | - | - |
| lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | lpflow_isobufsrc/A/near | lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | 4 | family reference sweep | - | - | - | - | - |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | lpflow_isobufsrc/A/near | lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | 1 | own sweep | 1.38 | delay rise, 23.05 ps, 4.580 fF, of 10 points | 1.53 | - | - |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | lpflow_isobufsrc/A/near | lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | 2 | column on the family's curves | 0.42 | delay fall, 23.05 ps, 5.872 fF, of 10 points | 0.68 | a0 -0.0277, beta -0.0004, h1 +11.7015, h2 -2.4055, h3 +0.3998 | a0 -0.0237, beta +0.1840, h1 -1.6587, h2 +1.8832, h3 -1.6043 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | lpflow_isobufsrc/SLEEP/far | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | 4 | family reference sweep | - | - | - | - | - |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | lpflow_isobufsrc/SLEEP/far | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | 1 | own sweep | 0.61 | slew fall, 1500.00 ps, 0.835 fF, of 10 points | 0.85 | - | - |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.25 | lpflow_isobufsrc/SLEEP/far | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | 2 | column on the family's curves | 0.35 | slew fall, 1500.00 ps, 0.892 fF, of 10 points | 0.38 | a0 -0.0119, gamma -0.0004, kappa0 -0.0089 | a0 +0.0048, gamma +0.0056, kappa0 +0.0567 |
| lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 | lpflow_isobufsrc/SLEEP/near | lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 | 8, 16 | family reference sweep | - | - | - | - | - |

These configurations missed their screening or their own column on the family's curves, so they got sweeps of their own. The error that sharing had is the larger of the two figures.

| configuration | family reference | screening worst ratio on the family's curves | at | column fit worst ratio |
|---|---|---|---|---|
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | 1.38 | delay rise, 23.05 ps, 4.580 fF, of 10 points | 1.53 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | 0.61 | slew fall, 1500.00 ps, 0.835 fF, of 10 points | 0.85 |

The model alone at the fixed sample of `bin/ostic validate` at commit bab15ca, per configuration, with the cells in the library and those left out alike. For a configuration on its family's curves, the fixed sample's worst stands beside its screening worst.

| configuration | curves | screening worst ratio | CI points | CI worst ratio | CI worst at |
|---|---|---|---|---|---|
| lpflow_clkinvkapwr/A/pn3.57/single | family reference sweep | - | 68 | 0.81 | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 delay fall, 650.74 ps, 0.500 fF |
| lpflow_clkinvkapwr/A/pn4.00/single | column on the family's curves | 0.47 | 14 | 0.50 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 delay fall, 1075.37 ps, 0.500 fF |
| lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25 | family reference sweep | - | 28 | 0.39 | sky130_fd_sc_hd__lpflow_isobufsrc_8 delay fall, 38.09 ps, 3.127 fF |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | column on the family's curves | 0.42 | 14 | 0.42 | sky130_fd_sc_hd__lpflow_isobufsrc_2 delay rise, 1075.37 ps, 0.500 fF |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | own sweep | 1.38 | 14 | 0.23 | sky130_fd_sc_hd__lpflow_isobufsrc_1 delay fall, 38.09 ps, 1.956 fF |
| lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | family reference sweep | - | 14 | 0.77 | sky130_fd_sc_hd__lpflow_isobufsrc_4 delay fall, 38.09 ps, 2.703 fF |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.25 | column on the family's curves | 0.35 | 14 | 0.38 | sky130_fd_sc_hd__lpflow_isobufsrc_2 slew fall, 1075.37 ps, 99.244 fF |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | own sweep | 0.61 | 14 | 0.26 | sky130_fd_sc_hd__lpflow_isobufsrc_1 slew rise, 1075.37 ps, 58.801 fF |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | family reference sweep | - | 14 | 0.38 | sky130_fd_sc_hd__lpflow_isobufsrc_4 slew rise, 1075.37 ps, 172.301 fF |
| lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 | family reference sweep | - | 28 | 0.51 | sky130_fd_sc_hd__lpflow_isobufsrc_8 delay rise, 38.09 ps, 3.127 fF |

## Timed paths

From `bin/ostic paths` at commit bab15ca. Yosys maps tests/cases/iso_boundary.v onto the library, OpenSTA times it with the lumped wires of our SPEF and reads its own SDF back, and ngspice plays each path back on the cells' transistor netlists with the same wires, loads and input ramp. The error is the STA path delay against ngspice, and the bound is 10.0%. The cells of the mapped design are sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_16, sky130_fd_sc_hd__lpflow_clkinvkapwr_2, sky130_fd_sc_hd__lpflow_clkinvkapwr_4, sky130_fd_sc_hd__lpflow_clkinvkapwr_8, sky130_fd_sc_hd__lpflow_isobufsrc_1.

| start | end | stages | STA (ps) | ngspice (ps) | error % |
|---|---|---|---|---|---|
| clk rise | clk_iso rise | 5 | 419.96 | 424.68 | -1.11 |
| clk fall | clk_iso fall | 5 | 339.19 | 348.23 | -2.60 |
| data_in[0] rise | active rise | 5 | 564.22 | 554.70 | +1.72 |
| data_in[0] fall | active fall | 5 | 599.21 | 604.26 | -0.84 |
| data_in[1] rise | active rise | 4 | 456.87 | 458.17 | -0.28 |
| data_in[1] fall | active fall | 4 | 482.80 | 487.24 | -0.91 |
| data_in[2] rise | active rise | 7 | 800.64 | 772.48 | +3.64 |
| data_in[2] fall | active fall | 7 | 757.69 | 764.18 | -0.85 |
| data_in[3] rise | active rise | 6 | 671.56 | 651.22 | +3.12 |
| data_in[3] fall | active fall | 6 | 715.61 | 721.28 | -0.79 |
| data_in[4] rise | active rise | 7 | 658.76 | 655.51 | +0.50 |
| data_in[4] fall | active fall | 7 | 718.82 | 725.32 | -0.90 |
| data_in[5] rise | active rise | 6 | 529.68 | 534.25 | -0.86 |
| data_in[5] fall | active fall | 6 | 676.74 | 682.41 | -0.83 |
| data_in[6] rise | active rise | 8 | 639.28 | 635.10 | +0.66 |
| data_in[6] fall | active fall | 8 | 796.37 | 803.52 | -0.89 |
| data_in[7] rise | active rise | 7 | 513.78 | 518.32 | -0.88 |
| data_in[7] fall | active fall | 7 | 754.31 | 760.28 | -0.79 |
| sleep rise | active fall | 8 | 721.68 | 727.35 | -0.78 |
| sleep fall | active rise | 7 | 799.93 | 771.41 | +3.70 |

The one-stage paths of fanout_stages and fanout_stages_eight: the edge of a kit cell, one of the drivers that the file names, reaches one written cell, whose output is a port and also drives the same input of the file's count of receivers, copies of that cell. OpenSTA takes the slew that ngspice shows at the cell's input, and its stage delay is held to ngspice's within the same bound.

| cell | input | output | driver | receivers | input slew (ps) | STA (ps) | ngspice (ps) | error % |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A rise | Y fall | buf | 4 | 17.1 | 67.52 | 66.75 | +1.15 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A fall | Y rise | buf | 4 | 20.7 | 72.43 | 71.09 | +1.88 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A fall | Y rise | inv | 4 | 239.2 | 171.09 | 158.68 | +7.82 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A rise | Y fall | inv | 4 | 375.4 | 169.05 | 162.30 | +4.16 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A rise | Y fall | buf | 4 | 21.6 | 60.08 | 59.47 | +1.03 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A fall | Y rise | buf | 4 | 23.6 | 71.40 | 69.89 | +2.17 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A fall | Y rise | inv | 4 | 245.9 | 171.52 | 158.80 | +8.01 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A rise | Y fall | inv | 4 | 394.1 | 158.17 | 149.19 | +6.02 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A rise | Y fall | buf | 4 | 31.5 | 61.28 | 60.95 | +0.55 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A fall | Y rise | buf | 4 | 28.8 | 71.42 | 70.08 | +1.92 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A fall | Y rise | inv | 4 | 260.3 | 173.65 | 161.79 | +7.32 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A rise | Y fall | inv | 4 | 436.5 | 160.07 | 150.63 | +6.27 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A rise | Y fall | buf | 4 | 52.2 | 67.79 | 68.06 | -0.41 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A fall | Y rise | buf | 4 | 37.4 | 74.22 | 73.90 | +0.43 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A fall | Y rise | inv | 4 | 287.3 | 181.23 | 171.16 | +5.88 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A rise | Y fall | inv | 4 | 531.4 | 169.44 | 159.57 | +6.19 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | A rise | Y fall | buf | 4 | 96.7 | 83.54 | 82.83 | +0.86 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | A fall | Y rise | buf | 4 | 53.0 | 80.89 | 83.09 | -2.64 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | A fall | Y rise | inv | 4 | 340.3 | 198.95 | 189.97 | +4.73 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | A rise | Y fall | inv | 4 | 731.9 | 186.37 | 176.88 | +5.37 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP rise | X fall | buf | 4 | 16.4 | 44.64 | 46.67 | -4.35 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP fall | X rise | buf | 4 | 19.7 | 198.70 | 198.70 | +0.00 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP fall | X rise | inv | 4 | 237.6 | 281.98 | 274.00 | +2.91 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP rise | X fall | inv | 4 | 373.4 | 132.91 | 127.70 | +4.08 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | SLEEP rise | X fall | buf | 4 | 20.9 | 42.94 | 45.15 | -4.89 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | SLEEP fall | X rise | buf | 4 | 22.6 | 187.23 | 186.72 | +0.27 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | SLEEP fall | X rise | inv | 4 | 244.1 | 271.57 | 262.59 | +3.42 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | SLEEP rise | X fall | inv | 4 | 393.6 | 126.60 | 123.12 | +2.83 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP rise | X fall | buf | 4 | 29.8 | 44.52 | 47.45 | -6.16 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP fall | X rise | buf | 4 | 27.3 | 181.97 | 182.05 | -0.04 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP fall | X rise | inv | 4 | 256.8 | 268.96 | 260.72 | +3.16 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP rise | X fall | inv | 4 | 434.9 | 126.95 | 124.26 | +2.17 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP rise | X fall | buf | 4 | 49.6 | 47.59 | 50.92 | -6.54 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP fall | X rise | buf | 4 | 33.3 | 168.31 | 168.88 | -0.34 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP fall | X rise | inv | 4 | 273.9 | 268.39 | 264.24 | +1.57 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP rise | X fall | inv | 4 | 526.9 | 116.53 | 116.32 | +0.18 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP rise | X fall | buf | 4 | 92.3 | 61.32 | 63.79 | -3.88 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP fall | X rise | buf | 4 | 46.4 | 172.04 | 173.73 | -0.97 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP fall | X rise | inv | 4 | 313.4 | 283.20 | 282.35 | +0.30 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP rise | X fall | inv | 4 | 706.8 | 122.19 | 124.98 | -2.24 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A rise | Y fall | buf | 8 | 17.0 | 108.07 | 103.69 | +4.23 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A fall | Y rise | buf | 8 | 20.7 | 119.08 | 118.05 | +0.87 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A fall | Y rise | inv | 8 | 239.0 | 221.10 | 212.27 | +4.16 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A rise | Y fall | inv | 8 | 374.4 | 229.45 | 222.82 | +2.97 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A rise | Y fall | buf | 8 | 21.4 | 97.47 | 93.72 | +4.01 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A fall | Y rise | buf | 8 | 23.6 | 119.38 | 118.62 | +0.64 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A fall | Y rise | inv | 8 | 245.5 | 223.27 | 215.06 | +3.82 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A rise | Y fall | inv | 8 | 392.2 | 219.66 | 210.26 | +4.47 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A rise | Y fall | buf | 8 | 31.2 | 98.72 | 95.44 | +3.43 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A fall | Y rise | buf | 8 | 28.7 | 119.49 | 119.18 | +0.26 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A fall | Y rise | inv | 8 | 259.4 | 227.25 | 220.01 | +3.29 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A rise | Y fall | inv | 8 | 432.6 | 225.31 | 215.94 | +4.34 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A rise | Y fall | buf | 8 | 51.5 | 105.02 | 103.28 | +1.68 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A fall | Y rise | buf | 8 | 37.3 | 122.32 | 123.21 | -0.73 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A fall | Y rise | inv | 8 | 285.3 | 238.42 | 232.34 | +2.62 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A rise | Y fall | inv | 8 | 518.0 | 242.14 | 231.69 | +4.51 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | A rise | Y fall | buf | 8 | 94.1 | 120.39 | 120.55 | -0.13 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | A fall | Y rise | buf | 8 | 52.8 | 128.89 | 132.66 | -2.84 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | A fall | Y rise | inv | 8 | 335.3 | 259.56 | 257.46 | +0.82 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | A rise | Y fall | inv | 8 | 702.4 | 273.28 | 261.19 | +4.63 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP rise | X fall | buf | 8 | 16.3 | 66.41 | 67.95 | -2.28 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP fall | X rise | buf | 8 | 19.7 | 320.17 | 325.48 | -1.63 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP fall | X rise | inv | 8 | 237.6 | 402.64 | 401.15 | +0.37 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP rise | X fall | inv | 8 | 371.9 | 175.11 | 169.46 | +3.34 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | SLEEP rise | X fall | buf | 8 | 20.8 | 64.69 | 66.61 | -2.88 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | SLEEP fall | X rise | buf | 8 | 22.6 | 309.20 | 314.49 | -1.68 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | SLEEP fall | X rise | inv | 8 | 244.1 | 392.75 | 390.94 | +0.46 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | SLEEP rise | X fall | inv | 8 | 390.4 | 171.46 | 167.58 | +2.32 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP rise | X fall | buf | 8 | 29.6 | 66.13 | 69.17 | -4.39 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP fall | X rise | buf | 8 | 27.3 | 304.22 | 310.47 | -2.01 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP fall | X rise | inv | 8 | 256.6 | 390.60 | 390.08 | +0.13 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP rise | X fall | inv | 8 | 429.0 | 175.34 | 172.00 | +1.94 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP rise | X fall | buf | 8 | 48.3 | 68.01 | 73.39 | -7.33 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP fall | X rise | buf | 8 | 33.2 | 295.53 | 318.19 | -7.12 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP fall | X rise | inv | 8 | 272.9 | 393.91 | 414.84 | -5.05 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP rise | X fall | inv | 8 | 518.0 | 173.69 | 173.59 | +0.06 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP rise | X fall | buf | 8 | 87.6 | 82.88 | 89.15 | -7.04 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP fall | X rise | buf | 8 | 46.3 | 299.54 | 325.31 | -7.92 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP fall | X rise | inv | 8 | 311.2 | 408.59 | 437.51 | -6.61 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP rise | X fall | inv | 8 | 711.0 | 191.74 | 192.90 | -0.60 |

## Runs

Model calibration, baseline and validation runs are counted apart, and no validation point is one that model calibration used. The linear baseline keeps its own points and is counted apart from model calibration, which does not need it. 60 of the CI validation points are also baseline points. The baseline is not scored on them, and their ngspice runs are the baseline's, taken from the cache.
Model calibration is split by stage: the fast-ramp runs of every arc, the family sweep on the largest drive of its reference configuration, the column and screening points of every other configuration, and the sweeps of configurations that missed their screening. Screening runs count as calibration, because they decide which curves a configuration gets. Every stage but the fast ramp runs on one cell and is counted there, so most drives show their fast-ramp runs alone.
A direct table is two edges over every point of the arc's kit grid (98 runs per arc on a 7 x 7 grid), and the ratio is model calibration runs over the direct-table runs of the same arcs. The written grid is the kit's, grown until the lookup is within 1% or 0.4 ps of the model.

| cell | fast-ramp | sweep | bend | column | screening | own sweep | pin capacitance | model calibration | baseline | validation (CI) | validation (release) | direct tables | calibration / direct | written grid |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 4 | 0 | 0 | 8 | 10 | 0 | 4 | 26 | 14 | 14 | 324 | 98 | 0.265 | A-Y 24 x 18 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 4 | 0 | 0 | 0 | 0 | 0 | 4 | 8 | 14 | 14 | 334 | 98 | 0.082 | A-Y 23 x 18 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 4 | 0 | 0 | 0 | 0 | 0 | 4 | 8 | 14 | 14 | 334 | 98 | 0.082 | A-Y 26 x 19 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | 0 | 0 | 0 | 0 | 0 | 4 | 8 | 14 | 20 | 340 | 98 | 0.082 | A-Y 34 x 20 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 4 | 32 | 0 | 0 | 0 | 0 | 4 | 40 | 14 | 20 | 340 | 98 | 0.408 | A-Y 32 x 20 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 14 | 0 | 0 | 24 | 20 | 96 | 8 | 162 | 34 | 28 | 648 | 196 | 0.827 | SLEEP-X 26 x 15, A-X 14 x 8 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | 14 | 0 | 0 | 24 | 20 | 0 | 8 | 66 | 34 | 28 | 648 | 196 | 0.337 | SLEEP-X 22 x 16, A-X 13 x 11 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | 14 | 120 | 0 | 0 | 0 | 0 | 8 | 142 | 34 | 28 | 668 | 196 | 0.724 | SLEEP-X 21 x 16, A-X 18 x 10 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | 14 | 0 | 0 | 0 | 0 | 0 | 8 | 22 | 34 | 28 | 668 | 196 | 0.112 | SLEEP-X 27 x 20, A-X 20 x 10 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | 14 | 140 | 17 | 0 | 0 | 0 | 8 | 179 | 34 | 28 | 668 | 196 | 0.913 | SLEEP-X 28 x 19, A-X 12 x 10 |

The same counts per cell family. The target is at most a third of the direct runs per family, model calibration alone. lpflow_clkinvkapwr meets it, with 90 calibration runs against 490 direct ones (0.184). lpflow_isobufsrc misses it, with 571 calibration runs against 980 direct ones (0.583).

| family | fast-ramp | sweep | bend | column | screening | own sweep | pin capacitance | model calibration | baseline | validation (CI) | validation (release) | direct tables | calibration / direct | target |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr | 20 | 32 | 0 | 8 | 10 | 0 | 20 | 90 | 70 | 82 | 1672 | 490 | 0.184 | met |
| lpflow_isobufsrc | 70 | 260 | 17 | 48 | 40 | 96 | 40 | 571 | 170 | 140 | 3300 | 980 | 0.583 | missed |
| all 2 families | 90 | 292 | 17 | 56 | 50 | 96 | 60 | 661 | 240 | 222 | 4972 | 1470 | 0.450 | - |

## Calibrated figures

tOUTFast = S (CL + Cpar) per output edge for a single-stage arc. k is the P/N width ratio of the output stage's input pair, capacitance C is charge over swing for a rising and a falling input, and the written pin capacitance Cpin is the greater of two charges, each over the part of the swing that it spans: up to the input's far slew threshold at the kit's second slew, and up to its delay threshold at the kit's fifth slew. tST and R = k S_rise / S_fall are those of the reference inverters, and DW is a gate stage's fast slope over that of an inverter with the same input pair.
A two-stage arc (isobufsrc A-X) has tOUTFast = L (1 + (B / L)^(2 n))^(1/2) with L = S (CL + Cpar), the line of its output stage, which the edge of the inner net stretches at small loads. Its S and Cpar are the slope and intercept of that line. A straight line has no B or n.

| cell | arc | k | S fall (ps/fF) | Cpar fall (fF) | B fall (ps) | n fall | S rise (ps/fF) | Cpar rise (fF) | B rise (ps) | n rise | C rise (fF) | C fall (fF) | Cpin rise (fF) | Cpin fall (fF) | tST (ps) | R | DW fall | DW rise |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A-Y | 4.000 | 6.765 | 0.620 | - | - | 6.213 | 0.713 | - | - | 2.452 | 2.452 | 2.668 | 1.965 | 3.318 | 3.674 | - | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | 3.571 | 3.383 | 1.151 | - | - | 3.496 | 1.295 | - | - | 4.495 | 4.494 | 4.875 | 3.626 | 3.326 | 3.691 | - | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A-Y | 3.571 | 1.691 | 2.303 | - | - | 1.748 | 2.589 | - | - | 8.989 | 8.989 | 9.774 | 7.277 | 3.326 | 3.691 | - | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A-Y | 3.571 | 0.8456 | 4.609 | - | - | 0.8741 | 5.178 | - | - | 17.978 | 17.978 | 19.575 | 14.586 | 3.326 | 3.691 | - | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | A-Y | 3.571 | 0.4228 | 9.222 | - | - | 0.437 | 10.357 | - | - | 35.955 | 35.955 | 39.181 | 29.211 | 3.326 | 3.692 | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP-X | 1.538 | 4.219 | 1.762 | - | - | 20.78 | 1.079 | - | - | 2.023 | 2.037 | 1.996 | 1.674 | - | - | 1.015 | 2.085 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A-X | 1.538 | 4.194 | 0.724 | 24.18 | 0.667 | 20.76 | 0.782 | 13.32 | 0.484 | 1.090 | 1.090 | 0.994 | 0.914 | - | - | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | SLEEP-X | 1.538 | 2.111 | 3.429 | - | - | 10.39 | 2.189 | - | - | 4.046 | 4.073 | 4.006 | 3.340 | - | - | 1.016 | 2.086 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | A-X | 1.538 | 2.085 | 1.768 | 44.79 | 0.687 | 10.34 | 2.150 | 0.05634 | 0.223 | 1.090 | 1.090 | 0.979 | 0.914 | - | - | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | 1.538 | 1.056 | 6.724 | - | - | 5.198 | 4.415 | - | - | 8.092 | 8.146 | 8.027 | 6.670 | - | - | 1.016 | 2.087 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X | 1.538 | 1.047 | 3.234 | 36.64 | 0.701 | 5.191 | 4.529 | 0.0005417 | 0.200 | 2.056 | 2.056 | 1.967 | 1.695 | - | - | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP-X | 1.538 | 0.5282 | 6.381 | - | - | 2.598 | 8.469 | - | - | 16.450 | 16.450 | 16.645 | 13.053 | - | - | 1.030 | 2.113 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | A-X | 1.538 | 0.5223 | 6.974 | 40.88 | 0.662 | 2.598 | 8.515 | 8.032 | 0.766 | 4.113 | 4.112 | 3.934 | 3.390 | - | - | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP-X | 1.538 | 0.2641 | 12.759 | - | - | 1.3 | 16.904 | - | - | 32.898 | 32.900 | 33.355 | 26.106 | - | - | 1.030 | 2.114 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | A-X | 1.538 | 0.2579 | 15.312 | 41.84 | 0.643 | 1.299 | 17.289 | 7.694 | 0.811 | 8.226 | 8.225 | 7.869 | 6.779 | - | - | - | - |

CM = rho1 Cpar / (2 rho0) is the coupling capacitance that the published delay form would need for our rho1. It is given for single-stage configurations with curves of their own. A two-stage configuration has none, because the intercept of its output stage's line holds no coupling term that we can read. A configuration on its family's curves keeps the reference's n0, n1, rho0 and rho1, so it has no CM of its own, and its fit worst is over its column points.

A two-stage arc's slew has the inner net's exponent m, and its first stage time is S Cpar of the reference drive times the scale given. A bending edge has the bend b = b0 + b1 c over the width w in ln x, with its breaks taken at the late share l (doc/method.rst, step 4).

| configuration | reference | curves | edge | n0 | n1 | m | rho0 | t1 scale | bend | CM (fF) | slew fit worst % | delay fit worst % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr/A/pn3.57/single | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | family reference sweep | fall | 0.591 | 0.137 | - | 0.762 | - | - | 10.671 | 1.80 | 1.35 |
| lpflow_clkinvkapwr/A/pn3.57/single | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | family reference sweep | rise | 0.616 | 0.072 | - | 0.703 | - | - | 7.534 | 1.22 | 1.38 |
| lpflow_clkinvkapwr/A/pn4.00/single | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | column on the family's curves | fall | 0.591 | 0.137 | - | 0.762 | - | - | - | 1.70 | 0.93 |
| lpflow_clkinvkapwr/A/pn4.00/single | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | column on the family's curves | rise | 0.616 | 0.072 | - | 0.703 | - | - | - | 1.29 | 1.09 |
| lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | family reference sweep | fall | 0.459 | 0.090 | 0.937 | 0.803 | 0.354 | - | - | 2.30 | 1.00 |
| lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | family reference sweep | rise | 0.724 | 0.194 | 0.554 | 0.731 | 2.000 | - | - | 0.48 | 0.40 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_2 | column on the family's curves | fall | 0.475 | 0.139 | 0.910 | 0.784 | 0.500 | - | - | 1.65 | 0.89 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_2 | column on the family's curves | rise | 0.551 | 0.140 | 0.617 | 0.731 | 2.000 | - | - | 0.38 | 3.41 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | sky130_fd_sc_hd__lpflow_isobufsrc_1 | own sweep | fall | 0.536 | 0.205 | 0.760 | 0.774 | 0.354 | - | - | 1.86 | 0.71 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | sky130_fd_sc_hd__lpflow_isobufsrc_1 | own sweep | rise | 0.540 | 0.015 | 0.780 | 0.733 | 0.707 | - | - | 0.26 | 0.57 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | family reference sweep | fall | 0.475 | 0.139 | 0.910 | 0.784 | 0.500 | - | - | 2.39 | 1.08 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | family reference sweep | rise | 0.551 | 0.140 | 0.617 | 0.731 | 2.000 | - | - | 0.38 | 0.57 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_2 | column on the family's curves | fall | 0.605 | 0.038 | - | 0.765 | - | - | - | 1.53 | 0.55 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_2 | column on the family's curves | rise | 0.599 | 0.099 | - | 0.731 | - | - | - | 1.88 | 1.58 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | sky130_fd_sc_hd__lpflow_isobufsrc_1 | own sweep | fall | 0.604 | 0.056 | - | 0.764 | - | - | 0.826 | 1.58 | 0.53 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | sky130_fd_sc_hd__lpflow_isobufsrc_1 | own sweep | rise | 0.571 | 0.113 | - | 0.731 | - | - | 0.785 | 1.79 | 1.01 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | family reference sweep | fall | 0.605 | 0.038 | - | 0.765 | - | - | 3.295 | 1.60 | 0.76 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | family reference sweep | rise | 0.599 | 0.099 | - | 0.731 | - | - | 3.440 | 2.42 | 1.13 |
| lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | family reference sweep | fall | 0.624 | 0.125 | - | 0.763 | - | - | 10.931 | 2.89 | 1.35 |
| lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | family reference sweep | rise | 0.525 | 0.050 | - | 0.734 | - | 0.002 + 0.241 c, w 1.66, l 0.450 + 0.105 c | 4.346 | 1.63 | 2.46 |

No `signoff run` on this library was found, so the kit median is not given.
