pqc_rtrim tap resistance against temperature at codes 4, 15 and 30

vsup vdd 0 {vdd}
vgnd vss 0 0

* string current from the bias mirror
ir 0 top 2.8u

* trim pins driven like the logic outputs
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0
vt0 d0 0 {vdd*bit0}
vt1 d1 0 {vdd*bit1}
vt2 d2 0 {vdd*bit2}
vt3 d3 0 {vdd*bit3}
vt4 d4 0 {vdd*bit4}
rt0 d0 trim0 1k
rt1 d1 trim1 1k
rt2 d2 trim2 1k
rt3 d3 trim3 1k
rt4 d4 trim4 1k

x1 vdd vss top tap trim0 trim1 trim2 trim3 trim4 pqc_rtrim

* amplifier input gate
cload tap 0 200f

* reads back the temperature each operating point ran at
btemp tsense 0 v=temper
rtemp tsense 0 1meg

.control
set num_threads=1
let current = 2.8e-6

foreach code 4 14 15 16 30
  let rest = $code
  foreach bit 0 1 2 3 4
    let level = rest - 2 * floor(rest / 2)
    alterparam bit$bit = $&level
    let rest = floor(rest / 2)
  end
  reset

  option temp=27
  op
  let ran = v(tsense)
  let rtap = v(tap) / current
  set r27 = "$&rtap"
  set r{$code} = "$&rtap"
  echo "code $code ran at $&ran C, tap $&rtap Ohm"

  * largest drift from 27 C
  if $code = 4 | $code = 15 | $code = 30
    set worst = 0
    foreach celsius -40 105
      option temp=$celsius
      op
      let ran = v(tsense)
      let rtap = v(tap) / current
      let drift = 100 * abs(rtap / $r27 - 1)
      echo "code $code ran at $&ran C, tap $&rtap Ohm"
      if drift > $worst
        set worst = "$&drift"
      end
    end
    let kohm = $r27 / 1000
    echo "drift_code{$code}_pct = $worst"
    echo "r_code{$code}_kohm = $&kohm"
  end
end

let step = 100 * ($r16 - $r14) / (2 * $r15)
echo "step_pct = $&step"
.endc
.end
