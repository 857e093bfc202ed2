# Range limited by the ratio between ss and ff_hot

At 1.08 V and 105 C the range needs fmax(ss) / fmin(ff_hot) of at least 30/8 = 3.75, and the first full cut gave 3.3 (26.5 MHz at ss, 8.55 MHz at ff_hot). The ring runs about 18% slower at ss than at ff_hot for the same current, and its frequency grows only as the 0.75 power of the current, so the 2.3x current step of MVI from vpre to vdd - 0.3 V gives 1.8x in frequency. Removing the PMOS gate capacitors and gating one foot of the NAND stage from the local rail raised the ratio to 3.6, and the floor current needed to keep the ring above 1 MHz at ss_cold took it back to 3.5. The design is centred so that fmin passes at ff_hot (7.8 MHz), and fmax at ss is still 27.5 MHz against 30 MHz.
