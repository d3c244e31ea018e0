* ============================================================================
* model_settling.spice   Hold-stage settling residue at each output level
* ============================================================================
* Included by bench/model.py after the corner's header, the cells and
* .param fclk.
.include spice/azot_core.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param tclk  = {1/fclk}
.param tlong = 200n
.csparam tclk   = {tclk}
.csparam tlong  = {tlong}
.csparam supply = {vdd}
.csparam common = {vicm}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd   0 {vdd}
.include bench/references.spice

* The clock and the input are written by the control block below.
vclk  clk_src 0 pwl(0 {vdd} 1 {vdd})
rclk  clk_src clk 200

vinp  inp_src 0 pwl(0 {vicm} 1 {vicm})
vinn  inn_src 0 pwl(0 {vicm} 1 {vicm})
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
* As in the thd bench, the run starts from the CMFB capacitors' settled
* charge.
.param cmfb_start = 0.7
.ic v(xdut.cmfb) = {cmfb_start} v(outp) = {vcm} v(outn) = {vcm}

* ----------------------------------------------------------------------------
* Simulator options
* ----------------------------------------------------------------------------
* The residue is a few microvolts, so the thd bench's tolerances are kept.
* With KLU the residues move by less than 0.1 uV at tt.
.options reltol=5e-5 abstol=5e-13 vntol=5e-7 chgtol=5e-15 klu

.save v(xdut.cmref) v(outp) v(outn)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Two normal cycles at the first level, then one track of tclk/2 and one
* hold stretched to tlong for each of the fifteen differential levels
* -0.7 to 0.7 V. Each hold is read where the thd bench reads it, 0.45 tclk
* after the clock falls, and again 5 ns before it ends. The input moves to
* the next level just after that read, so no step couples into a hold that
* is still read.
.control
op
let start = v(xdut.cmref)
alterparam cmfb_start = $&start
reset

let count = 15
let level = vector(count)*0.1 - 0.7
set reads = ( )
set finals = ( )

let low = 0
let high = supply
set clock = ( 0 $&high )
let first = level[0]/2
let pos = common + first
let neg = common - first
set inputp = ( 0 $&pos )
set inputn = ( 0 $&neg )

* warm-up
let t = 0
let cycle = 0
while cycle < 2
  let fall = t + tclk/2
  let fall_end = fall + 1n
  let rise = t + tclk
  let rise_end = rise + 1n
  set clock = ( $clock $&fall $&high $&fall_end $&low $&rise $&low $&rise_end $&high )
  let t = rise
  let cycle = cycle + 1
end

* stretched holds
let k = 0
while k < count
  let fall = t + tclk/2
  let fall_end = fall + 1n
  let rise = fall + tlong
  let rise_end = rise + 1n
  set clock = ( $clock $&fall $&high $&fall_end $&low $&rise $&low $&rise_end $&high )
  let early_at = fall + 0.45*tclk
  let final_at = rise - 5n
  set reads = ( $reads $&early_at )
  set finals = ( $finals $&final_at )
  if k < count - 1
    let move = rise - 4n
    let move_end = rise - 2n
    let half = level[k]/2
    let next = level[k+1]/2
    let pos = common + half
    let neg = common - half
    let pos_next = common + next
    let neg_next = common - next
    set inputp = ( $inputp $&move $&pos $&move_end $&pos_next )
    set inputn = ( $inputn $&move $&neg $&move_end $&neg_next )
  end
  let t = rise
  let k = k + 1
end
let stop = t + tclk/4
alter @vclk[pwl] = [ $clock ]
alter @vinp[pwl] = [ $inputp ]
alter @vinn[pwl] = [ $inputn ]

set tstop = "$&stop"
tran 0.1n $tstop 0 2n
let differential = v(outp) - v(outn)

* The vectors above belong to the operating point's plot, so the reads
* come from the lists. A measure keeps about seven digits, so the early
* read is taken on the output less its final value. A failed measure keeps
* the value it replaces, so a missed read shows as a residue of a megavolt.
let index = 1
while index <= 15
  set n = "$&index"
  let final = 0
  let early = 1e6
  meas tran final find differential at=$finals[$n]
  let residual = differential - final
  meas tran early find residual at=$reads[$n]
  let settle_level_v_{$n} = final
  let settle_error_v_{$n} = early
  print settle_level_v_{$n} settle_error_v_{$n}
  let index = index + 1
end
.endc
