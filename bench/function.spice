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
.param shift = 0
.csparam tclk = {tclk}
.csparam fs   = {fs}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd   0 {vdd}
.include bench/references.spice

* Clock high is track, every falling edge samples.
vclk  clk_src 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk  clk_src clk 200

* Five levels of -FS to +FS differential, two cycles each, on a common mode
* of vicm + shift.
vinp  inp_src 0 pwl(0 {vicm+shift-fs/2}
+  {2*tclk+5n} {vicm+shift-fs/2}  {2*tclk+7n} {vicm+shift-fs/4}
+  {4*tclk+5n} {vicm+shift-fs/4}  {4*tclk+7n} {vicm+shift}
+  {6*tclk+5n} {vicm+shift}       {6*tclk+7n} {vicm+shift+fs/4}
+  {8*tclk+5n} {vicm+shift+fs/4}  {8*tclk+7n} {vicm+shift+fs/2})
vinn  inn_src 0 pwl(0 {vicm+shift+fs/2}
+  {2*tclk+5n} {vicm+shift+fs/2}  {2*tclk+7n} {vicm+shift+fs/4}
+  {4*tclk+5n} {vicm+shift+fs/4}  {4*tclk+7n} {vicm+shift}
+  {6*tclk+5n} {vicm+shift}       {6*tclk+7n} {vicm+shift-fs/4}
+  {8*tclk+5n} {vicm+shift-fs/4}  {8*tclk+7n} {vicm+shift-fs/2})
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
* Each level is read 90 % into its second hold, at vicm, vicm - 0.1 V and
* vicm + 0.1 V. The run is refused when the levels read do not reach both
* ends of full scale.
.control
op
let start = v(xdut.cmref)
alterparam cmfb_start = $&start
reset
let stop = 10*tclk
set tstop = "$&stop"
set worst = 0
set lowest = 1
set highest = -1
set power = 0
set first = 1
foreach offset 0 -0.1 0.1
  alterparam shift = $offset
  reset
  tran 0.1n $tstop
  let differential = v(outp) - v(outn)
  let driven = v(inp_src) - v(inn_src)

  * held error of each level
  let level = 0
  while level < 5
    let tread = (2*level + 1.95) * tclk
    meas tran held find differential at=$&tread
    meas tran given find driven at=$&tread
    let error = abs(held - given)
    if error > $worst
      set worst = "$&error"
    end
    if given < $lowest
      set lowest = "$&given"
    end
    if given > $highest
      set highest = "$&given"
    end
    let level = level + 1
  end

  * power from every supply and reference pin, at vicm
  if $first
    let supply = -(v(vdd)*i(vdd) + v(vcm)*i(vvcm) + v(vrefp)*i(vvrefp) + v(vrefn)*i(vvrefn))
    let tstart = 2*tclk
    let tend = 10*tclk
    meas tran average avg supply from=$&tstart to=$&tend
    set power = "$&average"
    set first = 0
  end
end

let held_error_mv = $worst * 1e3
let power_mw = $power * 1e3
let lowest_mv = $lowest * 1e3
let highest_mv = $highest * 1e3
if $lowest > -fs + 1e-3
  echo "error: the lowest level read is $&lowest_mv mV, not -FS"
else
  if $highest < fs - 1e-3
    echo "error: the highest level read is $&highest_mv mV, not +FS"
  else
    print held_error_mv power_mw lowest_mv highest_mv
  end
end
.endc
.end
