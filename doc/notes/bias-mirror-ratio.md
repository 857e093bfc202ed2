# Mirror ratio matching in pqc_bias

The locked frequency follows I_SC/I_R one for one, so the mismatch between the I_SC and I_R mirror devices (MP1S and MP1R) stays on every part after trim. The diode is common to both outputs and drops out of the ratio, and the cascodes add little while the mirror devices stay saturated. The ratio's sigma is then close to sqrt(2) times the threshold sigma of one output device times its gm/I. The kit draws the PMOS threshold with 2.2 mV um over the root of the gate area, plus a mobility term and width and length offsets of a few nanometres that are negligible at these sizes.

## Bench and rows

`benches/mirror_mc.sp` runs pqc_bias alone. I_R flows into a kit rppd of about 160 kOhm, so the string top follows the res corner (0.44 V at tt), and I_SC flows into a source at 0.35 V, the detector's level at code 15. The bench prints `ratio_pct` = 100 (I_SC/I_R - 1), both currents, `gm_id_out` of MP1R and `headroom_mv`. The headroom is the smallest vds - vdss from the PSP operating point over MP1D, MP2D, MP1R, MP2R, MP1S, MP2S and the diode's leg MNR. MNRS is left out because its gate is at the supply and it works as a switch. ngspice falls back to a transient operating point when the DC one fails, so the bench turns that fallback off and stops on a failed operating point or an unread device parameter.

| Row | Figure | Limit | Where |
|---|---|---|---|
| mirror_ratio_sigma | sigma of ratio_pct over 40 fixed-seed samples | at most 0.2% | tt and ss_cold |
| mirror_headroom | headroom_mv | at least 0 mV | every corner at 1.08 V |

Mismatch is largest at -40 C, where gm/I is highest, so the samples run at ss_cold as well as at tt.

## First cut

The first cut had every PMOS finger at w = 4 um, l = 4 um, with an rhigh of 55 um for the cascode bias (about 0.2 V at 1.12 uA). The mirror devices sat in moderate inversion (gm/I of 14 /V at tt and 16.7 /V at ss_cold), and the sigma came out at 0.473% at tt and 0.567% at ss_cold. The headroom was also negative at 1.08 V at ss (-2.9 mV) and ff_hot (-64.9 mV). There, MP1D, MP1R and MP1S left saturation because the drop of rhigh falls with temperature (from 173 mV at -40 C to 125 mV at 105 C at ff), while vdss of the mirror devices rises.

## Attempts

Attempts 1 to 3 were run with the bench's own deck on scratch netlists, with the same seeds and corner decks that signoff writes. These scratch runs gave the first cut's figures to the last digit printed. The final sizes were run through `signoff sim`.

| Attempt | Mirror fingers | Cascode fingers | RC | Sigma tt | Sigma ss_cold | Headroom at 1.08 V |
|---|---|---|---|---|---|---|
| first cut | 4u x 4u | 4u x 4u | rhigh 55 um | 0.473% | 0.567% | -64.9 to 55.7 mV |
| 1 | 4u x 16u | 4u x 16u | rhigh 55 um | 0.112% | 0.168% | -137.3 to -36.2 mV |
| 2 | 4u x 4u | 4u x 4u | rppd 300 to 500 um | not run | not run | best -0.4 mV (400 um) |
| 3 | 4u x 16u | 16u x 1u | rppd 150 um | 0.146% | 0.166% | 36.9 to 71.2 mV |
| final | 6u x 20u | 16u x 1u | rppd 150 um | 0.113% | 0.129% | 48.7 to 67.7 mV |

Attempt 1 follows the plan's longer units at the same width, but its sigma means little because the mirror devices were out of saturation at every corner. Attempt 2 shows the limit of the low-voltage cascode. For both the mirror device and the diode's cascode to be saturated, the diode's vsg must exceed the sum of the two vdss, and at ff_hot that left no margin with identical fingers. Short, wide cascode fingers lower the cascode's vdss and vsg, which gives the longer mirror fingers room at every corner. Attempt 3 meets the budget with 17% margin at ss_cold. The final sizes widen the mirror fingers to 6 um at l = 20 um for a margin of 35%. The plan's gm/I of 5 /V was not reached. Longer fingers pull the gate node down, and at ss and 105 C the leg MNR, whose vdss is 0.34 V, then leaves saturation.

## Final sizes

| Device | Size | Role |
|---|---|---|
| MP1D | w = 12u, l = 20u, ng = 2 | diode, two units |
| MP2D | w = 32u, l = 1u, ng = 2 | cascode of the diode |
| MP1R, MP1S | w = 30u, l = 20u, ng = 5 | I_R and I_SC, five units each |
| MP2R, MP2S | w = 80u, l = 1u, ng = 5 | output cascodes |
| RC | rppd, w = 0.5u, l = 150u | 86 mV of cascode bias at tt |

rppd replaces rhigh in RC because its small temperature coefficient keeps the cascode bias at 105 C. The NMOS legs are unchanged, and I_R and I_SC are both 2.800 uA at tt and 1.2 V. The gm/I of MP1R is 8.6 /V at tt and 10.0 /V at ss_cold.

| Corner | Headroom at 1.08 V, first cut | Headroom at 1.08 V, final | Limiting device, final |
|---|---|---|---|
| tt | 22.1 mV | 60.5 mV | MP1D |
| ss | -2.9 mV | 57.9 mV | MNR |
| ss_cold | 55.7 mV | 67.7 mV | MP1D |
| ff | 28.4 mV | 52.8 mV | MP1D |
| ff_hot | -64.9 mV | 48.7 mV | MP2D |

## Effect on the loop

The loop benches were not run after the change. At each corner's own supply, the bench gives the following change of the currents from the first cut.

| Corner | I_R | I_SC | I_SC/I_R |
|---|---|---|---|
| tt, 1.2 V | -0.13% | -0.14% | -0.003% |
| ss, 1.08 V | -0.35% | -0.36% | -0.006% |
| ss_cold, 1.08 V | +1.62% | +1.62% | -0.002% |
| ff, 1.32 V | -0.19% | -0.19% | -0.001% |
| ff_hot, 1.08 V | -1.34% | -1.36% | -0.020% |

The nominal ratio moves by at most 0.02%, so the locked frequency should move by no more than that. The common change of the two currents moves the tap and vc together and cancels in the frequency to first order.

The mirror gate area grew from 192 to 1440 um2. The gate is held at the supply while EN is low and is pulled down by the 1.12 uA leg after enable, so the bias now starts more slowly. In a scratch transient of the bench's load at tt, I_R came within 1% of its final value 1.3 us after enable with the first cut and 7.9 us after enable with the final sizes (4.8 us with attempt 3). The loop's lock time and start excursion must therefore be checked again with the trimmed bench.

A run of the bench at one corner (40 samples and the headroom run) takes 12 to 14 s of CPU, and all five corners of the headroom row take under 3 s.

## Start-up cost, and the sizes kept for now

The final sizes multiply the gate area on gp from 192 to 1,440 um2, which the diode's 1.12 uA must charge after enable. In the loop, the bias then settles about 7.9 us after enable instead of 1.3 us, lock at tt moved from 3.3 to 6.4 us (sim bench, scratch run), and the trim search at ff, which reads the clock 4.7 to 5.7 us after the start, read 19.82 MHz instead of 20.02 MHz and chose code 29 instead of 30. A search that reads a clock still moving with the bias is no trim, so the long units wait for a faster start (for example a diode branch with the output units' current, or the exchange of the two outputs every detector cycle, which needs no larger devices).

The cell keeps the first cut's 4u x 4u mirror fingers with the short, wide cascode fingers and the rppd cascode bias of the final attempt. That alone brings the headroom at 1.08 V to 14.1 mV at ff_hot, 27.5 at ff, 28.9 at tt, 29.2 at ss and 43.0 at ss_cold (scratch signoff sim of the mirror_mc bench), and leaves the sigma at 0.476% at tt and 0.556% at ss_cold, so mirror_ratio_sigma stays on the pending list with this reason.
