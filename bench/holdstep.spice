* AZOT holdstep bench: step response of the whole core in hold
* ============================================================================
* holdstep.spice   Overshoot and ringing at the start of hold
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/azot_core.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param fclk   = 5e6
.param tclk   = {1/fclk}
.param cycles = 5
.param small  = 0.02
.param fs     = 0.6
.param level  = 0.02
.param trimend = {vdd}
.param ttrim  = {(cycles-0.5)*tclk + 45n}
.csparam tclk   = {tclk}
.csparam cycles = {cycles}
.csparam small  = {small}
.csparam fs     = {fs}
.csparam supply = {vdd}
.csparam ttrim  = {ttrim}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd   0 {vdd}
.include bench/references.spice

vclk  clk_src 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk  clk_src clk 200

* Differential input held through every cycle. The outputs are shorted in
* track, so each hold starts from zero and steps to the held sample.
vinp  inp_src 0 {vicm+level/2}
vinn  inn_src 0 {vicm-level/2}
rinp  inp_src inp 100
rinn  inn_src inn 100

* Trim code 16. The top bit can drop 45 ns into the last hold, a charge
* step on the summing nodes with the loop already settled.
vt4 trim4 0 pwl(0 {vdd}  {ttrim} {vdd}  {ttrim+1n} {trimend})
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut inp inn outp outn vcm vrefp vrefn clk p1 trim0 trim1 trim2 trim3 trim4 vdd 0
+    azot_core
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ----------------------------------------------------------------------------
* Step control
* ----------------------------------------------------------------------------
* ngspice has no maximum step that changes with time, so vwin and vfine let
* sines onto a 1 pF capacitor that nothing else sees, and the trapezoidal
* error of that charge sets the step. It is held near 0.1 ns from 1 ns
* before to 8 ns after each clock edge of the lead-in, and near 30 ps from
* 1 ns before the last hold to the end. Elsewhere the maximum step is 2 ns.
* A 50 ps step in the last hold leaves the full-scale peaks 0.14 mV off.
.param fpace = 1.35e9
.param ffine = 4e9
vwin   window 0 pulse(0 1 {tclk/2-1n} 0.5n 0.5n 8n {tclk/2} {2*cycles-2})
vfine  fine   0 pwl(0 0  {(cycles-0.5)*tclk-1.5n} 0  {(cycles-0.5)*tclk-1n} 1)
bpace  pace   0 v = v(window)*sin(6.2831853*fpace*time)
+                 + v(fine)*sin(6.2831853*ffine*time)
cpace  pace   0 1p

* ----------------------------------------------------------------------------
* Simulator options
* ----------------------------------------------------------------------------
.options klu

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
* The CMFB capacitors hold the common mode as charge, which an operating
* point cannot find. The run starts from their settled state: cmfb at the
* replica level and both outputs at vcm.
.param cmfb_start = 0.7
.ic v(xdut.cmfb) = {cmfb_start} v(outp) = {vcm} v(outn) = {vcm}

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(xdut.cmref) v(xdut.p2) v(outp) v(outn) v(trim4)
.save v(xdut.xota.boostp) v(xdut.xota.boostn) v(xdut.xota.boostref)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* The hold-start step is taken as half the difference of a +20 mV and a
* -20 mV run, so the pedestal and the switching glitches common to both
* cancel. The trim step is the difference of runs with and without the
* drop of the top trim bit. Every figure is read in the last hold, between
* the edges of p2.
.control
op
let start = v(xdut.cmref)
alterparam cmfb_start = $&start
reset
let stop = cycles*tclk + 5n
set tstop = "$&stop"

* Small step, both signs
* The runs have time points of their own, so each is put on one 50 ps grid
* before they are subtracted.
alterparam level = $&small
reset
tran 0.05n $tstop 0 2n
linearize
set rising = $curplot
let negative = -small
alterparam level = $&negative
reset
tran 0.05n $tstop 0 2n
linearize
set falling = $curplot

let last = cycles
meas tran hold_start when v(xdut.p2)=supply/2 rise=$&last
meas tran hold_end   when v(xdut.p2)=supply/2 fall=$&last
let response = ({$rising}.v(outp) - {$rising}.v(outn) - v(outp) + v(outn))/2
let tend = hold_end - 2n
meas tran held find response at=$&tend
let unit = response/held
meas tran peak max unit from=$&hold_start to=$&tend
let near_peak = peak - 1e-4
meas tran tpeak when unit=near_peak fall=1 from=$&hold_start
let dip_from = tend - 5n
let dip_from = (tpeak + dip_from - abs(tpeak - dip_from))/2
meas tran dip min unit from=$&dip_from to=$&tend
let rise_from = hold_start - 3n
meas tran t10 when unit=0.1 rise=1 from=$&rise_from
meas tran t90 when unit=0.9 rise=1 from=$&rise_from
let overshoot_pct = 100*(peak - 1)
let undershoot_pct = 100*(1 - dip)
let rise_ns = (t90 - t10)*1e9
let peak_ns = (tpeak - hold_start)*1e9
let gain = held/small

* Settling to 1 % of the held sample, searched back from the read time
let band = abs(unit - 1)
let times = time
let settle_index = length(times) - 1
let count = 0
while count < length(times)
  let count = count + 1
  let k = length(times) - count
  if times[k] < hold_start
    break
  end
  if times[k] < tend
    if band[k] > 0.01
      let settle_index = k
      break
    end
  end
end
let settle_1pct_ns = (times[settle_index] - hold_start)*1e9

* Common-mode ringing 10 ns to 40 ns into hold
let cm_output = ({$rising}.v(outp) + {$rising}.v(outn))/2
let ring_from = hold_start + 10n
let ring_to = hold_start + 40n
meas tran cm_high max cm_output from=$&ring_from to=$&ring_to
meas tran cm_low  min cm_output from=$&ring_from to=$&ring_to
let cm_ring_mv = 1e3*(cm_high - cm_low)

* Booster gates over the same window, and their filtered reference
let boost = ({$rising}.v(xdut.xota.boostp) - {$rising}.v(xdut.xota.boostn) - v(xdut.xota.boostp) + v(xdut.xota.boostn))/2
meas tran boost_high max boost from=$&ring_from to=$&ring_to
meas tran boost_low  min boost from=$&ring_from to=$&ring_to
let boost_ring_mv = 1e3*(boost_high - boost_low)
let reference = {$rising}.v(xdut.xota.boostref)
meas tran reference_high max reference from=$&hold_start to=$&tend
meas tran reference_low  min reference from=$&hold_start to=$&tend
let boostref_ring_mv = 1e3*(reference_high - reference_low)

print overshoot_pct undershoot_pct rise_ns peak_ns settle_1pct_ns gain cm_ring_mv
print boost_ring_mv boostref_ring_mv

* Trim step in mid-hold, against the +20 mV run
alterparam level = $&small
alterparam trimend = 0
reset
tran 0.05n $tstop 0 2n
linearize
let last = cycles
meas tran hold_start when v(xdut.p2)=supply/2 rise=$&last
meas tran hold_end   when v(xdut.p2)=supply/2 fall=$&last
let tend = hold_end - 2n
let trim_response = v(outp) - v(outn) - {$rising}.v(outp) + {$rising}.v(outn)
meas tran trim_start when v(trim4)=supply/2 fall=1
meas tran trim_held find trim_response at=$&tend
let trim_unit = trim_response/trim_held
meas tran trim_peak max trim_unit from=$&trim_start to=$&tend
let trim_near = trim_peak - 1e-4
meas tran trim_tpeak when trim_unit=trim_near fall=1 from=$&trim_start
let dip_from = tend - 5n
let dip_from = (trim_tpeak + dip_from - abs(trim_tpeak - dip_from))/2
meas tran trim_dip min trim_unit from=$&dip_from to=$&tend
meas tran trim_t10 when trim_unit=0.1 cross=1 from=$&trim_start
meas tran trim_t90 when trim_unit=0.9 cross=1 from=$&trim_start
let trim_step_mv = 1e3*trim_held
let trim_overshoot_pct = 100*(trim_peak - 1)
let trim_undershoot_pct = 100*(1 - trim_dip)
let trim_rise_ns = (trim_t90 - trim_t10)*1e9
print trim_step_mv trim_overshoot_pct trim_undershoot_pct trim_rise_ns
alterparam trimend = $&supply

* Full scale, both signs
foreach sign 1 -1
  let swing = $sign*fs
  alterparam level = $&swing
  reset
  tran 0.05n $tstop 0 2n
  let last = cycles
  meas tran fs_start when v(xdut.p2)=supply/2 rise=$&last
  meas tran fs_end   when v(xdut.p2)=supply/2 fall=$&last
  let tend = fs_end - 2n
  let differential = v(outp) - v(outn)
  meas tran fs_held find differential at=$&tend
  meas tran fsp_held find v(outp) at=$&tend
  meas tran fsn_held find v(outn) at=$&tend
  if $sign = 1
    meas tran fs_peak max differential from=$&fs_start to=$&fs_end
    meas tran fsp_peak max v(outp) from=$&fs_start to=$&fs_end
    meas tran fsn_peak min v(outn) from=$&fs_start to=$&fs_end
    let fs_over_up_mv = 1e3*(fs_peak - fs_held)
    let fs_rise_p_mv = 1e3*(fsp_peak - fsp_held)
    let fs_fall_n_mv = 1e3*(fsn_held - fsn_peak)
    set upward = $curplot
  else
    meas tran fs_peak min differential from=$&fs_start to=$&fs_end
    meas tran fsp_peak min v(outp) from=$&fs_start to=$&fs_end
    meas tran fsn_peak max v(outn) from=$&fs_start to=$&fs_end
    let fs_over_down_mv = 1e3*(fs_held - fs_peak)
    let fs_fall_p_mv = 1e3*(fsp_held - fsp_peak)
    let fs_rise_n_mv = 1e3*(fsn_peak - fsn_held)
  end
end

* Worst of both signs
let fs_rise_p_mv = {$upward}.fs_rise_p_mv
let fs_fall_n_mv = {$upward}.fs_fall_n_mv
let over_up = {$upward}.fs_over_up_mv
let fs_overshoot_mv = (over_up + fs_over_down_mv + abs(over_up - fs_over_down_mv))/2
let fs_overshoot_pct = 100*fs_overshoot_mv/(1e3*fs)
let worst = (fs_rise_p_mv + fs_fall_n_mv + abs(fs_rise_p_mv - fs_fall_n_mv))/2
let worst = (worst + fs_fall_p_mv + abs(worst - fs_fall_p_mv))/2
let fs_side_overshoot_mv = (worst + fs_rise_n_mv + abs(worst - fs_rise_n_mv))/2
print fs_rise_p_mv fs_fall_n_mv fs_fall_p_mv fs_rise_n_mv
print fs_overshoot_mv fs_overshoot_pct fs_side_overshoot_mv
.endc
.end
