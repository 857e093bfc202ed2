# On-resistance of the phase 2 switch

The first cut used a 1 um NMOS between C_S and vc. An operating-point check at ss and -40 C with 1.08 V on the gate gave 5.2 kOhm with the source at 0.35 V but 20 kOhm at 0.45 V, the top of the range that vc can take, so Ron C_S reached 20 ns against the 6 ns wanted for a 60 ns phase. The detector bench did not show it, because vc settles near 0.32 V at the wcs cap corner. The body effect on the raised source is the cause, and a PMOS in parallel would add little because its gate drive is only the 0.45 V of vc. The switch is now w = 4 um in two fingers, 4.0 kOhm at 0.45 V, which moved inject_pct at tt from -0.13% to +0.01%, a fixed offset that the trim removes.
