v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {string} -200 -110 0 0 0.3 0.3 {}
T {tap switches} 660 -110 0 0 0.3 0.3 {}
T {group switches} 1060 -110 0 0 0.3 0.3 {}
T {complements} -200 920 0 0 0.3 0.3 {}
T {tap line decoder} 440 920 0 0 0.3 0.3 {}
T {group line decoder} 1580 920 0 0 0.3 0.3 {}
C {iopin.sym} -200 1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 1540 0 1 {name=p2 lab=vss}
C {iopin.sym} -200 40 0 1 {name=p3 lab=top}
C {iopin.sym} 1500 50 0 0 {name=p4 lab=tap}
C {iopin.sym} -200 1170 0 1 {name=p5 lab=trim0}
C {iopin.sym} -200 1210 0 1 {name=p6 lab=trim1}
C {iopin.sym} -200 1250 0 1 {name=p7 lab=trim2}
C {iopin.sym} -200 1290 0 1 {name=p8 lab=trim3}
C {iopin.sym} -200 1330 0 1 {name=p9 lab=trim4}

N -200 40 -10 40 {lab=top}
C {bus_connect_nolab.sym} 0 50 3 0 {name=r1}
N 0 50 0 110 {bus=true lab=top,t[30..1]}
N 0 110 0 170 {bus=true lab=top,t[30..1]}
C {lab_wire.sym} 0 110 0 0 {name=l2 lab=top,t[30..1]}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RS[31..1] model=rppd spiceprefix=X w=2u l=15.64u b=0 m=1 body=vss}
T {31 identical steps, each 1.645%
of R_nom, w=2u for step matching} -40 180 0 1 0.2 0.2 {}
N 0 230 0 250 {bus=true lab=t[30..0]}
N 0 250 0 270 {bus=true lab=t[30..0]}
N 0 270 0 300 {bus=true lab=t[30..0]}
N 0 270 260 270 {bus=true lab=t[30..0]}
C {lab_wire.sym} 0 250 0 0 {name=l3 lab=t[30..0]}
C {sg13g2_pr/cap_cpara.sym} 260 300 0 0 {name=CWT[30..0] model=cparasitic spiceprefix=X C=3f}
T {wire along the string} 275 325 0 0 0.2 0.2 {}
N 260 330 260 860 {lab=vss}
C {bus_connect.sym} 0 300 1 0 {name=l4 lab=t0}
N 10 310 10 390 {lab=t0}
C {sg13g2_pr/rppd.sym} 10 420 0 0 {name=RB1 model=rppd spiceprefix=X w=2u l=108.15u b=5 m=1 body=vss}
T {bottom section in one folded device
of six legs, no tap inside, length
sets 0.753 R_nom with rhigh} -30 395 0 1 0.2 0.2 {}
N 10 450 10 490 {lab=h0}
N 10 490 10 530 {lab=h0}
N 10 490 90 490 {lab=h0}
N 90 490 160 490 {lab=h0}
C {lab_wire.sym} 90 490 0 0 {name=l5 lab=h0}
C {sg13g2_pr/cap_cpara.sym} 160 520 0 0 {name=CWH0 model=cparasitic spiceprefix=X C=3f}
T {wire along the string} 175 545 0 0 0.2 0.2 {}
N 160 550 160 860 {lab=vss}
C {sg13g2_pr/rhigh.sym} 10 560 0 0 {name=RH1 model=rhigh spiceprefix=X w=2u l=12.23u b=0 m=1 body=vss}
T {rhigh cancels the rppd temperature
coefficient at code 15, share set from
the measured string TC with its heads} -30 535 0 1 0.2 0.2 {}
N 10 590 10 860 {lab=vss}
N -200 860 10 860 {lab=vss}
N 10 860 160 860 {lab=vss}
N 160 860 260 860 {lab=vss}
C {lab_pin.sym} -200 860 0 0 {name=l6 lab=vss}

T {no DC current, one in eight on,
l=0.25u has the lowest on-resistance
times length at 0.49 V and -40 C,
w=0.6u with the group switch adds
about 5% to R_tap at the trimmed codes
and keeps the gate current small} 660 -80 0 0 0.2 0.2 {}
T {no DC current, one in four on,
twice the tap switch width since
four tap switches are on for
each group switch} 1060 -80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MA[31..24] model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.25u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 780 160 740 160 {lab=p[7..0]}
C {lab_pin.sym} 740 160 0 0 {name=l10 lab=p[7..0]}
N 820 190 820 210 {lab=top,t[30..24]}
N 820 210 700 210 {lab=top,t[30..24]}
C {lab_pin.sym} 700 210 0 0 {name=l11 lab=top,t[30..24]}
N 820 160 880 160 {lab=vss}
C {lab_pin.sym} 880 160 0 1 {name=l12 lab=vss}
N 820 130 820 110 {lab=a3}
N 820 110 890 110 {lab=a3}
N 890 110 960 110 {lab=a3}
N 960 110 1120 110 {lab=a3}
C {lab_wire.sym} 890 110 0 0 {name=l13 lab=a3}
C {sg13g2_pr/cap_cpara.sym} 960 140 0 0 {name=CWA3 model=cparasitic spiceprefix=X C=2f}
N 960 170 960 190 {lab=vss}
C {lab_pin.sym} 960 190 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 80 0 0 {name=MB3 model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.25u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1080 80 0 0 {name=l15 lab=q3}
N 1120 80 1180 80 {lab=vss}
C {lab_pin.sym} 1180 80 0 1 {name=l16 lab=vss}
N 1120 50 1300 50 {lab=tap}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=MA[23..16] model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.25u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 780 360 740 360 {lab=p[7..0]}
C {lab_pin.sym} 740 360 0 0 {name=l20 lab=p[7..0]}
N 820 390 820 410 {lab=t[23..16]}
N 820 410 700 410 {lab=t[23..16]}
C {lab_pin.sym} 700 410 0 0 {name=l21 lab=t[23..16]}
N 820 360 880 360 {lab=vss}
C {lab_pin.sym} 880 360 0 1 {name=l22 lab=vss}
N 820 330 820 310 {lab=a2}
N 820 310 890 310 {lab=a2}
N 890 310 960 310 {lab=a2}
N 960 310 1120 310 {lab=a2}
C {lab_wire.sym} 890 310 0 0 {name=l23 lab=a2}
C {sg13g2_pr/cap_cpara.sym} 960 340 0 0 {name=CWA2 model=cparasitic spiceprefix=X C=2f}
N 960 370 960 390 {lab=vss}
C {lab_pin.sym} 960 390 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 280 0 0 {name=MB2 model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.25u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1080 280 0 0 {name=l25 lab=q2}
N 1120 280 1180 280 {lab=vss}
C {lab_pin.sym} 1180 280 0 1 {name=l26 lab=vss}
N 1120 250 1300 250 {lab=tap}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 0 {name=MA[15..8] model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.25u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 780 560 740 560 {lab=p[7..0]}
C {lab_pin.sym} 740 560 0 0 {name=l30 lab=p[7..0]}
N 820 590 820 610 {lab=t[15..8]}
N 820 610 700 610 {lab=t[15..8]}
C {lab_pin.sym} 700 610 0 0 {name=l31 lab=t[15..8]}
N 820 560 880 560 {lab=vss}
C {lab_pin.sym} 880 560 0 1 {name=l32 lab=vss}
N 820 530 820 510 {lab=a1}
N 820 510 890 510 {lab=a1}
N 890 510 960 510 {lab=a1}
N 960 510 1120 510 {lab=a1}
C {lab_wire.sym} 890 510 0 0 {name=l33 lab=a1}
C {sg13g2_pr/cap_cpara.sym} 960 540 0 0 {name=CWA1 model=cparasitic spiceprefix=X C=2f}
N 960 570 960 590 {lab=vss}
C {lab_pin.sym} 960 590 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 480 0 0 {name=MB1 model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.25u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1080 480 0 0 {name=l35 lab=q1}
N 1120 480 1180 480 {lab=vss}
C {lab_pin.sym} 1180 480 0 1 {name=l36 lab=vss}
N 1120 450 1300 450 {lab=tap}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 760 0 0 {name=MA[7..0] model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.25u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 780 760 740 760 {lab=p[7..0]}
C {lab_pin.sym} 740 760 0 0 {name=l40 lab=p[7..0]}
N 820 790 820 810 {lab=t[7..0]}
N 820 810 700 810 {lab=t[7..0]}
C {lab_pin.sym} 700 810 0 0 {name=l41 lab=t[7..0]}
N 820 760 880 760 {lab=vss}
C {lab_pin.sym} 880 760 0 1 {name=l42 lab=vss}
N 820 730 820 710 {lab=a0}
N 820 710 890 710 {lab=a0}
N 890 710 960 710 {lab=a0}
N 960 710 1120 710 {lab=a0}
C {lab_wire.sym} 890 710 0 0 {name=l43 lab=a0}
C {sg13g2_pr/cap_cpara.sym} 960 740 0 0 {name=CWA0 model=cparasitic spiceprefix=X C=2f}
T {group bus} 1000 775 0 0 0.2 0.2 {}
N 960 770 960 790 {lab=vss}
C {lab_pin.sym} 960 790 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 680 0 0 {name=MB0 model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.25u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1080 680 0 0 {name=l45 lab=q0}
N 1120 680 1180 680 {lab=vss}
C {lab_pin.sym} 1180 680 0 1 {name=l46 lab=vss}
N 1120 650 1300 650 {lab=tap}

N 1300 50 1300 250 {lab=tap}
N 1300 250 1300 450 {lab=tap}
N 1300 450 1300 650 {lab=tap}
N 1300 50 1500 50 {lab=tap}
C {sg13g2_pr/cap_cpara.sym} 1300 680 0 0 {name=CWS model=cparasitic spiceprefix=X C=20f}
T {run to the amplifier} 1390 670 0 0 0.2 0.2 {}
N 1300 710 1300 730 {lab=vss}
C {lab_pin.sym} 1300 730 0 1 {name=l50 lab=vss}

N -200 1000 20 1000 {lab=vdd}
N 20 1000 580 1000 {lab=vdd}
N 580 1000 1760 1000 {lab=vdd}
N -200 1540 20 1540 {lab=vss}
N 20 1540 580 1540 {lab=vss}
N 580 1540 1020 1540 {lab=vss}
N 1020 1540 1380 1540 {lab=vss}
N 1380 1540 1760 1540 {lab=vss}
N 1760 1540 2140 1540 {lab=vss}

N -200 1170 -150 1170 {lab=trim0}
N -200 1210 -150 1210 {lab=trim1}
N -200 1250 -150 1250 {lab=trim2}
N -200 1290 -150 1290 {lab=trim3}
N -200 1330 -150 1330 {lab=trim4}
C {bus_connect_nolab.sym} -140 1180 3 0 {name=r2}
C {bus_connect_nolab.sym} -140 1220 3 0 {name=r3}
C {bus_connect_nolab.sym} -140 1260 3 0 {name=r4}
C {bus_connect_nolab.sym} -140 1300 3 0 {name=r5}
C {bus_connect_nolab.sym} -140 1340 3 0 {name=r6}
N -140 1180 -140 1280 {bus=true lab=trim[4..0]}
N -140 1280 -140 1340 {bus=true lab=trim[4..0]}
N -140 1280 -40 1280 {bus=true lab=trim[4..0]}
N -40 1280 -20 1280 {bus=true lab=trim[4..0]}
C {lab_wire.sym} -40 1280 0 0 {name=l65 lab=trim[4..0]}
N -20 1150 -20 1280 {bus=true lab=trim[4..0]}
N -20 1280 -20 1400 {bus=true lab=trim[4..0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1150 0 0 {name=MIP[4..0] model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 1000 20 1120 {lab=vdd}
N 20 1150 80 1150 {lab=vdd}
C {lab_pin.sym} 80 1150 0 1 {name=l66 lab=vdd}
N 20 1180 20 1280 {bus=true lab=trimb[4..0]}
N 20 1280 20 1370 {bus=true lab=trimb[4..0]}
N 20 1280 120 1280 {bus=true lab=trimb[4..0]}
C {lab_pin.sym} 120 1280 0 1 {name=l67 lab=trimb[4..0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MIN[4..0] model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 1400 80 1400 {lab=vss}
C {lab_pin.sym} 80 1400 0 1 {name=l68 lab=vss}
N 20 1430 20 1540 {lab=vss}
T {static, drives only
decoder inputs} 130 1330 0 0 0.2 0.2 {}

T {line k is high when trim2..trim0 equals k} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1070 0 0 {name=MPP[7..0]_0 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1070 0 0 {name=l70 lab=4*(trimb0,trim0)}
N 580 1000 580 1040 {lab=vdd}
N 580 1070 640 1070 {lab=vdd}
C {lab_pin.sym} 640 1070 0 1 {name=l71 lab=vdd}
N 580 1100 580 1120 {bus=true lab=p[7..0]_0}
N 580 1120 580 1140 {bus=true lab=p[7..0]_0}
C {lab_wire.sym} 580 1120 0 0 {name=l72 lab=p[7..0]_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1170 0 0 {name=MPP[7..0]_1 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1170 0 0 {name=l73 lab=2*(trimb1,trimb1,trim1,trim1)}
N 580 1170 640 1170 {lab=vdd}
C {lab_pin.sym} 640 1170 0 1 {name=l74 lab=vdd}
N 580 1200 580 1220 {bus=true lab=p[7..0]_1}
N 580 1220 580 1240 {bus=true lab=p[7..0]_1}
C {lab_wire.sym} 580 1220 0 0 {name=l75 lab=p[7..0]_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1270 0 0 {name=MPP[7..0]_2 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1270 0 0 {name=l76 lab=4*trimb2,4*trim2}
N 580 1270 640 1270 {lab=vdd}
C {lab_pin.sym} 640 1270 0 1 {name=l77 lab=vdd}
T {static, series stack
drives only switch gates} 720 1160 0 0 0.2 0.2 {}
N 580 1300 580 1340 {bus=true lab=p[7..0]}
N 580 1340 580 1390 {bus=true lab=p[7..0]}
N 580 1340 1020 1340 {bus=true lab=p[7..0]}
N 1020 1340 1380 1340 {bus=true lab=p[7..0]}
N 1020 1340 1020 1390 {bus=true lab=p[7..0]}
N 1380 1340 1380 1390 {bus=true lab=p[7..0]}
N 1380 1340 1480 1340 {bus=true lab=p[7..0]}
C {lab_pin.sym} 1480 1340 0 1 {name=l78 lab=p[7..0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1420 0 0 {name=MNP[7..0]_0 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1420 0 0 {name=l79 lab=4*(trimb0,trim0)}
N 580 1420 640 1420 {lab=vss}
C {lab_pin.sym} 640 1420 0 1 {name=l80 lab=vss}
N 580 1450 580 1540 {lab=vss}
T {static} 600 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1420 0 0 {name=MNP[7..0]_1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1420 0 0 {name=l81 lab=2*(trimb1,trimb1,trim1,trim1)}
N 1020 1420 1080 1420 {lab=vss}
C {lab_pin.sym} 1080 1420 0 1 {name=l82 lab=vss}
N 1020 1450 1020 1540 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1420 0 0 {name=MNP[7..0]_2 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1340 1420 0 0 {name=l83 lab=4*trimb2,4*trim2}
N 1380 1420 1440 1420 {lab=vss}
C {lab_pin.sym} 1440 1420 0 1 {name=l84 lab=vss}
N 1380 1450 1380 1540 {lab=vss}

T {line g is high when trim4..trim3 equals g} 1580 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1070 0 0 {name=MPQ[3..0]_0 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 1070 0 0 {name=l90 lab=2*(trimb3,trim3)}
N 1760 1000 1760 1040 {lab=vdd}
N 1760 1070 1820 1070 {lab=vdd}
C {lab_pin.sym} 1820 1070 0 1 {name=l91 lab=vdd}
N 1760 1100 1760 1120 {bus=true lab=q[3..0]_0}
N 1760 1120 1760 1140 {bus=true lab=q[3..0]_0}
C {lab_wire.sym} 1760 1120 0 0 {name=l92 lab=q[3..0]_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1170 0 0 {name=MPQ[3..0]_1 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 1170 0 0 {name=l93 lab=2*trimb4,2*trim4}
N 1760 1170 1820 1170 {lab=vdd}
C {lab_pin.sym} 1820 1170 0 1 {name=l94 lab=vdd}
T {static, series stack
drives only switch gates} 1900 1110 0 0 0.2 0.2 {}
N 1760 1200 1760 1340 {bus=true lab=q[3..0]}
N 1760 1340 1760 1390 {bus=true lab=q[3..0]}
N 1760 1340 2140 1340 {bus=true lab=q[3..0]}
N 2140 1340 2140 1390 {bus=true lab=q[3..0]}
N 2140 1340 2240 1340 {bus=true lab=q[3..0]}
C {lab_pin.sym} 2240 1340 0 1 {name=l95 lab=q[3..0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1420 0 0 {name=MNQ[3..0]_0 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 1420 0 0 {name=l96 lab=2*(trimb3,trim3)}
N 1760 1420 1820 1420 {lab=vss}
C {lab_pin.sym} 1820 1420 0 1 {name=l97 lab=vss}
N 1760 1450 1760 1540 {lab=vss}
T {static} 1780 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1420 0 0 {name=MNQ[3..0]_1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 1420 0 0 {name=l98 lab=2*trimb4,2*trim4}
N 2140 1420 2200 1420 {lab=vss}
C {lab_pin.sym} 2200 1420 0 1 {name=l99 lab=vss}
N 2140 1450 2140 1540 {lab=vss}
