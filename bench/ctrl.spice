* AZOT ctrl bench: routed azot_ctrl alone, code register and ready count
* ============================================================================
* ctrl.spice   Trim register and ready count of the routed azot_ctrl
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* The block is clocked at 10 MHz, the rate that the flow closes at. The
* code pins count up by one at every falling edge, so each rising edge
* registers a new code and every bit moves both ways.
.param fclk   = 10e6
.param tclk   = {1/fclk}
.param edges  = 70
.csparam tclk  = {tclk}
.csparam edges = {edges}
.csparam half  = {vdd/2}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd   vdd 0 {vdd}

* clk rises at k*tclk for k = 1, 2, ... and rst_n is released 10 ns in
vclk  clk_src 0 pulse(0 {vdd} {tclk-0.5n} 1n 1n {tclk/2-1n} {tclk})
rclk  clk_src clk 200
vrst  rst_n 0 pwl(0 0 10n 0 11n {vdd})

* code pins from a 5-bit counter of the falling edges
vpin0 trim_in0 0 pulse(0 {vdd} {1.5*tclk} 1n 1n {tclk-1n}  {2*tclk})
vpin1 trim_in1 0 pulse(0 {vdd} {2.5*tclk} 1n 1n {2*tclk-1n}  {4*tclk})
vpin2 trim_in2 0 pulse(0 {vdd} {4.5*tclk} 1n 1n {4*tclk-1n}  {8*tclk})
vpin3 trim_in3 0 pulse(0 {vdd} {8.5*tclk} 1n 1n {8*tclk-1n}  {16*tclk})
vpin4 trim_in4 0 pulse(0 {vdd} {16.5*tclk} 1n 1n {16*tclk-1n} {32*tclk})

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
* Each code output drives a trim DAC input, two small inverters.
xdut clk rst_n trim_in0 trim_in1 trim_in2 trim_in3 trim_in4
+    trim0 trim1 trim2 trim3 trim4 ready vdd 0 azot_ctrl
cload0 trim0 0 5f
cload1 trim1 0 5f
cload2 trim2 0 5f
cload3 trim3 0 5f
cload4 trim4 0 5f
cready ready 0 5f

* ----------------------------------------------------------------------------
* Step control
* ----------------------------------------------------------------------------
* The clock to code delay is read at edge 33 alone, so the step is held near
* 20 ps from 2 ns before that edge to 6.5 ns after it, and nowhere else.
* ngspice has no maximum step that changes with time, and breakpoints
* restart the step in first order, so vwin lets a 6 GHz sine onto a 1 pF
* capacitor that nothing else sees, and the trapezoidal error of that charge
* sets the step.
.param fpace = 6e9
vwin  window 0 pulse(0 1 {33*tclk-2n} 0.5n 0.5n 8n {2*edges*tclk})
bpace pace   0 v = v(window)*sin(6.2831853*fpace*time)
cpace pace   0 1p

* ----------------------------------------------------------------------------
* Simulator options
* ----------------------------------------------------------------------------
* KLU solves the block in 70 % of the time of the default solver, and the
* figures do not move.
.options klu

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(clk) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
+     v(trim_in0) v(trim_in1) v(trim_in2) v(trim_in3) v(trim_in4)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Before each rising edge the pins are read, and 40 ns after it the
* outputs. Edges 1 and 2 belong to the reset synchroniser, so the register
* holds code 0 until edge 3 and takes the pins from then on. Outside the
* window of vwin the maximum step is 2 ns. The delay moves by 6 ps when the
* step in the window is doubled. A fixed 0.5 ns step read it 20 ps short at
* tt and 0.4 ns short at ff_hot.
.control
let stop = (edges + 0.6)*tclk
set tstop = "$&stop"
tran 0.1n $tstop 0 2n

let errors = 0
let ready_edge = 0
let delay_worst = 0
let edge = 1
while edge <= edges
  let tpins = (edge - 0.1)*tclk
  let tread = (edge + 0.4)*tclk
  let code_pins = 0
  let code_out = 0
  foreach bit 4 3 2 1 0
    meas tran pin find v(trim_in$bit) at=$&tpins
    meas tran out find v(trim$bit) at=$&tread
    let code_pins = 2*code_pins + (pin gt half)
    let code_out = 2*code_out + (out gt half)
  end
  let expected = code_pins
  if edge < 3
    let expected = 0
  end
  if code_out ne expected
    let errors = errors + 1
  end
  meas tran flag find v(ready) at=$&tread
  if ready_edge = 0 and flag > half
    let ready_edge = edge
  end
  let edge = edge + 1
end

* clock to code delay at edge 33, where every bit falls from code 31 to 0
let tfrom = 32.6*tclk
meas tran clock_edge when v(clk)=half rise=1 from=$&tfrom
foreach bit 0 1 2 3 4
  let crossing = 0
  meas tran crossing when v(trim$bit)=half cross=1 from=$&clock_edge
  if crossing < clock_edge
    let errors = errors + 1
  end
  let delay_worst = (delay_worst + crossing - clock_edge + abs(delay_worst - crossing + clock_edge))/2
end
let code_errors = errors
let code_delay_ns = delay_worst*1e9
print code_errors ready_edge code_delay_ns
.endc
.end
