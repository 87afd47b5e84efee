# Time step study

Made by `bin/ostic study -step` at commit 8422e4b over 396 points: the reference drive of every configuration and the level shifter, both edges, the fast ramp and the kit's fastest and slowest slews, the smallest and largest loads, at the corners of each row below. Each rule is scored against the reference, a step of a thousandth of the guessed output edge (ten times finer than the rule of release 2a), as the worst error over the bound of delay, slew and input charge. The reference is scored against its own halving. CPU is ngspice's analysis time per point on one thread, without the model load. Results are kept in build/study/step-runs.tcl by rule and point, and a run that is kept there is not made again.

| rule | worst delay | worst slew | worst charge | CPU per point (ms) | timepoints per point |
|---|---|---|---|---|---|
| step: 1/1000 of the guessed output edge | 0.000 | 0.000 | 0.000 | 3573.7 | 15831 |
| reference against its halving | 0.007 | 0.005 | 0.000 | 5237.2 | 27109 |
| step: 1/100 of the guessed output edge | 0.059 | 0.135 | 0.150 | 530.8 | 2150 |
| step: 0.01 of tOUTFast at the load, rounded down to 1 ps times a power of 2^(1/4); fast ramps 1/100 of the guessed output edge; trtol 7 | 0.022 | 0.009 | 0.150 | 2509.5 | 9747 |
| step: 0.02 of tOUTFast at the load, rounded down to 1 ps times a power of 2^(1/4); fast ramps 1/100 of the guessed output edge; trtol 7 | 0.045 | 0.009 | 0.150 | 1338.6 | 5299 |
| step: 0.05 of tOUTFast at the load, rounded down to 1 ps times a power of 2^(1/4); fast ramps 1/100 of the guessed output edge; trtol 7 | 0.557 | 0.020 | 0.150 | 832.6 | 2686 |
| step: 0.1 of tOUTFast at the load, rounded down to 1 ps times a power of 2^(1/4); fast ramps 1/100 of the guessed output edge; trtol 7 | 1.397 | 0.083 | 0.150 | 536.2 | 1770 |
| step: 0.2 of tOUTFast at the load, rounded down to 1 ps times a power of 2^(1/4); fast ramps 1/100 of the guessed output edge; trtol 7 | 2.161 | 0.292 | 0.150 | 327.1 | 1312 |
| step: 0.02 of tOUTFast at the load, rounded down to 1 ps times a power of 2^(1/4); fast ramps 1/400 of the guessed output edge; trtol 7 | 0.045 | 0.009 | 0.002 | 2075.5 | 7809 |
| step: 0.1 of tOUTFast at the load, rounded down to 1 ps times a power of 2^(1/4); fast ramps 1/400 of the guessed output edge; trtol 1 | 0.247 | 0.083 | 0.002 | 1057.1 | 4280 |
| step: 0.2 of tOUTFast at the load, rounded down to 1 ps times a power of 2^(1/4); fast ramps 1/400 of the guessed output edge; trtol 1 | 0.888 | 0.284 | 0.002 | 911.5 | 3823 |
| step: 0.5 of tOUTFast at the load, rounded down to 1 ps times a power of 2^(1/4); fast ramps 1/400 of the guessed output edge; trtol 1 | 1.301 | 1.103 | 0.002 | 815.5 | 3545 |
| step: 0.2 of tOUTFast at the load, rounded down to 1 ps times a power of 2^(1/4); fast ramps 1/400 of the guessed output edge; trtol 0.5 | 0.180 | 0.283 | 0.002 | 985.2 | 3825 |
| step: 0.5 of tOUTFast at the load, rounded down to 1 ps times a power of 2^(1/4); fast ramps 1/400 of the guessed output edge; trtol 0.5 | 0.471 | 1.009 | 0.002 | 876.9 | 3548 |

## Worst points

| rule | measure | ratio | point: the rule's figure against the reference's |
|---|---|---|---|
| reference | delay | 0.000 | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 fall tt_025C_1v80 tin 1 ps load 0.5 fF: 7.3118e-12 against 7.3118e-12 |
| reference | slew | 0.000 | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 fall tt_025C_1v80 tin 1 ps load 0.5 fF: 4.1105e-12 against 4.1105e-12 |
| reference | charge | 0.000 | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 fall tt_025C_1v80 tin 1 ps load 0.5 fF: 3.5956e-14 against 3.5956e-14 |
| finer | delay | 0.007 | sky130_fd_sc_hd__lpflow_isobufsrc_4 fall tt_n40C_1v95 tin 1500 ps load 0.5 fF: -6.011e-11 against -6.009e-11 |
| finer | slew | 0.005 | sky130_fd_sc_hd__lpflow_isobufsrc_16 fall tt_n40C_1v95 tin 1500 ps load 0.5 fF: 3.957e-11 against 3.958e-11 |
| finer | charge | 0.000 | sky130_fd_sc_hd__lpflow_clkinvkapwr_16 fall tt_025C_1v80 tin 1 ps load 0.5 fF: 3.5956e-14 against 3.5956e-14 |
| today | delay | 0.059 | lsbuf_lowlvpwr_1200mv fall tt_n40C_1v80 tin 10 ps load 128.2 fF: 8.513e-10 against 8.538e-10 |
| today | slew | 0.135 | lsbuf_lowlvpwr_1200mv fall tt_025C_1v80 tin 1500 ps load 0.5 fF: 9.94e-12 against 9.67e-12 |
| today | charge | 0.150 | sky130_fd_sc_hd__lpflow_isobufsrc_1 fall tt_n40C_1v95 tin 1 ps load 0.5 fF: 2.0244e-15 against 2.0093e-15 |
| share 0.01, fast 1/100, trtol 7 | delay | 0.022 | lsbuf_lowlvpwr_1200mv fall tt_n40C_1v80 tin 10 ps load 128.2 fF: 8.5285e-10 against 8.538e-10 |
| share 0.01, fast 1/100, trtol 7 | slew | 0.009 | sky130_fd_sc_hd__lpflow_isobufsrc_16 rise tt_125C_1v60 tin 1 ps load 0.5 fF: 3.1232e-11 against 3.1215e-11 |
| share 0.01, fast 1/100, trtol 7 | charge | 0.150 | sky130_fd_sc_hd__lpflow_isobufsrc_1 fall tt_n40C_1v95 tin 1 ps load 0.5 fF: 2.0244e-15 against 2.0093e-15 |
| share 0.02, fast 1/100, trtol 7 | delay | 0.045 | lsbuf_lowlvpwr_1200mv fall tt_025C_1v80 tin 10 ps load 128.2 fF: 7.1498e-10 against 7.1658e-10 |
| share 0.02, fast 1/100, trtol 7 | slew | 0.009 | sky130_fd_sc_hd__lpflow_isobufsrc_16 rise tt_125C_1v60 tin 1 ps load 0.5 fF: 3.1232e-11 against 3.1215e-11 |
| share 0.02, fast 1/100, trtol 7 | charge | 0.150 | sky130_fd_sc_hd__lpflow_isobufsrc_1 fall tt_n40C_1v95 tin 1 ps load 0.5 fF: 2.0244e-15 against 2.0093e-15 |
| share 0.05, fast 1/100, trtol 7 | delay | 0.557 | lsbuf_lowlvpwr_1200mv rise tt_025C_1v80 tin 1500 ps load 128.2 fF: 1.9885e-09 against 2.0455e-09 |
| share 0.05, fast 1/100, trtol 7 | slew | 0.020 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 fall tt_025C_1v80 tin 1500 ps load 191.4 fF: 1.3432e-09 against 1.3419e-09 |
| share 0.05, fast 1/100, trtol 7 | charge | 0.150 | sky130_fd_sc_hd__lpflow_isobufsrc_1 fall tt_n40C_1v95 tin 1 ps load 0.5 fF: 2.0244e-15 against 2.0093e-15 |
| share 0.1, fast 1/100, trtol 7 | delay | 1.397 | lsbuf_lowlvpwr_1200mv rise tt_025C_1v80 tin 1500 ps load 128.2 fF: 1.9026e-09 against 2.0455e-09 |
| share 0.1, fast 1/100, trtol 7 | slew | 0.083 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 fall tt_025C_1v80 tin 1500 ps load 191.4 fF: 1.3475e-09 against 1.3419e-09 |
| share 0.1, fast 1/100, trtol 7 | charge | 0.150 | sky130_fd_sc_hd__lpflow_isobufsrc_1 fall tt_n40C_1v95 tin 1 ps load 0.5 fF: 2.0244e-15 against 2.0093e-15 |
| share 0.2, fast 1/100, trtol 7 | delay | 2.161 | lsbuf_lowlvpwr_1620mv rise tt_025C_1v80 tin 1500 ps load 128.2 fF: 1.3644e-09 against 1.5297e-09 |
| share 0.2, fast 1/100, trtol 7 | slew | 0.292 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 rise tt_125C_1v60 tin 1500 ps load 169.4 fF: 1.2298e-09 against 1.2121e-09 |
| share 0.2, fast 1/100, trtol 7 | charge | 0.150 | sky130_fd_sc_hd__lpflow_isobufsrc_1 fall tt_n40C_1v95 tin 1 ps load 0.5 fF: 2.0244e-15 against 2.0093e-15 |
| share 0.02, fast 1/400, trtol 7 | delay | 0.045 | lsbuf_lowlvpwr_1200mv fall tt_025C_1v80 tin 10 ps load 128.2 fF: 7.1498e-10 against 7.1658e-10 |
| share 0.02, fast 1/400, trtol 7 | slew | 0.009 | sky130_fd_sc_hd__lpflow_isobufsrc_4 rise tt_125C_1v60 tin 10 ps load 0.5 fF: 3.241e-11 against 3.2393e-11 |
| share 0.02, fast 1/400, trtol 7 | charge | 0.002 | sky130_fd_sc_hd__lpflow_isobufsrc_2 rise tt_n40C_1v95 tin 1 ps load 0.5 fF: 1.0893e-15 against 1.0892e-15 |
| share 0.1, fast 1/400, trtol 1 | delay | 0.247 | lsbuf_lowlvpwr_1200mv rise tt_025C_1v80 tin 1500 ps load 128.2 fF: 2.0201e-09 against 2.0455e-09 |
| share 0.1, fast 1/400, trtol 1 | slew | 0.083 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 fall tt_025C_1v80 tin 1500 ps load 191.4 fF: 1.3475e-09 against 1.3419e-09 |
| share 0.1, fast 1/400, trtol 1 | charge | 0.002 | sky130_fd_sc_hd__lpflow_isobufsrc_2 rise tt_n40C_1v95 tin 1 ps load 0.5 fF: 1.0893e-15 against 1.0892e-15 |
| share 0.2, fast 1/400, trtol 1 | delay | 0.888 | lsbuf_lowlvpwr_1200mv rise tt_025C_1v80 tin 1500 ps load 128.2 fF: 1.9546e-09 against 2.0455e-09 |
| share 0.2, fast 1/400, trtol 1 | slew | 0.284 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 rise tt_125C_1v60 tin 1500 ps load 169.4 fF: 1.2294e-09 against 1.2121e-09 |
| share 0.2, fast 1/400, trtol 1 | charge | 0.002 | sky130_fd_sc_hd__lpflow_isobufsrc_2 rise tt_n40C_1v95 tin 1 ps load 0.5 fF: 1.0893e-15 against 1.0892e-15 |
| share 0.5, fast 1/400, trtol 1 | delay | 1.301 | lsbuf_lowlvpwr_1620mv fall tt_025C_1v80 tin 1500 ps load 128.2 fF: 9.521e-10 against 1.0184e-09 |
| share 0.5, fast 1/400, trtol 1 | slew | 1.103 | sky130_fd_sc_hd__lpflow_isobufsrc_1 rise tt_025C_1v80 tin 10 ps load 82.41 fF: 1.8302e-09 against 1.7346e-09 |
| share 0.5, fast 1/400, trtol 1 | charge | 0.002 | sky130_fd_sc_hd__lpflow_isobufsrc_2 rise tt_n40C_1v95 tin 1 ps load 0.5 fF: 1.0893e-15 against 1.0892e-15 |
| share 0.2, fast 1/400, trtol 0.5 | delay | 0.180 | lsbuf_lowlvpwr_1200mv fall tt_n40C_1v80 tin 10 ps load 128.2 fF: 8.4611e-10 against 8.538e-10 |
| share 0.2, fast 1/400, trtol 0.5 | slew | 0.283 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 fall tt_025C_1v80 tin 1500 ps load 191.4 fF: 1.3609e-09 against 1.3419e-09 |
| share 0.2, fast 1/400, trtol 0.5 | charge | 0.002 | sky130_fd_sc_hd__lpflow_isobufsrc_2 rise tt_n40C_1v95 tin 1 ps load 0.5 fF: 1.0893e-15 against 1.0892e-15 |
| share 0.5, fast 1/400, trtol 0.5 | delay | 0.471 | lsbuf_lowlvpwr_1620mv fall tt_025C_1v80 tin 1500 ps load 128.2 fF: 9.944e-10 against 1.0184e-09 |
| share 0.5, fast 1/400, trtol 0.5 | slew | 1.009 | sky130_fd_sc_hd__lpflow_isobufsrc_1 rise tt_125C_1v60 tin 1500 ps load 0.5 fF: 6.457e-11 against 6.147e-11 |
| share 0.5, fast 1/400, trtol 0.5 | charge | 0.002 | sky130_fd_sc_hd__lpflow_isobufsrc_2 rise tt_n40C_1v95 tin 1 ps load 0.5 fF: 1.0893e-15 against 1.0892e-15 |

## Worst error over the bound per subject

| subject | today: delay | slew | charge | share 0.02, fast 1/400, trtol 7: delay | slew | charge |
|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr/A/pn3.57/single | 0.009 | 0.004 | 0.066 | 0.007 | 0.003 | 0.001 |
| lpflow_clkinvkapwr/A/pn4.00/single | 0.019 | 0.004 | 0.094 | 0.013 | 0.002 | 0.002 |
| lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25 | 0.013 | 0.035 | 0.032 | 0.011 | 0.008 | 0.000 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 | 0.015 | 0.025 | 0.118 | 0.024 | 0.004 | 0.002 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 | 0.036 | 0.031 | 0.123 | 0.039 | 0.004 | 0.001 |
| lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 | 0.021 | 0.029 | 0.031 | 0.018 | 0.009 | 0.001 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.25 | 0.037 | 0.005 | 0.091 | 0.027 | 0.004 | 0.001 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 | 0.036 | 0.005 | 0.150 | 0.030 | 0.004 | 0.001 |
| lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 | 0.033 | 0.004 | 0.046 | 0.024 | 0.003 | 0.000 |
| lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 | 0.026 | 0.007 | 0.038 | 0.024 | 0.007 | 0.000 |
| lsbuf_lh_isowell_tap_1, LOWLVPWR 1.62 V | 0.037 | 0.130 | 0.062 | 0.040 | 0.008 | 0.000 |
| lsbuf_lh_isowell_tap_1, LOWLVPWR 1.2 V | 0.059 | 0.135 | 0.044 | 0.045 | 0.007 | 0.001 |

The reference moves by at most 0.0067 of the bound when its step is halved (limit 0.01).
The cheapest candidate by timepoints that holds every measure within 0.1 of the bound is share 0.02, fast 1/400, trtol 7. The flow runs with: step: 0.02 of tOUTFast at the load, rounded down to 1 ps times a power of 2^(1/4); fast ramps 1/400 of the guessed output edge; trtol 7.
