* ============================================================================
* model_sampling.spice   Held levels and trim codes of the sampling network
* ============================================================================
* Included by bench/model.py after the corner's header, the cells, the
* reference buffer and .param c_ota (OTA input capacitance a side).

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param tclk = {1/fclk}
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
* Sampling network and ideal amplifier
* ----------------------------------------------------------------------------
.include bench/model_network.spice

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
