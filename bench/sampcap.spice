* AZOT sampling capacitor bench: Cs per side and side-to-side ratio
* ============================================================================
* sampcap.spice   Capacitance of each half of the array
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* The array and the kit models are supplied by the sign-off run.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vcmx  = 0.45
.param ftest = 1e6
.csparam ftest = {ftest}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
* One copy of the array per driven half. The driven bottom plate sees the
* input's 100 ohm, every other pin is held at its operating level, and the
* summing-node sources read the charge that the bottom plate moves.

vinp   inp_src 0 dc {vicm} ac 1
rinp   inp_src bot_p_a 100
vbna   bot_n_a 0 {vicm}
vtpa   top_p_a 0 {vcmx}
vtna   top_n_a 0 {vcmx}

vinn   inn_src 0 dc {vicm} ac 1
rinn   inn_src bot_n_b 100
vbpb   bot_p_b 0 {vicm}
vtpb   top_p_b 0 {vcmx}
vtnb   top_n_b 0 {vcmx}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xcsa   top_p_a bot_p_a top_n_a bot_n_a 0   azot_sampcap
xcsb   top_p_b bot_p_b top_n_b bot_n_b 0   azot_sampcap

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
ac lin 1 $&ftest $&ftest

* Current into each summing node per volt at the driven bottom plate
let omega = 2*pi*$&ftest
let vdrive_p = v(bot_p_a)
let vdrive_n = v(bot_n_b)
let cs_p_ff = 1e15*imag(i(vtpa)/vdrive_p)/omega
let cs_n_ff = 1e15*imag(i(vtnb)/vdrive_n)/omega
let cross_ff = 1e15*0.5*(imag(i(vtna)/vdrive_p) + imag(i(vtpb)/vdrive_n))/omega
let cs_p_pf = real(cs_p_ff)/1000
let cs_n_pf = real(cs_n_ff)/1000
let ratio_error_pct = 100*(real(cs_p_ff)/real(cs_n_ff) - 1)
let cross_ff = real(cross_ff)
print cs_p_pf cs_n_pf ratio_error_pct cross_ff
.endc

.end
