* AZOT codetime bench: trim code arrival against the flip-around switches
* ============================================================================
* codetime.spice   Trim code arrival at the DAC against p2
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/azot_core.spice
.include spice/azot.spice
.include build/netlist/azot_ctrl.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* Reset is released in the first track, the synchroniser takes the first
* two p1 edges, the third takes code 31 and the fourth code 0, so every
* bit rises once and falls once.
.param fclk  = 5e6
.param tclk  = {1/fclk}
.csparam tclk = {tclk}
.csparam half = {vdd/2}
.csparam high = {vdd}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd   0 {vdd}
.include bench/references.spice

vclk  clk_src 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk  clk_src clk 200

vinp  inp_src 0 {vicm}
vinn  inn_src 0 {vicm}
rinp  inp_src inp 100
rinn  inn_src inn 100

* Code pins move in the middle of a hold, far from every edge
vtrim trim_pins 0 pwl(0 {vdd}  {3.75*tclk} {vdd}  {3.75*tclk+1n} 0)
rt4 trim_pins trim4 1
rt3 trim_pins trim3 1
rt2 trim_pins trim2 1
rt1 trim_pins trim1 1
rt0 trim_pins trim0 1
vrst rst_n 0 pwl(0 0 10n 0 11n {vdd})

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut inp inn outp outn vcm vrefp vrefn clk trim0 trim1 trim2 trim3 trim4
+    rst_n ready vdd 0 azot
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ----------------------------------------------------------------------------
* Channel probes
* ----------------------------------------------------------------------------
.include bench/switch_probe.spice

* flip-around switches on p2
xpsfa_p xdut.xcore.xsfa_p.gate outp xdut.xcore.bot_p probe w=6
xpsfa_n xdut.xcore.xsfa_n.gate outn xdut.xcore.bot_n probe w=6

* ----------------------------------------------------------------------------
* Step control
* ----------------------------------------------------------------------------
* ngspice has no maximum step that changes with time, so the step is held
* short around edges 3 and 4 by truncation error instead. From 2 ns before
* each of those clock edges and half-cycles to 12.5 ns after it, vwin lets a
* 6 GHz sine onto a 1 pF capacitor that nothing else sees, and the
* trapezoidal error of that charge keeps the step near 20 ps. Breakpoints
* would do it more plainly, but each one restarts the step in first order,
* and dense breakpoints moved these figures by up to 0.2 ns.
.param fpace = 6e9
vwin  window 0 pulse(0 1 {3*tclk-2n} 0.5n 0.5n 14n {tclk/2})
bpace pace   0 v = v(window)*sin(6.2831853*fpace*time)
cpace pace   0 1p

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
* The CMFB capacitors hold the common mode as charge, which an operating
* point cannot find. The run starts from their settled state: cmfb at the
* replica level and both outputs at vcm.
.param cmfb_start = 0.7
.ic v(xdut.xcore.cmfb) = {cmfb_start} v(outp) = {vcm} v(outn) = {vcm}

* ----------------------------------------------------------------------------
* Simulator options
* ----------------------------------------------------------------------------
* KLU solves the macro, with the routed azot_ctrl as kit cells, in 60 % of
* the time of the default solver, and the figures move by 2 ps.
.options klu

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(xdut.xcore.cmref) v(xdut.code0) v(xdut.code1) v(xdut.code2)
+     v(xdut.code3) v(xdut.code4)
+     i(v.xpsfa_p.vdrain) i(v.xpsfa_n.vdrain) i(v.xpsfa_p.vtwin) i(v.xpsfa_n.vtwin)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* At each code edge the figures are the time from the last flip-around
* switch off to the last code bit at the DAC crossing half supply, and from
* that bit to the first flip-around switch on in the next hold. Outside the
* windows of vwin the maximum step is 1 ns. The figures then lie within 7 ps
* of a run at a fixed 20 ps maximum step, at tt and ff_cold, where a fixed
* 50 ps step leaves them up to 40 ps off.
.control
op
let start = v(xdut.xcore.cmref)
alterparam cmfb_start = $&start
reset
let stop = 4.6*tclk
set tstop = "$&stop"
tran 10p $tstop 0 1n

let sfa_p = i(v.xpsfa_p.vtwin) - i(v.xpsfa_p.vdrain)
let sfa_n = i(v.xpsfa_n.vtwin) - i(v.xpsfa_n.vdrain)

let after_worst = 1e3
let before_worst = 1e3
let missed = 0
foreach edge 3 4
  let tfrom = $edge*tclk - 5n
  let tnext = ($edge + 0.5)*tclk - 5n
  let tsettled = $edge*tclk + 20n

  * flip-around switches
  * A failed measure keeps its old value, so each is cleared first.
  let sfa_p_off = 0
  let sfa_n_off = 0
  let sfa_p_on = 0
  let sfa_n_on = 0
  meas tran sfa_p_off when sfa_p=ion_boot fall=1 from=$&tfrom
  meas tran sfa_n_off when sfa_n=ion_boot fall=1 from=$&tfrom
  meas tran sfa_p_on  when sfa_p=ion_boot rise=1 from=$&tnext
  meas tran sfa_n_on  when sfa_n=ion_boot rise=1 from=$&tnext
  if sfa_p_off < tfrom or sfa_n_off < tfrom or sfa_p_on < tnext or sfa_n_on < tnext
    let missed = missed + 1
    echo Error: a flip-around switch edge was not found after edge $edge
  end
  let p2_off_last = (sfa_p_off + sfa_n_off + abs(sfa_p_off - sfa_n_off))/2
  let p2_on_first = (sfa_p_on + sfa_n_on - abs(sfa_p_on - sfa_n_on))/2

  * code bits at the DAC, rising at edge 3 and falling at edge 4
  let code_last = 0
  foreach bit 0 1 2 3 4
    let crossing = 0
    if $edge = 3
      meas tran crossing when v(xdut.code$bit)=half rise=1 from=$&tfrom
      let expected = high
    else
      meas tran crossing when v(xdut.code$bit)=half fall=1 from=$&tfrom
      let expected = 0
    end
    meas tran level find v(xdut.code$bit) at=$&tsettled
    if abs(level - expected) > 0.1*high
      let missed = missed + 1
      echo Error: code bit $bit is at $&level V after edge $edge
    end
    if crossing < tfrom
      let missed = missed + 1
      echo Error: code bit $bit did not cross half supply after edge $edge
    end
    let code_last = (code_last + crossing + abs(code_last - crossing))/2
  end

  let after = (code_last - p2_off_last)*1e9
  let before = (p2_on_first - code_last)*1e9
  let after_$edge = after
  let before_$edge = before
  let after_worst = (after_worst + after - abs(after_worst - after))/2
  let before_worst = (before_worst + before - abs(before_worst - before))/2
end

if missed > 0
  echo Error: $&missed code bits missed their edge
  quit 1
end
let code_after_p2_ns = after_worst
let code_before_p2_ns = before_worst
print code_after_p2_ns code_before_p2_ns after_3 after_4 before_3 before_4
.endc
.end
