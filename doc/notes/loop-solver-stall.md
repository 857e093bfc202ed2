# Solver stall in the trim search at ss

The first trim search run at ss (1.2 V, 27 C, code 15) stopped at 4.25 us with "Timestep too small" at node vdd, with the gear and the trapezoidal methods alike and also with a larger gmin and rshunt. The circuit was in normal operation at that point (VCTRL 0.54 V, vc and the tap near 0.3 V). The same deck with a 0.5 ns maximum step ran through. The trimmed bench now repeats a stalled run once at a 0.5 ns step and prints that it did, so a stall costs time but never a figure.

With the new level restorer the tt search stalled the same way at 0.84 us. VDD had only junction capacitance behind the bench's 1 ohm source. A 20 pF capacitor at the pin, standing for the pad and board decoupling, removed the stall (its 20 ps time constant leaves the ripple bench's 1 ns edges intact), and the retry stays as a fallback.
