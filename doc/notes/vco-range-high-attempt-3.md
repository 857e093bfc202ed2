# Top of the VCO range at ss, attempt 3: an lv NMOS with a lifted source

An lv NMOS (w = 2 um, l = 0.5 um, gate on VCTRL) was placed in parallel with MVI, with its source lifted by a rhigh resistor (w = 0.5 um, l = 60 um) that a long NMOS from vdd (w = 0.15 um, l = 40 um, gate on en) feeds, so that the lift sets where the branch starts. The vco bench (1 ns step limit, schematic netlists, the branch added to the netlist by hand) ran at all five corners as scratch runs. The percentages compare with today's cell at the same corner.

| Design | Corner | fmin (MHz) | fmax (MHz) | kvco (MHz/V) | f_vpre (MHz) | Restorer static (uA) | CPU (s) |
|---|---|---|---|---|---|---|---|
| today | tt | 4.017 | 50.93 | 75.68 | 16.284 | 0.0072 | 52.3 |
| today | ss | 3.252 | 27.59 | 56.35 | 15.166 | 0.0064 | 38.2 |
| today | ss_cold | 1.351 | 37.67 | 85.43 | 14.629 | 0.0060 | 50.2 |
| today | ff | 5.524 | 85.07 | 97.90 | 17.402 | 0.0082 | 87.0 |
| today | ff_hot | 7.834 | 39.46 | 64.59 | 17.895 | 0.0195 | 47.8 |
| attempt 3 | tt | 4.220 | 52.89 | 79.73 (+5.4%) | 17.454 (+7.2%) | 0.0080 | 63.9 |
| attempt 3 | ss | 3.792 | 29.65 | 59.35 (+5.3%) | 16.818 (+10.9%) | 0.0076 | 42.6 |
| attempt 3 | ss_cold | 1.353 | 38.65 | 88.67 (+3.8%) | 15.128 (+3.4%) | 0.0063 | 48.4 |
| attempt 3 | ff | 5.549 | 86.77 | 103.19 (+5.4%) | 18.010 (+3.5%) | 0.0080 | 74.8 |
| attempt 3 | ff_hot | 9.589 | 43.17 | 69.44 (+7.5%) | 20.733 (+15.9%) | 0.0191 | 57.0 |

fmax at ss reaches only 29.65 MHz, fmin at ff_hot rises to 9.59 MHz, above its 8 MHz limit, and f_vpre moves by up to 15.9%. The branch conducts well below the lock point at every corner, because the lift falls with temperature and process faster than vpre.

| Corner | vpre (V) | VCTRL at lock (V) | Onset (V) |
|---|---|---|---|
| tt | 0.512 | 0.508 | 0.305 (203 mV below) |
| ss | 0.577 | 0.592 | 0.227 (365 mV below) |
| ss_cold | 0.550 | 0.566 | 0.443 (123 mV below) |
| ff | 0.454 | 0.440 | 0.371 (69 mV below) |
| ff_hot | 0.479 | 0.449 | below 0.2 |
