# Level restorer as a biased comparator

The level restorer of pqc_vco is an NMOS pair on the ring nodes n2 and n3 with a PMOS mirror load, followed by a NAND with en and the output inverter. It replaced the cross-coupled PMOS latch (MLPQ, MLPP) whose pull-ups were fed by the current limits MLSQ and MLSP on gp. The latch nodes q, p, lq and lp sat in a high-gain region fed by a limited current at every flip, and every solver stall of the loop benches fell on such a flip (review items RC4 and RL5).

## Design

| Device | Size | Reason |
|---|---|---|
| MBP | 2 um / 0.5 um | on gp, an eighth of the input branch (about 1 uA at vpre), so the comparator's current follows the ring current from fmin to fmax |
| MBN, MT | 1 um / 1 um each | diode and tail, 1:1 |
| MIA, MIB | 2 um / 0.13 um | pair on n2 and n3, adjacent ring nodes that cross halfway between their edges, so the comparison has the ring's duty on both edges |
| MKD, MKO | 1 um / 0.5 um | mirror load |
| MGPX, MGPE, MGNX, MGNE | 0.3 um / 0.13 um | NAND of x and en, small so that x drives little; holds ck low while en is low |
| MOP, MON | 2 um, 1 um / 0.13 um | output inverter, unchanged |

The low ring node always sits at vss, so the input on it is off and the pair steers the whole tail. The output x is therefore lifted only by the mirror and pulled down only by the tail, and it settles within 10 mV of both rails between edges at every corner and supply end, from fmin to fmax. A PMOS pair would not do this, because the high ring node sits at vr, far below vdd, and the pair's common source rises until that device conducts (vco-restorer-ratioed-inverter.md). No node of the restorer is regenerative, and the NAND and the output inverter see a full-rail input, so neither is ratioed.

While x is low the tail runs into triode and carries nothing, so the comparator draws its tail only in the half period with x high, plus the 1 uA bias branch. The cell's own enable buffer is gone, and en from the top's run-enable buffer drives MOFF, MEN, MFL, the ring's NAND stage and the restorer's NAND directly. No complement of en is needed.

## Figures

`make netlists && signoff sim signoff/pipquietclock.toml vco --corner <c> --samples 0 --out build/try/vco_<c>`, before on commit bc68ccd and after on this change. No run logged "timestep too small", before or after.

| Figure | tt | ss | ss_cold | ff | ff_hot |
|---|---|---|---|---|---|
| supply_sens, before | 0.0651 | 0.0712 | 0.0999 | 0.0748 | 0.0559 |
| supply_sens, after | 0.0667 | 0.0711 | 0.1018 | 0.0711 | 0.0516 |
| fmin_mhz, before | 4.017 | 3.252 | 1.351 | 5.524 | 7.834 |
| fmin_mhz, after | 4.011 | 3.247 | 1.343 | 5.514 | 7.825 |
| fmax_mhz, before | 50.93 | 27.59 | 37.66 | 85.08 | 39.46 |
| fmax_mhz, after | 50.88 | 27.57 | 37.63 | 85.01 | 39.43 |
| start_error_pct, before | 1.76 | 5.23 | 8.57 | 8.74 | 11.76 |
| start_error_pct, after | 1.65 | 5.32 | 8.65 | 8.60 | 11.63 |
| duty_out_pct, before | 49.97 | 49.61 | 50.48 | 50.36 | 48.51 |
| duty_out_pct, after | 50.63 | 50.88 | 51.24 | 50.33 | 49.70 |
| restorer_static_ua, before (latch) | 0.0071 | 0.0064 | 0.0060 | 0.0075 | 0.0195 |
| restorer_static_ua, after (logic) | 0.00013 | 0.00030 | 0.00004 | 0.00014 | 0.0132 |
| restorer_bias_ua, after | 2.72 | 2.55 | 2.48 | 2.95 | 2.78 |
| kvco_mhz_per_v, before | 75.66 | 56.35 | 85.44 | 97.87 | 64.59 |
| kvco_mhz_per_v, after | 75.56 | 56.29 | 85.40 | 97.82 | 64.57 |
| idd_ua, before | 27.3 | 25.7 | 25.5 | 30.1 | 27.6 |
| idd_ua, after | 29.0 | 27.6 | 27.4 | 31.1 | 29.0 |

kvco moves by 0.13% at most. The restorer's static current is now measured on MGPX, MGPE and MOP, and the comparator's supply current (MBP, MKD, MKO) is printed as restorer_bias_ua, whose row vco_restorer_bias allows 5 uA. With 5 uA the VCO stays near 33 uA at ff, inside its 40 uA share of the 70 uA budget.

Scratch runs of the same netlist at the other supply end of every corner (tt at 1.08 and 1.32 V, ss, ss_cold and ff_hot at 1.32 V, ff at 1.08 V) gave the same frequency on ck as on the ring node n3 at VCTRL = 0.3 V, vpre and VDD - 0.3 V, x within 10 mV of both rails, duty_out from 50.0 to 51.5% and no stall. At ff_hot and 1.32 V fmin is 8.19 MHz, as with the latch, which the row does not see because ff_hot runs at 1.08 V.

CPU seconds of the vco bench at tt, alone (`/usr/bin/time signoff sim ... --corner tt`, and ngspice on the same run.sp twice): 42.0, 41.3 and 35.2 s before, 34.5, 37.3, 34.8 and 34.7 s after. Other jobs shared the machine, so the spread of the before figures is noise of that size. The bench now drives en from a source with 0.1 ns edges through 1 kOhm.
