# Settling profile of the locked loop

The settling profile is the time from a disturbance until two consecutive 1 us windows of the clock, each an even count of periods from one detector phase, agree within 0.02%. It is read by `tools/settling_profile.py` from the clock of the trimmed bench's phased run, with the phase boundaries of that run. A phase reads "not within the phase" when its last window still moved more than 0.02%.

## Before the switched-capacitor zero

Phased runs of the trimmed bench at commit bc68ccd (R_z of rppd, C_2 = 2 pF, one enable buffer in each cell), schematic cells with the amplifier extracted, `signoff sim signoff/pipquietclock.toml trimmed --corner C --at temp=T --samples 0`. The phases were lock 12 us, ripple 5 us, two supply holds of 6.5 us from the start of each ramp, and 9 us after the trim step at the last supply end.

| Corner (code) | Enable | Supply ramp 1 | Supply ramp 2 | Trim step | Overshoot |
|---|---|---|---|---|---|
| tt (15) | 7.38 us | 5.33 us | 5.43 us | 6.13 us | 8.05% |
| ss (4) | 9.42 us | 5.33 us | 4.68 us | 7.21 us | 0.04% |
| ff (30) | 7.56 us | 5.53 us | 5.28 us | 5.38 us | 19.36% |

## After the switched-capacitor zero

Phased runs at commit 5f4ed2c (C_z switched on the detector's phases, C_2 = 1 pF, one run-enable buffer, the comparator restorer, the PTAT amplifier bias), same command. The trim step now follows a return to the corner's own supply, held 3 us, which was too short: the return window moved 0.009% at tt, 0.47% at ss and 0.21% at ff.

| Corner (code) | Enable | Supply ramp 1 | Supply ramp 2 | Return ramp | Trim step | Overshoot |
|---|---|---|---|---|---|---|
| tt (15) | 7.61 us | 4.67 us | 5.24 us | over 3 us | 5.00 us | 3.51% |
| ss (4) | 10.75 us | over 6.5 us | 6.18 us | over 3 us | 8.04 us | 0.05% |
| ff (30) | 7.90 us | 5.37 us | 5.11 us | over 3 us | 4.96 us | 14.27% |

The zero now sits on the detector pole at every corner (filter bench, zero_ratio 0.978 to 1.023), and the trim step settles about 1 us sooner at tt and ff. The profile did not shorten as a whole, for two reasons that the zero does not touch. After enable the mirror currents and with them the tap and the detector node rise with the reference pole (R_tap plus the selector) C_R of about 1.35 us, so the frequency follows the residue of the two poles' mismatch for about eight of those time constants (a probed run at tt shows the tap 0.4% below its final value 8 us after enable). At ss the crossover is the lowest of all corners, about 0.9 Mrad/s, and a supply ramp of 120 mV moves the ring 1.4% at once, which decays with about 1.1 us and then more slowly.

## Final filter, all five corners

Phased runs at commit 9f4d4f1 (C_I = 14 pF, C_z = 1.4 pF, C_2 = 2 pF, `signoff sim signoff/pipquietclock.toml trimmed -j 5 --samples 0`, FINE_GEAR), with phases of 14, 5, 9, 9, 9 and 11 us. The return ramp goes from the last supply end back to the corner's own supply before the step.

| Corner (code) | Enable | Supply ramp 1 | Supply ramp 2 | Return ramp | Trim step | Overshoot |
|---|---|---|---|---|---|---|
| tt (15) | 9.36 us | 5.42 us | 5.35 us | 5.10 us | 4.94 us | 0.66% |
| ss (4) | 10.06 us | 8.88 us | 8.30 us | over 9 us (0.0325%) | 10.66 us | 0.05% |
| ss_cold (4) | 8.71 us | 5.83 us | 5.35 us | 7.23 us | 7.61 us | 0.03% |
| ff (30) | 7.76 us | 5.11 us | 4.97 us | 4.95 us | 5.07 us | 6.04% |
| ff_hot (30) | 7.92 us | 4.34 us | 4.14 us | 4.49 us | 5.33 us | 0.46% |

The larger C_I lowers every crossover by 1.4 times, which brings the overshoot at ff to 6% and lengthens the tails at ss, where the crossover is lowest. The trimmed bench's phases are the ss column with 1.5 to 3.5 us added: 14 us to lock, holds of 10 us after each 0.5 us ramp, 12 us after the return and 13 us after the step.
