# Level restorer with a ratioed first inverter

The comparing restorer (a PMOS pair with a mirror load, fed by a tail on the rail source's gate) could lift its output xb only to the pair's common source, about 0.8 V at ff_hot and 1.32 V. The inverter after it then stayed partly on and drew about 10 uA from vdd for half of every period, and the tail drew another 1.7 uA at all times. At ff_hot, 1.32 V and vctrl = 0.3 V the comparator also put extra edges on ck (high time from 48 to 93% of the period), so the VCO bench read 16.4 MHz for a ring that ran at 8.2 MHz. In the locked loop every ff_hot solver stall fell on a flip of this restorer.

The restorer is now a latch with two NMOS inputs and two cross-coupled PMOS pull-ups. Each pull-up is fed by its own PMOS limit on the rail source's gate, a quarter of the input branch, so the latch current follows the ring current and the inputs win at any rail voltage (the restorer still switched at ff_hot with vctrl = 0 and the rail at 0.27 V). Both outputs swing from rail to rail, and between edges the limits carry no current because their drains sit at vdd. One limit shared by both sides does not work. The shared node collapses when an input pulls its side down, so the other pull-up can hardly rise, and ck stopped at tt and ran at 66% duty at ff_hot and 1.32 V. A PMOS from vdd holds the output p high while en is low, and the output inverter then holds ck low.

n2 drives the input on p directly and its local complement drives the other input. The slow ring edge delays the direct input by about as much as the complement's inverter delays the other, and the duty of ck at vpre stays within 48.6 to 50.4% at the five corners. With the inputs exchanged the two delays add on one edge of ck, and the duty was 53.5 to 56% at tt.

The restorer has 11 MOS devices instead of 15. Its current between edges (restorer_static_ua in the VCO bench) fell from 1.7 uA at tt and 11.8 uA at ff_hot and 1.32 V to 7 nA and 23 nA of leakage.
