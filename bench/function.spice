* AZOT function bench: full-scale staircase through the whole circuit
* ============================================================================
* function.spice   Staircase through the whole circuit, held error and power
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/azot_core.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param fclk  = 5e6
.param tclk  = {1/fclk}
.param fs    = 0.6
.csparam tclk = {tclk}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd   0 {vdd}
vvcm   vcm   0 {vcm}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}

* Clock high is track, every falling edge samples.
vclk  clk_src 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk  clk_src clk 200

* Five levels of -FS to +FS differential, two cycles each after two more
* at the first level.
vinp  inp_src 0 pwl(0 {vicm-fs/2}
+  {2*tclk+5n} {vicm-fs/2}  {2*tclk+7n} {vicm-fs/4}
+  {4*tclk+5n} {vicm-fs/4}  {4*tclk+7n} {vicm}
+  {6*tclk+5n} {vicm}       {6*tclk+7n} {vicm+fs/4}
+  {8*tclk+5n} {vicm+fs/4}  {8*tclk+7n} {vicm+fs/2})
vinn  inn_src 0 pwl(0 {vicm+fs/2}
+  {2*tclk+5n} {vicm+fs/2}  {2*tclk+7n} {vicm+fs/4}
+  {4*tclk+5n} {vicm+fs/4}  {4*tclk+7n} {vicm}
+  {6*tclk+5n} {vicm}       {6*tclk+7n} {vicm-fs/4}
+  {8*tclk+5n} {vicm-fs/4}  {8*tclk+7n} {vicm-fs/2})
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
xdut inp inn outp outn vcm vrefp vrefn clk trim0 trim1 trim2 trim3 trim4 vdd 0
+    azot_core
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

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
.save v(xdut.cmref) v(outp) v(outn) v(inp_src) v(inn_src) v(vdd) v(vcm) v(vrefp) v(vrefn)
+     i(vdd) i(vvcm) i(vvrefp) i(vvrefn)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
op
let start = v(xdut.cmref)
alterparam cmfb_start = $&start
reset
let stop = 12*tclk
set tstop = "$&stop"
tran 0.1n $tstop
let differential = v(outp) - v(outn)
let driven = v(inp_src) - v(inn_src)

* held error, read 90 % into the second hold of each level
let worst = 0
let level = 0
while level < 5
  let tread = (2*level + 3.5 + 0.45) * tclk
  meas tran held find differential at=$&tread
  meas tran given find driven at=$&tread
  let error = abs(held - given)
  if error > worst
    let worst = error
  end
  let level = level + 1
end
let held_error_mv = worst * 1e3

* power from every supply and reference pin
let supply = -(v(vdd)*i(vdd) + v(vcm)*i(vvcm) + v(vrefp)*i(vvrefp) + v(vrefn)*i(vvrefn))
let tstart = 2*tclk
let tstop = 12*tclk
meas tran power avg supply from=$&tstart to=$&tstop
let power_mw = power * 1e3

print held_error_mv power_mw
.endc
.end
