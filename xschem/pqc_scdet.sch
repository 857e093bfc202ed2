v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=en}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ck}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vc}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vref}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCKP1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {fast edge from the ring} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MCKN1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
T {fast edge from the ring} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MCKP2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=cki}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
T {drives four gate pairs} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MCKN2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=cki}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=vss}
T {drives four gate pairs} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MENP1 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=enb}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=en}
C {lab_pin.sym} 20 610 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vdd}
T {static} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MENN1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=enb}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=en}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=vss}
T {static} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MENP2 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 990 0 1 {name=l25 lab=enbuf}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=vdd}
T {static} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MENN2 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1090 0 1 {name=l29 lab=enbuf}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 20 1150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=vss}
T {static} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MAN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -30 0 1 {name=l33 lab=m1}
C {lab_pin.sym} 680 0 0 0 {name=l34 lab=ckb}
C {lab_pin.sym} 720 30 0 1 {name=l35 lab=qb}
C {lab_pin.sym} 720 0 0 1 {name=l36 lab=vss}
T {minimum transmission gate} 760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 160 0 0 {name=MAP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 190 0 1 {name=l37 lab=m1}
C {lab_pin.sym} 680 160 0 0 {name=l38 lab=cki}
C {lab_pin.sym} 720 130 0 1 {name=l39 lab=qb}
C {lab_pin.sym} 720 160 0 1 {name=l40 lab=vdd}
T {minimum transmission gate} 760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 320 0 0 {name=MM1P1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 350 0 1 {name=l41 lab=m2x}
C {lab_pin.sym} 680 320 0 0 {name=l42 lab=m1}
C {lab_pin.sym} 720 290 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 720 320 0 1 {name=l44 lab=vdd}
T {series pair of the nor} 760 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 480 0 0 {name=MM1P2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 510 0 1 {name=l45 lab=m2}
C {lab_pin.sym} 680 480 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 720 450 0 1 {name=l47 lab=m2x}
C {lab_pin.sym} 720 480 0 1 {name=l48 lab=vdd}
T {series pair of the nor} 760 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 640 0 0 {name=MM1N1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 610 0 1 {name=l49 lab=m2}
C {lab_pin.sym} 680 640 0 0 {name=l50 lab=m1}
C {lab_pin.sym} 720 670 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 640 0 1 {name=l52 lab=vss}
T {nor pull-down} 760 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MM1N2 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 770 0 1 {name=l53 lab=m2}
C {lab_pin.sym} 680 800 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 720 830 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 720 800 0 1 {name=l56 lab=vss}
T {clears the master while en is low} 760 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 960 0 0 {name=MM2P model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 990 0 1 {name=l57 lab=m3}
C {lab_pin.sym} 680 960 0 0 {name=l58 lab=m2}
C {lab_pin.sym} 720 930 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 720 960 0 1 {name=l60 lab=vdd}
T {keeper} 760 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1120 0 0 {name=MM2N model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 1090 0 1 {name=l61 lab=m3}
C {lab_pin.sym} 680 1120 0 0 {name=l62 lab=m2}
C {lab_pin.sym} 720 1150 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 720 1120 0 1 {name=l64 lab=vss}
T {keeper} 760 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MBN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -30 0 1 {name=l65 lab=m1}
C {lab_pin.sym} 1380 0 0 0 {name=l66 lab=cki}
C {lab_pin.sym} 1420 30 0 1 {name=l67 lab=m3}
C {lab_pin.sym} 1420 0 0 1 {name=l68 lab=vss}
T {feedback gate} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=MBP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 190 0 1 {name=l69 lab=m1}
C {lab_pin.sym} 1380 160 0 0 {name=l70 lab=ckb}
C {lab_pin.sym} 1420 130 0 1 {name=l71 lab=m3}
C {lab_pin.sym} 1420 160 0 1 {name=l72 lab=vdd}
T {feedback gate} 1460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=MCN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 290 0 1 {name=l73 lab=s1}
C {lab_pin.sym} 1380 320 0 0 {name=l74 lab=cki}
C {lab_pin.sym} 1420 350 0 1 {name=l75 lab=m2}
C {lab_pin.sym} 1420 320 0 1 {name=l76 lab=vss}
T {minimum transmission gate} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=MCP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 510 0 1 {name=l77 lab=s1}
C {lab_pin.sym} 1380 480 0 0 {name=l78 lab=ckb}
C {lab_pin.sym} 1420 450 0 1 {name=l79 lab=m2}
C {lab_pin.sym} 1420 480 0 1 {name=l80 lab=vdd}
T {minimum transmission gate} 1460 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=MS1P1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 670 0 1 {name=l81 lab=qx}
C {lab_pin.sym} 1380 640 0 0 {name=l82 lab=s1}
C {lab_pin.sym} 1420 610 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1420 640 0 1 {name=l84 lab=vdd}
T {series pair of the nor} 1460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MS1P2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 830 0 1 {name=l85 lab=q}
C {lab_pin.sym} 1380 800 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 1420 770 0 1 {name=l87 lab=qx}
C {lab_pin.sym} 1420 800 0 1 {name=l88 lab=vdd}
T {series pair of the nor} 1460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 960 0 0 {name=MS1N1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 930 0 1 {name=l89 lab=q}
C {lab_pin.sym} 1380 960 0 0 {name=l90 lab=s1}
C {lab_pin.sym} 1420 990 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1420 960 0 1 {name=l92 lab=vss}
T {nor pull-down} 1460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1120 0 0 {name=MS1N2 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1090 0 1 {name=l93 lab=q}
C {lab_pin.sym} 1380 1120 0 0 {name=l94 lab=enb}
C {lab_pin.sym} 1420 1150 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1420 1120 0 1 {name=l96 lab=vss}
T {holds q low while en is low} 1460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MS2P model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 30 0 1 {name=l97 lab=qb}
C {lab_pin.sym} 2080 0 0 0 {name=l98 lab=q}
C {lab_pin.sym} 2120 -30 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l100 lab=vdd}
T {drives the master input and the nor} 2160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 160 0 0 {name=MS2N model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 130 0 1 {name=l101 lab=qb}
C {lab_pin.sym} 2080 160 0 0 {name=l102 lab=q}
C {lab_pin.sym} 2120 190 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2120 160 0 1 {name=l104 lab=vss}
T {drives the master input and the nor} 2160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=MDN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 290 0 1 {name=l105 lab=s1}
C {lab_pin.sym} 2080 320 0 0 {name=l106 lab=ckb}
C {lab_pin.sym} 2120 350 0 1 {name=l107 lab=qb}
C {lab_pin.sym} 2120 320 0 1 {name=l108 lab=vss}
T {feedback gate} 2160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 480 0 0 {name=MDP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 510 0 1 {name=l109 lab=s1}
C {lab_pin.sym} 2080 480 0 0 {name=l110 lab=cki}
C {lab_pin.sym} 2120 450 0 1 {name=l111 lab=qb}
C {lab_pin.sym} 2120 480 0 1 {name=l112 lab=vdd}
T {feedback gate} 2160 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 640 0 0 {name=MP1A model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 670 0 1 {name=l113 lab=n1x}
C {lab_pin.sym} 2080 640 0 0 {name=l114 lab=q}
C {lab_pin.sym} 2120 610 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2120 640 0 1 {name=l116 lab=vdd}
T {series pair of the nor} 2160 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MP1B model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 830 0 1 {name=l117 lab=n1}
C {lab_pin.sym} 2080 800 0 0 {name=l118 lab=ph2}
C {lab_pin.sym} 2120 770 0 1 {name=l119 lab=n1x}
C {lab_pin.sym} 2120 800 0 1 {name=l120 lab=vdd}
T {series pair of the nor} 2160 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=MN1A model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 930 0 1 {name=l121 lab=n1}
C {lab_pin.sym} 2080 960 0 0 {name=l122 lab=q}
C {lab_pin.sym} 2120 990 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2120 960 0 1 {name=l124 lab=vss}
T {nor pull-down} 2160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1120 0 0 {name=MN1B model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1090 0 1 {name=l125 lab=n1}
C {lab_pin.sym} 2080 1120 0 0 {name=l126 lab=ph2}
C {lab_pin.sym} 2120 1150 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2120 1120 0 1 {name=l128 lab=vss}
T {nor pull-down} 2160 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MD1P1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=1.8u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 30 0 1 {name=l129 lab=d1a}
C {lab_pin.sym} 2780 0 0 0 {name=l130 lab=n1}
C {lab_pin.sym} 2820 -30 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=l132 lab=vdd}
T {long channel sets the non-overlap delay} 2860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 160 0 0 {name=MD1N1 model=sg13_lv_nmos spiceprefix=X w=0.15u l=1.8u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 130 0 1 {name=l133 lab=d1a}
C {lab_pin.sym} 2780 160 0 0 {name=l134 lab=n1}
C {lab_pin.sym} 2820 190 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2820 160 0 1 {name=l136 lab=vss}
T {long channel sets the non-overlap delay} 2860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 320 0 0 {name=MD1P2 model=sg13_lv_pmos spiceprefix=X w=0.3u l=1.8u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 350 0 1 {name=l137 lab=d1b}
C {lab_pin.sym} 2780 320 0 0 {name=l138 lab=d1a}
C {lab_pin.sym} 2820 290 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2820 320 0 1 {name=l140 lab=vdd}
T {long channel sets the non-overlap delay} 2860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 480 0 0 {name=MD1N2 model=sg13_lv_nmos spiceprefix=X w=0.15u l=1.8u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 450 0 1 {name=l141 lab=d1b}
C {lab_pin.sym} 2780 480 0 0 {name=l142 lab=d1a}
C {lab_pin.sym} 2820 510 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2820 480 0 1 {name=l144 lab=vss}
T {long channel sets the non-overlap delay} 2860 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 640 0 0 {name=MD1P3 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 670 0 1 {name=l145 lab=d1c}
C {lab_pin.sym} 2780 640 0 0 {name=l146 lab=d1b}
C {lab_pin.sym} 2820 610 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2820 640 0 1 {name=l148 lab=vdd}
T {restores the edge} 2860 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MD1N3 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 770 0 1 {name=l149 lab=d1c}
C {lab_pin.sym} 2780 800 0 0 {name=l150 lab=d1b}
C {lab_pin.sym} 2820 830 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2820 800 0 1 {name=l152 lab=vss}
T {restores the edge} 2860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 960 0 0 {name=MD1P4 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 990 0 1 {name=l153 lab=ph1}
C {lab_pin.sym} 2780 960 0 0 {name=l154 lab=d1c}
C {lab_pin.sym} 2820 930 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2820 960 0 1 {name=l156 lab=vdd}
T {drives the switch and the wire} 2860 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1120 0 0 {name=MD1N4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 1090 0 1 {name=l157 lab=ph1}
C {lab_pin.sym} 2780 1120 0 0 {name=l158 lab=d1c}
C {lab_pin.sym} 2820 1150 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2820 1120 0 1 {name=l160 lab=vss}
T {drives the switch and the wire} 2860 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MP2A model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 30 0 1 {name=l161 lab=n2x}
C {lab_pin.sym} 3480 0 0 0 {name=l162 lab=qb}
C {lab_pin.sym} 3520 -30 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 3520 0 0 1 {name=l164 lab=vdd}
T {series pair of the nor} 3560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 160 0 0 {name=MP2B model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 190 0 1 {name=l165 lab=n2}
C {lab_pin.sym} 3480 160 0 0 {name=l166 lab=ph1}
C {lab_pin.sym} 3520 130 0 1 {name=l167 lab=n2x}
C {lab_pin.sym} 3520 160 0 1 {name=l168 lab=vdd}
T {series pair of the nor} 3560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 320 0 0 {name=MN2A model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 290 0 1 {name=l169 lab=n2}
C {lab_pin.sym} 3480 320 0 0 {name=l170 lab=qb}
C {lab_pin.sym} 3520 350 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 3520 320 0 1 {name=l172 lab=vss}
T {nor pull-down} 3560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 480 0 0 {name=MN2B model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 450 0 1 {name=l173 lab=n2}
C {lab_pin.sym} 3480 480 0 0 {name=l174 lab=ph1}
C {lab_pin.sym} 3520 510 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3520 480 0 1 {name=l176 lab=vss}
T {nor pull-down} 3560 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 640 0 0 {name=MD2P1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=1.8u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 670 0 1 {name=l177 lab=d2a}
C {lab_pin.sym} 3480 640 0 0 {name=l178 lab=n2}
C {lab_pin.sym} 3520 610 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 3520 640 0 1 {name=l180 lab=vdd}
T {long channel sets the non-overlap delay} 3560 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 800 0 0 {name=MD2N1 model=sg13_lv_nmos spiceprefix=X w=0.15u l=1.8u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 770 0 1 {name=l181 lab=d2a}
C {lab_pin.sym} 3480 800 0 0 {name=l182 lab=n2}
C {lab_pin.sym} 3520 830 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 3520 800 0 1 {name=l184 lab=vss}
T {long channel sets the non-overlap delay} 3560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 960 0 0 {name=MD2P2 model=sg13_lv_pmos spiceprefix=X w=0.3u l=1.8u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 990 0 1 {name=l185 lab=d2b}
C {lab_pin.sym} 3480 960 0 0 {name=l186 lab=d2a}
C {lab_pin.sym} 3520 930 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 3520 960 0 1 {name=l188 lab=vdd}
T {long channel sets the non-overlap delay} 3560 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1120 0 0 {name=MD2N2 model=sg13_lv_nmos spiceprefix=X w=0.15u l=1.8u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 1090 0 1 {name=l189 lab=d2b}
C {lab_pin.sym} 3480 1120 0 0 {name=l190 lab=d2a}
C {lab_pin.sym} 3520 1150 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 3520 1120 0 1 {name=l192 lab=vss}
T {long channel sets the non-overlap delay} 3560 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MD2P3 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 30 0 1 {name=l193 lab=d2c}
C {lab_pin.sym} 4180 0 0 0 {name=l194 lab=d2b}
C {lab_pin.sym} 4220 -30 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 4220 0 0 1 {name=l196 lab=vdd}
T {restores the edge} 4260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 160 0 0 {name=MD2N3 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 130 0 1 {name=l197 lab=d2c}
C {lab_pin.sym} 4180 160 0 0 {name=l198 lab=d2b}
C {lab_pin.sym} 4220 190 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 4220 160 0 1 {name=l200 lab=vss}
T {restores the edge} 4260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 320 0 0 {name=MD2P4 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 350 0 1 {name=l201 lab=ph2}
C {lab_pin.sym} 4180 320 0 0 {name=l202 lab=d2c}
C {lab_pin.sym} 4220 290 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 4220 320 0 1 {name=l204 lab=vdd}
T {drives the switch and the wire} 4260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 480 0 0 {name=MD2N4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 450 0 1 {name=l205 lab=ph2}
C {lab_pin.sym} 4180 480 0 0 {name=l206 lab=d2c}
C {lab_pin.sym} 4220 510 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 4220 480 0 1 {name=l208 lab=vss}
T {drives the switch and the wire} 4260 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 640 0 0 {name=MSW1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 610 0 1 {name=l209 lab=cs}
C {lab_pin.sym} 4180 640 0 0 {name=l210 lab=ph1}
C {lab_pin.sym} 4220 670 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 4220 640 0 1 {name=l212 lab=vss}
T {full gate drive, 1.9 kOhm at ss and -40 C} 4260 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 800 0 0 {name=MSW2 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 770 0 1 {name=l213 lab=vc}
C {lab_pin.sym} 4180 800 0 0 {name=l214 lab=ph2}
C {lab_pin.sym} 4220 830 0 1 {name=l215 lab=cs}
C {lab_pin.sym} 4220 800 0 1 {name=l216 lab=vss}
T {4.0 kOhm with its source at 0.45 V at ss and -40 C, Ron C_S near 4 ns} 4260 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 960 0 0 {name=CS1 model=cap_cmim spiceprefix=X w=25.77u l=25.77u m=1}
C {lab_pin.sym} 4200 930 0 1 {name=l217 lab=cs}
C {lab_pin.sym} 4200 990 0 1 {name=l218 lab=vss}
T {C_S = 1 pF} 4260 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 1120 0 0 {name=CH1 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {lab_pin.sym} 4200 1090 0 1 {name=l219 lab=vc}
C {lab_pin.sym} 4200 1150 0 1 {name=l220 lab=vss}
T {C_H, one of four 2.5 pF plates} 4260 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4900 0 0 0 {name=CH2 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {lab_pin.sym} 4900 -30 0 1 {name=l221 lab=vc}
C {lab_pin.sym} 4900 30 0 1 {name=l222 lab=vss}
T {C_H, one of four 2.5 pF plates} 4960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4900 160 0 0 {name=CH3 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {lab_pin.sym} 4900 130 0 1 {name=l223 lab=vc}
C {lab_pin.sym} 4900 190 0 1 {name=l224 lab=vss}
T {C_H, one of four 2.5 pF plates} 4960 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4900 320 0 0 {name=CH4 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {lab_pin.sym} 4900 290 0 1 {name=l225 lab=vc}
C {lab_pin.sym} 4900 350 0 1 {name=l226 lab=vss}
T {C_H, one of four 2.5 pF plates} 4960 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4900 480 0 0 {name=CR1 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {lab_pin.sym} 4900 450 0 1 {name=l227 lab=vref}
C {lab_pin.sym} 4900 510 0 1 {name=l228 lab=vss}
T {C_R, the tap sees R_tap as vc sees V_R/I_SC, so equal plates give both inputs one pole} 4960 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4900 640 0 0 {name=CR2 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {lab_pin.sym} 4900 610 0 1 {name=l229 lab=vref}
C {lab_pin.sym} 4900 670 0 1 {name=l230 lab=vss}
T {C_R, one of four 2.5 pF plates} 4960 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4900 800 0 0 {name=CR3 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {lab_pin.sym} 4900 770 0 1 {name=l231 lab=vref}
C {lab_pin.sym} 4900 830 0 1 {name=l232 lab=vss}
T {C_R, one of four 2.5 pF plates} 4960 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4900 960 0 0 {name=CR4 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {lab_pin.sym} 4900 930 0 1 {name=l233 lab=vref}
C {lab_pin.sym} 4900 990 0 1 {name=l234 lab=vss}
T {C_R, one of four 2.5 pF plates} 4960 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1120 0 0 {name=MTN model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4920 1090 0 1 {name=l235 lab=vc}
C {lab_pin.sym} 4880 1120 0 0 {name=l236 lab=enb}
C {lab_pin.sym} 4920 1150 0 1 {name=l237 lab=vref}
C {lab_pin.sym} 4920 1120 0 1 {name=l238 lab=vss}
T {carries I_SC while en is low} 4960 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=MTP model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5620 30 0 1 {name=l239 lab=vc}
C {lab_pin.sym} 5580 0 0 0 {name=l240 lab=enbuf}
C {lab_pin.sym} 5620 -30 0 1 {name=l241 lab=vref}
C {lab_pin.sym} 5620 0 0 1 {name=l242 lab=vdd}
T {carries I_SC while en is low} 5660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5600 160 0 0 {name=CW1 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 5600 130 0 1 {name=l243 lab=vc}
C {lab_pin.sym} 5600 190 0 1 {name=l244 lab=vss}
T {run to the amplifier and the mirror} 5660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5600 320 0 0 {name=CW2 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 5600 290 0 1 {name=l245 lab=cs}
C {lab_pin.sym} 5600 350 0 1 {name=l246 lab=vss}
T {short run from the switches to C_S} 5660 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5600 480 0 0 {name=CW3 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 5600 450 0 1 {name=l247 lab=ph1}
C {lab_pin.sym} 5600 510 0 1 {name=l248 lab=vss}
T {phase line} 5660 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5600 640 0 0 {name=CW4 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 5600 610 0 1 {name=l249 lab=ph2}
C {lab_pin.sym} 5600 670 0 1 {name=l250 lab=vss}
T {phase line} 5660 630 0 0 0.2 0.2 {}
