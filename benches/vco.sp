vco: pqc_vco range, start from vpre, gain and supply step, with pqc_bias and pqc_buf
.param dv={vdd > 1.3 ? -0.03 : 0.03}

* supply through 1 ohm, the step source is set for each run
vbase vsrc_base 0 {vdd}
vstep vsrc vsrc_base pulse(0 0 1u 1n 1n 10u 20u)
rsup vsrc vdd 1
vivco vdd vdd_vco 0

* bias with the bench current, outputs held at their loop voltages
ven_bias en_bias_src 0 {vdd}
ren_bias en_bias_src en_bias 1k
venb_bias enb_bias_src 0 0
renb_bias enb_bias_src enb_bias 1k
iib 0 ibias 1u
vir ir 0 0.35
visc isc 0 0.35
viota iota 0 {vdd-0.5}
xbias vdd 0 en_bias enb_bias ibias ir isc iota vpre pqc_bias

* vctrl from a source through the filter's output impedance
vctl ctl_src 0 0.5
rctl ctl_src vctrl 10k
cctl vctrl 0 1p

* run-enable from the top's buffer, after 20 ns so that every run starts from the stopped ring
ven en_src 0 pulse(0 {vdd} 20n 0.1n 0.1n 100u 200u)
ren en_src en 1k
xvco vdd_vco 0 en vctrl ck pqc_vco

* ck loads: output buffer with the pad load, detector clock input
xbuf vdd 0 ck out pqc_buf
cout out 0 100f
cdet ck 0 10f

.control
set num_threads=1
save ck out vdd vctrl vpre vivco#branch xvco.vr
* restorer devices on vdd: the logic's pmos (nand and output inverter), the comparator's bias and mirror
save @n.xvco.xmgpx.nsg13_lv_pmos[ids] @n.xvco.xmgpe.nsg13_lv_pmos[ids] @n.xvco.xmop.nsg13_lv_pmos[ids]
save @n.xvco.xmbp.nsg13_lv_pmos[ids] @n.xvco.xmkd.nsg13_lv_pmos[ids] @n.xvco.xmko.nsg13_lv_pmos[ids]

op
let vp = v(vpre)
let vsup = v(vdd)
let vh = vsup / 2
let vhigh = vsup - 0.3
let dvs = 0.03
if vsup > 1.3
  let dvs = -0.03
end
echo "vpre_v = $&vp"
set vp = $&vp
set vsup = $&vsup
set vh = $&vh
set vhigh = $&vhigh
set dvs = $&dvs
set f4 = 0
set f5 = 0
destroy all

* runs: 1 vpre with the supply step, 2 vctrl 0.3 V, 3 vdd - 0.3 V, 4 and 5 vpre -/+ 20 mV
foreach run 1 2 3 4 5
  set vc = $vp
  set tstop = 0.9u
  set step = 0
  if $run eq 1
    set tstop = 1.8u
    set step = $dvs
  end
  if $run eq 2
    set vc = 0.3
    set tstop = 4u
  end
  if $run eq 3
    set vc = $vhigh
  end
  if $run eq 4
    let vc = $vp - 0.02
    set vc = $&vc
  end
  if $run eq 5
    let vc = $vp + 0.02
    set vc = $&vc
  end
  alter vctl dc = $vc
  alter @vstep[pulse] = [ 0 $step 1u 1n 1n 10u 20u ]

  * the ring settles within 0.2 us of enable and 0.15 us of the supply step,
  * and its edges, not the 1 ns limit, set the time step
  tran 1n $tstop 0 1n

  * rising edges of ck, counted first so that no measure below can fail
  let above = v(ck) gt $vh
  let npoints = length(above)
  let up = above[1,npoints-1] - above[0,npoints-2]
  let nedges = mean(up gt 0.5) * (npoints - 1)
  let tstart = 0.4u
  let count = 0
  let tfirst = 0
  let tlast = 0
  let nbefore = 0
  let tb0 = 0
  let tb1 = 0
  let nafter = 0
  let ta0 = 0
  let ta1 = 0
  let pmin = 1
  let pmax = 0
  let psum = 0
  let pcount = 0
  let tprev = 0
  let k = 1
  let done = 0
  while k <= 400
    if k > nedges
      let done = 1
    end
    if done eq 0
      let tk = -1
      meas tran tk when v(ck)=$vh rise=$&k
      if tk < 0
        let done = 1
      else
        if tk > tstart
          if count eq 0
            let tfirst = tk
          end
          let tlast = tk
          let count = count + 1
        end
        if $run eq 1
          if tk > 0.4u
            if tk < 1u
              if nbefore eq 0
                let tb0 = tk
              end
              let tb1 = tk
              let nbefore = nbefore + 1
            end
          end
          if tk > 1.3u
            if nafter eq 0
              let ta0 = tk
            end
            let ta1 = tk
            let nafter = nafter + 1
          end
          if tprev > 0.6u
            if tk < 1.5u
              let per = tk - tprev
              let psum = psum + per
              let pcount = pcount + 1
              if per < pmin
                let pmin = per
              end
              if per > pmax
                let pmax = per
              end
            end
          end
        end
        let tprev = tk
      end
    end
    let k = k + 1
  end
  let freq = 0
  if count > 2
    let freq = (count - 1) / (tlast - tfirst)
  end
  echo "run $run at vctrl $vc: $&count rising edges after 0.4 us"

  if $run eq 1
    let f0 = freq / 1e6
    echo "f_vpre_mhz = $&f0"
    let start_err = 100 * abs(freq / 16e6 - 1)
    echo "start_error_pct = $&start_err"
    meas tran iavg avg vivco#branch from=$&tfirst to=1u
    let idd = iavg * 1e6
    echo "idd_ua = $&idd"
    meas tran vravg avg xvco.vr from=$&tfirst to=1u
    echo "rail_v = $&vravg"
    let tfall = 0
    if nbefore > 3
      meas tran tfall when v(ck)=$vh fall=1 td=$&tb0
    end
    let tbefore = 1
    let tafter = 1
    if nbefore > 3
      let tbefore = (tb1 - tb0) / (nbefore - 1)
    end
    if nafter > 3
      let tafter = (ta1 - ta0) / (nafter - 1)
    end
    let duty = 100 * (tfall - tb0) / tbefore
    echo "duty_pct = $&duty"
    let torise = 0
    let tofall = 0
    if nbefore > 3
      meas tran torise when v(out)=$vh rise=1 td=$&tb0
      meas tran tofall when v(out)=$vh fall=1 td=$&torise
    end
    let duty_out = 100 * (tofall - torise) / tbefore
    echo "duty_out_pct = $&duty_out"

    * static current of the logic after the comparator: its vdd current averaged
    * over the middle fifth of each half period of ck, the larger of the two halves
    let irest = 1e-3
    let ibcomp = 1e-3
    if nbefore > 3
      let irdev = @n.xvco.xmgpx.nsg13_lv_pmos[ids] + @n.xvco.xmgpe.nsg13_lv_pmos[ids] + @n.xvco.xmop.nsg13_lv_pmos[ids]
      let ibdev = @n.xvco.xmbp.nsg13_lv_pmos[ids] + @n.xvco.xmkd.nsg13_lv_pmos[ids] + @n.xvco.xmko.nsg13_lv_pmos[ids]
      meas tran ibcomp avg ibdev from=$&tb0 to=$&tb1
      let thigh = tfall - tb0
      let tlow = tbefore - thigh
      let w1a = tb0 + 0.4 * thigh
      let w1b = tb0 + 0.6 * thigh
      let w2a = tfall + 0.4 * tlow
      let w2b = tfall + 0.6 * tlow
      let irest1 = 1e-3
      let irest2 = 1e-3
      meas tran irest1 avg irdev from=$&w1a to=$&w1b
      meas tran irest2 avg irdev from=$&w2a to=$&w2b
      let irest = irest1
      if irest2 > irest1
        let irest = irest2
      end
    end
    let irest_ua = irest * 1e6
    echo "restorer_static_ua = $&irest_ua"
    let ibias_ua = ibcomp * 1e6
    echo "restorer_bias_ua = $&ibias_ua"
    let sens = abs((tafter / tbefore - 1) / ($dvs / $vsup))
    if nbefore < 4
      let sens = 10
    end
    if nafter < 4
      let sens = 10
    end
    echo "supply_sens = $&sens"
    let steppp = 100
    if pcount > 3
      let steppp = 100 * (pmax - pmin) / (psum / pcount)
    end
    echo "step_pp_pct = $&steppp"
  end
  if $run eq 2
    * a ring stopped at the bottom of the range is a failure, not a low frequency
    let fmin = freq / 1e6
    if count < 3
      let fmin = 1000
    end
    echo "fmin_mhz = $&fmin"
  end
  if $run eq 3
    let fmax = freq / 1e6
    echo "fmax_mhz = $&fmax"
  end
  if $run eq 4
    set f4 = $&freq
  end
  if $run eq 5
    let kvco = (freq - $f4) / 0.04 / 1e6
    echo "kvco_mhz_per_v = $&kvco"
  end
  destroy all
end
.endc
.end
