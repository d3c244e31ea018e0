* AZOT powerup_ready bench: whole macro from zero to ready
* ============================================================================
* powerup_ready.spice   Holds from supply up to valid output and ready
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
.param fclk   = 5e6
.param tclk   = {1/fclk}
.param fs     = 0.6
.param tramp  = 1u
.param holds  = 68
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

* Reset held until the supply is up
vrst rst_n 0 pwl(0 0 {tramp+10n} 0 {tramp+11n} {vdd})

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
* No operating point: every node starts at zero. The second run starts the
* CMFB node at the full supply instead, its worst charge.
.ic v(xdut.xcore.cmfb) = {cmfb_start}

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(outp) v(outn) v(level) v(vcm) v(ready)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Hold k is the k-th hold after the supply reaches vdd. Its held error is
* read 90 % into the hold and its common mode 2 ns before the hold ends.
* cycles is the number of the last hold that misses either limit, plus one,
* so it is zero when every hold is in limits. ready_cycles is the first hold
* with ready high, and every hold from there on must be in limits.
.control
let stop = (ceil(tramp/tclk) + holds) * tclk
set tstop = "$&stop"
set worst = 0
set ready_first = 1e9
set late = 0
foreach start 0 $&supply
  alterparam cmfb_start = $start
  reset
  tran 0.1n $tstop uic
  let first = ceil(tramp/tclk)
  let differential = v(outp) - v(outn)
  let common = (v(outp) + v(outn))/2 - v(vcm)
  let count = 0
  let rose = 1e9
  let missed = 0
  let hold = 0
  while hold < holds
    let tread = (first + hold + 0.95) * tclk
    let tcommon = (first + hold + 1) * tclk - 2n
    let tlevel = (first + hold + 0.25) * tclk
    meas tran held find differential at=$&tread
    meas tran given find v(level) at=$&tlevel
    meas tran drift find common at=$&tcommon
    meas tran flag find v(ready) at=$&tread
    let bad = 0
    if abs(held - given) > 3e-3
      let bad = 1
    end
    if abs(drift) > 15e-3
      let bad = 1
    end
    if bad
      let count = hold + 1
    end
    if flag > supply/2
      if rose > hold
        let rose = hold
      end
      if bad
        let missed = missed + 1
      end
    end
    let hold = hold + 1
  end
  echo "cmfb start $start V: $&count holds, ready from hold $&rose, $&missed missed after ready"
  if count > $worst
    set worst = "$&count"
  end
  if rose < $ready_first
    set ready_first = "$&rose"
  end
  if missed > $late
    set late = "$&missed"
  end
end
if $ready_first > holds
  echo "error: ready never rose within $&holds holds"
  quit 1
end
let cycles = $worst
let ready_cycles = $ready_first
let missed_after_ready = $late
print cycles ready_cycles missed_after_ready
.endc
.end
