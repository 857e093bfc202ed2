# rhigh share of the string

The plan expected the rhigh segment to take 5 to 6% of R_nom. Runs of the kit's models between -40 and 105 C gave +154 ppm/K for a step unit (rppd, w = 2 um, l = 15.64 um, heads included), +172 ppm/K for the long bottom segments and -2277 ppm/K for rhigh, so the heads lower the rppd coefficient far less than assumed. Cancelling the string's coefficient at code 15, taken as R(-40 C) = R(105 C), needs about 8.6 kOhm of rhigh (w = 2 um, l = 12.12 um), 6.9% of R_nom. With that share the worst drift over temperature is 0.71% (code 4 at the wcs corner), inside the 0.9% budget, and the remaining drift is mostly rppd's second-order coefficient.

When the bottom segments were folded into one device (see rtrim-bottom-segment.md), the rhigh length went from 12.12 to 12.23 um.
