# Top of the VCO range at ss, attempt 1: a ninth finger on MVI

MVI, the VCO's voltage-to-current device, went from eight fingers of 0.5 um by 8 um to nine, so that its current and the ring's frequency rise by an eighth at every VCTRL. The vco bench ran at all five corners with `signoff sim signoff/pipquietclock.toml vco --schematic` on a scratch clone of commit b618e06 with that one change (283 s of CPU in all).

| Corner | fmin (MHz) | fmax (MHz) | kvco (MHz/V) | f_vpre (MHz) | Restorer static (uA) | Supply sensitivity | Duty (%) | Start error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 4.337 | 54.96 | 82.47 (+9.0%) | 17.763 (+9.1%) | 0.0080 | 0.0690 | 49.96 | 11.02 |
| ss | 3.536 | 29.98 | 61.32 (+8.8%) | 16.565 (+9.2%) | 0.0074 | 0.0750 | 49.61 | 3.53 |
| ss_cold | 1.417 | 40.79 | 93.25 (+9.2%) | 16.005 (+9.4%) | 0.0070 | 0.0982 | 50.52 | 0.03 |
| ff | 5.935 | 90.79 | 106.74 (+9.0%) | 18.934 (+8.8%) | 0.0093 | 0.0759 | 50.34 | 18.34 |
| ff_hot | 8.510 | 42.64 | 70.11 (+8.5%) | 19.442 (+8.6%) | 0.0199 | 0.0592 | 48.49 | 21.51 |

The percentages compare with today's cell in the same bench (doc/notes/vco-range-high.md). fmax at ss reaches only 29.98 MHz, still below 30, while fmin at ff_hot rises to 8.51 MHz above its 8 MHz limit, and the gain at the lock point rises by 9% at every corner. The whole curve scales with the device, so no finger count meets both ends.
