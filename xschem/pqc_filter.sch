v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable buffer} -300 -500 0 0 0.3 0.3 {}
T {hold switches} 240 -190 0 0 0.3 0.3 {}
T {loop filter} 780 -40 0 0 0.3 0.3 {}
C {iopin.sym} -320 -440 0 1 {name=p1 lab=vdd}
C {iopin.sym} -320 380 0 1 {name=p2 lab=vss}
C {iopin.sym} -320 -270 0 1 {name=p3 lab=en}
C {iopin.sym} 1300 0 0 0 {name=p4 lab=out}
C {iopin.sym} 160 0 0 1 {name=p5 lab=vpre}
N -320 -440 20 -440 {lab=vdd}
N -320 380 1120 380 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -340 0 0 {name=MINVP model=sg13_lv_pmos spiceprefix=X w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {input inverter, narrow
and long, so an en high
below vdd draws little} -165 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=MINVN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {input inverter} -165 -160 0 0 0.2 0.2 {}
N -180 -440 -180 -370 {lab=vdd}
N -180 -370 -180 -340 {lab=vdd}
N -180 -310 -180 -230 {lab=enb}
N -180 -200 -180 -170 {lab=vss}
N -180 -170 -180 380 {lab=vss}
N -220 -340 -220 -200 {lab=en}
N -320 -270 -220 -270 {lab=en}
N -180 -270 -100 -270 {lab=enb}
N -100 -270 -20 -270 {lab=enb}
C {lab_wire.sym} -100 -270 0 0 {name=l1 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=MEHP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {en restored to the full rail
for the pmos switches at vdd} 35 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MEHN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {en restored to the full rail} 35 -160 0 0 0.2 0.2 {}
N 20 -440 20 -370 {lab=vdd}
N 20 -370 20 -340 {lab=vdd}
N 20 -310 20 -230 {lab=enh}
N 20 -200 20 -170 {lab=vss}
N 20 -170 20 380 {lab=vss}
N -20 -340 -20 -200 {lab=enb}
N 20 -270 120 -270 {lab=enh}
C {lab_pin.sym} 120 -270 0 1 {name=l2 lab=enh}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -80 0 0 {name=MSP model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long l keeps leakage off out
while en is high} 550 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 80 0 0 {name=MSN model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long l keeps leakage off out
while en is high} 550 70 0 0 0.2 0.2 {}
N 360 -80 320 -80 {lab=enh}
C {lab_pin.sym} 320 -80 0 0 {name=l3 lab=enh}
N 360 80 320 80 {lab=enb}
C {lab_pin.sym} 320 80 0 0 {name=l4 lab=enb}
N 400 -80 500 -80 {lab=vdd}
C {lab_pin.sym} 500 -80 0 1 {name=l5 lab=vdd}
N 400 80 500 80 {lab=vss}
C {lab_pin.sym} 500 80 0 1 {name=l6 lab=vss}
N 400 -110 400 -140 {lab=vpre}
N 400 -140 240 -140 {lab=vpre}
N 240 -140 240 140 {lab=vpre}
N 240 140 400 140 {lab=vpre}
N 400 140 400 110 {lab=vpre}
N 160 0 240 0 {lab=vpre}
N 400 -50 400 50 {lab=out}
N 400 0 1300 0 {lab=out}
C {sg13g2_pr/rppd.sym} 760 170 0 1 {name=RZ model=rppd spiceprefix=X w=0.5u l=50u b=4 m=1 body=vss}
T {zero resistor,
1/(detector pole C_I),
pole at 0.76 Mrad/s} 795 145 0 0 0.2 0.2 {}
N 760 0 760 140 {lab=out}
N 760 200 760 235 {lab=zi}
N 760 235 760 270 {lab=zi}
C {lab_wire.sym} 760 235 0 1 {name=l7 lab=zi}
C {sg13g2_pr/cap_cmim.sym} 760 300 0 0 {name=CI model=cap_cmim spiceprefix=X w=81.6u l=81.6u m=1}
T {integrating
capacitor, 10 pF} 775 335 0 0 0.2 0.2 {}
N 760 330 760 380 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 300 0 0 {name=CW1 model=cparasitic spiceprefix=X C=20f}
T {vctrl routing
to the ring} 955 335 0 0 0.2 0.2 {}
N 940 0 940 270 {lab=out}
N 940 330 940 380 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1120 300 0 1 {name=C2 model=cap_cmim spiceprefix=X w=36.5u l=36.5u m=1}
T {ripple capacitor, 2 pF} 1135 275 0 0 0.2 0.2 {}
N 1120 0 1120 270 {lab=out}
N 1120 330 1120 380 {lab=vss}
