# VCO replica finger in weak inversion

The first voltage-to-current finger (w=1u, l=1u) carried the 1 uA replica current at a gate voltage of 0.30 V at tt and 0.20 V at ff_hot. vpre then sat at or below the 0.3 V bottom of the amplifier's swing, so the ring would start at 16 MHz from a vctrl that must give 8 MHz or less. The cause is the low overdrive of a wide finger at 1 uA. The finger is now w=0.5u, l=8u, which puts vpre at 0.45 to 0.58 V over the corners and keeps the current at 0.3 V near a third of the replica current at ff_hot.
