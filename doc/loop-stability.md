# Loop crossover and phase margin

Written by tools/loop_stability.py from the clean-clone CI run of commit 1a47409. The crossover and the margin are a calculation from the block benches at each corner (vco, ota_bias, filter) and the tap voltage of the trimmed bench, and the overshoot is the trimmed bench's own four-code step in the transistor loop.

With the switched-capacitor zero on the detector pole, the loop is an integrator whose crossover is (Kvco / f) V_R Gm / C_I. C_I is read from the filter bench as its zero time constant over R_z. The lags at the crossover are the amplifier's (one pole fitted to its lag at 1 Mrad/s), C_2 against R_z, and the half-rate detector taken as a delay of one clock period. Each is a simple model of a block bench's figure, so the margin is an estimate, and the overshoot is the loop's own measure of it.

| Corner | Crossover (Mrad/s) | Amplifier lag (deg) | C_2 lag (deg) | Sampling lag (deg) | Phase margin (deg) | Overshoot, loop (%) |
|---|---|---|---|---|---|---|
| tt | 0.98 | 10.6 | 10.1 | 3.5 | 65.8 | 0.64 |
| ss | 0.50 | 6.6 | 5.2 | 1.8 | 76.5 | 0.03 |
| ss_cold | 0.79 | 8.6 | 8.5 | 2.8 | 70.0 | 0.06 |
| ff | 1.91 | 17.7 | 19.1 | 6.8 | 46.3 | 6.13 |
| ff_hot | 1.09 | 14.1 | 11.2 | 3.9 | 60.8 | 0.46 |
