# Predicted corners

Written by `bin/ostic corners` at commit caaebf4 from the last `bin/ostic lib`, `bin/ostic validate` and `bin/ostic validate -all` run of each corner. Every predicted corner's model names the nominal model it was carried from, and that is the model of tt_025C_1v80 there now (`bin/ostic lib` at caaebf4). Every validation run names the model it scored, and that is the corner's model there now. In the reference family each cell's fast lines are carried to the corner by the forms fitted on the calibration grid. Outside it they follow fast ramps of each configuration's largest drive run at the corner. Every configuration's curves are shifted to fit columns of its largest drive run at the corner (doc/method.rst, predicted corners). The corner's fixed sample is then run, with the known-miss regions of every corner's pending rows, and a cell with an arc that misses it is left out.

## Calibration grid

sky130_fd_sc_hd__lpflow_clkinvkapwr_1 at the nine points of the grid, against the forms of steps 6 and 7 fitted over all of them, from its runs in `bin/ostic lib` (caaebf4). R is k S_rise / S_fall of the fitted slopes.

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

Validated by `bin/ostic validate -corner tt_100C_1v80` at caaebf4 over the 254 points of its fixed sample, on the library's tables for written cells and on the tables that would have been written for the others. 3 cells are written and 7 left out. The sample is a selection set: the corners' column loads and slews were chosen on the release runs, whose misses join every sample.

- sky130_fd_sc_hd__lpflow_clkinvkapwr_16 A-Y misses at 1 of 15 measured points: [A-Y rise at 1500 ps, 0.5 fF] rise slew 110.51 ps in the table against 116.63 ps, 1.05 of the bound
- sky130_fd_sc_hd__lpflow_clkinvkapwr_8 A-Y misses at 4 of 17 measured points: [A-Y rise at 374.419 ps, 0.5 fF] rise slew 44.56 ps in the table against 42.24 ps, 1.10 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_1 A-X misses at 3 of 17 measured points: [A-X fall at 558.635 ps, 2.7814 fF] fall slew 37.91 ps in the table against 40.46 ps, 1.26 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_16 SLEEP-X misses at 8 of 22 measured points: [SLEEP-X rise at 87.8034 ps, 3.46638 fF] rise slew 34.31 ps in the table against 38.80 ps, 2.25 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_16 A-X misses at 2 of 17 measured points: [A-X fall at 23.0506 ps, 56.2696 fF] fall delay 135.13 ps in the table against 128.53 ps, 1.03 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_2 A-X misses at 1 of 20 measured points: [A-X fall at 202.392 ps, 0.5 fF] fall slew 25.31 ps in the table against 23.13 ps, 1.09 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_4 A-X misses at 2 of 22 measured points: [A-X fall at 1500 ps, 94.375 fF] fall slew 160.44 ps in the table against 152.40 ps, 1.06 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_8 SLEEP-X misses at 8 of 23 measured points: [SLEEP-X rise at 87.8034 ps, 1.54963 fF] rise slew 33.95 ps in the table against 38.26 ps, 2.15 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_8 A-X misses at 3 of 17 measured points: [A-X fall at 23.0506 ps, 30.5088 fF] fall delay 138.21 ps in the table against 130.09 ps, 1.25 of the bound

The reference family with its curves shifted by the columns run at the corner, and with the grid-only shifts, which need no run at the corner: the worst error of each model over the bound at the same points.

| cell | columns at the corner | grid only |
|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 0.92 | 3.86 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0.91 | 3.44 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 0.96 | 2.89 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 1.10 | 2.53 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 1.05 | 2.32 |

Errors per arc class: the written tables (model), the nominal library scaled by the k-factors, and the linear baseline of the nominal point scaled by the same factors. A ratio is the worst error over the bound.

| arc class | points | model median % | model worst | k-factor median % | k-factor worst | baseline median % | baseline worst |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 35 | 0.84 | 0.69 | 7.07 | 24.20 | 42.66 | 23.42 |
| lpflow_clkinvkapwr A-Y delay rise | 39 | 0.84 | 0.63 | 42.81 | 9.73 | 28.75 | 11.90 |
| lpflow_clkinvkapwr A-Y slew fall | 35 | 2.42 | 0.96 | 3.20 | 1.41 | 3.95 | 2.94 |
| lpflow_clkinvkapwr A-Y slew rise | 39 | 2.81 | 1.10 | 2.81 | 1.53 | 6.02 | 3.97 |
| lpflow_isobufsrc A-X delay fall | 58 | 1.52 | 1.25 | 15.36 | 6.79 | 9.73 | 6.93 |
| lpflow_isobufsrc A-X delay rise | 35 | 0.46 | 0.41 | 50.32 | 10.64 | 51.10 | 12.64 |
| lpflow_isobufsrc A-X slew fall | 58 | 1.21 | 1.26 | 4.19 | 2.31 | 4.98 | 2.82 |
| lpflow_isobufsrc A-X slew rise | 35 | 0.33 | 0.45 | 5.91 | 3.50 | 5.94 | 3.54 |
| lpflow_isobufsrc SLEEP-X delay fall | 35 | 0.89 | 0.38 | 5.77 | 6.67 | 29.67 | 12.13 |
| lpflow_isobufsrc SLEEP-X delay rise | 52 | 0.69 | 0.69 | 44.99 | 9.87 | 47.56 | 11.03 |
| lpflow_isobufsrc SLEEP-X slew fall | 35 | 1.39 | 0.52 | 3.81 | 1.13 | 8.99 | 3.54 |
| lpflow_isobufsrc SLEEP-X slew rise | 52 | 2.06 | 2.25 | 6.05 | 2.94 | 7.94 | 3.66 |

## tt_085C_1v62

Validated by `bin/ostic validate -corner tt_085C_1v62` at caaebf4 over the 254 points of its fixed sample, on the library's tables for written cells and on the tables that would have been written for the others. 6 cells are written and 4 left out. The sample is a selection set: the corners' column loads and slews were chosen on the release runs, whose misses join every sample.

- sky130_fd_sc_hd__lpflow_isobufsrc_16 SLEEP-X misses at 3 of 22 measured points: [SLEEP-X rise at 105.139 ps, 1.05962 fF] rise slew 38.01 ps in the table against 40.69 ps, 1.32 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_16 A-X misses at 1 of 17 measured points: [A-X fall at 23.0506 ps, 56.2696 fF] fall delay 160.91 ps in the table against 152.90 ps, 1.05 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_2 A-X misses at 2 of 20 measured points: [A-X fall at 23.0506 ps, 8.66477 fF] fall delay 185.05 ps in the table against 175.10 ps, 1.14 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_4 A-X misses at 3 of 22 measured points: [A-X fall at 23.0506 ps, 0.5 fF] fall delay 122.05 ps in the table against 115.47 ps, 1.14 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_8 SLEEP-X misses at 5 of 23 measured points: [SLEEP-X rise at 96.4712 ps, 0.5 fF] rise slew 36.48 ps in the table against 39.12 ps, 1.32 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_8 A-X misses at 3 of 17 measured points: [A-X fall at 23.0506 ps, 30.5088 fF] fall delay 164.27 ps in the table against 154.64 ps, 1.25 of the bound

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
| lpflow_clkinvkapwr A-Y delay rise | 39 | 0.63 | 0.56 | 29.09 | 6.64 | 22.79 | 9.67 |
| lpflow_clkinvkapwr A-Y slew fall | 35 | 0.50 | 0.51 | 4.77 | 1.62 | 4.89 | 2.79 |
| lpflow_clkinvkapwr A-Y slew rise | 39 | 0.74 | 0.43 | 2.00 | 0.81 | 3.67 | 4.05 |
| lpflow_isobufsrc A-X delay fall | 58 | 0.92 | 1.25 | 6.91 | 3.04 | 2.93 | 3.38 |
| lpflow_isobufsrc A-X delay rise | 35 | 0.23 | 0.15 | 37.89 | 11.56 | 43.78 | 12.22 |
| lpflow_isobufsrc A-X slew fall | 58 | 0.81 | 0.76 | 3.71 | 1.64 | 6.04 | 2.71 |
| lpflow_isobufsrc A-X slew rise | 35 | 0.14 | 0.24 | 1.76 | 0.86 | 1.29 | 1.13 |
| lpflow_isobufsrc SLEEP-X delay fall | 35 | 0.57 | 0.55 | 6.04 | 42.43 | 35.81 | 41.48 |
| lpflow_isobufsrc SLEEP-X delay rise | 52 | 0.56 | 0.59 | 30.18 | 6.99 | 34.44 | 8.37 |
| lpflow_isobufsrc SLEEP-X slew fall | 35 | 0.85 | 0.30 | 3.99 | 1.67 | 6.62 | 2.52 |
| lpflow_isobufsrc SLEEP-X slew rise | 52 | 1.13 | 1.32 | 1.74 | 1.46 | 4.82 | 3.26 |

## tt_000C_1v71

Validated by `bin/ostic validate -corner tt_000C_1v71` at caaebf4 over the 254 points of its fixed sample, on the library's tables for written cells and on the tables that would have been written for the others. 9 cells are written and 1 left out. The sample is a selection set: the corners' column loads and slews were chosen on the release runs, whose misses join every sample.

- sky130_fd_sc_hd__lpflow_isobufsrc_4 A-X misses at 2 of 22 measured points: [A-X fall at 16.5253 ps, 21.5791 fF] fall delay 154.38 ps in the table against 146.76 ps, 1.04 of the bound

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
| lpflow_clkinvkapwr A-Y delay rise | 39 | 1.44 | 0.59 | 15.13 | 4.48 | 11.61 | 9.86 |
| lpflow_clkinvkapwr A-Y slew fall | 35 | 0.54 | 0.49 | 2.84 | 1.73 | 6.56 | 4.44 |
| lpflow_clkinvkapwr A-Y slew rise | 39 | 0.38 | 0.31 | 4.15 | 1.47 | 5.63 | 4.42 |
| lpflow_isobufsrc A-X delay fall | 58 | 0.76 | 1.04 | 7.41 | 3.18 | 13.22 | 5.37 |
| lpflow_isobufsrc A-X delay rise | 35 | 0.32 | 0.24 | 12.62 | 4.68 | 13.14 | 6.47 |
| lpflow_isobufsrc A-X slew fall | 58 | 1.03 | 0.52 | 1.50 | 1.52 | 4.92 | 2.02 |
| lpflow_isobufsrc A-X slew rise | 35 | 0.23 | 0.26 | 6.55 | 3.23 | 5.82 | 3.20 |
| lpflow_isobufsrc SLEEP-X delay fall | 35 | 0.95 | 0.39 | 9.55 | 22.10 | 38.02 | 21.40 |
| lpflow_isobufsrc SLEEP-X delay rise | 52 | 0.40 | 0.57 | 14.95 | 4.24 | 7.84 | 7.58 |
| lpflow_isobufsrc SLEEP-X slew fall | 35 | 1.05 | 0.44 | 3.21 | 1.16 | 7.06 | 2.82 |
| lpflow_isobufsrc SLEEP-X slew rise | 52 | 0.90 | 0.95 | 4.15 | 3.43 | 6.50 | 3.87 |

## Runs at each corner

Every run made at each corner of the specification, by purpose, against direct 7 x 7 tables of the same arcs at that corner. A run is one deck key, counted once, in the first column that holds it. Calibration is the nominal sweep with its baseline at tt_025C_1v80, and the fast ramps and columns at a predicted corner. The fixed sample is `bin/ostic validate`, and the release run `bin/ostic validate -all`, each less what an earlier column ran. All three decided the library: calibration made the model, `bin/ostic lib` leaves out every cell that misses the fixed sample, and the misses of the release run are the pending rows whose points join every corner's sample. The grid calibration is shared by every corner and counted under Runs over the grid below.

| corner | family | calibration | fixed sample | release run | total | direct | ratio |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | lpflow_clkinvkapwr | 120 | 54 | 1580 | 1754 | 490 | 3.580 |
| tt_025C_1v80 | lpflow_isobufsrc | 590 | 140 | 3137 | 3867 | 980 | 3.946 |
| tt_025C_1v80 | all cells | 710 | 194 | 4717 | 5621 | 1470 | 3.824 |
| tt_100C_1v80 | lpflow_clkinvkapwr | 80 | 74 | 1620 | 1774 | 490 | 3.620 |
| tt_100C_1v80 | lpflow_isobufsrc | 392 | 180 | 3232 | 3804 | 980 | 3.882 |
| tt_100C_1v80 | all cells | 472 | 254 | 4852 | 5578 | 1470 | 3.795 |
| tt_085C_1v62 | lpflow_clkinvkapwr | 80 | 74 | 1620 | 1774 | 490 | 3.620 |
| tt_085C_1v62 | lpflow_isobufsrc | 392 | 180 | 3232 | 3804 | 980 | 3.882 |
| tt_085C_1v62 | all cells | 472 | 254 | 4852 | 5578 | 1470 | 3.795 |
| tt_000C_1v71 | lpflow_clkinvkapwr | 80 | 74 | 1620 | 1774 | 490 | 3.620 |
| tt_000C_1v71 | lpflow_isobufsrc | 392 | 180 | 3237 | 3809 | 980 | 3.887 |
| tt_000C_1v71 | all cells | 472 | 254 | 4857 | 5583 | 1470 | 3.798 |

## Runs over the grid

Runs per cell over the nine calibration points: the nominal calibration, the grid's runs that the nominal calibration has not made, and the fast ramps and columns of each predicted corner, each run counted once by its deck key. Direct tables would take 98 runs per single-input arc at each of the nine points.

| cell | nominal | grid | tt_100C_1v80 | tt_085C_1v62 | tt_000C_1v71 | total | direct | ratio |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 22 | 32 | 40 | 40 | 40 | 174 | 882 | 0.197 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 4 | 0 | 0 | 0 | 0 | 4 | 882 | 0.005 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 4 | 0 | 0 | 0 | 0 | 4 | 882 | 0.005 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | 0 | 0 | 0 | 0 | 4 | 882 | 0.005 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 36 | 64 | 40 | 40 | 40 | 220 | 882 | 0.249 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 134 | 0 | 94 | 94 | 94 | 416 | 1764 | 0.236 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | 94 | 0 | 94 | 94 | 94 | 376 | 1764 | 0.213 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | 114 | 0 | 94 | 94 | 94 | 396 | 1764 | 0.224 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | 14 | 0 | 0 | 0 | 0 | 14 | 1764 | 0.008 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | 134 | 0 | 110 | 110 | 110 | 464 | 1764 | 0.263 |

Per family, over the nine points against a tenth of the direct runs there, and the runs that one more predicted corner costs against direct tables at that corner:

| family | total | direct | ratio | within a tenth | runs per corner | direct per corner | ratio |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr | 406 | 4410 | 0.092 | yes | 80 | 490 | 0.163 |
| lpflow_isobufsrc | 1666 | 8820 | 0.189 | no | 392 | 980 | 0.400 |
