* AZOT startup bench: bias cell with its OTA load from the zero state
* ============================================================================
* startup.spice   Bias start-up after fast and slow ramps and a release
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* No core is included: the bias cell drives the OTA alone.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param tramp  = 10u
.param vstart = 0
.param vpstart = 0
.csparam supply = {vdd}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd   vdd 0 pwl(0 {vstart} {tramp} {vdd})
vvcm  vcm 0 {vcm}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xbias  ibias vcmx vdd 0                         azot_bias
vmeter ibias ibias_ota 0
xota   vcmx vcmx outp outn cmref cmref ibias_ota vdd 0  azot_ota
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
* Every run starts from zero volts on every node. The release run also
* holds the PMOS gate line of the self-biased loop at vdd, its off level.
.ic v(xbias.vp) = {vpstart}

* The meter current rings under trapezoidal integration.
.option method=gear

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save i(vmeter) i(vdd)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Each settle time counts from the end of the ramp, or from the release,
* to the last time the bias current is 2 % away from its final value.
.control

* 10 us ramp
tran 5n 30u 0 20n uic
meas tran final avg i(vmeter) from=25u to=30u
let error = abs(i(vmeter)/final - 1)
meas tran last when error=0.02 cross=last
let settle = max(last - 10u, 0) / 1u
set fast = "$&settle"
let current = final / 1u
set bias_current = "$&current"

* 10 ms ramp
alterparam tramp = 10m
reset
tran 100n 10.02m 0 1u uic
meas tran final avg i(vmeter) from=10.015m to=10.02m
let error = abs(i(vmeter)/final - 1)
meas tran last when error=0.02 cross=last
let settle = max(last - 10m, 0) / 1u
set slow = "$&settle"

* release from the zero-current state at full supply
alterparam tramp = 1n
alterparam vstart = $&supply
alterparam vpstart = $&supply
reset
tran 5n 20u 0 20n uic
meas tran final avg i(vmeter) from=15u to=20u
let error = abs(i(vmeter)/final - 1)
meas tran last when error=0.02 cross=last
let settle = max(last, 0) / 1u
set release = "$&settle"

let settle_us = $fast
let settle_slow_us = $slow
let settle_release_us = $release
let ibias_ua = $bias_current
print settle_us settle_slow_us settle_release_us ibias_ua
.endc
.end
