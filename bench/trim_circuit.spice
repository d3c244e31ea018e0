* ============================================================================
* trim_circuit.spice   Stimulus and reads of the trim benches
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param fclk  = 5e6
.param tclk  = {1/fclk}
.csparam tclk  = {tclk}
.csparam first = {first}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd   0 {vdd}
.include bench/references.spice

vclk  clk_src 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk  clk_src clk 200

* Zero differential input
vinp  inp_src 0 {vicm}
vinn  inn_src 0 {vicm}
rinp  inp_src inp 100
rinn  inn_src inn 100

* The pins step once a cycle, 10 ns into track, through codes 0 0 1 2 4 8 16
* 31, so that every bit is seen alone. The deck sets the cycle of the first
* read, first, and the cycles its DUT takes to bring a code from the pins
* to the DAC, latency. The pins first step in cycle first_step.
.param first_step = {first + 1 - latency}
vrst rst_n 0 pwl(0 0 10n 0 11n {vdd})
vt0 trim0 0 pwl(0 0  {first_step*tclk+10n} 0  {first_step*tclk+12n} {vdd}  {(first_step+1)*tclk+10n} {vdd}  {(first_step+1)*tclk+12n} 0  {(first_step+5)*tclk+10n} 0  {(first_step+5)*tclk+12n} {vdd})
vt1 trim1 0 pwl(0 0  {(first_step+1)*tclk+10n} 0  {(first_step+1)*tclk+12n} {vdd}  {(first_step+2)*tclk+10n} {vdd}  {(first_step+2)*tclk+12n} 0  {(first_step+5)*tclk+10n} 0  {(first_step+5)*tclk+12n} {vdd})
vt2 trim2 0 pwl(0 0  {(first_step+2)*tclk+10n} 0  {(first_step+2)*tclk+12n} {vdd}  {(first_step+3)*tclk+10n} {vdd}  {(first_step+3)*tclk+12n} 0  {(first_step+5)*tclk+10n} 0  {(first_step+5)*tclk+12n} {vdd})
vt3 trim3 0 pwl(0 0  {(first_step+3)*tclk+10n} 0  {(first_step+3)*tclk+12n} {vdd}  {(first_step+4)*tclk+10n} {vdd}  {(first_step+4)*tclk+12n} 0  {(first_step+5)*tclk+10n} 0  {(first_step+5)*tclk+12n} {vdd})
vt4 trim4 0 pwl(0 0  {(first_step+4)*tclk+10n} 0  {(first_step+4)*tclk+12n} {vdd})

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* The deck places the DUT as xdut, with its core as xdut.xcore.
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
* Step control
* ----------------------------------------------------------------------------
* The control block gives vpace a corner every 0.5 ns from 0.5 ns before
* the sampling edge to 8 ns after it, and the source repeats every cycle.
* Each corner is a breakpoint, so the sampling edge is taken in short steps
* while the rest of the cycle takes steps of up to 2 ns.
vpace pace 0 pwl(0 0 {tclk} 0) r=0
rpace pace 0 1k

* ----------------------------------------------------------------------------
* Simulator options
* ----------------------------------------------------------------------------
* The plain Newton start of each operating point fails on the core and
* leaves gmin stepping a poor start. Skipping it reaches the same point in
* half the iterations or fewer. The macro takes as long either way.
.options noopiter

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(xdut.xcore.cmref) v(outp) v(outn)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Offsets are read 90 % into the hold of the seven cycles with codes 0 to 31.
* bit_error_steps is the largest distance of codes 1 to 16 from the line
* through codes 0 and 31, in steps; a dead or swapped bit gives 1 or more.
.control
op
let start = v(xdut.xcore.cmref)
alterparam cmfb_start = $&start
reset

* sampling-edge breakpoints
set pace = ( 0 0 )
let t = tclk/2 - 0.5n
let tend = tclk/2 + 8n
while t < tend
  set pace = ( $pace $&t 0 )
  let t = t + 0.5n
end
alter @vpace[pwl] = [ $pace $&tclk 0 ]

let stop = (first + 6.96)*tclk
set tstop = "$&stop"
tran 0.1n $tstop 0 2n
let differential = v(outp) - v(outn)
let codes = vector(7)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 31
let offset = vector(7)
let cycle = 0
while cycle < 7
  let tread = (cycle + first + 0.95) * tclk
  meas tran held find differential at=$&tread
  let offset[cycle] = held * 1e3
  let cycle = cycle + 1
end
let step_mv = (offset[6] - offset[0]) / 31
let half_range_mv = (offset[6] - offset[0]) / 2
let worst = 0
let cycle = 1
while cycle < 6
  let expected = offset[0] + step_mv * codes[cycle]
  let error = abs(offset[cycle] - expected) / abs(step_mv)
  if error > worst
    let worst = error
  end
  let cycle = cycle + 1
end
let bit_error_steps = worst
let offset_code0_mv = offset[0]
let offset_code1_mv = offset[1]
let offset_code2_mv = offset[2]
let offset_code4_mv = offset[3]
let offset_code8_mv = offset[4]
let offset_code16_mv = offset[5]
let offset_code31_mv = offset[6]
print half_range_mv step_mv bit_error_steps
print offset_code0_mv offset_code1_mv offset_code2_mv offset_code4_mv
print offset_code8_mv offset_code16_mv offset_code31_mv
.endc
