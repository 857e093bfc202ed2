# Enable pull-up drawing current through the restorer pair

The first version of the comparing restorer held xb at vdd with a PMOS while en was low. With the ring stopped, both pair gates sit near 0 V, so current flowed from xb back through both pair devices into the mirror diode, and xb settled near 0.9 V. A switch that opened the mirror sources removed the current but left their common node floating, and the testbench operating point at ss_cold then ended in NaN. The restorer now has no enable device at all. The second inverter after xb is a NAND with en, which holds ck low while en is low, and the VCO then draws 0.5 nA at tt and 56 nA at ff_hot with en low.

Later the comparing restorer was replaced by a latch (vco-restorer-ratioed-inverter.md). Its output p is held high by one PMOS from vdd while en is low, and the inverter after it holds ck low, which needs no switch in a current path.
