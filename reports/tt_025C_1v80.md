# OSTIC results at tt_025C_1v80

Written by `bin/ostic report -corner tt_025C_1v80`. Every figure below comes from these runs: calibration and tables by `bin/ostic lib` at commit 25319ac, and the unseen points by `bin/ostic validate` at commit 25319ac.

## Errors at the listed unseen points

The written table's lookup and the model alone, against direct ngspice runs at points that calibration did not use (70 points). A ratio is the error over its bound (5% or 2 ps, whichever is larger), so 1.00 is the limit.

| arc class | points | model median % | model worst ratio | table median % | table worst ratio |
|---|---|---|---|---|---|
| lpflow_clkinvkapwr delay fall | 35 | 1.82 | 0.62 | 1.82 | 0.62 |
| lpflow_clkinvkapwr delay rise | 35 | 0.45 | 0.37 | 0.45 | 0.37 |
| lpflow_clkinvkapwr slew fall | 35 | 0.78 | 0.54 | 0.78 | 0.54 |
| lpflow_clkinvkapwr slew rise | 35 | 0.77 | 0.46 | 0.77 | 0.46 |

## Errors over every grid point and interval midpoint

From `bin/ostic validate -all` at commit 25319ac (1690 points, calibration points excluded). This release run is not part of CI.

| arc class | points | model median % | model worst ratio | table median % | table worst ratio |
|---|---|---|---|---|---|
| lpflow_clkinvkapwr delay fall | 845 | 0.46 | 0.66 | 0.46 | 0.74 |
| lpflow_clkinvkapwr delay rise | 845 | 0.28 | 0.37 | 0.27 | 0.37 |
| lpflow_clkinvkapwr slew fall | 845 | 0.41 | 0.57 | 0.41 | 0.57 |
| lpflow_clkinvkapwr slew rise | 845 | 0.25 | 0.46 | 0.26 | 0.46 |

## One shared curve

Each cell predicted with the curves of the other configuration of its family, at the same unseen points. The worst point per cell and figure is given.

| cell | curves of | figure | error % | ratio to bound | at |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | lpflow_clkinvkapwr/pn3.57 | delay | 56.37 | 4.88 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | lpflow_clkinvkapwr/pn3.57 | slew | 1.62 | 0.32 | 650.74 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | lpflow_clkinvkapwr/pn4.00 | delay | 54.11 | 6.92 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | lpflow_clkinvkapwr/pn4.00 | slew | 4.19 | 0.84 | 650.74 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | lpflow_clkinvkapwr/pn4.00 | delay | 97.31 | 4.94 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | lpflow_clkinvkapwr/pn4.00 | slew | 2.71 | 0.54 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | lpflow_clkinvkapwr/pn4.00 | delay | 62.34 | 5.83 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | lpflow_clkinvkapwr/pn4.00 | slew | 2.35 | 0.47 | 650.74 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | lpflow_clkinvkapwr/pn4.00 | delay | 55.98 | 6.51 | 1500.00 ps, 0.500 fF, fall |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | lpflow_clkinvkapwr/pn4.00 | slew | 3.48 | 0.70 | 650.74 ps, 0.500 fF, fall |

## Runs

Calibration runs and validation runs are counted apart. A full table is 98 runs per arc (7 x 7 points, two edges). The written grid is the kit's, grown until the lookup is within 1% or 0.4 ps of the model.

| cell | calibration | validation | full table | written grid |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 54 | 14 | 98 | 23 x 18 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 4 | 14 | 98 | 25 x 18 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 4 | 14 | 98 | 28 x 19 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | 14 | 98 | 35 x 20 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 54 | 14 | 98 | 34 x 20 |
| all 5 cells | 120 |  | 490 |  |

## Calibrated figures

tOUTFast = S (CL + Cpar) per output edge. Capacitance is charge over swing for a rising and a falling input.

| cell | configuration | S fall (ps/fF) | Cpar fall (fF) | S rise (ps/fF) | Cpar rise (fF) | C rise (fF) | C fall (fF) | tST (ps) | R |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | lpflow_clkinvkapwr/pn4.00 | 6.766 | 0.620 | 6.212 | 0.713 | 2.454 | 2.457 | 3.322 | 0.918 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | lpflow_clkinvkapwr/pn3.57 | 3.383 | 1.151 | 3.496 | 1.295 | 4.491 | 4.498 | 3.326 | 1.033 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | lpflow_clkinvkapwr/pn3.57 | 1.691 | 2.304 | 1.748 | 2.590 | 9.001 | 8.966 | 3.324 | 1.033 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | lpflow_clkinvkapwr/pn3.57 | 0.8457 | 4.612 | 0.8739 | 5.180 | 18.005 | 17.930 | 3.324 | 1.033 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | lpflow_clkinvkapwr/pn3.57 | 0.4228 | 9.228 | 0.437 | 10.359 | 36.011 | 35.860 | 3.324 | 1.033 |

| configuration | reference | edge | n0 | n1 | rho0 | CM (fF) | slew fit worst % | delay fit worst % |
|---|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr/pn3.57 | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | fall | 0.589 | 0.137 | 0.763 | 10.065 | 2.27 | 1.96 |
| lpflow_clkinvkapwr/pn3.57 | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | rise | 0.612 | 0.070 | 0.704 | 7.248 | 2.04 | 1.64 |
| lpflow_clkinvkapwr/pn4.00 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | fall | 0.576 | 0.148 | 0.763 | 0.722 | 1.65 | 1.59 |
| lpflow_clkinvkapwr/pn4.00 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | rise | 0.611 | 0.063 | 0.703 | 0.509 | 1.75 | 1.18 |

The median error against the kit's own tables is 12.2% (plain netlists), from `signoff run signoff/ostic.toml` on this library.
