# Predicted corners

Written by `bin/ostic corners` at commit a54e109 from the last `bin/ostic lib` and `bin/ostic validate` run of each corner. Every corner's library comes from the model of tt_025C_1v80 (`bin/ostic lib` at a54e109). In the reference family each cell's fast lines are carried to the corner by the forms fitted on the calibration grid. Outside it they follow fast ramps of each configuration's largest drive run at the corner. Every configuration's curves are shifted to fit columns of its largest drive run at the corner (doc/method.rst, predicted corners). The fixed unseen sample of the corner is then run, and a cell with an arc that misses it is left out.

## Calibration grid

sky130_fd_sc_hd__lpflow_clkinvkapwr_1 at the nine points of the grid, against the forms of steps 6 and 7 fitted over all of them, from its runs in `bin/ostic lib` (a54e109). R is k S_rise / S_fall of the fitted slopes.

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

Liberty k-factors fitted on the same runs, every run at a grid point against the same run at the nominal point, as a user would scale the nominal library: value = nominal (1 + k_volt dV) (1 + k_temp dT).

| table | k_volt (1/V) | k_temp (1/K) |
|---|---|---|
| cell_fall | -0.6390 | +0.000452 |
| fall_transition | -0.5043 | +0.000707 |
| cell_rise | -1.2359 | -0.004754 |
| rise_transition | -0.7961 | -0.000764 |

## tt_100C_1v80

Validated by `bin/ostic validate -corner tt_100C_1v80` at a54e109 over 219 unseen points, on the library's tables for written cells and on the tables that would have been written for the others. 3 cells are written and 7 left out.

- sky130_fd_sc_hd__lpflow_clkinvkapwr_16 A-Y misses at 2 of 15 measured points: [A-Y rise at 1500 ps, 0.5 fF] rise slew 110.51 ps in the table against 116.63 ps, 1.05 of the bound
- sky130_fd_sc_hd__lpflow_clkinvkapwr_8 A-Y misses at 2 of 15 measured points: [A-Y rise at 466.527 ps, 0.5 fF] rise slew 51.55 ps in the table against 49.08 ps, 1.01 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_1 A-X misses at 1 of 15 measured points: [A-X fall at 650.743 ps, 2.7814 fF] fall slew 40.06 ps in the table against 42.61 ps, 1.20 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_16 SLEEP-X misses at 3 of 15 measured points: [SLEEP-X rise at 87.8034 ps, 3.46638 fF] rise slew 34.31 ps in the table against 38.80 ps, 2.25 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_16 A-X misses at 1 of 15 measured points: [A-X fall at 23.0506 ps, 56.2696 fF] fall delay 135.13 ps in the table against 128.53 ps, 1.03 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_2 A-X misses at 1 of 15 measured points: [A-X fall at 202.392 ps, 0.5 fF] fall slew 25.31 ps in the table against 23.13 ps, 1.09 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_4 A-X misses at 1 of 15 measured points: [A-X fall at 1500 ps, 94.375 fF] fall slew 160.44 ps in the table against 152.40 ps, 1.06 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_8 SLEEP-X misses at 2 of 15 measured points: [SLEEP-X rise at 87.8034 ps, 1.54963 fF] rise slew 33.95 ps in the table against 38.26 ps, 2.15 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_8 A-X misses at 1 of 15 measured points: [A-X fall at 23.0506 ps, 30.5088 fF] fall delay 138.21 ps in the table against 130.09 ps, 1.25 of the bound

The reference family with its curves shifted by the columns run at the corner, and with the grid-only shifts, which need no run at the corner: the worst error of each model over the bound at the same points.

| cell | columns at the corner | grid only |
|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 0.92 | 3.86 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0.91 | 3.44 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 0.96 | 2.89 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 1.01 | 2.53 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 1.05 | 2.32 |

Errors per arc class: the written tables (model), the nominal library scaled by the k-factors, and the linear baseline of the nominal point scaled by the same factors. A ratio is the worst error over the bound.

| arc class | points | model median % | model worst | k-factor median % | k-factor worst | baseline median % | baseline worst |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 35 | 0.84 | 0.69 | 5.37 | 23.56 | 36.23 | 22.82 |
| lpflow_clkinvkapwr A-Y delay rise | 37 | 0.86 | 0.63 | 28.84 | 7.92 | 28.85 | 8.96 |
| lpflow_clkinvkapwr A-Y slew fall | 35 | 2.42 | 0.96 | 3.82 | 1.12 | 5.24 | 3.16 |
| lpflow_clkinvkapwr A-Y slew rise | 37 | 2.55 | 1.05 | 5.64 | 2.29 | 8.92 | 4.63 |
| lpflow_isobufsrc A-X delay fall | 40 | 1.01 | 1.25 | 13.24 | 5.56 | 5.38 | 5.70 |
| lpflow_isobufsrc A-X delay rise | 35 | 0.46 | 0.41 | 32.25 | 7.24 | 33.33 | 9.97 |
| lpflow_isobufsrc A-X slew fall | 40 | 0.90 | 1.20 | 5.39 | 2.01 | 5.34 | 2.63 |
| lpflow_isobufsrc A-X slew rise | 35 | 0.33 | 0.45 | 4.78 | 4.18 | 3.97 | 4.21 |
| lpflow_isobufsrc SLEEP-X delay fall | 35 | 0.89 | 0.38 | 3.25 | 6.49 | 30.34 | 12.48 |
| lpflow_isobufsrc SLEEP-X delay rise | 37 | 1.05 | 0.69 | 26.81 | 6.19 | 27.28 | 7.77 |
| lpflow_isobufsrc SLEEP-X slew fall | 35 | 1.39 | 0.52 | 4.78 | 1.39 | 9.20 | 3.77 |
| lpflow_isobufsrc SLEEP-X slew rise | 37 | 1.15 | 2.25 | 3.97 | 3.62 | 5.11 | 4.29 |

## tt_085C_1v62

Validated by `bin/ostic validate -corner tt_085C_1v62` at a54e109 over 216 unseen points, on the library's tables for written cells and on the tables that would have been written for the others. 6 cells are written and 4 left out.

- sky130_fd_sc_hd__lpflow_isobufsrc_16 SLEEP-X misses at 1 of 15 measured points: [SLEEP-X rise at 122.474 ps, 5.30423 fF] rise slew 46.56 ps in the table against 49.37 ps, 1.14 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_16 A-X misses at 1 of 15 measured points: [A-X fall at 23.0506 ps, 56.2696 fF] fall delay 160.91 ps in the table against 152.90 ps, 1.05 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_2 A-X misses at 1 of 15 measured points: [A-X fall at 23.0506 ps, 8.66477 fF] fall delay 185.05 ps in the table against 175.10 ps, 1.14 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_4 A-X misses at 1 of 15 measured points: [A-X fall at 23.0506 ps, 0.5 fF] fall delay 122.05 ps in the table against 115.47 ps, 1.14 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_8 SLEEP-X misses at 1 of 15 measured points: [SLEEP-X rise at 122.474 ps, 3.17618 fF] rise slew 47.92 ps in the table against 50.54 ps, 1.04 of the bound
- sky130_fd_sc_hd__lpflow_isobufsrc_8 A-X misses at 1 of 15 measured points: [A-X fall at 23.0506 ps, 30.5088 fF] fall delay 164.27 ps in the table against 154.64 ps, 1.25 of the bound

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
| lpflow_clkinvkapwr A-Y delay fall | 35 | 1.39 | 0.69 | 5.34 | 33.80 | 34.41 | 33.03 |
| lpflow_clkinvkapwr A-Y delay rise | 35 | 0.54 | 0.56 | 16.76 | 4.25 | 18.95 | 7.82 |
| lpflow_clkinvkapwr A-Y slew fall | 35 | 0.50 | 0.51 | 4.65 | 1.49 | 4.63 | 2.95 |
| lpflow_clkinvkapwr A-Y slew rise | 35 | 0.74 | 0.43 | 1.50 | 0.53 | 2.68 | 4.45 |
| lpflow_isobufsrc A-X delay fall | 39 | 0.87 | 1.25 | 5.74 | 2.05 | 5.29 | 2.30 |
| lpflow_isobufsrc A-X delay rise | 35 | 0.23 | 0.15 | 26.77 | 10.05 | 33.72 | 10.83 |
| lpflow_isobufsrc A-X slew fall | 39 | 0.69 | 0.53 | 4.20 | 1.81 | 5.52 | 2.85 |
| lpflow_isobufsrc A-X slew rise | 35 | 0.14 | 0.24 | 5.07 | 1.48 | 4.53 | 1.74 |
| lpflow_isobufsrc SLEEP-X delay fall | 35 | 0.57 | 0.55 | 10.06 | 40.31 | 38.56 | 39.38 |
| lpflow_isobufsrc SLEEP-X delay rise | 37 | 0.42 | 0.59 | 17.07 | 4.66 | 22.72 | 6.29 |
| lpflow_isobufsrc SLEEP-X slew fall | 35 | 0.85 | 0.30 | 3.03 | 1.84 | 7.48 | 2.68 |
| lpflow_isobufsrc SLEEP-X slew rise | 37 | 0.86 | 1.14 | 4.11 | 1.78 | 4.51 | 3.45 |

## tt_000C_1v71

Validated by `bin/ostic validate -corner tt_000C_1v71` at a54e109 over 211 unseen points, on the library's tables for written cells and on the tables that would have been written for the others. 9 cells are written and 1 left out.

- sky130_fd_sc_hd__lpflow_isobufsrc_4 A-X misses at 1 of 15 measured points: [A-X fall at 16.5253 ps, 21.5791 fF] fall delay 154.38 ps in the table against 146.76 ps, 1.04 of the bound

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
| lpflow_clkinvkapwr A-Y delay fall | 35 | 1.50 | 0.48 | 2.31 | 13.43 | 35.48 | 14.22 |
| lpflow_clkinvkapwr A-Y delay rise | 35 | 1.59 | 0.59 | 11.42 | 2.91 | 16.37 | 7.69 |
| lpflow_clkinvkapwr A-Y slew fall | 35 | 0.54 | 0.49 | 3.15 | 1.62 | 6.00 | 4.35 |
| lpflow_clkinvkapwr A-Y slew rise | 35 | 0.38 | 0.31 | 3.53 | 1.74 | 4.06 | 4.22 |
| lpflow_isobufsrc A-X delay fall | 36 | 0.61 | 1.04 | 7.59 | 2.95 | 13.75 | 4.63 |
| lpflow_isobufsrc A-X delay rise | 35 | 0.32 | 0.24 | 6.75 | 5.35 | 8.15 | 6.42 |
| lpflow_isobufsrc A-X slew fall | 36 | 0.60 | 0.52 | 1.31 | 1.64 | 2.15 | 1.74 |
| lpflow_isobufsrc A-X slew rise | 35 | 0.23 | 0.26 | 5.39 | 3.53 | 5.48 | 3.50 |
| lpflow_isobufsrc SLEEP-X delay fall | 35 | 0.95 | 0.39 | 8.29 | 22.15 | 37.17 | 21.44 |
| lpflow_isobufsrc SLEEP-X delay rise | 35 | 1.08 | 0.57 | 7.14 | 2.44 | 6.99 | 5.54 |
| lpflow_isobufsrc SLEEP-X slew fall | 35 | 1.05 | 0.44 | 3.83 | 1.14 | 6.51 | 2.71 |
| lpflow_isobufsrc SLEEP-X slew rise | 35 | 0.72 | 0.50 | 5.40 | 3.73 | 5.60 | 3.66 |

## Runs

Runs per cell over the nine calibration points: the nominal calibration, the grid's own runs (the nominal point's fast ramps are the nominal calibration's), and the fast ramps and columns of each predicted corner. Direct tables would take 98 runs per single-input arc at each of the nine points.

| cell | nominal | grid | tt_100C_1v80 | tt_085C_1v62 | tt_000C_1v71 | total | direct | ratio |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 22 | 32 | 40 | 40 | 40 | 174 | 882 | 0.197 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 4 | 0 | 0 | 0 | 0 | 4 | 882 | 0.005 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 4 | 0 | 0 | 0 | 0 | 4 | 882 | 0.005 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | 0 | 0 | 0 | 0 | 4 | 882 | 0.005 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 36 | 72 | 40 | 40 | 40 | 228 | 882 | 0.259 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 154 | 0 | 94 | 94 | 94 | 436 | 1764 | 0.247 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | 104 | 0 | 94 | 94 | 94 | 386 | 1764 | 0.219 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | 114 | 0 | 94 | 94 | 94 | 396 | 1764 | 0.224 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | 14 | 0 | 0 | 0 | 0 | 14 | 1764 | 0.008 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | 134 | 0 | 110 | 110 | 110 | 464 | 1764 | 0.263 |

Per family, over the nine points against a tenth of the direct runs there, and the runs that one more predicted corner costs against direct tables at that corner:

| family | total | direct | ratio | within a tenth | runs per corner | direct per corner | ratio |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr | 414 | 4410 | 0.094 | yes | 80 | 490 | 0.163 |
| lpflow_isobufsrc | 1696 | 8820 | 0.192 | no | 392 | 980 | 0.400 |
