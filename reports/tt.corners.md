# Predicted corners

Written by `bin/ostic corners` at commit 245d70a from the last `bin/ostic lib`, `bin/ostic validate`, `bin/ostic validate -all` and `bin/ostic validate -proof` run of each corner. Every predicted corner's model names the nominal model and the grid calibration it was carried from, by digest, and those are the model of tt_025C_1v80 there now (`bin/ostic lib` at ffaf988) and the grid calibration there now (`bin/ostic lib -corner` at 245d70a), which names the same nominal model. Every validation run names the model it scored, and that is the corner's model there now. Nothing is run at a predicted corner but its fixed sample. In the reference family each cell's fast lines are carried to the corner by the forms fitted on the calibration grid. Outside it they follow tOUTFast of each configuration's largest drive interpolated from the grid. Every configuration's curves are shifted to fit its columns interpolated from the grid at fixed normalised slew and load (doc/method.rst, predicted corners). The corner's fixed sample is then run, with the known-miss regions of every corner's pending rows, and a cell with an arc that misses it is left out.

## Calibration grid

sky130_fd_sc_hd__lpflow_clkinvkapwr_1 at the 20 points of the grid, against the forms of steps 6 and 7 fitted over all of them, from its runs in `bin/ostic lib` (245d70a). R is k S_rise / S_fall of the fitted slopes.

| corner | V | T (C) | S fall (ps/fF) | error % | S rise (ps/fF) | error % | tST (ps) | error % | R | error % | Cin (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v60 | 1.60 | -40 | 7.1597 | -0.73 | 8.9181 | -0.61 | 3.2634 | -1.32 | 4.9824 | +0.12 | 2.2790 |
| tt_n05C_1v60 | 1.60 | -5 | 7.5322 | +0.21 | 8.2539 | +0.49 | 3.5019 | +0.11 | 4.3832 | +0.29 | 2.3246 |
| tt_025C_1v60 | 1.60 | 25 | 7.8442 | +0.54 | 7.7998 | +0.87 | 3.7203 | +0.53 | 3.9774 | +0.33 | 2.3714 |
| tt_075C_1v60 | 1.60 | 75 | 8.3464 | +0.48 | 7.2167 | +0.55 | 4.0955 | +0.46 | 3.4586 | +0.07 | 2.4535 |
| tt_125C_1v60 | 1.60 | 125 | 8.8268 | -0.09 | 6.7946 | -0.75 | 4.4680 | +0.10 | 3.0791 | -0.66 | 2.5309 |
| tt_n40C_1v70 | 1.70 | -40 | 6.5646 | -0.75 | 7.6090 | -0.88 | 3.0575 | -0.78 | 4.6364 | -0.13 | 2.3287 |
| tt_n05C_1v70 | 1.70 | -5 | 6.9275 | +0.16 | 7.1757 | +0.13 | 3.2912 | +0.29 | 4.1433 | -0.04 | 2.3755 |
| tt_025C_1v70 | 1.70 | 25 | 7.2355 | +0.44 | 6.8715 | +0.50 | 3.4948 | +0.73 | 3.7988 | +0.05 | 2.4150 |
| tt_075C_1v70 | 1.70 | 75 | 7.7386 | +0.24 | 6.4719 | +0.25 | 3.8577 | +0.31 | 3.3452 | +0.01 | 2.4925 |
| tt_125C_1v70 | 1.70 | 125 | 8.2279 | -0.50 | 6.1775 | -0.89 | 4.2219 | -0.44 | 3.0032 | -0.39 | 2.5656 |
| tt_n40C_1v80 | 1.80 | -40 | 6.1102 | -0.62 | 6.7293 | -0.64 | 2.8984 | -0.38 | 4.4053 | -0.03 | 2.3718 |
| tt_n05C_1v80 | 1.80 | -5 | 6.4629 | +0.28 | 6.4278 | +0.25 | 3.1299 | +0.35 | 3.9783 | -0.03 | 2.4214 |
| tt_025C_1v80 | 1.80 | 25 | 6.7656 | +0.52 | 6.2122 | +0.58 | 3.3223 | +0.79 | 3.6728 | +0.07 | 2.4553 |
| tt_075C_1v80 | 1.80 | 75 | 7.2661 | +0.19 | 5.9245 | +0.37 | 3.6696 | +0.26 | 3.2615 | +0.18 | 2.5252 |
| tt_125C_1v80 | 1.80 | 125 | 7.7594 | -0.72 | 5.7116 | -0.69 | 4.0273 | -0.83 | 2.9443 | +0.03 | 2.5951 |
| tt_n40C_1v95 | 1.95 | -40 | 5.6024 | -0.30 | 5.8822 | -0.54 | 2.7227 | -0.09 | 4.1997 | -0.24 | 2.4299 |
| tt_n05C_1v95 | 1.95 | -5 | 5.9415 | +0.58 | 5.6859 | +0.30 | 2.9459 | +0.39 | 3.8279 | -0.27 | 2.4791 |
| tt_025C_1v95 | 1.95 | 25 | 6.2361 | +0.75 | 5.5434 | +0.64 | 3.1326 | +0.62 | 3.5557 | -0.10 | 2.5117 |
| tt_075C_1v95 | 1.95 | 75 | 6.7311 | +0.23 | 5.3520 | +0.51 | 3.4540 | +0.20 | 3.1805 | +0.27 | 2.5657 |
| tt_125C_1v95 | 1.95 | 125 | 7.2259 | -0.89 | 5.2114 | -0.41 | 3.8028 | -1.26 | 2.8849 | +0.48 | 2.6314 |

| figure | VT0 (V) | alpha | XT | d (mV/K) |
|---|---|---|---|---|
| S fall (N device) | 0.9916 | 0.936 | 0.572 | 0.360 |
| S rise (P device) | 1.1834 | 0.888 | 0.126 | 0.997 |
| tST | 0.8872 | 0.924 | 0.579 | -0.086 |

Liberty k-factors fitted on the same runs, as a user would scale the nominal library: value = nominal (1 + k_volt dV) (1 + k_temp dT). Each run at a grid point is paired with the nominal point's run of the same cell, pins, edge, slew and load, and these are the grid's fast runs, which take the nominal point's slews and loads at every grid point.

| table | k_volt (1/V) | k_temp (1/K) |
|---|---|---|
| cell_fall | -0.8575 | +0.000501 |
| fall_transition | -0.6840 | +0.001534 |
| cell_rise | -1.1505 | -0.000866 |
| rise_transition | -1.1050 | -0.000954 |

## tt_100C_1v80

Validated by `bin/ostic validate -corner tt_100C_1v80` at 245d70a over the 222 points of its fixed sample, on the library's tables for written cells and on the tables that would have been written for the others. 8 cells are written and 2 left out. The sample is a selection set: the corners' column loads and slews were chosen on the release runs, whose misses join every sample.

- sky130_fd_sc_hd__lpflow_clkinvkapwr_16 A-Y misses at 4 of 20 measured points: [A-Y rise at 405.122 ps, 0.5 fF] rise slew 46.26 ps in the table against 43.80 ps, 1.12 of the bound
- sky130_fd_sc_hd__lpflow_clkinvkapwr_8 A-Y misses at 5 of 20 measured points: [A-Y rise at 374.419 ps, 0.5 fF] rise slew 44.44 ps in the table against 42.24 ps, 1.04 of the bound

Errors per arc class: the written tables (model), the nominal library scaled by the k-factors, and the linear baseline of the nominal point scaled by the same factors. A ratio is the worst error over the bound.

| arc class | points | model median % | model worst | k-factor median % | k-factor worst | baseline median % | baseline worst |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 38 | 0.99 | 0.46 | 5.07 | 23.61 | 38.68 | 22.87 |
| lpflow_clkinvkapwr A-Y delay rise | 44 | 0.88 | 0.66 | 56.34 | 20.57 | 42.13 | 21.00 |
| lpflow_clkinvkapwr A-Y slew fall | 38 | 1.44 | 1.01 | 2.75 | 2.36 | 2.12 | 2.23 |
| lpflow_clkinvkapwr A-Y slew rise | 44 | 2.81 | 1.12 | 5.30 | 2.55 | 12.57 | 4.86 |
| lpflow_isobufsrc A-X delay fall | 35 | 0.77 | 0.52 | 14.86 | 5.69 | 6.04 | 5.79 |
| lpflow_isobufsrc A-X delay rise | 35 | 0.45 | 0.43 | 3.14 | 3.77 | 5.69 | 5.42 |
| lpflow_isobufsrc A-X slew fall | 35 | 0.70 | 0.38 | 3.24 | 3.35 | 1.74 | 3.20 |
| lpflow_isobufsrc A-X slew rise | 35 | 0.38 | 0.31 | 5.84 | 4.42 | 5.43 | 4.45 |
| lpflow_isobufsrc SLEEP-X delay fall | 35 | 0.48 | 0.66 | 3.62 | 6.50 | 30.09 | 12.45 |
| lpflow_isobufsrc SLEEP-X delay rise | 35 | 0.89 | 0.48 | 6.25 | 6.40 | 7.75 | 5.48 |
| lpflow_isobufsrc SLEEP-X slew fall | 35 | 1.06 | 0.56 | 1.91 | 1.78 | 5.43 | 2.81 |
| lpflow_isobufsrc SLEEP-X slew rise | 35 | 0.94 | 0.79 | 3.88 | 2.77 | 6.42 | 4.22 |

## tt_085C_1v62

Validated by `bin/ostic validate -corner tt_085C_1v62` at 245d70a over the 222 points of its fixed sample, on the library's tables for written cells and on the tables that would have been written for the others. 9 cells are written and 1 left out. The sample is a selection set: the corners' column loads and slews were chosen on the release runs, whose misses join every sample.

- sky130_fd_sc_hd__lpflow_clkinvkapwr_16 A-Y misses at 2 of 20 measured points: [A-Y fall at 1216.91 ps, 0.5 fF] fall delay 48.00 ps in the table against 45.70 ps, 1.01 of the bound

Errors per arc class: the written tables (model), the nominal library scaled by the k-factors, and the linear baseline of the nominal point scaled by the same factors. A ratio is the worst error over the bound.

| arc class | points | model median % | model worst | k-factor median % | k-factor worst | baseline median % | baseline worst |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 38 | 2.11 | 1.01 | 4.65 | 34.33 | 39.62 | 33.53 |
| lpflow_clkinvkapwr A-Y delay rise | 44 | 0.96 | 0.62 | 26.09 | 11.59 | 18.80 | 11.92 |
| lpflow_clkinvkapwr A-Y slew fall | 38 | 0.60 | 0.59 | 11.35 | 3.10 | 4.90 | 2.70 |
| lpflow_clkinvkapwr A-Y slew rise | 44 | 0.73 | 0.39 | 2.20 | 0.83 | 4.76 | 3.97 |
| lpflow_isobufsrc A-X delay fall | 35 | 0.40 | 0.37 | 8.88 | 2.93 | 3.79 | 3.02 |
| lpflow_isobufsrc A-X delay rise | 35 | 0.25 | 0.41 | 4.17 | 6.98 | 13.20 | 7.99 |
| lpflow_isobufsrc A-X slew fall | 35 | 0.48 | 0.54 | 3.28 | 2.16 | 2.65 | 2.76 |
| lpflow_isobufsrc A-X slew rise | 35 | 0.13 | 0.13 | 1.62 | 0.83 | 1.35 | 1.11 |
| lpflow_isobufsrc SLEEP-X delay fall | 35 | 0.75 | 0.77 | 6.62 | 42.12 | 36.21 | 41.18 |
| lpflow_isobufsrc SLEEP-X delay rise | 35 | 0.37 | 0.55 | 7.83 | 5.77 | 7.58 | 6.14 |
| lpflow_isobufsrc SLEEP-X slew fall | 35 | 0.67 | 0.30 | 10.20 | 2.83 | 6.02 | 2.64 |
| lpflow_isobufsrc SLEEP-X slew rise | 35 | 0.66 | 0.53 | 1.13 | 0.64 | 1.91 | 2.85 |

## tt_000C_1v71

Validated by `bin/ostic validate -corner tt_000C_1v71` at 245d70a over the 222 points of its fixed sample, on the library's tables for written cells and on the tables that would have been written for the others. 10 cells are written and 0 left out. The sample is a selection set: the corners' column loads and slews were chosen on the release runs, whose misses join every sample.

Errors per arc class: the written tables (model), the nominal library scaled by the k-factors, and the linear baseline of the nominal point scaled by the same factors. A ratio is the worst error over the bound.

| arc class | points | model median % | model worst | k-factor median % | k-factor worst | baseline median % | baseline worst |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 38 | 1.39 | 0.51 | 4.03 | 13.54 | 38.07 | 14.19 |
| lpflow_clkinvkapwr A-Y delay rise | 44 | 0.73 | 0.64 | 18.45 | 4.51 | 25.32 | 5.97 |
| lpflow_clkinvkapwr A-Y slew fall | 38 | 0.61 | 0.49 | 3.09 | 1.73 | 6.93 | 4.44 |
| lpflow_clkinvkapwr A-Y slew rise | 44 | 0.29 | 0.27 | 2.08 | 2.41 | 6.77 | 3.74 |
| lpflow_isobufsrc A-X delay fall | 35 | 0.31 | 0.50 | 6.87 | 2.63 | 12.26 | 4.37 |
| lpflow_isobufsrc A-X delay rise | 35 | 0.49 | 0.51 | 5.61 | 6.72 | 11.48 | 7.68 |
| lpflow_isobufsrc A-X slew fall | 35 | 0.38 | 0.36 | 1.19 | 1.65 | 1.89 | 1.64 |
| lpflow_isobufsrc A-X slew rise | 35 | 0.19 | 0.17 | 2.57 | 4.26 | 2.58 | 4.22 |
| lpflow_isobufsrc SLEEP-X delay fall | 35 | 0.85 | 0.26 | 6.71 | 22.21 | 36.08 | 21.49 |
| lpflow_isobufsrc SLEEP-X delay rise | 35 | 0.98 | 0.72 | 3.54 | 3.41 | 12.71 | 5.31 |
| lpflow_isobufsrc SLEEP-X slew fall | 35 | 1.02 | 0.47 | 3.21 | 1.16 | 7.06 | 2.82 |
| lpflow_isobufsrc SLEEP-X slew rise | 35 | 0.83 | 0.56 | 2.91 | 4.46 | 5.25 | 3.16 |

## Runs at each corner

Every run made at each corner of the specification, by purpose, against direct 7 x 7 tables of the same arcs at that corner. A run is one deck key, counted once, in the first column that holds it. Calibration is the nominal sweep with its baseline at tt_025C_1v80, and nothing at a predicted corner. The fixed sample is `bin/ostic validate`, the release run `bin/ostic validate -all` and the proof run `bin/ostic validate -proof`, each less what an earlier column ran. All four decided the library: calibration made the model, `bin/ostic lib` leaves out every cell that misses the fixed sample, and the misses of the release and proof runs are the pending rows whose points join every corner's sample. The grid calibration is shared by every corner and counted under Runs over the grid below.

| corner | family | calibration | fixed sample | release run | proof run | total | direct | ratio |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | lpflow_clkinvkapwr | 120 | 62 | 1579 | 358 | 2119 | 490 | 4.324 |
| tt_025C_1v80 | lpflow_isobufsrc | 631 | 100 | 3140 | 720 | 4591 | 980 | 4.685 |
| tt_025C_1v80 | all cells | 751 | 162 | 4719 | 1078 | 6710 | 1470 | 4.565 |
| tt_100C_1v80 | lpflow_clkinvkapwr | 0 | 82 | 1619 | 358 | 2059 | 490 | 4.202 |
| tt_100C_1v80 | lpflow_isobufsrc | 0 | 140 | 3240 | 720 | 4100 | 980 | 4.184 |
| tt_100C_1v80 | all cells | 0 | 222 | 4859 | 1078 | 6159 | 1470 | 4.190 |
| tt_085C_1v62 | lpflow_clkinvkapwr | 0 | 82 | 1619 | 358 | 2059 | 490 | 4.202 |
| tt_085C_1v62 | lpflow_isobufsrc | 0 | 140 | 3240 | 720 | 4100 | 980 | 4.184 |
| tt_085C_1v62 | all cells | 0 | 222 | 4859 | 1078 | 6159 | 1470 | 4.190 |
| tt_000C_1v71 | lpflow_clkinvkapwr | 0 | 82 | 1619 | 358 | 2059 | 490 | 4.202 |
| tt_000C_1v71 | lpflow_isobufsrc | 0 | 140 | 3240 | 720 | 4100 | 980 | 4.184 |
| tt_000C_1v71 | all cells | 0 | 222 | 4859 | 1078 | 6159 | 1470 | 4.190 |

## Runs over the grid

Runs per cell over the 20 calibration points: the nominal calibration, the grid's runs that the nominal calibration has not made, and each predicted corner's own calibration runs (none), each run counted once by its deck key. Direct tables would take 98 runs per single-input arc at each of the 20 points.

| cell | nominal | grid | tt_100C_1v80 | tt_085C_1v62 | tt_000C_1v71 | total | direct | ratio |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 22 | 1036 | 0 | 0 | 0 | 1058 | 1960 | 0.540 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 4 | 0 | 0 | 0 | 0 | 4 | 1960 | 0.002 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 4 | 0 | 0 | 0 | 0 | 4 | 1960 | 0.002 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | 0 | 0 | 0 | 0 | 4 | 1960 | 0.002 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 36 | 960 | 0 | 0 | 0 | 996 | 1960 | 0.508 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 154 | 2240 | 0 | 0 | 0 | 2394 | 3920 | 0.611 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | 58 | 2240 | 0 | 0 | 0 | 2298 | 3920 | 0.586 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | 134 | 2240 | 0 | 0 | 0 | 2374 | 3920 | 0.606 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | 14 | 0 | 0 | 0 | 0 | 14 | 3920 | 0.004 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | 171 | 2879 | 0 | 0 | 0 | 3050 | 3920 | 0.778 |

Per family, over the 20 points against a tenth of the direct runs there, and the calibration runs that one more predicted corner costs against direct tables at that corner:

| family | total | direct | ratio | within a tenth | runs per corner | direct per corner | ratio |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr | 2066 | 9800 | 0.211 | no | 0 | 490 | 0.000 |
| lpflow_isobufsrc | 10130 | 19600 | 0.517 | no | 0 | 980 | 0.000 |
