* AZOT loop bench: differential and common-mode loop gain in hold
* ============================================================================
* loop.spice   Hold-phase loop gain with Tian probes at the OTA outputs
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* No core is included: the hold network is built here from its cells.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param boost = {0.93*vdd}
.csparam supply  = {vdd}
.csparam gate_on = {vcm+boost}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd   0 {vdd}
vvcm   vcm   0 {vcm}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}

* Hold phase first: p2 high, p1 and p1e low
vp1   p1  0 0
vp1b  p1b 0 {vdd}
vp1e  p1e 0 0
vp2   p2  0 {vdd}
vp2b  p2b 0 0

* Trim code 16
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xbias  ibias vcmx vdd 0                          azot_bias
xota   top_n top_p outp outn cmfb cmref ibias vdd 0  azot_ota
xcs    top_p bot_p top_n bot_n 0                 azot_sampcap
xtop   top_p top_n vcmx p1e 0                    azot_switches
xdac   top_p top_n trim0 trim1 trim2 trim3 trim4 vrefp vrefn vcmx p1 p2 p1b vdd 0
+      azot_trimdac
xcmfb  loadp loadn vcm cmref cmfb p1 p1b p2 p2b vdd 0  azot_cmfb

* A bootstrapped switch holds no operating point, so each flip-around switch
* and the output short is its main device (M1 of azot_bootstrap) with the
* boosted gate as a source.
vgp   gate_p 0 {vcm+boost}
vgn   gate_n 0 {vcm+boost}
vgs   gate_s 0 0
xswp  loadp gate_p bot_p 0 sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=8
+     ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29'
+     pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)'
xswn  loadn gate_n bot_n 0 sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=8
+     ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29'
+     pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)'

xsho  loadp gate_s loadn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=8
+     ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29'
+     pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)'

* Converter load and estimated output wiring
xloadp loadp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn loadn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cwp    loadp 0 20f
cwn    loadn 0 20f

* The CMFB capacitors set no DC level, so a slow bench loop closes the
* common mode at DC only. Its 1 Mohm corner sits far below the crossover.
bcm   cmdrive 0 v = v(cmref) + 0.5*(v(loadp) + v(loadn)) - {vcm}
rcm   cmdrive cmfb 1meg

* Tian probes between the OTA outputs and everything they drive
vprobep outp loadp dc 0 ac 0
vproben outn loadn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
op

* differential: probes in antiphase
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
alter @vproben[acphase]=180
ac dec 40 10k 2g
set dm_voltage = $curplot
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
alter @iproben[acphase]=180
ac dec 40 10k 2g
let vx1 = {$dm_voltage}.v(outp)
let ix1 = {$dm_voltage}.i(vprobep)
let vx2 = v(outp)
let ix2 = i(vprobep)
let loop = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac dm_crossover when loopdb=0 fall=1
meas ac dm_phase find loopph when loopdb=0 fall=1
meas ac dm_gain find loopdb at=10e3
let phase_margin_deg = 180 + dm_phase
let crossover_mhz = dm_crossover/1e6
let loop_gain_db = dm_gain
set dm_result = $curplot

* common mode: probes in phase
alter @iprobep[acmag]=0
alter @iproben[acmag]=0
alter @iproben[acphase]=0
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
alter @vproben[acphase]=0
ac dec 40 1meg 5g
set cm_voltage = $curplot
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
ac dec 40 1meg 5g
let vx1 = {$cm_voltage}.v(outp)
let ix1 = {$cm_voltage}.i(vprobep)
let vx2 = v(outp)
let ix2 = i(vprobep)
let loop = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac cm_crossover when loopdb=0 fall=1
meas ac cm_phase find loopph when loopdb=0 fall=1
let cm_phase_margin_deg = 180 + cm_phase
let cm_crossover_mhz = cm_crossover/1e6
set cm_result = $curplot

* track phase: common-mode loop with the outputs shorted and Cr across Cc
alter vp1 dc = $&supply
alter vp1b dc = 0
alter vp1e dc = $&supply
alter vp2 dc = 0
alter vp2b dc = $&supply
alter vgp dc = 0
alter vgn dc = 0
alter vgs dc = $&gate_on
op
alter @iprobep[acmag]=0
alter @iproben[acmag]=0
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
ac dec 40 1meg 5g
set track_voltage = $curplot
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
ac dec 40 1meg 5g
let vx1 = {$track_voltage}.v(outp)
let ix1 = {$track_voltage}.i(vprobep)
let vx2 = v(outp)
let ix2 = i(vprobep)
let loop = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac track_crossover when loopdb=0 fall=1
meas ac track_phase find loopph when loopdb=0 fall=1
let cm_track_phase_margin_deg = 180 + track_phase
let cm_phase_margin_deg = {$cm_result}.cm_phase_margin_deg
let cm_crossover_mhz = {$cm_result}.cm_crossover_mhz
let phase_margin_deg = {$dm_result}.phase_margin_deg
let crossover_mhz = {$dm_result}.crossover_mhz
let loop_gain_db = {$dm_result}.loop_gain_db

print phase_margin_deg crossover_mhz loop_gain_db cm_phase_margin_deg cm_crossover_mhz cm_track_phase_margin_deg
.endc
.end
