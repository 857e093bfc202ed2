# Switched-capacitor zero of the loop filter

The zero of the loop filter is a switched capacitor C_z in series with C_I, clocked by the detector's own non-overlapped phases at f_s = f/2. In phase 1 C_z is connected to out (VCTRL), and in phase 2 it shares its charge with C_I. With out held, the C_I node then relaxes toward out by the factor C_I / (C_I + C_z) each cycle, exactly as vc relaxes by C_H / (C_H + C_S) in the detector, so the zero's time constant is 1 / (f_s ln(1 + C_z/C_I)) and equals the detector's whenever the two capacitor ratios are equal. Both follow the locked frequency, so the zero stays on the detector pole at every corner, temperature and trim code, which a rppd resistor did not (it parted from the pole by about 20% at the slow and fast corners).

## Design

| Device | Size | Reason |
|---|---|---|
| CZ | cmim 30.49 um square, 1.4 pF | 1.4 times the detector's C_S plate, with C_I scaled alike (loop-filter-sizing.md) |
| CWZ | 5 fF | short run between the switches and CZ, as on C_S |
| CI1 to CI4 | cmim 49.07 um square, 3.63 pF each | 1.4 times C_H's four plates and 3.4% more, because vc also carries the amplifier gate and its wire and C_z carries the junctions and channels of its transmission gates |
| MS1N, MS1P | 12 um NMOS and 24 um PMOS, l = 0.13 um, six fingers | C_z to out in phase 1, about 7 kOhm at the worst point (ss, -40 C, node near 0.55 V) |
| MS2N, MS2P | as MS1N, MS1P | C_z to C_I in phase 2 |
| MI1P, MI1N, MI2P, MI2N | 1 um and 0.5 um | complements of the phases for the PMOS gates, small so that each phase line carries two small gates |
| MI3P, MI3N, MI4P, MI4N | 2 um and 1 um | buffered phases for the NMOS gates, their delay well inside the 1.3 ns gap |
| C2 | cmim 36.5 um square, 2 pF | keeps the detector's sawtooth, the switch edges and the supply's coupling off the ring, pole f_s C_z / C_2 near 5.6 Mrad/s |
| CW1 | 20 fF | VCTRL routing to the ring |
| MHN, MHP | 1 um, l = 0.5 um | tie out to vpre while en is low |
| MTN, MTP | 1 um, l = 0.5 um | tie the C_I node to vpre while en is low |

The filter's ports are `vdd vss en enb out vpre ph1 ph2`. It has no enable buffer of its own: en and enb come full-rail from the loop's one run-enable buffer. While en is low the detector holds phase 1 high, so C_z sits on out, and out and the C_I node are both tied to vpre. A re-enable then starts from the same state as the first enable.

pqc_scdet hands ph1 and ph2 out as ports (`vdd vss en enb ck vc vref ph1 ph2`). Its enable buffer is removed, en drives the gates that took the buffered enable, and each phase line carries 20 fF for its run to the filter.

## Measurement

benches/filter.sp clocks pqc_scdet at 16 MHz from an inverter like the VCO's output stage, fed through 1 kOhm with 1 ns edges, and drives pqc_filter from its phases. The filter's out is loaded with the ring's voltage-to-current device and the amplifier's 290 MOhm output resistance. In the first run vc starts at a 0.25 V tap and relaxes toward its settled value, and out is stepped by 30 mV through 1 kOhm at 1.5 us. Three samples of vc and of the C_I node, 8 detector cycles apart and 30 ns into phase 1, give each node's decay per cycle without knowing its final value. zero_ratio is the ratio of the two measured time constants. rz_kohm is the change of (out - zi) over the change of charge per cycle drawn from the drive between the first and the last sample, times f_s, so that the switches' own charge drops out. It equals 1 / (f_s C_z) with C_z as switched, parasitics included. In the second run out is left free with no current, and inject_mv is the peak-to-peak of out over two detector cycles. Both runs carry `cshunt=1e-16` in their options, because they stalled on clock edges at one corner or another without it (filter-bench-timestep.md).

Figures from the schematic netlists, `signoff sim signoff/pipquietclock.toml filter -j 2 --samples 0` at commit ceafc49:

| Figure | tt | ss | ss_cold | ff | ff_hot |
|---|---|---|---|---|---|
| tau_det_us | 1.3270 | 1.3259 | 1.3264 | 1.3287 | 1.3283 |
| tau_zero_us | 1.3035 | 1.3110 | 1.3529 | 1.2976 | 1.2972 |
| zero_ratio | 0.982 | 0.989 | 1.020 | 0.977 | 0.977 |
| rz_kohm | 85.8 | 78.2 | 79.0 | 94.9 | 94.8 |
| inject_mv | 3.40 | 2.73 | 3.12 | 4.21 | 3.60 |

The first cut (C_z 1 pF, C_I 10 pF, C_2 1 pF, 8 um and 16 um switches driven straight from the detector's phase lines) read zero_ratio 0.979 to 1.051 and inject_mv 4.7 to 6.7 mV, and its heavier phase lines made the detector bench miss scdet_phase_high at ss and stall at ff and ff_hot. The phase buffers fixed both.

The bench takes 12 to 18 CPU seconds a corner.
