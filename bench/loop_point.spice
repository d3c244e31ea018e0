* ============================================================================
* loop_point.spice   Held state at one operating point
* ============================================================================
* Included inside a foreach over point, after loop_held.spice. It leaves the
* point's name in label, its operating point in opplot, the circuit reset to
* start every later analysis from that point, and every failed check
* counted in missed.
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

* Guesses for this point, from the transient
let i = 0
while i < $#labels
  let i = i + 1
  set k = "$&i"
  set name = $labels[$k]
  let guess_$name = {$prefix}_$name
end
let guess_outp   = guess_outp + shift_p
let guess_drivep = guess_drivep + shift_p
let guess_bot_p  = guess_bot_p + shift_p
let guess_gsfap  = guess_gsfap + shift_p
let guess_bsfap  = guess_bsfap + shift_p
let guess_outn   = guess_outn + shift_n
let guess_driven = guess_driven + shift_n
let guess_bot_n  = guess_bot_n + shift_n
let guess_gsfan  = guess_gsfan + shift_n
let guess_bsfan  = guess_bsfan + shift_n

* Held state, corrected for leakage through the paths
* Each round starts from the guesses, which the round before sets from its
* own solution. The reset that applies them also drops every alter, so the
* clock level and the held sources are set after it.
let round = 0
let error = 1
while round < 12
  let round = round + 1
  setplot $store
  let i = 0
  while i < $#labels
    let i = i + 1
    set k = "$&i"
    set name = $labels[$k]
    let guess = guess_$name
    alterparam guess_$name = $&guess
  end
  reset
  if $point = 4
    alter @vclk[dc] = $&supply
  end
  let i = 0
  while i < 11
    let i = i + 1
    set k = "$&i"
    set name = $names[$k]
    let held_$name = src_$name
    alter @vh_$name[dc] = held_$name
  end
  op
  set opplot = $curplot
  setplot $store
  let i = 0
  while i < $#labels
    let i = i + 1
    set k = "$&i"
    set name = $labels[$k]
    let guess_$name = {$opplot}.v($nodes[$k])
  end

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

* Start of the analyses that follow
* Every ac or noise run finds its own operating point, so the circuit is
* reset once more onto the last round's solution, which is then found again
* and checked.
let i = 0
while i < $#labels
  let i = i + 1
  set k = "$&i"
  set name = $labels[$k]
  let guess = guess_$name
  alterparam guess_$name = $&guess
end
reset
if $point = 4
  alter @vclk[dc] = $&supply
end
let i = 0
while i < 11
  let i = i + 1
  set k = "$&i"
  set name = $names[$k]
  alter @vh_$name[dc] = held_$name
end
op
set checkplot = $curplot
setplot $store
let drift = 0
let i = 0
while i < $#labels
  let i = i + 1
  set k = "$&i"
  let moved = abs({$checkplot}.v($nodes[$k]) - {$opplot}.v($nodes[$k]))
  let drift = (drift + moved + abs(drift - moved))/2
end
destroy $checkplot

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
if drift > 1e-4
  let missed = missed + 1
  let shown = 1e3*drift
  echo Error: $label operating point moves by $&shown mV when found again
end
