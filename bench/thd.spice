* AZOT thd bench: coherent full-scale sine at bin 31 of 64
* ============================================================================
* thd.spice   Full-scale sine, 64 held samples for the spectrum
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/azot_core.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param fclk    = 5e6
.param tclk    = {1/fclk}
.param fs      = 0.6
.param fin     = {31*fclk/64}
.param warmup  = 2
.csparam tclk   = {tclk}
.csparam warmup = {warmup}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd   0 {vdd}
.include bench/references.spice

vclk  clk_src 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk  clk_src clk 200

vinp  inp_src 0 sin({vicm}  {fs/2} {fin} 0 0 20)
vinn  inn_src 0 sin({vicm} {-fs/2} {fin} 0 0 20)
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
* point cannot find. The run starts from their settled state: cmfb at the
* replica level and both outputs at vcm.
.param cmfb_start = 0.7
.ic v(xdut.cmfb) = {cmfb_start} v(outp) = {vcm} v(outn) = {vcm}

* ----------------------------------------------------------------------------
* Step control
* ----------------------------------------------------------------------------
* Every corner of vpace is a breakpoint, and .control places one every
* 0.2 ns from 0.5 ns before each sampling edge to 8 ns after it. ngspice
* restarts from a short first-order step at each, so every sample is taken
* on the same time points. Their small error is then the same in every
* sample, a fixed delay of 0.1 to 1 ps that no harmonic sees, while the rest
* of the cycle takes steps of up to 2 ns. The floor lies 4 to 9 dB below
* that of a fixed 0.1 ns step.
vpace pace 0 pwl(0 0 {tclk} 0) r=0
rpace pace 0 1k

* ----------------------------------------------------------------------------
* Simulator options
* ----------------------------------------------------------------------------
* The default tolerances leave a few ps of numerical error in each sampling
* instant, a floor near -102 dBc per bin that the THD reads as distortion.
* Halving these values again moves the tt figure by less than 0.5 dB.
.options reltol=5e-5 abstol=5e-13 vntol=5e-7 chgtol=5e-15

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(xdut.cmref) v(outp) v(outn)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Each sample is read 90 % into its hold and written for the spectrum.
.control
op
let start = v(xdut.cmref)
alterparam cmfb_start = $&start
reset

* sampling-edge breakpoints
set pace = ( 0 0 )
let t = tclk/2 - 0.5n
let tend = tclk/2 + 8n
while t < tend
  set pace = ( $pace $&t 0 )
  let t = t + 0.2n
end
alter @vpace[pwl] = [ $pace $&tclk 0 ]

let stop = (warmup + 64) * tclk
set tstop = "$&stop"
tran 0.1n $tstop 0 2n
let differential = v(outp) - v(outn)
set tranplot = $curplot
let held = vector(64)
let sample = 0
while sample < 64
  let tread = (warmup + sample + 0.5 + 0.45) * tclk
  meas tran value find differential at=$&tread
  let held[sample] = value
  let sample = sample + 1
end
setplot new
let held = {$tranplot}.held
let index = vector(64)
setscale index
wrdata samples.txt held
.endc
.end
