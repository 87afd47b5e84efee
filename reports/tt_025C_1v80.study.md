# Sweep study at tt_025C_1v80

Written by `bin/ostic study -corner tt_025C_1v80` at commit cebfed7. Each design is a model calibration with its own family sweeps of levels x slews per edge, the columns and screening of the shared configurations, and own sweeps where screening asks for them (shared), or an own sweep for every configuration (own). The chosen rows are the designs that calibration uses, per cell family and family of curves. The model alone is scored against the ngspice runs of `bin/ostic validate` at commit cebfed7 (the fixed sample) and `bin/ostic validate -all` at commit cebfed7 (every grid point and interval midpoint), less the points that a design calibrates on. A cell passes the fixed sample when its worst ratio there is at most 1. The release columns cover the cells that pass, and the plot leaves out designs with none. A design whose sweep has too few points for the curves' terms is given with the solver's reason.

| family | design | sharing | calibration runs | direct runs | runs over direct | cells passing the sample | sample worst ratio | release worst ratio | release misses |
|---|---|---|---|---|---|---|---|---|---|
| all | 3 x 4 | shared | - | - | - | - | - | - | no fit: least squares: condition number 55900000000000000.0 over 1e+08, rank-deficient or badly conditioned, at every first stage scale |
| lpflow_clkinvkapwr | 3 x 5 | shared | 70 | 490 | 0.143 | 4 of 5 | 1.26 | 1.58 | 10 |
| lpflow_isobufsrc | 3 x 5 | shared | 360 | 980 | 0.367 | 0 of 5 | 25.89 | - | - |
| lpflow_clkinvkapwr | 3 x 7 | shared | 114 | 490 | 0.233 | 3 of 5 | 1.62 | 2.24 | 8 |
| lpflow_isobufsrc | 3 x 7 | shared | 456 | 980 | 0.465 | 0 of 5 | 10.66 | - | - |
| lpflow_clkinvkapwr | 4 x 4 | shared | 70 | 490 | 0.143 | 5 of 5 | 0.81 | 0.89 | 0 |
| lpflow_isobufsrc | 4 x 4 | shared | 356 | 980 | 0.363 | 0 of 5 | 1803.28 | - | - |
| lpflow_clkinvkapwr | 4 x 5 | shared | 80 | 490 | 0.163 | 5 of 5 | 0.74 | 0.84 | 0 |
| lpflow_isobufsrc | 4 x 5 | shared | 414 | 980 | 0.422 | 3 of 5 | 1.55 | 1.22 | 1 |
| lpflow_clkinvkapwr | 4 x 7 | shared | 100 | 490 | 0.204 | 5 of 5 | 0.84 | 0.95 | 0 |
| lpflow_isobufsrc | 4 x 7 | shared | 488 | 980 | 0.498 | 4 of 5 | 1.51 | 1.20 | 3 |
| lpflow_clkinvkapwr | 5 x 4 | shared | 78 | 490 | 0.159 | 5 of 5 | 0.77 | 0.77 | 0 |
| lpflow_isobufsrc | 5 x 4 | shared | 415 | 980 | 0.423 | 0 of 5 | 11019.41 | - | - |
| lpflow_clkinvkapwr | 5 x 5 | shared | 90 | 490 | 0.184 | 5 of 5 | 0.62 | 0.66 | 0 |
| lpflow_isobufsrc | 5 x 5 | shared | 487 | 980 | 0.497 | 3 of 5 | 1.16 | 0.70 | 0 |
| lpflow_clkinvkapwr | 5 x 7 | shared | 114 | 490 | 0.233 | 5 of 5 | 0.65 | 0.68 | 0 |
| lpflow_isobufsrc | 5 x 7 | shared | 575 | 980 | 0.587 | 5 of 5 | 0.77 | 0.82 | 0 |
| lpflow_clkinvkapwr | 4 x 5 | own | 110 | 490 | 0.224 | 5 of 5 | 0.74 | 0.84 | 0 |
| lpflow_isobufsrc | 4 x 5 | own | 444 | 980 | 0.453 | 3 of 5 | 1.55 | 1.22 | 1 |
| lpflow_clkinvkapwr | 5 x 7 | own | 170 | 490 | 0.347 | 5 of 5 | 0.65 | 0.68 | 0 |
| lpflow_isobufsrc | 5 x 7 | own | 687 | 980 | 0.701 | 5 of 5 | 0.77 | 0.82 | 0 |
| lpflow_clkinvkapwr | 4 x 4 | chosen | 70 | 490 | 0.143 | 5 of 5 | 0.81 | 0.89 | 0 |
| lpflow_isobufsrc | 5 x 5, SLEEP/near 5 x 7, A/far 5 x 7, A/near 5 x 7 | chosen | 531 | 980 | 0.542 | 5 of 5 | 0.77 | 0.82 | 0 |

![worst release error against calibration runs](tt_025C_1v80.study.png)
