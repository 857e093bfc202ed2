v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=en}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vctrl}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MVI model=sg13_lv_nmos spiceprefix=X w=4u l=8u ng=8 m=1 as=0.91p ad=0.76p ps=8.64u pd=7.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {eight fingers of the bias replica, 8 uA at vpre} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MEN model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=gc}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=d}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
T {enable, doubles as the drain cascode} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MFL model=sg13_lv_nmos spiceprefix=X w=0.15u l=80u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=d}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vss}
T {floor current of 0.2 to 0.5 uA, keeps the ring running at any vctrl} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MP1I model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 510 0 1 {name=l13 lab=a}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 20 450 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=vdd}
T {near weak inversion, low saturation voltage} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MP2I model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=gp}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=gc}
C {lab_pin.sym} 20 610 0 1 {name=l19 lab=a}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=a}
T {cascode in its own well, so its vsg equals that of MP1I} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RCS model=rppd spiceprefix=X w=0.5u l=5u b=0 m=1 body=vss}
C {lab_pin.sym} 0 770 0 1 {name=l21 lab=gp}
C {lab_pin.sym} 0 830 0 1 {name=l22 lab=gc}
T {about 2.7 kOhm, small so that MVI keeps its saturation at the top of the range} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MP1O model=sg13_lv_pmos spiceprefix=X w=32u l=0.5u ng=16 m=1 as=6.68p ad=6.08p ps=42.68u pd=38.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 990 0 1 {name=l23 lab=b}
C {lab_pin.sym} -20 960 0 0 {name=l24 lab=gp}
C {lab_pin.sym} 20 930 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l26 lab=vdd}
T {twice the input branch} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MP2O model=sg13_lv_pmos spiceprefix=X w=32u l=0.5u ng=16 m=1 as=6.68p ad=6.08p ps=42.68u pd=38.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1150 0 1 {name=l27 lab=vr}
C {lab_pin.sym} -20 1120 0 0 {name=l28 lab=gc}
C {lab_pin.sym} 20 1090 0 1 {name=l29 lab=b}
C {lab_pin.sym} 20 1120 0 1 {name=l30 lab=b}
T {cascode keeps vdd off the rail current} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MOFF model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 30 0 1 {name=l31 lab=gp}
C {lab_pin.sym} 680 0 0 0 {name=l32 lab=enh}
C {lab_pin.sym} 720 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l34 lab=vdd}
T {source off while en is low} 760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 160 0 0 {name=CR model=cap_cmim spiceprefix=X w=15u l=15u m=1}
C {lab_pin.sym} 700 130 0 1 {name=l35 lab=vr}
C {lab_pin.sym} 700 190 0 1 {name=l36 lab=vss}
T {rail decoupling} 760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 320 0 0 {name=CWR model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 700 290 0 1 {name=l37 lab=vr}
C {lab_pin.sym} 700 350 0 1 {name=l38 lab=vss}
T {rail routing} 760 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 480 0 0 {name=MEIP model=sg13_lv_pmos spiceprefix=X w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 510 0 1 {name=l39 lab=enb}
C {lab_pin.sym} 680 480 0 0 {name=l40 lab=en}
C {lab_pin.sym} 720 450 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 720 480 0 1 {name=l42 lab=vdd}
T {input inverter, narrow and long, so an en high below vdd draws little} 760 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 640 0 0 {name=MEIN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 610 0 1 {name=l43 lab=enb}
C {lab_pin.sym} 680 640 0 0 {name=l44 lab=en}
C {lab_pin.sym} 720 670 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 720 640 0 1 {name=l46 lab=vss}
T {input inverter} 760 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MEHP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 830 0 1 {name=l47 lab=enh}
C {lab_pin.sym} 680 800 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 720 770 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 720 800 0 1 {name=l50 lab=vdd}
T {en restored to the full rail for the pmos switches at vdd} 760 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 960 0 0 {name=MEHN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 930 0 1 {name=l51 lab=enh}
C {lab_pin.sym} 680 960 0 0 {name=l52 lab=enb}
C {lab_pin.sym} 720 990 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 720 960 0 1 {name=l54 lab=vss}
T {en restored to the full rail for the pmos switches at vdd} 760 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1120 0 0 {name=MR1PA model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 1150 0 1 {name=l55 lab=n1}
C {lab_pin.sym} 680 1120 0 0 {name=l56 lab=n5}
C {lab_pin.sym} 720 1090 0 1 {name=l57 lab=vr}
C {lab_pin.sym} 720 1120 0 1 {name=l58 lab=vr}
T {ring stage} 760 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MR1PB model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 30 0 1 {name=l59 lab=n1}
C {lab_pin.sym} 1380 0 0 0 {name=l60 lab=en}
C {lab_pin.sym} 1420 -30 0 1 {name=l61 lab=vr}
C {lab_pin.sym} 1420 0 0 1 {name=l62 lab=vr}
T {nand input for en, in the rail well so that n1 never forward-biases it} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 160 0 0 {name=MR1NA model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 130 0 1 {name=l63 lab=n1}
C {lab_pin.sym} 1380 160 0 0 {name=l64 lab=n5}
C {lab_pin.sym} 1420 190 0 1 {name=l65 lab=m1}
C {lab_pin.sym} 1420 160 0 1 {name=l66 lab=vss}
T {series stack, twice the stage width} 1460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=MR1NB model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 290 0 1 {name=l67 lab=m1}
C {lab_pin.sym} 1380 320 0 0 {name=l68 lab=vr}
C {lab_pin.sym} 1420 350 0 1 {name=l69 lab=m0}
C {lab_pin.sym} 1420 320 0 1 {name=l70 lab=vss}
T {gated by the rail, off while en is low because the source is off; it slows the ring at a low rail and widens the range} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=MR1NE model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 450 0 1 {name=l71 lab=m0}
C {lab_pin.sym} 1380 480 0 0 {name=l72 lab=en}
C {lab_pin.sym} 1420 510 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1420 480 0 1 {name=l74 lab=vss}
T {nand input for en, wide so that it adds no delay} 1460 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=MR2P model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 670 0 1 {name=l75 lab=n2}
C {lab_pin.sym} 1380 640 0 0 {name=l76 lab=n1}
C {lab_pin.sym} 1420 610 0 1 {name=l77 lab=vr}
C {lab_pin.sym} 1420 640 0 1 {name=l78 lab=vr}
T {ring stage} 1460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MR2N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 770 0 1 {name=l79 lab=n2}
C {lab_pin.sym} 1380 800 0 0 {name=l80 lab=n1}
C {lab_pin.sym} 1420 830 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l82 lab=vss}
T {ring stage} 1460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 960 0 0 {name=MR3P model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 990 0 1 {name=l83 lab=n3}
C {lab_pin.sym} 1380 960 0 0 {name=l84 lab=n2}
C {lab_pin.sym} 1420 930 0 1 {name=l85 lab=vr}
C {lab_pin.sym} 1420 960 0 1 {name=l86 lab=vr}
T {ring stage} 1460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1120 0 0 {name=MR3N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1090 0 1 {name=l87 lab=n3}
C {lab_pin.sym} 1380 1120 0 0 {name=l88 lab=n2}
C {lab_pin.sym} 1420 1150 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1420 1120 0 1 {name=l90 lab=vss}
T {ring stage} 1460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MR4P model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 30 0 1 {name=l91 lab=n4}
C {lab_pin.sym} 2080 0 0 0 {name=l92 lab=n3}
C {lab_pin.sym} 2120 -30 0 1 {name=l93 lab=vr}
C {lab_pin.sym} 2120 0 0 1 {name=l94 lab=vr}
T {ring stage} 2160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 160 0 0 {name=MR4N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 130 0 1 {name=l95 lab=n4}
C {lab_pin.sym} 2080 160 0 0 {name=l96 lab=n3}
C {lab_pin.sym} 2120 190 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2120 160 0 1 {name=l98 lab=vss}
T {ring stage} 2160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 320 0 0 {name=MR5P model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 350 0 1 {name=l99 lab=n5}
C {lab_pin.sym} 2080 320 0 0 {name=l100 lab=n4}
C {lab_pin.sym} 2120 290 0 1 {name=l101 lab=vr}
C {lab_pin.sym} 2120 320 0 1 {name=l102 lab=vr}
T {ring stage} 2160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 480 0 0 {name=MR5N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 450 0 1 {name=l103 lab=n5}
C {lab_pin.sym} 2080 480 0 0 {name=l104 lab=n4}
C {lab_pin.sym} 2120 510 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2120 480 0 1 {name=l106 lab=vss}
T {ring stage} 2160 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MC1N model=sg13_lv_nmos spiceprefix=X w=10u l=4u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 610 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2080 640 0 0 {name=l108 lab=n1}
C {lab_pin.sym} 2120 670 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 2120 640 0 1 {name=l110 lab=vss}
T {charge per swing follows the overdrive, so f/I tracks the corners} 2160 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MC2N model=sg13_lv_nmos spiceprefix=X w=10u l=4u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 770 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2080 800 0 0 {name=l112 lab=n2}
C {lab_pin.sym} 2120 830 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l114 lab=vss}
T {node load} 2160 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=MC3N model=sg13_lv_nmos spiceprefix=X w=10u l=4u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 930 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2080 960 0 0 {name=l116 lab=n3}
C {lab_pin.sym} 2120 990 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2120 960 0 1 {name=l118 lab=vss}
T {node load} 2160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1120 0 0 {name=MC4N model=sg13_lv_nmos spiceprefix=X w=10u l=4u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1090 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2080 1120 0 0 {name=l120 lab=n4}
C {lab_pin.sym} 2120 1150 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 2120 1120 0 1 {name=l122 lab=vss}
T {node load} 2160 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MC5N model=sg13_lv_nmos spiceprefix=X w=10u l=4u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -30 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l124 lab=n5}
C {lab_pin.sym} 2820 30 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l126 lab=vss}
T {node load} 2860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 160 0 0 {name=MLCP model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 190 0 1 {name=l127 lab=n2b}
C {lab_pin.sym} 2780 160 0 0 {name=l128 lab=n2}
C {lab_pin.sym} 2820 130 0 1 {name=l129 lab=vr}
C {lab_pin.sym} 2820 160 0 1 {name=l130 lab=vr}
T {local complement of n2} 2860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 320 0 0 {name=MLCN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 290 0 1 {name=l131 lab=n2b}
C {lab_pin.sym} 2780 320 0 0 {name=l132 lab=n2}
C {lab_pin.sym} 2820 350 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2820 320 0 1 {name=l134 lab=vss}
T {local complement of n2} 2860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 480 0 0 {name=MLSP model=sg13_lv_pmos spiceprefix=X w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 510 0 1 {name=l135 lab=lp}
C {lab_pin.sym} 2780 480 0 0 {name=l136 lab=gp}
C {lab_pin.sym} 2820 450 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2820 480 0 1 {name=l138 lab=vdd}
T {a quarter of the input branch, so the inputs win at any rail} 2860 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 640 0 0 {name=MLSQ model=sg13_lv_pmos spiceprefix=X w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 670 0 1 {name=l139 lab=lq}
C {lab_pin.sym} 2780 640 0 0 {name=l140 lab=gp}
C {lab_pin.sym} 2820 610 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2820 640 0 1 {name=l142 lab=vdd}
T {one limit a side, because a shared one collapses and holds both outputs low} 2860 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 800 0 0 {name=MLPP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 830 0 1 {name=l143 lab=p}
C {lab_pin.sym} 2780 800 0 0 {name=l144 lab=q}
C {lab_pin.sym} 2820 770 0 1 {name=l145 lab=lp}
C {lab_pin.sym} 2820 800 0 1 {name=l146 lab=lp}
T {cross-coupled pull-up} 2860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 960 0 0 {name=MLPQ model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 990 0 1 {name=l147 lab=q}
C {lab_pin.sym} 2780 960 0 0 {name=l148 lab=p}
C {lab_pin.sym} 2820 930 0 1 {name=l149 lab=lq}
C {lab_pin.sym} 2820 960 0 1 {name=l150 lab=lq}
T {cross-coupled pull-up} 2860 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1120 0 0 {name=MLNP model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 1090 0 1 {name=l151 lab=p}
C {lab_pin.sym} 2780 1120 0 0 {name=l152 lab=n2}
C {lab_pin.sym} 2820 1150 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 2820 1120 0 1 {name=l154 lab=vss}
T {driven by the slow ring node, its late edge matches the complement's delay} 2860 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=MLNQ model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 -30 0 1 {name=l155 lab=q}
C {lab_pin.sym} 3480 0 0 0 {name=l156 lab=n2b}
C {lab_pin.sym} 3520 30 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 3520 0 0 1 {name=l158 lab=vss}
T {driven by the complement} 3560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 160 0 0 {name=MLE model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 190 0 1 {name=l159 lab=p}
C {lab_pin.sym} 3480 160 0 0 {name=l160 lab=enh}
C {lab_pin.sym} 3520 130 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 3520 160 0 1 {name=l162 lab=vdd}
T {holds ck low while en is low} 3560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 320 0 0 {name=MOP model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 350 0 1 {name=l163 lab=ck}
C {lab_pin.sym} 3480 320 0 0 {name=l164 lab=p}
C {lab_pin.sym} 3520 290 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 3520 320 0 1 {name=l166 lab=vdd}
T {output inverter, drives pqc_buf and the detector} 3560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 480 0 0 {name=MON model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 450 0 1 {name=l167 lab=ck}
C {lab_pin.sym} 3480 480 0 0 {name=l168 lab=p}
C {lab_pin.sym} 3520 510 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 3520 480 0 1 {name=l170 lab=vss}
T {output inverter} 3560 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 640 0 0 {name=CWC model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 3500 610 0 1 {name=l171 lab=ck}
C {lab_pin.sym} 3500 670 0 1 {name=l172 lab=vss}
T {clock routing} 3560 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 800 0 0 {name=CWP model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 3500 770 0 1 {name=l173 lab=p}
C {lab_pin.sym} 3500 830 0 1 {name=l174 lab=vss}
T {latch wiring and the output inverter's gate} 3560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 960 0 0 {name=CWQ model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 3500 930 0 1 {name=l175 lab=q}
C {lab_pin.sym} 3500 990 0 1 {name=l176 lab=vss}
T {latch wiring} 3560 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 1120 0 0 {name=CWLP model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 3500 1090 0 1 {name=l177 lab=lp}
C {lab_pin.sym} 3500 1150 0 1 {name=l178 lab=vss}
T {limit to pull-up, with its well} 3560 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 0 0 0 {name=CWLQ model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 4200 -30 0 1 {name=l179 lab=lq}
C {lab_pin.sym} 4200 30 0 1 {name=l180 lab=vss}
T {limit to pull-up, with its well} 4260 -10 0 0 0.2 0.2 {}
