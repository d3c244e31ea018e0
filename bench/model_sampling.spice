* ============================================================================
* model_sampling.spice   Sampling network of real switches, ideal amplifier
* ============================================================================
* Included by bench/model.py after the corner's header, the cells, the
* reference buffer and .param c_ota (OTA input capacitance a side).

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param tclk = {1/fclk}
.param gm   = 10m
.csparam tclk = {tclk}

* At the default reltol the held levels scatter by about 10 uV at ff_cold,
* which reads as distortion near -103 dBc. The tighter tolerance leaves a
* smooth curve for about 25 % more run time. KLU gives the same levels
* within 0.01 uV at tt.
.options reltol=1e-5 klu

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd   vdd 0 {vdd}

vclk  clk_src 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk  clk_src clk 200

* Two warm-up cycles at zero, then one hold at each of the nine levels
* -0.7 to 0.7 V differential, past full scale so that the lagged sine stays
* inside them, then zero input for the code runs. Levels change 40 % into
* the hold before their own track phase.
.param step = 0.175
vinp  inp_src 0 pwl(0 {vicm}
+  {1.7*tclk} {vicm}            {1.7*tclk+2n} {vicm-2*step}
+  {2.7*tclk} {vicm-2*step}     {2.7*tclk+2n} {vicm-1.5*step}
+  {3.7*tclk} {vicm-1.5*step}   {3.7*tclk+2n} {vicm-step}
+  {4.7*tclk} {vicm-step}       {4.7*tclk+2n} {vicm-step/2}
+  {5.7*tclk} {vicm-step/2}     {5.7*tclk+2n} {vicm}
+  {6.7*tclk} {vicm}            {6.7*tclk+2n} {vicm+step/2}
+  {7.7*tclk} {vicm+step/2}     {7.7*tclk+2n} {vicm+step}
+  {8.7*tclk} {vicm+step}       {8.7*tclk+2n} {vicm+1.5*step}
+  {9.7*tclk} {vicm+1.5*step}   {9.7*tclk+2n} {vicm+2*step}
+  {10.7*tclk} {vicm+2*step}    {10.7*tclk+2n} {vicm})
vinn  inn_src 0 pwl(0 {vicm}
+  {1.7*tclk} {vicm}            {1.7*tclk+2n} {vicm+2*step}
+  {2.7*tclk} {vicm+2*step}     {2.7*tclk+2n} {vicm+1.5*step}
+  {3.7*tclk} {vicm+1.5*step}   {3.7*tclk+2n} {vicm+step}
+  {4.7*tclk} {vicm+step}       {4.7*tclk+2n} {vicm+step/2}
+  {5.7*tclk} {vicm+step/2}     {5.7*tclk+2n} {vicm}
+  {6.7*tclk} {vicm}            {6.7*tclk+2n} {vicm-step/2}
+  {7.7*tclk} {vicm-step/2}     {7.7*tclk+2n} {vicm-step}
+  {8.7*tclk} {vicm-step}       {8.7*tclk+2n} {vicm-1.5*step}
+  {9.7*tclk} {vicm-1.5*step}   {9.7*tclk+2n} {vicm-2*step}
+  {10.7*tclk} {vicm-2*step}    {10.7*tclk+2n} {vicm})
rinp  inp_src inp 100
rinn  inn_src inn 100

* Code 16 through cycle 10, then 0 1 2 4 8 16 31 in cycles 11 to 17, each
* set in track
.param t11 = {11*tclk+10n}
.param t12 = {12*tclk+10n}
.param t13 = {13*tclk+10n}
.param t14 = {14*tclk+10n}
.param t15 = {15*tclk+10n}
.param t16 = {16*tclk+10n}
.param t17 = {17*tclk+10n}
vt0 trim0 0 pwl(0 0  {t12} 0  {t12+2n} {vdd}  {t13} {vdd}  {t13+2n} 0  {t17} 0  {t17+2n} {vdd})
vt1 trim1 0 pwl(0 0  {t13} 0  {t13+2n} {vdd}  {t14} {vdd}  {t14+2n} 0  {t17} 0  {t17+2n} {vdd})
vt2 trim2 0 pwl(0 0  {t14} 0  {t14+2n} {vdd}  {t15} {vdd}  {t15+2n} 0  {t17} 0  {t17+2n} {vdd})
vt3 trim3 0 pwl(0 0  {t15} 0  {t15+2n} {vdd}  {t16} {vdd}  {t16+2n} 0  {t17} 0  {t17+2n} {vdd})
vt4 trim4 0 pwl(0 {vdd}  {t11} {vdd}  {t11+2n} 0  {t16} 0  {t16+2n} {vdd})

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
bamp_p 0 outp i = gm*(v(top_n) - v(top_p))/2 - gm*((v(outp) + v(outn))/2 - vcm)
bamp_n 0 outn i = gm*(v(top_p) - v(top_n))/2 - gm*((v(outp) + v(outn))/2 - vcm)
rout_p outp 0 1g
rout_n outn 0 1g
cin_p  top_p 0 {c_ota}
cin_n  top_n 0 {c_ota}

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(outp) v(outn) v(inp) v(inn)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* bench/model.py reads the held output 90 % into each hold and the input
* 40 % into each track phase from the written waveforms.
.control
let stop = 18*tclk
set tstop = "$&stop"
tran 0.1n $tstop
let held = v(outp) - v(outn)
let given = v(inp) - v(inn)
wrdata sampling_wave.txt held given
.endc
