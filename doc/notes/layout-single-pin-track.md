# Metal2 area on a single-pin track

With the amplifier's own enable inverters removed, en lands on one gate only (MOFF1 in the PMOS mirror row). Its gate track then had no length, and the track was only the via's 0.3 um x 0.3 um landing pad, 0.09 um2 against the Metal2 minimum area of 0.144 um2. KLayout's DRC reported it as M2.d at (65.5, -16.2).

The track assignment in `layout/pqc_ota.tcl` now widens the span of any net whose pins on one side of a row lie less than 0.2 um apart to 0.2 um about their centre, so the track is drawn at least 0.5 um long (0.15 um of end extension on each side). The widened span takes part in the track assignment, so it can't reach another net's track. No other net had so short a span, and the rest of the wiring is unchanged.
