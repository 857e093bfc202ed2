v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 600 0 1 {name=p2 lab=vss}
C {iopin.sym} 40 120 0 1 {name=p3 lab=en}
C {iopin.sym} 40 160 0 1 {name=p9 lab=enb}
C {iopin.sym} 40 280 0 1 {name=p4 lab=ibias}
C {iopin.sym} 1520 250 0 0 {name=p5 lab=ir}
C {iopin.sym} 1800 250 0 0 {name=p6 lab=isc}
C {iopin.sym} 2760 240 0 0 {name=p7 lab=iota}
C {iopin.sym} 40 480 0 1 {name=p8 lab=vpre}
N 40 0 2680 0 {}
N 40 600 2840 600 {}
T {diode and cascode} 920 -70 0 0 0.35 0.35 {}
T {pmos array, output fingers w=6u l=20u,
cascode fingers w=16u l=1u} 1160 -45 0 0 0.2 0.2 {}
T {output units} 1460 -70 0 0 0.35 0.35 {}
T {bench current input} 60 405 0 0 0.35 0.35 {}
N 40 280 880 280 {}
C {sg13g2_pr/rppd.sym} 700 330 0 1 {name=RF model=rppd spiceprefix=X w=0.5u l=96u b=0 m=1 body=vss}
N 700 280 700 300 {}
N 700 360 700 480 {}
T {about 50 kOhm,
carries no dc} 745 315 0 0 0.2 0.2 {}
N 40 480 840 480 {}
C {sg13g2_pr/cap_cpara.sym} 400 510 0 0 {name=CWV model=cparasitic spiceprefix=X C=20f}
N 400 540 400 600 {}
T {vpre routing
to the filter} 415 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 510 0 0 {name=CF model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 560 540 560 600 {}
T {with RF filters
the mirror gate line} 575 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 480 0 0 {name=MD model=sg13_lv_nmos spiceprefix=X w=0.5u l=8u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 880 280 880 450 {}
N 880 480 880 510 {}
N 880 510 880 600 {}
T {one finger of MVI
in pqc_vco} 970 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 80 0 0 {name=MOFF model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 960 80 0 0 {name=l4 lab=en}
N 1000 0 1000 50 {}
N 1000 50 1000 80 {}
N 1000 110 1000 230 {}
T {mirrors off
while en is low} 1010 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 80 0 0 {name=MP1D model=sg13_lv_pmos spiceprefix=X w=29.7u l=5u ng=5 m=1 as=6.534p ad=6.534p ps=37.84u pd=37.84u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 180 0 0 {name=MP2D model=sg13_lv_pmos spiceprefix=X w=160u l=0.5u ng=10 m=1 as=35.2p ad=30.4p ps=196.4u pd=163.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 1200 280 0 0 {name=RC model=rppd spiceprefix=X w=0.5u l=15u b=0 m=1 body=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 380 0 0 {name=MNRS model=sg13_lv_nmos spiceprefix=X w=10u l=0.5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 480 0 0 {name=MNR model=sg13_lv_nmos spiceprefix=X w=5.6u l=8u ng=10 m=1 as=1.232p ad=1.064p ps=11.12u pd=9.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1200 0 1200 50 {}
N 1200 50 1200 80 {}
N 1200 110 1200 150 {}
C {lab_wire.sym} 1200 140 0 0 {name=l5 lab=a}
N 1200 180 1285 180 {}
N 1285 0 1285 180 {}
C {lab_pin.sym} 1160 180 0 0 {name=l6 lab=gc}
N 1200 210 1200 250 {}
N 1000 230 1200 230 {}
C {lab_wire.sym} 1060 230 0 0 {name=l7 lab=gp}
N 1110 80 1110 230 {}
N 1110 80 1160 80 {}
N 1200 310 1200 350 {}
C {lab_wire.sym} 1200 340 0 0 {name=l8 lab=gc}
C {lab_pin.sym} 1160 380 0 0 {name=l9 lab=en}
N 1200 380 1285 380 {}
N 1285 380 1285 600 {}
N 1200 410 1200 450 {}
C {lab_wire.sym} 1200 440 0 0 {name=l10 lab=dr}
C {lab_pin.sym} 1160 480 0 0 {name=l11 lab=vpre}
N 1200 480 1200 510 {}
N 1200 510 1200 600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 290 0 0 {name=MNC model=sg13_lv_nmos spiceprefix=X w=1.68u l=8u ng=3 m=1 as=0.4032p ad=0.4032p ps=3.68u pd=3.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 290 0 0 {name=l21 lab=vpre}
N 1060 245 1060 260 {}
N 1060 245 1120 245 {}
C {lab_pin.sym} 1120 245 0 1 {name=l22 lab=enb}
N 1060 290 1120 290 {}
C {lab_pin.sym} 1120 290 0 1 {name=l23 lab=vss}
N 1060 320 1060 335 {}
N 1060 335 1120 335 {}
C {lab_pin.sym} 1120 335 0 1 {name=l24 lab=enb}
T {channel dummy, takes up the
charge that MNR's channel gives
vpre when MNRS turns on} 900 345 0 0 0.2 0.2 {}
T {diode at 11 uA on short
fingers of the outputs'
width and w/l, so that
gp settles within 1 us} 1300 55 0 0 0.2 0.2 {}
T {cascode of the diode,
at the output density} 1300 170 0 0 0.2 0.2 {}
T {about 86 mV of cascode
bias at 11 uA, rppd since the
drop of rhigh fell too far at 105 C} 1320 262 0 0 0.2 0.2 {}
T {enable, doubles as
the drain cascode} 1300 370 0 0 0.2 0.2 {}
T {11.2 uA, ten fingers
of 1.12 uA at MD's length} 1300 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 80 0 0 {name=MP1R model=sg13_lv_pmos spiceprefix=X w=30u l=20u ng=5 m=1 as=6.6p ad=6.6p ps=38.2u pd=38.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 180 0 0 {name=MP2R model=sg13_lv_pmos spiceprefix=X w=80u l=1u ng=5 m=1 as=17.6p ad=17.6p ps=98.2u pd=98.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 80 0 0 {name=l12 lab=gp}
C {lab_pin.sym} 1480 180 0 0 {name=l13 lab=gc}
N 1520 0 1520 50 {}
N 1520 50 1520 80 {}
N 1520 110 1520 150 {}
C {lab_wire.sym} 1520 140 0 0 {name=l14 lab=br}
N 1520 180 1605 180 {}
N 1605 0 1605 180 {}
N 1520 210 1520 250 {}
T {I_R, five units,
long for matching} 1620 62 0 0 0.2 0.2 {}
T {cascode} 1620 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 80 0 0 {name=MP1S model=sg13_lv_pmos spiceprefix=X w=30u l=20u ng=5 m=1 as=6.6p ad=6.6p ps=38.2u pd=38.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 180 0 0 {name=MP2S model=sg13_lv_pmos spiceprefix=X w=80u l=1u ng=5 m=1 as=17.6p ad=17.6p ps=98.2u pd=98.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1760 80 0 0 {name=l15 lab=gp}
C {lab_pin.sym} 1760 180 0 0 {name=l16 lab=gc}
N 1800 0 1800 50 {}
N 1800 50 1800 80 {}
N 1800 110 1800 150 {}
C {lab_wire.sym} 1800 140 0 0 {name=l17 lab=bs}
N 1800 180 1885 180 {}
N 1885 0 1885 180 {}
N 1800 210 1800 250 {}
T {I_SC, five units,
same array as I_R} 1900 62 0 0 0.2 0.2 {}
T {cascode} 1900 170 0 0 0.2 0.2 {}

T {ptat sink for the amplifier} 2080 -70 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 80 0 0 {name=MPB model=sg13_lv_pmos spiceprefix=X w=0.5u l=5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2080 80 0 0 {name=l25 lab=gp}
N 2120 0 2120 50 {}
N 2120 50 2120 80 {}
N 2120 110 2120 250 {}
T {floor from the bench
current, about 0.15 uA,
so the loop has no
state without current} 2135 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 80 0 0 {name=MPF model=sg13_lv_pmos spiceprefix=X w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2280 80 0 0 {name=l26 lab=fb}
N 2320 0 2320 50 {}
N 2320 50 2320 80 {}
N 2320 110 2320 410 {}
T {copy of the
feedback current} 2335 120 0 0 0.2 0.2 {}
N 2120 250 2320 250 {}
C {lab_wire.sym} 2200 250 0 0 {name=l27 lab=ptat}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 440 0 0 {name=MWD model=sg13_lv_nmos spiceprefix=X w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2260 440 2280 440 {}
N 2260 440 2260 380 {}
N 2260 380 2320 380 {}
N 2320 440 2320 470 {}
N 2320 470 2320 600 {}
T {diode, weak inversion
at about 1.2 uA} 2335 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 80 0 0 {name=MPFD model=sg13_lv_pmos spiceprefix=X w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2520 0 2520 50 {}
N 2520 50 2520 80 {}
N 2520 110 2520 410 {}
N 2460 80 2480 80 {}
N 2460 80 2460 150 {}
N 2460 150 2520 150 {}
C {lab_wire.sym} 2520 300 0 0 {name=l28 lab=fb}
T {feedback diode, long
for a 1:1 copy} 2535 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 80 0 0 {name=MOFF2 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 80 0 0 {name=l29 lab=en}
N 2660 0 2660 50 {}
N 2660 50 2660 80 {}
N 2660 110 2660 150 {}
N 2520 150 2660 150 {}
T {loop off while
en is low} 2720 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 440 0 0 {name=MWF model=sg13_lv_nmos spiceprefix=X w=64u l=2u ng=16 m=1 as=13.36p ad=12.16p ps=78.68u pd=70.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2480 440 0 0 {name=l30 lab=ptat}
N 2520 440 2560 440 {}
C {lab_pin.sym} 2560 440 0 1 {name=l31 lab=vss}
N 2520 470 2520 500 {}
C {lab_wire.sym} 2520 485 0 0 {name=l32 lab=sfb}
C {sg13g2_pr/rppd.sym} 2520 530 0 0 {name=RWF model=rppd spiceprefix=X w=0.5u l=207u b=0 m=1 body=vss}
N 2520 560 2520 600 {}
T {16 diode fingers, the
body at vss cancels n,
I = U_T ln(16 k) / R} 2590 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 300 0 0 {name=MNOS model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 300 0 0 {name=l18 lab=en}
N 2760 240 2760 270 {}
N 2760 300 2800 300 {}
C {lab_pin.sym} 2800 300 0 1 {name=l33 lab=vss}
N 2760 330 2760 410 {}
C {lab_wire.sym} 2760 370 0 0 {name=l20 lab=dot}
T {enable and
output cascode} 2860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 440 0 0 {name=MWO model=sg13_lv_nmos spiceprefix=X w=64u l=2u ng=16 m=1 as=13.36p ad=12.16p ps=78.68u pd=70.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 440 0 0 {name=l34 lab=ptat}
N 2760 440 2800 440 {}
C {lab_pin.sym} 2800 440 0 1 {name=l35 lab=vss}
N 2760 470 2760 500 {}
C {lab_wire.sym} 2760 485 0 0 {name=l36 lab=sout}
C {sg13g2_pr/rppd.sym} 2760 530 0 0 {name=RWO model=rppd spiceprefix=X w=0.5u l=207u b=0 m=1 body=vss}
N 2760 560 2760 600 {}
T {copy of MWF and RWF,
1.02 uA at 27 C, rising
with T for a flat Gm} 2860 390 0 0 0.2 0.2 {}
