# Superseded two-stage design: the chain of stages at tt_025C_1v80

Superseded: this is the record of the chain-of-stages model of the A arc at 55f4d05, which design review row CH-1 replaced. Its figures are not those of the library that ships.

Written by `bin/ostic report -corner tt_025C_1v80`. Every figure below comes from these runs: calibration and tables by `bin/ostic lib` at commit 55f4d05, and the unseen points by `bin/ostic validate` at commit 55f4d05.

## Errors at the listed unseen points

The written table's lookup and the model alone, against direct ngspice runs at points that calibration did not use (210 points). A ratio is the error over its bound (5% or 2 ps, whichever is larger), so 1.00 is the limit.
The linear baseline is scored on the same points less the five it was fitted to.

| arc class | points | model median % | model worst ratio | table median % | table worst ratio | baseline points | baseline median % | baseline worst ratio |
|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr A-Y delay fall | 35 | 1.82 | 0.62 | 1.82 | 0.62 | 25 | 29.64 | 5.93 |
| lpflow_clkinvkapwr A-Y delay rise | 35 | 0.45 | 0.37 | 0.45 | 0.37 | 25 | 8.67 | 4.49 |
| lpflow_clkinvkapwr A-Y slew fall | 35 | 0.78 | 0.54 | 0.78 | 0.54 | 25 | 3.78 | 3.61 |
| lpflow_clkinvkapwr A-Y slew rise | 35 | 0.77 | 0.46 | 0.77 | 0.46 | 25 | 4.86 | 3.97 |
| lpflow_isobufsrc A-X delay fall | 35 | 1.85 | 1.06 | 1.67 | 1.01 | 25 | 6.85 | 2.82 |
| lpflow_isobufsrc A-X delay rise | 35 | 0.73 | 0.83 | 0.67 | 0.71 | 25 | 7.19 | 5.64 |
| lpflow_isobufsrc A-X slew fall | 35 | 2.04 | 2.52 | 2.15 | 2.53 | 25 | 1.09 | 1.30 |
| lpflow_isobufsrc A-X slew rise | 35 | 0.47 | 1.62 | 0.47 | 1.62 | 25 | 0.61 | 0.65 |
| lpflow_isobufsrc SLEEP-X delay fall | 35 | 0.30 | 2.18 | 0.30 | 2.18 | 25 | 23.31 | 11.59 |
| lpflow_isobufsrc SLEEP-X delay rise | 35 | 0.49 | 0.64 | 0.49 | 0.64 | 25 | 5.73 | 3.47 |
| lpflow_isobufsrc SLEEP-X slew fall | 35 | 0.74 | 0.82 | 0.74 | 0.82 | 25 | 9.40 | 2.98 |
| lpflow_isobufsrc SLEEP-X slew rise | 35 | 1.16 | 0.61 | 1.16 | 0.61 | 25 | 3.67 | 2.94 |

| cell | arc | points | worst ratio | verdict |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A-Y | 14 | 0.44 | passes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | 14 | 0.62 | passes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A-Y | 14 | 0.45 | passes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A-Y | 14 | 0.52 | passes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | A-Y | 14 | 0.62 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP-X | 14 | 2.18 | misses |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A-X | 14 | 1.12 | misses |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | SLEEP-X | 14 | 0.94 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | A-X | 14 | 1.49 | misses |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | 14 | 0.38 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X | 14 | 1.63 | misses |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP-X | 14 | 0.64 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | A-X | 14 | 2.53 | misses |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP-X | 14 | 0.61 | passes |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | A-X | 14 | 2.47 | misses |

`bin/ostic validate -all` was not run at the commit of this library, so the full-grid errors are not given.

## One shared curve

Each arc predicted with the curves of every other configuration of its family and input pin, at the same unseen points. The worst point per cell and figure is given.

| cell | curves of | figure | error % | ratio to bound | at |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | lpflow_clkinvkapwr/A/pn3.57/single | delay | 56.37 | 4.88 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | lpflow_clkinvkapwr/A/pn3.57/single | slew | 1.62 | 0.32 | 650.74 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | lpflow_clkinvkapwr/A/pn4.00/single | delay | 54.11 | 6.92 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | lpflow_clkinvkapwr/A/pn4.00/single | slew | 4.19 | 0.84 | 650.74 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | lpflow_clkinvkapwr/A/pn4.00/single | delay | 97.31 | 4.94 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | lpflow_clkinvkapwr/A/pn4.00/single | slew | 2.71 | 0.54 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | lpflow_clkinvkapwr/A/pn4.00/single | delay | 62.34 | 5.83 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | lpflow_clkinvkapwr/A/pn4.00/single | slew | 2.35 | 0.47 | 650.74 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | lpflow_clkinvkapwr/A/pn4.00/single | delay | 55.98 | 6.51 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | lpflow_clkinvkapwr/A/pn4.00/single | slew | 3.48 | 0.70 | 650.74 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | lpflow_isobufsrc/A/pn1.54/far | delay | 36.80 | 7.36 | 38.09 ps, 1.956 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | lpflow_isobufsrc/A/pn1.54/far | slew | 20.88 | 3.11 | 650.74 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | lpflow_isobufsrc/SLEEP/pn1.54/near | delay | 184.32 | 5.82 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | lpflow_isobufsrc/SLEEP/pn1.54/near | slew | 14.78 | 2.96 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | lpflow_isobufsrc/A/pn1.54/near | delay | 21.02 | 4.20 | 38.09 ps, 3.432 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | lpflow_isobufsrc/A/pn1.54/near | slew | 8.71 | 1.44 | 650.74 ps, 0.500 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | lpflow_isobufsrc/SLEEP/pn1.54/far | delay | 40.37 | 7.84 | 38.09 ps, 3.432 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | lpflow_isobufsrc/SLEEP/pn1.54/far | slew | 22.35 | 4.47 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | lpflow_isobufsrc/A/pn1.54/far | delay | 26.58 | 5.32 | 38.09 ps, 2.288 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | lpflow_isobufsrc/A/pn1.54/far | slew | 21.48 | 3.83 | 650.74 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | lpflow_isobufsrc/SLEEP/pn1.54/near | delay | 567.16 | 7.37 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | lpflow_isobufsrc/SLEEP/pn1.54/near | slew | 16.08 | 3.22 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | lpflow_isobufsrc/A/pn1.54/far | delay | 31.83 | 6.37 | 38.09 ps, 2.703 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | lpflow_isobufsrc/A/pn1.54/far | slew | 22.69 | 3.80 | 650.74 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | lpflow_isobufsrc/SLEEP/pn1.54/near | delay | 230.18 | 8.41 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | lpflow_isobufsrc/SLEEP/pn1.54/near | slew | 16.92 | 3.38 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | lpflow_isobufsrc/A/pn1.54/near | delay | 19.40 | 3.88 | 38.09 ps, 3.127 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | lpflow_isobufsrc/A/pn1.54/near | slew | 14.72 | 2.12 | 122.47 ps, 14.495 fF, fall |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | lpflow_isobufsrc/SLEEP/pn1.54/far | delay | 38.55 | 7.71 | 38.09 ps, 3.127 fF, rise |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | lpflow_isobufsrc/SLEEP/pn1.54/far | slew | 21.86 | 4.37 | 1500.00 ps, 0.500 fF, fall |

## Runs

Model calibration, baseline and validation runs are counted apart. A full table is 98 runs per arc (7 x 7 points, two edges). The written grid is the kit's, grown until the lookup is within 1% or 0.4 ps of the model.

| cell | model calibration | baseline | validation | full table | written grid |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 54 | 10 | 14 | 98 | A-Y 23 x 18 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 4 | 10 | 14 | 98 | A-Y 25 x 18 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 4 | 10 | 14 | 98 | A-Y 28 x 19 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | 10 | 14 | 98 | A-Y 35 x 20 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 54 | 10 | 14 | 98 | A-Y 34 x 20 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 18 | 20 | 28 | 196 | SLEEP-X 26 x 14, A-X 14 x 7 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | 18 | 20 | 28 | 196 | SLEEP-X 22 x 16, A-X 14 x 7 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | 118 | 20 | 28 | 196 | SLEEP-X 21 x 16, A-X 16 x 9 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | 18 | 20 | 28 | 196 | SLEEP-X 33 x 20, A-X 13 x 8 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | 118 | 20 | 28 | 196 | SLEEP-X 26 x 18, A-X 13 x 8 |
| all 10 cells | 410 | 150 | 210 | 1470 |  |

## Calibrated figures

tOUTFast = S (CL + Cpar) per output edge, k is the P/N width ratio of the output stage's input pair, and capacitance is charge over swing for a rising and a falling input. tST and R are those of the reference inverters; DW is a gate stage's fast slope over that of an inverter with the same input pair.

| cell | arc | k | S fall (ps/fF) | Cpar fall (fF) | S rise (ps/fF) | Cpar rise (fF) | C rise (fF) | C fall (fF) | tST (ps) | R | DW fall | DW rise |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A-Y | 4.000 | 6.766 | 0.620 | 6.212 | 0.713 | 2.454 | 2.457 | 3.322 | 3.673 | - | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A-Y | 3.571 | 3.383 | 1.151 | 3.496 | 1.295 | 4.491 | 4.498 | 3.326 | 3.691 | - | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A-Y | 3.571 | 1.691 | 2.304 | 1.748 | 2.590 | 9.001 | 8.966 | 3.324 | 3.691 | - | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A-Y | 3.571 | 0.8457 | 4.612 | 0.8739 | 5.180 | 18.005 | 17.930 | 3.324 | 3.691 | - | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | A-Y | 3.571 | 0.4228 | 9.228 | 0.437 | 10.359 | 36.011 | 35.860 | 3.324 | 3.691 | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP-X | 1.538 | 4.22 | 1.762 | 20.78 | 1.080 | 2.032 | 2.042 | - | - | 1.019 | 2.093 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A-X | 1.538 | 4.22 | 1.762 | 20.78 | 1.080 | 1.090 | 1.089 | - | - | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | SLEEP-X | 1.538 | 2.111 | 3.429 | 10.39 | 2.190 | 4.060 | 4.079 | - | - | 1.018 | 2.092 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | A-X | 1.538 | 2.111 | 3.429 | 10.39 | 2.190 | 1.091 | 1.090 | - | - | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP-X | 1.538 | 1.056 | 6.724 | 5.198 | 4.415 | 8.097 | 8.145 | - | - | 1.017 | 2.088 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A-X | 1.538 | 1.056 | 6.724 | 5.198 | 4.415 | 2.055 | 2.056 | - | - | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP-X | 1.538 | 0.5282 | 6.386 | 2.598 | 8.472 | 16.420 | 16.451 | - | - | 1.029 | 2.112 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | A-X | 1.538 | 0.5282 | 6.386 | 2.598 | 8.472 | 4.131 | 4.114 | - | - | - | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP-X | 1.538 | 0.2641 | 12.765 | 1.3 | 16.909 | 32.836 | 32.900 | - | - | 1.029 | 2.113 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | A-X | 1.538 | 0.2641 | 12.765 | 1.3 | 16.909 | 8.278 | 8.249 | - | - | - | - |

| configuration | reference | edge | n0 | n1 | rho0 | CM (fF) | slew fit worst % | delay fit worst % |
|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr/A/pn3.57/single | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | fall | 0.589 | 0.137 | 0.763 | 10.065 | 2.27 | 1.96 |
| lpflow_clkinvkapwr/A/pn3.57/single | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | rise | 0.612 | 0.070 | 0.704 | 7.248 | 2.04 | 1.64 |
| lpflow_clkinvkapwr/A/pn4.00/single | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | fall | 0.576 | 0.148 | 0.763 | 0.722 | 1.65 | 1.59 |
| lpflow_clkinvkapwr/A/pn4.00/single | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | rise | 0.611 | 0.063 | 0.703 | 0.509 | 1.75 | 1.18 |
| lpflow_isobufsrc/A/pn1.54/far | sky130_fd_sc_hd__lpflow_isobufsrc_16 | fall | 0.797 | -0.073 | 0.763 | 42.592 | 9.25 | 3.23 |
| lpflow_isobufsrc/A/pn1.54/far | sky130_fd_sc_hd__lpflow_isobufsrc_16 | rise | 49.790 | -20.685 | 0.731 | 14.802 | 1.50 | 2.07 |
| lpflow_isobufsrc/A/pn1.54/near | sky130_fd_sc_hd__lpflow_isobufsrc_4 | fall | 1.120 | -0.085 | 0.733 | 13.179 | 4.86 | 3.19 |
| lpflow_isobufsrc/A/pn1.54/near | sky130_fd_sc_hd__lpflow_isobufsrc_4 | rise | 0.583 | 0.014 | 0.730 | 1.870 | 0.85 | 1.71 |
| lpflow_isobufsrc/SLEEP/pn1.54/far | sky130_fd_sc_hd__lpflow_isobufsrc_4 | fall | 0.605 | 0.038 | 0.765 | 3.295 | 1.60 | 0.76 |
| lpflow_isobufsrc/SLEEP/pn1.54/far | sky130_fd_sc_hd__lpflow_isobufsrc_4 | rise | 0.599 | 0.099 | 0.731 | 3.441 | 2.42 | 1.13 |
| lpflow_isobufsrc/SLEEP/pn1.54/near | sky130_fd_sc_hd__lpflow_isobufsrc_16 | fall | 0.625 | 0.127 | 0.762 | 11.083 | 2.67 | 1.36 |
| lpflow_isobufsrc/SLEEP/pn1.54/near | sky130_fd_sc_hd__lpflow_isobufsrc_16 | rise | 0.515 | 0.017 | 0.734 | 4.503 | 3.24 | 2.22 |

No `signoff run` on this library was found, so the kit median is not given.
