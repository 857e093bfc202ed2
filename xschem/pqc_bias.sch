v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 600 0 1 {name=p2 lab=vss}
C {iopin.sym} 40 120 0 1 {name=p3 lab=en}
C {iopin.sym} 40 280 0 1 {name=p4 lab=ibias}
C {iopin.sym} 1520 250 0 0 {name=p5 lab=ir}
C {iopin.sym} 1800 250 0 0 {name=p6 lab=isc}
C {iopin.sym} 1520 340 0 0 {name=p7 lab=iota}
C {iopin.sym} 40 480 0 1 {name=p8 lab=vpre}
N 40 0 1885 0 {}
N 40 600 1605 600 {}
T {enable buffer} 100 -70 0 0 0.35 0.35 {}
T {diode and cascode} 920 -70 0 0 0.35 0.35 {}
T {pmos array, output fingers w=6u l=20u,
cascode fingers w=16u l=1u} 1160 -45 0 0 0.2 0.2 {}
T {output units} 1460 -70 0 0 0.35 0.35 {}
T {bench current input} 60 405 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 70 0 0 {name=MEIP model=sg13_lv_pmos spiceprefix=X w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 170 0 0 {name=MEIN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 40 120 120 120 {}
N 120 70 120 170 {}
N 120 70 140 70 {}
N 120 170 140 170 {}
N 180 0 180 40 {}
N 180 40 180 70 {}
N 180 100 180 140 {}
N 180 170 180 200 {}
N 180 200 180 240 {}
C {lab_pin.sym} 100 240 0 0 {name=l1 lab=vss}
N 100 240 580 240 {}
N 180 120 520 120 {}
C {lab_wire.sym} 360 120 0 0 {name=l2 lab=enb}
T {input inverter, narrow and long,
so an en high below vdd
draws little} 270 40 0 0 0.2 0.2 {}
T {input inverter} 270 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 70 0 0 {name=MEHP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 170 0 0 {name=MEHN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 520 70 520 170 {}
N 520 70 540 70 {}
N 520 170 540 170 {}
N 580 0 580 40 {}
N 580 40 580 70 {}
N 580 100 580 140 {}
N 580 170 580 200 {}
N 580 200 580 240 {}
N 580 120 640 120 {}
C {lab_pin.sym} 640 120 0 1 {name=l3 lab=enh}
T {en restored to the full rail
for the pmos switches at vdd} 670 50 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 960 80 0 0 {name=l4 lab=enh}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 380 0 0 {name=MNOS model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 480 0 0 {name=MNO model=sg13_lv_nmos spiceprefix=X w=0.5u l=8u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 380 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1480 480 0 0 {name=l19 lab=vpre}
N 1520 340 1520 350 {}
N 1520 380 1605 380 {}
N 1605 380 1605 600 {}
N 1520 410 1520 450 {}
C {lab_wire.sym} 1520 440 0 0 {name=l20 lab=dot}
N 1520 480 1520 510 {}
N 1520 510 1520 600 {}
T {enable and
output cascode} 1620 370 0 0 0.2 0.2 {}
T {1 uA for the amplifier} 1620 470 0 0 0.2 0.2 {}
