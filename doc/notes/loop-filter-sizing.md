# Sizing C_I, C_z and C_2 against overshoot and ripple

The first switched-capacitor filter had C_I = 10 pF, C_z = 1 pF and C_2 = 1 pF. In the trimmed bench at ff (commit 5f4ed2c) its four-code step overshot 14.3% against the plan's 10%, and the ripple burst read 1.80% against the row's 2% and the plan's 1%. Before any ripple was applied, single periods already spread by 0.61% peak to peak, against about 0.09% with the resistor zero. Between two closings of the phase-1 switch, out is held by C_2 alone, so the amplifier's response to the detector's sawtooth on vc and the switches' charge land on C_2 as a square wave at half the clock rate, which the ring turns into alternating periods. The supply's coupling onto VCTRL also doubles with half the C_2.

Scratch runs at ff (-40 C, 1.32 V, code 30, 12 us lock, the 30 mV ripple burst, then a step to code 26, HALF_GEAR, extracted amplifier) compared the choices. The spread is that of single periods in the last microsecond before the burst.

| Variant | Spread before the burst | Ripple | Overshoot |
|---|---|---|---|
| C_I 10 pF, C_z 1 pF, C_2 1 pF | 0.605% | 1.824% | 13.77% |
| the same with C_2 2 pF | 0.392% | 1.375% | 16.76% |
| C_2 1.5 pF, the switches' PMOS bodies on C_z | 0.548% | 1.577% | 15.29% |
| C_2 1 pF, the switches' PMOS bodies on C_z | stalled at 2.35 us | | |
| C_2 2 pF, C_I and C_z 1.25 times | 0.369% | 1.456% | 9.21% |
| C_2 2 pF, C_I and C_z 1.5 times | 0.354% | 1.373% | 4.11% |

C_2 is 2 pF again, and C_I and C_z are 1.4 times the first sizes (14 pF and 1.4 pF), which keeps C_z/C_I = C_S/C_H. The larger C_z lowers the crossover at every corner and raises the pole of C_2 (f_s C_z/C_2, about 5.6 Mrad/s), so the margin at ff improves on both counts, while the crossover at ss falls by the same factor and its tails lengthen. The switches are 12 um NMOS and 24 um PMOS, because with the first 8 um and 16 um the larger C_z settled too slowly at ss_cold (zero_ratio 1.10). The filter bench then reads zero_ratio 0.977 to 1.020 and inject_mv 2.7 to 4.2 mV at the five corners (`signoff sim signoff/pipquietclock.toml filter -j 2 --samples 0`).
