# OSTIC results at tt_025C_1v80

Written by `bin/ostic report -corner tt_025C_1v80`. Every figure below comes from these runs: calibration and tables by `bin/ostic lib` at commit caaebf4, and the fixed sample by `bin/ostic validate` at commit caaebf4.
The library ostic__tt_025C_1v80.lib holds 8 cells. The 2 cells that `bin/ostic lib` left out of it are kept apart in every table below, after those of the library, and are listed with their errors under Left-out cells.

The fixed sample holds the points that `bin/ostic validate` runs, and the release set holds those of `bin/ostic validate -all`. Neither holds a calibration point of its arc, but design choices were scored on both, so both are selection sets. The study chose the sweep sizes on the fixed sample and the release points. The screening points chose which configurations get sweeps of their own. The corners' column loads and slews were chosen on the corners' release runs. The fixed sample and the pending rows from release runs decide which cells are written. A proof set fixed before tuning does not exist yet.

## Errors at the fixed sample

The written table's lookup and the model alone, against direct ngspice runs on the cells of the library at the points of the fixed sample (175 points). A ratio is the error over its bound (5% or 2 ps, whichever is larger), so 1.00 is the limit.
The linear baseline is scored on the same points less the five it was fitted to.

| arc class | points | model median % | model worst ratio | table median % | table worst ratio | baseline points | baseline median % | baseline worst ratio |
|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 35 | 1.97 | 0.81 | 1.97 | 0.81 | 25 | 29.64 | 5.93 |
| lpflow_clkinvkapwr A-Y delay rise | 39 | 0.47 | 0.39 | 0.47 | 0.39 | 29 | 8.67 | 4.49 |
| lpflow_clkinvkapwr A-Y slew fall | 35 | 0.91 | 0.59 | 0.91 | 0.59 | 25 | 3.78 | 3.61 |
| lpflow_clkinvkapwr A-Y slew rise | 39 | 1.02 | 0.54 | 1.02 | 0.54 | 29 | 5.04 | 4.09 |
| lpflow_isobufsrc A-X delay fall | 38 | 0.78 | 0.83 | 0.77 | 0.81 | 32 | 6.71 | 3.78 |
| lpflow_isobufsrc A-X delay rise | 21 | 0.13 | 0.18 | 0.13 | 0.10 | 15 | 6.38 | 5.64 |
| lpflow_isobufsrc A-X slew fall | 38 | 0.57 | 0.90 | 0.52 | 0.90 | 32 | 2.63 | 2.35 |
| lpflow_isobufsrc A-X slew rise | 21 | 0.08 | 0.32 | 0.08 | 0.32 | 15 | 0.58 | 0.65 |
| lpflow_isobufsrc SLEEP-X delay fall | 21 | 0.23 | 0.15 | 0.23 | 0.15 | 15 | 22.71 | 11.59 |
| lpflow_isobufsrc SLEEP-X delay rise | 21 | 0.33 | 0.28 | 0.33 | 0.28 | 15 | 5.70 | 2.73 |
| lpflow_isobufsrc SLEEP-X slew fall | 21 | 0.74 | 0.38 | 0.74 | 0.38 | 15 | 7.87 | 2.98 |
| lpflow_isobufsrc SLEEP-X slew rise | 21 | 0.74 | 0.38 | 0.74 | 0.38 | 15 | 3.17 | 1.73 |

| cell | arc | points | worst ratio | verdict |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A-Y | 14 | 0.51 | passes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | 14 | 0.78 | passes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A-Y | 14 | 0.68 | passes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A-Y | 17 | 0.76 | passes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | A-Y | 15 | 0.81 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP-X | 14 | 0.26 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A-X | 17 | 0.90 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | SLEEP-X | 14 | 0.38 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | A-X | 20 | 0.82 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | 14 | 0.38 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X | 22 | 0.76 | passes |

The cells left out of the library (2 cells, 79 points of this run) are scored on the tables that would have been written for them.

| arc class | points | model median % | model worst ratio | table median % | table worst ratio | baseline points | baseline median % | baseline worst ratio |
|---|---|---|---|---|---|---|---|---|
| lpflow_isobufsrc A-X delay fall | 20 | 0.68 | 0.93 | 0.68 | 0.89 | 16 | 3.07 | 2.73 |
| lpflow_isobufsrc A-X delay rise | 14 | 0.06 | 0.07 | 0.05 | 0.07 | 10 | 7.36 | 4.61 |
| lpflow_isobufsrc A-X slew fall | 20 | 0.46 | 0.25 | 0.47 | 0.25 | 16 | 1.34 | 1.58 |
| lpflow_isobufsrc A-X slew rise | 14 | 0.08 | 0.14 | 0.09 | 0.14 | 10 | 0.88 | 0.29 |
| lpflow_isobufsrc SLEEP-X delay fall | 14 | 0.34 | 0.25 | 0.41 | 0.25 | 10 | 25.51 | 6.94 |
| lpflow_isobufsrc SLEEP-X delay rise | 31 | 0.29 | 0.63 | 0.29 | 0.63 | 27 | 7.74 | 3.47 |
| lpflow_isobufsrc SLEEP-X slew fall | 14 | 0.63 | 0.25 | 0.63 | 0.25 | 10 | 10.25 | 2.53 |
| lpflow_isobufsrc SLEEP-X slew rise | 31 | 3.39 | 1.63 | 3.41 | 1.63 | 27 | 10.12 | 2.94 |

## Errors over every grid point and interval midpoint

From `bin/ostic validate -all` at commit caaebf4 (5059 points, calibration points excluded). This release run is not part of CI.

| arc class | points | model median % | model worst ratio | table median % | table worst ratio | baseline points | baseline median % | baseline worst ratio |
|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 840 | 0.62 | 0.89 | 0.61 | 0.90 | 815 | 28.02 | 25.14 |
| lpflow_clkinvkapwr A-Y delay rise | 844 | 0.27 | 0.39 | 0.27 | 0.39 | 819 | 17.51 | 10.06 |
| lpflow_clkinvkapwr A-Y slew fall | 840 | 0.45 | 0.59 | 0.47 | 0.59 | 815 | 10.63 | 8.74 |
| lpflow_clkinvkapwr A-Y slew rise | 844 | 0.29 | 0.54 | 0.30 | 0.54 | 819 | 9.46 | 8.26 |
| lpflow_isobufsrc A-X delay fall | 511 | 0.89 | 0.83 | 0.89 | 0.81 | 496 | 7.41 | 4.04 |
| lpflow_isobufsrc A-X delay rise | 497 | 0.20 | 0.25 | 0.19 | 0.24 | 482 | 7.41 | 5.66 |
| lpflow_isobufsrc A-X slew fall | 511 | 0.48 | 0.92 | 0.49 | 0.92 | 496 | 2.72 | 2.39 |
| lpflow_isobufsrc A-X slew rise | 497 | 0.07 | 0.70 | 0.06 | 0.70 | 482 | 0.78 | 2.28 |
| lpflow_isobufsrc SLEEP-X delay fall | 497 | 0.22 | 0.33 | 0.21 | 0.33 | 482 | 33.52 | 14.87 |
| lpflow_isobufsrc SLEEP-X delay rise | 497 | 0.27 | 0.35 | 0.27 | 0.35 | 482 | 8.27 | 5.48 |
| lpflow_isobufsrc SLEEP-X slew fall | 497 | 0.73 | 0.52 | 0.73 | 0.52 | 482 | 14.87 | 6.58 |
| lpflow_isobufsrc SLEEP-X slew rise | 497 | 0.53 | 0.49 | 0.53 | 0.49 | 482 | 2.67 | 2.75 |

The cells left out of the library (2 cells, 1373 points of this run) are scored on the tables that would have been written for them.

| arc class | points | model median % | model worst ratio | table median % | table worst ratio | baseline points | baseline median % | baseline worst ratio |
|---|---|---|---|---|---|---|---|---|
| lpflow_isobufsrc A-X delay fall | 344 | 0.89 | 0.93 | 0.82 | 0.92 | 334 | 6.60 | 3.60 |
| lpflow_isobufsrc A-X delay rise | 338 | 0.20 | 0.23 | 0.20 | 0.23 | 328 | 9.29 | 5.02 |
| lpflow_isobufsrc A-X slew fall | 344 | 0.41 | 0.70 | 0.44 | 0.70 | 334 | 3.44 | 3.48 |
| lpflow_isobufsrc A-X slew rise | 338 | 0.08 | 0.41 | 0.10 | 0.40 | 328 | 1.44 | 1.92 |
| lpflow_isobufsrc SLEEP-X delay fall | 338 | 0.36 | 0.26 | 0.34 | 0.26 | 328 | 40.12 | 32.10 |
| lpflow_isobufsrc SLEEP-X delay rise | 353 | 0.46 | 0.66 | 0.46 | 0.66 | 343 | 11.52 | 6.87 |
| lpflow_isobufsrc SLEEP-X slew fall | 338 | 0.97 | 0.71 | 0.99 | 0.71 | 328 | 16.11 | 6.62 |
| lpflow_isobufsrc SLEEP-X slew rise | 353 | 0.63 | 1.63 | 0.63 | 1.63 | 343 | 6.08 | 5.90 |

## Error histograms

From `bin/ostic validate -all` at commit caaebf4, 3686 points of the cells in the library, each with a delay and a slew. The baseline is scored on 3576 of them, the points it was not fitted to.
The histograms hold the cells of the library only. The 1373 points of the 2 left-out cells in this run are not counted, and their classes are given in the tables above.
The error is taken over the bound that validation gates, (predicted - ngspice) / max(5% of |ngspice|, 2 ps), so a point within -1 to 1 passes. A positive error is a late or slow prediction. Each column is headed by the lower edge of its bin, which holds its lower edge but not its upper one.

### Written table's lookup

![Written table's lookup](tt_025C_1v80.histogram.table.png)

| arc class | points | < -2 | -2 | -1.75 | -1.5 | -1.25 | -1 | -0.75 | -0.5 | -0.25 | 0 | 0.25 | 0.5 | 0.75 | 1 | 1.25 | 1.5 | 1.75 | >= 2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 840 | 0 | 0 | 0 | 0 | 0 | 9 | 13 | 43 | 332 | 316 | 108 | 16 | 3 | 0 | 0 | 0 | 0 | 0 |
| lpflow_clkinvkapwr A-Y delay rise | 844 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 20 | 418 | 391 | 15 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_clkinvkapwr A-Y slew fall | 840 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 115 | 236 | 467 | 20 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_clkinvkapwr A-Y slew rise | 844 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 51 | 508 | 259 | 25 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X delay fall | 511 | 0 | 0 | 0 | 0 | 0 | 2 | 21 | 73 | 166 | 164 | 62 | 17 | 6 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X delay rise | 497 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 258 | 239 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X slew fall | 511 | 0 | 0 | 0 | 0 | 0 | 9 | 12 | 37 | 187 | 211 | 31 | 16 | 8 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X slew rise | 497 | 0 | 0 | 0 | 0 | 0 | 0 | 6 | 27 | 246 | 214 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X delay fall | 497 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 5 | 240 | 250 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X delay rise | 497 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 201 | 274 | 22 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X slew fall | 497 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 59 | 171 | 251 | 15 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X slew rise | 497 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 25 | 245 | 170 | 57 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

### Model alone

![Model alone](tt_025C_1v80.histogram.model.png)

| arc class | points | < -2 | -2 | -1.75 | -1.5 | -1.25 | -1 | -0.75 | -0.5 | -0.25 | 0 | 0.25 | 0.5 | 0.75 | 1 | 1.25 | 1.5 | 1.75 | >= 2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 840 | 0 | 0 | 0 | 0 | 0 | 9 | 13 | 43 | 329 | 313 | 113 | 17 | 3 | 0 | 0 | 0 | 0 | 0 |
| lpflow_clkinvkapwr A-Y delay rise | 844 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 20 | 411 | 398 | 15 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_clkinvkapwr A-Y slew fall | 840 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 115 | 243 | 460 | 20 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_clkinvkapwr A-Y slew rise | 844 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 51 | 516 | 251 | 25 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X delay fall | 511 | 0 | 0 | 0 | 0 | 0 | 3 | 23 | 65 | 173 | 156 | 65 | 20 | 6 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X delay rise | 497 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 236 | 261 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X slew fall | 511 | 0 | 0 | 0 | 0 | 0 | 9 | 13 | 35 | 180 | 219 | 31 | 16 | 8 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X slew rise | 497 | 0 | 0 | 0 | 0 | 0 | 0 | 8 | 31 | 237 | 219 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X delay fall | 497 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 5 | 233 | 257 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X delay rise | 497 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 201 | 273 | 23 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X slew fall | 497 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 59 | 172 | 254 | 11 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X slew rise | 497 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 25 | 245 | 169 | 58 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

### Linear baseline

![Linear baseline](tt_025C_1v80.histogram.baseline.png)

| arc class | points | < -2 | -2 | -1.75 | -1.5 | -1.25 | -1 | -0.75 | -0.5 | -0.25 | 0 | 0.25 | 0.5 | 0.75 | 1 | 1.25 | 1.5 | 1.75 | >= 2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 815 | 373 | 10 | 6 | 10 | 8 | 12 | 10 | 14 | 16 | 95 | 10 | 16 | 16 | 10 | 12 | 5 | 7 | 185 |
| lpflow_clkinvkapwr A-Y delay rise | 819 | 341 | 19 | 18 | 10 | 13 | 13 | 15 | 14 | 15 | 93 | 14 | 16 | 13 | 19 | 5 | 11 | 6 | 184 |
| lpflow_clkinvkapwr A-Y slew fall | 815 | 279 | 13 | 7 | 8 | 15 | 14 | 14 | 16 | 27 | 126 | 63 | 48 | 43 | 26 | 13 | 19 | 19 | 65 |
| lpflow_clkinvkapwr A-Y slew rise | 819 | 291 | 8 | 12 | 11 | 12 | 17 | 11 | 21 | 32 | 140 | 74 | 35 | 35 | 31 | 21 | 9 | 11 | 48 |
| lpflow_isobufsrc A-X delay fall | 496 | 162 | 21 | 18 | 39 | 29 | 33 | 24 | 38 | 23 | 24 | 8 | 8 | 7 | 10 | 7 | 10 | 8 | 27 |
| lpflow_isobufsrc A-X delay rise | 482 | 154 | 10 | 19 | 18 | 19 | 24 | 28 | 32 | 42 | 29 | 16 | 12 | 7 | 7 | 8 | 6 | 6 | 45 |
| lpflow_isobufsrc A-X slew fall | 496 | 11 | 7 | 11 | 11 | 20 | 28 | 41 | 46 | 44 | 104 | 72 | 37 | 34 | 13 | 5 | 5 | 4 | 3 |
| lpflow_isobufsrc A-X slew rise | 482 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 28 | 180 | 124 | 54 | 32 | 17 | 18 | 11 | 6 | 6 | 5 |
| lpflow_isobufsrc SLEEP-X delay fall | 482 | 258 | 5 | 6 | 4 | 11 | 6 | 8 | 10 | 14 | 10 | 11 | 7 | 2 | 7 | 5 | 8 | 5 | 105 |
| lpflow_isobufsrc SLEEP-X delay rise | 482 | 179 | 5 | 7 | 23 | 13 | 14 | 12 | 13 | 62 | 41 | 20 | 15 | 8 | 5 | 7 | 6 | 9 | 43 |
| lpflow_isobufsrc SLEEP-X slew fall | 482 | 182 | 8 | 4 | 8 | 9 | 6 | 4 | 4 | 2 | 17 | 22 | 22 | 20 | 18 | 28 | 20 | 22 | 86 |
| lpflow_isobufsrc SLEEP-X slew rise | 482 | 26 | 19 | 34 | 22 | 28 | 28 | 26 | 39 | 89 | 72 | 32 | 30 | 23 | 14 | 0 | 0 | 0 | 0 |

## Left-out cells

`bin/ostic lib` leaves out whole every cell with an arc that misses at the fixed sample of the corner, because STA would find no path through the pin of a missing arc and say nothing. The missed arcs below are read from ostic__tt_025C_1v80.left_out, which bin/ostic lib at commit caaebf4 wrote beside the library. Each gives the count of points past the bound and the worst point.

| cell | missed arc |
|---|---|
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP-X misses at 5 of 23 measured points: [SLEEP-X rise at 87.8034 ps, 0.5 fF] rise slew 30.72 ps in the table against 33.96 ps, 1.62 of the bound |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP-X misses at 4 of 22 measured points: [SLEEP-X rise at 87.8034 ps, 1.05962 fF] rise slew 30.77 ps in the table against 34.04 ps, 1.63 of the bound |

Every arc of the left-out cells, with its worst error over the bound in the CI run (`bin/ostic validate` at commit caaebf4) and in the release run. The tables scored are those that would have been written.

| cell | arc | CI points | CI worst ratio | CI verdict | release points | release worst ratio |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP-X | 23 | 1.62 | misses | 346 | 1.62 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | A-X | 17 | 0.89 | passes | 341 | 0.92 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP-X | 22 | 1.63 | misses | 345 | 1.63 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | A-X | 17 | 0.69 | passes | 341 | 0.72 |

## Shared curves

A family of curves is one cell family's arcs from one input pin with the switching device at one place in the stack. Its reference configuration, the one holding the family's largest drive, is swept in full. Every other configuration gets a short column at the smallest load on its largest drive, and its curves are the reference's with a few terms shifted to fit that column. It is then screened on its largest drive at points kept apart from the fixed sample, and if its worst error there or on its own column is above 0.8 of the bound, it gets a sweep and curves of its own.
The shifts are in the coefficients of the forms in doc/method.rst: a0 of the slew curve, gamma and kappa0 of the delay, and for a two-stage arc beta and h1 to h3 in place of gamma and kappa0. The screening worst is the larger of the delay and slew errors over the bound, at the point given.

| configuration | family | family reference | drives | curves | screening worst ratio | screening worst at | column fit worst ratio | fall shifts | rise shifts |
|---|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr/A/pn3.57/single | lpflow_clkinvkapwr/A/single | lpflow_clkinvkapwr/A/pn3.57/single | 2, 4, 8, 16 | family reference sweep | - | - | - | - | - |
| lpflow_clkinvkapwr/A/pn4.00/single | lpflow_clkinvkapwr/A/single | lpflow_clkinvkapwr/A/pn3.57/single | 1 | column on the family's curves | 0.46 | delay fall, 1500.00 ps, 71.017 fF, of 10 points | 0.34 | a0 -0.0000, gamma -0.0147, kappa0 -0.0939 | a0 +0.0030, gamma +0.0067, kappa0 -0.0010 |
| lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25 | lpflow_isobufsrc/A/far | lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25 | 8, 16 | family reference sweep | - | - | - | - | - |
| lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | lpflow_isobufsrc/A/near | lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | 4 | family reference sweep | - | - | - | - | - |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | lpflow_isobufsrc/A/near | lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | 1 | own sweep | 1.53 | delay rise, 23.05 ps, 4.580 fF, of 10 points | 0.70 | - | - |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | lpflow_isobufsrc/A/near | lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | 2 | own sweep | 0.90 | delay fall, 23.05 ps, 5.872 fF, of 10 points | 0.29 | - | - |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | lpflow_isobufsrc/SLEEP/far | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | 4 | family reference sweep | - | - | - | - | - |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | lpflow_isobufsrc/SLEEP/far | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | 1 | own sweep | 0.61 | slew fall, 1500.00 ps, 0.835 fF, of 10 points | 0.85 | - | - |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.25 | lpflow_isobufsrc/SLEEP/far | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | 2 | column on the family's curves | 0.35 | slew fall, 1500.00 ps, 0.892 fF, of 10 points | 0.38 | a0 -0.0120, gamma -0.0004, kappa0 -0.0089 | a0 +0.0047, gamma +0.0054, kappa0 +0.0553 |
| lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 | lpflow_isobufsrc/SLEEP/near | lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 | 8, 16 | family reference sweep | - | - | - | - | - |

These configurations missed their screening or their own column on the family's curves, so they got sweeps of their own. The error that sharing had is the larger of the two figures.

| configuration | family reference | screening worst ratio on the family's curves | at | column fit worst ratio |
|---|---|---|---|---|
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | 1.53 | delay rise, 23.05 ps, 4.580 fF, of 10 points | 0.70 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | 0.90 | delay fall, 23.05 ps, 5.872 fF, of 10 points | 0.29 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | 0.61 | slew fall, 1500.00 ps, 0.835 fF, of 10 points | 0.85 |

The model alone at the fixed sample of `bin/ostic validate` at commit caaebf4, per configuration, with the cells in the library and those left out alike. For a configuration on its family's curves, the fixed sample's worst stands beside its screening worst.

| configuration | curves | screening worst ratio | CI points | CI worst ratio | CI worst at |
|---|---|---|---|---|---|
| lpflow_clkinvkapwr/A/pn3.57/single | family reference sweep | - | 60 | 0.81 | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 delay fall, 650.74 ps, 0.500 fF |
| lpflow_clkinvkapwr/A/pn4.00/single | column on the family's curves | 0.46 | 14 | 0.51 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 delay fall, 1075.37 ps, 0.500 fF |
| lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25 | family reference sweep | - | 34 | 0.93 | sky130_fd_sc_hd__lpflow_isobufsrc_8 delay fall, 19.79 ps, 30.509 fF |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | own sweep | 0.90 | 20 | 0.83 | sky130_fd_sc_hd__lpflow_isobufsrc_2 delay fall, 19.79 ps, 8.665 fF |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | own sweep | 1.53 | 17 | 0.90 | sky130_fd_sc_hd__lpflow_isobufsrc_1 slew fall, 604.69 ps, 2.781 fF |
| lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | family reference sweep | - | 22 | 0.76 | sky130_fd_sc_hd__lpflow_isobufsrc_4 delay fall, 16.53 ps, 21.579 fF |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.25 | column on the family's curves | 0.35 | 14 | 0.38 | sky130_fd_sc_hd__lpflow_isobufsrc_2 slew fall, 1075.37 ps, 99.244 fF |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | own sweep | 0.61 | 14 | 0.26 | sky130_fd_sc_hd__lpflow_isobufsrc_1 slew rise, 1075.37 ps, 58.801 fF |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | family reference sweep | - | 14 | 0.38 | sky130_fd_sc_hd__lpflow_isobufsrc_4 slew rise, 1075.37 ps, 172.301 fF |
| lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 | family reference sweep | - | 45 | 1.63 | sky130_fd_sc_hd__lpflow_isobufsrc_16 slew rise, 87.80 ps, 1.060 fF |

## Timed paths

From `bin/ostic paths` at commit caaebf4. Yosys maps tests/cases/iso_boundary.v onto the library, OpenSTA times it with the lumped wires of our SPEF and reads its own SDF back, and ngspice plays each path back on the cells' transistor netlists with the same wires, loads and input ramp. The error is the STA path delay against ngspice, and the bound is 10.0%. The cells of the mapped design are sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_16, sky130_fd_sc_hd__lpflow_clkinvkapwr_2, sky130_fd_sc_hd__lpflow_clkinvkapwr_4, sky130_fd_sc_hd__lpflow_clkinvkapwr_8, sky130_fd_sc_hd__lpflow_isobufsrc_1.

| start | end | stages | STA (ps) | ngspice (ps) | error % |
|---|---|---|---|---|---|
| clk rise | clk_iso rise | 5 | 423.87 | 424.68 | -0.19 |
| clk fall | clk_iso fall | 5 | 343.69 | 348.23 | -1.30 |
| data_in[0] rise | active rise | 5 | 570.88 | 554.70 | +2.92 |
| data_in[0] fall | active fall | 5 | 598.60 | 604.26 | -0.94 |
| data_in[1] rise | active rise | 4 | 462.32 | 458.17 | +0.91 |
| data_in[1] fall | active fall | 4 | 480.12 | 487.24 | -1.46 |
| data_in[2] rise | active rise | 7 | 805.63 | 772.48 | +4.29 |
| data_in[2] fall | active fall | 7 | 760.52 | 764.18 | -0.48 |
| data_in[3] rise | active rise | 6 | 679.45 | 651.22 | +4.33 |
| data_in[3] fall | active fall | 6 | 717.07 | 721.28 | -0.58 |
| data_in[4] rise | active rise | 7 | 664.19 | 655.51 | +1.32 |
| data_in[4] fall | active fall | 7 | 716.22 | 725.32 | -1.25 |
| data_in[5] rise | active rise | 6 | 538.00 | 534.25 | +0.70 |
| data_in[5] fall | active fall | 6 | 672.77 | 682.41 | -1.41 |
| data_in[6] rise | active rise | 8 | 646.79 | 635.10 | +1.84 |
| data_in[6] fall | active fall | 8 | 790.39 | 803.52 | -1.63 |
| data_in[7] rise | active rise | 7 | 525.50 | 518.32 | +1.39 |
| data_in[7] fall | active fall | 7 | 746.96 | 760.28 | -1.75 |
| sleep rise | active fall | 8 | 717.58 | 727.35 | -1.34 |
| sleep fall | active rise | 7 | 804.91 | 771.41 | +4.34 |

## Runs

Model calibration, baseline and validation runs are counted apart, and no validation point is one that model calibration used. The linear baseline keeps its own points and is counted apart from model calibration, which does not need it. 60 of the CI validation points are also baseline points. The baseline is not scored on them, and their ngspice runs are the baseline's, taken from the cache.
Model calibration is split by stage: the fast-ramp runs of every arc, the family sweep on the largest drive of its reference configuration, the column and screening points of every other configuration, and the sweeps of configurations that missed their screening. Screening runs count as calibration, because they decide which curves a configuration gets. Every stage but the fast ramp runs on one cell and is counted there, so most drives show their fast-ramp runs alone.
A direct table is two edges over every point of the arc's kit grid (98 runs per arc on a 7 x 7 grid), and the ratio is model calibration runs over the direct-table runs of the same arcs. The written grid is the kit's, grown until the lookup is within 1% or 0.4 ps of the model.

| cell | fast-ramp | sweep | column | screening | own sweep | model calibration | baseline | validation (CI) | validation (release) | direct tables | calibration / direct | written grid |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 4 | 0 | 8 | 10 | 0 | 22 | 10 | 14 | 328 | 98 | 0.224 | A-Y 24 x 18 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 4 | 0 | 0 | 0 | 0 | 4 | 10 | 14 | 338 | 98 | 0.041 | A-Y 23 x 18 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 4 | 0 | 0 | 0 | 0 | 4 | 10 | 14 | 338 | 98 | 0.041 | A-Y 26 x 19 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | 0 | 0 | 0 | 0 | 4 | 10 | 17 | 341 | 98 | 0.041 | A-Y 34 x 20 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 4 | 32 | 0 | 0 | 0 | 36 | 10 | 15 | 339 | 98 | 0.367 | A-Y 32 x 20 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 14 | 0 | 20 | 20 | 80 | 134 | 20 | 31 | 659 | 196 | 0.684 | SLEEP-X 26 x 15, A-X 17 x 7 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | 14 | 0 | 20 | 20 | 40 | 94 | 20 | 34 | 661 | 196 | 0.480 | SLEEP-X 22 x 16, A-X 22 x 9 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | 14 | 100 | 0 | 0 | 0 | 114 | 20 | 36 | 682 | 196 | 0.582 | SLEEP-X 21 x 16, A-X 20 x 10 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | 14 | 0 | 0 | 0 | 0 | 14 | 20 | 40 | 687 | 196 | 0.071 | left out (SLEEP-X 30 x 20, A-X 21 x 9) |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | 14 | 120 | 0 | 0 | 0 | 134 | 20 | 39 | 686 | 196 | 0.684 | left out (SLEEP-X 26 x 18, A-X 13 x 10) |

The same counts per cell family. The target is at most a third of the direct runs per family, model calibration alone. lpflow_clkinvkapwr meets it, with 70 calibration runs against 490 direct ones (0.143). lpflow_isobufsrc misses it, with 490 calibration runs against 980 direct ones (0.500).

| family | fast-ramp | sweep | column | screening | own sweep | model calibration | baseline | validation (CI) | validation (release) | direct tables | calibration / direct | target |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr | 20 | 32 | 8 | 10 | 0 | 70 | 50 | 74 | 1684 | 490 | 0.143 | met |
| lpflow_isobufsrc | 70 | 220 | 40 | 40 | 120 | 490 | 100 | 180 | 3375 | 980 | 0.500 | missed |
| all 2 families | 90 | 252 | 48 | 50 | 120 | 560 | 150 | 254 | 5059 | 1470 | 0.381 | - |

## Calibrated figures

tOUTFast = S (CL + Cpar) per output edge for a single-stage arc. k is the P/N width ratio of the output stage's input pair, and capacitance is charge over swing for a rising and a falling input. tST and R = k S_rise / S_fall are those of the reference inverters, and DW is a gate stage's fast slope over that of an inverter with the same input pair.
A two-stage arc (isobufsrc A-X) has tOUTFast = L (1 + (B / L)^(2 n))^(1/2) with L = S (CL + Cpar), the line of its output stage, which the edge of the inner net stretches at small loads. Its S and Cpar are the slope and intercept of that line. A straight line has no B or n.

| cell | arc | k | S fall (ps/fF) | Cpar fall (fF) | B fall (ps) | n fall | S rise (ps/fF) | Cpar rise (fF) | B rise (ps) | n rise | C rise (fF) | C fall (fF) | tST (ps) | R | DW fall | DW rise |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A-Y | 4.000 | 6.766 | 0.620 | - | - | 6.212 | 0.713 | - | - | 2.454 | 2.457 | 3.322 | 3.673 | - | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | 3.571 | 3.383 | 1.151 | - | - | 3.496 | 1.295 | - | - | 4.491 | 4.498 | 3.326 | 3.691 | - | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A-Y | 3.571 | 1.691 | 2.304 | - | - | 1.748 | 2.590 | - | - | 9.001 | 8.966 | 3.324 | 3.691 | - | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A-Y | 3.571 | 0.8457 | 4.612 | - | - | 0.8739 | 5.180 | - | - | 18.005 | 17.930 | 3.324 | 3.691 | - | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | A-Y | 3.571 | 0.4228 | 9.228 | - | - | 0.437 | 10.359 | - | - | 36.011 | 35.860 | 3.324 | 3.691 | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP-X | 1.538 | 4.22 | 1.762 | - | - | 20.78 | 1.080 | - | - | 2.032 | 2.042 | - | - | 1.019 | 2.093 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A-X | 1.538 | 4.194 | 0.725 | 24.19 | 0.667 | 20.76 | 0.784 | 13.21 | 0.484 | 1.095 | 1.094 | - | - | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | SLEEP-X | 1.538 | 2.111 | 3.429 | - | - | 10.39 | 2.190 | - | - | 4.060 | 4.079 | - | - | 1.018 | 2.092 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | A-X | 1.538 | 2.085 | 1.773 | 44.8 | 0.686 | 10.34 | 2.149 | 0.06461 | 0.228 | 1.096 | 1.093 | - | - | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | 1.538 | 1.056 | 6.724 | - | - | 5.198 | 4.415 | - | - | 8.097 | 8.145 | - | - | 1.017 | 2.088 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X | 1.538 | 1.047 | 3.240 | 36.64 | 0.701 | 5.191 | 4.530 | 0.0005548 | 0.200 | 2.059 | 2.055 | - | - | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP-X | 1.538 | 0.5282 | 6.386 | - | - | 2.598 | 8.472 | - | - | 16.420 | 16.451 | - | - | 1.029 | 2.112 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | A-X | 1.538 | 0.5223 | 6.984 | 40.89 | 0.662 | 2.598 | 8.400 | 8.345 | 0.731 | 4.119 | 4.110 | - | - | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP-X | 1.538 | 0.2641 | 12.765 | - | - | 1.3 | 16.909 | - | - | 32.836 | 32.900 | - | - | 1.029 | 2.113 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | A-X | 1.538 | 0.2579 | 15.327 | 41.86 | 0.643 | 1.299 | 17.148 | 7.778 | 0.775 | 8.238 | 8.220 | - | - | - | - |

CM = rho1 Cpar / (2 rho0) is the coupling capacitance that the published delay form would need for our rho1. It is given for single-stage configurations with curves of their own. A two-stage configuration has none, because the intercept of its output stage's line holds no coupling term that we can read. A configuration on its family's curves keeps the reference's n0, n1, rho0 and rho1, so it has no CM of its own, and its fit worst is over its column points.

| configuration | reference | curves | edge | n0 | n1 | rho0 | CM (fF) | slew fit worst % | delay fit worst % |
|---|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr/A/pn3.57/single | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | family reference sweep | fall | 0.591 | 0.137 | 0.762 | 10.666 | 1.80 | 1.35 |
| lpflow_clkinvkapwr/A/pn3.57/single | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | family reference sweep | rise | 0.616 | 0.072 | 0.704 | 7.534 | 1.23 | 1.38 |
| lpflow_clkinvkapwr/A/pn4.00/single | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | column on the family's curves | fall | 0.591 | 0.137 | 0.762 | - | 1.70 | 0.93 |
| lpflow_clkinvkapwr/A/pn4.00/single | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | column on the family's curves | rise | 0.616 | 0.072 | 0.704 | - | 1.29 | 1.09 |
| lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | family reference sweep | fall | 0.516 | 0.017 | 0.809 | - | 1.22 | 1.80 |
| lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | family reference sweep | rise | 0.508 | -0.021 | 0.731 | - | 1.25 | 0.30 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_2 | own sweep | fall | 0.514 | 0.058 | 0.801 | - | 0.94 | 2.02 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_2 | own sweep | rise | 0.521 | -0.105 | 0.732 | - | 0.76 | 0.48 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | sky130_fd_sc_hd__lpflow_isobufsrc_1 | own sweep | fall | 0.539 | -0.049 | 0.777 | - | 3.37 | 1.62 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | sky130_fd_sc_hd__lpflow_isobufsrc_1 | own sweep | rise | 0.641 | -0.181 | 0.732 | - | 0.26 | 0.62 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | family reference sweep | fall | 0.517 | 0.040 | 0.786 | - | 1.99 | 1.64 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | family reference sweep | rise | 0.372 | 0.038 | 0.731 | - | 0.80 | 0.51 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_2 | column on the family's curves | fall | 0.605 | 0.038 | 0.765 | - | 1.54 | 0.55 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_2 | column on the family's curves | rise | 0.599 | 0.099 | 0.731 | - | 1.88 | 1.59 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | sky130_fd_sc_hd__lpflow_isobufsrc_1 | own sweep | fall | 0.603 | 0.056 | 0.764 | 0.826 | 1.59 | 0.53 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | sky130_fd_sc_hd__lpflow_isobufsrc_1 | own sweep | rise | 0.571 | 0.113 | 0.731 | 0.785 | 1.79 | 1.01 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | family reference sweep | fall | 0.605 | 0.038 | 0.765 | 3.295 | 1.60 | 0.76 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | family reference sweep | rise | 0.599 | 0.099 | 0.731 | 3.441 | 2.42 | 1.13 |
| lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | family reference sweep | fall | 0.624 | 0.125 | 0.763 | 10.937 | 2.89 | 1.34 |
| lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | family reference sweep | rise | 0.519 | 0.010 | 0.735 | 4.313 | 2.54 | 2.37 |

The median error against the kit's own tables is 10.7% (plain netlists), from `signoff run signoff/ostic.toml` on this library.
