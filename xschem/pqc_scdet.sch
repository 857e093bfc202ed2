v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 480 0 1 {name=p2 lab=vss}
C {iopin.sym} 40 850 0 1 {name=p3 lab=en}
C {iopin.sym} 40 900 0 1 {name=p9 lab=enb}
C {iopin.sym} 40 230 0 1 {name=p4 lab=ck}
C {iopin.sym} 4000 840 0 0 {name=p5 lab=vc}
C {iopin.sym} 4000 940 0 0 {name=p6 lab=vref}
N 40 0 2765 0 {}
N 40 480 2980 480 {}
T {clock inverter} 100 -70 0 0 0.35 0.35 {}
T {divide by two} 440 -70 0 0 0.35 0.35 {}
T {single-phase clocked, q toggles on each falling edge of ck} 440 -35 0 0 0.2 0.2 {}
T {q inverter} 1740 -70 0 0 0.35 0.35 {}
T {non-overlap} 2010 -70 0 0 0.35 0.35 {}
T {phase 1 while q is high, phase 2 while q is low} 2010 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 180 0 0 {name=MCKP model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 280 0 0 {name=MCKN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 40 230 120 230 {}
N 120 180 120 280 {}
N 120 180 140 180 {}
N 120 280 140 280 {}
N 180 0 180 150 {}
N 180 150 180 180 {}
N 180 210 180 250 {}
N 180 230 240 230 {}
N 180 280 180 310 {}
N 180 310 180 480 {}
C {lab_pin.sym} 240 230 0 1 {name=l1 lab=ckb}
T {sharpens the ring's edge
for the dynamic divider} 265 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 80 0 0 {name=MD1P model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 180 0 0 {name=MD1C model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 280 0 0 {name=MD1N model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 80 440 280 {}
N 440 80 500 80 {}
N 440 280 500 280 {}
C {lab_pin.sym} 440 180 0 0 {name=l2 lab=q}
C {lab_pin.sym} 500 180 0 0 {name=l3 lab=ckb}
N 540 0 540 50 {}
N 540 50 540 80 {}
N 540 110 540 150 {}
C {lab_wire.sym} 540 140 0 0 {name=l27 lab=x1}
N 540 180 625 180 {}
N 625 0 625 180 {}
N 540 210 540 250 {}
N 540 280 540 310 {}
N 540 310 540 480 {}
T {input latch,
open while ckb is low} 640 120 0 0 0.2 0.2 {}
T {input latch pull-down} 640 270 0 0 0.2 0.2 {}
N 540 230 780 230 {}
C {lab_wire.sym} 700 230 0 0 {name=l28 lab=n1}
N 780 230 780 280 {}
N 780 280 820 280 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 180 0 0 {name=MD2P model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 280 0 0 {name=MD2N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 380 0 0 {name=MD2C model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 180 0 0 {name=l4 lab=ckb}
C {lab_pin.sym} 820 380 0 0 {name=l5 lab=ckb}
N 860 0 860 150 {}
N 860 150 860 180 {}
N 860 210 860 250 {}
N 860 280 945 280 {}
N 945 280 945 480 {}
N 860 310 860 350 {}
C {lab_wire.sym} 860 340 0 0 {name=l29 lab=x2}
N 860 380 860 410 {}
N 860 410 860 480 {}
T {precharge while ckb is low} 960 170 0 0 0.2 0.2 {}
T {evaluate while ckb is high} 960 320 0 0 0.2 0.2 {}
N 860 230 1170 230 {}
C {lab_wire.sym} 1120 230 0 0 {name=l30 lab=n2}
N 1170 80 1170 280 {}
N 1170 80 1220 80 {}
N 1170 280 1220 280 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 80 0 0 {name=MD3P model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 180 0 0 {name=MD3C model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 280 0 0 {name=MD3N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 380 0 0 {name=MD3E model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 80 0 0 {name=MD3S model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 180 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} 1220 380 0 0 {name=l7 lab=en}
C {lab_pin.sym} 1420 80 0 0 {name=l8 lab=en}
N 1260 0 1260 50 {}
N 1260 50 1260 80 {}
N 1260 110 1260 150 {}
N 1260 180 1345 180 {}
N 1260 280 1345 280 {}
N 1345 180 1345 480 {}
N 1260 210 1260 250 {}
C {lab_wire.sym} 1260 240 0 0 {name=l31 lab=x3}
N 1260 310 1260 350 {}
C {lab_wire.sym} 1260 340 0 0 {name=l32 lab=x4}
N 1260 380 1260 410 {}
N 1260 410 1260 480 {}
N 1460 0 1460 50 {}
N 1460 50 1460 80 {}
N 1460 110 1460 130 {}
N 1260 130 1760 130 {}
C {lab_wire.sym} 1400 130 0 0 {name=l9 lab=q}
T {output latch} 1270 20 0 0 0.2 0.2 {}
T {holds q high while en is low} 1550 70 0 0 0.2 0.2 {}
T {output latch,
three in series} 1360 220 0 0 0.2 0.2 {}
T {cuts the pull-down
while en is low} 1360 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 180 0 0 {name=MQP model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 280 0 0 {name=MQN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1760 130 1760 280 {}
N 1760 180 1780 180 {}
N 1760 280 1780 280 {}
N 1820 0 1820 150 {}
N 1820 150 1820 180 {}
N 1820 210 1820 250 {}
N 1820 280 1820 310 {}
N 1820 310 1820 480 {}
T {complement for
the phase 1 gate} 1900 160 0 0 0.2 0.2 {}
N 1820 230 2010 230 {}
C {lab_wire.sym} 1980 230 0 0 {name=l33 lab=qb}
N 2010 80 2010 330 {}
N 2010 80 2060 80 {}
N 2010 330 2060 330 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 80 0 0 {name=MP1A model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 180 0 0 {name=MP1B model=sg13_lv_pmos spiceprefix=X w=0.15u l=1.2u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 330 0 0 {name=MN1A model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 330 0 0 {name=MN1B model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2060 180 0 0 {name=l10 lab=ph2}
C {lab_pin.sym} 2240 330 0 0 {name=l11 lab=ph2}
N 2100 0 2100 50 {}
N 2100 50 2100 80 {}
N 2100 110 2100 150 {}
C {lab_wire.sym} 2100 140 0 0 {name=l34 lab=p1}
N 2100 180 2185 180 {}
N 2185 0 2185 180 {}
N 2100 210 2100 300 {}
N 2100 250 2280 250 {}
N 2280 250 2280 300 {}
N 2100 330 2100 360 {}
N 2100 360 2100 480 {}
N 2280 330 2280 360 {}
N 2280 360 2280 480 {}
N 2280 250 2500 250 {}
C {sg13g2_pr/cap_cpara.sym} 2400 280 0 0 {name=CW3 model=cparasitic spiceprefix=X C=20f}
N 2400 310 2400 480 {}
C {iopin.sym} 2500 250 0 0 {name=p7 lab=ph1}
T {series pair of the nor} 2200 70 0 0 0.2 0.2 {}
T {weak pull-up delays the rise,
1.3 ns gap at ff and 4.1 ns at ss} 2200 160 0 0 0.2 0.2 {}
T {fast fall opens the switch} 2110 375 0 0 0.2 0.2 {}
T {nor pull-down} 2290 375 0 0 0.2 0.2 {}
T {phase line and its run
to the filter} 2415 305 0 0 0.2 0.2 {}
N 2590 80 2590 330 {}
N 2590 80 2640 80 {}
N 2590 330 2640 330 {}
C {lab_pin.sym} 2590 230 0 0 {name=l13 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 80 0 0 {name=MP2A model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 180 0 0 {name=MP2B model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.95u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 330 0 0 {name=MN2A model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 330 0 0 {name=MN2B model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2640 180 0 0 {name=l14 lab=ph1}
C {lab_pin.sym} 2820 330 0 0 {name=l15 lab=ph1}
N 2680 0 2680 50 {}
N 2680 50 2680 80 {}
N 2680 110 2680 150 {}
C {lab_wire.sym} 2680 140 0 0 {name=l35 lab=p2}
N 2680 180 2765 180 {}
N 2765 0 2765 180 {}
N 2680 210 2680 300 {}
N 2680 250 2860 250 {}
N 2860 250 2860 300 {}
N 2680 330 2680 360 {}
N 2680 360 2680 480 {}
N 2860 330 2860 360 {}
N 2860 360 2860 480 {}
N 2860 250 3080 250 {}
C {sg13g2_pr/cap_cpara.sym} 2980 280 0 0 {name=CW4 model=cparasitic spiceprefix=X C=20f}
N 2980 310 2980 480 {}
C {iopin.sym} 3080 250 0 0 {name=p8 lab=ph2}
T {series pair of the nor} 2780 70 0 0 0.2 0.2 {}
T {shorter than MP1B,
ph1 carries less gate load} 2780 160 0 0 0.2 0.2 {}
T {fast fall opens the switch} 2690 375 0 0 0.2 0.2 {}
T {nor pull-down} 2870 375 0 0 0.2 0.2 {}
T {phase line and its run
to the filter} 2995 305 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 1060 0 0 {name=l18 lab=vss}
N 100 1060 3890 1060 {}
T {switches and C_S} 900 720 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 930 0 0 {name=MSW1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 930 0 0 {name=l21 lab=ph1}
N 980 900 1480 900 {}
C {lab_wire.sym} 1120 900 0 0 {name=l36 lab=cs}
N 980 930 980 960 {}
N 980 960 980 1060 {}
T {full gate drive,
1.9 kOhm at ss and -40 C} 990 975 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 930 0 0 {name=CS1 model=cap_cmim spiceprefix=X w=25.77u l=25.77u m=1}
N 1200 960 1200 1060 {}
T {C_S = 1 pF} 1215 975 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 930 0 0 {name=CW2 model=cparasitic spiceprefix=X C=5f}
N 1320 960 1320 1060 {}
T {short run from the
switches to C_S} 1335 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 870 0 0 {name=MSW2 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1440 870 0 0 {name=l22 lab=ph2}
N 1480 870 1565 870 {}
N 1565 870 1565 1060 {}
T {4.0 kOhm with its source at 0.45 V
at ss and -40 C, Ron C_S near 4 ns} 1490 770 0 0 0.2 0.2 {}
N 1480 840 4000 840 {}
T {hold capacitor} 1680 720 0 0 0.35 0.35 {}
T {C_H, one of four 2.5 pF plates} 1710 805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 870 0 0 {name=CH1 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {sg13g2_pr/cap_cmim.sym} 1890 870 0 0 {name=CH2 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {sg13g2_pr/cap_cmim.sym} 2100 870 0 0 {name=CH3 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {sg13g2_pr/cap_cmim.sym} 2310 870 0 0 {name=CH4 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
N 1680 900 1680 1060 {}
N 1890 900 1890 1060 {}
N 2100 900 2100 1060 {}
N 2310 900 2310 1060 {}
C {sg13g2_pr/cap_cpara.sym} 2470 870 0 0 {name=CW1 model=cparasitic spiceprefix=X C=20f}
N 2470 900 2470 1060 {}
T {run to the amplifier
and the mirror} 2485 915 0 0 0.2 0.2 {}
T {start switches} 2680 720 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 890 0 0 {name=MTN model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2700 890 0 0 {name=l23 lab=enb}
N 2740 840 2740 860 {}
N 2740 920 2740 940 {}
N 2740 890 2825 890 {}
C {lab_pin.sym} 2825 890 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 890 2 1 {name=MTP model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 890 0 0 {name=l25 lab=en}
N 2960 840 2960 860 {}
N 2960 920 2960 940 {}
N 2960 890 3045 890 {}
C {lab_pin.sym} 3045 890 0 1 {name=l26 lab=vdd}
T {carries I_SC
while en is low} 3090 870 0 0 0.2 0.2 {}
N 2740 940 4000 940 {}
T {reference capacitor} 3260 720 0 0 0.35 0.35 {}
T {C_R, one of four 2.5 pF plates,
(R_tap + R_sel) C_R equals the detector's
R_tap C_S / ln(1 + C_S/C_H) within 0.1%
at code 15, R_sel 3.7% of R_tap at tt} 3260 862 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3260 970 0 0 {name=CR1 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {sg13g2_pr/cap_cmim.sym} 3470 970 0 0 {name=CR2 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {sg13g2_pr/cap_cmim.sym} 3680 970 0 0 {name=CR3 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {sg13g2_pr/cap_cmim.sym} 3890 970 0 0 {name=CR4 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
N 3260 1000 3260 1060 {}
N 3470 1000 3470 1060 {}
N 3680 1000 3680 1060 {}
N 3890 1000 3890 1060 {}
