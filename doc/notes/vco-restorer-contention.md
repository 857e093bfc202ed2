# Level restorer stuck by its own latch

The first level restorer, a cross-coupled PMOS pair at minimum length against NMOS inputs driven from the 0.67 V local rail, never flipped. ck stayed low and the contention drew 45 uA. Longer PMOS devices fixed it at 16 MHz, but at vctrl = 0.3 V the rail falls near 0.4 V and the latch won again, which stopped ck at the bottom of the range. The pair's sources are now fed by a PMOS mirror of the input branch (a quarter of its current), so the latch current scales with the ring current and the inputs win at any rail voltage.
