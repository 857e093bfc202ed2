v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter} 150 -70 0 0 0.4 0.4 {}
T {output inverter} 430 -70 0 0 0.4 0.4 {}
T {small input load on ck} 230 140 0 0 0.2 0.2 {}
T {p/n ratio of two
balances the edges} 230 320 0 0 0.2 0.2 {}
T {100 fF in about 0.1 ns} 510 140 0 0 0.2 0.2 {}
T {p/n ratio of two
balances the edges} 510 320 0 0 0.2 0.2 {}
T {output routing} 715 290 0 0 0.2 0.2 {}
N 80 0 500 0 {}
N 80 380 700 380 {}
N 220 0 220 70 {}
N 220 70 220 100 {}
N 220 130 220 190 {}
N 220 190 220 250 {}
N 220 280 220 310 {}
N 220 310 220 380 {}
N 180 100 180 190 {}
N 180 190 180 280 {}
N 80 190 180 190 {}
N 220 190 460 190 {}
N 460 100 460 190 {}
N 460 190 460 280 {}
N 500 0 500 70 {}
N 500 70 500 100 {}
N 500 130 500 190 {}
N 500 190 500 250 {}
N 500 280 500 310 {}
N 500 310 500 380 {}
N 500 190 700 190 {}
N 700 190 780 190 {}
N 700 190 700 220 {}
N 700 280 700 380 {}
C {iopin.sym} 80 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 80 380 0 1 {name=p2 lab=vss}
C {iopin.sym} 80 190 0 1 {name=p3 lab=in}
C {iopin.sym} 780 190 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 100 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 280 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cpara.sym} 700 250 0 0 {name=CWO model=cparasitic spiceprefix=X C=10f}
C {lab_wire.sym} 330 190 0 1 {name=l1 lab=mid}
