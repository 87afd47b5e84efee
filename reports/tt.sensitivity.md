# Supply and temperature sensitivity of the reference inverter

Written by `bin/ostic sensitivity -corner tt_025C_1v80` at commit cebfed7. sky130_fd_sc_hd__lpflow_clkinvkapwr_1 runs its four fast-ramp points at each of the 20 calibration points, which give its fast slopes S, its input capacitance Cin, tST = S_fall Cin / (1 + k) and R = k S_rise / S_fall (doc/method.rst, steps 6 and 7). S_fall, S_rise and tST are each fitted by t(V, T) = K V (T / T0)^XT / (V - VT0 + d (T - T0))^alpha, with T in kelvin and T0 = 298.15 K, on the log error over all of them, and R is taken as k times the ratio of the fitted slopes. The error is the fitted figure against the measured one.

## Calibration points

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

The fitted parameters. VT0 and alpha trade off against each other over this range, so they are a fit and not the devices' own threshold and exponent.

| figure | VT0 (V) | alpha | XT | d (mV/K) |
|---|---|---|---|---|
| S fall (N device) | 0.9916 | 0.936 | 0.572 | 0.360 |
| S rise (P device) | 1.1834 | 0.888 | 0.126 | 0.997 |
| tST | 0.8872 | 0.924 | 0.579 | -0.086 |

## Predicted corners

The specification's corners are not calibration points. At each, the reference cell's own figures are measured against the fitted forms.

| corner | V | T (C) | S fall (ps/fF) | error % | S rise (ps/fF) | error % | tST (ps) | error % | R | error % | Cin (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_100C_1v80 | 1.80 | 100 | 7.5142 | -0.21 | 5.8093 | -0.06 | 3.8489 | -0.28 | 3.0924 | +0.16 | 2.5611 |
| tt_085C_1v62 | 1.62 | 85 | 8.3096 | +0.32 | 6.9595 | +0.25 | 4.1172 | +0.36 | 3.3501 | -0.07 | 2.4774 |
| tt_000C_1v71 | 1.71 | 0 | 6.9270 | +0.24 | 7.0359 | +0.22 | 3.3060 | +0.42 | 4.0629 | -0.02 | 2.3863 |

Each other cell's fast slopes at the corner, predicted from its own slopes at tt_025C_1v80 times the fitted S_fall and S_rise at the corner over the reference cell's slopes measured at tt_025C_1v80, against its own fast-ramp runs at the corner.

| corner | cell | S fall error % | S rise error % |
|---|---|---|---|
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | -0.21 | +0.49 |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | -0.21 | +0.48 |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | -0.21 | +0.49 |
| tt_100C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | -0.22 | +0.48 |
| tt_085C_1v62 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | +0.32 | +0.55 |
| tt_085C_1v62 | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | +0.32 | +0.55 |
| tt_085C_1v62 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | +0.32 | +0.55 |
| tt_085C_1v62 | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | +0.31 | +0.55 |
| tt_000C_1v71 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | +0.24 | -0.08 |
| tt_000C_1v71 | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | +0.24 | -0.08 |
| tt_000C_1v71 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | +0.24 | -0.08 |
| tt_000C_1v71 | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | +0.24 | -0.08 |

## Drift of the normalised curves

sky130_fd_sc_hd__lpflow_clkinvkapwr_16 at every grid point, with its own fast lines there and the curves of the nominal model (`bin/ostic lib` at cebfed7), against runs at seven slews over the grid's range into its smallest and its middle load. A ratio is the worst error over the bound (5% or 2 ps), so the nominal row shows the model's own error and every other row how far the curves drift.

| corner | runs | slew worst ratio | at | delay worst ratio | at |
|---|---|---|---|---|---|
| tt_n40C_1v60 | 32 | 3.45 | rise, 1500.0 ps, 0.500 fF | 25.22 | fall, 1500.0 ps, 0.500 fF |
| tt_n05C_1v60 | 32 | 3.92 | rise, 1500.0 ps, 0.500 fF | 27.04 | fall, 1500.0 ps, 0.500 fF |
| tt_025C_1v60 | 32 | 3.12 | rise, 1500.0 ps, 0.500 fF | 27.70 | fall, 1500.0 ps, 0.500 fF |
| tt_075C_1v60 | 32 | 1.78 | rise, 1500.0 ps, 32.799 fF | 25.27 | fall, 1500.0 ps, 0.500 fF |
| tt_125C_1v60 | 32 | 1.82 | rise, 122.5 ps, 32.799 fF | 34.03 | rise, 1500.0 ps, 0.500 fF |
| tt_n40C_1v70 | 32 | 3.04 | rise, 1500.0 ps, 0.500 fF | 22.36 | fall, 1500.0 ps, 0.500 fF |
| tt_n05C_1v70 | 32 | 2.27 | rise, 1500.0 ps, 0.500 fF | 11.62 | fall, 1500.0 ps, 0.500 fF |
| tt_025C_1v70 | 32 | 1.30 | rise, 1500.0 ps, 0.500 fF | 10.07 | fall, 1500.0 ps, 0.500 fF |
| tt_075C_1v70 | 32 | 0.99 | rise, 122.5 ps, 32.799 fF | 17.87 | fall, 1500.0 ps, 0.500 fF |
| tt_125C_1v70 | 32 | 1.90 | rise, 122.5 ps, 32.799 fF | 41.18 | rise, 1500.0 ps, 0.500 fF |
| tt_n40C_1v80 | 32 | 1.51 | rise, 282.3 ps, 34.286 fF | 7.82 | rise, 1500.0 ps, 0.500 fF |
| tt_n05C_1v80 | 32 | 0.85 | fall, 1500.0 ps, 34.286 fF | 4.14 | rise, 1500.0 ps, 0.500 fF |
| tt_025C_1v80 | 32 | 0.59 | fall, 650.7 ps, 0.500 fF | 0.81 | fall, 650.7 ps, 0.500 fF |
| tt_075C_1v80 | 32 | 1.10 | rise, 122.5 ps, 32.799 fF | 12.17 | fall, 1500.0 ps, 0.500 fF |
| tt_125C_1v80 | 32 | 1.85 | fall, 1500.0 ps, 0.500 fF | 47.89 | rise, 1500.0 ps, 0.500 fF |
| tt_n40C_1v95 | 32 | 1.70 | rise, 650.7 ps, 0.500 fF | 18.22 | fall, 1500.0 ps, 34.286 fF |
| tt_n05C_1v95 | 32 | 1.99 | rise, 650.7 ps, 0.500 fF | 18.24 | fall, 1500.0 ps, 34.286 fF |
| tt_025C_1v95 | 32 | 1.79 | rise, 650.7 ps, 0.500 fF | 14.75 | fall, 1500.0 ps, 34.286 fF |
| tt_075C_1v95 | 32 | 1.99 | fall, 1500.0 ps, 0.500 fF | 15.91 | rise, 1500.0 ps, 0.500 fF |
| tt_125C_1v95 | 32 | 3.34 | fall, 1500.0 ps, 0.500 fF | 55.45 | rise, 1500.0 ps, 0.500 fF |
