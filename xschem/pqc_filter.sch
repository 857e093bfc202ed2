v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=en}
C {iopin.sym} -400 120 0 0 {name=p4 lab=out}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vpre}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RZ model=rppd spiceprefix=X w=0.5u l=50u b=4 m=1 body=vss}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=out}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=zi}
T {zero resistor, 1/(detector pole C_I) with the pole at 0.76 Mrad/s} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=CI model=cap_cmim spiceprefix=X w=81.6u l=81.6u m=1}
C {lab_pin.sym} 0 130 0 1 {name=l3 lab=zi}
C {lab_pin.sym} 0 190 0 1 {name=l4 lab=vss}
T {integrating capacitor, 10 pF} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=C2 model=cap_cmim spiceprefix=X w=36.5u l=36.5u m=1}
C {lab_pin.sym} 0 290 0 1 {name=l5 lab=out}
C {lab_pin.sym} 0 350 0 1 {name=l6 lab=vss}
T {ripple capacitor, 2 pF} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MINVP model=sg13_lv_pmos spiceprefix=X w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 510 0 1 {name=l7 lab=enb}
C {lab_pin.sym} -20 480 0 0 {name=l8 lab=en}
C {lab_pin.sym} 20 450 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l10 lab=vdd}
T {input inverter, narrow and long, so an en high below vdd draws little} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MINVN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 610 0 1 {name=l11 lab=enb}
C {lab_pin.sym} -20 640 0 0 {name=l12 lab=en}
C {lab_pin.sym} 20 670 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l14 lab=vss}
T {input inverter} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MEHP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 830 0 1 {name=l15 lab=enh}
C {lab_pin.sym} -20 800 0 0 {name=l16 lab=enb}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l18 lab=vdd}
T {en restored to the full rail for the pmos switches at vdd} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MEHN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 930 0 1 {name=l19 lab=enh}
C {lab_pin.sym} -20 960 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 20 990 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l22 lab=vss}
T {en restored to the full rail for the pmos switches at vdd} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MSN model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1090 0 1 {name=l23 lab=out}
C {lab_pin.sym} -20 1120 0 0 {name=l24 lab=enb}
C {lab_pin.sym} 20 1150 0 1 {name=l25 lab=vpre}
C {lab_pin.sym} 20 1120 0 1 {name=l26 lab=vss}
T {long l keeps leakage off out while en is high} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MSP model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 30 0 1 {name=l27 lab=out}
C {lab_pin.sym} 680 0 0 0 {name=l28 lab=enh}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=vpre}
C {lab_pin.sym} 720 0 0 1 {name=l30 lab=vdd}
T {long l keeps leakage off out while en is high} 760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 160 0 0 {name=CW1 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 700 130 0 1 {name=l31 lab=out}
C {lab_pin.sym} 700 190 0 1 {name=l32 lab=vss}
T {vctrl routing to the ring} 760 150 0 0 0.2 0.2 {}
