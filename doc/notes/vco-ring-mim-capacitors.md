# Ring node capacitors kept as MOS gates

The five ring capacitors XMC1N to XMC5N (NMOS gates, 10 um by 4 um) were to become cap_cmim of about the same capacitance at the operating point, to save solver work. They stay MOS gates, because no cmim size keeps vco_start, vco_range_low and the gain at the corners.

The MOS gate removes charge in proportion to the overdrive of the ring node, so the charge per swing follows the thresholds that also set the rail vr. A linear capacitor removes C times vr, and vr runs from 0.50 V at ff_hot to 0.69 V at ss_cold. The cmim corners add to that, because the capacitance is 0.9 of nominal at bcs (with ff) and 1.1 at wcs (with ss). The first ring with 100 fF cmim loads met the same spread (vco-mim-corner-spread.md).

## Figures

Scratch runs of the vco bench, the corner's header from signoff with the cell netlist edited to carry cap_cmim from each ring node to vss in place of the MOS gates (restorer as in vco-restorer-comparator.md).

| cmim, w = l | f_vpre at tt (MHz) |
|---|---|
| 10 um | 32.14 |
| 14 um | 17.25 |
| 20 um | 8.70 |

About 14.4 um (315 fF) matches the MOS gate at tt. At all five corners:

| Figure | tt | ss | ss_cold | ff | ff_hot |
|---|---|---|---|---|---|
| f_vpre_mhz, MOS gate | 16.28 | 15.16 | 14.63 | 17.40 | 17.88 |
| f_vpre_mhz, cmim 14.4 um | 16.36 | 13.92 | 12.36 | 19.79 | 21.99 |
| start_error_pct, cmim | 2.2 | 13.0 | 22.7 | 23.7 | 37.4 (limit 30) |
| fmin_mhz, cmim | 3.53 | 2.64 | below 0.9, fewer than three edges | 5.56 | 8.95 (limit 8) |
| fmax_mhz, cmim | 57.6 | 26.7 | 35.3 | 115.5 | 52.2 |
| kvco_mhz_per_v, MOS gate | 75.66 | 56.35 | 85.44 | 97.87 | 64.59 |
| kvco_mhz_per_v, cmim | 83.5 | 56.1 | 79.6 | 123.3 | 86.7 |

The start error at ff_hot and fmin at ff_hot fail, and kvco rises by 26% at ff and 34% at ff_hot against the 10% the loop's stability allows. A larger cmim cannot fix both ends, because the f_vpre spread (1.78:1) nearly fills the start window (1.86:1) and fmin at ff_hot would still be 8.3 MHz. Each cmim run took about 13% less CPU than the same bench with MOS gates at tt (33.5 against 38.6 s in the same scratch batch).

A cmim ring would need a rail current that follows C times vr, for example from a cmim-based reference, and that is outside this cell.
