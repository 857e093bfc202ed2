ota_dc: pqc_ota alone with vctrl held, since the loop's filter and ring gate are open at dc
.param vinn=0.35 vhold=0.6

vdd vdd 0 {vdd}
ven en 0 {vdd}
iib ib 0 1u

* complement of run-enable through the buffer's output resistance
venb enb_src 0 0
renb enb_src enb 1k

* inputs through the source resistance of the detector and of the tap
vinn inn_src 0 {vinn}
rinn inn_src inn 30k
vinp inp_src inn_src 0
rinp inp_src inp 2k

x1 vdd 0 en enb ib inp inn out pqc_ota

* vctrl held, its current is the output current
vout out 0 {vhold}

.control
set num_threads=1
* gm is taken by derivative, so the sweep is solved tighter than the run's options
option reltol=1e-6 abstol=1e-14

* balance point and gm
* a failed measure keeps the value set here, which fails the rows
let vbal = 1
let gmbal = 1e-12
let goutbal = 1
let vlow = 0
let vhigh = 0
dc vinp -0.1 0.1 0.5m
let vid = v(inp) - v(inn)
let iout = i(vout)
let gm = deriv(iout) / deriv(vid)
meas dc vbal find vid when iout=0
let off = vbal * 1000
echo "offset_mv = $&off"
meas dc gmbal find gm when vid=$&vbal
let gm0 = gmbal * 1e6
echo "gm0_us = $&gm0"

* flatness within 40 mV of balance
let npoints = length(vid)
let k = 0
let dev = 0
let count = 0
while k < npoints
  if abs(vid[k] - vbal) < 0.04
    let d = abs(gm[k] / gmbal - 1)
    if d > dev
      let dev = d
    end
    let count = count + 1
  end
  let k = k + 1
end
if count < 100
  let dev = 1
end
let devpct = dev * 100
echo "gm_points = $&count"
echo "gm_dev_pct = $&devpct"

* gm against differential input, for the datasheet's curve
let vid_mv = vid * 1000
let gm_us = gm * 1e6
wrdata gm_vid.txt gm_us vid_mv

* output resistance at balance
let vset = vbal
let vsup = v(vdd)[0]
set vsupply = "$&vsup"
set gmb = "$&gmbal"
alter vinp dc = $&vset
dc vout 0.55 0.65 1m
let gout = deriv(i(vout))
meas dc goutbal find gout at=0.6
let rout = 1 / abs(goutbal)
let a0 = 20 * log10($gmb * rout)
let routm = rout / 1e6
echo "rout_mohm = $&routm"
echo "a0_db = $&a0"

* usable output range, where the output current stays within 1 mV of input
dc vout 0 $vsupply 5m
let ierr = abs(i(vout)) / $gmb * 1000
meas dc vlow when ierr=1 fall=1
meas dc vhigh when ierr=1 rise=last
echo "out_low_v = $&vlow"
echo "out_high_v = $&vhigh"

* supply current at balance and with en low, pqc_bias off with it
op
let idd = -i(vdd) * 1e6
echo "idd_ua = $&idd"
alter ven dc = 0
alter venb dc = $vsupply
alter iib dc = 0
op
let idd = -i(vdd) * 1e9
echo "idd_off_na = $&idd"
.endc
.end
