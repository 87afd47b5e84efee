# Predicted corners

Written by `bin/ostic corners` at commit 0ee8e2c with uncommitted changes from the last `bin/ostic lib`, `bin/ostic validate`, `bin/ostic validate -all` and `bin/ostic validate -proof` run of each corner. Every predicted corner's model names the nominal model it was carried from, and that is the model of tt_025C_1v80 there now (`bin/ostic lib` at a420727). Every validation run names the model it scored, and that is the corner's model there now. Nothing is run at a predicted corner but its fixed sample. In the reference family each cell's fast lines are carried to the corner by the forms fitted on the calibration grid. Outside it they follow tOUTFast of each configuration's largest drive interpolated from the grid. Every configuration's curves are shifted to fit its columns interpolated from the grid at fixed normalised slew and load (doc/method.rst, predicted corners). The corner's fixed sample is then run, with the known-miss regions of every corner's pending rows, and a cell with an arc that misses it is left out.

## Calibration grid

sky130_fd_sc_hd__lpflow_clkinvkapwr_1 at the 16 points of the grid, against the forms of steps 6 and 7 fitted over all of them, from its runs in `bin/ostic lib` (a420727). R is k S_rise / S_fall of the fitted slopes.

| corner | V | T (C) | S fall (ps/fF) | error % | S rise (ps/fF) | error % | tST (ps) | error % | R | error % | Cin (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v60 | 1.60 | -40 | 7.1597 | -0.61 | 8.9181 | -0.39 | 3.2634 | -1.20 | 4.9824 | +0.22 | 2.2790 |
| tt_025C_1v60 | 1.60 | 25 | 7.8442 | +0.59 | 7.7998 | +0.99 | 3.7203 | +0.59 | 3.9774 | +0.40 | 2.3714 |
| tt_075C_1v60 | 1.60 | 75 | 8.3464 | +0.49 | 7.2167 | +0.62 | 4.0955 | +0.47 | 3.4586 | +0.13 | 2.4535 |
| tt_125C_1v60 | 1.60 | 125 | 8.8268 | -0.12 | 6.7946 | -0.73 | 4.4680 | +0.05 | 3.0791 | -0.61 | 2.5309 |
| tt_n40C_1v70 | 1.70 | -40 | 6.5646 | -0.61 | 7.6090 | -0.74 | 3.0575 | -0.64 | 4.6364 | -0.13 | 2.3287 |
| tt_025C_1v70 | 1.70 | 25 | 7.2355 | +0.51 | 6.8715 | +0.57 | 3.4948 | +0.81 | 3.7988 | +0.06 | 2.4150 |
| tt_075C_1v70 | 1.70 | 75 | 7.7386 | +0.26 | 6.4719 | +0.29 | 3.8577 | +0.35 | 3.3452 | +0.02 | 2.4925 |
| tt_125C_1v70 | 1.70 | 125 | 8.2279 | -0.51 | 6.1775 | -0.89 | 4.2219 | -0.45 | 3.0032 | -0.38 | 2.5656 |
| tt_n40C_1v80 | 1.80 | -40 | 6.1102 | -0.44 | 6.7293 | -0.51 | 2.8984 | -0.21 | 4.4053 | -0.07 | 2.3718 |
| tt_025C_1v80 | 1.80 | 25 | 6.7656 | +0.61 | 6.2122 | +0.65 | 3.3223 | +0.89 | 3.6728 | +0.04 | 2.4553 |
| tt_075C_1v80 | 1.80 | 75 | 7.2661 | +0.24 | 5.9245 | +0.39 | 3.6696 | +0.32 | 3.2615 | +0.16 | 2.5252 |
| tt_125C_1v80 | 1.80 | 125 | 7.7594 | -0.71 | 5.7116 | -0.69 | 4.0273 | -0.81 | 2.9443 | +0.01 | 2.5951 |
| tt_n40C_1v95 | 1.95 | -40 | 5.6024 | -0.07 | 5.8822 | -0.40 | 2.7227 | +0.08 | 4.1997 | -0.33 | 2.4299 |
| tt_025C_1v95 | 1.95 | 25 | 6.2361 | +0.89 | 5.5434 | +0.72 | 3.1326 | +0.73 | 3.5557 | -0.17 | 2.5117 |
| tt_075C_1v95 | 1.95 | 75 | 6.7311 | +0.33 | 5.3520 | +0.55 | 3.4540 | +0.28 | 3.1805 | +0.22 | 2.5657 |
| tt_125C_1v95 | 1.95 | 125 | 7.2259 | -0.83 | 5.2114 | -0.40 | 3.8028 | -1.22 | 2.8849 | +0.44 | 2.6314 |

| figure | VT0 (V) | alpha | XT | d (mV/K) |
|---|---|---|---|---|
| S fall (N device) | 0.9975 | 0.926 | 0.567 | 0.354 |
| S rise (P device) | 1.1880 | 0.882 | 0.121 | 0.991 |
| tST | 0.8827 | 0.927 | 0.578 | -0.081 |

Liberty k-factors fitted on the same runs, as a user would scale the nominal library: value = nominal (1 + k_volt dV) (1 + k_temp dT). Each run at a grid point is paired with the nominal point's run of the same cell, pins, edge, slew and load, and these are the grid's fast runs, which take the nominal point's slews and loads at every grid point.

| table | k_volt (1/V) | k_temp (1/K) |
|---|---|---|
| cell_fall | -0.8435 | +0.000541 |
| fall_transition | -0.6760 | +0.001565 |
| cell_rise | -1.1234 | -0.000808 |
| rise_transition | -1.0787 | -0.000893 |

## tt_100C_1v80

Validated by `bin/ostic validate -corner tt_100C_1v80` at a420727 over the 218 points of its fixed sample, on the library's tables for written cells and on the tables that would have been written for the others. 8 cells are written and 2 left out. The sample is a selection set: the corners' column loads and slews were chosen on the release runs, whose misses join every sample.

- sky130_fd_sc_hd__lpflow_clkinvkapwr_16 A-Y misses at 5 of 18 measured points: [A-Y rise at 343.716 ps, 0.5 fF] rise slew 41.37 ps in the table against 39.18 ps, 1.09 of the bound
- sky130_fd_sc_hd__lpflow_clkinvkapwr_8 A-Y misses at 5 of 18 measured points: [A-Y rise at 343.716 ps, 0.5 fF] rise slew 42.03 ps in the table against 39.88 ps, 1.07 of the bound

Errors per arc class: the written tables (model), the nominal library scaled by the k-factors, and the linear baseline of the nominal point scaled by the same factors. A ratio is the worst error over the bound.

| arc class | points | model median % | model worst | k-factor median % | k-factor worst | baseline median % | baseline worst |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 35 | 1.35 | 0.69 | 4.76 | 23.65 | 37.11 | 22.91 |
| lpflow_clkinvkapwr A-Y delay rise | 43 | 0.98 | 0.63 | 53.90 | 20.76 | 40.63 | 21.19 |
| lpflow_clkinvkapwr A-Y slew fall | 35 | 2.60 | 0.80 | 2.44 | 2.41 | 2.61 | 2.19 |
| lpflow_clkinvkapwr A-Y slew rise | 43 | 3.22 | 1.09 | 5.01 | 2.47 | 11.19 | 4.79 |
| lpflow_isobufsrc A-X delay fall | 35 | 0.75 | 0.51 | 15.19 | 5.76 | 6.34 | 5.86 |
| lpflow_isobufsrc A-X delay rise | 35 | 0.45 | 0.43 | 2.76 | 3.88 | 5.24 | 5.36 |
| lpflow_isobufsrc A-X slew fall | 35 | 0.56 | 0.41 | 3.34 | 3.40 | 1.80 | 3.25 |
| lpflow_isobufsrc A-X slew rise | 35 | 0.39 | 0.37 | 5.37 | 4.34 | 4.96 | 4.37 |
| lpflow_isobufsrc SLEEP-X delay fall | 35 | 1.03 | 0.53 | 3.91 | 6.51 | 29.89 | 12.43 |
| lpflow_isobufsrc SLEEP-X delay rise | 35 | 1.22 | 0.67 | 6.74 | 6.52 | 8.26 | 5.60 |
| lpflow_isobufsrc SLEEP-X slew fall | 35 | 1.07 | 0.48 | 1.77 | 1.82 | 5.24 | 2.78 |
| lpflow_isobufsrc SLEEP-X slew rise | 35 | 0.75 | 0.85 | 3.40 | 2.69 | 5.95 | 4.14 |

## tt_085C_1v62

Validated by `bin/ostic validate -corner tt_085C_1v62` at a420727 over the 218 points of its fixed sample, on the library's tables for written cells and on the tables that would have been written for the others. 10 cells are written and 0 left out. The sample is a selection set: the corners' column loads and slews were chosen on the release runs, whose misses join every sample.

Errors per arc class: the written tables (model), the nominal library scaled by the k-factors, and the linear baseline of the nominal point scaled by the same factors. A ratio is the worst error over the bound.

| arc class | points | model median % | model worst | k-factor median % | k-factor worst | baseline median % | baseline worst |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 35 | 1.62 | 0.97 | 3.91 | 34.33 | 36.73 | 33.53 |
| lpflow_clkinvkapwr A-Y delay rise | 43 | 0.81 | 0.60 | 23.88 | 11.58 | 18.42 | 11.91 |
| lpflow_clkinvkapwr A-Y slew fall | 35 | 0.52 | 0.58 | 10.62 | 3.11 | 4.44 | 2.70 |
| lpflow_clkinvkapwr A-Y slew rise | 43 | 0.73 | 0.44 | 2.08 | 0.83 | 4.25 | 4.08 |
| lpflow_isobufsrc A-X delay fall | 35 | 0.43 | 0.37 | 8.90 | 2.93 | 3.78 | 3.02 |
| lpflow_isobufsrc A-X delay rise | 35 | 0.27 | 0.41 | 4.20 | 6.98 | 13.23 | 8.00 |
| lpflow_isobufsrc A-X slew fall | 35 | 0.47 | 0.52 | 3.32 | 2.17 | 2.69 | 2.77 |
| lpflow_isobufsrc A-X slew rise | 35 | 0.18 | 0.14 | 1.63 | 0.83 | 1.35 | 1.11 |
| lpflow_isobufsrc SLEEP-X delay fall | 35 | 0.97 | 0.79 | 6.61 | 42.13 | 36.20 | 41.18 |
| lpflow_isobufsrc SLEEP-X delay rise | 35 | 0.40 | 0.51 | 7.79 | 5.76 | 7.62 | 6.13 |
| lpflow_isobufsrc SLEEP-X slew fall | 35 | 0.68 | 0.33 | 10.25 | 2.84 | 6.06 | 2.64 |
| lpflow_isobufsrc SLEEP-X slew rise | 35 | 0.76 | 0.53 | 1.12 | 0.64 | 1.90 | 2.85 |

## tt_000C_1v71

Validated by `bin/ostic validate -corner tt_000C_1v71` at a420727 over the 218 points of its fixed sample, on the library's tables for written cells and on the tables that would have been written for the others. 10 cells are written and 0 left out. The sample is a selection set: the corners' column loads and slews were chosen on the release runs, whose misses join every sample.

Errors per arc class: the written tables (model), the nominal library scaled by the k-factors, and the linear baseline of the nominal point scaled by the same factors. A ratio is the worst error over the bound.

| arc class | points | model median % | model worst | k-factor median % | k-factor worst | baseline median % | baseline worst |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 35 | 1.45 | 0.47 | 3.75 | 13.53 | 36.31 | 14.19 |
| lpflow_clkinvkapwr A-Y delay rise | 43 | 1.40 | 0.58 | 18.49 | 4.56 | 25.13 | 6.03 |
| lpflow_clkinvkapwr A-Y slew fall | 35 | 0.54 | 0.61 | 2.90 | 1.76 | 6.70 | 4.47 |
| lpflow_clkinvkapwr A-Y slew rise | 43 | 0.40 | 0.33 | 1.77 | 2.33 | 6.49 | 3.80 |
| lpflow_isobufsrc A-X delay fall | 35 | 0.36 | 0.50 | 7.07 | 2.67 | 12.45 | 4.40 |
| lpflow_isobufsrc A-X delay rise | 35 | 0.51 | 0.52 | 5.96 | 6.77 | 11.81 | 7.73 |
| lpflow_isobufsrc A-X slew fall | 35 | 0.48 | 0.36 | 1.20 | 1.62 | 2.03 | 1.62 |
| lpflow_isobufsrc A-X slew rise | 35 | 0.20 | 0.22 | 2.91 | 4.17 | 2.94 | 4.13 |
| lpflow_isobufsrc SLEEP-X delay fall | 35 | 1.12 | 0.39 | 6.91 | 22.21 | 36.22 | 21.49 |
| lpflow_isobufsrc SLEEP-X delay rise | 35 | 1.13 | 0.66 | 3.89 | 3.47 | 13.03 | 5.37 |
| lpflow_isobufsrc SLEEP-X slew fall | 35 | 0.94 | 0.48 | 3.09 | 1.19 | 7.20 | 2.84 |
| lpflow_isobufsrc SLEEP-X slew rise | 35 | 1.12 | 0.67 | 2.93 | 4.37 | 4.87 | 3.22 |

## Runs at each corner

Every run made at each corner of the specification, by purpose, against direct 7 x 7 tables of the same arcs at that corner. A run is one deck key, counted once, in the first column that holds it. Calibration is the nominal sweep with its baseline at tt_025C_1v80, and nothing at a predicted corner. The fixed sample is `bin/ostic validate`, the release run `bin/ostic validate -all` and the proof run `bin/ostic validate -proof`, each less what an earlier column ran. All four decided the library: calibration made the model, `bin/ostic lib` leaves out every cell that misses the fixed sample, and the misses of the release and proof runs are the pending rows whose points join every corner's sample. The grid calibration is shared by every corner and counted under Runs over the grid below.

| corner | family | calibration | fixed sample | release run | proof run | total | direct | ratio |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | lpflow_clkinvkapwr | 120 | 58 | 1580 | 358 | 2116 | 490 | 4.318 |
| tt_025C_1v80 | lpflow_isobufsrc | 631 | 100 | 3140 | 720 | 4591 | 980 | 4.685 |
| tt_025C_1v80 | all cells | 751 | 158 | 4720 | 1078 | 6707 | 1470 | 4.563 |
| tt_100C_1v80 | lpflow_clkinvkapwr | 0 | 78 | 1620 | 358 | 2056 | 490 | 4.196 |
| tt_100C_1v80 | lpflow_isobufsrc | 0 | 140 | 3240 | 720 | 4100 | 980 | 4.184 |
| tt_100C_1v80 | all cells | 0 | 218 | 4860 | 1078 | 6156 | 1470 | 4.188 |
| tt_085C_1v62 | lpflow_clkinvkapwr | 0 | 78 | 1620 | 358 | 2056 | 490 | 4.196 |
| tt_085C_1v62 | lpflow_isobufsrc | 0 | 140 | 3240 | 720 | 4100 | 980 | 4.184 |
| tt_085C_1v62 | all cells | 0 | 218 | 4860 | 1078 | 6156 | 1470 | 4.188 |
| tt_000C_1v71 | lpflow_clkinvkapwr | 0 | 78 | 1620 | 358 | 2056 | 490 | 4.196 |
| tt_000C_1v71 | lpflow_isobufsrc | 0 | 140 | 3240 | 720 | 4100 | 980 | 4.184 |
| tt_000C_1v71 | all cells | 0 | 218 | 4860 | 1078 | 6156 | 1470 | 4.188 |

## Runs over the grid

Runs per cell over the 16 calibration points: the nominal calibration, the grid's runs that the nominal calibration has not made, and each predicted corner's own calibration runs (none), each run counted once by its deck key. Direct tables would take 98 runs per single-input arc at each of the 16 points.

| cell | nominal | grid | tt_100C_1v80 | tt_085C_1v62 | tt_000C_1v71 | total | direct | ratio |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 22 | 828 | 0 | 0 | 0 | 850 | 1568 | 0.542 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 4 | 0 | 0 | 0 | 0 | 4 | 1568 | 0.003 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 4 | 0 | 0 | 0 | 0 | 4 | 1568 | 0.003 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | 0 | 0 | 0 | 0 | 4 | 1568 | 0.003 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 36 | 768 | 0 | 0 | 0 | 804 | 1568 | 0.513 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 154 | 1792 | 0 | 0 | 0 | 1946 | 3136 | 0.621 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | 58 | 1792 | 0 | 0 | 0 | 1850 | 3136 | 0.590 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | 134 | 1792 | 0 | 0 | 0 | 1926 | 3136 | 0.614 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | 14 | 0 | 0 | 0 | 0 | 14 | 3136 | 0.004 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | 171 | 2303 | 0 | 0 | 0 | 2474 | 3136 | 0.789 |

Per family, over the 16 points against a tenth of the direct runs there, and the calibration runs that one more predicted corner costs against direct tables at that corner:

| family | total | direct | ratio | within a tenth | runs per corner | direct per corner | ratio |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr | 1666 | 7840 | 0.212 | no | 0 | 490 | 0.000 |
| lpflow_isobufsrc | 8210 | 15680 | 0.524 | no | 0 | 980 | 0.000 |
