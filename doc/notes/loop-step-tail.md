# Slow tail after the trim step at ff_hot

The trimmed bench first read the trim step 6 us after it, and at ff_hot (code 30 to 26, 1.08 V, 105 C) that window still moved 0.082% from the 0.5 us before it, so the bench failed its settling check. A scratch run of the same step (schematic, 1.08 V, 105 C, lock from enable at code 30, step at 9 us) showed the clock peaking at 16.80 MHz 3.5 us after the step and then falling slowly to 16.758 MHz, with 0.008 MHz per 0.5 us 4 to 5.5 us after the step and 0.0013 MHz 7 to 7.5 us after it. The tap settles within about 4 us (R_tap C_R), while vc keeps falling by a few millivolts for another 3 us, and the node between R_z and C_I follows it, which is the tail left by the zero of R_z C_I parting from the detector pole at the fast corner. The step is now read 9 us after it, where the window moved about 0.01%.

The overshoot that the bench printed from the 6 us window (3.4%) was measured against a final level that was still falling. From the scratch run, the peak is 9% of the step above the settled level.
