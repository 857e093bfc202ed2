pqc_filter switched-capacitor zero against the detector pole, clocked by pqc_scdet

vsup vdd 0 {vdd}
vgnd vss 0 0

* ring clock, 16 MHz, from the VCO's output inverter; its input is the source inverted
.param period=62.5n edge=1n
vck cks 0 pulse({vdd} 0 20n {edge} {edge} {period/2-edge} {period})
rck cks ckd 1k
xdrvp ck ckd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrvn ck ckd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* run-enable and its complement from the loop's one buffer
ven ens 0 pwl(0 0 1u 0 {1u+edge} {vdd})
ren ens en 1k
venb enbs 0 pwl(0 {vdd} 1u {vdd} {1u+edge} 0)
renb enbs enb 1k

* detector held at a tap well below its settled voltage, so vc relaxes with the detector pole after enable
vvref vrefs 0 0.25
rvref vrefs vref 1k
isc 0 vc 2.8u
x1 vdd vss en enb ck vc vref ph1 ph2 pqc_scdet
cvc vc 0 200f
cref vref 0 200f

* bias diode's gate
vpre vpres 0 0.52
rpre vpres vpre 20k

* out driven through 1 kOhm (relax), or left on the amplifier's output resistance with no current (idle)
vout vouts 0 pwl(0 0.52 1.5u 0.52 {1.5u+edge} 0.55)
rout vouts outd 1k
vdrive outd out 0
ramp out vpre 290meg
x2 vdd vss en enb out vpre ph1 ph2 pqc_filter

* ring's voltage-to-current device
xmvi vd out vss vss sg13_lv_nmos w=4u l=8u ng=8 m=1 as=0.91p ad=0.76p ps=8.64u pd=7.04u
vvd vd 0 0.45

* gear stalls on clock edges here as in the detector bench; 0.1 fF from every node to ground carried every corner through
.options gmin=1e-11 abstol=1e-10 cshunt=1e-16

.control
set num_threads=1
let fs = 8e6
save v(vc) v(out) v(x2.zi) v(ph1) v(ph2) v(vdd) i(vdrive)

* relax: out stepped by 30 mV through 1 kOhm at 1.5 us
reset
tran 0.1n 3.75u 0 0.5n
let finish = time[length(time) - 1]
if finish < 3.7e-6
  echo "error: relax transient stopped at $&finish s"
  quit 1
end

* three samples a whole number of detector cycles apart, each 30 ns into phase 1, where zi is isolated
let half = v(vdd)[0] / 2
let edge1 = 0
meas tran edge1 when v(ph1)=$&half rise=1 td=1.6u
if edge1 = 0
  echo "error: no phase 1 edge"
  quit 1
end
let cycles = 8
let t0 = edge1 + 30e-9
let t1 = t0 + cycles / fs
let t2 = t0 + 2 * cycles / fs
let vc0 = -1
let vc1 = -1
let vc2 = -1
let zi0 = -1
let zi1 = -1
let zi2 = -1
let out0 = -1
let out2 = -1
meas tran vc0 find v(vc) at=$&t0
meas tran vc1 find v(vc) at=$&t1
meas tran vc2 find v(vc) at=$&t2
meas tran zi0 find v(x2.zi) at=$&t0
meas tran zi1 find v(x2.zi) at=$&t1
meas tran zi2 find v(x2.zi) at=$&t2
meas tran out0 find v(out) at=$&t0
meas tran out2 find v(out) at=$&t2
if vc0 < 0 | vc1 < 0 | vc2 < 0 | zi0 < 0 | zi1 < 0 | zi2 < 0 | out0 < 0 | out2 < 0
  echo "error: a relax sample failed"
  quit 1
end

* per-cycle decay of each node, independent of its final value
let ratiodet = ((vc2 - vc1) / (vc1 - vc0)) ^ (1 / cycles)
let ratiozero = ((zi2 - zi1) / (zi1 - zi0)) ^ (1 / cycles)
let taudet = -1 / (fs * ln(ratiodet))
let tauzero = -1 / (fs * ln(ratiozero))
let zeroratio = tauzero / taudet
let taudetus = 1e6 * taudet
let tauzerous = 1e6 * tauzero
echo "tau_det_us = $&taudetus"
echo "tau_zero_us = $&tauzerous"
echo "zero_ratio = $&zeroratio"

* charge drawn from the drive in the cycle starting at each sample, the difference removes the switches' own charge
let start0 = t0 - 35e-9
let start2 = t2 - 35e-9
let stop0 = start0 + 1 / fs
let stop2 = start2 + 1 / fs
let q0 = 0
let q2 = 0
meas tran q0 integ i(vdrive) from=$&start0 to=$&stop0
meas tran q2 integ i(vdrive) from=$&start2 to=$&stop2
if q0 = 0 | q2 = 0
  echo "error: no charge measured"
  quit 1
end
let rz = ((out0 - zi0) - (out2 - zi2)) / (fs * (q0 - q2))
let rzk = rz / 1000
let czff = 1e15 / (fs * rz)
echo "rz_kohm = $&rzk"
echo "cz_eff_ff = $&czff"

* idle: out free on the amplifier's output resistance
reset
alter rout r = 1e12
tran 0.1n 2.55u 0 0.5n
let finish = time[length(time) - 1]
if finish < 2.5e-6
  echo "error: idle transient stopped at $&finish s"
  quit 1
end

* largest change of out across any switch edge while no current flows
let half = v(vdd)[0] / 2
let edge1 = 0
meas tran edge1 when v(ph1)=$&half rise=1 td=2.1u
if edge1 = 0
  echo "error: no phase 1 edge in the idle run"
  quit 1
end
let winfrom = edge1 - 10e-9
let winto = winfrom + 2 / fs
let outmax = 0
let outmin = 0
meas tran outmax max v(out) from=$&winfrom to=$&winto
meas tran outmin min v(out) from=$&winfrom to=$&winto
let injectmv = 1000 * (outmax - outmin)
echo "inject_mv = $&injectmv"

* zero-current drift of out from the switches' charge
let drift0 = 0
let drift1 = 0
meas tran drift0 avg v(out) from=1.5u to=1.75u
meas tran drift1 avg v(out) from=2.25u to=2.5u
if drift0 = 0 | drift1 = 0 | outmax = 0 | outmin = 0
  echo "error: an idle measure failed"
  quit 1
end
let driftmvus = 1000 * (drift1 - drift0) / 0.75
echo "idle_drift_mv_per_us = $&driftmvus"

.endc
.end
