# Clock duty set by the latch restorer

With the cross-coupled latch restorer, the duty of CLK_OUT at vpre ran from 45.2% (ss_cold) to 62.3% (ff), although n2 itself stayed within 48 to 51% at half the rail. The rising edge of ck came from an input NMOS pulling xb down directly, while the falling edge waited for n2b, then for x to fall, then for the tail-limited PMOS to pull xb up, so the two edges had different delays that moved with the corner. The restorer is now a PMOS pair fed by the same tail current that compares n2 with n2b, with an NMOS mirror load, so it has no hysteresis and both edges pass through the same pair. The slow turn-off of the mirror delays the rising edge of xb, so xb drives ck through three inverting stages (an inverter, a NAND with en, the output inverter), which puts that delay on the falling edge of ck. This polarity cancels most of the pair's 1 to 2% offset toward a short high time. With the mirror delay on the rising edge instead (two inverters), the duty was 47 to 48% at ff and ss_cold.

Later the comparing restorer itself was replaced by a latch with current-limited pull-ups (vco-restorer-ratioed-inverter.md), because it could not lift xb to vdd at ff_hot. The duty of ck at vpre with the latch is 48.6 to 50.4%.
