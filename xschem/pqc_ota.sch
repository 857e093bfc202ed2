v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=en}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ib}
C {iopin.sym} -400 160 0 0 {name=p5 lab=inp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=inn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MENP model=sg13_lv_pmos spiceprefix=X w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input inverter, narrow and long, so an en high below vdd draws little} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MENN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
T {input inverter} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MEHP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=enh}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
T {en restored to the full rail for the pmos switches at vdd} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MEHN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=enh}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=vss}
T {en restored to the full rail for the pmos switches at vdd} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MOFF1 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=ib}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=enh}
C {lab_pin.sym} 20 610 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vdd}
T {en low: tails and bias branch off, long l for low leakage} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MOFF2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=vcn}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=vss}
T {en low: nmos cascodes off} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MOFF3 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 990 0 1 {name=l25 lab=vcp}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=enh}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=vdd}
T {en low: pmos cascodes off} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MB1 model=sg13_lv_pmos spiceprefix=X w=8u l=8u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1150 0 1 {name=l29 lab=ib}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 20 1090 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=vdd}
T {diode, 1 uA from ib over two units} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MB2 model=sg13_lv_pmos spiceprefix=X w=8u l=8u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 30 0 1 {name=l33 lab=ib}
C {lab_pin.sym} 680 0 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 720 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l36 lab=vdd}
T {diode, second unit} 760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 160 0 0 {name=MT1 model=sg13_lv_pmos spiceprefix=X w=8u l=8u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 190 0 1 {name=l37 lab=s1}
C {lab_pin.sym} 680 160 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 720 130 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 720 160 0 1 {name=l40 lab=vdd}
T {tail I0/2, moderate inversion for headroom at 1.08 V and -40 C} 760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 320 0 0 {name=MT2 model=sg13_lv_pmos spiceprefix=X w=8u l=8u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 350 0 1 {name=l41 lab=s2}
C {lab_pin.sym} 680 320 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 720 290 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 720 320 0 1 {name=l44 lab=vdd}
T {tail I0/2, matched to MT1 for offset} 760 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 480 0 0 {name=MBD1 model=sg13_lv_pmos spiceprefix=X w=8u l=8u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 510 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 680 480 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 720 450 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 720 480 0 1 {name=l48 lab=vdd}
T {dummy, end of tail array} 760 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 640 0 0 {name=MBD2 model=sg13_lv_pmos spiceprefix=X w=8u l=8u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 670 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 680 640 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 720 610 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 720 640 0 1 {name=l52 lab=vdd}
T {dummy, end of tail array} 760 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=M1 model=sg13_lv_pmos spiceprefix=X w=72u l=1.5u ng=8 m=1 as=16.38p ad=13.68p ps=93.64u pd=75.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 830 0 1 {name=l53 lab=d1}
C {lab_pin.sym} 680 800 0 0 {name=l54 lab=inp}
C {lab_pin.sym} 720 770 0 1 {name=l55 lab=s1}
C {lab_pin.sym} 720 800 0 1 {name=l56 lab=cs}
T {W/L 48 for IC below 0.1 at 0.5 uA, 108 um2 for 0.3 mV Vt sigma of the pair} 760 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 960 0 0 {name=M2 model=sg13_lv_pmos spiceprefix=X w=72u l=1.5u ng=8 m=1 as=16.38p ad=13.68p ps=93.64u pd=75.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 990 0 1 {name=l57 lab=d2}
C {lab_pin.sym} 680 960 0 0 {name=l58 lab=inn}
C {lab_pin.sym} 720 930 0 1 {name=l59 lab=s2}
C {lab_pin.sym} 720 960 0 1 {name=l60 lab=cs}
T {matched to M1} 760 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1120 0 0 {name=M1A1 model=sg13_lv_pmos spiceprefix=X w=48u l=1.5u ng=4 m=1 as=12.72p ad=9.12p ps=74.12u pd=49.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 1150 0 1 {name=l61 lab=cs}
C {lab_pin.sym} 680 1120 0 0 {name=l62 lab=inp}
C {lab_pin.sym} 720 1090 0 1 {name=l63 lab=s1}
C {lab_pin.sym} 720 1120 0 1 {name=l64 lab=cs}
T {half of M1a, 2(W/L)/K with K = 3} 760 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M1A2 model=sg13_lv_pmos spiceprefix=X w=48u l=1.5u ng=4 m=1 as=12.72p ad=9.12p ps=74.12u pd=49.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 30 0 1 {name=l65 lab=s2}
C {lab_pin.sym} 1380 0 0 0 {name=l66 lab=inp}
C {lab_pin.sym} 1420 -30 0 1 {name=l67 lab=cs}
C {lab_pin.sym} 1420 0 0 1 {name=l68 lab=cs}
T {half of M1a} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=M2A1 model=sg13_lv_pmos spiceprefix=X w=48u l=1.5u ng=4 m=1 as=12.72p ad=9.12p ps=74.12u pd=49.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 190 0 1 {name=l69 lab=cs}
C {lab_pin.sym} 1380 160 0 0 {name=l70 lab=inn}
C {lab_pin.sym} 1420 130 0 1 {name=l71 lab=s1}
C {lab_pin.sym} 1420 160 0 1 {name=l72 lab=cs}
T {half of M2a} 1460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=M2A2 model=sg13_lv_pmos spiceprefix=X w=48u l=1.5u ng=4 m=1 as=12.72p ad=9.12p ps=74.12u pd=49.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 350 0 1 {name=l73 lab=s2}
C {lab_pin.sym} 1380 320 0 0 {name=l74 lab=inn}
C {lab_pin.sym} 1420 290 0 1 {name=l75 lab=cs}
C {lab_pin.sym} 1420 320 0 1 {name=l76 lab=cs}
T {half of M2a} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=MID1 model=sg13_lv_pmos spiceprefix=X w=9u l=1.5u ng=1 m=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 510 0 1 {name=l77 lab=cs}
C {lab_pin.sym} 1380 480 0 0 {name=l78 lab=cs}
C {lab_pin.sym} 1420 450 0 1 {name=l79 lab=cs}
C {lab_pin.sym} 1420 480 0 1 {name=l80 lab=cs}
T {dummy, end of input array} 1460 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=MID2 model=sg13_lv_pmos spiceprefix=X w=9u l=1.5u ng=1 m=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 670 0 1 {name=l81 lab=cs}
C {lab_pin.sym} 1380 640 0 0 {name=l82 lab=cs}
C {lab_pin.sym} 1420 610 0 1 {name=l83 lab=cs}
C {lab_pin.sym} 1420 640 0 1 {name=l84 lab=cs}
T {dummy, end of input array} 1460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=M3C model=sg13_lv_nmos spiceprefix=X w=16u l=4u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 770 0 1 {name=l85 lab=d1}
C {lab_pin.sym} 1380 800 0 0 {name=l86 lab=vcn}
C {lab_pin.sym} 1420 830 0 1 {name=l87 lab=x3}
C {lab_pin.sym} 1420 800 0 1 {name=l88 lab=vss}
T {cascode, weak inversion for low drop} 1460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 960 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 930 0 1 {name=l89 lab=x3}
C {lab_pin.sym} 1380 960 0 0 {name=l90 lab=d1}
C {lab_pin.sym} 1420 990 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1420 960 0 1 {name=l92 lab=vss}
T {input of I1 mirror, area for the offset budget (l=12u gave 1 mV sigma)} 1460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1120 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1090 0 1 {name=l93 lab=x5}
C {lab_pin.sym} 1380 1120 0 0 {name=l94 lab=d1}
C {lab_pin.sym} 1420 1150 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1420 1120 0 1 {name=l96 lab=vss}
T {copy of I1 sunk from out} 1460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M5C model=sg13_lv_nmos spiceprefix=X w=16u l=4u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -30 0 1 {name=l97 lab=out}
C {lab_pin.sym} 2080 0 0 0 {name=l98 lab=vcn}
C {lab_pin.sym} 2120 30 0 1 {name=l99 lab=x5}
C {lab_pin.sym} 2120 0 0 1 {name=l100 lab=vss}
T {output cascode} 2160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 160 0 0 {name=M4C model=sg13_lv_nmos spiceprefix=X w=16u l=4u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 130 0 1 {name=l101 lab=d2}
C {lab_pin.sym} 2080 160 0 0 {name=l102 lab=vcn}
C {lab_pin.sym} 2120 190 0 1 {name=l103 lab=x4}
C {lab_pin.sym} 2120 160 0 1 {name=l104 lab=vss}
T {cascode} 2160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 290 0 1 {name=l105 lab=x4}
C {lab_pin.sym} 2080 320 0 0 {name=l106 lab=d2}
C {lab_pin.sym} 2120 350 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2120 320 0 1 {name=l108 lab=vss}
T {input of I2 mirror} 2160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 480 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 450 0 1 {name=l109 lab=x6}
C {lab_pin.sym} 2080 480 0 0 {name=l110 lab=d2}
C {lab_pin.sym} 2120 510 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2120 480 0 1 {name=l112 lab=vss}
T {copy of I2 to the pmos mirror} 2160 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=M6C model=sg13_lv_nmos spiceprefix=X w=16u l=4u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 610 0 1 {name=l113 lab=p}
C {lab_pin.sym} 2080 640 0 0 {name=l114 lab=vcn}
C {lab_pin.sym} 2120 670 0 1 {name=l115 lab=x6}
C {lab_pin.sym} 2120 640 0 1 {name=l116 lab=vss}
T {cascode} 2160 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MND1 model=sg13_lv_nmos spiceprefix=X w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 770 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2080 800 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 2120 830 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l120 lab=vss}
T {dummy, end of mirror array} 2160 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=MND2 model=sg13_lv_nmos spiceprefix=X w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 930 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 2080 960 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 2120 990 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2120 960 0 1 {name=l124 lab=vss}
T {dummy, end of mirror array} 2160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1120 0 0 {name=M7C model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1150 0 1 {name=l125 lab=p}
C {lab_pin.sym} 2080 1120 0 0 {name=l126 lab=vcp}
C {lab_pin.sym} 2120 1090 0 1 {name=l127 lab=y7}
C {lab_pin.sym} 2120 1120 0 1 {name=l128 lab=vdd}
T {cascode} 2160 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M7 model=sg13_lv_pmos spiceprefix=X w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 30 0 1 {name=l129 lab=y7}
C {lab_pin.sym} 2780 0 0 0 {name=l130 lab=p}
C {lab_pin.sym} 2820 -30 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=l132 lab=vdd}
T {input, short l for a faster mirror pole, the pmos Avt allows the smaller area} 2860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 160 0 0 {name=M8 model=sg13_lv_pmos spiceprefix=X w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 190 0 1 {name=l133 lab=y8}
C {lab_pin.sym} 2780 160 0 0 {name=l134 lab=p}
C {lab_pin.sym} 2820 130 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2820 160 0 1 {name=l136 lab=vdd}
T {copy of I2 sourced into out} 2860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 320 0 0 {name=M8C model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 350 0 1 {name=l137 lab=out}
C {lab_pin.sym} 2780 320 0 0 {name=l138 lab=vcp}
C {lab_pin.sym} 2820 290 0 1 {name=l139 lab=y8}
C {lab_pin.sym} 2820 320 0 1 {name=l140 lab=vdd}
T {output cascode} 2860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 480 0 0 {name=MPD1 model=sg13_lv_pmos spiceprefix=X w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 510 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2780 480 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 2820 450 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2820 480 0 1 {name=l144 lab=vdd}
T {dummy, end of mirror array} 2860 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 640 0 0 {name=MPD2 model=sg13_lv_pmos spiceprefix=X w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 670 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2780 640 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 2820 610 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2820 640 0 1 {name=l148 lab=vdd}
T {dummy, end of mirror array} 2860 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 800 0 0 {name=MB3 model=sg13_lv_pmos spiceprefix=X w=8u l=8u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 830 0 1 {name=l149 lab=bp}
C {lab_pin.sym} 2780 800 0 0 {name=l150 lab=ib}
C {lab_pin.sym} 2820 770 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2820 800 0 1 {name=l152 lab=vdd}
T {two units in series, about 0.25 uA} 2860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 960 0 0 {name=MB4 model=sg13_lv_pmos spiceprefix=X w=8u l=8u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 990 0 1 {name=l153 lab=vcn}
C {lab_pin.sym} 2780 960 0 0 {name=l154 lab=ib}
C {lab_pin.sym} 2820 930 0 1 {name=l155 lab=bp}
C {lab_pin.sym} 2820 960 0 1 {name=l156 lab=vdd}
T {two units in series} 2860 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1120 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=16u l=4u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 1090 0 1 {name=l157 lab=vcn}
C {lab_pin.sym} 2780 1120 0 0 {name=l158 lab=vcn}
C {lab_pin.sym} 2820 1150 0 1 {name=l159 lab=nb}
C {lab_pin.sym} 2820 1120 0 1 {name=l160 lab=vss}
T {copy of the cascode} 2860 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=1u l=16u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 -30 0 1 {name=l161 lab=nb}
C {lab_pin.sym} 3480 0 0 0 {name=l162 lab=vcn}
C {lab_pin.sym} 3520 30 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 3520 0 0 1 {name=l164 lab=vss}
T {sets the mirror drain voltage} 3560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 160 0 0 {name=MN3 model=sg13_lv_nmos spiceprefix=X w=16u l=4u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 130 0 1 {name=l165 lab=vcp}
C {lab_pin.sym} 3480 160 0 0 {name=l166 lab=vcn}
C {lab_pin.sym} 3520 190 0 1 {name=l167 lab=nr}
C {lab_pin.sym} 3520 160 0 1 {name=l168 lab=vss}
T {replica sink for the pmos bias} 3560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 320 0 0 {name=MN4 model=sg13_lv_nmos spiceprefix=X w=1u l=16u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 290 0 1 {name=l169 lab=nr}
C {lab_pin.sym} 3480 320 0 0 {name=l170 lab=vcn}
C {lab_pin.sym} 3520 350 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 3520 320 0 1 {name=l172 lab=vss}
T {replica sink} 3560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 480 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 510 0 1 {name=l173 lab=vcp}
C {lab_pin.sym} 3480 480 0 0 {name=l174 lab=vcp}
C {lab_pin.sym} 3520 450 0 1 {name=l175 lab=pb}
C {lab_pin.sym} 3520 480 0 1 {name=l176 lab=vdd}
T {copy of the cascode} 3560 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 640 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=1u l=16u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 670 0 1 {name=l177 lab=pb}
C {lab_pin.sym} 3480 640 0 0 {name=l178 lab=vcp}
C {lab_pin.sym} 3520 610 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 3520 640 0 1 {name=l180 lab=vdd}
T {sets the mirror drain voltage} 3560 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 800 0 0 {name=CW1 model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 3500 770 0 1 {name=l181 lab=ib}
C {lab_pin.sym} 3500 830 0 1 {name=l182 lab=vss}
T {bias line from pqc_bias} 3560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 960 0 0 {name=CW2 model=cparasitic spiceprefix=X C=100f}
C {lab_pin.sym} 3500 930 0 1 {name=l183 lab=cs}
C {lab_pin.sym} 3500 990 0 1 {name=l184 lab=vss}
T {n-well of the input array} 3560 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 1120 0 0 {name=CW3 model=cparasitic spiceprefix=X C=15f}
C {lab_pin.sym} 3500 1090 0 1 {name=l185 lab=d1}
C {lab_pin.sym} 3500 1150 0 1 {name=l186 lab=vss}
T {drain routing across the array} 3560 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 0 0 0 {name=CW4 model=cparasitic spiceprefix=X C=15f}
C {lab_pin.sym} 4200 -30 0 1 {name=l187 lab=d2}
C {lab_pin.sym} 4200 30 0 1 {name=l188 lab=vss}
T {drain routing across the array} 4260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 160 0 0 {name=CW5 model=cparasitic spiceprefix=X C=15f}
C {lab_pin.sym} 4200 130 0 1 {name=l189 lab=out}
C {lab_pin.sym} 4200 190 0 1 {name=l190 lab=vss}
T {output routing} 4260 150 0 0 0.2 0.2 {}
