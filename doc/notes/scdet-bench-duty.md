# Clock duty and solver options in the detector bench

The duty sweep of benches/scdet.sp set the clock with `alterparam duty = 0.0{$percent}`, which gave 5, 4 and 6% instead of 50, 40 and 60%, so the row scdet_duty_shift never saw the duties it names. Its `option gmin=1e-11 abstol=1e-10` line stood before `reset`, which discards it, so every earlier run had used the configuration's options alone. The duty is now written as a fraction of one, and the bench measures the high time over the period of ck at half swing after 10 us and prints it for each setting (duty_meas_40_pct, duty_meas_50_pct, duty_meas_60_pct), failing when a measure fails.

Moved after `reset`, where they take effect, the two options stalled the runs instead of helping them. The first detector stopped at 3.90 us at tt and, with gmin alone, at 10.43 us at ff, and the new one stopped at 2.68 us at ff_hot with abstol alone, each time on a rising edge of ck. With the configuration's options only, both detectors ran all three duties to the end at all five corners, ss_cold included, so the bench sets no options of its own.

With the detector as rebuilt (enable buffer, 31 devices) the configuration's options alone stalled the bench at ff_hot at 8.46 us, on a rising edge of ck, and trapezoidal integration stalled it at ff at 4.30 us instead. A `.options gmin=1e-11 abstol=1e-10` line in the netlist part of the deck, which `reset` keeps, ran all three duties to the end at all five corners with gear at the 0.5 ns step (scratch runs of the CI decks of commit b2f80b9). At ff the settled vc agreed within 0.001 mV and duty_shift_pct within 0.0003 with a run at reltol 2e-5, so the bench now carries that line.
