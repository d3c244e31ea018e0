* AZOT powerup bench: whole core from every node at zero
* ============================================================================
* powerup.spice   Cycles from supply up to every hold in limits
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
.param tramp  = 1u
* 33 holds reach one past the 32 that the row allows.
.param holds  = 33
.param cmfb_start = 0
.csparam tclk   = {tclk}
.csparam tramp  = {tramp}
.csparam holds  = {holds}
.csparam supply = {vdd}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
* The converter's buffer comes up with the same supply, so its levels ramp
* with vdd behind the same 50 ohm and decoupling as in bench/references.spice.
vdd     vdd       0 pwl(0 0 {tramp} {vdd})
vvcm    vcm_buf   0 pwl(0 0 {tramp} {vcm})
vvrefp  vrefp_buf 0 pwl(0 0 {tramp} {vrefp})
vvrefn  vrefn_buf 0 pwl(0 0 {tramp} {vrefn})
rvcm    vcm_buf   vcm   50
rvrefp  vrefp_buf vrefp 50
rvrefn  vrefn_buf vrefn 50
xdvcm   vcm   0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xdvrefp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xdvrefn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

vclk  clk_src 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk  clk_src clk 200

* Levels -FS, -FS/2, 0, +FS/2 and +FS in turn, one a cycle, each set in track
vlevel level 0 pwl(0 {-fs}  7n {-fs}
+  {tclk+5n} {-fs}       {tclk+7n} {-fs/2}
+  {2*tclk+5n} {-fs/2}   {2*tclk+7n} 0
+  {3*tclk+5n} 0         {3*tclk+7n} {fs/2}
+  {4*tclk+5n} {fs/2}    {4*tclk+7n} {fs}
+  {5*tclk+5n} {fs}      {5*tclk+7n} {-fs}) r=7n
binp  inp_src 0 v = {vicm} + v(level)/2
binn  inn_src 0 v = {vicm} - v(level)/2
rinp  inp_src inp 100
rinn  inn_src inn 100

* Trim code 16
vt4 trim4 0 pwl(0 0 {tramp} {vdd})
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
* The CMFB capacitors settle to a common mode that depends on how finely each
* switch edge is stepped, so the step is held near 0.1 ns from 1 ns before
* to 5 ns after every clock edge. ngspice has no maximum step that changes
* with time, and breakpoints restart the step in first order, so vwin lets a
* 1.35 GHz sine onto a 1 pF capacitor that nothing else sees, and the
* trapezoidal error of that charge sets the step.
.param fpace = 1.35e9
vwin  window 0 pulse(0 1 {tclk/2-1n} 0.5n 0.5n 5n {tclk/2})
bpace pace   0 v = v(window)*sin(6.2831853*fpace*time)
cpace pace   0 1p

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
* No operating point: every node starts at zero. The second run starts the
* CMFB node at the full supply instead, its worst charge.
.ic v(xdut.cmfb) = {cmfb_start}

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(outp) v(outn) v(level) v(vcm)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Hold k is the k-th hold after the supply reaches vdd. Its held error is
* read 90 % into the hold and its common mode 2 ns before the hold ends.
* The figure is the number of the last hold that misses either limit, plus
* one, so it is zero when every hold is in limits. Outside the windows of
* vwin the maximum step is 2 ns. Against a fixed 0.1 ns step the settled
* holds move by 20 uV in held error and 0.1 mV in common mode.
.control
let stop = (ceil(tramp/tclk) + holds) * tclk
set tstop = "$&stop"
set worst = 0
foreach start 0 $&supply
  alterparam cmfb_start = $start
  reset
  tran 0.1n $tstop 0 2n uic
  let first = ceil(tramp/tclk)
  let differential = v(outp) - v(outn)
  let common = (v(outp) + v(outn))/2 - v(vcm)
  let count = 0
  let hold = 0
  while hold < holds
    let tread = (first + hold + 0.95) * tclk
    let tcommon = (first + hold + 1) * tclk - 2n
    let tlevel = (first + hold + 0.25) * tclk
    meas tran held find differential at=$&tread
    meas tran given find v(level) at=$&tlevel
    meas tran drift find common at=$&tcommon
    if abs(held - given) > 3e-3
      let count = hold + 1
    end
    if abs(drift) > 15e-3
      let count = hold + 1
    end
    let hold = hold + 1
  end
  echo "cmfb start $start V: $&count holds"
  if count > $worst
    set worst = "$&count"
  end
end
let cycles = $worst
print cycles
.endc
.end
