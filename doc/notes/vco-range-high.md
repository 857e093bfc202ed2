# Top of the VCO range at ss

fmax at ss is 27.6 MHz against the 30 MHz of vco_range_high. At 1.08 V and 105 C the voltage-to-current device MVI carries 2.2 times its vpre current at VCTRL = vdd - 0.3 V (DC, drain at 0.45 V), the smallest step of the five corners (3.6 at ss_cold, 3.0 at ff_hot, 4.7 at tt), because vdd - 0.3 V is only 0.2 V above vpre there and the mobility is lowest. The ring frequency grows as about the 0.75 power of the current, so the top of the range is 1.82 times f_vpre. A ninth finger on MVI (attempt 1, doc/notes/vco-range-high-attempt-1.md) raises fmax at ss only to 29.98 MHz, breaks vco_range_low at ff_hot (8.51 MHz) and raises the gain by 9% at every corner.

Any fix has to leave the loop's gain where it is, so kvco (measured at vpre -/+ 20 mV) and f_vpre must stay within 3% at every corner. Attempts 2 and 3 (doc/notes/vco-range-high-attempt-2.md and -3.md) add a branch in parallel with MVI, between its drain d and vss, which should carry current only above the lock point.

## Attempts

Each attempt was run with the vco bench at all five corners, and its record holds the figures against today's cell.

| Attempt | Change | fmax at ss (MHz) | fmin at ff_hot (MHz) | kvco change at the lock point | Record |
|---|---|---|---|---|---|
| 1 | ninth finger on MVI | 29.98 | 8.51 | +8.5 to +9.2% at every corner | doc/notes/vco-range-high-attempt-1.md |
| 2 | hv NMOS beside MVI, gate on VCTRL | 30.68 | 7.86 | +6.9% at ss, +15.3% at ff_hot | doc/notes/vco-range-high-attempt-2.md |
| 3 | lv NMOS beside MVI with its source lifted by rhigh | 29.65 | 9.59 | up to +7.5%, f_vpre up to +15.9% | doc/notes/vco-range-high-attempt-3.md |

None is kept, and the cell is unchanged. The branches of attempts 2 and 3 already conduct below the lock point at ss and ff_hot (attempt 2) or at every corner (attempt 3).

## Why a threshold branch does not fit at 105 C

At ss, vdd - 0.3 V is 0.18 V above vpre + 20 mV. The branch must add about 12% to the input current there (fmax up 9%) while it stays below about 0.6% of the current at vpre + 20 mV, or its subthreshold slope alone (about 24/V at 105 C, against 4.8/V for MVI) raises kvco by more than 3%. That is a ratio of about 40 over 0.18 V, which even an lv device in weak inversion reaches only if it stays in weak inversion up to the top and its threshold is placed within a few tens of millivolts. The hv device of attempt 2 carries only 21 times more current at vdd - 0.3 V than at vpre. A threshold that is lifted by one Vth (attempt 2) or by a device current into a resistor (attempt 3) also falls faster with temperature and process than vpre does, so the branch turns on below the lock point at ss and ff_hot. DC sweeps of twelve such branches (three hv sizes, an lv device behind a source follower and eight resistor-lift sizes, scratch, all five corners) gave no size that raised fmax at ss by 9% with kvco within 3% at ss and ff_hot.

A fix therefore needs a threshold that follows vpre itself, for example one set by a copy of the bias current, which the VCO has no pin for, or a change to the range definition at ss. Both are outside this cell.
