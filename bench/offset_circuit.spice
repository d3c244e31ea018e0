* ============================================================================
* offset_circuit.spice   Zero-input circuit of the offset bench
* ============================================================================
* Included by bench/offset.py, which sets the code of each half (first and
* second, one bit a parameter) and adds the analysis.

.param fclk  = 5e6
.param tclk  = {1/fclk}
.csparam tclk = {tclk}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd   0 {vdd}

vclk  clk_src 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk  clk_src clk 200

vinp  inp_src 0 {vicm}
vinn  inn_src 0 {vicm}
rinp  inp_src inp 100
rinn  inn_src inn 100

* The code changes once, in the track phase of cycle 2.
.param first0 = 0  first1 = 0  first2 = 0  first3 = 0  first4 = 0
.param second0 = 0 second1 = 0 second2 = 0 second3 = 0 second4 = 0
vt0 trim0 0 pwl(0 {vdd*first0} {2*tclk+10n} {vdd*first0} {2*tclk+12n} {vdd*second0})
vt1 trim1 0 pwl(0 {vdd*first1} {2*tclk+10n} {vdd*first1} {2*tclk+12n} {vdd*second1})
vt2 trim2 0 pwl(0 {vdd*first2} {2*tclk+10n} {vdd*first2} {2*tclk+12n} {vdd*second2})
vt3 trim3 0 pwl(0 {vdd*first3} {2*tclk+10n} {vdd*first3} {2*tclk+12n} {vdd*second3})
vt4 trim4 0 pwl(0 {vdd*first4} {2*tclk+10n} {vdd*first4} {2*tclk+12n} {vdd*second4})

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
.param cmfb_start = 0.7
.ic v(xdut.cmfb) = {cmfb_start} v(outp) = {vcm} v(outn) = {vcm}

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
* half the iterations or fewer.
.options noopiter

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(xdut.cmref) v(outp) v(outn)
