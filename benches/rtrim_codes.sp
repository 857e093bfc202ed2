pqc_rtrim tap voltage at all 32 codes at 1.08 and 1.32 V

* both supply ends are set below, the corner's own vdd is not used
vsup vdd 0 1.08
vgnd vss 0 0

* string current from the bias mirror
ir 0 top 2.8u

* ac probe into the tap for the tree resistance
iprobe 0 tap dc 0 ac 1

* trim pins driven like the logic outputs
vt0 d0 0 0
vt1 d1 0 0
vt2 d2 0 0
vt3 d3 0 0
vt4 d4 0 0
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
set low = 1.08
set high = 1.32
set first_low = 0
set first_high = 0
set previous_low = 0
set previous_high = 0
set step_min_low = 1
set step_min_high = 1
set step_max_low = 0
set step_max_high = 0
set change_max = 0
set tap_max = 0

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  * low supply
  alter vsup dc = $low
  let rest = $code
  foreach bit 0 1 2 3 4
    let drive = $low * (rest - 2 * floor(rest / 2))
    alter vt$bit dc = $&drive
    let rest = floor(rest / 2)
  end
  op
  let ran = v(vdd)
  let celsius = v(tsense)
  let tap = v(tap)
  set tap_low = "$&tap"
  echo "code $code ran at $&ran V and $&celsius C, tap $&tap V"
  if $&tap > $tap_max
    set tap_max = "$&tap"
  end

  * high supply
  alter vsup dc = $high
  let rest = $code
  foreach bit 0 1 2 3 4
    let drive = $high * (rest - 2 * floor(rest / 2))
    alter vt$bit dc = $&drive
    let rest = floor(rest / 2)
  end
  op
  let ran = v(vdd)
  let celsius = v(tsense)
  let tap = v(tap)
  set tap_high = "$&tap"
  echo "code $code ran at $&ran V and $&celsius C, tap $&tap V"
  if $&tap > $tap_max
    set tap_max = "$&tap"
  end

  * steps and supply change
  let change = 100 * abs($tap_high / $tap_low - 1)
  if $&change > $change_max
    set change_max = "$&change"
  end
  if $code = 0
    set first_low = $tap_low
    set first_high = $tap_high
  else
    let step_low = $tap_low - $previous_low
    let step_high = $tap_high - $previous_high
    if $&step_low < $step_min_low
      set step_min_low = "$&step_low"
    end
    if $&step_high < $step_min_high
      set step_min_high = "$&step_high"
    end
    if $&step_low > $step_max_low
      set step_max_low = "$&step_low"
    end
    if $&step_high > $step_max_high
      set step_max_high = "$&step_high"
    end
  end
  set previous_low = $tap_low
  set previous_high = $tap_high
end

* step ratios at each supply, the worse one is printed
let mean_low = ($previous_low - $first_low) / 31
let mean_high = ($previous_high - $first_high) / 31
let ratio_min = $step_min_low / mean_low
let ratio_min_high = $step_min_high / mean_high
if ratio_min_high < ratio_min
  let ratio_min = ratio_min_high
end
let ratio_max = $step_max_low / mean_low
let ratio_max_high = $step_max_high / mean_high
if ratio_max_high > ratio_max
  let ratio_max = ratio_max_high
end
echo "step_ratio_min = $&ratio_min"
echo "step_ratio_max = $&ratio_max"
echo "supply_change_pct = $change_max"
echo "tap_max_v = $tap_max"

* tree resistance at the low supply, from the ac probe
alter vsup dc = $low
foreach code 4 15 30
  let rest = $code
  foreach bit 0 1 2 3 4
    let drive = $low * (rest - 2 * floor(rest / 2))
    alter vt$bit dc = $&drive
    let rest = floor(rest / 2)
  end
  ac lin 1 10 10
  let tree = real(v(tap) - v(x1.t$code)) / 1000
  let share = 100 * real(v(tap) - v(x1.t$code)) / real(v(x1.t$code))
  echo "tree_code{$code}_kohm = $&tree"
  echo "tree_code{$code}_pct = $&share"
end
.endc
.end
