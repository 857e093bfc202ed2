v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase complements} 80 -480 0 0 0.3 0.3 {}
T {switched-capacitor zero} 900 -120 0 0 0.3 0.3 {}
T {integrating capacitor} 1780 440 0 0 0.3 0.3 {}
T {ripple capacitor} 2360 440 0 0 0.3 0.3 {}
T {hold switches} 1940 -480 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 400 0 1 {name=p2 lab=vss}
C {iopin.sym} -300 -300 0 1 {name=p3 lab=en}
C {iopin.sym} -300 -260 0 1 {name=p4 lab=enb}
C {iopin.sym} 2900 0 0 0 {name=p5 lab=out}
C {iopin.sym} 2900 -300 0 0 {name=p6 lab=vpre}
C {iopin.sym} -300 -140 0 1 {name=p7 lab=ph1}
C {iopin.sym} -300 -100 0 1 {name=p8 lab=ph2}
N -300 -400 520 -400 {}
N -300 400 2550 400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MI1P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -80 0 0 {name=MI1N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 100 -140 0 0 {name=l1 lab=ph1}
N 100 -140 160 -140 {}
N 160 -200 160 -140 {}
N 160 -140 160 -80 {}
N 160 -200 180 -200 {}
N 160 -80 180 -80 {}
N 220 -400 220 -230 {}
N 220 -230 220 -200 {}
N 220 -170 220 -140 {}
N 220 -140 220 -110 {}
N 220 -80 220 -50 {}
N 220 -50 220 400 {}
N 220 -140 320 -140 {}
C {lab_pin.sym} 320 -140 0 1 {name=l2 lab=ph1b}
T {small, so that the detector's phase
lines carry two small gates each} 250 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MI2P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -80 0 0 {name=MI2N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 400 -140 0 0 {name=l3 lab=ph2}
N 400 -140 460 -140 {}
N 460 -200 460 -140 {}
N 460 -140 460 -80 {}
N 460 -200 480 -200 {}
N 460 -80 480 -80 {}
N 520 -400 520 -230 {}
N 520 -230 520 -200 {}
N 520 -170 520 -140 {}
N 520 -140 520 -110 {}
N 520 -80 520 -50 {}
N 520 -50 520 400 {}
N 520 -140 620 -140 {}
C {lab_pin.sym} 620 -140 0 1 {name=l4 lab=ph2b}
T {its delay is well inside
the 1.3 ns phase gap} 550 -60 0 0 0.2 0.2 {}
N 1020 0 1220 0 {}
N 1220 0 2400 0 {}
N 2400 0 2550 0 {}
N 2550 0 2900 0 {}
C {lab_wire.sym} 1700 0 0 0 {name=l5 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MS1N model=sg13_lv_nmos spiceprefix=X w=12u l=0.13u ng=6 m=1 as=2.28p ad=3.06p ps=14.28u pd=21.06u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MS1P model=sg13_lv_pmos spiceprefix=X w=24u l=0.13u ng=6 m=1 as=6.12p ad=4.56p ps=39.06u pd=26.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 100 0 0 {name=l6 lab=ph1d}
C {lab_pin.sym} 1180 100 0 0 {name=l7 lab=ph1b}
N 1020 0 1020 70 {}
N 1220 0 1220 70 {}
N 1020 100 1080 100 {}
C {lab_pin.sym} 1080 100 0 1 {name=l8 lab=vss}
N 1220 100 1280 100 {}
C {lab_pin.sym} 1280 100 0 1 {name=l9 lab=vdd}
T {C_z onto out in phase 1, about
7 kOhm at worst (ss, -40 C, node near
0.55 V), so the 1.4 pF settles within
the phase} 820 -90 0 0 0.2 0.2 {}
N 1020 130 1020 160 {}
N 1220 130 1220 160 {}
N 1020 160 1120 160 {}
N 1120 160 1220 160 {}
N 1220 160 1300 160 {}
N 1300 160 1500 160 {}
N 1500 160 1700 160 {}
C {lab_wire.sym} 1400 160 0 0 {name=l10 lab=cz}
C {sg13g2_pr/cap_cmim.sym} 1120 270 0 0 {name=CZ model=cap_cmim spiceprefix=X w=30.49u l=30.49u m=1}
N 1120 160 1120 240 {}
N 1120 300 1120 400 {}
T {C_z, 1.4 C_S, since
C_z/C_I = C_S/C_H puts the zero
on the detector pole} 900 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 270 0 0 {name=CWZ model=cparasitic spiceprefix=X C=5f}
N 1300 160 1300 240 {}
N 1300 300 1300 400 {}
T {short run, as on
the detector's C_S} 1315 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 210 0 0 {name=MS2N model=sg13_lv_nmos spiceprefix=X w=12u l=0.13u ng=6 m=1 as=3.06p ad=2.28p ps=21.06u pd=14.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 210 0 0 {name=MS2P model=sg13_lv_pmos spiceprefix=X w=24u l=0.13u ng=6 m=1 as=4.56p ad=6.12p ps=26.28u pd=39.06u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1460 210 0 0 {name=l11 lab=ph2d}
C {lab_pin.sym} 1660 210 0 0 {name=l12 lab=ph2b}
N 1500 160 1500 180 {}
N 1700 160 1700 180 {}
N 1500 210 1560 210 {}
C {lab_pin.sym} 1560 210 0 1 {name=l13 lab=vss}
N 1700 210 1760 210 {}
C {lab_pin.sym} 1760 210 0 1 {name=l14 lab=vdd}
T {C_z onto C_I in phase 2,
sized as the phase 1 switch} 1530 60 0 0 0.2 0.2 {}
N 1500 240 1500 270 {}
N 1700 240 1700 270 {}
N 1500 270 1700 270 {}
N 1700 270 1850 270 {}
N 1850 270 2000 270 {}
N 2000 270 2150 270 {}
N 2150 270 2300 270 {}
C {lab_wire.sym} 1780 270 0 0 {name=l15 lab=zi}
C {sg13g2_pr/cap_cmim.sym} 1850 300 0 0 {name=CI1 model=cap_cmim spiceprefix=X w=49.07u l=49.07u m=1}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CI2 model=cap_cmim spiceprefix=X w=49.07u l=49.07u m=1}
C {sg13g2_pr/cap_cmim.sym} 2150 300 0 0 {name=CI3 model=cap_cmim spiceprefix=X w=49.07u l=49.07u m=1}
C {sg13g2_pr/cap_cmim.sym} 2300 300 0 0 {name=CI4 model=cap_cmim spiceprefix=X w=49.07u l=49.07u m=1}
N 1850 330 1850 400 {}
N 2000 330 2000 400 {}
N 2150 330 2150 400 {}
N 2300 330 2300 400 {}
T {C_I, four 3.63 pF plates, 1.4 times C_H and 3.4% over
for the amplifier gate and wire on vc and the switches'
share of C_z; its size sets the crossover at ff} 1780 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=C2 model=cap_cmim spiceprefix=X w=36.5u l=36.5u m=1}
N 2400 0 2400 270 {}
N 2400 330 2400 400 {}
T {2 pF against the detector's sawtooth
and supply coupling, pole f_s C_z/C_2
near 5.6 Mrad/s} 2360 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2550 300 0 0 {name=CW1 model=cparasitic spiceprefix=X C=20f}
N 2550 0 2550 270 {}
N 2550 330 2550 400 {}
T {vctrl routing
to the ring} 2565 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -250 0 0 {name=MHN model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -250 0 0 {name=MHP model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1960 -250 0 0 {name=l16 lab=enb}
C {lab_pin.sym} 2160 -250 0 0 {name=l17 lab=en}
N 2000 -250 2060 -250 {}
C {lab_pin.sym} 2060 -250 0 1 {name=l18 lab=vss}
N 2200 -250 2260 -250 {}
C {lab_pin.sym} 2260 -250 0 1 {name=l19 lab=vdd}
N 2000 -220 2000 -200 {}
N 2200 -220 2200 -200 {}
N 2000 -200 2100 -200 {}
N 2100 -200 2200 -200 {}
C {lab_pin.sym} 2100 -200 0 0 {name=l20 lab=out}
T {out to vpre while en is low,
long l keeps leakage off out} 1940 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -250 0 0 {name=MTN model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -250 0 0 {name=MTP model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2460 -250 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 2660 -250 0 0 {name=l22 lab=en}
N 2500 -250 2560 -250 {}
C {lab_pin.sym} 2560 -250 0 1 {name=l23 lab=vss}
N 2700 -250 2760 -250 {}
C {lab_pin.sym} 2760 -250 0 1 {name=l24 lab=vdd}
N 2500 -220 2500 -200 {}
N 2700 -220 2700 -200 {}
N 2500 -200 2600 -200 {}
N 2600 -200 2700 -200 {}
C {lab_pin.sym} 2600 -200 0 0 {name=l25 lab=zi}
T {C_I node to vpre as well,
so a quick re-enable starts
from the same state, C_z follows
through phase 1, held high} 2440 -160 0 0 0.2 0.2 {}
N 2000 -280 2000 -300 {}
N 2200 -280 2200 -300 {}
N 2500 -280 2500 -300 {}
N 2700 -280 2700 -300 {}
N 2000 -300 2200 -300 {}
N 2200 -300 2500 -300 {}
N 2500 -300 2700 -300 {}
N 2700 -300 2900 -300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MI3P model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=MI3N model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 160 0 0 {name=l40 lab=ph1b}
N 280 100 280 160 {}
N 280 160 280 220 {}
C {lab_pin.sym} 320 50 0 1 {name=l41 lab=vdd}
N 320 50 320 70 {}
C {lab_pin.sym} 340 100 0 1 {name=l42 lab=vdd}
N 320 100 340 100 {}
N 320 130 320 160 {}
N 320 160 320 190 {}
C {lab_pin.sym} 360 160 0 1 {name=l43 lab=ph1d}
N 320 160 360 160 {}
C {lab_pin.sym} 340 220 0 1 {name=l44 lab=vss}
N 320 220 340 220 {}
C {lab_pin.sym} 320 270 0 1 {name=l45 lab=vss}
N 320 250 320 270 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MI4P model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MI4N model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 160 0 0 {name=l50 lab=ph2b}
N 580 100 580 160 {}
N 580 160 580 220 {}
C {lab_pin.sym} 620 50 0 1 {name=l51 lab=vdd}
N 620 50 620 70 {}
C {lab_pin.sym} 640 100 0 1 {name=l52 lab=vdd}
N 620 100 640 100 {}
N 620 130 620 160 {}
N 620 160 620 190 {}
C {lab_pin.sym} 660 160 0 1 {name=l53 lab=ph2d}
N 620 160 660 160 {}
C {lab_pin.sym} 640 220 0 1 {name=l54 lab=vss}
N 620 220 640 220 {}
C {lab_pin.sym} 620 270 0 1 {name=l55 lab=vss}
N 620 250 620 270 {}
T {buffered phases
for the n gates} 260 300 0 0 0.2 0.2 {}
