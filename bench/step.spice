* AZOT step bench: full-scale step, error 90 % into hold
* ============================================================================
* step.spice   Full-scale step settling at three input common modes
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
.param fs     = 0.6
.param shift  = 0
.param tlong  = 300n
.csparam tclk  = {tclk}
.csparam tlong = {tlong}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd   0 {vdd}
.include bench/references.spice

* Two normal cycles, then a track phase and a hold stretched to tlong.
vclk  clk_src 0 pwl(0 {vdd}
+  {tclk/2} {vdd}  {tclk/2+1n} 0  {tclk} 0  {tclk+1n} {vdd}
+  {3*tclk/2} {vdd}  {3*tclk/2+1n} 0  {2*tclk} 0  {2*tclk+1n} {vdd}
+  {5*tclk/2} {vdd}  {5*tclk/2+1n} 0  {5*tclk/2+tlong} 0  {5*tclk/2+tlong+1n} {vdd})
rclk  clk_src clk 200

* -FS for the first two samples, +FS for the stretched one
vinp  inp_src 0 pwl(0 {vicm+shift-fs/2}  {2*tclk+5n} {vicm+shift-fs/2}  {2*tclk+7n} {vicm+shift+fs/2})
vinn  inn_src 0 pwl(0 {vicm+shift+fs/2}  {2*tclk+5n} {vicm+shift+fs/2}  {2*tclk+7n} {vicm+shift-fs/2})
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
xdut inp inn outp outn vcm vrefp vrefn clk p1 trim0 trim1 trim2 trim3 trim4 vdd 0
+    azot_core
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ----------------------------------------------------------------------------
* Step control
* ----------------------------------------------------------------------------
* ngspice has no maximum step that changes with time, so vwin lets a
* 1.35 GHz sine onto a 1 pF capacitor that nothing else sees, and the
* trapezoidal error of that charge holds the step near 0.1 ns from 1 ns
* before to 8 ns after each clock edge. Elsewhere the maximum step is 2 ns.
.param fpace = 1.35e9
vwin  window 0 pulse(0 1 {tclk/2-1n} 0.5n 0.5n 8n {tclk/2} 5)
bpace pace   0 v = v(window)*sin(6.2831853*fpace*time)
cpace pace   0 1p

* ----------------------------------------------------------------------------
* Simulator options
* ----------------------------------------------------------------------------
* KLU takes a fifth off the run time. The held values move by 10 uV, as
* they do when the step is halved, and the settling error by under 1 uV.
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
.save v(xdut.cmref) v(outp) v(outn)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* The held value at 90 % of a normal hold is compared with the value at the
* end of the stretched hold, at vicm, vicm - 0.1 V and vicm + 0.1 V. From
* 200 ns into the stretched hold the output stays within 0.1 uV of its
* final value at every corner but ff_hot, where leakage makes it droop by
* 4 uV/us, so 300 ns is long enough.
.control
op
let start = v(xdut.cmref)
alterparam cmfb_start = $&start
reset
let stop = 2.5*tclk + tlong
set tstop = "$&stop"
set worst = 0
set first = 1
foreach offset 0 -0.1 0.1
  alterparam shift = $offset
  reset
  tran 0.1n $tstop 0 2n
  let differential = v(outp) - v(outn)
  let tread = 2.5*tclk + 0.45*tclk
  let tfinal = 2.5*tclk + tlong - 5n
  * A failed measure keeps the value it replaces, so a missed read shows as
  * an error of two million volts.
  let early = 1e6
  let final = -1e6
  meas tran early find differential at=$&tread
  meas tran final find differential at=$&tfinal
  let error = abs(early - final)

  * waveform at vicm for the datasheet
  if $first
    wrdata step_wave.txt differential
    set first = 0
  end
  if error > $worst
    set worst = "$&error"
  end
end
let settle_error_mv = $worst * 1e3
print settle_error_mv
.endc
.end
