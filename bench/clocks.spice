* AZOT clocks bench: phase windows of the clock generator in the core
* ============================================================================
* clocks.spice   Non-overlap windows with every switch as the load
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/azot_core.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param fclk  = 5e6
.param tclk  = {1/fclk}
.csparam tclk = {tclk}
.csparam half = {vdd/2}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd   0 {vdd}
vvcm   vcm   0 {vcm}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}

vclk  clk_src 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk  clk_src clk 200

vinp  inp_src 0 {vicm+0.3}
vinn  inn_src 0 {vicm-0.3}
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
xdut inp inn outp outn vcm vrefp vrefn clk trim0 trim1 trim2 trim3 trim4 vdd 0
+    azot_core
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(clk) v(xdut.p1e) v(xdut.p1) v(xdut.p2)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Edges of the second cycle, each at vdd/2.
.control
let stop = 2.2*tclk
set tstop = "$&stop"
tran 10p $tstop
let tfrom = 1.2*tclk
meas tran clk_fall when v(clk)=half fall=1 from=$&tfrom
meas tran p1e_fall when v(xdut.p1e)=half fall=1 from=$&tfrom
meas tran p1_fall when v(xdut.p1)=half fall=1 from=$&tfrom
meas tran p2_rise when v(xdut.p2)=half rise=1 from=$&tfrom
meas tran p2_fall when v(xdut.p2)=half fall=1 from=$&tfrom
meas tran p1_rise when v(xdut.p1)=half rise=1 from=$&tfrom
let aperture_ns = (p1e_fall - clk_fall) * 1e9
let p1_after_p1e_ns = (p1_fall - p1e_fall) * 1e9
let p2_after_p1_ns = (p2_rise - p1_fall) * 1e9
let p2_after_clk_ns = (p2_rise - clk_fall) * 1e9
let p1_after_p2_ns = (p1_rise - p2_fall) * 1e9
print aperture_ns p1_after_p1e_ns p2_after_p1_ns p2_after_clk_ns p1_after_p2_ns
.endc
.end
