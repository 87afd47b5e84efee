# SLEEP to X rising slew bend at tt_100C_1v80

Written by `bin/ostic bend -corner tt_100C_1v80` at commit cebfed7, from its own ngspice runs: isobufsrc drives 1 to 16, SLEEP to X with a rising output, at the smallest and third grid loads, over 40 input slews from 10 to 400 ps spaced evenly in ln tIN. The bend is the slew at which the slope of the output slew in ln tIN drops most between neighbouring intervals. The ramp's end is the input slew at which the input ramp, rail to rail, ends as the output passes its upper slew threshold, interpolated between runs. x is either over tOUTFast at that load. The model's xb is the upper break of the bend in the model of commit cebfed7, where the curves of that configuration have one. These runs scored the bend's form, so they are a selection set.

| drive | load (fF) | c | tOUTFast (ps) | bend (ps) | bend x | ramp's end (ps) | ramp's end x | model xb |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.5 | 0.702 | 32.20 | 128.6 | 3.99 | 122.5 | 3.81 | - |
| 1 | 2.78 | 0.297 | 76.05 | 226.8 | 2.98 | 232.1 | 3.05 | - |
| 2 | 0.5 | 0.827 | 27.78 | 117.0 | 4.21 | 111.0 | 4.00 | - |
| 2 | 3.35 | 0.416 | 55.17 | 187.7 | 3.40 | 180.5 | 3.27 | - |
| 4 | 0.5 | 0.906 | 25.64 | 106.4 | 4.15 | 105.4 | 4.11 | - |
| 4 | 4.07 | 0.543 | 42.80 | 155.3 | 3.63 | 149.4 | 3.49 | - |
| 8 | 0.5 | 0.948 | 23.23 | 80.1 | 3.45 | 76.6 | 3.30 | 3.20 |
| 8 | 4.8 | 0.656 | 33.57 | 106.4 | 3.17 | 107.0 | 3.19 | 3.11 |
| 16 | 0.5 | 0.973 | 22.59 | 72.9 | 3.23 | 74.9 | 3.32 | 3.21 |
| 16 | 5.3 | 0.775 | 28.37 | 96.8 | 3.41 | 91.5 | 3.23 | 3.15 |
