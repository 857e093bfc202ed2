# VCO testbench CPU time

The VCO testbench took 133 to 147 s of CPU per corner, most of it in its five transients, which ran with a 0.1 ns step limit over 11.2 us in all. Scratch runs at tt showed that the limit was not what set the step. With a 1 ns limit the transients took 38,600 time points instead of at least 112,000 (78 s of CPU at tt), and with a 10 ns limit 35,900 (78 s), because the edges of the ring, the restorer and the buffer set the step. A reltol of 3e-4 or 1e-3 in place of the configured 1e-4 saved another 24% or 53%, but it moved fmax at tt by 0.35% and 0.85% and f_vpre by 0.4% and 0.5%, so the tolerance was left as configured.

Edge times from scratch runs at ss and ff_hot show that the ring settles to within 0.02% of its final frequency 0.2 us after enable and 0.15 us after the supply step, at every VCTRL of the testbench. The runs were therefore shortened:

| Run | Before | After |
|---|---|---|
| time step limit | 0.1 ns | 1 ns |
| 1, vpre with the supply step | 3 us, step at 1.5 us, periods 0.6 to 1.5 us and after 2.3 us | 1.8 us, step at 1 us, periods 0.4 to 1 us and after 1.3 us |
| 2, VCTRL = 0.3 V | 4 us | 4 us |
| 3 to 5, vdd - 0.3 V and vpre -/+ 20 mV | 1.4 us each | 0.9 us each |

Run 2 keeps its 4 us because the ring runs at 1.35 MHz at ss_cold there and the testbench needs three rising edges after 0.4 us. It gave five.

## Figures before and after

signoff sim of the vco testbench, schematic netlists, one corner per run with up to one other run at once. The share is the change as a fraction of the distance from the before figure to the limit (for vco_range_high at ss, which is missed, the distance by which it is missed).

| Row figure | Corner | Before | After | Share of margin |
|---|---|---|---|---|
| supply_sens | tt | 0.06598 | 0.06527 | 0.31% |
| supply_sens | ss | 0.06990 | 0.07103 | 0.49% |
| supply_sens | ff_hot | 0.05633 | 0.05548 | 0.35% |
| fmin_mhz | tt | 4.0155 | 4.0172 | 0.04% |
| fmin_mhz | ss | 3.2520 | 3.2519 | 0.00% |
| fmin_mhz | ff_hot | 7.8340 | 7.8336 | 0.27% |
| fmax_mhz | tt | 50.855 | 50.929 | 0.35% |
| fmax_mhz | ss | 27.545 | 27.592 | 1.93% |
| fmax_mhz | ff_hot | 39.459 | 39.459 | 0.01% |
| start_error_pct | tt | 1.581 | 1.775 | 0.68% |
| start_error_pct | ss | 5.395 | 5.215 | 0.73% |
| start_error_pct | ff_hot | 11.793 | 11.844 | 0.28% |
| restorer_static_ua | tt | 0.00640 | 0.00720 | 0.08% |
| restorer_static_ua | ss | 0.00590 | 0.00639 | 0.05% |
| restorer_static_ua | ff_hot | 0.01943 | 0.01954 | 0.01% |
| duty_out_pct | tt | 49.988 | 49.965 | 0.46% |
| duty_out_pct | ss | 49.641 | 49.611 | 0.65% |
| duty_out_pct | ff_hot | 48.628 | 48.512 | 3.19% |

The largest change is 3.2% of the margin (duty at ff_hot). kvco moved from 75.43 to 75.68 MHz/V at tt, 56.20 to 56.35 at ss and 64.63 to 64.59 at ff_hot, and f_vpre by 0.2% or less. Every measure was found and no run stalled, and a scratch run of the new testbench at ss_cold gave 1.351 MHz at VCTRL = 0.3 V from five edges.

| Corner | CPU before | CPU after |
|---|---|---|
| tt | 146.6 s | 52.3 s |
| ss | 132.3 s | 38.2 s |
| ff_hot | 142.9 s | 47.8 s |
