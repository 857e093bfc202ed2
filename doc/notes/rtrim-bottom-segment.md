# Bottom segment of the trim string

The six straight rppd segments below tap 0 (w = 2 um, l = 109.99 um each) are now one rppd device of six legs (b = 5, l = 108.15 um), because no tap lies between them and each segment was a separate model evaluation in the loop. The folded device has two heads instead of twelve, so its temperature coefficient rises from +172 to +174 ppm/K. The rhigh segment at the ground end was lengthened from 12.12 to 12.23 um to keep R(-40 C) - R(105 C) of the bottom section as before, and the folded length was set to keep the bottom section's resistance at 27 C. The tap resistance at codes 4, 15 and 30 at tt is within 0.03% of its earlier value, so R(code) = R_nom (0.753 + 0.01645 code) still holds, and the worst drift of rtrim_tc is 0.71% (code 4, ss and ss_cold).
