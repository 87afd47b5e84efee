# SLEEP to X rising slew bend at tt_025C_1v80

Written by `bin/ostic bend -corner tt_025C_1v80` at commit cebfed7, from its own ngspice runs: isobufsrc drives 1 to 16, SLEEP to X with a rising output, at the smallest and third grid loads, over 40 input slews from 10 to 400 ps spaced evenly in ln tIN. The bend is the slew at which the slope of the output slew in ln tIN drops most between neighbouring intervals. The ramp's end is the input slew at which the input ramp, rail to rail, ends as the output passes its upper slew threshold, interpolated between runs. x is either over tOUTFast at that load. The model's xb is the upper break of the bend in the model of commit cebfed7, where the curves of that configuration have one. These runs scored the bend's form, so they are a selection set.

| drive | load (fF) | c | tOUTFast (ps) | bend (ps) | bend x | ramp's end (ps) | ramp's end x | model xb |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.5 | 0.683 | 32.82 | 141.3 | 4.31 | 144.7 | 4.41 | - |
| 1 | 2.74 | 0.283 | 79.39 | 274.0 | 3.45 | 279.0 | 3.51 | - |
| 2 | 0.5 | 0.814 | 27.96 | 128.6 | 4.60 | 130.3 | 4.66 | - |
| 2 | 3.29 | 0.399 | 56.99 | 28.3 | 0.50 | 215.1 | 3.77 | - |
| 4 | 0.5 | 0.898 | 25.55 | 128.6 | 5.03 | 122.8 | 4.81 | - |
| 4 | 3.99 | 0.525 | 43.70 | 170.7 | 3.91 | 176.7 | 4.04 | - |
| 8 | 0.5 | 0.944 | 23.31 | 88.1 | 3.78 | 87.4 | 3.75 | 3.72 |
| 8 | 4.72 | 0.642 | 34.27 | 128.6 | 3.75 | 122.5 | 3.58 | 3.58 |
| 16 | 0.5 | 0.971 | 22.63 | 88.1 | 3.89 | 84.6 | 3.74 | 3.74 |
| 16 | 5.24 | 0.763 | 28.79 | 106.4 | 3.70 | 105.3 | 3.66 | 3.64 |
