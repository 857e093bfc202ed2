# Reference pole with the tap selector counted

The tap node sees R_tap plus the on-resistance of the selector (one tap switch and one group switch in series) into C_R, while the detector node relaxes with R_tap C_S / ln(1 + C_S/C_H) at lock. The selector's resistance was measured on the pqc_rtrim netlist with an ac probe into the tap at 10 Hz, as the tap impedance less the string's impedance at the selected node (scratch deck, `ngspice -b` on build/xschem/pqc_rtrim.spice, 1.2 V at tt and each corner's own supply elsewhere).

| Corner | Code 4 | Code 15 | Code 30 |
|---|---|---|---|
| tt, 27 C, 1.2 V | 3.95 kOhm (3.9%) | 4.64 kOhm (3.7%) | 6.10 kOhm (3.9%) |
| ss, 105 C, 1.08 V | 8.34 kOhm (7.3%) | 11.1 kOhm (8.0%) | 19.4 kOhm (11.2%) |
| ss_cold, -40 C, 1.08 V | 6.78 kOhm (5.9%) | 10.3 kOhm (7.4%) | 25.4 kOhm (14.7%) |
| ff, -40 C, 1.32 V | 2.35 kOhm (2.6%) | 2.56 kOhm (2.3%) | 2.96 kOhm (2.1%) |
| ff_hot, 105 C, 1.08 V | 5.14 kOhm (5.6%) | 5.86 kOhm (5.2%) | 7.30 kOhm (5.2%) |

The detector's time constant was measured in benches/filter.sp from the per-cycle decay of vc, 1.3272 us at tt (`signoff sim signoff/pipquietclock.toml filter --corner tt --samples 0`, schematic netlists). With the settled vc of 0.351 V for 2.8 uA, a loop locked at 16 MHz has R_tap = 125.4 kOhm, so the detector looks like R_tap times 10.59 pF. That includes half of C_S, the switches' share and the 0.2 pF amplifier gate that the bench places on vc.

The tap carries the same amplifier gate, 15 fF of wire and the selector's junctions, about 0.22 pF. Matching at code 15 at tt asks for (10.59 pF / 1.037) - 0.22 pF = 9.99 pF of plates, which the four 40.77 um plates (9.999 pF) already give, so C_R is unchanged. The remaining mismatch of the reference time constant against the detector's is set by the selector alone.

| Corner and code | Mismatch |
|---|---|
| tt, code 4 | +0.2% |
| tt, code 15 | +0.1% |
| tt, code 30 | +0.3% |
| ss, code 4 (its trim code) | +3.6% |
| ss_cold, code 4 | +2.2% |
| ff, code 30 | -1.5% |
| ff_hot, code 30 | +1.5% |

The spread over the corners, -1.5% to +3.6%, comes from the selector's resistance, which rises at 1.08 V and at ss. A selector with twice the width on the group switch and the tap switches would halve that spread, at the price of their gate area and junctions on the tap.
