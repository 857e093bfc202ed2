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
T {enable buffer} -300 370 0 0 0.3 0.3 {}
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
C {lab_pin.sym} 120 -370 0 0 {name=l9 lab=enh}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -330 0 1 {name=MLSQ model=sg13_lv_pmos spiceprefix=X w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {one limit a side, because a shared
one collapses and holds both
outputs low} 2760 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -330 0 0 {name=MLSP model=sg13_lv_pmos spiceprefix=X w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {a quarter of the input branch,
so the inputs win at any rail} 2760 -270 0 0 0.2 0.2 {}
N 2740 -330 2900 -330 {lab=gp}
N 2900 -330 3060 -330 {lab=gp}
C {lab_wire.sym} 2900 -330 0 1 {name=l20 lab=gp}
N 2700 -420 2700 -360 {lab=vdd}
N 2700 -360 2700 -330 {lab=vdd}
N 3100 -420 3100 -360 {lab=vdd}
N 3100 -360 3100 -330 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -210 0 1 {name=MLPQ model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cross-coupled pull-up} 2685 -170 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -210 0 0 {name=MLPP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cross-coupled pull-up} 3115 -170 0 0 0.2 0.2 {}
N 2700 -300 2700 -240 {lab=lq}
N 2700 -240 2700 -210 {lab=lq}
N 3100 -300 3100 -240 {lab=lp}
N 3100 -240 3100 -210 {lab=lp}
N 2700 -270 2630 -270 {lab=lq}
N 2630 -270 2560 -270 {lab=lq}
C {lab_wire.sym} 2630 -270 0 0 {name=l21 lab=lq}
N 3100 -270 3170 -270 {lab=lp}
N 3170 -270 3240 -270 {lab=lp}
C {lab_wire.sym} 3170 -270 0 1 {name=l22 lab=lp}
C {sg13g2_pr/cap_cpara.sym} 2560 -240 0 1 {name=CWLQ model=cparasitic spiceprefix=X C=5f}
T {limit to pull-up,
with its well} 2545 -150 0 1 0.2 0.2 {}
N 2560 -210 2560 -170 {lab=vss}
C {lab_pin.sym} 2560 -170 0 0 {name=l23 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3240 -240 0 0 {name=CWLP model=cparasitic spiceprefix=X C=5f}
T {limit to pull-up,
with its well} 3255 -150 0 0 0.2 0.2 {}
N 3240 -210 3240 -170 {lab=vss}
C {lab_pin.sym} 3240 -170 0 1 {name=l24 lab=vss}
N 2700 -180 2700 -40 {lab=q}
N 2700 -40 2700 90 {lab=q}
N 3100 -180 3100 -40 {lab=p}
N 3100 -40 3100 90 {lab=p}
N 2700 -140 3060 -210 {lab=q}
N 3100 -140 2740 -210 {lab=p}
N 2700 -40 2650 -40 {lab=q}
N 2650 -40 2600 -40 {lab=q}
C {lab_wire.sym} 2650 -40 0 0 {name=l25 lab=q}
C {sg13g2_pr/cap_cpara.sym} 2600 40 0 1 {name=CWQ model=cparasitic spiceprefix=X C=5f}
T {latch wiring} 2585 65 0 1 0.2 0.2 {}
N 2600 -40 2600 10 {lab=q}
N 2600 70 2600 320 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 120 0 1 {name=MLNQ model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {driven by the complement} 2585 115 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 120 0 0 {name=MLNP model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {driven by the slow ring node,
its late edge matches
the complement's delay} 3115 160 0 0 0.2 0.2 {}
N 2700 120 2700 150 {lab=vss}
N 2700 150 2700 320 {lab=vss}
N 3100 120 3100 150 {lab=vss}
N 3100 150 3100 320 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 60 0 1 {name=MLCP model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {local complement
of n2} 2935 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 180 0 1 {name=MLCN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {local complement
of n2} 2935 185 0 0 0.2 0.2 {}
N 2880 0 2880 30 {lab=vr}
C {lab_pin.sym} 2880 0 0 0 {name=l26 lab=vr}
N 2880 30 2880 60 {lab=vr}
N 2880 90 2880 150 {lab=n2b}
N 2880 180 2880 210 {lab=vss}
N 2880 210 2880 320 {lab=vss}
N 2920 60 2920 180 {lab=n2}
N 2880 120 2810 120 {lab=n2b}
N 2810 120 2740 120 {lab=n2b}
C {lab_wire.sym} 2810 120 0 0 {name=l27 lab=n2b}
N 2920 120 2990 120 {lab=n2}
N 2990 120 3060 120 {lab=n2}
C {lab_wire.sym} 2990 120 0 1 {name=l28 lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 -100 0 0 {name=MLE model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {holds ck low
while en is low} 3375 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 3320 -100 0 0 {name=l29 lab=enh}
N 3360 -420 3360 -130 {lab=vdd}
N 3360 -130 3360 -100 {lab=vdd}
N 3360 -70 3360 -40 {lab=p}
N 3100 -40 3230 -40 {lab=p}
N 3230 -40 3360 -40 {lab=p}
N 3360 -40 3500 -40 {lab=p}
C {lab_wire.sym} 3230 -40 0 1 {name=l30 lab=p}
C {sg13g2_pr/cap_cpara.sym} 3360 40 0 0 {name=CWP model=cparasitic spiceprefix=X C=5f}
T {latch wiring and
the output inverter's
gate} 3375 75 0 0 0.2 0.2 {}
N 3360 -40 3360 10 {lab=p}
N 3360 70 3360 320 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -100 0 0 {name=MOP model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {output inverter, drives
pqc_buf and the detector} 3630 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 20 0 0 {name=MON model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {output inverter} 3555 60 0 0 0.2 0.2 {}
N 3500 -100 3500 20 {lab=p}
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
N -300 420 20 420 {lab=vdd}
C {lab_pin.sym} -300 420 0 0 {name=l31 lab=vdd}
N -300 760 20 760 {lab=vss}
C {lab_pin.sym} -300 760 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 520 0 0 {name=MEIP model=sg13_lv_pmos spiceprefix=X w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {input inverter, narrow
and long, so an en high
below vdd draws little} -165 435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 660 0 0 {name=MEIN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {input inverter} -165 700 0 0 0.2 0.2 {}
N -180 420 -180 490 {lab=vdd}
N -180 490 -180 520 {lab=vdd}
N -180 550 -180 630 {lab=enb}
N -180 660 -180 690 {lab=vss}
N -180 690 -180 760 {lab=vss}
N -220 520 -220 660 {lab=en}
N -300 590 -220 590 {lab=en}
C {lab_pin.sym} -300 590 0 0 {name=l33 lab=en}
N -180 590 -100 590 {lab=enb}
N -100 590 -20 590 {lab=enb}
C {lab_wire.sym} -100 590 0 0 {name=l34 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MEHP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {en restored to the full rail
for the pmos switches at vdd} 35 435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MEHN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {en restored to the full rail} 35 700 0 0 0.2 0.2 {}
N 20 420 20 490 {lab=vdd}
N 20 490 20 520 {lab=vdd}
N 20 550 20 630 {lab=enh}
N 20 660 20 690 {lab=vss}
N 20 690 20 760 {lab=vss}
N -20 520 -20 660 {lab=enb}
N 20 590 120 590 {lab=enh}
C {lab_pin.sym} 120 590 0 1 {name=l35 lab=enh}
