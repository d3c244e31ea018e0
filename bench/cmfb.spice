* AZOT cmfb bench: output common mode with input common-mode steps
* ============================================================================
* cmfb.spice   Output common mode at the end of every hold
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
.param fin    = {7*fclk/64}
.param cycles = 14
.csparam tclk   = {tclk}
.csparam cycles = {cycles}
.csparam target = {vcm}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd   0 {vdd}
.include bench/references.spice

vclk  clk_src 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk  clk_src clk 200

* Full-scale sine on a common mode that steps up 100 mV and back, then
* down 100 mV and back, each step in a track phase.
vcmi  cmi 0 pwl(0 {vicm}  {3*tclk+5n} {vicm}  {3*tclk+7n} {vicm+0.1}
+  {6*tclk+5n} {vicm+0.1}  {6*tclk+7n} {vicm}  {8*tclk+5n} {vicm}  {8*tclk+7n} {vicm-0.1}
+  {11*tclk+5n} {vicm-0.1}  {11*tclk+7n} {vicm})
vsigp inp_src cmi sin(0  {fs/2} {fin})
vsign inn_src cmi sin(0 {-fs/2} {fin})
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
* Initial state
* ----------------------------------------------------------------------------
* The CMFB capacitors hold the common mode as charge, which an operating
* point cannot find. The run starts from the state that the loop settles to
* under the sample's mismatch: Cc holds cmref - vcm, as Cr refreshes it, and
* the outputs sit off vcm by the gap between the sinks' gate voltage in hold
* and cmref. That gap is read from one cycle started at the replica level.
.param cmfb_start = 0.7
.param out_start  = {vcm}
.ic v(xdut.cmfb) = {cmfb_start} v(outp) = {out_start} v(outn) = {out_start}

* ----------------------------------------------------------------------------
* Simulator options
* ----------------------------------------------------------------------------
* The common mode is read to a few microvolts. At the default tolerances it
* moves by 0.4 mV between a fixed 0.1 ns step and steps of up to 2 ns. At
* these values the two agree within 15 uV, and halving the values again
* moves it by 2 uV.
.options klu reltol=5e-5 abstol=5e-13 vntol=5e-7 chgtol=5e-15

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(xdut.cmref) v(xdut.cmfb) v(outp) v(outn) v(vcm)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* The common mode is read 2 ns before the end of every hold after the first.
.control
op
let replica = v(xdut.cmref)
alterparam cmfb_start = $&replica
reset

* Sinks' gate voltage at the end of the first hold
set tfirst = "$&tclk"
tran 0.1n $tfirst 0 2n
let tread = tclk - 2n
meas tran gate find v(xdut.cmfb) at=$&tread
meas tran reference find v(xdut.cmref) at=$&tread
let gap = (gate - reference) * 1e3
set gap_mv = "$&gap"
let settled = target + gate - reference
alterparam cmfb_start = $&gate
alterparam out_start = $&settled
reset

* Steps from the settled state
let stop = cycles * tclk
set tstop = "$&stop"
tran 0.1n $tstop 0 2n
let common = (v(outp) + v(outn)) / 2 - v(vcm)
let worst = 0
let cycle = 1
while cycle < cycles
  let tread = (cycle + 1) * tclk - 2n
  meas tran error find common at=$&tread
  if abs(error) > worst
    let worst = abs(error)
  end
  let cycle = cycle + 1
end
let cm_error_mv = worst * 1e3
let replica_error_mv = $gap_mv
print cm_error_mv replica_error_mv
.endc
.end
