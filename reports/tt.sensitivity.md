# Supply and temperature sensitivity of the reference inverter

Written by `bin/ostic sensitivity -corner tt_025C_1v80` at commit e27f486. sky130_fd_sc_hd__lpflow_clkinvkapwr_1 runs its four fast-ramp points at each of the nine calibration points, which give its fast slopes S, its input capacitance Cin, tST = S_fall Cin / (1 + k) and R = k S_rise / S_fall (doc/method.rst, steps 6 and 7). S_fall, S_rise and tST are each fitted by t(V, T) = K V (T / T0)^XT / (V - VT0 + d (T - T0))^alpha, with T in kelvin and T0 = 298.15 K, on the log error over all nine points, and R is taken as k times the ratio of the fitted slopes. The error is the fitted figure against the measured one.

## Calibration points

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

The fitted parameters. VT0 and alpha trade off against each other over this range, so they are a fit and not the devices' own threshold and exponent.

| figure | VT0 (V) | alpha | XT | d (mV/K) |
|---|---|---|---|---|
| S fall (N device) | 1.0204 | 0.898 | 0.584 | 0.388 |
| S rise (P device) | 1.2068 | 0.850 | 0.103 | 0.944 |
| tST | 0.9613 | 0.846 | 0.630 | 0.060 |

## Predicted corners

The specification's corners are not calibration points. At each, the reference cell's own figures are measured against the fitted forms.

| corner | V | T (C) | S fall (ps/fF) | error % | S rise (ps/fF) | error % | tST (ps) | error % | R | error % | Cin (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_100C_1v80 | 1.80 | 100 | 7.5142 | -0.04 | 5.8093 | +0.06 | 3.8489 | -0.04 | 3.0924 | +0.10 | 2.5611 |
| tt_085C_1v62 | 1.62 | 85 | 8.3096 | +0.43 | 6.9595 | +0.45 | 4.1172 | +0.52 | 3.3501 | +0.02 | 2.4774 |
| tt_000C_1v71 | 1.71 | 0 | 6.9270 | +0.34 | 7.0359 | +0.22 | 3.3060 | +0.61 | 4.0629 | -0.12 | 2.3863 |

Each other cell's fast slopes at the corner, predicted from its own slopes at tt_025C_1v80 times the fitted S_fall and S_rise at the corner over the reference cell's slopes measured at tt_025C_1v80, against its own fast-ramp runs at the corner.

| corner | cell | S fall error % | S rise error % |
|---|---|---|---|
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | -0.03 | +0.61 |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | -0.03 | +0.60 |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | -0.03 | +0.61 |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | -0.04 | +0.60 |
| tt_085C_1v62 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | +0.43 | +0.76 |
| tt_085C_1v62 | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | +0.43 | +0.75 |
| tt_085C_1v62 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | +0.42 | +0.76 |
| tt_085C_1v62 | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | +0.42 | +0.76 |
| tt_000C_1v71 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | +0.34 | -0.08 |
| tt_000C_1v71 | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | +0.34 | -0.08 |
| tt_000C_1v71 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | +0.34 | -0.08 |
| tt_000C_1v71 | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | +0.34 | -0.08 |

## Drift of the normalised curves

sky130_fd_sc_hd__lpflow_clkinvkapwr_16 at every grid point, with its own fast lines there and the curves of the nominal model (`bin/ostic lib` at e27f486), against runs at seven slews over the grid's range into its smallest and its middle load. A ratio is the worst error over the bound (5% or 2 ps), so the nominal row shows the model's own error and every other row how far the curves drift.

| corner | runs | slew worst ratio | at | delay worst ratio | at |
|---|---|---|---|---|---|
| tt_n40C_1v60 | 32 | 3.45 | rise, 1500.0 ps, 0.500 fF | 25.22 | fall, 1500.0 ps, 0.500 fF |
| tt_025C_1v60 | 32 | 3.12 | rise, 1500.0 ps, 0.500 fF | 27.70 | fall, 1500.0 ps, 0.500 fF |
| tt_125C_1v60 | 32 | 1.82 | rise, 122.5 ps, 32.799 fF | 34.03 | rise, 1500.0 ps, 0.500 fF |
| tt_n40C_1v80 | 32 | 1.51 | rise, 282.3 ps, 34.286 fF | 7.82 | rise, 1500.0 ps, 0.500 fF |
| tt_025C_1v80 | 32 | 0.59 | fall, 650.7 ps, 0.500 fF | 0.81 | fall, 650.7 ps, 0.500 fF |
| tt_125C_1v80 | 32 | 1.85 | fall, 1500.0 ps, 0.500 fF | 47.89 | rise, 1500.0 ps, 0.500 fF |
| tt_n40C_1v95 | 32 | 1.70 | rise, 650.7 ps, 0.500 fF | 18.22 | fall, 1500.0 ps, 34.286 fF |
| tt_025C_1v95 | 32 | 1.79 | rise, 650.7 ps, 0.500 fF | 14.75 | fall, 1500.0 ps, 34.286 fF |
| tt_125C_1v95 | 32 | 3.34 | fall, 1500.0 ps, 0.500 fF | 55.45 | rise, 1500.0 ps, 0.500 fF |
