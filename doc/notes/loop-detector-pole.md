# A faster detector pole does not shorten the loop's tails

The supply holds (6 us) and the trim-step settle (9 us) are the longest parts of the trimmed bench, and the plan puts the slow tail after a step on the doublet that is left where the zero of R_z C_I parts from the detector pole, (f/2) ln(1 + C_S/C_H), about 0.76 Mrad/s with C_H = 10 C_S. A pole twice as fast should halve that tail and let the phases shrink.

Scratch copies of the trimmed bench's phased decks of the clean-clone CI run of commit eed5373 (extracted amplifier, the cells of that commit, the same codes and timeline) were run with C_H and C_R cut from four 2.5 pF plates to two and R_z shortened from 50 um to 26 um, which keeps the zero on the faster pole. The table compares them with the CI run's own decks.

| Figure | tt, C_H = 10 pF | tt, C_H = 5 pF | ss_cold, C_H = 10 pF | ss_cold, C_H = 5 pF |
|---|---|---|---|---|
| lock_us | 5.09 | 3.52 | 5.41 | 4.55 |
| overshoot_pct | 7.97 | 5.33 | 12.58 | 5.39 |
| supply_shift_pct | 0.035 | 0.096 | 0.041 | 0.163 |
| ripple_pp_pct | 0.462 | 0.619 | 0.727 | 0.819 |
| period spread before the ripple (% p-p) | 0.053 | 0.098 | 0.092 | 0.158 |
| window drift 6 us after the first supply ramp (%) | 0.0020 | 0.0082 | 0.0014 | 0.0064 |
| window drift 6 us after the trim step (%) | 0.0098 | 0.0101 | 0.0040 | 0.0015 |

Lock and overshoot improve, but the tails after the supply ramps and the trim step are no shorter, and the windows move more because the larger sawtooth on vc reaches the clock. The supply shift grows three to four times, since the switches' charge now acts on half the capacitance. The ff deck stalled at 8.0 us with the fine gear attempt, and its trapezoidal rerun was stopped when this result was clear. The detector keeps C_H = C_R = 10 pF, and the phase lengths are not set by this pole.
