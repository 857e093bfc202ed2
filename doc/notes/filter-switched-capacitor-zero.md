# Switched-capacitor zero of the loop filter

The zero of the loop filter is a switched capacitor C_z in series with C_I, clocked by the detector's own non-overlapped phases at f_s = f/2. In phase 1 C_z is connected to out (VCTRL), and in phase 2 it shares its charge with C_I. With out held, the C_I node then relaxes toward out by the factor C_I / (C_I + C_z) each cycle, exactly as vc relaxes by C_H / (C_H + C_S) in the detector, so the zero's time constant is 1 / (f_s ln(1 + C_z/C_I)) and equals the detector's whenever the two capacitor ratios are equal. Both follow the locked frequency, so the zero stays on the detector pole at every corner, temperature and trim code, which a rppd resistor did not (it parted from the pole by about 20% at the slow and fast corners).

## Design

| Device | Size | Reason |
|---|---|---|
| CZ | cmim 25.77 um square, 1 pF | the detector's C_S plate |
| CWZ | 5 fF | short run between the switches and CZ, as on C_S |
| CI1 to CI4 | cmim 41.47 um square, 2.59 pF each | C_H's four plates made 3.4% larger, because vc also carries the amplifier gate and its wire and C_z carries the larger junctions and channels of its transmission gates |
| MS1N, MS1P | 8 um NMOS and 16 um PMOS, l = 0.13 um, four fingers | C_z to out in phase 1, about 10 kOhm at the worst point (ss, -40 C, node near 0.55 V) |
| MS2N, MS2P | as MS1N, MS1P | C_z to C_I in phase 2 |
| MI1P, MI1N, MI2P, MI2N | 2 um and 1 um | complements of the phases for the PMOS gates, their delay well inside the 1.3 ns gap |
| C2 | cmim 25.77 um square, 1 pF | keeps the switch edges off the ring, pole f_s C_z / C_2 near 8 Mrad/s, above the 1 to 2.5 Mrad/s crossover |
| CW1 | 20 fF | VCTRL routing to the ring |
| MHN, MHP | 1 um, l = 0.5 um | tie out to vpre while en is low |
| MTN, MTP | 1 um, l = 0.5 um | tie the C_I node to vpre while en is low |

The filter's ports are `vdd vss en enb out vpre ph1 ph2`. It has no enable buffer of its own: en and enb come full-rail from the loop's one run-enable buffer. While en is low the detector holds phase 1 high, so C_z sits on out, and out and the C_I node are both tied to vpre. A re-enable then starts from the same state as the first enable.

pqc_scdet hands ph1 and ph2 out as ports (`vdd vss en enb ck vc vref ph1 ph2`). Its enable buffer is removed, en drives the gates that took the buffered enable, and each phase line carries 20 fF for its run to the filter.

## Measurement

benches/filter.sp clocks pqc_scdet at 16 MHz through 3 kOhm with 1 ns edges and drives pqc_filter from its phases. The filter's out is loaded with the ring's voltage-to-current device and the amplifier's 290 MOhm output resistance. In the first run vc starts at a 0.25 V tap and relaxes toward its settled value, and out is stepped by 30 mV through 1 kOhm at 1.5 us. Three samples of vc and of the C_I node, 8 detector cycles apart and 30 ns into phase 1, give each node's decay per cycle without knowing its final value. zero_ratio is the ratio of the two measured time constants. rz_kohm is the change of (out - zi) over the change of charge per cycle drawn from the drive between the first and the last sample, times f_s, so that the switches' own charge drops out. It equals 1 / (f_s C_z) with C_z as switched, parasitics included. In the second run out is left free with no current, and inject_mv is the peak-to-peak of out over two detector cycles.

Figures from the schematic netlists, `signoff sim signoff/pipquietclock.toml filter --corner <corner> --samples 0`:

| Figure | tt | ss | ss_cold | ff | ff_hot |
|---|---|---|---|---|---|
| tau_det_us | 1.3272 | 1.3262 | 1.3266 | 1.3291 | 1.3287 |
| tau_zero_us | 1.3086 | 1.3126 | 1.3948 | 1.3039 | 1.3012 |
| zero_ratio | 0.986 | 0.990 | 1.051 | 0.981 | 0.979 |
| rz_kohm | 119.3 | 111.7 | 113.7 | 132.3 | 132.4 |
| inject_mv | 5.60 | 4.72 | stalled | 6.65 | 5.63 |

At ss_cold the idle run stops on a clock edge (filter-bench-timestep.md), so inject_mv is missing there. The switches' feedthrough on out is larger than the 5 mV row at tt and ff. With the 4 um and 8 um gates of the first cut it was 2.6 to 3.6 mV and zero_ratio was 0.996 to 1.003 except at ss_cold (filter-switch-settling-ss-cold.md), so a gate sized between the two, or dummy half switches on out, is the next step.

A scratch loop at tt (a copy of pqc_top with one run-enable buffer and the new ports, schematic pqc_ota, the first cut's 4 um and 8 um switches, 8 us, 196 CPU seconds) locked at 16.05 MHz with a VCTRL sawtooth of 3.3 mV peak to peak about 0.509 V. The loop was not run with the final switches.

The bench takes 12 to 18 CPU seconds a corner.
