# Time step failure on the clock input

At ff (1.32 V, -40 C) the 60% duty run of benches/scdet.sp stopped with "Timestep too small" at node ck, while the clock's rising edge crossed the first inverter's threshold, and the measures then read the short plot that was left, which gave a duty shift of 100%. Raising the bench's clock source from 1 kOhm to 3 kOhm only moved the failure from 4.65 us to 7.40 us, and neither a smaller maximum step, trtol = 1 nor rshunt changed it, so it is a convergence fault of the MOS models at that corner rather than a circuit problem. With the 10 fF wire load on ck taken out of the cell, every duty ran to the end at every corner. That load belongs to the ring's output net, which pqc_top must carry, and the bench drives ck through 3 kOhm, about the output resistance of a small inverter. The bench now stops with an error when a transient ends early.

With the rebuilt divider and phases (scdet-divider.md) and the configuration's solver options only (scdet-bench-duty.md), the bench ran to the end at all five corners at each corner's own supply in the helper runs that landed that cell. A run of the bench at ff_hot with VDD set to 1.32 V (`--at vdd=1.32`, outside the rows' corners) still stopped with "Timestep too small" at node ck, at 5.68 us.
