* ============================================================================
* model_network.spice   Sampling network of real switches, ideal amplifier
* ============================================================================
* Included by the model's sampling and front blocks, after .param c_ota
* (the OTA's input capacitance a side). Inputs inp and inn, outputs
* outp and outn, trim code on trim0 to trim4.

* ----------------------------------------------------------------------------
* Sampling network, as in the core
* ----------------------------------------------------------------------------
xclk   clk p1 p1b p1e p2 p2b vdd 0               azot_clkgen
xbias  ibias vcmx vdd 0                          azot_bias

xsin_p inp bot_p p1 p1b vdd 0                    azot_bootstrap
xsin_n inn bot_n p1 p1b vdd 0                    azot_bootstrap
xcs    top_p bot_p top_n bot_n 0                 azot_sampcap
xtop   top_p top_n vcmx p1e 0                    azot_switches

xsfa_p outp bot_p p2 p2b vdd 0                   azot_bootstrap
xsfa_n outn bot_n p2 p2b vdd 0                   azot_bootstrap
xsho   outp outn p1 p1b vdd 0                    azot_bootstrap

xdac   top_p top_n trim0 trim1 trim2 trim3 trim4 vrefp vrefn vcmx p1 p2 p1b vdd 0
+      azot_trimdac

cw_outp outp  0 20f
cw_outn outn  0 20f
cw_botp bot_p 0 10f
cw_botn bot_n 0 10f
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ----------------------------------------------------------------------------
* Ideal amplifier
* ----------------------------------------------------------------------------
* A transconductor of 10 mS into 1 Gohm (gain 1e7) with its own common-mode
* loop, loaded at each input by the OTA's measured input capacitance. The
* held output then carries the network's errors and no gain error.
.param gm = 10m
bamp_p 0 outp i = gm*(v(top_n) - v(top_p))/2 - gm*((v(outp) + v(outn))/2 - vcm)
bamp_n 0 outn i = gm*(v(top_p) - v(top_n))/2 - gm*((v(outp) + v(outn))/2 - vcm)
rout_p outp 0 1g
rout_n outn 0 1g
cin_p  top_p 0 {c_ota}
cin_n  top_n 0 {c_ota}
