ota_bias: pqc_bias sinking the amplifier bias, pqc_ota at the tap level with its output held
.param vinn=0.35 vhold=0.6

vdd vdd 0 {vdd}

* run-enable and its complement through the buffer's output resistance
ven en_src 0 {vdd}
ren en_src en 1k
venb enb_src 0 0
renb enb_src enb 1k

* bench current with its source's output resistance
iib 0 ibias 1u
rib ibias 0 1g

* mirror outputs into the string's rppd and the detector level, as in mirror_mc
vir ir ir_load 0
xrload ir_load 0 0 rppd w=2u l=1219u b=0
visc isc 0 0.35

x1 vdd 0 en enb ibias ir isc iota vpre pqc_bias

* amplifier bias line, its current is the sink's
viota ib iota 0
xwire_iota iota 0 cparasitic c=10f

* inputs through the source resistance of the detector and of the tap
vinn inn_src 0 {vinn}
rinn inn_src inn 30k
vinp inp_src inn_src dc 0 ac 1
rinp inp_src inp 2k

x2 vdd 0 en enb ib inp inn out pqc_ota

* vctrl held, its current is the output current
vout out 0 {vhold}

.control
set num_threads=1
* gm is taken by derivative, so the sweep is solved tighter than the run's options
option reltol=1e-6 abstol=1e-14

op
let iota_ua = i(viota) * 1e6
echo "iota_ua = $&iota_ua"

* gm at balance
let vbal = 1
let gmbal = 1e-12
dc vinp -0.05 0.05 0.5m
let vid = v(inp) - v(inn)
let iout = i(vout)
let gm = deriv(iout) / deriv(vid)
meas dc vbal find vid when iout=0
meas dc gmbal find gm when vid=$&vbal
let gm_us = gmbal * 1e6
let vbal_mv = vbal * 1000
echo "vbal_mv = $&vbal_mv"
echo "gm_us = $&gm_us"

* phase lag of the output current at balance, at 1 and 2 Mrad/s, for the loop's phase margin
alter vinp dc = $&vbal
ac dec 20 1k 1meg
let lag = 180 / pi * (cph(i(vout))[0] - cph(i(vout)))
meas ac lag1 find lag at=159.155k
meas ac lag2 find lag at=318.31k
echo "lag_1mrad_deg = $&lag1"
echo "lag_2mrad_deg = $&lag2"

* sink with run-enable low, bench current still on
alter ven dc = 0
alter venb dc = $&v(vdd)[0]
op
let iota_off_na = i(viota) * 1e9
echo "iota_off_na = $&iota_off_na"
.endc
.end
