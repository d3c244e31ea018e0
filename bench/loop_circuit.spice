* ============================================================================
* loop_circuit.spice   Hold amplifier circuit of the loop benches
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param fclk   = 5e6
.param tclk   = {1/fclk}
.param cycles = 8
.param swing  = 0.3
.param rhold  = 1g
.csparam tclk   = {tclk}
.csparam cycles = {cycles}
.csparam swing  = {swing}
.csparam supply = {vdd}
.csparam common = {vcm}
.csparam input  = {vicm}

* Operating-point guesses, zero until the transient sets them
.param guess_gsfap  = 0
.param guess_gsfan  = 0
.param guess_gsho   = 0
.param guess_gsinp  = 0
.param guess_gsinn  = 0
.param guess_outp   = 0
.param guess_outn   = 0
.param guess_drivep = 0
.param guess_driven = 0
.param guess_top_p  = 0
.param guess_top_n  = 0
.param guess_bot_p  = 0
.param guess_bot_n  = 0
.param guess_cmfb   = 0
.param guess_cmref  = 0
.param guess_ibias  = 0
.param guess_vcmx   = 0
.param guess_p1     = 0
.param guess_p1b    = 0
.param guess_p1e    = 0
.param guess_p2     = 0
.param guess_p2b    = 0
.param guess_boostp = 0
.param guess_boostn = 0
.param guess_pcasp  = 0
.param guess_pcasn  = 0
.param guess_n1_mid = 0
.param guess_n2_mid = 0
.param guess_bsinp  = 0
.param guess_bsinn  = 0
.param guess_bsfap  = 0
.param guess_bsfan  = 0
.param guess_bsho   = 0

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd   0 {vdd}
.include bench/references.spice

* The transient starts in track. Its DC level is hold, for the operating
* points below.
vclk  clk_src 0 dc 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk  clk_src clk 200

vinp  inp_src 0 {vicm}
vinn  inn_src 0 {vicm}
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
* The core's netlist, with the OTA outputs (drivep, driven) split from the
* nets that they drive (outp, outn) for the loop probes.
xclk   clk p1 p1b p1e p2 p2b vdd 0               azot_clkgen
xbias  ibias vcmx vdd 0                          azot_bias

xsin_p inp bot_p p1 p1b vdd 0                    azot_bootstrap
xsin_n inn bot_n p1 p1b vdd 0                    azot_bootstrap
xcs    top_p bot_p top_n bot_n 0                 azot_sampcap
xtop   top_p top_n vcmx p1e 0                    azot_switches

xsfa_p outp bot_p p2 p2b vdd 0                   azot_bootstrap
xsfa_n outn bot_n p2 p2b vdd 0                   azot_bootstrap
xsho   outp outn p1 p1b vdd 0                    azot_bootstrap
xota   top_n top_p drivep driven cmfb cmref ibias vdd 0  azot_ota
xcmfb  outp outn vcm cmref cmfb p1 p1b p2 p2b vdd 0  azot_cmfb

xdac   top_p top_n trim0 trim1 trim2 trim3 trim4 vrefp vrefn vcmx p1 p2 p1b vdd 0
+      azot_trimdac

* Estimated wiring, as in the core
cw_outp outp  0 20f
cw_outn outn  0 20f
cw_botp bot_p 0 10f
cw_botn bot_n 0 10f

* Converter load
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ----------------------------------------------------------------------------
* Held charge
* ----------------------------------------------------------------------------
* A switched-capacitor node has no DC level of its own. Each floating
* capacitor gets a source for the voltage that it holds, through 1 Gohm,
* so an operating point finds the held state. The control section sets
* every source from a transient of this bench. Above 10 kHz the paths are
* open beside the capacitors that they bridge, and in the transient they
* move no node by more than about 0.1 mV in a cycle.

* Boost capacitor of every switch
rh_sinp xsin_p.top hn_sinp {rhold}
vh_sinp hn_sinp xsin_p.bottom dc {0.9*vdd}
rh_sinn xsin_n.top hn_sinn {rhold}
vh_sinn hn_sinn xsin_n.bottom dc {0.9*vdd}
rh_sfap xsfa_p.top hn_sfap {rhold}
vh_sfap hn_sfap xsfa_p.bottom dc {0.9*vdd}
rh_sfan xsfa_n.top hn_sfan {rhold}
vh_sfan hn_sfan xsfa_n.bottom dc {0.9*vdd}
rh_sho  xsho.top   hn_sho  {rhold}
vh_sho  hn_sho  xsho.bottom   dc {0.9*vdd}

* Sampling capacitors
rh_csp top_p hn_csp {rhold}
vh_csp hn_csp bot_p dc 0
rh_csn top_n hn_csn {rhold}
vh_csn hn_csn bot_n dc 0

* CMFB capacitors Cc
rh_ccp cmfb hn_ccp {rhold}
vh_ccp hn_ccp outp dc 0
rh_ccn cmfb hn_ccn {rhold}
vh_ccn hn_ccn outn dc 0

* Trim DAC bridge nodes, reset to vcmx in track
rh_brp xdac.bridge_p hn_brp {rhold}
vh_brp hn_brp vcmx dc 0
rh_brn xdac.bridge_n hn_brn {rhold}
vh_brn hn_brn vcmx dc 0

* Operating-point guesses
* An operating point started from zero misses the boosted gates at cold
* slow corners, and the transient op that ngspice falls back to starts the
* clock in track. Every operating point therefore starts from the gate
* voltages that the transient holds. Started cold, an operating point also
* takes 1000 to 4000 Newton steps of gmin stepping, and every ac run finds
* its own. Started from a solution at the nodes below it takes 15 to 50.
* Newton still fails at mid-swing without the OTA's booster and cascode
* outputs, at ff_cold without the clock generator's stack nodes, which only
* leakage holds there, and at the swing ends without the boost capacitors'
* bottom plates.
.nodeset v(xsfa_p.gate)={guess_gsfap} v(xsfa_n.gate)={guess_gsfan}
+ v(xsho.gate)={guess_gsho} v(xsin_p.gate)={guess_gsinp} v(xsin_n.gate)={guess_gsinn}
.nodeset v(outp)={guess_outp} v(outn)={guess_outn}
+ v(drivep)={guess_drivep} v(driven)={guess_driven}
+ v(top_p)={guess_top_p} v(top_n)={guess_top_n}
+ v(bot_p)={guess_bot_p} v(bot_n)={guess_bot_n}
+ v(cmfb)={guess_cmfb} v(cmref)={guess_cmref} v(ibias)={guess_ibias} v(vcmx)={guess_vcmx}
+ v(p1)={guess_p1} v(p1b)={guess_p1b} v(p1e)={guess_p1e} v(p2)={guess_p2} v(p2b)={guess_p2b}
+ v(xota.boostp)={guess_boostp} v(xota.boostn)={guess_boostn}
+ v(xota.pcasp)={guess_pcasp} v(xota.pcasn)={guess_pcasn}
+ v(xclk.n1_mid)={guess_n1_mid} v(xclk.n2_mid)={guess_n2_mid}
+ v(xsin_p.bottom)={guess_bsinp} v(xsin_n.bottom)={guess_bsinn}
+ v(xsfa_p.bottom)={guess_bsfap} v(xsfa_n.bottom)={guess_bsfan} v(xsho.bottom)={guess_bsho}

* ----------------------------------------------------------------------------
* Loop probes
* ----------------------------------------------------------------------------
vprobep drivep outp dc 0 ac 0
vproben driven outn dc 0 ac 0
iprobep 0 drivep dc 0 ac 0
iproben 0 driven dc 0 ac 0

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(p1) v(p2) v(drivep) i(vprobep) v(outp) v(outn) v(top_p) v(top_n)
+ v(driven) v(bot_p) v(bot_n) v(cmfb) v(cmref) v(ibias) v(vcmx) v(p1b) v(p1e) v(p2b)
+ v(xsin_p.top) v(xsin_p.bottom) v(xsin_n.top) v(xsin_n.bottom)
+ v(xsfa_p.top) v(xsfa_p.bottom) v(xsfa_n.top) v(xsfa_n.bottom)
+ v(xsho.top) v(xsho.bottom) v(xdac.bridge_p) v(xdac.bridge_n)
+ v(xsin_p.gate) v(xsin_n.gate) v(xsfa_p.gate) v(xsfa_n.gate) v(xsho.gate)
+ v(xota.boostp) v(xota.boostn) v(xota.pcasp) v(xota.pcasn) v(xclk.n1_mid) v(xclk.n2_mid)
