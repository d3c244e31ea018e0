* ============================================================================
* loop_point.spice   Held state at one operating point
* ============================================================================
* Included inside a foreach over point, after loop_held.spice. It leaves the
* point's name in label, its operating point in opplot and every failed
* check counted in missed.
set label = $points[$point]
setplot $store
if $point = 4
  set prefix = track
  let target_p = track_outp
  let target_n = track_outn
else
  set prefix = hold
  let target_p = hold_outp
  let target_n = hold_outn
end
if $point = 2
  let target_p = common + swing
  let target_n = common - swing
end
if $point = 3
  let target_p = common - swing
  let target_n = common + swing
end
let target_top = ({$prefix}_top_p + {$prefix}_top_n)/2
let shift_p = target_p - {$prefix}_outp
let shift_n = target_n - {$prefix}_outn
let i = 0
while i < 11
  let i = i + 1
  set k = "$&i"
  set name = $names[$k]
  let src_$name = {$prefix}_$name
end
let src_csp = src_csp - shift_p
let src_csn = src_csn - shift_n
let src_ccp = src_ccp - shift_p
let src_ccn = src_ccn - shift_n

* Gate guesses for this point
* The reset that applies them also drops every alter, so the clock level
* is set after it and the held sources are set in each round below.
let guess = {$prefix}_gsfap + shift_p
alterparam guess_gsfap = $&guess
let guess = {$prefix}_gsfan + shift_n
alterparam guess_gsfan = $&guess
foreach name gsho gsinp gsinn
  let guess = {$prefix}_$name
  alterparam guess_$name = $&guess
end
reset
if $point = 4
  alter @vclk[dc] = $&supply
end

* Held state, corrected for leakage through the paths
let round = 0
let error = 1
while round < 12
  let round = round + 1
  setplot $store
  let i = 0
  while i < 11
    let i = i + 1
    set k = "$&i"
    set name = $names[$k]
    alter @vh_$name[dc] = src_$name
  end
  op
  set opplot = $curplot
  setplot $store

  * boost capacitors and bridges, by secant steps because a leaking
  * node moves far less than its source
  let error = 0
  foreach k 1 2 3 4 5 10 11
    set name = $names[$k]
    let across = {$opplot}.v($plus[$k]) - {$opplot}.v($minus[$k])
    let miss = {$prefix}_$name - across
    let slope = 1
    if round > 1
      let moved = src_$name - last_src_$name
      if abs(moved) > 1e-9
        let slope = (across - last_across_$name)/moved
      end
      let slope = (slope + 0.01 + abs(slope - 0.01))/2
      let slope = (slope + 1 - abs(slope - 1))/2
    end
    let last_src_$name = src_$name
    let last_across_$name = across
    let src_$name = src_$name + miss/slope
    let error = (error + abs(miss) + abs(error - abs(miss)))/2
  end

  * outputs and summing nodes
  let miss_p = target_p - {$opplot}.v(outp)
  let miss_n = target_n - {$opplot}.v(outn)
  let miss_top = target_top - ({$opplot}.v(top_p) + {$opplot}.v(top_n))/2
  let miss_cm = (miss_p + miss_n)/2
  let miss_dm = miss_p - miss_n
  let src_ccp = src_ccp - miss_cm
  let src_ccn = src_ccn - miss_cm
  let src_csp = src_csp + miss_top + miss_cm - miss_dm/2
  let src_csn = src_csn + miss_top + miss_cm + miss_dm/2
  let error = (error + abs(miss_p) + abs(error - abs(miss_p)))/2
  let error = (error + abs(miss_n) + abs(error - abs(miss_n)))/2
  let error = (error + abs(miss_top) + abs(error - abs(miss_top)))/2

  let gate_miss = 0
  if $point < 4
    let miss_p = abs({$opplot}.v(xsfa_p.gate) - hold_gsfap - shift_p)
    let miss_n = abs({$opplot}.v(xsfa_n.gate) - hold_gsfan - shift_n)
    let gate_miss = (miss_p + miss_n + abs(miss_p - miss_n))/2
  else
    let miss_p = abs({$opplot}.v(xsin_p.gate) - track_gsinp)
    let miss_n = abs({$opplot}.v(xsin_n.gate) - track_gsinn)
    let gate_miss = (miss_p + miss_n + abs(miss_p - miss_n))/2
    let miss_p = abs({$opplot}.v(xsho.gate) - track_gsho)
    let gate_miss = (gate_miss + miss_p + abs(gate_miss - miss_p))/2
  end
  if round = 1
    let raw_error_{$label}_mv = 1e3*error
    let raw_gate_error_{$label}_mv = 1e3*gate_miss
  end
  if error < 1e-4
    break
  end
end
let op_error_{$label}_mv = 1e3*error
let gate_error_{$label}_mv = 1e3*gate_miss
let outp_{$label}_v = {$opplot}.v(outp)
let outn_{$label}_v = {$opplot}.v(outn)
let cmfb_{$label}_v = {$opplot}.v(cmfb)

* Refuse a point that is not the transient's state
if $point = 4
  let clock = {$opplot}.v(p1)
else
  let clock = {$opplot}.v(p2)
end
if clock < supply/2
  let missed = missed + 1
  echo Error: $label operating point in the wrong clock phase
end
if error > 1e-3
  let missed = missed + 1
  let shown = 1e3*error
  echo Error: $label operating point misses the transient by $&shown mV
end
if gate_miss > 1e-3
  let missed = missed + 1
  let shown = 1e3*gate_miss
  echo Error: $label boosted gates miss the transient by $&shown mV
end
