# Non-overlap of the detector phases

The first cut delayed each branch of the non-overlap generator with two inverters of l = 1 um and gave 0.83 ns between the phases at tt, below the 1 ns minimum and bound to shrink further at ff and -40 C. The delay is set almost entirely by those two long-channel inverters. At l = 2 um the gap became 2.1 ns at tt, 1.4 ns at ff and 3.4 ns at ss, which overshot 3 ns at the slow corner, so the final length is l = 1.8 um, which gives 1.2 ns at ff, 1.8 ns at tt and 2.9 ns at ss.
