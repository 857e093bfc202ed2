# Top of the VCO range at ss

fmax at ss is 27.6 MHz against the 30 MHz of vco_range_high. At 1.08 V and 105 C the voltage-to-current device MVI carries 2.2 times its vpre current at VCTRL = vdd - 0.3 V (DC, drain at 0.45 V), the smallest step of the five corners (3.6 at ss_cold, 3.0 at ff_hot, 4.7 at tt), because vdd - 0.3 V is only 0.2 V above vpre there and the mobility is lowest. The ring frequency grows as about the 0.75 power of the current, so the top of the range is 1.82 times f_vpre. A ninth finger on MVI raises fmax but breaks vco_range_low at ff_hot.

Any fix has to leave the loop's gain where it is, so kvco (measured at vpre -/+ 20 mV) and f_vpre must stay within 3% at every corner. The attempts below add a branch in parallel with MVI, between its drain d and vss, which should carry current only above the lock point.

## Attempts

Attempt 1 is an hv NMOS (w=1u, l=0.45u, gate on VCTRL), whose higher threshold should keep it off near vpre. Attempt 2 is an lv NMOS (w=2u, l=0.5u, gate on VCTRL) whose source is lifted by a rhigh resistor (w=0.5u, l=60u) that a long NMOS from vdd (w=0.15u, l=40u, gate on en) feeds.

Scratch runs of the vco testbench (1 ns step limit, schematic netlists, branch added to the netlist by hand). The figures for today's cell at tt, ss and ff_hot are from signoff sim, the others from scratch runs of the same deck. The percentages compare with today's cell at the same corner.

| Design | Corner | fmin (MHz) | fmax (MHz) | kvco (MHz/V) | f_vpre (MHz) | Restorer static (uA) | CPU (s) |
|---|---|---|---|---|---|---|---|
| today | tt | 4.017 | 50.93 | 75.68 | 16.284 | 0.0072 | 52.3 |
| today | ss | 3.252 | 27.59 | 56.35 | 15.166 | 0.0064 | 38.2 |
| today | ss_cold | 1.351 | 37.67 | 85.43 | 14.629 | 0.0060 | 50.2 |
| today | ff | 5.524 | 85.07 | 97.90 | 17.402 | 0.0082 | 87.0 |
| today | ff_hot | 7.834 | 39.46 | 64.59 | 17.895 | 0.0195 | 47.8 |
| 1 | tt | 4.017 | 61.06 | 76.89 (+1.6%) | 16.328 (+0.3%) | 0.0075 | 56.9 |
| 1 | ss | 3.253 | 30.68 | 60.26 (+6.9%) | 15.374 (+1.4%) | 0.0066 | 61.1 |
| 1 | ss_cold | 1.351 | 38.95 | 85.47 (+0.0%) | 14.630 (+0.0%) | 0.0060 | 52.4 |
| 1 | ff | 5.524 | 106.34 | 98.25 (+0.4%) | 17.413 (+0.1%) | 0.0076 | 93.0 |
| 1 | ff_hot | 7.856 | 48.80 | 74.45 (+15.3%) | 18.510 (+3.4%) | 0.0194 | 58.7 |
| 2 | tt | 4.220 | 52.89 | 79.73 (+5.4%) | 17.454 (+7.2%) | 0.0080 | 63.9 |
| 2 | ss | 3.792 | 29.65 | 59.35 (+5.3%) | 16.818 (+10.9%) | 0.0076 | 42.6 |
| 2 | ss_cold | 1.353 | 38.65 | 88.67 (+3.8%) | 15.128 (+3.4%) | 0.0063 | 48.4 |
| 2 | ff | 5.549 | 86.77 | 103.19 (+5.4%) | 18.010 (+3.5%) | 0.0080 | 74.8 |
| 2 | ff_hot | 9.589 | 43.17 | 69.44 (+7.5%) | 20.733 (+15.9%) | 0.0191 | 57.0 |

Attempt 1 meets every vco row at every corner, but kvco rises by 6.9% at ss and 15.3% at ff_hot, and f_vpre by 3.4% at ff_hot. Attempt 2 misses fmax at ss and fmin at ff_hot and moves f_vpre by up to 16%. Neither is kept, and the cell is unchanged.

## Where the branches start to conduct

The lock point below is where the vco testbench's ring runs at 16 MHz, taken from f_vpre and kvco of today's cell. The onset is the VCTRL at which the branch carries 80 nA (1% of the MVI current at vpre), from a DC sweep with d held at 0.45 V.

| Corner | vpre (V) | VCTRL at lock (V) | Onset, attempt 1 (V) | Onset, attempt 2 (V) |
|---|---|---|---|---|
| tt | 0.512 | 0.508 | 0.552 (44 mV above lock) | 0.305 (203 mV below) |
| ss | 0.577 | 0.592 | 0.550 (42 mV below) | 0.227 (365 mV below) |
| ss_cold | 0.550 | 0.566 | 0.676 (110 mV above) | 0.443 (123 mV below) |
| ff | 0.454 | 0.440 | 0.531 (91 mV above) | 0.371 (69 mV below) |
| ff_hot | 0.479 | 0.449 | 0.401 (48 mV below) | below 0.2 |

## Why a threshold branch does not fit at 105 C

At ss, vdd - 0.3 V is 0.18 V above vpre + 20 mV. The branch must add about 12% to the input current there (fmax up 9%) while it stays below about 0.6% of the current at vpre + 20 mV, or its subthreshold slope alone (about 24/V at 105 C, against 4.8/V for MVI) raises kvco by more than 3%. That is a ratio of about 40 over 0.18 V, which even an lv device in weak inversion reaches only if it stays in weak inversion up to the top and its threshold is placed within a few tens of millivolts. The hv device of attempt 1 carries only 21 times more current at vdd - 0.3 V than at vpre. A threshold that is lifted by one Vth (attempt 1) or by a device current into a resistor (attempt 2) also falls faster with temperature and process than vpre does, so the branch turns on below the lock point at ss and ff_hot. DC sweeps of twelve such branches (three hv sizes, an lv device behind a source follower and eight resistor-lift sizes, scratch, all five corners) gave no size that raised fmax at ss by 9% with kvco within 3% at ss and ff_hot.

A fix therefore needs a threshold that follows vpre itself, for example one set by a copy of the bias current, which the VCO has no pin for, or a change to the range definition at ss. Both are outside this cell.
