# Frequency dip after enable

The first loop run at tt started at 17.9 MHz from the replica point but fell to 8.6 MHz about 1.8 us after enable before it settled (lock at 5.8 us). While EN is low the mirrors are off, so the tap and vc both sit at 0 V. After enable the tap reached V_R within about a microsecond, because the string node has only its wire load, while vc charged C_H (10 pF) from I_SC. The integrator saw vc up to 0.3 V below the tap, slewed VCTRL down by 0.15 V, and the ring followed. A capacitor C_R equal to C_H (10 pF) was then placed on the tap inside pqc_scdet, because at lock the detector node looks like C_H on V_R/I_SC, which equals R_tap. At tt the dip shrank to 14.9 MHz, but the tap's time constant includes the transmission-gate tree, and at ss the tap was still at 0.32 V of 0.39 V after 4 us, so the lock would follow the tap's slow rise. C_R is now one 2.5 pF plate, which keeps the tap faster than vc through the tree at every corner and still softens the start and the trim step.

Later the tree was replaced by two ranks of NMOS switches with a lower series resistance, and C_R was matched to C_H again (four 2.5 pF plates, 10 pF). The largest excursion from 16 MHz during the lock phase is now printed by the trimmed bench as start_excursion_pct.

## What moves first after enable

A scratch run of the sim deck at tt (0.4 ns, trapezoidal, nodes saved to 3 us) shows the order. The bias mirror's gate line needs about 0.7 us to come down, because 1 uA charges the gates of the whole PMOS array, and the amplifier's tails and its NMOS cascode bias vcn follow by 1.3 us. The PMOS cascode bias vcp of the turnaround mirror starts at vdd, where the enable switch held it, and only falls once vcn passes current through the replica sink, about 0.25 uA into the gates of the two cascodes and their diode. It reaches its level at about 2.3 us, a microsecond after vcn. In between, the NMOS half of the output stage sinks while the PMOS half is cut off, so VCTRL falls from 0.52 to 0.46 V (16.5 to 12.6 MHz at 2.0 us). The turnaround mirror's gate p has meanwhile been pulled to ground, so when vcp arrives the output sources a large current at once, and VCTRL jumps to 0.56 V (20.3 MHz at 2.5 us) before the loop settles. The start excursion is therefore set by the late PMOS cascode bias of the amplifier, not by the reference or the detector, whose nodes rise together within 15 mV. Starting vcp with vcn (a larger replica current, or a bias that is not derived from vcn) is the fix to try; it is not made yet.
