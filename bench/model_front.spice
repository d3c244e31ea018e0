* ============================================================================
* model_front.spice   Full-scale sine through the sampling network
* ============================================================================
* Included by bench/model.py after the corner's header, the cells, the
* reference buffer and .param c_ota, fs, front_bin, front_count and
* front_phase (the differential peak, the sine's bin, the record's length
* and the sine's phase in degrees). The thd bench's sine and step control, with an ideal amplifier
* in place of the hold stage, so that the held record carries the front
* end's errors on the sine's own path: the switches' lag, the injection
* and the tracking memory that a ramp or a DC level does not show.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param tclk   = {1/fclk}
.param fin    = {front_bin*fclk/front_count}
.param warmup = 2
.csparam tclk   = {tclk}
.csparam warmup = {warmup}
.csparam count  = {front_count}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd   vdd 0 {vdd}

vclk  clk_src 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk  clk_src clk 200

vinp  inp_src 0 sin({vicm}  {fs/2} {fin} 0 0 {front_phase})
vinn  inn_src 0 sin({vicm} {-fs/2} {fin} 0 0 {front_phase})
rinp  inp_src inp 100
rinn  inn_src inn 100

* Trim code 16
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* ----------------------------------------------------------------------------
* Sampling network and ideal amplifier
* ----------------------------------------------------------------------------
.include bench/model_network.spice

* ----------------------------------------------------------------------------
* Step control
* ----------------------------------------------------------------------------
* As in the thd bench: a breakpoint every 0.2 ns from 0.5 ns before each
* sampling edge to 8 ns after it, so that every sample is taken on the
* same time points, and steps of up to 2 ns elsewhere.
vpace pace 0 pwl(0 0 {tclk} 0) r=0
rpace pace 0 1k

* ----------------------------------------------------------------------------
* Simulator options
* ----------------------------------------------------------------------------
* The thd bench's tolerances. KLU takes about 30 % off the run and gives
* the same THD at tt within 0.01 dB (-123.14 dBc). A reltol of 1e-4 would
* take 20 % more off but moves it by 0.2 dB.
.options reltol=5e-5 abstol=5e-13 vntol=5e-7 chgtol=5e-15 klu

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(outp) v(outn)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Each sample is read 90 % into its hold, as in the thd bench.
.control
set pace = ( 0 0 )
let t = tclk/2 - 0.5n
let tend = tclk/2 + 8n
while t < tend
  set pace = ( $pace $&t 0 )
  let t = t + 0.2n
end
alter @vpace[pwl] = [ $pace $&tclk 0 ]

let stop = (warmup + count) * tclk
set tstop = "$&stop"
tran 0.1n $tstop 0 2n
let differential = v(outp) - v(outn)
set tranplot = $curplot
let held = vector(count)
let sample = 0
while sample < count
  let tread = (warmup + sample + 0.5 + 0.45) * tclk
  meas tran value find differential at=$&tread
  let held[sample] = value
  let sample = sample + 1
end
setplot new
let held = {$tranplot}.held
let index = vector(count)
setscale index
wrdata front_samples.txt held
.endc
