# Supply holds of 4 us were short at tt and ss

With each supply end held 4 us after its 0.5 us ramp, the first clean-clone CI run of the rebuilt cells failed the trimmed bench's settling check at tt (the 1.32 V window moved 0.041% and the 1.08 V window 0.027% from the 0.5 us before them), at ss (1.2 V window, 0.025%) and in the tempco bench at 105 C (1.08 V window, 0.030%). The clock at tt dipped by about 1% during the ramp to 1.08 V, came back within 1 us, and then approached its final level on a tail of about 1.5 us (0.002 to 0.007 MHz per 0.5 us in the last 2 us of the hold). At ss the tail fell by a factor of about 0.6 every 0.5 us, a time constant near 1 us, and was still 0.002 MHz per 0.5 us at the end of the hold. These are the same slow tail that follows the trim step (loop-step-tail.md). The holds are now 6 us, which puts another two time constants on each tail.
