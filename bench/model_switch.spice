* ============================================================================
* model_switch.spice   Input switch on-resistance and sampling load
* ============================================================================
* Included by bench/model.py after the corner's header and cells.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param tclk  = {1/fclk}
.param itest = 100u
.param vcmx  = 0.45
.csparam tclk   = {tclk}
.csparam itest  = {itest}
.csparam supply = {vdd}
.csparam common = {vicm}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
* The switch is on in the second half of every cycle. The first on phase
* is a warm-up, and the input steps in the off phases to the nine levels
* 0.5 to 1.3 V for the next nine.
vdd   vdd 0 {vdd}

von   on_src  0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
vonb  onb_src 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
ron   on_src  on  200
ronb  onb_src onb 200

vin   in_src 0 pwl(0 {vicm}
+  {1.2*tclk} {vicm} {1.2*tclk+2n} 0.5
+  {2.2*tclk} 0.5    {2.2*tclk+2n} 0.6
+  {3.2*tclk} 0.6    {3.2*tclk+2n} 0.7
+  {4.2*tclk} 0.7    {4.2*tclk+2n} 0.8
+  {5.2*tclk} 0.8    {5.2*tclk+2n} 0.9
+  {6.2*tclk} 0.9    {6.2*tclk+2n} 1.0
+  {7.2*tclk} 1.0    {7.2*tclk+2n} 1.1
+  {8.2*tclk} 1.1    {8.2*tclk+2n} 1.2
+  {9.2*tclk} 1.2    {9.2*tclk+2n} 1.3)
rin   in_src vin 100

* Test current from vin to the bottom plate, in the second half of each
* on phase only
iload bot_p 0 pulse(0 {itest} {0.75*tclk} 2n 2n {0.2*tclk} {tclk})

* AC probes of the bottom plates, silent in the transient
iprobe 0 bot_p dc 0 ac 1
vbotn  bot_n 0 dc {vicm} ac 1

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
* The bottom plate carries its sampling capacitor, the flip-around switch
* (off, on the output common mode) and the core's wiring estimate. The top
* plates sit on ideal sources at vcmx, as they do in track.
xdut   vin bot_p on onb vdd 0               azot_bootstrap
xfa    fa_in bot_p off offb vdd 0           azot_bootstrap
xcs    top_p bot_p top_n bot_n 0            azot_sampcap
cw_bot bot_p 0 10f

vfa    fa_in 0 {vcm}
voff   off   0 0
voffb  offb  0 {vdd}
vtopp  top_p 0 {vcmx}
vtopn  top_n 0 {vcmx}

* DC path for the bottom plate with the switch off, 1 Gohm against about
* 16 kohm of the capacitors at the probe frequency
rbleed bot_p vin 1g noisy=0

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(vin) v(bot_p) v(bot_n) v(on) i(vtopp) i(vtopn)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Capacitances come from the current into the top-plate sources at 10 MHz.
* Each Ron window is taken from the rising edge of on at the cell, as in the
* bootstrap bench, and starts from a value that a measure must replace.
.control
ac lin 1 10meg 10meg
let omega = 2*pi*10e6
let c_bottom_f = real(imag(1/v(bot_p))/omega)
let cs_p_f = real(imag(i(vtopp)/v(bot_p))/omega)
let cs_n_f = real(imag(i(vtopn)/v(bot_n))/omega)
print c_bottom_f cs_p_f cs_n_f

let stop = 10*tclk
set tstop = "$&stop"
tran 0.05n $tstop
let drop = v(vin) - v(bot_p)
let half = supply / 2
set levels = ( 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 )
let cycle = 0
while cycle < 9
  let cycle = cycle + 1
  set k = "$&cycle"
  set level = $levels[$k]
  let rising = cycle + 1
  let edge = 1e9
  meas tran edge when v(on)=$&half rise=$&rising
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
  let ron_ohm_{$k} = (loaded - offset) / itest
  let ron_level_v_{$k} = given
  print ron_level_v_{$k} ron_ohm_{$k}
end
.endc
