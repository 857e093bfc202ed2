# Mirror ratio matching in pqc_bias

The locked frequency follows I_SC/I_R one for one, so the mismatch between the I_SC and I_R mirror devices (MP1S and MP1R) stays on every part after trim. The diode is common to both outputs and drops out of the ratio, and the cascodes add little while the mirror devices stay saturated. The ratio's sigma is then close to sqrt(2) times the threshold sigma of one output device times its gm/I. The kit draws the PMOS threshold with 2.2 mV um over the root of the gate area, plus a mobility term and width and length offsets of a few nanometres that are negligible at these sizes.

Long output units meet the sigma but put a large gate area on the mirror's gate line gp. The diode alone charges that line after enable, so the cell runs its diode at the current of twenty output fingers on short fingers of the outputs' width and w/l. Its transconductance is ten times that of a diode at the outputs' length, while the gate area on gp stays as it was, and I_R settles within 0.9 us of enable at every corner.

## Bench and rows

`benches/mirror_mc.sp` runs pqc_bias alone. I_R flows into a kit rppd of about 160 kOhm, so the string top follows the res corner (0.44 V at tt), and I_SC flows into a source at 0.35 V, the detector's level at code 15. The bench prints `ratio_pct` = 100 (I_SC/I_R - 1), both currents, `gm_id_out` of MP1R, `headroom_mv` and `start_us`. The headroom is the smallest vds - vdss from the PSP operating point over MP1D, MP2D, MP1R, MP2R, MP1S, MP2S and the diode's leg MNR. MNRS is left out because its gate is at the supply and it works as a switch. ngspice falls back to a transient operating point when the DC one fails, so the bench turns that fallback off and stops on a failed operating point or an unread device parameter.

`start_us` is read from a 4 us transient of the same load after the operating point. EN is low until 0.2 us (the DC value of its source is the supply, so the operating point is unchanged), and `start_us` is the last time, from enable, at which I_R is more than 1% away from its operating-point value. The transient's step is at most 10 ns, which is also the resolution of the figure. A run whose I_R is still outside the band at 3.9 us fails. No row judges `start_us` yet.

| Row | Figure | Limit | Where |
|---|---|---|---|
| mirror_ratio_sigma | sigma of ratio_pct over 40 fixed-seed samples | at most 0.2% | tt and ss_cold |
| mirror_headroom | headroom_mv | at least 0 mV | every corner at 1.08 V |

Mismatch is largest at -40 C, where gm/I is highest, so the samples run at ss_cold as well as at tt.

## First cut

The first cut had every PMOS finger at w = 4 um, l = 4 um, with an rhigh of 55 um for the cascode bias (about 0.2 V at 1.12 uA). The mirror devices sat in moderate inversion (gm/I of 14 /V at tt and 16.7 /V at ss_cold), and the sigma came out at 0.473% at tt and 0.567% at ss_cold. The headroom was also negative at 1.08 V at ss (-2.9 mV) and ff_hot (-64.9 mV). There, MP1D, MP1R and MP1S left saturation because the drop of rhigh falls with temperature (from 173 mV at -40 C to 125 mV at 105 C at ff), while vdss of the mirror devices rises.

## Longer units

Attempts 1 to 3 were run with the bench's own deck on scratch netlists, with the same seeds and corner decks that signoff writes. These scratch runs gave the first cut's figures to the last digit printed. The long sizes were run through `signoff sim`.

| Attempt | Mirror fingers | Cascode fingers | RC | Sigma tt | Sigma ss_cold | Headroom at 1.08 V |
|---|---|---|---|---|---|---|
| first cut | 4u x 4u | 4u x 4u | rhigh 55 um | 0.473% | 0.567% | -64.9 to 55.7 mV |
| 1 | 4u x 16u | 4u x 16u | rhigh 55 um | 0.112% | 0.168% | -137.3 to -36.2 mV |
| 2 | 4u x 4u | 4u x 4u | rppd 300 to 500 um | not run | not run | best -0.4 mV (400 um) |
| 3 | 4u x 16u | 16u x 1u | rppd 150 um | 0.146% | 0.166% | 36.9 to 71.2 mV |
| 4 | 6u x 20u | 16u x 1u | rppd 150 um | 0.113% | 0.129% | 48.7 to 67.7 mV |

Attempt 1 follows the plan's longer units at the same width, but its sigma means little because the mirror devices were out of saturation at every corner. Attempt 2 shows the limit of the low-voltage cascode. For both the mirror device and the diode's cascode to be saturated, the diode's vsg must exceed the sum of the two vdss, and at ff_hot that left no margin with identical fingers. Short, wide cascode fingers lower the cascode's vdss and vsg, which gives the longer mirror fingers room at every corner. Attempt 3 meets the budget with 17% margin at ss_cold, and attempt 4 widens the mirror fingers to 6 um at l = 20 um for a margin of 35%. The plan's gm/I of 5 /V was not reached. Longer fingers pull the gate node down, and at ss and 105 C the leg MNR, whose vdss is 0.34 V, then leaves saturation.

rppd replaces rhigh in RC because its small temperature coefficient keeps the cascode bias at 105 C.

## Slow start of the long units

Attempt 4 multiplies the gate area on gp from 192 to 1,440 um2, which the diode's 1.12 uA must charge after enable. Both the slew after enable and the final settling (gp's capacitance over the diode's gm) grow with it. In a scratch transient of the bench's load at tt, I_R came within 1% of its final value 7.9 us after enable instead of 1.3 us (4.8 us with attempt 3). In the loop, lock at tt moved from 3.3 to 6.4 us (sim bench, scratch run), and the trim search at ff, which then read the clock 4.7 to 5.7 us after the start, read 19.82 MHz instead of 20.02 MHz and chose code 29 instead of 30. The cell went back to 4u x 4u mirror fingers (with the short cascode fingers and the rppd of attempt 4), which left the sigma at 0.476% at tt and 0.556% at ss_cold and the row pending.

## Fast start

The settling time of gp is close to C_gp / gm_D, where gm_D is the diode's transconductance, so the diode's current was raised instead of adding a start circuit. A pull-down that lets go before the mirror settles has to stop within about 1 mV of gp's final level (1% of current at gm/I of 9 /V), and a follower on gp needs a second high-impedance node inside the diode's loop. Exchanging the outputs every detector cycle needs the detector's clock in the bias cell.

The diode is five fingers of 5.94u x 5u, the outputs' finger width and w/l at a quarter of their length, and carries 11 uA, the current of twenty output fingers. Its own gate area is 149 um2, so gp carries 1,349 um2 in all, against 1,440 um2 in attempt 4 with ten times the diode gm. Everything on the diode leg scales with the current.

- MNR is ten fingers of 0.56u x 8u, each the 1.12 uA finger of the first cut. One 2.8 um finger carried 5.93 uA instead of 5.6 uA, because narrow fingers (MD is 0.5 um wide) have a higher threshold.
- MP2D is ten cascode fingers of 16u x 0.5u, at the output cascodes' current per w/l.
- RC is 15 um of rppd, which keeps the cascode bias at 86 mV.
- MNRS is 10 um wide.

At enable, MNRS lifts the drain of MNR from 0 V to about 0.4 V, and the channel charge that MNR gives up on leaving the linear region lifts vpre. With ten fingers this stepped vpre from 0.577 to 0.608 V at ss. I_R then overshot by 1.5% and fell back with the time constant of RF and CF, and vpre also carries the filter's precharge level. The dummy MNC (three fingers of 0.56u x 8u, gate on vpre, drain and source on enb) forms its channel as enb falls and takes that charge back. Both charges scale with the overdrive on vpre, so the cancellation holds across the corners. With MNC, vpre settles to 0.5833 V 5 ns after enable at ss, as with the first cut (0.5834 V).

The transients below are scratch runs of the bench's load with EN stepped at 0.2 us (scratch netlists, the corner's supply, 1 ns step limit). The figure is the time after enable at which I_R last left 1% of its value at 6 us.

| Attempt | Diode | Diode current | I_R settling after enable | Note |
|---|---|---|---|---|
| 4u x 4u cell | 2 x 4u x 4u | 1.12 uA | 1.08 tt, 1.17 ss, 1.09 ss_cold, 0.98 ff, 1.08 ff_hot us | reference |
| attempt 4 | 2 x 6u x 20u | 1.12 uA | 7.86 us at tt | |
| 5 | 10 x 1.5u x 5u, MNR one 2.8u finger | 5.93 uA | 1.43 us at tt | I_R 2.703 uA, -4.7% |
| 6 | 20 x 1.5u x 5u, MNR one 5.6u finger | 12.9 uA | 0.91 us at tt | I_R 2.927 uA, +3.2% |
| 7 | 5 x 6u x 5u, MNR ten 0.56u fingers | 11.1 uA | 0.66 tt, 1.22 ss, 0.64 ss_cold, 0.62 ff, 1.10 ff_hot us | vpre step, I_R overshoot 1.5% at ss |
| 7 with MNC of 2, 3, 4 fingers | as 7 | 11.1 uA | 0.80, 0.87, 0.96 us at ss | 3 fingers restore the first cut's vpre step |
| final | 5 x 5.94u x 5u, MNC of 3 fingers | 11.1 uA | 0.81 tt, 0.88 ss, 0.76 ss_cold, 0.74 ff, 0.86 ff_hot us | |

The final diode width (5.94 um against 6 um) brings I_R back to the first cut's level within 0.7% at every corner. The current of the diode's leg adds about 10 uA to the supply (16.9 against 6.8 uA drawn by the bench's cell at tt and 1.2 V), so the block should draw about 51 uA against the limit of 200 uA. The sim bench was not run.

## Final sizes

| Device | Size | Role |
|---|---|---|
| MP1D | w = 29.7u, l = 5u, ng = 5 | diode, 11 uA |
| MP2D | w = 160u, l = 0.5u, ng = 10 | cascode of the diode |
| RC | rppd, w = 0.5u, l = 15u | 86 mV of cascode bias at tt |
| MNRS | w = 10u, l = 0.5u | enable and drain cascode of the leg |
| MNR | w = 5.6u, l = 8u, ng = 10 | diode current from vpre |
| MNC | w = 1.68u, l = 8u, ng = 3 | channel dummy on vpre |
| MP1R, MP1S | w = 30u, l = 20u, ng = 5 | I_R and I_SC, five units each |
| MP2R, MP2S | w = 80u, l = 1u, ng = 5 | output cascodes |

The gm/I of MP1R is 8.6 /V at tt and 9.9 /V at ss_cold.

## Results

Every figure below is from `signoff sim signoff/pipquietclock.toml mirror_mc -j 1 --corner CORNER` on the schematic. The mismatch runs are at the corner's supply. Sigma and the start range are over the 40 samples, and the other figures are from the nominal run at 1.08 V.

| Corner | Sigma of ratio_pct | Headroom at 1.08 V | Limiting device | ratio_pct at 1.08 V | start_us at 1.08 V | start_us, 40 samples |
|---|---|---|---|---|---|---|
| tt | 0.110% | 51.9 mV | MP1D | 0.0016 | 0.81 | 0.79 to 0.82 |
| ss | 0.098% | 56.7 mV | MNR | 0.0114 | 0.87 | 0.86 to 0.88 |
| ss_cold | 0.125% | 58.8 mV | MP1D | 0.0021 | 0.75 | 0.74 to 0.77 |
| ff | 0.124% | 43.3 mV | MP1D | 0.0010 | 0.74 | 0.72 to 0.75 |
| ff_hot | 0.099% | 46.7 mV | MP1D | 0.0052 | 0.86 | 0.84 to 0.87 |

With the 4u x 4u cell, the same runs gave a sigma of 0.476% at tt and 0.556% at ss_cold, a headroom of 28.9, 29.2, 43.0, 27.5 and 14.1 mV and a ratio_pct of 0.0036, 0.0143, 0.0054, 0.0023 and 0.0067 (tt, ss, ss_cold, ff, ff_hot). That cell in the new bench (scratch copy of the 1.08 V decks) gives a start_us of 1.08, 1.16, 1.09, 0.99 and 1.07 us. The nominal ratio moves by 0.0013 to 0.0032 percentage points at 1.08 V, and by the same amount at each corner's own supply (scratch operating points), where I_R moves by -0.6% (ss) to +0.7% (ff).

A run of the bench at one corner (40 samples and the 1.08 V run) took 11.2 to 13.8 s of CPU before the transient was added and 16.6 to 24.2 s after it. Loop transients and other work shared the machine during the second set, so the two sets are not timed under the same load.

## Effect on the loop

The trimmed bench's phased decks (signoff's folders for tt, ff and ss_cold, with their headers, cells and fixture copied to a scratch folder) were run to 8 us at each corner's trimmed code, once with the 4u x 4u cell and once with the final cell in the same deck. The amplifier is the extracted one in those cells. Every run used the first attempt of the loop benches (gear, 0.25 ns, reltol 1e-4), and none stalled. The lock time is measured as in the trimmed bench (two-period track, within 1% of the mean over 7 to 8 us), and the departure is the largest of the mean frequencies over successive 0.25 us windows from enable, against 16 MHz.

| Corner, code | Bias | Final frequency | Lock after enable | Largest departure from 16 MHz | Window | CPU |
|---|---|---|---|---|---|---|
| tt, 15 | 4u x 4u | 16.0254 MHz | 5.09 us | 33.5% | 2.70 to 2.95 us | 326 s |
| tt, 15 | final | 16.0249 MHz | 5.15 us | 34.0% | 2.70 to 2.95 us | 389 s |
| ff, 30 | 4u x 4u | 15.9892 MHz | 4.55 us | 45.9% | 2.45 to 2.70 us | 371 s |
| ff, 30 | final | 15.9888 MHz | 4.49 us | 46.0% | 2.45 to 2.70 us | 433 s |
| ss_cold, 4 | 4u x 4u | 15.8952 MHz | 5.41 us | 38.0% | 2.45 to 2.70 us | 341 s |
| ss_cold, 4 | final | 15.8936 MHz | 5.39 us | 37.5% | 2.45 to 2.70 us | 398 s |

At ss_cold the window from 2.20 to 2.45 us holds only two rising edges, whose single period gives 10.1 MHz (4u x 4u) and 10.2 MHz (final), so it does not set the departure. The start of the loop follows the amplifier's late PMOS cascode bias (loop-start-dip.md), which the bias cell does not change, and the window frequencies of the two cells agree within 0.08 MHz at tt and ff and within 0.3 MHz at ss_cold from enable on. The final frequency moves by 0.003% at tt, 0.003% at ff and 0.010% at ss_cold.

The trim search decks of the same folders (code 15, 1.2 V, 27 C, 10 us, the search's first attempt, trapezoidal at 0.4 ns) were run at tt and ff with the final cell, and neither stalled. The window from 9 to 10 us read 16.01367 MHz at tt and 20.00969 MHz at ff, against 16.01413 and 20.01109 MHz in the signoff run that wrote the folders with the 4u x 4u cell, so the search picks code 15 and code 30 as before. They took 365 and 415 s of CPU.
