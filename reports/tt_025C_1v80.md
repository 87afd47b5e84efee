# OSTIC results at tt_025C_1v80

Written by `bin/ostic report -corner tt_025C_1v80`. Every figure below comes from these runs: calibration and tables by `bin/ostic lib` at commit 50c5ab7, and the unseen points by `bin/ostic validate` at commit 50c5ab7.
The library ostic__tt_025C_1v80.lib holds 6 cells. The 4 cells that `bin/ostic lib` left out of it are kept apart in every table below, after those of the library, and are listed with their errors under Left-out cells.

## Errors at the listed unseen points

The written table's lookup and the model alone, against direct ngspice runs on the cells of the library at points that calibration did not use (98 points). A ratio is the error over its bound (5% or 2 ps, whichever is larger), so 1.00 is the limit.
The linear baseline is scored on the same points less the five it was fitted to.

| arc class | points | model median % | model worst ratio | table median % | table worst ratio | baseline points | baseline median % | baseline worst ratio |
|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 35 | 1.88 | 0.65 | 1.88 | 0.65 | 25 | 29.64 | 5.93 |
| lpflow_clkinvkapwr A-Y delay rise | 35 | 0.40 | 0.31 | 0.40 | 0.31 | 25 | 8.67 | 4.49 |
| lpflow_clkinvkapwr A-Y slew fall | 35 | 0.50 | 0.61 | 0.50 | 0.61 | 25 | 3.78 | 3.61 |
| lpflow_clkinvkapwr A-Y slew rise | 35 | 0.48 | 0.39 | 0.48 | 0.39 | 25 | 4.86 | 3.97 |
| lpflow_isobufsrc A-X delay fall | 7 | 0.26 | 0.40 | 0.26 | 0.40 | 5 | 6.85 | 2.82 |
| lpflow_isobufsrc A-X delay rise | 7 | 0.46 | 0.13 | 0.42 | 0.13 | 5 | 3.52 | 5.64 |
| lpflow_isobufsrc A-X slew fall | 7 | 0.65 | 0.18 | 0.65 | 0.17 | 5 | 3.87 | 1.30 |
| lpflow_isobufsrc A-X slew rise | 7 | 0.54 | 0.31 | 0.54 | 0.31 | 5 | 0.53 | 0.65 |
| lpflow_isobufsrc SLEEP-X delay fall | 7 | 0.18 | 0.13 | 0.18 | 0.13 | 5 | 22.71 | 10.35 |
| lpflow_isobufsrc SLEEP-X delay rise | 7 | 0.17 | 0.14 | 0.17 | 0.14 | 5 | 5.10 | 2.73 |
| lpflow_isobufsrc SLEEP-X slew fall | 7 | 0.49 | 0.25 | 0.49 | 0.25 | 5 | 6.82 | 2.98 |
| lpflow_isobufsrc SLEEP-X slew rise | 7 | 0.65 | 0.25 | 0.65 | 0.25 | 5 | 3.17 | 1.73 |

| cell | arc | points | worst ratio | verdict |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A-Y | 14 | 0.44 | passes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | 14 | 0.65 | passes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A-Y | 14 | 0.53 | passes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A-Y | 14 | 0.44 | passes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | A-Y | 14 | 0.49 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP-X | 14 | 0.25 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A-X | 14 | 0.40 | passes |

The cells left out of the library (4 cells, 125 points of this run) are scored on the tables that would have been written for them.

| arc class | points | model median % | model worst ratio | table median % | table worst ratio | baseline points | baseline median % | baseline worst ratio |
|---|---|---|---|---|---|---|---|---|
| lpflow_isobufsrc A-X delay fall | 39 | 0.90 | 0.59 | 0.84 | 0.59 | 31 | 6.96 | 3.32 |
| lpflow_isobufsrc A-X delay rise | 28 | 0.30 | 0.20 | 0.30 | 0.20 | 20 | 7.33 | 5.15 |
| lpflow_isobufsrc A-X slew fall | 39 | 1.76 | 1.64 | 2.19 | 1.64 | 31 | 2.14 | 2.35 |
| lpflow_isobufsrc A-X slew rise | 28 | 0.16 | 0.24 | 0.17 | 0.24 | 20 | 0.79 | 0.57 |
| lpflow_isobufsrc SLEEP-X delay fall | 28 | 0.29 | 0.25 | 0.30 | 0.25 | 20 | 23.64 | 11.59 |
| lpflow_isobufsrc SLEEP-X delay rise | 30 | 0.35 | 0.63 | 0.35 | 0.63 | 22 | 6.28 | 3.47 |
| lpflow_isobufsrc SLEEP-X slew fall | 28 | 0.69 | 0.33 | 0.69 | 0.33 | 20 | 9.76 | 2.90 |
| lpflow_isobufsrc SLEEP-X slew rise | 30 | 1.04 | 1.63 | 1.04 | 1.63 | 22 | 5.31 | 2.94 |

## Errors over every grid point and interval midpoint

From `bin/ostic validate -all` at commit 50c5ab7 (5083 points, calibration points excluded). This release run is not part of CI.

| arc class | points | model median % | model worst ratio | table median % | table worst ratio | baseline points | baseline median % | baseline worst ratio |
|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 845 | 0.42 | 0.68 | 0.41 | 0.78 | 820 | 27.94 | 25.14 |
| lpflow_clkinvkapwr A-Y delay rise | 845 | 0.28 | 0.31 | 0.27 | 0.31 | 820 | 17.85 | 10.06 |
| lpflow_clkinvkapwr A-Y slew fall | 845 | 0.40 | 0.63 | 0.40 | 0.63 | 820 | 10.61 | 8.74 |
| lpflow_clkinvkapwr A-Y slew rise | 845 | 0.22 | 0.40 | 0.22 | 0.40 | 820 | 9.39 | 8.26 |
| lpflow_isobufsrc A-X delay fall | 169 | 0.98 | 0.54 | 0.96 | 0.55 | 164 | 8.24 | 4.04 |
| lpflow_isobufsrc A-X delay rise | 169 | 0.31 | 0.37 | 0.33 | 0.37 | 164 | 6.11 | 5.85 |
| lpflow_isobufsrc A-X slew fall | 169 | 1.46 | 0.94 | 1.54 | 0.94 | 164 | 2.66 | 2.02 |
| lpflow_isobufsrc A-X slew rise | 169 | 0.29 | 0.90 | 0.28 | 0.90 | 164 | 0.55 | 2.03 |
| lpflow_isobufsrc SLEEP-X delay fall | 169 | 0.18 | 0.28 | 0.18 | 0.28 | 164 | 30.93 | 12.46 |
| lpflow_isobufsrc SLEEP-X delay rise | 169 | 0.24 | 0.25 | 0.24 | 0.25 | 164 | 6.87 | 5.19 |
| lpflow_isobufsrc SLEEP-X slew fall | 169 | 0.67 | 0.47 | 0.67 | 0.47 | 164 | 12.67 | 6.44 |
| lpflow_isobufsrc SLEEP-X slew rise | 169 | 0.37 | 0.41 | 0.37 | 0.41 | 164 | 2.53 | 2.25 |

The cells left out of the library (4 cells, 2717 points of this run) are scored on the tables that would have been written for them.

| arc class | points | model median % | model worst ratio | table median % | table worst ratio | baseline points | baseline median % | baseline worst ratio |
|---|---|---|---|---|---|---|---|---|
| lpflow_isobufsrc A-X delay fall | 687 | 0.95 | 0.68 | 0.85 | 0.68 | 667 | 7.03 | 3.98 |
| lpflow_isobufsrc A-X delay rise | 676 | 0.46 | 0.30 | 0.41 | 0.31 | 656 | 8.49 | 5.56 |
| lpflow_isobufsrc A-X slew fall | 687 | 2.32 | 1.64 | 2.38 | 1.64 | 667 | 3.11 | 3.48 |
| lpflow_isobufsrc A-X slew rise | 676 | 0.35 | 0.59 | 0.36 | 0.55 | 656 | 1.17 | 2.28 |
| lpflow_isobufsrc SLEEP-X delay fall | 676 | 0.27 | 0.28 | 0.26 | 0.28 | 656 | 37.67 | 32.10 |
| lpflow_isobufsrc SLEEP-X delay rise | 678 | 0.32 | 0.66 | 0.32 | 0.66 | 658 | 10.80 | 6.87 |
| lpflow_isobufsrc SLEEP-X slew fall | 676 | 0.79 | 0.71 | 0.79 | 0.71 | 656 | 16.11 | 6.62 |
| lpflow_isobufsrc SLEEP-X slew rise | 678 | 0.61 | 1.63 | 0.61 | 1.63 | 658 | 4.00 | 5.90 |

## Error histograms

From `bin/ostic validate -all` at commit 50c5ab7, 2366 points of the cells in the library, each with a delay and a slew. The baseline is scored on 2296 of them, the points it was not fitted to.
The histograms hold the cells of the library only. The 2717 points of the 4 left-out cells in this run are not counted, and their classes are given in the tables above.
The error is taken over the bound that validation gates, (predicted - ngspice) / max(5% of |ngspice|, 2 ps), so a point within -1 to 1 passes. A positive error is a late or slow prediction. Each column is headed by the lower edge of its bin, which holds its lower edge but not its upper one.

### Written table's lookup

![Written table's lookup](tt_025C_1v80.histogram.table.png)

| arc class | points | < -2 | -2 | -1.75 | -1.5 | -1.25 | -1 | -0.75 | -0.5 | -0.25 | 0 | 0.25 | 0.5 | 0.75 | 1 | 1.25 | 1.5 | 1.75 | >= 2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 845 | 0 | 0 | 0 | 0 | 0 | 1 | 11 | 45 | 342 | 378 | 68 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_clkinvkapwr A-Y delay rise | 845 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 14 | 395 | 421 | 15 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_clkinvkapwr A-Y slew fall | 845 | 0 | 0 | 0 | 0 | 0 | 0 | 14 | 54 | 236 | 526 | 15 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_clkinvkapwr A-Y slew rise | 845 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 32 | 453 | 342 | 18 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X delay fall | 169 | 0 | 0 | 0 | 0 | 0 | 0 | 6 | 36 | 57 | 45 | 25 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X delay rise | 169 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 9 | 89 | 71 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X slew fall | 169 | 0 | 0 | 0 | 0 | 0 | 8 | 6 | 15 | 45 | 48 | 42 | 3 | 2 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X slew rise | 169 | 0 | 0 | 0 | 0 | 0 | 1 | 2 | 4 | 127 | 34 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X delay fall | 169 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 70 | 98 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X delay rise | 169 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 90 | 79 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X slew fall | 169 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 15 | 42 | 107 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X slew rise | 169 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 7 | 89 | 66 | 7 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

### Model alone

![Model alone](tt_025C_1v80.histogram.model.png)

| arc class | points | < -2 | -2 | -1.75 | -1.5 | -1.25 | -1 | -0.75 | -0.5 | -0.25 | 0 | 0.25 | 0.5 | 0.75 | 1 | 1.25 | 1.5 | 1.75 | >= 2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 845 | 0 | 0 | 0 | 0 | 0 | 0 | 11 | 44 | 343 | 368 | 79 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_clkinvkapwr A-Y delay rise | 845 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 12 | 392 | 422 | 19 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_clkinvkapwr A-Y slew fall | 845 | 0 | 0 | 0 | 0 | 0 | 0 | 14 | 51 | 246 | 519 | 15 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_clkinvkapwr A-Y slew rise | 845 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 30 | 456 | 347 | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X delay fall | 169 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 39 | 53 | 47 | 26 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X delay rise | 169 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 8 | 84 | 77 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X slew fall | 169 | 0 | 0 | 0 | 0 | 0 | 7 | 9 | 12 | 49 | 47 | 40 | 4 | 1 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X slew rise | 169 | 0 | 0 | 0 | 0 | 0 | 2 | 3 | 2 | 130 | 32 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X delay fall | 169 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 71 | 97 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X delay rise | 169 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 90 | 79 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X slew fall | 169 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 15 | 42 | 110 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc SLEEP-X slew rise | 169 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 7 | 90 | 65 | 7 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

### Linear baseline

![Linear baseline](tt_025C_1v80.histogram.baseline.png)

| arc class | points | < -2 | -2 | -1.75 | -1.5 | -1.25 | -1 | -0.75 | -0.5 | -0.25 | 0 | 0.25 | 0.5 | 0.75 | 1 | 1.25 | 1.5 | 1.75 | >= 2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 820 | 377 | 10 | 6 | 10 | 8 | 12 | 10 | 14 | 16 | 95 | 10 | 16 | 16 | 10 | 12 | 5 | 7 | 186 |
| lpflow_clkinvkapwr A-Y delay rise | 820 | 344 | 18 | 17 | 10 | 13 | 13 | 15 | 13 | 15 | 93 | 14 | 16 | 13 | 19 | 5 | 11 | 6 | 185 |
| lpflow_clkinvkapwr A-Y slew fall | 820 | 281 | 14 | 7 | 8 | 15 | 14 | 14 | 16 | 27 | 127 | 64 | 48 | 43 | 26 | 13 | 19 | 19 | 65 |
| lpflow_clkinvkapwr A-Y slew rise | 820 | 290 | 8 | 13 | 11 | 12 | 17 | 11 | 20 | 33 | 141 | 74 | 35 | 35 | 31 | 21 | 9 | 11 | 48 |
| lpflow_isobufsrc A-X delay fall | 164 | 56 | 6 | 8 | 10 | 5 | 7 | 7 | 10 | 13 | 12 | 2 | 3 | 3 | 3 | 2 | 3 | 2 | 12 |
| lpflow_isobufsrc A-X delay rise | 164 | 48 | 3 | 7 | 5 | 6 | 7 | 13 | 15 | 18 | 10 | 7 | 3 | 2 | 3 | 2 | 2 | 2 | 11 |
| lpflow_isobufsrc A-X slew fall | 164 | 2 | 4 | 4 | 3 | 8 | 2 | 16 | 17 | 15 | 30 | 34 | 14 | 11 | 4 | 0 | 0 | 0 | 0 |
| lpflow_isobufsrc A-X slew rise | 164 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 65 | 51 | 13 | 9 | 9 | 6 | 4 | 4 | 1 | 2 |
| lpflow_isobufsrc SLEEP-X delay fall | 164 | 87 | 2 | 1 | 1 | 4 | 1 | 3 | 1 | 8 | 5 | 3 | 3 | 1 | 2 | 1 | 4 | 1 | 36 |
| lpflow_isobufsrc SLEEP-X delay rise | 164 | 59 | 3 | 2 | 6 | 4 | 7 | 5 | 4 | 24 | 14 | 8 | 4 | 2 | 3 | 3 | 2 | 3 | 11 |
| lpflow_isobufsrc SLEEP-X slew fall | 164 | 63 | 1 | 0 | 5 | 3 | 0 | 2 | 1 | 0 | 10 | 7 | 8 | 8 | 7 | 12 | 13 | 11 | 13 |
| lpflow_isobufsrc SLEEP-X slew rise | 164 | 6 | 8 | 11 | 5 | 9 | 9 | 9 | 13 | 33 | 21 | 14 | 10 | 9 | 7 | 0 | 0 | 0 | 0 |

## Left-out cells

`bin/ostic lib` leaves out whole every cell with an arc that misses at the listed unseen points of the corner, because STA would find no path through the pin of a missing arc and say nothing. The missed arcs below are read from ostic__tt_025C_1v80.left_out, which bin/ostic lib at commit 50c5ab7 wrote beside the library. Each gives the count of points past the bound and the worst point.

| cell | missed arc |
|---|---|
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | A-X misses at 4 of 17 measured points: [A-X fall at 650.743 ps, 5.87189 fF] fall slew 46.36 ps in the table against 49.77 ps, 1.37 of the bound |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X misses at 2 of 16 measured points: [A-X fall at 650.743 ps, 7.6367 fF] fall slew 41.01 ps in the table against 43.86 ps, 1.30 of the bound |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP-X misses at 1 of 15 measured points: [SLEEP-X rise at 87.8034 ps, 0.5 fF] rise slew 30.72 ps in the table against 33.96 ps, 1.62 of the bound |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | A-X misses at 3 of 17 measured points: [A-X fall at 202.392 ps, 0.5 fF] fall slew 22.48 ps in the table against 19.24 ps, 1.62 of the bound |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP-X misses at 1 of 15 measured points: [SLEEP-X rise at 87.8034 ps, 1.05962 fF] rise slew 30.77 ps in the table against 34.04 ps, 1.63 of the bound |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | A-X misses at 3 of 17 measured points: [A-X fall at 10 ps, 54.9966 fF] fall slew 32.78 ps in the table against 36.05 ps, 1.64 of the bound |

Every arc of the left-out cells, with its worst error over the bound in the CI run (`bin/ostic validate` at commit 50c5ab7) and in the release run. The tables scored are those that would have been written.

| cell | arc | CI points | CI worst ratio | CI verdict | release points | release worst ratio |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | SLEEP-X | 14 | 0.34 | passes | 338 | 0.46 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | A-X | 17 | 1.37 | misses | 341 | 1.37 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | 14 | 0.39 | passes | 338 | 0.58 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X | 16 | 1.30 | misses | 340 | 1.30 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP-X | 15 | 1.62 | misses | 339 | 1.62 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | A-X | 17 | 1.62 | misses | 341 | 1.62 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP-X | 15 | 1.63 | misses | 339 | 1.63 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | A-X | 17 | 1.64 | misses | 341 | 1.64 |

## One shared curve

Each arc predicted with the curves of every other configuration of its family and input pin, at the same unseen points. The worst point per cell and figure is given.

| cell | curves of | figure | error % | ratio to bound | at |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | lpflow_clkinvkapwr/A/pn3.57/single | delay | 56.90 | 4.93 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | lpflow_clkinvkapwr/A/pn3.57/single | slew | 1.57 | 0.31 | 650.74 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | lpflow_clkinvkapwr/A/pn4.00/single | delay | 53.04 | 6.79 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | lpflow_clkinvkapwr/A/pn4.00/single | slew | 3.62 | 0.72 | 650.74 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | lpflow_clkinvkapwr/A/pn4.00/single | delay | 95.94 | 4.87 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | lpflow_clkinvkapwr/A/pn4.00/single | slew | 3.08 | 0.62 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | lpflow_clkinvkapwr/A/pn4.00/single | delay | 61.30 | 5.73 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | lpflow_clkinvkapwr/A/pn4.00/single | slew | 1.90 | 0.38 | 650.74 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | lpflow_clkinvkapwr/A/pn4.00/single | delay | 54.94 | 6.39 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | lpflow_clkinvkapwr/A/pn4.00/single | slew | 2.96 | 0.59 | 650.74 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25 | delay | 114.93 | 22.99 | 1500.00 ps, 0.500 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25 | slew | 8.66 | 1.73 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | delay | 73.72 | 14.74 | 1500.00 ps, 0.500 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | slew | 9.13 | 1.83 | 1500.00 ps, 0.500 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | delay | 103.72 | 20.74 | 1500.00 ps, 0.500 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | slew | 13.24 | 2.65 | 1500.00 ps, 0.500 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.25 | delay | 42.16 | 1.33 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.25 | slew | 2.80 | 0.56 | 650.74 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | delay | 68.60 | 2.17 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | slew | 3.87 | 0.77 | 650.74 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 | delay | 190.96 | 6.03 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 | slew | 14.64 | 2.93 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | delay | 21.39 | 4.28 | 38.09 ps, 3.432 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | slew | 12.54 | 2.51 | 1075.37 ps, 0.500 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | delay | 51.52 | 10.30 | 1500.00 ps, 0.500 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | slew | 9.79 | 1.87 | 1075.37 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | delay | 14.80 | 2.96 | 38.09 ps, 3.432 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | slew | 14.98 | 3.00 | 1075.37 ps, 0.500 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.25 | delay | 39.73 | 7.71 | 38.09 ps, 3.432 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.25 | slew | 22.96 | 4.59 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | delay | 37.08 | 7.20 | 38.09 ps, 3.432 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | slew | 23.17 | 4.63 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | delay | 40.61 | 7.89 | 38.09 ps, 3.432 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | slew | 22.54 | 4.51 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25 | delay | 24.41 | 4.88 | 1500.00 ps, 0.500 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25 | slew | 9.78 | 1.96 | 1075.37 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | delay | 42.04 | 8.41 | 1500.00 ps, 0.500 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | slew | 7.83 | 1.57 | 1500.00 ps, 0.500 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | delay | 17.21 | 3.44 | 1500.00 ps, 0.500 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | slew | 6.32 | 1.26 | 10.00 ps, 8.451 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | delay | 105.03 | 1.37 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | slew | 2.28 | 0.46 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | delay | 71.35 | 0.93 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | slew | 2.00 | 0.40 | 650.74 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 | delay | 584.87 | 7.60 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 | slew | 15.92 | 3.18 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25 | delay | 14.59 | 2.92 | 38.09 ps, 2.703 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25 | slew | 12.83 | 2.57 | 1075.37 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | delay | 14.55 | 2.91 | 1500.00 ps, 0.500 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | slew | 8.33 | 1.67 | 650.74 ps, 7.637 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | delay | 49.47 | 9.89 | 1500.00 ps, 0.500 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | slew | 9.04 | 1.81 | 650.74 ps, 7.637 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.25 | delay | 25.88 | 0.95 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.25 | slew | 6.16 | 0.43 | 38.09 ps, 2.703 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | delay | 65.65 | 2.40 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | slew | 9.51 | 0.67 | 38.09 ps, 2.703 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 | delay | 236.88 | 8.66 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 | slew | 16.76 | 3.35 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | delay | 20.52 | 4.10 | 38.09 ps, 3.127 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | slew | 12.11 | 2.42 | 1075.37 ps, 0.500 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | delay | 51.76 | 10.35 | 1500.00 ps, 0.500 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | slew | 9.44 | 1.82 | 1075.37 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | delay | 14.18 | 2.84 | 38.09 ps, 3.127 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | slew | 14.69 | 2.94 | 1075.37 ps, 0.500 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.25 | delay | 37.85 | 7.57 | 38.09 ps, 3.127 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.25 | slew | 22.49 | 4.50 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | delay | 35.38 | 7.08 | 38.09 ps, 3.127 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | slew | 22.73 | 4.55 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | delay | 38.69 | 7.74 | 38.09 ps, 3.127 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | slew | 22.07 | 4.41 | 1500.00 ps, 0.500 fF, fall |

## Timed paths

From `bin/ostic paths` at commit 50c5ab7. Yosys maps tests/cases/iso_boundary.v onto the library, OpenSTA times it with the lumped wires of our SPEF and reads its own SDF back, and ngspice plays each path back on the cells' transistor netlists with the same wires, loads and input ramp. The error is the STA path delay against ngspice, and the bound is 10.0%. The cells of the mapped design are sky130_fd_sc_hd__lpflow_clkinvkapwr_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_16, sky130_fd_sc_hd__lpflow_clkinvkapwr_2, sky130_fd_sc_hd__lpflow_clkinvkapwr_4, sky130_fd_sc_hd__lpflow_clkinvkapwr_8, sky130_fd_sc_hd__lpflow_isobufsrc_1.

| start | end | stages | STA (ps) | ngspice (ps) | error % |
|---|---|---|---|---|---|
| clk rise | clk_iso rise | 5 | 424.57 | 424.68 | -0.03 |
| clk fall | clk_iso fall | 5 | 346.71 | 348.23 | -0.44 |
| data_in[0] rise | active rise | 5 | 572.96 | 554.70 | +3.29 |
| data_in[0] fall | active fall | 5 | 604.22 | 604.26 | -0.01 |
| data_in[1] rise | active rise | 4 | 463.64 | 458.17 | +1.20 |
| data_in[1] fall | active fall | 4 | 485.39 | 487.24 | -0.38 |
| data_in[2] rise | active rise | 7 | 811.22 | 772.48 | +5.01 |
| data_in[2] fall | active fall | 7 | 766.45 | 764.18 | +0.30 |
| data_in[3] rise | active rise | 6 | 682.27 | 651.22 | +4.77 |
| data_in[3] fall | active fall | 6 | 723.04 | 721.28 | +0.24 |
| data_in[4] rise | active rise | 7 | 668.16 | 655.51 | +1.93 |
| data_in[4] fall | active fall | 7 | 722.27 | 725.32 | -0.42 |
| data_in[5] rise | active rise | 6 | 539.21 | 534.25 | +0.93 |
| data_in[5] fall | active fall | 6 | 678.86 | 682.41 | -0.52 |
| data_in[6] rise | active rise | 8 | 650.05 | 635.10 | +2.35 |
| data_in[6] fall | active fall | 8 | 796.94 | 803.52 | -0.82 |
| data_in[7] rise | active rise | 7 | 525.89 | 518.32 | +1.46 |
| data_in[7] fall | active fall | 7 | 753.37 | 760.28 | -0.91 |
| sleep rise | active fall | 8 | 720.18 | 727.35 | -0.98 |
| sleep fall | active rise | 7 | 809.74 | 771.41 | +4.97 |

## Runs

Model calibration, baseline and validation runs are counted apart, and no validation point is one that model calibration used. 60 of the CI validation points are also baseline points. The baseline is not scored on them, and their ngspice runs are the baseline's, taken from the cache. A full table is two edges over every point of the arc's kit grid (98 runs per arc on a 7 x 7 grid), and the ratio is model calibration runs over the full-table runs of the cell's arcs. The slow-range sweep of each configuration is run on its reference cell alone, so a cell that shares another's curves has few calibration runs of its own. The written grid is the kit's, grown until the lookup is within 1% or 0.4 ps of the model.

| cell | model calibration | baseline | validation (CI) | validation (release) | full table | calibration / full table | written grid |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 74 | 10 | 14 | 338 | 98 | 0.755 | A-Y 23 x 18 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 4 | 10 | 14 | 338 | 98 | 0.041 | A-Y 23 x 18 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 4 | 10 | 14 | 338 | 98 | 0.041 | A-Y 26 x 19 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | 10 | 14 | 338 | 98 | 0.041 | A-Y 32 x 20 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 74 | 10 | 14 | 338 | 98 | 0.755 | A-Y 34 x 20 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 148 | 20 | 28 | 676 | 196 | 0.755 | SLEEP-X 26 x 15, A-X 13 x 7 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | 148 | 20 | 31 | 679 | 196 | 0.755 | left out (SLEEP-X 23 x 16, A-X 12 x 7) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | 148 | 20 | 30 | 678 | 196 | 0.755 | left out (SLEEP-X 21 x 16, A-X 12 x 9) |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | 8 | 20 | 32 | 680 | 196 | 0.041 | left out (SLEEP-X 30 x 20, A-X 12 x 8) |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | 148 | 20 | 32 | 680 | 196 | 0.755 | left out (SLEEP-X 26 x 18, A-X 11 x 9) |
| all 10 cells | 760 | 150 | 223 | 5083 | 1470 | 0.517 |  |

## Calibrated figures

tOUTFast = S (CL + Cpar) per output edge, k is the P/N width ratio of the output stage's input pair, and capacitance is charge over swing for a rising and a falling input. tST and R = k S_rise / S_fall are those of the reference inverters; DW is a gate stage's fast slope over that of an inverter with the same input pair. The line of a two-stage arc (isobufsrc A-X) is measured through its first stage, so its Cpar is an apparent one, the intercept of that line over its slope, and not the output node's capacitance.

| cell | arc | k | S fall (ps/fF) | Cpar fall (fF) | S rise (ps/fF) | Cpar rise (fF) | C rise (fF) | C fall (fF) | tST (ps) | R | DW fall | DW rise |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A-Y | 4.000 | 6.766 | 0.620 | 6.212 | 0.713 | 2.454 | 2.457 | 3.322 | 3.673 | - | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | 3.571 | 3.383 | 1.151 | 3.496 | 1.295 | 4.491 | 4.498 | 3.326 | 3.691 | - | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A-Y | 3.571 | 1.691 | 2.304 | 1.748 | 2.590 | 9.001 | 8.966 | 3.324 | 3.691 | - | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A-Y | 3.571 | 0.8457 | 4.612 | 0.8739 | 5.180 | 18.005 | 17.930 | 3.324 | 3.691 | - | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | A-Y | 3.571 | 0.4228 | 9.228 | 0.437 | 10.359 | 36.011 | 35.860 | 3.324 | 3.691 | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP-X | 1.538 | 4.22 | 1.762 | 20.78 | 1.080 | 2.032 | 2.042 | - | - | 1.019 | 2.093 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A-X | 1.538 | 4.145 | 3.199 | 20.78 | 1.075 | 1.095 | 1.094 | - | - | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | SLEEP-X | 1.538 | 2.111 | 3.429 | 10.39 | 2.190 | 4.060 | 4.079 | - | - | 1.018 | 2.092 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | A-X | 1.538 | 2.039 | 10.614 | 10.39 | 2.219 | 1.096 | 1.093 | - | - | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | 1.538 | 1.056 | 6.724 | 5.198 | 4.415 | 8.097 | 8.145 | - | - | 1.017 | 2.088 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X | 1.538 | 1.02 | 18.310 | 5.196 | 4.561 | 2.059 | 2.055 | - | - | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP-X | 1.538 | 0.5282 | 6.386 | 2.598 | 8.472 | 16.420 | 16.451 | - | - | 1.029 | 2.112 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | A-X | 1.538 | 0.5142 | 36.283 | 2.593 | 9.373 | 4.119 | 4.110 | - | - | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP-X | 1.538 | 0.2641 | 12.765 | 1.3 | 16.909 | 32.836 | 32.900 | - | - | 1.029 | 2.113 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | A-X | 1.538 | 0.2566 | 72.328 | 1.296 | 18.776 | 8.238 | 8.220 | - | - | - | - |

CM = rho1 Cpar / (2 rho0) is the coupling capacitance that the published delay form would need for our rho1. A two-stage configuration has none, because its Cpar is apparent.

| configuration | reference | edge | n0 | n1 | rho0 | CM (fF) | slew fit worst % | delay fit worst % |
|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr/A/pn3.57/single | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | fall | 0.589 | 0.132 | 0.763 | 9.955 | 2.21 | 2.17 |
| lpflow_clkinvkapwr/A/pn3.57/single | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | rise | 0.615 | 0.064 | 0.704 | 7.282 | 1.96 | 1.59 |
| lpflow_clkinvkapwr/A/pn4.00/single | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | fall | 0.577 | 0.146 | 0.763 | 0.717 | 1.49 | 1.79 |
| lpflow_clkinvkapwr/A/pn4.00/single | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | rise | 0.613 | 0.063 | 0.703 | 0.509 | 1.11 | 1.26 |
| lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | fall | 3.120 | -1.167 | 0.773 | - | 8.42 | 3.08 |
| lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | rise | 0.600 | -0.092 | 0.733 | - | 1.22 | 1.44 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_2 | fall | 0.683 | -0.086 | 0.769 | - | 5.57 | 2.33 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_2 | rise | 0.432 | -0.003 | 0.731 | - | 1.04 | 1.29 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | sky130_fd_sc_hd__lpflow_isobufsrc_1 | fall | 0.506 | -0.029 | 0.766 | - | 4.16 | 2.72 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | sky130_fd_sc_hd__lpflow_isobufsrc_1 | rise | 0.310 | 0.164 | 0.731 | - | 0.73 | 1.06 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | fall | 0.666 | -0.100 | 0.767 | - | 5.50 | 2.52 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | rise | 0.425 | -0.003 | 0.732 | - | 1.35 | 1.58 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_2 | fall | 0.602 | 0.045 | 0.764 | 1.653 | 1.83 | 0.57 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_2 | rise | 0.580 | 0.115 | 0.732 | 1.665 | 2.49 | 0.95 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | sky130_fd_sc_hd__lpflow_isobufsrc_1 | fall | 0.601 | 0.059 | 0.764 | 0.836 | 1.89 | 0.66 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | sky130_fd_sc_hd__lpflow_isobufsrc_1 | rise | 0.563 | 0.123 | 0.732 | 0.783 | 1.96 | 1.05 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | fall | 0.604 | 0.039 | 0.765 | 3.285 | 1.81 | 0.69 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | rise | 0.587 | 0.114 | 0.732 | 3.421 | 2.91 | 1.01 |
| lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | fall | 0.624 | 0.125 | 0.763 | 10.937 | 2.89 | 1.34 |
| lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | rise | 0.519 | 0.010 | 0.735 | 4.313 | 2.54 | 2.37 |

The median error against the kit's own tables is 11.6% (plain netlists), from `signoff run signoff/ostic.toml` on this library.
