mirror_mc: pqc_bias alone, I_R into the string and I_SC into the detector

vdd vdd 0 {vdd}
* run-enable and its complement through the buffer's output resistance
* high for the operating point, and low until 0.2 us in the start transient
ven en_src 0 dc {vdd} pwl(0 0 0.2u 0 0.201u {vdd})
ren en_src en 1k
venb enb_src 0 dc 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
renb enb_src enb 1k
iib 0 ibias 1u

* I_R into a kit rppd of about the string's 160 kOhm, so the string top follows the res corner
vir ir ir_load 0
xrload ir_load 0 0 rppd w=2u l=1219u b=0

* I_SC into vc at the code 15 tap level
visc isc 0 0.35

* amplifier bias diode
viota iota 0 {vdd-0.6}

x1 vdd 0 en enb ibias ir isc iota vpre pqc_bias

.control
set num_threads=1

* a failed operating point would otherwise be replaced by the state after a 10 us transient
optran 1 1 1 0 10u 0

let sim_failed = 1
op
if $sim_status = 0
  if length(v(isc)) = 1
    let sim_failed = 0
  end
end
if sim_failed
  echo "error: no operating point"
  quit 1
end

* currents
let ir_ua = vir#branch * 1e6
let isc_ua = visc#branch * 1e6
if ir_ua < 1 | isc_ua < 1
  echo "error: mirror output below 1 uA, I_R $&ir_ua uA, I_SC $&isc_ua uA"
  quit 1
end
let ratio_pct = 100 * (isc_ua / ir_ua - 1)
echo "ir_ua = $&ir_ua"
echo "isc_ua = $&isc_ua"
echo "ratio_pct = $&ratio_pct"

* amplifier bias sink and the vco start point
let iota_ua = -viota#branch * 1e6
echo "iota_ua = $&iota_ua"
echo "vpre_v = $&v(vpre)"

* headroom, vds over vdss of the pmos mirrors, their cascodes and the nmos leg of the diode
* MNRS is left out, since its gate sits at the supply and it works as a switch in triode
let headroom = 10
foreach device xmp1d.nsg13_lv_pmos xmp2d.nsg13_lv_pmos xmp1r.nsg13_lv_pmos xmp2r.nsg13_lv_pmos xmp1s.nsg13_lv_pmos xmp2s.nsg13_lv_pmos xmnr.nsg13_lv_nmos
  let vds = -1
  let vdss = -1
  let vds = @n.x1.{$device}[vds]
  let vdss = @n.x1.{$device}[vdss]
  if vds <= 0 | vdss <= 0 | vds > v(vdd)
    echo "error: no drain or saturation voltage read for $device"
    quit 1
  end
  let margin = vds - vdss
  echo "$device vds $&vds V, vdss $&vdss V"
  if margin < headroom
    let headroom = margin
  end
end
let headroom_mv = 1000 * headroom
echo "headroom_mv = $&headroom_mv"

* inversion level of the output units
let gm_id_out = @n.x1.xmp1r.nsg13_lv_pmos[gm] / @n.x1.xmp1r.nsg13_lv_pmos[ids]
echo "gm_id_out = $&gm_id_out"

* start, the last time that I_R is outside 1% of its operating point, from enable
* the comparison is written gt, since > in a let line redirects the output to a file
set ir_final = "$&vir#branch"
set iota_final = "$&viota#branch"
tran 10n 4u
let outside = time * (abs(vir#branch / $ir_final - 1) gt 0.01)
let last_outside = vecmax(outside)
if last_outside > 3.9u
  echo "error: I_R still outside 1% of its operating point at 3.9 us"
  quit 1
end
let start_us = (last_outside - 0.2u) * 1e6
echo "start_us = $&start_us"

* the same for the amplifier bias sink
let outside = time * (abs(viota#branch / $iota_final - 1) gt 0.01)
let last_outside = vecmax(outside)
if last_outside > 3.9u
  echo "error: the amplifier bias still outside 1% of its operating point at 3.9 us"
  quit 1
end
let iota_start_us = (last_outside - 0.2u) * 1e6
echo "iota_start_us = $&iota_start_us"
.endc
.end
