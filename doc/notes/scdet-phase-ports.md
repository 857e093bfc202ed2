# Detector phases as ports and the clock-edge stall

pqc_scdet now hands ph1 and ph2 to pqc_filter, whose transmission gates and phase inverters load them, and its own enable buffer is gone. The extra load slows the rise of each phase through the weak pull-up of its nor gate. The gaps grew from 2.2 ns to 4.8 and 5.4 ns at tt, and phase_high fell from 99.99% to 99.81% at tt. With the first cut's 4 um and 8 um filter switches phase_high was 99.04% at ss, 0.04 points above its row, and with the final 8 um and 16 um switches it is missed at ss (98.01%). The fix is that the filter buffers its phases locally, with one inverter pair for each phase, which keeps the gap because both phases see the same delay.

The heavier phase lines also move the detector's injection (inject_pct 0.10% to 0.36% at tt), an offset that the trim removes, and the clock-edge stall of the detector bench (scdet-ck-timestep.md) returned: with the 4 um and 8 um filter at ss_cold, and with the 8 um and 16 um filter at ff (8.81 us) and at ff_hot (3.77 us), each on a rising edge of ck, with the bench's `gmin=1e-11 abstol=1e-10` line in place.

| Row | tt | ss | ss_cold | ff | ff_hot |
|---|---|---|---|---|---|
| scdet_duty_shift (%) | 0.0003 | 0 | 0 | stalled | stalled |
| scdet_gap12 (ns) | 4.81 | 8.61 | 5.79 | stalled | stalled |
| scdet_gap21 (ns) | 5.37 | 9.75 | 6.48 | stalled | stalled |
| scdet_phase_high (%) | 99.81 | 98.01 (missed) | 99.82 | stalled | stalled |

The figures are from `signoff sim signoff/pipquietclock.toml scdet --corner <corner> --samples 0` on the schematic netlists with the final filter. The bench takes 66 to 82 CPU seconds a corner, against about 50 before the filter was placed on its phases.
