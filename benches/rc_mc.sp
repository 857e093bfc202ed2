rc_mc: tap resistance at code 15 against the detector's C_S, one mismatch draw a run

vsup vdd 0 {vdd}
itest 0 top 2.8u
vt0 trim0 0 {vdd}
vt1 trim1 0 {vdd}
vt2 trim2 0 {vdd}
vt3 trim3 0 {vdd}
vt4 trim4 0 0
x1 vdd 0 top tap trim0 trim1 trim2 trim3 trim4 pqc_rtrim

* C_S as drawn in pqc_scdet, read by its admittance
vcs cs 0 dc 0 ac 1
xcs cs 0 cap_cmim w=25.77u l=25.77u m=1

.control
set num_threads=1
op
let rtap = v(tap) / 2.8e-6
let rtap_k = rtap / 1e3
ac lin 1 1meg 1meg
let cs_pf = -imag(vcs#branch) / (2 * pi * 1e6) * 1e12
if op1.rtap_k < 50 | cs_pf < 0.5
  echo "error: tap resistance or C_S out of range"
  quit 1
end
let dev = 100 * (op1.rtap_k * cs_pf / 125 - 1)
echo "rtap_kohm = $&op1.rtap_k"
echo "cs_pf = $&cs_pf"
echo "rc_dev_pct = $&dev"
.endc
.end
