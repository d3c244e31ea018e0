* AZOT clocks bench: phase windows at the switches of the settled core
* ============================================================================
* clocks.spice   Non-overlap windows taken at the switch channels
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/azot_core.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* The edges of the third cycle are measured, after two cycles that charge
* every boost capacitor.
.param fclk   = 5e6
.param tclk   = {1/fclk}
.param fs     = 0.6
.param cycles = 3
.csparam tclk   = {tclk}
.csparam cycles = {cycles}
.csparam half   = {vdd/2}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd   0 {vdd}
.include bench/references.spice

vclk  clk_src 0 pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk  clk_src clk 200

* Full scale, so one input switch works at each end of the range
vinp  inp_src 0 {vicm+fs/2}
vinn  inn_src 0 {vicm-fs/2}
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
xdut inp inn outp outn vcm vrefp vrefn clk p1 trim0 trim1 trim2 trim3 trim4 vdd 0
+    azot_core
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ----------------------------------------------------------------------------
* Channel probes
* ----------------------------------------------------------------------------
.include bench/switch_probe.spice

* input switches and output short on p1
xpsin_p xdut.xsin_p.gate inp      xdut.bot_p probe w=6
xpsin_n xdut.xsin_n.gate inn      xdut.bot_n probe w=6
xpsho   xdut.xsho.gate   outp     outn       probe w=6

* flip-around switches on p2
xpsfa_p xdut.xsfa_p.gate outp     xdut.bot_p probe w=6
xpsfa_n xdut.xsfa_n.gate outn     xdut.bot_n probe w=6

* top-plate switches on p1e
xptop_p xdut.p1e         xdut.top_p xdut.vcmx probe w=4
xptop_n xdut.p1e         xdut.top_n xdut.vcmx probe w=4

* ----------------------------------------------------------------------------
* Step control
* ----------------------------------------------------------------------------
* ngspice has no maximum step that changes with time, so vwin and vfine let
* sines onto a 1 pF capacitor that nothing else sees, and the trapezoidal
* error of that charge sets the step. It is held near 20 ps from 1 ns
* before to 8 ns after each edge of the first two cycles, and near 6 ps over
* the same windows of the two measured edges. Elsewhere the maximum step is
* 2 ns. A 0.1 ns step on the first edges moved the ff_hot windows by 3 ps.
.param fpace = 6e9
.param ffine = 20e9
vwin   window 0 pulse(0 1 {tclk/2-1n} 0.5n 0.5n 8n {tclk/2} {2*cycles-2})
vfine  fine   0 pulse(0 1 {(cycles-0.5)*tclk-1n} 0.5n 0.5n 8n {tclk/2} 2)
bpace  pace   0 v = v(window)*sin(6.2831853*fpace*time)
+                 + v(fine)*sin(6.2831853*ffine*time)
cpace  pace   0 1p

* ----------------------------------------------------------------------------
* Simulator options
* ----------------------------------------------------------------------------
.options klu

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
* The CMFB capacitors hold the common mode as charge, which an operating
* point cannot find. The run starts from their settled state: cmfb at the
* replica level and both outputs at vcm.
.param cmfb_start = 0.7
.ic v(xdut.cmfb) = {cmfb_start} v(outp) = {vcm} v(outn) = {vcm}

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(xdut.cmref) v(clk) v(p1)
+     i(v.xpsin_p.vdrain) i(v.xpsin_n.vdrain) i(v.xpsho.vdrain)
+     i(v.xpsfa_p.vdrain) i(v.xpsfa_n.vdrain)
+     i(v.xptop_p.vdrain) i(v.xptop_n.vdrain)
+     i(v.xpsin_p.vtwin) i(v.xpsin_n.vtwin) i(v.xpsho.vtwin)
+     i(v.xpsfa_p.vtwin) i(v.xpsfa_n.vtwin)
+     i(v.xptop_p.vtwin) i(v.xptop_n.vtwin)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
op
let start = v(xdut.cmref)
alterparam cmfb_start = $&start
reset
let stop = cycles*tclk + 10n
set tstop = "$&stop"
tran 10p $tstop 0 2n

* probe currents, positive while conducting
let sin_p = i(v.xpsin_p.vtwin) - i(v.xpsin_p.vdrain)
let sin_n = i(v.xpsin_n.vtwin) - i(v.xpsin_n.vdrain)
let sho   = i(v.xpsho.vtwin) - i(v.xpsho.vdrain)
let sfa_p = i(v.xpsfa_p.vtwin) - i(v.xpsfa_p.vdrain)
let sfa_n = i(v.xpsfa_n.vtwin) - i(v.xpsfa_n.vdrain)
let top_p = i(v.xptop_p.vtwin) - i(v.xptop_p.vdrain)
let top_n = i(v.xptop_n.vtwin) - i(v.xptop_n.vdrain)

* clock edges at the core pin
let tfall = (cycles - 0.7) * tclk
let trise = (cycles - 0.2) * tclk
meas tran clk_fall when v(clk)=half fall=1 from=$&tfall
meas tran clk_rise when v(clk)=half rise=1 from=$&trise

* switch edges after the falling clock
meas tran top_p_off when top_p=ion_top  fall=1 from=$&tfall
meas tran top_n_off when top_n=ion_top  fall=1 from=$&tfall
meas tran sin_p_off when sin_p=ion_boot fall=1 from=$&tfall
meas tran sin_n_off when sin_n=ion_boot fall=1 from=$&tfall
meas tran sho_off   when sho=ion_boot   fall=1 from=$&tfall
meas tran sfa_p_on  when sfa_p=ion_boot rise=1 from=$&tfall
meas tran sfa_n_on  when sfa_n=ion_boot rise=1 from=$&tfall

* switch edges after the rising clock
meas tran sfa_p_off when sfa_p=ion_boot fall=1 from=$&trise
meas tran sfa_n_off when sfa_n=ion_boot fall=1 from=$&trise
meas tran sin_p_on  when sin_p=ion_boot rise=1 from=$&trise
meas tran sin_n_on  when sin_n=ion_boot rise=1 from=$&trise
meas tran sho_on    when sho=ion_boot   rise=1 from=$&trise

* first and last switch of each group
let top_off_first = (top_p_off + top_n_off - abs(top_p_off - top_n_off)) / 2
let top_off_last  = (top_p_off + top_n_off + abs(top_p_off - top_n_off)) / 2
let pair = (sin_p_off + sin_n_off - abs(sin_p_off - sin_n_off)) / 2
let p1_off_first = (pair + sho_off - abs(pair - sho_off)) / 2
let pair = (sin_p_off + sin_n_off + abs(sin_p_off - sin_n_off)) / 2
let p1_off_last  = (pair + sho_off + abs(pair - sho_off)) / 2
let p2_on_first  = (sfa_p_on + sfa_n_on - abs(sfa_p_on - sfa_n_on)) / 2
let p2_on_last   = (sfa_p_on + sfa_n_on + abs(sfa_p_on - sfa_n_on)) / 2
let p2_off_last  = (sfa_p_off + sfa_n_off + abs(sfa_p_off - sfa_n_off)) / 2
let pair = (sin_p_on + sin_n_on - abs(sin_p_on - sin_n_on)) / 2
let p1_on_first  = (pair + sho_on - abs(pair - sho_on)) / 2

* windows, shortest and longest over the switches of each group
let aperture_short = (top_off_first - clk_fall) * 1e9
let aperture_long  = (top_off_last - clk_fall) * 1e9
let p1e_short      = (p1_off_first - top_off_last) * 1e9
let p1e_long       = (p1_off_last - top_off_first) * 1e9
let p1_short       = (p2_on_first - p1_off_last) * 1e9
let p1_long        = (p2_on_last - p1_off_first) * 1e9

* A two-sided window reports the end nearer its limit.
let aperture_ns = aperture_short
if aperture_short - 0.2 > 2 - aperture_long
  let aperture_ns = aperture_long
end
let p1_after_p1e_ns = p1e_short
if p1e_short - 0.3 > 1.5 - p1e_long
  let p1_after_p1e_ns = p1e_long
end
let p2_after_p1_ns = p1_short
if p1_short - 0.5 > 2 - p1_long
  let p2_after_p1_ns = p1_long
end
let p2_after_clk_ns = (p2_on_last - clk_fall) * 1e9
let p1_after_p2_ns  = (p1_on_first - p2_off_last) * 1e9

* p1 line lifted by the gate discharge, for the log
meas tran p1_line_fall when v(p1)=half fall=1 from=$&tfall
let tlift = p1_line_fall + 0.2n
let tlift_end = trise - 10n
meas tran p1_lift max v(p1) from=$&tlift to=$&tlift_end
let p1_lift_mv = p1_lift * 1e3

print aperture_ns p1_after_p1e_ns p2_after_p1_ns p2_after_clk_ns p1_after_p2_ns
print aperture_short aperture_long p1e_short p1e_long p1_short p1_long p1_lift_mv
.endc
.end
