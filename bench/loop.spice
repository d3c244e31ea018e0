* AZOT loop bench: differential and common-mode loop gain in hold and track
* ============================================================================
* loop.spice   Loop gain of the hold amplifier with its real switches
* ============================================================================

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
.include bench/loop_circuit.spice

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
.include bench/loop_held.spice

* ----------------------------------------------------------------------------
* Loop gain in hold (mid, high, low) and in track
* ----------------------------------------------------------------------------
foreach point 1 2 3 4
.include bench/loop_point.spice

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
let worst = (cm_modulus_mid + cm_modulus_high - abs(cm_modulus_mid - cm_modulus_high))/2
let cm_return_ratio_min = (worst + cm_modulus_low - abs(worst - cm_modulus_low))/2
let worst = cm_return_ratio_min
let cm_modulus = (worst + cm_modulus_track - abs(worst - cm_modulus_track))/2
print phase_margin_deg crossover_mhz loop_gain_db
print cm_phase_margin_deg cm_crossover_mhz
print cm_track_phase_margin_deg cm_track_crossover_mhz
print cm_modulus cm_return_ratio_min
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
