# Predicted corners

Written by `bin/ostic corners` at commit e27f486 from the last `bin/ostic lib`, `bin/ostic validate`, `bin/ostic validate -all` and `bin/ostic validate -proof` run of each corner. Every predicted corner's model names the nominal model it was carried from, and that is the model of tt_025C_1v80 there now (`bin/ostic lib` at e27f486). Every validation run names the model it scored, and that is the corner's model there now. In the reference family each cell's fast lines are carried to the corner by the forms fitted on the calibration grid. Outside it they follow fast ramps of each configuration's largest drive run at the corner. Every configuration's curves are shifted to fit columns of its largest drive run at the corner (doc/method.rst, predicted corners). The corner's fixed sample is then run, with the known-miss regions of every corner's pending rows, and a cell with an arc that misses it is left out.

## Calibration grid

sky130_fd_sc_hd__lpflow_clkinvkapwr_1 at the nine points of the grid, against the forms of steps 6 and 7 fitted over all of them, from its runs in `bin/ostic lib` (e27f486). R is k S_rise / S_fall of the fitted slopes.

| corner | V | T (C) | S fall (ps/fF) | error % | S rise (ps/fF) | error % | tST (ps) | error % | R | error % | Cin (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v60 | 1.60 | -40 | 7.1597 | -0.52 | 8.9181 | -0.45 | 3.2634 | -0.93 | 4.9824 | +0.07 | 2.2790 |
| tt_025C_1v60 | 1.60 | 25 | 7.8442 | +0.71 | 7.7998 | +1.06 | 3.7203 | +0.94 | 3.9774 | +0.35 | 2.3714 |
| tt_125C_1v60 | 1.60 | 125 | 8.8268 | -0.02 | 6.7946 | -0.46 | 4.4680 | +0.04 | 3.0791 | -0.43 | 2.5309 |
| tt_n40C_1v80 | 1.80 | -40 | 6.1102 | -0.57 | 6.7293 | -0.62 | 2.8984 | -0.45 | 4.4053 | -0.06 | 2.3718 |
| tt_025C_1v80 | 1.80 | 25 | 6.7656 | +0.65 | 6.2122 | +0.63 | 3.3223 | +0.99 | 3.6728 | -0.02 | 2.4553 |
| tt_125C_1v80 | 1.80 | 125 | 7.7595 | -0.53 | 5.7119 | -0.55 | 4.0273 | -0.64 | 2.9444 | -0.01 | 2.5951 |
| tt_n40C_1v95 | 1.95 | -40 | 5.6024 | -0.18 | 5.8822 | -0.29 | 2.7227 | -0.17 | 4.1997 | -0.11 | 2.4299 |
| tt_025C_1v95 | 1.95 | 25 | 6.2361 | +1.00 | 5.5434 | +0.85 | 3.1326 | +0.96 | 3.5557 | -0.14 | 2.5117 |
| tt_125C_1v95 | 1.95 | 125 | 7.2258 | -0.52 | 5.2116 | -0.16 | 3.8028 | -0.72 | 2.8850 | +0.37 | 2.6314 |

| figure | VT0 (V) | alpha | XT | d (mV/K) |
|---|---|---|---|---|
| S fall (N device) | 1.0204 | 0.898 | 0.584 | 0.388 |
| S rise (P device) | 1.2068 | 0.850 | 0.103 | 0.944 |
| tST | 0.9613 | 0.846 | 0.630 | 0.060 |

Liberty k-factors fitted on the same runs, as a user would scale the nominal library: value = nominal (1 + k_volt dV) (1 + k_temp dT). Each run at a grid point is paired with the nominal point's run of the same cell, pins, edge, slew and load, and a run without such a partner is left out (the 125 C points take the index grid of tt_100C_1v80, so their largest fast-ramp loads have none).

| table | k_volt (1/V) | k_temp (1/K) |
|---|---|---|
| cell_fall | -0.6754 | +0.001112 |
| fall_transition | -0.4928 | +0.000902 |
| cell_rise | -1.5741 | -0.007041 |
| rise_transition | -0.8021 | -0.000225 |

## tt_100C_1v80

Validated by `bin/ostic validate -corner tt_100C_1v80` at e27f486 over the 218 points of its fixed sample, on the library's tables for written cells and on the tables that would have been written for the others. 8 cells are written and 2 left out. The sample is a selection set: the corners' column loads and slews were chosen on the release runs, whose misses join every sample.

- sky130_fd_sc_hd__lpflow_clkinvkapwr_16 A-Y misses at 5 of 18 measured points: [A-Y rise at 343.716 ps, 0.5 fF] rise slew 41.42 ps in the table against 39.18 ps, 1.12 of the bound
- sky130_fd_sc_hd__lpflow_clkinvkapwr_8 A-Y misses at 5 of 18 measured points: [A-Y rise at 343.716 ps, 0.5 fF] rise slew 42.08 ps in the table against 39.88 ps, 1.10 of the bound

The reference family with its curves shifted by the columns run at the corner, and with the grid-only shifts, which need no run at the corner: the worst error of each model over the bound at the same points.

| cell | columns at the corner | grid only |
|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 0.92 | 3.86 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0.91 | 3.44 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 0.96 | 2.89 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 1.11 | 2.53 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 1.12 | 2.32 |

Errors per arc class: the written tables (model), the nominal library scaled by the k-factors, and the linear baseline of the nominal point scaled by the same factors. A ratio is the worst error over the bound.

| arc class | points | model median % | model worst | k-factor median % | k-factor worst | baseline median % | baseline worst |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 35 | 0.84 | 0.69 | 7.07 | 24.20 | 42.66 | 23.42 |
| lpflow_clkinvkapwr A-Y delay rise | 43 | 0.72 | 0.63 | 22.69 | 9.73 | 29.35 | 11.90 |
| lpflow_clkinvkapwr A-Y slew fall | 35 | 2.42 | 0.96 | 3.20 | 1.41 | 3.95 | 2.94 |
| lpflow_clkinvkapwr A-Y slew rise | 43 | 3.12 | 1.12 | 2.25 | 1.53 | 6.47 | 3.97 |
| lpflow_isobufsrc A-X delay fall | 35 | 0.72 | 0.46 | 19.93 | 6.82 | 10.72 | 6.93 |
| lpflow_isobufsrc A-X delay rise | 35 | 0.47 | 0.43 | 50.36 | 10.65 | 51.10 | 12.64 |
| lpflow_isobufsrc A-X slew fall | 35 | 0.62 | 0.37 | 4.39 | 2.36 | 4.12 | 2.21 |
| lpflow_isobufsrc A-X slew rise | 35 | 0.41 | 0.31 | 5.96 | 3.50 | 5.94 | 3.54 |
| lpflow_isobufsrc SLEEP-X delay fall | 35 | 0.98 | 0.38 | 5.77 | 6.67 | 29.67 | 12.13 |
| lpflow_isobufsrc SLEEP-X delay rise | 35 | 1.30 | 0.66 | 46.37 | 9.87 | 46.25 | 11.03 |
| lpflow_isobufsrc SLEEP-X slew fall | 35 | 1.39 | 0.52 | 3.81 | 1.13 | 8.99 | 3.54 |
| lpflow_isobufsrc SLEEP-X slew rise | 35 | 0.73 | 0.84 | 4.79 | 1.76 | 5.90 | 3.29 |

## tt_085C_1v62

Validated by `bin/ostic validate -corner tt_085C_1v62` at e27f486 over the 218 points of its fixed sample, on the library's tables for written cells and on the tables that would have been written for the others. 10 cells are written and 0 left out. The sample is a selection set: the corners' column loads and slews were chosen on the release runs, whose misses join every sample.

The reference family with its curves shifted by the columns run at the corner, and with the grid-only shifts, which need no run at the corner: the worst error of each model over the bound at the same points.

| cell | columns at the corner | grid only |
|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 0.41 | 0.49 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0.45 | 0.58 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 0.48 | 0.71 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 0.59 | 0.75 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 0.69 | 0.86 |

Errors per arc class: the written tables (model), the nominal library scaled by the k-factors, and the linear baseline of the nominal point scaled by the same factors. A ratio is the worst error over the bound.

| arc class | points | model median % | model worst | k-factor median % | k-factor worst | baseline median % | baseline worst |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 35 | 1.39 | 0.69 | 4.54 | 34.42 | 37.57 | 33.61 |
| lpflow_clkinvkapwr A-Y delay rise | 43 | 0.79 | 0.56 | 19.73 | 6.64 | 25.68 | 9.67 |
| lpflow_clkinvkapwr A-Y slew fall | 35 | 0.50 | 0.51 | 4.77 | 1.62 | 4.89 | 2.79 |
| lpflow_clkinvkapwr A-Y slew rise | 43 | 0.74 | 0.43 | 1.97 | 0.81 | 4.23 | 4.10 |
| lpflow_isobufsrc A-X delay fall | 35 | 0.44 | 0.33 | 9.56 | 3.07 | 4.35 | 3.16 |
| lpflow_isobufsrc A-X delay rise | 35 | 0.26 | 0.27 | 37.93 | 11.57 | 43.78 | 12.22 |
| lpflow_isobufsrc A-X slew fall | 35 | 0.44 | 0.32 | 3.82 | 1.74 | 4.13 | 1.60 |
| lpflow_isobufsrc A-X slew rise | 35 | 0.10 | 0.14 | 1.74 | 0.85 | 1.29 | 1.13 |
| lpflow_isobufsrc SLEEP-X delay fall | 35 | 0.57 | 0.55 | 6.04 | 42.43 | 35.81 | 41.48 |
| lpflow_isobufsrc SLEEP-X delay rise | 35 | 0.37 | 0.51 | 30.16 | 6.99 | 34.35 | 8.37 |
| lpflow_isobufsrc SLEEP-X slew fall | 35 | 0.85 | 0.30 | 3.99 | 1.67 | 6.62 | 2.52 |
| lpflow_isobufsrc SLEEP-X slew rise | 35 | 0.39 | 0.53 | 1.17 | 0.66 | 1.78 | 2.87 |

## tt_000C_1v71

Validated by `bin/ostic validate -corner tt_000C_1v71` at e27f486 over the 218 points of its fixed sample, on the library's tables for written cells and on the tables that would have been written for the others. 10 cells are written and 0 left out. The sample is a selection set: the corners' column loads and slews were chosen on the release runs, whose misses join every sample.

The reference family with its curves shifted by the columns run at the corner, and with the grid-only shifts, which need no run at the corner: the worst error of each model over the bound at the same points.

| cell | columns at the corner | grid only |
|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 0.57 | 3.64 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0.54 | 1.88 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 0.55 | 2.51 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 0.58 | 3.06 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 0.59 | 3.43 |

Errors per arc class: the written tables (model), the nominal library scaled by the k-factors, and the linear baseline of the nominal point scaled by the same factors. A ratio is the worst error over the bound.

| arc class | points | model median % | model worst | k-factor median % | k-factor worst | baseline median % | baseline worst |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 35 | 1.50 | 0.48 | 3.04 | 13.35 | 34.11 | 14.25 |
| lpflow_clkinvkapwr A-Y delay rise | 43 | 1.20 | 0.59 | 7.09 | 4.48 | 13.10 | 9.86 |
| lpflow_clkinvkapwr A-Y slew fall | 35 | 0.54 | 0.49 | 2.84 | 1.73 | 6.56 | 4.44 |
| lpflow_clkinvkapwr A-Y slew rise | 43 | 0.34 | 0.31 | 3.66 | 1.47 | 7.27 | 4.42 |
| lpflow_isobufsrc A-X delay fall | 35 | 0.30 | 0.48 | 9.70 | 3.16 | 14.93 | 4.84 |
| lpflow_isobufsrc A-X delay rise | 35 | 0.45 | 0.40 | 12.51 | 4.66 | 13.14 | 6.47 |
| lpflow_isobufsrc A-X slew fall | 35 | 0.34 | 0.34 | 1.19 | 1.65 | 1.89 | 1.64 |
| lpflow_isobufsrc A-X slew rise | 35 | 0.19 | 0.16 | 6.59 | 3.23 | 5.82 | 3.20 |
| lpflow_isobufsrc SLEEP-X delay fall | 35 | 0.95 | 0.39 | 9.55 | 22.10 | 38.02 | 21.40 |
| lpflow_isobufsrc SLEEP-X delay rise | 35 | 0.97 | 0.63 | 14.87 | 4.10 | 8.01 | 7.58 |
| lpflow_isobufsrc SLEEP-X slew fall | 35 | 1.05 | 0.44 | 3.21 | 1.16 | 7.06 | 2.82 |
| lpflow_isobufsrc SLEEP-X slew rise | 35 | 0.75 | 0.60 | 6.60 | 3.43 | 6.74 | 3.87 |

## Runs at each corner

Every run made at each corner of the specification, by purpose, against direct 7 x 7 tables of the same arcs at that corner. A run is one deck key, counted once, in the first column that holds it. Calibration is the nominal sweep with its baseline at tt_025C_1v80, and the fast ramps and columns at a predicted corner. The fixed sample is `bin/ostic validate`, the release run `bin/ostic validate -all` and the proof run `bin/ostic validate -proof`, each less what an earlier column ran. All four decided the library: calibration made the model, `bin/ostic lib` leaves out every cell that misses the fixed sample, and the misses of the release and proof runs are the pending rows whose points join every corner's sample. The grid calibration is shared by every corner and counted under Runs over the grid below.

| corner | family | calibration | fixed sample | release run | proof run | total | direct | ratio |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | lpflow_clkinvkapwr | 120 | 58 | 1580 | 358 | 2116 | 490 | 4.318 |
| tt_025C_1v80 | lpflow_isobufsrc | 631 | 100 | 3140 | 720 | 4591 | 980 | 4.685 |
| tt_025C_1v80 | all cells | 751 | 158 | 4720 | 1078 | 6707 | 1470 | 4.563 |
| tt_100C_1v80 | lpflow_clkinvkapwr | 80 | 78 | 1620 | 358 | 2136 | 490 | 4.359 |
| tt_100C_1v80 | lpflow_isobufsrc | 472 | 140 | 3240 | 720 | 4572 | 980 | 4.665 |
| tt_100C_1v80 | all cells | 552 | 218 | 4860 | 1078 | 6708 | 1470 | 4.563 |
| tt_085C_1v62 | lpflow_clkinvkapwr | 80 | 78 | 1620 | 358 | 2136 | 490 | 4.359 |
| tt_085C_1v62 | lpflow_isobufsrc | 472 | 140 | 3240 | 720 | 4572 | 980 | 4.665 |
| tt_085C_1v62 | all cells | 552 | 218 | 4860 | 1078 | 6708 | 1470 | 4.563 |
| tt_000C_1v71 | lpflow_clkinvkapwr | 80 | 78 | 1620 | 358 | 2136 | 490 | 4.359 |
| tt_000C_1v71 | lpflow_isobufsrc | 472 | 140 | 3240 | 720 | 4572 | 980 | 4.665 |
| tt_000C_1v71 | all cells | 552 | 218 | 4860 | 1078 | 6708 | 1470 | 4.563 |

## Runs over the grid

Runs per cell over the nine calibration points: the nominal calibration, the grid's runs that the nominal calibration has not made, and the fast ramps and columns of each predicted corner, each run counted once by its deck key. Direct tables would take 98 runs per single-input arc at each of the nine points.

| cell | nominal | grid | tt_100C_1v80 | tt_085C_1v62 | tt_000C_1v71 | total | direct | ratio |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 22 | 32 | 40 | 40 | 40 | 174 | 882 | 0.197 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 4 | 0 | 0 | 0 | 0 | 4 | 882 | 0.005 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 4 | 0 | 0 | 0 | 0 | 4 | 882 | 0.005 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | 0 | 0 | 0 | 0 | 4 | 882 | 0.005 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 36 | 64 | 40 | 40 | 40 | 220 | 882 | 0.249 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 154 | 0 | 110 | 110 | 110 | 484 | 1764 | 0.274 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | 58 | 0 | 110 | 110 | 110 | 388 | 1764 | 0.220 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | 134 | 0 | 110 | 110 | 110 | 464 | 1764 | 0.263 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | 14 | 0 | 0 | 0 | 0 | 14 | 1764 | 0.008 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | 171 | 0 | 142 | 142 | 142 | 597 | 1764 | 0.338 |

Per family, over the nine points against a tenth of the direct runs there, and the runs that one more predicted corner costs against direct tables at that corner:

| family | total | direct | ratio | within a tenth | runs per corner | direct per corner | ratio |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr | 406 | 4410 | 0.092 | yes | 80 | 490 | 0.163 |
| lpflow_isobufsrc | 1947 | 8820 | 0.221 | no | 472 | 980 | 0.482 |
