# Enable high below the supply

The trimmed bench drives EN and the trim pins at the corner's supply through 1 kOhm, and keeps that level while it steps VDD to the other two supply ends, as a logic output from another domain would. At ff_hot the bench locks at 1.08 V, so EN stays at 1.08 V when VDD goes to 1.2 and 1.32 V. After the ramp to 1.32 V the loop fell to about 10 MHz and was still falling. The cause was every PMOS that took EN on its gate with its source at vdd. With 0.24 V of gate drive at ff and 105 C those devices conduct. In the detector, the device that holds the divider's output q high while en is low pulled the held-low q up to 0.87 V within one half period, so the divider stopped and its phases followed the leaking q at the clock rate. In the bias cell, the switch that turns the mirrors off leaked into the mirror gate and lowered I_R, and the tap fell from 0.388 to 0.347 V.

Each cell that has such a device (pqc_bias, pqc_scdet, pqc_ota, pqc_filter, pqc_vco) now buffers en with two inverters. The first inverter's PMOS is narrow and long (w = 0.15 um, l = 1 um), so that an EN high below vdd draws little current, and the second restores en to the full rail (enh) for every PMOS with its source at vdd. The NMOS cascodes that take EN on their gates (the bias replica's and the VCO's) still take the pin, so that the two stay matched. Rerun at ff_hot from a lock at 1.08 V (the trimmed bench's supply sequence, scratch deck, schematic), the clock stayed at 15.85 to 15.94 MHz through the ramp to 1.32 V, and the tap moved by 0.5%.

The same fault had already lowered the tap by 1.7% at 1.2 V in that run, so earlier supply figures at the corners whose supply is 1.08 V carried it.

The five buffers are now one, in pqc_top, with the same narrow, long PMOS in its first inverter. Its two outputs, run_en and its complement, drive every cell's enable, the NMOS cascodes of the bias replica and of the VCO included, which therefore still match. Those cascodes now sit at VDD rather than at the pin's level, so supply ripple reaches them (loop-ripple-enable-coupling.md).
