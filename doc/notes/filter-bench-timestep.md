# Time step failure in the filter bench

The idle run of benches/filter.sp, with out left on the amplifier's output resistance, stopped at tt at 2.30 us with "Timestep too small" at node ck, on a rising edge of the clock, as the detector bench did before it. The `.options gmin=1e-11 abstol=1e-10` line that the detector bench carries, placed in the netlist part of the deck so that `reset` keeps it, let the run finish at tt, ss, ff and ff_hot. With the wider switches of the filter the idle run still stopped at ss_cold at 1.68 us, at the same node, so inject_mv is missing at that corner.
