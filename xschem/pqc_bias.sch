v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=en}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ir}
C {iopin.sym} -400 200 0 0 {name=p6 lab=isc}
C {iopin.sym} -400 240 0 0 {name=p7 lab=iota}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vpre}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD model=sg13_lv_nmos spiceprefix=X w=0.5u l=8u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vpre}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {one finger of MVI in pqc_vco} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=RF model=rppd spiceprefix=X w=0.5u l=96u b=0 m=1 body=vss}
C {lab_pin.sym} 0 130 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 0 190 0 1 {name=l6 lab=vpre}
T {about 50 kOhm, carries no dc} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=CF model=cap_cmim spiceprefix=X w=30u l=30u m=1}
C {lab_pin.sym} 0 290 0 1 {name=l7 lab=vpre}
C {lab_pin.sym} 0 350 0 1 {name=l8 lab=vss}
T {with RF filters the mirror gate line} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 480 0 0 {name=CWV model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 0 450 0 1 {name=l9 lab=vpre}
C {lab_pin.sym} 0 510 0 1 {name=l10 lab=vss}
T {vpre routing to the filter} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MNR model=sg13_lv_nmos spiceprefix=X w=0.56u l=8u ng=1 m=1 as=0.1904p ad=0.1904p ps=1.8u pd=1.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 610 0 1 {name=l11 lab=dr}
C {lab_pin.sym} -20 640 0 0 {name=l12 lab=vpre}
C {lab_pin.sym} 20 670 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l14 lab=vss}
T {1.12 uA, two pmos units of 0.56 uA} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNRS model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 770 0 1 {name=l15 lab=gc}
C {lab_pin.sym} -20 800 0 0 {name=l16 lab=en}
C {lab_pin.sym} 20 830 0 1 {name=l17 lab=dr}
C {lab_pin.sym} 20 800 0 1 {name=l18 lab=vss}
T {enable, doubles as the drain cascode} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNO model=sg13_lv_nmos spiceprefix=X w=0.5u l=8u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 930 0 1 {name=l19 lab=dot}
C {lab_pin.sym} -20 960 0 0 {name=l20 lab=vpre}
C {lab_pin.sym} 20 990 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l22 lab=vss}
T {1 uA for the amplifier} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MNOS model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1090 0 1 {name=l23 lab=iota}
C {lab_pin.sym} -20 1120 0 0 {name=l24 lab=en}
C {lab_pin.sym} 20 1150 0 1 {name=l25 lab=dot}
C {lab_pin.sym} 20 1120 0 1 {name=l26 lab=vss}
T {enable and output cascode} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP1D model=sg13_lv_pmos spiceprefix=X w=8u l=4u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 30 0 1 {name=l27 lab=a}
C {lab_pin.sym} 680 0 0 0 {name=l28 lab=gp}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l30 lab=vdd}
T {diode, two units} 760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 160 0 0 {name=MP2D model=sg13_lv_pmos spiceprefix=X w=8u l=4u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 190 0 1 {name=l31 lab=gp}
C {lab_pin.sym} 680 160 0 0 {name=l32 lab=gc}
C {lab_pin.sym} 720 130 0 1 {name=l33 lab=a}
C {lab_pin.sym} 720 160 0 1 {name=l34 lab=vdd}
T {cascode of the diode} 760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 320 0 0 {name=RC model=rhigh spiceprefix=X w=0.5u l=55u b=0 m=1 body=vss}
C {lab_pin.sym} 700 290 0 1 {name=l35 lab=gp}
C {lab_pin.sym} 700 350 0 1 {name=l36 lab=gc}
T {about 0.2 V of cascode bias at 1.12 uA} 760 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 480 0 0 {name=MP1R model=sg13_lv_pmos spiceprefix=X w=20u l=4u ng=5 m=1 as=4.4p ad=4.4p ps=26.2u pd=26.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 510 0 1 {name=l37 lab=br}
C {lab_pin.sym} 680 480 0 0 {name=l38 lab=gp}
C {lab_pin.sym} 720 450 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 720 480 0 1 {name=l40 lab=vdd}
T {I_R, five units} 760 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 640 0 0 {name=MP2R model=sg13_lv_pmos spiceprefix=X w=20u l=4u ng=5 m=1 as=4.4p ad=4.4p ps=26.2u pd=26.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 670 0 1 {name=l41 lab=ir}
C {lab_pin.sym} 680 640 0 0 {name=l42 lab=gc}
C {lab_pin.sym} 720 610 0 1 {name=l43 lab=br}
C {lab_pin.sym} 720 640 0 1 {name=l44 lab=vdd}
T {cascode} 760 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MP1S model=sg13_lv_pmos spiceprefix=X w=20u l=4u ng=5 m=1 as=4.4p ad=4.4p ps=26.2u pd=26.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 830 0 1 {name=l45 lab=bs}
C {lab_pin.sym} 680 800 0 0 {name=l46 lab=gp}
C {lab_pin.sym} 720 770 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 720 800 0 1 {name=l48 lab=vdd}
T {I_SC, five units, same array as I_R} 760 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 960 0 0 {name=MP2S model=sg13_lv_pmos spiceprefix=X w=20u l=4u ng=5 m=1 as=4.4p ad=4.4p ps=26.2u pd=26.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 990 0 1 {name=l49 lab=isc}
C {lab_pin.sym} 680 960 0 0 {name=l50 lab=gc}
C {lab_pin.sym} 720 930 0 1 {name=l51 lab=bs}
C {lab_pin.sym} 720 960 0 1 {name=l52 lab=vdd}
T {cascode} 760 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1120 0 0 {name=MOFF model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 1150 0 1 {name=l53 lab=gp}
C {lab_pin.sym} 680 1120 0 0 {name=l54 lab=enh}
C {lab_pin.sym} 720 1090 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 720 1120 0 1 {name=l56 lab=vdd}
T {mirrors off while en is low} 760 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MEIP model=sg13_lv_pmos spiceprefix=X w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 30 0 1 {name=l57 lab=enb}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=en}
C {lab_pin.sym} 1420 -30 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l60 lab=vdd}
T {input inverter, narrow and long, so an en high below vdd draws little} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 160 0 0 {name=MEIN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 130 0 1 {name=l61 lab=enb}
C {lab_pin.sym} 1380 160 0 0 {name=l62 lab=en}
C {lab_pin.sym} 1420 190 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1420 160 0 1 {name=l64 lab=vss}
T {input inverter} 1460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=MEHP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 350 0 1 {name=l65 lab=enh}
C {lab_pin.sym} 1380 320 0 0 {name=l66 lab=enb}
C {lab_pin.sym} 1420 290 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1420 320 0 1 {name=l68 lab=vdd}
T {en restored to the full rail for the pmos switches at vdd} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=MEHN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 450 0 1 {name=l69 lab=enh}
C {lab_pin.sym} 1380 480 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 1420 510 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1420 480 0 1 {name=l72 lab=vss}
T {en restored to the full rail for the pmos switches at vdd} 1460 470 0 0 0.2 0.2 {}
