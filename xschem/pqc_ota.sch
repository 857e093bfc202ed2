v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias mirror} 330 -70 0 0 0.4 0.4 {}
T {run-enable and its complement,
full rail from the loop's buffer} 40 540 0 0 0.2 0.2 {}
T {cascode bias} 930 -70 0 0 0.4 0.4 {}
T {tails} 2230 -70 0 0 0.4 0.4 {}
T {input pair and 1/K linearization} 2120 170 0 0 0.4 0.4 {}
T {load mirror} 1620 870 0 0 0.4 0.4 {}
T {load mirror} 2780 870 0 0 0.4 0.4 {}
T {pmos mirror} 3180 -70 0 0 0.4 0.4 {}
T {output} 3300 870 0 0 0.4 0.4 {}
T {en low: tails and bias
branch off, long l
for low leakage} 230 140 0 0 0.2 0.2 {}
T {en low: nmos
cascodes off} 670 560 0 0 0.2 0.2 {}
T {en low: vcp at vss, so the
pmos cascodes conduct
before vcn comes up} 1430 560 0 0 0.2 0.2 {}
T {en low: replica diode
off, w = 1 um drops
about 1 mV at 0.25 uA} 1430 140 0 0 0.2 0.2 {}
T {diode, 1 uA from ib
over two units} 450 140 0 0 0.2 0.2 {}
T {diode, second unit} 670 140 0 0 0.2 0.2 {}
T {two units in series,
about 0.25 uA} 930 140 0 0 0.2 0.2 {}
T {two units in series} 930 340 0 0 0.2 0.2 {}
T {copy of the cascode} 932 585 0 0 0.2 0.2 {}
T {sets the mirror
drain voltage} 930 740 0 0 0.2 0.2 {}
T {sets the mirror
drain voltage} 1180 140 0 0 0.2 0.2 {}
T {copy of the cascode} 1180 360 0 0 0.2 0.2 {}
T {replica sink for
the pmos bias} 1182 585 0 0 0.2 0.2 {}
T {replica sink} 1180 740 0 0 0.2 0.2 {}
T {dummy, end of
tail array} 1670 140 0 0 0.2 0.2 {}
T {tail I0/2, moderate inversion
for headroom at 1.08 V
and -40 C} 1950 140 0 0 0.2 0.2 {}
T {tail I0/2, matched
to MT1 for offset} 2610 140 0 1 0.2 0.2 {}
T {dummy, end of
tail array} 2890 140 0 1 0.2 0.2 {}
T {W/L 48 for IC below 0.1
at 0.5 uA, 108 um2 for
0.3 mV Vt sigma of the pair} 1732 360 0 0 0.2 0.2 {}
T {half of M1a,
2(W/L)/K with K = 3} 1952 360 0 0 0.2 0.2 {}
T {half of M2a} 2172 360 0 0 0.2 0.2 {}
T {half of M1a} 2390 360 0 1 0.2 0.2 {}
T {half of M2a} 2610 360 0 1 0.2 0.2 {}
T {matched to M1} 2828 360 0 1 0.2 0.2 {}
T {dummy, end of
input array} 2092 535 0 0 0.2 0.2 {}
T {dummy, end of
input array} 2468 535 0 1 0.2 0.2 {}
T {cascode, weak inversion
for low drop} 1732 585 0 0 0.2 0.2 {}
T {input of I1 mirror, area
for the offset budget
(l=12u gave 1 mV sigma)} 1732 740 0 0 0.2 0.2 {}
T {cascode} 2828 585 0 1 0.2 0.2 {}
T {input of I2 mirror} 2828 740 0 1 0.2 0.2 {}
T {dummy, end of
mirror array} 2172 740 0 0 0.2 0.2 {}
T {dummy, end of
mirror array} 2388 740 0 1 0.2 0.2 {}
T {input, short l for
a faster mirror pole,
the pmos Avt allows
the smaller area} 3130 140 0 1 0.2 0.2 {}
T {cascode} 3130 340 0 1 0.2 0.2 {}
T {cascode} 3152 585 0 0 0.2 0.2 {}
T {copy of I2 to
the pmos mirror} 3152 740 0 0 0.2 0.2 {}
T {copy of I2 sourced
into out} 3370 140 0 0 0.2 0.2 {}
T {output cascode} 3372 340 0 0 0.2 0.2 {}
T {output cascode} 3372 585 0 0 0.2 0.2 {}
T {copy of I1 sunk from out} 3372 740 0 0 0.2 0.2 {}
T {dummy, end of
mirror array} 3550 140 0 0 0.2 0.2 {}
T {dummy, end of
mirror array} 3750 140 0 0 0.2 0.2 {}
N 60 0 3740 0 {}
N 60 820 3360 820 {}
N 220 0 220 70 {}
N 220 70 220 100 {}
N 220 130 220 200 {}
N 440 0 440 70 {}
N 440 70 440 100 {}
N 440 130 440 200 {}
N 400 100 400 200 {}
N 660 0 660 70 {}
N 660 70 660 100 {}
N 660 130 660 200 {}
N 620 100 620 200 {}
N 60 200 220 200 {}
N 220 200 400 200 {}
N 400 200 440 200 {}
N 440 200 540 200 {}
N 540 200 620 200 {}
N 620 200 660 200 {}
N 660 200 880 200 {}
N 920 0 920 70 {}
N 920 70 920 100 {}
N 920 130 920 270 {}
N 920 300 925 300 {}
N 925 300 925 255 {}
N 925 255 945 255 {}
N 880 100 880 200 {}
N 880 200 880 300 {}
N 920 330 920 475 {}
N 920 475 920 490 {}
N 920 520 925 520 {}
N 925 520 925 565 {}
N 925 565 945 565 {}
N 920 550 920 670 {}
N 920 700 920 730 {}
N 920 730 920 820 {}
N 880 475 880 520 {}
N 880 520 880 700 {}
N 880 475 920 475 {}
N 660 475 880 475 {}
N 920 475 1130 475 {}
N 660 475 660 490 {}
N 660 520 660 550 {}
N 660 550 660 820 {}
N 1170 40 1170 70 {}
N 1170 100 1175 100 {}
N 1175 100 1175 55 {}
N 1175 55 1195 55 {}
N 1170 130 1170 270 {}
N 1170 300 1175 300 {}
N 1175 300 1175 255 {}
N 1175 255 1195 255 {}
N 1130 100 1130 300 {}
N 1130 300 1130 345 {}
N 1130 345 1170 345 {}
N 1170 330 1170 345 {}
N 1170 345 1170 410 {}
N 1170 410 1170 490 {}
N 1170 520 1175 520 {}
N 1175 520 1175 565 {}
N 1175 565 1195 565 {}
N 1170 550 1170 670 {}
N 1170 700 1170 730 {}
N 1170 730 1170 820 {}
N 1130 475 1130 520 {}
N 1130 520 1130 700 {}
N 1420 0 1420 70 {}
N 1420 70 1420 100 {}
N 1420 130 1420 230 {}
N 1420 410 1420 490 {}
N 1420 520 1420 550 {}
N 1420 550 1420 820 {}
N 1170 410 1420 410 {}
N 1660 0 1660 70 {}
N 1660 70 1660 100 {}
N 1660 100 1660 130 {}
N 1620 0 1620 100 {}
N 1940 0 1940 70 {}
N 1940 70 1940 100 {}
N 1940 130 1940 230 {}
N 2620 0 2620 70 {}
N 2620 70 2620 100 {}
N 2620 130 2620 230 {}
N 2900 0 2900 70 {}
N 2900 70 2900 100 {}
N 2900 100 2900 130 {}
N 2940 0 2940 100 {}
N 1620 300 1680 300 {}
N 1720 230 1720 270 {}
N 1720 230 1940 230 {}
N 1940 230 2160 230 {}
N 1940 230 1940 270 {}
N 2160 230 2160 270 {}
N 1720 300 1725 300 {}
N 1725 300 1725 350 {}
N 1940 300 1940 330 {}
N 1940 330 1940 350 {}
N 2160 300 2160 330 {}
N 2160 330 2160 350 {}
N 2400 230 2400 270 {}
N 2400 300 2400 330 {}
N 2400 330 2400 350 {}
N 2620 230 2620 270 {}
N 2620 300 2620 330 {}
N 2620 330 2620 350 {}
N 2840 230 2840 270 {}
N 2840 300 2835 300 {}
N 2835 300 2835 350 {}
N 2400 230 2620 230 {}
N 2620 230 2840 230 {}
N 1725 350 1940 350 {}
N 1940 350 2080 350 {}
N 2080 350 2160 350 {}
N 2160 350 2280 350 {}
N 2280 350 2400 350 {}
N 2400 350 2480 350 {}
N 2480 350 2620 350 {}
N 2620 350 2835 350 {}
N 2080 350 2080 440 {}
N 2080 440 2080 470 {}
N 2080 470 2080 500 {}
N 2080 500 2080 520 {}
N 2040 470 2040 520 {}
N 2040 520 2080 520 {}
N 2480 350 2480 440 {}
N 2480 440 2480 470 {}
N 2480 470 2480 500 {}
N 2480 500 2480 520 {}
N 2520 470 2520 520 {}
N 2520 520 2480 520 {}
N 1720 330 1720 440 {}
N 1720 440 1720 475 {}
N 1720 475 1720 490 {}
N 1720 520 1725 520 {}
N 1725 520 1725 565 {}
N 1725 565 1745 565 {}
N 1720 550 1720 670 {}
N 1720 700 1720 730 {}
N 1720 730 1720 820 {}
N 1620 475 1720 475 {}
N 1620 475 1620 700 {}
N 1620 700 1680 700 {}
N 2840 330 2840 440 {}
N 2840 440 2840 475 {}
N 2840 475 2840 490 {}
N 2840 520 2835 520 {}
N 2835 520 2835 565 {}
N 2835 565 2815 565 {}
N 2840 550 2840 670 {}
N 2840 700 2840 730 {}
N 2840 730 2840 820 {}
N 2840 475 2940 475 {}
N 2940 475 2940 700 {}
N 2880 700 2940 700 {}
N 2940 700 3100 700 {}
N 2160 670 2160 700 {}
N 2160 700 2160 730 {}
N 2160 730 2160 820 {}
N 2120 700 2120 820 {}
N 2400 670 2400 700 {}
N 2400 700 2400 730 {}
N 2400 730 2400 820 {}
N 2440 700 2440 820 {}
N 3140 0 3140 70 {}
N 3140 70 3140 100 {}
N 3140 130 3140 270 {}
N 3140 300 3135 300 {}
N 3135 300 3135 255 {}
N 3135 255 3115 255 {}
N 3140 330 3140 375 {}
N 3140 375 3140 490 {}
N 3140 375 3240 375 {}
N 3240 375 3240 100 {}
N 3180 100 3240 100 {}
N 3240 100 3320 100 {}
N 3140 520 3145 520 {}
N 3145 520 3145 565 {}
N 3145 565 3165 565 {}
N 3140 550 3140 670 {}
N 3140 700 3140 730 {}
N 3140 730 3140 820 {}
N 3360 0 3360 70 {}
N 3360 70 3360 100 {}
N 3360 130 3360 270 {}
N 3360 300 3365 300 {}
N 3365 300 3365 255 {}
N 3365 255 3385 255 {}
N 3360 330 3360 410 {}
N 3360 410 3360 490 {}
N 3360 410 3520 410 {}
N 3520 410 3600 410 {}
N 3360 520 3365 520 {}
N 3365 520 3365 565 {}
N 3365 565 3385 565 {}
N 3360 550 3360 670 {}
N 3360 700 3360 730 {}
N 3360 730 3360 820 {}
N 3540 0 3540 70 {}
N 3540 70 3540 100 {}
N 3540 100 3540 130 {}
N 3500 0 3500 100 {}
N 3740 0 3740 70 {}
N 3740 70 3740 100 {}
N 3740 100 3740 130 {}
N 3700 0 3700 100 {}
C {iopin.sym} 60 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 60 820 0 1 {name=p2 lab=vss}
C {iopin.sym} 60 610 0 1 {name=p3 lab=en}
C {iopin.sym} 60 650 0 1 {name=p4 lab=enb}
C {iopin.sym} 60 200 0 1 {name=p5 lab=ib}
C {iopin.sym} 1620 300 0 1 {name=p6 lab=inp}
C {iopin.sym} 2120 300 0 1 {name=p7 lab=inn}
C {iopin.sym} 3600 410 0 0 {name=p8 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MOFF1 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=MOFF2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MOFF3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MOFF4 model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 100 0 0 {name=MB1 model=sg13_lv_pmos spiceprefix=X w=8u l=8u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 100 0 0 {name=MB2 model=sg13_lv_pmos spiceprefix=X w=8u l=8u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 100 0 0 {name=MT1 model=sg13_lv_pmos spiceprefix=X w=8u l=8u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 100 0 1 {name=MT2 model=sg13_lv_pmos spiceprefix=X w=8u l=8u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 100 0 0 {name=MBD1 model=sg13_lv_pmos spiceprefix=X w=8u l=8u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 100 0 1 {name=MBD2 model=sg13_lv_pmos spiceprefix=X w=8u l=8u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=M1 model=sg13_lv_pmos spiceprefix=X w=72u l=1.5u ng=8 m=1 as=16.38p ad=13.68p ps=93.64u pd=75.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 300 0 1 {name=M2 model=sg13_lv_pmos spiceprefix=X w=72u l=1.5u ng=8 m=1 as=16.38p ad=13.68p ps=93.64u pd=75.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 300 0 0 {name=M1A1 model=sg13_lv_pmos spiceprefix=X w=48u l=1.5u ng=4 m=1 as=12.72p ad=9.12p ps=74.12u pd=49.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 300 2 0 {name=M1A2 model=sg13_lv_pmos spiceprefix=X w=48u l=1.5u ng=4 m=1 as=12.72p ad=9.12p ps=74.12u pd=49.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 300 0 0 {name=M2A1 model=sg13_lv_pmos spiceprefix=X w=48u l=1.5u ng=4 m=1 as=12.72p ad=9.12p ps=74.12u pd=49.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 300 2 0 {name=M2A2 model=sg13_lv_pmos spiceprefix=X w=48u l=1.5u ng=4 m=1 as=12.72p ad=9.12p ps=74.12u pd=49.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 470 0 0 {name=MID1 model=sg13_lv_pmos spiceprefix=X w=9u l=1.5u ng=1 m=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 470 0 1 {name=MID2 model=sg13_lv_pmos spiceprefix=X w=9u l=1.5u ng=1 m=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 520 0 0 {name=M3C model=sg13_lv_nmos spiceprefix=X w=16u l=4u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 700 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 700 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 520 0 0 {name=M5C model=sg13_lv_nmos spiceprefix=X w=16u l=4u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 520 0 1 {name=M4C model=sg13_lv_nmos spiceprefix=X w=16u l=4u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 700 0 1 {name=M4 model=sg13_lv_nmos spiceprefix=X w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 700 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 520 0 0 {name=M6C model=sg13_lv_nmos spiceprefix=X w=16u l=4u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 700 0 0 {name=MND1 model=sg13_lv_nmos spiceprefix=X w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 700 0 1 {name=MND2 model=sg13_lv_nmos spiceprefix=X w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 300 0 1 {name=M7C model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 100 0 1 {name=M7 model=sg13_lv_pmos spiceprefix=X w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 100 0 0 {name=M8 model=sg13_lv_pmos spiceprefix=X w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 300 0 0 {name=M8C model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 100 0 0 {name=MPD1 model=sg13_lv_pmos spiceprefix=X w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 100 0 0 {name=MPD2 model=sg13_lv_pmos spiceprefix=X w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MB3 model=sg13_lv_pmos spiceprefix=X w=8u l=8u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MB4 model=sg13_lv_pmos spiceprefix=X w=8u l=8u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=16u l=4u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=1u l=16u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 520 0 0 {name=MN3 model=sg13_lv_nmos spiceprefix=X w=16u l=4u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 700 0 0 {name=MN4 model=sg13_lv_nmos spiceprefix=X w=1u l=16u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 300 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 100 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=1u l=16u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 100 0 0 {name=l5 lab=en}
C {lab_pin.sym} 620 520 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 1380 520 0 0 {name=l7 lab=enb}
C {lab_pin.sym} 945 255 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 945 565 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1195 255 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1195 565 0 1 {name=l12 lab=vss}
C {lab_wire.sym} 920 230 0 1 {name=l13 lab=bp}
C {lab_wire.sym} 920 650 0 1 {name=l14 lab=nb}
C {lab_wire.sym} 1020 475 0 1 {name=l15 lab=vcn}
C {lab_wire.sym} 1170 230 0 1 {name=l16 lab=pb}
C {lab_wire.sym} 1170 650 0 1 {name=l17 lab=nr}
C {lab_wire.sym} 1300 410 0 1 {name=l18 lab=vcp}
C {lab_pin.sym} 1900 100 0 0 {name=l19 lab=ib}
C {lab_pin.sym} 2660 100 0 1 {name=l20 lab=ib}
C {lab_pin.sym} 1900 300 0 0 {name=l21 lab=inp}
C {lab_pin.sym} 2440 300 0 1 {name=l23 lab=inp}
C {lab_pin.sym} 2660 300 0 1 {name=l24 lab=inn}
C {lab_pin.sym} 2880 300 0 1 {name=l25 lab=inn}
C {lab_wire.sym} 1830 230 0 1 {name=l26 lab=s1}
C {lab_wire.sym} 2730 230 0 0 {name=l27 lab=s2}
C {lab_wire.sym} 2330 350 0 1 {name=l28 lab=cs}
C {lab_wire.sym} 1720 420 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 1680 520 0 0 {name=l32 lab=vcn}
C {lab_pin.sym} 1745 565 0 1 {name=l33 lab=vss}
C {lab_wire.sym} 1720 640 0 0 {name=l34 lab=x3}
C {lab_wire.sym} 2840 420 0 1 {name=l35 lab=d2}
C {lab_pin.sym} 2880 520 0 1 {name=l37 lab=vcn}
C {lab_pin.sym} 2815 565 0 0 {name=l38 lab=vss}
C {lab_wire.sym} 2840 640 0 1 {name=l39 lab=x4}
C {lab_pin.sym} 3180 300 0 1 {name=l40 lab=vcp}
C {lab_pin.sym} 3115 255 0 0 {name=l41 lab=vdd}
C {lab_wire.sym} 3140 230 0 0 {name=l42 lab=y7}
C {lab_wire.sym} 3140 440 0 0 {name=l43 lab=p}
C {lab_pin.sym} 3100 520 0 0 {name=l44 lab=vcn}
C {lab_pin.sym} 3165 565 0 1 {name=l45 lab=vss}
C {lab_wire.sym} 3140 640 0 1 {name=l46 lab=x6}
C {lab_pin.sym} 3320 300 0 0 {name=l47 lab=vcp}
C {lab_pin.sym} 3385 255 0 1 {name=l48 lab=vdd}
C {lab_wire.sym} 3360 230 0 1 {name=l49 lab=y8}
C {lab_pin.sym} 3320 520 0 0 {name=l50 lab=vcn}
C {lab_pin.sym} 3385 565 0 1 {name=l51 lab=vss}
C {lab_wire.sym} 3360 640 0 1 {name=l52 lab=x5}
C {lab_pin.sym} 3320 700 0 0 {name=l53 lab=d1}
C {lab_pin.sym} 1380 100 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 1420 230 0 1 {name=l55 lab=pt}
C {lab_pin.sym} 1170 40 0 0 {name=l56 lab=pt}
C {lab_pin.sym} 1195 55 0 1 {name=l57 lab=vdd}
