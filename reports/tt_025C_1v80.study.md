# Sweep study at tt_025C_1v80

Written by `bin/ostic study -corner tt_025C_1v80` at commit caaebf4. Each design is a model calibration with its own family sweeps of levels x slews per edge, the columns and screening of the shared configurations, and own sweeps where screening asks for them (shared), or an own sweep for every configuration (own). The chosen rows are the designs that calibration uses, per cell family and family of curves. The model alone is scored against the ngspice runs of `bin/ostic validate` at commit caaebf4 (the fixed sample) and `bin/ostic validate -all` at commit caaebf4 (every grid point and interval midpoint), less the points that a design calibrates on. A cell passes the fixed sample when its worst ratio there is at most 1. The release columns cover the cells that pass, and the plot leaves out designs with none. A design whose sweep has too few points for the curves' terms is given with the solver's reason.

| family | design | sharing | calibration runs | direct runs | runs over direct | cells passing the sample | sample worst ratio | release worst ratio | release misses |
|---|---|---|---|---|---|---|---|---|---|
| all | 3 x 4 | shared | - | - | - | - | - | - | no fit: least squares: condition number 1.62e+17 over 1e+08, rank-deficient or badly conditioned |
| lpflow_clkinvkapwr | 3 x 5 | shared | 70 | 490 | 0.143 | 4 of 5 | 1.26 | 1.58 | 10 |
| lpflow_isobufsrc | 3 x 5 | shared | 350 | 980 | 0.357 | 0 of 5 | 5.09 | - | - |
| lpflow_clkinvkapwr | 3 x 7 | shared | 114 | 490 | 0.233 | 3 of 5 | 1.62 | 2.24 | 8 |
| lpflow_isobufsrc | 3 x 7 | shared | 446 | 980 | 0.455 | 0 of 5 | 6.74 | - | - |
| lpflow_clkinvkapwr | 4 x 4 | shared | 70 | 490 | 0.143 | 5 of 5 | 0.81 | 0.89 | 0 |
| lpflow_isobufsrc | 4 x 4 | shared | 342 | 980 | 0.349 | 0 of 5 | 333.23 | - | - |
| lpflow_clkinvkapwr | 4 x 5 | shared | 80 | 490 | 0.163 | 5 of 5 | 0.74 | 0.84 | 0 |
| lpflow_isobufsrc | 4 x 5 | shared | 370 | 980 | 0.378 | 1 of 5 | 1.74 | 1.38 | 1 |
| lpflow_clkinvkapwr | 4 x 7 | shared | 100 | 490 | 0.204 | 5 of 5 | 0.84 | 0.95 | 0 |
| lpflow_isobufsrc | 4 x 7 | shared | 474 | 980 | 0.484 | 2 of 5 | 1.67 | 1.31 | 7 |
| lpflow_clkinvkapwr | 5 x 4 | shared | 78 | 490 | 0.159 | 5 of 5 | 0.77 | 0.77 | 0 |
| lpflow_isobufsrc | 5 x 4 | shared | 398 | 980 | 0.406 | 0 of 5 | 354.39 | - | - |
| lpflow_clkinvkapwr | 5 x 5 | shared | 90 | 490 | 0.184 | 5 of 5 | 0.62 | 0.66 | 0 |
| lpflow_isobufsrc | 5 x 5 | shared | 470 | 980 | 0.480 | 3 of 5 | 1.68 | 0.92 | 0 |
| lpflow_clkinvkapwr | 5 x 7 | shared | 114 | 490 | 0.233 | 5 of 5 | 0.65 | 0.68 | 0 |
| lpflow_isobufsrc | 5 x 7 | shared | 614 | 980 | 0.627 | 3 of 5 | 1.63 | 1.01 | 1 |
| lpflow_clkinvkapwr | 4 x 5 | own | 110 | 490 | 0.224 | 5 of 5 | 0.74 | 0.84 | 0 |
| lpflow_isobufsrc | 4 x 5 | own | 430 | 980 | 0.439 | 2 of 5 | 1.74 | 1.38 | 5 |
| lpflow_clkinvkapwr | 5 x 7 | own | 170 | 490 | 0.347 | 5 of 5 | 0.65 | 0.68 | 0 |
| lpflow_isobufsrc | 5 x 7 | own | 670 | 980 | 0.684 | 3 of 5 | 1.63 | 1.01 | 1 |
| lpflow_clkinvkapwr | 4 x 4 | chosen | 70 | 490 | 0.143 | 5 of 5 | 0.81 | 0.89 | 0 |
| lpflow_isobufsrc | 5 x 5, SLEEP/near 5 x 7 | chosen | 490 | 980 | 0.500 | 3 of 5 | 1.63 | 0.92 | 0 |

![worst release error against calibration runs](tt_025C_1v80.study.png)
