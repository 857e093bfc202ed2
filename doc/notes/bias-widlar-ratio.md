# Widlar sink that fell short of PTAT

The first sink for the amplifier's bias was a plain Widlar pair fed from a copy of the bench current: a weak-inversion diode at a fixed 0.56 uA and an N times wider device with rppd in its source. Its current is U_T ln(N I_in / I_out) / R, and because I_out rises with temperature while I_in does not, the logarithm shrinks as it warms. The current then goes as T to the power ln x / (ln x + 1), with x = N I_in / I_out. In scratch runs at tt (ideal 0.56 uA into the diode, 4u x 1u fingers) the current rose only 0.83 times from 27 to -40 C and 1.19 times to 105 C for x from 7 to 35, against 0.78 and 1.27 that a flat Gm needs. The Gm would have moved by about +6% and -7% over temperature before the rppd corners.

Two sizing traps came up on the way. A diode of W/L 10 at 0.56 uA sits at 0.16 V gate voltage at 27 C and 0.09 V at 105 C, below 4 U_T, so it left saturation and the current fell further. A single 80 um wide device carried 30 times the current of a 10 um one at the same bias, because the model's threshold depends on width. The degenerated devices are now fingers of the diode's own width and length.

The fix feeds the diode with a copy of the output current as well, through a 1:1 PMOS mirror, and keeps a floor of about 0.24 uA from the bench current. The logarithm's argument stays near 16 (1 + I_B / I_F), the current follows U_T / R within the rppd coefficient, and the floor keeps the loop away from its zero-current state (bias-ptat-tail.md).
