v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascoded mirror} -250 -400 0 0 0.3 0.3 {}
T {voltage to current} -250 170 0 0 0.3 0.3 {}
T {ring} 780 -235 0 0 0.3 0.3 {}
T {level restorer} 2760 -400 0 0 0.3 0.3 {}
T {output} 3500 -220 0 0 0.3 0.3 {}
C {iopin.sym} -560 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} -560 320 0 1 {name=p2 lab=vss}
C {iopin.sym} -560 -20 0 1 {name=p3 lab=en}
C {iopin.sym} -560 100 0 1 {name=p4 lab=vctrl}
C {iopin.sym} 3800 -40 0 0 {name=p5 lab=ck}
N -560 -420 3540 -420 {lab=vdd}
N -560 320 3680 320 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -320 0 1 {name=MP1I model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {near weak inversion,
low saturation voltage} -70 -335 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -220 0 1 {name=MP2I model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode in its own well, so
its vsg equals that of MP1I} -70 -235 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -110 0 1 {name=RCS model=rppd spiceprefix=X w=0.5u l=5u b=0 m=1 body=vss}
T {about 2.7 kOhm, small so that
MVI keeps its saturation
at the top of the range} -120 -150 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -20 0 0 {name=MEN model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable, doubles as
the drain cascode} 170 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 100 0 0 {name=MVI model=sg13_lv_nmos spiceprefix=X w=4u l=8u ng=8 m=1 as=0.91p ad=0.76p ps=8.64u pd=7.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {eight fingers of the bias
replica, 8 uA at vpre} 15 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 100 0 0 {name=MFL model=sg13_lv_nmos spiceprefix=X w=0.15u l=80u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {floor current of 0.2 to 0.5 uA,
keeps the ring running
at any vctrl} 215 145 0 0 0.2 0.2 {}
N 0 -420 0 -350 {lab=vdd}
N 0 -350 0 -320 {lab=vdd}
N 0 -290 0 -270 {lab=a}
N 0 -270 0 -250 {lab=a}
C {lab_wire.sym} 0 -270 0 0 {name=l1 lab=a}
N 0 -250 0 -220 {lab=a}
N 0 -190 0 -140 {lab=gp}
N 0 -80 0 -50 {lab=gc}
N 0 10 0 70 {lab=d}
N 0 100 0 130 {lab=vss}
N 0 130 0 320 {lab=vss}
N 0 -20 120 -20 {lab=vss}
C {lab_pin.sym} 120 -20 0 1 {name=l2 lab=vss}
N -560 -20 -40 -20 {lab=en}
N -560 100 -40 100 {lab=vctrl}
N 0 50 100 50 {lab=d}
N 100 50 200 50 {lab=d}
C {lab_wire.sym} 100 50 0 0 {name=l3 lab=d}
N 200 50 200 70 {lab=d}
N 160 100 140 100 {lab=en}
C {lab_pin.sym} 140 100 0 0 {name=l4 lab=en}
N 200 100 200 130 {lab=vss}
N 200 130 200 320 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -320 0 0 {name=MP1O model=sg13_lv_pmos spiceprefix=X w=32u l=0.5u ng=16 m=1 as=6.68p ad=6.08p ps=42.68u pd=38.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {twice the input branch} 470 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -220 0 0 {name=MP2O model=sg13_lv_pmos spiceprefix=X w=32u l=0.5u ng=16 m=1 as=6.68p ad=6.08p ps=42.68u pd=38.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode keeps vdd off
the rail current} 470 -235 0 0 0.2 0.2 {}
N 360 -420 360 -350 {lab=vdd}
N 360 -350 360 -320 {lab=vdd}
N 360 -290 360 -270 {lab=b}
N 360 -270 360 -250 {lab=b}
C {lab_wire.sym} 360 -270 0 1 {name=l5 lab=b}
N 360 -250 360 -220 {lab=b}
N 360 -190 360 -160 {lab=vr}
C {lab_wire.sym} 360 -160 0 1 {name=l6 lab=vr}
N 40 -320 320 -320 {lab=gp}
N 40 -220 320 -220 {lab=gc}
N 0 -160 50 -160 {lab=gp}
N 50 -160 100 -160 {lab=gp}
C {lab_wire.sym} 50 -160 0 1 {name=l7 lab=gp}
N 100 -160 100 -320 {lab=gp}
N 0 -65 120 -65 {lab=gc}
N 120 -65 240 -65 {lab=gc}
C {lab_wire.sym} 120 -65 0 1 {name=l8 lab=gc}
N 240 -65 240 -220 {lab=gc}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -370 0 0 {name=MOFF model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {source off while
en is low} 175 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -370 0 0 {name=l9 lab=en}
N 160 -420 160 -400 {lab=vdd}
N 160 -400 160 -370 {lab=vdd}
N 160 -340 160 -320 {lab=gp}
C {sg13g2_pr/cap_cmim.sym} 420 10 0 0 {name=CR model=cap_cmim spiceprefix=X w=15u l=15u m=1}
T {rail decoupling} 435 50 0 0 0.2 0.2 {}
N 420 -160 420 -20 {lab=vr}
N 420 40 420 320 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 10 0 0 {name=CWR model=cparasitic spiceprefix=X C=20f}
T {rail routing} 575 50 0 0 0.2 0.2 {}
N 560 -160 560 -20 {lab=vr}
N 560 40 560 320 {lab=vss}
N 360 -160 2040 -160 {lab=vr}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -60 0 0 {name=MR1PA model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {ring stage} 775 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -60 0 0 {name=MR1PB model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {nand input for en,
in the rail well so that
n1 never forward-biases it} 1030 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 60 0 0 {name=MR1NA model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {series stack, twice
the stage width} 875 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 150 0 0 {name=MR1NB model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {gated by the rail, off while
en is low because the source
is off; it slows the ring at a
low rail and widens the range} 875 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 240 0 0 {name=MR1NE model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {nand input for en, wide
so that it adds no delay} 875 225 0 0 0.2 0.2 {}
N 760 -160 760 -90 {lab=vr}
N 760 -90 760 -60 {lab=vr}
N 760 -30 760 30 {lab=n1}
N 720 -60 720 60 {lab=n5}
N 760 90 760 105 {lab=m1}
N 760 105 760 120 {lab=m1}
C {lab_wire.sym} 760 105 0 0 {name=l10 lab=m1}
N 760 180 760 195 {lab=m0}
N 760 195 760 210 {lab=m0}
C {lab_wire.sym} 760 195 0 0 {name=l11 lab=m0}
N 760 240 760 270 {lab=vss}
N 760 270 760 320 {lab=vss}
N 760 60 860 60 {lab=vss}
N 760 150 860 150 {lab=vss}
N 860 60 860 320 {lab=vss}
C {lab_pin.sym} 720 150 0 0 {name=l12 lab=vr}
C {lab_pin.sym} 720 240 0 0 {name=l13 lab=en}
C {lab_pin.sym} 900 -60 0 0 {name=l14 lab=en}
N 940 -160 940 -90 {lab=vr}
N 940 -90 940 -60 {lab=vr}
N 940 -30 940 0 {lab=n1}
N 760 0 940 0 {lab=n1}
N 940 0 1100 0 {lab=n1}
N 1100 0 1220 0 {lab=n1}
C {lab_wire.sym} 1100 0 0 0 {name=l15 lab=n1}
N 2240 0 2240 -250 {lab=n5}
N 2240 -250 680 -250 {lab=n5}
N 680 -250 680 0 {lab=n5}
N 680 0 720 0 {lab=n5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -60 0 0 {name=MR2P model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {ring stage} 1350 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 60 0 0 {name=MR2N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {ring stage} 1350 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 180 0 0 {name=MC1N model=sg13_lv_nmos spiceprefix=X w=10u l=4u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {charge per swing follows
the overdrive, so f/I
tracks the corners} 1350 160 0 0 0.2 0.2 {}
N 1260 -160 1260 -90 {lab=vr}
N 1260 -90 1260 -60 {lab=vr}
N 1260 -30 1260 30 {lab=n2}
N 1220 -60 1220 60 {lab=n1}
N 1220 60 1220 180 {lab=n1}
N 1260 60 1260 90 {lab=vss}
N 1260 90 1260 150 {lab=vss}
N 1260 150 1260 180 {lab=vss}
N 1260 180 1260 210 {lab=vss}
N 1260 210 1260 320 {lab=vss}
N 1260 0 1400 0 {lab=n2}
N 1400 0 1520 0 {lab=n2}
C {lab_wire.sym} 1400 0 0 0 {name=l16 lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -60 0 0 {name=MR3P model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {ring stage} 1650 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 60 0 0 {name=MR3N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {ring stage} 1650 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 180 0 0 {name=MC2N model=sg13_lv_nmos spiceprefix=X w=10u l=4u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {node load} 1650 175 0 0 0.2 0.2 {}
N 1560 -160 1560 -90 {lab=vr}
N 1560 -90 1560 -60 {lab=vr}
N 1560 -30 1560 30 {lab=n3}
N 1520 -60 1520 60 {lab=n2}
N 1520 60 1520 180 {lab=n2}
N 1560 60 1560 90 {lab=vss}
N 1560 90 1560 150 {lab=vss}
N 1560 150 1560 180 {lab=vss}
N 1560 180 1560 210 {lab=vss}
N 1560 210 1560 320 {lab=vss}
N 1560 0 1680 0 {lab=n3}
N 1680 0 1760 0 {lab=n3}
C {lab_wire.sym} 1680 0 0 0 {name=l17 lab=n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -60 0 0 {name=MR4P model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {ring stage} 1890 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 60 0 0 {name=MR4N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {ring stage} 1890 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 180 0 0 {name=MC3N model=sg13_lv_nmos spiceprefix=X w=10u l=4u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {node load} 1890 175 0 0 0.2 0.2 {}
N 1800 -160 1800 -90 {lab=vr}
N 1800 -90 1800 -60 {lab=vr}
N 1800 -30 1800 30 {lab=n4}
N 1760 -60 1760 60 {lab=n3}
N 1760 60 1760 180 {lab=n3}
N 1800 60 1800 90 {lab=vss}
N 1800 90 1800 150 {lab=vss}
N 1800 150 1800 180 {lab=vss}
N 1800 180 1800 210 {lab=vss}
N 1800 210 1800 320 {lab=vss}
N 1800 0 1920 0 {lab=n4}
N 1920 0 2000 0 {lab=n4}
C {lab_wire.sym} 1920 0 0 0 {name=l18 lab=n4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -60 0 0 {name=MR5P model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {ring stage} 2130 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 60 0 0 {name=MR5N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {ring stage} 2130 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 180 0 0 {name=MC4N model=sg13_lv_nmos spiceprefix=X w=10u l=4u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {node load} 2130 175 0 0 0.2 0.2 {}
N 2040 -160 2040 -90 {lab=vr}
N 2040 -90 2040 -60 {lab=vr}
N 2040 -30 2040 30 {lab=n5}
N 2000 -60 2000 60 {lab=n4}
N 2000 60 2000 180 {lab=n4}
N 2040 60 2040 90 {lab=vss}
N 2040 90 2040 150 {lab=vss}
N 2040 150 2040 180 {lab=vss}
N 2040 180 2040 210 {lab=vss}
N 2040 210 2040 320 {lab=vss}
N 2040 0 2160 0 {lab=n5}
N 2160 0 2240 0 {lab=n5}
C {lab_wire.sym} 2160 0 0 0 {name=l19 lab=n5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 180 0 0 {name=MC5N model=sg13_lv_nmos spiceprefix=X w=10u l=4u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {node load} 2370 175 0 0 0.2 0.2 {}
N 2240 0 2240 180 {lab=n5}
N 2280 150 2280 180 {lab=vss}
N 2280 180 2280 210 {lab=vss}
N 2280 210 2280 320 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -330 0 0 {name=MBP model=sg13_lv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {an eighth of the input branch,
about 1 uA at vpre, so the
comparator follows the ring current} 2570 -300 0 1 0.2 0.2 {}
C {lab_pin.sym} 2580 -330 0 0 {name=l41 lab=gp}
N 2620 -420 2620 -360 {lab=vdd}
N 2620 -360 2620 -330 {lab=vdd}
N 2620 -300 2620 -230 {lab=nb}
C {lab_wire.sym} 2620 -265 0 1 {name=l42 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -200 0 0 {name=MBN model=sg13_lv_nmos spiceprefix=X w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {diode for the tail} 2575 -190 0 1 0.2 0.2 {}
N 2580 -200 2580 -250 {lab=nb}
N 2580 -250 2620 -250 {lab=nb}
N 2620 -200 2620 -170 {lab=vss}
N 2620 -170 2620 320 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 1 {name=MKD model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {mirror load: x is lifted only
by the mirror and pulled down
only by the tail, so it swings
from rail to rail} 2800 -120 0 0 0.2 0.2 {}
N 2780 -420 2780 -230 {lab=vdd}
N 2780 -230 2780 -200 {lab=vdd}
N 2780 -170 2780 30 {lab=k}
N 2820 -200 2960 -200 {lab=k}
C {lab_wire.sym} 2900 -200 0 1 {name=l43 lab=k}
N 2880 -200 2880 -140 {lab=k}
N 2880 -140 2780 -140 {lab=k}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 -200 0 0 {name=MKO model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3000 -420 3000 -230 {lab=vdd}
N 3000 -230 3000 -200 {lab=vdd}
N 3000 -170 3000 30 {lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 60 0 0 {name=MIA model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2740 60 0 0 {name=l44 lab=n2}
N 2780 60 2830 60 {lab=vss}
C {lab_pin.sym} 2830 60 0 1 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 60 0 1 {name=MIB model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3040 60 0 1 {name=l46 lab=n3}
T {pair on two adjacent ring nodes,
which cross halfway between their
edges; the low one sits at vss,
so the pair steers fully} 2960 160 0 0 0.2 0.2 {}
N 3000 60 2950 60 {lab=vss}
C {lab_pin.sym} 2950 60 0 0 {name=l47 lab=vss}
N 2780 90 2780 120 {lab=t}
N 2780 120 3000 120 {lab=t}
N 3000 90 3000 120 {lab=t}
C {lab_wire.sym} 2840 120 0 0 {name=l48 lab=t}
C {sg13g2_pr/sg13_lv_nmos.sym} 2870 180 0 0 {name=MT model=sg13_lv_nmos spiceprefix=X w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail, equal to the diode} 2850 225 0 1 0.2 0.2 {}
C {lab_pin.sym} 2850 180 0 0 {name=l49 lab=nb}
N 2890 120 2890 150 {lab=t}
N 2890 180 2890 210 {lab=vss}
N 2890 210 2890 320 {lab=vss}
N 3000 -100 3180 -100 {lab=x}
C {lab_wire.sym} 3040 -100 0 0 {name=l50 lab=x}
C {sg13g2_pr/cap_cpara.sym} 3100 -70 0 0 {name=CWX model=cparasitic spiceprefix=X C=3f}
T {x wiring} 3115 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 3100 -40 0 0 {name=l51 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -200 0 0 {name=MGPX model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -200 0 0 {name=MGPE model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {nand with en holds ck low
while en is low; small, so
that x drives little} 3360 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 3300 -200 0 0 {name=l52 lab=en}
N 3220 -420 3220 -230 {lab=vdd}
N 3220 -230 3220 -200 {lab=vdd}
N 3340 -420 3340 -230 {lab=vdd}
N 3340 -230 3340 -200 {lab=vdd}
N 3180 -200 3180 -40 {lab=x}
N 3220 -170 3220 -120 {lab=y}
N 3220 -120 3340 -120 {lab=y}
N 3340 -170 3340 -120 {lab=y}
N 3340 -120 3440 -120 {lab=y}
N 3440 -120 3440 -40 {lab=y}
N 3440 -40 3500 -40 {lab=y}
C {lab_wire.sym} 3440 -80 0 1 {name=l53 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -40 0 0 {name=MGNX model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 60 0 0 {name=MGNE model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {nand input for en} 3235 115 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 60 0 0 {name=l54 lab=en}
N 3220 -120 3220 -70 {lab=y}
N 3220 -40 3270 -40 {lab=vss}
C {lab_pin.sym} 3270 -40 0 1 {name=l55 lab=vss}
N 3220 -10 3220 30 {lab=g}
C {lab_wire.sym} 3220 10 0 1 {name=l56 lab=g}
N 3220 60 3220 90 {lab=vss}
N 3220 90 3220 320 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -100 0 0 {name=MOP model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {output inverter, drives
pqc_buf and the detector} 3630 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 20 0 0 {name=MON model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {output inverter} 3555 60 0 0 0.2 0.2 {}
N 3500 -100 3500 20 {lab=y}
N 3540 -420 3540 -130 {lab=vdd}
N 3540 -130 3540 -100 {lab=vdd}
N 3540 -70 3540 -10 {lab=ck}
N 3540 20 3540 50 {lab=vss}
N 3540 50 3540 320 {lab=vss}
N 3540 -40 3680 -40 {lab=ck}
N 3680 -40 3800 -40 {lab=ck}
C {sg13g2_pr/cap_cpara.sym} 3680 40 0 0 {name=CWC model=cparasitic spiceprefix=X C=10f}
T {clock routing} 3695 75 0 0 0.2 0.2 {}
N 3680 -40 3680 10 {lab=ck}
N 3680 70 3680 320 {lab=vss}
