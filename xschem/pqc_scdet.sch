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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCKP model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {sharpens the ring's edge for the dynamic divider} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MCKN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
T {sharpens the ring's edge for the dynamic divider} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MENP model=sg13_lv_pmos spiceprefix=X w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=enb}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
T {input inverter, narrow and long, so an en high below vdd draws little} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MENN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=enb}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=vss}
T {input inverter} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MEHP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=enh}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 20 610 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vdd}
T {en restored to the full rail for the pmos switches at vdd} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MEHN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=enh}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=vss}
T {en restored to the full rail for the pmos switches at vdd} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MD1P model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 990 0 1 {name=l25 lab=x1}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=q}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=vdd}
T {input latch, open while ckb is low} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MD1C model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1150 0 1 {name=l29 lab=n1}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 20 1090 0 1 {name=l31 lab=x1}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=vdd}
T {input latch, open while ckb is low} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MD1N model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -30 0 1 {name=l33 lab=n1}
C {lab_pin.sym} 680 0 0 0 {name=l34 lab=q}
C {lab_pin.sym} 720 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l36 lab=vss}
T {input latch pull-down} 760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 160 0 0 {name=MD2P model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 190 0 1 {name=l37 lab=n2}
C {lab_pin.sym} 680 160 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 720 130 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 720 160 0 1 {name=l40 lab=vdd}
T {precharge while ckb is low} 760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=MD2N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 290 0 1 {name=l41 lab=n2}
C {lab_pin.sym} 680 320 0 0 {name=l42 lab=n1}
C {lab_pin.sym} 720 350 0 1 {name=l43 lab=x2}
C {lab_pin.sym} 720 320 0 1 {name=l44 lab=vss}
T {evaluate while ckb is high} 760 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=MD2C model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 450 0 1 {name=l45 lab=x2}
C {lab_pin.sym} 680 480 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 720 510 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 480 0 1 {name=l48 lab=vss}
T {evaluate while ckb is high} 760 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 640 0 0 {name=MD3P model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 670 0 1 {name=l49 lab=q}
C {lab_pin.sym} 680 640 0 0 {name=l50 lab=n2}
C {lab_pin.sym} 720 610 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 720 640 0 1 {name=l52 lab=vdd}
T {output latch} 760 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MD3C model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 770 0 1 {name=l53 lab=q}
C {lab_pin.sym} 680 800 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 720 830 0 1 {name=l55 lab=x3}
C {lab_pin.sym} 720 800 0 1 {name=l56 lab=vss}
T {output latch, three in series} 760 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 960 0 0 {name=MD3N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 930 0 1 {name=l57 lab=x3}
C {lab_pin.sym} 680 960 0 0 {name=l58 lab=n2}
C {lab_pin.sym} 720 990 0 1 {name=l59 lab=x4}
C {lab_pin.sym} 720 960 0 1 {name=l60 lab=vss}
T {output latch, three in series} 760 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1120 0 0 {name=MD3E model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 1090 0 1 {name=l61 lab=x4}
C {lab_pin.sym} 680 1120 0 0 {name=l62 lab=enh}
C {lab_pin.sym} 720 1150 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 720 1120 0 1 {name=l64 lab=vss}
T {cuts the pull-down while en is low} 760 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MD3S model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 30 0 1 {name=l65 lab=q}
C {lab_pin.sym} 1380 0 0 0 {name=l66 lab=enh}
C {lab_pin.sym} 1420 -30 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l68 lab=vdd}
T {holds q high while en is low} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=MQP model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 190 0 1 {name=l69 lab=qb}
C {lab_pin.sym} 1380 160 0 0 {name=l70 lab=q}
C {lab_pin.sym} 1420 130 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1420 160 0 1 {name=l72 lab=vdd}
T {complement for the phase 1 gate} 1460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=MQN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 290 0 1 {name=l73 lab=qb}
C {lab_pin.sym} 1380 320 0 0 {name=l74 lab=q}
C {lab_pin.sym} 1420 350 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1420 320 0 1 {name=l76 lab=vss}
T {complement for the phase 1 gate} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=MP1A model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 510 0 1 {name=l77 lab=p1}
C {lab_pin.sym} 1380 480 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 1420 450 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1420 480 0 1 {name=l80 lab=vdd}
T {series pair of the nor} 1460 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=MP1B model=sg13_lv_pmos spiceprefix=X w=0.15u l=1.2u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 670 0 1 {name=l81 lab=ph1}
C {lab_pin.sym} 1380 640 0 0 {name=l82 lab=ph2}
C {lab_pin.sym} 1420 610 0 1 {name=l83 lab=p1}
C {lab_pin.sym} 1420 640 0 1 {name=l84 lab=vdd}
T {weak pull-up delays the rise, 1.3 ns gap at ff and 4.1 ns at ss} 1460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MN1A model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 770 0 1 {name=l85 lab=ph1}
C {lab_pin.sym} 1380 800 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 1420 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l88 lab=vss}
T {fast fall opens the switch} 1460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 960 0 0 {name=MN1B model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 930 0 1 {name=l89 lab=ph1}
C {lab_pin.sym} 1380 960 0 0 {name=l90 lab=ph2}
C {lab_pin.sym} 1420 990 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1420 960 0 1 {name=l92 lab=vss}
T {nor pull-down} 1460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1120 0 0 {name=MP2A model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1150 0 1 {name=l93 lab=p2}
C {lab_pin.sym} 1380 1120 0 0 {name=l94 lab=q}
C {lab_pin.sym} 1420 1090 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1420 1120 0 1 {name=l96 lab=vdd}
T {series pair of the nor} 1460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP2B model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.95u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 30 0 1 {name=l97 lab=ph2}
C {lab_pin.sym} 2080 0 0 0 {name=l98 lab=ph1}
C {lab_pin.sym} 2120 -30 0 1 {name=l99 lab=p2}
C {lab_pin.sym} 2120 0 0 1 {name=l100 lab=vdd}
T {shorter than MP1B, ph1 carries less gate load} 2160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 160 0 0 {name=MN2A model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 130 0 1 {name=l101 lab=ph2}
C {lab_pin.sym} 2080 160 0 0 {name=l102 lab=q}
C {lab_pin.sym} 2120 190 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2120 160 0 1 {name=l104 lab=vss}
T {fast fall opens the switch} 2160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=MN2B model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 290 0 1 {name=l105 lab=ph2}
C {lab_pin.sym} 2080 320 0 0 {name=l106 lab=ph1}
C {lab_pin.sym} 2120 350 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2120 320 0 1 {name=l108 lab=vss}
T {nor pull-down} 2160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 480 0 0 {name=MSW1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 450 0 1 {name=l109 lab=cs}
C {lab_pin.sym} 2080 480 0 0 {name=l110 lab=ph1}
C {lab_pin.sym} 2120 510 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2120 480 0 1 {name=l112 lab=vss}
T {full gate drive, 1.9 kOhm at ss and -40 C} 2160 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MSW2 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 610 0 1 {name=l113 lab=vc}
C {lab_pin.sym} 2080 640 0 0 {name=l114 lab=ph2}
C {lab_pin.sym} 2120 670 0 1 {name=l115 lab=cs}
C {lab_pin.sym} 2120 640 0 1 {name=l116 lab=vss}
T {4.0 kOhm with its source at 0.45 V at ss and -40 C, Ron C_S near 4 ns} 2160 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=CS1 model=cap_cmim spiceprefix=X w=25.77u l=25.77u m=1}
C {lab_pin.sym} 2100 770 0 1 {name=l117 lab=cs}
C {lab_pin.sym} 2100 830 0 1 {name=l118 lab=vss}
T {C_S = 1 pF} 2160 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 960 0 0 {name=CH1 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {lab_pin.sym} 2100 930 0 1 {name=l119 lab=vc}
C {lab_pin.sym} 2100 990 0 1 {name=l120 lab=vss}
T {C_H, one of four 2.5 pF plates} 2160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1120 0 0 {name=CH2 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {lab_pin.sym} 2100 1090 0 1 {name=l121 lab=vc}
C {lab_pin.sym} 2100 1150 0 1 {name=l122 lab=vss}
T {C_H, one of four 2.5 pF plates} 2160 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=CH3 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {lab_pin.sym} 2800 -30 0 1 {name=l123 lab=vc}
C {lab_pin.sym} 2800 30 0 1 {name=l124 lab=vss}
T {C_H, one of four 2.5 pF plates} 2860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 160 0 0 {name=CH4 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {lab_pin.sym} 2800 130 0 1 {name=l125 lab=vc}
C {lab_pin.sym} 2800 190 0 1 {name=l126 lab=vss}
T {C_H, one of four 2.5 pF plates} 2860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 320 0 0 {name=CR1 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {lab_pin.sym} 2800 290 0 1 {name=l127 lab=vref}
C {lab_pin.sym} 2800 350 0 1 {name=l128 lab=vss}
T {C_R, the tap sees R_tap as vc sees V_R/I_SC, so equal plates give both inputs one pole} 2860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 480 0 0 {name=CR2 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {lab_pin.sym} 2800 450 0 1 {name=l129 lab=vref}
C {lab_pin.sym} 2800 510 0 1 {name=l130 lab=vss}
T {C_R, one of four 2.5 pF plates} 2860 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 640 0 0 {name=CR3 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {lab_pin.sym} 2800 610 0 1 {name=l131 lab=vref}
C {lab_pin.sym} 2800 670 0 1 {name=l132 lab=vss}
T {C_R, one of four 2.5 pF plates} 2860 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 800 0 0 {name=CR4 model=cap_cmim spiceprefix=X w=40.77u l=40.77u m=1}
C {lab_pin.sym} 2800 770 0 1 {name=l133 lab=vref}
C {lab_pin.sym} 2800 830 0 1 {name=l134 lab=vss}
T {C_R, one of four 2.5 pF plates} 2860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 960 0 0 {name=MTN model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 930 0 1 {name=l135 lab=vc}
C {lab_pin.sym} 2780 960 0 0 {name=l136 lab=enb}
C {lab_pin.sym} 2820 990 0 1 {name=l137 lab=vref}
C {lab_pin.sym} 2820 960 0 1 {name=l138 lab=vss}
T {carries I_SC while en is low} 2860 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1120 0 0 {name=MTP model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 1150 0 1 {name=l139 lab=vc}
C {lab_pin.sym} 2780 1120 0 0 {name=l140 lab=enh}
C {lab_pin.sym} 2820 1090 0 1 {name=l141 lab=vref}
C {lab_pin.sym} 2820 1120 0 1 {name=l142 lab=vdd}
T {carries I_SC while en is low} 2860 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 0 0 0 {name=CW1 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 3500 -30 0 1 {name=l143 lab=vc}
C {lab_pin.sym} 3500 30 0 1 {name=l144 lab=vss}
T {run to the amplifier and the mirror} 3560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 160 0 0 {name=CW2 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 3500 130 0 1 {name=l145 lab=cs}
C {lab_pin.sym} 3500 190 0 1 {name=l146 lab=vss}
T {short run from the switches to C_S} 3560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 320 0 0 {name=CW3 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 3500 290 0 1 {name=l147 lab=ph1}
C {lab_pin.sym} 3500 350 0 1 {name=l148 lab=vss}
T {phase line} 3560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 480 0 0 {name=CW4 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 3500 450 0 1 {name=l149 lab=ph2}
C {lab_pin.sym} 3500 510 0 1 {name=l150 lab=vss}
T {phase line} 3560 470 0 0 0.2 0.2 {}
