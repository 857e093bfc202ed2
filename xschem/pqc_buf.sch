v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=in}
C {iopin.sym} -400 120 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {small input load on ck} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
T {p/n ratio of two balances the edges} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=out}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
T {100 fF in about 0.1 ns} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=out}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=vss}
T {p/n ratio of two balances the edges} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=CWO model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 0 610 0 1 {name=l17 lab=out}
C {lab_pin.sym} 0 670 0 1 {name=l18 lab=vss}
T {output routing} 60 630 0 0 0.2 0.2 {}
