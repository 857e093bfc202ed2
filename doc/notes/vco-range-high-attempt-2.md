# Top of the VCO range at ss, attempt 2: an hv NMOS beside MVI

An hv NMOS (w = 1 um, l = 0.45 um, gate on VCTRL) was placed in parallel with MVI, between its drain d and vss, so that its higher threshold would keep it off near the lock point and add current only toward the top of the range. The vco bench (1 ns step limit, schematic netlists, the branch added to the netlist by hand) ran at all five corners as scratch runs. The percentages compare with today's cell at the same corner.

| Design | Corner | fmin (MHz) | fmax (MHz) | kvco (MHz/V) | f_vpre (MHz) | Restorer static (uA) | CPU (s) |
|---|---|---|---|---|---|---|---|
| today | tt | 4.017 | 50.93 | 75.68 | 16.284 | 0.0072 | 52.3 |
| today | ss | 3.252 | 27.59 | 56.35 | 15.166 | 0.0064 | 38.2 |
| today | ss_cold | 1.351 | 37.67 | 85.43 | 14.629 | 0.0060 | 50.2 |
| today | ff | 5.524 | 85.07 | 97.90 | 17.402 | 0.0082 | 87.0 |
| today | ff_hot | 7.834 | 39.46 | 64.59 | 17.895 | 0.0195 | 47.8 |
| attempt 2 | tt | 4.017 | 61.06 | 76.89 (+1.6%) | 16.328 (+0.3%) | 0.0075 | 56.9 |
| attempt 2 | ss | 3.253 | 30.68 | 60.26 (+6.9%) | 15.374 (+1.4%) | 0.0066 | 61.1 |
| attempt 2 | ss_cold | 1.351 | 38.95 | 85.47 (+0.0%) | 14.630 (+0.0%) | 0.0060 | 52.4 |
| attempt 2 | ff | 5.524 | 106.34 | 98.25 (+0.4%) | 17.413 (+0.1%) | 0.0076 | 93.0 |
| attempt 2 | ff_hot | 7.856 | 48.80 | 74.45 (+15.3%) | 18.510 (+3.4%) | 0.0194 | 58.7 |

The branch meets every vco row at every corner, with 30.68 MHz at ss, but it already conducts below the lock point at ss and ff_hot, where it raises kvco by 6.9% and 15.3% and f_vpre at ff_hot by 3.4%. The onset below is the VCTRL at which the branch carries 80 nA (1% of MVI's current at vpre), from a DC sweep with d held at 0.45 V, and the lock point is where the bench's ring runs at 16 MHz.

| Corner | vpre (V) | VCTRL at lock (V) | Onset (V) |
|---|---|---|---|
| tt | 0.512 | 0.508 | 0.552 (44 mV above lock) |
| ss | 0.577 | 0.592 | 0.550 (42 mV below) |
| ss_cold | 0.550 | 0.566 | 0.676 (110 mV above) |
| ff | 0.454 | 0.440 | 0.531 (91 mV above) |
| ff_hot | 0.479 | 0.449 | 0.401 (48 mV below) |
