# Operating point at -40 C

The trimmed bench's phased run at ss_cold stopped at its first point with "Transient op failed": gmin stepping, source stepping and the transient operating point all failed at -40 C with EN low, whatever the time step. While EN is low most mirror, amplifier and ring nodes are held only by junction leakage, which at -40 C is too small for the solver to pin them. A shunt of 1e12 ohm on every node (ngspice option rshunt) gives the operating point at once. It draws at most about a picoampere from a node and lowers the amplifier's 278 MOhm output resistance by 0.03%, so no figure moves by a measurable amount. Every deck and the trimmed bench now run with it.
