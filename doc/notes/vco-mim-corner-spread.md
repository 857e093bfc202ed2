# Ring frequency spread with cmim node loads

A first ring loaded with 100 fF cmim on every node ran at 13.1 MHz (ss_cold) to 23.2 MHz (ff_hot) for the same 5 uA rail current. Even perfectly centred, that spread leaves no margin in the 30% start window. The charge per swing of a linear capacitor is C times the rail voltage, and the rail voltage follows both thresholds. NMOS gate capacitors on the ring nodes remove charge in proportion to the overdrive instead, and the same test gave 13.7 to 16.8 MHz. The ring now carries one NMOS gate capacitor (w=10u, l=4u) on each node.
