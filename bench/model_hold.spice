* ============================================================================
* model_hold.spice   Hold stage around its real capacitors, static hold
* ============================================================================
* Included by bench/model.py after the corner's header, the cells, the
* reference buffer, .param ron_hold (flip-around switch at vcm) and .param
* ramp (time of one 0.75 V ramp of vdiff).

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param beta_guess = 0.8
.param cbreak     = 1
.param lpath      = 1meg
.param rpath      = 1meg
.param bias_shift = 0
.param rramp      = 100meg
.csparam rramp      = {rramp}
.csparam beta_guess = {beta_guess}
.csparam common_out = {vcm}
.csparam common_in  = {vicm}
.csparam ramp       = {ramp}
.csparam omega      = {2*3.141592653589793*100e3}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd   vdd  0 {vdd}

* Phases held in hold
vp1   p1   0 0
vp1b  p1b  0 {vdd}
vp1e  p1e  0 0
vp2   p2   0 {vdd}
vp2b  p2b  0 0

* Trim code 16
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* ----------------------------------------------------------------------------
* Hold network
* ----------------------------------------------------------------------------
* The off switches (input, output short) are left out. Their boosted gates
* have no DC level, and a fully-on nfet_g5v0d10v5 discharge device gives
* negative thermal noise in the kit. The flip-around switches are their
* measured on-resistance.
xbias  ibias vcmx vdd 0                          azot_bias
xcs    top_p csb_p top_n csb_n 0                 azot_sampcap
xtop   top_p top_n vcmx p1e 0                    azot_switches
xota   ota_inp ota_inn outp outn cmfb cmref ibias vdd 0  azot_ota
xcmfb  outp outn vcm cmref cmfb p1 p1b p2 p2b vdd 0  azot_cmfb
xdac   top_p top_n trim0 trim1 trim2 trim3 trim4 vrefp vrefn vcmx p1 p2 p1b vdd 0
+      azot_trimdac

* Current probes at the bottom plates and the OTA inputs
vsense_p bot_p csb_p 0
vsense_n bot_n csb_n 0
vota_p   top_p ota_inn 0
vota_n   top_n ota_inp 0

rfa_p  outp bot_p {ron_hold}
rfa_n  outn bot_n {ron_hold}

cw_outp outp  0 20f
cw_outn outn  0 20f
cw_botp bot_p 0 10f
cw_botn bot_n 0 10f
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* The common-mode loop is closed by a source at the CMFB node, with the
* CMFB cell's capacitors still on the outputs. It only sets the operating
* point, and it is common mode, so the differential figures do not see it.
bcm cmfb 0 v = v(cmref) + 100*((v(outp) + v(outn))/2 - vcm)

* ----------------------------------------------------------------------------
* DC paths
* ----------------------------------------------------------------------------
* Each summing node gets 1 Mohm to a bias source and 1 Mohm across its
* capacitor, both noiseless and each behind 1 MH, so the paths are open from
* 1 kHz up. Gate and junction leakage reach about 1 nA at 125 C, which
* would move a node behind a plain 1 Gohm path by volts. The bias puts the
* OTA input common mode at its hold level, vcmx + beta (vcm - vicm), and
* vdiff moves the output by about -vdiff. The DAC's bridge nodes float in
* hold and get the same path to vcmx.
vdiff  vdiff 0 dc 0 ac 1 pwl(0 0  {ramp} -0.75  {3*ramp} 0.75  {5*ramp} -0.75)
bbias_p bias_p 0 v = 2*(v(vcmx) + beta_guess*(vcm - vicm)) - vcm + bias_shift + v(vdiff)/2
bbias_n bias_n 0 v = 2*(v(vcmx) + beta_guess*(vcm - vicm)) - vcm + bias_shift - v(vdiff)/2

rbias_p   top_p         lbias_p   {rpath} noisy=0
rbias_n   top_n         lbias_n   {rpath} noisy=0
rback_p   bot_p         lback_p   {rpath} noisy=0
rback_n   bot_n         lback_n   {rpath} noisy=0
rbridge_p xdac.bridge_p lbridge_p {rpath} noisy=0
rbridge_n xdac.bridge_n lbridge_n {rpath} noisy=0
lbias_p   lbias_p       bias_p    {lpath}
lbias_n   lbias_n       bias_n    {lpath}
lback_p   lback_p       top_p     {lpath}
lback_n   lback_n       top_n     {lpath}
lbridge_p lbridge_p     vcmx      {lpath}
lbridge_n lbridge_n     vcmx      {lpath}

* AC probes. cbreak_p and cbreak_n put the outputs on AC ground for the
* capacitance run only.
itop_p 0 top_p dc 0 ac 1
itop_n 0 top_n dc 0 ac 1 180
cbreak_p outp 0 {cbreak}
cbreak_n outn 0 {cbreak}

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* The transfer comes from a transient, because a DC sweep of this network
* does not converge at ff_cold and falls into states where the OTA has no
* gain. vdiff ramps from -0.75 V up to 0.75 V and back, slowly enough for
* the OTA, and bench/model.py takes the mean of both ramps at each level.
* In the transient the DC paths are 100 Mohm, because 1 Mohm paths load
* each output with 2 Mohm and take about 16 dB off the OTA's gain. Leakage
* then moves the summing nodes by tens of millivolts at 125 C, so the bias
* is shifted until they sit at their hold level again.
.control
* Operating point
op
let summing_cm_v = (v(top_p) + v(top_n))/2
let target_cm_v = v(vcmx) + beta_guess*(common_out - common_in)
let output_cm_v = (v(outp) + v(outn))/2
print summing_cm_v target_cm_v output_cm_v

* Summing-node capacitances
ac lin 1 100k 100k
let c_top_p_f = real(imag(1/v(top_p))/omega)
let c_top_n_f = real(imag(-1/v(top_n))/omega)
let cs_hold_p_f = real(imag(-i(vsense_p)/v(top_p))/omega)
let cs_hold_n_f = real(imag(-i(vsense_n)/v(top_n))/omega)
let c_ota_p_f = real(imag(i(vota_p)/v(top_p))/omega)
let c_ota_n_f = real(imag(i(vota_n)/v(top_n))/omega)
print c_top_p_f c_top_n_f cs_hold_p_f cs_hold_n_f c_ota_p_f c_ota_n_f

* Output noise of the closed hold stage, and of each device
alter cbreak_p = 1e-18
alter cbreak_n = 1e-18
noise v(outp,outn) vdiff dec 20 1k 100g 1
let hold_noise_v2 = onoise_total^2
print hold_noise_v2
print all > noise_devices.txt

* Summing nodes back at their hold level with the light paths
alterparam lpath = 1n
alterparam cbreak = 1e-18
alterparam rpath = $&rramp
reset
setplot new
set store = $curplot
let shift = 0
let round = 0
while round < 6
  let round = round + 1
  op
  set opplot = $curplot
  setplot $store
  let target = {$opplot}.v(vcmx) + beta_guess*(common_out - common_in)
  let miss = target - ({$opplot}.v(top_p) + {$opplot}.v(top_n))/2
  let ramp_summing_miss_v = abs(miss)
  if ramp_summing_miss_v < 1e-4
    break
  end
  let shift = shift + 2*miss
  alterparam bias_shift = $&shift
  reset
end
print ramp_summing_miss_v shift

* Transfer over the output swing
let stop = 5*ramp
let step = ramp/400
set tstop = "$&stop"
set tstep = "$&step"
tran $tstep $tstop 0 $tstep
let vout_d = v(outp) - v(outn)
let vid = v(top_n) - v(top_p)
wrdata transfer.txt vout_d vid v(vdiff)
.endc
