* ============================================================================
* references.spice   Converter reference buffer seen by the macro pins
* ============================================================================
* The buffer's output resistance and its decoupling MIM stand between each
* level and its pin, so the trim DAC's charge and any crowbar current show
* at vcm, vrefp and vrefn. Power is read at the ideal sources.

vvcm    vcm_buf   0 {vcm}
vvrefp  vrefp_buf 0 {vrefp}
vvrefn  vrefn_buf 0 {vrefn}

rvcm    vcm_buf   vcm   50
rvrefp  vrefp_buf vrefp 50
rvrefn  vrefn_buf vrefn 50

* 2 pF each
xdvcm   vcm   0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xdvrefp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xdvrefn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
