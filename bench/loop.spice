* AZOT loop bench: differential and common-mode loop gain in hold and track
* ============================================================================
* loop.spice   Loop gain of the hold amplifier with its real switches
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param fclk   = 5e6
.param tclk   = {1/fclk}
.param cycles = 8
.param swing  = 0.3
.param rhold  = 1g
.csparam tclk   = {tclk}
.csparam cycles = {cycles}
.csparam swing  = {swing}
.csparam supply = {vdd}
.csparam common = {vcm}
.csparam input  = {vicm}

* Boosted gate guesses, zero until the transient sets them
.param guess_gsfap = 0
.param guess_gsfan = 0
.param guess_gsho  = 0
.param guess_gsinp = 0
.param guess_gsinn = 0

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd   0 {vdd}
.include bench/references.spice

* The transient starts in track. Its DC level is hold, for the operating
* points below.
vclk  clk_src 0 dc 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk  clk_src clk 200

vinp  inp_src 0 {vicm}
vinn  inn_src 0 {vicm}
rinp  inp_src inp 100
rinn  inn_src inn 100

* Trim code 16
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
* The core's netlist, with the OTA outputs (drivep, driven) split from the
* nets that they drive (outp, outn) for the loop probes.
xclk   clk p1 p1b p1e p2 p2b vdd 0               azot_clkgen
xbias  ibias vcmx vdd 0                          azot_bias

xsin_p inp bot_p p1 p1b vdd 0                    azot_bootstrap
xsin_n inn bot_n p1 p1b vdd 0                    azot_bootstrap
xcs    top_p bot_p top_n bot_n 0                 azot_sampcap
xtop   top_p top_n vcmx p1e 0                    azot_switches

xsfa_p outp bot_p p2 p2b vdd 0                   azot_bootstrap
xsfa_n outn bot_n p2 p2b vdd 0                   azot_bootstrap
xsho   outp outn p1 p1b vdd 0                    azot_bootstrap
xota   top_n top_p drivep driven cmfb cmref ibias vdd 0  azot_ota
xcmfb  outp outn vcm cmref cmfb p1 p1b p2 p2b vdd 0  azot_cmfb

xdac   top_p top_n trim0 trim1 trim2 trim3 trim4 vrefp vrefn vcmx p1 p2 p1b vdd 0
+      azot_trimdac

* Estimated wiring, as in the core
cw_outp outp  0 20f
cw_outn outn  0 20f
cw_botp bot_p 0 10f
cw_botn bot_n 0 10f

* Converter load
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ----------------------------------------------------------------------------
* Held charge
* ----------------------------------------------------------------------------
* A switched-capacitor node has no DC level of its own. Each floating
* capacitor gets a source for the voltage that it holds, through 1 Gohm,
* so an operating point finds the held state. The control section sets
* every source from a transient of this bench. Above 10 kHz the paths are
* open beside the capacitors that they bridge, and in the transient they
* move no node by more than about 0.1 mV in a cycle.

* Boost capacitor of every switch
rh_sinp xsin_p.top hn_sinp {rhold}
vh_sinp hn_sinp xsin_p.bottom dc {0.9*vdd}
rh_sinn xsin_n.top hn_sinn {rhold}
vh_sinn hn_sinn xsin_n.bottom dc {0.9*vdd}
rh_sfap xsfa_p.top hn_sfap {rhold}
vh_sfap hn_sfap xsfa_p.bottom dc {0.9*vdd}
rh_sfan xsfa_n.top hn_sfan {rhold}
vh_sfan hn_sfan xsfa_n.bottom dc {0.9*vdd}
rh_sho  xsho.top   hn_sho  {rhold}
vh_sho  hn_sho  xsho.bottom   dc {0.9*vdd}

* Sampling capacitors
rh_csp top_p hn_csp {rhold}
vh_csp hn_csp bot_p dc 0
rh_csn top_n hn_csn {rhold}
vh_csn hn_csn bot_n dc 0

* CMFB capacitors Cc
rh_ccp cmfb hn_ccp {rhold}
vh_ccp hn_ccp outp dc 0
rh_ccn cmfb hn_ccn {rhold}
vh_ccn hn_ccn outn dc 0

* Trim DAC bridge nodes, reset to vcmx in track
rh_brp xdac.bridge_p hn_brp {rhold}
vh_brp hn_brp vcmx dc 0
rh_brn xdac.bridge_n hn_brn {rhold}
vh_brn hn_brn vcmx dc 0

* Boosted gates
* An operating point started from zero misses the boosted gates at cold
* slow corners, and the transient op that ngspice falls back to starts the
* clock in track. Every operating point therefore starts from the gate
* voltages that the transient holds.
.nodeset v(xsfa_p.gate)={guess_gsfap} v(xsfa_n.gate)={guess_gsfan}
+ v(xsho.gate)={guess_gsho} v(xsin_p.gate)={guess_gsinp} v(xsin_n.gate)={guess_gsinn}

* ----------------------------------------------------------------------------
* Loop probes
* ----------------------------------------------------------------------------
vprobep drivep outp dc 0 ac 0
vproben driven outn dc 0 ac 0
iprobep 0 drivep dc 0 ac 0
iproben 0 driven dc 0 ac 0

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(p1) v(p2) v(drivep) i(vprobep) v(outp) v(outn) v(top_p) v(top_n)
+ v(bot_p) v(bot_n) v(cmfb) v(cmref) v(vcmx)
+ v(xsin_p.top) v(xsin_p.bottom) v(xsin_n.top) v(xsin_n.bottom)
+ v(xsfa_p.top) v(xsfa_p.bottom) v(xsfa_n.top) v(xsfa_n.bottom)
+ v(xsho.top) v(xsho.bottom) v(xdac.bridge_p) v(xdac.bridge_n)
+ v(xsin_p.gate) v(xsin_n.gate) v(xsfa_p.gate) v(xsfa_n.gate) v(xsho.gate)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Every held voltage is read from a settled transient at 90 % of the last
* track and hold phases. Each operating point is then corrected until the
* boost capacitors and bridge nodes hold their read voltages and the outputs
* and summing nodes sit at their targets, because leakage through the
* 1 Gohm paths shifts them at 125 C. The first, uncorrected miss is printed.
.control
set names  = ( sinp sinn sfap sfan sho csp csn ccp ccn brp brn )
set plus   = ( xsin_p.top xsin_n.top xsfa_p.top xsfa_n.top xsho.top top_p top_n cmfb cmfb xdac.bridge_p xdac.bridge_n )
set minus  = ( xsin_p.bottom xsin_n.bottom xsfa_p.bottom xsfa_n.bottom xsho.bottom bot_p bot_n outp outn vcmx vcmx )
set labels = ( outp outn top_p top_n cmfb gsfap gsfan gsho gsinp gsinn )
set nodes  = ( outp outn top_p top_n cmfb xsfa_p.gate xsfa_n.gate xsho.gate xsin_p.gate xsin_n.gate )
set points = ( mid high low track )
setplot new
set store = $curplot
let missed = 0

* Starting guess
op
let csguess = v(vcmx) - input
let ccguess = v(cmref) - common
alter @vh_csp[dc] = csguess
alter @vh_csn[dc] = csguess
alter @vh_ccp[dc] = ccguess
alter @vh_ccn[dc] = ccguess

* Settled transient
let stop = cycles*tclk + 10n
set tstop = "$&stop"
tran 0.1n $tstop
set tranplot = $curplot
let last = cycles
let before = cycles - 1
meas tran track_start when v(p1)=supply/2 rise=$&before
meas tran track_end   when v(p1)=supply/2 fall=$&last
meas tran hold_start  when v(p2)=supply/2 rise=$&last
meas tran hold_end    when v(p2)=supply/2 fall=$&last
let tread = vector(2)
let tread[0] = track_start + 0.9*(track_end - track_start)
let tread[1] = hold_start + 0.9*(hold_end - hold_start)
foreach phase 1 2
  if $phase = 1
    set prefix = track
    let at = tread[0]
  else
    set prefix = hold
    let at = tread[1]
  end
  let i = 0
  while i < 11
    let i = i + 1
    set k = "$&i"
    set name = $names[$k]
    let across = v($plus[$k]) - v($minus[$k])
    meas tran t_$name find across at=$&at
    setplot $store
    let {$prefix}_$name = {$tranplot}.t_$name
    setplot $tranplot
  end
  let i = 0
  while i < 10
    let i = i + 1
    set k = "$&i"
    set name = $labels[$k]
    meas tran n_$name find v($nodes[$k]) at=$&at
    setplot $store
    let {$prefix}_$name = {$tranplot}.n_$name
    setplot $tranplot
  end
end

* ----------------------------------------------------------------------------
* Loop gain in hold (mid, high, low) and in track
* ----------------------------------------------------------------------------
foreach point 1 2 3 4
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

  * Tian probes: antiphase for the differential loop, in phase for the common mode
  set modes = ( 1 2 )
  if $point = 4
    set modes = ( 2 )
  end
  foreach mode $modes
    if $mode = 1
      set kind = dm
      alter @vproben[acphase] = 180
      alter @iproben[acphase] = 180
    else
      set kind = cm
      alter @vproben[acphase] = 0
      alter @iproben[acphase] = 0
    end
    alter @iprobep[acmag] = 0
    alter @iproben[acmag] = 0
    alter @vprobep[acmag] = 1
    alter @vproben[acmag] = 1
    ac dec 40 10k 5g
    set vplot = $curplot
    alter @vprobep[acmag] = 0
    alter @vproben[acmag] = 0
    alter @iprobep[acmag] = 1
    alter @iproben[acmag] = 1
    ac dec 40 10k 5g
    let vx1 = {$vplot}.v(drivep)
    let ix1 = {$vplot}.i(vprobep)
    let vx2 = v(drivep)
    let ix2 = i(vprobep)
    let loop = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
    let loopdb = db(loop)
    let loopph = 180/pi*cph(loop)
    let loopph = loopph - 360*floor((loopph[0] + 180)/360)
    meas ac fx_{$kind}_{$label} when loopdb=0 fall=1
    meas ac ph_{$kind}_{$label} find loopph when loopdb=0 fall=1
    meas ac g_{$kind}_{$label} find loopdb at=10e3
    let distance = mag(1 + loop)
    let near_{$kind}_{$label} = minimum(distance)
    set acplot = $curplot
    setplot $store
    let {$kind}_pm_{$label}_deg = 180 + {$acplot}.ph_{$kind}_{$label}
    let {$kind}_crossover_{$label}_mhz = {$acplot}.fx_{$kind}_{$label}/1e6
    let {$kind}_gain_{$label}_db = {$acplot}.g_{$kind}_{$label}
    let {$kind}_modulus_{$label} = {$acplot}.near_{$kind}_{$label}
  end
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
end

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------
setplot $store
if dm_gain_mid_db < 40
  let missed = missed + 1
  echo Error: quiescent differential loop gain is only $&dm_gain_mid_db dB
end
if cm_gain_mid_db < 40
  let missed = missed + 1
  echo Error: quiescent common-mode loop gain is only $&cm_gain_mid_db dB
end
if missed > 0
  echo Error: no loop figures because $&missed operating point checks failed
  quit 1
end

let worst = (dm_pm_mid_deg + dm_pm_high_deg - abs(dm_pm_mid_deg - dm_pm_high_deg))/2
let phase_margin_deg = (worst + dm_pm_low_deg - abs(worst - dm_pm_low_deg))/2
let crossover_mhz = dm_crossover_mid_mhz
let loop_gain_db = dm_gain_mid_db
let worst = (cm_pm_mid_deg + cm_pm_high_deg - abs(cm_pm_mid_deg - cm_pm_high_deg))/2
let cm_phase_margin_deg = (worst + cm_pm_low_deg - abs(worst - cm_pm_low_deg))/2
let cm_crossover_mhz = cm_crossover_mid_mhz
let cm_track_phase_margin_deg = cm_pm_track_deg
let cm_track_crossover_mhz = cm_crossover_track_mhz
print phase_margin_deg crossover_mhz loop_gain_db
print cm_phase_margin_deg cm_crossover_mhz
print cm_track_phase_margin_deg cm_track_crossover_mhz
print dm_pm_mid_deg dm_pm_high_deg dm_pm_low_deg
print dm_crossover_mid_mhz dm_crossover_high_mhz dm_crossover_low_mhz
print dm_gain_mid_db dm_gain_high_db dm_gain_low_db
print cm_pm_mid_deg cm_pm_high_deg cm_pm_low_deg
print cm_crossover_mid_mhz cm_crossover_high_mhz cm_crossover_low_mhz
print dm_modulus_mid dm_modulus_high dm_modulus_low
print cm_modulus_mid cm_modulus_high cm_modulus_low cm_modulus_track
print outp_mid_v outn_mid_v outp_high_v outn_high_v outp_low_v outn_low_v
print outp_track_v cmfb_mid_v cmfb_track_v
print raw_gate_error_mid_mv raw_gate_error_track_mv raw_error_mid_mv raw_error_track_mv
print gate_error_mid_mv gate_error_high_mv gate_error_low_mv gate_error_track_mv
print op_error_mid_mv op_error_high_mv op_error_low_mv op_error_track_mv
.endc
.end
