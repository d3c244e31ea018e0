* AZOT function bench: full-scale staircase through the whole macro
* ============================================================================
* function.spice   Staircase through the whole macro, held error and power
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
.param fclk  = 5e6
.param tclk  = {1/fclk}
.param fs    = 0.6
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

* Five levels of -FS to +FS differential, one a cycle, on a common mode of
* vicm, vicm - 0.1 V and vicm + 0.1 V in turn. The first level is also held
* for the three cycles that the reset synchroniser and the trim register
* take after reset.
vlevel level 0 pwl(0 {-fs}
+  {4*tclk+5n} {-fs}  {4*tclk+7n} {-fs/2}
+  {5*tclk+5n} {-fs/2}  {5*tclk+7n} 0
+  {6*tclk+5n} 0  {6*tclk+7n} {fs/2}
+  {7*tclk+5n} {fs/2}  {7*tclk+7n} {fs}
+  {8*tclk+5n} {fs}  {8*tclk+7n} {-fs}
+  {9*tclk+5n} {-fs}  {9*tclk+7n} {-fs/2}
+  {10*tclk+5n} {-fs/2}  {10*tclk+7n} 0
+  {11*tclk+5n} 0  {11*tclk+7n} {fs/2}
+  {12*tclk+5n} {fs/2}  {12*tclk+7n} {fs}
+  {13*tclk+5n} {fs}  {13*tclk+7n} {-fs}
+  {14*tclk+5n} {-fs}  {14*tclk+7n} {-fs/2}
+  {15*tclk+5n} {-fs/2}  {15*tclk+7n} 0
+  {16*tclk+5n} 0  {16*tclk+7n} {fs/2}
+  {17*tclk+5n} {fs/2}  {17*tclk+7n} {fs})
vshift shift 0 pwl(0 0
+  {8*tclk+5n} 0  {8*tclk+7n} -0.1
+  {13*tclk+5n} -0.1  {13*tclk+7n} 0.1)
binp  inp_src 0 v = {vicm} + v(shift) + v(level)/2
binn  inn_src 0 v = {vicm} + v(shift) - v(level)/2
rinp  inp_src inp 100
rinn  inn_src inn 100

* Trim code 16, reset released 10 ns into the first track
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vrst rst_n 0 pwl(0 0 10n 0 11n {vdd})

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut inp inn outp outn vcm vrefp vrefn clk trim0 trim1 trim2 trim3 trim4
+    rst_n ready vdd 0 azot
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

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
* the time of the default solver, and the figures do not move.
.options klu

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(xdut.xcore.cmref) v(outp) v(outn) v(inp_src) v(inn_src) v(vdd) v(vcm) v(vrefp) v(vrefn) v(ready)
+     i(vdd) i(vvcm) i(vvrefp) i(vvrefn)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Each level is read 90 % into its hold. The run is refused when the levels
* read do not reach both ends of full scale, or when ready is high before its
* 64 cycles. The maximum step is 2 ns, because every corner of the clock and
* level sources is a breakpoint that restarts ngspice from a short step, and
* the truncation error keeps it short through each edge. Against 0.25 ns it
* moves the held error by 15 uV and the power by less than 0.01 %, in half
* the time. A register edge missed at that step would leave code 0, 13 mV
* off.
.control
op
let start = v(xdut.xcore.cmref)
alterparam cmfb_start = $&start
reset
let stop = 18*tclk
set tstop = "$&stop"
tran 0.1n $tstop 0 2n
let differential = v(outp) - v(outn)
let driven = v(inp_src) - v(inn_src)

* held error of each level
let worst = 0
let lowest = 1
let highest = -1
let early = 0
let cycle = 3
while cycle < 18
  let tread = (cycle + 0.95) * tclk
  meas tran held find differential at=$&tread
  meas tran given find driven at=$&tread
  meas tran flag find v(ready) at=$&tread
  let error = abs(held - given)
  if error > worst
    let worst = error
  end
  if given < lowest
    let lowest = given
  end
  if given > highest
    let highest = given
  end
  if flag > 0.5*v(vdd)[0]
    let early = 1
  end
  let cycle = cycle + 1
end

* power from every supply and reference pin, at vicm
let supply = -(v(vdd)*i(vdd) + v(vcm)*i(vvcm) + v(vrefp)*i(vvrefp) + v(vrefn)*i(vvrefn))
let tstart = 3*tclk
let tend = 8*tclk
meas tran average avg supply from=$&tstart to=$&tend

let held_error_mv = worst * 1e3
let power_mw = average * 1e3
let lowest_mv = lowest * 1e3
let highest_mv = highest * 1e3
if early
  echo "error: ready was high within 18 cycles of reset"
  quit 1
end
if lowest > -fs + 1e-3
  echo "error: the lowest level read is $&lowest_mv mV, not -FS"
  quit 1
end
if highest < fs - 1e-3
  echo "error: the highest level read is $&highest_mv mV, not +FS"
  quit 1
end
print held_error_mv power_mw lowest_mv highest_mv
.endc
.end
