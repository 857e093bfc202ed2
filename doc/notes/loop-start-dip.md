# Frequency dip after enable

The first loop run at tt started at 17.9 MHz from the replica point but fell to 8.6 MHz about 1.8 us after enable before it settled (lock at 5.8 us). While EN is low the mirrors are off, so the tap and vc both sit at 0 V. After enable the tap reached V_R within about a microsecond, because the string node has only its wire load, while vc charged C_H (10 pF) from I_SC. The integrator saw vc up to 0.3 V below the tap, slewed VCTRL down by 0.15 V, and the ring followed. A capacitor C_R equal to C_H (10 pF) was then placed on the tap inside pqc_scdet, because at lock the detector node looks like C_H on V_R/I_SC, which equals R_tap. At tt the dip shrank to 14.9 MHz, but the tap's time constant includes the transmission-gate tree, and at ss the tap was still at 0.32 V of 0.39 V after 4 us, so the lock would follow the tap's slow rise. C_R is now one 2.5 pF plate, which keeps the tap faster than vc through the tree at every corner and still softens the start and the trim step.

Later the tree was replaced by two ranks of NMOS switches with a lower series resistance, and C_R was matched to C_H again (four 2.5 pF plates, 10 pF). The largest excursion from 16 MHz during the lock phase is now printed by the trimmed bench as start_excursion_pct.

## What moves first after enable

A scratch run of the sim deck at tt (0.4 ns, trapezoidal, nodes saved to 3 us) shows the order. The bias mirror's gate line needs about 0.7 us to come down, because 1 uA charges the gates of the whole PMOS array, and the amplifier's tails and its NMOS cascode bias vcn follow by 1.3 us. The PMOS cascode bias vcp of the turnaround mirror starts at vdd, where the enable switch held it, and only falls once vcn passes current through the replica sink, about 0.25 uA into the gates of the two cascodes and their diode. It reaches its level at about 2.3 us, a microsecond after vcn. In between, the NMOS half of the output stage sinks while the PMOS half is cut off, so VCTRL falls from 0.52 to 0.46 V (16.5 to 12.6 MHz at 2.0 us). The turnaround mirror's gate p has meanwhile been pulled to ground, so when vcp arrives the output sources a large current at once, and VCTRL jumps to 0.56 V (20.3 MHz at 2.5 us) before the loop settles. The start excursion is therefore set by the late PMOS cascode bias of the amplifier, not by the reference or the detector, whose nodes rise together within 15 mV. Starting vcp with vcn (a larger replica current, or a bias that is not derived from vcn) is the fix to try, and the next section gives the one that was made.

## PMOS cascode bias held at vss

The switch that held vcp at vdd (MOFF3) is now an NMOS that holds vcp at vss while en is low, and a PMOS switch (MOFF4, w = 1 um, l = 0.5 um) in the source of MP2 opens the replica diode at the same time, so that the held-low vcp draws no current. After enable the diode pulls vcp up within about 0.3 us, before vcn and the tails arrive, and the PMOS half of the output is biased when the NMOS half starts to sink. Because the cascode gates of M7 and M8 are shared, the two drains stay equal while vcp is still above its level, and the copy stays exact. The switch drops about 1 mV at 0.25 uA.

A scratch testbench of the amplifier alone (schematic, ideal 1 uA into ib, both inputs at 0.35 V, pqc_filter on the output with vpre at 0.52 V, en at 0.2 us) showed the change first. The output moved as follows in the first 5 us:

| Corner | Old cut | New cut |
|---|---|---|
| tt | -53 / +55 mV | -26 / +3 mV |
| ff | -62 / +48 mV | -33 / +3 mV |
| ss_cold | -69 / +25 mV | -31 / +1 mV |

The loop was then run from enable to 8 us with the extracted amplifier, in copies of the trimmed bench's phased deck at each corner's trimmed code (0.25 ns gear attempt, no stall). The excursion is the largest departure from 16 MHz of the mean frequency over successive 0.25 us windows, the track figure uses the bench's two-period track, and the lock time is from enable until the track stays within 1% of the mean over 7 to 8 us.

| Corner | Cut | Window excursion | Track excursion | Lock | CPU |
|---|---|---|---|---|---|
| tt | old | 33.5% (11.8 MHz at 2.2 us) | 35.6% | 5.09 us | 342 s |
| tt | new | 15.6% (18.5 MHz, first window) | 21.0% | 4.01 us | 345 s |
| ff | old | 45.9% (23.4 MHz at 2.45 us) | 52.9% | 4.55 us | 386 s |
| ff | new | 13.9% (18.2 MHz, first window) | 14.2% | 3.18 us | 448 s |
| ss_cold | old | 38.0% (9.9 MHz at 2.45 us) | 38.2% | 5.41 us | 421 s |
| ss_cold | new | 18.5% (13.1 MHz at 1.7 us) | 20.6% | 3.90 us | 394 s |
| ss | old | 28.1% (11.5 MHz at 2.2 us) | 28.1% | 3.92 us | 297 s |
| ss | new | 12.8% (14.0 MHz at 1.7 us) | 13.0% | 3.06 us | 378 s |
| ff_hot | old | 28.1% (20.5 MHz at 2.45 us) | 28.9% | 4.40 us | 297 s |
| ff_hot | new | 24.7% (20.0 MHz, first window) | 28.9% | 4.59 us | 387 s |

The first window of the new cut holds the ring's start from the replica point, before the loop acts, and so does the largest point of the track at tt (19.4 MHz at 0.36 us) and at ff_hot (20.6 MHz at 0.35 us). At ff_hot the old cut's jump reached the same 20.6 MHz at 2.6 us, so that corner's figure is now set by the ring's first periods, not by the amplifier. The first periods are about 0.7 MHz faster than before, because the rising vcp lets M8 source briefly and VCTRL rises by about 5 mV more in the first 0.3 us. The lowest window is 14.3 MHz at tt and 14.6 MHz at ff. At ff_hot the tap and vc were still rising at 8 us, so the lock time there is taken against a level that had not settled. The rest of the dip comes from the turnaround mirror's gate p. When vcp rises from vss, M7C couples p above vdd (1.32 V at tt), and p must be pulled down to 0.65 V by M6C before M8 sources.

The amplifier's rows did not move (ota_dc, extracted, signoff sim). The gm flatness is 2.93, 2.94, 2.67, 2.73 and 3.13% at tt, ss, ss_cold, ff and ff_hot, A0 is 67.8 dB at tt and 64.3 dB at ff_hot, and the supply current is 3.51 uA at tt (3.53 uA at ff_hot, 9 nA above the old cut). The offset sigma over 40 samples reads 1.12 mV against 0.875 mV before, although no device of the signal path changed. Magic numbers the devices of the new cut in another order, so each device draws other mismatch values under the same seeds. With the new netlist's devices put back in the old order (MOFF4 in the old MOFF3's place, the new MOFF3 last), the 40 samples give 0.875 mV again and no sample moves by more than 1.2 uV (scratch runs of the signoff sample decks, 135 s). The current with en low rises from 0.76 to 1.53 nA at tt and from 18 to 28 nA at ff_hot, because the replica diode now leaks through MOFF4 into the held-low vcp.
