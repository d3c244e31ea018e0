* ============================================================================
* model_track.spice   Charge noise frozen on the summing nodes, static track
* ============================================================================
* Included by bench/model.py after the corner's header, the cells, the
* reference buffer and .param ron_track (input switch at vicm), ron_short
* (output short at vcm) and beta (feedback factor in hold).

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd   vdd  0 {vdd}

* Phases held in track, just before p1e falls
vp1   p1   0 {vdd}
vp1b  p1b  0 0
vp1e  p1e  0 {vdd}
vp2   p2   0 0
vp2b  p2b  0 {vdd}

* Trim code 16
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

vinp  inp_src 0 dc {vicm} ac 1
vinn  inn_src 0 dc {vicm}

* ----------------------------------------------------------------------------
* Track network
* ----------------------------------------------------------------------------
* The bootstrapped switches that conduct in track are their measured
* on-resistance, since a boosted gate has no DC level. The flip-around
* switches are off and left out.
xbias  ibias vcmx vdd 0                          azot_bias
xcs    top_p bot_p top_n bot_n 0                 azot_sampcap
xtop   top_p top_n vcmx p1e 0                    azot_switches
xota   top_n top_p outp outn cmfb cmref ibias vdd 0  azot_ota
xcmfb  outp outn vcm cmref cmfb p1 p1b p2 p2b vdd 0  azot_cmfb
xdac   top_p top_n trim0 trim1 trim2 trim3 trim4 vrefp vrefn vcmx p1 p2 p1b vdd 0
+      azot_trimdac

rsrc_p inp_src inp 100
rsrc_n inn_src inn 100
rsin_p inp bot_p {ron_track}
rsin_n inn bot_n {ron_track}
rsho   outp outn {ron_short}

cw_outp outp  0 20f
cw_outn outn  0 20f
cw_botp bot_p 0 10f
cw_botn bot_n 0 10f
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

bcm cmfb 0 v = v(cmref) + 100*((v(outp) + v(outn))/2 - vcm)

* Held error that the summing-node charge gives each output, referred to
* the differential output in hold
bheld held 0 v = (v(top_p) - v(top_n))/beta - (v(bot_p) - v(bot_n))

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
op
let summing_cm_v = (v(top_p) + v(top_n))/2
let reset_v = v(vcmx)
print summing_cm_v reset_v

noise v(held) vinp dec 20 1k 100g
let sampled_noise_v2 = onoise_total^2
print sampled_noise_v2
.endc
