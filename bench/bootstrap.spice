* AZOT bootstrap bench: on-resistance of the input switch
* ============================================================================
* bootstrap.spice   On-resistance at three input levels
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param fclk  = 5e6
.param tclk  = {1/fclk}
.param itest = 100u
.csparam tclk   = {tclk}
.csparam itest  = {itest}
.csparam supply = {vdd}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
* The switch is off in the first half of every cycle, so the boost
* capacitor charges before each on phase. The first on phase is a warm-up,
* and the input steps in the off phases to 0.5, 0.9 and 1.3 V for the next
* three.

vdd   vdd 0 {vdd}

von   on_src  0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
vonb  onb_src 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
ron   on_src  on  200
ronb  onb_src onb 200

vin   in_src 0 pwl(0 0.9
+  {1.2*tclk} 0.9  {1.2*tclk+2n} 0.5
+  {2.2*tclk} 0.5  {2.2*tclk+2n} 0.9
+  {3.2*tclk} 0.9  {3.2*tclk+2n} 1.3)
rin   in_src vin 100

* The test current flows from vin to vout only in the second half of each
* on phase. The first half gives the offset with no current.
iload vout 0 pulse(0 {itest} {0.75*tclk} 2n 2n {0.2*tclk} {tclk})

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut  vin vout on onb vdd 0  azot_bootstrap
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(vin) v(vout) v(on) v(in_src)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Windows are taken from the rising edge of on at the cell. Each measure
* starts from a value that fails the row, so a measure that finds nothing
* cannot pass.
.control
set num_threads=1
let stop = 4*tclk
set tstop = "$&stop"
tran 0.05n $tstop

let drop = v(vin) - v(vout)
let half = supply / 2
set worst = 0
set names = ( ron_050_ohm ron_090_ohm ron_130_ohm )
set levels = ( 0.5 0.9 1.3 )
set rises = ( 2 3 4 )
foreach cycle 1 2 3
  set level = $levels[$cycle]
  set name = $names[$cycle]
  let edge = 1e9
  meas tran edge when v(on)=$&half rise=$rises[$cycle]
  let quiet_from = edge + 0.1*tclk
  let quiet_to   = edge + 0.2*tclk
  let load_from  = edge + 0.35*tclk
  let load_to    = edge + 0.45*tclk
  let offset = 1e3
  let loaded = -1e3
  let given = -1
  meas tran offset avg drop from=$&quiet_from to=$&quiet_to
  meas tran loaded avg drop from=$&load_from to=$&load_to
  meas tran given avg v(vin) from=$&quiet_from to=$&quiet_to
  let resistance = (loaded - offset) / itest
  if abs(given - $level) > 5e-3
    echo "error: input read $&given V where $level V was driven"
    let resistance = 1e6
  end
  if resistance > $worst
    set worst = "$&resistance"
  end
  let $name = resistance
end

let ron_ohm = $worst
print ron_050_ohm ron_090_ohm ron_130_ohm ron_ohm
.endc

.end
