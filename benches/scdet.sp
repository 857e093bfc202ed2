pqc_scdet settled detector voltage against ring clock duty

vsup vdd 0 {vdd}
vgnd vss 0 0

* ring clock, 16 MHz, from the VCO's output inverter; its input is the source inverted
.param duty=0.5 period=62.5n edge=1n
vck cks 0 pulse({vdd} 0 20n {edge} {edge} {duty*period-edge} {period})
rck cks ckd 1k
xdrvp ck ckd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrvn ck ckd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* run-enable and its complement from the loop's one buffer, rising after the tie has set vc to vref
ven ens 0 pwl(0 0 1u 0 {1u+edge} {vdd})
ren ens en 1k
venb enbs 0 pwl(0 {vdd} 1u {vdd} {1u+edge} 0)
renb enbs enb 1k

* tap of the string at code 15
vvref vrefs 0 0.35
rvref vrefs vref 1k

* detector current from the bias mirror
isc 0 vc 2.8u

x1 vdd vss en enb ck vc vref ph1 ph2 pqc_scdet

* amplifier input gate
cload vc 0 200f

* the filter's switches on the phases, its output held as the amplifier holds vctrl
x2 vdd vss en enb vctrl vpre ph1 ph2 pqc_filter
vpre vpres 0 0.52
rpre vpres vpre 20k
vhold vholds 0 0.52
rhold vholds vctrl 290meg

* gear stalls on clock edges at one corner or another, wherever a change of the deck moves the point;
* 0.1 fF from every node to ground, far below any node's own load, and a 0.25 ns step limit carried
* every corner of the final filter through, where 0.5 ns stalled at ff and ff_hot
.options gmin=1e-11 abstol=1e-10 cshunt=1e-16

.control
set num_threads=1
let current = 2.8e-6
let capacitor = 1e-12
let fdiv = 8e6
save v(vc) v(vref) v(vdd) v(ck) v(ph1) v(ph2)

foreach percent 50 40 60
  let fraction = $percent / 100
  alterparam duty = $&fraction
  reset
  tran 0.1n 11u 0 0.25n

  * an aborted transient leaves a short plot that the measures would still read
  let finish = time[length(time) - 1]
  if finish < 10.9e-6
    echo "error: transient stopped at $&finish s at $percent% duty"
    quit 1
  end

  let vcavg = -1
  meas tran vcavg avg v(vc) from=9u to=11u
  if vcavg <= 0
    echo "error: no settled detector voltage at $percent% duty"
    quit 1
  end
  set vc{$percent} = "$&vcavg"
  echo "duty $percent% gives v(vc) $&vcavg V"

  * duty applied on ck, high time over period at half swing
  let half = v(vdd)[0] / 2
  let high = -1
  let cycle = -1
  meas tran high trig v(ck) val=$&half rise=1 td=10u targ v(ck) val=$&half fall=1 td=10u
  meas tran cycle trig v(ck) val=$&half rise=1 td=10u targ v(ck) val=$&half rise=2 td=10u
  if high <= 0 | cycle <= 0
    echo "error: no clock duty measured at $percent% duty"
    quit 1
  end
  let dutymeas = 100 * high / cycle
  echo "duty_meas_{$percent}_pct = $&dutymeas"

  if $percent = 50
    let vcmax = 0
    let vcmin = 0
    let vcoff = -1
    let vrefoff = -1
    meas tran vcmax max v(vc) from=10u to=11u
    meas tran vcmin min v(vc) from=10u to=11u
    meas tran vcoff find v(vc) at=0.9u
    meas tran vrefoff find v(vref) at=0.9u
    let gap12 = 0
    let gap21 = 0
    meas tran gap12 trig v(ph1) val=$&half fall=1 td=10u targ v(ph2) val=$&half rise=1 td=10u
    meas tran gap21 trig v(ph2) val=$&half fall=1 td=10u targ v(ph1) val=$&half rise=1 td=10u

    * phase levels 20 ns into each phase, on the switch gates
    let rise1 = 0
    let rise2 = 0
    meas tran rise1 when v(ph1)=$&half rise=1 td=10u
    meas tran rise2 when v(ph2)=$&half rise=1 td=10u
    let mid1 = rise1 + 20e-9
    let mid2 = rise2 + 20e-9
    let ph1on = -1
    let ph2off = -1
    let ph2on = -1
    let ph1off = -1
    meas tran ph1on find v(ph1) at=$&mid1
    meas tran ph2off find v(ph2) at=$&mid1
    meas tran ph2on find v(ph2) at=$&mid2
    meas tran ph1off find v(ph1) at=$&mid2
    if vcmax = 0 | vcmin = 0 | vcoff < 0 | vrefoff < 0 | gap12 = 0 | gap21 = 0 | rise1 = 0 | rise2 = 0 | ph1on < 0 | ph2on < 0 | ph1off = -1 | ph2off = -1
      echo "error: a measure at 50% duty failed"
      quit 1
    end

    * C_S is taken at its nominal 1 pF, so the figure holds the capacitor corner too
    let vcmv = 1000 * vcavg
    let inject = 100 * (vcavg / (current / (fdiv * capacitor)) - 1)
    let ripple = 1000 * (vcmax - vcmin)
    let tiemv = 1000 * (vcoff - vrefoff)
    let gap12ns = 1e9 * gap12
    let gap21ns = 1e9 * gap21
    echo "vc_mv = $&vcmv"
    echo "inject_pct = $&inject"
    echo "ripple_mv = $&ripple"
    echo "en_low_tie_mv = $&tiemv"
    echo "gap12_ns = $&gap12ns"
    echo "gap21_ns = $&gap21ns"

    let phhigh = ph1on
    if ph2on < phhigh
      let phhigh = ph2on
    end
    let phlow = abs(ph1off)
    if abs(ph2off) > phlow
      let phlow = abs(ph2off)
    end
    let phhighpct = 100 * phhigh / v(vdd)[0]
    let phlowmv = 1000 * phlow
    echo "phase_high_pct = $&phhighpct"
    echo "phase_low_mv = $&phlowmv"
  end
end

let shift = 100 * abs($vc40 - $vc60) / $vc50
echo "duty_shift_pct = $&shift"
.endc
.end
